"""Manhattan routes on m1 to m4, and via stacks from li up to m4."""

import math
from dataclasses import dataclass, field
from fractions import Fraction

from . import rules
from .geometry import LayoutError, Rect, bounding

STACK = ("li", "m1", "m2", "m3", "m4")      # bottom up
ROUTE_LAYERS = STACK[1:]

MIN_WIDTH = {"li": rules.LI_WIDTH, "m1": rules.MET1_WIDTH, "m2": rules.MET2_WIDTH,
             "m3": rules.MET3_WIDTH, "m4": rules.MET4_WIDTH}
MIN_AREA = {"li": rules.LI_AREA, "m1": rules.MET1_AREA, "m2": rules.MET2_AREA,
            "m3": rules.MET3_AREA, "m4": rules.MET4_AREA}
DC_CURRENT = {"m1": rules.MET1_DC_CURRENT, "m2": rules.MET2_DC_CURRENT,    # mA per um
              "m3": rules.MET3_DC_CURRENT, "m4": rules.MET4_DC_CURRENT}
SHEET = {"li": rules.LI_SHEET, "m1": rules.MET1_SHEET, "m2": rules.MET2_SHEET,
         "m3": rules.MET3_SHEET, "m4": rules.MET4_SHEET}

# A wire is centred on grid points, so its width moves in steps of two grid
# units to keep both edges on the grid.
WIDTH_STEP = 2 * rules.GRID


@dataclass(frozen=True)
class Cut:
    layer: str
    size: int             # drawn, as Magic paints it
    spacing: int
    below: int            # enclosure by the metal below, on every side
    above: int
    current: float        # mA per cut


# CUTS, KEYED BY THE METAL BELOW
# m1.5 asks for 60 nm of metal 1 past an mcon in one direction. It is drawn
# on every side, which meets m1.4 as well.
CUTS = {
    "li": Cut("mcon", rules.MCON_SIZE, rules.MCON_SPACING, rules.LI_ENCLOSE_MCON,
              rules.MET1_ENCLOSE_MCON_ONE_SIDE, rules.MCON_DC_CURRENT),
    "m1": Cut("via1", rules.VIA1_SIZE, rules.VIA1_SPACING, rules.MET1_ENCLOSE_VIA1_ONE_SIDE,
              rules.MET2_ENCLOSE_VIA1_ONE_SIDE, rules.VIA1_DC_CURRENT),
    "m2": Cut("via2", rules.VIA2_SIZE, rules.VIA2_SPACING, rules.MET2_ENCLOSE_VIA2_ONE_SIDE,
              rules.MET3_ENCLOSE_VIA2, rules.VIA2_DC_CURRENT),
    "m3": Cut("via3", rules.VIA3_SIZE, rules.VIA3_SPACING, rules.MET3_ENCLOSE_VIA3_ONE_SIDE,
              rules.MET4_ENCLOSE_VIA3, rules.VIA3_DC_CURRENT),
}


@dataclass
class ViaStack:
    pads: dict            # metal layer to its pad, bottom up
    cuts: dict            # cut layer to its array of drawn cuts


@dataclass
class Route:
    net: str
    wires: list = field(default_factory=list)     # (layer, Rect), one per segment
    stacks: list = field(default_factory=list)    # ViaStack at each change of layer


# CHECKS
def known_layer(layer, allowed, what):
    if not isinstance(layer, str) or layer not in allowed:
        raise LayoutError(f"unknown {what} layer {layer!r}; use one of {', '.join(allowed)}")
    return layer


def exact(value, what):
    """A current or length as an exact fraction, refusing anything that is not a number >= 0."""
    if isinstance(value, bool) or not isinstance(value, (int, float, Fraction)):
        raise LayoutError(f"{what} must be a number, got {value!r}")
    if isinstance(value, float) and not math.isfinite(value):
        raise LayoutError(f"{what} must be finite, got {value!r}")
    if value < 0:
        raise LayoutError(f"{what} must not be negative, got {value!r}")
    # A float is read by its decimal form, so that 2.8 mA on 2.8 mA/um is
    # exactly 1 um and not one grid step more.
    return Fraction(str(value)) if isinstance(value, float) else Fraction(value)


def check_width(layer, width, where):
    if isinstance(width, bool) or not isinstance(width, int):
        raise LayoutError(f"{where}: width must be a whole number of nm, got {width!r}")
    least = MIN_WIDTH[layer]
    if width < least:
        raise LayoutError(f"{where}: {width} nm on {layer} is under the {least} nm minimum width")
    if width % WIDTH_STEP:
        raise LayoutError(f"{where}: {width} nm is not a multiple of {WIDTH_STEP} nm, so the "
                          f"edges of a wire centred on the {rules.GRID} nm grid would be off it")
    return width


def grid_point(point, where):
    if (not isinstance(point, (tuple, list)) or len(point) != 2
            or any(isinstance(v, bool) or not isinstance(v, int) for v in point)):
        raise LayoutError(f"{where}: point {point!r} must be a pair of whole nm")
    if any(v % rules.GRID for v in point):
        raise LayoutError(f"{where}: point {tuple(point)} is off the {rules.GRID} nm grid")
    return tuple(point)


def per_segment(value, segments, what, where):
    values = list(value) if isinstance(value, (list, tuple)) else [value] * segments
    if len(values) != segments:
        raise LayoutError(f"{where}: {len(values)} {what} given for {segments} segments")
    return values


# CURRENT AND RESISTANCE
def strap_width_nm(layer, current_ma):
    """Narrowest drawable width that carries current_ma under the kit's average DC limit."""
    known_layer(layer, ROUTE_LAYERS, "strap")
    needed = exact(current_ma, "current") * 1000 / exact(DC_CURRENT[layer], "current limit")
    return max(MIN_WIDTH[layer], math.ceil(needed / WIDTH_STEP) * WIDTH_STEP)


def carried_ma(layer, width_nm):
    """Average DC current limit of a wire, mA."""
    known_layer(layer, ROUTE_LAYERS, "strap")
    return float(exact(DC_CURRENT[layer], "current limit") * exact(width_nm, "width") / 1000)


def levels(lower, upper):
    """The cuts and metals of a stack between two layers, bottom up."""
    low, high = sorted(STACK.index(known_layer(layer, STACK, "via stack")) for layer in (lower, upper))
    if low == high:
        raise LayoutError(f"a via stack joins two different layers, got {lower} and {upper}")
    return [CUTS[STACK[index]] for index in range(low, high)], list(STACK[low:high + 1])


def cuts_needed(cut, current):
    return max(1, math.ceil(current / exact(cut.current, "current limit")))


def via_count(lower, upper, current_ma):
    """Cuts needed at every level of a stack, set by its weakest via."""
    cuts, _ = levels(lower, upper)
    current = exact(current_ma, "current")
    return max(cuts_needed(cut, current) for cut in cuts)


def wire_resistance_ohm(layer, length_nm, width_nm):
    known_layer(layer, STACK, "wire")
    if exact(width_nm, "width") == 0:
        raise LayoutError("width must be above 0 nm")
    return float(exact(SHEET[layer], "sheet resistance") * exact(length_nm, "length")
                 / exact(width_nm, "width"))


# VIA STACKS
def centred(x, y, width, height=None):
    height = width if height is None else height
    for size in (width, height):
        if size % WIDTH_STEP:
            raise LayoutError(f"{size} nm cannot be centred on the {rules.GRID} nm grid")
    return Rect(x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def cut_row(low, high, cut):
    """Lower edges of as many cuts as fit between low and high, centred, and at least one."""
    pitch = cut.size + cut.spacing
    room = high - low - 2 * max(cut.below, cut.above)
    number = max(1, (room + cut.spacing) // pitch)
    span = number * pitch - cut.spacing
    start = low + (high - low - span) // 2 // rules.GRID * rules.GRID
    return [start + index * pitch for index in range(number)]


def cover_side(lower, upper, side, current_ma):
    """Smallest square side from side up whose cut arrays carry current_ma at every level."""
    cuts, _ = levels(lower, upper)
    current = exact(current_ma, "current")
    while any(len(cut_row(0, side, cut)) ** 2 < cuts_needed(cut, current) for cut in cuts):
        side += WIDTH_STEP
    return side


def padded(layer, pad):
    """The pad grown about its centre to the layer's minimum width, then its minimum area."""
    grow = [max(0, math.ceil((MIN_WIDTH[layer] - side) / WIDTH_STEP)) * rules.GRID
            for side in (pad.width, pad.height)]
    pad = pad.grown(*grow)
    while pad.width * pad.height < MIN_AREA[layer]:
        pad = pad.grown(rules.GRID, 0) if pad.width <= pad.height else pad.grown(0, rules.GRID)
    return pad


def via_stack(layout, lower, upper, cover, current_ma=None):
    """Cut arrays from lower to upper filling the cover rectangle, with a metal pad on every layer.

    Each level holds as many cuts as fit in the cover less their enclosures,
    and at least one. A pad is the cover, grown where a cut needs more
    enclosure and then to the layer's minimum width and area, so it can
    reach past the cover when the cover is small.
    """
    cuts, metals = levels(lower, upper)
    arrays = {}
    for cut in cuts:
        arrays[cut.layer] = [Rect(x, y, x + cut.size, y + cut.size)
                             for y in cut_row(cover.y0, cover.y1, cut)
                             for x in cut_row(cover.x0, cover.x1, cut)]

    if current_ma is not None:
        current = exact(current_ma, "current")
        for cut in cuts:
            needed = cuts_needed(cut, current)
            if len(arrays[cut.layer]) < needed:
                raise LayoutError(f"a {cover.width} x {cover.height} nm cover holds "
                                  f"{len(arrays[cut.layer])} {cut.layer} cuts, {current_ma} mA "
                                  f"needs {needed}")

    # PADS
    pads = {}
    for index, metal in enumerate(metals):
        parts = [cover]
        if index > 0:
            below = cuts[index - 1]
            parts.append(bounding(arrays[below.layer]).grown(below.above))
        if index < len(cuts):
            above = cuts[index]
            parts.append(bounding(arrays[above.layer]).grown(above.below))
        pads[metal] = padded(metal, bounding(parts))

    # Pads go down before the cuts, as the generators paint them.
    layout.section(f"via stack {metals[0]} to {metals[-1]}")
    for metal, pad in pads.items():
        layout.paint(metal, pad)
    for layer, array in arrays.items():
        for rect in array:
            layout.paint(layer, rect)
    return ViaStack(pads, arrays)


# ROUTES
def segment_rect(start, end, width):
    """The segment's wire, both ends run on by half the width so that corners fill."""
    (x0, y0), (x1, y1) = sorted((start, end))
    half = width // 2
    return Rect(x0 - half, y0 - half, x1 + half, y1 + half)


def route(layout, net, points, layers, width=None, label=False, current_ma=None):
    """Draw a Manhattan path through points, in nm, and return its wires and via stacks.

    layers and width are one value for the whole path or one per segment.
    Where the layer changes, a via stack is placed on the point, covering a
    square as wide as the wider wire, or wider where current_ma needs more
    cuts than that square holds. A width left out is the strap width for
    current_ma, or the layer's minimum. With label set, the net is labelled
    as a port on the first wire.
    """
    if not isinstance(net, str) or not net:
        raise LayoutError(f"a route needs a net name, got {net!r}")
    where = f"route {net}"

    # POINTS
    if not isinstance(points, (list, tuple)) or len(points) < 2:
        raise LayoutError(f"{where} needs at least two points, got {points!r}")
    points = [grid_point(point, where) for point in points]
    for start, end in zip(points, points[1:]):
        if start == end:
            raise LayoutError(f"{where} repeats the point {start}")
        if start[0] != end[0] and start[1] != end[1]:
            raise LayoutError(f"{where}: segment {start} to {end} is not Manhattan")

    # LAYERS AND WIDTHS
    segments = len(points) - 1
    layers = per_segment(layers, segments, "layers", where)
    for layer in layers:
        known_layer(layer, ROUTE_LAYERS, "route")
    widths = per_segment(width, segments, "widths", where)
    for index, layer in enumerate(layers):
        if widths[index] is None:
            widths[index] = MIN_WIDTH[layer] if current_ma is None else strap_width_nm(layer, current_ma)
        check_width(layer, widths[index], where)
        if current_ma is not None and widths[index] < strap_width_nm(layer, current_ma):
            raise LayoutError(f"{where}: {widths[index]} nm on {layer} carries "
                              f"{carried_ma(layer, widths[index]):g} mA, under the {current_ma} mA asked")

    # WIRES
    result = Route(net)
    for index, (start, end) in enumerate(zip(points, points[1:])):
        if index == 0 or layers[index] != layers[index - 1]:
            layout.section(f"{net} on {layers[index]}")
        rect = layout.paint(layers[index], segment_rect(start, end, widths[index]))
        result.wires.append((layers[index], rect))

    # VIA STACKS
    for index in range(1, segments):
        if layers[index] != layers[index - 1]:
            x, y = points[index]
            side = max(widths[index - 1], widths[index])
            if current_ma is not None:
                side = cover_side(layers[index - 1], layers[index], side, current_ma)
            cover = centred(x, y, side)
            result.stacks.append(via_stack(layout, layers[index - 1], layers[index], cover, current_ma))

    if label:
        layer, rect = result.wires[0]
        layout.port(net, layer, rect)
    return result
