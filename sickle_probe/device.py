"""Lone devices: a MOSFET on its own body tap, and one res_xhigh_po_0p35 bar."""

import math

from . import rules
from .divider import HEAD, SHORTEST, VIA, WIDTH
from .geometry import Layout, LayoutError, Rect, bounding
from .guard_ring import TAP_WIDTH, tap_strip
from .mos import count, device_limits, finger_row, to_nm

RAIL = rules.VIA1_SIZE + 2 * rules.MET1_ENCLOSE_VIA1_ONE_SIDE   # a drawn via1 lands on a rail


def farthest_from_tap(diffusion, tap):
    """Largest distance (nm) from a point of the diffusion to the tap; a corner, as both are boxes."""
    worst = 0
    for x in (diffusion.x0, diffusion.x1):
        for y in (diffusion.y0, diffusion.y1):
            dx = max(tap.x0 - x, 0, x - tap.x1)
            dy = max(tap.y0 - y, 0, y - tap.y1)
            worst = max(worst, math.hypot(dx, dy))
    return worst


def mos_device(name, device, width_um, length_um, fingers=1):
    """One device of total width width_um over the given fingers, ports D, G, S and B.

    The source rail runs under the gate bar and the drain rail over the row.
    The body tap runs under the source rail and is kept apart from it, so the
    source can sit on a net other than the body.
    """
    limits = device_limits(device)
    fingers = count(fingers, "fingers")
    total = to_nm(width_um, "width")
    finger, rest = divmod(total, fingers)
    if rest or finger % rules.GRID:
        raise LayoutError(f"width {width_um} um over {fingers} fingers is off the {rules.GRID} nm grid")
    row = finger_row(name, device, finger / 1000, length_um, fingers)
    layout = row.layout
    channel = limits["channel"]

    # GATE CONTACT OF A LONE SHORT FINGER
    # finger_row draws the bar contact only as wide as the gates, so one
    # finger under 0.17 um gets a contact under licon.1, for which Magic
    # writes no cut and the gate floats. It is widened about the gate here.
    contact = layout.on("pc")[0]
    if contact.width < rules.LICON_SIZE:
        grow = math.ceil((rules.LICON_SIZE - contact.width) / (2 * rules.GRID)) * rules.GRID
        contact = contact.grown(grow, 0)
        layout.section("gate contact widened to licon.1")
        layout.paint("poly", contact.grown(rules.POLY_ENCLOSE_LICON_ONE_SIDE, rules.POLY_ENCLOSE_LICON))
        layout.paint("pc", contact)
        layout.paint("li", Rect(row.gate_bar.x0, row.gate_bar.y0,
                                contact.x1 + rules.LI_ENCLOSE_LICON_ONE_SIDE, row.gate_bar.y1))

    x0 = row.columns[0].x0
    x1 = row.columns[-1].x1

    # SOURCE RAIL
    # The rail clears the drain columns' lower ends by m1.2. The gate pad
    # beside it is m1.2 left of the first column, so the rail can start there.
    rail_y1 = min(column.y0 for column in row.columns) - rules.MET1_SPACING
    layout.section("source rail")
    source_rail = layout.paint("m1", Rect(x0, rail_y1 - RAIL, x1, rail_y1))
    for column in row.columns[0::2]:
        layout.paint("m1", Rect(column.x0, source_rail.y0, column.x1, column.y1))

    # DRAIN RAIL
    rail_y0 = max(column.y1 for column in row.columns) + rules.MET1_SPACING
    layout.section("drain rail")
    drain_rail = layout.paint("m1", Rect(x0, rail_y0, x1, rail_y0 + RAIL))
    for column in row.columns[1::2]:
        layout.paint("m1", Rect(column.x0, column.y0, column.x1, drain_rail.y1))

    # BODY TAP
    # The tap of an NMOS is p diffusion, so the poly contacts keep licon.9
    # plus psdm.5a from it as well.
    contact_gap = rules.POLY_LICON_TO_DIFF
    if channel == "n":
        contact_gap = max(contact_gap, rules.POLY_LICON_TO_PSDM + rules.PSDM_ENCLOSE_DIFF)
    tap_y1 = min(min(r.y0 for r in layout.on("poly")) - rules.POLY_TO_TAP,
                 min(r.y0 for r in layout.on("pc")) - contact_gap,
                 min(r.y0 for r in layout.on("li")) - rules.LI_SPACING,
                 min(r.y0 for r in layout.on("m1")) - rules.MET1_SPACING,
                 row.diffusion.y0 - rules.DIFFTAP_SPACING)
    extent = layout.bbox()
    tap = Rect(extent.x0, tap_y1 - TAP_WIDTH, extent.x1, tap_y1)
    reach = farthest_from_tap(row.diffusion, tap)
    if reach > rules.DIFF_TO_TAP_MAX:
        raise LayoutError(f"{device} finger width {finger / 1000:g} um leaves diffusion "
                          f"{reach / 1000:g} um from the body tap, past LU.2/LU.3 "
                          f"({rules.DIFF_TO_TAP_MAX / 1000:g} um); use more fingers")
    layout.section("body tap")
    body = tap_strip(layout, channel, tap)

    # WELL
    if channel == "p":
        layout.section("n-well")
        layout.paint("nwell", bounding([row.diffusion.grown(rules.NWELL_ENCLOSE_PDIFF),
                                        tap.grown(rules.NWELL_ENCLOSE_NTAP)]))

    layout.port("D", "m1", drain_rail)
    layout.port("G", "m1", row.gate_pad)
    layout.port("S", "m1", source_rail)
    layout.port("B", "m1", body)
    return layout


def resistor_bar(name, length_um):
    """One bar of model length length_um, heads P (bottom) and M (top), a p-tap SUB past M.

    The tap sits past the end of the bar. Magic grows a lone bar's urpm to
    1.27 um across, to within 20 nm of a tap at poly.9 beside the bar, but
    only 0.2 um past its ends.
    """
    length = to_nm(length_um, "length")
    if length < SHORTEST:
        raise LayoutError(f"length {length_um} um is below {SHORTEST / 1000} um, the model's "
                          f"{rules.XHRPOLY_MIN_LENGTH / 1000} um with a body no shorter than it is wide")
    body = length - 2 * rules.XHRPOLY_L_PAST_BODY
    layout = Layout(name)

    # BAR
    layout.section(f"res_xhigh_po_0p35 bar, l = {length_um} um")
    bottom = layout.paint("xpc", Rect(0, 0, WIDTH, HEAD))
    layout.paint("uhrpoly", Rect(0, bottom.y1, WIDTH, bottom.y1 + body))
    top = layout.paint("xpc", Rect(0, bottom.y1 + body, WIDTH, bottom.y1 + body + HEAD))
    layout.devices[name] = Rect(0, bottom.y0, WIDTH, top.y1)

    # HEAD CONTACTS
    center = WIDTH // 2
    inset = rules.MET1_ENCLOSE_MCON_ONE_SIDE
    pads = []
    for head in (bottom, top):
        layout.section("head contact")
        layout.paint("mcon", Rect(center - rules.MCON_SIZE // 2, head.y0 + inset,
                                  center + rules.MCON_SIZE // 2, head.y1 - inset))
        pads.append(layout.paint("m1", Rect(center - VIA // 2, head.y0, center + VIA // 2, head.y1)))

    # SUBSTRATE TAP
    tap_y0 = top.y1 + rules.PRES_TO_DIFF
    layout.section("substrate tap")
    sub = tap_strip(layout, "n", Rect(center - TAP_WIDTH // 2, tap_y0,
                                      center + TAP_WIDTH - TAP_WIDTH // 2, tap_y0 + TAP_WIDTH))

    layout.port("P", "m1", pads[0])
    layout.port("M", "m1", pads[1])
    layout.port("SUB", "m1", sub)
    return layout
