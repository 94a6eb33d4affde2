#!/usr/bin/env python3
"""Results table of the README."""

import argparse
import datetime
import json
import re
import sys
import tomllib
from pathlib import Path

START = "<!-- results: written by scripts/results.py from the last signoff run; do not edit -->"
END = "<!-- end of results -->"


def deck_text(deck):
    """a deck with the text of every file it includes"""
    text = deck.read_text()
    for name in re.findall(r"^\.include\s+(\S+)", text, re.M):
        path = deck.parent / name
        if path.exists():
            text += deck_text(path)
    return text


def drawn_rows(config):
    """about texts of the rows whose bench holds the drawn first integrator"""
    settings = tomllib.loads(Path(config).read_text())
    if not any(cell.get("name") == "integrator1" and cell.get("layout") for cell in settings.get("cell", [])):
        return set()
    rows = list(settings.get("spec", []))
    included = settings.get("include")
    if included:
        rows += tomllib.loads(Path(included).read_text()).get("spec", [])
    benches = {}
    for bench in settings.get("bench", []):
        if "deck" in bench:
            benches[bench["name"]] = "integrator1" in deck_text(Path(bench["deck"]))
    return {row.get("about") for row in rows
            if benches.get(row.get("figure", "").split(".")[0])}


def mark(table, drawn):
    """add a column that says where the first integrator comes from"""
    lines = table.splitlines()
    out = [lines[0] + " First integrator |", lines[1] + "---|"]
    for line in lines[2:]:
        about = line.split("|")[1].strip()
        out.append(line + (" extracted |" if about in drawn else "  |"))
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description="Copy the sign-off table of the last run into the README.")
    parser.add_argument("--run", default="build/signoff/kawa_tally", help="folder of the signoff run")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--config", default="signoff/kawa_tally.toml")
    args = parser.parse_args()

    # Read the run's table and verdict
    run = Path(args.run)
    table = (run / "spec" / "table.md").read_text().strip()
    report = json.loads((run / "report.json").read_text())
    verdict = report.get("verdict")
    if not verdict or not table.startswith("| Row"):
        sys.exit(f"{run}: no verdict or no table")
    stamp = datetime.datetime.fromtimestamp((run / "report.json").stat().st_mtime, datetime.timezone.utc)

    # Replace the block between the markers
    text = Path(args.readme).read_text()
    block = "\n".join([
        START,
        f"Every figure below comes from the run of `signoff run signoff/kawa_tally.toml` of {stamp:%Y-%m-%d %H:%M} UTC, "
        f"which ended in SIGNOFF {verdict}. "
        "Rows marked extracted simulate the drawn first integrator as Magic extracted it (capacitance, no wire resistance), "
        "with the other blocks as schematics with junction areas. "
        "The status column says 'on the schematic' while any other block of a row's bench is a schematic. "
        "The noise figure is an estimate from .noise. Rows whose parts are not built yet stand in signoff/pending.",
        "",
        mark(table, drawn_rows(args.config)),
        END,
    ])
    pattern = re.compile(re.escape(START) + ".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        sys.exit(f"{args.readme}: no results markers")
    Path(args.readme).write_text(pattern.sub(lambda match: block, text))
    print(f"results of {run} ({verdict}) written to {args.readme}")


if __name__ == "__main__":
    main()
