"""Production cut-off trim, run at 27 C and 1.8 V.

The bank capacitance is C = C_fix + code*C_u, so the cut-off falls as the code
rises. Five binary decisions, MSB first, find the largest code k whose 2.8 MHz
output is still at or above TARGET_DB relative to 200 kHz (cut-off >= 2.8 MHz).
That leaves the true setting anywhere in k..k+1, a step of 3.0..3.6 % near
code 0; so k and k+1 are compared and the one nearer the target kept
(design review R3). A saturated code, or readings that do not fall with the
code, fail the part (R2, R7). A saturated part is refused with TrimSaturated,
which names the end of the range it reached, so that a bench can still measure
it there and fail its rows (design review R14); any other TrimError is a bad
reading and says nothing of the part.
"""
from dataclasses import dataclass

import numpy as np

TARGET_DB = -3.0103
F_LOW = 200e3
F_CUT = 2.8e6
BITS = 5
_MATCH = 1e-3          # a reading is taken as F_LOW or F_CUT within 0.1 %
_TOP = (1 << BITS) - 1


class TrimError(Exception):
    """The part cannot be trimmed from these readings."""


class TrimSaturated(TrimError):
    """The readings are good, but no code reaches the target: the cut-off is below
    F_CUT even at code 0 (end 0) or above it even at the top code (end _TOP). The part is
    not programmed; end, its ratio and the codes read say where the search stopped."""

    def __init__(self, end, ratio_db, codes_read):
        self.end = end
        self.ratio_db = ratio_db
        self.codes_read = list(codes_read)
        side = "below" if end == 0 else "above"
        super().__init__(f"cut-off {side} {F_CUT:.4g} Hz even at code {end} ({ratio_db:.3f} dB)")


@dataclass(frozen=True)
class TrimResult:
    code: int              # code to program
    k: int                 # largest code with ratio >= TARGET_DB
    ratio_k_db: float      # ratio read at k
    ratio_k1_db: float | None   # ratio read at k+1 (None when k is the top code)
    codes_read: list       # codes in the order they were read
    saturated: bool = False     # True only where a bench measures a refused part at its end


def ratio_db(readings):
    """20*log10(A(F_CUT)/A(F_LOW)) from (frequency_hz, amplitude) pairs in any order."""
    found = {F_LOW: [], F_CUT: []}
    for reading in readings:
        try:
            f, a = (float(v) for v in reading)
        except (TypeError, ValueError) as exc:
            raise TrimError(f"reading {reading!r} is not a (frequency, amplitude) pair") from exc
        for f0 in found:
            if abs(f - f0) <= _MATCH * f0:
                found[f0].append(a)
    for f0, amps in found.items():
        if len(amps) != 1:
            raise TrimError(f"{len(amps)} readings at {f0:.4g} Hz, need exactly one")
        if not (np.isfinite(amps[0]) and amps[0] > 0):
            raise TrimError(f"reading at {f0:.4g} Hz is {amps[0]}, need a positive amplitude")
    return float(20 * np.log10(found[F_CUT][0] / found[F_LOW][0]))


def trim(read):
    """Trim code from read(code) -> readings; each code is read at most once."""
    ratios, order = {}, []

    def ratio(code):
        if code not in ratios:
            ratios[code] = ratio_db(read(code))
            order.append(code)
        return ratios[code]

    k = 0
    for bit in reversed(range(BITS)):
        if ratio(k | 1 << bit) >= TARGET_DB:
            k |= 1 << bit
    r_k = ratio(k)
    r_k1 = ratio(k + 1) if k < _TOP else None

    # The search assumed the ratio falls as the code rises: check every code read.
    # (k+1 is always one of the rejected trials, so the bracket check below can
    # only confirm; this check is the one that sees a jump or a stuck bit.)
    seq = sorted(ratios.items())
    for (c0, r0), (c1, r1) in zip(seq, seq[1:]):
        if r1 >= r0:
            raise TrimError(f"ratio not falling with code: {r0:.3f} dB at code {c0}, "
                            f"{r1:.3f} dB at code {c1}")
    if k == 0 and r_k < TARGET_DB:
        raise TrimSaturated(0, r_k, order)
    if k == _TOP and r_k > TARGET_DB:
        raise TrimSaturated(_TOP, r_k, order)
    if r_k < TARGET_DB or (r_k1 is not None and r_k1 > TARGET_DB):
        raise TrimError(f"readings out of order around code {k}")

    near_k1 = r_k1 is not None and abs(r_k1 - TARGET_DB) < abs(r_k - TARGET_DB)
    return TrimResult(code=k + 1 if near_k1 else k, k=k, ratio_k_db=r_k,
                      ratio_k1_db=r_k1, codes_read=order)


def trim_or_end(read):
    """For a bench, not for production: trim(read), or for a saturated part the end code it
    reached, as a TrimResult with saturated=True, so the part is measured there and fails
    its rows. Every other TrimError (a missing, duplicated or non-positive reading, ratios
    out of order) still raises."""
    try:
        return trim(read)
    except TrimSaturated as sat:
        return TrimResult(code=sat.end, k=sat.end, ratio_k_db=sat.ratio_db, ratio_k1_db=None,
                          codes_read=sat.codes_read, saturated=True)
