# clepipe design notes

Each failure met while designing: what was seen, why, what was changed. Runs are named by
the bench (`signoff sim signoff/clepipe.toml BENCH --corner tt`) unless said otherwise.

## First cut at the typical corner

**Fold carried half its current.** Symptom: with the folds' gates at the value worked out
from a single device (vref1 - 0.585 V), the first cell's fold carried about 20 uA instead
of 40 uA and cell 2's pair 42 uA instead of 25 uA (quick operating point of the macro
with a stand-in bias). Cause: the fold pfets had their bodies at vdd; with the source at
OUT1 (1.16 V) that is 0.64 V of back bias and a higher threshold. Fix: both folds sit in
their own n-wells with the body at the source (biquad1 Mf1, biquad2 Mf2); the bias block's
fold replicas must match.

**DC gain read half its value.** Symptom: the first dc bench printed -6.8 dB. Cause: the
deck swept the two leg sources with one `dc` line, which ngspice runs as a nested sweep,
so the two points compared differed only in one leg. Fix: one independent source drives
inp and a current-controlled source mirrors it out of inn (benches/fixture.spice), the
same drive for AC and noise.

**Output sink and top source shunts.** Symptom: dc bench at tt, -0.80 dB, with the output
sinks Io (L = 4) taking 3.2% and cell 2's top sources Mp2 2.4% of the signal. Cause: their
output resistance against the 20 kohm load and against the fold's 1/gm. Fix (partial): Io
at L = 8 (2.7%); Mp2 kept at L = 2 because its gate line is the bias block's pfet mirror;
the remaining shares are listed by the dc bench.

**Power transient stopped at start.** Symptom: "timestep too small" in a logic cell at the
start of the supply-ramp transient. Cause: trim pins held at 1.8 V while the supply was
still 0 V (and `uic`). Fix: every source ramps with the supply from the all-zero point, gear
integration while the logic is below threshold.

**Two-tone transient would not run at tight tolerances.** Symptom: with abstol = 1e-13 the
iip3 transient stopped with "timestep too small" at a load probe. Fix: reltol = 1e-4 with
gear integration. The result was checked by halving the tones: IM3 fell 8.0x and IIP3
stayed at 5.90 mA (stand-in bias, tt), so the figure is third-order and not numerical noise.

**The filter latched after a large differential input.** Symptom: with the bias block in
place the operating point came out with OUT1+ at 1.76 V and OUT1- at 0.52 V, X1+ at 0.02 V
and X1- at 0.31 V, and cell 2's + pair off; a DC sweep of the input current showed the
state held with no input, and after a 1 us, 100 uA differential pulse the transient stayed
there for good (a 20 uA pulse recovered). Cause: a differential current larger than the
fold current If1 cuts one fold off; that side's OUT1 then has nothing to hold it and falls
until Mb goes into triode. With Mb saturated, Ma and Mb carry one current at one VGS, which
forces X+ = X- whatever the signal; with Mb in triode that identity breaks, a differential
voltage appears on X, and the 2 kohm sources carry the current that keeps the state. Fix:
a clamp per leg, Mc1 (nfet, isolated p-well, body at OUT1, gate on vb), which starts to
source current once OUT1 falls to about vb - 0.45 V, some 0.2 V above m, so Mb stays
saturated; at the normal OUT1 it is 0.15 V further off. After the fix the operating point is
the balanced one and the kick bench (1 mA, 1 us) recovers to 0 mV at OUT1.

**vbp2 broke into a 25 MHz limit cycle after an en step.** Symptom: the startup bench's
en-step run never settled: the supply current wandered by 5% and fold 2's current by 27%,
with vbp2 swinging 0.45 V peak to peak at about 25 MHz; the supply-ramp run settled. Cause:
the vbp2 amplifier is a single-stage OTA with its pole on vbp2, sized against the folds'
gate capacitance; in the filter the folds' sources follow their gates, so that capacitance
is mostly bootstrapped away and the amplifier's bandwidth reached its other poles. Fix:
5 pF MIM from vbp2 to vdd in the bias block; the en-step run then settles in 8.2 us.

**Caps re-centred on the real bias.** Symptom: with the beta-multiplier bias (I_U = 2.28 uA,
gm(pair) = 4.0 mS) the blocks bench gave f0 = 2.48 / 2.21 MHz at code 12 and Q = 0.526 /
1.278 (2.7% and 2.2% low), and the trim landed on code 6. Cause: the cap sizes were worked
out for 4.3 mS; cell 2's X2 carries the first fold's and Ms2's drain capacitance too. Fix:
unit caps scaled to 28.64 / 45.97 um (cell 1) and 12.88 / 9.08 um (cell 2) squares, with the
C1/C2 ratios raised by 5.7% and 4.6%: blocks then gives f0 = 2.79 / 2.79 MHz and Q = 0.5422 /
1.3086 (0.2%, 0.1%), and the trim lands on code 14.

**Cell 2 alone was fed the wrong current.** Symptom: the blocks bench gave cell 2 f0 = 1.05
MHz and Q 2.7% low at ss_cold, 4.73 MHz at ff_hot. Cause: the bench fed X2 a fixed 40 uA
per leg where cell 1's folds give 16 I_U (27.8 uA at ss_cold, 36.6 uA at tt), so cell 2's
pair ran at the wrong current; the first cap re-centring was done on that feed too. Fix:
the bench feeds 16 copies of a sink unit's current (behavioural sources), and cell 2's unit
caps went to 13.73 / 9.54 um squares, ratio 2.05 (f0 2.80 MHz at tt, Q2 within 1.9% at all
three corners).

**Operating-point windows set without the corner spread.** Symptom: the first whole sign-off
run failed op_is1 (173 uA) and op_if1 (27.8 uA) at ss_cold. Cause: the windows were set
around the typical currents, but the bias makes gm, not current, constant (I_B falls 12% at
ss_cold and rises 15% at ff_hot, more with the resistor corners); nothing in the filter was
wrong (every margin, node and figure met). Fix: the windows follow the design, 100 I_U,
16 I_U and 10 I_U with their corner spread and room to spare; they still catch a dead or
latched state (the latched state had Is1 = 79 uA and I2 = 0).

## Loops broken at the sensing gate (design review R11)

Runs: `signoff sim signoff/clepipe.toml cmfb --corner C`, the cmfb bench (benches/cmfb.py,
clepipe/loops.py), which breaks each loop at its amplifier's sensing gate and combines
Middlebrook's voltage and current injections.

**The voltage injection alone overstated the common-mode loops.** Symptom: at tt the
voltage-injection ratio Tv alone gives cmfb1 76.2 deg and cmfb2 71.0 deg, the combined T
74.0 and 67.3 deg (the old closed-loop G/(1 - G) at the reference read 80.5 and 67.4).
Cause: Tv = A + Zs/Zg; at the crossover (3.6..3.9 MHz) the sense node's impedance
(cm1: 2 x 250 kohm with 2 x 0.5 pF; cm2: 2 x 1.2 Mohm with 2 x 0.2 pF) is not small
against the sensing gate's, so Zs/Zg is some tenths and adds phase lead. The bias
amplifiers drive their sensing gates from low impedances (Tv and T within 0.4 deg). Fix:
the bench measures both injections; tests/test_loops.py checks the combination in ngspice
against a nodal solution of a synthetic loop.

**Scratch decks read different loop gains.** Symptom: a hand deck on the bench's broken
netlist gave cmfb1 72.5 deg at tt and a 1 kHz phase of -1.1 deg against the bench's 74.0
and -0.6 deg. Cause: the deck ran without signoff's start-up file (ngbehavior=hsa and
others, build/signoff/.../spice/.spiceinit). Fix: scratch runs copy that .spiceinit; with
it they match the bench to 4 digits.

**cmfb1 opened at its gate is unstable at the ss corners.** Symptom: at ss_cold the phase
of cmfb1's T rises from 0 to +267 deg while |T| falls from 550 to 2 (the unwrapped margin
read 430 deg); it crosses the negative real axis at |T| = 70 (115 kHz), and so at
ss_fastrc (|T| = 151, 105 kHz). At tt and the ff corners the same pole pair, near 30 kHz,
is in the left half-plane: the phase dips to -149 deg at 100 kHz with |T| near 110 (tt),
-131 and -135 deg (ff_hot, ff_slowrc).
Cause: T has a right-half-plane pole pair, i.e. the circuit with xe1a's gate held is
unstable by itself. The pair goes when biquad1's vref1 input is fed from a passive 200 kohm
source at the same voltage (T then has one dominant pole, 84 deg at ss_cold), or when
biquad2's vns input is held by an ideal source; holding biquad1's vb, vns or vbp1 (singly,
vb with vns, or all three) does not remove it, nor does 0.5..5 pF from vref1 to vss in
biquad1. So the parasitic loop runs from the floating OUT1/X2 common mode through
biquad2's sinks into vns, through the bias to vref1 (vref1 = (vb + mc)/2 with mc on a vns
sink: inferred, not probed) and into xe1b. Fix (measurement): unity_gain refuses a phase
that leads where |T| falls, so cmfb1 prints no margin at ss_cold and ss_fastrc and its row
fails as not measured. The closed loop is stable by Nyquist if T has exactly those two
right-half-plane poles (one counter-clockwise crossing left of -1, two with its mirror
image), and it sits 70.3 deg (ss_cold) and 74.4 deg (ss_fastrc) from -180 deg at the
crossing; neither is a sign-off figure. Circuit fix: open (signoff/pending).

## Corners, crossings and mismatch

**The cell-1 stack current spread 6.8 % over mismatch.** Symptom: `signoff sim
signoff/clepipe.toml op --corner tt` with the own row is1_spread (30 samples): sigma/mean
of op.is1_ua 0.068; X1 sigma 11.6 mV, I2 sigma 12.8 %. Cause: the bias, not the MIM units
(the first cut's closing note blamed the MIM units' shared draw; that was wrong, the
stack current does not see the caps). The kit's threshold mismatch is 3.36 mV um for
nfet_01v8, 5.86 for pfet_01v8 and 10.9 for pfet_01v8_lvt; the beta multiplier's N1/N2
offset and its P1/P2 mirror error come back about 1.6x in its current (1/(gm1 R + gm1/gm2
- 1)), the vpp2 mirror was pfet_01v8_lvt w=5 l=2 written with m=4 (one unit's sigma for
all four), and the vns reference was one m=4 instance. Fix: N1 w=40 l=4 (the pair's W/L
and density, 16x the gate area), N2 four such units; the vns reference four separate sink
units; A2's input pair pfet_01v8 w=20 l=4 (its offset moves X); the fold-1 replica four
fingers at 8 I_U and A4's pair w=40 l=2, cmfb1's pair w=40 l=2 (their offsets move If1 and
so I2 = Is2 - If1); the vpp2 mirror in separate units, first pfet_01v8 w=20 l=4, then
pfet_01v8_lvt w=20 l=8 (next note). With the pfet_01v8 units: sigma/mean 1.50 % at tt
(3.32 uA of 221.5 uA), X1 sigma 3.2 mV, I2 sigma 5.8 %.

**pfet_01v8 mirror units left ngspice without an operating point.** Symptom: the whole
sign-off run after the repairs had runs at ss_fastrc, ss_cold and in tt mismatch samples
whose operating point came only from ngspice's transient fallback (signoff's note on the
decks; "True gmin stepping failed" in the command benches), one of them a dead state
(dc.gain_db -201.6 dB at ss_fastrc, -40 C, 1.7 V), and is1_spread read 0.189 from such
samples. Cause: with pfet_01v8 units vpp2 sat 0.5 V lower (0.45 V at ss_fastrc, -40 C,
1.7 V); every device kept its saturation margin there, but neither gmin nor source
stepping converged, and with a .nodeset on the bias lines the transient fallback landed in
a different state (vpp2 0.71 V against 0.45 V). Fix: the vpp2 mirror back to
pfet_01v8_lvt, the old device and W/L = 2.5, so the old levels, in units of w=20 l=8
(16x the old unit's area), each its own instance; Mp2 is 22 such units (w=440 l=8). Then
all 45 op runs (five corners x nine points) converge without the fallback.

**The kit's well diodes stopped the operating point.** Symptom: with the isolated p-well
and n-well junctions written as the kit's parasitic diodes (pw2dn, ps2dn) in the three
blocks, the op bench's operating point failed (gmin and source stepping failed, the
transient operating point timed out) at tt. Cause: not found within the time given; the
op converged again with the diodes taken out. Fix: each junction is written as its
capacitance at its operating reverse bias, worked out from the kit's pw2dn and ps2dn
parameters; forward conduction is not modelled (in the 1 mA kick m rises 0.48 V above vdd,
where such a junction carries under 1 uA).

**One-sided MIM bottom plates broke the common-mode loops.** Symptom: with the estimated
loads in, the rebuilt cmfb bench found three crossings of |T| = 1 for cmfb1, cmfb2, vb and
vbp1 at tt (no margin could be read); without the estimated loads every loop had one.
Taking the groups out one at a time (`signoff sim ... cmfb --corner tt` on copies) showed
the metal-3 bottom plates on the banks' switch nodes were the cause: every bit, and the
fixed part, had its bottom plate on one leg (740 fF more on m+ than on m- at code 12).
Fix: the fixed part of each bank and bits 1..4 are two halves of opposite orientation, each
half with its own switch, so the bottom plates load both legs alike at every code (bit 0 is
one unit). Then every loop has one crossing.

**cmfb2 had 50..58 deg.** Symptom: after the fix above, cmfb2 read 52.9 deg at tt; a
larger compensation cap (10 to 16 pF) and a quarter of the amplifier's tail current moved
it only to 57.7 deg. Cause: T's phase falls steeply from 1 MHz on, towards cell 2's
2.8 MHz resonance, so the loop must cross well below 1 MHz. Fix: the output sink is split,
two thirds fixed on vns (Iof, 8 sink units) and a third on cmfb2 (Io), which lowers the
loop gain threefold: cmfb2 70.2 deg at tt, 68.7 at ff_hot, 68.5 at ff_slowrc.

**Power-down left 70 uA in cmfb2.** Symptom: the startup bench's power-down figure, now the
current of every pin, read 70.6 uA at tt. Cause: the new pull-down on vgo (design review
R9) drew current from the amplifier's pfet loads through the input pair, whose gates sit
at 0.9 V while the tail is off. Fix: a pass device (gate ben) between the amplifier's output
vga and Io's gates vgo, with the pull-down on vgo: 0.32 nA from every pin at tt.

**The command benches failed at the ss corners on "Dynamic gmin stepping failed".**
Symptom: trim and cmfb exited at ss_cold and ss_fastrc; ngspice had gone on to true gmin
stepping, which completed. Cause: with the new bias, dynamic gmin stepping stalls at those
corners; the runner (clepipe/spice.py) voided a run on any "gmin stepping failed". Tried:
.nodeset on the bias lines (no change), gminsteps=0 (source stepping then failed at every
corner and ngspice fell back to a transient operating point). Fix: the runner voids a run
on a failed true gmin stepping, a failed source stepping and the transient operating point,
as before, but not on a failed dynamic gmin stepping that ngspice follows with a converged
true gmin stepping.

**The shortest benches at sf and fs, once, outside CI.** Run: `signoff sim build/sffs.toml
op startup cmfb dc blocks --corner sf,fs --samples 0` on the final schematic of this work
(build/sffs.toml, a scratch configuration not committed, includes signoff/clepipe.toml and
adds sf: -40 C, 1.7 V, R and C high, and fs: 105 C, 1.95 V, R and C low; op, dc and blocks
run at their nine temperature and supply points). sf: every op margin met (smallest Ms1
61.0 mV), settling 9.5 us, power-down 0.14 nA from every pin, cmfb1 76.1, cmfb2 73.4, vb
70.7, vbp1 76.5, vbp2 89.6 deg, Q1 and Q2 within 1.07 %. fs: op margins met (Mp2 85 mV,
Mp1 140 mV at 105 C, 1.7 V), settling 10.1 us, power-down 848.8 nA from every pin (547 nA
supply, 302 nA load return; the review's run read 646 nA from the supply alone), cmfb1
80.0, cmfb2 73.8, vb 70.4, vbp1 63.9, vbp2 88.8 deg, Q1 within 0.79 %; dc gain -1.527 dB
at 105 C, 1.7 V (27 mdB over the -1.5 dB limit; Mp1's share 8.3 % in the first of these
runs), -0.90 dB at 1.8 V. fs is not a corner of the specification's table; the gain there
at 105 C, 1.7 V is a finding for the next round (Mp1's headroom against OUT1), not changed
here because biquad1 was being drawn.

**Q2 fell 5.8 % at ss, -40 C, 1.7 V (design review R8's second case).** Symptom: the blocks
rows at every temperature and supply point: Q2 2.2..5.8 % low at 1.7 V on ss_cold and
ss_fastrc, Q1 1.5 % low at ss_fastrc, -40 C, 1.7 V; every operating-point margin met there.
Cause: the C2 switches sit at m (~0.84 V) with their gates at vdd: at ss, -40 C, 1.7 V
they have about 0.17 V over threshold, and their on-resistance against the bank's halves
lowers Q. Fix: every C2 switch of cell 1 twice as wide, of cell 2 four times (cell 2 is not drawn),
and cell 2's C2 unit 9.57 um (was 9.54) to centre Q2: Q2 1.2963..1.3252 over the 45 points
(-0.82..+1.39 %), Q1 within 0.83 % (`signoff sim ... blocks --corner
ss_fastrc,ff_slowrc,tt,ss_cold,ff_hot --samples 0`; the whole run's rows agree).

**The slow corner's -3 sigma part fell short of range at code 0.** Symptom: row
trim_range_code0_3sigma, fc(code 0) at ss_cold, mean - 3 sigma over 30 samples 2.873 MHz
against 2.884 MHz. Fix: the fixed part of every bank 26 units instead of 28 (the C2/C1
ratios, so Q, unchanged): fc(code 0) at ss_cold 3.348 MHz nominal, ff_hot trims at code 24
with fc(code 31) 2.457 MHz, tt at code 13 (`signoff sim ... trim --corner
tt,ss_cold,ff_hot --samples 0`).

**The bias "still moving" at ss_cold.** Symptom: the startup post-processing found the
supply current alternating by 11 uA (2 %) from one 20 ns sample to the next for the whole
en-step run at ss_cold (a one-point spike at ss_fastrc the run before). Cause: numerical:
the node voltages alternate by a few uV only, the alternation halves with the step (2.7 uA
peak to peak at 5 ns) and sits at the step rate, i.e. gear's step-to-step ripple
multiplied by the large gate and MIM capacitances on vdd. Fix: the startup bench's
transients at a 5 ns step: every corner settles (11.2 us worst after the ramp, 14.0 us
after the en step, ff_slowrc).

**cmfb1's second loop: the cells' sink line moved vb and vref1.** Symptom: with cmfb1
broken at cm1 (gate of xe1a), T had a right-half-plane pole pair near 30..80 kHz at tt,
ss_cold and ss_fastrc (no margin; the previous note). Runs: scratch copies of the cmfb
bench's broken netlist (build/, not kept), each holding one gate connection at its DC value
through an ideal buffer and a very slow low-pass, and a second break at xe1b's gate (vref1, cmfb1's
reference input) with cm1 held. Holding vref1 at xe1b alone removes the pair (75.7 deg at
ss_cold), as does holding vb at the vref1 generator (XNb2, XRd1), biquad2's sinks' vns or
the replica sink XNsr's vns; holding vref1's follower sink XNs2, the tails, vbp1, vbp2 or
vpp2 does not. The loop opened at xe1b has |T2| = 1.52 at -180 deg near 50 kHz at ss_cold
(1.01 at tt, 0.72 at ff_hot: hence clean figures only at the ff corners). Cause: with cm1
held, OUT1 and X2 are high-impedance common-mode nodes (X2 moves 1150 V per V of vref1).
X2 couples into vns through Ms2's gate-drain capacitance (vns/X2 ~ 2 pF x 7 kohm); vns sets
the vb replica's current (XNsr), so A2 moves vb by 2.1 V/V of vns and vref1 = (vb + mc)/2
by 1.5 V/V; vref1 drives xe1b, vg1, Mp1 and OUT1, and OUT1 drives X2 through the fold: a
positive loop. The earlier fixes (vref1 or vns capacitors, pair size) only moved its peak.
Fix (spice/bias.spice): the bias's own replicas (XNsr for vb, XNs2 for vref1) read vnb, a
second copy of the vns reference (four vpp2 units, cascode, XNc2, four sink units; I_B more,
+8.9 uA at tt) that no cell loads, so the cells' X nodes no longer reach vb or vref1
(|T2| 0.09 at ss_cold). Three follow-ups, each found on the cmfb bench: with XNsr on the
quiet line the vb loop crossed higher (54 deg at ss_fastrc), so A2's Miller cap went from
1.8 to 2.9 pF (66..76 deg); OUT1 still couples into vb through Mb1 and Mc near cmfb1's
crossover (60 deg with the split alone), so 1.8 pF on vref1 (a 0.4 MHz pole with the
200 kohm divider) keeps it from xe1b; and cmfb2's T had a bump near 15 MHz through vbp1
(|T| 0.85 at ff_slowrc in the unchanged circuit, 1.06 after the Miller change: three
crossings), so 1 pF from vbp1 to vdd damps it (0.38 at ff_slowrc, scratch run). Result (`signoff sim ... cmfb
--corner tt,ss_cold,ss_fastrc,ff_hot,ff_slowrc`): cmfb1 76.2, 76.7, 78.2, 78.2, 74.8 deg in
that order; cmfb2 68.1..71.7, vb 66.2..75.6, vbp1 66.5..74.7, vbp2 88.9..89.4 deg. blocks and op at tt
and ss_cold unchanged to 0.1 % (f0 2.710/2.715 MHz, Q1 0.5413, Q2 1.3087 at tt); the
startup bench (at its old 20 ns step on that branch) gave figures at all five corners
(settling 10.7 us worst, ss_cold); the 5 ns step of the note on the bias "still moving"
stays.


## The drawn core (layout/biquad1.tcl)

Runs: `make layout`, then Magic's DRC on build/layout/biquad1.mag, then
`signoff run signoff/core.toml --only drc,lvs,pex` and `signoff extract signoff/core.toml biquad1`.

**Every transistor 10x too wide.** Symptom: the first drc run gave about 135,000 KLayout
errors, mostly licon spacing and shape, and lvs found every port shorted to the substrate.
Cause: the kit generator's `w` is the width of one finger, not the total; the script passed
the schematic's total, so a 100-finger sink was drawn 1000 um tall and overlapped its
neighbours. Fix: the script passes w/nf.

**Via overlaps.** Symptom: about 16,000 Magic errors, metal 1 and metal 2 overlap of via 1
and metal 2 overlap of via 2 "in one direction". Cause: a Magic via tile carries only the
all-round overlap; one pair of sides needs 0.03 (via 1) or 0.045 um (via 2) more. Fix: the
via procedures paint that metal, and vias on a source or drain strip sit 0.16 um from its end.

**MIM plates too close.** Symptom: 1,284 Magic errors "MiM cap spacing to unrelated metal3
< 1.34 um (capm.11)". Cause: the plate pitch left only the metal-3 spacing between a plate
and the next unit's bottom plate. Fix: unit pitch = plate side + 3.0 um or more (C1 31.8,
C2 29.6, sense caps 27.6 um).

**Switch gates and strips misplaced.** Symptom: metal-1 spacing and area errors in the C2
switch row only. Cause: at L = 0.15 with several fingers the generator spaces the strips
0.48 um (poly heads, not L + 0.29) and contacts the gates alternately at the top and the
bottom, so joining the top bars left half the fingers unconnected. Fix: the pitch rule in
the script, and every unit's top and bottom gate bars joined and tied together left of its
first strip.

**N-tap ring on the n-well edge.** Symptom: "N-well overlap of N-tap < 0.18 um" around the
pfet islands. Cause: the script painted the n-well through the box and then drew the ring
on that same (grown) box. Fix: the box is set back to the ring before the ring is drawn.

**X and m loaded unequally.** Symptom (extraction): the first layout put 58 fF more on
inp than inn and 139 fF more on mp than mn, and inp was 36 fF closer to vns than inn.
Cause: every channel sorted its tracks by name, so the p track always had the same
neighbour on one side and the n track on the other. Fix: each row swaps the two tracks of
each pair with respect to the row before; now X+ and X- carry 2202 and 2176 fF to the
rest of the core, m+ and m- 1360 and 1326 fF to vss.

**MIM units extract about 4.4 % above their model (open).** Magic extracts each
cap_mim_m3_1 as the device plus a parallel metal-4 to metal-3 capacitance over the plate
(61.9 fF on a 26.48 um unit, 1.40 pF; 6.09 pF across mp-mn and 2.40 pF across inp-inn in
the core). The ratio C1/C2 that sets Q is kept (both banks about 5.5 % more), but w0 moves
down by about 5 % and takes part of the trim range. It is the kit's extraction, not
the drawing; the trim and blocks benches on the extracted core will show how much.

**X and m out of balance once the switches are resolved (mended by the redraw: within 0.14 %, doc/layout.md).** Symptom: `make legcap`
(layout of commit c60fe9c): X +6.74, +7.53 and -4.99 % (+ against -) at codes 0, 12 and 31;
m +1.98, +2.48 and -1.57 %; OUT1 +0.98 % (design review R18: 1 %). Cause: bit 0 of each
bank is one unit on the + leg's side: while off its bottom plate loads inp with 110 fF and
mp with 142 fF through its MIM, while on it joins the - leg with 123 and 149 fF. The rest
does not cancel by itself: with both bit-0 nodes taken out of the netlist X reads +2.46,
+3.13 and +0.12 % and m -2.83, -2.34 and +3.56 % at codes 0, 12, 31. There, the legs' own
wiring (every bottom plate taken out) gives X 939.4 / 919.9 fF (+2.10 %) and m +0.39 %;
C2 bit 4's halves differ by 84 fF to vss (n2b4a 633.5, n2b4b 717.9 fF) and by 106 fF to
their bit-3 neighbours; and bottom plates of one bank couple to the other's (n2b0 to n1a4b
40.8 fF). The older figures counted every bottom plate as ground and the lines to the bits'
bottom plates as load (that count on this netlist: X 2175.8 / 2118.9, m 5022.3 / 4827.5
fF). Fix: bit 0 in two halves of opposite orientation as bits 1..4, the bit-4 halves given
like surroundings and X's tracks evened, in the redraw; `make legcap` to judge it.

**The loops lost their single crossing on the extracted core (the cmfb bench's fault).**
Symptom: with biquad1's layout key in signoff/clepipe.toml, the cmfb bench found three to
seven crossings of abs(T) = 1 for cmfb1, cmfb2, vb and vbp1 at every corner (cmfb1 at
ss_fastrc: a leading phase) and vbp2 at 54.94 deg at ff_hot; at tt cmfb1's T read 32 dB at
+89 deg at 10 kHz against 51 dB at -51 deg on the schematic. The extracted coupling of
cm1 to vg1 (11.6 fF) and na1 (11.7 fF) was suspected first; it cannot act at 10 kHz
(1.4 Gohm against 125 kohm), and a transient common-mode step (2 uA into inp and inn,
scratch deck, tt) gave the same settling on the schematic and on the extraction to a few
per cent, so the circuit was not at fault. Cause: the bench left the fixture's
differential input source at ac 1 (1 A) during both injections. On the symmetric
schematic a differential drive gives no common mode at the breaks; on the drawn core the
small asymmetries of the extraction turn part of it into common mode, which swamps the
1 V / 1 A injections. Fix: benches/cmfb.py sets the input's ac magnitude to 0 before it
injects. With that, on the extracted biquad1 (`signoff sim signoff/clepipe.toml cmfb`,
one run a corner): cmfb1 78.6 deg worst (ss_fastrc), cmfb2 79.1 (ff_hot), vb 65.2
(ss_fastrc), vbp1 65.2 (ff_hot), vbp2 89.0 (ff_hot); all five loops have one crossing at
every corner.

**The noise bench failed at ff_hot on the extracted core.** Symptom: MeasureError "psd:
non-positive value" after the input-referred figure was formed. Cause: the per-device
shares took every device with some non-zero spectrum; the drawn core's dummies (36
devices with all four terminals on one net) give about 1e-22 V/rtHz, which underflows to 0
at some points, and the share's integral refuses a zero. Fix: a device whose output PSD
stays below 1e-12 of the smallest total is counted as making no noise (the shares are
reported, not judged). `signoff sim signoff/clepipe.toml noise --corner ff_hot`: 23.03 nA
on the extracted core (22.84 on the schematic with estimated loads).

**CI took 39.5 minutes.** Symptom: `.ci/run` on a clean clone (commit 3e3c5ba) took 39 min
31 s against 30. Cause: the trim bench is 95 runs (five corners and 30 samples at each of
tt, ss_cold and ff_hot) of about 77 s, most of it the nine drift points, which no row over
samples reads; and the planted operating-point failure in tests/test_r7_faults.py let
ngspice's transient fallback run its default 10 us on the extracted core, about ten
minutes before "timestep too small". Fix: a mismatch sample of the trim bench stops
before the drift table (clepipe.spice.mismatch_sample reads signoff's header; a header
that does not say fails the run), and the planted patch cuts the fallback to 1 us
(optran). The spec check of the whole run went from 1304 s to 790 s (closing run, commit
92dedcb); the forced-failure case from about 10.5 min to about 2 min (scratch copy, tt).

## The layout build's antenna check (layout/antenna.tcl, design review R19)

Runs: `make layout` (the drawing, then `make antenna-check` on build/layout/biquad1.gds) and
`python3 -m pytest -q tests/test_antenna.py`. The project's sign-off tool runs no antenna
rules, so the build checks with Magic's (sky130A.tech: partial model, metal 1..5 sidewall
ratio 400 without a diode).

**The drawn core had six gate nets over the antenna ratio (mended by the redraw).** Symptom: the check on the
core at commit c60fe9c reports 6 violations, all at plane metal3, with Magic's effective ratio
against the limit 400: ben 3095.3, ga0 2818.6, ga1 1482.6, benb 905.7, ga2 777.8, ga3 407.2
(review R19 had estimated ga0 2507, ga1 1327, ga2 700, ben 3641; ga3 and benb are new).
Cause: each of these gates reaches its spine by a metal-3 track 80 to 275 um long from the
left edge of its row, and no diffusion of the net hangs below metal 4 (the bank gate lines
come from ctrl, ben and benb gate single devices), so at metal 3 the track's sidewall
charges gates of only 0.075 to 0.6 um2. ga4, gb0..gb4 and the other nets pass. Fix: the
redrawn core has the kit's antenna diode (sky130_fd_pr__diode_pw2nd_05v5) on the bank gate
lines and on ben, benb, in the schematic too: 0 violations (section on the redraw).

**Magic's feedback count is not the number of violations.** Symptom: the first script counted
69 for those six nets. Cause: antennacheck adds one feedback entry for every gate tile and every
wire tile of an offending net (two gate tiles and eleven wire tiles for ga1). Fix: the script
groups the entries (the gate tiles come first in each group; a gate tile is a transistor tile
that fills the entry's box), names each group's net by getnode and prints one line per net and
plane; the feedback count is printed beside it.

**A check that did not run would read as clean.** Cause: Magic returns 0 after a Tcl error in
its script, antennacheck reports its own failures (no extraction file, no plane order) without
a Tcl error and leaves the count at 0, and `feedback why` prints but returns nothing. Fix: the
script exits 2 on a missing GDS, cell or extraction file and on any Tcl error, and reads the
reasons from `feedback save`; `make antenna-check` passes only on exit 0 with Magic's line
"antennacheck finished." and one line "antenna violations = 0"; the tests plant a missing GDS
and a missing cell.

**The kit's diode extracts with a warning.** The kit's generated
sky130_fd_pr__diode_pw2nd_05v5 (w = l = 0.45) gives "Could not determine device boundary" when
extracted alone (Magic 8.3.629), and the test layout with it one extraction warning; its diode
still ties the gate net down (0 violations). The check prints the extraction's warning count
(40 on the core: devices missing a terminal, joined to vss or their well) but does not judge it.

## The core redrawn to its floor plan (layout/biquad1.tcl, design review R16..R20)

Runs: `make layout` (the drawing and its antenna check), `signoff run signoff/core.toml
--only drc,lvs` while drawing, then the whole `signoff run signoff/core.toml`; the leg balance
by `make legcap`, the wire resistance by `make rc-spot` (doc/layout.md has their figures).
The script draws one half of the core and the same half mirrored about the differential axis
with the legs' nets exchanged (architecture 9.2); each column's nets meet on one strap in its
margin over the rows that use them, in place of the per-net spines of the first drawing.

**Vias with no cut.** Symptom: lvs found the end of cmfb1's sense chain, C2's bit rows and
three of C1's switch sources open, though the Magic view showed each via. Cause: a via square
was drawn around an off-grid centre, so rounding to the 5 nm grid left some 0.32 x 0.315 um;
Magic writes a via-3 cut only where 0.2 um plus its 0.06 um border fits, so those wrote no
cut at all. Fix: every via's centre is put on the grid before its square is drawn.

**Straps that stopped short of the banks.** Symptom: lvs found C2's four bit rows' top
plates and C1's bit-3 and row-6 switch sources on nets of their own. Cause: a column's strap
is drawn over that column's rows only; the X and m straps also serve the banks, whose rows
reach higher than the transistor rows. Fix: the X straps on the C1 side and the m straps on
the C2 side are drawn over every bank row.

**Bit 4's two rows not joined.** Symptom: C1 and C2 each showed bit 4's rows as two nets,
one without a switch. Cause: the bar joining the two rows lay beside the rows' metal 3, not
on it (drawn clear of the plates for capm.11). Fix: every row's metal 3 runs 2 um past the
array's edge into the switch side, where the bar and the switch drain meet it.

**cmfb1's local nets split.** Symptom: the tail's source, its drain and the pair's sources
each in two pieces. Cause: a resistor's top pin goes to the channel above its row and its
bottom pin to the one below, and the tail's Ru and the pair's source resistors were written
with their tail-side pin on top while the tail's source and the pair's sources are below.
Fix: those resistors turned over (their tail-side pin on the channel the transistors use).

**The sense capacitor on the sense resistor.** Symptom: the sense chain's last segment open
and DRC errors at the fold's row. Cause: the row's right end was taken as the next island's
start less the deep n-well spacing, 4 um short of the resistor island's ring, and the
capacitor was placed from it. Fix: the row notes its last island's ring as its end.

**Rings on the resistors' heads; latch-up distance.** Symptom: poly.9 (xhrpoly to diffusion
< 0.48 um), licon and li errors at every resistor island, then LU.2 and LU.3 in cmfb1's row
(diffusion more than 15 um from a tap). Cause: a res_high_po cell reaches l/2 + 2.28 um from
its centre, past the ring drawn at l/2 + 2.2 + 0.5; and every island of a row took the row's
tallest unit for its ring, so the pair and loads beside cmfb1's 29 um resistors had their taps
18 um away. Fix: a resistor's half height is l/2 + 2.9 um, and each island's ring is sized
by its own units (the channels still by the row's).

**Via-4 pads.** Symptom: m5.1, m5.2, m5.3 errors at every via 4 at a strap's end. Cause: a
via-4 tile alone is 1.18 um, under metal 5's 1.6 um width, and a strap ending at the via
centre leaves no enclosure. Fix: each via 4 carries a 1.6 um pad on metal 4 and metal 5, and
the plate rows' metal 5 runs 1 um past its via column.

**The banks' series resistance 12 to 18 ohm on the first drawing of this floor plan.**
Symptom: rc_wires on the RC extraction gave C1 12.2 and C2 17.9 ohm at code 12 (budget 2).
Cause: the X and m currents reached Ma and Mb along 0.6 um tracks and through single vias
(a via 3 is about 3.4 ohm) at every strap; the m straps 4 um. Fix, in two steps each measured
by `signoff extract` of the RC configuration and rc_wires: 6 um straps, 2 um tracks, metal-5
bars for X across column S and Mb's row beside the m straps (8.7 / 10.6 ohm); then via
arrays where a wide track meets its strap or its stubs, twists as wide as their straps, the
C2 switches' drains and sources on metal-2 bands with rows of cuts (7.6 / 6.2 ohm).

**What is left is the transistors' own diffusion, counted twice.** Symptom: per plate, the
C1 bit 1..3 bottom plates read 200 to 500 ohm to their leg through the switch, C2's top plates
4 ohm, and f0 fell 2.44 % in the RC spot run while Q1 held. Cause: Magic's RC extraction
draws each finger's source and drain diffusion and its contacts as resistors from the
device's pin (40..100 ohm a finger of Ma and Mb, about 100 ohm into each small C1 switch),
while the kit's models carry that resistance already (rdsw 103.65 ohm um, nfet_01v8_lvt, tt):
Ma's and Mb's gm drop by about 2 % each, and f0 with them. The wiring alone (those pieces
taken out) is 0.47 ohm for C1 and 0.49 ohm for C2 at code 12, and an RC run with the pieces
at 1 mohm gives f0 -0.44 %. Not mended: no drawing removes a device's own diffusion; the f0
figure as extracted stays on signoff/pending.

**The RC spot run stalled on the tap rings.** Symptom: the first RC run of the redraw had
104,572 resistors, 93,661 of them on vss, and its op bench was still in gmin stepping after
30 minutes. Cause: the kit's guard-ring procedure puts a contact every 0.34 um along every
ring, and the extraction cuts the ring's li at each. Fix: each ring keeps its diffusion and
li but a contact every 3 um (22,573 resistors; the whole spot run 9 min 17 s on 3 cores).

## Blocker desensitisation (design review R13)

**The desens bench's first transients took 27 min a corner.** Symptom: with the iip3
bench's transient (0.5 ns largest step, 6 us to settle, 4 us window) one step of the
blocker cost 94 s on the extracted core at tt, and 17 steps (no blocker, then eight
amplitudes at each of two frequencies) about 27 min a corner. Cause: ngspice runs at the
largest step the whole time (16,000 steps for 8 us, about 5 ms each on the extracted
netlist), and the window was twice the one period of 500 kHz that whole cycles of the
tone and either blocker need. Fix, from scratch runs at tt with signoff's header and
netlist, the drop read over successive 2 us windows: with 0.75, 1 and 3 mA at 10 MHz and
1.5 and 3 mA at 19.5 MHz the window 4..6 us equals every later one to 0.01 dB, while
2..4 us is 0.017 dB off at 1 mA and 0.55 dB off at 3 mA (10 MHz); at 1 mA and 10 MHz a 2 ns step reads 2.022 dB against
2.028 (1 ns) and 2.034 dB (0.5 ns), at 2 mA and 19.5 MHz 2.183 against 2.191 dB (1 ns).
The bench settles 4 us, reads one 2 us window at 2 ns steps: about 20 s a step, 456 and 509 s
for the three corners side by side (two runs of make desens, identical figures).

**Scratch runs outside signoff trimmed to another code.** Symptom: a scratch run of the
desens bench with signoff's header and netlist trimmed tt to code 12; signoff's own runs
trim it to 11. Cause: ngspice reads its start-up file (ngbehavior=hsa, numdgt) from the
run folder, and the scratch folder had none. Fix: scratch runs copy signoff's start-up
file into their folder; the figures come only from signoff's runs.

**A short settle read a strong blocker as harmless.** Symptom: a trial of the bench with
1 us to settle read the drop of a 3 mA blocker at 10 MHz as 0.23 dB at tt, where the
settled figure is 7.7 dB (the 0.3 mA step read 0.18 dB, about right). Cause: the blocker
starts at full amplitude at t = 0; X1's common mode jumps by 185 mV and OUT2's by 20 mV,
and while the filter and both common-mode loops recover the tone's gain is not the
steady one (the first 2 us, against the same window of the run without a blocker, read
a rise of 3 to 5 dB). Fix: 4 us to settle,
checked by the successive windows above; a scratch run that changes the settle must
repeat that check at the largest step.

## The logic (ctrl: rtl/ctrl.sv, its bench and its flow)

**Bank gates followed the trim pins with en low (design review R9, a choice).** Symptom:
the first hand netlist of ctrl buffered trim[4:0] straight to the twenty bank gates, so
with en low those gate lines sat wherever the trim pins were: defined only while the chip
drives them, and at no set off level. Cause: R9's fix was applied to the analog gate
lines (vgo, vg1, the bias lines) only. Fix: each bank line is trim_k AND en (rtl/ctrl.sv),
so with en low all twenty are at vss (switch off) whatever the trim pins do; the logic
bench checks it with the trim pins at Z and at X. With en high nothing changes. The banks
now switch in when en rises; `signoff sim signoff/clepipe.toml power startup --corner tt`
on the flow's netlist: settle_en 9.873 us (row 20 us), off current 0.971 nA from every
pin, outputs at 0.900 V with en low; at ff_hot (`startup --corner ff_hot`) settle_en
8.913 us, 309.1 nA, 0.901 V.

**Synthesis found no module ctrl_drv.** Symptom: the flow stopped in Yosys with "No such
module: ctrl_drv" when SYNTH_KEEP_MODULES named the bank driver. Cause: through the slang
front end (SYNTH_HDL_FRONTEND = slang) every instance gets a module of its own, named
ctrl_drv$ctrl.g_bit[k].u_ga1 and so on, so the kept name matched nothing. Fix: Yosys' own
reader (read_verilog -sv), which keeps one module ctrl_drv; its twenty instances stay
twenty and2 cells.

**The logic bench's simulation would not start.** Symptom: vvp "Unable to open input file"
when benches/logic.py was run by hand. Cause: the compiled image's path was relative to
the project, and vvp ran in the run folder. Fix: the run folder is made absolute first.

**No per-corner worst slack from report_worst_slack.** Symptom: the flow's OpenROAD has
no -corner option on report_worst_slack (its STA works in scenes). Fix: flow/sta.tcl reads
sta::worst_slack_scene for each of the two corners; it was checked against report_checks
per scene (1.51 ns setup at slow, 6.40 ns hold at fast on the first routed block), and the
derate was seen to act (setup slack at slow 1.63 ns without it).

## The model (model/clepipe.va, benches/model.py)

**Cell 1's input resistance is negative at DC.** Symptom: the first model bench at tt
stopped with "cell 1 input resistance not positive: -15.84 ohm". Cause: at 10 kHz the
X-node impedance of cell 1 is -15.8 + 1.6j ohm: the cross-coupled pair's negative
conductance slightly outweighs the active inductor's loss, so the cell draws about 0.8 %
more than the source's current (the fitted DC gain of cell 1 is 0.98 with the source in
place, the rest lost further on). The bench had assumed a positive resistor. Fix: the
model's rin1 may take either sign (it excludes only 0) and the bench checks that its
magnitude stays below a quarter of the source's (the DC-gain invariant); -13 to -20 ohm
over the corners met.

**Cell 2's fit was close to its residual limit.** Symptom: at ss_cold the fit of cell 2's
response from 100 kHz to 12 MHz left a largest residual of 0.045 against the bench's 0.05
(a bench that stops on a poor fit). Cause: above 10 MHz cell 2's response falls faster
than its biquad and one far pole (15 MHz there) describe. Fix: the fit stops at 10 MHz,
the highest frequency a row reads (residual 0.030 at ss_cold); the 10 MHz attenuation of
model and transistors is printed beside each other.

**The first planted model fault stopped the trim instead of tripping the row.** Symptom:
with both halves of cell 2's C2 fixed part at C1's unit size, the model bench at tt ended
in "cut-off below 2.8e+06 Hz even at code 0 (-3.254 dB)". Cause: C2 of cell 2 grew by
70 %, its w0 fell by about a quarter and the whole filter could no longer reach 2.8 MHz:
the bench failed before any fitted Q was read, which shows nothing about the Q row. Fix:
the fault has one half wrong (C2 a third larger); the filter trims at code 5 and the
model bench reads Q2 = 1.123 (14.1 % low), model_q2 fails and model_fc is still met
(0.06 %).

**The blocker sweep read a gain rise from far blockers.** Symptom: the first `make
blockers` gave drops of -0.04 to -0.05 dB (the 500 kHz tone a little louder) with 0.5 and
1 mA blockers at 35 and 40 MHz at every corner. Cause: gear integration at 0.25 ns steps
damps a 40 MHz component numerically, and that error reached the tone's reading; the
cubic itself can only lower the gain there (+0.016 dB expected from its a3 v^2). Fix: the
sweep integrates with the trapezoidal rule (the model has no switching to ring), which gives
+0.016 dB there, the same as the trapezoidal rule at 0.1 ns.

**Cell 2's Q is 2.9 % high at ff_slowrc (first attempt: cause not found; mended in the second, below).** Symptom: the model bench's
own row model_q2 fails at ff_slowrc only: cell 2 fitted at its trimmed code 3 gives
Q2 = 1.344 (2.88 % over 1.3066); tt, ss_cold, ff_hot and ss_fastrc give 0.70..1.15 %. The
fit is not the cause (1.347 and 1.352 with the fit stopped at 8 and 5 MHz; largest residual
0.042), and the filter's locked rows hold there (10 MHz attenuation 46.9 dB). The blocks
bench at codes 3 and 12 (`signoff sim signoff/clepipe.toml blocks --corner ff_slowrc --at
code=3,12 -j 1 --out build/q2_codes`, 2 min 43 s) agrees: at code 3 Q2 is 1.331..1.347
(1.8..3.1 %, six of the nine temperature and supply points over 2 %), at code 12
1.312..1.324 (0.4..1.3 %). Cause not yet found: the blocks rows read code 12 only, so the
smallest banks, where the fixed wiring, bottom-plate and well loads weigh most in C1/C2,
were never judged; ff_slowrc (R and C high) is the corner that trims there. Next: Q2 over
the 32 codes at ff_slowrc, and the blocks rows at the trimmed code. An estimate from those two
codes (not a run): with Q2^2 following C1/C2 (the cell's header), Q2 1.5 % higher at code
3 (29 C1 units switched) than at code 12 (38 units) means C1/C2 3 % higher, which a fixed
load on the X side worth about 3.7 C1 units (1.4 pF differential) more than the m side's,
in the banks' ratio, would give: the estimated loads of biquad2 put about 65 fF
differential on X2, so most of it would be the devices (Ma2's gate-source capacitance
bridging m- to X2+, the sinks' and the fold's drains), which do not scale with the code.
The repair this points to, not yet tried: size the C2 fixed part (and re-centre the C2
unit) so that the fixed loads stand in the banks' ratio, then judge Q2 at codes 0, 12 and
31 at every corner.

**A standalone transistor run trimmed to another code.** Symptom: benches/desens_tr.py,
run outside signoff on the model bench's own header and netlist at tt, trimmed to code 12
where the model bench had found 11; its trim readings were 0.2..0.4 dB above the bench's
at the same codes (-5.047 against -5.424 dB at code 16). Cause: ngspice read no start-up
file in that run, so the kit's models were evaluated without the HSPICE compatibility mode
that the kit's own start-up lines set (and that signoff's runs have). Fix: the script
writes the kit's start-up lines (libs.tech/ngspice/spinit) and one thread into its run
folder's .spiceinit; the readings then equal the bench's to the last digit and the trim
finds code 11.

**The whole run took 30 minutes with the model, the logic and the routed ctrl.** Symptom:
`make signoff` at commit 9af7cb0: spec check 1794 s and faults 571 s, against 790 s for
the spec check at commit 92dedcb. Cause: the new model bench (about 6 min a corner in a
loaded run) and its planted fault (the model bench again at five corners), the fc-at-every-
code curve of each corner's trim run, and the routed ctrl: its 50 cells (20 and2, 22 buf_2
and 6 clkdlybuf4s15 port buffers, about 330 transistors, against 22 cells and about 90 in
the hand netlist) made the power bench's run 1.6 times longer at tt (68 s against 42 s,
the same bench on a copy with the hand netlist, run side by side). Fix, in part: a trim
mismatch sample stops after the three cut-offs its rows read; `make test` runs the Python
tests beside the whole sign-off (make -j2). Not done: the flow's port buffers are kept
(the routed logic is what is simulated), so the analog runs carry them.

**The flow bench failed under `make test` only.** Symptom: in `.ci/run` on a clean clone
(commit 17618fb) the flow bench exited with "No rule to make target
.../2_1_floorplan.sdc", and its eight rows gave no value; the same bench had passed in
`make signoff` and in `signoff sim`. Cause: `make test` now runs pytest and the sign-off
side by side (make -j2); the ORFS make that flow/flow.py starts inherited MAKEFLAGS and
joined that job server, and ran the flow's steps out of order. Reproduced with the bench
under a two-job make (fails), and passing with the fix (`signoff sim
signoff/clepipe.toml flow --corner tt` inside `make -j2`, 58 s, every flow row met).
Fix: flow/flow.py starts ORFS without MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEFILES.

**CI took 34 to 40 minutes: ngspice's reset was most of each trim reading.** Symptom:
`.ci/run` on clean clones took 2386 s (commit 17618fb) and 2036 s (fd9a770, the stop
hook's run), against 30 minutes asked; in the whole run at 9af7cb0 the trim bench was
7116 of the spec check's 14654 ngspice-seconds (its 90 mismatch samples 60..93 s each),
then the model bench (1746) and, after the spec check, the planted fault on the model's Q
(the model bench again at five corners, 549 s on two cores). Cause: every change of code,
temperature or supply went through `alterparam` and ngspice's `reset`, which re-parses the
whole deck: timed in one session on a tt sample's header and netlist, reset 5.4 s, the
operating point 1.3 s, the 14-point reading 1.3 s, the 140-point response 1.5 s. Fix:
set_point alters the fixture's supply, enable and trim sources in place and sets the
temperature by `option temp` (the parameters are still altered, so a later re-parse
agrees); a bench that alters a parameter of its own (desens) still re-parses. The same
session, at four points (codes 0..31, -40..105 C, 1.7..1.95 V), gave the same cut-offs
and resistor readings to the last printed digit both ways, 5.6..6.5 s a point against
16.9..20.4 s with the re-parse; `signoff sim signoff/clepipe.toml trim --corner tt
--samples 2 -j 3` printed the same figures as the whole run at 9af7cb0 for the nominal
run and both samples (nominal 213 s, samples 30 and 35 s, on an idle machine), and cmfb,
noise and iip3 at ss_cold gave the whole run's figures. The trim run's 32-code curve takes
the five cut-offs it already has. The rows on the model's fitted Q read a new bench,
model_fit (the model bench's trim, the cells' AC and the fit, no transient: 50 s at tt
against 243 s, same code and Q figures), so the fault aimed at them runs it instead.

**Cell 2's Q followed the code: its bank switches (second attempt on model_q2, mended).**
Symptom: as above, Q2 2.88 % high at ff_slowrc, which trims at code 3. The blocks bench at
codes 0, 3, 12 and 31 and 105 C (`signoff sim signoff/clepipe.toml blocks --corner
ff_slowrc,tt --at code=0,3,12,31 --at temp=105 -j 8`) gave Q2 1.354, 1.347, 1.322, 1.319 at
ff_slowrc and 1.362, 1.351, 1.317, 1.312 at tt (1.8 V): the step from code 3 to 12 (2.0 and
2.6 %) was larger than from 0 to 3 or from 12 to 31, which a fixed load (the first
attempt's estimate) cannot give. Cause: the bank switches. The C1 bank's switches were
0.42 um for 1 and 2 units and 0.5 and 1 um for 4 and 8 units, so bits 2..4 had 2 to 3.4
times bit 0's Ron x C; a switch in series with its capacitor is a loss, and the loss lowers
Q. Code 3 switches in only bits 0 and 1, code 12 bits 2 and 3. Fix: both of cell 2's banks
take their switch width per unit switched (C1 bank 1 um a unit, C2 bank 2 um a unit), so
the loss grows only with the switched share of the bank; with that alone the same run gave
1.354, 1.348, 1.340, 1.335 at ff_slowrc. What is left (1.4 %) falls smoothly with the code
and is largely the parasitic poles' excess phase, which grows with w0 at a fixed code and
is the same at every trimmed code (w0 then 2.8 MHz). Q2 then sat 2.5 % high at code 12, so
Cu1 and Cu2 went to 13.59 and 9.67 um (from 13.73 and 9.57: C1/C2 2.04 to 1.96 with C1 x C2
kept, so w0 stays). Blocks bench at the five corners, the nine temperature and supply
points and codes 0, 12, 31 (`--corner tt,ss_cold,ff_hot,ss_fastrc,ff_slowrc --at
code=0,12,31 -j 6`, 2 min 10 s): Q2 1.2919..1.3219 at code 12 (-1.13..+1.17 %),
1.2855..1.3430 over all three codes; Q1 0.537..0.546 unchanged. model_fit at the five
corners (`signoff sim signoff/clepipe.toml model_fit --corner
tt,ss_cold,ff_hot,ss_fastrc,ff_slowrc -j 5`): Q2 error 0.22 % tt (code 11), 0.62 ss_cold
(4), 0.67 ff_hot (22), 1.14 ss_fastrc (23), 0.95 ff_slowrc (3); model_q1 0.04..0.62 %.
Every bench at tt (`signoff sim ... --corner tt --samples 0`) met all its rows.

**CI still took 30.4 minutes, and the fault on the model's Q was not caught.** Symptom:
`.ci/run` on a clean clone of commit 559d89d with an empty HOME: 1826 s, rc 2. The spec
check met all 58 rows in 1679 s (ngspice busy 13396 s: trim 6106, iip3 1627, model 1476,
startup 1242, dc 700); pytest took 888 s beside it; the core's sign-off passed beside it.
The faults check failed: c2_fixed_unit gave Q2 1.117 at tt, 1.161 ff_hot and 1.146
ss_fastrc on the model_fit bench, but at ss_cold and ff_slowrc the faulty part could not be
trimmed (cut-off below 2.8 MHz even at code 0) and the bench stopped; signoff counted those
runs as no value and the fault as not caught. Causes and fixes: (1) each trim reading and
cut-off took two operating points, set_point's (to check the windows) and the AC's own,
636 Newton iterations through dynamic gmin stepping each (1.3..1.8 s); the AC now keeps its
operating point (option keepopinfo) and the windows and temperature are checked there
(ac_at), so one is taken; `signoff sim signoff/clepipe.toml trim --corner tt --samples 2
-j 3` then printed the same figures as that CI run, nominal 163 s (213 s before), samples
25 and 28 s (30..35). (2) iip3 let the tones settle 6 us before its 4 us window; with 3 us
the five corners read the same IIP3 to five digits (`signoff sim signoff/clepipe.toml iip3
--corner tt,ss_cold,ff_hot,ss_fastrc,ff_slowrc -j 5`: 5.6706, 4.1959, 8.3103, 5.8732,
5.7934 mA against 5.67058, 4.19593, 8.31029, 5.87324, 5.79335 in the CI run). (3) the R7
repeat runs hold the corner's own 27 C and 1.8 V instead of the op bench's nine points,
and pytest runs niced beside the sign-off. (4) the fault: c2_fixed_unit stays as planted and
is listed in signoff/pending as a miss; c1_fixed_unit (the mirror slip, one half of C1's
fixed part at C2's unit) trims at every corner and model_q2 fails at all five on a
scratch copy (6.1..11.3 %, codes 10, 2, 21, 22, 2).
Result: `.ci/run` on a clean clone of commit 1ec7ed9 with an empty HOME, 1313 s, rc 0: the
spec check met all 58 rows in 1129 s, the faults check caught 3 of 4 in 110 s (SIGNOFF
OPEN through c2_fixed_unit, listed), the core's sign-off passed beside it, and the Python
tests (77 passed) ended last, 1311 s niced beside the sign-off. Every figure equals that of
the run at 559d89d but three IIP3s in the sixth digit.


## The repairs before the redraw (design review R14, R15, R24, R27)

**An untrimmable part stopped the bench instead of failing it (design review R14).**
Symptom: the planted c2_fixed_unit part cannot be trimmed at ss_cold and ff_slowrc; the
production trim raised its TrimError, the model_fit bench exited 1, and signoff took
model_q2 there as no value and the fault as not caught. Cause: a saturated code and a bad
reading were the same exception, so a bench could only stop on either. Fix
(clepipe/trim.py, clepipe/bench.py): the trim still refuses the part, now with
TrimSaturated, a TrimError that carries the end code it reached, its ratio and the codes
read; clepipe.trim.trim_or_end, used only by the benches, catches that one exception and
returns the end code marked saturated; every bench that trims prints `trim_saturated`
(1 or 0) and its figures at that code, and own rows trim_saturated_* <= 0 fail the design
at every corner (and over the trim bench's 30 samples at tt). A missing, duplicated, NaN or
non-positive reading and ratios out of order still raise (tests/test_trim.py). Result: a
scratch copy with the fault, `signoff sim signoff/clepipe.toml model_fit --corner
ss_cold,ff_slowrc -j 2` (before the fixed part changed, below): trim_saturated = 1, code 0,
Q2 1.0814 (17.2 % low) and 1.0941 (16.3 %): model_q2 fails there too.

**A sink line shared between blocks set the cells' currents by the supply wiring between
them (design review R24, R27).** Symptom (a scratch copy, op bench at tt on the schematic,
a source of 1 mV between the bias's vss and the cells', `--at vbo=0,0.001`): with one vns
from the bias, Is1 rose 1.76 % and I2 4.16 % per mV at 27 C (2.16 and 5.06 % at -40 C,
1.43 and 3.40 % at 105 C), the architecture plan's 1.5..2 and 3.9..5.2 %/mV. Cause: vns is
a voltage, and a sink at gm/Id 15..20 /V follows any vss difference to its reference; I2 =
Is2 - If1 (10 of 26 units) takes Is2's error back 2.6 times. Fix: the bias sends each cell
a current (ir1, ir2: four cascoded vpp2 units each); each cell makes its own vns from four
of its sink units under a cascode (gate vcx, drain held at the X target, the bias's Nd
device at its current, body at its source), beside its sinks, with its own power-down
switch on benb (spice/biquad1.spice, spice/biquad2.spice); the bias keeps vnb for its
replicas, its amplifiers' tails and A4's output sink. The same scratch run on the new
circuit: Is1 0.00 % and I2 +0.01 % for the same 1 mV. What is left is inside each block:
its own vss drop between the local reference and its sinks, 0.5 mV at most by the plan's
budget (section 9.2), shown by the block's RC spot run once it is redrawn. At the
operating point nothing moved (op at tt, 27 C, 1.8 V: Is1 221.77 uA, I2 21.94 uA before
and after); is1 over 30 samples at tt, schematic: sigma/mean 1.10 %.

**cmfb1 lost 16 degrees when the sinks' line was split.** Symptom: cmfb bench at tt,
cmfb1 65.4 deg on the schematic (81.6 before the split), 61.3 deg on the extracted core;
the crossover rose from 3.13 to 4.36 MHz at the same DC loop gain (55.4 dB): |T| at 1 MHz
5.2 against 3.46, phase at 3 MHz -109 against -98 deg. The old T fell faster than 1/f
between 0.1 and 1 MHz and recovered phase near 3 MHz, a pole-zero doublet that the shared
line had put into the loop (cell 2's X2 reaching cell 1's sinks through Ms2's gate-drain
capacitance is the likely path; not isolated). Runs that did not restore it (scratch
copies, tt, schematic): 30 pF on cell 1's vns 67.4 deg, on cell 2's 64.2, the bias's
amplifier tails and A4's sink back on cell 1's line 66.1. Fix: the loop's own bandwidth:
cmfb1's pair degenerated by res_high_po, 2 kohm a side 73.4/70.9/76.5 deg (tt, ss_cold,
ff_hot), 3 kohm 74.8/72.1/77.7 (crossover 2.4..2.6 MHz, 1.4 dB less loop gain); 3 kohm
kept (xre1a, xre1b; drawn in biquad1's cmfb1 row). Extracted, five corners (`signoff sim
signoff/clepipe.toml ... --corner tt,ss_cold,ff_hot,ss_fastrc,ff_slowrc --samples 0`):
72.8, 69.8, 76.1, 69.2, 76.5 deg.

**The trim range fell short where it really ends (design review R15).** Symptom: the 3-sigma
rows moved to the corners where the range ends (code 0 at ss_cold and ff_slowrc, code 31
at ff_hot and ss_fastrc), `signoff sim signoff/clepipe.toml trim --corner
ss_cold,ff_slowrc,ff_hot,ss_fastrc --samples 30 -j 8` (6 min 45 s) with the local
references: fc(0) mean - 3 sigma 2.8595 MHz at ff_slowrc (sigma 2.21 %) against 2.884,
2.9783 at ss_cold; fc(31) mean + 3 sigma 2.5066 MHz at ss_fastrc and 2.4716 at ff_hot
against 2.7184. The review's run before the split read 2.8806 at ff_slowrc: cell 2's own
reference now mismatches independently of cell 1's, and fc's spread grew a little. Cause:
the fixed bank part (26 units) was set for ss_cold (design review R10), whose fc(0) is
higher than ff_slowrc's. Fix (first attempt): the fixed part 24 units in all four banks
(cell 1's C1 2 x 12 units, C2 2 x 36 plates; cell 2's 2 x 12 each), which lifts fc(0) by
8.3 % and fc(31) by 3.6 %; nominal codes rise by two (tt 13, ss_cold 6, ff_hot 24,
ss_fastrc 25, ff_slowrc 5). The same run with tt added (8 min 46 s): fc(0) mean - 3 sigma
3.0895 MHz at ff_slowrc, 3.2177 at ss_cold; fc(31) mean + 3 sigma 2.5998 at ss_fastrc,
2.5544 at ff_hot; no sample saturates (150 samples); fc after trim 1.78 % worst at the
corners (ss_cold, code 6, a step of 3.3 %), 1.74 % worst over the samples. The core's
arrays follow (C2 11 x 15, C1 5 x 11 units inside their dummy rings) and `signoff run
signoff/core.toml` passed.

## X raised for lower noise (architecture 3.1, design review S1)

All runs below are `signoff sim signoff/clepipe.toml BENCH --schematic --samples 0` on the
working tree, five corners unless a corner is named; the baseline (ede828c's circuit) gave
18.67 nA at tt on the noise bench.

**Step 1: the pair in nfet_01v8_lvt, the sinks degenerated.** Ma, Mb of both cells, the C2
switches, the bias's half-stack replica, its Mb copy and the multiplier's N1, N2 and Np in
nfet_01v8_lvt; every sink on a cell's vns (Ms1, Ms2, the local reference units, cmfb1's and
cmfb2's tails, Iof2) over one res_high_po Ru (w 0.35) per two units, so the ratios hold;
the X target Rx raised (l 55 -> 140). Noise at tt 18.67 -> 10.60 nA (`noise --corner tt`),
Ms1 gone from the top of the list (Mp1, Mb1 and the degeneration resistors lead). Three
faults followed, each below.

**vb at ss_fastrc, not ss_cold, bounds X.** Symptom: vb 1.626 V at ss_fastrc, 105 C, 1.7 V
(vdd - vb = 74 mV), OUT1 1.356 V above op_out1's 1.3, Mp1 28 mV from triode. Cause: the X
target is I_B Rx, and with low resistors I_B (about 1/R^2) rises faster than Rx falls; X
rose 0.36 -> 0.54 V from -40 to 105 C there. Fix: Rx l = 112 (X 0.34 V at tt 27 C), Ru l =
42 -> 38 (0.16 V of degeneration) to keep Ms1's margin: 47 mV worst (ff_hot, 105 C, 1.95 V).

**f0 8 % high with the lvt pair.** Symptom: cell 1's f0 at code 12 3.01 MHz at tt (2.79
before), cell 2's 3.16; ff_hot trimmed at code 29, the row's limit. Cause: at the same
current the lvt pair's gm is higher, and the multiplier (now lvt too) does not take it
back. Fix: the bank units re-sized with C1/C2 kept (cell 1 and cell 2 separately), and Q
re-centred on the blocks bench; final units cell 1 28.67 / 26.64 um, cell 2 13.57 / 10.1 um.

**ngspice lost the operating point at 1 to 2 % of the points.** Symptom: gmin and source
stepping failed and a transient operating point followed at scattered points (op at
ff_hot -40 C 1.8 V, dc at four points, trim at three corners), each moving with any small
change of the netlist. A census of the operating point at 135 points (five corners, nine
temperature and supply points, codes 0, 12, 31) on copies: every point converged with the
standard-vt Mb (Ma lvt), none of the variants of the multiplier, the switches or the
degeneration made a difference, and without the OUT1 clamp Mc 28 of 135 fell back to a
transient. Cause: with Mb in lvt and Mc in standard vt the clamp engaged only once Mb had
left saturation, so OUT1 had a second, clamped state on Newton's path. Fix: Mc in
nfet_01v8_lvt as Mb (135 of 135 converge). Not kept: a nodeset on the multiplier, ngspice
options (rshunt, gmin, more stepping): each moved the failures, none removed them.

**IIP3 fell below its figure before the change.** Symptom: 5.63 mA at tt and 4.06 at
ss_cold (5.73 and 4.18 before). Cause: the lvt pair's lower overdrive at the same current.
Runs (iip3 at five corners): the pair at w 200 instead of 250 +2.4 % at tt, +1 % at
ss_cold; Ms1 108 units +8 % current gave +8 % and +7 %; 116 units gave ss_cold 4.66 mA
but op_is1 367 uA at ss_fastrc, 105 C (window 350). Fix: Ms1 110 units (348 uA there) and
the pair at w 170 (cell 2's at 20), the replicas at the pair's density: IIP3 6.34 / 4.42 /
9.31 / 6.37 / 6.18 mA (tt, ss_cold, ff_hot, ss_fastrc, ff_slowrc), noise 10.7 nA at tt,
13.5 at ff_hot.

**The DC gain fell to -2.1 dB at 105 C.** Symptom: dc_gain_crossings -2.09 dB at
ss_fastrc, 105 C, 1.7 V (-1.38 at ff_hot), cell 1's fold passing 0.83 of the signal.
Causes, each shown by a copy (dc and kick at ff_hot, ss_fastrc, tt): OUT1 = (vb + mc)/2
sat 0.1 V higher with Mb in lvt, leaving Mp1 88 mV from triode (its conductance took 14 %
of the signal); lowering vref1 alone made it worse (-3.0 dB at ff_hot), because the lvt
clamp Mc (w 100) then conducted below threshold at OUT1 = vref1. Fix: vref1 = mc + 3/8 (vb
- mc) (500 + 300 kohm) and Mc at w 20: -1.20 dB worst over the 45 points, no latch after
the kick at five corners, the 135-point census still converging.

**Q1 and the drift left their rows with vref1 at 3/8 (open, attempt 1 of 3).** Symptom: the
clean-clone run of c676416 (`.ci/run`, stopped after the filter's spec check) met 70 of 73
rows and missed fc_drift (13.30 % at ff_hot, 12.86 at ss_fastrc), q1_blocks (4.951 % at
ss_fastrc, 105 C, 1.7 V) and model_q1 (4.473 % at ff_hot); the same benches on the working
tree before the vref1 change had given 7.3 %, 1.83 % and 1.49 %. Cause: the lower OUT1 left
Mb1 67 mV from triode at 105 C, 1.7 V, and the cascode's output conductance enters D and so
w0 and Q. First attempt: vref1 at 7/16 (450 + 350 kohm): Mb1 99 mV, Mp1 125 mV; `signoff sim
signoff/clepipe.toml blocks trim dc op model_fit kick --samples 0 -j 8` (6 min 26 s):
fc_drift 9.59 % (met), dc_gain_crossings -1.40 dB (met), q1_blocks 3.229 % at one of 45
points, model_q1 2.319 % at ff_hot (both still missed; signoff/pending). Levers not yet
tried: Q1's predistortion re-centred for the hot, low-supply points; Mb1's headroom (vb's
margin to vdd at ss_fastrc, 105 C is 0.13 V, under the plan's 0.15 V).

**Q1 over temperature and supply (second attempt, met).** Symptom: with vref1 at 7/16,
q1_blocks 3.229 % at ss_fastrc, 105 C, 1.7 V and model_q1 2.319 % at ff_hot (code 21,
105 C). Cause, from AC runs of the blocks bench on copies at the named points (schematic):
(1) the C2 switches: at ss, 105 C, 1.7 V their gate has ~0.27 V over threshold (m sits at
0.99 V since the X raise); twice their width raised Q1 there from 0.5254 to 0.5329 and four
times to 0.5472, against 0.5346..0.549 at 1.95 V; Mp1 twice as wide changed nothing there.
(2) Mb1's output conductance: its drain sees the fold's ~2.3 kohm, so Mb1's conductance at
m falls by (1 + gds·Z), 13..22 % from -40 to 105 C as Mb1's margin shrinks; OUT1 50 mV
higher moved f0 by +3..+5 % and Q1 by +1.1..+2 % at tt (the Q1 slope from -40 to 105 C
-2.56 % at vref1 7/16, -1.7 % at +50 mV); an ideal fold three times stronger gave -2.17 %.
The rest of the slope is not assigned. Fix: the C2 switches of cell 1 at four times their
width (1 um per 0.13 pF); Mp1 at w 880 (was 580) for VSDsat ~60 mV lower at ss_fastrc,
105 C, and vref1 back at (vb + mc)/2 (400 + 400 kohm), which the wider Mp1 now affords
(OUT1 1.288 V at most against op_out1's 1.3); cmfb1's loads at Mp1's new density (w 30);
the units re-centred for Q (Cu1 28.61, Cu2 26.69 um, C1 x C2 about kept). Runs: `signoff
sim signoff/clepipe.toml dc op blocks trim kick model_fit startup cmfb --samples 0 -j 8`
on the redrawn biquad1 (13 min 58 s, every row met): q1_blocks 1.251 % (ff_hot, 105 C,
1.95 V), model_q1 1.711 %, fc_drift 8.28 %, dc_gain_crossings -1.304 dB (ss_fastrc, 105 C,
1.7 V), op_margin_mp1 140.8 mV, op_margin_mb1 131.1 mV; then with the units above, `blocks
model_fit` (same form): q1_blocks 1.33 % (ss_fastrc, -40 C, 1.95 V), model_q1 1.42 %
(ff_hot). The schematic set (`... dc op power startup kick cmfb trim noise iip3 model_fit
--schematic`, 4 min 5 s) met every row but one dc point, whose operating point fell back
to a transient one (ss_fastrc, 27 C, 1.8 V; its gain -0.50 dB lies between its neighbours'
at 1.7 and 1.95 V); on copies a 1 % change of the vref1 divider or Mp1 back at 580 moved
the fallback to another point or removed it, and the extracted core's 50 dc points and the
schematic's 45 op points all converged: a numerical fragility of the schematic netlist, not a
second state; kept on record here. The layout fault c2_bit3_gate regenerated on the new
switch line; `signoff run signoff/core.toml` SIGNOFF PASS, area 1.1281 mm2.

**The trim session held 3.8 GB and a warning was read as a figure.** Symptom: the
clean-clone CI at d3ee15c took 2842 s (spec check 2471 s, 1324 s at ede828c), the clean
copy of a planted-case test timed out after 30 minutes on trim at tt, and trim at ss_fastrc
stopped with "v(outp) = 3783, window 0.8 .. 1". Cause: a trim session keeps every
operating point and AC sweep of its ~50 points as an ngspice plot; on the extracted core
with the wider C2 switches (4 um fingers, 248 of them) each session reached 3.8 GB, eight
of them more than the machine's 23 GB, and ngspice's "approaching max data size: current
size = 3782.664 MB" warning came in the same output as `print v(outp)`, whose reading took
the first "= number". Fix: clepipe.bench.move destroys the plots of the points before
(a session now stays near 0.65 GB); a reading is taken only from the line that names its
vector; the C2 switches and Mp1 in fingers of 16 and 20 um (62 and 88 devices, 248 and 176
before). `signoff sim signoff/clepipe.toml blocks model_fit trim --samples 0 -j 8` (4 min 6
s): every row met, q1_blocks 1.373 %, model_q1 1.408 %, fc_drift 8.07 %; `signoff run
signoff/core.toml` SIGNOFF PASS, area 1.1498 mm2.

**Closing run of the X raise.** `.ci/run` on a clean clone of dd97ac2 with an empty HOME
(1828 s, rc 0): `signoff run signoff/clepipe.toml` SIGNOFF PASS (71 of 71 rows, spec check
1655 s, four planted faults caught), `signoff run signoff/core.toml` SIGNOFF PASS, 84
Python tests passed. Noise 11.12 nA at tt, 13.71 worst (ff_hot); IIP3 6.60 mA at tt, 4.65
worst (ss_cold); power 1.445 mW; q1_blocks 1.373 %, model_q1 1.408 %. What the change cost,
all within their rows: the cut-off drift 8.07 % worst (3.92 % at ede828c), fc(0) mean - 3
sigma 2.897 MHz at ff_slowrc against 2.884 (3.089), the core 1.150 mm2 (1.055).

## The typical run (make sim)

**A row meant for ff_hot judged at tt.** Symptom: `make sim` exited 2; `signoff sim
signoff/clepipe.toml iip3 --corner tt --samples 0` gives iip3_kept_ff_hot missed, 6.599 mA
against its 8.412 mA, and iip3_kept_ss_cold, _ss_fastrc and _ff_slowrc met at tt against
figures meant for their own corners. Cause: `--corner` replaces each row's own corners, so
a row written for other corners only is judged at the typical corner too. Fix: those rows
(the four IIP3 rows kept from before the X raise, trim_code_ff, trim_range_code0_3sigma,
trim_range_code31_3sigma) moved to signoff/clepipe.corners.toml, which
signoff/clepipe.toml includes through its [vars] entry corner_rows; make sim sets that
entry to signoff/clepipe.typical.toml, which holds no rows. The whole sign-off reads the
same 73 rows (71 and the two stretch rows) with the same keys as before (signoff's own
configuration reader on both trees). The same iip3 run with `-D
corner_rows=signoff/clepipe.typical.toml` judges iip3, iip3_stretch, trim_saturated_iip3
and iip3_kept_tt only, all met (4 min 8 s). `make sim` on a clean copy with an empty HOME:
exit 0, 13 min 44 s, 62 rows met.

## Headroom at the hot, low-supply points (design review R30, R31, R32)

The op bench now reads every bias and reference device that copies or carries a current
(its lowest VDS - VDSsat per group, own rows op_margin_* at the 45 points) and vdd - vb
(op_vb_headroom, at least 150 mV). Its first run on the circuit after the X raise (a scratch
copy of the op bench printing each device, extracted biquad1, the 45 points) found more
than the review named.

**vb 125 mV under the supply, and no X that suits both Ms1 and vb.** Symptom: vdd - vb
124.8 mV at ss_fastrc, 105 C, 1.7 V (152 mV at 27 C, 166 at -40 C; every other corner 215 mV
or more), and vb's pull-ups (two vpp2 units) 107 mV in triode there, 26 mV at ff_hot, 105 C,
1.7 V. Cause: with R and C low and ss devices, the X target (I_B Rx, 0.410 V) and the
pair's two VGS (0.58 V each at 1.4 uA/um) both sit high: vb = X + 2 VGS = 1.575 V. Ms1's
margin there was 66 mV, so X could fall at most 36 mV, while vb had to fall 25 mV plus its
mismatch: a window of about 11 mV for X. Lowering X alone would have taken Ms1 below 30 mV at
ff_hot (47.7 mV at 105 C, 1.95 V). Fix: less degeneration under every sink on vns (Ru l = 38
-> 29, in biquad1, biquad2 and both cells' references, so Is/I_B keeps its ratio) and the
X target with it (Rx l = 112 -> 99): X1 falls about 45 mV and so do vb and OUT1, Ms1's
margin stays (49.2 mV worst, ff_hot, 105 C, 1.95 V). vdd - vb is now 182 mV at its worst
point. The pull-up is a pfet mirror of W/L 80 (XP6m/XP6o) fed 2 I_U by two vnb sink units,
VSDsat about 0.1 V instead of a unit's 0.23..0.25 V at 105 C: 98 mV of margin at its worst
point. Costs: Ms1's noise current falls by (1 + gm R) less (gm R about 1.4 instead of 1.75);
Q2 rose 0.85 % (cell 2's sinks' conductance), re-centred below.

**The multiplier's nfet cascode in triode since the X raise.** Symptom: XN3 up to 190 mV in
triode at 105 C (and at 27 C everywhere but ss_cold and tt at -40 C). Cause: vcn was taken
0.12 V above vcx = xt + VGS, so a1 = xt + 0.12 V followed the raised X target to 0.42..0.45 V,
above g1 (N1's VGS, 0.45 V at ff, 105 C). Fix: Rc (18 kohm) between vcx and the diode Nd's
drain, which is vcn = vcx - I_B Rc, and N3/N4 at W/L 40 (VDSsat 0.13 V at ff, 105 C): a1
0.16..0.25 V, N1 101 mV and N3 125 mV from triode at their worst points. XP6 (the cascode
above vcx) gains the same 0.3 V. The start-up's pull-up XS1b now sees a lower vcn and carries
up to 0.3 uA once the core is on (105 C, 1.95 V); XS2 holds st at 0.14 V at most (op
bench), far below XS3/XS4's threshold.

**The pfet cascodes on vpc.** Symptom: XP4 (the cascode whose drain is the mirror's gate
vpp2) 92..99 mV in triode at ff_hot and ff_slowrc, 105 C. Cause: its VSD is VSG(unit) -
VSD(unit): at ff, 105 C a unit's VSG is 0.52 V and its VSDsat 0.25 V, and the units were held
at 0.40 V (Rp 75 kohm) under W/L 20 cascodes of VSDsat 0.21 V. Fix: every cascode on vpc at
W/L 80 (w 40, l 0.5) and XPd at W/L 40, Rp 53 kohm (units at 0.21..0.33 V): XP4 63 mV, the
master's units 64 mV at their worst points.

**The fold-1 replica's cascode.** Symptom: XPfc 163 mV in triode at ss_fastrc, 105 C, 1.7 V.
Cause: it and its units share vdd - vref1, 0.41..0.45 V at 1.7 V, less than two VSDsat at
105 C. Fix: the eight units straight into vs1, uncascoded (201 mV worst for the group).
Their VSD now moves with the supply: If1 at tt, 27 C rises 0.44 % from 1.7 to 1.95 V (36.64
-> 36.80 uA; 0.1 % with the cascode) and I2 falls 0.16 % (op bench).

**The Mb replica's drain.** XNbr's drain (vdd - I_B Rt) sat 145 mV below OUT1 at ss_fastrc,
105 C, 1.7 V: Rt 50 -> 37 kohm puts it 56 mV above OUT1 there and above OUT1 at every point;
XNbr 206 mV from triode at its worst point.

**cmfb2's tail and pair.** Symptom: the tail 35 mV in triode at ss_fastrc, 105 C (R31).
Cause: its drain sits at vcm - VGS of the pair whatever the supply, and its two Ru take
0.14..0.22 V. Fix: the pair in nfet_01v8_lvt, at w 4 (the tail 68 mV worst). At w 10 the
lvt pair left the pair's output side (xe2b, whose drain is Io's gate) 18 mV at ff_slowrc,
105 C, 1.7 V; at w 4 it has 44 mV. The tail keeps one Ru per unit like every sink on vns,
since without it its current would no longer be a copy of the reference's (the plan's
"no degeneration" would need a gate line of its own); the review allowed either repair.

**A bench's copy of a sink unit kept the old degeneration.** Symptom: after the Ru change
cell 2's fitted Q read 1.305..1.3315 over the 45 points (blocks bench), and the clean-clone
CI's model bench put the model's cut-off 2.3..7.3 % off the transistors' (row model_fc, 3 %;
0.17..0.48 % before), with cell 2's fitted f0 3.54 MHz against cell 1's 2.79 at tt. Cause:
the blocks deck and the model bench feed cell 2's X nodes If1 = 16 I_U from a copy of one
sink unit written into the bench, with its two Ru at l = 38: the copy carried less than the
cells' units, so cell 2's pair got more than I2. The units of cell 2 had been re-sized on
that reading (13.51/10.15 um) before the cause was found; they went back. Fix: the benches
take If1 as four times cell 2's own reference current (a 0 V probe between the bias and the
cell), so no bench holds a copy of a device's size: with the units as below, Q2
1.2899..1.3134 and Q1 0.5356..0.5486 over the 45 points, model_fc 0.70..1.09 % at the five
corners (`signoff sim signoff/clepipe.toml trim blocks model model_fit`, 7 min 38 s on 7
cores).

**The trim range's low end.** Symptom: the clean-clone CI after the headroom repairs missed
trim_range_code0_3sigma: fc(0) mean - 3 sigma 2.864 MHz at ff_slowrc against 2.884 (mean
3.086, sigma 0.074 MHz; 2.897 before the repairs). With every unit 1 % smaller in side the
nominal fc(0) rose 2.5 % but the row read 2.868 (mean 3.157, sigma 0.096): the samples are
not the same draws once the capacitors' sizes change (per-sample ratios 0.985..1.084), and
sigma over 30 samples is itself uncertain by about 13 %. Cause: less degeneration lowered the
nominal fc(0) (3.083 MHz at ff_slowrc), and the code-0 end, where the fixed bank parts carry
all of C (each an m=12 instance, one mismatch draw for twelve units), has the widest spread.
Fix: every unit of both cells 2.5 % smaller in side (27.9/26.02 um in cell 1, 13.23/9.85 um
in cell 2, every ratio kept), which lifts the whole range about 5 %: the code-31 end keeps its
margin. The same run: fc(0) mean - 3 sigma 2.931 MHz at ff_slowrc (mean 3.226, sigma 0.098),
fc(31) mean + 3 sigma 2.574 MHz at ss_fastrc (bar 2.718), fc_trim 1.23 % worst, fc_drift
8.54 % (ss_fastrc; 7.40 % at 1 % smaller, 8.07 % before the repairs), ff_hot trims at code 23.

## CI's CPU time (design review R40)

**CI would not fit a 2-core machine.** Symptom: `.ci/run` on a clean clone used 267
CPU-minutes (user + sys), about 134 min on 2 cores against CI's 120. Cause: the trim bench was
48 % of the spec check's CPU, since each of the 120 samples at the four 3-sigma corners ran
the whole production trim and three cut-offs while its row reads one; the two-tone
transients of iip3 and model read two periods of 500 kHz where one gives the same IIP3; the
startup bench's two runs lasted 60 us where the rows need their start plus 20 us; and the
R7 forced-failure test simulated an unpatched copy whose nominal trim the repeat-run test
already makes. Fix: a trim sample measures only what its rows read, chosen from the
corner's passives as signoff's header sets them (R and C high: fc(0) alone; low: fc(31)
alone; typical: the trim and the cut-off at its code), and fails on a header that names none;
one 2 us window of 500 kHz after the 3 us (iip3) and 2 us (model) settle; the startup runs
35 and 30 us (start, 20 us, and the 5 us over which the final value is taken, so an
unsettled bias still reads about 25 us and fails); the R7 control reuses the repeat run's
trim. Per run, side by side on one header and netlist: a trim sample 29.5 -> 5.8 CPU-s at
ss_cold, 32.0 -> 8.3 at ff_hot, 25.3 -> 21.9 at tt; iip3 at tt 174.7 -> 114.8; model at tt
338.5 -> 237.9; startup at tt 248.2 -> 126.5; `pytest -k r7` 942 -> 522. The figures the
rows read were the same at every corner run (iip3 6.59921 -> 6.59916 mA at tt, inside the
spread of successive windows; settle_us and settle_en_us equal at tt, ss_cold, ss_fastrc
and ff_slowrc; the trim samples' figures equal to the digit).

**Still 205 CPU-minutes.** Symptom: the first clean-clone `.ci/run` with those cuts and the
new operating-point rows (30 samples at ss_fastrc, 105 C, 1.7 V, cmfb at two more points)
used 205 CPU-minutes (user 198 min 56 s, sys 6 min 29 s; 27 min 6 s wall on 8 cores). Cause,
from the run folders' times: the trim bench's nominal runs still read the cut-off at all 32
codes for the datasheet's curve (about half of each), the model bench still ran its two-tone
transients for figures no row reads, and the power bench averaged over 40..60 us. Fix: the
curve at every fourth code and the codes read for the rows; the sign-off's model bench runs
`model.py fc` (the trim, the cells' fits and the model's cut-off: 81 CPU-s at tt against about
240), the whole bench being model_a3 for `make blockers`; the power bench 40 us long, its
mean over 30..40 us (the same power and bias current to five digits at the five corners).

**The start-up fault at 105 C.** Seen in the clean-clone CI at f79fb74: with the start-up's
injection planted out (tests/faults/no_startup_injection.patch) the bias stays off at tt,
ss_cold and ss_fastrc (0.001..0.005 uA), but at ff_hot and ff_slowrc, 105 C, leakage alone
starts the multiplier within the power bench's 40 us (167 and 106 uA); before the headroom
repairs it read 2.1 uA at ff_hot. The fault is still caught (three corners fail the
bias-current row). Not looked into further: the start-up itself is what the product relies
on, and the startup bench's settling rows hold at every corner.

## The RC spot run (make rc-spot, design review R16)

Runs: `make rc-spot` (layout/rc_spot.py and layout/rc_wires.py): blocks, dc and op at tt,
27 C, 1.8 V, once on signoff/clepipe.toml (biquad1 extracted with C only) and once on a
scratch copy under build/rc with biquad1's parasitics = "rc", then the vss drop and the
banks' series wiring from the RC netlist and its operating point.

**The op and dc benches stopped on the RC netlist.** Symptom: the first op run on the
scratch copy exited with "ProbeError: no extracted device stands in for xms1p (inp vns s1p
vss sky130_fd_pr__nfet_01v8)", every op row unmeasured. Cause: with wire resistance
extracted each pin sits on a piece of its net (inp__label2xt189, vss__label1xt505), and
clepipe/probes.py compared whole node names with the schematic's nets. Fix: probes compare
nets by the name before "__", signoff's naming of a net's pieces (tests/test_probes.py has
the case); dc, op and startup place their probes on either extraction.

**The drawing of c60fe9c misses every RC budget.** Symptom (RC against C only): cell 1 f0
2.7625 to 2.5141 MHz (-8.99 %), Q1 0.5433 to 0.5113 (-5.89 %), is1 246.85 to 236.02 uA
(-4.39 %), DC gain -0.456 to -0.562 dB (-0.106 dB); on the RC netlist op_margin_ms1 reads
22.5 mV and q1_blocks 5.49 %. Cause, from the RC netlist: the per-net spines are long and
thin. The cell's vss sits 28.6 mV above its port, but the reference's and the sinks' vss ends
are within 1.72 mV of each other (0.55 mV mean), so vss explains little of is1: the sinks'
source nets (s1p, s1n, Ms1's source pins to their Ru) drop 7.4 mV against the reference's
0.46 mV, and their Ru carry 127.9 mV against the reference's 133.9 (4.5 % less current a
unit). In series with the banks: C1 10.3 / 16.4 / 18.1 ohm, C2 68.3 / 56.8 / 51.3 ohm at
codes 0 / 12 / 31 (budget 2 ohm), which with is1 takes f0 and Q down. Fix: the redraw
(next section and doc/layout.md): is1 -0.98 %, Q1 -0.11 %, vss 0.026 mV on the redrawn core.
