"""Desensitisation on the transistors at a few blocker points, to set beside the model's
(benches/blockers.py): the same 1 uA per leg tone at 500 kHz, one blocker at fb, the
tone's gain against the tone alone, after the production trim.

It reuses a model bench run's folder (its signoff header and netlist, so the corner's
models, temperature and cells), and writes its own decks and logs into --out.

usage: python3 benches/desens_tr.py build/md_tt/spec/model_a3/tt --fb 10e6 --levels 0.6e-3 2e-3
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

F_TONE, A_TONE = 500e3, 1e-6
T_SETTLE, T_WINDOW = 2e-6, 4e-6

SOURCES = f"""
itp ns inp dc 0 sin(0 {A_TONE:g} {F_TONE:g})
itn inn ns dc 0 sin(0 {A_TONE:g} {F_TONE:g})
ibp ns inp dc 0 sin(0 0 10meg)
ibn inn ns dc 0 sin(0 0 10meg)
"""


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("run", type=Path, help="a model bench's run folder")
    ap.add_argument("--fb", type=float, default=10e6)
    ap.add_argument("--levels", type=float, nargs="+", default=[0.6e-3, 2e-3])
    ap.add_argument("--out", type=Path, default=Path("build/desens_tr"))
    args = ap.parse_args()
    run = args.run.resolve()
    corner = run.name
    temps = {"tt": (1.8, 27), "ss_cold": (1.7, -40), "ff_hot": (1.95, 105),
             "ss_fastrc": (1.7, -40), "ff_slowrc": (1.95, 105)}
    vdd, temp = temps[corner]
    args.out.mkdir(parents=True, exist_ok=True)
    # ngspice reads .spiceinit from the run folder: the kit's own start-up lines (HSPICE
    # compatibility for its models), as in every signoff run, and one thread. Without them
    # the same deck read the trim's 2.8 MHz ratio 0.2..0.4 dB higher (design notes).
    spinit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    (args.out / ".spiceinit").write_text(spinit.read_text() + "\nset num_threads=1\n")
    os.environ.update(SIGNOFF_HEADER=str(run / "header.spice"),
                      SIGNOFF_NETLIST=str(run / "cells.spice"),
                      SIGNOFF_DIR=str(args.out.resolve()), SIGNOFF_CORNER=corner,
                      SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp))
    from clepipe import measure
    from clepipe.bench import show, trimmed
    if (args.fb * T_WINDOW) % 1 or (args.fb * T_SETTLE) % 1:
        raise SystemExit("fb must fit whole cycles in 2 us")
    s, result = trimmed("desens", extra=SOURCES)
    with s:
        show("code", result.code)
        s.cmd("option reltol=1e-4 method=gear")
        s.cmd("save i(vlp) i(vln)")
        gains = {}
        for b in [0.0] + list(args.levels):
            s.cmd(f"alter @ibp[sin] = [ 0 {b:g} {args.fb:g} ]\n"
                  f"alter @ibn[sin] = [ 0 {b:g} {args.fb:g} ]")
            tr = s.data(f"tran 0.5n {T_SETTLE + T_WINDOW:g} 0 0.5n", ["i(vlp)", "i(vln)"])
            x = (tr["i(vlp)"] - tr["i(vln)"]) / 2
            gains[b] = measure.coherent_amplitudes(tr["scale"], x, T_SETTLE,
                                                   T_SETTLE + T_WINDOW, [F_TONE])[0] / A_TONE
            s.cmd("destroy all")
        for b in args.levels:
            show(f"drop_{b * 1e3:g}ma_{args.fb / 1e6:g}mhz_db",
                 20 * np.log10(gains[0.0] / gains[b]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
