# clepipe review table

The findings of the design review of the architecture plan (clepipe design review, its
table R1..R7, and R11 of the review of the first cut), the run that covers each, the figure it gave and its status. Figures are
from `signoff run signoff/clepipe.toml` on the schematic (transistors, no layout yet) at the
three corners and 30 mismatch samples, unless a row says otherwise.

| id | finding | run that covers it | figure | status |
|---|---|---|---|---|
| R1 | Q loaded by the source and by D; no device at m | `blocks` (each cell alone, fitted w0 and Q, code 12, every corner); `trim` atten_10m_db (own row >= 41 dB at tt); `kick` (1 mA, 1 us differential pulse, OUT1 offset 30 us later) | Q1 0.5422 / 0.5384 / 0.5393 (tt / ss_cold / ff_hot, within 0.48%); Q2 1.3158 / 1.2819 / 1.3226 (within 1.92%); atten 45.1 dB at tt; kick 0 mV at every corner | met. The kick found a real latch in the first cut (design notes), fixed by the OUT1 clamp Mc1 |
| R2 | trim range must span 0.71..1.45 C_nom | `trim`: fc at codes 0 and 31 at 27 C, 1.8 V per process corner (own rows), trimmed code at ff_hot (own row <= 29) | fc(0) >= 3.23 MHz (ss_cold), fc(31) <= 2.45 MHz (ff_hot); ff_hot trims at code 24 | met |
| R3 | binary search must end with the nearer of two codes | tests/test_trim.py (true setting at 0.25, 0.4, 0.6, 0.75 of a step at both ends); `trim` prints fc at the chosen code and its neighbours | tests pass; tt: code 12 at 2.789 MHz, code 11 at 2.866, code 13 at 2.722 MHz | met |
| R4 | DC-gain budget left out the plan's own shunts | `dc`: two DC points, each shunt's share printed, every corner and 30 mismatch samples | -0.754 dB tt (shares: Io 2.5%, Mp2 2.3%, Mp1 1.8%, sense2 1.4%, sense1 0.8%, source 0.8%); worst -0.883 dB ss_cold | met at the schematic; the same on the extracted core (core_dc) is pending with the layout |
| R5 | fc drift did not close at 105 C | `trim`: nine-point drift table with the resistor term (rterm_*) per process corner; the bias block's gm*R was read over the nine points on its own bench (bias block's first cut, 0.91% peak to peak at tt) | drift worst 4.87% (ff_hot); at tt -4.77% at 105 C, 1.7 V with R +4.5% | met; the gm*R figure of the bias is not yet a signoff figure (it was read on a scratch bench) |
| R6 | sinks' VDSsat and flicker | `op`: VDS - VDSsat of Ms1, Ms2, Io, Mb1, Mb2, Mf1, Mf2, Mp1, Mp2 (own rows >= 30 mV) at each corner's own temperature and supply; `noise` lists each device's share | smallest margin 63 mV (Ms2, ss_cold); noise 18.9 nA tt, 23.2 nA ff_hot, largest shares Ms1 8.4, Mb1 6.0, Ms2 4.9 nA per device at tt | partly met: the sweep over {-40, 27, 105} C x {1.7, 1.95} V at each process is pending (op_temp_supply) |
| R7 | benches could measure a wrong state | command benches: one ngspice session per run (pipe mode), every operating point checked against windows and for ngspice errors or a transient fallback, fresh data files, exit status checked (clepipe/spice.py, clepipe/bench.py, tests/test_spice.py); decks: own rows hold the operating point (op_*), the bias current and the power-down current in windows. Planted cases (tests/test_r7_faults.py, `signoff sim` at tt on copies of the project): tests/faults/op_no_convergence.patch (gminsteps=0, srcsteps=0, itl1=3 in benches/fixture.spice) must make the trim bench fail, and an unpatched copy must give trim.fc_error_pct; trim and op with 2 mismatch samples, run twice, must print the same figures for each sample; tests/test_trim.py feeds the trim a non-monotonic sequence | the windows caught the latched first cut (Is1 79 uA, I2 0). Patched: ngspice notes "Transient op started", the runner raises SimError, signoff gives no trim figure; the transient-op state's node voltages lie inside their windows (by hand, same deck, tt: X1 0.1644 V, OUT1 1.1395 V, OUT2 1.4042 V, output 0.8970 V), so the fallback check, not the windows, is what catches it. Twice: values.csv and every printed figure equal for both samples (trim: 22 figures and 189 ten-digit operating-point prints per sample; op: 30 figures) | met for the command benches (trim shown; noise and iip3 take their operating points through the same runner); the forced op failure has not been run on the decks (op, dc, power, ...), which check for no fallback themselves and whose op_out1, op_out2 and op_outcm windows those voltages would pass |
| R11 | not every feedback amplifier's stability shown; G/(1 - G) at the reference overstates | `cmfb` (benches/cmfb.py): cmfb1, cmfb2 and the bias amplifiers A2 (vb), A4 (vbp1), A5 (vbp2), each broken at its sensing gate (nets cm1, cm2, xq, vs1, tp), Middlebrook's voltage and current injections combined, code 12, each corner's own temperature and supply; rows cmfb1_pm, cmfb2_pm and own rows pm_vb, pm_vbp1, pm_vbp2 (>= 55 deg, every corner); tests/test_loops.py, tests/test_measure.py | `signoff sim ... cmfb --corner C`, one corner at a time. tt: cmfb1 74.0, cmfb2 67.3, vb 79.4, vbp1 80.8, vbp2 89.4 deg. ss_cold: cmfb1 none, 73.0, 77.0, 85.2, 89.7. ff_hot: 75.4, 62.3, 81.3, 78.4, 89.2. ss_fastrc: none, 65.0, 77.4, 80.8, 89.3. ff_slowrc: 73.0, 67.2, 81.3, 83.5, 89.6. Voltage injection alone at tt: cmfb1 76.2, cmfb2 71.0 | partly met: cmfb1's T has a right-half-plane pole pair at ss_cold and ss_fastrc, so it has no margin there (design notes; pending) |
