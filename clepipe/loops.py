"""Feedback loops broken at their amplifier's sensing gate, for Middlebrook's method.

A loop is broken at the gate of the device that senses the controlled quantity (design
review R11): in a copy of the netlist, inside one subckt, the gate node NET of every MOS
device line whose gate is NET becomes NET_brk, and two sources are added inside that subckt:

    vbrk_<loop> NET NET_brk dc 0 ac 0     series voltage injection (NET = sense side)
    ibrk_<loop> 0 NET_brk dc 0 ac 0       shunt current injection into the gate side

Neither changes the operating point. Only MOS lines (X or M lines whose model is a
sky130_fd_pr__nfet* or pfet* device, gate = second node) are touched, so this works the
same on the schematic and on an extracted, flat netlist whatever the instance names; the
number of devices split must be the one expected (an extracted device may come as several
parallel fingers: same channel and body nets, same model), or the break is refused.

Sign conventions (derived on the unilateral model below, checked in tests/test_loops.py
and tests/test_measure.py). The sense side is a Thevenin source e = -A v(gate) behind Zs;
the gate side is Zg. T = A Zg / (Zs + Zg) is the loop gain, positive at DC for negative
feedback.
  voltage injection (vbrk ac 1):  Tv = -v(NET) / v(NET_brk)            = A + Zs/Zg
  current injection (ibrk ac 1):  i_s = i(vbrk), the current from the sense side through
                                  vbrk into NET_brk (ngspice's branch current flows from
                                  the + node through the source); the gate side takes
                                  i_g = 1 + i_s (KCL at NET_brk, 1 A injected)
                                  Ti = -i_s / i_g                      = (1 + A) Zg/Zs
  and T = (Tv Ti - 1) / (Tv + Ti + 2) (clepipe.measure.middlebrook), exact for a bilateral
  break too. i_g is formed inside ngspice in double precision, as it is a small
  difference at low frequency, where the gate draws almost nothing.
"""
import re
from dataclasses import dataclass
from pathlib import Path

from .spice import ROOT, SimError

MOS = re.compile(r"sky130_fd_pr__[np]fet", re.I)


@dataclass(frozen=True)
class Loop:
    """A loop broken at net `net` inside subckt `subckt`; `gates` devices sense it."""
    name: str
    subckt: str
    net: str
    gates: int = 1


def _records(lines):
    """Logical lines: lists of physical line indices; a '+' line joins the last logical
    line that is not a comment or blank (ngspice drops comments before joining)."""
    records, last = [], None
    for i, line in enumerate(lines):
        s = line.strip()
        if s.startswith("+") and last is not None:
            last.append(i)
            continue
        rec = [i]
        records.append(rec)
        if s and not s.startswith("*"):
            last = rec
    return records


def _text(lines, rec):
    parts = [lines[rec[0]].strip()] + [lines[i].strip()[1:] for i in rec[1:]]
    text = " ".join(parts)
    text = re.split(r"\s;|\s\$\s|^;", text)[0]          # inline comments
    return re.sub(r"\s*=\s*", "=", text).strip()


def _element(text):
    """(name, nodes, model) of an X or M line, else None: the model is the last token
    before the first parameter."""
    tok = text.split()
    if not tok or tok[0][0].lower() not in "xm":
        return None
    k = next((j for j, t in enumerate(tok) if "=" in t), len(tok))
    if k < 3:
        return None
    return tok[0], tok[1:k - 1], tok[k - 1]


def _subckts(lines, records):
    """{lower-case name: (header record index, .ends record index)} of top-level subckts."""
    out, stack = {}, []
    for n, rec in enumerate(records):
        tok = _text(lines, rec).split()
        if not tok:
            continue
        key = tok[0].lower()
        if key == ".subckt":
            stack.append((tok[1].lower(), n))
        elif key == ".ends" and stack:
            name, start = stack.pop()
            if not stack:
                if name in out:
                    raise SimError(f"subckt {name} is defined twice")
                out[name] = (start, n)
    if stack:
        raise SimError(f"subckt {stack[-1][0]} has no .ends")
    return out


def break_loops(text, loops):
    """The netlist text with each loop broken at its sensing gate (see the module's
    docstring). Raises SimError unless each loop splits exactly its expected gates."""
    lines = text.splitlines()
    records = _records(lines)
    subckts = _subckts(lines, records)
    wrapped = {name for name in subckts if MOS.match(name)}
    replace, insert = {}, {}
    for loop in loops:
        sub, net = loop.subckt.lower(), loop.net.lower()
        brk = f"{loop.net}_brk"
        if sub not in subckts:
            raise SimError(f"loop {loop.name}: no subckt {loop.subckt} in the netlist")
        start, end = subckts[sub]
        split, kinds = 0, set()
        for n in range(start + 1, end):
            rec = records[n]
            t = replace.get(rec[0], _text(lines, rec))
            if any(tok.lower() == brk.lower() for tok in t.split()):
                raise SimError(f"loop {loop.name}: net {brk} already exists in {loop.subckt}")
            el = _element(t)
            if el is None or not MOS.match(el[2]):
                continue
            name, nodes, model = el
            if len(nodes) < 3 or nodes[1].lower() != net:
                continue
            if model.lower() in wrapped:
                raise SimError(f"loop {loop.name}: {name} is a subckt {model} of this "
                               "netlist, not a kit device: its gate is not known")
            tok = t.split()
            tok[2] = brk
            replace[rec[0]] = " ".join(tok)
            split += 1
            kinds.add((frozenset(n.lower() for n in (nodes[0], nodes[2])),
                       nodes[3].lower() if len(nodes) > 3 else "", model.lower()))
        # an extracted netlist may hold a sensing device as several parallel fingers:
        # more gates are taken only as parallel copies of the expected devices
        if split < loop.gates or len(kinds) != loop.gates:
            raise SimError(f"loop {loop.name}: {split} gates on {loop.net} in {loop.subckt} "
                           f"({len(kinds)} distinct devices), expected {loop.gates}")
        insert.setdefault(records[start][-1], []).extend([
            f"* loop {loop.name} broken at its sensing gate (Middlebrook injection)",
            f"vbrk_{loop.name} {loop.net} {brk} dc 0 ac 0",
            f"ibrk_{loop.name} 0 {brk} dc 0 ac 0"])
    joined = {i for rec in records if rec[0] in replace for i in rec[1:]}
    out = []
    for i, line in enumerate(lines):
        if i in joined:
            continue
        out.append(replace.get(i, line))
        out.extend(insert.get(i, []))
    return "\n".join(out) + "\n"


def instance_of(subckt, parent, path):
    """Name of the one X instance of `subckt` inside `parent` (None: the top level) in
    the netlist file at `path`."""
    lines = Path(path).read_text().splitlines()
    records = _records(lines)
    if parent is None:
        span = range(len(records))
    else:
        subckts = _subckts(lines, records)
        if parent.lower() not in subckts:
            raise SimError(f"no subckt {parent} in {path}")
        start, end = subckts[parent.lower()]
        span = range(start + 1, end)
    found, depth = [], 0
    for n in span:
        t = _text(lines, records[n])
        key = t.split()[0].lower() if t else ""
        depth += key == ".subckt"
        depth -= key == ".ends"
        tok = t.split()
        if depth == 0 and tok and tok[0][0].lower() == "x":
            k = next((j for j, x in enumerate(tok) if "=" in x), len(tok))
            if tok[k - 1].lower() == subckt.lower():
                found.append(tok[0])
    if len(found) != 1:
        raise SimError(f"{len(found)} instances of {subckt} in {parent or 'the top'} "
                       f"of {path}, expected 1")
    return found[0]


def path_to(subckt):
    """Hierarchical path of `subckt` in the benches' fixture: fixture -> clepipe -> it."""
    top = instance_of("clepipe", None, ROOT / "benches" / "fixture.spice")
    return f"{top}.{instance_of(subckt, 'clepipe', ROOT / 'spice' / 'clepipe.spice')}".lower()


def inject(s, loop, path, sweep):
    """The two injection runs of `loop` (instance path `path`) on session s: (freq, Tv, Ti).
    Leaves both injections off."""
    v, i = f"v.{path}.vbrk_{loop.name}", f"i.{path}.ibrk_{loop.name}"
    sense, gate = f"v({path}.{loop.net})", f"v({path}.{loop.net}_brk)"
    s.cmd(f"alter {i} acmag=0\nalter {v} acmag=1")
    d = s.data(f"ac {sweep}", [sense, gate])
    f, tv = d["scale"], -d[sense] / d[gate]
    s.cmd(f"alter {v} acmag=0\nalter {i} acmag=1\nac {sweep}\n"
          f"let is_{loop.name} = i({v})\nlet ig_{loop.name} = 1 + i({v})")
    d = s.data(None, [f"is_{loop.name}", f"ig_{loop.name}"])
    s.cmd(f"alter {i} acmag=0")
    if len(d["scale"]) != len(f) or not (d["scale"] == f).all():
        raise SimError(f"loop {loop.name}: the two injection runs differ in frequency")
    ti = -d[f"is_{loop.name}"] / d[f"ig_{loop.name}"]
    return f, tv, ti
