"""Figures of the invisibility bench: ldo with its probe idle against ldo_core alone."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, loop_figures, ringing_ratios  # noqa: E402

BLOCKS = ("ldo", "core")
LOOP_FILES = {"ldo": "loop.txt", "core": "loop_core.txt"}
KICK_SIGNALS = {"ldo": ("vout", "gate"), "core": ("vout_core", "gate_core")}
FORMATS = {"dvout_mv": ".6f", "vout_ldo": ".7f", "vout_core": ".7f", "ugf_ldo_hz": ".6g", "ugf_core_hz": ".6g"}


def operating_point(path):
    """VIN and the two outputs from the deck's op.txt (scale and value for each vector)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such data file")
    rows = [line for line in path.read_text().splitlines() if line.strip()]
    if len(rows) != 1:
        raise MeasureError(f"{path}: {len(rows)} rows, expected one operating point")
    try:
        values = [float(word) for word in rows[0].split()]
    except ValueError:
        raise MeasureError(f"{path}: not a row of numbers: {rows[0].strip()[:60]}") from None
    if len(values) != 6:
        raise MeasureError(f"{path}: {len(values)} columns, expected 6")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}: value that is not finite")
    vin, vout_ldo, vout_core = values[1::2]
    return vin, {"ldo": vout_ldo, "core": vout_core}


def kick_ratios(folder):
    """Each block's kick decay ratio, the worse of its VOUT and its gate."""
    signals = KICK_SIGNALS["ldo"] + KICK_SIGNALS["core"]
    ratios = ringing_ratios(folder / "kick.txt", folder / "windows.txt", signals)
    return {block: max(ratio for (_, name), ratio in ratios.items() if name in KICK_SIGNALS[block])
            for block in BLOCKS}


def figures(folder):
    """Every figure of one run, in the order they are printed."""
    folder = Path(folder)
    vin, vout = operating_point(folder / "op.txt")
    for block in BLOCKS:
        if not 0 <= vout[block] <= vin:
            raise MeasureError(f"VOUT of {block} is {vout[block]:.6g} V, outside the rails 0 to {vin:.6g} V")

    loops = {block: loop_figures(folder / LOOP_FILES[block]) for block in BLOCKS}
    decay = kick_ratios(folder)
    return {
        "dvout_mv": abs(vout["ldo"] - vout["core"]) * 1e3,
        "dpm_deg": abs(loops["ldo"][0] - loops["core"][0]),
        "vout_ldo": vout["ldo"],
        "vout_core": vout["core"],
        "pm_ldo_deg": loops["ldo"][0],
        "pm_core_deg": loops["core"][0],
        "ugf_ldo_hz": loops["ldo"][1],
        "ugf_core_hz": loops["core"][1],
        "decay_ldo": decay["ldo"],
        "decay_core": decay["core"],
    }


def main(argv):
    if len(argv) > 2:
        print("usage: invisibility.py [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("invisibility: no run folder; give it as the argument or in SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        results = figures(folder)
    except (MeasureError, ValueError, ZeroDivisionError) as error:
        print(f"invisibility: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:{FORMATS.get(name, '.4f')}}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
