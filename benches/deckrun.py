"""Run a plain ngspice deck of benches/ as a command bench, on whatever biquad1 signoff
gives (schematic or extracted): signoff's header and netlist first, then the deck with its
biquad1 device probes placed on that netlist (clepipe.probes). Figures are the deck's own
"name = number" lines; a post-processing script, if named, then runs in the same folder.

    python3 benches/deckrun.py benches/op.sp [post.py]

Fails (exit 1) on any ngspice error, on an operating point that fell back to a transient
one, on a non-zero exit of ngspice or of the post script, and on a deck that printed no
figure (design review R7).
"""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from clepipe.probes import ROOT, rewrite            # noqa: E402
from clepipe.spice import env                        # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
BAD = re.compile(r"error|transient op|timestep too small|no convergence|could not find", re.I)
INCLUDE = re.compile(r"^(\.include\s+)(\S+)", re.I | re.M)


def main(deck_path, post=None):
    run_dir = Path(env("SIGNOFF_DIR"))
    run_dir.mkdir(parents=True, exist_ok=True)
    netlist = Path(env("SIGNOFF_NETLIST")).read_text()
    lines = Path(deck_path).read_text().splitlines(keepends=True)
    body = "".join(lines[1:])                         # the deck's title line is replaced
    body = INCLUDE.sub(lambda m: m.group(1) + str((ROOT / m.group(2)).resolve()), body)
    body = rewrite(body, netlist)
    deck = run_dir / (Path(deck_path).stem + ".sp")
    deck.write_text(f"* {Path(deck_path).name} through benches/deckrun.py\n"
                    f".include {env('SIGNOFF_HEADER')}\n.include {env('SIGNOFF_NETLIST')}\n"
                    + body)
    proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (run_dir / (deck.stem + ".log")).write_text(proc.stdout)
    bad = [ln for ln in proc.stdout.splitlines() if BAD.search(ln)]
    if proc.returncode != 0 or bad:
        print(f"deckrun: ngspice status {proc.returncode}; " + "; ".join(bad[:5]), file=sys.stderr)
        return 1
    figures = [m.groups() for m in map(FIGURE.match, proc.stdout.splitlines()) if m]
    if not figures:
        print("deckrun: the deck printed no figure", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}", flush=True)
    if post:
        done = subprocess.run([sys.executable, post], cwd=ROOT, env=dict(os.environ))
        return done.returncode
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
