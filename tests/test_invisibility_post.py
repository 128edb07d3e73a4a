import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import invisibility  # noqa: E402

VIN = 1.8
A0 = 1000.0
P1_HZ = 100.0
P2_HZ = 1e5


def two_poles(f):
    return A0 / ((1 + 1j * f / P1_HZ) * (1 + 1j * f / P2_HZ))


def one_pole(f):
    return A0 / (1 + 1j * f / P1_HZ)


# RUN FOLDER
def write_loop(path, gain):
    """v(vout) and v(sense) as wrdata writes them, 10 Hz to 1 GHz at 40 points a decade.

    The probe holds v(vout) - v(sense) at 1, so a loop gain T puts v(vout) at
    T / (T + 1) and v(sense) at -1 / (T + 1).
    """
    rows = []
    for k in range(281):
        f = 10 ** (1 + k / 40)
        t = gain(f)
        columns = [t / (t + 1), -1 / (t + 1)]
        rows.append(" ".join(f"{f:.9e} {complex(c).real:.12e} {complex(c).imag:.12e}" for c in columns))
    path.write_text("\n".join(rows) + "\n")


def write_step(path, rings):
    """VOUT after a step at 5 us, 10 mV away and recovering with a 1 us time constant."""
    rows = []
    for k in range(4501):
        t = k * 10e-9
        since = max(t - 5e-6, 0)
        swing = math.cos(math.pi * since / 1e-6) if rings else 1
        rows.append(f"{t:.9e} {1.2 - 0.01 * math.exp(-since / 1e-6) * swing:.9e}")
    path.write_text("\n".join(rows) + "\n")


def write_run(folder, vout=(1.2, 1.2), loops=(two_poles, one_pole), rings=(True, False), stepped=True):
    (folder / "step_on.txt").write_text(f"{int(stepped)}\n")
    # op.txt pairs each vector with the plot's scale
    (folder / "op.txt").write_text(f"{VIN:.10e} {VIN:.10e} {VIN:.10e} {vout[0]:.10e} {VIN:.10e} {vout[1]:.10e}\n")
    write_loop(folder / "loop.txt", loops[0])
    write_loop(folder / "loop_core.txt", loops[1])
    if stepped:
        write_step(folder / "step.txt", rings[0])
        write_step(folder / "step_core.txt", rings[1])


def run(folder, capsys):
    status = invisibility.main(["invisibility.py", str(folder)])
    out, err = capsys.readouterr()
    return status, {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}, err


# FIGURES
def test_phase_margins_match_the_hand_calculation(tmp_path, capsys):
    write_run(tmp_path)
    status, figures, _ = run(tmp_path, capsys)
    assert status == 0
    assert list(figures) == ["dvout_mv", "dpm_deg", "vout_ldo", "vout_core", "pm_ldo_deg", "pm_core_deg",
                             "decay_ldo", "decay_core"]

    # Two poles: with the first far below the crossing, x = fc / p2 solves x^2 (1 + x^2) = 1,
    # so x = 0.7862 and PM = 90 + atan(p1 / fc) - atan(x) = 51.90 deg.
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    margin_two = 90 + math.degrees(math.atan(P1_HZ / (x * P2_HZ))) - math.degrees(math.atan(x))
    # One pole: fc = p1 sqrt(A0^2 - 1), PM = 90 + atan(p1 / fc) = 90.06 deg.
    margin_one = 90 + math.degrees(math.atan(1 / math.sqrt(A0 ** 2 - 1)))
    assert figures["pm_ldo_deg"] == pytest.approx(margin_two, abs=0.05)
    assert figures["pm_core_deg"] == pytest.approx(margin_one, abs=0.05)
    assert figures["dpm_deg"] == pytest.approx(38.16, abs=0.05)


def test_decay_ratios_are_not_swapped(tmp_path, capsys):
    write_run(tmp_path, rings=(True, False))
    _, figures, _ = run(tmp_path, capsys)
    assert figures["decay_ldo"] > 0.2 and figures["decay_core"] == 0
    write_run(tmp_path, rings=(False, True))
    _, figures, _ = run(tmp_path, capsys)
    assert figures["decay_ldo"] == 0 and figures["decay_core"] > 0.2


def test_without_the_step_no_decay_is_printed(tmp_path, capsys):
    write_run(tmp_path, stepped=False)
    status, figures, _ = run(tmp_path, capsys)
    assert status == 0
    assert list(figures) == ["dvout_mv", "dpm_deg", "vout_ldo", "vout_core", "pm_ldo_deg", "pm_core_deg"]


@pytest.mark.parametrize("vout", [(1.2015, 1.2), (1.2, 1.2015)])
def test_output_difference_is_the_same_in_both_orders(tmp_path, capsys, vout):
    write_run(tmp_path, vout=vout)
    _, figures, _ = run(tmp_path, capsys)
    assert figures["dvout_mv"] == pytest.approx(1.5, abs=1e-6)
    assert (figures["vout_ldo"], figures["vout_core"]) == pytest.approx(vout, abs=1e-7)


@pytest.mark.parametrize("loops", [(two_poles, one_pole), (one_pole, two_poles)])
def test_margin_difference_is_the_same_in_both_orders(tmp_path, capsys, loops):
    write_run(tmp_path, loops=loops)
    _, figures, _ = run(tmp_path, capsys)
    assert figures["dpm_deg"] == pytest.approx(38.16, abs=0.05)


# RAILS
@pytest.mark.parametrize("vout, passes", [
    ((VIN, 1.2), True),
    ((VIN + 1e-6, 1.2), False),
    ((0.0, 1.2), True),
    ((-1e-6, 1.2), False),
    ((1.2, VIN + 1e-6), False),
    ((1.2, -1e-6), False),
])
def test_outputs_must_lie_within_the_rails(tmp_path, capsys, vout, passes):
    write_run(tmp_path, vout=vout)
    status, figures, err = run(tmp_path, capsys)
    if passes:
        assert status == 0 and "dvout_mv" in figures
    else:
        assert status == 1 and not figures
        assert "outside the rails" in err


# UNREADABLE FILES
@pytest.mark.parametrize("name", ["step_on.txt", "op.txt", "loop.txt", "loop_core.txt", "step.txt", "step_core.txt"])
def test_missing_file_fails(tmp_path, capsys, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    status, figures, err = run(tmp_path, capsys)
    assert status == 1 and not figures
    assert f"{name}: no such data file" in err


@pytest.mark.parametrize("name, text", [
    ("op.txt", ""),
    ("op.txt", f"{VIN} {VIN} {VIN} 1.2\n"),
    ("op.txt", f"{VIN} {VIN} {VIN} nan {VIN} 1.2\n"),
    ("op.txt", f"{VIN} {VIN} {VIN} 1.2 {VIN} 1.2\n{VIN} {VIN} {VIN} 1.2 {VIN} 1.2\n"),
    ("loop.txt", "Error: no such vector vout\n"),
    ("loop_core.txt", "1e1 2 0 1e1 0 0 1e1 0 0\n"),
    ("loop.txt", "1e1 2 0 1e1 -1 0\n1e2 2 0 2e2 -1 0\n1e3 2 0 1e3 -1 0\n"),
    ("loop_core.txt", "1e1 2 0 1e1 -1 0\n1e2 2 0 1e2 0 0\n1e3 2 0 1e3 -1 0\n"),
    ("step.txt", "0 1.2\n1e-8 x\n"),
    ("step_core.txt", "0 1.2 0\n"),
    ("step_on.txt", "2\n"),
    ("step_on.txt", ""),
])
def test_garbled_file_fails(tmp_path, capsys, name, text):
    write_run(tmp_path)
    (tmp_path / name).write_text(text)
    status, figures, err = run(tmp_path, capsys)
    assert status == 1 and not figures
    assert name in err


def test_run_folder_from_signoff_dir(tmp_path):
    write_run(tmp_path)
    done = subprocess.run([sys.executable, "benches/invisibility.py"], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[0].startswith("dvout_mv = ")
