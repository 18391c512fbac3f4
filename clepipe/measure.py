"""Measurements on ngspice results (AC, .noise, transient) for the clepipe benches.

Every function validates its input and raises MeasureError rather than return a
number from data it cannot measure (design review R7).
"""
import numpy as np


class MeasureError(Exception):
    """The data do not support the measurement asked for."""


def _arrays(*arrays, names):
    """1-D float arrays of one length, all finite."""
    out = [np.asarray(a, dtype=float) for a in arrays]
    if any(a.ndim != 1 for a in out) or len({a.size for a in out}) != 1:
        raise MeasureError(f"{', '.join(names)}: need 1-D arrays of one length")
    if out[0].size == 0:
        raise MeasureError("empty data")
    for a, name in zip(out, names):
        if not np.all(np.isfinite(a)):
            raise MeasureError(f"{name}: NaN or infinite value")
    return out


def _positive(a, name):
    if np.any(a <= 0):
        raise MeasureError(f"{name}: non-positive value")


def _sweep(freq, mag, mag_name="mag"):
    """Validated (freq, value) of a frequency sweep: freq positive, increasing."""
    freq, mag = _arrays(freq, mag, names=("freq", mag_name))
    _positive(freq, "freq")
    _positive(mag, mag_name)
    if freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("freq: need two or more strictly increasing points")
    return freq, mag


def _in_range(freq, f):
    f = np.asarray(f, dtype=float)
    if not np.all(np.isfinite(f)) or np.any(f < freq[0]) or np.any(f > freq[-1]):
        raise MeasureError(f"{f} Hz outside the data ({freq[0]:.4g}..{freq[-1]:.4g} Hz)")
    return f


def _db_at(freq, mag, f):
    """|H| in dB at f, linear in dB against log10(f)."""
    f = _in_range(freq, f)
    return np.interp(np.log10(f), np.log10(freq), 20 * np.log10(mag))


def cutoff(freq, mag, ref_freq=10e3, drop_db=3.0103):
    """Frequency above ref_freq where |H| first falls drop_db below |H(ref_freq)|.

    Samples below ref_freq are not looked at. Raises if the level is never
    crossed, or crossed more than once (the curve comes back above it).
    """
    freq, mag = _sweep(freq, mag)
    if not drop_db > 0:
        raise MeasureError("drop_db must be positive")
    ref_db = float(_db_at(freq, mag, ref_freq))
    above = freq > ref_freq
    lf = np.concatenate(([np.log10(ref_freq)], np.log10(freq[above])))
    d = np.concatenate(([ref_db], 20 * np.log10(mag[above]))) - (ref_db - drop_db)
    low = d < 0
    idx = np.flatnonzero(low[1:] != low[:-1])
    if idx.size == 0:
        raise MeasureError(f"|H| never falls {drop_db} dB below its {ref_freq:.4g} Hz value")
    if idx.size > 1:
        raise MeasureError(f"{idx.size} crossings of the -{drop_db} dB level "
                           f"(first near {10 ** lf[idx[0]]:.4g} Hz): not one cut-off")
    i = idx[0]
    return float(10 ** (lf[i] + (lf[i + 1] - lf[i]) * d[i] / (d[i] - d[i + 1])))


def middlebrook(tv, ti):
    """Loop gain T = (Tv*Ti - 1) / (Tv + Ti + 2) from the voltage- and current-injection
    ratios at one break (Middlebrook; sign conventions in clepipe.loops)."""
    tv, ti = (np.asarray(v, dtype=complex) for v in (tv, ti))
    if tv.shape != ti.shape or tv.ndim != 1 or tv.size == 0:
        raise MeasureError("tv, ti: need 1-D arrays of one length")
    for v, name in ((tv, "tv"), (ti, "ti")):
        if not np.all(np.isfinite(v)):
            raise MeasureError(f"{name}: NaN or infinite value")
    den = tv + ti + 2
    if np.any(den == 0):
        raise MeasureError("Tv + Ti + 2 = 0: the two injections do not describe one loop")
    return (tv * ti - 1) / den


def unity_gain(freq, loop):
    """(unity-gain frequency, phase margin in deg) of a loop gain T(f), complex.

    T is positive at DC for negative feedback, so the phase is unwrapped from the lowest
    frequency, where Re T > 0 is required, and PM = 180 + phase(T) at the crossing. |T|
    must start above 1 and cross 1 exactly once (so only going down). A phase that leads
    at the crossing, or rises past +180 deg below it, is refused: with |T| falling only
    right-half-plane poles of T give that, the margin would read up to 360 deg too high, and
    the loop's stability then needs a Nyquist count with those poles. |T| and the phase
    are interpolated linearly against log10(f).
    """
    freq, mag = _sweep(freq, np.abs(np.asarray(loop, dtype=complex)), "|T|")
    loop = np.asarray(loop, dtype=complex)
    if not loop[0].real > 0:
        raise MeasureError(f"T at {freq[0]:.4g} Hz is not positive (phase "
                           f"{np.degrees(np.angle(loop[0])):.1f} deg): not negative feedback "
                           "there, or a wrong sign convention")
    lf, d = np.log10(freq), 20 * np.log10(mag)
    low = d < 0
    idx = np.flatnonzero(low[1:] != low[:-1])
    if low[0]:
        raise MeasureError(f"|T| is below 1 at {freq[0]:.4g} Hz")
    if idx.size == 0:
        raise MeasureError("|T| never crosses 1")
    if idx.size > 1:
        raise MeasureError(f"{idx.size} crossings of |T| = 1 (first near "
                           f"{freq[idx[0]]:.4g} Hz, then {freq[idx[1]]:.4g} Hz): not one "
                           "unity-gain frequency")
    i = idx[0]
    x = d[i] / (d[i] - d[i + 1])
    phase = np.degrees(np.unwrap(np.angle(loop)))
    ugf = 10 ** (lf[i] + (lf[i + 1] - lf[i]) * x)
    at = phase[i] + (phase[i + 1] - phase[i]) * x
    lead = np.flatnonzero(phase[:i + 1] > 180)
    if lead.size or at > 0:
        k = lead[0] if lead.size else i
        raise MeasureError(f"the phase of T leads (+{phase[k]:.0f} deg near {freq[k]:.4g} Hz, "
                           f"|T| = {mag[k]:.4g}) where |T| falls: T has right-half-plane poles "
                           "(the loop opened at this break is unstable by itself), and a phase "
                           "margin does not decide its stability")
    return float(ugf), float(180 + at)


def level_db(freq, mag, f, ref_freq=10e3):
    """Attenuation 20*log10(|H(ref_freq)| / |H(f)|) in dB, positive when attenuated."""
    freq, mag = _sweep(freq, mag)
    out = _db_at(freq, mag, ref_freq) - _db_at(freq, mag, f)
    return float(out) if out.ndim == 0 else out


def refer_noise(freq, out_psd, excluded_psd, gain):
    """Input-referred current PSD (A^2/Hz): (out_psd - excluded_psd) / gain^2.

    out_psd: total output noise PSD from .noise; excluded_psd: the summed output
    contribution of the devices taken out (the source resistors); gain: |H| from
    input current to the output unit, at the same frequencies.
    """
    freq, out_psd, excluded_psd, gain = _arrays(
        freq, out_psd, excluded_psd, gain,
        names=("freq", "out_psd", "excluded_psd", "gain"))
    _positive(gain, "gain")
    if np.any(out_psd < 0) or np.any(excluded_psd < 0):
        raise MeasureError("negative noise PSD")
    diff = out_psd - excluded_psd
    bad = diff < -1e-9 * out_psd
    if np.any(bad):
        raise MeasureError(f"excluded noise exceeds the total at {freq[bad][0]:.4g} Hz")
    return np.maximum(diff, 0.0) / gain ** 2


def integrate_rms(freq, psd, f_lo, f_hi):
    """rms of a PSD over [f_lo, f_hi]: trapezoids in linear frequency on the
    sweep's own (log-spaced) points, the band edges interpolated log-log."""
    freq, psd = _sweep(freq, psd, "psd")
    if not f_lo < f_hi:
        raise MeasureError("need f_lo < f_hi")
    _in_range(freq, [f_lo, f_hi])
    inside = (freq > f_lo) & (freq < f_hi)
    edges = 10 ** np.interp(np.log10([f_lo, f_hi]), np.log10(freq), np.log10(psd))
    f = np.concatenate(([f_lo], freq[inside], [f_hi]))
    s = np.concatenate(([edges[0]], psd[inside], [edges[1]]))
    return float(np.sqrt(np.trapezoid(s, f)))


def coherent_amplitudes(t, x, t_start, t_stop, freqs):
    """Peak amplitudes of x(t) at freqs, from an FFT over [t_start, t_stop).

    x is resampled linearly onto N uniform points (N a power of two, >= 4096,
    sample rate > 8x the highest frequency). Every frequency must fit a whole
    number of cycles in the window (1e-6 relative), so each tone falls on one
    bin and the rectangular window leaks nothing.
    """
    t, x = _arrays(t, x, names=("t", "x"))
    if np.any(np.diff(t) < 0):
        raise MeasureError("t: decreasing time step")
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    if freqs.ndim != 1 or freqs.size == 0 or not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise MeasureError("freqs: need positive finite frequencies")
    span = t_stop - t_start
    if not (t[0] <= t_start < t_stop <= t[-1]):
        raise MeasureError(f"window {t_start:.4g}..{t_stop:.4g} s outside the data "
                           f"({t[0]:.4g}..{t[-1]:.4g} s)")
    cycles = freqs * span
    bins = np.rint(cycles)
    bad = (bins < 1) | (np.abs(cycles - bins) > 1e-6 * cycles)
    if np.any(bad):
        raise MeasureError(f"{freqs[bad]} Hz: not a whole number of cycles in {span:.6g} s")
    n = 4096
    while n <= 8 * freqs.max() * span:
        n *= 2
    xu = np.interp(t_start + np.arange(n) * (span / n), t, x)
    return 2 * np.abs(np.fft.rfft(xu)[bins.astype(int)]) / n


def iip3(a_in, im3_out, gain_im3):
    """IIP3 (A peak per tone) = a_in^1.5 / sqrt(IM3_in), IM3_in = im3_out / gain_im3.

    a_in: per-tone input peak (A); im3_out: output IM3 peak; gain_im3: |H| at the
    IM3 frequency (output unit per A).
    """
    a_in, im3_out, gain_im3 = (np.asarray(v, dtype=float) for v in (a_in, im3_out, gain_im3))
    for v, name in ((a_in, "a_in"), (im3_out, "im3_out"), (gain_im3, "gain_im3")):
        if not np.all(np.isfinite(v)) or np.any(v <= 0):
            raise MeasureError(f"{name}: need a positive finite value")
    out = a_in ** 1.5 / np.sqrt(im3_out / gain_im3)
    return float(out) if out.ndim == 0 else out


def desens_level(amps, drops_db, level_db=1.0):
    """Blocker amplitude at which the in-band gain has first fallen level_db.

    amps: blocker amplitudes, positive and strictly increasing; drops_db: the in-band
    gain's drop at each, 20*log10(G(no blocker) / G(amps)), positive when the gain falls.
    Between the two bracketing steps the drop is interpolated linearly in log(drop)
    against log(amplitude) when both drops are positive (a drop that grows as a power of
    the blocker is then exact), else linearly. Raises if the drop never reaches level_db.
    """
    amps, drops = _arrays(amps, drops_db, names=("amps", "drops_db"))
    _positive(amps, "amps")
    if not level_db > 0:
        raise MeasureError("level_db must be positive")
    if amps.size < 2 or np.any(np.diff(amps) <= 0):
        raise MeasureError("amps: need two or more strictly increasing amplitudes")
    over = np.flatnonzero(drops >= level_db)
    if over.size == 0:
        raise MeasureError(f"the gain never drops {level_db} dB (largest drop "
                           f"{drops.max():.3g} dB at up to {amps[-1]:.4g})")
    k = over[0]
    if k == 0:
        raise MeasureError(f"the gain has dropped {drops[0]:.3g} dB already at the first "
                           f"step ({amps[0]:.4g}): start the steps lower")
    a0, a1, d0, d1 = amps[k - 1], amps[k], drops[k - 1], drops[k]
    if d0 > 0:
        x = np.log(level_db / d0) / np.log(d1 / d0)
        return float(np.exp(np.log(a0) + x * np.log(a1 / a0)))
    return float(a0 + (a1 - a0) * (level_db - d0) / (d1 - d0))
