#!/usr/bin/env python3
"""Writes the xschem symbols of library cells from the .subckt lines that xschem netlists for them."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from spice2sch import symbol_text  # noqa: E402

TOOL = "tools/cell_symbols.py"

# CELLS OF THE LDO CORE
CELLS = [
    "pass_array_ldo_ring",
    "diff_pair_pfet_lvt_ea",
    "diff_pair_pfet_lvt_driver",
    "mirror_nfet_ea_load",
    "mirror_nfet_driver",
    "mirror_pfet_pb",
    "mim_cap_cc",
    "divider_feedback",
]

# CELLS OF THE PROBE
PROBE_CELLS = [
    "inverter_decode",
    "transmission_gate_mux",
    "sense_cell_probe",
    "low_range_branch",
    "probe",
]

# THE BLOCK
BLOCK_CELLS = ["ldo"]


PIN_DIRECTIONS = {"I": "in", "O": "out", "B": "inout"}


def subckt_ports(netlist, cell):
    """The ports of the cell's .subckt line in an xschem netlist, in order, with their directions."""
    path = Path(netlist)
    if not path.is_file():
        raise ValueError(f"no netlist {path}; run make netlists first")
    text = re.sub(r"\n\+", " ", path.read_text())
    found = re.search(rf"(?m)^\.subckt\s+{re.escape(cell)}\s+(.*)\n\*\.PININFO\s+(.*)$", text)
    if not found:
        raise ValueError(f"{path} holds no .subckt {cell} followed by its *.PININFO line")
    ports = found[1].split()
    info = dict(word.rsplit(":", 1) for word in found[2].split())
    if sorted(info) != sorted(ports) or not set(info.values()) <= set(PIN_DIRECTIONS):
        raise ValueError(f"{path}: *.PININFO {found[2]} does not match the ports {' '.join(ports)}")
    return [(port, PIN_DIRECTIONS[info[port]]) for port in ports]


def symbol(cell, pins, source):
    return symbol_text(cell, [port for port, _ in pins], source, TOOL, dict(pins))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="*", help="default: the cells that ldo_core instantiates, the probe cells and the block")
    parser.add_argument("--netlists", type=Path, default=Path("build/schematic"))
    parser.add_argument("--folder", type=Path, default=Path("xschem"))
    args = parser.parse_args(argv)
    try:
        for cell in args.cells or CELLS + PROBE_CELLS + BLOCK_CELLS:
            netlist = args.netlists / f"{cell}.spice"
            path = args.folder / f"{cell}.sym"
            path.write_text(symbol(cell, subckt_ports(netlist, cell), netlist))
            print(path)
    except ValueError as error:
        print(f"cell_symbols: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
