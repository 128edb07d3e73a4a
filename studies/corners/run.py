"""Crossings of process, passives, temperature and supply outside the locked corners.

Each LDO bench runs once per crossing and load on the schematic netlists in
build/schematic, and the script prints a Markdown table for doc/corners.md.
"""

import itertools
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "corners"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "studies"))
import measure  # noqa: E402
from corner import run_deck  # noqa: E402

# Passives against transistors, which the locked corners pair the other way round
CROSSINGS = [("ff", "high", "high"), ("ss", "low", "low")]
TEMPS = [-40, 125]
SUPPLIES = [1.6, 1.95]
RUNS = [
    ("regulation", {"iload": "0"}, "vout"),
    ("regulation", {"iload": "2m"}, "vout"),
    ("quiescent", {}, "iq_ua"),
    ("loop", {"iload": "0"}, "pm_deg"),
    ("loop", {"iload": "2m"}, "pm_deg"),
    ("small_step", {"iload": "0"}, "decay_ratio"),
    ("small_step", {"iload": "2m"}, "decay_ratio"),
    ("load_step", {}, "undershoot_mv"),
    ("startup", {}, "vout_20us"),
    ("startup_en", {}, "vout_20us"),
    ("shutdown", {"en_frac": "0"}, "ivin_ua"),
    ("shutdown", {"en_frac": "0.3"}, "ivin_ua"),
    ("en_level", {"iload": "0"}, "vout_pp_mv"),
    ("en_level", {"iload": "2m"}, "vout_pp_mv"),
]
LIMITS = {"vout": (1.164, 1.236), "iq_ua": (None, 60), "pm_deg": (45, None),
          "decay_ratio": (None, 0.3), "undershoot_mv": (None, 150), "vout_20us": (1.164, 1.236),
          "ivin_ua": (None, 2), "vout_pp_mv": (None, 5)}


def figure(bench, folder, log, name):
    if bench == "loop":
        return measure.loop_figures(folder / "loop.txt")[0]
    if bench == "small_step":
        return measure.ringing_figures(folder / "ring.txt", folder / "windows.txt")["decay_ratio"]
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not match:
        raise measure.MeasureError(f"{folder}: no {name} printed")
    return float(match.group(1))


def run(point):
    (fet, res, cap), temp, vdd, (bench, params, name) = point
    tag = "_".join([bench, fet, res, str(temp), str(vdd)] + [f"{k}{v}" for k, v in params.items()])
    folder = BUILD / tag
    folder.mkdir(parents=True, exist_ok=True)
    source = (ROOT / "benches" / f"{bench}.spice").read_text().splitlines()
    body = [line for line in source[1:] if not line.startswith((".param iload=", ".param en_frac="))]
    values = {"vdd": vdd, "iload": params.get("iload", "0"), "en_frac": params.get("en_frac", "0")}
    deck = [f"* {bench} at {fet}, res and cap {res}, {temp} C, {vdd} V", ".include corner.spice",
            ".param " + " ".join(f"{k}={v}" for k, v in values.items()),
            f".include {ROOT}/build/schematic/ldo.spice"] + body
    result = run_deck(folder, "\n".join(deck) + "\n", fet, res, cap, temp)
    try:
        value = figure(bench, folder, result.stdout, name)
    except measure.MeasureError as error:
        return point, None, str(error)
    low, high = LIMITS[name]
    met = (low is None or value >= low) and (high is None or value <= high)
    return point, value, "met" if met else "missed"


def main():
    points = list(itertools.product(CROSSINGS, TEMPS, SUPPLIES, RUNS))
    with ThreadPoolExecutor(int(os.environ.get("WORKERS", "2"))) as pool:
        results = list(pool.map(run, points))
    print("| Process | Res, cap | Temp | VIN | Bench | Condition | Figure | Value | Status |")
    print("|---|---|---|---|---|---|---|---|---|")
    failed = 0
    for ((fet, res, cap), temp, vdd, (bench, params, name)), value, status in results:
        shown = "none" if value is None else f"{value:.4g}"
        condition = ", ".join(f"{key} {value}" for key, value in params.items())
        print(f"| {fet} | {res} | {temp} C | {vdd} V | {bench} | {condition} | {name} | {shown} | {status} |")
        failed += status != "met"
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
