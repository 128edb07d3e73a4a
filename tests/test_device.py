import math

import pytest

from sickle_probe import rules
from sickle_probe.device import mos_device, resistor_bar
from sickle_probe.divider import SHORTEST
from sickle_probe.geometry import LayoutError
from sickle_probe.magic import emit_tcl

from tcl_shapes import overlaps, painted_on

CORE_SIZES = [
    ("pfet_01v8", 0.42, 20), ("pfet_01v8", 4, 1), ("pfet_01v8", 0.42, 0.15),
    ("pfet_01v8", 1, 0.15), ("pfet_01v8", 0.42, 0.5), ("pfet_01v8", 1.22, 0.18),
    ("nfet_01v8", 2, 2), ("nfet_01v8", 4, 0.5), ("nfet_01v8", 0.42, 1),
    ("nfet_01v8", 0.42, 0.5), ("nfet_01v8", 0.42, 8), ("nfet_01v8", 0.42, 0.15),
]
TAP = {"n": "psubdiff", "p": "nsubdiff"}
DIFFUSION = {"n": "ndiff", "p": "pdiff"}


def channel(device):
    return rules.DEVICES[device]["channel"]


def touches(a, b):
    return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1


def encloses(outer, inner):
    return (outer.x0 <= inner.x0 and outer.y0 <= inner.y0
            and outer.x1 >= inner.x1 and outer.y1 >= inner.y1)


def distance(x, y, rect):
    return math.hypot(max(rect.x0 - x, 0, x - rect.x1), max(rect.y0 - y, 0, y - rect.y1))


def farthest_from_taps(diffusion, taps):
    """Over a grid of points in the diffusion, the largest distance to the nearest tap."""
    steps = 20
    worst = 0
    for i in range(steps + 1):
        for j in range(steps + 1):
            x = diffusion.x0 + diffusion.width * i / steps
            y = diffusion.y0 + diffusion.height * j / steps
            worst = max(worst, min(distance(x, y, tap) for tap in taps))
    return worst


# SIZES AT THE KIT LIMITS
@pytest.mark.parametrize("device", sorted(rules.DEVICES))
def test_smallest_size_is_drawn_and_one_step_under_is_refused(device):
    least_w = rules.DEVICES[device]["min_width"] / 1000
    least_l = rules.DEVICES[device]["min_length"] / 1000
    mos_device("limit", device, least_w, least_l)
    mos_device("limit", device, 2 * least_w, least_l, fingers=2)
    with pytest.raises(LayoutError, match="finger width .* below the kit minimum"):
        mos_device("limit", device, round(least_w - 0.005, 3), least_l)
    with pytest.raises(LayoutError, match="finger width .* below the kit minimum"):
        mos_device("limit", device, round(2 * least_w - 0.01, 3), least_l, fingers=2)
    with pytest.raises(LayoutError, match="gate length .* below the kit minimum"):
        mos_device("limit", device, least_w, round(least_l - 0.005, 3))


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_widest_finger_within_latch_up_reach(device):
    layout = mos_device("reach", device, 1, 0.5)
    tap = layout.on(TAP[channel(device)])[0]
    diffusion = layout.on(DIFFUSION[channel(device)])[0]
    widest = rules.DIFF_TO_TAP_MAX - (diffusion.y0 - tap.y1)
    mos_device("reach", device, widest / 1000, 0.5)
    with pytest.raises(LayoutError, match="LU.2/LU.3"):
        mos_device("reach", device, (widest + rules.GRID) / 1000, 0.5)

    # the same total on two fingers is drawn
    total = 2 * rules.GRID * math.ceil((widest + rules.GRID) / (2 * rules.GRID))
    with pytest.raises(LayoutError, match="use more fingers"):
        mos_device("reach", device, total / 1000, 0.5)
    mos_device("reach", device, total / 1000, 0.5, fingers=2)


def test_width_off_grid_per_finger_is_refused():
    with pytest.raises(LayoutError, match="over 2 fingers is off the 5 nm grid"):
        mos_device("split", "nfet_01v8", 0.845, 0.5, fingers=2)


def test_unknown_device_is_refused():
    with pytest.raises(LayoutError, match="unknown device 'nokit_nfet'"):
        mos_device("odd", "nokit_nfet", 1, 0.5)


# CORE DEVICES
@pytest.mark.parametrize("device, width, length", CORE_SIZES)
def test_core_device_ports_taps_and_well(device, width, length):
    layout = mos_device("core", device, width, length)
    kind = channel(device)
    ports = {port.text: port for port in layout.ports}
    assert list(ports) == ["D", "G", "S", "B"]
    assert all(port.layer == "m1" for port in layout.ports)

    # body tap in reach of the whole diffusion
    taps = layout.on(TAP[kind])
    diffusions = layout.on(DIFFUSION[kind])
    assert taps and diffusions
    for diffusion in diffusions:
        assert farthest_from_taps(diffusion, taps) <= rules.DIFF_TO_TAP_MAX

    # body on its own metal and li, apart from the source
    body = ports["B"].rect
    assert not touches(ports["S"].rect, body)
    for layer in ("m1", "li"):
        others = [r for r in layout.on(layer) if r != body]
        assert not any(touches(r, body) for r in others), layer

    # well
    wells = layout.on("nwell")
    if kind == "p":
        assert len(wells) == 1
        for diffusion in diffusions:
            assert encloses(wells[0], diffusion.grown(rules.NWELL_ENCLOSE_PDIFF))
        for tap in taps:
            assert encloses(wells[0], tap.grown(rules.NWELL_ENCLOSE_NTAP))
    else:
        assert wells == []


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_lone_short_finger_gets_a_full_gate_contact(device):
    tcl = emit_tcl(mos_device("short", device, 0.42, 0.15))
    contacts = painted_on(tcl, "pc")
    assert max(r.width for r in contacts) >= rules.LICON_SIZE


def test_lvt_gates_are_marked():
    tcl = emit_tcl(mos_device("lvt", "pfet_01v8_lvt", 2, 0.5, fingers=2))
    assert tcl.count("paint pfetlvt") == 2


# RESISTOR BAR
def test_bar_length_limit():
    resistor_bar("bar", SHORTEST / 1000)
    with pytest.raises(LayoutError, match="below 0.51 um"):
        resistor_bar("bar", (SHORTEST - rules.GRID) / 1000)


def test_bar_body_ports_and_tap():
    layout = resistor_bar("bar", 8)
    assert [port.text for port in layout.ports] == ["P", "M", "SUB"]
    bodies = layout.on("uhrpoly")
    assert len(bodies) == 1
    assert bodies[0].height + 2 * rules.XHRPOLY_L_PAST_BODY == 8000
    assert bodies[0].width == rules.XHRPOLY_WIDTH

    bar = layout.bbox("xpc", "uhrpoly").grown(rules.PRES_TO_DIFF - rules.GRID)
    taps = layout.on("psubdiff")
    assert taps and not any(overlaps(tap, bar) for tap in taps)
    ports = {port.text: port.rect for port in layout.ports}
    assert not touches(ports["P"], ports["M"])
    assert not any(touches(ports[head], ports["SUB"]) for head in ("P", "M"))
