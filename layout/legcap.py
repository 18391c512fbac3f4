"""legcap: per-leg extracted capacitance of biquad1 and the MIM-term accounting.

    python3 layout/legcap.py [NETLIST] [--codes 0,12,31] [--limit 1.0] [--check]

NETLIST is the C-only extraction of the drawn core (default build/extracted/biquad1.spice,
written by `signoff extract signoff/core.toml biquad1`; `make legcap` draws, extracts and
runs this). The output is markdown.

1. Per-leg capacitance. The legs are X (inp/inn), m (mp/mn) and OUT1 (o1p/o1n).
   At a trim code each bank switch is resolved from its gate (gaK, gbK: bit K of the code,
   the same code on both banks): a switch that is on merges its bottom-plate node into the
   leg at its other end; an off switch leaves the node as its own, floating node.
   A leg's capacitance is what the leg sees to AC ground with everything but its partner leg
   grounded (supplies, bias and gate lines, the other pairs, every internal net):
       C(leg) = Y[leg, leg] + Y[leg, partner]
   where Y is the capacitance (Maxwell) matrix over the six legs after the floating nodes are
   eliminated (Y = K_LL - K_LF K_FF^-1 K_FL; K built from every extracted C line and every
   MIM at its model value). From C(leg) the MIMs' own values are taken out: a MIM across the
   pair cancels in the sum above by itself, a MIM from the leg to a grounded net (cmfb1's
   sense capacitors on OUT1) is subtracted.
   So an off half-bit counts as its bottom-plate parasitic in series with that half's MIM
   (and the MIM's parallel extraction term), seen from the MIM's top-plate leg: that is the
   load the leg carries at that code, what a layout reviewer calls the per-leg capacitance.
   An on half-bit's bottom plate is wired to the leg at its switch, so its parasitics count
   on that leg. The devices' own junction and gate capacitances are in their models, not in
   the C lines, and are not counted; well junctions are not extracted at all.
   Columns: diff = (C+ - C-) / mean(C+, C-); "via off bits" is the part of C that the
   floating bottom plates add (C less C with those nodes and all their lines removed);
   "m3-m4 term in it" is the part of C that the estimated metal-3 to metal-4 term (2.)
   carries, and "diff without that term" the balance with it taken out of the lines.
   The check is |diff| <= --limit (1 %); with --check a pair out of it exits 1.
2. Accounting: the sum of every C line (signoff's CELL.wiring_fF), the part on the same two
   nets as a MIM (Magic's sky130 deck adds a metal-3 to metal-4 capacitance in parallel with
   each MIM unit, a term that the MIM's top plate shields in silicon), the rest (wiring),
   against the MIM model's total. A line on a MIM's nets also holds any wire coupling
   between those nets, so it bounds the term from above; the estimate of the term takes,
   for each plate size, the smallest such line per plate over the MIM groups of that size
   times each group's plates, and the remainder is counted as wire coupling.
3. The bank bottom-plate nodes, found from the netlist (a MIM's second terminal that a
   transistor gated by gaK or gbK joins to the partner of the MIM's top plate; a bit may be
   one node, as bit 0 is now, or two halves): each with its top-plate leg, the leg its
   switch joins, its plates and its C lines to the top plate, to that leg and to the rest.

MIM model: the kit's sky130_fd_pr__cap_mim_m3_1 at typical, C = camimc (w+dw)(l+dw) +
cpmimc 2 ((w+dw)+(l+dw)), camimc 2.0 fF/um2, cpmimc 0.19 fF/um, dw = m3_dw = -0.025 um
(tol_m3 0): 1575.2 fF for a 27.9 um plate, 1371.2 fF for 26.02 um.
A line that this reader does not know (an R or D element, an unknown device model, a value
it cannot read), missing leg nets or no switched bottom plate stop it with an error (exit
2): a C-only netlist with no diodes is expected. Exit 0: the table was printed.
"""
import argparse
import os
import re
import sys
from dataclasses import dataclass, field

for _v in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_v, "1")   # matrices of a few dozen rows: one thread
import numpy as np  # noqa: E402

PAIRS = [("X", "inp", "inn"), ("m", "mp", "mn"), ("OUT1", "o1p", "o1n")]
CAMIMC = 2.0      # fF/um2, the kit's camimc at typical (mim = 0)
CPMIMC = 0.19     # fF/um, cpmimc at typical
MIM_DW = -0.025   # um, m3_dw (tol_m3 = 0 at typical)
MIM_MODELS = {"sky130_fd_pr__cap_mim_m3_1"}
BANK_GATE = re.compile(r"^g([ab])(\d+)$")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(Exception):
    pass


def mim_fF(w, l):
    """The MIM model's capacitance of one w x l um plate, fF."""
    wc, lc = w + MIM_DW, l + MIM_DW
    return CAMIMC * wc * lc + CPMIMC * 2 * (wc + lc)


def spice_value(text):
    """A SPICE number (1.5e-15, 2.5f, 3meg, 1.2pF, 10u) in SI units; no other trailing letters."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?",
                     text.lower())
    if not m:
        raise ValueError(text)
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


@dataclass
class Mim:
    top: str
    bot: str
    w: float
    l: float
    mult: float
    fF: float


@dataclass
class Netlist:
    caps: list = field(default_factory=list)    # (a, b, fF), the C lines
    mims: list = field(default_factory=list)    # Mim
    mos: list = field(default_factory=list)     # (d, g, s, b, model)
    nets: set = field(default_factory=set)


def parse(text, source="netlist"):
    """Read a flat C-only netlist (Magic's ext2spice form); anything unknown is an error."""
    lines, nl = [], Netlist()
    for no, raw in enumerate(text.splitlines(), 1):
        s = raw.strip()
        if s.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{no}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + s[1:])
        else:
            lines.append((no, s))
    for no, s in lines:
        where = f"{source}:{no}"
        if not s or s.startswith("*"):
            continue
        tok = s.split()
        head = tok[0].lower()
        if head in (".subckt", ".ends", ".end"):
            continue
        if head[0] == "c":
            if len(tok) < 4:
                raise NetlistError(f"{where}: capacitor with too few fields: {s}")
            try:
                val = spice_value(tok[3]) * 1e15
            except ValueError:
                raise NetlistError(f"{where}: capacitance not readable: {s}") from None
            nl.caps.append((tok[1], tok[2], val))
            nl.nets.update(tok[1:3])
        elif head[0] == "x":
            params = {}
            pos = [t for t in tok[1:] if "=" not in t]
            for t in tok[1:]:
                if "=" in t:
                    k, v = t.split("=", 1)
                    try:
                        params[k.lower()] = spice_value(v)
                    except ValueError:
                        raise NetlistError(f"{where}: parameter not readable: {t}") from None
            if len(pos) < 2:
                raise NetlistError(f"{where}: subcircuit call without nodes: {s}")
            model, nodes = pos[-1], pos[:-1]
            mult = params.get("m", 1.0) * params.get("mf", 1.0)
            if model in MIM_MODELS:
                if len(nodes) != 2 or "w" not in params or "l" not in params:
                    raise NetlistError(f"{where}: MIM needs two nodes, w and l: {s}")
                w, l = params["w"], params["l"]
                nl.mims.append(Mim(nodes[0], nodes[1], w, l, mult, mult * mim_fF(w, l)))
            elif "cap_mim" in model:
                raise NetlistError(f"{where}: MIM model {model} has no values here")
            elif "fet" in model:
                if len(nodes) != 4:
                    raise NetlistError(f"{where}: transistor needs four nodes: {s}")
                nl.mos.append((*nodes, model))
            elif "__res_" in model:
                if len(nodes) != 3:
                    raise NetlistError(f"{where}: resistor needs three nodes: {s}")
            elif "__diode_" in model:
                # an antenna diode on a gate line (vss to the line): not on any leg pair's nets
                if len(nodes) != 2:
                    raise NetlistError(f"{where}: diode needs two nodes: {s}")
            else:
                raise NetlistError(f"{where}: device model {model} not known to legcap")
            nl.nets.update(nodes)
        else:
            raise NetlistError(f"{where}: element not handled (C-only netlist, no R or D "
                               f"lines, expected): {s}")
    if not nl.caps:
        raise NetlistError(f"{source}: no capacitance lines")
    return nl


@dataclass
class BankNode:
    node: str
    top: str        # the MIM's top plate (a leg)
    leg: str        # the leg its switch joins when on (the top plate's partner)
    bank: str       # "C1" (gates gaK) or "C2" (gbK)
    bit: int
    plates: float   # MIM plates (with their multipliers) on this node
    mim_fF: float


def partner_of():
    out = {}
    for _, p, n in PAIRS:
        out[p], out[n] = n, p
    return out


def bank_nodes(nl):
    """The bank bottom-plate nodes: a MIM's second terminal that a transistor with a bank gate
    (gaK, gbK) joins to the partner of the MIM's top plate."""
    partner = partner_of()
    mims_at = {}
    for m in nl.mims:
        if m.top != m.bot:
            mims_at.setdefault(m.bot, []).append(m)
    sw = {}
    for d, g, s, b, model in nl.mos:
        gm = BANK_GATE.match(g)
        if not gm:
            continue
        for node, other in ((d, s), (s, d)):
            if node in mims_at and node not in partner:
                sw.setdefault(node, set()).add((g, other))
    out = []
    for node in sorted(sw):
        if len(sw[node]) != 1:
            raise NetlistError(f"bottom-plate node {node}: switches disagree: {sorted(sw[node])}")
        (g, leg), = sw[node]
        tops = {m.top for m in mims_at[node]}
        if len(tops) != 1:
            raise NetlistError(f"bottom-plate node {node}: MIMs from several nets {sorted(tops)}")
        top, = tops
        if partner.get(top) != leg:
            raise NetlistError(f"bottom-plate node {node}: top plate on {top}, switch to {leg}, "
                               "not a leg pair")
        gm = BANK_GATE.match(g)
        out.append(BankNode(node, top, leg, "C1" if gm.group(1) == "a" else "C2",
                            int(gm.group(2)), sum(m.mult for m in mims_at[node]),
                            sum(m.fF for m in mims_at[node])))
    if not out:
        raise NetlistError("no bank bottom-plate node found (no MIM with a switched bottom plate)")
    return out


def per_leg(nl, banks, code, drop_floating=False, m34=None):
    """{leg: C to AC ground less its partner, fF} at a code (see the module's text).
    drop_floating: the off bottom-plate nodes removed with all their capacitance;
    m34: {frozenset(net pair): fF} taken out of the lines on those pairs (the m3-m4 term)."""
    partner = partner_of()
    legs = [x for _, p, n in PAIRS for x in (p, n)]
    alias, floating = {}, []
    for b in banks:
        if (code >> b.bit) & 1:
            alias[b.node] = b.leg
        else:
            floating.append(b.node)
    if drop_floating:
        floating = []
        gone = {b.node for b in banks if b.node not in alias}
    else:
        gone = set()
    idx = {n: i for i, n in enumerate(legs + floating)}
    K = np.zeros((len(idx), len(idx)))
    direct_mim = dict.fromkeys(legs, 0.0)

    def add(a, b, c):
        if a in gone or b in gone:
            return
        a, b = alias.get(a, a), alias.get(b, b)
        if a == b:
            return
        ia, ib = idx.get(a), idx.get(b)
        if ia is not None:
            K[ia, ia] += c
        if ib is not None:
            K[ib, ib] += c
        if ia is not None and ib is not None:
            K[ia, ib] -= c
            K[ib, ia] -= c

    for a, b, c in nl.caps:
        add(a, b, c)
    for pair, c in (m34 or {}).items():
        add(*sorted(pair), -c)
    for m in nl.mims:
        add(m.top, m.bot, m.fF)
        a, b = alias.get(m.top, m.top), alias.get(m.bot, m.bot)
        for x, y in ((a, b), (b, a)):
            if x in direct_mim and y != x and y != partner[x] and y not in floating and y not in gone:
                direct_mim[x] += m.fF
    nL = len(legs)
    Y = K[:nL, :nL]
    if floating:
        KFF = K[nL:, nL:]
        if np.any(np.diag(KFF) <= 0):
            raise NetlistError(f"code {code}: a floating node has no capacitance")
        Y = Y - K[:nL, nL:] @ np.linalg.solve(KFF, K[nL:, :nL])
    return {x: Y[i, i] + Y[i, idx[partner[x]]] - direct_mim[x] for i, x in enumerate(legs)}


def diff_pct(cp, cn):
    return 100.0 * (cp - cn) / (0.5 * (cp + cn))


def leg_table(nl, banks, codes):
    """Rows (pair, code, C+, C-, diff %, via off +/-, parallel +/-, diff without %)."""
    m34 = {k: g["m34"] for k, g in accounting(nl)["groups"].items()}
    rows = []
    for code in codes:
        full = per_leg(nl, banks, code)
        nofl = per_leg(nl, banks, code, drop_floating=True)
        nopar = per_leg(nl, banks, code, m34=m34)
        for name, p, n in PAIRS:
            rows.append(dict(pair=name, p=p, n=n, code=code, cp=full[p], cn=full[n],
                             diff=diff_pct(full[p], full[n]),
                             offp=full[p] - nofl[p], offn=full[n] - nofl[n],
                             parp=full[p] - nopar[p], parn=full[n] - nopar[n],
                             diff_nopar=diff_pct(nopar[p], nopar[n])))
    return rows


def accounting(nl):
    """The C lines' sum and its split; each MIM net pair's group with its model value, its
    line (par) and the m3-m4 estimate (m34): its plates times the smallest line per plate
    among the groups of the same plate size (the rest of a line is wire coupling)."""
    total = sum(c for _, _, c in nl.caps)
    groups = {}
    for m in nl.mims:
        if m.top == m.bot:
            continue
        g = groups.setdefault(frozenset((m.top, m.bot)),
                              dict(nets=tuple(sorted((m.top, m.bot))), plates=0.0, sides=set(),
                                   mim=0.0, par=0.0))
        g["plates"] += m.mult
        g["sides"].add((m.w, m.l))
        g["mim"] += m.fF
    for a, b, c in nl.caps:
        k = frozenset((a, b))
        if k in groups:
            groups[k]["par"] += c
    per_plate = {}
    for g in groups.values():
        if len(g["sides"]) == 1:
            side, = g["sides"]
            per_plate[side] = min(per_plate.get(side, np.inf), g["par"] / g["plates"])
    for g in groups.values():   # a group of mixed plate sizes: its whole line
        side = next(iter(g["sides"])) if len(g["sides"]) == 1 else None
        g["m34"] = g["par"] if side is None else min(g["par"], per_plate[side] * g["plates"])
    parallel = sum(g["par"] for g in groups.values())
    dummies = [m for m in nl.mims if m.top == m.bot]
    return dict(total=total, parallel=parallel, wiring=total - parallel,
                m34=sum(g["m34"] for g in groups.values()), per_plate=per_plate,
                mim=sum(g["mim"] for g in groups.values()),
                plates=sum(g["plates"] for g in groups.values()),
                dummies=sum(m.mult for m in dummies), dummy_fF=sum(m.fF for m in dummies),
                groups=groups)


def bank_rows(nl, banks):
    """Each bottom-plate node's C lines: to its top leg, to its switch's leg, to the rest."""
    rows = []
    for b in banks:
        top = leg = rest = 0.0
        for x, y, c in nl.caps:
            if b.node not in (x, y):
                continue
            other = y if x == b.node else x
            if other == b.top:
                top += c
            elif other == b.leg:
                leg += c
            else:
                rest += c
        rows.append((b, top, leg, rest))
    return rows


def report(nl, banks, codes, limit, source):
    out = [f"# biquad1: per-leg extracted capacitance ({source})", ""]
    out += ["## Per-leg capacitance to AC ground (all but the partner leg), fF", "",
            "Switches resolved at each code (on: the bottom plate merged into the leg its "
            "switch joins; off: its parasitic in series with the half's MIM, seen from the "
            "top-plate leg); the MIMs' own values excluded. diff = (C+ - C-) / mean.", "",
            f"| pair | code | C+ | C- | diff | within {limit:g} % | via off bits +/- "
            "| m3-m4 term in it +/- | diff without that term |",
            "|---|---|---|---|---|---|---|---|---|"]
    rows = leg_table(nl, banks, codes)
    for r in rows:
        ok = "yes" if abs(r["diff"]) <= limit else "no"
        out.append(f"| {r['pair']} ({r['p']}/{r['n']}) | {r['code']} | {r['cp']:.1f} | "
                   f"{r['cn']:.1f} | {r['diff']:+.2f} % | {ok} | {r['offp']:.1f} / "
                   f"{r['offn']:.1f} | {r['parp']:.1f} / {r['parn']:.1f} | "
                   f"{r['diff_nopar']:+.2f} % |")
    a = accounting(nl)
    pct = lambda x: f"{100.0 * x / a['mim']:.2f} %"
    plates = ", ".join(f"{w:g} um: {c:.1f} fF" for (w, l), c in sorted(a["per_plate"].items()))
    out += ["", "## Accounting of the extracted capacitance", "",
            "| quantity | fF | of the MIM model |", "|---|---|---|",
            f"| every C line (signoff's wiring figure) | {a['total']:.1f} | {pct(a['total'])} |",
            f"| on the two nets of a MIM (in parallel with MIMs) | {a['parallel']:.1f} | "
            f"{pct(a['parallel'])} |",
            f"| of which the m3-m4 term (estimate: per plate {plates}) | {a['m34']:.1f} | "
            f"{pct(a['m34'])} |",
            f"| of which wire coupling between those nets | {a['parallel'] - a['m34']:.1f} | "
            f"{pct(a['parallel'] - a['m34'])} |",
            f"| the rest (wiring, bottom plates to other nets) | {a['wiring']:.1f} | "
            f"{pct(a['wiring'])} |",
            f"| MIM model, {a['plates']:g} plates between two nets | {a['mim']:.1f} | 100 % |",
            f"| MIM model, {a['dummies']:g} dummy plates (one net) | {a['dummy_fF']:.1f} | |",
            "| well junctions (diodes) | not extracted | |", "",
            "| MIM nets | plates | plate (um) | MIM model | line on the nets | ratio "
            "| m3-m4 estimate |", "|---|---|---|---|---|---|---|"]
    for g in sorted(a["groups"].values(), key=lambda g: g["nets"]):
        sides = ", ".join(f"{w:g}" if w == l else f"{w:g} x {l:g}" for w, l in sorted(g["sides"]))
        out.append(f"| {g['nets'][0]} - {g['nets'][1]} | {g['plates']:g} | {sides} | "
                   f"{g['mim']:.1f} | {g['par']:.1f} | {100 * g['par'] / g['mim']:.2f} % | "
                   f"{g['m34']:.1f} |")
    out += ["", "## Bank bottom-plate nodes (C lines, fF)", "",
            "| node | bank bit | top plate | switch to | plates | to top | to switch's leg | "
            "to the rest |", "|---|---|---|---|---|---|---|---|"]
    for b, top, leg, rest in bank_rows(nl, banks):
        out.append(f"| {b.node} | {b.bank} b{b.bit} | {b.top} | {b.leg} | {b.plates:g} | "
                   f"{top:.1f} | {leg:.1f} | {rest:.1f} |")
    other = sorted({(m.top, m.bot) for m in nl.mims if m.top in partner_of()
                    and m.bot not in partner_of() and m.bot not in {b.node for b in banks}})
    out += ["", "MIMs from a leg to a net taken as AC ground (their values left out of the "
            "leg): " + (", ".join(f"{t} - {b}" for t, b in other) or "none") + "."]
    return "\n".join(out) + "\n", rows


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist", nargs="?", default="build/extracted/biquad1.spice")
    ap.add_argument("--codes", default="0,12,31", help="trim codes, comma-separated")
    ap.add_argument("--limit", type=float, default=1.0, help="balance limit, %%")
    ap.add_argument("--check", action="store_true",
                    help="exit 1 when a pair is out of the limit at a code")
    args = ap.parse_args(argv)
    try:
        codes = [int(c) for c in args.codes.split(",")]
        if any(not 0 <= c <= 31 for c in codes):
            raise ValueError(args.codes)
        with open(args.netlist) as f:
            nl = parse(f.read(), args.netlist)
        missing = sorted({x for _, p, n in PAIRS for x in (p, n)} - nl.nets)
        if missing:
            raise NetlistError(f"{args.netlist}: leg nets missing: {missing}")
        text, rows = report(nl, bank_nodes(nl), codes, args.limit, args.netlist)
    except (OSError, ValueError, NetlistError, np.linalg.LinAlgError) as e:
        print(f"legcap: {e}", file=sys.stderr)
        return 2
    sys.stdout.write(text)
    if args.check and any(abs(r["diff"]) > args.limit for r in rows):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
