"""Resistor divider of res_xhigh_po_0p35 bars, its two halves interleaved about one centroid."""

from dataclasses import dataclass, field
from fractions import Fraction

from . import rules
from .geometry import Layout, LayoutError, Rect
from .guard_ring import TAP_WIDTH, draw_ring
from .mos import count, to_nm

HALVES = {"U": "upper", "L": "lower"}
STRING_ENDS = {"U": ("TOP", "TAP"), "L": ("TAP", "BOT")}   # first unit's bottom head, last unit's free head
LEFT_SPINES = ("TOP", "BOT")                               # outermost first
RIGHT_SPINES = ("TAP",)
PORTS = ("TOP", "TAP", "BOT", "SUB")

WIDTH = rules.XHRPOLY_WIDTH
HEAD = rules.XPC_LENGTH
# The licon slots in the heads, not poly.2, set the bar pitch.
PITCH = max(WIDTH + rules.PRES_SPACING, rules.XPC_SLOT_WIDTH + rules.XPC_SLOT_SPACING)
VIA = rules.VIA1_SIZE
VIA_END = max(rules.MET1_ENCLOSE_VIA1_ONE_SIDE, rules.MET2_ENCLOSE_VIA1_ONE_SIDE)
TRACK_PITCH = VIA + rules.MET2_SPACING

# Magic holds the drawn body to its 0.35 um width rule lengthwise too, which
# lifts the shortest unit from the model's 0.5 um to 0.51 um.
SHORTEST = max(rules.XHRPOLY_MIN_LENGTH, WIDTH + 2 * rules.XHRPOLY_L_PAST_BODY)


@dataclass
class Unit:
    half: str             # "U", "L" or "D" for a dummy
    row: int
    column: int           # bar position in the row, the end dummies included
    string: int = None    # per half, bottom row first
    place: int = None     # position in its string
    bottom: str = None    # net on each head
    top: str = None


@dataclass
class Plan:
    upper: tuple          # (parallel strings, series units)
    lower: tuple
    length: int           # model and extracted l, nm
    body: int             # drawn body, nm
    rows: list            # pattern rows with their end dummies
    units: list = field(default_factory=list)

    @property
    def columns(self):
        return len(self.rows[0])


def halves(value, what):
    if not isinstance(value, (tuple, list)) or len(value) != 2:
        raise LayoutError(f"{what} must be (parallel strings, series units), got {value!r}")
    return count(value[0], f"{what} strings"), count(value[1], f"{what} units")


def pattern_rows(pattern):
    rows = [pattern] if isinstance(pattern, str) else pattern
    if not isinstance(rows, (list, tuple)) or not rows:
        raise LayoutError(f"pattern must be a row of U, L and D or a list of rows, got {pattern!r}")
    for row in rows:
        if not isinstance(row, str) or not row or set(row) - set("ULD"):
            raise LayoutError(f"pattern row {row!r} must hold only U, L and D")
    if len({len(row) for row in rows}) != 1:
        raise LayoutError(f"pattern rows {list(rows)!r} differ in length")
    return ["D" + row + "D" for row in rows]


def string_nets(half, string, units, place):
    """Nets on the bottom and top head of one unit; series links alternate top and bottom."""
    start, end = STRING_ENDS[half]

    def link(first):
        return end if first + 1 == units else f"{half}{string}_{first}"

    if place % 2 == 0:
        top = link(place)
        bottom = start if place == 0 else link(place - 1)
    else:
        top = link(place - 1)
        bottom = link(place)
    return bottom, top


def plan_divider(upper, lower, length_um, pattern, width_um=WIDTH / 1000):
    upper = halves(upper, "upper")
    lower = halves(lower, "lower")
    width = to_nm(width_um, "body width")
    if width != WIDTH:
        raise LayoutError(f"body width {width_um} um is not the 0p35 model's {WIDTH / 1000} um")
    length = to_nm(length_um, "unit length")
    if length < SHORTEST:
        raise LayoutError(f"unit length {length_um} um is below {SHORTEST / 1000} um, the model's "
                          f"{rules.XHRPOLY_MIN_LENGTH / 1000} um with a body no shorter than it is wide")
    rows = pattern_rows(pattern)
    plan = Plan(upper, lower, length, length - 2 * rules.XHRPOLY_L_PAST_BODY, rows)

    # STRINGS FROM THE PATTERN
    sizes = {"U": upper, "L": lower}
    counters = {"U": 0, "L": 0}
    for row_index, row in enumerate(rows):
        for half in HALVES:
            found = row.count(half)
            if found % sizes[half][1]:
                raise LayoutError(f"pattern row {row[1:-1]!r} holds {found} {HALVES[half]} units, "
                                  f"not whole strings of {sizes[half][1]}")
        for column, half in enumerate(row):
            unit = Unit(half, row_index, column)
            if half != "D":
                units = sizes[half][1]
                unit.string, unit.place = divmod(counters[half], units)
                unit.bottom, unit.top = string_nets(half, unit.string, units, unit.place)
                counters[half] += 1
            plan.units.append(unit)
    for half, (strings, units) in sizes.items():
        if counters[half] != strings * units:
            raise LayoutError(f"pattern holds {counters[half]} {HALVES[half]} units, "
                              f"not {strings} strings of {units}")
    return plan


def centroids(places):
    """Each half's centroid from (half, x, y) unit positions, exactly."""
    found = {}
    for half in HALVES:
        spots = [(x, y) for h, x, y in places if h == half]
        if not spots:
            raise LayoutError(f"no {HALVES[half]} units to place")
        found[half] = (Fraction(sum(x for x, _ in spots), len(spots)),
                       Fraction(sum(y for _, y in spots), len(spots)))
    return found


def check_centroids(places):
    found = centroids(places)
    if found["U"] != found["L"]:
        where = ", ".join(f"{HALVES[half]} at ({float(x) / 1000:g}, {float(y) / 1000:g}) um"
                          for half, (x, y) in found.items())
        raise LayoutError(f"the halves are not common-centroid: {where}")
    return found


def is_end_dummy(unit, plan):
    return unit.column in (0, plan.columns - 1)


def head_nets(unit, plan):
    if unit.half != "D":
        return unit.bottom, unit.top
    sub = "SUB_LEFT" if 2 * unit.column < plan.columns - 1 else "SUB_RIGHT"
    return sub, sub


def assign_tracks(spans):
    """Left-edge packing of (x0, x1, net) spans on metal-2 tracks; track 0 is nearest the bars."""
    ends = []
    tracks = {}
    for x0, x1, net in sorted(spans):
        for track, end in enumerate(ends):
            if end + rules.MET2_SPACING <= x0:
                break
        else:
            track = len(ends)
            ends.append(None)
        ends[track] = x1
        tracks[net] = track
    return tracks, len(ends)


def divider(name, upper, lower, length_um, pattern, width_um=WIDTH / 1000):
    """Upper half from TOP to TAP, lower half from TAP to BOT, inside a p-tap ring on SUB.

    upper and lower are (parallel strings, series units); length_um is the
    model's l of one unit. Pattern rows run bottom first and hold U, L and D;
    strings take their half's units from the left of each row.
    """
    plan = plan_divider(upper, lower, length_um, pattern, width_um)
    rows = len(plan.rows)
    layout = Layout(name)

    # COLUMNS
    spine_step = VIA + rules.MET1_SPACING
    left = max(rules.PRES_TO_DIFF, rules.MET1_SPACING + len(LEFT_SPINES) * spine_step)
    right = max(rules.PRES_TO_DIFF, rules.MET1_SPACING + len(RIGHT_SPINES) * spine_step)
    bar_x = [left + column * PITCH for column in range(plan.columns)]
    inner_x1 = bar_x[-1] + WIDTH + right
    spine_x = {net: rules.MET1_SPACING + index * spine_step for index, net in enumerate(LEFT_SPINES)}
    spine_x.update({net: bar_x[-1] + WIDTH + rules.MET1_SPACING + index * spine_step
                    for index, net in enumerate(RIGHT_SPINES)})
    anchors = {net: x + VIA // 2 for net, x in spine_x.items()}
    anchors["SUB_LEFT"] = -(TAP_WIDTH // 2)
    anchors["SUB_RIGHT"] = inner_x1 + TAP_WIDTH // 2

    # HEAD NETS PER CHANNEL
    # End dummies reach the ring in li1; a dummy inside a row has no such path
    # and goes out on metal 2 to the nearer side of the ring.
    heads = {}
    for unit in plan.units:
        if is_end_dummy(unit, plan):
            continue
        center = bar_x[unit.column] + WIDTH // 2
        for side, net in zip(("bottom", "top"), head_nets(unit, plan)):
            heads.setdefault((side, unit.row), {}).setdefault(net, []).append(center)

    tracks = {}
    track_counts = {}
    for channel in [(side, row) for row in range(rows) for side in ("bottom", "top")]:
        spans = []
        for net, xs in heads.get(channel, {}).items():
            xs = xs + ([anchors[net]] if net in anchors else [])
            spans.append((min(xs) - VIA // 2 - VIA_END, max(xs) + VIA // 2 + VIA_END, net))
        tracks[channel], track_counts[channel] = assign_tracks(spans)

    # ROWS
    row_y = []
    via_y = {}
    channel_top = prev_head_top = None
    for row in range(rows):
        below = track_counts[("bottom", row)]
        if row == 0:
            floor = rules.MET1_SPACING + VIA_END
            least = rules.PRES_TO_DIFF
        else:
            floor = channel_top + rules.MET1_SPACING + 2 * VIA_END
            least = prev_head_top + rules.URPM_SPACING + 2 * rules.URPM_ENCLOSE_PRES   # urpm.2
        head_y0 = max(floor + below * TRACK_PITCH - rules.MET2_SPACING if below else floor, least)
        for net, track in tracks[("bottom", row)].items():
            via_y[("bottom", row, net)] = floor + (below - 1 - track) * TRACK_PITCH
        head_y1 = head_y0 + 2 * HEAD + plan.body
        above = track_counts[("top", row)]
        for net, track in tracks[("top", row)].items():
            via_y[("top", row, net)] = head_y1 + track * TRACK_PITCH
        row_y.append(head_y0)
        prev_head_top = head_y1
        channel_top = head_y1 + above * TRACK_PITCH - rules.MET2_SPACING if above else head_y1
    inner = Rect(0, 0, inner_x1, max(channel_top + VIA_END + rules.MET1_SPACING,
                                     prev_head_top + rules.PRES_TO_DIFF))

    # CENTROIDS FROM THE PLACED BARS
    check_centroids([(unit.half, bar_x[unit.column] + WIDTH // 2,
                      row_y[unit.row] + HEAD + plan.body // 2) for unit in plan.units])

    # BARS
    for unit in plan.units:
        x0 = bar_x[unit.column]
        y0 = row_y[unit.row]
        if unit.half == "D":
            layout.section(f"row {unit.row}, dummy")
        else:
            layout.section(f"row {unit.row}, {HALVES[unit.half]} string {unit.string}, unit {unit.place}")
        bottom = layout.paint("xpc", Rect(x0, y0, x0 + WIDTH, y0 + HEAD))
        layout.paint("uhrpoly", Rect(x0, bottom.y1, x0 + WIDTH, bottom.y1 + plan.body))
        top = layout.paint("xpc", Rect(x0, bottom.y1 + plan.body, x0 + WIDTH, bottom.y1 + plan.body + HEAD))
        layout.devices[f"R{unit.row}_{unit.column}"] = Rect(x0, y0, x0 + WIDTH, top.y1)
        if is_end_dummy(unit, plan):
            for head in (bottom, top):
                if unit.column == 0:
                    layout.paint("li", Rect(inner.x0, head.y0, head.x0, head.y1))
                else:
                    layout.paint("li", Rect(head.x1, head.y0, inner.x1, head.y1))
            continue

        center = x0 + WIDTH // 2
        inset = rules.MET1_ENCLOSE_MCON_ONE_SIDE
        for side, head, net in zip(("bottom", "top"), (bottom, top), head_nets(unit, plan)):
            layout.paint("mcon", Rect(center - rules.MCON_SIZE // 2, head.y0 + inset,
                                      center + rules.MCON_SIZE // 2, head.y1 - inset))
            via = via_y[(side, unit.row, net)]
            if side == "bottom":
                layout.paint("m1", Rect(center - VIA // 2, via - VIA_END, center + VIA // 2, head.y1))
            else:
                layout.paint("m1", Rect(center - VIA // 2, head.y0, center + VIA // 2, via + VIA + VIA_END))
            layout.paint("via1", Rect(center - VIA // 2, via, center + VIA // 2, via + VIA))

    # TRACKS
    spine_vias = {}
    for (side, row), nets in heads.items():
        layout.section(f"row {row}, {side} tracks")
        for net, xs in nets.items():
            via = via_y[(side, row, net)]
            xs = xs + ([anchors[net]] if net in anchors else [])
            layout.paint("m2", Rect(min(xs) - VIA // 2 - VIA_END, via, max(xs) + VIA // 2 + VIA_END, via + VIA))
            if net in anchors:
                layout.paint("via1", Rect(anchors[net] - VIA // 2, via, anchors[net] + VIA // 2, via + VIA))
                spine_vias.setdefault(net, []).append(via)

    # SPINES
    spines = {}
    for net, x in spine_x.items():
        layout.section(f"{net} spine")
        vias = spine_vias[net]
        spines[net] = layout.paint("m1", Rect(x, min(vias) - VIA_END, x + VIA, max(vias) + VIA + VIA_END))

    ring = draw_ring(layout, "ptap", inner)
    for net in PORTS[:3]:
        layout.port(net, "m1", spines[net])
    layout.port("SUB", "m1", ring[0])
    return layout
