"""Plots of the model against the transistors and of the blocker sweeps (make model-png).

doc/model.png: |H| of the whole filter, transistors and fitted model, at each corner whose
model bench ran (build/md_CORNER), and their difference in dB.
doc/blockers.png: the blocker level that drops the 500 kHz tone's gain by 1 dB, and the
attenuation, against blocker frequency (build/blockers/CORNER.csv).

The transistors' response is the last 10 kHz .. 30 MHz AC run of the bench's filter session
(the model.N.data files in the run folder hold the trim's readings first); the model's is
model_run.ac, beside it.
"""
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot", "ss_fastrc", "ff_slowrc"]
COLORS = ["C0", "C1", "C3", "C2", "C4"]


def ac_file(path):
    raw = np.loadtxt(path, skiprows=1, ndmin=2)
    f = raw[:, 0]
    h = ((raw[:, 1] + 1j * raw[:, 2]) - (raw[:, 3] + 1j * raw[:, 4])) / 2
    return f, np.abs(h)


def transistor_ac(run):
    found = None
    for p in sorted(run.glob("model.*.data"), key=lambda p: int(p.suffixes[0][1:])):
        head = p.read_text().splitlines()[0].split()
        if head[0] == "frequency" and head.count("i(vlp)") == 2:
            f = np.loadtxt(p, skiprows=1, ndmin=2)[:, 0]
            if f.size > 100 and f[0] <= 10e3 * 1.001 and f[-1] >= 29e6:
                found = p
    if found is None:
        raise SystemExit(f"no 10 kHz .. 30 MHz response of the transistors in {run}")
    return ac_file(found)


def model_png(out):
    fig, (ax, ad) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True,
                                 gridspec_kw={"height_ratios": [3, 1.3]})
    for c, color in zip(CORNERS, COLORS):
        run = ROOT / "build" / f"md_{c}" / "spec" / "model_a3" / c
        if not (run / "model_run.ac").exists():
            continue
        ft, ht = transistor_ac(run)
        fm, hm = ac_file(run / "model_run.ac")
        ax.semilogx(ft, 20 * np.log10(ht), color=color, label=f"{c} transistors")
        ax.semilogx(fm, 20 * np.log10(hm), "--", color=color, label=f"{c} model")
        hmi = np.interp(np.log10(ft), np.log10(fm), 20 * np.log10(hm))
        ad.semilogx(ft, hmi - 20 * np.log10(ht), color=color, label=c)
    ax.set_ylabel("|H| (dB, per leg)")
    ax.set_ylim(-80, 5)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    ax.set_title("clepipe: fitted model against the transistors, trimmed code")
    ad.set_ylabel("model - transistors (dB)")
    ad.set_xlabel("frequency (Hz)")
    ad.grid(True, which="both", alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def blockers_png(out):
    fig, (ax, aa) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for c, color in zip(CORNERS, COLORS):
        path = ROOT / "build" / "blockers" / f"{c}.csv"
        if not path.exists():
            continue
        with open(path) as fh:
            rows = list(csv.reader(fh))
        head, rows = rows[0], rows[1:]
        levels = [float(h.split("_")[-1][:-2]) for h in head[2:]]
        fb = [float(r[0]) for r in rows]
        one_db = []
        for r in rows:
            drops = [None if v == "failed" else float(v) for v in r[2:]]
            lvl = np.nan
            prev = None
            for b, d in zip(levels, drops):
                if d is None:
                    break
                if d >= 1.0:
                    lvl = b if prev is None else 10 ** (np.log10(prev[0]) + (1 - prev[1]) / (
                        d - prev[1]) * (np.log10(b) - np.log10(prev[0])))
                    break
                prev = (b, d)
            one_db.append(lvl)
        ax.plot(fb, one_db, "o-", color=color, label=c)
        aa.plot(fb, [float(r[1]) for r in rows], "o-", color=color, label=c)
    ax.set_ylabel("blocker for 1 dB drop\nat 500 kHz (mA per leg)")
    ax.set_ylim(0, 3.2)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    ax.set_title("clepipe model: single blocker, 1 uA tone at 500 kHz\n"
                 "(no point: less than 1 dB up to 3 mA)", fontsize=9)
    aa.set_ylabel("attenuation (dB)")
    aa.set_xlabel("blocker frequency (MHz)")
    aa.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def main():
    model_png(ROOT / "doc" / "model.png")
    if (ROOT / "build" / "blockers").exists():
        blockers_png(ROOT / "doc" / "blockers.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
