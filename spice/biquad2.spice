* biquad2: second current biquad of clepipe (Q2 = 1.307, w0 = 2*pi*2.8 MHz), biquad1
* impedance-scaled tenfold (currents, gm, W and every capacitance / 10, same densities and
* so the same gate voltages: vb and vns are shared), with its trim banks, the output fold,
* the output sinks Io and the output common-mode loop cmfb2. One leg (+) is described.
*
*   inp (X2+): fold current If1 = 40 uA from cell 1 in, Ms2p sinks Is2 = 65 uA, so the pair
*              carries I2 = 25 uA
*   X2+ --Ma2p(g = m-)-- m+ --Mb2p(g = vb)-- o2p
*   vdd --Mp2p(g = vpp2)-- o2p --Mf2p(g = vbp2)-- outp --Io2p(g = vgo) + Iof2p(g = vns)-- vss
*   outp/outn drive the 20 kohm loads to 0.9 V outside; cmfb2 holds their CM at vcm.
* Here Gs is only gds of Ms2 and of the fold (~1/60 kohm), so C1'/C2' is set near
* Q2^2 corrected for Gs and D: 1.96 on the blocks bench (R1; C2 bank below).
* Signal: +i into inp -> fold Mf2p delivers +i more -> +i into the + load.
* Ports: inp inn = X2 nodes (current in); outp outn = output fold drains (current out);
* vns = the bias's reference current I_B in, which the cell's own reference below turns
* into its sinks' gate line; vcx = that reference's cascode gate; vb = cascode gate; vbp2 =
* output fold gate line; vpp2 = the bias's pfet mirror gate (Mp2); vcm = output
* common-mode target; ben, benb = enable and its complement (en low: vgo and vns at vss);
* ga_k, gb_k = C1 and C2 bank bits (high = capacitor in).
.subckt biquad2 vdd vss inp inn outp outn vns vcx vb vbp2 vpp2 vcm ben benb
+ ga0 ga1 ga2 ga3 ga4 gb0 gb1 gb2 gb3 gb4

*** local sink reference (architecture 9.1, design review R24, R27), as cell 1's
* Here a shared vns matters most: I2 = Is2 - If1 (10 of 26 units) takes an error of Is2
* back 2.6 times, 3.9..5.2 % of I2 per mV of vss between the blocks. Four sink units under
* the cascode Nc2 (gate vcx, drain xr2 held at the X target) take the bias's I_B.
xnc2 vns vcx xr2 xr2 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xnr2a xr2 vns sr2 vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
xnr2b xr2 vns sr2 vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
xnr2c xr2 vns sr2 vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
xnr2d xr2 vns sr2 vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
* power-down: en low holds vns at vss, every sink off (design review R9)
* degeneration as cell 1's: one Ru per two sink units
xrr2 sr2 vss vss sky130_fd_pr__res_high_po w=0.35 l=29 m=2
xe2ns vns benb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

*** stack, + leg
* Ms2: 26 sink units = 65 uA (If1 + I2), L = 4 for flicker (R6: it sinks 65 uA, not 25);
*      degenerated as Ms1 (architecture 3.1): its noise (S1: 13 %) falls by (1 + gm R).
xms2p inp vns s2p vss sky130_fd_pr__nfet_01v8 w=260 l=4 nf=26 ad=75 as=75 pd=520 ps=520
* Ma2, Mb2: nfet_01v8_lvt as cell 1's pair (architecture 3.1), w = 20 at L = 1 (1.1 uA/um:
*     the narrower pair's overdrive, as cell 1's), isolated p-wells, bodies at sources.
* Ms2's degeneration: 13 Ru in parallel, one per two units
xrd2p s2p vss vss sky130_fd_pr__res_high_po w=0.35 l=29 m=13
xma2p mp mn inp inp sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=5 ad=5.8 as=5.8 pd=45 ps=45
xmb2p o2p vb mp mp sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=5 ad=5.8 as=5.8 pd=45 ps=45
* Mp2: I2 + If2 = 22 I_U (50 uA at tt), 22 units of the vpp2 mirror (pfet_01v8_lvt w=20
*      l=8, I_U each). L = 8 quadruples ro against the fold's 1/gm ~2.9 kohm, and OUT2 at
*      1.5 vcm leaves it 0.35 V at 1.7 V: with the old w=5 l=2 units and OUT2 at 1.4 V it
*      sat 52 mV from triode and shunted 10% of the signal (design review R8).
xmp2p o2p vpp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=440 l=8 nf=22 ad=128 as=128 pd=880 ps=880
* Mf2: output fold, takes the rest (If2 = 30 uA) at 0.5 uA/um; vbp2 puts o2p at 1.5 vcm
*      = 1.35 V, so outp may swing 0.9 +- 0.25 V with Mf2 saturated; own n-well, body at
*      its source like the first fold.
xmf2p outp vbp2 o2p o2p sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=6 ad=17.4 as=17.4 pd=120 ps=120
* Output sink If2 = 12 I_U (27 uA at tt) in two parts: Iof, 8 sink units on vns (fixed), and
* Io, the rest (4 I_U) on cmfb2's vgo. Only a third of the sink is in the loop, so the loop
* crosses well below cell 2's 2.8 MHz resonance (the whole sink on vgo left 50..58 deg);
* L = 8 and 4 keep flicker down and ro >> the 20 kohm load (R4).
xio2p outp vgo vss vss sky130_fd_pr__nfet_01v8 w=80 l=8 nf=8 ad=23.2 as=23.2 pd=160 ps=160
xiof2p outp vns sf2p vss sky130_fd_pr__nfet_01v8 w=80 l=4 nf=8 ad=23.2 as=23.2 pd=160 ps=160

* Iof2's degeneration: 4 Ru
xrf2p sf2p vss vss sky130_fd_pr__res_high_po w=0.35 l=29 m=4

*** stack, - leg
xms2n inn vns s2n vss sky130_fd_pr__nfet_01v8 w=260 l=4 nf=26 ad=75 as=75 pd=520 ps=520
xrd2n s2n vss vss sky130_fd_pr__res_high_po w=0.35 l=29 m=13
xma2n mn mp inn inn sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=5 ad=5.8 as=5.8 pd=45 ps=45
xmb2n o2n vb mn mn sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=5 ad=5.8 as=5.8 pd=45 ps=45
xmp2n o2n vpp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=440 l=8 nf=22 ad=128 as=128 pd=880 ps=880
xmf2n outn vbp2 o2n o2n sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=6 ad=17.4 as=17.4 pd=120 ps=120
xio2n outn vgo vss vss sky130_fd_pr__nfet_01v8 w=80 l=8 nf=8 ad=23.2 as=23.2 pd=160 ps=160
xiof2n outn vns sf2n vss sky130_fd_pr__nfet_01v8 w=80 l=4 nf=8 ad=23.2 as=23.2 pd=160 ps=160
xrf2n sf2n vss vss sky130_fd_pr__res_high_po w=0.35 l=29 m=4

*** C1 bank, floating X2+ to X2-: unit Cu1 = 13.23 um square MIM (~0.36 pF), (24 + code) Cu1
* (fixed part 24 units, as cell 1's banks)
* Switches at X (body vss), ends alternating, 1 um of width for each unit they switch, so
* every bit has the same Ron x C (about 1/(2 pi 600 MHz) hot, a hand estimate from Ron near
* 650 ohm) and the switches' loss, which lowers Q, grows with the code only as the switched
* share does. With 0.42..1 um for 1..8 units the bits 2..4 had 2..3.4 times bit 0's Ron x C,
* and Q2 at 105 C fell 1.7..2.9 % from code 3 to code 12 at tt and ff_slowrc (design notes).
* fixed parts in two halves of opposite orientation: bottom plates on both legs alike
xc1fa inp inn sky130_fd_pr__cap_mim_m3_1 w=13.23 l=13.23 m=12
xc1fb inn inp sky130_fd_pr__cap_mim_m3_1 w=13.23 l=13.23 m=12
* bits 1..4 in two halves of opposite orientation, each with its own switch, so the
* bottom plates load both legs alike at every code; bit 0 is one unit
xc1b0 inp n1a0 sky130_fd_pr__cap_mim_m3_1 w=13.23 l=13.23 m=1
xs1b0 n1a0 ga0 inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1b1a inp n1a1a sky130_fd_pr__cap_mim_m3_1 w=13.23 l=13.23 m=1
xs1b1a n1a1a ga1 inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1b1b inn n1a1b sky130_fd_pr__cap_mim_m3_1 w=13.23 l=13.23 m=1
xs1b1b n1a1b ga1 inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1b2a inp n1a2a sky130_fd_pr__cap_mim_m3_1 w=13.23 l=13.23 m=2
xs1b2a n1a2a ga2 inn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc1b2b inn n1a2b sky130_fd_pr__cap_mim_m3_1 w=13.23 l=13.23 m=2
xs1b2b n1a2b ga2 inp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc1b3a inp n1a3a sky130_fd_pr__cap_mim_m3_1 w=13.23 l=13.23 m=4
xs1b3a n1a3a ga3 inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc1b3b inn n1a3b sky130_fd_pr__cap_mim_m3_1 w=13.23 l=13.23 m=4
xs1b3b n1a3b ga3 inp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc1b4a inp n1a4a sky130_fd_pr__cap_mim_m3_1 w=13.23 l=13.23 m=8
xs1b4a n1a4a ga4 inn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xc1b4b inn n1a4b sky130_fd_pr__cap_mim_m3_1 w=13.23 l=13.23 m=8
xs1b4b n1a4b ga4 inp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

*** C2 bank, floating m+ to m-: unit Cu2 = 9.85 um square MIM (~0.2 pF, Cu1/Cu2 ~1.8)
* Switches in Mb2's isolated p-wells, body at that side's m, 2 um of width for each unit
* they switch (the same Ron x C in every bit, as the C1 bank's), for the ~0.17 V of
* overdrive at ss, -40 C, 1.7 V (design review R8).
* 13.23 and 9.85 um: every unit of both cells 2.5 % smaller in side for the trim range's
* low end (biquad1.spice). Since the X raise Cu1 and Cu2 were 13.57 and 10.1 um (Gs no longer holds Ms2's gds; Q2
* 1.296..1.319 over the 45 points). Before: Cu1 and Cu2 (13.59 and 9.67 um, were 13.73 and 9.57) set C1/C2 on the blocks bench with
* C1 x C2 kept, so w0 stays: Q2 1.292..1.322 at code 12 over the five corners and nine
* temperature and supply points (the rows' -1.1..+1.2 %), 1.286..1.343 at codes 0, 12 and 31.
xc2fa mp mn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=12
xc2fb mn mp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=12
* bits 1..4 in two halves of opposite orientation, each with its own switch
xc2b0 mp n2b0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=1
xs2b0 n2b0 gb0 mn mn sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2b1a mp n2b1a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=1
xs2b1a n2b1a gb1 mn mn sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2b1b mn n2b1b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=1
xs2b1b n2b1b gb1 mp mp sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2b2a mp n2b2a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=2
xs2b2a n2b2a gb2 mn mn sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc2b2b mn n2b2b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=2
xs2b2b n2b2b gb2 mp mp sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc2b3a mp n2b3a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=4
xs2b3a n2b3a gb3 mn mn sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xc2b3b mn n2b3b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=4
xs2b3b n2b3b gb3 mp mp sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xc2b4a mp n2b4a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=8
xs2b4a n2b4a gb4 mn mn sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xc2b4b mn n2b4b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=8
xs2b4b n2b4b gb4 mp mp sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

*** cmfb2: output common mode held at vcm by the output sinks Io
* Sense: 1.2 Mohm res_high_po per side (60 x the 20 kohm load, R4: -0.07 dB), bypassed by
* 0.2 pF so the sense node (~0.1 pF) adds no pole in the loop.
xrs2p outp cm2 vss sky130_fd_pr__res_high_po w=0.35 l=1288
xrs2n outn cm2 vss sky130_fd_pr__res_high_po w=0.35 l=1288
xcs2p outp cm2 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcs2n outn cm2 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* Error amplifier: nmos pair, tail one sink unit (2.5 uA: the loop crosses near 0.6 MHz,
* below the second pole near 3 MHz), pfet mirror load.
* cm2 up -> vga, vgo up -> Io up -> outputs down. Dominant pole at vga (ccomp).
xe2a na2 cm2 tl2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xe2b vga vcm tl2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xe2t tl2 vns st2 vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
* the tail's degeneration: one unit, two Ru in series
xrt2a st2 st2m vss sky130_fd_pr__res_high_po w=0.35 l=29
xrt2b st2m vss vss sky130_fd_pr__res_high_po w=0.35 l=29
xe2c na2 na2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
xe2d vga na2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
* compensation: with the ~10 kohm CM load and ~2 pF on the outputs the second pole sits
* near 8 MHz; 16 pF at vga keeps the crossover well below it (10 pF left 53 deg once
* the estimated loads were in).
xcc2 vga vss sky130_fd_pr__cap_mim_m3_1 w=89.3 l=89.3
* power-down: with en low the amplifier's tail is off and its pfet loads would pull its
* output to vdd, turning Io on against the loads (design review R9). A pass device (on
* while enabled: ~0.5 kohm against Io's ~11 pF of gate, a pole near 30 MHz) joins the
* amplifier's output vga to Io's gates vgo, and benb holds vgo at vss; a plain pull-down on
* the amplifier's output would draw 70 uA through the loads and the pair, whose gates sit
* at 0.9 V with the tail off.
xe2pass vga ben vgo vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xe2off vgo benb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

*** estimated loads (floorplan estimate, not drawn devices: design review R12)
* Wiring on metal 2/3 at ~0.1 fF/um: X2 and m2 ~200 um each side (banks and pair), OUT2
* ~100 um, the outputs ~300 um to the pins. MIM bottom plates (metal 3 over substrate,
* 12.4 aF/um2 + 41 aF/um): C1 units 13.59 um square ~4.5 fF, C2 units 9.67 um ~2.8 fF;
* the fixed parts' halves have their bottom plates on either leg, the bits on their
* switch nodes.
cw_x2p inp vss 20f
cw_x2n inn vss 20f
cw_m2p mp vss 20f
cw_m2n mn vss 20f
cw_o2p o2p vss 10f
cw_o2n o2n vss 10f
cw_outp outp vss 30f
cw_outn outn vss 30f
cb_c1fa inn vss 54f
cb_c1fb inp vss 54f
cb_n1a0 n1a0 vss 4.5f
cb_n1a1a n1a1a vss 4.5f
cb_n1a1b n1a1b vss 4.5f
cb_n1a2a n1a2a vss 9f
cb_n1a2b n1a2b vss 9f
cb_n1a3a n1a3a vss 18f
cb_n1a3b n1a3b vss 18f
cb_n1a4a n1a4a vss 36f
cb_n1a4b n1a4b vss 36f
cb_c2fa mn vss 34f
cb_c2fb mp vss 34f
cb_n2b0 n2b0 vss 2.8f
cb_n2b1a n2b1a vss 2.8f
cb_n2b1b n2b1b vss 2.8f
cb_n2b2a n2b2a vss 5.6f
cb_n2b2b n2b2b vss 5.6f
cb_n2b3a n2b3a vss 11.2f
cb_n2b3b n2b3b vss 11.2f
cb_n2b4a n2b4a vss 22.4f
cb_n2b4b n2b4b vss 22.4f
* well junctions: Ma2's isolated p-well (body at X2, 200 um2) and Mb2's with the C2
* switches (body at m2, 275 um2) to the deep n-well at vdd; the folds' n-wells (body at
* OUT2, 300 um2) to the substrate.
* The kit's parasitic diode models here (pw2dn, ps2dn) made the macro's operating point
* fail to converge (design notes), so each junction stands as its capacitance at its
* operating reverse bias, from the kit's pw2dn and ps2dn parameters (cj, mj, pb); their
* forward conduction is not modelled: during the 1 mA kick cell 1's m rises 0.48 V above vdd,
* where a 1300 um2 pw2dn junction carries under 1 uA.
cj_xp inp vss 51f
cj_xn inn vss 51f
cj_mp mp vss 77f
cj_mn mn vss 77f
cj_op o2p vss 16f
cj_on o2n vss 16f
* the local reference's wiring (~100 um) and its cascode's isolated p-well (~30 um2)
cw_vns vns vss 10f
cj_xr2 xr2 vss 8f
.ends biquad2
