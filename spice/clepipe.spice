* clepipe: fully differential current-mode 4th-order Butterworth channel filter, 2.8 MHz.
* The macro: control logic, bias, biquad1 (Q 0.541) and biquad2 (Q 1.307, impedance x10).
* The leaf blocks (ctrl, bias, biquad1, biquad2) are supplied by the simulator set-up; this
* file only wires them.
*   vdd vss     supply, 1.7 .. 1.95 V
*   inp inn     signal current in (from a 2 kohm-per-side Norton source)
*   outp outn   signal current out (into 20 kohm loads returned to 0.9 V)
*   vcm         0.9 V common-mode reference (high impedance)
*   en          enable, 1.8 V logic, high = on
*   trim0..4    cut-off code, static; the cut-off falls as the code rises
.subckt clepipe vdd vss inp inn outp outn vcm en trim0 trim1 trim2 trim3 trim4
xctrl vdd vss en trim0 trim1 trim2 trim3 trim4 ben benb
+ ga1_0 ga1_1 ga1_2 ga1_3 ga1_4 gb1_0 gb1_1 gb1_2 gb1_3 gb1_4
+ ga2_0 ga2_1 ga2_2 ga2_3 ga2_4 gb2_0 gb2_1 gb2_2 gb2_3 gb2_4 ctrl
* ir1, ir2: each cell's reference current (its own vns is made inside it, next to its sinks)
xbias vdd vss ben benb vcm ir1 ir2 vcx vb vref1 vbp1 vbp2 vpp2 bias
xq1 vdd vss inp inn x2p x2n ir1 vcx vb vref1 vbp1 ben benb
+ ga1_0 ga1_1 ga1_2 ga1_3 ga1_4 gb1_0 gb1_1 gb1_2 gb1_3 gb1_4 biquad1
xq2 vdd vss x2p x2n outp outn ir2 vcx vb vbp2 vpp2 vcm ben benb
+ ga2_0 ga2_1 ga2_2 ga2_3 ga2_4 gb2_0 gb2_1 gb2_2 gb2_3 gb2_4 biquad2
.ends clepipe
