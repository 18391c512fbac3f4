* power: supply power of clepipe, enabled, from a transient started by a supply ramp
* (an operating point may be a false one: design review R7), with each block's share and
* the bias block's own current, which an own row holds in a window (a dead circuit must not
* pass the power row's max). Code 12, no signal. Every source ramps from 0 with the supply,
* so the transient starts from the trivial all-zero point.
.param code=12
vdd vsup 0 pwl(0 0 10u {vdd})
vcm vcm 0 {vcm}
ven en 0 pwl(0 0 10u {vdd})
vt0 t0 0 pwl(0 0 10u {vdd*(code%2)})
vt1 t1 0 pwl(0 0 10u {vdd*(floor(code/2)%2)})
vt2 t2 0 pwl(0 0 10u {vdd*(floor(code/4)%2)})
vt3 t3 0 pwl(0 0 10u {vdd*(floor(code/8)%2)})
vt4 t4 0 pwl(0 0 10u {vdd*(floor(code/16)%2)})
* one 0 V probe in each block's supply
vpc vsup vdc 0
vpb vsup vdb 0
vp1 vsup vd1 0
vp2 vsup vd2 0
xctrl vdc 0 en t0 t1 t2 t3 t4 ben benb
+ ga1_0 ga1_1 ga1_2 ga1_3 ga1_4 gb1_0 gb1_1 gb1_2 gb1_3 gb1_4
+ ga2_0 ga2_1 ga2_2 ga2_3 ga2_4 gb2_0 gb2_1 gb2_2 gb2_3 gb2_4 ctrl
xbias vdb 0 ben benb vcm ir1 ir2 vcx vb vref1 vbp1 vbp2 vpp2 bias
xq1 vd1 0 inp inn x2p x2n ir1 vcx vb vref1 vbp1 ben benb
+ ga1_0 ga1_1 ga1_2 ga1_3 ga1_4 gb1_0 gb1_1 gb1_2 gb1_3 gb1_4 biquad1
xq2 vd2 0 x2p x2n outp outn ir2 vcx vb vbp2 vpp2 vcm ben benb
+ ga2_0 ga2_1 ga2_2 ga2_3 ga2_4 gb2_0 gb2_1 gb2_2 gb2_3 gb2_4 biquad2
xrsp inp ns 0 sky130_fd_pr__res_high_po w=1 l=4.99
xrsn inn ns 0 sky130_fd_pr__res_high_po w=1 l=4.99
xrlp outp vcm 0 sky130_fd_pr__res_high_po w=1 l=60.4
xrln outn vcm 0 sky130_fd_pr__res_high_po w=1 l=60.4
.control
set num_threads=1
save i(vpc) i(vpb) i(vp1) i(vp2) v(vsup)
* gear: the logic cells' nodes are stiff while the supply is still below threshold
option method=gear
tran 20n 40u
* mean over 30..40 us: the ramp ends at 10 us and the start-up settles within the 20 us
* after it that its row allows (startup bench); 60 us before, the same figures to five
* digits at the five corners (design review R40)
meas tran vsupply avg v(vsup) from=30u to=40u
meas tran ictrl avg i(vpc) from=30u to=40u
meas tran ibias avg i(vpb) from=30u to=40u
meas tran icell1 avg i(vp1) from=30u to=40u
meas tran icell2 avg i(vp2) from=30u to=40u
let p_mw = (ictrl + ibias + icell1 + icell2) * vsupply * 1000
let ibias_ua = ibias * 1e6
let icell1_ua = icell1 * 1e6
let icell2_ua = icell2 * 1e6
let ictrl_ua = ictrl * 1e6
echo p_mw = $&p_mw
echo ibias_ua = $&ibias_ua
echo icell1_ua = $&icell1_ua
echo icell2_ua = $&icell2_ua
echo ictrl_ua = $&ictrl_ua
.endc
.end
