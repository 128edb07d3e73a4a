"""The library's cells and sizes."""

from .diff_pair import diff_pair
from .divider import divider
from .guard_ring import guard_ring
from .mim_cap import mim_cap
from .mirror import mirror
from .pass_array import pass_array, pass_array_in_ring
from .small_cell import inverter, low_range_branch, sense_cell, transmission_gate

CELLS = {
    # PASS ARRAY
    "pass_array_small": lambda name: pass_array(name, fingers=4, width_um=2),
    "pass_array_ldo": lambda name: pass_array(name, fingers=11, width_um=5, length_um=0.18),
    "pass_array_ldo_ring": lambda name: pass_array_in_ring(name, fingers=11, width_um=5, length_um=0.18),

    # GUARD RINGS
    "guard_ring_nwell_small": lambda name: guard_ring(name, "nwell", 4, 4),
    "guard_ring_nwell_large": lambda name: guard_ring(name, "nwell", 20, 12),
    "guard_ring_ptap_small": lambda name: guard_ring(name, "ptap", 4, 4),
    "guard_ring_ptap_large": lambda name: guard_ring(name, "ptap", 20, 12),

    # MIM CAPACITORS
    "mim_cap_cc": lambda name: mim_cap(name, rows=2, columns=2, width_um=17.5, length_um=17.5),
    "mim_cap_small": lambda name: mim_cap(name, rows=1, columns=2, width_um=8, length_um=8),

    # DIFFERENTIAL PAIRS
    "diff_pair_pfet_lvt_ea": lambda name: diff_pair(name, "pfet_01v8_lvt", "ABBA", 6.5, 6.5, 4),
    "diff_pair_pfet_lvt_driver": lambda name: diff_pair(name, "pfet_01v8_lvt", "BBABBBBABB", 8, 32, 1),
    "diff_pair_nfet_small": lambda name: diff_pair(name, "nfet_01v8", "ABBA", 2, 2, 0.5),
    "diff_pair_nfet_large": lambda name: diff_pair(name, "nfet_01v8", ["ABBA", "BAAB"], 8, 8, 2),

    # CURRENT MIRRORS
    "mirror_nfet_ea_load": lambda name: mirror(name, "nfet_01v8", "ABBA", 2, 4),
    "mirror_nfet_driver": lambda name: mirror(name, "nfet_01v8", "B" * 12 + "A" + "B" * 12, 1, 0.5),
    "mirror_pfet_bias": lambda name: mirror(name, "pfet_01v8", "ABBA", 1, 2),
    "mirror_pfet_tail": lambda name: mirror(name, "pfet_01v8", "BBBBBABBBBBBBBBBABBBBB", 1, 2),
    "mirror_pfet_pb": lambda name: mirror(name, "pfet_01v8", PB_MIRROR_PATTERN, 1, 2),

    # PROBE SWITCHES AND DECODE
    "transmission_gate_mux": lambda name: transmission_gate(name, 5, 0.15, 10, 0.35),
    "transmission_gate_small": lambda name: transmission_gate(name, 1, 0.15, 2, 0.35, "pfet_01v8_lvt"),
    "inverter_decode": lambda name: inverter(name, 1, 0.15, 2, 0.25),
    "inverter_large": lambda name: inverter(name, 2, 0.15, 4, 0.15),

    # SENSE CELLS
    "sense_cell_probe": lambda name: sense_cell(name, m1=(1, 4), m2=(10, 0.35), m3=(2, 0.25)),
    "sense_cell_small": lambda name: sense_cell(name, m1=(1, 2), m2=(5, 0.35), m3=(1, 0.25)),
    "low_range_branch": lambda name: low_range_branch(name, m1p=(1, 4), switch_n=(5, 0.15), switch_p=(10, 0.35)),
}

# In the pb mirror, D and E sit point-symmetric about the centre. The diode A holds
# the middle of the two inner rows, with its 1:1 copies B and C beside it and a
# column of D through the middle.
PB_MIRROR_PATTERN = ["DDEDDEDDDEDDD", "DDEDBADCDEDDD", "DDDEDCDABDEDD", "DDDEDDDEDDEDD"]

# DIVIDERS
# Per half (parallel strings, series units); L is the model's l of one unit.
# The feedback rows carry a middle dummy, because 25 units per half can have
# no common centroid on rows of an even number of bars.
FEEDBACK_ROW = "ULULUDLULUL"
DIVIDERS = {
    "divider_feedback": dict(upper=(5, 5), lower=(5, 5), length_um=17,
                             pattern=[FEEDBACK_ROW, FEEDBACK_ROW[::-1], "ULULLDULUUL",
                                      FEEDBACK_ROW[::-1], FEEDBACK_ROW]),
    "divider_small": dict(upper=(2, 2), lower=(2, 2), length_um=8, pattern=["ULLU", "LUUL"]),
}
CELLS.update({name: (lambda name: divider(name, **DIVIDERS[name])) for name in DIVIDERS})


def draw(name):
    if name not in CELLS:
        raise KeyError(f"no cell {name!r} in the library")
    return CELLS[name](name)
