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
