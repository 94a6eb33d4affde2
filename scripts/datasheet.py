#!/usr/bin/env python3
"""Figures of the datasheet, per corner, from a signoff run of the main configuration."""

import argparse
import csv
import datetime
import json
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from results import drawn_rows  # noqa: E402

START = "<!-- figures: written by scripts/datasheet.py from a signoff run; do not edit -->"
END = "<!-- end of figures -->"
CORNERS = ["typical", "slow", "slow_hot", "fast"]


def rows_of(config):
    """Every row of the configuration and of the limits it includes, by name."""
    settings = tomllib.loads(Path(config).read_text())
    rows = tomllib.loads(Path(settings["include"]).read_text()).get("spec", []) if settings.get("include") else []
    rows += settings.get("spec", [])
    return {row["name"]: row for row in rows}


def number(value):
    return f"{float(value):.4g}"


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']}")
    if "max" in row:
        parts.append(f"at most {row['max']}")
    return ", ".join(parts) or "none"


def source(row, drawn):
    if row["figure"].startswith("model."):
        return "model"
    return "extracted" if row.get("about") in drawn else "schematic"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/kawa_tally")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    parser.add_argument("--config", default="signoff/kawa_tally.toml")
    args = parser.parse_args()

    # Read the run's values
    run = Path(args.run)
    values = run / "spec" / "values.csv"
    report = json.loads((run / "report.json").read_text())
    if not values.is_file() or not report.get("verdict"):
        sys.exit(f"{run}: no values or no verdict")
    stamp = datetime.datetime.fromtimestamp((run / "report.json").stat().st_mtime, datetime.timezone.utc)
    found = defaultdict(lambda: defaultdict(list))
    sleep = defaultdict(dict)
    with values.open() as file:
        for entry in csv.DictReader(file):
            corner = entry["where"].split()[0]
            found[entry["row"]][corner].append(float(entry["value"]))
            sequence = re.search(r"sequence=(\d)", entry["where"])
            if entry["row"] == "sleep_current" and sequence:
                sleep[int(sequence.group(1))][corner] = float(entry["value"])
    rows, drawn = rows_of(args.config), drawn_rows(args.config)

    # Table of every row per corner
    lines = [START,
             f"Figures from `signoff run signoff/kawa_tally.toml` of {stamp:%Y-%m-%d %H:%M} UTC, which ended in "
             f"SIGNOFF {report['verdict']}. Where a row runs several inputs or samples at a corner, the cell gives "
             "the least and the greatest. Mismatch rows run at typical.", "",
             "| Figure | Unit | Limit | Source | " + " | ".join(CORNERS) + " |",
             "|---|---|---|---|" + "---|" * len(CORNERS)]
    for name, row in rows.items():
        if name not in found:
            continue
        cells = []
        for corner in CORNERS:
            seen = found[name].get(corner, [])
            if not seen:
                cells.append("")
            elif len(seen) == 1 or min(seen) == max(seen):
                cells.append(number(seen[0]))
            else:
                cells.append(f"{number(min(seen))} to {number(max(seen))}")
        about = row.get("about", name) + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {about} | {row.get('unit', '')} | {limit(row)} | {source(row, drawn)} | " + " | ".join(cells) + " |")

    # Sleep current per sequence
    lines += ["", "Sleep current per way of entering sleep (uA, extracted first integrator):", "",
              "| Sequence | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    names = {0: "converting, clock stopped low, then enable low", 1: "converting, clock stopped high, then enable low",
             2: "asleep from the intended start", 3: "asleep from every bias loop latched on",
             4: "supply ramp, enable low, clock high, gate latch open", 5: "supply ramp, enable low, clock high, gate latch closed"}
    for sequence in sorted(sleep):
        lines.append(f"| {sequence}: {names.get(sequence, '')} | " + " | ".join(
            number(sleep[sequence][c]) if c in sleep[sequence] else "" for c in CORNERS) + " |")
    lines.append(END)

    text = Path(args.datasheet).read_text()
    pattern = re.compile(re.escape(START) + ".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        sys.exit(f"{args.datasheet}: no figures markers")
    Path(args.datasheet).write_text(pattern.sub(lambda match: "\n".join(lines), text))
    print(f"figures of {run} ({report['verdict']}) written to {args.datasheet}")


if __name__ == "__main__":
    main()
