* biquad1: first current biquad of clepipe (Q1 = 0.541, w0 = 2*pi*2.8 MHz), with its
* C1 and C2 trim banks and its common-mode loop cmfb1. One leg (+) is described; the
* - leg mirrors it and every matched device is its own instance (independent mismatch).
*
*   inp (X+) --Ms1p-- vss             sink, sets the stack current Is1 = 250 uA
*   X+ --Ma1p(g = m-)-- m+ --Mb1p(g = vb)-- o1p      cross-connected pair + cascode
*   vdd --Mp1p(g = vg1)-- o1p --Mf1p(g = vbp1)-- outp   top source Is1 + If1, fold If1
*   C1 bank floating X+ to X-, C2 bank floating m+ to m- (code 0..31, C = (24 + code) Cu)
*
* Per leg with C1' = 2 C1, C2' = 2 C2 and Gs = 1/2 kohm + gds(Ms1):
*   w0 = sqrt(ga*gmb)/sqrt(C1'C2'),  1/Q = ((ga + Gs)/G) sqrt(C2'/C1') + (D/G) sqrt(C1'/C2')
* gm of the pair 4.0 mS at tt from the bias (gm*Rs = 8) -> C1'/C2' predistorted to 0.39 (R1),
* set on the blocks bench.
* Signal: +i into inp lowers Ma1p/Mb1p by i, so the fold Mf1p delivers +i more into outp.
*
* Ports: inp inn = X nodes (current in); outp outn = fold drains (current out, into the
* next cell's X nodes); vns = the bias's reference current I_B in (from its cascoded vpp2
* units), which the cell's own reference below turns into its sinks' gate line (a unit
* w=10 l=4 carries I_U = I_B/4, 2.28 uA at tt, at VDS = X); vcx = gate of that reference's
* cascode (X target + VGS, from the bias); vb = cascode gate; vref1 = OUT1 common-mode
* target; vbp1 = fold gate line; ben, benb = enable and its complement (en low: vg1 held at
* vdd, Mp1 off, vns held at vss); ga_k = C1 bank bit k, gb_k = C2 bank bit k (high =
* capacitor in).
.subckt biquad1 vdd vss inp inn outp outn vns vcx vb vref1 vbp1 ben benb
+ ga0 ga1 ga2 ga3 ga4 gb0 gb1 gb2 gb3 gb4

*** local sink reference (architecture 9.1, design review R24, R27)
* The sinks' gate line is made here, beside the sinks, from a current: a vns shared with
* the bias would move Is1 by 1.5..2 % per mV of vss between the blocks (gm/Id 15..20 /V).
* Four sink units (Ms1's unit, each its own instance for independent mismatch) take I_B;
* their drain xr1 is held at the X target by the cascode Nc1 (gate vcx, the bias's diode
* Nd's device at its current, body at its source in an isolated p-well as Nd), so a unit
* carries I_B/4 at the sinks' own VDS.
xnc1 vns vcx xr1 xr1 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xnr1a xr1 vns vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
xnr1b xr1 vns vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
xnr1c xr1 vns vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
xnr1d xr1 vns vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
* power-down: en low holds vns at vss, every sink off (design review R9)
xe1ns vns benb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

*** stack, + leg
* Ms: 100 sink units (250 uA); L = 4 for flicker (Id/L^2) and 0.25 uA/um so VDSsat ~0.1 V
*     at X ~0.18 V; its ro (~15 kohm at that VDS) adds ~13% to Gs, taken into C1'/C2'.
xms1p inp vns vss vss sky130_fd_pr__nfet_01v8 w=1000 l=4 nf=100 ad=290 as=290 pd=2000 ps=2000
* Ma, Mb: 1 uA/um at L = 1 (gm/Id ~17, gm ~4.3 mS), isolated p-wells, body at source so
*     gmb drops out and vb stays below vdd at ss cold.
xma1p mp mn inp inp sky130_fd_pr__nfet_01v8 w=250 l=1 nf=25 ad=72.5 as=72.5 pd=500 ps=500
xmb1p o1p vb mp mp sky130_fd_pr__nfet_01v8 w=250 l=1 nf=25 ad=72.5 as=72.5 pd=500 ps=500
* Mp: Is1 + If1 = 290 uA at 0.5 uA/um, L = 4: ro ~110 kohm, > 50/gm(fold) (R4),
*     gm/Id ~7 keeps its thermal noise near 7 nA; gate from cmfb1.
xmp1p o1p vg1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=580 l=4 nf=58 ad=168 as=168 pd=1160 ps=1160
* Mf: fold, If1 = 40 uA at 0.5 uA/um, L = 1 (1/gm ~2.1 kohm), in its own n-well with body
*     at its source (no body effect: VSG ~0.59 V); gate from the bias replica.
xmf1p outp vbp1 o1p o1p sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=23 as=23 pd=160 ps=160

* Mc: OUT1 clamp. A differential current above If1 cuts one fold off; that side's OUT1 then
*     fell until Mb went into triode, which broke Ma/Mb's equal-VGS balance, put a DM
*     voltage on X and drove current through the 2 kohm sources: the filter stayed latched
*     after a 100 uA kick (design notes). Mc (isolated p-well, body at OUT1, gate on vb)
*     starts to source current once OUT1 < vb - ~0.45 V, ~0.2 V above m, so Mb stays
*     saturated; at OUT1 = vref1 it is 0.15 V further off (a few nA).
xmc1p vdd vb o1p o1p sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=29 as=29 pd=206 ps=206

*** stack, - leg
xms1n inn vns vss vss sky130_fd_pr__nfet_01v8 w=1000 l=4 nf=100 ad=290 as=290 pd=2000 ps=2000
xma1n mn mp inn inn sky130_fd_pr__nfet_01v8 w=250 l=1 nf=25 ad=72.5 as=72.5 pd=500 ps=500
xmb1n o1n vb mn mn sky130_fd_pr__nfet_01v8 w=250 l=1 nf=25 ad=72.5 as=72.5 pd=500 ps=500
xmp1n o1n vg1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=580 l=4 nf=58 ad=168 as=168 pd=1160 ps=1160
xmf1n outn vbp1 o1n o1n sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=23 as=23 pd=160 ps=160
xmc1n vdd vb o1n o1n sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=29 as=29 pd=206 ps=206

*** C1 bank, floating X+ to X-: unit Cu1 = 28.64 um square MIM = 1.658 pF
* C(code) = (24 + code) Cu1: 39.8 pF at code 0, 91.2 pF at 31, 2.29x. The fixed part was
* 28 units (the range R2 asks for at the nominal corners), then 26 for the slow corner's -3
* sigma part (design review R10: 2.873 MHz with 28, against 2.884); 24 gives that part its
* range at the corner where the range really ends, ff_slowrc (design review R15: fc(0) mean
* - 3 sigma 2.860 MHz with 26 and the local sink references), with the +3 sigma part at
* ss_fastrc still inside at code 31 (2.507 MHz with 26, against 2.718). Unit sizes set on the blocks
* bench (f0 2.79 MHz, Q 0.542 at code 12, tt, first cut). Switches at X (CM ~0.18 V, body vss),
* ends alternating between the legs; Ron ~60 ohm x 29 pF (bit 4) < 1/(2 pi 50 MHz).
* the fixed part in two halves of opposite orientation, so its bottom plates load X+ and
* X- alike (a one-sided metal-3 plate turns common mode into differential)
xc1fa inp inn sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64 m=12
xc1fb inn inp sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64 m=12
* bits 1..4 in two halves of opposite orientation, each with its own switch, so the
* bottom plates load both legs alike at every code; bit 0 is one unit
xc1b0 inp n1a0 sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64 m=1
xs1b0 n1a0 ga0 inn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc1b1a inp n1a1a sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64 m=1
xs1b1a n1a1a ga1 inn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc1b1b inn n1a1b sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64 m=1
xs1b1b n1a1b ga1 inp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc1b2a inp n1a2a sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64 m=2
xs1b2a n1a2a ga2 inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1b2b inn n1a2b sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64 m=2
xs1b2b n1a2b ga2 inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1b3a inp n1a3a sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64 m=4
xs1b3a n1a3a ga3 inn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc1b3b inn n1a3b sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64 m=4
xs1b3b n1a3b ga3 inp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc1b4a inp n1a4a sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64 m=8
xs1b4a n1a4a ga4 inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc1b4b inn n1a4b sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64 m=8
xs1b4b n1a4b ga4 inp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

*** C2 bank, floating m+ to m-: unit Cu2 = 4.254 pF (Cu1/Cu2 = 0.390) as three 26.48 um
* square MIM plates in parallel (a plate may be 30 um a side at most); all plates of both
* banks are squares of 26.5..28.6 um, so the edge term moves C1 and C2 alike and Q tracks.
* Switches at m (CM ~0.84 V) in Mb's isolated p-well, body at that side's m: a grounded
* body would leave them almost no overdrive at ss cold. At ss, -40 C, 1.7 V the gate has
* only ~0.17 V over threshold: the first widths (half these) let Q1 and Q2 fall 1.5 and
* 5.8 % there (design review R8), so each half bit's switch is 1 um per 0.4 pF.
* the fixed part in two halves of opposite orientation (bottom plates on m+ and m- alike)
xc2fa mp mn sky130_fd_pr__cap_mim_m3_1 w=26.48 l=26.48 m=36
xc2fb mn mp sky130_fd_pr__cap_mim_m3_1 w=26.48 l=26.48 m=36
* bits 1..4 in two halves of opposite orientation, each with its own switch
xc2b0 mp n2b0 sky130_fd_pr__cap_mim_m3_1 w=26.48 l=26.48 m=3
xs2b0 n2b0 gb0 mn mn sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xc2b1a mp n2b1a sky130_fd_pr__cap_mim_m3_1 w=26.48 l=26.48 m=3
xs2b1a n2b1a gb1 mn mn sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xc2b1b mn n2b1b sky130_fd_pr__cap_mim_m3_1 w=26.48 l=26.48 m=3
xs2b1b n2b1b gb1 mp mp sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xc2b2a mp n2b2a sky130_fd_pr__cap_mim_m3_1 w=26.48 l=26.48 m=6
xs2b2a n2b2a gb2 mn mn sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xc2b2b mn n2b2b sky130_fd_pr__cap_mim_m3_1 w=26.48 l=26.48 m=6
xs2b2b n2b2b gb2 mp mp sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xc2b3a mp n2b3a sky130_fd_pr__cap_mim_m3_1 w=26.48 l=26.48 m=12
xs2b3a n2b3a gb3 mn mn sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xc2b3b mn n2b3b sky130_fd_pr__cap_mim_m3_1 w=26.48 l=26.48 m=12
xs2b3b n2b3b gb3 mp mp sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xc2b4a mp n2b4a sky130_fd_pr__cap_mim_m3_1 w=26.48 l=26.48 m=24
xs2b4a n2b4a gb4 mn mn sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
xc2b4b mn n2b4b sky130_fd_pr__cap_mim_m3_1 w=26.48 l=26.48 m=24
xs2b4b n2b4b gb4 mp mp sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22

*** cmfb1: OUT1 common mode held at vref1 by the top sources Mp1
* Sense: 250 kohm res_high_po per side (> 100/gm of the fold, R4: -0.09 dB), bypassed by
* 1.2 pF each, so that against the pair's ~0.7 pF of gate the sense node adds no pole and
* little loss near the loop's crossover.
xrs1p o1p cm1 vss sky130_fd_pr__res_high_po w=0.35 l=267
xrs1n o1n cm1 vss sky130_fd_pr__res_high_po w=0.35 l=267
xcs1p o1p cm1 sky130_fd_pr__cap_mim_m3_1 w=24.4 l=24.4
xcs1n o1n cm1 sky130_fd_pr__cap_mim_m3_1 w=24.4 l=24.4
* Error amplifier: nmos pair at 1 uA/um, tail 8 sink units (20 uA); pfet loads at Mp1's
* density (0.5 uA/um, L = 4), so at balance vg1 sits where Mp1 carries 29 x 10 uA.
* cm1 up -> vg1 up -> Mp1 down -> OUT1 down. Dominant pole: vg1 with Mp1's ~26 pF of gate.
* Pair w=40 l=2 (0.25 uA/um): its offset moves OUT1 and with it the fold's VSG against the
* bias's fold replica, so If1 and cell 2's I2 = Is2 - If1 (design review R10).
xe1a na1 cm1 sa1 vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=2 ad=5.8 as=11.6 pd=41.2 ps=81.2
xe1b vg1 vref1 sb1 vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=2 ad=5.8 as=11.6 pd=41.2 ps=81.2
* source degeneration, 3 kohm a side (res_high_po 0.35 x 3.3): with the local sink
* references the loop lost a doublet that the shared vns had put into it and crossed at
* 4.4 MHz with 65 deg (tt); 3 kohm brings the crossover to 2.4..2.6 MHz, 72..78 deg at tt,
* ss_cold and ff_hot, for 1.4 dB of loop gain (design notes)
xre1a sa1 tl1 vss sky130_fd_pr__res_high_po w=0.35 l=3.3
xre1b sb1 tl1 vss sky130_fd_pr__res_high_po w=0.35 l=3.3
xe1t tl1 vns vss vss sky130_fd_pr__nfet_01v8 w=80 l=4 nf=8 ad=23 as=23 pd=160 ps=160
xe1c na1 na1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=2 ad=5.8 as=5.8 pd=40 ps=40
xe1d vg1 na1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=2 ad=5.8 as=5.8 pd=40 ps=40
* power-down: with en low (ben low) vg1 is held at vdd and Mp1 is off (design review R9)
xe1off vg1 ben vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire, bottom-plate and well-junction loads: the drawn layout's extraction now gives these
.ends biquad1
