# clepipe drawn core: biquad1

biquad1 (both legs' stacks, the OUT1 clamps, cmfb1 with its sense resistors and
capacitors, the C1 and C2 banks with their switches) is drawn by one Magic Tcl script,
layout/biquad1.tcl, from the kit's device generators, to the floor plan of the architecture
plan, section 9.2 (`make layout`: the drawing about 3 s, then the layout build's own antenna
check, about 30 s; GDS in build/layout/, not committed). The plot below is made by `make
layout-png` (layout/plot.py, KLayout's Python module) from the drawing of the commit that
holds this page.

![biquad1 layout](layout.png)

## The drawing

- Floor plan, left to right: the C1 array (4 x 7 plates a half), its switches, the bank
  gate lines ga0..ga4, column S (the sinks Ms1, their degeneration Ru, the local sink
  reference), column P (Ma, Mb, the clamps Mc, Mp1, the folds Mf1, cmfb1's sense resistors
  and capacitors; cmfb1's amplifier on the axis), the lines gb0..gb4, C2's switches, the C2
  array (12 x 7 plates a half). Leg + above the differential axis, leg - its mirror: the
  script draws one half twice, the second time mirrored about the axis with every leg net
  exchanged (inp/inn, mp/mn, o1p/o1n, the a/b halves of each bank bit), so every device and
  wire of one leg has its image in the other. A leg net's two parts meet at the axis through
  a twist (one jumper on metal 5, the other on metal 3); a shared net runs straight across.
- Pins: inp and inn on the left edge (metal 5 bars joining the C1 rows' top plates), outp
  and outn on the right edge along the axis (metal 5 through the C2 array's axis gap), the
  bias lines (vns, vcx, vb, vref1, vbp1, ben, benb) and the bank gates on the bottom edge,
  vdd and vss as metal-5 straps along the top and bottom edges (ports on the bottom ones).
- Wiring: each row of devices has a channel below and above it with one metal-3 track a
  net; a column's tracks of one net meet on one metal-4 strap in the column's margin, drawn
  only over the rows (and bank rows) that use it. No strap runs the block's height as a
  per-net spine. The X and m nets (banks, Ma, Mb) on 6 um straps and 2 um tracks with via
  arrays, X also on two metal-5 bars a net across column S; plate rows joined in metal 3
  (bottom plates, plate to plate) and metal 5 (top plates, one 10 um strap a row).
- Matching: Ms1 as 5-finger units and Mp1 as 11-finger units, both legs in every row and the
  image row the other way round; the local reference's four units among the sinks; Ma and
  Mb each as two halves (13 and 12 fingers) in isolated p-wells of their own, crosswise about
  the axis; dummy fingers at row ends; the Ru row ABBA with the reference's Ru at its middle;
  every bank bit in two halves of opposite orientation, bit 0 included (plates of half a
  unit's area, 19.73 and 22.53 um, written so in spice/biquad1.spice), each half the other's
  image across the axis. The arrays carry no dummy plates; their outer rows hold the small
  bits 0..2 (design notes).
- Wells and substrate: a p-tap ring around the block and around each array, every island of
  a row in its own ring (p-tap for the substrate devices and around the resistors, p-tap in
  a deep n-well for each isolated p-well, n-tap for each n-well), a contact every 3 um.
  Fill blockage over both arrays and the transistor strip (for the chip-level fill).
- Antennas: the kit's diode (sky130_fd_pr__diode_pw2nd_05v5, in the schematic too) on the
  bank gate lines ga0..ga4, gb0..gb4 and on ben, benb; `make layout`'s own check
  (layout/antenna.tcl, Magic's antenna rules) reports 0 violations and fails `make layout`
  on any; tests/test_antenna.py plants a drawing without ga0's diode
  (tests/faults/no_ga0_diode.patch) and `make layout` then fails on ga0.

## Checks and figures

- Area 922.5 um x 484.0 um = 0.4466 mm2 (signoff's biquad1.area_um2 = 4.4655e5; plan and
  limit of the redraw 0.45 mm2), from 1.123 mm2 before the redraw.
- `signoff run signoff/core.toml` on this drawing: drc (Magic's full rules and the kit's
  KLayout deck), lvs, pex (C only) pass; core_dc_gain -0.144 dB at tt, -0.165 dB at ss_cold,
  -0.197 dB at ff_hot; the planted layout fault tests/faults/c2_bit3_gate.patch caught by
  lvs (the run of the CI that closes this work is in the README).
- Per-leg extracted capacitance (`make legcap`, layout/legcap.py on the C-only extraction;
  switches resolved at each code, each leg to AC ground but its partner, the MIMs' own values
  out), fF:

| pair | code 0 (+ / -) | code 12 | code 31 |
|---|---|---|---|
| X (inp/inn) | 1319.5 / 1321.3 (-0.14 %) | 1321.2 / 1321.5 (-0.02 %) | 1322.9 / 1322.2 (+0.06 %) |
| m (mp/mn) | 1776.5 / 1776.1 (+0.02 %) | 1778.3 / 1777.9 (+0.02 %) | 1780.8 / 1780.4 (+0.02 %) |
| OUT1 (o1p/o1n) | 439.6 / 440.0 (-0.09 %) | 439.6 / 440.0 (-0.09 %) | 439.6 / 440.0 (-0.09 %) |

  Before the redraw X read +6.7 / +7.5 / -5.0 % and m +2.0 / +2.5 / -1.6 %.

## The RC spot run (architecture 9.3, design review R16, R25)

`make rc-spot` (layout/rc_spot.py and layout/rc_wires.py): blocks, dc and op at tt, 27 C,
1.8 V, once with biquad1 extracted C only and once on a scratch copy of the configuration
(build/rc) with its parasitics = "rc"; then the vss drop and the banks' series wiring from
the RC netlist and its operating point. Run on this drawing (22,573 wire resistors; the tap
rings' contact rows had given about 93,000 on vss alone before they were thinned): 9 min 17 s
wall, 22 CPU-minutes on 3 cores.

| figure | C only | RC | change | budget | status |
|---|---|---|---|---|---|
| cell 1 f0 (blocks) | 2.8192 MHz | 2.7503 MHz | -2.44 % | within 1 % | missed |
| cell 1 Q | 0.54458 | 0.54399 | -0.11 % | within 1 % | met |
| is1 (op) | 246.94 uA | 244.51 uA | -0.98 % | within 1 % | met |
| DC current gain (dc) | -0.452 dB | -0.446 dB | +0.006 dB | within 0.05 dB | met |
| vss drop, reference to any sink (RC operating point) | | 0.026 mV | x1.26 (105 C) 0.033, x1.49 (ff_slowrc) 0.039 mV | at most 0.5 mV | met |
| C1 series resistance, wiring (codes 0 / 12 / 31) | | 0.59 / 0.47 / 0.43 ohm | x1.49: 0.88 ohm | at most 2 ohm | met |
| C2 series resistance, wiring | | 0.44 / 0.49 / 0.45 ohm | x1.49: 0.73 ohm | at most 2 ohm | met |
| C1 series resistance, with the transistors' own pieces | | 1.37 / 7.63 / 7.24 ohm | x1.49: 11.4 ohm | | (information) |
| C2 series resistance, with the transistors' own pieces | | 5.97 / 6.23 / 6.28 ohm | x1.49: 9.35 ohm | | (information) |

- The scaling: extracted wire resistors carry no temperature coefficient or corner; the
  factors 1.26 (105 C) and 1.49 (ff_slowrc) of metal 5's sheet resistance are applied to the
  whole wire resistance, a conservative bound.
- The series resistance is R_eff = x^T R x / C^2 of each bank from its drive points (Ma's
  sources for C1 and the inp/inn ports, Mb's sources for C2), switches as shorts. Magic's
  RC extraction also draws every transistor's source and drain diffusion, licon and li as
  resistors from the device's pin (40..100 ohm a finger of Ma and Mb, about 100 to 200 ohm
  for the single-finger C1 switches of bits 1..3); the transistor models already carry their
  source and drain resistance (rdsw 103.65 ohm um in nfet_01v8_lvt's tt model, read from
  the kit), so those pieces are counted twice. "Wiring" takes out the pieces with an end on
  the banks' switches' and the drive transistors' pins; the other rows show them in.
- The f0 row is missed as extracted. A second RC run with every resistor that ends on a
  transistor's source or drain pin set to 1 mohm (build/rcw, the same netlist otherwise;
  signoff sim with `extracted =` that netlist, 28 min 15 s wall on 3 cores) gives f0
  2.8069 MHz (-0.44 %) and Q1 0.5446 (0.00 %): the wiring's own share is within the budget,
  and the rest is the transistors' pieces that the models hold already. That run's op and dc
  benches stopped (ngspice's operating point fell back to a transient one, which the benches
  refuse), so it gives no is1 or DC gain. The f0 row stays on signoff/pending.
- Attempts on the way (each from `signoff extract` of the RC configuration and rc_wires, the
  last with the whole spot run): the first drawing of this floor plan, C1 / C2 12.2 / 17.9
  ohm at code 12 as extracted; the X and m straps widened with metal-5 bars, 8.7 / 10.6; via
  arrays at every strap junction, wider twists and the switches' metal-2 bands, 7.6 / 6.2
  (wiring 0.47 / 0.49).

## Schematic against extracted, at tt

Schematic: `signoff sim signoff/clepipe.toml blocks trim noise iip3 cmfb dc --corner tt
--samples 0 -D corner_rows=signoff/clepipe.typical.toml --at temp=27 --at vdd=1.8
--schematic -j 3` (1 min wall; biquad1's schematic has no parasitics since it was drawn).
Extracted: the tt runs of `signoff run signoff/clepipe.toml -j 4` on this drawing (biquad1
extracted C only). Both with the same biquad2, bias and ctrl. Each cell's f0 and Q from the
blocks bench at code 12; the trimmed figures at each bench's own trimmed code.

| figure | schematic | extracted | change |
|---|---|---|---|
| cell 1 f0 at code 12 | 2.9831 MHz | 2.8192 MHz | -5.49 % |
| cell 2 f0 at code 12 (not drawn) | 2.9779 MHz | 2.9779 MHz | 0 |
| Q1 (blocks) | 0.54341 | 0.54458 | +0.22 % |
| trimmed code | 14 | 13 | -1 code |
| cut-off after trim | 2.7649 MHz (-1.25 %) | 2.7611 MHz (-1.39 %) | |
| DC current gain | -0.456 dB | -0.452 dB | +0.004 dB |
| attenuation at 10 MHz | 45.42 dB | 45.55 dB | +0.13 dB |
| input noise, 10 kHz .. 1.92 MHz | 11.32 nA | 11.42 nA | +0.9 % |
| out-of-band IIP3 | 6.35 mA | 6.62 mA | +4.3 % |
| cmfb1 phase margin | 83.2 deg | 82.0 deg | -1.2 deg |
| wiring capacitance | none | 28.57 pF (biquad1's C lines, `make legcap`) | |

What the extraction counts twice and leaves out (architecture 9.3): of the 28.57 pF, about
14.52 pF is Magic's metal-3 to metal-4 term in parallel with every MIM unit (4.6 % of the
MIM model's 315.3 pF: 71.1 fF a 27.9 um plate, 63.3 fF a 26.02 um plate), which the MIM's
top plate shields in silicon; most of cell 1's -5.5 % f0 is that term, and the trim takes it
up (one code). 0.86 pF is wire coupling between a MIM's two nets and 13.18 pF the rest
(wiring and bottom plates to other nets). Well junctions are not extracted (no diode in the
netlist): the isolated p-wells under X and m and the folds' n-wells add roughly 0.2..0.3 pF
a node, under 0.3 % of 2 C1 and 2 C2.
