"""Small cells of lone devices: each group in its own guard ring, nets on metal 4 tracks above."""

from dataclasses import dataclass

from . import rules
from .assembly import PITCH, Assembly, body_rail, draw_track, place_row, spur, tie_source_to_body
from .device import mos_device
from .geometry import Layout, LayoutError, bounding
from .guard_ring import TAP_WIDTH, draw_ring

RING_CLEARANCE = 1000      # from a group's devices to its ring
GROUP_GAP = 3000           # between the outer edges of two rings
CHANNEL_GAP = 3000         # from the highest ring to the first track
PIN_DEPTH = 2000
EDGE_GAP = 3000            # from the leftmost ring to the pins


@dataclass
class Device:
    name: str
    device: str
    width_um: float
    length_um: float
    drain: str
    gate: str
    source: str
    body: str
    fingers: int = 1

    @property
    def channel(self):
        return "p" if self.device.startswith("pfet") else "n"


@dataclass
class Group:
    devices: list
    net: str               # the ring's tap, and the body of every device in the group

    @property
    def kind(self):
        channels = {device.channel for device in self.devices}
        if len(channels) != 1:
            raise LayoutError(f"group on {self.net} mixes NMOS and PMOS")
        return "nwell" if channels == {"p"} else "ptap"


def check_groups(groups, pins):
    names = [device.name for group in groups for device in group.devices]
    if not names:
        raise LayoutError("a small cell needs at least one device")
    if len(set(names)) != len(names):
        raise LayoutError(f"device names repeat: {names}")
    for group in groups:
        group.kind                                  # refuses a group of both channels
        for device in group.devices:
            if device.body != group.net:
                raise LayoutError(f"{device.name}'s body {device.body} is not its ring's net {group.net}")
    nets = {net for group in groups for device in group.devices
            for net in (device.drain, device.gate, device.source, device.body)}
    missing = [pin for pin in pins if pin not in nets]
    if missing:
        raise LayoutError(f"pins {missing} reach no device")
    if len(set(pins)) != len(pins):
        raise LayoutError(f"pins repeat: {pins}")


def small_cell(name, groups, pins):
    """Groups left to right, each in its ring; every net on a metal-4 track, pins at the left edge."""
    check_groups(groups, pins)
    assembly = Assembly(Layout(name))
    connections = {}

    # GROUPS
    x = EDGE_GAP
    rings = []
    for group in groups:
        kind = group.kind
        enclosure = TAP_WIDTH + RING_CLEARANCE + (rules.NWELL_ENCLOSE_NTAP if kind == "nwell" else 0)
        drawn = [(device.name, mos_device(f"{name}_{device.name}", device.device, device.width_um,
                                          device.length_um, device.fingers)) for device in group.devices]
        place_row(assembly, drawn, x + enclosure, enclosure)
        for device in group.devices:
            table = {"D": device.drain, "G": device.gate}
            if device.source == group.net:
                tie_source_to_body(assembly, device.name)
            else:
                table["S"] = device.source
            for port, net in table.items():
                connections.setdefault(net, []).append((device.name, port))
        box = bounding(assembly.blocks[device.name].bbox for device in group.devices)
        inner = box.grown(RING_CLEARANCE)
        ring = draw_ring(assembly.layout, kind, inner, name=f"{group.net.lower()}_{kind}_ring")
        body_rail(assembly, [device.name for device in group.devices], ring[2])
        connections.setdefault(group.net, []).append(("ring", ("m1", ring[1])))
        rings.append(inner)
        x = inner.x1 + enclosure + GROUP_GAP

    # CHANNEL
    nets = list(dict.fromkeys([*pins, *connections]))
    lone = [net for net in nets if len(connections.get(net, [])) < 2 and net not in pins]
    if lone:
        raise LayoutError(f"nets {lone} reach only one port")
    channel_y0 = max(inner.y1 for inner in rings) + TAP_WIDTH + rules.NWELL_ENCLOSE_NTAP + CHANNEL_GAP
    track_y = {net: channel_y0 + index * PITCH for index, net in enumerate(nets)}

    # SPURS
    # Ports with the fewest places for a spur go first.
    spans = {}
    accesses = []
    for net, ports in connections.items():
        for block, port in ports:
            layer, rect = port if block == "ring" else assembly.port(block, port)
            accesses.append((rect.width * rect.height, net, layer, rect, block))
    accesses.sort(key=lambda access: access[0])
    for _, net, layer, rect, block in accesses:
        spans.setdefault(net, []).append(spur(assembly, net, layer, rect, track_y[net], block))

    # TRACKS AND PINS
    for net in nets:
        draw_track(assembly, net, spans[net], track_y[net], 0 if net in pins else None, PIN_DEPTH)
    return assembly.layout


# CELLS
def transmission_gate(name, n_width_um, n_length_um, p_width_um, p_length_um, p_device="pfet_01v8"):
    """Ports A Z G GB WELL VSS; the PMOS half sits in an n-well ring on WELL."""
    if p_device not in ("pfet_01v8", "pfet_01v8_lvt"):
        raise LayoutError(f"the PMOS half is pfet_01v8 or pfet_01v8_lvt, got {p_device!r}")
    groups = [
        Group([Device("MN", "nfet_01v8", n_width_um, n_length_um, "A", "G", "Z", "VSS")], "VSS"),
        Group([Device("MP", p_device, p_width_um, p_length_um, "A", "GB", "Z", "WELL")], "WELL"),
    ]
    return small_cell(name, groups, ["A", "Z", "G", "GB", "WELL", "VSS"])


def inverter(name, n_width_um, n_length_um, p_width_um, p_length_um):
    """Ports IN OUT VDD VSS."""
    groups = [
        Group([Device("MN", "nfet_01v8", n_width_um, n_length_um, "OUT", "IN", "VSS", "VSS")], "VSS"),
        Group([Device("MP", "pfet_01v8", p_width_um, p_length_um, "OUT", "IN", "VDD", "VDD")], "VDD"),
    ]
    return small_cell(name, groups, ["IN", "OUT", "VDD", "VSS"])


def sense_cell(name, m1, m2, m3):
    """The paper's Figure 1: M1 (nfet_01v8_lvt) reads G, M2 passes the test pin to W, M3 precharges TP.

    m1, m2 and m3 are (width_um, length_um). Ports TP P PB W G D VIN VSS.
    """
    groups = [
        Group([Device("M1", "nfet_01v8_lvt", *m1, "D", "G", "VSS", "VSS")], "VSS"),
        Group([Device("M3", "pfet_01v8", *m3, "TP", "P", "VIN", "VIN"),
               Device("M2", "pfet_01v8", *m2, "W", "PB", "TP", "VIN")], "VIN"),
    ]
    return small_cell(name, groups, ["TP", "P", "PB", "W", "G", "D", "VIN", "VSS"])


def low_range_branch(name, m1p, switch_n, switch_p):
    """M1p (pfet_01v8, body on its source S) with its drain switch to VSS and the path switch S to D.

    m1p, switch_n and switch_p are (width_um, length_um). Ports S G D C CB VIN VSS.
    M1p has its own n-well ring on S; the switches' PMOS halves share one on VIN.
    """
    groups = [
        Group([Device("XSP_MN", "nfet_01v8", *switch_n, "DP", "C", "VSS", "VSS"),
               Device("XSN_MN", "nfet_01v8", *switch_n, "S", "CB", "D", "VSS")], "VSS"),
        Group([Device("XSP_MP", "pfet_01v8", *switch_p, "DP", "CB", "VSS", "VIN"),
               Device("XSN_MP", "pfet_01v8", *switch_p, "S", "C", "D", "VIN")], "VIN"),
        Group([Device("XM1P", "pfet_01v8", *m1p, "DP", "G", "S", "S")], "S"),
    ]
    return small_cell(name, groups, ["S", "G", "D", "C", "CB", "VIN", "VSS"])
