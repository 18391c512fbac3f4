"""desens bench (design review R13): in-band desensitisation by one strong blocker.

Trim at 27 C and 1.8 V, then at the corner's own temperature and supply, with the trimmed
code: a small in-band tone (10 uA peak per leg at 500 kHz) and one blocker at 10 MHz or
at 19.5 MHz whose peak per leg is stepped over STEPS_UA. Each step is a transient from
its own operating point; the tone's output is read by a coherent FFT over one period of
500 kHz (whole cycles of the tone and of either blocker) after the loops have settled.
The drop is the tone's gain without a blocker over its gain with it, in dB; the blocker
amplitude for 1 dB is interpolated between the steps (clepipe.measure.desens_level).

Each step also reads the operating point under the blocker, averaged over the window:
X1's common mode, OUT1's and the output's, and X1's lowest point on either leg. Should one
of these averages leave the window every bench holds for the operating point
(clepipe.bench.WINDOWS) before the drop reaches 1 dB, the filter has collapsed: the
figure is then the last step that held its state, and collapse_* = 1 says so.

Figures: desens_1db_10m_ma, desens_1db_19m5_ma, collapse_10m, collapse_19m5, g0_db (the
tone's gain without a blocker), h500k_db (|H(500 kHz)| from an AC run, its check), and
per step drop_<f>_<uA>ua_db, x1cm_<f>_<uA>ua_mv, x1min_<f>_<uA>ua_mv, out1cm_..._mv,
outcm_..._mv.
"""
import sys

import numpy as np

from clepipe import measure
from clepipe.bench import WINDOWS, set_point, show, trimmed

A_TONE = 10e-6                       # in-band tone, peak per leg: small-signal (-40 dB re 1 mA)
F_TONE = 500e3
BLOCKERS = {"10m": 10e6, "19m5": 19.5e6}
# blocker peak per leg; 0.1 .. 3 mA brackets the review's 0.60 and 1.3 mA at tt
STEPS_UA = (100, 250, 500, 750, 1000, 1500, 2000, 3000)
# Settling and step were checked at tt on the extracted core (design notes): the drop read
# over 2..4 us is 0.017 dB off the later windows, over 4..6 us it equals 6..8 us to 1e-4 dB;
# a 2 ns step reads 0.013 dB below a 0.5 ns one at a 2 dB drop, in a quarter of the time.
T_SETTLE = 4e-6                      # filter, X1's rectified shift and the loops settled
T_WINDOW = 2e-6                      # 1 x 500 kHz, 20 x 10 MHz, 39 x 19.5 MHz
T_MAX = 2e-9                         # largest time step: 25 points a period at 19.5 MHz
# the tone and the blocker: two more differential pairs of ideal sources beside the
# fixture's AC source (which carries no transient signal); ab, fb set per step
SOURCES = f"""
.param ab=0 fb=10e6
itp ns inp dc 0 sin(0 {A_TONE:g} {F_TONE:g})
itn inn ns dc 0 sin(0 {A_TONE:g} {F_TONE:g})
ibp ns inp dc 0 sin(0 {{ab}} {{fb}})
ibn inn ns dc 0 sin(0 {{ab}} {{fb}})
"""
X1P, X1N, O1P, O1N = "v(inp)", "v(inn)", "v(xdut.xq1.o1p)", "v(xdut.xq1.o1n)"
# the operating-point windows read again under the blocker (averages over the window)
STATE = {"x1cm": WINDOWS["v(inp)"], "out1cm": WINDOWS[O1P], "outcm": WINDOWS["v(outp)"]}
# every vector the transient keeps; the windows' vectors too, which the next step's
# operating point prints
SAVE = ["i(vlp)", "i(vln)", X1P, X1N, O1P, O1N, "v(outp)", "v(outn)",
        "v(xdut.xq2.o2p)", "i(vdd)"]


def window_mean(t, x):
    """Time average of x over the FFT window (the transient's steps are uneven)."""
    inside = (t >= T_SETTLE)
    return float(np.trapezoid(x[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def step(s, ab, fb):
    """One transient with the blocker at ab (A peak per leg) and fb: the tone's gain and
    the operating point's averages."""
    s.cmd(f"alterparam ab={ab:g}")
    s.cmd(f"alterparam fb={fb:g}")
    set_point(s, reparse=True)         # reset, operating point, its windows
    s.cmd("save " + " ".join(SAVE))
    t_end = T_SETTLE + T_WINDOW
    tr = s.data(f"tran {T_MAX:g} {t_end:g} 0 {T_MAX:g}", SAVE[:8])
    t = tr["scale"]
    x = (tr["i(vlp)"] - tr["i(vln)"]) / 2
    (tone,) = measure.coherent_amplitudes(t, x, T_SETTLE, t_end, [F_TONE])
    inside = t >= T_SETTLE
    return {
        "gain": tone / A_TONE,
        "x1cm": window_mean(t, (tr[X1P] + tr[X1N]) / 2),
        "x1min": float(min(tr[X1P][inside].min(), tr[X1N][inside].min())),
        "out1cm": window_mean(t, (tr[O1P] + tr[O1N]) / 2),
        "outcm": window_mean(t, (tr["v(outp)"] + tr["v(outn)"]) / 2),
    }


def collapsed(r):
    return any(not lo <= r[k] <= hi for k, (lo, hi) in STATE.items())


def main():
    s, result = trimmed("desens", extra=SOURCES)
    with s:
        show("code", result.code)
        s.cmd("option reltol=1e-4 method=gear")
        d = s.data(f"ac lin 1 {F_TONE:g} {F_TONE:g}", ["i(vlp)", "i(vln)"])
        show("h500k_db", 20 * np.log10(abs((d["i(vlp)"][0] - d["i(vln)"][0]) / 2)))
        ref = step(s, 0.0, BLOCKERS["10m"])
        show("g0_db", 20 * np.log10(ref["gain"]))
        for k in ("x1cm", "x1min", "out1cm", "outcm"):
            show(f"{k}_0_mv", ref[k] * 1e3)
        if collapsed(ref):
            raise measure.MeasureError(f"operating point out of its window with no blocker: {ref}")
        for name, fb in BLOCKERS.items():
            amps, drops, good = [], [], True
            last_good = None
            for ua in STEPS_UA:
                r = step(s, ua * 1e-6, fb)
                drop = 20 * np.log10(ref["gain"] / r["gain"])
                show(f"drop_{name}_{ua}ua_db", drop)
                for k in ("x1cm", "x1min", "out1cm", "outcm"):
                    show(f"{k}_{name}_{ua}ua_mv", r[k] * 1e3)
                if good and collapsed(r):
                    good = False
                if good:
                    amps.append(ua * 1e-3)
                    drops.append(drop)
                    last_good = ua * 1e-3
            reached = bool(drops) and max(drops) >= 1.0
            if reached or good:
                # raises when the drop never reaches 1 dB over the steps: no figure
                level = measure.desens_level(amps, drops, 1.0)
                show(f"collapse_{name}", 0)
            else:
                # the state left its window before the gain fell 1 dB: that is the limit
                if last_good is None:
                    raise measure.MeasureError(f"{name}: the state collapsed at the first step")
                level = last_good
                show(f"collapse_{name}", 1)
            show(f"desens_1db_{name}_ma", level)


if __name__ == "__main__":
    sys.exit(main())
