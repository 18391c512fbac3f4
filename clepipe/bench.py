"""What the command benches share: the filter in its fixture, conditions, codes, responses
and the production trim run on the simulated part.

The figures are per leg: a differential input of i per leg (+i into inp, -i into inn) and
H = (i(outp load) - i(outn load)) / 2 / i, as the specification's conventions define.
"""
import re

import numpy as np

from . import measure, trim
from .spice import ROOT, Session, SimError, corner

F_NOM = 2.8e6
TEMPS = (-40.0, 27.0, 105.0)
VDDS = (1.7, 1.8, 1.95)
# Operating-point windows every command bench asserts after each operating point (design
# review R7): a filter in a wrong or dead state fails the run instead of being measured.
WINDOWS = {
    "v(inp)": (0.2, 0.6),               # X1, the first cell's input common mode (0.34..0.52 V since the X raise, architecture 3.1)
    "v(xdut.xq1.o1p)": (0.9, 1.35),     # OUT1, held at vref1 by cmfb1
    "v(xdut.xq2.o2p)": (1.15, 1.6),     # OUT2
    "v(outp)": (0.8, 1.0),              # output common mode, held at vcm by cmfb2
    "v(outn)": (0.8, 1.0),
    "-i(vdd)": (0.3e-3, 1.6e-3),        # supply current: alive, and not runaway
}
FIXTURE = ROOT / "benches" / "fixture.spice"
# the code the fixture's sources hold before any set_point
FIXTURE_CODE = int(re.search(r"^\.param code=(\d+)", FIXTURE.read_text(), re.M).group(1))
# A resistor probe beside the filter: its value over temperature is the R term of the drift.
_PROBE = """
vrprobe rprobe 0 1
xrprobe rprobe 0 0 sky130_fd_pr__res_high_po w=1 l=20
"""


def open_filter(name, extra="", netlist=None):
    """A session on clepipe in the benches' fixture (source, load, pins); netlist: the
    bench's own copy of the cells in place of $SIGNOFF_NETLIST. An AC analysis keeps its
    operating point as a plot (option keepopinfo), where ac_at checks it."""
    body = f".include {FIXTURE}\n{_PROBE}\n{extra}"
    s = Session(body, name, netlist=netlist)
    s.temp = corner()[2]
    s.vdd = corner()[1]                 # the header's .param vdd
    s.code = FIXTURE_CODE
    s.cmd("option keepopinfo")
    return s


def move(s, code=None, temp=None, vdd=None, reparse=False):
    """Change code, temperature and supply for the next analysis; return its temperature.

    The fixture's supply, enable and trim sources are altered in place: ngspice's reset
    (a re-parse of the whole deck) takes about 5 s on the extracted filter, most of a trim
    reading's time. The parameters are altered too, so that a later re-parse gives the same
    sources. reparse=True re-parses all the same, for a bench that altered a parameter of
    its own (alterparam takes effect only at a reset).

    Every plot of the points before is destroyed first: a trim session on the extracted
    filter keeps some fifty operating points and AC sweeps, and ngspice then held 3.8 GB
    (its "approaching max data size" warning), eight sessions more than the machine's
    memory."""
    s.cmd("destroy all")
    if code is not None:
        s.code = int(code)
        s.cmd(f"alterparam code={s.code}")
    if vdd is not None:
        s.vdd = float(vdd)
        s.cmd(f"alterparam vdd={s.vdd:g}")
    if reparse:
        s.cmd("reset")
    else:
        lines = [f"alter vdd dc={s.vdd:g}", f"alter ven dc={s.vdd:g}"]
        lines += [f"alter vt{b} dc={s.vdd * (s.code >> b & 1):g}" for b in range(5)]
        s.cmd("\n".join(lines))
    if temp is None:
        temp = s.temp
    s.cmd(f"option temp={temp:g}")
    s.temp = temp
    return temp


def set_point(s, code=None, temp=None, vdd=None, reparse=False):
    """Change code, temperature and supply (move), take the operating point, check that
    the temperature took and that the windows hold."""
    op_at(s, move(s, code, temp, vdd, reparse))
    check_state(s)


def ac_at(s, analysis, vectors, code=None, temp=None, vdd=None):
    """Change code, temperature and supply (move) and run an AC analysis there: the
    operating point it starts from is checked as set_point checks its own (temperature,
    windows), read from the plot that option keepopinfo leaves. One operating point
    instead of set_point's and the AC's own (each about 1.3 s, 636 Newton iterations
    through gmin stepping). Returns {vector: array} as Session.data."""
    temp = move(s, code, temp, vdd)
    check_temp(s.cmd(analysis), temp)
    listing = [line.split() for line in s.cmd("setplot").splitlines() if line.strip()]
    current = [i for i, words in enumerate(listing) if words[0] == "Current"]
    if len(current) != 1 or current[0] + 1 >= len(listing):
        raise SimError(f"no plot list after {analysis!r}: {listing!r}")
    i = current[0]
    ac_plot, op_plot = listing[i][1], listing[i + 1][0]
    if "AC Operating Point" not in " ".join(listing[i + 1]):
        raise SimError(f"{analysis!r} left no operating point plot: {listing!r}")
    s.cmd(f"setplot {op_plot}")
    check_state(s)
    s.cmd(f"setplot {ac_plot}")
    return s.data(None, vectors)


def check_temp(out, temp):
    """Raise unless an analysis's output says it ran at temp (degrees C)."""
    m = re.search(r"TEMP = (\S+)", out)
    if not m or abs(float(m.group(1)) - temp) > 1e-6:
        raise SimError(f"analysis not at {temp} C: {out[-300:]!r}")


def op_at(s, temp):
    """Operating point; raise unless ngspice took it at temp (degrees C)."""
    check_temp(s.cmd("op"), temp)


def read(s, vec):
    """One value of the present operating point."""
    out = s.cmd(f"print {vec}")
    # only the line that names the vector: ngspice may put a warning with its own
    # "= number" in the same output
    m = re.search(rf"^\s*{re.escape(vec)}\s*=\s*(\S+)\s*$", out, re.M | re.I)
    if not m:
        raise SimError(f"no operating-point reading for {vec}: {out!r}")
    return float(m.group(1))


def check_state(s, windows=WINDOWS):
    """Raise unless every window of the operating point holds."""
    for vec, (lo, hi) in windows.items():
        value = read(s, vec)
        if not lo <= value <= hi:
            raise SimError(f"operating point out of its window: {vec} = {value:.4g}, "
                           f"window {lo:g} .. {hi:g}")


def response(s, fstart=10e3, fstop=30e6, ppd=40):
    """AC response per leg at the present point: (freq, complex H)."""
    d = s.data(f"ac dec {ppd} {fstart:g} {fstop:g}", ["i(vlp)", "i(vln)"])
    return d["scale"], (d["i(vlp)"] - d["i(vln)"]) / 2


def readings(s, code):
    """The production readings at one code: (frequency, amplitude) at 200 kHz and 2.8 MHz."""
    # 14 points, 200 kHz apart, so both reading frequencies are on the grid
    d = ac_at(s, f"ac lin 14 {trim.F_LOW:g} {trim.F_CUT:g}", ["i(vlp)", "i(vln)"], code=code)
    h = np.abs((d["i(vlp)"] - d["i(vln)"]) / 2)
    return list(zip(d["scale"], h))


def resistor_ohm(s):
    """Value of the res_high_po probe at the present point (1 V across it)."""
    s.op()
    return 1.0 / abs(read(s, "i(vrprobe)"))


def trimmed(name, extra="", settle=True):
    """Open the filter, trim it at 27 C and 1.8 V with the corner's process, return
    (session, trim result). With settle the session is left at the corner's own
    temperature and supply with the trimmed code, its operating point taken and checked;
    without, the next analysis moves itself (response_at, cutoff_at).

    A part that the production trim refuses as saturated is measured at the end code it
    reached, and trim_saturated = 1 is printed (0 otherwise) for the rows that fail it
    (design review R14); a bad reading still raises."""
    cname, vdd, temp = corner()
    s = open_filter(name, extra)
    move(s, temp=27.0, vdd=1.8)         # each reading's operating point is checked
    result = trim.trim_or_end(lambda code: readings(s, code))
    show("trim_saturated", int(result.saturated))
    if settle:
        set_point(s, code=result.code, temp=temp, vdd=vdd)
    return s, result


def response_at(s, code=None, temp=None, vdd=None, fstart=10e3, fstop=30e6, ppd=40):
    """response(), after moving to a point, its operating point checked (ac_at)."""
    d = ac_at(s, f"ac dec {ppd} {fstart:g} {fstop:g}", ["i(vlp)", "i(vln)"], code, temp, vdd)
    return d["scale"], (d["i(vlp)"] - d["i(vln)"]) / 2


def cutoff_at(s, code=None, temp=None, vdd=None):
    f, h = response_at(s, code, temp, vdd)
    return measure.cutoff(f, np.abs(h))


def show(name, value):
    """Print a figure the way signoff reads it."""
    print(f"{name} = {value:.6g}", flush=True)
