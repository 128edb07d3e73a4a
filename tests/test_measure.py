import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


# LOOP GAIN
def two_pole(frequency, dc_gain=1000.0, first=1e3, second=1e6):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def sweep(points=400, start=1.0, stop=1e9):
    return [start * (stop / start) ** (k / (points - 1)) for k in range(points)]


def test_phase_margin_of_two_pole_loop_matches_hand_calculation():
    frequencies = sweep()
    gains = [two_pole(f) for f in frequencies]
    margin, crossing = measure.phase_margin(frequencies, gains)

    # |T| = 1 solved by hand: w^2 terms of (1 + (f/1e3)^2)(1 + (f/1e6)^2) = 1e6
    low, high = 1e3, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle)) > 1:
            low = middle
        else:
            high = middle
    expected = 180 - math.degrees(math.atan(low / 1e3) + math.atan(low / 1e6))
    assert crossing == pytest.approx(low, rel=2e-3)
    assert margin == pytest.approx(expected, abs=0.2)
    assert 50 < margin < 54


def test_middlebrook_recovers_a_unilateral_loop():
    # driver A with gain h and output admittance ya, load admittance yb
    h, ya, yb = -50 + 10j, 2e-3 + 1e-4j, 1e-3
    true_gain = -h * ya / (ya + yb)
    # voltage injection: va - vb = 1; current injection: 1 A into B with va = vb
    vb1 = ya / (ya * (h - 1) - yb)
    v1, i1 = vb1 + 1, yb * vb1
    v2 = 1 / (yb - ya * (h - 1))
    i2 = ya * (h - 1) * v2
    assert measure.middlebrook(v1, i1, v2, i2) == pytest.approx(true_gain, rel=1e-9)


def test_crossing_is_the_first_fall_through_one():
    frequencies = [1, 10, 100, 1000, 10000]
    gains = [10, 0.5, 2, 0.2, 0.1]
    margin, crossing = measure.phase_margin(frequencies, [complex(g, 0) for g in gains])
    assert 1 < crossing < 10


def test_loop_that_never_crosses_fails():
    frequencies = sweep(50)
    with pytest.raises(MeasureError, match="never falls through 1"):
        measure.phase_margin(frequencies, [complex(5, 0)] * 50)


def test_loop_that_starts_below_one_fails():
    frequencies = sweep(50)
    with pytest.raises(MeasureError, match="not above 1"):
        measure.phase_margin(frequencies, [complex(0.5, 0)] * 50)


def write_loop(path, rows):
    path.write_text("".join(" ".join(f"{v:.9e}" for v in row) + "\n" for row in rows))


def test_loop_file_round_trip(tmp_path):
    frequencies = sweep(200)
    rows = []
    for f in frequencies:
        t = two_pole(f)
        # a unilateral network with yb = 1 and ya = 1 has T = -h / 2
        h = -2 * t
        vb1 = 1 / (h - 2)
        v2 = 1 / (2 - h)
        values = [vb1 + 1, vb1, v2, (h - 1) * v2]
        row = []
        for value in values:
            row += [f, value.real, value.imag]
        rows.append(row)
    path = tmp_path / "loop.txt"
    write_loop(path, rows)
    margin, _ = measure.loop_figures(path)
    assert margin == pytest.approx(measure.phase_margin(frequencies, [two_pole(f) for f in frequencies])[0], abs=0.01)


def test_garbled_loop_file_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("1 2 3\nnot numbers here\n")
    with pytest.raises(MeasureError):
        measure.loop_figures(path)


def test_missing_loop_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such data file"):
        measure.loop_figures(tmp_path / "none.txt")


# SMALL STEP
def ringing(ratio, points=2000, final=1.2, first=-0.02, lobe=100):
    """Half-sine lobes of alternating sign, each ratio times the one before."""
    times = [k * 1e-8 for k in range(points)]
    values = []
    for k in range(points):
        n, position = divmod(k, lobe)
        values.append(final + first * (-ratio) ** n * math.sin(math.pi * position / lobe))
    return times, values


@pytest.mark.parametrize("ratio", [0.1, 0.3, 0.6])
def test_decay_ratio_of_a_damped_ring(ratio):
    times, values = ringing(ratio)
    assert measure.decay_ratio(times, values) == pytest.approx(ratio, rel=0.02)


def test_step_without_overshoot_gives_zero():
    times = [k * 1e-8 for k in range(1000)]
    values = [1.2 - 0.03 * math.exp(-t / 1e-6) for t in times]
    assert measure.decay_ratio(times, values) == 0


def test_overshoot_just_above_and_below_one_percent():
    times = [k * 1e-8 for k in range(1000)]
    for bump, counted in ((0.011, True), (0.009, False)):
        values = [1.2] * 1000
        values[100] = 1.2 - 0.05
        values[200] = 1.2 + 0.05 * bump
        ratio = measure.decay_ratio(times, values)
        assert (ratio > 0) == counted


def test_largest_deviation_is_first_extremum_in_either_order():
    times = [k * 1e-8 for k in range(1000)]
    base = [1.2] * 1000
    dip_first = list(base)
    dip_first[100], dip_first[200] = 1.2 - 0.04, 1.2 + 0.01
    peak_first = list(base)
    peak_first[100], peak_first[200] = 1.2 + 0.04, 1.2 - 0.01
    assert measure.decay_ratio(times, dip_first) == pytest.approx(0.25, rel=0.01)
    assert measure.decay_ratio(times, peak_first) == pytest.approx(0.25, rel=0.01)


def test_unsettled_record_fails():
    times = [k * 1e-8 for k in range(1000)]
    values = [1.2 - 0.02 + 0.02 * k / 999 for k in range(1000)]
    with pytest.raises(MeasureError, match="not settled"):
        measure.decay_ratio(times, values)


def test_step_too_small_to_measure_fails():
    times = [k * 1e-8 for k in range(1000)]
    values = [1.2 + (1e-6 if k == 10 else 0) for k in range(1000)]
    with pytest.raises(MeasureError, match="moved the output by only"):
        measure.decay_ratio(times, values)


def test_garbled_step_file_fails(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text("0 1.2\n1e-8 1.2 7\n")
    with pytest.raises(MeasureError, match="columns"):
        measure.step_record(path, 0)


def test_command_line_prints_figures_and_fails_cleanly(tmp_path, capsys, monkeypatch):
    times, values = ringing(0.3)
    path = tmp_path / "step.txt"
    path.write_text("".join(f"{t:.9e} {v:.9e}\n" for t, v in zip(times, values)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "step", "step.txt", "0"]) == 0
    assert capsys.readouterr().out.startswith("decay_ratio = 0.30")
    assert measure.main(["measure.py", "step", "missing.txt", "0"]) == 1
    assert measure.main(["measure.py", "loop"]) == 2


def test_settling_limit_just_inside_and_outside():
    times = [k * 1e-8 for k in range(1000)]
    for spread, settled in ((0.048, True), (0.054, False)):
        values = [1.2] * 1000
        values[50] = 1.2 - 0.1
        # a drift over the last tenth of the record; the dip is measured from the
        # tail's mean, so 0.048 and 0.054 land at 4.7 and 5.3 % of it
        for k in range(900, 1000):
            values[k] = 1.2 + 0.1 * spread * (k - 900) / 99
        if settled:
            measure.decay_ratio(times, values)
        else:
            with pytest.raises(MeasureError, match="not settled"):
                measure.decay_ratio(times, values)
