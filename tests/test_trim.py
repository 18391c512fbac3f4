"""Tests of the production trim against a synthetic 4th-order Butterworth.

fc(code) = fc_nom * sqrt(C_nom / (C_fix + code*C_u)), C_fix = 0.70, C_u = 0.025,
C_nom = 1. fc_nom is set from the continuous code x at which fc(x) = 2.8 MHz.
"""
import numpy as np
import pytest
from scipy import signal

from clepipe.trim import (F_CUT, F_LOW, TARGET_DB, TrimError, TrimSaturated, ratio_db, trim,
                          trim_or_end)

C_FIX, C_U = 0.70, 0.025


class Part:
    """A filter whose true trim setting is the continuous code x; counts reads."""

    def __init__(self, x, reverse=False, drop=()):
        self.fc_nom = F_CUT * np.sqrt(C_FIX + x * C_U)
        self.reverse, self.drop, self.reads = reverse, drop, []

    def fc(self, code):
        return self.fc_nom / np.sqrt(C_FIX + code * C_U)

    def __call__(self, code):
        self.reads.append(code)
        f = np.array([10e3, F_LOW, 1e6, F_CUT, 10e6])
        b, a = signal.butter(4, 2 * np.pi * self.fc(code), analog=True)
        amp = 0.95 * np.abs(signal.freqs(b, a, worN=2 * np.pi * f)[1])
        out = [(fi, ai) for fi, ai in zip(f, amp) if fi not in self.drop]
        return out[::-1] if self.reverse else out


def test_known_code():
    part = Part(12.0)
    res = trim(part)
    assert res.code == 12
    assert len(part.reads) == len(set(part.reads)) == len(res.codes_read) <= 6
    assert res.ratio_k_db >= TARGET_DB > res.ratio_k1_db


@pytest.mark.parametrize("x", [7.3, 20.7])
def test_reading_order_does_not_matter(x):
    fwd, rev = trim(Part(x)), trim(Part(x, reverse=True))
    assert fwd == rev and fwd.code == round(x)


def test_missing_reading_raises():
    with pytest.raises(TrimError, match="2.8e\\+06 Hz"):
        trim(Part(12.0, drop=(F_CUT,)))


@pytest.mark.parametrize("base", [0, 12, 30])
@pytest.mark.parametrize("frac", [0.25, 0.4, 0.6, 0.75])
def test_nearest_code(base, frac):
    res = trim(Part(base + frac))
    assert res.code == (base if frac < 0.5 else base + 1)


@pytest.mark.parametrize("x, end", [(-0.3, 0), (-5.0, 0), (31.3, 31), (40.0, 31)])
def test_saturated_code_raises(x, end):
    part = Part(x)
    with pytest.raises(TrimSaturated, match=f"even at code {end}") as info:
        trim(part)
    assert info.value.end == end
    assert info.value.codes_read == part.reads
    ratio = ratio_db(Part(x)(end))
    assert info.value.ratio_db == pytest.approx(ratio)
    assert (ratio < TARGET_DB) if end == 0 else (ratio > TARGET_DB)


@pytest.mark.parametrize("x, end", [(-5.0, 0), (40.0, 31)])
def test_bench_measures_a_saturated_part_at_its_end(x, end):
    res = trim_or_end(Part(x))
    assert res.saturated and res.code == end == res.k and res.ratio_k1_db is None


def test_bench_trim_of_a_good_part():
    assert trim_or_end(Part(12.0)) == trim(Part(12.0))
    assert not trim_or_end(Part(12.0)).saturated


@pytest.mark.parametrize("part", [
    Part(12.0, drop=(F_CUT,)),                                           # missing reading
    lambda c: [(F_LOW, 1.0), (F_CUT, float("nan"))],                     # NaN
    lambda c: [(F_LOW, 1.0), (F_CUT, 0.5), (F_CUT, 0.5)],                # count
    lambda c: [(F_LOW, 1.0), (F_CUT, 10 ** ((TARGET_DB + 0.5 if c == 13 else _falling(c)) / 20))],
], ids=["missing", "nan", "count", "order"])
def test_bench_trim_still_raises_on_bad_readings(part):
    with pytest.raises(TrimError) as info:
        trim_or_end(part)
    assert not isinstance(info.value, TrimSaturated)


def _falling(c):
    """Ratio falling 0.25 dB per code through the target near code 12.4."""
    return TARGET_DB + 0.25 * (12.4 - c)


@pytest.mark.parametrize("ratio", [
    lambda c: TARGET_DB + 0.5 if c == 13 else _falling(c),   # code 13 jumps back up
    lambda c: _falling(c & ~4),                              # bit 2 stuck open
], ids=["jump-back", "stuck-bit"])
def test_non_monotonic_raises(ratio):
    read = lambda c: [(F_LOW, 1.0), (F_CUT, 10 ** (ratio(c) / 20))]
    with pytest.raises(TrimError, match="not falling"):
        trim(read)


def test_ratio_db():
    pairs = [(F_CUT * 1.0005, 0.5), (10e3, 1.0), (F_LOW, 1.0)]   # 0.05 % off still matches
    assert ratio_db(pairs) == pytest.approx(20 * np.log10(0.5))
    for bad in ([(F_LOW, 1.0), (F_CUT, 0.5), (F_CUT, 0.5)],     # duplicated
                [(F_LOW, 1.0), (F_CUT * 1.002, 0.5)],           # 0.2 % off: missing
                [(F_LOW, 0.0), (F_CUT, 0.5)]):                   # non-positive
        with pytest.raises(TrimError):
            ratio_db(bad)
