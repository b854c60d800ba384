"""Writes the results table of README.md and doc/datasheet.md from the last whole sign-off runs.

    python3 doc/results.py [--run build/signoff/boltrx] [--core-run build/signoff/core]

Reads RUN/spec/values.csv (every figure of every row at every corner and sample, as
`signoff run signoff/boltrx.toml` leaves it) and CORE_RUN's (`signoff run signoff/core.toml`),
the rows' limits from each configuration and the locked limits it includes, and replaces the
text between the markers
<!-- results:start --> and <!-- results:end --> in both files. The table names its run (the
commit and date given on the command line or read from git). Generated: do not edit the table
by hand. A row with no value in the run is written as "not measured", never left out.
"""

import argparse
import csv
import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
START, END = "<!-- results:start -->", "<!-- results:end -->"
CORNERS = ("tt", "ss", "ff")


def load(name):
    """The configuration and its rows: those of every file it includes (the locked limits and
    the project's own rows), then its own."""
    config = tomllib.loads((ROOT / f"signoff/{name}.toml").read_text())
    included = config["include"] if isinstance(config["include"], list) else [config["include"]]
    rows = []
    for each in included:
        rows += tomllib.loads((ROOT / each).read_text()).get("spec", [])
    return config, rows + config.get("spec", [])


def holds_core(bench, drawn):
    """Whether a bench of the receiver's configuration simulates the drawn core: a command
    bench that lists it, or a deck that places it (an instance of core, of the core fixture or
    of the whole receiver)."""
    if not drawn:
        return False
    if "command" in bench:
        return "core" in bench.get("cell", [])
    text = (ROOT / bench["deck"]).read_text()
    placed = re.findall(r"(?im)^x\S*\s.*\s(\S+)\s*$", text)
    return any(name.lower() in ("core", "core_fixture", "core_fixture_loop", "boltrx") for name in placed)


def source(netlist, includes_core):
    if netlist == "layout":
        return "extracted"
    if netlist == "schematic" and includes_core:
        return "core extracted, rest schematic"
    return netlist


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def read_values(path):
    if not path.is_file():
        raise SystemExit(f"results: no {path}; run `signoff run` on both configurations first")
    values = {}
    with open(path) as stream:
        for item in csv.DictReader(stream):
            corner = item["where"].split()[0]
            values.setdefault(item["row"], {}).setdefault(corner, []).append((float(item["value"]), item["netlist"]))
    return values


def table(run, core_run, commit=None):
    path = run / "spec/values.csv"
    values = read_values(path) | read_values(core_run / "spec/values.csv")
    config, spec = load("boltrx")
    _, core_spec = load("core")
    drawn = any(c.get("name") == "core" and c.get("layout") for c in config.get("cell", []))
    benches = {b["name"]: b for b in config.get("bench", [])}
    commit = commit or subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d")
    lines = [f"From `signoff run signoff/core.toml` and `signoff run signoff/boltrx.toml` on commit "
             f"{commit or 'unknown'} ({stamp}); worst value at each corner. Source: \"extracted\" is the "
             "drawn core's extracted netlist (capacitance only) alone; \"core extracted, rest schematic\" "
             "is that netlist with every other block as its SPICE schematic (junction areas and "
             "estimated wire loads); \"schematic\" has no drawn block in its bench; \"configured\" is "
             "the logic's bench and flow; \"model, fitted from ...\" is the Verilog-A model with its "
             "parameters fitted from block runs of that netlist at the same corner (model_bandwidth "
             "compares it with the same netlist's whole receiver). Rows on `signoff/pending` are open.", "",
             "| row | figure | limit | tt | ss | ff | source |", "|---|---|---|---|---|---|---|"]
    for row in core_spec + spec:
        got = values.get(row["name"], {})
        cells = []
        for corner in CORNERS:
            found = got.get(corner)
            if not found:
                cells.append("-" if row.get("corners") and corner not in row["corners"] else "not measured")
                continue
            numbers = [v for v, _ in found]
            worst = max(numbers) if "max" in row else min(numbers)
            text = f"{worst:.4g}"
            if len(numbers) > 1:
                text += f" (worst of {len(numbers)}{' cases' if row.get('at') else ''})"
            cells.append(text)
        bench = benches.get(row["figure"].split(".")[0])
        core = bench is not None and holds_core(bench, drawn)
        names = sorted({source(n, core) for found in got.values() for _, n in found}) or ["-"]
        if bench is not None and bench["name"] == "model":
            names = [f"model, fitted from {name}" for name in names]
        lines.append(f"| {row['name']} | {row['figure']} ({row.get('unit', '')}) | {limit(row)} | "
                     + " | ".join(cells) + f" | {', '.join(names)} |")
    return "\n".join(lines)


def replace(path, text):
    body = path.read_text()
    if START not in body or END not in body:
        raise SystemExit(f"results: {path} has no {START} ... {END} markers")
    head, rest = body.split(START, 1)
    _, tail = rest.split(END, 1)
    path.write_text(f"{head}{START}\n{text}\n{END}{tail}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--run", default=str(ROOT / "build/signoff/boltrx"))
    parser.add_argument("--core-run", default=str(ROOT / "build/signoff/core"))
    parser.add_argument("--commit", help="the commit the run was made on (default: HEAD)")
    args = parser.parse_args()
    text = table(Path(args.run), Path(args.core_run), args.commit)
    for name in ("README.md", "doc/datasheet.md"):
        replace(ROOT / name, text)
    print("results: README.md and doc/datasheet.md updated")
    return 0


if __name__ == "__main__":
    sys.exit(main())
