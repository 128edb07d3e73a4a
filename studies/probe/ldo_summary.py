#!/usr/bin/env python3
"""Tabulates the probe_ldo errors of a signoff run by node, load and corner, for both models."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from summary import DECAY  # noqa: E402

NODES = ["VOUT", "feedback tap", "EA output", "pass gate"]
POINT = re.compile(r"^(\w\w)_iload_([\d.]+)_temp_(-?\d+)(?:\.0)?_vdd_([\d.]+)$")


def read_run(path):
    """(input, node voltage, table error, square-law error, branch) of the four readings in a post.log."""
    rows = []
    for line in path.read_text().splitlines():
        found = DECAY.match(line)
        if found:
            rows.append((int(found[2]), float(found[3]), float(found[8]), float(found[10]), found[7]))
    if sorted(row[0] for row in rows) != [0, 1, 2, 3]:
        raise SystemExit(f"{path}: readings of inputs {[row[0] for row in rows]}, expected one of each")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the bench's folder under build/signoff/NAME/spec/")
    args = parser.parse_args(argv)
    logs = sorted(args.spec.glob("*/post.log"))
    if not logs:
        raise SystemExit(f"{args.spec}: no post.log under it")

    # node range, worst errors and branches for each input, load and process
    table = defaultdict(lambda: [9.0, 0.0, 0.0, 0.0, set()])
    for log in logs:
        point = POINT.match(log.parent.name)
        if not point:
            raise SystemExit(f"{log.parent.name}: not a corner, load, temperature and VIN")
        process, load_ma = point[1], 1e3 * float(point[2])
        for channel, node, error, square, branch in read_run(log):
            entry = table[(channel, load_ma, process)]
            entry[0] = min(entry[0], node)
            entry[1] = max(entry[1], node)
            entry[2] = error if abs(error) > abs(entry[2]) else entry[2]
            entry[3] = square if abs(square) > abs(entry[3]) else entry[3]
            entry[4].add(branch)

    print("| Node | Load (mA) | Corner | Node (V) | Worst error, table (mV) | Worst error, square law (mV) | Read through |")
    print("|---|---|---|---|---|---|---|")
    for channel, load_ma, process in sorted(table):
        low, high, error, square, branches = table[(channel, load_ma, process)]
        print(f"| {NODES[channel]} | {load_ma:g} | {process} | {low:.3f} to {high:.3f} | {error:+.1f} | {square:+.1f} "
              f"| {', '.join(sorted(branches))} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
