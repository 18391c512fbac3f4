"""Wire resistance of the drawn core from its RC extraction: the vss drop between the cell's
local sink reference and its sinks, and each capacitor bank's series wiring resistance.

    python3 layout/rc_wires.py NETLIST [--is1-ua I] [--nodes RAW] [--path xdut.xq1]

NETLIST is the flat RC extraction of biquad1 that signoff simulates (with parasitics = "rc":
an RC spot run's OUT/netlists/biquad1.spice, or `signoff extract` on such a configuration).
Its devices are renumbered and split into fingers and segments, and each pin sits on a piece
NET__PIECE of its net, joined to the others by wire resistors Rw*. Every device is found by
its schematic's nets (spice/biquad1.spice): the same model family and the same nets, read as
the name before "__". Nothing here depends on the drawing's piece names or device count.

(a) vss drop. The vss net's wire resistors, with the vss port as ground, carry the sinks'
current: Is1 per leg (--is1-ua, the op bench's is1_ua) spread evenly over the vss ends of
that leg's degeneration segments (xrd1p, xrd1n), and the reference's current Is1 x (its units'
width / a sink's width) spread over the vss ends of its degeneration (xrr1). Printed: the
drop from the reference's vss end (the mean of its segments' ends) to each sink segment's vss
end, positive where the sink's end sits higher (its current then falls): largest, mean and
smallest a leg. Where --nodes gives the raw file of an operating point of the same netlist
(ngspice `write`, every node; the RC spot run's rc_nodes bench), the same drops are read from
its node voltages under --path, the instance of biquad1 in that deck, with every current of
the cell in place; the resistive solve is then the cross-check.

(b) Series wiring resistance of each bank (C1 between inp and inn, C2 between mp and mn). A
bank's units are the MIM devices among its two nets and its switch nodes (a switch node: a
net that joins a MIM plate to a switch's channel, the switch's other end on one of the two
nets; the bit is the switch gate's trailing digit). At low frequency a current I through the
bank divides over the units as their capacitance c_i; fed from the bank's drive points (the
pins of the transistors whose schematic source is on the bank's nets, Ma on X and Mb on m,
the low-impedance ends, all grounded, and the net's port node where it is a port of the
cell) the wires dissipate I^2 x^T R x / C^2, so R_eff = x^T R x / C^2 with R the transfer
resistance between the units' plate pieces and x the units' c_i signed by the side of the
bank they draw from (one sparse solve). The switches count as shorts (their Ron is in the
schematic and in the extraction's device): the bottom-plate path runs from each plate
through its switch node and from the switch's other end to the drive points. Printed at
codes 0, 12 and 31: the top plates alone, the bottom plates alone, the whole path (more than
their sum: a split bank's top plates on one net share its wiring with the other half's
bottom plates) split by side, and where both nets are ports the whole path from the two
port nodes alone. Unit capacitance: the kit's cap_mim_m3_1, 2 fF/um2 on (w + 0.15 um)
(l + 0.15 um).

(c) With --nodes, for information: each stack's mean VGS, the drop along its source wiring
(from its source pins to its degeneration's top), across its degeneration, and its vss end,
for the reference and each sink leg: where a change of Is1 comes from.

The extraction is at the kit's nominal sheet resistances, with no temperature coefficient.
The worst figures are also printed scaled by metal's factors (FACTORS: metal 5's sheet
resistance +26 % at 105 C, up to +49 % at ff_slowrc), applied to the whole wire resistance
(vias, contacts and li with it) as a conservative bound; at fixed currents the vss drops
scale the same way.

Exit status 1 where a device, a net or a path the figures need is missing (a check that
cannot run fails), 0 otherwise; the budgets are judged by layout/rc_spot.py.
"""
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import splu

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice" / "biquad1.spice"
CELL = "biquad1"
# the cell's local sink reference (units and their degeneration) and its two sinks, each
# with its degeneration to vss (spice/biquad1.spice)
REFERENCE_UNITS = ("xnr1a", "xnr1b", "xnr1c", "xnr1d")
REFERENCE_RES = "xrr1"
SINKS = {"p": ("xms1p", "xrd1p"), "n": ("xms1n", "xrd1n")}
SUPPLY = "vss"
BANKS = {"C1": ("inp", "inn"), "C2": ("mp", "mn")}
CODES = (0, 12, 31)
FACTORS = {"105 C": 1.26, "ff_slowrc": 1.49}
G_SHORT = 1e6          # S, a closed switch in the wire network (1 micro-ohm)
MIM_CA, MIM_DW = 2e-15, 0.15   # kit's cap_mim_m3_1: F/um2, and the drawn-to-electrical growth in um


class WireError(Exception):
    """A figure cannot be computed from this netlist."""


def net(node):
    """The net of a node: an RC piece NET__PIECE belongs to NET."""
    return node.split("__", 1)[0]


def lines(text, subckt):
    """The element lines of one subckt, continuations joined, comments dropped."""
    out, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if inside and out:
                out[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == subckt
            if inside:
                out.append(line)
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            out.append(line)
    if not out:
        raise WireError(f"no subckt {subckt}")
    return out


def number(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not m:
        raise WireError(f"cannot read the number {text!r}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9}.get(m.group(2).lower())
    if scale is None:
        raise WireError(f"cannot read the unit of {text!r}")
    return float(m.group(1)) * scale


class Device:
    """An X line: name, pins (lower case), model, parameters."""

    def __init__(self, line):
        words = line.split()
        self.name = words[0].lower()
        at = next((i for i, w in enumerate(words) if w.lower().startswith("sky130_fd_pr__")), None)
        if at is None:
            raise WireError(f"no kit model in '{line[:80]}'")
        self.pins = [w.lower() for w in words[1:at]]
        self.model = words[at].lower()
        self.params = {k.lower(): v for k, v in (w.split("=", 1) for w in words[at + 1:] if "=" in w)}
        self.nets = [net(p) for p in self.pins]

    @property
    def kind(self):
        if re.search(r"__[np]fet_", self.model):
            return "mos"
        if "res_high_po" in self.model:
            return "res"
        if "cap_mim" in self.model:
            return "mim"
        return "other"

    def get(self, key, default=1.0):
        return number(self.params[key]) if key in self.params else default


def schematic(path=SCHEMATIC, subckt=CELL):
    found = lines(Path(path).read_text(), subckt)
    return {d.name: d for d in map(Device, (ln for ln in found[1:] if ln[0] in "xX"))}


class Extracted:
    """The RC netlist: its ports, devices and wire resistors."""

    def __init__(self, path, subckt=CELL):
        found = lines(Path(path).read_text(), subckt)
        self.ports = [w.lower() for w in found[0].split()[2:]]
        self.devices, self.wires = [], []
        for line in found[1:]:
            head = line[0].upper()
            if head == "X":
                self.devices.append(Device(line))
            elif head == "R":
                words = line.split()
                if len(words) < 4:
                    raise WireError(f"cannot read '{line[:80]}'")
                a, b = words[1].lower(), words[2].lower()
                if "0" in (a, b):          # Rfloat: floating metal to ground, 1e15 ohm
                    continue
                self.wires.append((a, b, number(words[3])))
            elif head in "CV":
                continue
            else:
                raise WireError(f"an element this tool does not read: '{line[:80]}'")
        if not self.wires:
            raise WireError("the netlist has no wire resistor: not an RC extraction")

    def like(self, want):
        """The extracted devices that stand in for one schematic device: same family, same nets
        (a MOS's channel ends either way round, a resistor's ends either way round)."""
        out = []
        for d in self.devices:
            if d.kind != want.kind:
                continue
            if want.kind == "mos":
                ok = (d.model == want.model and d.nets[1] == want.nets[1] and d.nets[3] == want.nets[3]
                      and {d.nets[0], d.nets[2]} == {want.nets[0], want.nets[2]})
            elif want.kind == "res":
                ok = {d.nets[0], d.nets[1]} == {want.nets[0], want.nets[1]}
            elif want.kind == "mim":
                ok = (d.nets[:2] == want.nets[:2] and abs(d.get("w") - want.get("w")) < 1e-3
                      and abs(d.get("l") - want.get("l")) < 1e-3)
            else:
                ok = False
            if ok:
                out.append(d)
        if not out:
            raise WireError(f"no extracted device stands in for {want.name} "
                            f"({' '.join(want.nets)} {want.model})")
        return out


class Network:
    """The wire resistors among the pieces of some nets, as a sparse conductance matrix with
    some nodes grounded (and closed switches as shorts)."""

    def __init__(self, ex, nets, shorts=()):
        self.nodes = {}
        rows, cols, vals = [], [], []

        def index(node):
            return self.nodes.setdefault(node, len(self.nodes))

        def add(a, b, g):
            i, j = index(a), index(b)
            rows.extend((i, j, i, j))
            cols.extend((i, j, j, i))
            vals.extend((g, g, -g, -g))

        for a, b, ohms in ex.wires:
            if net(a) in nets and net(b) in nets and a != b:
                add(a, b, 1.0 / max(ohms, 1e-6))
        for a, b in shorts:
            if a != b:
                add(a, b, G_SHORT)
        n = len(self.nodes)
        self.g = coo_matrix((vals, (rows, cols)), shape=(n, n)).tocsc()
        self.lu, self.kept = None, None

    def ground(self, grounded):
        grounded = {self.nodes[g] for g in grounded if g in self.nodes}
        if not grounded:
            raise WireError("no ground node in the wire network")
        n = len(self.nodes)
        self.kept = np.array([i for i in range(n) if i not in grounded], dtype=int)
        g = self.g[self.kept][:, self.kept]
        # every node must reach a ground: a floating island makes G singular
        adj = self.g.copy()
        adj.data[:] = 1
        _, label = connected_components(adj, directed=False)
        earthed = {label[i] for i in grounded}
        lost = [node for node, i in self.nodes.items() if label[i] not in earthed]
        if lost:
            raise WireError(f"{len(lost)} pieces reach no ground through wire, e.g. {lost[:3]}")
        self.lu = splu(g.tocsc())
        self.where = {i: k for k, i in enumerate(self.kept)}

    def solve(self, injected):
        """Node voltages {node: V} for currents {node: A} injected into the network."""
        b = np.zeros(len(self.kept))
        for node, amps in injected.items():
            if node not in self.nodes:
                raise WireError(f"{node} is on no wire of the network")
            i = self.nodes[node]
            if i in self.where:
                b[self.where[i]] += amps
        x = self.lu.solve(b)
        v = {node: 0.0 for node in self.nodes}
        for node, i in self.nodes.items():
            if i in self.where:
                v[node] = x[self.where[i]]
        return v


# ------------------------------------------------------------------ (a) vss drop
def supply_end(d, supply=SUPPLY):
    """The node of a degeneration segment's end on the supply (its body pin excluded)."""
    ends = [p for p in d.pins[:2] if net(p) == supply]
    if len(ends) != 1:
        raise WireError(f"segment {d.name} has {len(ends)} ends on {supply}")
    return ends[0]


def vss_points(ex, sch):
    """{"ref": [node], "p": [node], "n": [node]}: the vss ends of the reference's and of each
    sink leg's degeneration segments, and the reference-to-sink width ratio."""
    for name in (*REFERENCE_UNITS, REFERENCE_RES, *(x for pair in SINKS.values() for x in pair)):
        if name not in sch:
            raise WireError(f"{name} is not in the schematic")
    points = {"ref": [supply_end(d) for d in ex.like(sch[REFERENCE_RES])]}
    for leg, (_, res) in SINKS.items():
        points[leg] = [supply_end(d) for d in ex.like(sch[res])]
    ref_w = sum(sch[u].get("w") * sch[u].get("m") for u in REFERENCE_UNITS)
    sink = sch[SINKS["p"][0]]
    return points, ref_w / (sink.get("w") * sink.get("m"))


def drops(v, points):
    """{leg: array of V(sink end) - V(reference end)} in volts."""
    ref = np.mean([v[p] for p in points["ref"]])
    return {leg: np.array([v[p] for p in points[leg]]) - ref for leg in SINKS}, \
        np.ptp([v[p] for p in points["ref"]])


def vss_solve(ex, points, ratio, is1):
    net_ = Network(ex, {SUPPLY})
    net_.ground([SUPPLY])
    injected = defaultdict(float)
    for leg in SINKS:
        for p in points[leg]:
            injected[p] += is1 / len(points[leg])
    for p in points["ref"]:
        injected[p] += is1 * ratio / len(points["ref"])
    return net_.solve(injected)


def read_raw(path, prefix):
    """{node under prefix: V} from an ngspice raw file of one operating point (ascii or binary)."""
    data = Path(path).read_bytes()
    head_end = data.find(b"Binary:\n")
    ascii_end = data.find(b"Values:\n")
    head = data[:head_end if head_end >= 0 else ascii_end].decode(errors="replace")
    m = re.search(r"No\. Variables:\s*(\d+)", head)
    p = re.search(r"No\. Points:\s*(\d+)", head)
    if not m or not p or "Variables:\n" not in head:
        raise WireError(f"{path} is not an ngspice raw file")
    nvar, npts = int(m.group(1)), int(p.group(1))
    if npts != 1:
        raise WireError(f"{path} holds {npts} points, not one operating point")
    names = []
    for line in head.split("Variables:\n", 1)[1].splitlines()[:nvar]:
        names.append(line.split()[1].lower())
    if head_end >= 0:
        vals = np.frombuffer(data[head_end + 8:head_end + 8 + 8 * nvar], dtype="<f8")
        if "complex" in head.lower():
            raise WireError(f"{path} is complex data")
    else:
        words = data[ascii_end + 8:].decode().split()
        vals = np.array([float(w) for w in words[1:nvar + 1]])
    if len(vals) != nvar:
        raise WireError(f"{path} is cut short")
    out = {}
    pre = prefix.lower() + "."
    for name, val in zip(names, vals):
        m = re.fullmatch(r"v\((.*)\)", name)
        node = m.group(1) if m else name
        if node.startswith(pre):
            out[node[len(pre):]] = float(val)
    return out


def stacks(ex, sch, v):
    """From an operating point: for the reference and each sink leg, the mean VGS of its
    fingers, the drop along its source wiring (mean source pin to mean degeneration top), the
    drop across its degeneration and its vss end, in volts. Information: where Is1 goes."""
    out = {}
    for leg, (mos, res) in [("ref", (REFERENCE_UNITS[0], REFERENCE_RES)), *SINKS.items()]:
        want, r = sch[mos], sch[res]
        fingers, segments = ex.like(want), ex.like(r)
        top_net = r.nets[0] if r.nets[1] == SUPPLY else r.nets[1]

        def mean(nodes, what):
            # a pin on a port node itself is not under the instance in the raw file: left out
            found = [v[p] for p in nodes if p in v]
            if not found:
                raise WireError(f"no voltage of {leg}'s {what} in the operating point")
            return np.mean(found)

        gate = mean([f.pins[1] for f in fingers], "gates")
        source = mean([p for f in fingers for p in (f.pins[0], f.pins[2]) if net(p) == want.nets[2]], "sources")
        top = mean([p for d in segments for p in d.pins[:2] if net(p) == top_net], "degeneration tops")
        end = mean([p for d in segments for p in d.pins[:2] if net(p) == SUPPLY], "vss ends")
        out[leg] = (gate - source, source - top, top - end, end)
    return out


# ------------------------------------------------------------------ (b) banks
def mim_farads(d):
    return MIM_CA * (d.get("w") + MIM_DW) * (d.get("l") + MIM_DW) * d.get("m")


def bank_of(sch, a, b):
    """The bank between nets a and b in the schematic: {unit name: (device, bit or None)} and
    {switch node: [(switch, the side a or b its other channel end is on)]}."""
    candidates = defaultdict(list)
    for d in sch.values():
        ends = {d.nets[0], d.nets[2]} if d.kind == "mos" else set()
        for side in (a, b):
            if side in ends and len(ends) == 2 and not ends & {a, b} - {side}:
                candidates[(ends - {side}).pop()].append((d, side))
    units, used = {}, {}
    for d in sch.values():
        if d.kind != "mim":
            continue
        plates = set(d.nets[:2])
        if plates == {a, b}:
            units[d.name] = (d, None)
            continue
        node = (plates - {a, b}).pop() if len(plates - {a, b}) == 1 and plates & {a, b} else None
        if node not in candidates:
            continue
        gates = {sw.nets[1] for sw, _ in candidates[node]}
        bit = re.search(r"(\d+)$", min(gates))
        if len(gates) != 1 or not bit:
            raise WireError(f"switch node {node} of {d.name}: gates {sorted(gates)}, no one bit")
        units[d.name] = (d, int(bit.group(1)))
        used[node] = candidates[node]
    if not units:
        raise WireError(f"no bank between {a} and {b}")
    return units, used


def side_of(node_net, a, b, switch_nodes):
    """Which drive side (a or b) a plate's net reaches: a or b itself, or through its switch."""
    if node_net in (a, b):
        return node_net
    return switch_nodes[node_net][0][1]


def device_pieces(ex, devices):
    """The resistors with an end on a pin of these transistors: Magic's extraction draws each
    finger's source and drain diffusion, and its li and contacts, as resistors from the pin;
    the transistor models carry their own source and drain resistance, so these are the
    device's, not the wiring's."""
    pins = {p for d in devices for p in d.pins}
    return [(x, y) for x, y, _ in ex.wires if x in pins or y in pins]


def bank_resistance(ex, sch, a, b, codes=CODES, ground="drive", wires_only=False):
    """{code: (R_top, R_bottom, R_total, R_a side, R_b side, C)} in ohm and farad, and a description.
    wires_only: the transistors' own pieces (device_pieces) taken as shorts."""
    units, switch_nodes = bank_of(sch, a, b)
    nets = {a, b, *switch_nodes}
    # closed switches as shorts: every finger's two channel pins
    shorts = []
    for node, sws in switch_nodes.items():
        for sw, _ in sws:
            for d in ex.like(sw):
                shorts.append((d.pins[0], d.pins[2]))
    # drive points: the pins of the transistors whose source (in the schematic) is on a or b
    # (Ma on X, Mb on m: the low-impedance ends), and the nets' port nodes; or, with
    # ground = "named", only the node that bears each net's name (its port label, or the
    # piece signoff named after an inner net)
    switches = {sw.name for sws in switch_nodes.values() for sw, _ in sws}
    drivers = [(d, f) for d in sch.values()
               if d.kind == "mos" and d.name not in switches and d.nets[2] in (a, b) and d.nets[0] != d.nets[2]
               for f in ex.like(d)]
    drive = {n for n in (a, b) if any(n in (w[0], w[1]) for w in ex.wires)}
    if ground == "drive":
        drive = {port for port in ex.ports if port in (a, b)}
        for d, f in drivers:
            drive |= {p for p in (f.pins[0], f.pins[2]) if net(p) == d.nets[2]}
    if wires_only:
        # the bank's switches and the drive transistors: their own pieces out of the path
        own = [f for sws in switch_nodes.values() for sw, _ in sws for f in ex.like(sw)]
        own += [f for _, f in drivers]
        shorts += [(x, y) for x, y in device_pieces(ex, own) if net(x) in nets and net(y) in nets]
    if {net(p) for p in drive} != {a, b}:
        raise WireError(f"bank {a}-{b}: no {ground} point on one side")
    network = Network(ex, nets, shorts)
    network.ground(drive)
    plates = []        # (farads, bit, top node, top sign, bottom node, bottom sign)
    for name, (want, bit) in sorted(units.items()):
        for d in ex.like(want):
            top, bottom = d.pins[:2]
            # current runs a -> b: the plate on the a side draws it out of the a network
            s_top = -1.0 if side_of(net(top), a, b, switch_nodes) == a else 1.0
            plates.append((mim_farads(d), bit, top, s_top, bottom, -s_top))
    out = {}
    for code in codes:
        on = [p for p in plates if p[1] is None or (code >> p[1]) & 1]
        c_total = sum(p[0] for p in on)
        r = []
        for which in ("top", "bottom", "both"):
            inj = defaultdict(float)
            for farads, _, top, st, bottom, sb in on:
                if which in ("top", "both"):
                    inj[top] += st * farads
                if which in ("bottom", "both"):
                    inj[bottom] += sb * farads
            v = network.solve(inj)
            r.append(sum(v[n] * x for n, x in inj.items()) / c_total ** 2)
        # the whole path split by side: the a side's pieces draw (negative), the b side's give
        r += [sum(v[n] * x for n, x in inj.items() if x < 0) / c_total ** 2,
              sum(v[n] * x for n, x in inj.items() if x > 0) / c_total ** 2]
        out[code] = (*r, c_total)
    info = (f"{len(plates)} plates ({len(units)} schematic units), {len(switch_nodes)} switch nodes, "
            f"{len(drive & set(network.nodes))} {ground} points, {len(network.nodes)} pieces")
    return out, info


# ------------------------------------------------------------------ report
def analyse(netlist, is1_ua=None, nodes=None, path="xdut.xq1", factors=FACTORS, schematic_path=SCHEMATIC):
    """Every figure as a dict, and the report's lines."""
    ex, sch = Extracted(netlist), schematic(schematic_path)
    out, text = {}, []
    points, ratio = vss_points(ex, sch)
    text.append(f"vss: {len(points['ref'])} reference end(s) ({REFERENCE_RES}), "
                + ", ".join(f"{len(points[leg])} sink ends leg {leg} ({SINKS[leg][1]})" for leg in SINKS)
                + f"; reference/sink width {ratio:.5g}")
    sources = []
    if is1_ua is not None:
        sources.append(("solve", vss_solve(ex, points, ratio, is1_ua * 1e-6)))
    if nodes is not None:
        v = read_raw(nodes, path)
        missing = [p for group in points.values() for p in group if p not in v and p != SUPPLY]
        if missing:
            raise WireError(f"{nodes} has no voltage for {missing[:3]} under {path}")
        v.setdefault(SUPPLY, 0.0)
        sources.append(("op", v))
    if not sources:
        raise WireError("give --is1-ua or --nodes for the vss drop")
    for how, v in sources:
        d, ref_spread = drops(v, points)
        alld = np.concatenate(list(d.values()))
        worst = alld[np.argmax(np.abs(alld))]
        out[f"vss_{how}_max_mv"] = worst * 1e3
        out[f"vss_{how}_mean_mv"] = alld.mean() * 1e3
        for leg in SINKS:
            out[f"vss_{how}_{leg}_max_mv"] = d[leg].max() * 1e3
            out[f"vss_{how}_{leg}_mean_mv"] = d[leg].mean() * 1e3
            out[f"vss_{how}_{leg}_min_mv"] = d[leg].min() * 1e3
        out[f"vss_{how}_ref_spread_mv"] = ref_spread * 1e3
        out[f"vss_{how}_ref_mv"] = np.mean([v[p] for p in points["ref"]]) * 1e3
        label = (f"resistive solve, Is1 {is1_ua:.4g} uA a leg" if how == "solve"
                 else f"operating point of the RC netlist, {Path(nodes).name}")
        text.append(f"vss drop, reference end to sink ends ({label}); reference end "
                    f"{out[f'vss_{how}_ref_mv']:.4g} mV above the port, its ends within {ref_spread * 1e3:.3g} mV:")
        for leg in SINKS:
            text.append(f"  leg {leg}: max {d[leg].max() * 1e3:.4g}, mean {d[leg].mean() * 1e3:.4g}, "
                        f"min {d[leg].min() * 1e3:.4g} mV")
        text.append(f"  largest |drop| {abs(worst) * 1e3:.4g} mV; "
                    + ", ".join(f"x{f} ({k}) {abs(worst) * 1e3 * f:.4g} mV" for k, f in factors.items()))
    if nodes is not None:
        st = stacks(ex, sch, sources[-1][1])
        text.append("stacks at the operating point (information): VGS, source wiring, across the degeneration, vss end")
        for leg, (vgs, wire, deg, end) in st.items():
            name = "reference" if leg == "ref" else f"sink leg {leg}"
            text.append(f"  {name}: {vgs * 1e3:.5g}, {wire * 1e3:.4g}, {deg * 1e3:.5g}, {end * 1e3:.4g} mV")
            out[f"stack_{leg}_vgs_mv"], out[f"stack_{leg}_source_wire_mv"] = vgs * 1e3, wire * 1e3
            out[f"stack_{leg}_degeneration_mv"], out[f"stack_{leg}_vss_end_mv"] = deg * 1e3, end * 1e3
    for bank, (a, b) in BANKS.items():
        res, info = bank_resistance(ex, sch, a, b)
        # the nodes named after the nets, where both are ports (an inner net's named piece is
        # wherever signoff put the name)
        named = bank_resistance(ex, sch, a, b, ground="named")[0] if {a, b} <= set(ex.ports) else None
        wires = bank_resistance(ex, sch, a, b, wires_only=True)[0]
        text.append(f"{bank} bank, {a} to {b}: {info}")
        for code, (rt, rb, rs, ra, rbb, c) in wires.items():
            out[f"{bank.lower()}_wires_ohm_code{code}"] = rs
            text.append(f"  code {code:2d}, wiring alone (the switches' and drive transistors' own "
                        f"pieces from their pins taken out): top {rt:.4g}, bottom {rb:.4g}, whole path {rs:.4g} ohm; "
                        + ", ".join(f"x{f} ({k}) {rs * f:.4g}" for k, f in factors.items()))
        for code, (rt, rb, rs, ra, rbb, c) in res.items():
            out[f"{bank.lower()}_top_ohm_code{code}"] = rt
            out[f"{bank.lower()}_bottom_ohm_code{code}"] = rb
            out[f"{bank.lower()}_series_ohm_code{code}"] = rs
            if named:
                out[f"{bank.lower()}_named_ohm_code{code}"] = named[code][2]
            text.append(f"  code {code:2d}: C {c * 1e12:.4g} pF; top plates {rt:.4g}, bottom plates (through the "
                        f"switch) {rb:.4g}, whole path {rs:.4g} ohm ({a} side {ra:.4g}, {b} side {rbb:.4g}); "
                        + ", ".join(f"x{f} ({k}) {rs * f:.4g}" for k, f in factors.items())
                        + (f"; from the port nodes {a}, {b} alone {named[code][2]:.4g} ohm" if named else ""))
    return out, text


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("netlist")
    ap.add_argument("--is1-ua", type=float, help="cell 1's stack current a leg (op bench's is1_ua)")
    ap.add_argument("--nodes", help="raw file of an operating point of this netlist (every node)")
    ap.add_argument("--path", default="xdut.xq1", help="instance of biquad1 in that deck")
    ap.add_argument("--schematic", default=str(SCHEMATIC))
    args = ap.parse_args(argv)
    try:
        figures, text = analyse(args.netlist, args.is1_ua, args.nodes, args.path, schematic_path=args.schematic)
    except (WireError, OSError) as error:
        print(f"rc_wires: {error}", file=sys.stderr)
        return 1
    print("\n".join(text))
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
