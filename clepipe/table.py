"""Results table of `make sim`: each specification row (locked and own) with its limit and
the value the typical-corner bench runs just gave, read from signoff's values.csv of each
bench run (build/signoff/clepipe.sim.BENCH/spec/values.csv).

    python3 -m clepipe.table dc op power ...
"""
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def rows():
    """All [[spec]] rows of the configuration and the files it includes, in order."""
    out = []

    def read(path):
        data = tomllib.loads(path.read_text())
        if "include" in data:
            read(ROOT / data["include"])
        out.extend(data.get("spec", []))

    read(ROOT / "signoff" / "clepipe.toml")
    return out


def limit(row):
    lo, hi = row.get("min"), row.get("max")
    if lo is not None and hi is not None:
        return f"{lo:g} .. {hi:g}"
    return f">= {lo:g}" if lo is not None else f"<= {hi:g}"


def main(benches):
    values = {}
    for bench in benches:
        path = ROOT / "build" / "signoff" / f"clepipe.sim.{bench}" / "spec" / "values.csv"
        if not path.exists():
            print(f"no results for bench {bench}: {path} is missing", file=sys.stderr)
            return 1
        with open(path) as f:
            for r in csv.DictReader(f):
                if r["where"] == "tt":
                    values[r["row"]] = r
    print("| row | figure | limit | tt | unit | status |")
    print("|---|---|---|---|---|---|")
    missing = 0
    for row in rows():
        if row.get("stretch"):
            tag = "stretch"
        else:
            tag = ""
        r = values.get(row["name"])
        if r is None:
            missing += 1
            print(f"| {row['name']} | {row['figure']} | {limit(row)} | not run | {row.get('unit', '')} | no value |")
            continue
        v = float(r["value"])
        ok = (row.get("min") is None or v >= row["min"]) and (row.get("max") is None or v <= row["max"])
        status = ("met" if ok else "missed") + (f" ({tag})" if tag else "")
        print(f"| {row['name']} | {row['figure']} | {limit(row)} | {v:.4g} | {row.get('unit', '')} | {status} |")
    if missing:
        print(f"\n{missing} rows have no value at tt from these runs (see signoff/pending)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
