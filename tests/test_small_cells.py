import pytest

from sickle_probe import library
from sickle_probe.geometry import LayoutError
from sickle_probe.small_cell import (Device, Group, inverter, low_range_branch, sense_cell, small_cell,
                                     transmission_gate)


def ring_devices(layout):
    """Ring name: the instance names of the devices inside it."""
    return {ring.name: sorted(device.split("/")[0] for device in ring.encloses) for ring in layout.rings}


# LIMITS
@pytest.mark.parametrize("build", [
    lambda width, length: transmission_gate("tg", width, length, 2, 0.35),
    lambda width, length: inverter("inv", width, length, 2, 0.25),
    lambda width, length: sense_cell("sense", (width, length), (10, 0.35), (2, 0.25)),
    lambda width, length: low_range_branch("branch", (width, length), (5, 0.15), (10, 0.35)),
])
def test_width_and_length_at_minimum_are_drawn_and_just_below_refused(build):
    assert build(0.42, 0.15).ports
    with pytest.raises(LayoutError, match="width"):
        build(0.415, 0.15)
    with pytest.raises(LayoutError, match="length"):
        build(0.42, 0.145)


def test_lvt_half_at_its_own_minimum_length():
    assert transmission_gate("tg", 1, 0.15, 2, 0.35, "pfet_01v8_lvt").ports
    with pytest.raises(LayoutError, match="length"):
        transmission_gate("tg", 1, 0.15, 2, 0.345, "pfet_01v8_lvt")


def test_pmos_half_of_another_kind_is_refused():
    with pytest.raises(LayoutError, match="PMOS half"):
        transmission_gate("tg", 1, 0.15, 2, 0.35, "nfet_01v8")


@pytest.mark.parametrize("value", [None, "1", float("nan"), -1, 0, 0.4201])
def test_garbled_size_is_refused(value):
    with pytest.raises(LayoutError):
        inverter("inv", value, 0.15, 2, 0.25)


# GROUPS
def test_body_off_its_ring_net_is_refused():
    device = Device("MN", "nfet_01v8", 1, 0.15, "D", "G", "S", "VSS")
    with pytest.raises(LayoutError, match="body"):
        small_cell("bad", [Group([device], "GND")], ["D", "G", "S", "GND"])


def test_group_of_both_channels_is_refused():
    devices = [Device("MN", "nfet_01v8", 1, 0.15, "D", "G", "VSS", "VSS"),
               Device("MP", "pfet_01v8", 1, 0.15, "D", "G", "VSS", "VSS")]
    with pytest.raises(LayoutError, match="mixes"):
        small_cell("bad", [Group(devices, "VSS")], ["D", "G", "VSS"])


def test_pin_on_no_device_is_refused():
    device = Device("MN", "nfet_01v8", 1, 0.15, "D", "G", "VSS", "VSS")
    with pytest.raises(LayoutError, match="reach no device"):
        small_cell("bad", [Group([device], "VSS")], ["D", "G", "VSS", "X"])


def test_repeated_device_name_is_refused():
    device = Device("MN", "nfet_01v8", 1, 0.15, "D", "G", "VSS", "VSS")
    with pytest.raises(LayoutError, match="repeat"):
        small_cell("bad", [Group([device, device], "VSS")], ["D", "G", "VSS"])


# CELLS
@pytest.mark.parametrize("cell, ports", [
    ("transmission_gate_mux", ["A", "Z", "G", "GB", "WELL", "VSS"]),
    ("transmission_gate_small", ["A", "Z", "G", "GB", "WELL", "VSS"]),
    ("inverter_decode", ["IN", "OUT", "VDD", "VSS"]),
    ("inverter_large", ["IN", "OUT", "VDD", "VSS"]),
    ("sense_cell_probe", ["TP", "P", "PB", "W", "G", "D", "VIN", "VSS"]),
    ("sense_cell_small", ["TP", "P", "PB", "W", "G", "D", "VIN", "VSS"]),
    ("low_range_branch", ["S", "G", "D", "C", "CB", "VIN", "VSS"]),
])
def test_cell_pins_are_the_schematic_ports(cell, ports):
    layout = library.draw(cell)
    assert [port.text for port in layout.ports] == ports
    assert {port.layer for port in layout.ports} == {"m4"}


def test_each_group_sits_in_its_own_ring():
    assert ring_devices(library.draw("transmission_gate_mux")) == {
        "vss_ptap_ring": ["MN"], "well_nwell_ring": ["MP"]}
    assert ring_devices(library.draw("sense_cell_probe")) == {
        "vss_ptap_ring": ["M1"], "vin_nwell_ring": ["M2", "M3"]}
    assert ring_devices(library.draw("low_range_branch")) == {
        "vss_ptap_ring": ["XSN_MN", "XSP_MN"], "vin_nwell_ring": ["XSN_MP", "XSP_MP"], "s_nwell_ring": ["XM1P"]}
