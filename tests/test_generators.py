import re

import pytest

from sickle_probe import library, rules
from sickle_probe.geometry import LayoutError, Rect
from sickle_probe.guard_ring import TAP_WIDTH, guard_ring
from sickle_probe.magic import emit_tcl
from sickle_probe.mos import finger_row
from sickle_probe.pass_array import pass_array

from tcl_shapes import painted


def gates_over_diffusion(tcl, diffusion_layer):
    shapes = painted(tcl)
    diffusion = [r for layer, r in shapes if layer == diffusion_layer]
    assert len(diffusion) == 1
    d = diffusion[0]
    return [r for layer, r in shapes
            if layer == "poly" and r.x0 > d.x0 and r.x1 < d.x1 and r.y0 < d.y0 and r.y1 > d.y1]


# SIZES AT THE KIT LIMITS
def test_width_at_minimum_is_drawn():
    row = finger_row("w_min", "pfet_01v8", 0.42, 0.15, 2)
    assert row.width == 420


def test_width_just_below_minimum_is_refused():
    with pytest.raises(LayoutError, match="below the kit minimum 0.42 um"):
        finger_row("w_low", "pfet_01v8", 0.415, 0.15, 2)


def test_length_just_below_minimum_is_refused():
    finger_row("l_min", "pfet_01v8_lvt", 1, 0.35, 1)
    with pytest.raises(LayoutError, match="gate length 0.345 um is below"):
        finger_row("l_low", "pfet_01v8_lvt", 1, 0.345, 1)


def test_zero_fingers_is_refused():
    with pytest.raises(LayoutError, match="fingers must be at least 1"):
        pass_array("zero", fingers=0, width_um=5)


@pytest.mark.parametrize("value", ["5", None, float("nan"), -5, 5.0001, True])
def test_garbled_width_is_refused(value):
    with pytest.raises(LayoutError):
        pass_array("garbled", fingers=4, width_um=value)


@pytest.mark.parametrize("value", [2.5, "4", None])
def test_garbled_finger_count_is_refused(value):
    with pytest.raises(LayoutError, match="whole number"):
        pass_array("garbled", fingers=value, width_um=5)


def test_unknown_device_is_refused():
    with pytest.raises(LayoutError, match="unknown device 'nokit_pfet'"):
        finger_row("odd", "nokit_pfet", 1, 0.15, 1)


# DRAWN TCL
@pytest.mark.parametrize("fingers", [1, 4, 7, 16])
def test_tcl_draws_one_gate_per_finger(fingers):
    tcl = emit_tcl(pass_array("rows", fingers=fingers, width_um=5))
    assert len(gates_over_diffusion(tcl, "pdiff")) == fingers


def test_lvt_gates_are_marked():
    tcl = emit_tcl(finger_row("lvt", "nfet_01v8_lvt", 1, 0.15, 3).layout)
    assert len(gates_over_diffusion(tcl, "ndiff")) == 3
    assert tcl.count("paint nfetlvt") == 3


def test_pass_array_ports_and_well():
    tcl = emit_tcl(pass_array("ports", fingers=4, width_um=2))
    assert re.findall(r"label (\w+) c m1", tcl) == ["D", "G", "S"]
    shapes = painted(tcl)
    well = [r for layer, r in shapes if layer == "nwell"][0]
    diffusion = [r for layer, r in shapes if layer == "pdiff"][0]
    assert diffusion.x0 - well.x0 == rules.NWELL_ENCLOSE_PDIFF


def test_every_library_cell_draws():
    for name in library.CELLS:
        layout = library.draw(name)
        assert layout.ports, name


def test_unknown_cell_is_refused():
    with pytest.raises(KeyError, match="no cell 'nokit_cell'"):
        library.draw("nokit_cell")


# GUARD RINGS
def test_ring_closes_around_inner_box():
    layout = guard_ring("ring", "ptap", 4, 3)
    taps = layout.on("psubdiff")
    assert len(taps) == 4
    outer = Rect(-TAP_WIDTH, -TAP_WIDTH, 4000 + TAP_WIDTH, 3000 + TAP_WIDTH)
    assert (min(r.x0 for r in taps), min(r.y0 for r in taps),
            max(r.x1 for r in taps), max(r.y1 for r in taps)) == (outer.x0, outer.y0, outer.x1, outer.y1)
    # every side touches the next one, so the loop has no gap
    bottom, top, left, right = taps
    assert left.y0 == bottom.y1 and left.y1 == top.y0
    assert right.y0 == bottom.y1 and right.y1 == top.y0


def test_ring_tap_width_at_and_below_minimum():
    guard_ring("ring", "nwell", 4, 4, tap_width_um=TAP_WIDTH / 1000)
    with pytest.raises(LayoutError, match="tap width"):
        guard_ring("ring", "nwell", 4, 4, tap_width_um=TAP_WIDTH / 1000 - 0.005)


def test_ring_kind_is_checked():
    with pytest.raises(LayoutError, match="nwell or ptap"):
        guard_ring("ring", "deep", 4, 4)
