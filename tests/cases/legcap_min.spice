* legcap test case: a hand-written C-only netlist in Magic's extracted form.
* C1: a fixed unit, bit 0 as one unit (n1a0), bit 1 in halves; C2: bit 0 in halves
* (n2b0a, n2b0b); OUT1 with its sense MIMs to cm1. Plates: 10 um (C1), 20 um (C2),
* 12 um (sense). The expected figures are worked out by hand in tests/test_legcap.py.
.subckt legcap_min vdd vss inp inn o1p o1n ga0 ga1 gb0
X0 inp inn sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 inp n1a0 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 n1a0 ga0 inn vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X3 inp n1a1a sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 n1a1a ga1 inn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X5 inn n1a1b sky130_fd_pr__cap_mim_m3_1 l=10
+ w=10
X6 inp ga1 n1a1b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X7 mp n2b0a sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X8 mn gb0 n2b0a mn sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15
X9 mn n2b0b sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X10 n2b0b gb0 mp mp sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15
X11 o1p cm1 sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X12 o1n cm1 sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X13 vss vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X14 o1p cm1 vss sky130_fd_pr__res_high_po_0p35 l=267
X15 mp mn inp inp sky130_fd_pr__nfet_01v8_lvt w=6.8 l=1
C0 inp vss 100f
C1 inn vss 9e-14
C2 inp inn 7f
C3 n1a0 vss 20f
C4 n1a0 inn 5f
C5 inp n1a0 6f
C6 n1a1a vss 30f
C7 inp n1a1a 9f
C8 n1a1b vdd 40f
C9 inn n1a1b 6f
C10 mp vss 50f
C11 mn vss 50f
C12 n2b0a vss 10f
C13 n2b0b vdd 12f
C14 o1p vss 25f
C15 o1n vss 20f
C16 o1p cm1 3f
C17 o1n cm1 4f
.ends legcap_min
