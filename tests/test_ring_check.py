import json
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from sickle_probe import rules
from sickle_probe.guard_ring import TAP_WIDTH
from sickle_probe.library import draw
from sickle_probe.magic import write_views
from sickle_probe.ring_check import LI1, MET1, NSDM, OPEN_TAP, PSDM, TAP, main

IMPLANT = {"ptap": PSDM, "nwell": NSDM}
INNER = (0, 0, 8000, 6000)   # nm
CENTRE = [4.0, 3.0]          # um


# DRAWING

def sides(inner, width=TAP_WIDTH):
    x0, y0, x1, y1 = inner
    return [(x0 - width, y0 - width, x1 + width, y0),
            (x0 - width, y1, x1 + width, y1 + width),
            (x0 - width, y0, x0, y1),
            (x1, y0, x1 + width, y1)]


def cut(strips, side, gap):
    """The strips with a gap across the middle of one of them."""
    x0, y0, x1, y1 = strips[side]
    if x1 - x0 > y1 - y0:
        start = (x0 + x1) // 2 - gap // 2
        pieces = [(x0, y0, start, y1), (start + gap, y0, x1, y1)]
    else:
        start = (y0 + y1) // 2 - gap // 2
        pieces = [(x0, y0, x1, start), (x0, start + gap, x1, y1)]
    return strips[:side] + pieces + strips[side + 1:]


def ring(kind, strips, layers=(TAP, LI1, MET1)):
    shapes = [(layer, strip) for strip in strips for layer in layers]
    shapes += [(IMPLANT[kind], grow(strip, rules.PSDM_ENCLOSE_DIFF)) for strip in strips]
    return shapes


def grow(box, margin):
    x0, y0, x1, y1 = box
    return (x0 - margin, y0 - margin, x1 + margin, y1 + margin)


def entry(name, kind="ptap", inside=CENTRE, devices=None):
    return {"name": name, "kind": kind, "inside_um": inside, "devices_um": devices or {}}


def write_gds(path, cell, shapes, dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell(cell)
    for (layer, datatype), (x0, y0, x1, y1) in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x0 / 1000, y0 / 1000, x1 / 1000, y1 / 1000))
    layout.write(str(path))


def write_cell(build, cell, shapes, rings, dbu=0.001):
    (build / "gds").mkdir(parents=True, exist_ok=True)
    write_gds(build / "gds" / f"{cell}.gds", cell, shapes, dbu)
    listing = {"cell": cell, "rings": rings}
    (build / "gds" / f"{cell}.rings.json").write_text(json.dumps(listing))


def check(build, *requests, capsys):
    status = main(["--build", str(build), *requests])
    lines = capsys.readouterr().out.splitlines()
    return status, lines


# CLOSED RINGS

@pytest.mark.parametrize("kind", ["ptap", "nwell"])
@pytest.mark.parametrize("dbu", [0.001, 0.0005])
def test_closed_ring_passes(tmp_path, capsys, kind, dbu):
    devices = {"M1": [2.0, 1.5], "M2": [6.0, 4.5]}
    write_cell(tmp_path, "cell", ring(kind, sides(INNER)), [entry("ring", kind, devices=devices)], dbu)
    assert check(tmp_path, "cell:ring", capsys=capsys) == (0, ["cell ring: closed around 2 devices"])


def test_bare_cell_checks_every_ring(tmp_path, capsys):
    shapes = ring("ptap", sides(INNER)) + ring("nwell", sides((20000, 0, 28000, 6000)))
    rings = [entry("ptap_ring"), entry("nwell_ring", "nwell", [24.0, 3.0], {"M1": [24.0, 3.0]})]
    write_cell(tmp_path, "cell", shapes, rings)
    assert check(tmp_path, "cell", capsys=capsys) == (
        0, ["cell ptap_ring: closed around 0 devices", "cell nwell_ring: closed around 1 device"])


def test_tap_of_another_kind_is_no_ring(tmp_path, capsys):
    write_cell(tmp_path, "cell", ring("nwell", sides(INNER)), [entry("ring", "ptap")])
    assert check(tmp_path, "cell:ring", capsys=capsys) == (1, [f"cell ring: {OPEN_TAP}"])


# OPEN RINGS

@pytest.mark.parametrize("side", range(4))
def test_ring_without_a_side_fails(tmp_path, capsys, side):
    strips = sides(INNER)
    del strips[side]
    write_cell(tmp_path, "cell", ring("ptap", strips), [entry("ptap_ring")])
    status, lines = check(tmp_path, "cell:ptap_ring", capsys=capsys)
    assert status == 1
    assert f"cell ptap_ring: {OPEN_TAP}" in lines


@pytest.mark.parametrize("gap", [1, rules.DIFFTAP_SPACING - 1, rules.DIFFTAP_SPACING + 1])
@pytest.mark.parametrize("side", [0, 3])
def test_gap_of_any_size_fails(tmp_path, capsys, gap, side):
    assert rules.DIFFTAP_SPACING == 270
    write_cell(tmp_path, "cell", ring("nwell", cut(sides(INNER), side, gap)), [entry("ring", "nwell")])
    status, lines = check(tmp_path, "cell:ring", capsys=capsys)
    assert status == 1
    assert lines[0] == f"cell ring: {OPEN_TAP}"


@pytest.mark.parametrize("layer, name", [(LI1, "li1"), (MET1, "metal 1")])
def test_gap_in_one_layer_over_the_tap_fails(tmp_path, capsys, layer, name):
    others = [item for item in (TAP, LI1, MET1) if item != layer]
    shapes = ring("ptap", sides(INNER), others) + ring("ptap", cut(sides(INNER), 1, 200), [layer])
    write_cell(tmp_path, "cell", shapes, [entry("ring")])
    assert check(tmp_path, "cell:ring", capsys=capsys) == (
        1, [f"cell ring: open: no closed loop of {name} over its tap"])


def test_metal_off_the_tap_does_not_close_it(tmp_path, capsys):
    strips = cut(sides(INNER), 0, 300)
    shapes = ring("ptap", strips) + [(layer, strip) for strip in sides(INNER) for layer in (LI1, MET1)]
    write_cell(tmp_path, "cell", shapes, [entry("ring")])
    status, lines = check(tmp_path, "cell:ring", capsys=capsys)
    assert status == 1
    assert lines == [f"cell ring: {OPEN_TAP}"]


# DEVICES

def test_device_outside_the_ring_is_named(tmp_path, capsys):
    devices = {"MB1/in": [4.0, 3.0], "MB1/out": [-1.0, 3.0]}
    write_cell(tmp_path, "cell", ring("ptap", sides(INNER)), [entry("ring", devices=devices)])
    assert check(tmp_path, "cell:ring", capsys=capsys) == (1, ["cell ring: device MB1/out lies outside it"])


@pytest.mark.parametrize("x_um, closed", [(0.001, True), (0.0, False), (-0.001, False)])
def test_device_at_the_inner_edge(tmp_path, capsys, x_um, closed):
    write_cell(tmp_path, "cell", ring("ptap", sides(INNER)), [entry("ring", devices={"M1": [x_um, 3.0]})])
    status, lines = check(tmp_path, "cell:ring", capsys=capsys)
    assert status == (0 if closed else 1)
    assert lines == ["cell ring: closed around 1 device" if closed else "cell ring: device M1 lies outside it"]


# PICKING THE RING'S OWN OPENING

@pytest.mark.parametrize("order", [1, -1])
def test_open_and_closed_rings_side_by_side(tmp_path, capsys, order):
    right = (20000, 0, 28000, 6000)
    shapes = ring("ptap", sides(INNER)) + ring("ptap", sides(right)[1:])
    rings = [entry("left"), entry("right", inside=[24.0, 3.0])][::order]
    write_cell(tmp_path, "cell", shapes[::order], rings)
    status, lines = check(tmp_path, "cell", capsys=capsys)
    assert status == 1
    assert sorted(lines) == ["cell left: closed around 0 devices", f"cell right: {OPEN_TAP}"]


@pytest.mark.parametrize("open_ring", ["inner", "outer"])
@pytest.mark.parametrize("order", [1, -1])
def test_nested_rings_of_one_kind(tmp_path, capsys, open_ring, order):
    outer, inner = (0, 0, 20000, 16000), (2000, 2000, 8000, 8000)
    boxes = {"outer": sides(outer), "inner": sides(inner)}
    boxes[open_ring] = boxes[open_ring][:3]
    shapes = ring("ptap", boxes["outer"]) + ring("ptap", boxes["inner"])
    rings = [entry("outer", inside=[10.0, 8.0], devices={"MO": [15.0, 12.0]}),
             entry("inner", inside=[5.0, 5.0], devices={"MI": [5.0, 5.0]})][::order]
    write_cell(tmp_path, "cell", shapes[::order], rings)
    status, lines = check(tmp_path, "cell", capsys=capsys)
    closed = "outer" if open_ring == "inner" else "inner"
    assert status == 1
    assert f"cell {open_ring}: {OPEN_TAP}" in lines
    assert f"cell {closed}: closed around 1 device" in lines


def test_device_loop_around_the_centre_is_not_the_ring(tmp_path, capsys):
    shapes = ring("ptap", sides(INNER)) + ring("ptap", sides((2000, 1000, 5000, 4000)))
    devices = {"MC": [4.0, 3.0], "ME": [1.0, 1.0]}
    write_cell(tmp_path, "cell", shapes, [entry("ring", devices=devices)])
    assert check(tmp_path, "cell:ring", capsys=capsys) == (0, ["cell ring: closed around 2 devices"])


def test_rings_of_one_kind_around_one_centre_are_undecided(tmp_path, capsys):
    shapes = ring("ptap", sides(INNER)) + ring("ptap", sides((-2000, -2000, 10000, 8000)))
    write_cell(tmp_path, "cell", shapes, [entry("a"), entry("b")])
    status, lines = check(tmp_path, "cell", capsys=capsys)
    assert status == 1
    assert "cell a: undecided: b is a ptap ring with the same centre" in lines


# MISSING AND GARBLED INPUT

@pytest.fixture
def good_cell(tmp_path):
    write_cell(tmp_path, "cell", ring("ptap", sides(INNER)), [entry("ring")])
    return tmp_path / "gds"


def failure(build, request, capsys):
    status, lines = check(build, request, capsys=capsys)
    assert status == 1
    assert len(lines) == 1
    return lines[0]


def test_missing_gds_fails(tmp_path, good_cell, capsys):
    (good_cell / "cell.gds").unlink()
    assert "no GDS at" in failure(tmp_path, "cell:ring", capsys)


def test_missing_ring_list_fails(tmp_path, good_cell, capsys):
    (good_cell / "cell.rings.json").unlink()
    assert "no ring list at" in failure(tmp_path, "cell", capsys)


@pytest.mark.parametrize("text", [
    "", "{\"cell\": \"cell\", \"rings\": [", "[]", "{\"cell\": \"cell\"}",
    "{\"cell\": \"other\", \"rings\": []}",
    "{\"cell\": \"cell\", \"rings\": [{\"name\": \"ring\", \"kind\": \"nokit\", \"inside_um\": [4, 3], \"devices_um\": {}}]}",
    "{\"cell\": \"cell\", \"rings\": [{\"name\": \"ring\", \"kind\": \"ptap\", \"inside_um\": [4], \"devices_um\": {}}]}",
    "{\"cell\": \"cell\", \"rings\": [{\"name\": \"ring\", \"kind\": \"ptap\", \"inside_um\": [4, 3], \"devices_um\": {\"M1\": \"x\"}}]}",
    "{\"cell\": \"cell\", \"rings\": [{\"name\": \"ring\", \"kind\": \"ptap\", \"inside_um\": [4, 3], \"devices_um\": {}},"
    " {\"name\": \"ring\", \"kind\": \"ptap\", \"inside_um\": [4, 3], \"devices_um\": {}}]}",
])
def test_garbled_ring_list_fails(tmp_path, good_cell, capsys, text):
    (good_cell / "cell.rings.json").write_text(text)
    assert failure(tmp_path, "cell:ring", capsys).startswith("cell:ring: ")


@pytest.mark.parametrize("content", [b"", b"not a GDS file at all\n" * 20])
def test_garbled_gds_fails(tmp_path, good_cell, capsys, content):
    (good_cell / "cell.gds").write_bytes(content)
    assert failure(tmp_path, "cell:ring", capsys).startswith("cell:ring: ")


def test_gds_without_the_top_cell_fails(tmp_path, good_cell, capsys):
    write_gds(good_cell / "cell.gds", "other", ring("ptap", sides(INNER)))
    assert "holds no cell cell" in failure(tmp_path, "cell:ring", capsys)


def test_absent_ring_name_fails(tmp_path, good_cell, capsys):
    assert "no ring nwell_ring" in failure(tmp_path, "cell:nwell_ring", capsys)


def test_empty_ring_list_fails_for_a_bare_cell(tmp_path, capsys):
    write_cell(tmp_path, "cell", ring("ptap", sides(INNER)), [])
    assert "ring list is empty" in failure(tmp_path, "cell", capsys)


def test_one_failure_fails_the_run(tmp_path, good_cell, capsys):
    status, lines = check(tmp_path, "cell:ring", "cell:missing", capsys=capsys)
    assert status == 1
    assert lines[0] == "cell ring: closed around 0 devices"


def test_module_runs_from_the_command_line(tmp_path, good_cell):
    command = [sys.executable, "-m", "sickle_probe.ring_check", "--build", str(tmp_path)]
    passed = subprocess.run(command + ["cell:ring"], capture_output=True, text=True)
    failed = subprocess.run(command + ["cell:missing"], capture_output=True, text=True)
    assert (passed.returncode, passed.stdout) == (0, "cell ring: closed around 0 devices\n")
    assert failed.returncode == 1


# A LIBRARY RING THROUGH MAGIC

def test_library_ring_built_by_magic_passes(tmp_path, capsys):
    assert shutil.which("magic"), "magic is not on PATH, so the library ring cannot be built"
    write_views(draw("guard_ring_ptap_small"), tmp_path)
    assert check(tmp_path, "guard_ring_ptap_small", capsys=capsys) == (
        0, ["guard_ring_ptap_small ptap_ring: closed around 0 devices"])
