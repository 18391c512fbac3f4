* ctrl: the static logic clepipe needs to run, from sky130_fd_sc_hd cells.
*   en        -> ben (buffered enable, high = on) and benb (its complement) for the bias block
*   trim[4:0] -> ga1/gb1 (cell 1 C1 and C2 banks) and ga2/gb2 (cell 2 banks), one buffer per
*                bank and bit, so a fault or load on one bank's gates cannot pull another's.
* A bit high switches its capacitor in: the cut-off falls as the code rises.
* Every output drives only switch gates (<= 0.1 pF) or the bias block's enable devices, so
* the smallest drive cells serve; the inputs are static pins.
.subckt ctrl vdd vss en trim0 trim1 trim2 trim3 trim4 ben benb
+ ga1_0 ga1_1 ga1_2 ga1_3 ga1_4 gb1_0 gb1_1 gb1_2 gb1_3 gb1_4
+ ga2_0 ga2_1 ga2_2 ga2_3 ga2_4 gb2_0 gb2_1 gb2_2 gb2_3 gb2_4
* enable: one inverter gives the complement, a second the buffered true level
xien  en   vss vss vdd vdd benb sky130_fd_sc_hd__inv_1
xiben benb vss vss vdd vdd ben  sky130_fd_sc_hd__inv_1
* trim bit 0
xa10 trim0 vss vss vdd vdd ga1_0 sky130_fd_sc_hd__buf_1
xb10 trim0 vss vss vdd vdd gb1_0 sky130_fd_sc_hd__buf_1
xa20 trim0 vss vss vdd vdd ga2_0 sky130_fd_sc_hd__buf_1
xb20 trim0 vss vss vdd vdd gb2_0 sky130_fd_sc_hd__buf_1
* trim bit 1
xa11 trim1 vss vss vdd vdd ga1_1 sky130_fd_sc_hd__buf_1
xb11 trim1 vss vss vdd vdd gb1_1 sky130_fd_sc_hd__buf_1
xa21 trim1 vss vss vdd vdd ga2_1 sky130_fd_sc_hd__buf_1
xb21 trim1 vss vss vdd vdd gb2_1 sky130_fd_sc_hd__buf_1
* trim bit 2
xa12 trim2 vss vss vdd vdd ga1_2 sky130_fd_sc_hd__buf_1
xb12 trim2 vss vss vdd vdd gb1_2 sky130_fd_sc_hd__buf_1
xa22 trim2 vss vss vdd vdd ga2_2 sky130_fd_sc_hd__buf_1
xb22 trim2 vss vss vdd vdd gb2_2 sky130_fd_sc_hd__buf_1
* trim bit 3
xa13 trim3 vss vss vdd vdd ga1_3 sky130_fd_sc_hd__buf_1
xb13 trim3 vss vss vdd vdd gb1_3 sky130_fd_sc_hd__buf_1
xa23 trim3 vss vss vdd vdd ga2_3 sky130_fd_sc_hd__buf_1
xb23 trim3 vss vss vdd vdd gb2_3 sky130_fd_sc_hd__buf_1
* trim bit 4
xa14 trim4 vss vss vdd vdd ga1_4 sky130_fd_sc_hd__buf_1
xb14 trim4 vss vss vdd vdd gb1_4 sky130_fd_sc_hd__buf_1
xa24 trim4 vss vss vdd vdd ga2_4 sky130_fd_sc_hd__buf_1
xb24 trim4 vss vss vdd vdd gb2_4 sky130_fd_sc_hd__buf_1
.ends ctrl
