"""Short tests of the ngspice session runner (needs ngspice on PATH)."""
import numpy as np
import pytest

from clepipe.spice import Session, SimError, mismatch_sample, rescap


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return tmp_path


RC = """
v1 a 0 dc {vdd} ac 1
r1 a b 1k
c1 b 0 1n
"""


def test_ac_data_is_complex_and_on_the_sweep(signoff_env):
    with Session(RC, "rc") as s:
        s.op()
        d = s.data("ac dec 10 1k 1meg", ["v(b)"])
    f, vb = d["scale"], d["v(b)"]
    assert len(f) == 31 and np.iscomplexobj(vb)
    expect = 1 / (1 + 2j * np.pi * f * 1e-6)
    assert np.allclose(vb, expect, rtol=1e-6)


def test_ngspice_error_voids_the_run(signoff_env):
    with pytest.raises(SimError):
        with Session(RC, "bad") as s:
            s.cmd("print v(nonexistent_node)")


def test_unknown_model_voids_the_run(signoff_env):
    with pytest.raises(SimError):
        with Session(RC + "x1 a 0 0 no_such_subckt\n", "nomodel") as s:
            s.op()


def test_missing_header_is_an_error(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SimError):
        Session(RC, "noenv")


@pytest.mark.parametrize("line, sample", [(".param MC_MM_SWITCH=1", True),
                                          (".param MC_MM_SWITCH=0", False),
                                          (".param  mc_mm_switch = 1 ", True),
                                          ("* no switch", None)])
def test_mismatch_sample_reads_the_header(signoff_env, line, sample):
    (signoff_env / "header.spice").write_text(f"* tt sample 3\n{line}\n.param vdd=1.8\n")
    if sample is None:
        with pytest.raises(SimError):
            mismatch_sample()
    else:
        assert mismatch_sample() is sample


KIT = "/opt/pdk/sky130A/libs.tech/combined/rescap"


@pytest.mark.parametrize("files, corner", [
    (["res_high__cap_high.spice", "res_high__cap_high__lin.spice"], "high"),
    (["res_low__cap_low.spice", "res_low__cap_low__lin.spice"], "low"),
    (["res_typical__cap_typical.spice"], "typical"),
    ([], None),                                                  # names none
    (["res_high__cap_low.spice"], None),                         # R and C apart
    (["res_high__cap_high.spice", "res_low__cap_low.spice"], None)])
def test_rescap_reads_the_header(signoff_env, files, corner):
    """The trim bench's samples choose what to measure from the corner's passives (design
    review R40): a header that does not name one of the three fails the run."""
    lines = "".join(f".include {KIT}/{f}\n" for f in files)
    (signoff_env / "header.spice").write_text(f"* ss_cold sample 1\n{lines}.param vdd=1.7\n")
    if corner is None:
        with pytest.raises(SimError):
            rescap()
    else:
        assert rescap() == corner
