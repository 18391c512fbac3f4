* biquad2: second current biquad of clepipe (Q2 = 1.307, w0 = 2*pi*2.8 MHz), biquad1
* impedance-scaled tenfold (currents, gm, W and every capacitance / 10, same densities and
* so the same gate voltages: vb and vns are shared), with its trim banks, the output fold,
* the output sinks Io and the output common-mode loop cmfb2. One leg (+) is described.
*
*   inp (X2+): fold current If1 = 40 uA from cell 1 in, Ms2p sinks Is2 = 65 uA, so the pair
*              carries I2 = 25 uA
*   X2+ --Ma2p(g = m-)-- m+ --Mb2p(g = vb)-- o2p
*   vdd --Mp2p(g = vpp2)-- o2p --Mf2p(g = vbp2)-- outp --Io2p(g = vgo)-- vss
*   outp/outn drive the 20 kohm loads to 0.9 V outside; cmfb2 holds their CM at vcm.
* Here Gs is only gds of Ms2 and of the fold (~1/60 kohm), so C1'/C2' is set near
* Q2^2 corrected for Gs and D: 2.05 (R1).
* Signal: +i into inp -> fold Mf2p delivers +i more -> +i into the + load.
.subckt biquad2 vdd vss inp inn outp outn vns vb vbp2 vpp2 vcm benb
+ ga0 ga1 ga2 ga3 ga4 gb0 gb1 gb2 gb3 gb4

*** stack, + leg
* Ms2: 26 sink units = 65 uA (If1 + I2), L = 4 for flicker (R6: it sinks 65 uA, not 25).
xms2p inp vns vss vss sky130_fd_pr__nfet_01v8 w=260 l=4 nf=26 ad=75 as=75 pd=520 ps=520
* Ma2, Mb2: a tenth of cell 1's pair, 1 uA/um at L = 1, isolated p-wells, bodies at sources.
xma2p mp mn inp inp sky130_fd_pr__nfet_01v8 w=25 l=1 nf=5 ad=7.25 as=7.25 pd=50 ps=50
xmb2p o2p vb mp mp sky130_fd_pr__nfet_01v8 w=25 l=1 nf=5 ad=7.25 as=7.25 pd=50 ps=50
* Mp2: I2 + If2 = 22 I_U (50 uA at tt), 22 units of the vpp2 mirror (pfet_01v8 w=20 l=4,
*      I_U each). W/L = 5 a unit keeps VSDsat near 0.2 V at ff 105 C, and L = 4 doubles ro
*      against the fold's 1/gm ~2.9 kohm: at 1.7 V the old w=5 l=2 units sat 52 mV from
*      triode and shunted 10% of the signal (design review R8).
xmp2p o2p vpp2 vdd vdd sky130_fd_pr__pfet_01v8 w=440 l=4 nf=22 ad=128 as=128 pd=880 ps=880
* Mf2: output fold, takes the rest (If2 = 30 uA) at 0.5 uA/um; vbp2 puts o2p at 1.5 vcm
*      = 1.35 V, so outp may swing 0.9 +- 0.25 V with Mf2 saturated; own n-well, body at
*      its source like the first fold.
xmf2p outp vbp2 o2p o2p sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=6 ad=17.4 as=17.4 pd=120 ps=120
* Io: output sink, 30 uA at sink density, L = 4 (flicker, and ro >> 20 kohm load: R4).
xio2p outp vgo vss vss sky130_fd_pr__nfet_01v8 w=240 l=8 nf=24 ad=69.6 as=69.6 pd=480 ps=480

*** stack, - leg
xms2n inn vns vss vss sky130_fd_pr__nfet_01v8 w=260 l=4 nf=26 ad=75 as=75 pd=520 ps=520
xma2n mn mp inn inn sky130_fd_pr__nfet_01v8 w=25 l=1 nf=5 ad=7.25 as=7.25 pd=50 ps=50
xmb2n o2n vb mn mn sky130_fd_pr__nfet_01v8 w=25 l=1 nf=5 ad=7.25 as=7.25 pd=50 ps=50
xmp2n o2n vpp2 vdd vdd sky130_fd_pr__pfet_01v8 w=440 l=4 nf=22 ad=128 as=128 pd=880 ps=880
xmf2n outn vbp2 o2n o2n sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=6 ad=17.4 as=17.4 pd=120 ps=120
xio2n outn vgo vss vss sky130_fd_pr__nfet_01v8 w=240 l=8 nf=24 ad=69.6 as=69.6 pd=480 ps=480

*** C1 bank, floating X2+ to X2-: unit Cu1 = 13.73 um square MIM = 0.385 pF, (28 + code) Cu1
* Switches at X (body vss), ends alternating; Ron x C stays < 1/(2 pi 50 MHz).
xc1f inp inn sky130_fd_pr__cap_mim_m3_1 w=13.73 l=13.73 m=28
xc1b0 inp n1a0 sky130_fd_pr__cap_mim_m3_1 w=13.73 l=13.73 m=1
xs1b0 n1a0 ga0 inn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc1b1 inn n1a1 sky130_fd_pr__cap_mim_m3_1 w=13.73 l=13.73 m=2
xs1b1 n1a1 ga1 inp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc1b2 inp n1a2 sky130_fd_pr__cap_mim_m3_1 w=13.73 l=13.73 m=4
xs1b2 n1a2 ga2 inn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc1b3 inn n1a3 sky130_fd_pr__cap_mim_m3_1 w=13.73 l=13.73 m=8
xs1b3 n1a3 ga3 inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1b4 inp n1a4 sky130_fd_pr__cap_mim_m3_1 w=13.73 l=13.73 m=16
xs1b4 n1a4 ga4 inn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

*** C2 bank, floating m+ to m-: unit Cu2 = 9.54 um square MIM = 0.188 pF (Cu1/Cu2 = 2.05,
* set on the blocks bench: Q2 1.316 tt, 1.282 ss_cold, 1.323 ff_hot at code 12)
* Switches in Mb2's isolated p-wells, body at that side's m.
xc2f mp mn sky130_fd_pr__cap_mim_m3_1 w=9.54 l=9.54 m=28
xc2b0 mp n2b0 sky130_fd_pr__cap_mim_m3_1 w=9.54 l=9.54 m=1
xs2b0 n2b0 gb0 mn mn sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc2b1 mn n2b1 sky130_fd_pr__cap_mim_m3_1 w=9.54 l=9.54 m=2
xs2b1 n2b1 gb1 mp mp sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc2b2 mp n2b2 sky130_fd_pr__cap_mim_m3_1 w=9.54 l=9.54 m=4
xs2b2 n2b2 gb2 mn mn sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2b3 mn n2b3 sky130_fd_pr__cap_mim_m3_1 w=9.54 l=9.54 m=8
xs2b3 n2b3 gb3 mp mp sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2b4 mp n2b4 sky130_fd_pr__cap_mim_m3_1 w=9.54 l=9.54 m=16
xs2b4 n2b4 gb4 mn mn sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

*** cmfb2: output common mode held at vcm by the output sinks Io
* Sense: 1.2 Mohm res_high_po per side (60 x the 20 kohm load, R4: -0.07 dB), bypassed by
* 0.2 pF so the sense node (~0.1 pF) adds no pole in the loop.
xrs2p outp cm2 vss sky130_fd_pr__res_high_po w=0.35 l=1288
xrs2n outn cm2 vss sky130_fd_pr__res_high_po w=0.35 l=1288
xcs2p outp cm2 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcs2n outn cm2 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* Error amplifier: nmos pair, tail 4 sink units (10 uA), pfet mirror load.
* cm2 up -> vgo up -> Io up -> outputs down. Dominant pole at vgo (Io gates + ccomp).
xe2a na2 cm2 tl2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xe2b vgo vcm tl2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xe2t tl2 vns vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 ad=11.6 as=11.6 pd=80 ps=80
xe2c na2 na2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
xe2d vgo na2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
* compensation: with the ~10 kohm CM load and ~2 pF on the outputs the second pole sits
* near 8 MHz; 10 pF at vgo keeps the crossover well below it.
xcc2 vgo vss sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
* power-down: with en low the amplifier's tail is off and its pfet loads would pull vgo
* to vdd, turning Io on against the loads (design review R9); benb holds vgo at vss.
xe2off vgo benb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

*** estimated loads (floorplan estimate, not drawn devices: design review R12)
* Wiring on metal 2/3 at ~0.1 fF/um: X2 and m2 ~200 um each side (banks and pair), OUT2
* ~100 um, the outputs ~300 um to the pins. MIM bottom plates (metal 3 over substrate,
* 12.4 aF/um2 + 41 aF/um): C1 units 13.73 um square ~4.6 fF, C2 units 9.54 um ~2.7 fF;
* the fixed parts have their bottom plates on the - side, the bits on their switch nodes.
cw_x2p inp vss 20f
cw_x2n inn vss 20f
cw_m2p mp vss 20f
cw_m2n mn vss 20f
cw_o2p o2p vss 10f
cw_o2n o2n vss 10f
cw_outp outp vss 30f
cw_outn outn vss 30f
cb_c1f inn vss 129f
cb_c1b0 n1a0 vss 4.6f
cb_c1b1 n1a1 vss 9.2f
cb_c1b2 n1a2 vss 18.4f
cb_c1b3 n1a3 vss 36.8f
cb_c1b4 n1a4 vss 73.6f
cb_c2f mn vss 76f
cb_c2b0 n2b0 vss 2.7f
cb_c2b1 n2b1 vss 5.4f
cb_c2b2 n2b2 vss 10.8f
cb_c2b3 n2b3 vss 21.6f
cb_c2b4 n2b4 vss 43.2f
* well junctions: Ma2's isolated p-well (body at X2, 200 um2) and Mb2's with the C2
* switches (body at m2, 250 um2) to the deep n-well at vdd; the folds' n-wells (body at
* OUT2, 300 um2) to the substrate.
* The kit's parasitic diode models here (pw2dn, ps2dn) made the macro's operating point
* fail to converge (design notes), so each junction stands as its capacitance at its
* operating reverse bias, from the kit's pw2dn and ps2dn parameters (cj, mj, pb); their
* forward conduction is not modelled: during the 1 mA kick cell 1's m rises 0.48 V above vdd,
* where a 1300 um2 pw2dn junction carries under 1 uA.
cj_xp inp vss 51f
cj_xn inn vss 51f
cj_mp mp vss 70f
cj_mn mn vss 70f
cj_op o2p vss 16f
cj_on o2n vss 16f
.ends biquad2
