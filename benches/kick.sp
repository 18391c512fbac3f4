* kick: no latch after a large differential disturbance (design review R1)
* The filter runs at code 12; a 1 mA-per-leg differential current pulse (10x the blocker
* tones, ten times the fold current) goes into the inputs for 1 us at 10 us, driving m+-
* and OUT1+- far apart. 30 us later every differential voltage must be back near zero:
* the figures are the differential offsets left at OUT1, at X1 and at the output.
.include spice/clepipe.spice
.include benches/fixture.spice
ikp ns inp dc 0 pulse(0 1m 10u 10n 10n 1u)
ikn inn ns dc 0 pulse(0 1m 10u 10n 10n 1u)
.control
set num_threads=1
option method=gear
save v(xdut.xq1.o1p) v(xdut.xq1.o1n) v(inp) v(inn) v(outp) v(outn) v(xdut.xq1.mp) v(xdut.xq1.mn)
tran 10n 40u
meas tran out1_dm_max max v(xdut.xq1.o1p) from=10u to=12u
meas tran m_dm_peak max v(xdut.xq1.mp) from=10u to=12u
meas tran o1p_end find v(xdut.xq1.o1p) at=40u
meas tran o1n_end find v(xdut.xq1.o1n) at=40u
meas tran xp_end find v(inp) at=40u
meas tran xn_end find v(inn) at=40u
meas tran op_end find v(outp) at=40u
meas tran on_end find v(outn) at=40u
let out1_dm_mv = abs(o1p_end - o1n_end) * 1000
let x1_dm_mv = abs(xp_end - xn_end) * 1000
let out_dm_mv = abs(op_end - on_end) * 1000
echo out1_dm_mv = $&out1_dm_mv
echo x1_dm_mv = $&x1_dm_mv
echo out_dm_mv = $&out_dm_mv
.endc
.end
