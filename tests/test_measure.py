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


# RINGING
PERIOD_S = 1e-6
STEP_S = PERIOD_S / 2000
FLOOR_V = measure.REVERSAL_FLOOR_V


def ring(start, first, ratio, stop, final=1.2):
    """Times and values of a ring that starts at start, each extremum ratio times the one before.

    first is the height of the sine's first lobe before damping; a damped sine
    has its extrema exactly half a period apart, so every ratio is exact.
    """
    damping = -math.log(ratio) / (PERIOD_S / 2)
    times = [k * STEP_S for k in range(int(round(stop / STEP_S)) + 1)]
    values = []
    for t in times:
        since = t - start
        swing = first * math.exp(-damping * since) * math.sin(2 * math.pi * since / PERIOD_S) if since > 0 else 0
        values.append(final + swing)
    return times, values


def decay(times, values, start=0.0):
    return measure.event_decay(times, values, start, times[-1])


@pytest.mark.parametrize("ratio", [0.29, 0.31])
def test_ring_just_below_and_above_the_bar(ratio):
    times, values = ring(0.5e-6, -0.02, ratio, 12e-6)
    measured, extrema = decay(times, values)
    assert measured == pytest.approx(ratio, abs=0.002)
    assert (measured > 0.3) == (ratio > 0.3)
    assert extrema[0] < 0 < extrema[1]


def test_second_order_step_matches_hand_calculation():
    # zeta = 0.35: pi zeta / sqrt(1 - zeta^2) = 1.17378, so each extremum is
    # e^-1.17378 = 0.30918 of the one before
    zeta, natural = 0.35, 2 * math.pi * 1e6
    damped = natural * math.sqrt(1 - zeta ** 2)
    times = [k * 0.5e-9 for k in range(24001)]
    values = [1.2 + 0.01 * (1 - math.exp(-zeta * natural * t) * (math.cos(damped * t)
                                                                + zeta / math.sqrt(1 - zeta ** 2) * math.sin(damped * t)))
              for t in times]
    measured, extrema = decay(times, values)
    assert measured == pytest.approx(0.30918, abs=5e-4)
    assert extrema[0] == pytest.approx(0.01 * 0.30918, rel=1e-3)


def test_one_sided_ring_reads_well_above_zero():
    # a ring riding on a slower recovery, so that VOUT stays below its final value
    times = [k * STEP_S for k in range(32001)]
    values = []
    for t in times:
        recovery = -0.02 * math.exp(-t / 1.2e-6)
        swing = 0.006 * math.exp(-t / 0.8e-6) * math.sin(2 * math.pi * t / PERIOD_S)
        values.append(1.2 + recovery + swing)
    measured, extrema = decay(times, values)
    assert len(extrema) >= 4 and all(value < 0 for value in extrema)
    assert measured > 0.5


def test_monotonic_settling_reads_zero():
    times = [k * STEP_S for k in range(20001)]
    values = [1.2 - 0.03 * math.exp(-t / 1e-6) for t in times]
    assert decay(times, values) == (0.0, [])


@pytest.mark.parametrize("wiggle, counted", [(0.9, False), (1.1, True)])
def test_reversal_just_below_and_above_the_floor(wiggle, counted):
    # one clean lobe, then a dip and a rise of wiggle times the floor near the final value
    times = [k * 1e-8 for k in range(1000)]
    values = [1.2] * 1000
    for k in range(50, 150):
        values[k] = 1.2 - 0.02 * math.sin(math.pi * (k - 50) / 100)
    for k in range(150, 250):
        values[k] = 1.2 + wiggle * FLOOR_V * math.sin(math.pi * (k - 150) / 100)
    measured, extrema = decay(times, values)
    assert len(extrema) == (2 if counted else 1)
    assert measured == pytest.approx(wiggle * FLOOR_V / 0.02 if counted else 0, abs=1e-6)


def test_settled_tail_near_the_floor_makes_no_extremum():
    times, values = ring(0.5e-6, -0.02, 0.25, 12e-6)
    clean, clean_extrema = decay(times, values)
    # numeric wiggle of 0.9 times the floor, peak to peak, on every sample after the ring
    noisy = [v + (0.45 * FLOOR_V * (-1) ** k if t > 5e-6 else 0) for k, (t, v) in enumerate(zip(times, values))]
    measured, extrema = decay(times, noisy)
    assert measured == pytest.approx(clean, abs=1e-4)
    assert len(extrema) == len(clean_extrema)


@pytest.mark.parametrize("share, counted", [(0.09, False), (0.11, True)])
def test_pair_counts_only_from_a_tenth_of_the_largest(share, counted):
    # -20 mV, then share of it, then a lobe three times larger than that
    times = [k * 1e-8 for k in range(1000)]
    values = [1.2] * 1000
    for start, height in ((50, -0.02), (150, 0.02 * share), (250, -0.06 * share)):
        for k in range(start, start + 100):
            values[k] = 1.2 + height * math.sin(math.pi * (k - start) / 100)
    measured, _ = decay(times, values)
    assert measured == pytest.approx(3.0 if counted else share, rel=1e-6)


def segments(levels, length=100, tail=450, count=1200):
    """Values at 1.2 V plus each level in turn, reached along a quarter sine of length samples, then back to 1.2 V."""
    values = [1.2] * count
    k, here = 50, 0.0
    for level in levels:
        for step in range(length):
            values[k + step] = 1.2 + here + (level - here) * math.sin(math.pi / 2 * step / length)
        k, here = k + length, level
    for step in range(tail):
        values[k + step] = 1.2 + here * math.cos(math.pi / 2 * step / tail)
    return [n * 1e-8 for n in range(count)], values


@pytest.mark.parametrize("swing, counted", [(0.09, False), (0.11, True)])
def test_one_sided_pair_counts_only_from_a_swing_of_a_tenth(swing, counted):
    # -20 mV, back by swing times 20 mV while still below the final value, then down to -19.5 mV
    low, high, last = -0.02, -0.02 + 0.02 * swing, -0.0195
    times, values = segments([low, high, last])
    measured, extrema = decay(times, values)
    assert extrema == pytest.approx([low, high, last], abs=1e-9)
    assert measured == pytest.approx(abs(high) / abs(low) if counted else 0, rel=1e-6)


def test_shoulder_on_a_slow_approach_makes_no_pair():
    # as VOUT of the extracted core after a step: -10 mV, back to -1.38 mV, a shoulder down to -1.57 mV, then settled
    times, values = segments([-0.010, -0.00138, -0.00157])
    measured, extrema = decay(times, values)
    assert extrema == pytest.approx([-0.010, -0.00138, -0.00157], abs=1e-9)
    assert measured == pytest.approx(0.138, rel=1e-6)


def test_gate_step_wiggle_is_weighed_against_the_whole_move():
    # the gate starts 30 mV from its final value and wiggles by 0.2 mV where the edge ends
    times = [k * 1e-9 for k in range(4000)]
    values = []
    for k, t in enumerate(times):
        move = 0.03 * max(1 - t / 100e-9, 0)
        wiggle = -0.0002 * math.sin(2 * math.pi * (t - 100e-9) / 20e-9) if 100e-9 < t < 130e-9 else 0
        values.append(0.9 + move + wiggle)
    measured, extrema = decay(times, values)
    assert len(extrema) >= 2 and measured == 0


def test_unsettled_window_fails():
    times, values = ring(0.5e-6, -0.02, 0.9, 12e-6)
    with pytest.raises(MeasureError, match="not settled"):
        decay(times, values)


def test_tail_just_inside_and_outside_the_floor():
    times = [k * 1e-8 for k in range(1000)]
    for drift, settled in ((0.95, True), (1.05, False)):
        values = [1.2] * 1000
        for k in range(50, 150):
            values[k] = 1.2 - 0.02 * math.sin(math.pi * (k - 50) / 100)
        for k in range(900, 1000):
            values[k] = 1.2 + drift * FLOOR_V * (k - 900) / 99
        if settled:
            decay(times, values)
        else:
            with pytest.raises(MeasureError, match="not settled"):
                decay(times, values)


def test_event_that_moves_too_little_fails():
    times = [k * 1e-8 for k in range(1000)]
    values = [1.2 + (0.4e-3 if 100 <= k < 110 else 0) for k in range(1000)]
    with pytest.raises(MeasureError, match="moved it by only"):
        decay(times, values)


def test_short_window_fails():
    times = [k * 1e-8 for k in range(1000)]
    values = [1.2] * 1000
    with pytest.raises(MeasureError, match="too few"):
        measure.event_decay(times, values, 1e-6, 1.05e-6)


# RINGING FILES
EVENTS = (("step", 1e-6, 11e-6), ("back", 11e-6, 21e-6), ("kick", 21e-6, 31e-6))


def write_ringing(folder, ratios, windows=EVENTS, moved=("step", "back", "kick")):
    """ring.txt of VOUT and the gate, and windows.txt.

    ratios maps (event, signal) to the ratio of a ring that the event starts;
    every other event in moved sets its signals settling without a ring.
    """
    times = [k * STEP_S for k in range(int(round(31e-6 / STEP_S)) + 1)]
    columns = {}
    for signal, final, first in (("vout", 1.2, 0.02), ("gate", 0.9, -0.05)):
        values = [final] * len(times)
        for event, start, stop in EVENTS:
            ratio = ratios.get((event, signal))
            if ratio is not None:
                _, swing = ring(start + 0.2e-6, first, ratio, 31e-6, final=0)
            elif event in moved:
                swing = [first * math.exp(-(t - start) / 0.5e-6) if t >= start else 0 for t in times]
            else:
                continue
            values = [v + s for v, s in zip(values, swing)]
        columns[signal] = values
    rows = [f"{t:.9e} {v:.9e} {t:.9e} {g:.9e}" for t, v, g in zip(times, columns["vout"], columns["gate"])]
    (folder / "ring.txt").write_text("\n".join(rows) + "\n")
    (folder / "windows.txt").write_text("".join(f"{name} {start:.6g} {stop:.6g}\n" for name, start, stop in windows))
    return folder / "ring.txt", folder / "windows.txt"


@pytest.mark.parametrize("ratios, worst", [
    ({("kick", "vout"): 0.4, ("kick", "gate"): 0.2}, "decay_kick_vout"),
    ({("kick", "vout"): 0.2, ("kick", "gate"): 0.4}, "decay_kick_gate"),
    ({("step", "vout"): 0.4, ("kick", "vout"): 0.2}, "decay_step_vout"),
    ({("step", "vout"): 0.2, ("kick", "vout"): 0.4}, "decay_kick_vout"),
])
def test_worst_over_signals_and_events_in_both_orders(tmp_path, ratios, worst):
    figures = measure.ringing_figures(*write_ringing(tmp_path, ratios))
    assert list(figures)[0] == "decay_ratio"
    assert figures["decay_ratio"] == pytest.approx(0.4, abs=0.003)
    assert figures[worst] == figures["decay_ratio"]
    assert len(figures) == 7
    quiet = [f"decay_{event}_{signal}" for event, _, _ in EVENTS for signal in ("vout", "gate")
             if (event, signal) not in ratios]
    assert all(figures[name] == 0 for name in quiet)


def test_command_line_prints_figures_and_fails_cleanly(tmp_path, capsys, monkeypatch):
    write_ringing(tmp_path, {("back", "gate"): 0.3})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "ringing", "ring.txt", "windows.txt"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("decay_ratio = 0.30") and "decay_back_gate = 0.30" in lines[4]
    assert measure.main(["measure.py", "ringing", "missing.txt", "windows.txt"]) == 1
    assert measure.main(["measure.py", "ringing", "ring.txt"]) == 2
    assert measure.main(["measure.py", "loop"]) == 2


@pytest.mark.parametrize("name", ["ring.txt", "windows.txt"])
def test_missing_ringing_file_fails(tmp_path, name):
    paths = write_ringing(tmp_path, {})
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError, match="no such data file"):
        measure.ringing_figures(*paths)


@pytest.mark.parametrize("text, message", [
    ("0 1.2 0\n", "columns"),
    ("0 1.2 0 0.9\n1e-8 1.2 1e-8 0.9\n2e-8 1.2 2e-8 x\n", "not a row of numbers"),
    ("0 1.2 0 0.9\n1e-8 1.2 2e-8 0.9\n2e-8 1.2 2e-8 0.9\n", "one time grid"),
    ("0 1.2 0 0.9\n2e-8 1.2 2e-8 0.9\n1e-8 1.2 1e-8 0.9\n", "do not rise"),
    ("", "too few"),
])
def test_garbled_record_fails(tmp_path, text, message):
    paths = write_ringing(tmp_path, {})
    (tmp_path / "ring.txt").write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.ringing_figures(*paths)


@pytest.mark.parametrize("text, message", [
    ("", "no event window"),
    ("step 1e-6\n", "not NAME START STOP"),
    ("step 1e-6 2e-6 3e-6\n", "not NAME START STOP"),
    ("2step 1e-6 2e-6\n", "not NAME START STOP"),
    ("step 1e-6 later\n", "not NAME START STOP"),
    ("step 2e-6 1e-6\n", "not a span of time"),
    ("step 1e-6 nan\n", "not a span of time"),
    ("step 1e-6 11e-6\nback 10e-6 20e-6\n", "starts before step ends"),
    ("step 1e-6 11e-6\nstep 11e-6 21e-6\n", "named twice"),
    ("kick 21e-6 32e-6\n", "does not cover"),
])
def test_garbled_windows_fail(tmp_path, text, message):
    paths = write_ringing(tmp_path, {})
    (tmp_path / "windows.txt").write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.ringing_figures(*paths)


def test_record_cut_short_fails(tmp_path):
    paths = write_ringing(tmp_path, {("kick", "gate"): 0.3})
    lines = (tmp_path / "ring.txt").read_text().splitlines()
    (tmp_path / "ring.txt").write_text("\n".join(lines[: len(lines) * 5 // 6]) + "\n")
    with pytest.raises(MeasureError, match="does not cover the window kick"):
        measure.ringing_figures(*paths)


def test_signal_that_an_event_misses_fails(tmp_path):
    # a kick that never reached the gate leaves both signals flat in its window
    paths = write_ringing(tmp_path, {("step", "vout"): 0.2}, moved=("step", "back"))
    with pytest.raises(MeasureError, match="vout after kick: the event"):
        measure.ringing_figures(*paths)


def test_ramp_kink_on_a_slow_tail_makes_no_pair():
    # as the gate after the step back at ss, 125 C, 1.6 V, 2 mA in the sign-off run: a 37 mV fall over
    # the load ramp, a bump where the ramp ends that reverses the fall by about 0.09 mV 5.7 mV from the
    # final value, then a 1 us tail
    times = [k * 1e-9 for k in range(8000)]
    values = []
    for t in times:
        if t < 120e-9:
            deviation = 0.0426 - (0.0426 - 0.0057) * t / 120e-9
        else:
            deviation = 0.0057 * math.exp(-(t - 120e-9) / 1e-6)
            deviation += 0.00015 * math.sin(math.pi * (t - 120e-9) / 20e-9) if t < 140e-9 else 0
        values.append(0.3 + deviation)
    measured, extrema = decay(times, values)
    assert measured < 0.3
