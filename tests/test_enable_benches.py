"""The shutdown and en_level benches, each run on a stand-in ldo whose answer is known.

The stand-ins are behavioural sources, so the expected figure follows from the
source's own expression: the test checks which window and which EN level each
bench reads, not the LDO.
"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)

# VIN draws ion while EN is above half of 1.8 V, and ioff plus slope x V(EN) below it.
SUPPLY_STANDIN = """
.subckt ldo VIN VSS VREF EN VOUT SENSE A B C P TP MON_N MON_P MON_VT MON_VS MON_PL
XCORE VIN VSS EN VOUT SENSE core_standin
rfb FB VSS 1meg
.ends
.subckt core_standin VIN VSS EN VOUT SENSE
bsupply VIN VSS i = v(EN) > 0.9 ? {ion} : {ioff} + {slope} * v(EN)
rout VOUT VSS 1meg
.ends
"""

# VOUT sits at 0.9 V for the first 10 us, then at 1.2 V with a sine of the given
# amplitude at 100 kHz; the start-up node is held at su_volts.
OUTPUT_STANDIN = """
.subckt ldo VIN VSS VREF EN VOUT SENSE A B C P TP MON_N MON_P MON_VT MON_VS MON_PL
XCORE VIN VSS EN VOUT SENSE core_standin
rfb FB VSS 1meg
.ends
.subckt core_standin VIN VSS EN VOUT SENSE
bout VOUT VSS v = time < 10u ? 0.9 : 1.2 + {amp} * sin(2 * 3.14159265 * 100k * time)
vsu su VSS {su_volts}
.ends
"""


def run_bench(tmp_path, bench, cell, **params):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = (BENCHES / bench).read_text().splitlines()
    # The bench's own defaults give way to the test's values, as signoff's do.
    body = [line for line in deck[1:] if not line.startswith(".param ")]
    values = " ".join(f"{name}={value}" for name, value in {"vdd": 1.8, **params}.items())
    lines = [deck[0], f".param {values}", cell] + body
    (tmp_path / "deck.sp").write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    return FIGURE.findall(result.stdout)


def figure(figures, name):
    values = [float(value) for key, value in figures if key == name]
    assert len(values) == 1, f"{name} printed {len(values)} times: {figures}"
    return values[0]


def test_shutdown_reads_the_current_after_en_falls(tmp_path):
    figures = run_bench(tmp_path, "shutdown.spice", SUPPLY_STANDIN, en_frac=0, ion="30u", ioff="1.5u", slope=0)
    assert figure(figures, "ivin_ua") == pytest.approx(1.5, rel=1e-3)


def test_shutdown_holds_en_at_its_fraction_of_vin(tmp_path):
    # 1 uA + 2 uA/V x (0.3 x 1.8 V) = 2.08 uA; at EN = 0 it would read 1 uA
    figures = run_bench(tmp_path, "shutdown.spice", SUPPLY_STANDIN, en_frac=0.3, ion="30u", ioff="1u", slope="2u")
    assert figure(figures, "ivin_ua") == pytest.approx(2.08, rel=1e-3)


def test_shutdown_reports_vin_current_as_positive(tmp_path):
    # the stand-in draws from VIN into VSS, as a real block does
    figures = run_bench(tmp_path, "shutdown.spice", SUPPLY_STANDIN, en_frac=0, ion="30u", ioff="0.4u", slope=0)
    assert figure(figures, "ivin_ua") > 0


@pytest.mark.parametrize("amp", [0.002, -0.002])
def test_en_level_reads_least_and_greatest_after_20_us(tmp_path, amp):
    # The sine's sign swaps which extreme comes first; the 0.9 V before 10 us
    # lies outside the window and must not count.
    figures = run_bench(tmp_path, "en_level.spice", OUTPUT_STANDIN, iload=0, amp=amp, su_volts=0.015)
    vouts = sorted(float(value) for key, value in figures if key == "vout")
    assert vouts == pytest.approx([1.198, 1.202], abs=2e-5)
    assert figure(figures, "vout_pp_mv") == pytest.approx(4.0, abs=0.04)
    assert figure(figures, "startup_node") == pytest.approx(0.015, abs=1e-6)


def test_en_level_fails_without_the_start_up_node(tmp_path):
    cell = OUTPUT_STANDIN.replace("vsu su VSS {su_volts}\n", "")
    figures = run_bench(tmp_path, "en_level.spice", cell, iload=0, amp=0.002, su_volts=0)
    assert "startup_node" not in dict(figures)


def test_shutdown_fails_without_its_cell(tmp_path):
    figures = run_bench(tmp_path, "shutdown.spice", "", en_frac=0)
    assert "ivin_ua" not in dict(figures)
