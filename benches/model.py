"""model bench: fit the Verilog-A model (model/clepipe.va) to this corner's transistor runs,
compile it with OpenVAF and compare it with the transistors at the same code.

1. The whole filter in the benches' fixture: the production trim at 27 C and 1.8 V, then at
   the corner's own temperature and supply its AC response (cut-off, 10 MHz attenuation)
   and the iip3 bench's two-tone transient (100 uA per leg at 10 and 19.5 MHz, IM3 at
   500 kHz).
2. Each cell alone at the trimmed code, as the blocks bench sets them up (cell 1 with its
   2 kohm Norton source, its outputs held at the X target; cell 2 from an ideal current
   source into the 20 kohm loads): AC response of each, cell 1's input resistance, the
   output resistance (a test current into the outputs, input off), and one two-tone
   transient, 100 uA per leg into cell 1 and 30 uA into cell 2 (about the X-node swing
   that cell 1's 100 uA gives there), IM3 at 500 kHz at each cell's output.
3. Fit: each cell's k w0^2 / (s^2 + s w0/Q + w0^2) / (1 + s/wp) (least squares on log |H|
   and phase, 100 kHz .. 10 MHz); DC gains referred inside the input and output
   resistances; each cell's cubic term a3 from its IM3 phasor, in closed form (weak
   nonlinearity: the cubic of the X-node state injects -a3 v^3 / Q beside the input).
4. OpenVAF compiles the model into $SIGNOFF_DIR; ngspice runs it with the corner's header in
   the fixture's conventions (2 kohm res_high_po Norton source, 20 kohm res_high_po loads):
   cut-off, 10 MHz attenuation, IIP3 with the same tones.

`model.py fc` (the model bench, whose row model_fc reads the cut-off) leaves out every
two-tone part: the whole filter's and the cells' transients, the cubic terms (a3 = 0) and
the model's transient; the cut-off is the model's linear part, which the cubic terms do not
enter (design review R40: the transients were about half the bench's time and no row read
them). `model.py` alone (the model_a3 bench, `make blockers`) runs every step.

`model.py fit` (the model_fit bench) stops after step 3's fit of w0, Q and k: the trim,
then each cell's AC response at the trimmed code, with no transient. The rows on the fitted
Q (model_q1, model_q2) read it, so that the faults aimed at them (c1_fixed_unit,
c2_fixed_unit) are judged at five corners in about a fifth of the model bench's time (50 s
against 243 s at tt on an idle machine); the model bench makes the same fit and prints the
same Q figures beside its own.

Figures: fc_error_pct = |fc_model - fc_transistors| / fc_transistors (row model_fc), the
fitted parameters, and the model's attenuation and IIP3 beside the transistors'. The fit is
written to $SIGNOFF_DIR/model_fit.json by the model_a3 bench (read by the blocker sweeps). Nothing is stored
between runs: each corner's model comes from that corner's runs.
"""
import cmath
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from clepipe import measure
from clepipe.bench import F_NOM, check_state, op_at, read, response, show, trimmed
from clepipe.spice import ROOT, Session, SimError, corner, env

Q1_NOM, Q2_NOM = 0.5412, 1.3066       # Butterworth 4th order: 1/(2 cos(3 pi/8)), 1/(2 cos(pi/8))
A1 = 100e-6                           # tones per leg into the filter and into cell 1
A2 = 30e-6                            # tones per leg into cell 2 alone
F1, F2 = 10e6, 19.5e6
FIM3 = 2 * F1 - F2
T_SETTLE = 2e-6                       # the tones' start-up gone (see above)
T_WINDOW = 2e-6                       # one period of 500 kHz: whole cycles of every tone
# (20 of 10 MHz, 39 of 19.5 MHz); the 4 us window before read the same IM3 within the spread
# of successive 2 us windows after 2 us (design review R40: each transient 4 us, not 6)
FIT_BAND = (100e3, 10e6)
VA = ROOT / "model" / "clepipe.va"


def tones(a, plus, minus, common, tag):
    """Two sin tones of a per leg: +a into plus, -a into minus, returned through common."""
    return "".join(f"it{tag}p{k} {common} {plus} dc 0 sin(0 {a:g} {f:g})\n"
                   f"it{tag}n{k} {minus} {common} dc 0 sin(0 {a:g} {f:g})\n"
                   for k, f in ((1, F1), (2, F2)))


# Each cell alone, as the blocks bench (benches/blocks.sp) sets it up, with 0 V probes on
# cell 1's source resistors and a test current source on the outputs (off until used).
BLOCKS = """
vdd vdd 0 {{vdd}}
vcm vcm 0 {{vcm}}
ven en 0 {{vdd}}
vt0 t0 0 {code_v0}
vt1 t1 0 {code_v1}
vt2 t2 0 {code_v2}
vt3 t3 0 {code_v3}
vt4 t4 0 {code_v4}
xctrl vdd 0 en t0 t1 t2 t3 t4 ben benb
+ ga1_0 ga1_1 ga1_2 ga1_3 ga1_4 gb1_0 gb1_1 gb1_2 gb1_3 gb1_4
+ ga2_0 ga2_1 ga2_2 ga2_3 ga2_4 gb2_0 gb2_1 gb2_2 gb2_3 gb2_4 ctrl
xbias vdd 0 ben benb vcm ir1 ir2b vcx vb vref1 vbp1 vbp2 vpp2 bias
vir2 ir2b ir2 0
xq1 vdd 0 inp inn o1p o1n ir1 vcx vb vref1 vbp1 ben benb
+ ga1_0 ga1_1 ga1_2 ga1_3 ga1_4 gb1_0 gb1_1 gb1_2 gb1_3 gb1_4 biquad1
iin1 ns inj dc 0 ac 1
vinj1 inj inp 0
fin1 inn ns vinj1 1
vsp inp rsp 0
vsn inn rsn 0
xrsp rsp ns 0 sky130_fd_pr__res_high_po w=1 l=4.99
xrsn rsn ns 0 sky130_fd_pr__res_high_po w=1 l=4.99
eo1p o1pe 0 xbias.xt 0 1
eo1n o1ne 0 xbias.xt 0 1
vo1p o1p o1pe 0
vo1n o1n o1ne 0
xq2 vdd 0 x2p x2n outp outn ir2 vcx vb vbp2 vpp2 vcm ben benb
+ ga2_0 ga2_1 ga2_2 ga2_3 ga2_4 gb2_0 gb2_1 gb2_2 gb2_3 gb2_4 biquad2
* cell 2's reference current I_B = 4 I_U, as the bias sends it (vir2): If1 = 16 I_U = 4 I_B,
* a copy that follows the sink units' own degeneration and corner
bf2p vdd x2p i = {{4}} * i(vir2)
bf2n vdd x2n i = {{4}} * i(vir2)
if2p vdd x2p dc 0 ac 1
if2n vdd x2n dc 0 ac -1
vlp outp lp 0
vln outn ln 0
xrlp lp vcm 0 sky130_fd_pr__res_high_po w=1 l=60.4
xrln ln vcm 0 sky130_fd_pr__res_high_po w=1 l=60.4
iotp 0 outp dc 0 ac 0
iotn 0 outn dc 0 ac 0
"""
# operating-point windows of the block set-up (design review R7)
BLOCK_WINDOWS = {
    "v(inp)": (0.2, 0.6),              # X1 (raised, architecture 3.1)
    "v(xq1.o1p)": (0.9, 1.35),         # OUT1
    "v(x2p)": (0.2, 0.6),              # X2
    "v(xq2.o2p)": (1.15, 1.6),         # OUT2
    "v(outp)": (0.8, 1.0),             # output common mode
    "v(outn)": (0.8, 1.0),
}

# The model in the fixture's conventions; the parameters come from the fit.
MODEL_DECK = """* clepipe model at {corner}
.include {header}
.model clepipe_fit clepipe_model {params}
vcm vcm 0 {{vcm}}
iin ns inj dc 0 ac 1
vinj inj inp 0
fin inn ns vinj 1
xrsp inp ns 0 sky130_fd_pr__res_high_po w=1 l=4.99
xrsn inn ns 0 sky130_fd_pr__res_high_po w=1 l=4.99
{tones}
ndut inp inn outp outn vcm 0 clepipe_fit
vlp outp lp 0
vln outn ln 0
xrlp lp vcm 0 sky130_fd_pr__res_high_po w=1 l=60.4
xrln ln vcm 0 sky130_fd_pr__res_high_po w=1 l=60.4
.control
pre_osdi {osdi}
set num_threads=1
op
ac dec 40 10k 30meg
set wr_singlescale
set wr_vecnames
wrdata {out}.ac i(vlp) i(vln)
ac lin 1 {fim3:g} {fim3:g}
wrdata {out}.h500k i(vlp) i(vln)
{tran}.endc
.end
"""


def phasors(t, x, freqs, t_start=T_SETTLE, t_stop=T_SETTLE + T_WINDOW):
    """Complex amplitudes (cosine phasors about t = 0) of x at freqs; their magnitudes are
    measure.coherent_amplitudes' (which checks the window), the phases from the same FFT."""
    mags = measure.coherent_amplitudes(t, x, t_start, t_stop, freqs)
    span = t_stop - t_start
    n = 4096
    while n <= 8 * max(freqs) * span:
        n *= 2
    xu = np.interp(t_start + np.arange(n) * (span / n), t, x)
    spec = np.fft.rfft(xu)
    out = []
    for f, m in zip(freqs, mags):
        c = spec[int(round(f * span))]
        out.append(m * np.exp(1j * (np.angle(c) - 2 * np.pi * f * t_start)))
    return np.array(out)


def cell_response(f, k, f0, q, fp):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    w0, wp = 2 * np.pi * f0, 2 * np.pi * fp
    return k * w0**2 / (s**2 + s * w0 / q + w0**2) / (1 + s / wp)


def fit_cell(f, h, cell):
    """(k, f0, q, fp) of one cell from its AC response; raises on a poor fit."""
    sel = (f >= FIT_BAND[0]) & (f <= FIT_BAND[1])

    def err(p):
        r = cell_response(f[sel], *p) / h[sel]
        return np.concatenate([np.log(np.abs(r)), np.angle(r)])

    p = least_squares(err, [abs(h[0]), 2.8e6, 0.8, 50e6],
                      bounds=([0, 1e5, 0.1, 5e6], [10, 5e7, 10, 1e10])).x
    resid = float(np.max(np.abs(err(p))))
    if resid > 0.05:
        raise SimError(f"fit of cell {cell} is poor: largest residual {resid:.3f}")
    return p, resid


def a3_closed_form(k, f0, q, fp, u1, u2, im3):
    """Cubic term of one cell from the IM3 phasor at its output. u1, u2: the tones' phasors
    of input current into the cell (inside any input resistance). In the model the cubic
    adds -a3 v^3 / q to the cell's input, v = (s/w0) y the X-node state; its 2 f1 - f2
    part is (3/4) v1^2 conj(v2). Returns (a3, angle of the complex ratio in deg): a3 takes
    the ratio's magnitude with the sign of its real part."""
    def hv(f, u):
        return (2j * np.pi * f / (2 * np.pi * f0)) * cell_response(f, 1.0, f0, q, 1e30) * u
    v1, v2 = hv(F1, u1), hv(F2, u2)
    per_a3 = -cell_response(FIM3, k, f0, q, fp) * 0.75 * v1**2 * np.conj(v2) / q
    ratio = im3 / per_a3
    return float(np.sign(ratio.real) * abs(ratio)), float(np.degrees(cmath.phase(ratio)))


def transistor_filter(two_tone=True):
    """Trim, then the whole filter's cut-off, attenuation and (with two_tone) IIP3 at the
    corner's point."""
    s, result = trimmed("model", extra=tones(A1, "inp", "inn", "ns", "f") if two_tone else "")
    with s:
        vx = read(s, "v(inp)")
        f, h = response(s)
        fc = measure.cutoff(f, np.abs(h))
        atten = measure.level_db(f, np.abs(h), 10e6)
        gain_db = 20 * np.log10(abs(h[0]))
        d = s.data(f"ac lin 1 {FIM3:g} {FIM3:g}", ["i(vlp)", "i(vln)"])
        h500 = abs((d["i(vlp)"][0] - d["i(vln)"][0]) / 2)
        if not two_tone:
            return dict(code=result.code, fc=fc, atten=atten, gain_db=gain_db, vx=vx,
                        iip3=None, im3=None)
        s.cmd("option reltol=1e-4 method=gear")
        s.cmd("save i(vlp) i(vln)")
        tr = s.data(f"tran 0.5n {T_SETTLE + T_WINDOW:g} 0 0.5n", ["i(vlp)", "i(vln)"])
        im3 = abs(phasors(tr["scale"], (tr["i(vlp)"] - tr["i(vln)"]) / 2, [FIM3])[0])
    return dict(code=result.code, fc=fc, atten=atten, gain_db=gain_db, vx=vx,
                iip3=measure.iip3(A1, im3, h500), im3=im3)


def transistor_cells(code, temp, two_tone=True):
    """Each cell alone at the code: responses, input and output resistance, and with
    two_tone the IM3 phasors."""
    bits = {f"code_v{b}": f"{{vdd*{(code >> b) & 1}}}" for b in range(5)}
    body = BLOCKS.format(**bits)
    # the tones: into cell 1 beside its Norton source, into cell 2 beside if2p/if2n
    body += tones(A1, "inp", "inn", "ns", "a") + tones(A2, "x2p", "x2n", "vdd", "b")
    s = Session(body, "model_blocks")
    with s:
        op_at(s, temp)
        check_state(s, BLOCK_WINDOWS)
        vec = ["i(vo1p)", "i(vo1n)", "i(vlp)", "i(vln)", "v(inp)", "v(inn)",
               "i(vsp)", "i(vsn)", "v(outp)", "v(outn)"]
        d = s.data("ac dec 40 10k 30meg", vec)
        f = d["scale"]
        h1 = (d["i(vo1p)"] - d["i(vo1n)"]) / 2
        h2 = (d["i(vlp)"] - d["i(vln)"]) / 2
        vx1 = (d["v(inp)"] - d["v(inn)"]) / 2
        irs = (d["i(vsp)"] - d["i(vsn)"]) / 2
        rs = float(np.real(vx1[0] / irs[0]))
        rin1 = float(np.real(vx1[0] / (1 - irs[0])))
        rl = float(np.real((d["v(outp)"][0] - d["v(outn)"][0]) / 2 / h2[0]))
        # output resistance: input off, a test current into the outputs
        s.cmd("alter iin1 acmag=0\nalter if2p acmag=0\nalter if2n acmag=0\n"
              "alter iotp acmag=1\nalter iotn acmag=-1")
        d = s.data("ac lin 1 10k 10k", ["v(outp)", "v(outn)", "i(vlp)", "i(vln)"])
        vo = (d["v(outp)"][0] - d["v(outn)"][0]) / 2
        il = (d["i(vlp)"][0] - d["i(vln)"][0]) / 2
        rout = float(np.real(vo / (1 - il)))
        im3_1 = im3_2 = None
        if two_tone:
            im3_1, im3_2 = cells_im3(s)
    for name, value in (("source", rs), ("load", rl), ("output", rout)):
        if not value > 0:
            raise SimError(f"{name} resistance not positive: {value:.4g} ohm")
    # cell 1's input resistance at 10 kHz: the cross-coupled pair's negative conductance
    # and the inductor's loss nearly cancel, so it is small and of either sign (-16 ohm at
    # tt); it must stay well below the source's (the DC-gain invariant)
    if not abs(rin1) < 0.25 * rs:
        raise SimError(f"cell 1 input resistance {rin1:.4g} ohm against a {rs:.4g} ohm source")
    return dict(f=f, h1=h1, h2=h2, rs=rs, rin1=rin1, rl=rl, rout=rout, im3_1=im3_1, im3_2=im3_2)


def cells_im3(s):
    """The two-tone transient of the cells' set-up: IM3 phasors at each cell's output."""
    s.cmd("option reltol=1e-4 method=gear")
    s.cmd("save i(vo1p) i(vo1n) i(vlp) i(vln)")
    tr = s.data(f"tran 0.5n {T_SETTLE + T_WINDOW:g} 0 0.5n",
                ["i(vo1p)", "i(vo1n)", "i(vlp)", "i(vln)"])
    t = tr["scale"]
    return (phasors(t, (tr["i(vo1p)"] - tr["i(vo1n)"]) / 2, [FIM3])[0],
            phasors(t, (tr["i(vlp)"] - tr["i(vln)"]) / 2, [FIM3])[0])


MODEL_TRAN = """option reltol=1e-4 method=gear
tran 0.5n {tstop:g} 0 0.5n
wrdata {out}.tran i(vlp) i(vln)
"""


def run_model(fit, out_dir, two_tone=True):
    """Compile the model and run it at the fit in the fixture's conventions; with two_tone
    also the two-tone transient (its IIP3), else iip3 and im3 are None."""
    osdi = out_dir / "clepipe.osdi"
    if osdi.exists():
        osdi.unlink()
    r = subprocess.run(["openvaf", str(VA), "-o", str(osdi)], capture_output=True, text=True)
    (out_dir / "openvaf.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or not osdi.exists():
        raise SimError(f"openvaf failed ({r.returncode}): {r.stderr[-500:]}")
    params = " ".join(f"{k}={v:.10g}" for k, v in fit["va"].items())
    base = out_dir / "model_run"
    for ext in (".ac", ".h500k", ".tran"):
        p = Path(str(base) + ext)
        if p.exists():
            p.unlink()
    deck = out_dir / "model_run.sp"
    deck.write_text(MODEL_DECK.format(corner=corner()[0], header=env("SIGNOFF_HEADER"),
                                      params=params, osdi=osdi, out=base,
                                      tones=tones(A1, "inp", "inn", "ns", "f") if two_tone else "",
                                      fim3=FIM3,
                                      tran=MODEL_TRAN.format(tstop=T_SETTLE + T_WINDOW, out=base)
                                      if two_tone else ""))
    r = subprocess.run(["ngspice", "-b", str(deck)], cwd=out_dir, capture_output=True,
                       text=True, timeout=600)
    log = r.stdout + r.stderr
    (out_dir / "model_run.log").write_text(log)
    bad = [ln for ln in log.splitlines()
           if re.search(r"error|transient op|timestep too small|singular|no convergence", ln, re.I)]
    if r.returncode != 0 or bad:
        raise SimError(f"ngspice on the model: status {r.returncode}, {bad[:3]}")

    def load(ext):
        path = Path(str(base) + ext)
        if not path.exists():
            raise SimError(f"the model run wrote no {path.name}")
        raw = np.loadtxt(path, skiprows=1, ndmin=2)
        return raw

    ac = load(".ac")
    f = ac[:, 0]
    h = ((ac[:, 1] + 1j * ac[:, 2]) - (ac[:, 3] + 1j * ac[:, 4])) / 2
    h5 = load(".h500k")
    h500 = abs(((h5[0, 1] + 1j * h5[0, 2]) - (h5[0, 3] + 1j * h5[0, 4])) / 2)
    iip3 = im3 = None
    if two_tone:
        tr = load(".tran")
        im3 = abs(phasors(tr[:, 0], (tr[:, 1] - tr[:, 2]) / 2, [FIM3])[0])
        iip3 = measure.iip3(A1, im3, h500)
    return dict(fc=measure.cutoff(f, np.abs(h)), atten=measure.level_db(f, np.abs(h), 10e6),
                gain_db=20 * np.log10(abs(h[0])), iip3=iip3, im3=im3)


def fit_cells(cells):
    """Step 3's linear part: each cell's (k, f0, Q, fp) and the residuals, DC gains referred
    inside the input and output resistances."""
    f = cells["f"]
    (k1f, f01, q1, fp1), r1 = fit_cell(f, cells["h1"], 1)
    (k2f, f02, q2, fp2), r2 = fit_cell(f, cells["h2"], 2)
    rs, rin1, rl, rout = cells["rs"], cells["rin1"], cells["rl"], cells["rout"]
    div_in = rs / (rs + rin1)             # the source's current that enters cell 1
    div_out = rout / (rout + rl)          # the output current that reaches the load
    return dict(k1f=k1f, f01=f01, q1=q1, fp1=fp1, r1=r1, k2f=k2f, f02=f02, q2=q2, fp2=fp2,
                r2=r2, div_in=div_in, k1=k1f / div_in, k2=k2f / div_out, rin1=rin1, rout=rout)


def show_fit(c):
    show("f0_1_mhz", c["f01"] / 1e6)
    show("q1", c["q1"])
    show("q1_error_pct", abs(c["q1"] - Q1_NOM) / Q1_NOM * 100)
    show("k1", c["k1"])
    show("fp_1_mhz", c["fp1"] / 1e6)
    show("rin1_ohm", c["rin1"])
    show("f0_2_mhz", c["f02"] / 1e6)
    show("q2", c["q2"])
    show("q2_error_pct", abs(c["q2"] - Q2_NOM) / Q2_NOM * 100)
    show("k2", c["k2"])
    show("fp_2_mhz", c["fp2"] / 1e6)
    show("rout_kohm", c["rout"] / 1e3)
    show("fit_resid_1", c["r1"])
    show("fit_resid_2", c["r2"])


def main_fit():
    """The model_fit bench: trim, each cell's AC at the trimmed code, the fit."""
    temp = corner()[2]
    s, result = trimmed("model", settle=False)
    s.close()
    show("code", result.code)
    cells = transistor_cells(result.code, temp, two_tone=False)
    show_fit(fit_cells(cells))
    return 0


def main(two_tone=True):
    """The model bench (two_tone=False: `model.py fc`, the cut-off alone) and the model_a3
    bench (the two-tone parts too, for the cubic terms, the IIP3 comparison and the fit file
    that the blocker sweeps read)."""
    name, vdd, temp = corner()
    out_dir = Path(env("SIGNOFF_DIR"))
    tr = transistor_filter(two_tone)
    show("code", tr["code"])
    cells = transistor_cells(tr["code"], temp, two_tone)
    c = fit_cells(cells)
    rs, rin1, rl, rout = cells["rs"], cells["rin1"], cells["rl"], cells["rout"]
    a3_1 = a3_2 = 0.0                  # without two_tone: the cut-off is the model's linear
    if two_tone:                       # part, which its cubic terms do not enter
        # tones' phasors (sin is the cosine phasor -j) as currents into each cell
        a3_1, ang1 = a3_closed_form(c["k1"], c["f01"], c["q1"], c["fp1"], -1j * A1 * c["div_in"],
                                    -1j * A1 * c["div_in"], cells["im3_1"])
        a3_2, ang2 = a3_closed_form(c["k2f"], c["f02"], c["q2"], c["fp2"], -1j * A2, -1j * A2,
                                    cells["im3_2"])
    fit = {"corner": name, "code": tr["code"], "rs_ohm": rs, "rl_ohm": rl,
           "va": {"f0_1": c["f01"], "q1": c["q1"], "k1": c["k1"], "fp_1": c["fp1"],
                  "a3_1": a3_1, "rin1": rin1, "vx": tr["vx"],
                  "f0_2": c["f02"], "q2": c["q2"], "k2": c["k2"], "fp_2": c["fp2"],
                  "a3_2": a3_2, "rout": rout},
           "transistors": {k: tr[k] for k in ("fc", "atten", "gain_db", "iip3")}}
    mo = run_model(fit, out_dir, two_tone)
    if two_tone:
        fit["model"] = mo
        (out_dir / "model_fit.json").write_text(json.dumps(fit, indent=1, default=float))

    show("fc_error_pct", abs(mo["fc"] - tr["fc"]) / tr["fc"] * 100)
    show("fc_transistors_mhz", tr["fc"] / 1e6)
    show("fc_model_mhz", mo["fc"] / 1e6)
    show_fit(c)
    show("gain_db", tr["gain_db"])
    show("model_gain_db", mo["gain_db"])
    show("atten_10m_db", tr["atten"])
    show("model_atten_10m_db", mo["atten"])
    if two_tone:
        show("a3_1_per_ma2", a3_1 * 1e-6)
        show("a3_1_angle_deg", ang1)
        show("a3_2_per_ma2", a3_2 * 1e-6)
        show("a3_2_angle_deg", ang2)
        show("iip3_ma", tr["iip3"] * 1e3)
        show("model_iip3_ma", mo["iip3"] * 1e3)
        show("iip3_ratio", mo["iip3"] / tr["iip3"])
    return 0

if __name__ == "__main__":
    if sys.argv[1:] == ["fit"]:
        sys.exit(main_fit())
    if sys.argv[1:] == ["fc"]:
        sys.exit(main(two_tone=False))
    if sys.argv[1:]:
        sys.exit(f"usage: {sys.argv[0]} [fit | fc]")
    sys.exit(main())
