* op: operating point of clepipe at code 12 and the corner's own temperature and supply:
* saturation margins VDS - VDSsat of the sinks, cascodes, folds and top sources, the lower of
* the two legs (design review R6), the node voltages of the plan's headroom table and the
* stack currents (+ leg). Own rows hold the margins >= 30 mV and the currents in windows.
.include spice/clepipe.spice
.include benches/fixture.spice
.control
set num_threads=1
op
* VDS - VDSsat in mV of one device, and the lower of two figures
define mgn(vds, vdsat) (abs(vds) - abs(vdsat)) * 1000
define mn(a, b) (a + b - abs(a - b)) / 2
let ms1p = (abs(@m.xdut.xq1.xms1p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xq1.xms1p.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let ms1n = (abs(@m.xdut.xq1.xms1n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xq1.xms1n.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let margin_ms1_mv = (ms1p + ms1n - abs(ms1p - ms1n)) / 2
echo margin_ms1_mv = $&margin_ms1_mv
let mb1p = (abs(@m.xdut.xq1.xmb1p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xq1.xmb1p.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
let mb1n = (abs(@m.xdut.xq1.xmb1n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xq1.xmb1n.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
let margin_mb1_mv = (mb1p + mb1n - abs(mb1p - mb1n)) / 2
echo margin_mb1_mv = $&margin_mb1_mv
let mf1p = (abs(@m.xdut.xq1.xmf1p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xq1.xmf1p.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let mf1n = (abs(@m.xdut.xq1.xmf1n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xq1.xmf1n.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_mf1_mv = (mf1p + mf1n - abs(mf1p - mf1n)) / 2
echo margin_mf1_mv = $&margin_mf1_mv
let mp1p = (abs(@m.xdut.xq1.xmp1p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xq1.xmp1p.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let mp1n = (abs(@m.xdut.xq1.xmp1n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xq1.xmp1n.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_mp1_mv = (mp1p + mp1n - abs(mp1p - mp1n)) / 2
echo margin_mp1_mv = $&margin_mp1_mv
let ms2p = (abs(@m.xdut.xq2.xms2p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xq2.xms2p.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let ms2n = (abs(@m.xdut.xq2.xms2n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xq2.xms2n.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let margin_ms2_mv = (ms2p + ms2n - abs(ms2p - ms2n)) / 2
echo margin_ms2_mv = $&margin_ms2_mv
let mb2p = (abs(@m.xdut.xq2.xmb2p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xq2.xmb2p.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
let mb2n = (abs(@m.xdut.xq2.xmb2n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xq2.xmb2n.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
let margin_mb2_mv = (mb2p + mb2n - abs(mb2p - mb2n)) / 2
echo margin_mb2_mv = $&margin_mb2_mv
let mf2p = (abs(@m.xdut.xq2.xmf2p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xq2.xmf2p.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let mf2n = (abs(@m.xdut.xq2.xmf2n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xq2.xmf2n.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_mf2_mv = (mf2p + mf2n - abs(mf2p - mf2n)) / 2
echo margin_mf2_mv = $&margin_mf2_mv
let mp2p = (abs(@m.xdut.xq2.xmp2p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xq2.xmp2p.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let mp2n = (abs(@m.xdut.xq2.xmp2n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xq2.xmp2n.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_mp2_mv = (mp2p + mp2n - abs(mp2p - mp2n)) / 2
echo margin_mp2_mv = $&margin_mp2_mv
let iop = (abs(@m.xdut.xq2.xio2p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xq2.xio2p.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let ion = (abs(@m.xdut.xq2.xio2n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xq2.xio2n.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let margin_io_mv = (iop + ion - abs(iop - ion)) / 2
echo margin_io_mv = $&margin_io_mv
let iofp = (abs(@m.xdut.xq2.xiof2p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xq2.xiof2p.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let iofn = (abs(@m.xdut.xq2.xiof2n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xq2.xiof2n.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let margin_iof_mv = (iofp + iofn - abs(iofp - iofn)) / 2
echo margin_iof_mv = $&margin_iof_mv
* every bias and reference device that copies or carries a current (architecture 4,
* design review R30): the lowest VDS - VDSsat of each group
* the half-stack replica's Mb copy XNbr (design review R30)
let margin_xnbr_mv = 1e6
let margin_xnbr_mv = mn(margin_xnbr_mv, mgn(@m.xdut.xbias.xnbr.msky130_fd_pr__nfet_01v8_lvt[vds], @m.xdut.xbias.xnbr.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo margin_xnbr_mv = $&margin_xnbr_mv
* the half-stack replica's sink XNsr and Ma copy XNar
let margin_vbrep_mv = 1e6
let margin_vbrep_mv = mn(margin_vbrep_mv, mgn(@m.xdut.xbias.xnsr.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xbias.xnsr.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_vbrep_mv = mn(margin_vbrep_mv, mgn(@m.xdut.xbias.xnar.msky130_fd_pr__nfet_01v8_lvt[vds], @m.xdut.xbias.xnar.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo margin_vbrep_mv = $&margin_vbrep_mv
* the vref1 replica XNb2 and its sink XNs2
let margin_vref1rep_mv = 1e6
let margin_vref1rep_mv = mn(margin_vref1rep_mv, mgn(@m.xdut.xbias.xnb2.msky130_fd_pr__nfet_01v8_lvt[vds], @m.xdut.xbias.xnb2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_vref1rep_mv = mn(margin_vref1rep_mv, mgn(@m.xdut.xbias.xns2.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xbias.xns2.msky130_fd_pr__nfet_01v8[vdsat]))
echo margin_vref1rep_mv = $&margin_vref1rep_mv
* vb's amplifier A2: tail, pair, loads, output N6, its pull-up P6o and the pull-up's mirror
let margin_a2_mv = 1e6
let margin_a2_mv = mn(margin_a2_mv, mgn(@m.xdut.xbias.xpt2.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xpt2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_a2_mv = mn(margin_a2_mv, mgn(@m.xdut.xbias.xpi1.msky130_fd_pr__pfet_01v8[vds], @m.xdut.xbias.xpi1.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_a2_mv = mn(margin_a2_mv, mgn(@m.xdut.xbias.xpi2.msky130_fd_pr__pfet_01v8[vds], @m.xdut.xbias.xpi2.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_a2_mv = mn(margin_a2_mv, mgn(@m.xdut.xbias.xnm1.msky130_fd_pr__nfet_01v8_lvt[vds], @m.xdut.xbias.xnm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_a2_mv = mn(margin_a2_mv, mgn(@m.xdut.xbias.xnm2.msky130_fd_pr__nfet_01v8_lvt[vds], @m.xdut.xbias.xnm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_a2_mv = mn(margin_a2_mv, mgn(@m.xdut.xbias.xn6.msky130_fd_pr__nfet_01v8_lvt[vds], @m.xdut.xbias.xn6.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_a2_mv = mn(margin_a2_mv, mgn(@m.xdut.xbias.xp6m.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xp6m.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_a2_mv = mn(margin_a2_mv, mgn(@m.xdut.xbias.xp6o.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xp6o.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_a2_mv = mn(margin_a2_mv, mgn(@m.xdut.xbias.xn6a.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xbias.xn6a.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_a2_mv = mn(margin_a2_mv, mgn(@m.xdut.xbias.xn6b.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xbias.xn6b.msky130_fd_pr__nfet_01v8[vdsat]))
echo margin_a2_mv = $&margin_a2_mv
* vbp1's amplifier A4 and the fold-1 replica
let margin_a4_mv = 1e6
let margin_a4_mv = mn(margin_a4_mv, mgn(@m.xdut.xbias.xnt4.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xbias.xnt4.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_a4_mv = mn(margin_a4_mv, mgn(@m.xdut.xbias.xni41.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xbias.xni41.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_a4_mv = mn(margin_a4_mv, mgn(@m.xdut.xbias.xni42.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xbias.xni42.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_a4_mv = mn(margin_a4_mv, mgn(@m.xdut.xbias.xpm41.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xpm41.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_a4_mv = mn(margin_a4_mv, mgn(@m.xdut.xbias.xpm42.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xpm42.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_a4_mv = mn(margin_a4_mv, mgn(@m.xdut.xbias.xpo4.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xpo4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_a4_mv = mn(margin_a4_mv, mgn(@m.xdut.xbias.xno4.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xbias.xno4.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_a4_mv = mn(margin_a4_mv, mgn(@m.xdut.xbias.xmf1.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xmf1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_a4_mv = mn(margin_a4_mv, mgn(@m.xdut.xbias.xpf1a.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xpf1a.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_a4_mv = mn(margin_a4_mv, mgn(@m.xdut.xbias.xpf1b.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xpf1b.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_a4_mv = mn(margin_a4_mv, mgn(@m.xdut.xbias.xpf1c.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xpf1c.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_a4_mv = mn(margin_a4_mv, mgn(@m.xdut.xbias.xpf1d.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xpf1d.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_a4_mv = mn(margin_a4_mv, mgn(@m.xdut.xbias.xpf1e.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xpf1e.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_a4_mv = mn(margin_a4_mv, mgn(@m.xdut.xbias.xpf1f.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xpf1f.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_a4_mv = mn(margin_a4_mv, mgn(@m.xdut.xbias.xpf1g.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xpf1g.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_a4_mv = mn(margin_a4_mv, mgn(@m.xdut.xbias.xpf1h.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xpf1h.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo margin_a4_mv = $&margin_a4_mv
* vbp2's amplifier A5 and the fold-2 replica
let margin_a5_mv = 1e6
let margin_a5_mv = mn(margin_a5_mv, mgn(@m.xdut.xbias.xnt5.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xbias.xnt5.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_a5_mv = mn(margin_a5_mv, mgn(@m.xdut.xbias.xni51.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xbias.xni51.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_a5_mv = mn(margin_a5_mv, mgn(@m.xdut.xbias.xni52.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xbias.xni52.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_a5_mv = mn(margin_a5_mv, mgn(@m.xdut.xbias.xpm51.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xpm51.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_a5_mv = mn(margin_a5_mv, mgn(@m.xdut.xbias.xpm52.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xpm52.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_a5_mv = mn(margin_a5_mv, mgn(@m.xdut.xbias.xmf2.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xmf2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_a5_mv = mn(margin_a5_mv, mgn(@m.xdut.xbias.xpf2a.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xpf2a.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_a5_mv = mn(margin_a5_mv, mgn(@m.xdut.xbias.xpf2b.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xpf2b.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_a5_mv = mn(margin_a5_mv, mgn(@m.xdut.xbias.xpf2c.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xpf2c.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo margin_a5_mv = $&margin_a5_mv
* the beta multiplier, its cascode biases and the X target
let margin_master_mv = 1e6
let margin_master_mv = mn(margin_master_mv, mgn(@m.xdut.xbias.xp1a.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xp1a.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_master_mv = mn(margin_master_mv, mgn(@m.xdut.xbias.xp1b.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xp1b.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_master_mv = mn(margin_master_mv, mgn(@m.xdut.xbias.xp1c.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xp1c.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_master_mv = mn(margin_master_mv, mgn(@m.xdut.xbias.xp1d.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xp1d.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_master_mv = mn(margin_master_mv, mgn(@m.xdut.xbias.xp2a.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xp2a.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_master_mv = mn(margin_master_mv, mgn(@m.xdut.xbias.xp2b.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xp2b.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_master_mv = mn(margin_master_mv, mgn(@m.xdut.xbias.xp2c.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xp2c.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_master_mv = mn(margin_master_mv, mgn(@m.xdut.xbias.xp2d.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xp2d.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_master_mv = mn(margin_master_mv, mgn(@m.xdut.xbias.xp3.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xp3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_master_mv = mn(margin_master_mv, mgn(@m.xdut.xbias.xp4.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xp4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_master_mv = mn(margin_master_mv, mgn(@m.xdut.xbias.xn3.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xbias.xn3.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_master_mv = mn(margin_master_mv, mgn(@m.xdut.xbias.xn4.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xbias.xn4.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_master_mv = mn(margin_master_mv, mgn(@m.xdut.xbias.xn1.msky130_fd_pr__nfet_01v8_lvt[vds], @m.xdut.xbias.xn1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_master_mv = mn(margin_master_mv, mgn(@m.xdut.xbias.xn2a.msky130_fd_pr__nfet_01v8_lvt[vds], @m.xdut.xbias.xn2a.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_master_mv = mn(margin_master_mv, mgn(@m.xdut.xbias.xn2b.msky130_fd_pr__nfet_01v8_lvt[vds], @m.xdut.xbias.xn2b.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_master_mv = mn(margin_master_mv, mgn(@m.xdut.xbias.xn2c.msky130_fd_pr__nfet_01v8_lvt[vds], @m.xdut.xbias.xn2c.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_master_mv = mn(margin_master_mv, mgn(@m.xdut.xbias.xn2d.msky130_fd_pr__nfet_01v8_lvt[vds], @m.xdut.xbias.xn2d.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_master_mv = mn(margin_master_mv, mgn(@m.xdut.xbias.xp5a.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xp5a.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_master_mv = mn(margin_master_mv, mgn(@m.xdut.xbias.xp5b.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xp5b.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_master_mv = mn(margin_master_mv, mgn(@m.xdut.xbias.xp5c.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xp5c.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_master_mv = mn(margin_master_mv, mgn(@m.xdut.xbias.xp5d.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xp5d.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_master_mv = mn(margin_master_mv, mgn(@m.xdut.xbias.xp6.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xp6.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_master_mv = mn(margin_master_mv, mgn(@m.xdut.xbias.xnd.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xbias.xnd.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_master_mv = mn(margin_master_mv, mgn(@m.xdut.xbias.xpd.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xpd.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_master_mv = mn(margin_master_mv, mgn(@m.xdut.xbias.xnp.msky130_fd_pr__nfet_01v8_lvt[vds], @m.xdut.xbias.xnp.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo margin_master_mv = $&margin_master_mv
* the reference currents: P7/P8 (cell 1), P11/P12 (cell 2), P9/P10 (vnb)
let margin_iref_mv = 1e6
let margin_iref_mv = mn(margin_iref_mv, mgn(@m.xdut.xbias.xp7a.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xp7a.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_iref_mv = mn(margin_iref_mv, mgn(@m.xdut.xbias.xp7b.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xp7b.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_iref_mv = mn(margin_iref_mv, mgn(@m.xdut.xbias.xp7c.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xp7c.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_iref_mv = mn(margin_iref_mv, mgn(@m.xdut.xbias.xp7d.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xp7d.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_iref_mv = mn(margin_iref_mv, mgn(@m.xdut.xbias.xp8.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xp8.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_iref_mv = mn(margin_iref_mv, mgn(@m.xdut.xbias.xp11a.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xp11a.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_iref_mv = mn(margin_iref_mv, mgn(@m.xdut.xbias.xp11b.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xp11b.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_iref_mv = mn(margin_iref_mv, mgn(@m.xdut.xbias.xp11c.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xp11c.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_iref_mv = mn(margin_iref_mv, mgn(@m.xdut.xbias.xp11d.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xp11d.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_iref_mv = mn(margin_iref_mv, mgn(@m.xdut.xbias.xp12.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xp12.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_iref_mv = mn(margin_iref_mv, mgn(@m.xdut.xbias.xp9a.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xp9a.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_iref_mv = mn(margin_iref_mv, mgn(@m.xdut.xbias.xp9b.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xp9b.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_iref_mv = mn(margin_iref_mv, mgn(@m.xdut.xbias.xp9c.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xp9c.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_iref_mv = mn(margin_iref_mv, mgn(@m.xdut.xbias.xp9d.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xp9d.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_iref_mv = mn(margin_iref_mv, mgn(@m.xdut.xbias.xp10.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xbias.xp10.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo margin_iref_mv = $&margin_iref_mv
* the bias's own sink reference (vnb): Nc2 and its four units
let margin_refb_mv = 1e6
let margin_refb_mv = mn(margin_refb_mv, mgn(@m.xdut.xbias.xnc2.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xbias.xnc2.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_refb_mv = mn(margin_refb_mv, mgn(@m.xdut.xbias.xnbsa.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xbias.xnbsa.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_refb_mv = mn(margin_refb_mv, mgn(@m.xdut.xbias.xnbsb.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xbias.xnbsb.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_refb_mv = mn(margin_refb_mv, mgn(@m.xdut.xbias.xnbsc.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xbias.xnbsc.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_refb_mv = mn(margin_refb_mv, mgn(@m.xdut.xbias.xnbsd.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xbias.xnbsd.msky130_fd_pr__nfet_01v8[vdsat]))
echo margin_refb_mv = $&margin_refb_mv
* cell 1's sink reference: Nc1 and its four units
let margin_ref1_mv = 1e6
let margin_ref1_mv = mn(margin_ref1_mv, mgn(@m.xdut.xq1.xnc1.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xq1.xnc1.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_ref1_mv = mn(margin_ref1_mv, mgn(@m.xdut.xq1.xnr1a.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xq1.xnr1a.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_ref1_mv = mn(margin_ref1_mv, mgn(@m.xdut.xq1.xnr1b.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xq1.xnr1b.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_ref1_mv = mn(margin_ref1_mv, mgn(@m.xdut.xq1.xnr1c.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xq1.xnr1c.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_ref1_mv = mn(margin_ref1_mv, mgn(@m.xdut.xq1.xnr1d.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xq1.xnr1d.msky130_fd_pr__nfet_01v8[vdsat]))
echo margin_ref1_mv = $&margin_ref1_mv
* cell 2's sink reference: Nc2 and its four units
let margin_ref2_mv = 1e6
let margin_ref2_mv = mn(margin_ref2_mv, mgn(@m.xdut.xq2.xnc2.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xq2.xnc2.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_ref2_mv = mn(margin_ref2_mv, mgn(@m.xdut.xq2.xnr2a.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xq2.xnr2a.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_ref2_mv = mn(margin_ref2_mv, mgn(@m.xdut.xq2.xnr2b.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xq2.xnr2b.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_ref2_mv = mn(margin_ref2_mv, mgn(@m.xdut.xq2.xnr2c.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xq2.xnr2c.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_ref2_mv = mn(margin_ref2_mv, mgn(@m.xdut.xq2.xnr2d.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xq2.xnr2d.msky130_fd_pr__nfet_01v8[vdsat]))
echo margin_ref2_mv = $&margin_ref2_mv
* cmfb1's amplifier: tail, pair, loads
let margin_cmfb1_mv = 1e6
let margin_cmfb1_mv = mn(margin_cmfb1_mv, mgn(@m.xdut.xq1.xe1t.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xq1.xe1t.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_cmfb1_mv = mn(margin_cmfb1_mv, mgn(@m.xdut.xq1.xe1a.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xq1.xe1a.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_cmfb1_mv = mn(margin_cmfb1_mv, mgn(@m.xdut.xq1.xe1b.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xq1.xe1b.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_cmfb1_mv = mn(margin_cmfb1_mv, mgn(@m.xdut.xq1.xe1c.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xq1.xe1c.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_cmfb1_mv = mn(margin_cmfb1_mv, mgn(@m.xdut.xq1.xe1d.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xq1.xe1d.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo margin_cmfb1_mv = $&margin_cmfb1_mv
* cmfb2's tail xe2t (design review R31)
let margin_cmfb2t_mv = 1e6
let margin_cmfb2t_mv = mn(margin_cmfb2t_mv, mgn(@m.xdut.xq2.xe2t.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xq2.xe2t.msky130_fd_pr__nfet_01v8[vdsat]))
echo margin_cmfb2t_mv = $&margin_cmfb2t_mv
* cmfb2's pair and loads
let margin_cmfb2_mv = 1e6
let margin_cmfb2_mv = mn(margin_cmfb2_mv, mgn(@m.xdut.xq2.xe2a.msky130_fd_pr__nfet_01v8_lvt[vds], @m.xdut.xq2.xe2a.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_cmfb2_mv = mn(margin_cmfb2_mv, mgn(@m.xdut.xq2.xe2b.msky130_fd_pr__nfet_01v8_lvt[vds], @m.xdut.xq2.xe2b.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_cmfb2_mv = mn(margin_cmfb2_mv, mgn(@m.xdut.xq2.xe2c.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xq2.xe2c.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_cmfb2_mv = mn(margin_cmfb2_mv, mgn(@m.xdut.xq2.xe2d.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xq2.xe2d.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo margin_cmfb2_mv = $&margin_cmfb2_mv
* vb's headroom below the supply, for A2's pull-ups (architecture 3.1: at least 0.15 V)
let vb_headroom_mv = (v(vdd) - v(xdut.vb)) * 1000
echo vb_headroom_mv = $&vb_headroom_mv
let is1_ua = abs(@m.xdut.xq1.xms1p.msky130_fd_pr__nfet_01v8[id]) * 1e6
echo is1_ua = $&is1_ua
let if1_ua = abs(@m.xdut.xq1.xmf1p.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
echo if1_ua = $&if1_ua
let ip1_ua = abs(@m.xdut.xq1.xmp1p.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
echo ip1_ua = $&ip1_ua
let is2_ua = abs(@m.xdut.xq2.xms2p.msky130_fd_pr__nfet_01v8[id]) * 1e6
echo is2_ua = $&is2_ua
let i2_ua = abs(@m.xdut.xq2.xmb2p.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
echo i2_ua = $&i2_ua
let if2_ua = abs(@m.xdut.xq2.xmf2p.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
echo if2_ua = $&if2_ua
let io_ua = (abs(@m.xdut.xq2.xio2p.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xq2.xiof2p.msky130_fd_pr__nfet_01v8[id])) * 1e6
echo io_ua = $&io_ua
let x1_v = v(inp)
echo x1_v = $&x1_v
let m1_v = v(xdut.xq1.mp)
echo m1_v = $&m1_v
let vb_v = v(xdut.vb)
echo vb_v = $&vb_v
let out1_v = v(xdut.xq1.o1p)
echo out1_v = $&out1_v
let x2_v = v(xdut.x2p)
echo x2_v = $&x2_v
let m2_v = v(xdut.xq2.mp)
echo m2_v = $&m2_v
let out2_v = v(xdut.xq2.o2p)
echo out2_v = $&out2_v
let outcm_v = v(outp)
echo outcm_v = $&outcm_v
let vns_v = v(xdut.ir1)
echo vns_v = $&vns_v
let vns2_v = v(xdut.ir2)
echo vns2_v = $&vns2_v
let vref1_v = v(xdut.vref1)
echo vref1_v = $&vref1_v
let vbp1_v = v(xdut.vbp1)
echo vbp1_v = $&vbp1_v
let vbp2_v = v(xdut.vbp2)
echo vbp2_v = $&vbp2_v
let vpp2_v = v(xdut.vpp2)
echo vpp2_v = $&vpp2_v
let idd_ua = -i(vdd) * 1e6
echo idd_ua = $&idd_ua
.endc
.end
