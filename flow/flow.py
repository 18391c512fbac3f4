"""flow bench: ctrl through the kit's stock OpenROAD flow, then its checks.

    python3 flow/flow.py            (signoff's command bench `flow`; make flow by hand)

Runs ORFS ($FLOW_HOME, platform sky130hd) on flow/config.mk in a fresh folder (the
bench's $SIGNOFF_DIR, or build/flow by hand), always with NUM_CORES = 2. Then prints
as figures ("name = value"):
  drc_violations          the detailed router's DRC count on the routed block (the last
                          iteration's count in its log, and the entries of its report)
  setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns
                          worst slack at each corner, with flow/ctrl.sdc's 5 % derate and
                          the flow's extracted parasitics (flow/sta.tcl)
  unconstrained_paths     endpoints or paths that OpenSTA finds unconstrained
  spice_equal             1 when the committed spice/ctrl.spice equals what
                          flow/to_spice.py makes from this run's routed netlist, else 0
  gate_failures           tests/tb_ctrl.sv on the routed netlist with the kit's cell
                          models (Icarus), failures counted as in the logic bench
Exits non-zero, printing no figure of the step, when a tool is missing, the flow fails,
or a report the figures come from is missing.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
sys.path.insert(0, str(ROOT / "benches"))
import to_spice                                     # noqa: E402
import logic                                        # noqa: E402

LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
SLOW = "sky130_fd_sc_hd__ss_n40C_1v60.lib"          # as flow/config.mk
FAST = "sky130_fd_sc_hd__ff_n40C_1v95.lib"
VIOLATIONS = re.compile(r"Number of violations = (\d+)")


def fail(msg):
    print(f"flow: {msg}", file=sys.stderr)
    sys.exit(1)


def need_env(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_dir():
        fail(f"${name} is not set to a folder")
    return Path(value)


def main():
    for tool in ("make", "yosys", "openroad", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH: the flow cannot run")
    flow_home, pdk = need_env("FLOW_HOME"), need_env("PDK_ROOT")
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or "build/flow").resolve()
    work = run_dir / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    # a fixed count, not the machine's: the same threads place and route alike, and the
    # committed spice/ctrl.spice must equal every run's netlist
    cores = "2"

    cmd = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
           f"WORK_HOME={work}", f"FLOW_ROOT={ROOT}", f"NUM_CORES={cores}"]
    # the flow's make must not join a calling make's job server: under `make -j2 test` the
    # inherited MAKEFLAGS ran ORFS's steps out of order ("No rule to make target
    # .../2_1_floorplan.sdc"; design notes)
    orfs_env = {k: v for k, v in os.environ.items()
                if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEFILES")}
    with open(run_dir / "orfs.log", "w") as log:
        proc = subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT, env=orfs_env)
    if proc.returncode != 0:
        fail(f"the flow failed (make exit {proc.returncode}), see {run_dir / 'orfs.log'}")
    results = work / "results" / "sky130hd" / "ctrl" / "base"
    logs = work / "logs" / "sky130hd" / "ctrl" / "base"
    reports = work / "reports" / "sky130hd" / "ctrl" / "base"
    for f in (results / "6_final.odb", results / "6_final.v", results / "6_final.spef",
              logs / "5_2_route.log", reports / "5_route_drc.rpt"):
        if not f.is_file():
            fail(f"the flow left no {f.name}")

    # DRC: the router's last count, and its report's entries (empty when clean)
    counts = VIOLATIONS.findall((logs / "5_2_route.log").read_text())
    if not counts:
        fail("the router's log has no violation count")
    in_report = sum(1 for line in (reports / "5_route_drc.rpt").read_text().splitlines()
                    if line.startswith("violation type"))
    print(f"drc_violations = {max(int(counts[-1]), in_report)}")

    # timing per corner, with the derate
    env = dict(os.environ, ODB=str(results / "6_final.odb"), SPEF=str(results / "6_final.spef"),
               SDC=str(ROOT / "flow" / "ctrl.sdc"), SLOW_LIB=str(pdk / LIB / SLOW),
               FAST_LIB=str(pdk / LIB / FAST), CHECK=str(run_dir / "check_setup.rpt"))
    sta = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1",
                          str(ROOT / "flow" / "sta.tcl")], env=env, text=True,
                         capture_output=True, cwd=run_dir)
    (run_dir / "sta.log").write_text(sta.stdout + sta.stderr)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", sta.stdout, re.M))
    want = [f"{kind}_slack_{corner}_ns" for corner in ("slow", "fast")
            for kind in ("setup", "hold")] + ["unconstrained_paths"]
    if sta.returncode != 0 or any(name not in figures for name in want):
        fail(f"the timing run failed (exit {sta.returncode}):\n{sta.stdout[-2000:]}{sta.stderr}")
    for name in want:
        print(f"{name} = {figures[name]}")

    # the committed SPICE netlist against this run's
    made = run_dir / "ctrl.spice"
    lines, skipped = to_spice.convert((results / "6_final.v").read_text(),
                                      to_spice.kit_pins(pdk))
    made.write_text(to_spice.write(lines, skipped, "6_final.v"))
    committed = ROOT / "spice" / "ctrl.spice"
    equal = committed.is_file() and committed.read_text() == made.read_text()
    print(f"spice_equal = {int(equal)}")

    # the same self-checking bench on the routed netlist
    models = pdk / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    print(f"gate_failures = {logic.simulate([results / '6_final.v', models / 'primitives.v', models / 'sky130_fd_sc_hd.v'], run_dir / 'gate', defines=['FUNCTIONAL', 'UNIT_DELAY=#1'])}")


if __name__ == "__main__":
    main()
