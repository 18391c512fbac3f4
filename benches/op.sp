* op: operating point of clepipe at code 12 and the corner's own temperature and supply:
* saturation margins VDS - VDSsat of the sinks, cascodes, folds and top sources, the lower of
* the two legs (design review R6), the node voltages of the plan's headroom table and the
* stack currents (+ leg). Own rows hold the margins >= 30 mV and the currents in windows.
.include spice/clepipe.spice
.include benches/fixture.spice
.control
set num_threads=1
op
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
