"""iip3 bench: trim at 27 C and 1.8 V, then at the corner's own temperature and supply a
two-tone transient, 100 uA peak per leg at 10 MHz and 19.5 MHz, IM3 read at 500 kHz
(2 x 10 - 19.5 MHz) at the output by a coherent FFT over one period of 500 kHz, referred
to the input through |H(500 kHz)| from an AC run at the same point:
IIP3 = A^1.5 / sqrt(IM3_in)."""
import sys
from pathlib import Path

import numpy as np

from clepipe import measure
from clepipe.bench import show, trimmed
from clepipe.spice import env

A = 100e-6
F1, F2 = 10e6, 19.5e6
FIM3 = 2 * F1 - F2
T_SETTLE = 3e-6          # filter and loops settled after the tones start (3 us gave the
                         # IIP3 of 6 us to five digits at all five corners: design notes)
T_WINDOW = 2e-6          # one period of 500 kHz: whole cycles of both tones (20 and 39);
                         # a second period read the same IIP3 within the spread of
                         # successive windows (design review R40: 5 us a run, not 7)
# the tones: a second differential pair of ideal sources beside the fixture's AC source
TONES = f"""
itp1 ns inp dc 0 sin(0 {A:g} {F1:g})
itn1 inn ns dc 0 sin(0 {A:g} {F1:g})
itp2 ns inp dc 0 sin(0 {A:g} {F2:g})
itn2 inn ns dc 0 sin(0 {A:g} {F2:g})
"""


def main():
    s, result = trimmed("iip3", extra=TONES)
    with s:
        show("code", result.code)
        d = s.data(f"ac lin 1 {FIM3:g} {FIM3:g}", ["i(vlp)", "i(vln)"])
        h_im3 = abs((d["i(vlp)"][0] - d["i(vln)"][0]) / 2)
        s.cmd("option reltol=1e-4 method=gear")
        s.cmd("save i(vlp) i(vln)")
        t_end = T_SETTLE + T_WINDOW
        tr = s.data(f"tran 0.5n {t_end:g} 0 0.5n", ["i(vlp)", "i(vln)"])
        t, x = tr["scale"], (tr["i(vlp)"] - tr["i(vln)"]) / 2
        im3, o1, o2 = measure.coherent_amplitudes(t, x, T_SETTLE, t_end, [FIM3, F1, F2])
        show("im3_out_na", im3 * 1e9)
        show("tone10_out_ua", o1 * 1e6)
        show("tone19_out_ua", o2 * 1e6)
        show("h500k", h_im3)
        show("iip3_ma", measure.iip3(A, im3, h_im3) * 1e3)
        # for the datasheet's curves (doc/curves.py): the output spectrum over the window,
        # resampled on a uniform grid of whole periods (rectangular window, coherent)
        n = 4000                         # the transient's 0.5 ns step
        tu = T_SETTLE + np.arange(n) * (T_WINDOW / n)
        xu = np.interp(tu, t, x)
        spec = np.abs(np.fft.rfft(xu)) * 2 / n
        fu = np.fft.rfftfreq(n, T_WINDOW / n)
        keep = fu <= 60e6
        np.savetxt(Path(env("SIGNOFF_DIR")) / "twotone.txt",
                   np.column_stack([fu[keep], spec[keep]]), header="f_hz out_a_peak_per_leg")


if __name__ == "__main__":
    sys.exit(main())
