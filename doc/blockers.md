# clepipe: single-blocker sweeps on the model

What one strong out-of-band blocker does to the filter, from the Verilog-A model
("clepipe: the behavioural model") fitted at each corner: the attenuation at the blocker's frequency, and the
drop in gain of a small in-band tone (1 uA per leg at 500 kHz) with one blocker of 0.1 to
3 mA per leg at 5 to 40 MHz, against the same tone alone. Each corner's model is that
corner's fit (the model bench, `signoff sim signoff/clepipe.toml model --corner CORNER -j 1
--out build/md_CORNER`); the sweep runs it with ideal source and load resistors of the
values the bench measured at that corner. `make blockers` runs both (tt, ss_cold and ff_hot
by default; MODEL_CORNERS chooses; the sweep itself takes 1 min 20 s for three corners,
each model fit about 3.5 min). There is no row of the specification on it; design
review R13 asks for it to be characterised.

**How far to trust it.** The model's only nonlinearity is a cubic in the loss of each
cell's X node, fitted to the transistors' IM3 of the specification's two tones (100 uA per
leg at 10 and 19.5 MHz). It reproduces the transistors' IIP3 within 2 % ("clepipe: the behavioural model", figures per corner), but
it knows nothing the cubic does not: on the transistors at tt design review R13 measured a
1 dB drop of a 200 kHz tone with a 0.60 mA blocker at 10 MHz (1.3 mA at 19.5 MHz), which it
traced to the X node rectifying and the sinks leaving saturation, an effect of the
operating point, not of a cubic. Drops read here from blockers well above the fitting
tones (a3 v^2 no longer small) are the cubic's extrapolation, and the model's desensitisation
is no bound on the transistors'.

**Against the transistors at one point.** The same tone and one 10 MHz blocker on the
transistor filter at tt, after the production trim (code 11, as in the model bench):

    python3 benches/desens_tr.py build/md_tt/spec/model/tt --fb 10e6 --levels 0.6e-3 2e-3 --out build/desens_tr_tt
    # at commit 1ec7ed9, 7 min 20 s beside other runs; reuses the model run's header and
    # netlist (the extracted biquad1)

| 10 MHz blocker, tt | transistors | model |
|---|---|---|
| 0.6 mA per leg | 0.75 dB | 0.085 dB |
| 2 mA per leg | 4.91 dB | 0.92 dB |

The transistors lose about nine times more (in dB) at 0.6 mA and five times more at
2 mA: the model's blocker tables below understate the desensitisation by that much, and
only its attenuation column can be used as it stands. A model of it needs a term for the
X node's rectification (an operating-point shift that follows the blocker's envelope),
fitted to a transistor desensitisation point per corner; not built.

![blocker sweeps on the model](blockers.png)

The plot (`make model-png`, from build/blockers/CORNER.csv) shows the blocker level that
drops the tone's gain by 1 dB on the model, and the attenuation, against frequency.

<!-- sweep -->
Made by `make blockers MODEL_CORNERS='tt ss_cold ff_hot'`; every point in build/blockers/CORNER.csv.

### tt (code 11, gain of the 500 kHz tone alone -0.60 dB)

| blocker | attenuation | drop at 0.5 mA | drop at 1 mA | drop at 3 mA | 1 dB drop at |
|---|---|---|---|---|---|
| 5 MHz | 20.0 dB | 0.26 dB | 0.83 dB | 3.03 dB | 1.12 mA |
| 7.5 MHz | 34.7 dB | 0.10 dB | 0.39 dB | 2.26 dB | 1.67 mA |
| 10 MHz | 45.5 dB | 0.06 dB | 0.24 dB | 1.80 dB | 2.09 mA |
| 12.5 MHz | 54.0 dB | 0.04 dB | 0.16 dB | 1.41 dB | 2.49 mA |
| 15 MHz | 61.2 dB | 0.03 dB | 0.11 dB | 1.07 dB | 2.88 mA |
| 19.5 MHz | 71.9 dB | 0.02 dB | 0.07 dB | 0.66 dB | > 3 mA |
| 25 MHz | 82.5 dB | 0.01 dB | 0.04 dB | 0.40 dB | > 3 mA |
| 30 MHz | 90.6 dB | 0.01 dB | 0.03 dB | 0.27 dB | > 3 mA |
| 35 MHz | 97.7 dB | 0.01 dB | 0.02 dB | 0.20 dB | > 3 mA |
| 40 MHz | 103.9 dB | 0.00 dB | 0.02 dB | 0.15 dB | > 3 mA |

### ss_cold (code 4, gain of the 500 kHz tone alone -0.64 dB)

| blocker | attenuation | drop at 0.5 mA | drop at 1 mA | drop at 3 mA | 1 dB drop at |
|---|---|---|---|---|---|
| 5 MHz | 20.6 dB | 0.44 dB | 1.26 dB | 3.93 dB | 0.83 mA |
| 7.5 MHz | 35.5 dB | 0.19 dB | 0.69 dB | 3.16 dB | 1.22 mA |
| 10 MHz | 46.4 dB | 0.11 dB | 0.44 dB | 2.71 dB | 1.54 mA |
| 12.5 MHz | 55.2 dB | 0.07 dB | 0.30 dB | 2.32 dB | 1.80 mA |
| 15 MHz | 62.6 dB | 0.05 dB | 0.21 dB | 1.91 dB | 2.11 mA |
| 19.5 MHz | 73.7 dB | 0.03 dB | 0.12 dB | 1.27 dB | 2.65 mA |
| 25 MHz | 84.8 dB | 0.02 dB | 0.08 dB | 0.78 dB | > 3 mA |
| 30 MHz | 93.1 dB | 0.01 dB | 0.05 dB | 0.53 dB | > 3 mA |
| 35 MHz | 100.4 dB | 0.01 dB | 0.04 dB | 0.38 dB | > 3 mA |
| 40 MHz | 106.8 dB | 0.01 dB | 0.03 dB | 0.29 dB | > 3 mA |

### ff_hot (code 22, gain of the 500 kHz tone alone -0.73 dB)

| blocker | attenuation | drop at 0.5 mA | drop at 1 mA | drop at 3 mA | 1 dB drop at |
|---|---|---|---|---|---|
| 5 MHz | 20.5 dB | 0.13 dB | 0.48 dB | 2.21 dB | 1.58 mA |
| 7.5 MHz | 35.1 dB | 0.05 dB | 0.21 dB | 1.48 dB | 2.32 mA |
| 10 MHz | 45.6 dB | 0.03 dB | 0.12 dB | 1.06 dB | 2.90 mA |
| 12.5 MHz | 53.9 dB | 0.02 dB | 0.08 dB | 0.75 dB | > 3 mA |
| 15 MHz | 60.9 dB | 0.01 dB | 0.06 dB | 0.54 dB | > 3 mA |
| 19.5 MHz | 71.2 dB | 0.01 dB | 0.03 dB | 0.32 dB | > 3 mA |
| 25 MHz | 81.4 dB | 0.01 dB | 0.02 dB | 0.19 dB | > 3 mA |
| 30 MHz | 89.1 dB | 0.00 dB | 0.01 dB | 0.13 dB | > 3 mA |
| 35 MHz | 95.9 dB | 0.00 dB | 0.01 dB | 0.10 dB | > 3 mA |
| 40 MHz | 101.8 dB | 0.00 dB | 0.01 dB | 0.07 dB | > 3 mA |
