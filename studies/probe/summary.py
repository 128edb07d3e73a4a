#!/usr/bin/env python3
"""Tabulates the probe_sweep errors of a signoff run by corner and forced level, for both models."""

import argparse
import re
import statistics
import sys
from collections import defaultdict
from pathlib import Path

DECAY = re.compile(r"^reading (\d+) input (\d) at ([\d.]+) V: ([\d.]+) us, M1 drain [\d.]+ V at the end, "
                   r"(?:M1p decay ([\d.]+) us, )?table ([\d.]+) V through (M1p?), error ([-+\d.]+) mV, "
                   r"\d+ of \d+ samples, square ([\d.]+) V through M1p?, error ([-+\d.]+) mV")


def read_run(path, count=16):
    """(level, decay time in us, table error, square-law error, branch) of each reading in a post.log."""
    rows = []
    for line in path.read_text().splitlines():
        found = DECAY.match(line)
        if found:
            time_us = float(found[4]) + (float(found[5]) if found[5] else 0.0)
            rows.append((float(found[3]), time_us, float(found[8]), float(found[10]), found[7]))
    if len(rows) != count:
        raise SystemExit(f"{path}: {len(rows)} decay lines, expected {count}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the bench's folder under build/signoff/NAME/spec/")
    parser.add_argument("--count", type=int, default=16, help="readings in each run")
    parser.add_argument("--only", default="", help="only run folders whose name holds this")
    parser.add_argument("--skip", help="no run folder whose name holds this")
    args = parser.parse_args(argv)
    logs = sorted(log for log in args.spec.glob("*/post.log")
                  if args.only in log.parent.name and not (args.skip and args.skip in log.parent.name))
    if not logs:
        raise SystemExit(f"{args.spec}: no post.log under it")

    # worst error and longest decay for each process and level
    worst = defaultdict(lambda: [0.0, 0.0, 0.0])
    # spread over the Monte Carlo samples, level by level
    spread = defaultdict(list)
    for log in logs:
        point = log.parent.name
        process = point.split("_")[0] if "sample" not in point else "tt Monte Carlo"
        for level, time_us, table, square, branch in read_run(log, args.count):
            entry = worst[(process, level)]
            entry[0] = max(entry[0], time_us)
            entry[1] = table if abs(table) > abs(entry[1]) else entry[1]
            entry[2] = square if abs(square) > abs(entry[2]) else entry[2]
            if "sample" in point:
                spread[(level, branch)].append(table)

    levels = sorted({level for _, level in worst})
    print("| Points | Level (V) | Longest decay (us) | Worst error, table (mV) | Worst error, square law (mV) |")
    print("|---|---|---|---|---|")
    for process in sorted({process for process, _ in worst}):
        for level in levels:
            time_us, table, square = worst[(process, level)]
            print(f"| {process} | {level:.3f} | {time_us:.2f} | {table:+.1f} | {square:+.1f} |")
    if spread:
        print()
        print("| Level (V) | Read through | Readings | Mean error (mV) | Standard deviation (mV) |")
        print("|---|---|---|---|---|")
        for (level, branch), values in sorted(spread.items()):
            if len(values) > 1:
                print(f"| {level:.3f} | {branch} | {len(values)} | {statistics.mean(values):+.2f} "
                      f"| {statistics.stdev(values):.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
