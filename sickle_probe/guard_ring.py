"""Tap strips and closed guard rings of n-tap in n-well or p-tap."""

from . import rules
from .geometry import Layout, LayoutError, Rect, Ring
from .mos import MAGIC_TYPES, to_nm

TAP_WIDTH = rules.LICON_SIZE + 2 * rules.TAP_ENCLOSE_LICON_ONE_SIDE


def tap_strip(layout, channel, rect):
    """One tap of contacts, li1 and metal 1 over the whole rect; returns the metal."""
    kinds = MAGIC_TYPES[channel]
    if min(rect.width, rect.height) < TAP_WIDTH:
        raise LayoutError(f"tap strip {rect} is narrower than {TAP_WIDTH} nm")
    layout.paint(kinds["tap"], rect)
    cut = rect.grown(-rules.TAP_ENCLOSE_LICON_ONE_SIDE)
    layout.paint(kinds["tap_contact"], cut)
    layout.paint("li", rect)
    layout.paint("mcon", cut)
    return layout.paint("m1", rect)


def ring_sides(inner, width):
    """Bottom, top, left and right strips of a ring whose inside edge is the inner box."""
    return [
        Rect(inner.x0 - width, inner.y0 - width, inner.x1 + width, inner.y0),
        Rect(inner.x0 - width, inner.y1, inner.x1 + width, inner.y1 + width),
        Rect(inner.x0 - width, inner.y0, inner.x0, inner.y1),
        Rect(inner.x1, inner.y0, inner.x1 + width, inner.y1),
    ]


def inside(rect, box):
    return box.x0 <= rect.x0 and box.y0 <= rect.y0 and rect.x1 <= box.x1 and rect.y1 <= box.y1


def draw_ring(layout, kind, inner, width=TAP_WIDTH, name=None):
    """Paint a closed ring around inner; returns the metal-1 strips, bottom first.

    The ring is recorded under name with every device already drawn inside it.
    """
    if kind not in ("nwell", "ptap"):
        raise LayoutError(f"guard ring kind must be nwell or ptap, got {kind!r}")
    name = name or f"{kind}_ring"
    if any(ring.name == name for ring in layout.rings):
        name = f"{name}_{len(layout.rings)}"
    enclosed = [device for device, rect in layout.devices.items() if inside(rect, inner)]
    layout.rings.append(Ring(name, kind, inner, enclosed))
    channel = "p" if kind == "nwell" else "n"
    metal = []
    for side, strip in zip(("bottom", "top", "left", "right"), ring_sides(inner, width)):
        layout.section(f"{kind} ring, {side}")
        metal.append(tap_strip(layout, channel, strip))
    if kind == "nwell":
        outer = inner.grown(width)
        layout.section("n-well under the ring and inside it")
        layout.paint("nwell", outer.grown(rules.NWELL_ENCLOSE_NTAP))
    return metal


def guard_ring(name, kind, inner_width_um, inner_height_um, tap_width_um=TAP_WIDTH / 1000):
    """A lone ring around an empty inner box with its lower-left corner at the origin."""
    inner = Rect(0, 0, to_nm(inner_width_um, "inner width"), to_nm(inner_height_um, "inner height"))
    width = to_nm(tap_width_um, "tap width")
    if width < TAP_WIDTH:
        raise LayoutError(f"tap width {tap_width_um} um is below {TAP_WIDTH / 1000} um, "
                          "the contact and its tap enclosure")
    if kind == "nwell":
        least = rules.NWELL_WIDTH
        if min(inner.width, inner.height) + 2 * width < least:
            raise LayoutError(f"n-well ring is narrower than nwell.1 ({least / 1000} um)")
    layout = Layout(name)
    metal = draw_ring(layout, kind, inner, width)
    layout.port("NW" if kind == "nwell" else "SUB", "m1", metal[0])
    return layout
