* blocks: each biquad alone, for its fitted w0 and Q (design review R1)
* cell 1 with its Norton source (2 kohm res_high_po per leg), its outputs held at the bias's
* X target, the level of the next cell's X nodes; cell 2 from an ideal current source, into the 20 kohm
* loads, its DC input If1 = 16 I_U per leg (what cell 1's folds give it) from behavioural
* sources that copy cell 2's own reference current (4 I_U), so the pair gets its own current.
* Both at code 12, at the corner's own temperature and supply (no trim).
.param code=12
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
ven en 0 {vdd}
vt0 t0 0 {vdd*(code%2)}
vt1 t1 0 {vdd*(floor(code/2)%2)}
vt2 t2 0 {vdd*(floor(code/4)%2)}
vt3 t3 0 {vdd*(floor(code/8)%2)}
vt4 t4 0 {vdd*(floor(code/16)%2)}
xctrl vdd 0 en t0 t1 t2 t3 t4 ben benb
+ ga1_0 ga1_1 ga1_2 ga1_3 ga1_4 gb1_0 gb1_1 gb1_2 gb1_3 gb1_4
+ ga2_0 ga2_1 ga2_2 ga2_3 ga2_4 gb2_0 gb2_1 gb2_2 gb2_3 gb2_4 ctrl
xbias vdd 0 ben benb vcm ir1 ir2b vcx vb vref1 vbp1 vbp2 vpp2 bias
vir2 ir2b ir2 0
* cell 1
xq1 vdd 0 inp inn o1p o1n ir1 vcx vb vref1 vbp1 ben benb
+ ga1_0 ga1_1 ga1_2 ga1_3 ga1_4 gb1_0 gb1_1 gb1_2 gb1_3 gb1_4 biquad1
iin1 ns inj dc 0 ac 1
vinj1 inj inp 0
fin1 inn ns vinj1 1
xrsp inp ns 0 sky130_fd_pr__res_high_po w=1 l=4.99
xrsn inn ns 0 sky130_fd_pr__res_high_po w=1 l=4.99
* cell 1's outputs at the X target, the level of the next cell's X nodes at this corner
eo1p o1pe 0 xbias.xt 0 1
eo1n o1ne 0 xbias.xt 0 1
vo1p o1p o1pe 0
vo1n o1n o1ne 0
* cell 2
xq2 vdd 0 x2p x2n outp outn ir2 vcx vb vbp2 vpp2 vcm ben benb
+ ga2_0 ga2_1 ga2_2 ga2_3 ga2_4 gb2_0 gb2_1 gb2_2 gb2_3 gb2_4 biquad2
* cell 2's reference current I_B = 4 I_U, as the bias sends it (vir2): If1 = 16 I_U = 4 I_B,
* a copy that follows the sink units' own degeneration and corner
bf2p vdd x2p i = {4} * i(vir2)
bf2n vdd x2n i = {4} * i(vir2)
if2p vdd x2p dc 0 ac 1
if2n vdd x2n dc 0 ac -1
vlp outp lp 0
vln outn ln 0
xrlp lp vcm 0 sky130_fd_pr__res_high_po w=1 l=60.4
xrln ln vcm 0 sky130_fd_pr__res_high_po w=1 l=60.4
.control
set num_threads=1
op
ac dec 40 10k 30meg
* cell 1 output is the fold current into the next cell: out of vo1p's + terminal is into o1p
let h1 = (i(vo1p) - i(vo1n)) / 2
let h2 = (i(vlp) - i(vln)) / 2
set wr_singlescale
set wr_vecnames
wrdata blocks.data h1 h2
.endc
.end
