from pathlib import Path

import pytest

from sickle_probe.device_free import NetlistError, check, main

CASES = Path(__file__).parent / "cases"
SCHEMATIC = CASES / "ring_schematic.spice"


def test_matching_ring_passes():
    assert check(CASES / "ring_extracted.spice", SCHEMATIC, "ring") == []


@pytest.mark.parametrize("case, fault", [
    ("ring_extracted_device.spice", "holds an element"),
    ("ring_extracted_split.spice", "nets that are no port"),
    ("ring_extracted_renamed.spice", "ports differ"),
])
def test_mismatch_is_found(case, fault):
    faults = check(CASES / case, SCHEMATIC, "ring")
    assert any(fault in f for f in faults)


def test_schematic_with_a_device_is_not_this_check():
    faults = check(CASES / "ring_extracted.spice", CASES / "ring_extracted_device.spice", "ring")
    assert any("only for cells without devices" in f for f in faults)


def test_garbled_netlist_fails():
    with pytest.raises(NetlistError, match="has no .ends"):
        check(CASES / "ring_extracted_garbled.spice", SCHEMATIC, "ring")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="no such netlist"):
        check(tmp_path / "none.spice", SCHEMATIC, "ring")


def test_wrong_cell_fails():
    with pytest.raises(NetlistError, match="no subcircuit other"):
        check(CASES / "ring_extracted.spice", SCHEMATIC, "other")


def test_command_line_exit_status(tmp_path, capsys):
    schematic = tmp_path / "ring.spice"
    schematic.write_text(SCHEMATIC.read_text())
    assert main(["device_free", str(CASES / "ring_extracted.spice"), str(schematic)]) == 0
    assert main(["device_free", str(CASES / "ring_extracted_split.spice"), str(schematic)]) == 1
    assert main(["device_free", str(tmp_path / "missing.spice"), str(schematic)]) == 1
    assert main(["device_free", str(schematic)]) == 2
