import re

import pytest

from sickle_probe.diff_pair import diff_pair
from sickle_probe.geometry import LayoutError
from sickle_probe.magic import emit_tcl
from sickle_probe.matched import matched_array
from sickle_probe.mirror import mirror

from tcl_shapes import painted

DRAINS = {"A": "DA", "B": "DB"}
GATES = {"A": "GA", "B": "GB"}


def gates_by_row(tcl, diffusion_layer):
    """Poly crossing each diffusion row, left to right, with the row's rectangle."""
    shapes = painted(tcl)
    rows = []
    for diffusion in (r for layer, r in shapes if layer == diffusion_layer):
        gates = [r for layer, r in shapes if layer == "poly" and r.x0 > diffusion.x0
                 and r.x1 < diffusion.x1 and r.y0 < diffusion.y0 and r.y1 > diffusion.y1]
        rows.append((diffusion, sorted(gates, key=lambda r: r.x0)))
    return sorted(rows, key=lambda row: row[0].y0)


def pair(pattern, width_a=2, width_b=2, length=0.5, device="nfet_01v8"):
    return diff_pair("pair", device, pattern, width_a, width_b, length)


# SIZES AT THE KIT LIMITS
def test_finger_width_at_minimum_is_drawn():
    assert matched_array("w", "nfet_01v8", "ABBA", {"A": 1.68, "B": 1.68}, 0.15,
                         DRAINS, GATES).finger_width == 420


def test_finger_width_just_below_minimum_is_refused():
    with pytest.raises(LayoutError, match="finger width 0.415 um is below the kit minimum"):
        pair("ABBA", 1.66, 1.66)


def test_length_at_and_just_below_minimum():
    pair("ABBA", length=0.35, device="pfet_01v8_lvt")
    with pytest.raises(LayoutError, match="gate length 0.345 um is below"):
        pair("ABBA", length=0.345, device="pfet_01v8_lvt")
    pair("ABBA", length=0.15)
    with pytest.raises(LayoutError, match="gate length 0.145 um is below"):
        pair("ABBA", length=0.145)


def test_finger_width_off_grid_is_refused():
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        pair("ABBA", 2.01, 2.01)


@pytest.mark.parametrize("widths", [(2, 4), (4, 2)])
def test_unequal_finger_widths_are_refused_in_both_orders(widths):
    with pytest.raises(LayoutError, match="share one finger width"):
        pair("ABBA", *widths)


# GARBLED AND MISSING PARAMETERS
@pytest.mark.parametrize("value", ["2", None, float("nan"), -2, True])
def test_garbled_width_is_refused(value):
    with pytest.raises(LayoutError):
        pair("ABBA", value, 2)


@pytest.mark.parametrize("value", [None, "0.5", 0])
def test_garbled_or_missing_length_is_refused(value):
    with pytest.raises(LayoutError, match="gate length"):
        pair("ABBA", length=value)


@pytest.mark.parametrize("pattern", ["", [], ["ABBA", ""], "AB BA", "abba", 42, ["AB", 7]])
def test_garbled_or_empty_pattern_is_refused(pattern):
    with pytest.raises(LayoutError, match="pattern"):
        pair(pattern)


def test_letter_without_size_is_refused():
    with pytest.raises(LayoutError, match="names C but gives it no size"):
        pair("ABCCBA")


def test_size_for_unplaced_letter_is_refused():
    with pytest.raises(LayoutError, match="never places"):
        matched_array("extra", "nfet_01v8", "ABBA", {"A": 2, "B": 2, "C": 2}, 0.5, DRAINS, GATES)


def test_missing_gate_net_is_refused():
    with pytest.raises(LayoutError, match="B has no gate net"):
        matched_array("open", "nfet_01v8", "ABBA", {"A": 2, "B": 2}, 0.5, DRAINS, {"A": "GA"})


def test_unknown_device_is_refused():
    with pytest.raises(LayoutError, match="unknown device 'nokit_nfet'"):
        pair("ABBA", device="nokit_nfet")


# COMMON CENTROID
def test_abba_is_accepted():
    assert pair("ABBA").ports


@pytest.mark.parametrize("pattern", ["AABB", "BBAA"])
def test_split_halves_are_refused_in_both_orders(pattern):
    with pytest.raises(LayoutError, match="not common-centroid"):
        pair(pattern)


def test_cross_coupled_rows_are_accepted():
    assert pair(["ABBA", "BAAB"], 4, 4).ports


@pytest.mark.parametrize("pattern", [["AA", "BB"], ["BB", "AA"]])
def test_rows_apart_in_y_are_refused_in_both_orders(pattern):
    with pytest.raises(LayoutError, match="not common-centroid"):
        pair(pattern)


def test_ratioed_pattern_is_checked():
    assert pair("BBBABBBBABBB", 2, 10).ports
    with pytest.raises(LayoutError, match="not common-centroid"):
        pair("BBBABBBBBABB", 2, 10)


@pytest.mark.parametrize("pattern", [["ABBAABBA", "ABBA"], ["ABBA", "ABBAABBA"]])
def test_taps_span_the_longest_row_in_both_orders(pattern):
    shapes = painted(emit_tcl(pair(pattern, 6, 6)))
    rows = [r for layer, r in shapes if layer == "ndiff"]
    taps = [r for layer, r in shapes if layer == "psubdiff"]
    assert len(rows) == 2
    for tap in taps[:3]:
        assert tap.x0 < min(r.x0 for r in rows) and tap.x1 > max(r.x1 for r in rows)


# DRAWN TCL
@pytest.mark.parametrize("pattern, layer, device", [
    ("ABBA", "ndiff", "nfet_01v8"),
    (["ABBA", "BAAB"], "ndiff", "nfet_01v8"),
    ("BBABBBBABB", "pdiff", "pfet_01v8_lvt"),
])
def test_one_gate_per_finger_with_a_dummy_unit_at_both_ends(pattern, layer, device):
    rows = [pattern] if isinstance(pattern, str) else pattern
    widths = (8, 32) if pattern == "BBABBBBABB" else (4, 4)
    tcl = emit_tcl(pair(pattern, *widths, device=device))
    drawn = gates_by_row(tcl, layer)
    assert [len(gates) for _, gates in drawn] == [2 * (len(row) + 2) for row in rows]

    # the outer two gates at each end meet bulk metal on a tap
    shapes = painted(tcl)
    taps = [r for kind, r in shapes if kind in ("psubdiff", "nsubdiff")]
    metal = [r for kind, r in shapes if kind == "m1"]
    for _, gates in drawn:
        for first, second in (gates[:2], gates[-2:]):
            assert any(first.x0 <= m.x0 and m.x1 <= second.x1
                       and any(m.y0 <= t.y1 and m.y1 >= t.y0 and m.x0 >= t.x0 and m.x1 <= t.x1
                               for t in taps)
                       for m in metal)


def test_pair_ports():
    tcl = emit_tcl(pair("ABBA"))
    assert re.findall(r"label (\w+) c (m\d)", tcl) == [
        ("DA", "m2"), ("DB", "m2"), ("GA", "m2"), ("GB", "m2"), ("S", "m2"), ("BULK", "m1")]


def test_lvt_gates_are_marked():
    tcl = emit_tcl(pair("ABBA", 4, 4, length=1, device="pfet_01v8_lvt"))
    assert tcl.count("paint pfetlvt") == 2 * 6


def test_pmos_rows_sit_in_one_well():
    shapes = painted(emit_tcl(pair(["ABBA", "BAAB"], 4, 4, device="pfet_01v8")))
    wells = [r for layer, r in shapes if layer == "nwell"]
    assert len(wells) == 1
    for layer, r in shapes:
        if layer in ("pdiff", "nsubdiff"):
            assert wells[0].x0 < r.x0 and r.x1 < wells[0].x1 and wells[0].y0 < r.y0 and r.y1 < wells[0].y1


# MIRROR
def test_mirror_ratio_from_units():
    layout = mirror("m", "nfet_01v8", "BBBBABBBB", 1, 0.5)
    assert [p.text for p in layout.ports] == ["IN", "OUT", "S", "BULK"]


def test_mirror_with_two_outputs():
    layout = mirror("m", "nfet_01v8", "BCACB", 1, 0.5)
    assert [p.text for p in layout.ports] == ["IN", "OUT1", "OUT2", "S", "BULK"]


def test_mirror_without_output_is_refused():
    with pytest.raises(LayoutError, match="diode A and at least one output"):
        mirror("m", "nfet_01v8", "AA", 1, 0.5)


def test_mirror_unit_width_off_grid_is_refused():
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        mirror("m", "nfet_01v8", "BAB", 1.005, 0.5)
