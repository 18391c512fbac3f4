"""cmfb bench: loop gain and phase margin of every feedback loop of clepipe (design review R11).

Each loop is broken at the gate of its amplifier's sensing input device and measured by
Middlebrook's method: one AC run with the series voltage injection, one with the shunt
current injection at the same break, combined as T = (Tv Ti - 1) / (Tv + Ti + 2)
(clepipe.loops: the netlist edit and the sign conventions; clepipe.measure: T, the
crossing, PM = 180 + phase(T)). The five breaks are made at once in a copy of signoff's
netlist; the DC sources added are 0, so the operating point is the filter's own, and it is
checked against the benches' windows at code 12 and the corner's temperature and supply.

Figures per loop: pm*_deg, ugf*_mhz (|T| = 1) and dcgain*_db (|T| at the lowest frequency,
where the phase must still be within 10 deg of 0, i.e. below the dominant pole). A loop
whose T cannot give a margin (no single crossing, or right-half-plane poles: see
clepipe.measure.unity_gain) prints no figures and says why on stderr, so its row fails as
not measured while the other loops are judged; a failed simulation fails the whole run.
The loop gains are left in $SIGNOFF_DIR/loop_<name>.txt (f, T, Tv, Ti as re, im pairs).
"""
import sys
from pathlib import Path

import numpy as np

from clepipe import measure
from clepipe.bench import open_filter, set_point, show
from clepipe.loops import Loop, break_loops, inject, path_to
from clepipe.spice import corner, env

# name, subckt, net at the gate of the sensing device, figure suffix
LOOPS = (
    (Loop("cmfb1", "biquad1", "cm1"), "1"),     # xe1a: OUT1 common mode vs vref1
    (Loop("cmfb2", "biquad2", "cm2"), "2"),     # xe2a: output common mode vs vcm
    (Loop("vb", "bias", "xq"), "_vb"),          # A2, XPi1: replica X node vs xt
    (Loop("vbp1", "bias", "vs1"), "_vbp1"),     # A4, XNi41: fold-1 replica source vs vref1
    (Loop("vbp2", "bias", "tp"), "_vbp2"),      # A5, XNi52: fold-2 replica divider tap vs vcm
)
# from below the bias amplifiers' dominant poles (a few Hz) to past every crossing
SWEEP = "dec 50 0.1 1g"
DC_PHASE_DEG = 10


def main():
    _, vdd, temp = corner()
    src = Path(env("SIGNOFF_NETLIST"))
    broken = Path(env("SIGNOFF_DIR")) / "cells_broken.spice"
    broken.write_text(break_loops(src.read_text(), [loop for loop, _ in LOOPS]))
    failed = []
    with open_filter("cmfb", netlist=broken) as s:
        set_point(s, code=12, temp=temp, vdd=vdd)
        # the fixture's differential input (ac 1 A) is off: only the injection drives the
        # circuit. Left on, any asymmetry of the drawn core turns it into common mode at
        # the breaks and swamps the 1 V / 1 A injections (design notes, the drawn core).
        s.cmd("alter iin acmag=0")
        for loop, tag in LOOPS:
            f, tv, ti = inject(s, loop, path_to(loop.subckt), SWEEP)
            t = measure.middlebrook(tv, ti)
            # for plots: f, T, Tv, Ti (re, im)
            np.savetxt(Path(env("SIGNOFF_DIR")) / f"loop_{loop.name}.txt",
                       np.column_stack([f, t.real, t.imag, tv.real, tv.imag,
                                        ti.real, ti.imag]))
            try:
                if abs(np.degrees(np.angle(t[0]))) > DC_PHASE_DEG:
                    raise measure.MeasureError(
                        f"T at {f[0]:g} Hz is {np.degrees(np.angle(t[0])):.1f} deg off 0: "
                        "the sweep does not start below the dominant pole")
                ugf, pm = measure.unity_gain(f, t)
            except measure.MeasureError as err:
                failed.append(f"loop {loop.name}: {err}")
                continue
            show(f"pm{tag}_deg", pm)
            show(f"ugf{tag}_mhz", ugf / 1e6)
            show(f"dcgain{tag}_db", 20 * np.log10(abs(t[0])))
    for line in failed:
        print(f"cmfb: no phase margin for {line}", file=sys.stderr, flush=True)


if __name__ == "__main__":
    sys.exit(main())
