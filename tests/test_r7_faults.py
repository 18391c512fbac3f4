"""Design review R7's planted cases, run through `signoff sim` on copies of the project.

1. A forced operating-point failure: tests/faults/op_no_convergence.patch (a deliberate
   test bug) is applied with patch -p1 to a copy of the project; the trim bench must then
   fail with the error reported and give no figure, while an unpatched copy gives
   trim.fc_error_pct (the nominal trim run of case 2's first run, the same bench at the
   same corner and point: one whole trim run and copy fewer, design review R40).
2. One mismatch sample run twice gives the same figures: the trim and op benches with
   mismatch samples, run twice into two folders, print equal figures for each sample.

The figures are read from what `signoff sim` leaves: spec/values.csv and each run's log
(the bench's printed `name = value` lines). Each copy draws biquad1 first (make layout),
since the configuration simulates its extraction. These tests need signoff, ngspice, git,
patch, make and magic on PATH; without one of them they fail. Each `signoff sim` uses one core (-j 1).
"""
import csv
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/clepipe.toml"
FAULT = ROOT / "tests" / "faults" / "op_no_convergence.patch"
# signoff sim takes --samples 0 or 2 or more: two samples, each compared between the runs.
SAMPLES = 2
# The runs twice are held at the corner's own 27 C and 1.8 V (--at), which names every
# run and row value so.
WHERE = "tt temp=27.0 vdd=1.8"
# Where each bench prints its figures in its run folder: a command bench's output is
# command.log (op too: it runs its deck through benches/deckrun.py).
FIGURE_LOG = {"trim": "command.log", "op": "command.log"}
# The figures that the rows over mismatch samples read from each sample's run at tt: a trim
# sample there prints the production trim and the cut-off at its code (fc_trim_mismatch,
# trim_saturated_mismatch); fc at code 0 or 31 only at the corners with R and C high or low.
SAMPLE_FIGURES = {"trim": {"fc_error_pct", "trim_saturated"},
                  "op": {"is1_ua"}}
_FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
# ngspice's own prints in the trim session log, e.g. "v(inp) = 1.6440775293e-01"
_PRINT = re.compile(r"^(\S+) = (\S+)\s*$")


def need(tool):
    path = shutil.which(tool)
    assert path, f"{tool} is not on PATH: this test cannot run, so it fails"
    return path


def copy_project(dest):
    """Copy the project's tracked files, as they stand in the work tree, to dest."""
    need("git")
    names = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, check=True,
                           capture_output=True).stdout.decode().split("\0")
    copied = 0
    for name in filter(None, names):
        src = ROOT / name
        if not src.exists():            # deleted in the work tree, not yet committed
            continue
        target = dest / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(src, target, follow_symlinks=False)
        copied += 1
    assert (dest / CONFIG).is_file() and copied > 10, f"incomplete copy in {dest}"
    # the filter's configuration simulates the drawn biquad1: draw it in the copy
    need("make")
    need("magic")
    done = subprocess.run(["make", "-s", "layout"], cwd=dest, capture_output=True, text=True)
    assert done.returncode == 0, f"make layout failed in the copy:\n{done.stdout}{done.stderr}"
    return dest


def sim_command(out, *args):
    need("signoff")
    need("ngspice")
    return ["signoff", "sim", CONFIG, *args, "-j", "1", "--out", str(out)]


def signoff_sim(project, out, *args):
    """Run signoff sim in project; return (exit status, console output)."""
    proc = subprocess.run(sim_command(out, *args), cwd=project, capture_output=True,
                          text=True)
    return proc.returncode, proc.stdout + proc.stderr


def values(out):
    """spec/values.csv of a run as {(row, where): value as printed}."""
    path = out / "spec" / "values.csv"
    assert path.is_file(), f"signoff sim left no {path}"
    with open(path, newline="") as f:
        return {(r["row"], r["where"]): r["value"] for r in csv.DictReader(f)}


def figures(log, pattern=_FIGURE):
    """The `name = value` lines of a log, in order, as (name, value as printed)."""
    assert log.is_file(), f"no log {log}"
    return [m.groups() for m in map(pattern.match, log.read_text().splitlines()) if m]


def run_folders(out, bench):
    """{folder name: path} of each run of a bench (one corner, one sample)."""
    return {p.name: p for p in sorted((out / "spec" / bench).iterdir()) if p.is_dir()}


# ---------------------------------------------------------------- forced op failure

def test_forced_op_failure_fails_the_trim_bench(tmp_path, two_runs):
    need("patch")
    args = ("trim", "--corner", "tt", "--samples", "0")

    faulty = copy_project(tmp_path / "faulty" / "clepipe")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=faulty, check=True,
                   capture_output=True)
    assert "gminsteps=0 srcsteps=0" in (faulty / "benches" / "fixture.spice").read_text()
    status, text = signoff_sim(faulty, tmp_path / "out_faulty", *args)
    # ngspice's operating point failed: it fell back to a transient one (its note is in
    # the trim session's log), and the bench reported that as its error.
    session_log = tmp_path / "out_faulty" / "spec" / "trim" / "tt" / "trim.log"
    assert "Transient op started" in session_log.read_text()
    assert status != 0, text
    assert re.search(r"SimError: ngspice said .*transient op", text, re.I), text
    assert "SimError" in (session_log.parent / "command.log").read_text()
    assert values(tmp_path / "out_faulty") == {}, "a failed bench gave figures"
    printed = figures(session_log.parent / "command.log")
    assert not any(name == "fc_error_pct" for name, _ in printed), printed

    # the unpatched copy: the nominal trim run at tt, 27 C, 1.8 V of the repeat runs below
    (clean, _), texts = two_runs
    got = values(clean)
    assert ("fc_trim", WHERE) in got, texts[0]
    assert math.isfinite(float(got[("fc_trim", WHERE)]))
    session_log = run_folders(clean, "trim")["tt_temp_27.0_vdd_1.8"] / "trim.log"
    assert "transient op" not in session_log.read_text().lower()


# ---------------------------------------------------------------- one sample run twice

@pytest.fixture(scope="module")
def two_runs(tmp_path_factory):
    """trim and op at tt with SAMPLES mismatch samples, run twice (two output folders,
    the two runs side by side, one core each) on one copy of the project. The op bench's
    rows sweep nine temperature and supply points (`at`); the runs keep the corner's own
    27 C and 1.8 V, where its samples are drawn."""
    base = tmp_path_factory.mktemp("r7_twice")
    project = copy_project(base / "clepipe")
    outs = [base / "out_a", base / "out_b"]
    args = ("trim", "op", "--corner", "tt", "--samples", str(SAMPLES),
            "--at", "temp=27", "--at", "vdd=1.8")
    procs = [subprocess.Popen(sim_command(out, *args), cwd=project, text=True,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
             for out in outs]
    texts = [p.communicate()[0] for p in procs]
    for out, text in zip(outs, texts):
        (out / "console.txt").write_text(text)
    return outs, texts


def test_sample_figures_repeat_in_values_csv(two_runs):
    (a, b), texts = two_runs
    va, vb = values(a), values(b)
    for n in range(1, SAMPLES + 1):
        key = ("fc_trim_mismatch", f"{WHERE} sample {n}")
        assert key in va and key in vb, texts
        assert va[key] == vb[key], f"{key}: {va[key]} then {vb[key]}"
    # the samples are draws of mismatch, not the nominal part
    assert va[("fc_trim_mismatch", f"{WHERE} sample 1")] != va[("fc_trim", WHERE)]


@pytest.mark.parametrize("bench", ["trim", "op"])
def test_sample_figures_repeat_in_each_log(two_runs, bench):
    (a, b), texts = two_runs
    runs_a, runs_b = run_folders(a, bench), run_folders(b, bench)
    samples = sorted(name for name in runs_a if "sample" in name)
    assert len(samples) == SAMPLES and set(runs_a) == set(runs_b), texts
    log = FIGURE_LOG[bench]
    # the nominal run, at the corner's own point (WHERE)
    nominal_run = runs_a["tt_temp_27.0_vdd_1.8"]
    nominal = dict(figures(nominal_run / log))
    for name in samples:
        fa, fb = figures(runs_a[name] / log), figures(runs_b[name] / log)
        assert len(fa) >= 5, f"{bench} {name}: too few figures in {runs_a[name] / log}"
        missing = SAMPLE_FIGURES[bench] - {n for n, _ in fa}
        assert not missing, f"{bench} {name}: no {sorted(missing)} in {runs_a[name] / log}"
        assert fa == fb, f"{bench} {name}: the two runs differ"
        assert dict(fa) != nominal, f"{bench} {name}: same figures as the nominal part"
    first, second = (dict(figures(runs_a[s] / log)) for s in samples[:2])
    assert first != second, f"{bench}: two samples gave the same figures"


def test_trim_session_prints_repeat(two_runs):
    """The trim session's own operating-point prints (ngspice, 10 digits) repeat too."""
    (a, b), _ = two_runs
    for name in (n for n in run_folders(a, "trim") if "sample" in n):
        pa = figures(a / "spec" / "trim" / name / "trim.log", _PRINT)
        pb = figures(b / "spec" / "trim" / name / "trim.log", _PRINT)
        assert any(k == "v(inp)" for k, _ in pa), f"no operating-point prints in {name}"
        assert pa == pb, f"trim {name}: the session's prints differ between the runs"
