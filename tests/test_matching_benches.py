import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)

# A pair with a source in series with one gate: the bench must read that
# source back as its offset, with the sign that balances it.
PFET_PAIR = """
.subckt diff_pair_pfet_lvt_ea DA DB GA GB S BULK
vplant GA ga_inner {plant}
XA DA ga_inner S BULK sky130_fd_pr__pfet_01v8_lvt W=6.5 L=4 nf=4
XB DB GB S BULK sky130_fd_pr__pfet_01v8_lvt W=6.5 L=4 nf=4
.ends
"""
NFET_PAIR = """
.subckt diff_pair_nfet_large DA DB GA GB S BULK
vplant GB gb_inner {plant}
XA DA GA S BULK sky130_fd_pr__nfet_01v8 W=8 L=2 nf=8
XB DB gb_inner S BULK sky130_fd_pr__nfet_01v8 W=8 L=2 nf=8
.ends
"""
# device A's drain is left open, so the currents can never balance
OPEN_PAIR = """
.subckt diff_pair_pfet_lvt_ea DA DB GA GB S BULK
XA open GA S BULK sky130_fd_pr__pfet_01v8_lvt W=6.5 L=4 nf=4
XB DB GB S BULK sky130_fd_pr__pfet_01v8_lvt W=6.5 L=4 nf=4
rdrain DA 0 1g
.ends
"""
DIVIDER = """
.subckt divider_feedback TOP TAP BOT SUB
XR1 TOP mid SUB sky130_fd_pr__res_xhigh_po_0p35 L=17
rplant mid TAP {plant}
XR2 TAP BOT SUB sky130_fd_pr__res_xhigh_po_0p35 L=17
.ends
"""


def models():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set; the bench tests need the kit's models"
    library = Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
    assert library.is_file(), f"no model library at {library}"
    return library


def run_bench(tmp_path, bench, cell, plant):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = (BENCHES / bench).read_text().splitlines()
    lines = [deck[0], f'.lib "{models()}" tt', f".param vdd=1.8 plant={plant}", ".temp 27", cell] + deck[1:]
    (tmp_path / "deck.sp").write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    return dict(FIGURE.findall(result.stdout))


@pytest.mark.parametrize("plant_mv", [3.0, -3.0])
def test_pfet_pair_bench_reads_planted_offset(tmp_path, plant_mv):
    figures = run_bench(tmp_path, "pair_offset_pfet_lvt.sp", PFET_PAIR, plant_mv / 1000)
    # A's inner gate sits plant below GA, so GA must sit plant above GB
    assert float(figures["offset_mv"]) == pytest.approx(plant_mv, abs=0.01)


@pytest.mark.parametrize("plant_mv", [2.0, -2.0])
def test_nfet_pair_bench_reads_planted_offset(tmp_path, plant_mv):
    figures = run_bench(tmp_path, "pair_offset_nfet.sp", NFET_PAIR, plant_mv / 1000)
    # B's inner gate sits plant below GB, so GA must sit plant below GB
    assert float(figures["offset_mv"]) == pytest.approx(-plant_mv, abs=0.01)


def test_pair_bench_fails_when_it_cannot_balance(tmp_path):
    figures = run_bench(tmp_path, "pair_offset_pfet_lvt.sp", OPEN_PAIR, 0)
    assert figures.get("offset_mv") == "nan"


def test_pair_bench_fails_without_its_cell(tmp_path):
    figures = run_bench(tmp_path, "pair_offset_pfet_lvt.sp", "", 0)
    assert "offset_mv" not in figures


@pytest.mark.parametrize("plant_ohm, sign", [(1000, 1), (-1000, -1)])
def test_divider_bench_shift_matches_hand_calculation(tmp_path, plant_ohm, sign):
    zero = float(run_bench(tmp_path, "divider_ratio.sp", DIVIDER, 1e-3)["vout_shift_mv"])
    shifted = float(run_bench(tmp_path, "divider_ratio.sp", DIVIDER, plant_ohm)["vout_shift_mv"])

    # VOUT = 0.6 (R1 + R2) / R2 moves by 0.6 dR / R2 for dR in the upper half.
    # R2 by hand from the kit's model at tt: 2 kOhm/sq over 16.94 um by the
    # 0.271 um effective width, plus two heads of 112 Ohm.
    r2_ohm = 2000 * 16.9408 / 0.27115 + 2 * 111.9
    expected_mv = 0.6 * plant_ohm / r2_ohm * 1000
    assert (shifted - zero) * sign > 0
    assert shifted - zero == pytest.approx(expected_mv, rel=0.1)
