"""layout/legcap.py on a hand-written netlist (tests/cases/legcap_min.spice): the switches'
merging at a code, the off bottom plates in series with their MIMs, the MIM values left out,
and the accounting's sums, each against figures worked out by hand."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("legcap", ROOT / "layout" / "legcap.py")
legcap = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(legcap)

CASE = ROOT / "tests" / "cases" / "legcap_min.spice"
CM = legcap.mim_fF(10, 10)      # a C1 plate
CM2 = legcap.mim_fF(20, 20)     # a C2 plate
CM12 = legcap.mim_fF(12, 12)    # a sense plate


def series(a, b):
    return a * b / (a + b)


@pytest.fixture(scope="module")
def case():
    nl = legcap.parse(CASE.read_text(), str(CASE))
    return nl, legcap.bank_nodes(nl)


def test_mim_model_value():
    # 2.0 fF/um2 and 0.19 fF/um on the plate less 0.025 um a side
    assert legcap.mim_fF(27.9, 27.9) == pytest.approx(2.0 * 27.875**2 + 0.19 * 4 * 27.875)
    assert legcap.mim_fF(27.9, 27.9) == pytest.approx(1575.2, abs=0.05)


def test_bank_nodes_found(case):
    nl, banks = case
    got = {b.node: (b.top, b.leg, b.bank, b.bit) for b in banks}
    assert got == {"n1a0": ("inp", "inn", "C1", 0), "n1a1a": ("inp", "inn", "C1", 1),
                   "n1a1b": ("inn", "inp", "C1", 1), "n2b0a": ("mp", "mn", "C2", 0),
                   "n2b0b": ("mn", "mp", "C2", 0)}


def test_code0_off_plates_in_series(case):
    nl, banks = case
    c = legcap.per_leg(nl, banks, 0)
    # n1a0: MIM + 6 fF line to inp, 20 fF to vss, 5 fF to inn (the partner, driven alike)
    inp = 100 + (CM + 6) * 20 / (CM + 31) + series(CM + 9, 30)
    inn = 90 + 5 * 20 / (CM + 31) + series(CM + 6, 40)
    assert c["inp"] == pytest.approx(inp, rel=1e-12)
    assert c["inn"] == pytest.approx(inn, rel=1e-12)
    assert c["mp"] == pytest.approx(50 + series(CM2, 10), rel=1e-12)
    assert c["mn"] == pytest.approx(50 + series(CM2, 12), rel=1e-12)
    # the sense MIMs to cm1 are left out, their 3 and 4 fF lines are not
    assert c["o1p"] == pytest.approx(28) and c["o1n"] == pytest.approx(24)


def test_code1_bit0_merged(case):
    nl, banks = case
    c = legcap.per_leg(nl, banks, 1)
    # n1a0 joins inn: its 20 fF to vss goes to inn, its 5 fF to inn is shorted
    assert c["inp"] == pytest.approx(100 + series(CM + 9, 30), rel=1e-12)
    assert c["inn"] == pytest.approx(110 + series(CM + 6, 40), rel=1e-12)
    # C2 bit 0 halves both on: each bottom plate on the other leg
    assert c["mp"] == pytest.approx(62) and c["mn"] == pytest.approx(60)


def test_code3_all_on(case):
    nl, banks = case
    c = legcap.per_leg(nl, banks, 3)
    assert c["inp"] == pytest.approx(140) and c["inn"] == pytest.approx(140)


def test_table_columns(case):
    nl, banks = case
    rows = {(r["pair"], r["code"]): r for r in legcap.leg_table(nl, banks, [0, 3])}
    r = rows[("X", 0)]
    assert r["offp"] == pytest.approx((CM + 6) * 20 / (CM + 31) + series(CM + 9, 30))
    assert r["diff"] == pytest.approx(100 * (r["cp"] - r["cn"]) / ((r["cp"] + r["cn"]) / 2))
    assert rows[("X", 3)]["diff"] == pytest.approx(0, abs=1e-12)
    # the m3-m4 estimate of a 12 um plate is 3 fF (the smaller line)
    o = rows[("OUT1", 0)]
    assert (o["parp"], o["parn"]) == (pytest.approx(3), pytest.approx(3))
    assert o["diff_nopar"] == pytest.approx(100 * (25 - 21) / 23)


def test_accounting_sums(case):
    nl, _ = case
    a = legcap.accounting(nl)
    assert a["total"] == pytest.approx(487)
    assert a["parallel"] == pytest.approx(7 + 6 + 9 + 6 + 3 + 4)
    assert a["wiring"] == pytest.approx(487 - 35)
    assert a["m34"] == pytest.approx(4 * 6 + 2 * 3)
    assert a["mim"] == pytest.approx(4 * CM + 2 * CM2 + 2 * CM12)
    assert (a["dummies"], a["dummy_fF"]) == (1, pytest.approx(CM))


@pytest.mark.parametrize("line", ["R1 inp inn 1k", "D1 vss inp sky130_fd_pr__diode_pw2nd_05v5",
                                  "X1 inp inn sky130_fd_pr__unknown w=1",
                                  "C99 inp vss 1.2x", ".include other.spice",
                                  "X1 inp inn sky130_fd_pr__cap_mim_m3_2 w=10 l=10"])
def test_unread_line_fails(line):
    with pytest.raises(legcap.NetlistError):
        legcap.parse(CASE.read_text() + line + "\n")


def test_cli(tmp_path, capsys):
    assert legcap.main([str(CASE)]) == 0
    out = capsys.readouterr().out
    assert "| X (inp/inn) | 0 |" in out and "| every C line" in out
    assert legcap.main([str(tmp_path / "none.spice")]) == 2
    bad = tmp_path / "bad.spice"
    bad.write_text(CASE.read_text().replace("o1n", "o1x"))
    assert legcap.main([str(bad)]) == 2
