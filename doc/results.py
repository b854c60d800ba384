"""Writes the results table of README.md and doc/datasheet.md from the last whole sign-off run.

    python3 doc/results.py [--run build/signoff/boltrx]

Reads RUN/spec/values.csv (every figure of every row at every corner and sample, as
`signoff run signoff/boltrx.toml` leaves it) and the rows' limits from signoff/boltrx.toml and
the locked limits it includes, and replaces the text between the markers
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


def rows():
    config = tomllib.loads((ROOT / "signoff/boltrx.toml").read_text())
    locked = tomllib.loads((ROOT / config["include"]).read_text())
    return locked.get("spec", []) + config.get("spec", [])


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def table(run, commit=None):
    path = run / "spec/values.csv"
    if not path.is_file():
        raise SystemExit(f"results: no {path}; run `signoff run signoff/boltrx.toml` first")
    values = {}
    with open(path) as stream:
        for item in csv.DictReader(stream):
            corner = item["where"].split()[0]
            values.setdefault(item["row"], {}).setdefault(corner, []).append((float(item["value"]), item["netlist"]))
    commit = commit or subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d")
    lines = [f"From `signoff run signoff/boltrx.toml` on commit {commit or 'unknown'} ({stamp}); "
             "worst value at each corner; source \"schematic\" means the leaf blocks' SPICE with junction "
             "areas and estimated wire loads (no layout yet). Rows on `signoff/pending` are open.", "",
             "| row | figure | limit | tt | ss | ff | source |", "|---|---|---|---|---|---|---|"]
    for row in rows():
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
                text += f" (worst of {len(numbers)})"
            cells.append(text)
        source = sorted({n for found in got.values() for _, n in found}) or ["-"]
        lines.append(f"| {row['name']} | {row['figure']} ({row.get('unit', '')}) | {limit(row)} | "
                     + " | ".join(cells) + f" | {', '.join(source)} |")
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
    parser.add_argument("--commit", help="the commit the run was made on (default: HEAD)")
    args = parser.parse_args()
    text = table(Path(args.run), args.commit)
    for name in ("README.md", "doc/datasheet.md"):
        replace(ROOT / name, text)
    print("results: README.md and doc/datasheet.md updated")
    return 0


if __name__ == "__main__":
    sys.exit(main())
