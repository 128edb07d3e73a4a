"""Differential pair: two matched devices on a common source."""

from .matched import label_ports, matched_array

PORTS = ["DA", "DB", "GA", "GB", "S", "BULK"]


def diff_pair(name, device, pattern, width_a_um, width_b_um, length_um):
    """Devices A and B at the given total widths, placed by a pattern of A and B units."""
    array = matched_array(name, device, pattern, {"A": width_a_um, "B": width_b_um}, length_um,
                          drains={"A": "DA", "B": "DB"}, gates={"A": "GA", "B": "GB"})
    return label_ports(array, PORTS)
