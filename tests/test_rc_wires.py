"""layout/rc_wires.py on small hand-solved networks: the vss drop from the reference's end to
the sinks' ends, a bank's series wiring resistance by plate and by side, a raw file's nodes,
and the failures it must raise."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import rc_wires  # noqa: E402

SCHEMATIC = """
.subckt biquad1 vss inp inn ga0
xnr1a xr1 vns sr1 vss sky130_fd_pr__nfet_01v8 w=10 l=4
xnr1b xr1 vns sr1 vss sky130_fd_pr__nfet_01v8 w=10 l=4
xnr1c xr1 vns sr1 vss sky130_fd_pr__nfet_01v8 w=10 l=4
xnr1d xr1 vns sr1 vss sky130_fd_pr__nfet_01v8 w=10 l=4
xrr1 sr1 vss vss sky130_fd_pr__res_high_po w=0.35 l=29 m=2
xms1p inp vns s1p vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4
xrd1p s1p vss vss sky130_fd_pr__res_high_po w=0.35 l=29 m=2
xms1n inn vns s1n vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4
xrd1n s1n vss vss sky130_fd_pr__res_high_po w=0.35 l=29 m=1
xma1p mp mn inp inp sky130_fd_pr__nfet_01v8_lvt w=1 l=1
xma1n mn mp inn inn sky130_fd_pr__nfet_01v8_lvt w=1 l=1
xcf inp inn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1
xcb0 inp n0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1
xs0 n0 ga0 inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends biquad1
"""

# vss: port -1- reference end -2- p1 -2- p2, and reference end -10- n1 (ohm)
# bank: Ma's sources are the drive points; inp: t1 -2- c1 -4- c2; inn: t1 -3- c1, and the
# switched unit's bottom n0 -5- switch, its other end on inn -7- t1
EXTRACTED = """* biquad1, extracted by Magic
.subckt biquad1 vss inp inn ga0
X0 sr1__a vss__r vss__b sky130_fd_pr__res_high_po_0p35 l=29
X1 s1p__a vss__p1 vss__b sky130_fd_pr__res_high_po_0p35 l=29
X2 vss__p2 s1p__b vss__b sky130_fd_pr__res_high_po_0p35 l=29
X3 s1n vss__n1 vss__b sky130_fd_pr__res_high_po_0p35 l=29
X4 mp mn inp__t1 inp__t1 sky130_fd_pr__nfet_01v8_lvt w=1 l=1
X5 mn mp inn__t1 inn__t1 sky130_fd_pr__nfet_01v8_lvt w=1 l=1
X6 inp__c1 inn__c1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X7 inp__c2 n0__a sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X8 n0__b ga0 inn__s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X9 mn mn mn mn sky130_fd_pr__nfet_01v8_lvt w=1 l=1
Rw0 vss vss__r 1
Rw1 vss__r vss__p1 2
Rw2 vss__p1 vss__p2 2
Rw3 vss__r vss__n1 10
Rw4 inp__t1 inp__c1 2
Rw5 inp__c1 inp__c2 4
Rw6 inn__t1 inn__c1 3
Rw7 n0__a n0__b 5
Rw8 inn__s inn__t1 7
Rw9 s1p__a s1p__b 1
Cw0 inp__c1 vss 1e-15
Rfloat0 mp 0 1e15
.ends biquad1
"""


@pytest.fixture
def files(tmp_path):
    sch, ex = tmp_path / "biquad1.spice", tmp_path / "biquad1_rc.spice"
    sch.write_text(SCHEMATIC)
    ex.write_text(EXTRACTED)
    return sch, ex


def test_vss_drop_by_hand(files):
    sch, ex = rc_wires.schematic(files[0]), rc_wires.Extracted(files[1])
    points, ratio = rc_wires.vss_points(ex, sch)
    assert ratio == pytest.approx(1.0)          # four 10 um units against one 40 um sink
    assert sorted(points["p"]) == ["vss__p1", "vss__p2"] and points["n"] == ["vss__n1"]
    v = rc_wires.vss_solve(ex, points, ratio, 1e-3)
    # 1 mA a leg (0.5 mA at each p end), 1 mA at the reference's end: 3 mA through 1 ohm
    assert v["vss__r"] == pytest.approx(3e-3)
    d, spread = rc_wires.drops(v, points)
    assert sorted(d["p"]) == pytest.approx([2e-3, 3e-3])
    assert d["n"] == pytest.approx([10e-3])
    assert spread == 0


def test_bank_series_resistance_by_hand(files):
    sch, ex = rc_wires.schematic(files[0]), rc_wires.Extracted(files[1])
    res, info = rc_wires.bank_resistance(ex, sch, "inp", "inn", codes=(0, 1))
    top, bottom, whole, a_side, b_side, c = res[0]
    # code 0: the fixed unit alone, 2 ohm to its top, 3 ohm from its bottom
    assert (top, bottom, whole) == pytest.approx((2, 3, 5))
    top, bottom, whole, a_side, b_side, c = res[1]
    # code 1: two equal units; tops: I through 2 ohm, I/2 through 4 ohm -> 3 ohm;
    # bottoms: I/2 through 3 ohm, I/2 through 5 + 7 ohm (the switch a short) -> 3.75 ohm
    assert (top, bottom, whole) == pytest.approx((3, 3.75, 6.75))
    assert (a_side, b_side) == pytest.approx((3, 3.75))
    assert c == pytest.approx(2 * 2e-15 * 10.15 ** 2)
    assert "2 drive points" in info               # the dummy X9 is no drive point


def test_a_missing_wire_path_fails(files):
    sch = rc_wires.schematic(files[0])
    files[1].write_text(EXTRACTED.replace("Rw8 inn__s inn__t1 7\n", ""))
    ex = rc_wires.Extracted(files[1])
    with pytest.raises(rc_wires.WireError, match="reach no ground"):
        rc_wires.bank_resistance(ex, sch, "inp", "inn", codes=(1,))


def test_a_netlist_without_wires_fails(files):
    files[1].write_text("\n".join(ln for ln in EXTRACTED.splitlines() if not ln.startswith("Rw")))
    with pytest.raises(rc_wires.WireError, match="no wire resistor"):
        rc_wires.Extracted(files[1])


def test_a_missing_sink_fails(files):
    sch = rc_wires.schematic(files[0])
    files[1].write_text(EXTRACTED.replace("X3 s1n vss__n1", "X3 s1x vss__n1"))
    with pytest.raises(rc_wires.WireError, match="xrd1n"):
        rc_wires.vss_points(rc_wires.Extracted(files[1]), sch)


def test_raw_nodes_under_the_instance(tmp_path):
    raw = tmp_path / "op.raw"
    raw.write_text("Title: x\nPlotname: Operating Point\nFlags: real\nNo. Variables: 3\n"
                   "No. Points: 1\nVariables:\n\t0\tv(xdut.xq1.vss__r)\tvoltage\n"
                   "\t1\tv(xdut.xq1.vss__p1)\tvoltage\n\t2\tv(inp)\tvoltage\n"
                   "Values:\n 0\t3.0e-03\n\t5.0e-03\n\t0.3\n")
    assert rc_wires.read_raw(raw, "xdut.xq1") == {"vss__r": 3e-3, "vss__p1": 5e-3}
