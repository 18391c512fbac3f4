* dc: DC current gain of clepipe, load current over source current, and each shunt's share
.include spice/clepipe.spice
.include benches/fixture.spice
.control
set num_threads=1
* gain and shares from two DC points, idm = -1 uA and +1 uA per leg (differential)
save i(vlp) i(vln) i(vsp) i(vsn) v(inp) v(inn) v(outp) v(outn)
+ @m.xdut.xq1.xms1p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xq1.xms1n.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xq1.xmb1p.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xq1.xmb1n.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xq1.xmp1p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xq1.xmp1n.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xq1.xmf1p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xq1.xmf1n.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xq2.xms2p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xq2.xms2n.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xq2.xmb2p.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xq2.xmb2n.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xq2.xmp2p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xq2.xmp2n.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xq2.xmf2p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xq2.xmf2n.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xq2.xio2p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xq2.xio2n.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xq2.xiof2p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xq2.xiof2n.msky130_fd_pr__nfet_01v8[id]
+ @r.xdut.xq1.xrs1p.rbody[i] @r.xdut.xq1.xrs1n.rbody[i] @r.xdut.xq2.xrs2p.rbody[i] @r.xdut.xq2.xrs2n.rbody[i]
dc iin -1u 1u 2u
* differential-mode change per leg, over the 2 uA step: d(x) = (x+ - x-)/2 between the points
define ddm(a, b) ((a[1] - b[1]) - (a[0] - b[0])) / 2 / 2e-6
let iout = ddm(i(vlp), i(vln))
* the source step is into inp and out of inn: +1 per leg per unit
let gain_db = 20 * log10(abs(iout))
echo gain_db = $&gain_db
* shares of the input current lost in each shunt (positive = lost), per leg
let sh_src = -ddm(i(vsp), i(vsn))
let sh_ms1 = -ddm(@m.xdut.xq1.xms1p.msky130_fd_pr__nfet_01v8[id], @m.xdut.xq1.xms1n.msky130_fd_pr__nfet_01v8[id])
let i_mb1 = -ddm(@m.xdut.xq1.xmb1p.msky130_fd_pr__nfet_01v8_lvt[id], @m.xdut.xq1.xmb1n.msky130_fd_pr__nfet_01v8_lvt[id])
let i_f1 = ddm(@m.xdut.xq1.xmf1p.msky130_fd_pr__pfet_01v8_lvt[id], @m.xdut.xq1.xmf1n.msky130_fd_pr__pfet_01v8_lvt[id])
let sh_mp1 = -ddm(@m.xdut.xq1.xmp1p.msky130_fd_pr__pfet_01v8_lvt[id], @m.xdut.xq1.xmp1n.msky130_fd_pr__pfet_01v8_lvt[id])
let sh_sense1 = ddm(@r.xdut.xq1.xrs1p.rbody[i], @r.xdut.xq1.xrs1n.rbody[i])
let sh_ms2 = -ddm(@m.xdut.xq2.xms2p.msky130_fd_pr__nfet_01v8[id], @m.xdut.xq2.xms2n.msky130_fd_pr__nfet_01v8[id])
let i_f2 = ddm(@m.xdut.xq2.xmf2p.msky130_fd_pr__pfet_01v8_lvt[id], @m.xdut.xq2.xmf2n.msky130_fd_pr__pfet_01v8_lvt[id])
let sh_mp2 = -ddm(@m.xdut.xq2.xmp2p.msky130_fd_pr__pfet_01v8_lvt[id], @m.xdut.xq2.xmp2n.msky130_fd_pr__pfet_01v8_lvt[id])
let sh_io = -ddm(@m.xdut.xq2.xio2p.msky130_fd_pr__nfet_01v8[id], @m.xdut.xq2.xio2n.msky130_fd_pr__nfet_01v8[id]) - ddm(@m.xdut.xq2.xiof2p.msky130_fd_pr__nfet_01v8[id], @m.xdut.xq2.xiof2n.msky130_fd_pr__nfet_01v8[id])
let sh_sense2 = ddm(@r.xdut.xq2.xrs2p.rbody[i], @r.xdut.xq2.xrs2n.rbody[i])
echo share_src = $&sh_src
echo share_ms1 = $&sh_ms1
echo cell1_mb1 = $&i_mb1
echo cell1_fold = $&i_f1
echo share_mp1 = $&sh_mp1
echo share_sense1 = $&sh_sense1
echo share_ms2 = $&sh_ms2
echo cell2_fold = $&i_f2
echo share_mp2 = $&sh_mp2
echo share_io = $&sh_io
echo share_sense2 = $&sh_sense2
.endc
.end
