"""The layout build's antenna check (layout/antenna.tcl and make antenna-check).

Two tiny layouts are drawn here with Magic in a temporary folder: an nfet (W 1 um, L 0.15 um)
whose gate goes by poly, li and metal 1 to a metal-1 wire 200 um long and 0.5 um wide (sidewall
ratio about 960 against the kit's 400 at metal 1), and the same with the kit's antenna diode
(sky130_fd_pr__diode_pw2nd_05v5 from the kit's device generator) on the wire. The check must
report the first (one violation, exit 1 from the script, make fails) and pass the second (no
violation, exit 0); it must fail when it cannot run (no GDS, no such cell). The planted case:
tests/faults/no_ga0_diode.patch (a deliberate test bug) leaves bank gate line ga0's diode out
of the core's layout script in a copy of the project, and that copy's `make layout` must fail
on ga0. Magic, make, patch and the kit (PDK_ROOT) are needed: without them these tests fail.
"""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "antenna.tcl"
COUNT = re.compile(r"^antenna violations = (\d+)$", re.M)
TIMEOUT = 120  # each Magic run here takes under a second

# The wire runs to x = 200 um; with DIODE=1 the kit's diode sits at its end, strapped on metal 1.
DRAW = r"""
load anttest -silent
tech unlock *
proc r {layer x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um; paint $layer }
r nfet   0 0 0.15 1
r ndiff -0.5 0 0 1
r ndiff  0.15 0 0.65 1
r poly   0 -0.13 0.15 0
r poly   0 1 0.15 1.5
r poly  -0.09 1.5 0.24 1.83
r pc    -0.01 1.58 0.16 1.75
r li    -0.01 1.5 0.16 1.9
r mcon  -0.01 1.66 0.16 1.83
r m1    -0.1 1.6 200 2.1
if {$env(DIODE)} {
    box 199um 10um 199um 10um
    magic::gencell sky130::sky130_fd_pr__diode_pw2nd_05v5 d1 w 0.45 l 0.45
    select cell d1
    lassign [box values] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2 * 0.005}]; set yc [expr {($y1 + $y2) / 2 * 0.005}]
    select clear
    r m1 [expr {$xc - 0.2}] 1.6 [expr {$xc + 0.2}] $yc
}
gds write anttest.gds
quit -noprompt
"""


@pytest.fixture(scope="module")
def magicrc():
    assert shutil.which("magic"), "magic is not on PATH: this test cannot run, so it fails"
    assert shutil.which("make"), "make is not on PATH: this test cannot run, so it fails"
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set: this test cannot run, so it fails"
    rc = Path(pdk) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    assert rc.is_file(), f"no {rc}: this test cannot run, so it fails"
    return rc


def magic(rc, script, cwd, env=None):
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                          cwd=cwd, env={**os.environ, **(env or {})}, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=TIMEOUT)


@pytest.fixture(scope="module")
def layouts(magicrc, tmp_path_factory):
    """anttest.gds without and with the diode: {0: path, 1: path}."""
    out = {}
    for diode in (0, 1):
        d = tmp_path_factory.mktemp(f"draw{diode}")
        (d / "draw.tcl").write_text(DRAW)
        r = magic(magicrc, d / "draw.tcl", d, {"DIODE": str(diode)})
        gds = d / "anttest.gds"
        assert gds.is_file() and gds.stat().st_size > 0, r.stdout + r.stderr
        out[diode] = gds
    return out


def check(rc, gds, top, work):
    """The script alone: (exit status, output, the count or None)."""
    r = magic(rc, SCRIPT, ROOT, {"ANT_GDS": str(gds), "ANT_TOP": top, "ANT_WORK": str(work)})
    text = r.stdout + r.stderr
    counts = COUNT.findall(text)
    assert len(counts) <= 1, text
    return r.returncode, text, int(counts[0]) if counts else None


def make_check(gds, top, tmp):
    return subprocess.run(["make", "--no-print-directory", "antenna-check", f"ANT_GDS={gds}",
                           f"ANT_TOP={top}", f"ANT_WORK={tmp / 'work'}",
                           f"ANT_REPORT={tmp / 'report.txt'}"],
                          cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                          timeout=TIMEOUT)


def test_wire_without_diode_fails(magicrc, layouts, tmp_path):
    code, text, n = check(magicrc, layouts[0], "anttest", tmp_path / "work")
    assert n is not None and n >= 1, text
    assert code == 1, text
    assert "antennacheck finished." in text
    assert re.search(r"^antenna violation 1: net \S+, 1 gate tiles in \(0\.000 0\.000\) "
                     r"\(0\.150 1\.000\) um, .*plane metal1$", text, re.M), text
    m = make_check(layouts[0], "anttest", tmp_path)
    assert m.returncode != 0, m.stdout + m.stderr
    assert "antenna check FAILED" in m.stdout + m.stderr


def test_wire_with_kit_diode_passes(magicrc, layouts, tmp_path):
    code, text, n = check(magicrc, layouts[1], "anttest", tmp_path / "work")
    assert n == 0, text
    assert code == 0, text
    assert "antennacheck finished." in text
    m = make_check(layouts[1], "anttest", tmp_path)
    assert m.returncode == 0, m.stdout + m.stderr
    assert "antenna violations = 0" in (tmp_path / "report.txt").read_text()


@pytest.mark.parametrize("case", ["missing GDS", "missing cell"])
def test_check_that_cannot_run_fails(magicrc, layouts, tmp_path, case):
    gds, top = {"missing GDS": (tmp_path / "none.gds", "anttest"),
                "missing cell": (layouts[0], "nosuchcell")}[case]
    code, text, n = check(magicrc, gds, top, tmp_path / "work")
    assert code == 2, text
    assert n is None, text
    assert "antenna check error" in text
    m = make_check(gds, top, tmp_path)
    assert m.returncode != 0, m.stdout + m.stderr


def test_core_without_one_diode_fails_make_layout(magicrc, tmp_path):
    assert shutil.which("patch"), "patch is not on PATH: this test cannot run, so it fails"
    copy = tmp_path / "clepipe"
    copy.mkdir()
    shutil.copy(ROOT / "Makefile", copy / "Makefile")
    shutil.copytree(ROOT / "layout", copy / "layout")
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "no_ga0_diode.patch")],
                   cwd=copy, check=True, capture_output=True)
    r = subprocess.run(["make", "--no-print-directory", "layout"], cwd=copy,
                       stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    report = (copy / "build" / "layout" / "antenna.txt").read_text()
    assert r.returncode != 0, r.stdout + r.stderr
    counts = COUNT.findall(report)
    assert len(counts) == 1 and int(counts[0]) >= 1, report
    assert re.search(r"^antenna violation \d+: net \S*ga0", report, re.M), report
    assert not (copy / "build" / "layout" / "biquad1.gds").exists()
