"""startup post-processing: settling of every saved bias current to within 1% of its final
value (the mean of the last 5 us), from the ramp's end (run 1) and from en's edge (run 2).
Reads startup_ramp.data and startup_en.data in $SIGNOFF_DIR."""
import os
import sys
from pathlib import Path

import numpy as np

T_RAMP = 10e-6
T_EN = 5.01e-6


def settle_time(t, x, t0):
    final = x[t >= t[-1] - 5e-6].mean()
    if abs(final) < 1e-9:
        raise ValueError("a bias current is zero at the end: the bias did not start")
    bad = np.abs(x - final) > 0.01 * abs(final)
    if bad[-1]:
        raise ValueError("a bias current is still moving at the end of the run")
    last = t[bad][-1] if bad.any() else t[0]
    return max(last - t0, 0.0)


def worst(path, t0):
    raw = np.loadtxt(path, skiprows=1, ndmin=2)
    names = path.read_text().splitlines()[0].split()[1:]
    t = raw[:, 0]
    times = {n: settle_time(t, raw[:, i + 1], t0) for i, n in enumerate(names)}
    name = max(times, key=times.get)
    return times[name], name


def main():
    d = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        ramp, ramp_name = worst(d / "startup_ramp.data", T_RAMP)
        en, en_name = worst(d / "startup_en.data", T_EN)
    except (OSError, ValueError) as exc:
        print(f"startup: {exc}", file=sys.stderr)
        return 1
    print(f"settle_us = {ramp * 1e6:.4g}")
    print(f"settle_en_us = {en * 1e6:.4g}")
    print(f"# slowest after the ramp: {ramp_name}; after en: {en_name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
