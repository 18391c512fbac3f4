"""The datasheet's curves, from the files that a signoff run of clepipe leaves in its run
folders (benches/trim.py: response.txt, drift.txt, fc_codes.txt; benches/noise.py:
noise_spectrum.txt; benches/iip3.py: twotone.txt).

    python3 doc/curves.py [SPEC_DIR] [OUT_DIR]

SPEC_DIR is a run's spec folder (default build/signoff/clepipe/spec, left by
`signoff run signoff/clepipe.toml`); the PNGs go to OUT_DIR (default doc/). A curve whose
file is missing at a corner fails the script: the datasheet names the run it came from.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "ss_fastrc", "ff_slowrc")
F_NOM = 2.8e6


def load(spec, bench, corner, name):
    path = spec / bench / corner / name
    if not path.is_file():
        raise SystemExit(f"curves: no {path}; run signoff run signoff/clepipe.toml first")
    return np.loadtxt(path, ndmin=2)


def figure():
    plt.rcParams.update({"axes.titlesize": 8, "axes.labelsize": 8, "xtick.labelsize": 7,
                         "ytick.labelsize": 7})
    fig, ax = plt.subplots(figsize=(5.2, 3.4), dpi=110)
    ax.grid(True, which="both", lw=0.3)
    return fig, ax


def save(fig, out, name):
    fig.tight_layout()
    fig.savefig(out / name)
    plt.close(fig)
    print(f"curves: wrote {out / name}")


def main():
    spec = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/clepipe/spec")
    out = Path(sys.argv[2] if len(sys.argv) > 2 else "doc")

    fig, ax = figure()
    for c in CORNERS:
        d = load(spec, "trim", c, "response.txt")
        ax.semilogx(d[:, 0] / 1e6, 20 * np.log10(d[:, 1] / d[0, 1]), label=c, lw=1)
    ax.set(xlabel="frequency (MHz)", ylabel="|H| / |H(10 kHz)| (dB)", ylim=(-70, 5),
           title="response after trim, each corner's temperature and supply")
    ax.legend(fontsize=7)
    save(fig, out, "response.png")

    fig, ax = figure()
    for c in CORNERS:
        d = load(spec, "trim", c, "fc_codes.txt")
        ax.plot(d[:, 0], d[:, 1] / 1e6, ".-", label=c, lw=0.8, ms=3)
    ax.axhline(F_NOM / 1e6, color="k", lw=0.6)
    ax.set(xlabel="trim code", ylabel="cut-off (MHz)", title="cut-off against code, 27 C, 1.8 V")
    ax.legend(fontsize=7)
    save(fig, out, "fc_code.png")

    fig, ax = figure()
    for c in CORNERS:
        d = load(spec, "trim", c, "drift.txt")
        for v, style in ((1.7, ":"), (1.8, "-"), (1.95, "--")):
            k = np.isclose(d[:, 1], v)
            ax.plot(d[k, 0], d[k, 2], style, marker="o", ms=3, lw=0.8,
                    label=f"{c}" if v == 1.8 else None, color=f"C{CORNERS.index(c)}")
    ax.set(xlabel="temperature (C)", ylabel="fc - 2.8 MHz (%)",
           title="drift with the 27 C code (dotted 1.7 V, dashed 1.95 V)")
    ax.legend(fontsize=7)
    save(fig, out, "drift.png")

    fig, ax = figure()
    d = load(spec, "noise", "tt", "noise_spectrum.txt")
    names = (spec / "noise" / "tt" / "noise_spectrum.txt").read_text().splitlines()[0].split()[3:]
    ax.loglog(d[:, 0] / 1e6, d[:, 1] * 1e12, "k", lw=1.2, label="total")
    for i, n in enumerate(names):
        ax.loglog(d[:, 0] / 1e6, d[:, 2 + i] * 1e12, lw=0.8, label=n.replace("xdut_", ""))
    ax.set(xlabel="frequency (MHz)", ylabel="input-referred noise (pA/rtHz)",
           title="input noise per leg at tt, largest contributions")
    ax.legend(fontsize=6)
    save(fig, out, "noise.png")

    fig, ax = figure()
    d = load(spec, "iip3", "tt", "twotone.txt")
    k = d[:, 0] > 0
    ax.semilogy(d[k, 0] / 1e6, np.maximum(d[k, 1], 1e-12) * 1e6, lw=0.8)
    ax.set(xlabel="frequency (MHz)", ylabel="output per leg (uA peak)", ylim=(1e-4, 10),
           title="two tones of 100 uA at 10 and 19.5 MHz, tt: IM3 at 0.5 MHz")
    save(fig, out, "twotone.png")


if __name__ == "__main__":
    main()
