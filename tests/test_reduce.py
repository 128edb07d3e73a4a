import subprocess
import sys
from pathlib import Path

import pytest

from sickle_probe.reduce import Netlist, ReduceError, check_reduction, main, reduce_text

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "reduce"


def reduced(case, supplies=("VIN",), drop=0.1, bulk_to="source"):
    return reduce_text((CASES / case).read_text(), case, supplies=supplies, drop=drop, bulk_to=bulk_to)


def resistors(text):
    """Resistance between each pair of nodes, with parallel resistors merged."""
    siemens = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Rr":
            key = frozenset(word.lower() for word in words[1:3])
            siemens[key] = siemens.get(key, 0.0) + 1 / float(words[3])
    return {key: 1 / value for key, value in siemens.items()}


def capacitors(text):
    farads = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Cc":
            key = frozenset(word.lower() for word in words[1:3])
            farads[key] = farads.get(key, 0.0) + float(words[3])
    return farads


def pair(first, second):
    return frozenset((first.lower(), second.lower()))


# EXACT ELIMINATION
def test_star_becomes_the_delta_worked_by_hand():
    text, reduction = reduced("star.spice", drop=0)
    ra, rb, rc = 100, 200, 400
    products = ra * rb + rb * rc + rc * ra
    links = resistors(text)
    assert links[pair("VIN", "VIN__b")] == pytest.approx(products / rc, rel=1e-8)
    assert links[pair("VIN", "VIN__c")] == pytest.approx(products / rb, rel=1e-8)
    assert links[pair("VIN__b", "VIN__c")] == pytest.approx(products / ra, rel=1e-8)
    assert "vin__hub" not in text.lower()
    assert reduction.eliminated == 1


def test_other_nets_keep_their_resistors_word_for_word():
    text, _ = reduced("star.spice")
    assert "Rw3 VOUT VOUT__x 5" in text.splitlines()
    assert "Rw4 VOUT__x d2 7" in text.splitlines()


def test_ladder_end_to_end_resistance_matches_hand_sum():
    text, reduction = reduced("ladder.spice", drop=0)
    links = resistors(text)
    assert list(links) == [pair("VIN", "VIN__end")]
    assert links[pair("VIN", "VIN__end")] == pytest.approx(10 + 20 + 30 + 40 / 2, rel=1e-8)
    assert reduction.eliminated == 4


def test_bulk_is_tied_to_its_own_source_or_else_the_pin():
    text, reduction = reduced("star.spice")
    lines = text.splitlines()
    assert "X1 d1 G VIN__b VIN__b sky130_fd_pr__pfet_01v8 w=1 l=1" in lines
    assert "X2 d2 G VIN__c VIN__c sky130_fd_pr__pfet_01v8 w=1 l=1" in lines
    assert "X4 d2 G d1 VIN sky130_fd_pr__pfet_01v8 w=1 l=1" in lines
    assert reduction.tied == [1, 1]


def test_every_bulk_is_tied_to_the_pin_when_asked():
    text, reduction = reduced("star.spice", bulk_to="pin")
    lines = text.splitlines()
    assert "X1 d1 G VIN__b VIN sky130_fd_pr__pfet_01v8 w=1 l=1" in lines
    assert "X2 d2 G VIN__c VIN sky130_fd_pr__pfet_01v8 w=1 l=1" in lines
    assert "X4 d2 G d1 VIN sky130_fd_pr__pfet_01v8 w=1 l=1" in lines
    assert reduction.tied == [0, 2]


def test_unknown_bulk_target_fails():
    with pytest.raises(ReduceError, match="bulk target"):
        reduced("star.spice", bulk_to="well")


# DROPPED LINKS
# Dropping the link between a and b raises the resistance from the pin to a by
# R1 / (R2 + R3) and to b by R2 / (R1 + R3), where R1 and R2 join the pin to a
# and b, and R3 joins a and b.
@pytest.mark.parametrize("case", ["triangle_past.spice", "triangle_past_swapped.spice"])
def test_link_just_past_the_fraction_is_kept(case):
    text, reduction = reduced(case)
    assert pair("VIN__a", "VIN__b") in resistors(text)
    assert reduction.dropped == 0


@pytest.mark.parametrize("case", ["triangle_inside.spice", "triangle_inside_swapped.spice"])
def test_link_just_inside_the_fraction_is_dropped(case):
    text, reduction = reduced(case)
    assert pair("VIN__a", "VIN__b") not in resistors(text)
    assert reduction.dropped == 1
    assert reduction.worst_rise == pytest.approx(100 / 1010, rel=1e-6)


def test_link_at_a_pass_source_is_never_dropped():
    text, reduction = reduced("triangle_protected.spice")
    assert pair("VIN__a", "VIN__b") in resistors(text)
    assert reduction.dropped == 0


# CAPACITANCE
def test_capacitance_is_carried_and_only_a_shorted_share_goes():
    text, reduction = reduced("star.spice", drop=0)
    farads = capacitors(text)
    assert sum(farads.values()) + reduction.network.shorted == pytest.approx(13.5e-15, rel=1e-9)
    assert reduction.network.shorted == pytest.approx(1e-15, rel=1e-9)
    assert farads[pair("VIN__b", "d1")] == pytest.approx(2e-15 + 2e-15, rel=1e-9)
    assert farads[pair("VIN", "VIN__b")] == pytest.approx(2e-15, rel=1e-9)
    assert farads[pair("VIN__c", "d2")] == pytest.approx(1e-15 / 7, rel=1e-9)


def test_capacitance_of_a_dead_end_reaches_the_kept_nodes():
    text, reduction = reduced("ladder.spice")
    assert sum(capacitors(text).values()) == pytest.approx(4e-15, rel=1e-9)
    assert reduction.network.shorted == 0


# BAD INPUT
@pytest.mark.parametrize("supplies", [("VDD",), ("VIN", "G2")])
def test_supply_absent_from_netlist_fails(supplies):
    with pytest.raises(ReduceError, match="not a port"):
        reduced("star.spice", supplies=supplies)


def test_supply_port_without_nodes_fails():
    with pytest.raises(ReduceError, match="absent"):
        reduced("star.spice", supplies=("VIN", "VSS"))


@pytest.mark.parametrize("case, message", [
    ("garbled_resistor.spice", "expected name, two nodes and a value"),
    ("garbled_value.spice", "cannot read the value"),
    ("negative_resistor.spice", "not positive"),
    ("zero_resistor.spice", "not positive"),
    ("unknown_line.spice", "cannot read the line"),
    ("short_device.spice", "not 4"),
    ("no_ends.spice", "no .ends"),
    ("no_subckt.spice", "outside the subcircuit"),
])
def test_bad_netlist_fails(case, message):
    with pytest.raises(ReduceError, match=message):
        reduced(case)


def test_drop_outside_zero_to_one_fails():
    with pytest.raises(ReduceError, match="drop fraction"):
        reduced("star.spice", drop=1.0)


def test_command_line_fails_on_missing_input(tmp_path, capsys):
    assert main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert "no input netlist" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_command_line_fails_on_garbled_input(tmp_path):
    result = subprocess.run([sys.executable, "-m", "sickle_probe.reduce", str(CASES / "garbled_value.spice"),
                             str(tmp_path / "out.spice"), "--supply", "VIN"], capture_output=True, text=True,
                            cwd=ROOT)
    assert result.returncode == 1
    assert "cannot read the value" in result.stderr


def test_command_line_writes_header_and_figures(tmp_path):
    output = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, "-m", "sickle_probe.reduce", str(CASES / "star.spice"), str(output),
                             "--supply", "VIN", "--path", "VOUT", "--drop", "0.1"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert lines[0].startswith("* star") and "sickle_probe.reduce" in lines[0] and "star.spice" in lines[0]
    assert ".subckt star VIN VOUT G VSS" in lines and lines[-1] == ".ends star"
    assert "resistors: 5 before, 5 after" in result.stdout
    assert "capacitance: 13.5000 fF before, 12.5000 fF after, 1.0000 fF shorted" in result.stdout


# EXTRACTED CORE
def test_the_reduced_star_holds_to_its_source():
    source = (CASES / "star.spice").read_text()
    text, reduction = reduce_text(source, "star.spice", supplies=("VIN",))
    check_reduction(source, text, ("VIN",), reduction.network.shorted)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("X4 ", "*X4 "), "devices"),
    (lambda text: text.replace("Rw4 VOUT__x d2 7", "Rw4 VOUT__x d2 8"), "resistor Rw4"),
    (lambda text: text.replace("X3 VOUT G d1", "X3 VOUT G d2"), "device X3"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("C")), "capacitance"),
])
def test_a_damaged_reduction_fails(damage, message):
    source = (CASES / "star.spice").read_text()
    text, reduction = reduce_text(source, "star.spice", supplies=("VIN",))
    with pytest.raises(ReduceError, match=message):
        check_reduction(source, damage(text), ("VIN",), reduction.network.shorted)

