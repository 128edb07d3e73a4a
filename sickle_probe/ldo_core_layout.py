"""The LDO core drawn from the library's cells, with its nets on metal 3 spurs and metal 4 tracks."""

from . import rules
from .assembly import (GAP, PITCH, SPUR, TRACK, VIA3_REACH, Assembly, access_points, body_rail, draw_access,
                       draw_track, place_row, spur, spur_between, spur_line, tie_source_to_body)
from .device import mos_device, resistor_bar
from .geometry import Layout, LayoutError, Rect, bounding
from .guard_ring import TAP_WIDTH, draw_ring
from .library import draw

ROW_GAP = 2500             # between rows
RING_CLEARANCE = 1000      # from a group's blocks to its ring
PIN_DEPTH = 2000

# DEVICES
# instance, device, total width and length in um, fingers, drain, gate, source
PMOS = [
    ("MS1", "pfet_01v8", 0.42, 20, 1, "su", "enb", "VIN"),
    ("MI1", "pfet_01v8", 4, 1, 1, "enb", "EN", "VIN"),
    ("MI3", "pfet_01v8", 0.42, 0.15, 1, "eni", "enb", "VIN"),
    ("ME2", "pfet_01v8", 0.42, 0.15, 1, "pb", "eni", "VIN"),
    ("ME3", "pfet_01v8", 1, 0.15, 1, "GATE", "eni", "VIN"),
    ("MSE", "pfet_01v8", 0.42, 0.5, 1, "tail", "GATE", "VIN"),
    ("MPD", "pfet_01v8", 1.86, 0.18, 1, "GATE", "GATE", "VIN"),
]
NMOS = [
    ("MB1", "nfet_01v8", 2, 2, 1, "nb", "nb", "VSS"),
    ("MB2", "nfet_01v8", 8, 2, 4, "pb", "nb", "rs"),
    ("MS2", "nfet_01v8", 4, 0.5, 1, "su", "nb", "VSS"),
    ("MS3", "nfet_01v8", 0.42, 1, 1, "pb", "su", "VSS"),
    ("MS4", "nfet_01v8", 0.42, 0.5, 1, "su", "enb", "VSS"),
    ("MI2", "nfet_01v8", 0.42, 8, 1, "enb", "EN", "VSS"),
    ("MI4", "nfet_01v8", 0.42, 0.15, 1, "eni", "enb", "VSS"),
    ("ME1", "nfet_01v8", 0.42, 0.15, 1, "nb", "enb", "VSS"),
]

# CELLS
# block, library cell, port: net
CELLS = {
    "XPB": ("mirror_pfet_pb", {"IN": "pb", "OUT1": "nb", "OUT2": "tail", "OUT3": "dtail",
                               "OUT4": "GATE", "S": "VIN", "BULK": "VIN"}),
    "XEA": ("diff_pair_pfet_lvt_ea", {"DA": "da", "DB": "EA", "GA": "FB", "GB": "VREF",
                                      "S": "tail", "BULK": "VIN"}),
    "XDRV": ("diff_pair_pfet_lvt_driver", {"DA": "db", "DB": "VSS", "GA": "EA", "GB": "VREF",
                                           "S": "dtail", "BULK": "VIN"}),
    "XLOAD": ("mirror_nfet_ea_load", {"IN": "da", "OUT": "EA", "S": "VSS", "BULK": "VSS"}),
    "XDMIR": ("mirror_nfet_driver", {"IN": "db", "OUT": "GATE", "S": "VSS", "BULK": "VSS"}),
    "XDIV": ("divider_feedback", {"TOP": "SENSE", "TAP": "FB", "BOT": "VSS", "SUB": "VSS"}),
    "XPASS": ("pass_array_ldo_ring", {"D": "VOUT", "G": "GATE", "S": "VIN"}),
    "XCC": ("mim_cap_cc", {"TOP": "EA", "BOT": "SENSE"}),
}
# bar, length in um, port: net
RB = ("XRB", 8, {"P": "rs", "M": "VSS", "SUB": "VSS"})
RG = ("XRG", 8, {"P": "GATE", "M": "VIN", "SUB": "VSS"})

# Tracks in the channel, bottom up; the supplies sit at the edges.
CHANNEL_NETS = ["VSS", "EN", "eni", "enb", "su", "rs", "nb", "db", "da", "FB", "VREF", "EA",
                "tail", "dtail", "pb", "GATE", "VIN"]
# Tracks that run to the left edge and end in a pin there; FB, EA and GATE
# are the probe's taps.
EDGE_PINS = ("VSS", "VREF", "EN", "FB", "EA", "GATE")


def ldo_core(name="ldo_core"):
    assembly = Assembly(Layout(name))
    nets = {}

    def connect(block, table):
        for port, net in table.items():
            nets.setdefault(net, []).append((block, port))

    # DIVIDER
    divider = draw(CELLS["XDIV"][0])
    assembly.place("XDIV", divider, 0, 0)
    connect("XDIV", CELLS["XDIV"][1])
    x0 = assembly.blocks["XDIV"].bbox.x1 + 4000

    # NMOS GROUP
    y = RING_CLEARANCE + TAP_WIDTH
    nmos_left = x0 + TAP_WIDTH + RING_CLEARANCE
    row = [(cell, draw(CELLS[cell][0])) for cell in ("XLOAD", "XDMIR")]
    top = place_row(assembly, row, nmos_left, y)
    for cell in ("XLOAD", "XDMIR"):
        connect(cell, CELLS[cell][1])
    singles = []
    for instance, device, width, length, fingers, drain, gate, source in NMOS:
        singles.append((instance, mos_device(f"{name}_{instance}", device, width, length, fingers)))
        connect(instance, {"D": drain, "G": gate} if source == "VSS" else {"D": drain, "G": gate, "S": source})
    block, length, table = RB
    singles.append((block, resistor_bar(f"{name}_{block}", length)))
    # The top head M is tied to the body tap SUB on metal 1 below.
    connect(block, {port: net for port, net in table.items() if port != "M"})
    top = place_row(assembly, singles, nmos_left, top + ROW_GAP)
    for instance, *_, source in NMOS:
        if source == "VSS":
            tie_source_to_body(assembly, instance)
    _, head = assembly.port(block, "M")
    _, tap = assembly.port(block, "SUB")
    assembly.layout.paint("m1", Rect(head.x0, head.y1 - 10, head.x1, tap.y0 + 10))
    nmos_box = bounding(assembly.blocks[b].bbox for b in assembly.blocks if b != "XDIV")
    nmos_inner = nmos_box.grown(RING_CLEARANCE)
    nmos_ring = draw_ring(assembly.layout, "ptap", nmos_inner)
    body_rail(assembly, [instance for instance, *_ in NMOS], nmos_ring[2])

    # CHANNEL
    channel_y0 = nmos_inner.y1 + TAP_WIDTH + 3000
    track_y = {net: channel_y0 + index * PITCH for index, net in enumerate(CHANNEL_NETS)}
    channel_y1 = track_y[CHANNEL_NETS[-1]] + 3000

    # PMOS GROUP
    pmos_left = nmos_left
    y = channel_y1 + TAP_WIDTH + RING_CLEARANCE + rules.NWELL_ENCLOSE_NTAP
    singles = []
    for instance, device, width, length, fingers, drain, gate, source in PMOS:
        singles.append((instance, mos_device(f"{name}_{instance}", device, width, length, fingers)))
        connect(instance, {"D": drain, "G": gate} if source == "VIN" else {"D": drain, "G": gate, "S": source})
    # The gate node's devices sit at the right, next to the pass array; the
    # single devices and the bias mirror end where the driver pair ends.
    pair_width = sum(draw(CELLS[cell][0]).bbox().width for cell in ("XEA", "XDRV")) + GAP
    pmos_right = pmos_left + pair_width
    top = place_row(assembly, singles, pmos_left, y, right=pmos_right)
    for instance, *_, source in PMOS:
        if source == "VIN":
            tie_source_to_body(assembly, instance)
    row = [(cell, draw(CELLS[cell][0])) for cell in ("XEA", "XDRV")]
    top = place_row(assembly, row, pmos_left, top + ROW_GAP)
    top = place_row(assembly, [("XPB", draw(CELLS["XPB"][0]))], pmos_left, top + ROW_GAP, right=pmos_right)
    for cell in ("XEA", "XDRV", "XPB"):
        connect(cell, CELLS[cell][1])
    pmos_blocks = ["XEA", "XDRV", "XPB"] + [instance for instance, *_ in PMOS]
    pmos_box = bounding(assembly.blocks[b].bbox for b in pmos_blocks)
    pmos_inner = pmos_box.grown(RING_CLEARANCE)
    pmos_ring = draw_ring(assembly.layout, "nwell", pmos_inner)
    body_rail(assembly, [instance for instance, *_ in PMOS], pmos_ring[2])

    # GATE PULL-UP
    # The bar's body is the substrate, so it stands outside the n-well in a
    # p-tap ring of its own, right of the PMOS group and level with its first
    # row. Its GATE head P is the lower one, next to the channel's GATE track.
    block, length, table = RG
    well_x1 = pmos_inner.x1 + TAP_WIDTH + rules.NWELL_ENCLOSE_NTAP
    bar_x = well_x1 + rules.PTAP_TO_NWELL + TAP_WIDTH + RING_CLEARANCE
    bar_x += -bar_x % 5
    assembly.place(block, resistor_bar(f"{name}_{block}", length), bar_x, pmos_inner.y0 + RING_CLEARANCE)
    connect(block, {port: net for port, net in table.items() if port != "SUB"})
    gate_pullup_inner = assembly.blocks[block].bbox.grown(RING_CLEARANCE)
    gate_pullup_ring = draw_ring(assembly.layout, "ptap", gate_pullup_inner, name=f"{block}/ptap_ring")
    _, tap = assembly.port(block, "SUB")
    assembly.layout.section(f"{block} body tap to its ring")
    assembly.layout.paint("m1", Rect(tap.x0, tap.y1 - 10, tap.x1, gate_pullup_ring[1].y0 + 10))

    # PASS ARRAY AND CC
    right = max(pmos_inner.x1, nmos_inner.x1, gate_pullup_inner.x1) + TAP_WIDTH + 6000
    assembly.place("XPASS", draw(CELLS["XPASS"][0]), right, channel_y1 + 2000)
    connect("XPASS", {"G": "GATE"})
    pass_box = assembly.blocks["XPASS"].bbox
    assembly.place("XCC", draw(CELLS["XCC"][0]), right, pass_box.y1 + 8000)
    cc_box = assembly.blocks["XCC"].bbox
    edge_x = max(cc_box.x1, pass_box.x1) + 6000
    edge_y = max(cc_box.y1, pmos_inner.y1 + TAP_WIDTH, assembly.blocks["XDIV"].bbox.y1) + 3000
    edge_x0 = assembly.blocks["XDIV"].bbox.x0 - 3000

    # RING TAPS TO THE SUPPLIES
    nets.setdefault("VSS", []).append(("ring", ("m1", nmos_ring[1])))
    nets.setdefault("VSS", []).append(("ring", ("m1", gate_pullup_ring[0])))
    nets.setdefault("VIN", []).append(("ring", ("m1", pmos_ring[0])))

    # PASS DEVICE STRAPS
    strap_current_ma = 2
    width = 2000
    layer, source_rail = assembly.port("XPASS", "S")
    assembly.stack("VIN", "m1", "m4", source_rail, strap_current_ma)
    vin_y = (source_rail.y0 + source_rail.y1) // 2
    vin_strap = Rect(source_rail.x0, vin_y - width // 2, edge_x, vin_y + width // 2)
    assembly.claim("m4", vin_strap, "VIN")
    assembly.layout.paint("m4", vin_strap)
    vin_x = vin_strap.x1 - 3000
    spur_between(assembly, "VIN", vin_x, vin_y, track_y["VIN"])
    assembly.layout.port("VIN", "m4", Rect(edge_x - PIN_DEPTH, vin_strap.y0, edge_x, vin_strap.y1))

    layer, drain_rail = assembly.port("XPASS", "D")
    assembly.stack("VOUT", "m1", "m4", drain_rail, strap_current_ma)
    vout_y = (drain_rail.y0 + drain_rail.y1) // 2
    vout_strap = Rect(drain_rail.x0, vout_y - width // 2, edge_x, vout_y + width // 2)
    assembly.claim("m4", vout_strap, "VOUT")
    assembly.layout.paint("m4", vout_strap)
    assembly.layout.port("VOUT", "m4", Rect(edge_x - PIN_DEPTH, vout_strap.y0, edge_x, vout_strap.y1))

    # SPURS AND TRACKS
    # Ports with the fewest places for a spur go first.
    spans = {"VIN": [vin_x]}
    accesses = []
    for net, ports in nets.items():
        if net in ("VOUT", "SENSE"):
            continue
        if net not in track_y:
            raise LayoutError(f"net {net} has no channel track")
        for block, port in ports:
            layer, rect = port if block == "ring" else assembly.port(block, port)
            accesses.append((len(access_points(rect, track_y[net])), net, layer, rect, block))
    accesses.sort(key=lambda access: access[0])
    # The gate net runs to the pass array at the right, so its spurs are taken
    # at the right end of each port. An upright port such as XRG's head keeps
    # the end nearest the track, which is where access_points starts.
    for _, net, layer, rect, block in accesses:
        rightmost = net == "GATE" and rect.width >= rect.height
        x = spur(assembly, net, layer, rect, track_y[net], block, rightmost=rightmost)
        spans.setdefault(net, []).append(x)

    # CC TOP PLATE TO EA
    top_layer, top_plate = assembly.port("XCC", "TOP")
    stub_y = top_plate.y0 + 3000
    ea_x = right - 3000
    stub = Rect(ea_x - TRACK // 2, stub_y - TRACK // 2, top_plate.x0 + 10, stub_y + TRACK // 2)
    assembly.claim("m4", stub, "EA", allow=[top_plate])
    assembly.layout.paint("m4", stub)
    spur_between(assembly, "EA", ea_x, stub_y, track_y["EA"])
    spans["EA"].append(ea_x)

    # SENSE
    # A metal-4 line along the top edge from the divider's top rail to Cc's
    # bottom plate, clear of the channel and of the VOUT strap. SENSE meets
    # VOUT only at the load, so the Tian probe between them opens both loops.
    sense_y = edge_y - PIN_DEPTH // 2
    layer, top_rail = assembly.port("XDIV", "TOP")
    divider_x = (top_rail.x0 + top_rail.x1) // 2
    y = top_rail.y1 - 1000
    draw_access(assembly, "SENSE", layer, divider_x, y, allow=[top_rail])
    riser = spur_line(divider_x, y, sense_y)
    assembly.claim("m3", riser, "SENSE")
    assembly.layout.paint("m3", riser)

    # The link leaves the bottom plate at its top edge, at the end nearest the
    # divider, and holds no metal 3 under the top plate.
    layer, bottom_plate = assembly.port("XCC", "BOT")
    plate_x = bottom_plate.x0 + SPUR // 2
    link = Rect(plate_x - SPUR // 2, bottom_plate.y1 - 10, plate_x + SPUR // 2, sense_y + VIA3_REACH)
    assembly.claim("m3", link, "SENSE", allow=[bottom_plate])
    assembly.layout.paint("m3", link)
    draw_track(assembly, "SENSE", [divider_x, plate_x], sense_y)

    pin = Rect(divider_x - 1000, edge_y - PIN_DEPTH, divider_x + 1000, edge_y)
    assembly.claim("m4", pin, "SENSE")
    assembly.layout.paint("m4", pin)
    assembly.layout.port("SENSE", "m4", pin)

    # TRACKS
    for net, xs in spans.items():
        draw_track(assembly, net, xs, track_y[net], edge_x0 if net in EDGE_PINS else None, PIN_DEPTH)
    return assembly.layout
