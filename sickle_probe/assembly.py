"""Blocks placed into one flat layout, and nets joined over metal 3 and metal 4."""

from dataclasses import dataclass, field

from . import rules
from .geometry import Layout, LayoutError, Rect
from .route import via_stack

SPACING = {"li": rules.LI_SPACING, "m1": rules.MET1_SPACING, "m2": rules.MET2_SPACING,
           "m3": rules.MET3_SPACING, "m4": rules.MET4_SPACING}


@dataclass
class Placed:
    name: str
    cell: str
    bbox: Rect
    ports: dict                                    # port: (layer, Rect)


@dataclass
class Assembly:
    """A flat layout that remembers, for every metal it routes, the net it carries."""
    layout: Layout
    blocks: dict = field(default_factory=dict)     # name: Placed
    wires: list = field(default_factory=list)      # (layer, Rect, net) drawn by routing
    keepouts: list = field(default_factory=list)   # (layer, Rect, owner) of placed blocks

    # PLACEMENT
    def place(self, name, child, x, y, keep=("m2", "m3", "m4")):
        """Copy child so its bounding box starts at (x, y); its labels become ports of the block."""
        if name in self.blocks:
            raise LayoutError(f"block {name} placed twice")
        box = child.bbox()
        dx, dy = x - box.x0, y - box.y0
        titles = dict(child.sections)
        self.layout.section(f"{name} ({child.name})")
        for index, (layer, rect) in enumerate(child.shapes):
            if index in titles:
                self.layout.section(f"{name}: {titles[index]}")
            moved = rect.moved(dx, dy)
            self.layout.paint(layer, moved)
            if layer in keep:
                self.keepouts.append((layer, moved, name))
        self.layout.adopt(child, dx, dy, f"{name}/")
        ports = {label.text: (label.layer, label.rect.moved(dx, dy)) for label in child.ports}
        placed = Placed(name, child.name, box.moved(dx, dy), ports)
        self.blocks[name] = placed
        return placed

    def port(self, block, port):
        try:
            return self.blocks[block].ports[port]
        except KeyError:
            raise LayoutError(f"no port {block}.{port}") from None

    # CLEARANCE
    def clash(self, layer, rect, net, allow=()):
        """The first routed shape or block metal on layer too close to rect, or None.

        Block metal that touches a rect of allow is the port being reached, so it
        is the same net and does not count.
        """
        reach = rect.grown(SPACING[layer])
        for other_layer, other, other_net in self.wires:
            if other_layer != layer or not overlaps(reach, other):
                continue
            # Metal of one net may touch, but not stand closer than the spacing.
            if other_net != net or not overlaps(rect.grown(5), other):
                return f"{other_net} on {layer} at {other}"
        for other_layer, other, owner in self.keepouts:
            if other_layer == layer and overlaps(reach, other):
                if any(overlaps(other.grown(5), allowed) for allowed in allow):
                    continue
                return f"{owner}'s {layer} at {other}"
        return None

    def claim(self, layer, rect, net, allow=()):
        found = self.clash(layer, rect, net, allow)
        if found:
            raise LayoutError(f"{net} on {layer} at {rect} comes too close to {found}")
        self.wires.append((layer, rect, net))

    # VIA STACKS
    def stack(self, net, lower, upper, cover, current_ma=None):
        """A via stack of the routing module over cover, held clear of other nets above lower."""
        drawn = via_stack(Layout("scratch"), lower, upper, cover, current_ma)
        for layer, rect in drawn.pads.items():
            if layer != lower:
                self.claim(layer, rect, net)
        self.layout.section(f"{net} via stack {lower} to {upper}")
        for layer, rect in drawn.pads.items():
            self.layout.paint(layer, rect)
        for layer, cuts in drawn.cuts.items():
            for cut in cuts:
                self.layout.paint(layer, cut)
        return drawn


def overlaps(a, b):
    return a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1


def square(x, y, side):
    half = side // 2
    return Rect(x - half, y - half, x - half + side, y - half + side)


# ACCESS FROM A PORT UP TO METAL 3
# The pads are drawn to the drawn-via sizes of the rules module with the one-
# sided enclosures along x, so a via on a 0.28 um metal-2 track adds no metal 2
# across it.
VIA1_HALF = rules.VIA1_SIZE // 2
VIA2_HALF = rules.VIA2_SIZE // 2
SPUR = rules.VIA2_SIZE + 2 * rules.MET3_ENCLOSE_VIA2          # metal-3 spur width
TRACK = rules.VIA3_SIZE + 2 * rules.MET4_ENCLOSE_VIA3 + 10    # metal-4 track width
PITCH = max(SPUR + rules.MET3_SPACING, TRACK + rules.MET4_SPACING) + 10


def access_shapes(layer, x, y, port=None):
    """Cuts and pads that take a port on layer at (x, y) up to a metal-3 pad.

    On a metal-1 port too short for via1's one-sided enclosure, the via moves
    up so that the extra metal 1 lands above the port, where the small pads
    of the devices have room.
    """
    shapes = []
    if layer == "m1":
        patch = Rect(x - VIA1_HALF, y - VIA1_HALF - rules.MET1_ENCLOSE_VIA1_ONE_SIDE,
                     x + VIA1_HALF, y + VIA1_HALF + rules.MET1_ENCLOSE_VIA1_ONE_SIDE)
        if port is not None and patch.height > port.height:
            shift = port.y0 - patch.y0 + 15
            shift += -shift % 5
            patch = patch.moved(0, shift)
        via = patch.grown(0, -rules.MET1_ENCLOSE_VIA1_ONE_SIDE)
        shapes += [("m1", patch), ("via1", via)]
        x, y = (via.x0 + via.x1) // 2, (via.y0 + via.y1) // 2
    if layer in ("m1", "m2"):
        shapes += [("m2", Rect(x - VIA2_HALF - rules.MET2_ENCLOSE_VIA2_ONE_SIDE, y - VIA2_HALF,
                               x + VIA2_HALF + rules.MET2_ENCLOSE_VIA2_ONE_SIDE, y + VIA2_HALF)),
                   ("via2", square(x, y, rules.VIA2_SIZE))]
    elif layer != "m3":
        raise LayoutError(f"no access from {layer}")
    shapes.append(("m3", square(x, y, SPUR)))
    return shapes


def track_via_shapes(x, y):
    """A via3 where a spur meets its metal-4 track."""
    return [("via3", square(x, y, rules.VIA3_SIZE))]


# PLACEMENT AND SPURS
GAP = 2000                 # between blocks in a row
VIA3_REACH = rules.VIA3_SIZE // 2 + rules.MET3_ENCLOSE_VIA3_ONE_SIDE + 5   # spur end past a via3 centre


JOGS = [0, PITCH, -PITCH, 2 * PITCH, -2 * PITCH, 3 * PITCH, -3 * PITCH]


def place_row(assembly, blocks, x, y, right=None):
    """Place blocks left to right from (x, y), bottoms aligned; returns the row's top.

    With right given, the row ends there instead of starting at x.
    """
    if right is not None:
        width = sum(layout.bbox().width for _, layout in blocks) + GAP * (len(blocks) - 1)
        x = right - width
        x -= x % 5
    top = y
    for name, layout in blocks:
        placed = assembly.place(name, layout, x, y)
        x = placed.bbox.x1 + GAP
        top = max(top, placed.bbox.y1)
    return top


def tie_source_to_body(assembly, block):
    """Metal 1 from a device's source rail down to its body tap."""
    _, source = assembly.port(block, "S")
    _, body = assembly.port(block, "B")
    bridge = Rect(source.x0, body.y1 - 10, source.x1, source.y0 + 10)
    assembly.layout.section(f"{block} source to body")
    assembly.layout.paint("m1", bridge)


def body_rail(assembly, blocks, ring_side):
    """Metal 1 joining the body taps of a row of devices and the group ring beside them."""
    taps = [assembly.port(block, "B")[1] for block in blocks]
    y0 = max(tap.y0 for tap in taps)
    y1 = min(tap.y1 for tap in taps)
    if y1 - y0 < rules.MET1_WIDTH:
        raise LayoutError("the body taps of the row do not line up")
    rail = Rect(ring_side.x0, y0, max(tap.x1 for tap in taps), y1)
    assembly.layout.section("body rail")
    assembly.layout.paint("m1", rail)


def draw_access(assembly, net, layer, x, y, allow=()):
    for shape_layer, shape in access_shapes(layer, x, y, allow[0] if allow else None):
        if shape_layer in ("m2", "m3"):
            assembly.claim(shape_layer, shape, net, allow)
        assembly.layout.paint(shape_layer, shape)


def spur_between(assembly, net, x, y_from, y_to):
    """A metal-3 spur from a metal-4 strap at y_from down or up to a track at y_to."""
    low, high = sorted((y_from, y_to))
    rect = Rect(x - SPUR // 2, low - VIA3_REACH, x + SPUR // 2, high + VIA3_REACH)
    assembly.claim("m3", rect, net)
    assembly.layout.paint("m3", rect)
    assembly.layout.paint("via3", square(x, y_from, rules.VIA3_SIZE))


def access_points(rect, track):
    """Candidate (x, y) on a port, along its long side; the y nearest the track first."""
    margin = 200
    step = 65
    if rect.width >= rect.height:
        y = (rect.y0 + rect.y1) // 2
        start, stop = rect.x0 + margin, rect.x1 - margin
        if stop < start:
            return [((rect.x0 + rect.x1) // 2 // 5 * 5, y // 5 * 5)]
        return [(x // 5 * 5, y // 5 * 5) for x in range(start, stop + 1, step)]
    x = (rect.x0 + rect.x1) // 2
    start, stop = rect.y0 + margin, rect.y1 - margin
    ys = list(range(start, stop + 1, step)) or [(rect.y0 + rect.y1) // 2]
    ys.sort(key=lambda y: abs(y - track))
    return [(x // 5 * 5, y // 5 * 5) for y in ys]


def center(rect):
    return (rect.x0 + rect.x1) // 2, (rect.y0 + rect.y1) // 2


def spur_line(x, y, track):
    """Metal 3 from a pad at y to a via3 on the track, past the via by its one-sided enclosure."""
    low, high = sorted((y, track))
    y0 = low - (VIA3_REACH if low == track else SPUR // 2)
    y1 = high + (VIA3_REACH if high == track else SPUR // 2)
    least = rules.MET3_AREA // SPUR + 10
    if y1 - y0 < least:
        grow = (least - (y1 - y0) + 9) // 10 * 5
        y0, y1 = y0 - grow, y1 + grow
    return Rect(x - SPUR // 2, y0, x + SPUR // 2, y1)


def jogged(layer, x, y, jog, port):
    """Shapes from a port at (x, y) to a metal-3 pad at (x + jog, y), the jog on metal 2."""
    if jog == 0:
        return access_shapes(layer, x, y, port)
    if layer != "m1":
        return None
    lower = [(lay, shape) for lay, shape in access_shapes("m1", x, y, port) if lay in ("m1", "via1")]
    y = center(dict(lower)["via1"])[1]
    half = rules.VIA2_SIZE // 2
    left, right = sorted((x, x + jog))
    stub = Rect(left - half - rules.MET2_ENCLOSE_VIA2_ONE_SIDE, y - half,
                right + half + rules.MET2_ENCLOSE_VIA2_ONE_SIDE, y + half)
    upper = [(lay, shape) for lay, shape in access_shapes("m2", x + jog, y) if lay != "m2"]
    return lower + [("m2", stub)] + upper


def spur(assembly, net, layer, rect, track, block, rightmost=False):
    """Take a port up to metal 3 and run a spur to its track; returns the spur's x."""
    allow = [rect] if layer == "m2" else []
    reasons = []
    for jog in JOGS:
        points = access_points(rect, track)
        if rightmost:
            points.reverse()
        for x, y in points:
            shapes = jogged(layer, x, y, jog, rect)
            if shapes is None:
                break
            pads = [(lay, shape) for lay, shape in shapes if lay in ("m2", "m3")]
            y = center([shape for lay, shape in shapes if lay == "m3"][0])[1]
            line = spur_line(x + jog, y, track)
            found = [assembly.clash(lay, shape, net, allow) for lay, shape in pads]
            found.append(assembly.clash("m3", line, net))
            if any(found):
                reasons += [reason for reason in found if reason][:1]
                continue
            for shape_layer, shape in shapes:
                if shape_layer in ("m2", "m3"):
                    assembly.claim(shape_layer, shape, net, allow)
                assembly.layout.paint(shape_layer, shape)
            assembly.claim("m3", line, net)
            assembly.layout.paint("m3", line)
            return x + jog
    found = "; ".join(dict.fromkeys(reasons[:3]))
    raise LayoutError(f"no room for a spur from {block} to {net}'s track: {found}")


def draw_track(assembly, net, xs, y, edge_x0=None, pin_depth=2000):
    """A metal-4 track at y over the spurs at xs, with a via3 on each.

    With edge_x0 given, the track runs on to that edge and ends in a pin there.
    """
    x_low = min(xs) - TRACK // 2 if edge_x0 is None else edge_x0
    x_high = max(xs) + TRACK // 2
    least = rules.MET4_AREA // TRACK + 10
    if x_high - x_low < least:
        x_high = x_low + least + (-(x_low + least)) % 5
    rect = Rect(x_low, y - TRACK // 2, x_high, y + TRACK // 2)
    assembly.claim("m4", rect, net)
    assembly.layout.section(f"{net} track")
    assembly.layout.paint("m4", rect)
    for x in xs:
        for layer, shape in track_via_shapes(x, y):
            assembly.layout.paint(layer, shape)
    if edge_x0 is not None:
        assembly.layout.port(net, "m4", Rect(edge_x0, rect.y0, edge_x0 + pin_depth, rect.y1))
    return rect
