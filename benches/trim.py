"""trim bench: the production trim at 27 C and 1.8 V, then the cut-off error, the 10 MHz
attenuation at the corner's own temperature and supply, and the nine-point drift.

One ngspice session for the whole run (one mismatch draw). Figures: fc_error_pct,
atten_10m_db, fc_drift_pct, the trimmed code, fc at codes 0 and 31 (design review R2) and at
the code's neighbours (R3), and the drift table with its resistor term (R5). For the
datasheet's curves a corner's run also leaves response.txt, drift.txt and fc_codes.txt (fc
at all 32 codes) in its folder. A mismatch sample stops after the cut-off at its trimmed
code and at codes 0 and 31: the rows over samples read only those (fc_trim_mismatch,
trim_range_code0_3sigma, trim_range_code31_3sigma), and the 90 samples are most of the
whole run's time; the neighbours, the attenuation and the drift are judged at the corners.
"""
import sys
from pathlib import Path

import numpy as np

from clepipe import measure
from clepipe.bench import (F_NOM, TEMPS, VDDS, cutoff_at, move, resistor_ohm, response_at, show,
                           trimmed)
from clepipe.spice import corner, env, mismatch_sample


def main():
    name, vdd, temp = corner()
    s, result = trimmed("trim", settle=False)
    with s:
        show("code", result.code)
        show("codes_read", len(result.codes_read))
        # at the trim conditions: the chosen code, its neighbours, the ends of the range
        sample = mismatch_sample()
        fc = {}
        codes = {0, 31, result.code}
        if not sample:
            codes |= {max(result.code - 1, 0), min(result.code + 1, 31)}
        for code in sorted(codes):
            fc[code] = cutoff_at(s, code=code, temp=27.0, vdd=1.8)
        show("fc_error_pct", abs(fc[result.code] - F_NOM) / F_NOM * 100)
        show("fc_mhz", fc[result.code] / 1e6)
        for code in (result.code - 1, result.code + 1):
            if code in fc:
                show(f"fc_code{'m1' if code < result.code else 'p1'}_mhz", fc[code] / 1e6)
        show("fc_code0_mhz", fc[0] / 1e6)
        show("fc_code31_mhz", fc[31] / 1e6)
        if sample:
            return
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
        # for the datasheet's curves: the drift table, and fc at every code at 27 C, 1.8 V
        run = Path(env("SIGNOFF_DIR"))
        np.savetxt(run / "drift.txt", np.array(drift), header="temp_c vdd_v fc_error_pct")
        # (the codes read above at 27 C and 1.8 V are not read again)
        curve = [(code, fc[code] if code in fc else cutoff_at(s, code=code, temp=27.0, vdd=1.8))
                 for code in range(32)]
        np.savetxt(run / "fc_codes.txt", np.array(curve), header="code fc_hz (27 C, 1.8 V)")


if __name__ == "__main__":
    sys.exit(main())
