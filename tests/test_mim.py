import math
import re

import pytest

from sickle_probe import library, rules
from sickle_probe.geometry import LayoutError
from sickle_probe.magic import emit_tcl
from sickle_probe.mim_cap import mim_cap

from tcl_shapes import overlaps, painted_on


def painted(layout, layer):
    return painted_on(emit_tcl(layout), layer)


def inside(inner, outer, margin=0):
    return (inner.x0 - outer.x0 >= margin and inner.y0 - outer.y0 >= margin
            and outer.x1 - inner.x1 >= margin and outer.y1 - inner.y1 >= margin)


# UNIT SIZE AT CAPM.1
@pytest.mark.parametrize("width, length", [(1, 1), (1, 20), (20, 1)])
def test_unit_at_capm1_is_drawn(width, length):
    assert len(painted(mim_cap("edge", 1, 1, width, length), "mimcap")) == 1


@pytest.mark.parametrize("width, length, side", [(0.995, 1, "width"), (1, 0.995, "length"),
                                                 (0.995, 20, "width"), (20, 0.995, "length")])
def test_unit_just_under_capm1_is_refused(width, length, side):
    with pytest.raises(LayoutError, match=f"unit {side} 0.995 um is below capm.1"):
        mim_cap("small", 1, 1, width, length)


# GARBLED AND MISSING PARAMETERS
@pytest.mark.parametrize("value", [0, -1, 1.5, "2", None, True])
@pytest.mark.parametrize("which", ["rows", "columns"])
def test_garbled_count_is_refused(which, value):
    sizes = {"rows": 1, "columns": 1, which: value}
    with pytest.raises(LayoutError, match=which):
        mim_cap("garbled", width_um=8, length_um=8, **sizes)


@pytest.mark.parametrize("value", [0, -8, 8.0025, "8", None, math.nan, math.inf, False])
@pytest.mark.parametrize("which", ["width_um", "length_um"])
def test_garbled_size_is_refused(which, value):
    sizes = {"width_um": 8, "length_um": 8, which: value}
    with pytest.raises(LayoutError, match="unit (width|length)"):
        mim_cap("garbled", 1, 1, **sizes)


@pytest.mark.parametrize("missing", ["rows", "columns", "width_um", "length_um"])
def test_missing_parameter_is_refused(missing):
    arguments = {"rows": 1, "columns": 1, "width_um": 8, "length_um": 8}
    del arguments[missing]
    with pytest.raises(TypeError, match=missing):
        mim_cap("missing", **arguments)


# DRAWN TCL
# An 8 um side holds 19 contacts and a 5 um side 12, at a 0.4 um pitch inside 0.08 um of plate.
@pytest.mark.parametrize("rows, columns, width, length, per_unit", [
    (2, 3, 8, 5, 19 * 12),
    (3, 2, 5, 8, 12 * 19),
    (1, 1, 1, 1, 2 * 2),
    (2, 2, 17.5, 17.5, 43 * 43),
])
def test_unit_and_contact_counts(rows, columns, width, length, per_unit):
    layout = mim_cap("counts", rows, columns, width, length)
    plates = painted(layout, "mimcap")
    contacts = painted(layout, "mimcc")
    assert len(plates) == rows * columns
    assert len(contacts) == rows * columns * per_unit
    for plate in plates:
        assert (plate.width, plate.height) == (round(width * 1000), round(length * 1000))
        held = [c for c in contacts if overlaps(c, plate)]
        assert len(held) == per_unit
        assert all(inside(c, plate, rules.MIMCAP_ENCLOSE_MIMCC) for c in held)


def test_units_are_spaced_by_capm2a():
    plates = painted(mim_cap("pitch", 2, 2, 4, 3), "mimcap")
    xs = sorted({p.x0 for p in plates})
    ys = sorted({p.y0 for p in plates})
    assert xs[1] - xs[0] == 4000 + rules.MIMCAP_SPACING
    assert ys[1] - ys[0] == 3000 + rules.MIMCAP_SPACING


@pytest.mark.parametrize("name", ["mim_cap_cc", "mim_cap_small"])
def test_only_the_bottom_plate_is_metal3(name):
    layout = library.draw(name)
    plates = painted(layout, "mimcap")
    metal3 = painted(layout, "m3")
    assert len(metal3) == 1
    assert all(inside(plate, metal3[0], rules.MET3_ENCLOSE_MIMCAP) for plate in plates)
    for layer in ("via2", "via3", "m3c", "m2"):
        assert not painted(layout, layer), layer


def test_ports_are_top_on_metal4_and_bottom_on_metal3():
    tcl = emit_tcl(mim_cap("ports", 1, 2, 8, 8))
    assert re.findall(r"label (\w+) c (\w+)", tcl) == [("TOP", "m4"), ("BOT", "m3")]
