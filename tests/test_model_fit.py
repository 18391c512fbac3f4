"""The model bench's fit on synthetic data: the cell fit recovers a known response, and the
closed-form cubic term recovers a known a3 from a time-domain run of the model's own cell
equations (scipy), with the bench's two tones and its phasor reading."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

_SPEC = importlib.util.spec_from_file_location(
    "model_bench", Path(__file__).resolve().parent.parent / "benches" / "model.py")
mb = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(mb)

CELL = dict(k=0.97, f0=2.72e6, q=0.544, fp=34e6)


def test_fit_recovers_a_known_cell():
    f = np.logspace(4, np.log10(30e6), 140)
    h = mb.cell_response(f, *CELL.values())
    (k, f0, q, fp), resid = mb.fit_cell(f, h, 1)
    assert resid < 1e-6
    assert k == pytest.approx(CELL["k"], rel=1e-6)
    assert f0 == pytest.approx(CELL["f0"], rel=1e-6)
    assert q == pytest.approx(CELL["q"], rel=1e-6)
    assert fp == pytest.approx(CELL["fp"], rel=1e-5)


def test_fit_refuses_a_response_it_cannot_describe():
    f = np.logspace(4, np.log10(30e6), 140)
    h = mb.cell_response(f, *CELL.values()) * (1 + 0.5j * f / 5e6)   # a zero it has no term for
    with pytest.raises(mb.SimError):
        mb.fit_cell(f, h, 1)


@pytest.mark.parametrize("a3", [2.35e6, -2.35e6])
def test_cubic_term_from_a_two_tone_run(a3):
    k, f0, q, fp = CELL.values()
    w0, wp = 2 * np.pi * f0, 2 * np.pi * fp
    amp = 100e-6

    def rhs(t, x):
        v, y, p = x
        u = amp * (np.sin(2 * np.pi * mb.F1 * t) + np.sin(2 * np.pi * mb.F2 * t))
        return [w0 * (u - y - (v + a3 * v**3) / q), w0 * v, wp * (k * y - p)]

    t_end = mb.T_SETTLE + mb.T_WINDOW
    t = np.linspace(0, t_end, 24001)
    sol = solve_ivp(rhs, (0, t_end), [0, 0, 0], t_eval=t, method="DOP853",
                    rtol=1e-10, atol=1e-16, max_step=0.25e-9)
    assert sol.success
    im3 = mb.phasors(sol.t, sol.y[2], [mb.FIM3])[0]
    got, angle = mb.a3_closed_form(k, f0, q, fp, -1j * amp, -1j * amp, im3)
    assert got == pytest.approx(a3, rel=0.02)
    assert abs(angle) < 3 or abs(abs(angle) - 180) < 3
