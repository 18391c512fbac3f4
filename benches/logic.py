"""logic bench: ctrl's self-checking Icarus bench (tests/tb_ctrl.sv) on rtl/ctrl.sv.

    python3 benches/logic.py [netlist.v ...]

With no argument it simulates the RTL; with arguments it simulates those Verilog files as
ctrl instead (the flow's gate-level netlist, with the kit's cell models). It compiles in
$SIGNOFF_DIR (or build/logic when run by hand) and prints the bench's figure
"failures = N". It exits non-zero, printing no figure, when iverilog or vvp is missing,
when a compile or the simulation fails, or when the simulation does not reach its end
(the bench's "tb_ctrl: finished" line after its figure).
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "tb_ctrl.sv"
RTL = [ROOT / "rtl" / "ctrl.sv"]
FIGURE = re.compile(r"^failures = (\d+)\s*$", re.M)
DONE = "tb_ctrl: finished"


def fail(msg):
    print(f"logic: {msg}", file=sys.stderr)
    sys.exit(1)


def simulate(sources, run_dir, defines=()):
    """Compile and run tb_ctrl on the given ctrl sources (with `define`s, for cell models);
    return the failure count."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH: the bench cannot run")
    run_dir.mkdir(parents=True, exist_ok=True)
    image = run_dir / "tb_ctrl.vvp"
    if image.exists():
        image.unlink()
    comp = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", *[f"-D{d}" for d in defines],
                           "-o", str(image), str(BENCH), *map(str, sources)], text=True, capture_output=True)
    (run_dir / "iverilog.log").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0 or not image.exists():
        fail(f"iverilog failed (exit {comp.returncode}):\n{comp.stderr}")
    sim = subprocess.run(["vvp", "-n", str(image)], text=True, capture_output=True,
                         cwd=run_dir)
    out = sim.stdout + sim.stderr
    (run_dir / "vvp.log").write_text(out)
    for line in out.splitlines():
        if line.startswith("FAIL"):
            print(line)
    found = FIGURE.findall(out)
    if sim.returncode != 0 or DONE not in out or len(found) != 1:
        fail(f"the simulation did not finish (vvp exit {sim.returncode}):\n{out[-2000:]}")
    return int(found[0])


def main(argv):
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or "build/logic").resolve()
    sources = [Path(a).resolve() for a in argv] or RTL
    print(f"failures = {simulate(sources, run_dir)}")


if __name__ == "__main__":
    main(sys.argv[1:])
