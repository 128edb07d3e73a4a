import re

import pytest

from sickle_probe import rules
from sickle_probe.geometry import Layout, LayoutError, Rect
from sickle_probe.magic import emit_tcl
from sickle_probe.route import (MIN_AREA, MIN_WIDTH, ROUTE_LAYERS, route, strap_width_nm,
                                via_count, via_stack, wire_resistance_ohm)

from tcl_shapes import painted_on

L_POINTS = [(0, 0), (5000, 0), (5000, 4000)]

def inside(inner, outer):
    return outer.x0 <= inner.x0 and outer.y0 <= inner.y0 and inner.x1 <= outer.x1 and inner.y1 <= outer.y1


def route_layout(label):
    layout = Layout("route_l")
    route(layout, "OUT", L_POINTS, ["m1", "m2"], label=label)
    return layout


# LIMITS
@pytest.mark.parametrize("layer", ROUTE_LAYERS)
def test_width_at_and_under_minimum(layer):
    least = MIN_WIDTH[layer]
    route(Layout("wide"), "N", L_POINTS[:2], layer, least)
    with pytest.raises(LayoutError, match=f"{least - 5} nm on {layer} is under the {least} nm minimum"):
        route(Layout("narrow"), "N", L_POINTS[:2], layer, least - 5)


def test_diagonal_segment_is_refused():
    with pytest.raises(LayoutError, match=r"\(0, 0\) to \(500, 500\) is not Manhattan"):
        route(Layout("diagonal"), "N", [(0, 0), (500, 500)], "m1")


def test_off_grid_point_is_refused():
    with pytest.raises(LayoutError, match=r"\(1002, 0\) is off the 5 nm grid"):
        route(Layout("off_grid"), "N", [(0, 0), (1002, 0)], "m1")


def test_single_point_is_refused():
    with pytest.raises(LayoutError, match="at least two points"):
        route(Layout("point"), "N", [(0, 0)], "m1")


@pytest.mark.parametrize("layer", ["li", "m5", "metal1"])
def test_unknown_route_layer_is_refused(layer):
    with pytest.raises(LayoutError, match=f"unknown route layer '{layer}'"):
        route(Layout("layer"), "N", L_POINTS, layer)


# CURRENT
@pytest.mark.parametrize("layer, current_ma, width", [
    ("m1", 2.7999, 1000), ("m1", 2.8, 1000), ("m1", 2.8001, 1010),
    ("m1", 2.8281, 1020), ("m1", 2.828, 1010),
    ("m3", 6.8001, 1010), ("m3", 6.8, 1000), ("m3", 6.7999, 1000),
    ("m1", 0.392, 140), ("m1", 0.3921, 150), ("m1", 0.001, 140),
    ("m4", 2.04, 300), ("m4", 2.0401, 310),
])
def test_strap_width_rounds_up_to_the_next_step(layer, current_ma, width):
    assert strap_width_nm(layer, current_ma) == width


@pytest.mark.parametrize("lower, upper, limit", [
    ("li", "m1", rules.MCON_DC_CURRENT), ("m1", "m2", rules.VIA1_DC_CURRENT),
    ("m2", "m3", rules.VIA2_DC_CURRENT), ("m3", "m4", rules.VIA3_DC_CURRENT),
])
def test_via_count_past_one_cut(lower, upper, limit):
    assert via_count(lower, upper, limit) == 1
    assert via_count(lower, upper, limit + 0.0001) == 2


def test_stack_count_is_set_by_its_weakest_via():
    assert via_count("m3", "m1", 0.3) == 2


def test_wire_resistance_from_sheet():
    assert wire_resistance_ohm("m1", 10000, 500) == pytest.approx(20 * rules.MET1_SHEET)


# VIA STACKS
def test_layer_change_puts_cuts_inside_both_metals():
    layout = Layout("corner")
    route(layout, "OUT", L_POINTS, ["m1", "m2"])
    tcl = emit_tcl(layout)
    cuts = painted_on(tcl, "via1")
    assert cuts
    assert any(c.x0 <= 5000 <= c.x1 and c.y0 <= 0 <= c.y1 for c in cuts)
    for cut in cuts:
        assert any(inside(cut.grown(rules.MET1_ENCLOSE_VIA1_ONE_SIDE), m) for m in painted_on(tcl, "m1"))
        assert any(inside(cut.grown(rules.MET2_ENCLOSE_VIA1_ONE_SIDE), m) for m in painted_on(tcl, "m2"))


@pytest.mark.parametrize("cover", [Rect(0, 0, 10, 10), Rect(0, 0, 300, 300), Rect(0, 0, 2000, 600)])
def test_stack_pads_meet_width_and_area(cover):
    layout = Layout("stack")
    stack = via_stack(layout, "li", "m4", cover)
    for layer, pad in stack.pads.items():
        assert min(pad.width, pad.height) >= MIN_WIDTH[layer], layer
        assert pad.width * pad.height >= MIN_AREA[layer], layer
    for layer, cuts in stack.cuts.items():
        assert cuts and len(painted_on(emit_tcl(layout), layer)) == len(cuts)


def test_stack_on_a_current_route_holds_enough_cuts():
    result = route(Layout("feed"), "VIN", L_POINTS, ["m3", "m4"], current_ma=5)
    assert len(result.stacks[0].cuts["via3"]) >= via_count("m3", "m4", 5)
    assert result.wires[0][1].height == strap_width_nm("m3", 5)


def test_port_only_when_asked():
    assert re.findall(r"label (\w+) c m1", emit_tcl(route_layout(label=True))) == ["OUT"]
    assert "label" not in emit_tcl(route_layout(label=False))
