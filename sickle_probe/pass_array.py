"""Pass device: one row of interdigitated pfet_01v8 fingers between a source and a drain rail."""

from . import rules
from .geometry import LayoutError, Rect
from .guard_ring import TAP_WIDTH, draw_ring, tap_strip
from .mos import count, finger_row, to_nm


def draw_pass_array(name, fingers, width_um, length_um=0.15, rail_um=0.5, device="pfet_01v8"):
    """Returns the layout and its source rail, drain rail and gate pad.

    Columns alternate source and drain from the left, so an even finger
    count puts sources at both ends. The source rail sits on an n-tap strip,
    which ties the well to the source.
    """
    fingers = count(fingers, "fingers")
    rail = to_nm(rail_um, "rail width")
    if rail < rules.MET1_WIDTH:
        raise LayoutError(f"rail width {rail_um} um is below m1.1")
    row = finger_row(name, device, width_um, length_um, fingers)
    layout = row.layout
    sources = row.columns[0::2]
    drains = row.columns[1::2]
    x0 = row.columns[0].x0
    x1 = row.columns[-1].x1

    # SOURCE RAIL ON THE WELL TAP
    bar_poly_y0 = min(r.y0 for r in layout.on("poly"))
    tap_y1 = min(bar_poly_y0 - rules.POLY_TO_TAP,
                 row.gate_bar.y0 - max(rules.POLY_LICON_TO_DIFF, rules.LI_SPACING),
                 row.gate_pad.y0 - rules.MET1_SPACING)
    tap = Rect(row.diffusion.x0, tap_y1 - max(TAP_WIDTH, rail), row.diffusion.x1, tap_y1)
    layout.section("source rail on the well tap")
    source_rail = tap_strip(layout, "p", tap)
    for column in sources:
        layout.paint("m1", Rect(column.x0, tap.y1 - rules.MET1_WIDTH, column.x1, column.y1))

    # DRAIN RAIL
    layout.section("drain rail")
    rail_y0 = max(c.y1 for c in row.columns) + rules.MET1_SPACING
    drain_rail = layout.paint("m1", Rect(x0, rail_y0, x1, rail_y0 + rail))
    for column in drains:
        layout.paint("m1", Rect(column.x0, column.y0, column.x1, rail_y0 + rules.MET1_WIDTH))

    # WELL
    layout.section("n-well")
    wells = layout.on("pdiff", "nsubdiff")
    layout.paint("nwell", Rect(min(r.x0 for r in wells), min(r.y0 for r in wells),
                               max(r.x1 for r in wells), max(r.y1 for r in wells))
                 .grown(rules.NWELL_ENCLOSE_PDIFF))
    return layout, source_rail, drain_rail, row.gate_pad


def pass_array(name, fingers, width_um, length_um=0.15, rail_um=0.5):
    layout, source, drain, gate = draw_pass_array(name, fingers, width_um, length_um, rail_um)
    layout.port("D", "m1", drain)
    layout.port("G", "m1", gate)
    layout.port("S", "m1", source)
    return layout


def pass_array_in_ring(name, fingers, width_um, length_um=0.15, rail_um=0.5):
    """The pass array inside a closed n-well ring, the ring strapped to the source rail."""
    layout, source, drain, gate = draw_pass_array(name, fingers, width_um, length_um, rail_um)
    parts = [r for layer, r in layout.shapes if layer != "nwell"]
    inner = Rect(min(r.x0 for r in parts), min(r.y0 for r in parts),
                 max(r.x1 for r in parts), max(r.y1 for r in parts)).grown(rules.DIFFTAP_SPACING)
    ring = draw_ring(layout, "nwell", inner)
    layout.section("ring to source rail")
    layout.paint("m1", Rect(source.x0, ring[0].y1 - rules.MET1_WIDTH, source.x1, source.y0 + rules.MET1_WIDTH))
    layout.port("D", "m1", drain)
    layout.port("G", "m1", gate)
    layout.port("S", "m1", source)
    return layout
