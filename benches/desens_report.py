"""Report of the desens bench (design review R13): reads each corner's figures from one
`signoff sim ... desens` run and writes the results table (doc/desens.md) and the curve
(doc/desens.png): the in-band tone's gain drop against the blocker's amplitude per leg,
10 and 19.5 MHz, one colour a corner.

usage: desens_report.py RUN_DIR WALL_SECONDS COMMAND OUT_MD OUT_PNG
Exits non-zero when a corner gave no 1 dB figure (its run failed): the table says so.
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
WHERE = {"tt": "tt, 27 C, 1.8 V", "ss_cold": "ss, -40 C, 1.7 V, R and C high",
         "ff_hot": "ff, 105 C, 1.95 V, R and C low"}
BLOCKERS = (("10m", "10 MHz"), ("19m5", "19.5 MHz"))
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def figures(run_dir, corner):
    """{name: value} printed by the bench at one corner; {} when it left no log."""
    log = Path(run_dir) / "spec" / "desens" / corner / "command.log"
    if not log.is_file():
        return {}
    out = {}
    for line in log.read_text().splitlines():
        m = FIGURE.match(line.strip())
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return out


def curve(fig, name, what="drop", unit="db"):
    """(amplitudes in mA, values) of one blocker's steps, in the order printed."""
    pat = re.compile(rf"^{what}_{name}_(\d+)ua_{unit}$")
    pts = sorted((int(m.group(1)), v) for k, v in fig.items() if (m := pat.match(k)))
    return [a / 1e3 for a, _ in pts], [v for _, v in pts]


def fmt(fig, key, spec="{:.2f}"):
    return spec.format(fig[key]) if key in fig else "no figure"


def main():
    run_dir, wall, command, out_md, out_png = sys.argv[1:6]
    wall = int(wall)
    figs = {c: figures(run_dir, c) for c in CORNERS}
    ok = all(f"desens_1db_{n}_ma" in figs[c] for c in CORNERS for n, _ in BLOCKERS)

    fig_, ax = plt.subplots(figsize=(7, 4.2), dpi=100)
    colours = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
    for c in CORNERS:
        for (n, label), style in zip(BLOCKERS, ("-o", "--s")):
            a, d = curve(figs[c], n)
            if a:
                ax.plot(a, d, style, color=colours[c], ms=4, label=f"{c}, {label}")
    ax.axhline(1.0, color="grey", lw=0.8)
    ax.set_xscale("log")
    ax.set_xlabel("blocker amplitude, mA peak per leg")
    ax.set_ylabel("in-band gain drop at 500 kHz, dB")
    ax.set_title("clepipe: desensitisation by one blocker (design review R13)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8)
    fig_.tight_layout()
    fig_.savefig(out_png)

    lines = [
        "# clepipe: in-band desensitisation by one blocker (design review R13)",
        "",
        "Transistor level, whole filter, biquad1 from its extracted layout (capacitance only),",
        "the other blocks as schematics with their estimated loads. Each corner trims itself",
        "at 27 C and 1.8 V and runs at its own temperature and supply with that code. A",
        "10 uA per leg tone at 500 kHz and one blocker at 10 MHz or at 19.5 MHz, stepped in",
        "peak amplitude per leg; each step is a transient from its own operating point (4 us",
        "to settle, then one 2 us window: whole cycles of the tone and the blocker, read by an",
        "FFT). The drop is the tone's gain without a blocker over its gain with it. The 1 dB",
        "figure is the first crossing of 1 dB, interpolated log-log between the two steps",
        "around it. A collapse is a step whose average X1, OUT1 or output common mode leaves",
        "the benches' operating-point window before the drop reaches 1 dB; the figure is then",
        "the last step that held (collapse = 1). The settle and the 2 ns step were checked",
        "at tt against longer runs and finer steps (design notes, blocker desensitisation).",
        "No row of the specification covers this: the figures are printed by signoff's runs",
        "and judged by no limit.",
        "",
        f"Command (`make desens`, which draws the core first): `{command}`",
        "",
        f"Wall time: {wall} s ({wall / 60:.1f} min) for the three corners, one ngspice a corner.",
        "",
        "| corner | code | tone gain, no blocker | 1 dB at 10 MHz | 1 dB at 19.5 MHz | collapse (10 / 19.5) |",
        "|---|---|---|---|---|---|",
    ]
    for c in CORNERS:
        f = figs[c]
        lines.append(
            f"| {c} ({WHERE[c]}) | {fmt(f, 'code', '{:.0f}')} | {fmt(f, 'g0_db')} dB | "
            f"{fmt(f, 'desens_1db_10m_ma', '{:.3f}')} mA | "
            f"{fmt(f, 'desens_1db_19m5_ma', '{:.3f}')} mA | "
            f"{fmt(f, 'collapse_10m', '{:.0f}')} / {fmt(f, 'collapse_19m5', '{:.0f}')} |")
    lines += ["", "The curve: drop in dB, then X1's common mode in mV (no blocker: "
              + ", ".join(f"{c} {fmt(figs[c], 'x1cm_0_mv', '{:.0f}')}" for c in CORNERS)
              + "), at each step.", ""]
    steps = sorted({a for c in CORNERS for n, _ in BLOCKERS for a in curve(figs[c], n)[0]})
    lines.append("| corner, blocker | " + " | ".join(f"{a:g} mA" for a in steps) + " |")
    lines.append("|---|" + "---|" * len(steps))
    for c in CORNERS:
        for n, label in BLOCKERS:
            a, d = curve(figs[c], n)
            _, x = curve(figs[c], n, "x1cm", "mv")
            if not a:
                lines.append(f"| {c}, {label} | " + " | ".join("" for _ in steps) + " |")
                continue
            by = dict(zip(a, zip(d, x)))
            cells = [f"{by[s][0]:.2f} dB, {by[s][1]:.0f} mV" if s in by else "" for s in steps]
            lines.append(f"| {c}, {label} | " + " | ".join(cells) + " |")
    lines += ["", f"![gain drop against blocker amplitude]({Path(out_png).name})", ""]
    if not ok:
        lines += ["A corner without a figure above failed its run (see its log under "
                  f"{run_dir}/spec/desens/): no figure is not a pass.", ""]
    Path(out_md).write_text("\n".join(lines))
    print("\n".join(lines))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
