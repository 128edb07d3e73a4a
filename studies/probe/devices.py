#!/usr/bin/env python3
"""Off-state leakage behind the probe's device choices, and the probe's VIN current with P low."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "studies"))

from corner import corner_text  # noqa: E402

HOT = [("ff", "low", "low", 125), ("fs", "nom", "nom", 125)]

LEAKAGE = """
vs s 0 {vdd}
vg g 0 {vdd}
vd1 d1 0 {low}
x1 d1 g s s sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35
vd2 d2 0 {low}
x2 d2 g s s sky130_fd_pr__pfet_01v8 W=10 L=0.35
vd3 d3 0 0
x3 d3 g s s sky130_fd_pr__pfet_01v8 W=2 L=0.15
vd4 d4 0 0
x4 d4 g s s sky130_fd_pr__pfet_01v8 W=2 L=0.25
.control
op
echo "switch_lvt_na = $&i(vd1)"
echo "switch_regular_na = $&i(vd2)"
echo "inverter_l015_na = $&i(vd3)"
echo "inverter_l025_na = $&i(vd4)"
.endc
.end
"""

IDLE = """
.include {netlist}
xdut vin 0 a b 0 tp in0 in1 in2 in3 0 0 0 0 probe
vin vin 0 {vdd}
va a 0 {select}
vb b 0 {select}
vn0 in0 0 1.2
vn1 in1 0 0.6
vn2 in2 0 0.6
vn3 in3 0 0.3
.control
op
echo "probe_idle_na = $&i(vin)"
.endc
.end
"""


def run(deck, folder):
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    values = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    if done.returncode or not values:
        raise SystemExit(f"ngspice failed in {folder}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return {name: abs(float(value)) * 1e9 for name, value in values.items()}


def main():
    netlist = ROOT / "build" / "schematic" / "probe.spice"
    if not netlist.is_file():
        raise SystemExit(f"no {netlist}; run make netlists first")
    print("| Corner | Switch PMOS lvt 10/0.35, VSG 0 (nA) | Switch PMOS 10/0.35 (nA) | Inverter PMOS 2/0.15 (nA) "
          "| Inverter PMOS 2/0.25 (nA) | Probe, selects low (nA) | Probe, selects high (nA) |")
    print("|---|---|---|---|---|---|---|")
    with tempfile.TemporaryDirectory() as scratch:
        for fet, res, cap, temp in HOT:
            models = corner_text(fet, res, cap, temp)
            folder = Path(scratch) / fet
            folder.mkdir()
            leak = run("* leakage of the probe devices\n" + models + LEAKAGE.format(vdd=1.95, low=0.45), folder)
            idle = [run("* probe with P low\n" + models + IDLE.format(netlist=netlist, vdd=1.95, select=select), folder)["probe_idle_na"]
                    for select in (0, 1.95)]
            print(f"| {fet}, {temp} C, 1.95 V | {leak['switch_lvt_na']:.4g} | {leak['switch_regular_na']:.3g} "
                  f"| {leak['inverter_l015_na']:.4g} | {leak['inverter_l025_na']:.3g} | {idle[0]:.3g} | {idle[1]:.3g} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
