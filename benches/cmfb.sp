* cmfb: loop gain and phase margin of both common-mode loops
* Each loop's error amplifier compares its sense node with a reference (vref1, vcm). A
* small AC source in series with that reference, at the cell's port, gives the closed-loop
* G = v(sense node) / v(reference); since the sense node and the reference reach the
* amplifier's pair alike, the broken-loop gain is L = G / (1 - G) without opening the loop
* inside the cell. PM = 180 + phase(L) where |L| = 1.
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
ven en 0 {vdd}
.param code=12
vt0 t0 0 {vdd*(code%2)}
vt1 t1 0 {vdd*(floor(code/2)%2)}
vt2 t2 0 {vdd*(floor(code/4)%2)}
vt3 t3 0 {vdd*(floor(code/8)%2)}
vt4 t4 0 {vdd*(floor(code/16)%2)}
xctrl vdd 0 en t0 t1 t2 t3 t4 ben benb
+ ga1_0 ga1_1 ga1_2 ga1_3 ga1_4 gb1_0 gb1_1 gb1_2 gb1_3 gb1_4
+ ga2_0 ga2_1 ga2_2 ga2_3 ga2_4 gb2_0 gb2_1 gb2_2 gb2_3 gb2_4 ctrl
xbias vdd 0 ben benb vcm vns vb vref1 vbp1 vbp2 vpp2 bias
vr1ac vref1 vref1q dc 0 ac 0
xq1 vdd 0 inp inn x2p x2n vns vb vref1q vbp1 ben
+ ga1_0 ga1_1 ga1_2 ga1_3 ga1_4 gb1_0 gb1_1 gb1_2 gb1_3 gb1_4 biquad1
vcmac vcm vcmq dc 0 ac 0
xq2 vdd 0 x2p x2n outp outn vns vb vbp2 vpp2 vcmq benb
+ ga2_0 ga2_1 ga2_2 ga2_3 ga2_4 gb2_0 gb2_1 gb2_2 gb2_3 gb2_4 biquad2
* the source and loads of the fixture
xrsp inp ns 0 sky130_fd_pr__res_high_po w=1 l=4.99
xrsn inn ns 0 sky130_fd_pr__res_high_po w=1 l=4.99
xrlp outp vcm 0 sky130_fd_pr__res_high_po w=1 l=60.4
xrln outn vcm 0 sky130_fd_pr__res_high_po w=1 l=60.4
.control
set num_threads=1
op
* loop 1
alter vr1ac acmag=1
ac dec 50 1k 1g
let g1 = v(xq1.cm1) / v(vref1q)
let l1 = g1 / (1 - g1)
let l1m = mag(l1)
let l1p = cph(l1) * 180 / pi
meas ac ugf1 when l1m=1 fall=1
meas ac ph1 find l1p at=ugf1
meas ac a1 find l1m at=1k
let pm1_deg = 180 + ph1
echo pm1_deg = $&pm1_deg
let a1db = 20 * log10(a1)
echo dcgain1_db = $&a1db
* loop 2
alter vr1ac acmag=0
alter vcmac acmag=1
ac dec 50 1k 1g
let g2 = v(xq2.cm2) / v(vcmq)
let l2 = g2 / (1 - g2)
let l2m = mag(l2)
let l2p = cph(l2) * 180 / pi
meas ac ugf2 when l2m=1 fall=1
meas ac ph2 find l2p at=ugf2
meas ac a2 find l2m at=1k
let pm2_deg = 180 + ph2
echo pm2_deg = $&pm2_deg
let a2db = 20 * log10(a2)
echo dcgain2_db = $&a2db
.endc
.end
