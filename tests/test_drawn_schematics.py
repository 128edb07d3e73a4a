import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import draw_matched_sch  # noqa: E402


def test_committed_schematics_are_the_tables_drawings():
    for cell, text in draw_matched_sch.schematics().items():
        committed = ROOT / "xschem" / f"{cell}.sch"
        assert committed.is_file(), f"{committed} is missing"
        assert committed.read_text() == text, f"{cell}.sch differs from tools/draw_matched_sch.py; rerun it"


def test_every_drawn_cell_is_in_the_library():
    from sickle_probe import library
    missing = set(draw_matched_sch.schematics()) - set(library.CELLS)
    assert not missing


def test_pair_devices_total_the_core_sizes():
    # EA pair 6.5 / 4 um and driver pair 8 and 32 / 1 um, as the LDO core draws them
    model, length, finger, rows, units_a, units_b = draw_matched_sch.PAIRS["diff_pair_pfet_lvt_ea"]
    assert (length, 2 * finger * units_a, 2 * finger * units_b) == (4, 6.5, 6.5)
    model, length, finger, rows, units_a, units_b = draw_matched_sch.PAIRS["diff_pair_pfet_lvt_driver"]
    assert (length, 2 * finger * units_a, 2 * finger * units_b) == (1, 8, 32)


def test_committed_divider_schematics_are_the_tools_drawings():
    import divider_sch
    from sickle_probe import library
    for cell in library.DIVIDERS:
        committed = ROOT / "xschem" / f"{cell}.sch"
        assert committed.is_file(), f"{committed} is missing"
        assert committed.read_text() == divider_sch.draw(cell), f"{cell}.sch differs from tools/divider_sch.py; rerun it"


def test_pb_mirror_devices_total_the_core_sizes():
    # XMB3, XMB4, XMT, XMDT and XMGG: 2, 2, 2, 36 and 10 um at L = 2 um
    model, length, finger, rows, units = draw_matched_sch.MIRRORS["mirror_pfet_pb"]
    assert (model, length) == ("pfet_01v8", 2)
    assert [2 * finger * count for count in units] == [2, 2, 2, 36, 10]


# CELL SYMBOLS
def xschem_netlist(schematic, folder):
    rcfile = Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A") / "libs.tech" / "xschem" / "xschemrc"
    assert rcfile.is_file(), f"no {rcfile}"
    settings = f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{ROOT / 'xschem'}; set lvs_netlist 1; set top_subckt 1"
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", settings,
                           "-o", str(folder), "-N", f"{schematic.stem}.spice", str(schematic)],
                          cwd=folder, capture_output=True, text=True, timeout=120)
    path = folder / f"{schematic.stem}.spice"
    assert done.returncode == 0 and path.is_file(), done.stdout + done.stderr
    return path


def test_committed_cell_symbols_match_the_cells_netlists(tmp_path, monkeypatch):
    import cell_symbols
    assert shutil.which("xschem"), "xschem is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    (tmp_path / ".xschem").mkdir()
    monkeypatch.setenv("HOME", str(tmp_path))
    for cell in cell_symbols.CELLS + cell_symbols.PROBE_CELLS + cell_symbols.BLOCK_CELLS:
        pins = cell_symbols.subckt_ports(xschem_netlist(ROOT / "xschem" / f"{cell}.sch", tmp_path), cell)
        committed = ROOT / "xschem" / f"{cell}.sym"
        assert committed.is_file(), f"{committed} is missing"
        expected = cell_symbols.symbol(cell, pins, f"build/schematic/{cell}.spice")
        assert committed.read_text() == expected, f"{cell}.sym differs from tools/cell_symbols.py; rerun it"


def test_core_instantiates_the_cells_with_symbols():
    import cell_symbols
    import spice2sch
    _, _, sections = spice2sch.read_subckt(ROOT / "design" / "ldo_core.spice")
    models = {device.model for section in sections for device in section.devices}
    assert {model for model in models if not model.startswith(spice2sch.KIT_PREFIX)} == set(cell_symbols.CELLS)
