import re

import pytest

from sickle_probe import library, rules
from sickle_probe.divider import check_centroids, divider, plan_divider
from sickle_probe.geometry import LayoutError
from sickle_probe.magic import emit_tcl

from tcl_shapes import overlaps, painted_on

SMALL = dict(upper=(2, 2), lower=(2, 2), length_um=8, pattern=["ULLU", "LUUL"])


def small(**changes):
    return divider("divider_test", **(SMALL | changes))


# LIMITS
def test_shortest_length_is_drawn():
    small(length_um=0.51)


@pytest.mark.parametrize("length", [0.505, 0.5])
def test_length_just_below_shortest_is_refused(length):
    with pytest.raises(LayoutError, match=f"unit length {length} um is below 0.51 um"):
        small(length_um=length)


@pytest.mark.parametrize("width", [0.345, 0.355, 0.69])
def test_width_other_than_the_0p35_body_is_refused(width):
    small(width_um=0.35)
    with pytest.raises(LayoutError, match="not the 0p35 model"):
        small(width_um=width)


def test_counts_of_one_are_drawn():
    divider("one_string", upper=(1, 2), lower=(1, 2), length_um=8, pattern="ULLU")
    divider("one_unit", upper=(2, 1), lower=(2, 1), length_um=8, pattern="ULLU")


@pytest.mark.parametrize("half", ["upper", "lower"])
@pytest.mark.parametrize("value", [(0, 2), (2, 0)])
def test_zero_counts_are_refused(half, value):
    with pytest.raises(LayoutError, match="must be at least 1"):
        small(**{half: value})


# GARBLED AND MISSING PARAMETERS
@pytest.mark.parametrize("value", ["8", None, float("nan"), -8, 8.0001, True])
def test_garbled_length_is_refused(value):
    with pytest.raises(LayoutError):
        small(length_um=value)


@pytest.mark.parametrize("value", [(2.5, 2), ("2", 2), (2,), None, 4, (2, 2, 2), (True, 2)])
def test_garbled_counts_are_refused(value):
    with pytest.raises(LayoutError):
        small(upper=value)


@pytest.mark.parametrize("pattern", [None, [], "", "ULXU", ["ULLU", "LUL"], [4], ["ULLU", None]])
def test_garbled_pattern_is_refused(pattern):
    with pytest.raises(LayoutError, match="pattern"):
        small(pattern=pattern)


def test_missing_parameter_is_refused():
    with pytest.raises(TypeError):
        divider("divider_test", upper=(2, 2), lower=(2, 2), length_um=8)


@pytest.mark.parametrize("pattern", [["ULLU", "LUU"], ["ULU", "LUL"], ["ULLUD", "LUULU"]])
def test_pattern_that_breaks_strings_is_refused(pattern):
    with pytest.raises(LayoutError, match="pattern"):
        small(pattern=pattern)


# CENTROIDS
def test_common_centroid_interleave_is_accepted():
    small(pattern=["ULLU", "LUUL"])
    divider("ratio", upper=(2, 2), lower=(1, 2), length_um=8, pattern="UULLUU")


@pytest.mark.parametrize("pattern", [["UULL", "UULL"], ["LLUU", "LLUU"], ["UUUU", "LLLL"], ["LLLL", "UUUU"]])
def test_unequal_centroids_are_refused_in_both_orders(pattern):
    with pytest.raises(LayoutError, match="not common-centroid"):
        small(pattern=pattern)


@pytest.mark.parametrize("first, second", [("U", "L"), ("L", "U")])
def test_centroid_check_on_positions_in_both_orders(first, second):
    check_centroids([(first, 0, 0), (second, 700, 0), (second, 1400, 0), (first, 2100, 0)])
    with pytest.raises(LayoutError, match="not common-centroid"):
        check_centroids([(first, 0, 0), (first, 700, 0), (second, 1400, 0), (second, 2100, 0)])


# DRAWN TCL
@pytest.mark.parametrize("cell", list(library.DIVIDERS))
def test_one_body_per_unit(cell):
    size = library.DIVIDERS[cell]
    plan = plan_divider(**size)
    tcl = emit_tcl(library.draw(cell))
    bodies = painted_on(tcl, "uhrpoly")
    units = size["upper"][0] * size["upper"][1] + size["lower"][0] * size["lower"][1]
    dummies = sum(unit.half == "D" for unit in plan.units)
    assert len(bodies) == units + dummies
    assert {body.width for body in bodies} == {rules.XHRPOLY_WIDTH}
    # Magic extracts l as the body plus 0.08 um into each head.
    assert {body.height for body in bodies} == {round(size["length_um"] * 1000) - 160}


@pytest.mark.parametrize("cell", list(library.DIVIDERS))
def test_dummy_at_both_ends_of_every_row(cell):
    tcl = emit_tcl(library.draw(cell))
    bodies = painted_on(tcl, "uhrpoly")
    heads = painted_on(tcl, "xpc")
    contacts = painted_on(tcl, "mcon")
    straps = painted_on(tcl, "li")
    rows = {}
    for body in bodies:
        rows.setdefault(body.y0, []).append(body)
    assert len(rows) == len(library.DIVIDERS[cell]["pattern"])
    for row in rows.values():
        row.sort(key=lambda body: body.x0)
        for index, body in enumerate(row):
            ends = [head for head in heads if head.x0 == body.x0 and head.y1 >= body.y0 and head.y0 <= body.y1]
            assert len(ends) == 2
            contacted = [head for head in ends if any(overlaps(head, cut) for cut in contacts)]
            if index in (0, len(row) - 1):
                assert not contacted
                assert all(any(strap.y0 == head.y0 and (strap.x1 == head.x0 or strap.x0 == head.x1)
                               for strap in straps) for head in ends)


def test_ports_are_labelled_on_metal():
    tcl = emit_tcl(small())
    assert re.findall(r"label (\w+) c m1", tcl) == ["TOP", "TAP", "BOT", "SUB"]
