"""Current mirror: a diode-connected input device and outputs on its gate."""

import string

from .geometry import LayoutError
from .matched import label_ports, matched_array, pattern_rows, unit_counts
from .mos import to_nm


def output_ports(letters):
    if len(letters) == 1:
        return {letters[0]: "OUT"}
    return {letter: f"OUT{number}" for number, letter in enumerate(letters, start=1)}


def mirror(name, device, pattern, unit_width_um, length_um):
    """A is the diode (port IN), B, C ... the outputs, each unit two fingers of unit_width_um / 2.

    The ratio is the ratio of unit counts in the pattern.
    """
    rows = pattern_rows(pattern)
    counts = unit_counts(rows)
    letters = list(counts)
    if letters[0] != "A" or len(letters) < 2:
        raise LayoutError(f"mirror pattern {pattern!r} needs the diode A and at least one output")
    expected = list(string.ascii_uppercase[:len(letters)])
    if letters != expected:
        raise LayoutError(f"mirror outputs must be lettered {''.join(expected[1:])}, got {''.join(letters[1:])}")
    unit = to_nm(unit_width_um, "unit width")
    widths = {letter: units * unit / 1000 for letter, units in counts.items()}
    outputs = output_ports(letters[1:])
    drains = {"A": "IN", **outputs}
    gates = {letter: "IN" for letter in letters}
    array = matched_array(name, device, rows, widths, length_um, drains, gates)
    return label_ports(array, ["IN", *outputs.values(), "S", "BULK"])
