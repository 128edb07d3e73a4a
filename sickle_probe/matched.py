"""Matched arrays of two-finger unit devices placed by a common-centroid pattern."""

import string
from dataclasses import dataclass, field
from fractions import Fraction

from . import rules
from .geometry import Layout, LayoutError, Rect
from .guard_ring import TAP_WIDTH, tap_strip
from .mos import GATE_TYPES, MAGIC_TYPES, check_size, device_limits, square_pad, to_nm

UNIT_FINGERS = 2
CONTACT = rules.LICON_SIZE
TRACK = max(rules.VIA1_SIZE, rules.VIA2_SIZE)     # m2 track height, fits either via
TRACK_PITCH = TRACK + rules.MET2_SPACING
STRAP = rules.VIA2_SIZE + 2 * rules.MET3_ENCLOSE_VIA2
STRAP_PITCH = max(STRAP, rules.MET3_WIDTH) + rules.MET3_SPACING
PAD_OVERHANG = (square_pad(Rect(0, 0, CONTACT, CONTACT)).width - CONTACT) // 2


# PATTERN
def pattern_rows(pattern):
    """The pattern as a list of row strings, one capital letter per unit."""
    rows = [pattern] if isinstance(pattern, str) else pattern
    if not isinstance(rows, (list, tuple)) or not all(isinstance(row, str) for row in rows):
        raise LayoutError(f"pattern must be a string or a list of row strings, got {pattern!r}")
    if not rows or not all(rows):
        raise LayoutError(f"empty pattern {pattern!r}")
    for row in rows:
        stray = sorted(set(row) - set(string.ascii_uppercase))
        if stray:
            raise LayoutError(f"pattern row {row!r} holds {''.join(stray)!r}; "
                              "units are capital letters")
    return list(rows)


def centroids(rows):
    """Each letter's centroid in unit positions (column in its row, row), exactly."""
    places = {}
    for y, row in enumerate(rows):
        for x, letter in enumerate(row):
            places.setdefault(letter, []).append((x, y))
    return {letter: (Fraction(sum(x for x, _ in spots), len(spots)),
                     Fraction(sum(y for _, y in spots), len(spots)))
            for letter, spots in sorted(places.items())}


def check_centroids(rows):
    found = centroids(rows)
    letters = list(found)
    for index, first in enumerate(letters):
        for second in letters[index + 1:]:
            if found[first] != found[second]:
                where = ", ".join(f"{letter} at ({float(x):g}, {float(y):g})"
                                  for letter, (x, y) in ((first, found[first]), (second, found[second])))
                raise LayoutError(f"pattern {rows!r} is not common-centroid: {where}")
    return found


def unit_counts(rows):
    counts = {}
    for letter in "".join(rows):
        counts[letter] = counts.get(letter, 0) + 1
    return dict(sorted(counts.items()))


def finger_width(rows, widths):
    """The one finger width (nm) that every device's total width gives, or a refusal."""
    if not isinstance(widths, dict):
        raise LayoutError(f"widths must map each letter to a total width in um, got {widths!r}")
    counts = unit_counts(rows)
    unplaced = sorted(str(key) for key in set(widths) - set(counts))
    if unplaced:
        raise LayoutError(f"widths name {', '.join(unplaced)}, which the pattern never places")
    fingers = {}
    for letter, units in counts.items():
        if letter not in widths:
            raise LayoutError(f"pattern names {letter} but gives it no size")
        total = to_nm(widths[letter], f"width of {letter}")
        per_finger, rest = divmod(total, units * UNIT_FINGERS)
        if rest or per_finger % rules.GRID:
            raise LayoutError(f"{letter}: {widths[letter]} um over {units * UNIT_FINGERS} fingers "
                              f"is off the {rules.GRID} nm grid")
        fingers[letter] = per_finger
    if len(set(fingers.values())) > 1:
        sizes = ", ".join(f"{letter} {width / 1000:g} um" for letter, width in fingers.items())
        raise LayoutError(f"devices must share one finger width, got {sizes}")
    return next(iter(fingers.values()))


# ROW
@dataclass
class Unit:
    letter: str              # "" for a dummy
    drain: str
    gate: str
    pad: Rect                # metal 1 over the gate contact


@dataclass
class Row:
    shapes: list = field(default_factory=list)   # (layer, Rect), diffusion at y = 0
    units: list = field(default_factory=list)
    sd_tracks: list = field(default_factory=list)   # (net, Rect)
    gate_tracks: list = field(default_factory=list)
    below: int = 0           # least space from the tap strip under the row to y = 0
    above: int = 0           # least space from y = 0 to the tap strip over the row
    left: int = 0            # inner edges of the side taps
    right: int = 0


def via1(shapes, center_x, track):
    """A via on a track at center_x, with the metal-1 landing past it in y."""
    margin = (TRACK - rules.VIA1_SIZE) // 2
    via = Rect(center_x - rules.VIA1_SIZE // 2, track.y0 + margin,
               center_x + rules.VIA1_SIZE // 2, track.y1 - margin)
    shapes.append(("m1", via.grown(0, rules.MET1_ENCLOSE_VIA1_ONE_SIDE)))
    return via


def draw_row(device, letters, drains, gates, source, width, length):
    """One row: a dummy unit, the pattern's units, a dummy unit, on one diffusion."""
    channel = device_limits(device)["channel"]
    kinds = MAGIC_TYPES[channel]
    row = Row()
    shapes = row.shapes
    vias = []

    units = [""] + list(letters) + [""]
    pitch = length + 2 * rules.LICON_TO_GATE + CONTACT
    fingers = UNIT_FINGERS * len(units)
    column_x = [i * pitch for i in range(fingers + 1)]
    gate_x = [x + CONTACT + rules.LICON_TO_GATE for x in column_x[:-1]]
    end_overhang = max(rules.DIFF_PAST_POLY,
                       rules.LICON_TO_GATE + CONTACT + rules.DIFF_ENCLOSE_LICON_ONE_SIDE)

    # DIFFUSION
    diffusion = Rect(gate_x[0] - end_overhang, 0, gate_x[-1] + length + end_overhang, width)
    shapes.append((kinds["diff"], diffusion))

    # GATE BARS
    # Each unit's two gates meet in a poly bar under the diffusion. The bar's
    # contact keeps its metal-1 pad clear of the drain column above it.
    bar_gap = max(rules.POLY_LICON_TO_DIFF, rules.MET1_SPACING + PAD_OVERHANG)
    if channel == "p":
        bar_gap = max(bar_gap, rules.POLY_LICON_TO_PSDM + rules.PSDM_ENCLOSE_DIFF)
    for index, letter in enumerate(units):
        left_gate = gate_x[UNIT_FINGERS * index]
        right_gate = gate_x[UNIT_FINGERS * index + 1]
        contact = Rect(left_gate + rules.POLY_ENCLOSE_LICON_ONE_SIDE, -bar_gap - CONTACT,
                       right_gate + length - rules.POLY_ENCLOSE_LICON_ONE_SIDE, -bar_gap)
        bar = Rect(left_gate, contact.y0 - rules.POLY_ENCLOSE_LICON,
                   right_gate + length, contact.y1 + rules.POLY_ENCLOSE_LICON)
        shapes.append(("poly", bar))
        for x in (left_gate, right_gate):
            shapes.append(("poly", Rect(x, bar.y0, x + length, width + rules.POLY_PAST_DIFF)))
            if GATE_TYPES[device] not in ("nfet", "pfet"):
                shapes.append((GATE_TYPES[device], Rect(x, 0, x + length, width)))
        shapes.append(("pc", contact))
        shapes.append(("li", contact.grown(rules.LI_ENCLOSE_LICON_ONE_SIDE, 0)))
        center = column_x[UNIT_FINGERS * index + 1] + CONTACT // 2
        mcon = Rect(center - CONTACT // 2, contact.y0, center + CONTACT // 2, contact.y1)
        shapes.append(("mcon", mcon))
        pad = square_pad(mcon)
        shapes.append(("m1", pad))
        if letter:
            row.units.append(Unit(letter, drains[letter], gates[letter], pad))
        else:
            row.units.append(Unit("", source, "", pad))

    # SOURCE AND DRAIN COLUMNS
    margin = (TRACK - rules.VIA1_SIZE) // 2
    reach = rules.VIA1_SIZE // 2 + rules.MET2_ENCLOSE_VIA1_ONE_SIDE
    track_x0 = column_x[0] + CONTACT // 2 - reach
    track_x1 = column_x[-1] + CONTACT // 2 + reach
    nets = [source] + sorted({unit.drain for unit in row.units} - {source})
    for number, net in enumerate(nets):
        y0 = rules.MET1_ENCLOSE_VIA1_ONE_SIDE - margin + number * TRACK_PITCH
        row.sd_tracks.append((net, Rect(track_x0, y0, track_x1, y0 + TRACK)))
    tracks = dict(row.sd_tracks)
    column_top = max(width, row.sd_tracks[-1][1].y1 - margin + rules.MET1_ENCLOSE_VIA1_ONE_SIDE)
    for index, x in enumerate(column_x):
        cut = Rect(x, rules.DIFF_ENCLOSE_LICON_ONE_SIDE, x + CONTACT,
                   width - rules.DIFF_ENCLOSE_LICON_ONE_SIDE)
        shapes.append((kinds["contact"], cut))
        shapes.append(("li", cut.grown(0, rules.LI_ENCLOSE_LICON_ONE_SIDE)))
        shapes.append(("mcon", cut))
        shapes.append(("m1", Rect(x - rules.MET1_ENCLOSE_MCON, 0,
                                  x + CONTACT + rules.MET1_ENCLOSE_MCON, column_top)))
        net = source if index % 2 == 0 else row.units[index // 2].drain
        vias.append(via1(shapes, x + CONTACT // 2, tracks[net]))

    # GATE TRACKS
    pads = [unit.pad for unit in row.units]
    gate_nets = sorted({unit.gate for unit in row.units if unit.letter})
    for number, net in enumerate(gate_nets):
        y1 = pads[0].y1 - rules.MET1_ENCLOSE_VIA1_ONE_SIDE + margin - number * TRACK_PITCH
        row.gate_tracks.append((net, Rect(track_x0, y1 - TRACK, track_x1, y1)))
    tracks = dict(row.gate_tracks)
    lowest_strip = pads[0].y0
    for unit in row.units:
        if not unit.letter:
            continue
        via = via1(shapes, (unit.pad.x0 + unit.pad.x1) // 2, tracks[unit.gate])
        strip = Rect(unit.pad.x0, via.y0 - rules.MET1_ENCLOSE_VIA1_ONE_SIDE, unit.pad.x1, unit.pad.y1)
        shapes.append(("m1", strip))
        lowest_strip = min(lowest_strip, strip.y0)
        vias.append(via)
    shapes += [("via1", via) for via in vias]

    # CLEARANCE TO THE TAPS
    # The taps of an NMOS row are p diffusion, so its poly contacts keep the
    # implant spacing from them too.
    polys = [r for layer, r in shapes if layer == "poly"]
    li_rects = [r for layer, r in shapes if layer == "li"]
    contact_gap = rules.POLY_LICON_TO_DIFF
    if channel == "n":
        contact_gap = max(contact_gap, rules.POLY_LICON_TO_PSDM + rules.PSDM_ENCLOSE_DIFF)
    row.below = max(rules.DIFFTAP_SPACING,
                    contact_gap - min(r.y0 for layer, r in shapes if layer == "pc"),
                    rules.POLY_TO_TAP - min(r.y0 for r in polys),
                    rules.LI_SPACING - min(r.y0 for r in li_rects),
                    rules.MET1_SPACING - lowest_strip)
    row.above = max(width + rules.DIFFTAP_SPACING,
                    max(r.y1 for r in polys) + rules.POLY_TO_TAP,
                    max(r.y1 for r in li_rects) + rules.LI_SPACING,
                    column_top + rules.MET1_SPACING)
    metals = [r for layer, r in shapes if layer == "m1"]
    row.left = min(diffusion.x0 - rules.DIFFTAP_SPACING,
                   min(r.x0 for r in polys) - rules.POLY_TO_TAP,
                   min(r.x0 for r in li_rects) - rules.LI_SPACING,
                   min(r.x0 for r in metals) - rules.MET1_SPACING)
    row.right = max(diffusion.x1 + rules.DIFFTAP_SPACING,
                    max(r.x1 for r in polys) + rules.POLY_TO_TAP,
                    max(r.x1 for r in li_rects) + rules.LI_SPACING,
                    max(r.x1 for r in metals) + rules.MET1_SPACING)
    return row


# ARRAY
@dataclass
class MatchedArray:
    layout: Layout
    nets: dict               # net: (layer, Rect) to label
    finger_width: int        # nm
    units: dict              # letter: units placed
    rows: list


def matched_array(name, device, pattern, widths, length_um, drains, gates,
                  source="S", bulk="BULK"):
    """Draw the pattern's units in rows inside a ring of bulk taps.

    widths maps each letter to its device's total width in um, drains and
    gates map each letter to its nets. A net that lands on more than one
    metal-2 track is joined over them by a metal-3 strap past the right end.
    """
    device_limits(device)
    rows = pattern_rows(pattern)
    check_centroids(rows)
    width = finger_width(rows, widths)
    length = to_nm(length_um, "gate length")
    limits = check_size(device, width, length)
    for role, table in (("drain", drains), ("gate", gates)):
        if not isinstance(table, dict):
            raise LayoutError(f"{role} nets must map each letter to a net, got {table!r}")
        for letter in unit_counts(rows):
            net = table.get(letter)
            if not isinstance(net, str) or not net.isidentifier():
                raise LayoutError(f"{letter} has no {role} net (got {net!r})")
    for role, net in (("source", source), ("bulk", bulk)):
        if not isinstance(net, str) or not net.isidentifier():
            raise LayoutError(f"{role} net must be a name, got {net!r}")
    if {source, bulk} & (set(drains.values()) | set(gates.values())) or source == bulk:
        raise LayoutError(f"source {source!r} and bulk {bulk!r} must be nets of their own")

    channel = limits["channel"]
    kinds = MAGIC_TYPES[channel]
    layout = Layout(name)
    drawn = [draw_row(device, letters, drains, gates, source, width, length) for letters in rows]

    # ROW PLACEMENT
    # Tap strips run under, between and over the rows, so every row has the
    # bulk on both sides.
    tap_y = [0]
    row_y = []
    for row in drawn:
        row_y.append(tap_y[-1] + TAP_WIDTH + row.below)
        tap_y.append(row_y[-1] + row.above)
    inner_x0 = min(row.left for row in drawn)
    inner_x1 = max(row.right for row in drawn)

    for number, (row, letters, y) in enumerate(zip(drawn, rows, row_y), start=1):
        layout.section(f"{device} row {letters}, fingers of {width / 1000:g} / {length / 1000:g} um")
        for layer, rect in row.shapes:
            if layer != "via1":
                layout.paint(layer, rect.moved(0, y))
            if layer == kinds["diff"]:
                layout.devices[f"row{number}"] = rect.moved(0, y)

    # BULK TAPS
    strips = [Rect(inner_x0 - TAP_WIDTH, y, inner_x1 + TAP_WIDTH, y + TAP_WIDTH) for y in tap_y]
    layout.section("bulk taps")
    taps = [tap_strip(layout, channel, strip) for strip in strips]
    for lower, upper in zip(strips, strips[1:]):
        tap_strip(layout, channel, Rect(inner_x0 - TAP_WIDTH, lower.y1, inner_x0, upper.y0))
        tap_strip(layout, channel, Rect(inner_x1, lower.y1, inner_x1 + TAP_WIDTH, upper.y0))

    # DUMMY GATES TO BULK
    layout.section("dummy gates to bulk")
    for row, y, tap in zip(drawn, row_y, strips):
        for unit in row.units:
            if not unit.letter:
                pad = unit.pad.moved(0, y)
                layout.paint("m1", Rect(pad.x0, tap.y0, pad.x1, pad.y1))

    # METAL-2 TRACKS
    tracks = []
    for row, y in zip(drawn, row_y):
        tracks += [(net, rect.moved(0, y)) for net, rect in row.gate_tracks + row.sd_tracks]
    spread = {}
    for net, _ in tracks:
        spread[net] = spread.get(net, 0) + 1
    strapped = [net for net in dict.fromkeys(net for net, _ in tracks) if spread[net] > 1]
    strap_x0 = max(rect.x1 for _, rect in tracks) + rules.MET3_SPACING
    strap_x = {net: strap_x0 + index * STRAP_PITCH for index, net in enumerate(strapped)}
    layout.section("metal-2 tracks")
    placed = []
    for net, rect in tracks:
        if net in strap_x:
            rect = Rect(rect.x0, rect.y0, strap_x[net] + STRAP - rules.MET3_ENCLOSE_VIA2
                        + rules.MET2_ENCLOSE_VIA2_ONE_SIDE, rect.y1)
        placed.append((net, layout.paint("m2", rect)))

    # VIAS
    layout.section("via1 to the tracks")
    for row, y in zip(drawn, row_y):
        for layer, rect in row.shapes:
            if layer == "via1":
                layout.paint("via1", rect.moved(0, y))

    # METAL-3 STRAPS
    for net in strapped:
        cuts = [Rect(strap_x[net] + rules.MET3_ENCLOSE_VIA2, rect.y0 + (TRACK - rules.VIA2_SIZE) // 2,
                     strap_x[net] + rules.MET3_ENCLOSE_VIA2 + rules.VIA2_SIZE,
                     rect.y1 - (TRACK - rules.VIA2_SIZE) // 2)
                for track_net, rect in placed if track_net == net]
        layout.section(f"{net} strap")
        layout.paint("m3", Rect(strap_x[net], min(c.y0 for c in cuts) - rules.MET3_ENCLOSE_VIA2,
                                strap_x[net] + STRAP, max(c.y1 for c in cuts) + rules.MET3_ENCLOSE_VIA2))
        for cut in cuts:
            layout.paint("via2", cut)

    # WELL
    if channel == "p":
        layout.section("n-well")
        layout.paint("nwell", Rect(strips[0].x0, strips[0].y0, strips[-1].x1, strips[-1].y1)
                     .grown(rules.NWELL_ENCLOSE_NTAP))

    # PORTS
    nets = {}
    for net, rect in placed:
        nets.setdefault(net, ("m2", rect))
    nets[bulk] = ("m1", taps[0])
    return MatchedArray(layout, nets, width, unit_counts(rows), rows)


def label_ports(array, ports):
    """Label the array's nets in the given order, as the schematic names them."""
    missing = [port for port in ports if port not in array.nets]
    if missing or len(ports) != len(array.nets):
        raise LayoutError(f"ports {ports} do not match the nets drawn, {sorted(array.nets)}")
    for port in ports:
        layer, rect = array.nets[port]
        array.layout.port(port, layer, rect)
    return array.layout
