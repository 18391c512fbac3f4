# clepipe

clepipe is a SKY130 hard macro for the baseband of a cellular IoT receiver: a fully
differential, current-mode, fourth-order Butterworth channel filter with a 2.8 MHz
cut-off. A passive current-mode mixer drives it directly (2 kohm per side), and it delivers
current to the ADC driver (20 kohm loads to 0.9 V). It is two "pipe" current biquads, each a
cross-connected, cascoded nfet_01v8_lvt pair with C1 and C2 forming an active inductor; a
beta-multiplier bias makes gm track 1/R, a resistive-sensing common-mode loop holds each
cell, and a 5-bit MIM capacitor code trims the cut-off once in production.

```
          2k || i     biquad1 (Q 0.541, gm 4.0 mS)            biquad2 (Q 1.307, gm / 10)
 inp  o--+------> X1+ ==[Ma/Mb pair]==> OUT1+ -fold1-> X2+ ==[pair]==> OUT2+ -fold2-> outp -> 20k to 0.9 V
         |  C1 bank X1+..X1-, C2 bank m1+..m1-, cmfb1 (OUT1 CM = vref1)  C1/C2 banks, Io + Iof sinks, cmfb2 (outp/outn CM = vcm)
 inn  o--+------> X1- ==[Ma/Mb pair]==> OUT1- -fold1-> X2- ==[pair]==> OUT2- -fold2-> outn -> 20k to 0.9 V
 en, trim[4:0] -> ctrl (sky130_fd_sc_hd) -> bias enable, bank switch gates (en low: every gate line at its off level)
 bias: cascoded beta multiplier + start-up -> ir1, ir2 (a reference current to each cell, which makes
       its own sinks' vns beside them), vnb (the bias's own replicas), vcx, vb (cascodes,
       replica-held), vref1, vbp1, vbp2, vpp2
```

## Results

Results of `.ci/run` on a clean clone of commit f79fb74 with an empty HOME (21 min 29 s
wall, 158.6 CPU-minutes user + sys, rc 0; `make test`: `signoff run signoff/clepipe.toml`,
spec check 1160 s on 8 cores, beside `signoff run signoff/core.toml` and the Python tests,
90 passed): transistor level, with biquad1 drawn and extracted (C only), ctrl as the routed
netlist of its OpenROAD flow, and the bias and biquad2 as schematics with their estimated
wiring, bottom-plate and well loads. Both configurations end SIGNOFF PASS: the filter's 104
rows met, its four planted faults caught, and the core's drc, lvs, pex, row and layout
fault. Worst over the five corners tt (27 C, 1.8 V), ss_cold (ss, -40 C, 1.7 V, R and C
high), ff_hot (ff, 105 C, 1.95 V, R and C low), ss_fastrc (ss, -40 C, 1.7 V, R and C low)
and ff_slowrc (ff, 105 C, 1.95 V, R and C high), and over 30 mismatch samples where the row
has them. signoff's own table of that run is its spec/table.md; every corner's figure is in
the datasheet (doc/datasheet.md). The same `.ci/run` on a clean clone of commit 19b92a3 (the docs
and a refactor of benches/model.py after f79fb74): rc 0, 22 min 19 s, 162.4 CPU-minutes, both
configurations SIGNOFF PASS, every figure of both runs' values.csv equal.

| row | limit | tt | worst (where) |
|---|---|---|---|
| power | <= 3.6 mW | 1.458 mW | tt only |
| DC current gain | -1.5 .. 0 dB | -0.46 dB | -0.53 dB (ss_fastrc); -0.96 dB over every temperature and supply point; mismatch -0.47 dB |
| cut-off after trim | <= 3 % | 0.06 % | 1.23 % (ss_cold); mismatch 1.42 % |
| cut-off drift, 9 points | <= 10 % | 6.86 % | 8.54 % (ss_fastrc) |
| attenuation at 10 MHz | >= 38 dB | 45.0 dB | 43.3 dB (ss_fastrc) |
| input noise, 10 kHz .. 1.92 MHz | <= 40 nA rms (stretch 25) | 11.4 nA | 14.1 nA (ff_hot) |
| out-of-band IIP3 | >= 1 mA (stretch 2) | 6.5 mA | 4.5 mA (ss_cold) |
| bias settling after a supply ramp | <= 20 us | 3.5 us | 6.4 us (ss_cold) |
| cmfb1 phase margin | >= 55 deg | 82.5 deg | 78.6 deg (ss_fastrc) |
| cmfb2 phase margin | >= 55 deg | 80.9 deg | 80.4 deg (ff_hot) |
| model cut-off against transistors | <= 3 % | 1.09 % | 1.09 % (tt, ff_slowrc) |
| extracted core DC gain (signoff/core.toml) | -1.5 .. 0 dB | -0.15 dB | -0.20 dB (ff_hot) |

**Headroom at the hot, low-supply points (design review R30, R31).** The op bench reads
every bias and reference device that copies or carries a current (a row per group at all
45 temperature and supply points) and vdd - vb, and runs ss_fastrc at 105 C, 1.7 V over 30
samples. To hold them: every sink's degeneration resistor shorter (l 38 -> 29) and the X
target with it, so X, vb and OUT1 fall about 45 mV and Ms1 keeps its margin; vb's pull-up a
low-VSDsat mirror; the multiplier's nfet cascodes biased below vcx and the pfet cascodes
wider; the fold-1 replica uncascoded; the Mb replica's drain above OUT1; cmfb2's pair in
lvt; every bank unit 2.5 % smaller in side for the trim range's low end (design notes).
Figures of the run above: vdd - vb 182 mV at its worst point (125 before), 162 mV mean - 3
sigma at ss_fastrc, 105 C, 1.7 V; OUT1 1.254 V mean + 3 sigma there (1.3 V window); every
group of bias and reference devices 44 mV or more from triode at the 45 points (cmfb2's
tail 68 mV, -35 before) and 54 mV or more at 3 sigma at the hot point; cmfb1 and cmfb2 80.9
and 80.4 deg at 105 C, 1.7 V. Costs against the run of dd97ac2: noise 11.4 nA at tt and
14.1 worst (11.1, 13.7), IIP3 4.5 mA at ss_cold (4.6), the drift 8.5 % worst (8.1).

**X raised for lower noise (architecture 3.1, design review S1).** The pair, the C2
switches, the clamp Mc and the bias's replicas are in nfet_01v8_lvt and every sink on a
cell's vns is degenerated by res_high_po; cell 1's C2 switches are four times as wide, its
top sources Mp1 half again as wide and vref1 at (vb + mc)/2, which hold Q1 over
temperature and supply (design notes). Against the run of ede828c, before the change, the
run of dd97ac2 gave noise 11.1 nA at tt and 13.7 nA worst (18.8 and 23.0), IIP3 6.6 mA at
tt and 4.6 mA worst (5.7 and 4.2), power 1.445 mW (1.348). Figure of merit 10 log(P/(4
fc)) - 2/3 20 log(IIP3/sqrt 2 / noise) = -173.6 dB at tt from the power, noise and IIP3 of
the run of f79fb74 (-173.9 dB at dd97ac2, -170.3 dB before the raise). Noise shares at tt by
schematic device (`signoff sim signoff/clepipe.toml noise --corner tt --schematic
--samples 0` on dd97ac2, before the headroom repairs, 10.92 nA, both legs of each device
together; not run again since): Mp1 31.2 %, Mb1 22.9 %, Ms1's degeneration resistors
11.7 %, Ma1 6.4 %, Ms1 5.3 %, Mp2 5.2 %; the source resistors' own 2.81 nA are outside the
row.

The project's own rows include each cell's fitted Q: on the model_fit bench at the trimmed
code, Q1 within 1.41 % (ff_hot) and Q2 within 0.82 % (ss_fastrc) at the five corners; on
the blocks bench at code 12, within 1.40 % and 1.31 % at all 45 temperature and supply
points; the trim range where it ends (design review R15), fc(0) mean - 3 sigma 2.931 MHz
at ff_slowrc and fc(31) mean + 3 sigma 2.574 MHz at ss_fastrc over 30 samples (bars 2.884
and 2.718); the cell-1 stack current's sigma/mean 1.24 % (bar 1.5 %); no trim saturated.
The logic: its bench 0 failures on the RTL and on the routed netlist; the flow routed with 0
DRC violations (the router's own count), worst slack with a 5 % derate 1.51 ns setup (ss
-40 C 1.60 V) and 6.40 ns hold (ff -40 C 1.95 V) (doc/logic.md). Blocker desensitisation
(design review R13, no row of the specification): 1 dB at 0.69 mA per leg at 10 MHz and
1.35 mA at 19.5 MHz at tt, 0.52 and 1.01 mA at ss_cold (`make desens` at commit 1ec7ed9,
590 s, doc/desens.md; not run again on the circuit since the X raise).

The drawn core (doc/layout.md), redrawn to the plan's floor plan (architecture 9.2): 0.4466
mm2 (1.123 before), the legs each other's mirror image (per-leg capacitance of X, m and OUT1
within 0.14 % at codes 0, 12, 31), bit 0 of each bank in two halves, antenna diodes on the
long gate lines; `signoff run signoff/core.toml` ends SIGNOFF PASS (drc, lvs, pex,
core_dc_gain -0.14 dB at tt, -0.20 dB at ff_hot, and the planted layout fault).
`make layout` also checks the core's antennas with Magic's rules (`make antenna-check`,
layout/antenna.tcl, about 30 s): 0 violations; a planted drawing without one diode fails it.
The RC spot run (`make rc-spot`, outside CI, 9 min 17 s on 3 cores): Q1 -0.11 %, is1 -0.98 %,
DC gain +0.006 dB, vss drop from the local reference to any sink 0.026 mV, the banks' wiring
0.47 and 0.49 ohm; cell 1's f0 -2.44 % as extracted against the 1 % budget, most of it the
transistors' own source and drain diffusion, which the extraction draws as resistors on top
of the models' own (-0.44 % without those pieces): on signoff/pending.

The project's own rows (fitted Q of each cell at every temperature and supply point and at
the trimmed code, trim range over mismatch, stack-current spread, no latch after a 1 mA
kick, operating-point margins and windows at every point, the bias amplifiers' phase
margins, bias, power-down currents of every pin, the logic's failures and the flow's
slack) are in signoff/clepipe.toml, except those meant only for corners other than tt
(the IIP3 kept at ss_cold, ff_hot, ss_fastrc and ff_slowrc, the trimmed code at ff_hot, the
trim range's ends at 3 sigma), which are in signoff/clepipe.corners.toml, included by
signoff/clepipe.toml through its [vars] entry corner_rows. `make sim` runs every bench at
tt in one `signoff sim` call with `-D corner_rows=signoff/clepipe.typical.toml` (a file
with no rows), since `--corner tt` would judge those rows at tt, and prints that run's
table (signoff's spec/table.md, left in build/sim/); `signoff run signoff/clepipe.toml`
judges every row at its own corners.

## Two commands

```
python3 -m pip install -r requirements.txt && make sim    # every bench at typical, then signoff's table
make test                                                 # Python tests beside the whole sign-off
make desens                                               # design review R13: blocker desensitisation, three corners (about 8 min on 3 cores)
```

`python3 -m pip install -r requirements.txt && make sim` on a clean clone of commit f79fb74
with an empty HOME (JOBS=2, the default, on an 8-core machine): 9 min 41 s wall (user
17 min 22 s, sys 43 s), exit 0, its table 77 rows, every one met. `make test` is what
`.ci/run` runs: 21 min 29 s and 158.6 CPU-minutes (user + sys) on that clone, about 80
minutes on 2 cores (design review R40).

CI runs `.ci/run`, which installs the Python packages, runs `make test` and prints
signoff/pending.

## Pins

| pin | what |
|---|---|
| vdd, vss | supply 1.7 .. 1.95 V |
| inp, inn | signal current in, from a 2 kohm-per-side Norton source (currents per leg) |
| outp, outn | signal current out, into 20 kohm loads returned to 0.9 V |
| vcm | 0.9 V common-mode reference, high impedance |
| en | enable, 1.8 V logic, high = on; low turns every bias current off and every bank switch off |
| trim0 .. trim4 | cut-off code, static; the cut-off falls as the code rises |

## Sign-off

`signoff` is a tool the project needs (on PATH; the project neither edits nor wraps it).
The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off;
SIGNOFF OPEN means every failure is listed in signoff/pending. At commit f79fb74 both
signoff/clepipe.toml and signoff/core.toml end SIGNOFF PASS; signoff/pending lists the
parts not built yet (biquad2 and the bias drawn, the assembled macro). A new own row
whose corners list does not name tt goes in signoff/clepipe.corners.toml; every other own
row goes in signoff/clepipe.toml.

## Where things are

- spice/: one block a file (ctrl, bias, biquad1, biquad2) and the macro's wiring (clepipe);
  spice/ctrl.spice is generated from the flow's routed netlist by flow/to_spice.py.
- rtl/ctrl.sv: the logic (SystemVerilog); tests/tb_ctrl.sv its self-checking bench
  (benches/logic.py, `make rtl-test`); flow/: its OpenROAD flow (config.mk, ctrl.sdc,
  sta.tcl, flow.py, `make flow`, `make flow-spice`); doc/logic.md.
- benches/: ngspice decks (dc, op, power, startup, kick, blocks; dc, op and startup run
  through deckrun.py, which places their biquad1 device probes on the extracted core) and
  command benches (cmfb, trim, noise, iip3, desens, core_dc) with their post-processing
  (desens_report.py writes doc/desens.md and its plot).
- clepipe/: the production trim procedure (trim.py), measurement code (measure.py), the
  ngspice session runner and bench helpers, the loop breaks for Middlebrook's method
  (loops.py); tests/ has their tests and design review R7's planted cases
  (tests/test_r7_faults.py, with its deliberate test bug in tests/faults/), which run
  `signoff sim` on copies of the project; tests/faults/ also holds the circuit fault that
  signoff plants for its faults check (signoff/clepipe.toml) and the layout fault
  (signoff/core.toml).
- model/: the Verilog-A model (OpenVAF); doc/model.md has its equations, its fit and the
  figures per corner; `make blockers` sweeps single blockers on it (doc/blockers.md).
- layout/: the drawn core's Magic Tcl script, its antenna check (antenna.tcl), its plot;
  legcap.py (`make legcap`), the per-leg capacitance of the extracted core at trim codes 0, 12,
  31 and the extraction's MIM-term accounting; rc_spot.py and rc_wires.py (`make rc-spot`, not
  part of `make test`), the RC spot run; doc/layout.md: the core, its checks, the RC spot run
  and the schematic-against-extracted table.
- doc/datasheet.md: the release datasheet; doc/curves.py (`make curves`) makes its curves
  and its table by corner from a whole run's folders.
- doc/review.md: the design review's findings and the runs that cover them;
  doc/design-notes.md: each design failure met, its cause and fix.
