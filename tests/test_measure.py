"""Tests of clepipe.measure on synthetic responses generated inline."""
import numpy as np
import pytest
from scipy import signal

from clepipe.measure import (MeasureError, coherent_amplitudes, cutoff, desens_level, iip3,
                             integrate_rms, level_db, middlebrook, refer_noise, unity_gain)

FC = 2.8e6
F = np.logspace(3, 8, 501)                     # 100 points/decade, as an AC sweep
W = 2 * np.pi * F


def butter_mag(fc, f=F):
    b, a = signal.butter(4, 2 * np.pi * fc, analog=True)
    return np.abs(signal.freqs(b, a, worN=2 * np.pi * f)[1])


def test_cutoff_butterworth():
    assert cutoff(F, 0.93 * butter_mag(FC)) == pytest.approx(FC, rel=1e-3)


def test_level_db_butterworth():
    # 4th-order Butterworth: 10*log10(1 + (f/fc)^8) at 10 MHz.
    expect = 10 * np.log10(1 + (10e6 / FC) ** 8)
    assert level_db(F, butter_mag(FC), 10e6) == pytest.approx(expect, abs=0.01)


def test_cutoff_flat_raises():
    with pytest.raises(MeasureError, match="never falls"):
        cutoff(F, np.ones_like(F))


def _biquad(w0, qz, qp):
    s = 1j * W
    return np.abs((s**2 + w0 / qz * s + w0**2) / (s**2 + w0 / qp * s + w0**2))


@pytest.mark.parametrize("shape", ["notch", "peak"])
def test_cutoff_recrossing_raises(shape):
    if shape == "notch":      # in-band notch at 500 kHz that recovers, then the roll-off
        extra = _biquad(2 * np.pi * 500e3, qz=10.0, qp=0.7)
    else:                     # +26 dB peak at 2 fc (Butterworth -24 dB) rises back above -3 dB
        extra = _biquad(2 * np.pi * 2 * FC, qz=1.0, qp=20.0)
    with pytest.raises(MeasureError, match="crossings"):
        cutoff(F, butter_mag(FC) * extra)


def test_bad_input_raises():
    mag = butter_mag(FC)
    with pytest.raises(MeasureError):
        cutoff(F, np.where(F > 1e6, np.nan, mag))
    with pytest.raises(MeasureError):
        cutoff(F, mag, ref_freq=500.0)           # reference below the data
    with pytest.raises(MeasureError):
        level_db(F, mag, 2e8)                    # beyond the data


def test_white_noise_referred_and_integrated():
    s_in = (20e-9) ** 2 / 1.91e6                 # A^2/Hz: 20 nA rms over the band
    gain = 0.9 * butter_mag(FC)                  # output unit per A
    excluded = 3e-22 * gain**2 + 1e-24           # source resistors' share at the output
    out = s_in * gain**2 + excluded
    psd = refer_noise(F, out, excluded, gain)
    rms = integrate_rms(F, psd, 10e3, 1.92e6)
    assert rms == pytest.approx(np.sqrt(s_in * (1.92e6 - 10e3)), rel=5e-3)


def test_refer_noise_raises():
    gain = np.ones_like(F)
    with pytest.raises(MeasureError, match="exceeds"):
        refer_noise(F, np.full_like(F, 1e-20), np.full_like(F, 1.1e-20), gain)
    with pytest.raises(MeasureError):
        refer_noise(F, np.full_like(F, 1e-20), np.zeros(F.size - 1), gain)
    with pytest.raises(MeasureError):
        integrate_rms(F, np.full_like(F, 1e-20), 100.0, 1e6)   # band below the data


T_WIN = 2e-6                                     # one 500 kHz period


def jittered_time(n=20000, seed=1):
    """ngspice-like time points: step T/n jittered by +-40 %, a margin each side."""
    h = T_WIN / n
    k = np.arange(-100, n + 100)
    return np.sort(k * h + np.random.default_rng(seed).uniform(-0.4, 0.4, k.size) * h)


def test_coherent_amplitudes():
    t = jittered_time()
    x = (1e-3 + 100e-6 * np.sin(2 * np.pi * 10e6 * t + 0.3)
         + 60e-6 * np.cos(2 * np.pi * 19.5e6 * t + 1.1))
    amp = coherent_amplitudes(t, x, 0.0, T_WIN, [10e6, 19.5e6])
    assert amp == pytest.approx([100e-6, 60e-6], rel=5e-3)


def test_coherent_raises():
    t = jittered_time()
    x = np.sin(2 * np.pi * 10e6 * t)
    with pytest.raises(MeasureError, match="whole number"):
        coherent_amplitudes(t, x, 0.0, T_WIN, [10e6, 10.1e6])
    with pytest.raises(MeasureError, match="outside"):
        coherent_amplitudes(t, x, 0.0, 2 * T_WIN, [10e6])


def test_iip3_cubic():
    # y = x - k x^3 with two tones of peak A: IM3 at 2f1 - f2 = (3/4) k A^3, so
    # IIP3 = sqrt(4 / (3k)). k set for a 5 mA IIP3, tones as in the spec.
    k, a = 4 / (3 * 5e-3**2), 100e-6
    t = jittered_time()
    x = a * (np.sin(2 * np.pi * 10e6 * t) + np.sin(2 * np.pi * 19.5e6 * t + 0.7))
    im3 = coherent_amplitudes(t, x - k * x**3, 0.0, T_WIN, [500e3])[0]
    assert iip3(a, im3, 1.0) == pytest.approx(np.sqrt(4 / (3 * k)), rel=0.02)
    with pytest.raises(MeasureError):
        iip3(a, 0.0, 1.0)


# ---- loop gain: a two-pole loop T = A0 / ((1 + s/p1)(1 + s/p2)), the second pole being the
# gate's loading of the sense side: A = A0 / (1 + s/p1) behind Zs = R, gate side Zg = 1/(sC),
# so T = A Zg / (Zs + Zg) and p2 = 1/(RC). Tv and Ti follow clepipe.loops' conventions.
A0, P1, P2 = 1000.0, 2 * np.pi * 2e3, 2 * np.pi * 5e6
FL = np.logspace(0, 9, 451)                    # 50 points/decade, as the cmfb bench


def two_pole(a0=A0, f=FL):
    s = 2j * np.pi * f
    a = a0 / (1 + s / P1)
    zs, zg = 1.0, P2 / s                       # R = 1, C = 1/P2
    return a * zg / (zs + zg), a + zs / zg, (1 + a) * zg / zs


def test_middlebrook_combines_the_two_injections():
    t, tv, ti = two_pole()
    assert np.allclose(middlebrook(tv, ti), t, rtol=1e-9)
    assert not np.allclose(tv, t, rtol=1e-2)   # the voltage injection alone is off


def test_unity_gain_two_pole():
    t, tv, ti = two_pole()
    w = np.sqrt(-P1 * P1 / 2 - P2 * P2 / 2 + np.sqrt((P1 * P1 + P2 * P2) ** 2 / 4
                                                        + (A0 ** 2 - 1) * P1 * P1 * P2 * P2))
    pm = 180 - np.degrees(np.arctan(w / P1) + np.arctan(w / P2))
    ugf, margin = unity_gain(FL, middlebrook(tv, ti))
    assert ugf == pytest.approx(w / (2 * np.pi), rel=2e-3)
    assert margin == pytest.approx(pm, abs=0.1)
    # the voltage injection alone is off by more than 5 deg at the crossing
    k = np.argmin(np.abs(FL - ugf))
    assert abs(np.degrees(np.angle(tv[k] / t[k]))) > 5


def test_unity_gain_unwraps_past_minus_180():
    # a third pole at 2 MHz: the phase passes -180 deg before |T| = 1, so PM < 0
    t = two_pole(a0=1e5)[0] / (1 + 2j * np.pi * FL / (2 * np.pi * 2e6))
    assert unity_gain(FL, t)[1] < 0


def test_unity_gain_raises():
    t = two_pole()[0]
    with pytest.raises(MeasureError, match="not positive"):
        unity_gain(FL, -t)                     # positive feedback, or a sign slip
    with pytest.raises(MeasureError, match="below 1"):
        unity_gain(FL, two_pole(a0=0.5)[0])
    with pytest.raises(MeasureError, match="never crosses"):
        unity_gain(FL[:200], t[:200])          # sweep ends before the crossing
    s = 2j * np.pi * FL
    w0 = 2 * np.pi * 20e6                      # a resonance past the crossing comes back above 1
    peak = (s**2 + w0 / 1.0 * s + w0**2) / (s**2 + w0 / 300 * s + w0**2)
    with pytest.raises(MeasureError, match="crossings"):
        unity_gain(FL, t * peak)
    with pytest.raises(MeasureError):
        middlebrook(np.where(FL > 1e6, np.nan, t), t)


def test_unity_gain_refuses_right_half_plane_poles():
    # a pole pair at 30 kHz with negative damping: |T| falls, the phase rises toward +180
    s = 2j * np.pi * FL
    w1 = 2 * np.pi * 30e3
    pair = w1**2 / (s**2 - w1 / 2 * s + w1**2)
    t = 1e4 * pair / (1 + s / (2 * np.pi * 5e6))
    with pytest.raises(MeasureError, match="right-half-plane"):
        unity_gain(FL, t)
    # and with a lead that carries the phase past +180 deg (as cmfb1 at ss_cold)
    with pytest.raises(MeasureError, match="right-half-plane"):
        unity_gain(FL, t * (1 + s / (2 * np.pi * 100e3)) / (1 + s / (2 * np.pi * 1e6)))


def test_desens_level_power_law_exact():
    # a drop growing as A^2 (compression by a blocker): 1 dB at A = 0.6 exactly
    amps = np.array([0.1, 0.2, 0.4, 0.7, 1.0, 1.5])
    drops = (amps / 0.6) ** 2
    assert desens_level(amps, drops) == pytest.approx(0.6, rel=1e-12)


def test_desens_level_linear_from_zero():
    # a rise before the fall (negative drop): linear between the bracketing steps
    assert desens_level([0.5, 1.0, 2.0], [-0.2, -0.1, 1.9]) == pytest.approx(1.55)


def test_desens_level_raises():
    with pytest.raises(MeasureError, match="never drops"):
        desens_level([0.1, 0.2, 0.4], [0.01, 0.05, 0.2])
    with pytest.raises(MeasureError, match="first step"):
        desens_level([0.1, 0.2], [1.5, 3.0])
    with pytest.raises(MeasureError, match="increasing"):
        desens_level([0.2, 0.1], [0.5, 1.5])
    with pytest.raises(MeasureError, match="NaN"):
        desens_level([0.1, 0.2], [0.5, np.nan])
