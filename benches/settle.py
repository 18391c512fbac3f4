"""startup post-processing: settling of every saved bias current to within 1% of its final
value (the mean of the last 5 us), from the ramp's end (run 1) and from en's edge (run 2).
A current still outside 1% at the end of the run gives the run's length as its figure (a
lower bound, which fails the 20 us rows) and a comment line saying so; a current that is
zero at the end (the bias never started) fails the run.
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
        # not settled within the run: the run's length after t0 is a lower bound of the
        # settling time, and that is the figure (it fails any limit shorter than the run)
        return t[-1] - t0, False
    last = t[bad][-1] if bad.any() else t[0]
    return max(last - t0, 0.0), True


def worst(path, t0):
    raw = np.loadtxt(path, skiprows=1, ndmin=2)
    names = path.read_text().splitlines()[0].split()[1:]
    t = raw[:, 0]
    times = {n: settle_time(t, raw[:, i + 1], t0) for i, n in enumerate(names)}
    name = max(times, key=lambda n: times[n][0])
    return times[name][0], name, all(done for _, done in times.values())


def main():
    d = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        ramp, ramp_name, ramp_done = worst(d / "startup_ramp.data", T_RAMP)
        en, en_name, en_done = worst(d / "startup_en.data", T_EN)
    except (OSError, ValueError) as exc:
        print(f"startup: {exc}", file=sys.stderr)
        return 1
    print(f"settle_us = {ramp * 1e6:.4g}")
    print(f"settle_en_us = {en * 1e6:.4g}")
    print(f"# slowest after the ramp: {ramp_name}; after en: {en_name}")
    for what, done, name in (("the ramp", ramp_done, ramp_name), ("en", en_done, en_name)):
        if not done:
            print(f"# after {what}, {name} was still moving at the end of the run: the figure "
                  "is the run's length, a lower bound")
    return 0


if __name__ == "__main__":
    sys.exit(main())
