"""trim bench: the production trim at 27 C and 1.8 V, then the cut-off error, the 10 MHz
attenuation at the corner's own temperature and supply, and the nine-point drift.

One ngspice session for the whole run (one mismatch draw). Figures: fc_error_pct,
atten_10m_db, fc_drift_pct, the trimmed code, fc at codes 0 and 31 (design review R2) and at
the code's neighbours (R3), and the drift table with its resistor term (R5). For the
datasheet's curves a corner's run also leaves response.txt, drift.txt and fc_codes.txt (fc
at every fourth code and at the codes read for the rows) in its folder.

A mismatch sample measures only what the rows over samples read from it (design review
R40: the 150 samples, each with the whole trim and three cut-offs, were most of the bench's
CPU). Which that is follows from the corner's passives, read from the kit's rescap file that
signoff's header includes (clepipe.spice.rescap); the cut-off goes as 1/RC (gm tracks 1/R):
- R and C typical (tt): the production trim and the cut-off at its code: trim_saturated,
  code, codes_read, fc_error_pct, fc_mhz (rows fc_trim_mismatch, trim_saturated_mismatch);
- R and C high (ss_cold, ff_slowrc): the cut-off is lowest, so the range's low end, code 0,
  is the one at risk: fc_code0_mhz alone, no trim (row trim_range_code0_3sigma);
- R and C low (ff_hot, ss_fastrc): the cut-off is highest, so code 31: fc_code31_mhz alone,
  no trim (row trim_range_code31_3sigma).
A header that names none of them fails a sample. Samples run at a corner named on the
command line (signoff sim --corner) therefore leave the sample rows of the other kinds
without a figure there. The neighbours, the attenuation and the drift are judged at the
corners, without mismatch; a nominal run prints every figure as before.
"""
import sys
from pathlib import Path

import numpy as np

from clepipe import measure
from clepipe.bench import (F_NOM, TEMPS, VDDS, cutoff_at, move, open_filter, resistor_ohm,
                           response_at, show, trimmed)
from clepipe.spice import corner, env, mismatch_sample, rescap

# the end of the code range at risk where R and C are both high or both low
END_AT_RISK = {"high": 0, "low": 31}


def sample():
    """A mismatch sample: only the figures its rows read (see above)."""
    rc = rescap()
    if rc in END_AT_RISK:
        end = END_AT_RISK[rc]
        with open_filter("trim") as s:
            show(f"fc_code{end}_mhz", cutoff_at(s, code=end, temp=27.0, vdd=1.8) / 1e6)
        return
    s, result = trimmed("trim", settle=False)
    with s:
        show("code", result.code)
        show("codes_read", len(result.codes_read))
        fc = cutoff_at(s, code=result.code, temp=27.0, vdd=1.8)
        show("fc_error_pct", abs(fc - F_NOM) / F_NOM * 100)
        show("fc_mhz", fc / 1e6)


def main():
    name, vdd, temp = corner()
    if mismatch_sample():
        return sample()
    s, result = trimmed("trim", settle=False)
    with s:
        show("code", result.code)
        show("codes_read", len(result.codes_read))
        # at the trim conditions: the chosen code, its neighbours, the ends of the range
        fc = {}
        codes = {0, 31, result.code, max(result.code - 1, 0), min(result.code + 1, 31)}
        for code in sorted(codes):
            fc[code] = cutoff_at(s, code=code, temp=27.0, vdd=1.8)
        show("fc_error_pct", abs(fc[result.code] - F_NOM) / F_NOM * 100)
        show("fc_mhz", fc[result.code] / 1e6)
        for code in (result.code - 1, result.code + 1):
            if code in fc:
                show(f"fc_code{'m1' if code < result.code else 'p1'}_mhz", fc[code] / 1e6)
        show("fc_code0_mhz", fc[0] / 1e6)
        show("fc_code31_mhz", fc[31] / 1e6)
        # attenuation at 10 MHz at the corner's own temperature and supply
        f, h = response_at(s, code=result.code, temp=temp, vdd=vdd)
        show("atten_10m_db", measure.level_db(f, np.abs(h), 10e6))
        # for the datasheet's curves (doc/curves.py): the response at the trimmed code
        np.savetxt(Path(env("SIGNOFF_DIR")) / "response.txt",
                   np.column_stack([f, np.abs(h)]), header="f_hz abs_h (trimmed code, corner's temp and vdd)")
        # drift: all nine temperature and supply points with the trimmed code
        move(s, temp=27.0, vdd=1.8)
        r27 = resistor_ohm(s)
        worst = 0.0
        drift = []
        for t in TEMPS:
            for v in VDDS:
                f_c = cutoff_at(s, temp=t, vdd=v)
                err = (f_c - F_NOM) / F_NOM * 100
                worst = max(worst, abs(err))
                tag = f"{'m' if t < 0 else ''}{abs(int(t))}c_{int(round(v * 100))}"
                show(f"drift_{tag}_pct", err)
                drift.append((t, v, err))
                if v == 1.8:
                    show(f"rterm_{tag}_pct", (resistor_ohm(s) / r27 - 1) * 100)
        show("fc_drift_pct", worst)
        # for the datasheet's curves: the drift table, and fc against code at 27 C, 1.8 V at
        # every fourth code (the curve is smooth; all 32 codes were about half of a corner's
        # run, design review R40)
        run = Path(env("SIGNOFF_DIR"))
        np.savetxt(run / "drift.txt", np.array(drift), header="temp_c vdd_v fc_error_pct")
        # (the codes read above at 27 C and 1.8 V are not read again)
        curve = [(code, fc[code] if code in fc else cutoff_at(s, code=code, temp=27.0, vdd=1.8))
                 for code in sorted(set(range(0, 32, 4)) | set(fc))]
        np.savetxt(run / "fc_codes.txt", np.array(curve), header="code fc_hz (27 C, 1.8 V)")


if __name__ == "__main__":
    sys.exit(main())
