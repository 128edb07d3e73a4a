"""Figures that the benches compute from ngspice's written data."""

import cmath
import math
import os
import sys
from pathlib import Path


class MeasureError(ValueError):
    pass


# READING WRDATA FILES
def read_columns(path, count):
    """Rows of floats from an ngspice wrdata file, each row exactly count wide."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such data file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(values) != count:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {count}")
        if not all(math.isfinite(v) for v in values):
            raise MeasureError(f"{path}:{number}: value that is not finite")
        rows.append(values)
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} rows, too few to measure")
    return rows


# LOOP GAIN
def middlebrook(v_voltage, i_voltage, v_current, i_current):
    """Loop gain from the two injections of a probe between the driving node and the loop input.

    v_* and i_* are the driving node's voltage and the probe's current (from the
    driving node into the loop input) with the voltage source excited, then with
    the current source excited.
    """
    voltage_gain = -v_voltage / (v_voltage - 1)
    current_gain = -i_current / (i_current + 1)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def phase_margin(frequencies, gains):
    """Phase margin in degrees at the first fall of |T| through 1, with the crossing frequency."""
    if len(frequencies) != len(gains) or len(frequencies) < 3:
        raise MeasureError("loop gain needs matching frequency and gain lists")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise MeasureError("frequencies must rise")
    if abs(gains[0]) <= 1:
        raise MeasureError(f"loop gain is {abs(gains[0]):.3g} at {frequencies[0]:.3g} Hz, not above 1")

    phases = [math.degrees(cmath.phase(g)) for g in gains]
    for k in range(1, len(phases)):
        while phases[k] - phases[k - 1] > 180:
            phases[k] -= 360
        while phases[k] - phases[k - 1] < -180:
            phases[k] += 360

    for k in range(1, len(gains)):
        high, low = abs(gains[k - 1]), abs(gains[k])
        if high > 1 >= low:
            fraction = math.log(high) / (math.log(high) - math.log(low))
            log_f = math.log(frequencies[k - 1]) + fraction * (math.log(frequencies[k]) - math.log(frequencies[k - 1]))
            phase = phases[k - 1] + fraction * (phases[k] - phases[k - 1])
            return 180 + phase, math.exp(log_f)
    raise MeasureError("loop gain never falls through 1 in the swept range")


def loop_figures(path):
    """Phase margin and crossing from a wrdata file of v1 i1 v2 i2 (frequency, real, imaginary each)."""
    frequencies, gains = [], []
    for row in read_columns(path, 12):
        if not (row[0] == row[3] == row[6] == row[9]):
            raise MeasureError(f"{path}: the four vectors are not on one frequency grid")
        v1, i1, v2, i2 = (complex(row[k], row[k + 1]) for k in (1, 4, 7, 10))
        frequencies.append(row[0])
        gains.append(middlebrook(v1, i1, v2, i2))
    return phase_margin(frequencies, gains)


def voltage_loop_figures(path):
    """Phase margin and crossing from a wrdata file of the driving node and the loop input.

    The probe's voltage source is the only excitation, so the loop gain is
    -v(driving node) / v(loop input).
    """
    frequencies, gains = [], []
    for row in read_columns(path, 6):
        if row[0] != row[3]:
            raise MeasureError(f"{path}: the two vectors are not on one frequency grid")
        drive, loop_input = complex(row[1], row[2]), complex(row[4], row[5])
        if loop_input == 0:
            raise MeasureError(f"{path}: the loop input is 0 at {row[0]:.6g} Hz")
        frequencies.append(row[0])
        gains.append(-drive / loop_input)
    return phase_margin(frequencies, gains)


def step_record(path, start):
    """Times and output voltages from a wrdata file of one vector, from start on."""
    rows = read_columns(path, 2)
    kept = [(t, v) for t, v in rows if t >= start]
    return [t for t, _ in kept], [v for _, v in kept]


# SMALL STEP
def decay_ratio(times, values, settle_fraction=0.1, floor=20e-6):
    """Second extremum of the deviation from the final value over the first, 0 when there is none.

    The final value is the mean of the last settle_fraction of the record.
    Deviations smaller than floor volts or 1 % of the first extremum are not
    counted as extrema.
    """
    if len(times) != len(values) or len(times) < 10:
        raise MeasureError("step record needs at least 10 matching samples")
    if any(b <= a for a, b in zip(times, times[1:])):
        raise MeasureError("step record times must rise")
    tail_start = times[-1] - settle_fraction * (times[-1] - times[0])
    tail = [v for t, v in zip(times, values) if t >= tail_start]
    final = sum(tail) / len(tail)
    deviation = [v - final for v in values]

    first_index = max(range(len(deviation)), key=lambda k: abs(deviation[k]))
    first = deviation[first_index]
    if abs(first) < floor:
        raise MeasureError(f"the step moved the output by only {abs(first):.3g} V")
    spread = max(tail) - min(tail)
    if spread > 0.05 * abs(first):
        raise MeasureError(f"output has not settled: it moves {spread:.3g} V over the last "
                           f"{settle_fraction:.0%} of the record")

    threshold = max(floor, 0.01 * abs(first))
    best = 0.0
    for k in range(first_index + 1, len(deviation)):
        d = deviation[k]
        if d * first < 0 and abs(d) > threshold and abs(d) > best:
            best = abs(d)
        if best and d * first > 0:
            break
    return best / abs(first)


# COMMAND LINE
def main(argv):
    usage = "usage: measure.py loop FILE | measure.py step FILE START_S"
    if len(argv) < 3:
        print(usage, file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if argv[1] == "loop" and len(argv) == 3:
            margin, crossing = loop_figures(folder / argv[2])
            print(f"pm_deg = {margin:.3f}")
            print(f"ugf_hz = {crossing:.6g}")
        elif argv[1] == "step" and len(argv) == 4:
            times, values = step_record(folder / argv[2], float(argv[3]))
            print(f"decay_ratio = {decay_ratio(times, values):.4f}")
        else:
            print(usage, file=sys.stderr)
            return 2
    except (MeasureError, ValueError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
