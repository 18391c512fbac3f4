* startup: bias settling of clepipe (beta multiplier with its start-up)
* Run 1: the supply ramps from 0 to its corner value in 10 us with en high; run 2: the supply
* is up and en goes from low to high at 5 us. The post script (settle.py) takes, for each
* bias current of the filter, the time from the ramp's end (from en's edge) until it stays
* within 1% of its final value; settle_us is the latest of them after the ramp.
* Lengths (design review R40): each run lasts its start (ramp end 10 us, en edge 5 us) plus
* the rows' 20 us plus the 5 us over which settle.py takes the final value, so a bias that
* settles within 20 us is measured against its settled value and one that does not reads
* as the run's length after its start, about 25 us, and fails: run 1 35 us, run 2 30 us
* (60 us each before; settle_us and settle_en_us the same at tt, ss_cold, ss_fastrc and
* ff_slowrc, the slowest 7.08 us after the ramp at ss_cold, 12.83 us after en at ff_slowrc).
.include spice/clepipe.spice
.param code=12 tramp=10u run2=0
* run2 = 0: supply, trim pins and en ramp together over tramp; run2 = 1: supply and trim
* pins up from the start, en low until 5 us
.param ten1={run2 ? 5u : 1n} ten2={run2 ? 5.01u : tramp}
vdd vdd 0 pwl(0 {vdd*run2} {tramp} {vdd})
vcm vcm 0 {vcm}
ven en 0 pwl(0 0 {ten1} 0 {ten2} {vdd})
vt0 t0 0 pwl(0 {run2*vdd*(code%2)} {tramp} {vdd*(code%2)})
vt1 t1 0 pwl(0 {run2*vdd*(floor(code/2)%2)} {tramp} {vdd*(floor(code/2)%2)})
vt2 t2 0 pwl(0 {run2*vdd*(floor(code/4)%2)} {tramp} {vdd*(floor(code/4)%2)})
vt3 t3 0 pwl(0 {run2*vdd*(floor(code/8)%2)} {tramp} {vdd*(floor(code/8)%2)})
vt4 t4 0 pwl(0 {run2*vdd*(floor(code/16)%2)} {tramp} {vdd*(floor(code/16)%2)})
xdut vdd 0 inp inn outp outn vcm en t0 t1 t2 t3 t4 clepipe
xrsp inp ns 0 sky130_fd_pr__res_high_po w=1 l=4.99
xrsn inn ns 0 sky130_fd_pr__res_high_po w=1 l=4.99
* the loads return to their own 0.9 V source, so that the power-down figure counts the
* current of every pin: supply, vcm and the load return (design review R9)
vret ret 0 0.9
xrlp outp ret 0 sky130_fd_pr__res_high_po w=1 l=60.4
xrln outn ret 0 sky130_fd_pr__res_high_po w=1 l=60.4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* gear integration; the step is held at 5 ns because the supply current, summed over the
* large gate and MIM capacitances on vdd, shows gear's step-to-step alternation at the
* step rate (11 uA peak to peak at 20 ns, 2.7 uA at 5 ns, at ss_cold after the en step,
* with node voltages still to a few uV: numerical, it scales with the step)
option method=gear
* the filter's bias currents: every sink, source and fold of both cells, and the supply
save i(vdd) i(vcm) i(vret) v(outp) v(outn)
+ @m.xdut.xq1.xms1p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xq1.xms1n.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xq1.xmp1p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xq1.xmf1p.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xq2.xms2p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xq2.xmp2p.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xq2.xmf2p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xq2.xio2p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xq2.xiof2p.msky130_fd_pr__nfet_01v8[id]
tran 5n 35u 0 5n
wrdata startup_ramp.data i(vdd)
+ @m.xdut.xq1.xms1p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xq1.xms1n.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xq1.xmp1p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xq1.xmf1p.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xq2.xms2p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xq2.xmp2p.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xq2.xmf2p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xq2.xio2p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xq2.xiof2p.msky130_fd_pr__nfet_01v8[id]
* run 2: supply up from the start, en low until 5 us
alterparam run2=1
reset
save i(vdd) i(vcm) i(vret) v(outp) v(outn)
+ @m.xdut.xq1.xms1p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xq1.xms1n.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xq1.xmp1p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xq1.xmf1p.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xq2.xms2p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xq2.xmp2p.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xq2.xmf2p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xq2.xio2p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xq2.xiof2p.msky130_fd_pr__nfet_01v8[id]
tran 5n 30u 0 5n
* en low, supply up: the current of every pin, and where the outputs sit
meas tran iq_vdd avg i(vdd) from=3u to=4.9u
meas tran iq_vcm avg i(vcm) from=3u to=4.9u
meas tran iq_ret avg i(vret) from=3u to=4.9u
meas tran outp_off avg v(outp) from=3u to=4.9u
meas tran outn_off avg v(outn) from=3u to=4.9u
let iq_off_na = (abs(iq_vdd) + abs(iq_vcm) + abs(iq_ret)) * 1e9
let iq_vdd_na = abs(iq_vdd) * 1e9
let iq_ret_na = abs(iq_ret) * 1e9
let outcm_off_v = (outp_off + outn_off) / 2
echo iq_off_na = $&iq_off_na
echo iq_vdd_na = $&iq_vdd_na
echo iq_ret_na = $&iq_ret_na
echo outcm_off_v = $&outcm_off_v
wrdata startup_en.data i(vdd)
+ @m.xdut.xq1.xms1p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xq1.xms1n.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xq1.xmp1p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xq1.xmf1p.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xq2.xms2p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xq2.xmp2p.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xq2.xmf2p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xq2.xio2p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xq2.xiof2p.msky130_fd_pr__nfet_01v8[id]
.endc
.end
