# clepipe: in-band desensitisation by one blocker (design review R13)

Transistor level, whole filter, biquad1 from its extracted layout (capacitance only),
the other blocks as schematics with their estimated loads. Each corner trims itself
at 27 C and 1.8 V and runs at its own temperature and supply with that code. A
10 uA per leg tone at 500 kHz and one blocker at 10 MHz or at 19.5 MHz, stepped in
peak amplitude per leg; each step is a transient from its own operating point (4 us
to settle, then one 2 us window: whole cycles of the tone and the blocker, read by an
FFT). The drop is the tone's gain without a blocker over its gain with it. The 1 dB
figure is the first crossing of 1 dB, interpolated log-log between the two steps
around it. A collapse is a step whose average X1, OUT1 or output common mode leaves
the benches' operating-point window before the drop reaches 1 dB; the figure is then
the last step that held (collapse = 1). The settle and the 2 ns step were checked
at tt against longer runs and finer steps (design notes, blocker desensitisation).
No row of the specification covers this: the figures are printed by signoff's runs
and judged by no limit.

Command (`make desens`, which draws the core first): `signoff sim signoff/clepipe.toml desens --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/desens`

Wall time: 590 s (9.8 min) for the three corners, one ngspice a corner.

| corner | code | tone gain, no blocker | 1 dB at 10 MHz | 1 dB at 19.5 MHz | collapse (10 / 19.5) |
|---|---|---|---|---|---|
| tt (tt, 27 C, 1.8 V) | 11 | -0.61 dB | 0.691 mA | 1.349 mA | 0 / 0 |
| ss_cold (ss, -40 C, 1.7 V, R and C high) | 4 | -0.64 dB | 0.521 mA | 1.008 mA | 0 / 0 |
| ff_hot (ff, 105 C, 1.95 V, R and C low) | 22 | -0.74 dB | 0.873 mA | 1.894 mA | 0 / 0 |

The curve: drop in dB, then X1's common mode in mV (no blocker: tt 160, ss_cold 129, ff_hot 203), at each step.

| corner, blocker | 0.1 mA | 0.25 mA | 0.5 mA | 0.75 mA | 1 mA | 1.5 mA | 2 mA | 3 mA |
|---|---|---|---|---|---|---|---|---|
| tt, 10 MHz | 0.02 dB, 160 mV | 0.11 dB, 163 mV | 0.49 dB, 171 mV | 1.20 dB, 183 mV | 2.10 dB, 199 mV | 3.85 dB, 233 mV | 5.31 dB, 269 mV | 7.73 dB, 345 mV |
| tt, 19.5 MHz | 0.01 dB, 160 mV | 0.03 dB, 161 mV | 0.11 dB, 163 mV | 0.27 dB, 167 mV | 0.52 dB, 172 mV | 1.26 dB, 186 mV | 2.18 dB, 203 mV | 3.95 dB, 241 mV |
| ss_cold, 10 MHz | 0.03 dB, 129 mV | 0.20 dB, 133 mV | 0.92 dB, 145 mV | 2.08 dB, 161 mV | 3.28 dB, 179 mV | 5.29 dB, 219 mV | 6.94 dB, 259 mV | 9.61 dB, 343 mV |
| ss_cold, 19.5 MHz | 0.01 dB, 129 mV | 0.05 dB, 130 mV | 0.22 dB, 133 mV | 0.53 dB, 139 mV | 0.99 dB, 146 mV | 2.16 dB, 163 mV | 3.34 dB, 183 mV | 5.37 dB, 225 mV |
| ff_hot, 10 MHz | 0.01 dB, 203 mV | 0.08 dB, 204 mV | 0.32 dB, 209 mV | 0.74 dB, 217 mV | 1.31 dB, 228 mV | 2.67 dB, 254 mV | 3.94 dB, 284 mV | 5.98 dB, 348 mV |
| ff_hot, 19.5 MHz | 0.00 dB, 203 mV | 0.02 dB, 203 mV | 0.06 dB, 205 mV | 0.13 dB, 207 mV | 0.24 dB, 211 mV | 0.60 dB, 219 mV | 1.13 dB, 231 mV | 2.44 dB, 261 mV |

![gain drop against blocker amplitude](desens.png)
