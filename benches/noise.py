"""noise bench: trim at 27 C and 1.8 V, then .noise at the trimmed code at the corner's own
temperature and supply, referred to the input current per leg through the gain measured by
an AC run at the same point, the source resistors' own noise removed and their loading
kept (they stay in the circuit). Integrated from 10 kHz to 1.92 MHz. Prints noise.in_na,
the source resistors' share (which must not be zero: the poly resistors make noise) and the
largest contributions per device, each referred the same way (design review R6)."""
import re
import sys
from pathlib import Path

import numpy as np

from clepipe import measure
from clepipe.bench import show, trimmed
from clepipe.spice import SimError, env

F_LO, F_HI = 10e3, 1.92e6
SWEEP = f"dec 40 {F_LO / 1.2:g} {F_HI * 1.2:g}"
SUFFIX = re.compile(r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_1overf|_thermal)$")
SOURCE = ("onoise_r.xrsp.", "onoise_r.xrsn.")
# a device whose output noise PSD stays below this fraction of the total everywhere in the
# sweep makes no noise worth a share (the shares are reported, not judged)
QUIET = 1e-12


def main():
    s, result = trimmed("noise")
    with s:
        show("code", result.code)
        d = s.data(f"ac dec 40 {F_LO / 1.5:g} {F_HI * 1.5:g}", ["v(outp)", "v(outn)"])
        f_ac, g_ac = d["scale"], np.abs(d["v(outp)"] - d["v(outn)"])
        # pts_per_summary = 1: ngspice keeps every device's contribution
        s.cmd(f"noise v(outp,outn) iin {SWEEP} 1")
        # the noise analysis leaves its integrated plot current; the spectra are the one before
        s.cmd("setplot previous")
        listing = s.cmd("display")
        names = [n for n in re.findall(r"^\s+(onoise\S*)\s*:", listing, re.M)]
        devices = [n for n in names if n != "onoise_spectrum" and not SUFFIX.search(n)]
        if not devices:
            raise SimError("no per-device noise vectors")
        # written in chunks: there are some hundreds of vectors
        cols = {}
        wanted = ["onoise_spectrum"] + devices
        for i in range(0, len(wanted), 60):
            cols.update(s.data(None, wanted[i:i + 60]))
        f = cols["scale"]
        if f[0] < f_ac[0] or f[-1] > f_ac[-1]:
            raise SimError("the AC sweep does not cover the noise sweep")
        # the measured gain at the noise frequencies (log-log, 40 points a decade)
        gain = 10 ** np.interp(np.log10(f), np.log10(f_ac), np.log10(g_ac))
        total = cols["onoise_spectrum"] ** 2
        src = [n for n in devices if n.startswith(SOURCE)]
        if len(src) != 4:
            raise SimError(f"source resistor contributions not found: {src}")
        excluded = sum(cols[n] ** 2 for n in src)
        parts = sum(cols[n] ** 2 for n in devices)
        if np.max(np.abs(parts / total - 1)) > 0.01:
            raise SimError("device contributions do not add up to the total")
        psd = measure.refer_noise(f, total, excluded, gain)
        show("in_na", measure.integrate_rms(f, psd, F_LO, F_HI) * 1e9)
        src_na = measure.integrate_rms(f, excluded / gain**2, F_LO, F_HI) * 1e9
        if not src_na > 0:
            raise SimError("the source resistors make no noise")
        show("source_resistors_na", src_na)
        share = {}
        for n in devices:
            if n in src or not np.any(cols[n] ** 2 > QUIET * total.min()):
                # the source resistors, and devices that make no noise: the drawn core's
                # dummies (every terminal on one net) give spectra near 1e-22 V/rtHz
                # that underflow to 0 at some points
                continue
            share[n] = measure.integrate_rms(f, cols[n] ** 2 / gain**2, F_LO, F_HI) * 1e9
        top = sorted(share, key=share.get, reverse=True)[:12]
        tags = []
        for n in top:
            tag = re.sub(r"^onoise[._](m\.|r\.)?", "", n)
            tag = re.sub(r"\.msky130_fd_pr__\w+$", "", tag)
            tag = re.sub(r"\W+", "_", tag)
            tags.append(tag)
            show(f"nc_{tag}_na", share[n])
        # for the datasheet's curves (doc/curves.py): input-referred spectra, A/rtHz
        cols_out = [f, np.sqrt(psd)] + [cols[n] / gain for n in top[:5]]
        np.savetxt(Path(env("SIGNOFF_DIR")) / "noise_spectrum.txt", np.column_stack(cols_out),
                   header="f_hz total " + " ".join(tags[:5]))


if __name__ == "__main__":
    sys.exit(main())
