import pytest

from sickle_probe import rules
from sickle_probe.assembly import SPUR, Assembly, access_shapes, overlaps
from sickle_probe.geometry import Layout, LayoutError, Rect


def block(name="cell"):
    layout = Layout(name)
    layout.paint("m3", Rect(0, 0, 1000, 400))
    layout.paint("m1", Rect(0, 0, 2000, 400))
    layout.port("A", "m1", Rect(0, 0, 2000, 400))
    return layout


# PLACEMENT
def test_place_moves_shapes_and_ports():
    assembly = Assembly(Layout("top"))
    placed = assembly.place("X1", block(), 5000, 7000)
    assert placed.bbox == Rect(5000, 7000, 7000, 7400)
    assert assembly.port("X1", "A") == ("m1", Rect(5000, 7000, 7000, 7400))
    assert ("m3", Rect(5000, 7000, 6000, 7400)) in assembly.layout.shapes
    assert assembly.layout.ports == []


def test_block_placed_twice_is_refused():
    assembly = Assembly(Layout("top"))
    assembly.place("X1", block(), 0, 0)
    with pytest.raises(LayoutError, match="placed twice"):
        assembly.place("X1", block(), 0, 5000)


def test_unknown_port_is_refused():
    assembly = Assembly(Layout("top"))
    assembly.place("X1", block(), 0, 0)
    with pytest.raises(LayoutError, match="no port X1.B"):
        assembly.port("X1", "B")


# CLEARANCE
@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_other_net_at_the_spacing_is_accepted_and_closer_refused(first, second):
    assembly = Assembly(Layout("top"))
    assembly.claim("m3", Rect(0, 0, 330, 5000), first)
    assembly.claim("m3", Rect(330 + rules.MET3_SPACING, 0, 660 + rules.MET3_SPACING, 5000), second)
    with pytest.raises(LayoutError, match="too close"):
        assembly.claim("m3", Rect(-330 - rules.MET3_SPACING + 5, 0, -rules.MET3_SPACING + 5, 5000), second)


def test_same_net_may_touch_but_not_stand_close():
    assembly = Assembly(Layout("top"))
    assembly.claim("m4", Rect(0, 0, 340, 5000), "n")
    assembly.claim("m4", Rect(340, 0, 680, 5000), "n")
    with pytest.raises(LayoutError, match="too close"):
        assembly.claim("m4", Rect(680 + 100, 0, 1100, 5000), "n")


def test_block_metal_is_kept_out_unless_it_is_the_port():
    assembly = Assembly(Layout("top"))
    assembly.place("X1", block(), 0, 0)
    assert assembly.clash("m3", Rect(1000 + rules.MET3_SPACING - 5, 0, 1600, 400), "n")
    assert assembly.clash("m3", Rect(1000 + rules.MET3_SPACING, 0, 1600, 400), "n") is None
    assert assembly.clash("m3", Rect(500, 0, 900, 400), "n", allow=[Rect(0, 0, 1000, 400)]) is None


# ACCESS
def test_access_on_a_small_pad_moves_the_via_up_inside_the_pad_at_its_foot():
    pad = Rect(0, 0, 290, 290)
    shapes = dict(access_shapes("m1", 145, 145, pad))
    patch, via = shapes["m1"], shapes["via1"]
    assert patch.height == rules.VIA1_SIZE + 2 * rules.MET1_ENCLOSE_VIA1_ONE_SIDE
    assert patch.y0 >= pad.y0 and patch.y1 > pad.y1
    assert via.y0 - patch.y0 == rules.MET1_ENCLOSE_VIA1_ONE_SIDE
    assert shapes["m3"].width == SPUR


def test_access_from_a_track_adds_no_metal2_across_it():
    shapes = access_shapes("m2", 1000, 140)
    metal2 = [shape for layer, shape in shapes if layer == "m2"][0]
    assert metal2.height == rules.VIA2_SIZE
    assert metal2.width == rules.VIA2_SIZE + 2 * rules.MET2_ENCLOSE_VIA2_ONE_SIDE


def test_access_from_an_unknown_layer_is_refused():
    with pytest.raises(LayoutError, match="no access from li"):
        access_shapes("li", 0, 0)


# LDO CORE
@pytest.fixture(scope="module")
def core():
    from sickle_probe.ldo_core_layout import ldo_core
    return ldo_core()


def test_core_pins_are_its_ports_on_metal4_at_the_edge(core):
    assert sorted(port.text for port in core.ports) == sorted(["VIN", "VSS", "VREF", "EN", "VOUT", "SENSE", "FB", "EA", "GATE"])
    box = core.bbox()
    for port in core.ports:
        assert port.layer == "m4"
        rect = port.rect
        assert box.x0 == rect.x0 or box.x1 == rect.x1 or box.y0 == rect.y0 or box.y1 == rect.y1, port.text


@pytest.fixture(scope="module")
def core_assembly():
    from sickle_probe import assembly as module
    holder = {}
    original = module.Assembly.__init__

    def remember(self, *args, **kwargs):
        original(self, *args, **kwargs)
        holder["assembly"] = self

    module.Assembly.__init__ = remember
    try:
        from sickle_probe.ldo_core_layout import ldo_core
        ldo_core()
    finally:
        module.Assembly.__init__ = original
    return holder["assembly"]


def test_core_routes_keep_their_spacing(core_assembly):
    wires = core_assembly.wires
    spacing = {"m2": rules.MET2_SPACING, "m3": rules.MET3_SPACING, "m4": rules.MET4_SPACING}
    for index, (layer, rect, net) in enumerate(wires):
        for other_layer, other, other_net in wires[index + 1:]:
            if layer == other_layer and net != other_net and layer in spacing:
                assert not overlaps(rect.grown(spacing[layer] - 5), other), (net, other_net, rect, other)


# CC
def test_cc_bottom_plate_is_reached_by_sense_alone(core_assembly):
    _, plate = core_assembly.port("XCC", "BOT")
    plates = [rect for layer, rect, owner in core_assembly.keepouts if owner == "XCC" and layer == "m3"]
    touching = {net for layer, rect, net in core_assembly.wires
                if layer == "m3" and any(overlaps(rect, other.grown(5)) for other in plates)}
    assert touching == {"SENSE"}
    assert any(overlaps(plate, other) for other in plates)


def test_no_routed_metal3_under_the_cc_top_plate(core_assembly):
    _, top = core_assembly.port("XCC", "TOP")
    under = [(net, rect) for layer, rect, net in core_assembly.wires if layer == "m3" and overlaps(rect, top)]
    assert under == []


# GATE PULL-UP
def test_gate_pullup_heads_reach_gate_and_vin(core_assembly):
    for port, net in (("P", "GATE"), ("M", "VIN")):
        _, head = core_assembly.port("XRG", port)
        reached = {wire_net for layer, rect, wire_net in core_assembly.wires
                   if layer == "m2" and overlaps(rect, head)}
        assert reached == {net}, port


def test_gate_pullup_sits_in_its_own_ptap_ring_off_the_nwell(core_assembly):
    layout = core_assembly.layout
    bar = layout.devices["XRG/ldo_core_XRG"]
    rings = [ring for ring in layout.rings if "XRG/ldo_core_XRG" in ring.encloses]
    assert [(ring.name, ring.kind) for ring in rings] == [("XRG/ptap_ring", "ptap")]
    assert not any(overlaps(well, bar) for well in layout.on("nwell"))
