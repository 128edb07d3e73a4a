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
    """Both injections as the deck writes them, 10 Hz to 1 GHz at 40 points a decade.

    A unilateral driver of gain h with unit admittances on both sides has a
    loop gain T = -h / 2; each row holds v1 i1 v2 i2 as frequency, real and
    imaginary parts.
    """
    rows = []
    for k in range(281):
        f = 10 ** (1 + k / 40)
        h = -2 * gain(f)
        vb1 = 1 / (h - 2)
        v2 = 1 / (2 - h)
        columns = [vb1 + 1, vb1, v2, (h - 1) * v2]
        rows.append(" ".join(f"{f:.9e} {complex(c).real:.12e} {complex(c).imag:.12e}" for c in columns))
    path.write_text("\n".join(rows) + "\n")


KICK_S = 1e-6
END_S = 11e-6


def kick_wave(times, first, ratio):
    """A ring after the kick, each extremum ratio times the one before, or a plain recovery without ratio."""
    if ratio is None:
        return [first * math.exp(-(t - KICK_S) / 0.3e-6) if t > KICK_S else 0 for t in times]
    damping = -math.log(ratio) / 0.25e-6
    return [first * math.exp(-damping * (t - KICK_S)) * math.sin(2 * math.pi * (t - KICK_S) / 0.5e-6)
            if t > KICK_S else 0 for t in times]


def write_kick(folder, ratios):
    """kick.txt of VOUT and the gate of both blocks, and windows.txt; ratios maps a signal to its ring's ratio."""
    times = [k * 1e-9 for k in range(11001)]
    columns = []
    for name, final, first in (("vout", 1.2, 0.02), ("gate", 1.2, -0.3), ("vout_core", 1.2, 0.02),
                               ("gate_core", 1.2, -0.3)):
        columns.append([final + swing for swing in kick_wave(times, first, ratios.get(name))])
    rows = [" ".join(f"{t:.9e} {column[k]:.9e}" for column in columns) for k, t in enumerate(times)]
    (folder / "kick.txt").write_text("\n".join(rows) + "\n")
    (folder / "windows.txt").write_text(f"kick {KICK_S:g} {END_S:g}\n")


def write_run(folder, vout=(1.2, 1.2), loops=(two_poles, one_pole), ratios=None):
    # op.txt pairs each vector with the plot's scale
    (folder / "op.txt").write_text(f"{VIN:.10e} {VIN:.10e} {VIN:.10e} {vout[0]:.10e} {VIN:.10e} {vout[1]:.10e}\n")
    write_loop(folder / "loop.txt", loops[0])
    write_loop(folder / "loop_core.txt", loops[1])
    write_kick(folder, {"gate": 0.4} if ratios is None else ratios)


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
                             "ugf_ldo_hz", "ugf_core_hz", "decay_ldo", "decay_core"]

    # Two poles: with the first far below the crossing, x = fc / p2 solves x^2 (1 + x^2) = 1,
    # so x = 0.7862 and PM = 90 + atan(p1 / fc) - atan(x) = 51.90 deg.
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    margin_two = 90 + math.degrees(math.atan(P1_HZ / (x * P2_HZ))) - math.degrees(math.atan(x))
    # One pole: fc = p1 sqrt(A0^2 - 1), PM = 90 + atan(p1 / fc) = 90.06 deg.
    margin_one = 90 + math.degrees(math.atan(1 / math.sqrt(A0 ** 2 - 1)))
    assert figures["pm_ldo_deg"] == pytest.approx(margin_two, abs=0.05)
    assert figures["pm_core_deg"] == pytest.approx(margin_one, abs=0.05)
    assert figures["dpm_deg"] == pytest.approx(38.16, abs=0.05)
    assert figures["ugf_ldo_hz"] == pytest.approx(x * P2_HZ, rel=0.01)
    assert figures["ugf_core_hz"] == pytest.approx(P1_HZ * math.sqrt(A0 ** 2 - 1), rel=0.01)


@pytest.mark.parametrize("ratios, ldo, core", [
    ({"gate": 0.4}, 0.4, 0),
    ({"gate_core": 0.4}, 0, 0.4),
    ({"vout": 0.35, "gate": 0.2, "vout_core": 0.2, "gate_core": 0.25}, 0.35, 0.25),
    ({"vout": 0.2, "gate": 0.35, "vout_core": 0.25, "gate_core": 0.2}, 0.35, 0.25),
])
def test_each_block_reads_the_worse_of_its_own_signals(tmp_path, capsys, ratios, ldo, core):
    write_run(tmp_path, ratios=ratios)
    status, figures, _ = run(tmp_path, capsys)
    assert status == 0
    assert figures["decay_ldo"] == pytest.approx(ldo, abs=0.003)
    assert figures["decay_core"] == pytest.approx(core, abs=0.003)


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
@pytest.mark.parametrize("name", ["op.txt", "loop.txt", "loop_core.txt", "kick.txt", "windows.txt"])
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
    ("loop.txt", "Error: no such vector v1\n"),
    ("loop_core.txt", "1e1 2 0 1e1 -1 0\n1e2 2 0 1e2 -1 0\n1e3 2 0 1e3 -1 0\n"),
    ("loop.txt", "".join(f"{f} 2 0 {f} 1 0 {f} 1 0 {2 * f} 1 0\n" for f in (1e1, 1e2, 1e3))),
    ("kick.txt", "0 1.2 0 1.2 0 1.2 0 1.2\n1e-9 1.2 1e-9 1.2 1e-9 1.2 1e-9 x\n"),
    ("kick.txt", "0 1.2 0 1.2 0 1.2\n"),
    ("windows.txt", "kick 1e-6\n"),
    ("windows.txt", ""),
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


def test_kick_that_misses_the_core_fails(tmp_path, capsys):
    write_run(tmp_path)
    rows = [line.split() for line in (tmp_path / "kick.txt").read_text().splitlines()]
    flat = [" ".join(words[:4] + [words[4], "1.2", words[6], "1.2"]) for words in rows]
    (tmp_path / "kick.txt").write_text("\n".join(flat) + "\n")
    status, figures, err = run(tmp_path, capsys)
    assert status == 1 and not figures
    assert "vout_core after kick" in err and "moved it by only" in err
