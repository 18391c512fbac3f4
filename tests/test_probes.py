"""clepipe.probes: schematic probes placed on an extracted-like netlist (renumbered and
split devices, channel ends swapped), and the failures it must raise."""
import pytest

from clepipe.probes import ProbeError, mos_devices, rewrite

SCHEMATIC = """
.subckt biquad1 vdd vss inp inn outp vns
xms1p inp vns vss vss sky130_fd_pr__nfet_01v8 w=1000 l=4 nf=100
xmp1p o1p vg1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=580 l=4
xrs1p o1p cm1 vss sky130_fd_pr__res_high_po w=0.35 l=267
.ends biquad1
"""
# Ms1p split in two and one half drawn with drain and source swapped; Mp1p renumbered;
# a shorted dummy that must not be taken
EXTRACTED = """
.subckt biquad1 vdd vss inp inn outp vns
X0 inp vns vss vss sky130_fd_pr__nfet_01v8 ad=1 w=500 l=4
X1 vss vns inp vss sky130_fd_pr__nfet_01v8 w=500
+ l=4
X2 o1p vg1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=580 l=4
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=4
X4 cm1 o1p vss sky130_fd_pr__res_high_po_0p35 l=267
.ends
"""
DECK = ("let a = @m.xdut.xq1.xms1p.msky130_fd_pr__nfet_01v8[id]\n"
        "let b = @m.xdut.xq1.xms1p.msky130_fd_pr__nfet_01v8[vdsat]\n"
        "let c = @m.xdut.xq1.xmp1p.msky130_fd_pr__pfet_01v8_lvt[id]\n")


@pytest.fixture
def schematic(tmp_path):
    path = tmp_path / "biquad1.spice"
    path.write_text(SCHEMATIC)
    return path


def test_schematic_netlist_leaves_the_deck_alone(schematic):
    assert rewrite(DECK, SCHEMATIC, schematic) == DECK


def test_currents_sum_the_parallel_devices(schematic):
    out = rewrite(DECK, EXTRACTED, schematic)
    assert ("let a = (@m.xdut.xq1.x0.msky130_fd_pr__nfet_01v8[id] + "
            "@m.xdut.xq1.x1.msky130_fd_pr__nfet_01v8[id])") in out
    assert "let b = @m.xdut.xq1.x0.msky130_fd_pr__nfet_01v8[vdsat]" in out
    assert "let c = (@m.xdut.xq1.x2.msky130_fd_pr__pfet_01v8_lvt[id])" in out
    assert "x3" not in out


def test_a_device_with_no_stand_in_raises(schematic):
    broken = EXTRACTED.replace("X2 o1p vg1 vdd vdd", "X2 o1p vg1 vdd o1p")
    with pytest.raises(ProbeError, match="xmp1p"):
        rewrite(DECK, broken, schematic)


def test_a_probe_of_no_schematic_device_raises(schematic):
    with pytest.raises(ProbeError, match="xnope"):
        rewrite("let z = @m.xdut.xq1.xnope.msky130_fd_pr__nfet_01v8[id]", EXTRACTED, schematic)


def test_continuation_lines_and_pins():
    devs = mos_devices(EXTRACTED, "biquad1")
    assert devs["x1"] == ("vss", "vns", "inp", "vss", "sky130_fd_pr__nfet_01v8")
    assert len(devs) == 4


def test_save_lines_list_every_finger(schematic):
    deck = ("save i(vdd)\n+ @m.xdut.xq1.xms1p.msky130_fd_pr__nfet_01v8[id]\n"
            "let a = @m.xdut.xq1.xms1p.msky130_fd_pr__nfet_01v8[id]\n")
    out = rewrite(deck, EXTRACTED, schematic).splitlines()
    assert out[1] == ("+ @m.xdut.xq1.x0.msky130_fd_pr__nfet_01v8[id] "
                      "@m.xdut.xq1.x1.msky130_fd_pr__nfet_01v8[id]")
    assert out[2].startswith("let a = (")


def test_a_resistor_probe_goes_inside_the_kit_wrapper_with_its_sign(schematic):
    out = rewrite("let r = @r.xdut.xq1.xrs1p.rbody[i]\n", EXTRACTED, schematic)
    assert out == "let r = (-1 * @r.xdut.xq1.x4.x0.rbody[i])\n"


# the same devices with wire resistance extracted: each pin on a piece NET__PIECE of its net
EXTRACTED_RC = """
.subckt biquad1 vdd vss inp inn outp vns
X0 inp__label2xt1 vns__label6xt3 vss__label1xt5 vss__label1xt6 sky130_fd_pr__nfet_01v8 w=500 l=4
X1 vss__label1xt7 vns vss__label1xt8 inp__w_1_2t4 sky130_fd_pr__nfet_01v8 w=500 l=4
X2 vss__label1xt9 vns__label6xt4 inp__w_1_2t5 vss sky130_fd_pr__nfet_01v8 w=500 l=4
X3 o1p__a_1_1t2 vg1__a_3_3t1 vdd__label0xt1 vdd__label0xt2 sky130_fd_pr__pfet_01v8_lvt w=580 l=4
X4 cm1__a_5_5t0 o1p__a_1_1t3 vss__label1xt10 sky130_fd_pr__res_high_po_0p35 l=267
Rw0 vss vss__label1xt5 0.5
.ends
"""


def test_rc_pieces_count_as_their_nets(schematic):
    out = rewrite(DECK, EXTRACTED_RC, schematic)
    # X1 has its body on inp, not vss: no stand-in
    assert ("let a = (@m.xdut.xq1.x0.msky130_fd_pr__nfet_01v8[id] + "
            "@m.xdut.xq1.x2.msky130_fd_pr__nfet_01v8[id])") in out
    assert "let c = (@m.xdut.xq1.x3.msky130_fd_pr__pfet_01v8_lvt[id])" in out
    assert (rewrite("let r = @r.xdut.xq1.xrs1p.rbody[i]\n", EXTRACTED_RC, schematic)
            == "let r = (-1 * @r.xdut.xq1.x4.x0.rbody[i])\n")
