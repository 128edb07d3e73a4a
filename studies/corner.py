"""Model include for one corner of the kit's combined library, as studies/corner.sh writes it."""

import os
import subprocess
from pathlib import Path

# res and cap of each locked corner
LOCKED_RESCAP = {"tt": ("nom", "nom"), "ss": ("high", "high"), "ff": ("low", "low"), "sf": ("nom", "nom"),
                 "fs": ("nom", "nom")}
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def corner_text(fet, res, cap, temp):
    combined = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    rescap = f"res_{res.replace('nom', 'typical')}__cap_{cap.replace('nom', 'typical')}"
    parts = [f"parameters_fet_{fet}", f"parameters_res_{res}", f"parameters_cap_{cap}", "models_global",
             "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"]
    includes = [combined / "continuous" / f"{part}.spice" for part in parts]
    includes += [combined / "corners" / f"{fet}.spice", combined / "corners" / fet / "specialized_cells.spice",
                 combined / "rescap" / f"{rescap}.spice", combined / "rescap" / f"{rescap}__lin.spice"]
    missing = [str(path) for path in includes if not path.is_file()]
    if missing:
        raise SystemExit("no model file " + ", ".join(missing))
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {path}" for path in includes]
    lines.append(f".temp {temp}")
    return "\n".join(lines) + "\n"


def run_deck(folder, deck, fet, res, cap, temp):
    """ngspice on deck in folder, with the corner's models in corner.spice and one thread."""
    folder = Path(folder)
    (folder / "corner.spice").write_text(corner_text(fet, res, cap, temp))
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    return result
