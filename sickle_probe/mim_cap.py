from . import rules
from .geometry import Layout, LayoutError, Rect, bounding
from .mos import count, to_nm

CONTACT_PITCH = rules.MIMCC_SIZE + rules.MIMCC_SPACING


def contact_rows(low, high):
    """Lower edges of the mimcc squares that fit between low and high, centred."""
    room = high - low - 2 * rules.MIMCAP_ENCLOSE_MIMCC
    number = (room + rules.MIMCC_SPACING) // CONTACT_PITCH
    span = number * CONTACT_PITCH - rules.MIMCC_SPACING
    start = low + rules.MIMCAP_ENCLOSE_MIMCC + (room - span) // 2 // rules.GRID * rules.GRID
    return [start + index * CONTACT_PITCH for index in range(number)]


def contact_array(plate):
    return [Rect(x, y, x + rules.MIMCC_SIZE, y + rules.MIMCC_SIZE)
            for y in contact_rows(plate.y0, plate.y1)
            for x in contact_rows(plate.x0, plate.x1)]


def mim_cap(name, rows, columns, width_um, length_um):
    """An array of cap_mim_m3_1 units on one metal-3 bottom plate, top plates joined in metal 4.

    Units are width_um across and length_um high, spaced by capm.2a. BOT is
    labelled on the bottom plate's left edge, outside the units.
    """
    rows = count(rows, "rows")
    columns = count(columns, "columns")
    width = to_nm(width_um, "unit width")
    length = to_nm(length_um, "unit length")
    for size, what in ((width, "width"), (length, "length")):
        if size < rules.MIMCAP_WIDTH:
            raise LayoutError(f"unit {what} {size / 1000} um is below capm.1 "
                              f"({rules.MIMCAP_WIDTH / 1000} um)")

    pitch_x = width + rules.MIMCAP_SPACING
    pitch_y = length + rules.MIMCAP_SPACING
    plates = [[Rect(column * pitch_x, row * pitch_y, column * pitch_x + width, row * pitch_y + length)
               for column in range(columns)] for row in range(rows)]
    layout = Layout(name)

    # BOTTOM PLATE
    # One metal-3 sheet under every unit keeps capm.11 and the deck's capm.2b
    # clear between units, and leaves no other metal 3 near a top plate.
    layout.section("metal-3 bottom plate")
    bottom = layout.paint("m3", bounding(p for line in plates for p in line).grown(rules.MET3_ENCLOSE_MIMCAP))

    # UNITS
    for row, line in enumerate(plates):
        for column, plate in enumerate(line):
            layout.section(f"unit row {row} column {column}")
            layout.paint("mimcap", plate)
            for contact in contact_array(plate):
                layout.paint("mimcc", contact)

    # TOP PLATES
    # One metal-4 sheet joins the top plates. Narrower straps across the
    # 0.84 um gap break met4.5a, because both ends sit within 0.4 um of a
    # plate wider than 3 um.
    layout.section("metal-4 sheet over the top plates")
    top = layout.paint("m4", bounding(p for line in plates for p in line))

    layout.port("TOP", "m4", top)
    layout.port("BOT", "m3", Rect(bottom.x0, bottom.y0, bottom.x0 + rules.MET3_ENCLOSE_MIMCAP, bottom.y1))
    return layout
