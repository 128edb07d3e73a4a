"""The library's cells and sizes."""

from .guard_ring import guard_ring
from .pass_array import pass_array, pass_array_in_ring

CELLS = {
    # PASS ARRAY
    "pass_array_small": lambda name: pass_array(name, fingers=4, width_um=2),
    "pass_array_ldo": lambda name: pass_array(name, fingers=9, width_um=5),
    "pass_array_ldo_ring": lambda name: pass_array_in_ring(name, fingers=9, width_um=5),

    # GUARD RINGS
    "guard_ring_nwell_small": lambda name: guard_ring(name, "nwell", 4, 4),
    "guard_ring_nwell_large": lambda name: guard_ring(name, "nwell", 20, 12),
    "guard_ring_ptap_small": lambda name: guard_ring(name, "ptap", 4, 4),
    "guard_ring_ptap_large": lambda name: guard_ring(name, "ptap", 20, 12),
}


def draw(name):
    if name not in CELLS:
        raise KeyError(f"no cell {name!r} in the library")
    return CELLS[name](name)
