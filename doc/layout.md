# clepipe drawn core: biquad1

biquad1 (both legs' stacks, the OUT1 clamps, cmfb1 with its sense resistors and
capacitors, the C1 and C2 banks with their switches) is drawn by one Magic Tcl script,
layout/biquad1.tcl, from the kit's device generators (`make layout`, about 3 s; GDS in
build/layout/, not committed). The plot below is made by `make layout-png`
(layout/plot.py, KLayout's Python module).

![biquad1 layout](layout.png)

- Area: 673.0 um x 1668.8 um = 1.123 mm2 (signoff's biquad1.area_um2 = 1.1231e6, from
  the clean-clone CI at commit f79fb74), after the headroom repairs (design review R30: the
  degeneration resistors at l = 29, every bank unit 2.5 % smaller in side). Before: 1.150 mm2
  at commit dd97ac2 (after the X raise and the Q1 fix), 1.055 mm2 at commit 1ff026d. The
  plan's redraw to 0.45 mm2 is design review R17, still open.
- `signoff run signoff/core.toml` (the clean-clone CI at commit f79fb74): SIGNOFF PASS:
  drc (Magic full rules and the kit's KLayout deck, zero errors), lvs, pex (C only;
  biquad1.wiring_fF = 35,550 fF), core_dc_gain (-0.148 dB at tt, -0.201 dB worst of tt,
  ss_cold, ff_hot, on the extracted core alone), and the planted layout fault
  tests/faults/c2_bit3_gate.patch caught by lvs.
- Matching: Ms1 of both legs interdigitated over two rows; Ma and Mb as halves placed
  crosswise over two rows, each half in its own isolated p-well with its body net, dummy
  fingers at the ends; C1 (5 x 11 units) and C2 (11 x 15 plates) common-centroid with
  the bits spread and a ring of dummy units on vss; each pair's tracks (X, m and the
  others) swap places every other row.

## Schematic against extracted, at tt

This table is from the circuit at commit 1ec7ed9 (a shared vns, the fixed bank part at 26
units); it has not been made again on the local references and the 24-unit fixed part.

Schematic: biquad1 with its estimated loads (wiring, MIM bottom plates, well junctions:
the group spice/biquad1.spice had before it was drawn, taken from commit ffb0389 into a
scratch copy of commit 1ec7ed9), `signoff sim signoff/clepipe.toml blocks trim noise iip3
cmfb dc --corner tt --samples 0 --schematic -j 8` (73 s). Extracted: the tt runs of the
clean-clone CI at commit 1ec7ed9 (`signoff run signoff/clepipe.toml` with biquad1's layout
key). Both with the same biquad2, bias and ctrl. Each cell's f0 and Q come from the blocks
bench at code 12; the trimmed figures from the trim, noise and iip3 benches at each one's
own trimmed code.

| figure | schematic, estimated loads | extracted | change |
|---|---|---|---|
| cell 1 f0 at code 12 | 2.844 MHz | 2.651 MHz | -6.8 % |
| cell 2 f0 at code 12 (not drawn) | 2.856 MHz | 2.856 MHz | 0 |
| Q1 (blocks) | 0.5436 | 0.5434 | -0.04 % |
| trimmed code | 12 | 11 | -1 code |
| cut-off after trim | 2.833 MHz (1.18 %) | 2.797 MHz (0.12 %) | |
| DC current gain | -0.605 dB | -0.605 dB | 0 |
| attenuation at 10 MHz | 44.85 dB | 45.24 dB | +0.39 dB |
| input noise, 10 kHz .. 1.92 MHz | 18.52 nA | 18.75 nA | +1.2 % |
| out-of-band IIP3 | 5.47 mA | 5.67 mA | +3.8 % |
| cmfb1 phase margin | 81.2 deg | 79.7 deg | -1.5 deg |
| wiring capacitance (pex) | estimated group: about 4.8 pF in all (wires 0.3 pF, MIM bottom plates 3.1 pF, well junctions 1.4 pF) | 35.2 pF in all (biquad1.wiring_fF), of which about 8.5 pF is the MIM units' extra plate-to-metal-4 term | |

The cut-off shift comes mostly from the MIM units, which Magic extracts about 4.4 % above
their model (design notes), and from the wiring; the trim takes it up (one code here; two
before cell 2's banks were resized). Both cmfb1 figures are from the cmfb bench as mended
in the work on corners, crossings and mismatch: it had left the fixture's differential input on during the
injections, and the drawn core's small asymmetries turned that drive into common mode at
the breaks (design notes).
