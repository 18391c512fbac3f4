"""One ngspice session per run, driven from Python (command benches).

The deck is signoff's header (models, corner, temperature, seed, parameters), its netlist
of the listed cells, the macro's wiring and the benches' fixture, then the bench's own
lines. ngspice runs in pipe mode, so a trim search, its drift table and any later
analysis all see one mismatch draw (design review R7). Each command's output is checked
for errors and for an operating point that fell back to a transient one; every data file
is removed before the analysis that writes it; the exit status is checked at the end.
"""
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
_END = "__clepipe_end__"
_PROMPT = re.compile(r"^ngspice \d+ -> ")
# Output that voids a run: ngspice errors, failed convergence, a transient operating point.
# A failed dynamic gmin stepping is not among them: ngspice then tries true gmin stepping
# and source stepping, and either gives a converged operating point ("... completed") or
# ends in the transient operating point, which voids the run here ("transient op").
_BAD = ("error", "transient op", "timestep too small", "singular matrix",
        "true gmin stepping failed", "source stepping failed", "no convergence",
        "could not find a valid modelname", "unknown subckt", "fatal",
        "is not available", "no such vector")


class SimError(Exception):
    """A simulation failed, or its output cannot be trusted."""


def env(name):
    try:
        return os.environ[name]
    except KeyError:
        raise SimError(f"{name} is not set: run this bench through signoff") from None


def corner():
    """The corner signoff set for this run: name, vdd, temperature."""
    return env("SIGNOFF_CORNER"), float(env("SIGNOFF_VDD")), float(env("SIGNOFF_TEMP"))


def mismatch_sample():
    """True when this run is a mismatch sample: signoff's header switches the kit's
    mismatch on (.param MC_MM_SWITCH=1). A header that does not say fails the run."""
    text = Path(env("SIGNOFF_HEADER")).read_text()
    m = re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)\s*$", text, re.M | re.I)
    if not m:
        raise SimError("signoff's header does not set MC_MM_SWITCH: is this a sample?")
    return float(m.group(1)) != 0


# the kit's passive corner files, as signoff's header includes them:
# .../combined/rescap/res_high__cap_high.spice (and its __lin companion)
_RESCAP = re.compile(r"^\.include\s+\S*rescap/res_(\w+?)__cap_(\w+?)(?:__lin)?\.spice\"?\s*$",
                     re.M | re.I)


def rescap():
    """The corner's resistors and capacitors as signoff's header sets them: "high" (R and C
    high), "low" (both low) or "typical" (both typical), read from the kit's rescap file
    that the header includes. A header that names no rescap file, names two different
    ones, or sets R and C apart fails the run: a bench that chooses what to measure from
    it cannot decide."""
    text = Path(env("SIGNOFF_HEADER")).read_text()
    found = {(r.lower(), c.lower()) for r, c in _RESCAP.findall(text)}
    if len(found) != 1:
        raise SimError(f"signoff's header names {len(found)} rescap corners "
                       f"({sorted(found)}), need exactly one")
    (res, cap), = found
    if res != cap or res not in ("high", "low", "typical"):
        raise SimError(f"signoff's header sets R {res} and C {cap}: not one of "
                       "high, low, typical for both")
    return res


class Session:
    """An ngspice process in pipe mode on a deck built from signoff's header and netlist."""

    def __init__(self, body, name="run", run_dir=None, netlist=None):
        """netlist: a bench's own copy of the cells (default: signoff's $SIGNOFF_NETLIST)."""
        if netlist is None:
            netlist = env("SIGNOFF_NETLIST")
        elif not Path(netlist).is_file():
            raise SimError(f"no netlist at {netlist}")
        self.dir = Path(run_dir or env("SIGNOFF_DIR"))
        self.dir.mkdir(parents=True, exist_ok=True)
        self.name = name
        deck = (f"* clepipe {name}\n"
                f".include {env('SIGNOFF_HEADER')}\n"
                f".include {netlist}\n"
                f".include {ROOT / 'spice' / 'clepipe.spice'}\n"
                f"{body}\n.end\n")
        self.deck = self.dir / f"{name}.sp"
        self.deck.write_text(deck)
        self.log = open(self.dir / f"{name}.log", "w")
        self.proc = subprocess.Popen(["ngspice", "-p", str(self.deck)], cwd=self.dir,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.cmd("set num_threads=1")
        self._count = 0

    def cmd(self, text):
        """Run control lines; return their output; raise on anything that voids the run."""
        self.proc.stdin.write(f"{text}\necho {_END}\n")
        self.proc.stdin.flush()
        lines = []
        while True:
            line = self.proc.stdout.readline()
            if not line:
                raise SimError(f"ngspice ended during: {text!r}\n" + "".join(lines[-20:]))
            self.log.write(line)
            if line.strip() == _END:
                break
            if not _PROMPT.match(line):      # ngspice's echo of the command itself
                lines.append(line)
        out = "".join(lines)
        for line in lines:
            low = line.lower()
            if any(b in low for b in _BAD):
                raise SimError(f"ngspice said {line.strip()!r} during {text!r}")
        return out

    def op(self):
        """A true operating point (no gmin or source stepping, no transient fallback)."""
        self.cmd("op")

    def data(self, analysis, vectors):
        """Run an analysis line (None: use the current plot) and return {vector: array}
        via a fresh wrdata file."""
        self._count += 1
        path = self.dir / f"{self.name}.{self._count}.data"
        if path.exists():
            path.unlink()
        if analysis:
            self.cmd(analysis)
        self.cmd("set wr_singlescale\nset wr_vecnames\n"
                 f"wrdata {path} " + " ".join(vectors))
        if not path.exists():
            raise SimError(f"no data written for {analysis!r}")
        raw = np.loadtxt(path, skiprows=1, ndmin=2)
        names = path.read_text().splitlines()[0].split()
        if raw.shape[0] == 0:
            raise SimError(f"empty data for {analysis!r}")
        cols = {}
        # complex vectors come as two columns (re, im) after the scale
        i = 1
        for v in vectors:
            if i < len(names) and i + 1 <= raw.shape[1] - 1 and names[i] == names[i + 1]:
                cols[v] = raw[:, i] + 1j * raw[:, i + 1]
                i += 2
            else:
                cols[v] = raw[:, i]
                i += 1
        cols["scale"] = raw[:, 0]
        return cols

    def close(self):
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.flush()
        except BrokenPipeError:
            pass
        rest = self.proc.stdout.read()
        self.log.write(rest)
        self.log.close()
        code = self.proc.wait(timeout=60)
        if code != 0:
            raise SimError(f"ngspice exited with status {code}")

    def __enter__(self):
        return self

    def __exit__(self, kind, value, tb):
        if kind is None:
            self.close()
        else:
            self.proc.kill()
            self.log.close()
        return False
