# clepipe review table

The findings of the clepipe design review (its review of the architecture plan, R1..R7, its
review of the first circuit, R8..R13, of the drawn core, the model, the logic and the
datasheet, R14..R24, of the layout plan, R25..R29, and the study S1), the run that covers
each, the figure it gave and its status. Unless a row says otherwise, figures are from the last whole run of the work on corners, crossings and mismatch
on the schematic, `signoff run signoff/clepipe.toml` before biquad1 was drawn (transistors,
estimated loads) at the five corners tt, ss_cold, ff_hot, ss_fastrc and ff_slowrc, the nine temperature
and supply points of each where a row has them, and 30 mismatch samples where a row has
them. R1..R7's figures written before the repairs are marked as from the first cut.

| id | finding | run that covers it | figure | status |
|---|---|---|---|---|
| R1 | Q loaded by the source and by D; no device at m | `blocks` (each cell alone, fitted w0 and Q, code 12, every corner and every temperature and supply point); `trim` atten_10m_db (own row >= 41 dB at tt); `kick` (1 mA, 1 us differential pulse, OUT1 offset 30 us later) | Q1 within 0.83 % and Q2 within 1.40 % at all 45 points; atten 45.7 dB at tt, 44.2 dB worst (ss_fastrc); kick 0 mV at every corner. After cell 2's bank switches were resized (the work on the model; clean-clone CI at commit 1ec7ed9, extracted biquad1): Q1 within 0.64 % and Q2 within 1.16 % at all 45 points; at each corner's trimmed code (model_fit) Q1 0.62 % and Q2 1.17 % worst (ss_fastrc); atten 45.2 dB at tt, 44.0 dB worst (ss_fastrc); kick 0.001 mV worst | met |
| R2 | trim range must span 0.71..1.45 C_nom | `trim`: fc at codes 0 and 31 at 27 C, 1.8 V per process corner (own rows), trimmed code at ff_hot (own row <= 29) | fc(0) >= 3.224 MHz (ff_slowrc), fc(31) <= 2.510 MHz (ss_fastrc); ff_hot trims at code 24 (fixed bank part 26 units since R10) | met |
| R3 | binary search must end with the nearer of two codes | tests/test_trim.py (true setting at 0.25, 0.4, 0.6, 0.75 of a step at both ends); `trim` prints fc at the chosen code and its neighbours | tests pass; first cut, tt: code 12 at 2.789 MHz, code 11 at 2.866, code 13 at 2.722 MHz | met |
| R4 | DC-gain budget left out the plan's own shunts | `dc`: two DC points, each shunt's share printed, every corner, every temperature and supply point (own row dc_gain_crossings) and 30 mismatch samples | -0.605 dB tt; worst at the corners -0.716 dB (ff_slowrc); worst over the 45 points -1.136 dB (ff_hot, 105 C, 1.7 V); mismatch -0.612 dB worst | met at the schematic; the same on the extracted core (core_dc) waits for the layout |
| R5 | fc drift did not close at 105 C | `trim`: nine-point drift table with the resistor term (rterm_*) per corner | drift worst 3.60 % (tt) | met; the bias's own gm*R over temperature is still not a signoff figure (read on a scratch bench in the first cut) |
| R6 | sinks' VDSsat and flicker | `op` at every corner and every temperature and supply point: VDS - VDSsat of Ms1, Ms2, Io, Iof, Mb1, Mb2, Mf1, Mf2, Mp1, Mp2 (own rows >= 30 mV, each with `at`); `noise` lists each device's share | smallest margin 53.7 mV (Ms2, ss_fastrc, -40 C, 1.95 V); Mp2 95 mV (ff_hot, 105 C, 1.7 V); noise 18.7 nA tt, 22.8 nA worst (ff_hot) | met |
| R7 | benches could measure a wrong state | command benches: one ngspice session per run (pipe mode), every operating point checked against windows and for ngspice errors or a transient fallback, fresh data files, exit status checked (clepipe/spice.py, clepipe/bench.py, tests/test_spice.py); decks: own rows hold the operating point (op_*), the bias current and the power-down current in windows. Planted cases (tests/test_r7_faults.py, `signoff sim` at tt on copies of the project): tests/faults/op_no_convergence.patch (gminsteps=0, srcsteps=0, itl1=3 in benches/fixture.spice, and ngspice's transient fallback cut to 1 us so that it ends in about two minutes on the extracted core instead of ten) must make the trim bench fail, and an unpatched copy must give trim.fc_error_pct; trim and op with 2 mismatch samples, run twice, must print the same figures for each sample; tests/test_trim.py feeds the trim a non-monotonic sequence | the windows caught the latched first cut (Is1 79 uA, I2 0). Patched: ngspice notes "Transient op started", the runner raises SimError, signoff gives no trim figure; the transient-op state's node voltages lie inside their windows (by hand, same deck, tt: X1 0.1644 V, OUT1 1.1395 V, OUT2 1.4042 V, output 0.8970 V), so the fallback check, not the windows, is what catches it. Twice: values.csv and every printed figure equal for both samples (trim: 22 figures and 189 ten-digit operating-point prints per sample when that run was made; a mismatch sample of the trim bench now stops after the cut-off at its code and at codes 0 and 31, which are all that the rows over samples read, and prints 6 figures; op: 30 figures) | met for the command benches (trim shown; noise and iip3 take their operating points through the same runner); the forced op failure has not been run on the decks (op, dc, power, ...), which check for no fallback themselves and whose op_out1, op_out2 and op_outcm windows those voltages would pass. The runner voids a run on a failed true gmin or source stepping and on the transient fallback, no longer on a failed dynamic gmin stepping that ngspice follows with a converged true gmin stepping (design notes); the decks' fallback is noted by signoff itself |
| R8 | output stage out of headroom at 1.7 V | `dc` and `op` with `at` over {-40, 27, 105} C x {1.7, 1.8, 1.95} V at five corners (rows dc_gain_crossings, op_*), `blocks` Q1/Q2 the same | fix: Mp2 22 units of pfet_01v8_lvt w=20 l=8 (L = 8), OUT2 at 1.5 vcm = 1.35 V (was 1.40); C2 switches wider for the low overdrive at ss, -40 C, 1.7 V. dc gain worst -1.136 dB (ff_hot, 105 C, 1.7 V; was -1.84 dB), Mp2 margin >= 95 mV, Q2 within 1.40 % at every point (was 3.99 % low at ss, -40 C, 1.7 V, R and C low). In the work on the model, Q2 still followed the code at a fixed point (1.354 at code 0, 1.319 at code 31, ff_slowrc 105 C), from the bank switches' Ron x C, 2 to 3.4 times larger in bits 2..4; the model's Q2 at ff_slowrc's trimmed code 3 was 2.88 % high. Both of cell 2's banks now take their switch width per unit switched, and Cu1/Cu2 13.59/9.67 um (C1/C2 1.96, C1 x C2 kept): dc gain worst -1.142 dB, Q2 within 1.16 % at every point at code 12 and 1.17 % at the trimmed codes (clean-clone CI at commit 1ec7ed9) | met |
| R9 | power-down left the output sinks on | `startup`, en low with the supply up: iq_off_na is the current of every pin (vdd, vcm, the 0.9 V load return, a source of its own in the bench), row off_current <= 1000 nA; outcm_off_v, row outcm_off 0.85..0.95 V | fix: benb holds Io's gates (vgo) at vss behind a pass device from cmfb2's output, ben holds vg1 at vdd; 0.62 nA at tt, 292.6 nA worst (ff_hot); outputs at 0.900..0.901 V. The bank gate lines: ctrl gates each with en (trim_k AND en, rtl/ctrl.sv), so with en low all twenty are at vss whatever the trim pins do; the logic bench checks it with the trim pins at Z and at X (row logic_failures, 0), and on the flow's netlist `signoff sim signoff/clepipe.toml power startup --corner tt` gave 0.971 nA from every pin, outputs at 0.900 V (`startup --corner ff_hot`: 309.1 nA, 0.901 V) | met; on the flow's netlist at every corner in the whole run of the work on the model (commit 9af7cb0): off_current 309.1 nA worst (ff_hot), logic_failures 0 |
| R10 | bias mismatch moves fc by several codes | `op` is1 over 30 samples at tt (row is1_spread, sigma/mean <= 0.015); `trim` fc(code 0) at ss_cold and fc(code 31) at ff_hot over 30 samples each, statistic 3sigma | fix: the bias's current-defining devices as separate instances of 16x the area, and the fixed bank part 26 units (design notes); sigma/mean 1.09 % (was 6.8 %); fc(0) mean - 3 sigma 3.067 MHz at ss_cold, fc(31) mean + 3 sigma 2.583 MHz at ff_hot; on the extracted biquad1 (closing run, commit 92dedcb): 1.11 %, 3.002 MHz and 2.453 MHz | met; the design note that blamed the MIM units is corrected in the design notes |
| R11 | not every feedback amplifier's stability shown; G/(1 - G) at the reference overstates | `cmfb` (benches/cmfb.py): cmfb1, cmfb2 and the bias amplifiers A2 (vb), A4 (vbp1), A5 (vbp2), each broken at its sensing gate (nets cm1, cm2, xq, vs1, tp), Middlebrook's voltage and current injections combined, code 12, each corner's own temperature and supply; rows cmfb1_pm, cmfb2_pm and own rows pm_vb, pm_vbp1, pm_vbp2 (>= 55 deg) | cmfb1 74.8 deg worst (ff_slowrc), cmfb2 72.3 (ff_hot), vb 66.3 (ss_fastrc), vbp1 66.5 (ff_hot), vbp2 88.9 (ff_hot). The sensing-gate break first showed cmfb1's open loop with right-half-plane poles (a second loop through its reference input, the vb replica and the cells' sink line), removed by giving the bias's replicas their own sink reference (design notes) | met on the schematic and on the extracted biquad1: the closing run of the work on corners, crossings and mismatch (`signoff run signoff/clepipe.toml`, commit 92dedcb) gives cmfb1 78.6 deg worst (ss_fastrc), cmfb2 79.1 (ff_hot), vb 65.2 (ss_fastrc), vbp1 65.2 (ff_hot), vbp2 89.0 (ff_hot). The first runs on the extracted core found several crossings of abs(T) = 1: the bench had left the fixture's differential input on during the injections (design notes), mended in benches/cmfb.py |
| R12 | schematic lacks the layout's loads | biquad1: drawn (layout/biquad1.tcl), its estimated loads removed from spice/biquad1.spice; `signoff run signoff/core.toml --only drc,lvs,pex` (extraction, C only) and the core_dc row on the extracted core. Other blocks: estimated wire loads, MIM bottom plates and the well junctions in a marked group of each block; ad, as, pd, ps on every device of the bias | biquad1 extracted: inp 2202, inn 2176 fF and mp 5102, mn 4879 fF to every net but each other (the estimate put 495 and 907 fF on X and m to ground); core_dc_gain -0.173 dB tt, -0.300 dB worst on the extracted core; Magic adds 4.4 % of each MIM unit in parallel (design notes). Earlier: the bottom plates first broke the common-mode loops (design notes), fixed by splitting each bank's fixed part and bits 1..4 into halves of opposite orientation; the kit's pw2dn/ps2dn diodes stopped the operating point, so the junctions stand as their capacitance at reverse bias (forward conduction not modelled) | met for biquad1: drawn, extracted, and simulated through its layout key in every row of signoff/clepipe.toml (closing run, commit 92dedcb: every row but model_fc met at five corners); the other blocks keep their estimated loads (not drawn in this release) |
| R13 | a single strong blocker desensitises the filter well below its IIP3 | `make desens` (after `make layout`): the `desens` command bench (benches/desens.py) in one `signoff sim signoff/clepipe.toml desens --corner tt,ss_cold,ff_hot` call, extracted biquad1, each corner trimmed by the bench; 10 uA per leg tone at 500 kHz, one blocker at 10 or 19.5 MHz stepped 0.1..3 mA per leg (8 steps), coherent FFT; doc/desens.md and doc/desens.png from that run (590 s wall at commit 1ec7ed9, after cell 2's bank switches were resized; the runs before, 509 s, gave every figure within 0.001 mA, and a repeat of one of them identical figures); and on the model: `make blockers`: single blockers of 0.1..3 mA at 5..40 MHz on the fitted model at tt, ss_cold, ff_hot, a 1 uA tone at 500 kHz ("clepipe: single-blocker sweeps on the model"); benches/desens_tr.py: the same on the transistors at tt, 10 MHz, 0.6 and 2 mA | 1 dB desensitisation at 10 MHz: 0.691 mA tt, 0.521 mA ss_cold, 0.873 mA ff_hot; at 19.5 MHz: 1.349, 1.008, 1.894 mA (the review read 0.60 and 1.3 mA at tt on the schematic with a 1 uA tone at 200 kHz). No collapse: every step keeps X1, OUT1 and the output common mode in their windows (X1 rises to 345 mV at 3 mA, 10 MHz; its lowest point 105 mV at 1 mA, tt, as the review saw). Model: model: 1 dB drop at 2.09 mA (10 MHz, tt), 0.83 mA worst (5 MHz, ss_cold); transistors at tt, 10 MHz: 0.75 dB at 0.6 mA and 4.91 dB at 2 mA, where the model gives 0.085 and 0.92 dB | partly met: characterised on the transistors at three corners (desens) and on the model (blockers); the model's cubic (fitted to IM3) understates the transistors' desensitisation about ninefold in dB at 0.6 mA, so its drops are no bound (a rectification term fitted per corner is not built); no specification row, so no limit row (figures printed, not judged); whether the sinks leave saturation under the blocker is not measured |
| R14 | an untrimmable part stopped the bench instead of failing its rows | clepipe/trim.py: the production trim refuses a saturated part with TrimSaturated (a TrimError carrying the end code); clepipe.trim.trim_or_end (benches only) measures such a part at that end; every bench that trims prints trim_saturated; own rows trim_saturated_trim, _noise, _iip3, _model, _model_fit (<= 0, every corner) and trim_saturated_mismatch (30 samples at tt); tests/test_trim.py (saturated ends, bad readings still raise); signoff's faults check with c2_fixed_unit (patch unchanged but for its text and, after R15, its fixed-part line) | scratch copy with c2_fixed_unit, `signoff sim signoff/clepipe.toml model_fit --corner ss_cold,ff_slowrc` (before R15's fixed part): trim_saturated 1, code 0, Q2 1.0814 and 1.0941 (17.2 and 16.3 % low), model_q2 failed there; the clean design: trim_saturated 0 at five corners and over 150 trim samples | met (the whole run's faults figures: see the closing note and README) |
| R15 | the trim range over mismatch was judged at the wrong corners | rows trim_range_code0_3sigma at ss_cold and ff_slowrc, trim_range_code31_3sigma at ff_hot and ss_fastrc, 30 samples each (`signoff sim signoff/clepipe.toml trim --corner ss_cold,ff_slowrc,ff_hot,ss_fastrc,tt --samples 30 -j 8`) | with the local references and the fixed part at 26 units: fc(0) mean - 3 sigma 2.8595 MHz at ff_slowrc (short of 2.884), 2.9783 at ss_cold; fc(31) mean + 3 sigma 2.5066 at ss_fastrc, 2.4716 at ff_hot. First attempt, the fixed part 24 units in all four banks: 3.0895 (ff_slowrc), 3.2177 (ss_cold); 2.5998 (ss_fastrc), 2.5544 (ff_hot) MHz; no sample saturates | met (first attempt) |
| R16 | the drawn core holds only because wire resistance is not extracted | the core redrawn to the plan's floor plan and budgets; `make rc-spot` (layout/rc_spot.py, layout/rc_wires.py: blocks, dc and op at tt, 27 C, 1.8 V, C only against RC; the vss drop and the banks' series resistance from the RC netlist) | on the redrawn core (doc/layout.md): Q1 -0.11 %, is1 -0.98 %, DC gain +0.006 dB, vss drop 0.026 mV (0.039 scaled to ff_slowrc), banks' wiring C1 0.47, C2 0.49 ohm at code 12 (0.88 / 0.73 scaled); cell 1 f0 -2.44 %, -0.44 % with the transistors' own source and drain pieces (counted twice by the extraction) at 1 mohm; before the redraw f0 -8.99 %, Q1 -5.89 %, is1 -4.39 %, C1 / C2 18.1 / 68.3 ohm | partly met: f0 as extracted missed (signoff/pending, three recorded drawings, design notes), every other figure met |
| R17 | the floor plan wastes about 70 % of its area | signoff's biquad1.area_um2 (plan 0.45 mm2) | 0.4466 mm2 (922.5 x 484.0 um) on the redrawn core (`signoff run signoff/core.toml`), from 1.123 mm2 | met |
| R18 | the legs are not drawn alike | `make legcap` (layout/legcap.py on the C-only extraction: switches resolved at codes 0, 12, 31, each leg to AC ground but its partner) | redrawn core: X -0.14 / -0.02 / +0.06 %, m +0.02 % at every code, OUT1 -0.09 % (before: X +6.7 / +7.5 / -5.0 %, m +2.0 / +2.5 / -1.6 %); bit 0 in two halves of opposite orientation, the legs each other's mirror image | met |
| R19 | antennas, substrate taps and fill | `make layout`'s own antenna check (layout/antenna.tcl, Magic's rules; fails on any violation and when it cannot run); tests/test_antenna.py with the planted tests/faults/no_ga0_diode.patch; doc/layout.md's tap and fill notes | redrawn core: 0 violations with the kit's diode on ga0..ga4, gb0..gb4, ben, benb (in the schematic too); the planted drawing without ga0's diode fails `make layout` on ga0 (test passes); a p-tap ring around the block, each array and each island, guard rings on the resistors, fill blockage over the arrays and the strip | met |
| R20 | the extraction's accounting is off | `make legcap`'s accounting; doc/layout.md's schematic-against-extracted table made again at tt | redrawn core: 28.57 pF of C lines, of which about 14.52 pF the MIM's metal-3 to metal-4 term (counted twice: shielded in silicon), 0.86 pF wire coupling across the MIM nets, 13.18 pF the rest; no well junctions extracted; table at tt in doc/layout.md (cell 1 f0 -5.49 % schematic to extracted, one trim code) | met |
| R21 | the model diverges with capacitance at its inputs | a model-bench transient with 2 pF per input and across | not run here | open: the work on the model and the datasheet |
| R22 | no row judges the model beyond its cut-off and Q | own rows model against transistors (attenuation, DC gain, IIP3) and a planted slip | not run here | open: the work on the model and the datasheet |
| R23 | the datasheet lacks what an integrator needs | characterisation benches, pin data, every figure with its run | not run here | open: the work on the model and the datasheet |
| R24 | vns, a voltage, was distributed across blocks | local sink references (spice/bias.spice ir1, ir2; each cell's xnc, xnr units and power-down switch); every row at every corner; a scratch copy of the op bench at tt (schematic) with 1 mV between the bias's vss and the cells' (`--at vbo=0,0.001`) | with one shared vns: Is1 +1.76 %, I2 +4.16 % per mV at 27 C (2.16 and 5.06 at -40 C, 1.43 and 3.40 at 105 C); with the local references: Is1 0.00 %, I2 +0.01 %; is1 sigma/mean 1.21 % over 30 samples at tt on the extracted core (`signoff sim signoff/clepipe.toml op dc trim --corner tt --samples 30`); cmfb1's margin, which fell to 61 deg with the split, 69.2 deg worst after its pair was degenerated (design notes) | circuit met; its run of record, the RC spot run on the assembled macro (is1 and i2 within 1 %), comes with the macro's assembly |
| R25 | the checks never saw the assembled macro | macro.toml, the macro's RC spot run | the locked macro.limits.toml is copied; no configuration yet (signoff/pending: macro) | open: the macro's assembly |
| R26 | the LEF left the input capacitors open to chip routing | the LEF's OBS and ANTENNA entries, signoff's lef check | not built | open: the macro's assembly |
| R27 | the vss budget failed at the floor plan's distances; cell 2 2.6 times more sensitive | each cell's local reference fed with a current (as R24); both sensitivities stated in the design notes from the scratch run of R24 (Is1 1.43..2.16 %/mV, I2 3.40..5.06 %/mV of vss difference with a shared line) | as R24 | circuit met; each block's RC spot run (is1, i2, if1 within 1 %) comes with its redraw, the replicas drawn from the same unit with the bias's drawing |
| R28 | the floor plan broke its own rule of straight straps | the top script's plot | not built | open: the macro's assembly |
| R29 | four capacitors cannot be drawn as written; area did not close | lvs of each drawn block; signoff's area figures | not built (biquad2 and the bias not drawn) | open: the drawing of biquad2 and the bias |
| S1 | two thirds of the in-band noise unshaped; no headroom to degenerate the sinks | the pair, the C2 switches, Mc and the bias's replicas in nfet_01v8_lvt, every sink on vns degenerated, X raised (architecture 3.1); then Q1 held over temperature and supply (cell 1's C2 switches four times as wide, Mp1 at w 880, vref1 at (vb + mc)/2, units re-centred: design notes); own rows noise_lvt_tt (14 nA), noise_lvt (17 nA) and iip3_kept at each corner | clean-clone CI at dd97ac2 (`.ci/run`, 1828 s, rc 0; `signoff run signoff/clepipe.toml` and `signoff run signoff/core.toml` SIGNOFF PASS): noise 11.12 nA tt (18.75 before), 13.71 nA worst (ff_hot; 23.04 before); IIP3 6.60 / 4.65 / 9.73 / 6.73 / 6.52 mA (tt, ss_cold, ff_hot, ss_fastrc, ff_slowrc), each above its figure before; power 1.445 mW; FoM -173.9 dB at tt (10 log(P/(4 fc)) - 2/3 20 log(IIP3/sqrt 2 / noise), -170.3 before); q1_blocks 1.373 %, model_q1 1.408 %; costs: fc_drift 8.07 % (3.92 before), fc(0) mean - 3 sigma 2.897 MHz at ff_slowrc (bar 2.884) | closed |
| R30 | the Mb replica a poor copy at the hot, low-supply points; vb 0.124 V under the supply | the replica's drain above OUT1 (Rt 37 kohm); less degeneration under every sink and the X target with it (Ru l 29, Rx l 99); vb's pull-up a low-VSDsat mirror; the multiplier's and the mirror's cascodes re-biased; the fold-1 replica uncascoded (design notes, "Headroom at the hot, low-supply points"); `op` at the 45 points with a row per group of bias and reference devices (op_margin_*) and op_vb_headroom; `op` at ss_fastrc, 105 C, 1.7 V over 30 samples (own rows *_hot_mismatch, 3 sigma) | clean-clone CI at f79fb74 (`.ci/run`, rc 0, both configurations SIGNOFF PASS): vdd - vb 182 mV worst (ss_fastrc, 105 C, 1.7 V; 125 before), 162 mV mean - 3 sigma there; OUT1 1.232 V worst, 1.254 V mean + 3 sigma; XNbr 206 mV from triode worst (7 before), 174 mV at 3 sigma; the lowest group 44 mV (cmfb2's pair, ff_slowrc, 105 C, 1.7 V), 53.7 mV at 3 sigma (the multiplier); Ms1 49.2 mV worst (47.7 before); IIP3 and noise rows held (4.55 mA at ss_cold against 4.2; 14.1 nA worst against 17) | met |
| R31 | cmfb2's tail in triode at 105 C | the pair in nfet_01v8_lvt at w 4; the tail's margin as a row (op_margin_cmfb2t) and its pair's (op_margin_cmfb2); cmfb1_pm_hot, cmfb2_pm_hot at 105 C, 1.7 V for ss_fastrc and ff_slowrc | clean-clone CI at f79fb74: tail 68 mV worst at the 45 points (-35 before), 56.0 mV at 3 sigma at ss_fastrc, 105 C, 1.7 V; cmfb1 80.9 deg and cmfb2 80.4 deg worst at the added points | met; the tail keeps its degeneration (the review's other repair; design notes) |
| R32 | a comment claimed Ms1's ro left Gs | biquad1.spice states the figure: ro (1 + (gm + gmb) Rd) + Rd from the operating point (scratch deck, schematic) | 24 kohm a leg at ff, 105 C, 1.95 V (8 % of Gs), 42 kohm at ss, -40 C (5 %) | met (reading) |
| R33 | `make sim` failed on a fresh clone (a row for ff_hot judged at tt) | the own rows for other corners only in signoff/clepipe.corners.toml, which `make sim` replaces by signoff/clepipe.typical.toml (no rows) through [vars] corner_rows; `make sim` on a clean copy with an empty HOME | `python3 -m pip install -r requirements.txt && make sim` on a clean clone of f79fb74, empty HOME: exit 0, 9 min 41 s wall, its table 77 rows, every one met (13 min 44 s and 62 rows on a clean copy before the new operating-point rows) | met |
| R34 | project files named the work by its tracker entries | each names the work itself | `git grep -i -w` for the tracker's word finds nothing | met |
| R40 | CI would not fit a 2-core machine (267 CPU-minutes) | a trim sample measures only what its rows read (from the corner's passives in signoff's header); the two-tone windows one period of 500 kHz; the startup runs 35/30 us; the model bench without its two-tone parts (model_a3 keeps them for `make blockers`); the trim's code curve at every fourth code; the power bench 40 us; the R7 control reuses the repeat run; no row, corner or sample removed (design notes) | `time bash .ci/run` on a clean clone of f79fb74, empty HOME: user 152 min 13 s + sys 6 min 25 s = 158.6 CPU-minutes (about 80 min on 2 cores), 21 min 29 s wall on 8 cores, rc 0 (205 CPU-minutes on the first clean clone with the new rows, before the model, curve and power cuts); at 19b92a3 (docs and a refactor of benches/model.py) 162.4 CPU-minutes, 22 min 19 s, rc 0 | met |
| L1 | logic slack stated for 0.1 pF an output; cell 1's C2 bank lines carry more | constraints, logic doc, README, datasheet say so: trim4 to gb1_4 misses 4 ns at ss -40 C 1.60 V, below supply range | reading | met |
