"""Blocker sweeps on the fitted model (make blockers).

For each corner's fit (model_fit.json, written by the model_a3 bench in its run folder) the
compiled model runs in ngspice in the fixture's conventions, with the source and load
resistors as ideal resistors of the values the bench measured at that corner (so the kit
is not loaded):
- attenuation, 20 log10 |H(10 kHz) / H(fb)|, at each blocker frequency fb (AC);
- desensitisation: the gain of a 1 uA per leg tone at 500 kHz with one blocker of B per leg
  at fb, against the same tone alone (transient, coherent FFT over two periods of
  500 kHz after 3 us), B from 0.1 to 3 mA; the level where the drop reaches 1 dB is
  interpolated (log B).
Writes build/blockers/<corner>.csv (every point) and the summary table (--table).
A run that fails (ngspice error, no data, a non-finite reading) is recorded as failed.

usage: python3 benches/blockers.py FIT.json ... --out build/blockers --table doc/blockers.md
"""
import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from clepipe import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
VA = ROOT / "model" / "clepipe.va"
F_TONE = 500e3
A_TONE = 1e-6
FREQS = [5e6, 7.5e6, 10e6, 12.5e6, 15e6, 19.5e6, 25e6, 30e6, 35e6, 40e6]
LEVELS = [0.1e-3, 0.2e-3, 0.3e-3, 0.5e-3, 0.7e-3, 1e-3, 1.5e-3, 2e-3, 2.5e-3, 3e-3]
T_SETTLE, T_WINDOW = 3e-6, 4e-6       # whole cycles of 500 kHz and of every fb (250 kHz grid)

DECK = """* clepipe model: blocker sweep at {corner}
.model clepipe_fit clepipe_model {params}
vcm vcm 0 0.9
* the small tone and the blocker, each +i into inp and -i into inn (per leg)
itp ns inp dc 0 sin(0 {a_tone:g} {f_tone:g})
itn inn ns dc 0 sin(0 {a_tone:g} {f_tone:g})
ibp ns inp dc 0 sin(0 0 10meg) ac 1
ibn inn ns dc 0 sin(0 0 10meg) ac 1
rsp inp ns {rs:.6g}
rsn inn ns {rs:.6g}
ndut inp inn outp outn vcm 0 clepipe_fit
vlp outp lp 0
vln outn ln 0
rlp lp vcm {rl:.6g}
rln ln vcm {rl:.6g}
.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 100 10k 50meg
wrdata {out}/ac.data i(vlp) i(vln)
* trapezoidal: gear's numerical damping of a 40 MHz blocker at 0.25 ns steps read as a
* -0.05 dB drop (a gain rise); trap gives +0.016 dB there, as trap at 0.1 ns
option reltol=1e-5 method=trap
{runs}
.endc
.end
"""
RUN = """alter @ibp[sin] = [ 0 {b:g} {fb:g} ]
alter @ibn[sin] = [ 0 {b:g} {fb:g} ]
tran 0.25n {tstop:g} 0 0.25n
wrdata {out}/tran_{tag}.data i(vlp) i(vln)
destroy all
"""


def compile_model(out):
    osdi = out / "clepipe.osdi"
    r = subprocess.run(["openvaf", str(VA), "-o", str(osdi)], capture_output=True, text=True)
    if r.returncode != 0 or not osdi.exists():
        raise SystemExit(f"openvaf failed: {r.stderr[-400:]}")
    return osdi


def tone_gain(path):
    raw = np.loadtxt(path, skiprows=1, ndmin=2)
    x = (raw[:, 1] - raw[:, 2]) / 2
    return measure.coherent_amplitudes(raw[:, 0], x, T_SETTLE, T_SETTLE + T_WINDOW,
                                       [F_TONE])[0] / A_TONE


def sweep(fit, osdi, out):
    out.mkdir(parents=True, exist_ok=True)
    for old in out.glob("*.data"):
        old.unlink()
    params = " ".join(f"{k}={v:.10g}" for k, v in fit["va"].items())
    points = [("ref", 0.0, FREQS[0])] + [(f"{int(fb / 1e3)}k_{int(b * 1e6)}u", b, fb)
                                         for fb in FREQS for b in LEVELS]
    runs = "".join(RUN.format(b=b, fb=fb, tstop=T_SETTLE + T_WINDOW, out=out, tag=tag)
                   for tag, b, fb in points)
    deck = out / "sweep.sp"
    deck.write_text(DECK.format(corner=fit["corner"], params=params, a_tone=A_TONE,
                                f_tone=F_TONE, rs=fit["rs_ohm"], rl=fit["rl_ohm"],
                                osdi=osdi, out=out, runs=runs))
    r = subprocess.run(["ngspice", "-b", str(deck)], cwd=out, capture_output=True, text=True,
                       timeout=3600)
    (out / "sweep.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        print(f"{fit['corner']}: ngspice exited with {r.returncode}", file=sys.stderr)
    ac = np.loadtxt(out / "ac.data", skiprows=1, ndmin=2)
    f = ac[:, 0]
    h = np.abs(((ac[:, 1] + 1j * ac[:, 2]) - (ac[:, 3] + 1j * ac[:, 4])) / 2)
    atten = {fb: measure.level_db(f, h, fb) for fb in FREQS}
    results = {}
    for tag, b, fb in points:
        path = out / f"tran_{tag}.data"
        try:
            g = tone_gain(path)
            results[tag] = g if np.isfinite(g) and g > 0 else None
        except (OSError, ValueError, measure.MeasureError):
            results[tag] = None
    g0 = results["ref"]
    if g0 is None:
        raise SystemExit(f"{fit['corner']}: the reference run (tone alone) failed")
    rows = []
    for fb in FREQS:
        drops = []
        for b in LEVELS:
            g = results[f"{int(fb / 1e3)}k_{int(b * 1e6)}u"]
            drops.append(None if g is None else 20 * np.log10(g0 / g))
        rows.append((fb, atten[fb], drops))
    return g0, rows


def one_db_level(drops):
    """Blocker level (A) where the drop first reaches 1 dB, log-interpolated; None if not
    within the levels; 'failed' if a run before it failed."""
    prev = None
    for b, d in zip(LEVELS, drops):
        if d is None:
            return "failed"
        if d >= 1.0:
            if prev is None:
                return b
            b0, d0 = prev
            x = (1.0 - d0) / (d - d0)
            return 10 ** (np.log10(b0) + x * (np.log10(b) - np.log10(b0)))
        prev = (b, d)
    return None


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("fits", nargs="+", type=Path)
    ap.add_argument("--out", type=Path, default=ROOT / "build" / "blockers")
    ap.add_argument("--table", type=Path)
    ap.add_argument("--command", default="make blockers")
    args = ap.parse_args()
    args.out = args.out.resolve()
    args.out.mkdir(parents=True, exist_ok=True)
    osdi = compile_model(args.out)
    lines = []
    failed = 0
    for path in args.fits:
        fit = json.loads(path.read_text())
        name = fit["corner"]
        g0, rows = sweep(fit, osdi, args.out / name)
        with open(args.out / f"{name}.csv", "w") as fh:
            fh.write("fb_mhz,atten_db," + ",".join(f"drop_db_{b * 1e3:g}ma" for b in LEVELS)
                     + "\n")
            for fb, att, drops in rows:
                fh.write(f"{fb / 1e6:g},{att:.3f}," + ",".join(
                    "failed" if d is None else f"{d:.4f}" for d in drops) + "\n")
        lines.append(f"\n### {name} (code {fit['code']}, gain of the 500 kHz tone alone "
                     f"{20 * np.log10(g0):.2f} dB)\n")
        lines.append("| blocker | attenuation | drop at 0.5 mA | drop at 1 mA | drop at 3 mA "
                     "| 1 dB drop at |")
        lines.append("|---|---|---|---|---|---|")
        for fb, att, drops in rows:
            def cell(b):
                d = drops[LEVELS.index(b)]
                return "failed" if d is None else f"{d:.2f} dB"
            lvl = one_db_level(drops)
            if lvl == "failed" or any(d is None for d in drops):
                failed += 1
            lvl_s = ("run failed" if lvl == "failed" else "> 3 mA" if lvl is None
                     else f"{lvl * 1e3:.2f} mA")
            lines.append(f"| {fb / 1e6:g} MHz | {att:.1f} dB | {cell(0.5e-3)} | {cell(1e-3)} "
                         f"| {cell(3e-3)} | {lvl_s} |")
        print(f"{name}: done ({args.out / name})")
    text = "\n".join(lines) + "\n"
    print(text)
    if args.table:
        head = args.table.read_text().split("<!-- sweep -->")[0] if args.table.exists() else ""
        args.table.write_text(head + "<!-- sweep -->\n"
                              f"Made by `{args.command}`; every point in build/blockers/CORNER.csv.\n"
                              + text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
