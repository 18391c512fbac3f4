"""Device probes that survive extraction.

The decks read a few of biquad1's devices by their schematic names (for example
@m.xdut.xq1.xms1p.msky130_fd_pr__nfet_01v8[id]). An extracted biquad1 has the same nets
but renumbered, and possibly split, devices. rewrite() maps each such probe onto the
extracted devices that stand in the schematic device's place: same model, same gate and
body nets, the same two channel nets (either way round). In an expression a current is
the sum over the parallel devices (ngspice gives each finger's drain current with the same
sign whichever way its channel ends were extracted: the signed sum of a split Ms1 came to
zero on the first extracted run), any other parameter is read from the first of them; in a
save or wrdata line each finger is listed by itself. A res_high_po probe
(@r...rbody[i]) goes to the extracted resistor between the same two nets (inside the kit's
res_high_po_0pXX wrapper, signed by its terminal order). On the schematic netlist the deck is left as it is. A probe that matches no
device, or a schematic device that cannot be read, raises ProbeError.
"""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
_MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
PROBE = re.compile(r"@m\.xdut\.(xq1)\.(\w+)\.m(sky130_fd_pr__\w+)\[(\w+)\]")
RPROBE = re.compile(r"@r\.xdut\.(xq1)\.(\w+)\.rbody\[(\w+)\]")
_RES = re.compile(r"^sky130_fd_pr__res_high_po(_\dp\d\d)?$")


def net(node):
    """The net of a node: an RC extraction's piece NET__PIECE belongs to NET."""
    return node.split("__", 1)[0]


class ProbeError(Exception):
    """A probe cannot be placed on the netlist."""


def _lines(text):
    """Netlist lines with '+' continuations joined and comments dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def _elements(text, subckt):
    """(instance, lower-case nodes before the parameters) of each X or M line of a subckt."""
    inside = False
    for line in _lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() == subckt
        elif head == ".ends":
            inside = False
        elif inside and head[0] in "xm":
            yield head, [w.lower() for w in words[1:] if "=" not in w]


def mos_devices(text, subckt):
    """{instance: (d, g, s, b, model)} of the MOS devices of one subckt (lower case)."""
    devices = {}
    for head, nodes in _elements(text, subckt):
        model = next((n for n in nodes if _MOS.match(n)), None)
        if model is None:
            continue
        pins = nodes[:nodes.index(model)]
        if len(pins) != 4:
            raise ProbeError(f"{head}: expected 4 pins before {model}, got {pins}")
        devices[head] = (*pins, model)
    if not devices:
        raise ProbeError(f"no MOS device in subckt {subckt}")
    return devices


def res_devices(text, subckt):
    """{instance: (r0, r1, model)} of the res_high_po resistors of one subckt."""
    devices = {}
    for head, nodes in _elements(text, subckt):
        model = next((n for n in nodes if _RES.match(n)), None)
        if head[0] == "x" and model is not None:
            devices[head] = (nodes[0], nodes[1], model)
    return devices


def _nets(text, subckt):
    """{net: number of device terminals on it} in one subckt (X and M lines)."""
    count = {}
    for head, nodes in _elements(text, subckt):
        for n in (nodes if head[0] != "x" else nodes[:-1]):
            if "=" not in n:
                count[net(n)] = count.get(net(n), 0) + 1
    return count


def rewrite(deck, netlist, schematic=ROOT / "spice" / "biquad1.spice", subckt="biquad1"):
    """The deck with each biquad1 device probe placed on this netlist's devices."""
    used = {m.group(2).lower() for m in PROBE.finditer(deck)}
    used_r = {m.group(2).lower() for m in RPROBE.finditer(deck)}
    if not used and not used_r:
        return deck
    have = mos_devices(netlist, subckt)
    have_r = res_devices(netlist, subckt)
    if used <= set(have) and used_r <= set(have_r):
        return deck                       # the schematic itself: names as in the deck
    want = mos_devices(Path(schematic).read_text(), subckt)
    want_r = res_devices(Path(schematic).read_text(), subckt)
    want_nets = set(_nets(Path(schematic).read_text(), subckt))
    used_nets = _nets(netlist, subckt) if used_r else {}

    def res_probes(match):
        """[(probe, sign)]: the extracted resistor(s) between the same two nets; a
        resistor's current is signed by its terminal order, so a swapped one counts -1."""
        cell, name, param = match.groups()
        if name.lower() not in want_r:
            raise ProbeError(f"{name} is not a resistor of the schematic {subckt}")
        r0, r1, _ = want_r[name.lower()]
        found = []
        for inst, (a, b, model) in sorted(have_r.items()):
            if {net(a), net(b)} == {r0, r1}:
                found.append(rbody(cell, inst, param, r0))
        if not found:
            found = chain(cell, param, r0, r1)
        if not found:
            raise ProbeError(f"no extracted resistor stands in for {name} ({r0} {r1})")
        return found

    def chain(cell, param, r0, r1):
        """A resistor drawn as segments in series (cmfb1's sense resistor): the segment at
        r0's end of the one chain from r0 to r1 whose inner nodes belong to nothing but the
        chain's resistors; its current is the chain's. [] when there is no such chain."""
        ends = {}
        for inst, (a, b, model) in have_r.items():
            ends.setdefault(net(a), []).append(inst)
            ends.setdefault(net(b), []).append(inst)
        found = []
        for first in sorted(ends.get(r0, [])):
            a, b, model = have_r[first]
            node, seen = (net(b) if net(a) == r0 else net(a)), {first}
            while node != r1:
                nxt = [i for i in ends.get(node, []) if i not in seen]
                if node in want_nets or len(ends.get(node, [])) != 2 or len(nxt) != 1 \
                        or used_nets.get(node, 0) != 2:
                    break
                seen.add(nxt[0])
                na, nb, _ = have_r[nxt[0]]
                node = net(nb) if net(na) == node else net(na)
            if node == r1:
                found.append(rbody(cell, first, param, r0))
        return found

    def rbody(cell, inst, param, r0):
        """(probe, sign) of one extracted resistor's body current (inside the kit's
        res_high_po_0pXX wrapper), signed by whether its first terminal is on r0."""
        a, _, model = have_r[inst]
        inner = f"{inst}.x0" if model != "sky130_fd_pr__res_high_po" else inst
        return f"@r.xdut.{cell}.{inner}.rbody[{param}]", 1 if net(a) == r0 else -1

    def stand_ins(name):
        if name not in want:
            raise ProbeError(f"{name} is not a device of the schematic {subckt}")
        d, g, s, b, model = want[name]
        found = []
        for inst, pins in sorted(have.items()):
            d2, g2, s2, b2 = map(net, pins[:4])
            if pins[4] == model and g2 == g and b2 == b and {d2, s2} == {d, s}:
                found.append((inst, 1 if d2 == d else -1))
        if not found:
            raise ProbeError(f"no extracted device stands in for {name} ({d} {g} {s} {b} {model})")
        return model, found

    def probes(match):
        cell, name, model, param = match.groups()
        model_x, found = stand_ins(name.lower())
        if model_x != model.lower():
            raise ProbeError(f"{name}: the deck reads it as {model}, the schematic has {model_x}")
        return [f"@m.xdut.{cell}.{inst}.m{model_x}[{param}]" for inst, _ in found]

    def place(match):
        found = probes(match)
        if match.group(4) == "id":
            return "(" + " + ".join(found) + ")"
        return found[0]

    out, listing = [], False
    for line in deck.splitlines(keepends=True):
        word = line.split()[0].lower() if line.split() else ""
        if word != "+":
            listing = word in ("save", "wrdata")
        if listing:
            # save and wrdata take vectors, not expressions: every finger by itself
            line = PROBE.sub(lambda m: " ".join(probes(m)), line)
            out.append(RPROBE.sub(lambda m: " ".join(p for p, _ in res_probes(m)), line))
        else:
            line = PROBE.sub(place, line)
            out.append(RPROBE.sub(lambda m: "(" + " + ".join(
                f"{sign} * {p}" for p, sign in res_probes(m)) + ")", line))
    return "".join(out)
