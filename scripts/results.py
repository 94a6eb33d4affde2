#!/usr/bin/env python3
"""Results table of the README."""

import argparse
import datetime
import json
import re
import sys
from pathlib import Path

START = "<!-- results: written by scripts/results.py from the last signoff run; do not edit -->"
END = "<!-- end of results -->"


def main():
    parser = argparse.ArgumentParser(description="Copy the sign-off table of the last run into the README.")
    parser.add_argument("--run", default="build/signoff/kawa_tally", help="folder of the signoff run")
    parser.add_argument("--readme", default="README.md")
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
        "Schematic figures are simulated with junction areas and estimated wire loads. "
        "The noise figure is an estimate from .noise. Rows whose parts are not built yet stand in signoff/pending.",
        "",
        table,
        END,
    ])
    pattern = re.compile(re.escape(START) + ".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        sys.exit(f"{args.readme}: no results markers")
    Path(args.readme).write_text(pattern.sub(lambda match: block, text))
    print(f"results of {run} ({verdict}) written to {args.readme}")


if __name__ == "__main__":
    main()
