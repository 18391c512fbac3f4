"""blocks post-processing: fit each cell's AC response to K w0^2 / (s^2 + s w0/Q + w0^2)
times one far pole (the folds and loads), over 100 kHz .. 8 MHz; print w0 and Q per cell.
Reads blocks.data, which the deck wrote in $SIGNOFF_DIR."""
import os
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares


def fit(f, h):
    s = 2j * np.pi * f
    sel = (f >= 100e3) & (f <= 8e6)

    def model(p):
        k, f0, q, fp = p
        w0, wp = 2 * np.pi * f0, 2 * np.pi * fp
        return k * w0**2 / (s**2 + s * w0 / q + w0**2) / (1 + s / wp)

    def err(p):
        r = model(p)[sel] / h[sel]
        return np.concatenate([np.log(np.abs(r)), np.angle(r)])

    p = least_squares(err, [abs(h[0]), 2.8e6, 0.8, 50e6],
                      bounds=([0, 1e5, 0.1, 5e6], [10, 5e7, 10, 1e10])).x
    resid = np.max(np.abs(err(p)))
    return p, resid


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "blocks.data"
    raw = np.loadtxt(path, skiprows=1)
    f = raw[:, 0]
    for cell, col, q_want in (("1", 1, 0.541), ("2", 3, 1.307)):
        h = raw[:, col] + 1j * raw[:, col + 1]
        (k, f0, q, fp), resid = fit(f, h)
        if resid > 0.05:
            print(f"fit of cell {cell} is poor: largest residual {resid:.3f}", file=sys.stderr)
            return 1
        print(f"f0_{cell}_mhz = {f0 / 1e6:.5g}")
        print(f"q{cell} = {q:.5g}")
        print(f"q{cell}_error_pct = {abs(q - q_want) / q_want * 100:.4g}")
        print(f"k{cell} = {k:.5g}")
        print(f"fpole_{cell}_mhz = {fp / 1e6:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
