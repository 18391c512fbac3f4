* core_dc: DC current gain of biquad1 alone (the drawn core, extracted in signoff/core.toml)
* The first cell with its Norton source (2 kohm res_high_po per leg, both returned to one
* node with no other DC path), its outputs held at the bias's X target (the level of the
* next cell's X nodes) through 0 V probes: the gain is the fold current into those probes
* over the source current, from two DC points (+-1 uA per leg, differential). The bias
* block (spice/bias.spice, not drawn) sets the gate lines; the banks at code 12, enabled.
.include spice/bias.spice
.param code=12
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
ven en 0 {vdd}
venb enb 0 0
vga0 ga0 0 {vdd*(code%2)}
vga1 ga1 0 {vdd*(floor(code/2)%2)}
vga2 ga2 0 {vdd*(floor(code/4)%2)}
vga3 ga3 0 {vdd*(floor(code/8)%2)}
vga4 ga4 0 {vdd*(floor(code/16)%2)}
xbias vdd 0 en enb vcm ir1 ir2 vcx vb vref1 vbp1 vbp2 vpp2 bias
* cell 2's reference current, which this bench does not use, into a 0.9 V source
vir2 ir2 0 0.9
xdut vdd 0 inp inn o1p o1n ir1 vcx vb vref1 vbp1 en enb
+ ga0 ga1 ga2 ga3 ga4 ga0 ga1 ga2 ga3 ga4 biquad1
* source: +i into inp, -i into inn, 2 kohm per leg to the floating node ns
iin ns inj dc 0
vinj inj inp 0
fin inn ns vinj 1
xrsp inp ns 0 sky130_fd_pr__res_high_po w=1 l=4.99
xrsn inn ns 0 sky130_fd_pr__res_high_po w=1 l=4.99
* outputs held at the X target through 0 V probes (current into o1p is the fold's output)
eo1p o1pe 0 xbias.xt 0 1
eo1n o1ne 0 xbias.xt 0 1
vo1p o1p o1pe 0
vo1n o1n o1ne 0
.control
set num_threads=1
save i(vo1p) i(vo1n) v(inp) v(inn) v(o1p)
dc iin -1u 1u 2u
* differential-mode change per leg over the 2 uA step; the fold's current leaves the cell
* into o1p: out of vo1p's + terminal
define ddm(a, b) ((a[1] - b[1]) - (a[0] - b[0])) / 2 / 2e-6
let iout = ddm(i(vo1p), i(vo1n))
let gain_db = 20 * log10(abs(iout))
echo gain_db = $&gain_db
let x1_v = (v(inp)[0] + v(inp)[1]) / 2
echo x1_v = $&x1_v
.endc
.end
