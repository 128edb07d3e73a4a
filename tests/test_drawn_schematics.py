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
