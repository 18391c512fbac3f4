"""Tests of clepipe.loops: the netlist break, and Middlebrook's method on a synthetic loop
in ngspice against its loop gain worked out by nodal analysis (needs ngspice on PATH)."""
import numpy as np
import pytest

from clepipe.loops import Loop, break_loops, inject
from clepipe.measure import middlebrook, unity_gain
from clepipe.spice import Session, SimError

SCHEMATIC = """* two blocks
.subckt amp vdd vss inp
+ out
xr1 out cm vss sky130_fd_pr__res_high_po w=0.35 l=10
xe1a na cm tl vss sky130_fd_pr__nfet_01v8 w=10 l=1
xe1b out vss tl vss sky130_fd_pr__nfet_01v8 w=10 l=1
xe1c na na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4
.ends amp
.subckt other a cm
xo1 a cm a a sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
"""

# Magic-style flat extraction: numbered devices, a parameter line continued with '+'
EXTRACTED = """.subckt amp vdd vss inp out
X0 na cm tl vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.6 as=2.9 ps=20.6
+ w=10 l=1
* a comment between
X1 cm out vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
M2 vg
+ cm
+ vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
R3 cm out 1k
.ends
"""


def test_break_schematic():
    out = break_loops(SCHEMATIC, [Loop("a", "amp", "cm")])
    assert "xe1a na cm_brk tl vss sky130_fd_pr__nfet_01v8 w=10 l=1" in out
    assert "xr1 out cm vss" in out                       # not a MOS line
    assert "xo1 a cm a a" in out                         # another subckt
    lines = out.splitlines()
    ends = lines.index(".ends amp")
    assert "vbrk_a cm cm_brk dc 0 ac 0" in lines[:ends]
    assert "ibrk_a 0 cm_brk dc 0 ac 0" in lines[:ends]
    assert lines.index("vbrk_a cm cm_brk dc 0 ac 0") > lines.index("+ out")


def test_break_extracted_with_continuations():
    out = break_loops(EXTRACTED, [Loop("a", "amp", "cm", gates=2)])
    assert "X0 na cm_brk tl vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.6 as=2.9 ps=20.6 w=10 l=1" in out
    assert "M2 vg cm_brk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1" in out
    assert "X1 cm out vss vss" in out                    # cm on its drain stays
    assert "+" not in "".join(line[:1] for line in out.splitlines())
    assert "* a comment between" in out


@pytest.mark.parametrize("loop, match", [
    (Loop("a", "amp", "cm"), "2 gates"),                 # extracted: two gates, one expected
    (Loop("a", "amp", "nowhere"), "0 gates"),
    (Loop("a", "nosuch", "cm"), "no subckt"),
])
def test_break_refuses(loop, match):
    with pytest.raises(SimError, match=match):
        break_loops(EXTRACTED, [loop])


def test_break_refuses_existing_net_and_wrapped_device():
    with pytest.raises(SimError, match="already exists"):
        break_loops(SCHEMATIC.replace("xr1 out cm", "xr1 out cm_brk"), [Loop("a", "amp", "cm")])
    wrapped = SCHEMATIC + ".subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1\n.ends\n"
    with pytest.raises(SimError, match="not a kit device"):
        break_loops(wrapped, [Loop("a", "amp", "cm")])


# ---- a synthetic loop in ngspice. A stand-in "nfet" (gate capacitance CG to its source,
# transconductance GM1) senses node sn; its drain o1 (R1 || C1) drives a non-inverting
# stage into o2 (R2 || C2), which returns to sn through RF with RG || CS to ground: negative
# feedback, with the sense side's impedance comparable to the gate's near the crossing.
GM1, R1, C1 = 1e-3, 100e3, 159e-12
GM2, R2, C2 = 1e-4, 10e3, 1e-12
RF, RG, CS, CG = 100e3, 100e3, 0.2e-12, 1e-12
STANDIN = f"""
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
cg g s {CG:g}
g1 d s g s {GM1:g}
.ends
"""
LOOP = f"""
.subckt syn o2
x1 o1 sn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
r1 o1 0 {R1:g}
c1 o1 0 {C1:g}
g2 0 o2 o1 0 {GM2:g}
r2 o2 0 {R2:g}
c2 o2 0 {C2:g}
rf o2 sn {RF:g}
rg sn 0 {RG:g}
cs sn 0 {CS:g}
.ends
"""


def nodal(f):
    """T = -v(sn)/vt with the stand-in's control driven by vt and its CG left on sn."""
    out = []
    for w in 2 * np.pi * f:
        y1, y2 = 1 / R1 + 1j * w * C1, 1 / R2 + 1j * w * C2
        # unknowns o1, o2, sn; right-hand side per unit vt
        a = np.array([[y1, 0, 0],
                      [-GM2, y2 + 1 / RF, -1 / RF],
                      [0, -1 / RF, 1 / RF + 1 / RG + 1j * w * (CS + CG)]])
        o1, o2, sn = np.linalg.solve(a, [-GM1, 0, 0])
        out.append(-sn)
    return np.array(out)


def test_middlebrook_on_a_synthetic_loop(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(STANDIN)
    cells = tmp_path / "cells.spice"
    cells.write_text(break_loops(LOOP, [Loop("t", "syn", "sn")]))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)   # the bench's own copy is used
    with Session("xsyn out syn\n", "syn", netlist=cells) as s:
        s.op()
        f, tv, ti = inject(s, Loop("t", "syn", "sn"), "xsyn", "dec 50 1 1g")
    t, expect = middlebrook(tv, ti), nodal(f)
    assert np.allclose(t, expect, rtol=1e-6)
    ugf, pm = unity_gain(f, t)
    ugf_x, pm_x = unity_gain(f, expect)
    assert ugf == pytest.approx(ugf_x, rel=1e-6) and pm == pytest.approx(pm_x, abs=1e-4)
    # the voltage injection alone misreads this loop's phase at the crossing
    k = np.argmin(np.abs(f - ugf))
    assert abs(np.degrees(np.angle(tv[k] / t[k]))) > 1
