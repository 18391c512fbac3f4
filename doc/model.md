# clepipe: the behavioural model

`model/clepipe.va` is a Verilog-A model of the filter for OpenVAF, continuous time only (no
cross, timer, transition, idtmod or absdelay). It is fitted at each corner to that corner's
transistor runs by the `model` bench (`benches/model.py`), which compiles it and compares
it with the transistors at the same trimmed code. Nothing is stored: each corner's model
comes from that corner's runs. The blocker sweeps ("clepipe: single-blocker sweeps on the model") run on it.

## Ports and conventions

`clepipe_model(inp, inn, outp, outn, vcm, vss)`: signal current in at inp/inn (from the
2 kohm-per-side Norton source), signal current out of outp/outn into the 20 kohm loads
returned to vcm. Currents are per leg, as the specification's conventions say: a
differential current i is +i into inp and -i into inn, and likewise out of the outputs.
Supply, enable and trim pins are not modelled: a model is one corner at one code.

## Equations

Per leg; every state is a current (carried on an internal node as V = rn i).

    input      u1 = (V(inp) - V(inn)) / (2 rin1)          cell 1's input resistance
    cell c     (1/w0_c) dv_c/dt = u_c - y_c - (v_c + a3_c v_c^3) / q_c
               (1/w0_c) dy_c/dt = v_c
               (1/wp_c) dp_c/dt = k_c y_c - p_c
    cascade    u2 = p1
    output     p2 out of outp (-p2 out of outn), each leg shunted by rout to vcm

v_c is the cell's X-node (C1) state, the one that carries the out-of-band tones that C1
shunts; y_c is the pair's (active inductor's) current; p_c the cell's output after its far
pole wp_c (the fold and the node it drives). Linear part of each cell:

    p_c / u_c = k_c w0_c^2 / (s^2 + s w0_c / q_c + w0_c^2) / (1 + s / wp_c)

The odd nonlinearity is a cubic term in the X node's loss: the loss grows (a3 > 0) with the
swing a blocker puts on X. Its 2 f1 - f2 product enters each cell beside its input as
-(3/4) a3 v1^2 conj(v2) / q. Cell 1's w0 and Q are those measured with the 2 kohm source in
place (the source loads Q, design review R1), so the model holds for that source only.

Cell 1's input resistance at 10 kHz is small and negative at every corner met (about
-16 ohm at tt): the cross-coupled pair's negative conductance slightly outweighs the
inductor's loss, so the cell takes about 0.8 % more than the source's current at DC. The
model keeps that sign (`rin1` excludes only 0); above a few hundred kHz the true input
impedance rises to about 250 ohm near w0 and then falls with C1, which the flat `rin1` does
not follow: the fitted cell-1 response already holds that frequency dependence.

## The fit (benches/model.py)

1. The whole transistor filter in the benches' fixture: the production trim at 27 C,
   1.8 V, then at the corner's own temperature and supply its AC response (cut-off,
   10 MHz attenuation, DC gain) and the two-tone transient of the iip3 bench (100 uA per
   leg at 10 and 19.5 MHz, IM3 at 500 kHz).
2. Each cell alone at that code, set up as the blocks bench does: AC response; cell 1's
   input resistance (X voltage over the current that enters it, 10 kHz); the output
   resistance (a test current into the outputs, input off); one two-tone transient,
   100 uA into cell 1 and 30 uA into cell 2 (about the X-node swing that 100 uA gives in
   cell 1), IM3 read at each cell's output.
3. Each cell's k, w0, Q and far pole by least squares on log |H| and phase from 100 kHz to
   10 MHz; k referred inside rin1 (cell 1) and rout (cell 2); a3 in closed form from the
   IM3 phasor (its magnitude, with the sign of the real part of the complex ratio; the
   ratio's angle is printed as a3_c_angle_deg, a measure of how well one cubic at X
   explains the transistors' product).
4. OpenVAF compiles the model into the run folder; ngspice runs it with the corner's header
   (same res_high_po source and loads as the fixture): cut-off, 10 MHz attenuation, IIP3.

Rows: model_fc (locked, <= 3 %) and the project's model_q1, model_q2 (each cell's fitted Q
within 2 % of 0.5412 and 1.3066). The Q rows read the model_fit bench (`model.py fit`:
steps 1's trim, 2's AC and 3's linear fit, no transient; the same code and Q as the model
bench), so that the faults aimed at them run in about a fifth of the time (50 s against
243 s at tt on an idle machine). Planted faults
(tests/faults): c1_fixed_unit (one half of cell 2's C1 fixed part at C2's unit size) trips
model_q2 at every corner; c2_fixed_unit (one half of C2's fixed part at C1's unit size)
leaves the part untrimmable at ss_cold and ff_slowrc, where the bench stops, and signoff
does not count it as caught (a listed miss on signoff/pending).

## Figures per corner

Each column is the model bench's run at that corner in the clean-clone CI of commit
1ec7ed9 (`.ci/run`, the spec check of `signoff run signoff/clepipe.toml`; the row limits:
model_fc <= 3 %, model_q1 and model_q2 <= 2 %, the last two judged on the model_fit bench,
which gave the same codes and Q). Figures are from the drawn and extracted biquad1 (the
configuration's layout key), the other blocks as schematics. One corner alone is

    make build/model/CORNER.json
    # = signoff sim signoff/clepipe.toml model_a3 --corner CORNER -j 1 --out build/md_CORNER

Since design review R40 the sign-off's model bench runs `benches/model.py fc`: the same
trim, cell fits and model cut-off (row model_fc) without the two-tone transients, which no
row reads; the whole bench, with the cubic terms, the IIP3 comparison and the fit file of
the blocker sweeps, is the model_a3 bench (`make blockers`). The table below was made by the
whole bench, under its former name.

| figure | tt | ss_cold | ff_hot | ss_fastrc | ff_slowrc |
|---|---|---|---|---|---|
| code | 11 | 4 | 22 | 23 | 3 |
| fc transistors (MHz) | 2.7967 | 2.7569 | 2.7377 | 2.8126 | 2.7188 |
| fc model (MHz) | 2.7969 | 2.7496 | 2.7412 | 2.8068 | 2.7243 |
| model_fc: fc error (%) | 0.011 | 0.266 | 0.127 | 0.207 | 0.204 |
| cell 1 f0 (MHz) | 2.7212 | 2.7253 | 2.6318 | 2.7445 | 2.6721 |
| cell 1 Q | 0.5436 | 0.5427 | 0.5410 | 0.5379 | 0.5415 |
| Q1 error (%) | 0.45 | 0.28 | 0.04 | 0.62 | 0.06 |
| cell 1 k | 0.9725 | 0.9735 | 0.9553 | 0.9700 | 0.9574 |
| cell 1 far pole (MHz) | 34.0 | 26.6 | 46.5 | 80.3 | 23.2 |
| cell 1 rin1 (ohm) | -15.8 | -13.3 | -19.8 | -10.7 | -23.2 |
| cell 1 a3 (1/mA^2) | 2.360 | 4.386 | 1.195 | 2.157 | 2.389 |
| cell 1 a3 angle (deg) | 24.5 | 22.9 | 25.4 | 21.4 | 25.3 |
| cell 2 f0 (MHz) | 2.9332 | 2.8780 | 2.9182 | 2.9896 | 2.8564 |
| cell 2 Q | 1.3091 | 1.2979 | 1.3149 | 1.2913 | 1.3184 |
| Q2 error (%) | 0.19 | 0.66 | 0.64 | 1.17 | 0.91 |
| cell 2 k | 0.9985 | 0.9978 | 0.9988 | 0.9946 | 1.0016 |
| cell 2 far pole (MHz) | 17.2 | 14.6 | 20.9 | 23.1 | 13.5 |
| rout (kohm) | 436 | 450 | 408 | 349 | 526 |
| cell 2 a3 (1/mA^2) | 63.5 | 113.1 | 33.3 | 56.7 | 66.8 |
| cell 2 a3 angle (deg) | 51.7 | 51.3 | 52.4 | 48.4 | 54.4 |
| fit residual, cell 1 / cell 2 | 0.0004 / 0.0302 | 0.0031 / 0.0361 | 0.0016 / 0.0233 | 0.0004 / 0.0169 | 0.0063 / 0.0430 |
| DC gain transistors / model (dB) | -0.605 / -0.576 | -0.649 / -0.612 | -0.709 / -0.688 | -0.668 / -0.653 | -0.718 / -0.669 |
| 10 MHz attenuation transistors / model (dB) | 45.24 / 45.45 | 45.98 / 46.41 | 45.51 / 45.58 | 43.99 / 44.19 | 46.94 / 47.26 |
| IIP3 transistors / model (mA) | 5.67 / 5.75 | 4.20 / 4.22 | 8.31 / 8.43 | 5.87 / 5.94 | 5.79 / 5.85 |

model_fc is met at all five corners (0.27 % worst, ss_cold); model_q1 and model_q2 too
(0.62 % and 1.17 % worst, both ss_fastrc). Before cell 2's bank switches were sized per
unit switched (design notes), model_q2 read 2.88 % at ff_slowrc, which trims at code 3.
The a3 angles say how far one cubic at X explains
the transistors' product: about 25 degrees for cell 1, whose product dominates the filter's
IM3, about 50 degrees for cell 2. In the filter cell 2's tones arrive through cell 1 (x0.066 at
10 MHz, x0.017 at 19.5 MHz at tt), so by the cubic's A1^2 A2 law its product there is about
55 dB below cell 1's (an estimate from the fitted terms, not a separate run).

The cubic is fitted to each cell alone, yet the whole model's IIP3 lands within 0.5 to
1.5 % of the transistors' at every corner: the filter's product is cell 1's.

![model against transistors](model.png)

The plot is made by `make model-png` (benches/model_plot.py) from the model bench's runs
at the five corners in build/md_CORNER (`make build/model/CORNER.json` at commit 1ec7ed9,
the same codes and fitted figures as the table): |H| of transistors and model, and the
difference, which stays within 0.35 dB up to 10 MHz (0.17 dB at tt) and reaches -1.0 to
-1.6 dB at 30 MHz (the fit stops at 10 MHz).

## Not modelled

Noise (the architecture plan lists it for the model; not built), supply, enable and trim
pins (one model per corner and code), temperature (each corner is fitted at its own
point), and the operating point's shift under a strong blocker: with a 10 MHz blocker at
tt the transistors' 500 kHz gain drops 0.75 dB at 0.6 mA and 4.91 dB at 2 mA, the model's
0.085 and 0.92 dB ("clepipe: single-blocker sweeps on the model"). The cubic gives the IM3 of the specification's tones,
not the desensitisation.
