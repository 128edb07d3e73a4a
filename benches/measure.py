"""Figures that the benches compute from ngspice's written data."""

import cmath
import math
import os
import re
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


# RINGING
REVERSAL_FLOOR_V = 50e-6  # a smaller reversal makes no extremum
LEAST_MOVE_V = 0.5e-3  # an event that moves a signal less has not reached it
TAIL_SHARE = 0.1  # of each window, held to the floor
PAIR_SHARE = 0.1  # of the largest deviation, for a pair's earlier extremum and for its swing
WORD = re.compile(r"[a-z]\w*")


def turning_points(values, floor=REVERSAL_FLOOR_V):
    """Indices of the local extrema of values, each confirmed by a reversal of more than floor.

    The first sample is not an extremum: the search starts once the values have
    left it by more than floor. The last swing, which no reversal confirms, is
    the approach to the final value.
    """
    points, direction, pivot = [], 0, 0
    for k, value in enumerate(values):
        if direction == 0:
            if abs(value - values[0]) > floor:
                direction, pivot = (1 if value > values[0] else -1), k
        elif (value - values[pivot]) * direction > 0:
            pivot = k
        elif (values[pivot] - value) * direction > floor:
            points.append(pivot)
            direction, pivot = -direction, k
    return points


def extrema_ratio(extrema, largest):
    """Largest ratio of successive extrema, over pairs whose earlier one is at least a tenth of largest.

    The swing from one extremum of a pair to the other must be a tenth of
    largest too. Two extrema on opposite sides of the final value always
    swing by more than the earlier one, so this leaves out only a reversal on
    one side that is small against the event: a kink where a load ramp ends or
    a shoulder on a slow approach, which is no cycle of a ring.
    """
    least = PAIR_SHARE * largest
    ratios = [abs(later) / abs(earlier) for earlier, later in zip(extrema, extrema[1:])
              if abs(earlier) >= least and abs(later - earlier) >= least]
    return max(ratios, default=0.0)


def event_decay(times, values, start, stop, floor=REVERSAL_FLOOR_V):
    """Decay ratio of one signal over one event window, and the extrema about its final value.

    The final value is the mean of the window's last tenth, which must move by
    no more than floor. Pairs are counted against the largest deviation in the
    window, which is the first extremum of a kick. After a step the gate
    starts from its old level, and a wiggle of a fraction of a millivolt where
    the edge ends would otherwise be taken as the first extremum.
    """
    window = [(t, v) for t, v in zip(times, values) if start <= t <= stop]
    if len(window) < 10:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s holds {len(window)} samples, too few to measure")
    tail = [v for t, v in window if t >= stop - TAIL_SHARE * (stop - start)]
    spread = max(tail) - min(tail)
    if spread > floor:
        raise MeasureError(f"not settled: it moves {spread:.3g} V over the last {TAIL_SHARE:.0%} of the window "
                           f"{start:.4g} to {stop:.4g} s")
    final = sum(tail) / len(tail)
    deviations = [v - final for _, v in window]
    move = max(abs(d) for d in deviations)
    if move < LEAST_MOVE_V:
        raise MeasureError(f"the event at {start:.4g} s moved it by only {move:.3g} V")
    extrema = [deviations[k] for k in turning_points([v for _, v in window], floor)]
    return extrema_ratio(extrema, move), extrema


def ringing_record(path, names):
    """Times and the values of each named vector from a wrdata file of those vectors in that order."""
    rows = read_columns(path, 2 * len(names))
    for row in rows:
        if any(row[k] != row[0] for k in range(2, len(row), 2)):
            raise MeasureError(f"{path}: the vectors are not on one time grid at {row[0]:.6g} s")
    times = [row[0] for row in rows]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise MeasureError(f"{path}: times do not rise")
    return times, {name: [row[2 * k + 1] for row in rows] for k, name in enumerate(names)}


def event_windows(path):
    """Name, start and stop of each event, in time order, from the deck's windows file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such data file")
    windows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            if len(words) != 3 or not WORD.fullmatch(words[0]):
                raise ValueError
            name, start, stop = words[0], float(words[1]), float(words[2])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not NAME START STOP: {line.strip()[:60]}") from None
        if not (math.isfinite(start) and math.isfinite(stop) and 0 <= start < stop):
            raise MeasureError(f"{path}:{number}: window {start:g} to {stop:g} s is not a span of time")
        if windows and start < windows[-1][2]:
            raise MeasureError(f"{path}:{number}: window {name} starts before {windows[-1][0]} ends")
        if name in (window[0] for window in windows):
            raise MeasureError(f"{path}:{number}: event {name} is named twice")
        windows.append((name, start, stop))
    if not windows:
        raise MeasureError(f"{path}: no event window")
    return windows


def ringing_ratios(record_path, windows_path, names):
    """Decay ratio of each named signal after each event, keyed by event and name."""
    times, signals = ringing_record(record_path, names)
    ratios = {}
    for event, start, stop in event_windows(windows_path):
        if start < times[0] or stop > times[-1] * (1 + 1e-9):
            raise MeasureError(f"{record_path}: the record ({times[0]:.4g} to {times[-1]:.4g} s) does not cover "
                               f"the window {event} ({start:.4g} to {stop:.4g} s)")
        for name in names:
            try:
                ratios[event, name] = event_decay(times, signals[name], start, stop)[0]
            except MeasureError as error:
                raise MeasureError(f"{name} after {event}: {error}") from None
    return ratios


def ringing_figures(record_path, windows_path, names=("vout", "gate")):
    """decay_ratio, the worst over every event and signal, then each event's ratio of each signal."""
    figures = {f"decay_{event}_{name}": ratio
               for (event, name), ratio in ringing_ratios(record_path, windows_path, names).items()}
    return {"decay_ratio": max(figures.values()), **figures}


# COMMAND LINE
def main(argv):
    usage = "usage: measure.py loop FILE | measure.py ringing RECORD WINDOWS"
    if len(argv) < 3:
        print(usage, file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if argv[1] == "loop" and len(argv) == 3:
            margin, crossing = loop_figures(folder / argv[2])
            print(f"pm_deg = {margin:.3f}")
            print(f"ugf_hz = {crossing:.6g}")
        elif argv[1] == "ringing" and len(argv) == 4:
            for name, value in ringing_figures(folder / argv[2], folder / argv[3]).items():
                print(f"{name} = {value:.4f}")
        else:
            print(usage, file=sys.stderr)
            return 2
    except (MeasureError, ValueError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
