# clepipe design notes

Each failure met while designing: what was seen, why, what was changed. Runs are named by
the bench (`signoff sim signoff/clepipe.toml BENCH --corner tt`) unless said otherwise.

## First cut at the typical corner (issue 2)

**Fold carried half its current.** Symptom: with the folds' gates at the value worked out
from a single device (vref1 - 0.585 V), the first cell's fold carried about 20 uA instead
of 40 uA and cell 2's pair 42 uA instead of 25 uA (quick operating point of the macro
with a stand-in bias). Cause: the fold pfets had their bodies at vdd; with the source at
OUT1 (1.16 V) that is 0.64 V of back bias and a higher threshold. Fix: both folds sit in
their own n-wells with the body at the source (biquad1 Mf1, biquad2 Mf2); the bias block's
fold replicas must match.

**DC gain read half its value.** Symptom: the first dc bench printed -6.8 dB. Cause: the
deck swept the two leg sources with one `dc` line, which ngspice runs as a nested sweep,
so the two points compared differed only in one leg. Fix: one independent source drives
inp and a current-controlled source mirrors it out of inn (benches/fixture.spice), the
same drive for AC and noise.

**Output sink and top source shunts.** Symptom: dc bench at tt, -0.80 dB, with the output
sinks Io (L = 4) taking 3.2% and cell 2's top sources Mp2 2.4% of the signal. Cause: their
output resistance against the 20 kohm load and against the fold's 1/gm. Fix (partial): Io
at L = 8 (2.7%); Mp2 kept at L = 2 because its gate line is the bias block's pfet mirror;
the remaining shares are listed by the dc bench.

**Power transient stopped at start.** Symptom: "timestep too small" in a logic cell at the
start of the supply-ramp transient. Cause: trim pins held at 1.8 V while the supply was
still 0 V (and `uic`). Fix: every source ramps with the supply from the all-zero point, gear
integration while the logic is below threshold.

**Two-tone transient would not run at tight tolerances.** Symptom: with abstol = 1e-13 the
iip3 transient stopped with "timestep too small" at a load probe. Fix: reltol = 1e-4 with
gear integration. The result was checked by halving the tones: IM3 fell 8.0x and IIP3
stayed at 5.90 mA (stand-in bias, tt), so the figure is third-order and not numerical noise.
