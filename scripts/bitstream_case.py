#!/usr/bin/env python3
"""Decided bits of a modulator run, as a decimator test case."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kawa_tally import measure, post, raw  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", type=Path, help="modulator.raw of a modulator bench run")
    parser.add_argument("--vdd", type=float, default=1.8, help="supply of the run's corner (V)")
    parser.add_argument("--out", type=Path, default=Path("tests/cases/modulator_bits.txt"))
    args = parser.parse_args()

    # Read the bits decided after the wake transient
    print(f"reading {args.raw}")
    time, traces = raw.read(args.raw, ["v(clk)", "v(enable)", "v(bit)"])
    threshold = args.vdd / 2
    enable = measure.rising_edges(time, traces["v(enable)"], threshold)[0]
    edges = measure.rising_edges(time, traces["v(clk)"], threshold)
    edges = edges[edges > enable]
    count = len(edges) - 1 - post.FIRST_CYCLE
    bits = measure.decided_bits(time, traces["v(bit)"], edges, post.FIRST_CYCLE, count, threshold)

    # Write one bit a line for $readmemb
    command = " ".join(["python3", "scripts/bitstream_case.py", *sys.argv[1:]])
    lines = [
        f"// {command}",
        f"// Generated file: the bits decided at clock edges {post.FIRST_CYCLE} to {post.FIRST_CYCLE + count - 1} after enable,",
        f"// {int(bits.sum())} ones in {count}, from the modulator bench run {args.raw.parent.name}.",
        *("1" if bit else "0" for bit in bits),
    ]
    args.out.write_text("\n".join(lines) + "\n")
    print(f"wrote {count} bits to {args.out}, fraction of ones {bits.mean():.4f}")


if __name__ == "__main__":
    main()
