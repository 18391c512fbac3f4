"""RC spot run of the drawn core: wire resistance as a layout budget (run outside CI,
`make rc-spot`).

    python3 layout/rc_spot.py [--typical "SIGNOFF SIM OPTIONS"] [-j 3] [--out build/rc] [--reuse]

What it runs (from the project's root, after `make layout`):
 1. build/rc/clepipe.toml, a scratch copy of signoff/clepipe.toml (signoff/*.toml is not
    touched) in which biquad1's [[cell]] entry gets parasitics = "rc", plus one bench of its
    own, rc_nodes: build/rc/rc_nodes.sp through benches/deckrun.py, the op bench's fixture at
    its operating point, writing every node voltage (rc_nodes.raw in its run folder).
 2. signoff sim signoff/clepipe.toml blocks dc op TYPICAL --at temp=T --at vdd=V -j J
    --out build/rc/c (C only, the signed-off configuration), then the same on the scratch
    copy with rc_nodes, --out build/rc/rc. TYPICAL is the Makefile's (--corner tt --samples 0
    -D corner_rows=signoff/clepipe.typical.toml); T and V are the tt corner's own (27 C,
    1.8 V, read from the configuration), so the rows that sweep temperature and supply
    (q1_blocks, op_*, dc_gain_crossings) run once: an RC point takes minutes.
 3. layout/rc_wires.py on the RC run's netlist (build/rc/rc/netlists/biquad1.spice, the one
    its benches simulated) and rc_nodes.raw: the vss drop from the sink reference to the
    sinks, and each bank's series wiring resistance.

What it reads: each bench's figures from the logs signoff leaves in its run folder
(OUT/spec/BENCH/POINT/*.log, lines "name = number"; blocks prints them in post.log, the
command benches in command.log), cross-checked against OUT/spec/values.csv for every figure
a row reads (dc.gain_db, op.is1_ua). Figures compared: cell 1's f0 and Q (blocks.f0_1_mhz,
blocks.q1), is1 (op.is1_ua), DC gain (dc.gain_db).

Budgets: f0, Q1 and is1 within 1 %, DC gain within 0.05 dB of the C-only run; vss drop
from the reference to every sink at most 0.5 mV, each bank's series wiring resistance at
most 2 ohm, both after metal's factor at ff_slowrc (x1.49; x1.26 at 105 C is printed too),
which the extraction leaves out and which is applied to the whole wire resistance as a
conservative bound.

Prints a markdown table (and writes it to OUT/report.md) with the commands, wall times and
CPU times. Exit status 0 when every budget is met, 1 when one is missed or any run, file or
figure is missing (a check that cannot run fails).
"""
import argparse
import json
import math
import re
import resource
import shlex
import subprocess
import sys
import time
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rc_wires  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/clepipe.toml"
TYPICAL = "--corner tt --samples 0 -D corner_rows=signoff/clepipe.typical.toml"
BENCHES = ("blocks", "dc", "op")
NODES_BENCH = "rc_nodes"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")
# (bench, figure, what, unit, budget, "pct" or "abs")
COMPARED = (("blocks", "f0_1_mhz", "cell 1 f0", "MHz", 1.0, "pct"),
            ("blocks", "q1", "cell 1 Q", "", 1.0, "pct"),
            ("op", "is1_ua", "is1, cell-1 stack current a leg", "uA", 1.0, "pct"),
            ("dc", "gain_db", "DC current gain", "dB", 0.05, "abs"))
VSS_BUDGET_MV, BANK_BUDGET_OHM = 0.5, 2.0
NODES_DECK = """* rc_nodes: every node voltage of clepipe at its operating point, code 12 (layout/rc_spot.py)
.include spice/clepipe.spice
.include benches/fixture.spice
.control
set num_threads=1
op
write rc_nodes.raw
echo rc_nodes_written = 1
.endc
.end
"""


class SpotError(Exception):
    """The spot run cannot give a figure."""


def load(path, defines):
    """A signoff configuration with its includes: {"vars": ..., "corner": [...], "spec": [...],
    "bench": [...], "cell": [...]} (lists added up over the files)."""
    top = tomllib.loads((ROOT / path).read_text())
    names = top.get("vars", {}) | defines
    out = {"vars": names, "corner": [], "spec": [], "bench": [], "cell": []}
    todo = [top]
    includes = top.get("include", [])
    for inc in [includes] if isinstance(includes, str) else includes:
        inc = re.sub(r"\$(\w+)", lambda m: names[m.group(1)], inc)
        todo.append(tomllib.loads((ROOT / inc).read_text()))
    for part in todo:
        for key in ("corner", "spec", "bench", "cell"):
            out[key] += part.get(key, [])
    return out


def scratch(out, cell, config=CONFIG):
    """Write OUT/clepipe.toml: the configuration with parasitics = "rc" on the cell's [[cell]]
    entry and the rc_nodes bench; returns its path."""
    text = (ROOT / config).read_text().splitlines()
    # each line's table: the index of the header above it
    header, owner = None, []
    for n, line in enumerate(text):
        if re.match(r"^\s*\[", line):
            header = n
        owner.append(header)
    name = re.compile(rf'^\s*name\s*=\s*"{re.escape(cell)}"\s*(#.*)?$')
    block = next((owner[n] for n, line in enumerate(text) if owner[n] is not None
                  and text[owner[n]].strip() == "[[cell]]" and name.match(line)), None)
    done = block is not None
    lines = []
    for n, line in enumerate(text):
        if done and owner[n] == block and re.match(r"^\s*parasitics\s*=", line):
            continue                              # an own value gives way to "rc"
        lines.append(line)
        if done and owner[n] == block and name.match(line):
            lines.append('parasitics = "rc"')
    if not done:
        raise SpotError(f"{config} has no [[cell]] entry named {cell}")
    op = next((b for b in load(config, {})["bench"] if b["name"] == "op"), None)
    if op is None or "cell" not in op:
        raise SpotError(f"{config} has no op command bench to copy the cells of")
    deck = out / f"{NODES_BENCH}.sp"
    deck.write_text(NODES_DECK)
    cells = ", ".join(f'"{c}"' for c in ([op["cell"]] if isinstance(op["cell"], str) else op["cell"]))
    lines += ["", "# the RC spot run's own bench (layout/rc_spot.py): every node voltage at the operating point",
              "[[bench]]", f'name = "{NODES_BENCH}"',
              f'command = "env PYTHONPATH=. python3 benches/deckrun.py {deck.relative_to(ROOT)}"',
              f"cell = [{cells}]", ""]
    path = out / Path(config).name
    path.write_text("\n".join(lines))
    entry = [c for c in tomllib.loads(path.read_text()).get("cell", []) if c.get("name") == cell]
    if len(entry) != 1 or entry[0].get("parasitics") != "rc":
        raise SpotError(f"the scratch copy {path} does not give {cell} parasitics = \"rc\"")
    return path


def run(cmd, log):
    """Run one signoff sim; (exit status, wall s, CPU s of its children)."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log, "w") as f:
        status = subprocess.run(cmd, cwd=ROOT, stdout=f, stderr=subprocess.STDOUT).returncode
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return status, wall, cpu


def figures(out, bench):
    """{name: value} printed by one bench at its one point, and that point's folder."""
    points = sorted(p for p in (out / "spec" / bench).glob("*") if p.is_dir()) if (out / "spec" / bench).is_dir() else []
    if len(points) != 1:
        raise SpotError(f"{out}/spec/{bench} holds {len(points)} run folders, not one")
    found = {}
    for log in sorted(points[0].glob("*.log")):
        for m in map(FIGURE.match, log.read_text(errors="replace").splitlines()):
            if m:
                name, value = m.group(1), float(m.group(2))
                if name in found and not math.isclose(found[name], value, rel_tol=1e-6, abs_tol=1e-12):
                    raise SpotError(f"{bench}.{name} printed as {found[name]} and {value} in {points[0]}")
                found[name] = value
    return found, points[0]


def cross_check(out, config, defines, got):
    """Every compared figure that a row reads must equal that row's value in values.csv."""
    import csv
    path = out / "spec" / "values.csv"
    if not path.is_file():
        raise SpotError(f"no {path}")
    with open(path, newline="") as f:
        values = {r["row"]: float(r["value"]) for r in csv.DictReader(f)}
    checked = []
    for row in load(config, defines)["spec"]:
        bench, _, name = row["figure"].partition(".")
        if (bench, name) in got and row["name"] in values and "samples" not in row:
            if not math.isclose(values[row["name"]], got[bench, name], rel_tol=1e-5):
                raise SpotError(f"{row['name']}: values.csv {values[row['name']]}, log {got[bench, name]}")
            checked.append(row["name"])
    return checked


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--typical", default=TYPICAL, help="signoff sim options of a typical run (the Makefile's TYPICAL)")
    ap.add_argument("-j", type=int, default=3, help="cores for each signoff sim (at most 3)")
    ap.add_argument("--out", default="build/rc")
    ap.add_argument("--cell", default="biquad1")
    ap.add_argument("--corner", default="tt", help="corner whose temperature and supply are the one point")
    ap.add_argument("--reuse", action="store_true",
                    help="no new runs: the report again from the last runs' folders (OUT/runs.json)")
    args = ap.parse_args(argv)
    out = (ROOT / args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    typical = shlex.split(args.typical)
    defines = dict(typical[i + 1].split("=", 1) for i, w in enumerate(typical) if w == "-D")
    report, failures = [], []

    def say(line=""):
        print(line, flush=True)
        report.append(line)

    try:
        corner = next((c for c in load(CONFIG, defines)["corner"] if c["name"] == args.corner), None)
        if corner is None:
            raise SpotError(f"no corner {args.corner} in {CONFIG}")
        at = ["--at", f"temp={corner['temp']}", "--at", f"vdd={corner['vdd']}"]
        rc_config = scratch(out, args.cell)
        runs = {}
        if args.reuse:
            if not (out / "runs.json").is_file():
                raise SpotError(f"no {out / 'runs.json'}: run without --reuse first")
            runs = json.loads((out / "runs.json").read_text())
        for tag, config, benches in [] if args.reuse else (("c", CONFIG, BENCHES), ("rc", str(rc_config.relative_to(ROOT)), (*BENCHES, NODES_BENCH))):
            folder = out / tag
            cmd = ["signoff", "sim", config, *benches, *typical, *at, "-j", str(args.j), "--out", str(folder.relative_to(ROOT))]
            print(f"rc_spot: {shlex.join(cmd)}", flush=True)
            status, wall, cpu = run(cmd, out / f"{tag}.log")
            runs[tag] = (cmd, status, wall, cpu)
            print(f"rc_spot: exit {status}, {wall / 60:.1f} min wall, {cpu / 60:.1f} CPU-min (log {out / f'{tag}.log'})", flush=True)
            (out / "runs.json").write_text(json.dumps(runs, indent=1))
        got = {}
        for tag, (cmd, status, wall, cpu) in runs.items():
            folder = out / tag
            for bench in dict.fromkeys(b for b, *_ in COMPARED):
                try:
                    found, _ = figures(folder, bench)
                except SpotError as error:
                    failures.append(f"{tag}: {error} (signoff sim exit {status}; see {out / f'{tag}.log'})")
                    continue
                for b, name, *_ in COMPARED:
                    if b == bench:
                        if name not in found:
                            failures.append(f"{tag}: {bench} printed no {name}")
                        else:
                            got[tag, bench, name] = found[name]
            try:
                checked = cross_check(folder, runs[tag][0][2], defines,
                                      {(b, n): v for (t, b, n), v in got.items() if t == tag})
                print(f"rc_spot: {tag}: rows {', '.join(checked)} agree with the logs", flush=True)
            except SpotError as error:
                failures.append(f"{tag}: {error}")
    except SpotError as error:
        print(f"rc_spot: {error}", file=sys.stderr)
        return 1

    say(f"## RC spot run of {args.cell} at {args.corner} ({corner['temp']} C, {corner['vdd']} V)")
    say()
    say("| figure | C only | RC | change | budget | verdict |")
    say("|---|---|---|---|---|---|")
    for bench, name, what, unit, budget, how in COMPARED:
        c, r = got.get(("c", bench, name)), got.get(("rc", bench, name))
        if c is None or r is None:
            say(f"| {what} ({bench}.{name}) | {c if c is not None else 'none'} | {r if r is not None else 'none'} | | | not run |")
            continue
        change = (r - c) / abs(c) * 100 if how == "pct" else r - c
        ok = abs(change) <= budget
        failures += [] if ok else [f"{what}: {change:+.3f}"]
        sym = "%" if how == "pct" else " dB"
        say(f"| {what} ({bench}.{name}) | {f'{c:.6g} {unit}'.strip()} | {f'{r:.6g} {unit}'.strip()} | {change:+.3f}{sym} | "
            f"within {budget:g}{sym} | {'met' if ok else 'missed'} |")
    # the wires of the RC netlist
    worst = max(rc_wires.FACTORS.values())
    worst_name = max(rc_wires.FACTORS, key=rc_wires.FACTORS.get)
    netlist = out / "rc" / "netlists" / f"{args.cell}.spice"
    wires, text = None, []
    try:
        _, nodes_dir = figures(out / "rc", NODES_BENCH)
        raw = nodes_dir / "rc_nodes.raw"
        is1 = got.get(("rc", "op", "is1_ua"))
        wires, text = rc_wires.analyse(netlist, is1, raw if raw.is_file() else None)
        if not raw.is_file():
            failures.append(f"no {raw}: the vss drop is the resistive solve's alone")
    except (SpotError, rc_wires.WireError, OSError) as error:
        failures.append(f"wires: {error}")
        say(f"| wire figures from {netlist} | | | | | not run: {error} |")
    if wires:
        how = "op" if "vss_op_max_mv" in wires else "solve"
        for tag, label in (("op", "operating point of the RC netlist"), ("solve", "resistive solve, Is1 from op")):
            if f"vss_{tag}_max_mv" not in wires:
                continue
            v = wires[f"vss_{tag}_max_mv"]
            ok = abs(v) * worst <= VSS_BUDGET_MV
            if tag == how and not ok:
                failures.append(f"vss drop {abs(v) * worst:.3g} mV")
            say(f"| vss drop, reference to sinks, largest ({label}) | | {v:+.4g} mV (mean {wires[f'vss_{tag}_mean_mv']:+.4g}) | "
                f"x{worst} ({worst_name}): {abs(v) * worst:.4g} mV | at most {VSS_BUDGET_MV} mV | "
                f"{('met' if ok else 'missed') if tag == how else 'cross-check'} |")
        for bank in rc_wires.BANKS:
            b = bank.lower()
            per = {code: wires[f"{b}_series_ohm_code{code}"] for code in rc_wires.CODES}
            top = max(per.values())
            ok = top * worst <= BANK_BUDGET_OHM
            failures += [] if ok else [f"{bank} series {top * worst:.3g} ohm"]
            say(f"| {bank} bank series wiring, codes " + "/".join(map(str, per)) + " | | "
                + " / ".join(f"{v:.3g}" for v in per.values()) + f" ohm | x{worst} ({worst_name}): {top * worst:.3g} ohm | "
                f"at most {BANK_BUDGET_OHM:g} ohm | {'met' if ok else 'missed'} |")
    say()
    say("Runs (each one signoff sim; CPU is user + system of it and its children):")
    say()
    for tag, (cmd, status, wall, cpu) in runs.items():
        say(f"- `{shlex.join(cmd)}`: exit {status}, {wall / 60:.1f} min wall, {cpu / 60:.1f} CPU-min")
        log = (out / f"{tag}.log").read_text(errors="replace").splitlines()
        missed = [re.sub(r"^row (\S+), (missed|not measured).*?: (.*?) at .*$", r"\1 \3", ln)
                  for ln in log if re.match(r"^row \S+, (missed|not measured)", ln)]
        if missed:
            say(f"  signoff's own rows missed there (information): {'; '.join(missed)}")
    say()
    say("Wires (layout/rc_wires.py):")
    say()
    say("```")
    for line in text:
        say(line)
    say("```")
    if failures:
        say()
        say("Missed or not run: " + "; ".join(failures))
    (out / "report.md").write_text("\n".join(report) + "\n")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
