"""MOSFET finger row: diffusion, poly gates tied by a head bar, contact columns to metal 1."""

import math
from dataclasses import dataclass

from . import rules
from .geometry import Layout, LayoutError, Rect

MAGIC_TYPES = {
    "n": {"diff": "ndiff", "contact": "ndc", "tap": "psubdiff", "tap_contact": "psc", "well": None},
    "p": {"diff": "pdiff", "contact": "pdc", "tap": "nsubdiff", "tap_contact": "nsc", "well": "nwell"},
}
GATE_TYPES = {
    "nfet_01v8": "nfet",
    "nfet_01v8_lvt": "nfetlvt",
    "pfet_01v8": "pfet",
    "pfet_01v8_lvt": "pfetlvt",
}


def to_nm(value_um, what):
    """Microns from a parameter to grid nanometres, refusing anything that is not a size."""
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)):
        raise LayoutError(f"{what} must be a number of microns, got {value_um!r}")
    if not math.isfinite(value_um) or value_um <= 0:
        raise LayoutError(f"{what} must be a positive number of microns, got {value_um!r}")
    nm = round(value_um * 1000)
    if abs(nm - value_um * 1000) > 1e-6 or nm % rules.GRID:
        raise LayoutError(f"{what} = {value_um} um is off the {rules.GRID} nm grid")
    return nm


def count(value, what, least=1):
    if isinstance(value, bool) or not isinstance(value, int):
        raise LayoutError(f"{what} must be a whole number, got {value!r}")
    if value < least:
        raise LayoutError(f"{what} must be at least {least}, got {value}")
    return value


def device_limits(device):
    if device not in rules.DEVICES:
        known = ", ".join(sorted(rules.DEVICES))
        raise LayoutError(f"unknown device {device!r}; the generators draw {known}")
    return rules.DEVICES[device]


def check_size(device, width, length):
    """Refuse a finger width or gate length (nm) under the device's smallest model bin."""
    limits = device_limits(device)
    if width < limits["min_width"]:
        raise LayoutError(f"{device} finger width {width / 1000:g} um is below the kit minimum "
                          f"{limits['min_width'] / 1000} um")
    if length < limits["min_length"]:
        raise LayoutError(f"{device} gate length {length / 1000:g} um is below the kit minimum "
                          f"{limits['min_length'] / 1000} um")
    return limits


def square_pad(cut):
    """Metal 1 over a contact, grown to a square that meets the minimum area."""
    side = cut.width + 2 * rules.MET1_ENCLOSE_MCON_ONE_SIDE
    while side * side < rules.MET1_AREA:
        side += 2 * rules.GRID
    grow_x = (side - cut.width) // 2
    grow_y = (side - cut.height) // 2
    return Rect(cut.x0 - grow_x, cut.y0 - grow_y, cut.x0 - grow_x + side, cut.y0 - grow_y + side)


@dataclass
class FingerRow:
    layout: Layout
    device: str
    width: int            # per finger, nm
    length: int
    fingers: int
    diffusion: Rect
    columns: list         # metal-1 strip over each source/drain column, left to right
    gate_bar: Rect        # li1 strip joining every gate head
    gate_pad: Rect        # metal 1 over the gate contact, left of the row

    @property
    def channel(self):
        return rules.DEVICES[self.device]["channel"]


def finger_row(name, device, width_um, length_um, fingers):
    """Draw one row of fingers with the first source/drain column at x = 0.

    Columns alternate source and drain, starting with a source. Every gate
    runs down into a poly bar below the diffusion, which carries a licon and
    li1 strip along its length and a metal-1 pad past the left end.
    """
    device_limits(device)
    width = to_nm(width_um, "finger width")
    length = to_nm(length_um, "gate length")
    fingers = count(fingers, "fingers")
    limits = check_size(device, width, length)

    kinds = MAGIC_TYPES[limits["channel"]]
    layout = Layout(name)

    # COLUMN PITCH
    contact = rules.LICON_SIZE
    pitch = length + 2 * rules.LICON_TO_GATE + contact
    end_overhang = max(rules.DIFF_PAST_POLY,
                       rules.LICON_TO_GATE + contact + rules.DIFF_ENCLOSE_LICON_ONE_SIDE)
    column_x = [i * pitch for i in range(fingers + 1)]
    gate_x = [x + contact + rules.LICON_TO_GATE for x in column_x[:-1]]

    # DIFFUSION
    left = gate_x[0] - end_overhang
    right = gate_x[-1] + length + end_overhang
    layout.section(f"{device} row, {fingers} fingers of {width_um} / {length_um} um")
    diffusion = layout.paint(kinds["diff"], Rect(left, 0, right, width))
    layout.devices[name] = diffusion

    # GATES AND HEAD BAR
    # A poly contact near p diffusion also keeps clear of the p implant.
    bar_gap = rules.POLY_LICON_TO_DIFF
    if limits["channel"] == "p":
        bar_gap = max(bar_gap, rules.POLY_LICON_TO_PSDM + rules.PSDM_ENCLOSE_DIFF)
    bar_contact = Rect(gate_x[0], -bar_gap - contact, gate_x[-1] + length, -bar_gap)
    bar_poly = bar_contact.grown(rules.POLY_ENCLOSE_LICON_ONE_SIDE, rules.POLY_ENCLOSE_LICON)
    layout.section("gates and head bar")
    layout.paint("poly", bar_poly)
    for x in gate_x:
        layout.paint("poly", Rect(x, bar_poly.y1 - rules.POLY_WIDTH, x + length,
                                  width + rules.POLY_PAST_DIFF))
        if GATE_TYPES[device] not in ("nfet", "pfet"):
            layout.paint(GATE_TYPES[device], Rect(x, 0, x + length, width))
    layout.paint("pc", bar_contact)

    # GATE PAD
    # The pad sits past the left end because every metal-1 track over the
    # bar is taken by a source or drain column.
    first_column_m1_x0 = column_x[0] - rules.MET1_ENCLOSE_MCON
    pad_m1_x1 = first_column_m1_x0 - rules.MET1_SPACING
    pad_mcon = Rect(pad_m1_x1 - rules.MET1_ENCLOSE_MCON_ONE_SIDE - rules.MCON_SIZE,
                    bar_contact.y0, pad_m1_x1 - rules.MET1_ENCLOSE_MCON_ONE_SIDE, bar_contact.y1)
    gate_bar = Rect(pad_mcon.x0, bar_contact.y0,
                    bar_contact.x1 + rules.LI_ENCLOSE_LICON_ONE_SIDE, bar_contact.y1)
    layout.section("gate pad")
    layout.paint("li", gate_bar)
    layout.paint("mcon", pad_mcon)
    gate_pad = layout.paint("m1", square_pad(pad_mcon))

    # SOURCE AND DRAIN COLUMNS
    columns = []
    for x in column_x:
        layout.section("source column" if len(columns) % 2 == 0 else "drain column")
        cut = Rect(x, rules.DIFF_ENCLOSE_LICON_ONE_SIDE, x + contact,
                   width - rules.DIFF_ENCLOSE_LICON_ONE_SIDE)
        layout.paint(kinds["contact"], cut)
        layout.paint("li", cut.grown(0, rules.LI_ENCLOSE_LICON_ONE_SIDE))
        layout.paint("mcon", cut)
        columns.append(layout.paint("m1", cut.grown(rules.MET1_ENCLOSE_MCON,
                                                    rules.MET1_ENCLOSE_MCON_ONE_SIDE)))

    return FingerRow(layout, device, width, length, fingers, diffusion, columns, gate_bar, gate_pad)
