#!/usr/bin/env python3
"""Tabulates the probe_sweep errors of a signoff run by corner and forced level, for both models."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

DECAY = re.compile(r"^decay pass (\d) input (\d) at ([\d.]+) V: ([\d.]+) us, M1 drain [\d.]+ V at the end, table ([\d.]+) V, error ([-+\d.]+) mV, "
                   r"\d+ of \d+ samples, square ([\d.]+) V, error ([-+\d.]+) mV")


def read_run(path):
    rows = []
    for line in path.read_text().splitlines():
        found = DECAY.match(line)
        if found:
            rows.append((float(found[3]), float(found[4]), float(found[6]), float(found[8])))
    if len(rows) != 16:
        raise SystemExit(f"{path}: {len(rows)} decay lines, expected 16")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the bench's folder under build/signoff/NAME/spec/")
    args = parser.parse_args(argv)
    logs = sorted(args.spec.glob("*/post.log"))
    if not logs:
        raise SystemExit(f"{args.spec}: no post.log under it")

    # worst error and longest decay for each process and level
    worst = defaultdict(lambda: [0.0, 0.0, 0.0])
    samples = defaultdict(list)
    for log in logs:
        point = log.parent.name
        process = point.split("_")[0] if "sample" not in point else "tt Monte Carlo"
        for level, time_us, table, square in read_run(log):
            entry = worst[(process, level)]
            entry[0] = max(entry[0], time_us)
            entry[1] = table if abs(table) > abs(entry[1]) else entry[1]
            entry[2] = square if abs(square) > abs(entry[2]) else entry[2]
            samples[process].append(table)

    levels = sorted({level for _, level in worst})
    print("| Points | Level (V) | Longest decay (us) | Worst error, table (mV) | Worst error, square law (mV) |")
    print("|---|---|---|---|---|")
    for process in sorted({process for process, _ in worst}):
        for level in levels:
            time_us, table, square = worst[(process, level)]
            print(f"| {process} | {level:.3f} | {time_us:.2f} | {table:+.1f} | {square:+.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
