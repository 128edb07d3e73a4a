"""Node voltages from the probe's test-pin decay, by Algorithm 2 of "Noninvasive Voltage
Measurement Through an On-chip Test Structure" (Practical Implementation).

The decay current is Cex dVc/dt. From the test pin inwards, M2 and the two
transmission gates are each solved for the voltage on their far side, and the
selected sense device M1 is inverted for its gate voltage. Every device model
is fitted from the probe's own monitor sweeps, never from a probed node.
"""

import bisect
import csv
import math
import re
import statistics
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

TWO_PHI_V = 0.8              # surface potential in the body-effect term, the same for every fit
CURRENT_FLOOR_A = 1e-16      # table currents below this are taken as this
MIN_DECAY_SAMPLES = 8
MIN_SWEEP_POINTS = 10

# Copies of each device kind on its monitor pin
COPIES = {"n": 2, "p": 2, "vt": 3, "vs": 1, "pl": 2}
MONITOR_PINS = {"n": "MON_N", "p": "MON_P", "vt": "MON_VT", "vs": "MON_VS", "pl": "MON_PL"}
NEEDED = ("n", "p", "vt", "vs")          # MON_PL only where a channel has the low-range branch

TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9}
VOLTAGE_UNITS = {"V": 1.0, "mV": 1e-3}
CURRENT_UNITS = {"A": 1.0, "mA": 1e-3, "uA": 1e-6, "nA": 1e-9, "pA": 1e-12}
HEADER_FIELD = re.compile(r"^\s*([A-Za-z][\w()]*)\s*\[\s*(\w+)\s*\]\s*$")


class ReconstructionError(ValueError):
    pass


# TESTER FILES
def read_columns(path, units):
    """Two or more columns of a tester's CSV, scaled to SI by the units in its header.

    units lists, for each column, the table of units that it may carry. Lines
    starting with '#' before the header are comments.
    """
    path = Path(path)
    if not path.is_file():
        raise ReconstructionError(f"{path}: no such file")
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    except UnicodeDecodeError:
        raise ReconstructionError(f"{path}: not a text file") from None
    if not lines:
        raise ReconstructionError(f"{path}: empty")

    header = next(csv.reader([lines[0]]))
    if len(header) != len(units):
        raise ReconstructionError(f"{path}: header has {len(header)} columns, expected {len(units)}")
    scales = []
    for column, (text, table) in enumerate(zip(header, units), start=1):
        found = HEADER_FIELD.match(text)
        if not found:
            raise ReconstructionError(f"{path}: header column {column} '{text.strip()}' names no unit, "
                                      f"write it as 'name [unit]'")
        if found[2] not in table:
            raise ReconstructionError(f"{path}: header column {column} has unit '{found[2]}', "
                                      f"expected one of {', '.join(table)}")
        scales.append(table[found[2]])

    columns = [[] for _ in units]
    for number, row in enumerate(csv.reader(lines[1:]), start=2):
        if len(row) != len(units):
            raise ReconstructionError(f"{path}: row {number} has {len(row)} fields, expected {len(units)}")
        for column, (word, scale) in enumerate(zip(row, scales)):
            try:
                value = float(word)
            except ValueError:
                raise ReconstructionError(f"{path}: row {number}: '{word.strip()}' is not a number") from None
            if not math.isfinite(value):
                raise ReconstructionError(f"{path}: row {number}: value is not finite")
            columns[column].append(value * scale)
    return columns


def rising(values, path, what):
    for index in range(1, len(values)):
        if values[index] <= values[index - 1]:
            raise ReconstructionError(f"{path}: {what} does not rise at row {index + 2} "
                                      f"({values[index - 1]:.6g} then {values[index]:.6g})")


@dataclass
class Decay:
    time_s: list
    tp_v: list


def read_decay(path):
    time_s, tp_v = read_columns(path, [TIME_UNITS, VOLTAGE_UNITS])
    if len(time_s) < MIN_DECAY_SAMPLES:
        raise ReconstructionError(f"{path}: {len(time_s)} samples, at least {MIN_DECAY_SAMPLES} are needed")
    rising(time_s, path, "time")
    return Decay(time_s, tp_v)


@dataclass
class Sweep:
    volts: list
    amps: list            # per device: the pin's current over its copies


def read_sweep(path, kind):
    volts, amps = read_columns(path, [VOLTAGE_UNITS, CURRENT_UNITS])
    if len(volts) < MIN_SWEEP_POINTS:
        raise ReconstructionError(f"{path}: {len(volts)} points, at least {MIN_SWEEP_POINTS} are needed")
    rising(volts, path, "voltage")
    return Sweep(volts, [current / COPIES[kind] for current in amps])


@dataclass
class Monitors:
    n: Sweep              # M1 copies, diode-connected, source at VSS
    p: Sweep              # M2 and switch PMOS copies, source on the pin, gate and drain at VSS, well at VIN
    vt: Sweep             # switch NMOS copies, diode-connected, source at VSS
    vs: Sweep             # the source-bias leg: switch NMOS with gate and drain at VIN, source swept
    pl: Sweep = None      # M1p copies, source and well on the pin, gate and drain at VSS


def read_monitors(paths):
    missing = [kind for kind in NEEDED if not paths.get(kind)]
    if missing:
        raise ReconstructionError("no sweep for " + ", ".join(MONITOR_PINS[kind] for kind in missing))
    return Monitors(**{kind: read_sweep(path, kind) for kind, path in paths.items() if path})


# TABLES
class Table:
    """A monotonic current against voltage, interpolated in log current."""

    def __init__(self, volts, amps, name):
        self.name = name
        self.volts = list(volts)
        self.logs = [math.log(max(current, CURRENT_FLOOR_A)) for current in amps]
        self.increasing = self.logs[-1] > self.logs[0]
        self.ordered = all(a <= b for a, b in zip(self.logs, self.logs[1:]))

    def current(self, volts):
        xs, ys = self.volts, self.logs
        if volts <= xs[0]:
            index = 1
        elif volts >= xs[-1]:
            index = len(xs) - 1
        else:
            index = bisect.bisect_right(xs, volts)
        x0, x1, y0, y1 = xs[index - 1], xs[index], ys[index - 1], ys[index]
        return math.exp(y0 + (y1 - y0) * (volts - x0) / (x1 - x0))

    def currents(self, volts):
        """current() over an array of voltages."""
        xs, ys = np.asarray(self.volts), np.asarray(self.logs)
        volts = np.asarray(volts, dtype=float)
        index = np.clip(np.searchsorted(xs, volts, side="right"), 1, len(xs) - 1)
        x0, x1, y0, y1 = xs[index - 1], xs[index], ys[index - 1], ys[index]
        return np.exp(y0 + (y1 - y0) * (volts - x0) / (x1 - x0))

    def voltage(self, amps):
        """The voltage at which the table carries amps, on its monotonic rise."""
        if not self.increasing:
            raise ReconstructionError(f"{self.name}: table does not rise")
        target = math.log(max(amps, CURRENT_FLOOR_A))
        if target > self.logs[-1]:
            raise ReconstructionError(f"{self.name}: {amps:.3g} A is above the sweep's "
                                      f"{math.exp(self.logs[-1]):.3g} A")
        # the last crossing from below, so that a flat floor at the bottom is passed over
        if self.ordered:
            index = bisect.bisect_left(self.logs, target)
        else:
            index = len(self.logs) - 1
            while index > 0 and self.logs[index - 1] >= target:
                index -= 1
        if index == 0:
            return self.volts[0]
        x0, x1, y0, y1 = self.volts[index - 1], self.volts[index], self.logs[index - 1], self.logs[index]
        return x0 + (x1 - x0) * (target - y0) / (y1 - y0)


# SQUARE-LAW FITS
@dataclass
class SquareLaw:
    k: float              # A/V^2
    vt0: float            # V
    gamma: float = 0.0    # V^0.5
    lam: float = 0.0      # 1/V

    def vt(self, vsb):
        return self.vt0 + self.gamma * (math.sqrt(TWO_PHI_V + max(vsb, -0.5 * TWO_PHI_V)) - math.sqrt(TWO_PHI_V))

    def current(self, vgs, vds, vsb=0.0):
        """Drain current of a device with vds >= 0: triode (2) or saturation (3) of the paper."""
        overdrive = vgs - self.vt(vsb)
        if overdrive <= 0 or vds <= 0:
            return 0.0
        if vds < overdrive:
            return self.k * (overdrive * vds - 0.5 * vds * vds) * (1 + self.lam * vds)
        return 0.5 * self.k * overdrive * overdrive * (1 + self.lam * vds)

    def currents(self, vgs, vds, vsb=0.0):
        """current() over arrays, which broadcast against each other."""
        vgs, vds, vsb = (np.asarray(value, dtype=float) for value in (vgs, vds, vsb))
        threshold = self.vt0 + self.gamma * (np.sqrt(TWO_PHI_V + np.maximum(vsb, -0.5 * TWO_PHI_V))
                                             - math.sqrt(TWO_PHI_V))
        overdrive = vgs - threshold
        triode = self.k * (overdrive * vds - 0.5 * vds * vds) * (1 + self.lam * vds)
        saturation = 0.5 * self.k * overdrive * overdrive * (1 + self.lam * vds)
        amps = np.where(vds < overdrive, triode, saturation)
        return np.where((overdrive <= 0) | (vds <= 0), 0.0, amps)


def line_fit(xs, ys):
    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    sxx = sum((x - mean_x) ** 2 for x in xs)
    if sxx <= 0:
        raise ReconstructionError("fit over a single voltage")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sxx
    residual = sum((y - mean_y - slope * (x - mean_x)) ** 2 for x, y in zip(xs, ys))
    return slope, mean_y - slope * mean_x, residual


def strong_inversion(sweep, fraction):
    """Points of a rising sweep whose current is at least fraction of its greatest."""
    top = max(sweep.amps)
    points = [(v, i) for v, i in zip(sweep.volts, sweep.amps) if i >= fraction * top]
    if len(points) < 4 or top <= 0:
        raise ReconstructionError("too few points in strong inversion to fit a square law")
    return points


def fit_square_law(points, body):
    """K, Vt0, gamma and lambda of diode data: I = K/2 (V - Vt(body(V)))^2 (1 + lambda V).

    body(V) gives the source-to-body voltage of each point, or None for no body
    effect. For each gamma and lambda on a grid, sqrt(I / (1 + lambda V)) is a
    line in V - gamma term, which gives K and Vt0; the best grid point is refined.
    """
    gammas = [0.0] if body is None else [0.02 * step for step in range(51)]
    lambdas = [0.01 * step for step in range(41)]

    def score(gamma, lam):
        xs, ys = [], []
        for volts, amps in points:
            shift = 0.0 if body is None else gamma * (math.sqrt(TWO_PHI_V + body(volts)) - math.sqrt(TWO_PHI_V))
            xs.append(volts - shift)
            ys.append(math.sqrt(amps / (1 + lam * volts)))
        slope, intercept, residual = line_fit(xs, ys)
        return residual, slope, intercept

    best = min((score(g, l)[0], g, l) for g in gammas for l in lambdas)
    _, gamma, lam = best
    step_gamma, step_lambda = (0.02 if body is not None else 0.0), 0.01
    for _ in range(4):
        step_gamma, step_lambda = step_gamma / 4, step_lambda / 4
        candidates = [(max(gamma + a * step_gamma, 0.0), max(lam + b * step_lambda, 0.0))
                      for a in range(-4, 5) for b in range(-4, 5)]
        _, gamma, lam = min((score(g, l)[0], g, l) for g, l in candidates)
    _, slope, intercept = score(gamma, lam)
    if slope <= 0:
        raise ReconstructionError("square-law fit gives no positive K")
    return SquareLaw(k=2 * slope * slope, vt0=-intercept / slope, gamma=gamma, lam=lam)


# DEVICE MODELS
@dataclass
class Models:
    """Every device of the decay path, fitted from one set of monitor sweeps."""
    vin: float
    sense: SquareLaw                  # M1
    pmos: SquareLaw                   # M2 and the switch PMOS, |Vt| and VSG
    nmos: SquareLaw                   # the switch NMOS
    sense_table: Table = None
    pmos_table: Table = None          # current with gate at 0 and well at VIN against source voltage
    nmos_table: Table = None          # current with gate and drain at VIN against source voltage
    low: SquareLaw = None             # M1p of the low-range branch, VSG = VSD on its monitor
    low_table: Table = None
    fit_fraction: float = 0.05


def fit_models(monitors, vin, fit_fraction=0.05):
    sense = fit_square_law(strong_inversion(monitors.n, fit_fraction), None)
    pmos = fit_square_law(strong_inversion(monitors.p, fit_fraction), lambda volts: vin - volts)
    nmos = fit_square_law(strong_inversion(monitors.vt, fit_fraction), None)

    # the source-bias leg gives the switch NMOS its body effect
    leg = [(v, i) for v, i in zip(monitors.vs.volts, monitors.vs.amps)
           if vin - v - nmos.vt0 > 0.1 and i >= fit_fraction * max(monitors.vs.amps)]
    if len(leg) < 4:
        raise ReconstructionError(f"{MONITOR_PINS['vs']}: too few points in strong inversion for the body effect")
    best = None
    for step in range(101):
        gamma = 0.01 * step
        trial = SquareLaw(nmos.k, nmos.vt0, gamma, nmos.lam)
        error = sum((math.sqrt(trial.current(vin - v, vin - v, v)) - math.sqrt(i)) ** 2 for v, i in leg)
        if best is None or error < best[0]:
            best = (error, gamma)
    nmos.gamma = best[1]

    models = Models(vin=vin, sense=sense, pmos=pmos, nmos=nmos,
                    sense_table=Table(monitors.n.volts, monitors.n.amps, MONITOR_PINS["n"]),
                    pmos_table=Table(monitors.p.volts, monitors.p.amps, MONITOR_PINS["p"]),
                    nmos_table=Table(monitors.vs.volts, monitors.vs.amps, MONITOR_PINS["vs"]),
                    fit_fraction=fit_fraction)
    if monitors.pl is not None:
        models.low = fit_square_law(strong_inversion(monitors.pl, fit_fraction), None)
        models.low_table = Table(monitors.pl.volts, monitors.pl.amps, MONITOR_PINS["pl"])
    return models


# PATH DEVICES
def pmos_current(models, model, high, low):
    """M2 or a switch PMOS: gate at VSS, well at VIN, from high to low."""
    if model == "table":
        return models.pmos_table.current(high) - models.pmos_table.current(low)
    return models.pmos.current(high, high - low, models.vin - high)


def nmos_current(models, model, high, low):
    """A switch NMOS with its gate at VIN, body at VSS, from high to low."""
    if model == "table":
        return models.nmos_table.current(low) - models.nmos_table.current(high)
    return models.nmos.current(models.vin - low, high - low, low)


def far_side(models, model, high, amps, switch):
    """The voltage below a series device that carries amps, by Newton-Raphson held in a bracket."""
    def error(low):
        current = pmos_current(models, model, high, low)
        if switch:
            current += nmos_current(models, model, high, low)
        return current - amps

    bottom, top = 0.0, high
    if error(bottom) < 0:
        raise ReconstructionError(f"a series device cannot carry {amps:.3g} A from {high:.4f} V")
    low = high - 1e-3
    for _ in range(100):
        value = error(low)
        if abs(value) <= 1e-6 * amps + 1e-15:
            return low
        if value > 0:
            bottom = low
        else:
            top = low
        slope = (error(low - 1e-5) - value) / -1e-5
        step = low - value / slope if slope < 0 else None
        low = step if step is not None and bottom < step < top else 0.5 * (bottom + top)
        if top - bottom < 1e-9:
            return low
    raise ReconstructionError(f"no convergence below {high:.4f} V at {amps:.3g} A")


def sense_gate(models, model, amps, drain):
    """M1's gate voltage for amps at this drain voltage, by region (paper, (11) and (12))."""
    sense = models.sense
    if model == "table":
        gate = models.sense_table.voltage(amps)
        for _ in range(3):
            # the monitor's drain sits at its gate, M1's at its drain
            gate = models.sense_table.voltage(amps * (1 + sense.lam * gate) / (1 + sense.lam * drain))
        return gate
    boundary = 0.5 * sense.k * drain * drain * (1 + sense.lam * drain)
    if amps < boundary:
        return sense.vt0 + math.sqrt(2 * amps / (sense.k * (1 + sense.lam * drain)))
    return amps / (sense.k * drain) + drain / 2 + sense.vt0


# THE PASS-GATE CHANNEL
# Its channel holds M1 and the low-range branch M1p, a PMOS with its source and
# well on M1's drain and its drain at VSS. Their currents add, so one level of
# current can have two gate voltages; the fit uses how the current changes as
# the path falls, which moves M1p's and not M1's.
ANSWERS_APART_V = 0.03           # two fits closer than this are one answer
NEITHER_RMS = 0.05               # rms error in ln(current) above which no branch fits
TWO_ANSWERS_RATIO = 3.0          # a second fit within this factor of the best is a second answer
FIT_SAMPLES = 200


def sense_current(models, model, gate, drain):
    """M1 in saturation at this gate and drain."""
    if model == "table":
        lam = models.sense.lam
        return models.sense_table.current(gate) * (1 + lam * drain) / (1 + lam * gate)
    return models.sense.current(gate, drain)


def low_current(models, model, gate, source):
    """M1p with its source (and well) at source, gate at gate and drain at VSS."""
    sg = source - gate
    if model == "table":
        lam = models.low.lam
        return models.low_table.current(sg) * (1 + lam * source) / (1 + lam * max(sg, 0.0))
    return models.low.current(sg, source)


def sense_currents(models, model, gate, drain):
    """sense_current() over arrays of gate and drain voltages."""
    if model == "table":
        lam = models.sense.lam
        return models.sense_table.currents(gate) * (1 + lam * drain) / (1 + lam * gate)
    return models.sense.currents(gate, drain)


def low_currents(models, model, gate, source):
    """low_current() over arrays of gate and source voltages."""
    sg = source - gate
    if model == "table":
        lam = models.low.lam
        return models.low_table.currents(sg) * (1 + lam * source) / (1 + lam * np.maximum(sg, 0.0))
    return models.low.currents(sg, source)


def fit_two_branches(models, model, points, branches="np"):
    """The gate voltage whose channel current best follows (drain, amps) over the decay.

    branches names the sense devices that conduct: "np" both, "p" M1p alone.
    Returns (gate, rms of ln current, the runner-up answer and its rms or None).
    """
    if models.low is None:
        raise ReconstructionError(f"the pass-gate channel needs the {MONITOR_PINS['pl']} sweep")
    step = max(1, len(points) // FIT_SAMPLES)
    points = points[::step]
    drains = np.array([drain for drain, _ in points])
    logs = np.array([math.log(amps) for _, amps in points])
    twos = np.full(len(points), 2.0)

    def rms(gates):
        # one row of points per gate
        gates = np.asarray(gates, dtype=float)[:, np.newaxis]
        current = low_currents(models, model, gates, drains)
        if "n" in branches:
            current = current + sense_currents(models, model, gates, drains)
        errors = np.log(np.maximum(current, CURRENT_FLOOR_A)) - logs

        # Squares go through pow (an array exponent keeps NumPy off its x * x path) and are summed
        # in point order, to match the point-by-point models. x * x and np.sum round differently in
        # the last bit, which can flip near-equal costs in the refinement.
        totals = np.cumsum(np.power(errors, twos), axis=1)[:, -1]
        return np.sqrt(totals / len(points))

    grid = [0.005 * index for index in range(int(models.vin / 0.005) + 1)]
    costs = rms(grid).tolist()
    minima = [index for index in range(len(grid))
              if (index == 0 or costs[index] <= costs[index - 1])
              and (index == len(grid) - 1 or costs[index] <= costs[index + 1])]

    # ternary refinement of every minimum at once
    low = np.array([grid[max(index - 1, 0)] for index in minima])
    high = np.array([grid[min(index + 1, len(grid) - 1)] for index in minima])
    for _ in range(30):
        first, second = low + (high - low) / 3, high - (high - low) / 3
        left = rms(first) < rms(second)
        high = np.where(left, second, high)
        low = np.where(left, low, first)
    gates = 0.5 * (low + high)
    answers = sorted(zip(rms(gates).tolist(), gates.tolist()))
    best_rms, best = answers[0]
    others = [(cost, gate) for cost, gate in answers[1:] if abs(gate - best) > ANSWERS_APART_V]
    return best, best_rms, (others[0] if others else None)


# ALGORITHM 2
@dataclass
class Sample:
    time_s: float
    tp_v: float
    amps: float = 0.0
    path_v: tuple = ()    # M2's drain, the first switch's far side, M1's drain
    gate_v: float = float("nan")
    margin_v: float = float("nan")
    used: bool = False
    reason: str = ""


@dataclass
class Result:
    node_v: float
    spread_v: float
    samples: list
    cex_f: float
    margin_v: float
    model: str
    used: list = field(default_factory=list)
    fit_rms: float = 0.0          # fitted channels: rms error in ln(current)
    runner_up: tuple = None       # fitted channels: the second answer and its rms

    @property
    def window_s(self):
        return self.used[0].time_s, self.used[-1].time_s


def slopes(decay, half_window_v):
    """dVc/dt at every sample from a straight line over its neighbours within half_window_v."""
    times, volts = decay.time_s, decay.tp_v
    count = len(times)
    origin_t, origin_v = times[0], volts[0]
    sums = [(0, 0.0, 0.0, 0.0, 0.0)]
    for t, v in zip(times, volts):
        t, v = t - origin_t, v - origin_v
        n, st, sv, stt, stv = sums[-1]
        sums.append((n + 1, st + t, sv + v, stt + t * t, stv + t * v))

    result, first, last = [], 0, 0
    for index in range(count):
        while abs(volts[first] - volts[index]) > half_window_v:
            first += 1
        last = max(last, index)
        while last < count - 1 and abs(volts[last + 1] - volts[index]) <= half_window_v:
            last += 1
        low, high = min(first, max(index - 1, 0)), max(last, min(index + 1, count - 1))
        n = sums[high + 1][0] - sums[low][0]
        st, sv, stt, stv = (sums[high + 1][k] - sums[low][k] for k in range(1, 5))
        denominator = n * stt - st * st
        if denominator <= 0:
            raise ReconstructionError("two samples at one time")
        result.append((n * stv - st * sv) / denominator)
    return result


def reconstruct(decay, models, cex_f, model="table", margin_v=0.1, settle_v=2e-3, half_window_v=1e-3,
                low_branch=False, switches=2, branches="np", offset_a=0.0, blank_s=0.0):
    """The node voltage under M1 from one decay.

    Samples before the test pin has fallen settle_v from its first sample, or
    within blank_s of it, are skipped while the path and the node settle after
    P rises; of the rest, only those where M1 is
    saturated by margin_v are used. With low_branch, the channel also holds
    M1p and the node is fitted over the whole decay. offset_a is a current
    known to flow besides the fitted branches, and is taken off each sample.
    """
    if model not in ("table", "square"):
        raise ReconstructionError(f"unknown model '{model}'")
    if cex_f <= 0:
        raise ReconstructionError("Cex must be positive")
    if blank_s < 0:
        raise ReconstructionError("the blanking time must not be negative")
    start_t, start_v = decay.time_s[0], decay.tp_v[0]
    samples = []
    for time_s, tp_v, slope in zip(decay.time_s, decay.tp_v, slopes(decay, half_window_v)):
        sample = Sample(time_s, tp_v, amps=-cex_f * slope - offset_a)
        samples.append(sample)
        if start_v - tp_v < settle_v or time_s - start_t < blank_s:
            sample.reason = "settling"
            continue
        if sample.amps <= 0:
            sample.reason = "not falling"
            continue
        try:
            drain_m2 = far_side(models, model, tp_v, sample.amps + offset_a, switch=False)
            path = [drain_m2]
            for _ in range(switches):
                path.append(far_side(models, model, path[-1], sample.amps + offset_a, switch=True))
            first, drain = path[1], path[-1]
        except ReconstructionError as error:
            sample.reason = str(error)
            continue
        try:
            gate = sense_gate(models, model, sample.amps, drain) if "n" in branches else float("nan")
        except ReconstructionError as error:
            if not low_branch:
                sample.reason = str(error)
                continue
            gate = float("nan")
        sample.path_v = (drain_m2, first, drain)
        sample.gate_v = gate
        if low_branch:
            sample.used = True
            continue
        sample.margin_v = drain - max(gate - models.sense.vt0, 0.0)
        if sample.margin_v >= margin_v:
            sample.used = True
        else:
            sample.reason = "M1 not saturated by the margin"

    if low_branch:
        return fit_channel(samples, models, model, cex_f, margin_v, branches)
    used = [sample for sample in samples if sample.used]
    if not used:
        reasons = sorted({sample.reason for sample in samples if sample.reason})
        raise ReconstructionError(f"no sample with M1 saturated by {margin_v * 1e3:.0f} mV "
                                  f"({len(samples)} samples: {'; '.join(reasons)})")
    gates = [sample.gate_v for sample in used]
    return Result(statistics.median(gates), max(gates) - min(gates), samples, cex_f, margin_v, model, used)


def fit_channel(samples, models, model, cex_f, margin_v, branches="np"):
    """The pass-gate channel's node from every solved sample of its decay."""
    solved = [sample for sample in samples if sample.used]
    if len(solved) < 4:
        raise ReconstructionError(f"{len(solved)} samples solved through the path, too few to fit")
    gate, cost, runner_up = fit_two_branches(models, model, [(s.path_v[2], s.amps) for s in solved], branches)
    if cost > NEITHER_RMS:
        raise ReconstructionError(f"the decay fits neither branch (best {gate:.4f} V leaves "
                                  f"{100 * cost:.1f} % rms in the current)")
    if runner_up and runner_up[0] < TWO_ANSWERS_RATIO * cost + 1e-3:
        raise ReconstructionError(f"the decay has two answers, {gate:.4f} V ({100 * cost:.2f} % rms) and "
                                  f"{runner_up[1]:.4f} V ({100 * runner_up[0]:.2f} % rms)")
    # with C high M1 is switched out, and M1p, its drain at VSS, is saturated whenever it conducts
    if "n" not in branches:
        for sample in solved:
            sample.gate_v = gate
        return Result(gate, 0.0, samples, cex_f, margin_v, model, solved, cost, runner_up)
    used = []
    for sample in solved:
        sample.gate_v = gate
        sample.margin_v = sample.path_v[2] - max(gate - models.sense.vt0, 0.0)
        sample.used = sample.margin_v >= margin_v
        if sample.used:
            used.append(sample)
        else:
            sample.reason = "M1 not saturated by the margin"
    if not used:
        raise ReconstructionError(f"no sample with M1 saturated by {margin_v * 1e3:.0f} mV at {gate:.4f} V")
    return Result(gate, 0.0, samples, cex_f, margin_v, model, used, cost, runner_up)


# THE PASS-GATE CHANNEL, READ BY BRANCH
MIN_FALL_V = 0.005               # a decay that falls less than this carries no reading


def pass_gate_node(m1_decay, m1p_decay, models, cex_f, model="table", margin_v=0.1, blank_s=0.0):
    """The pass gate from its decay through M1 (C low) and, where taken, through M1p (C high).

    Each decay that falls at least MIN_FALL_V is read through its own branch,
    and the reading whose decay current is the larger is returned with the
    branch's name. M1's path holds three switches, M1p's two.
    """
    readings, notes = [], []
    for decay, branch in ((m1_decay, "M1"), (m1p_decay, "M1p")):
        if decay is None:
            continue
        fall = decay.tp_v[0] - decay.tp_v[-1]
        if fall < MIN_FALL_V:
            notes.append(f"{branch} decay fell {fall * 1e3:.2f} mV")
            continue
        try:
            if branch == "M1":
                result = reconstruct(decay, models, cex_f, model=model, margin_v=margin_v, switches=3,
                                     blank_s=blank_s)
            else:
                result = reconstruct(decay, models, cex_f, model=model, margin_v=margin_v, low_branch=True,
                                     branches="p", blank_s=blank_s)
        except ReconstructionError as error:
            notes.append(f"{branch}: {error}")
            continue
        readings.append((statistics.median(sample.amps for sample in result.used), branch, result))
    if not readings:
        raise ReconstructionError("the decays fit neither branch (" + "; ".join(notes) + ")")
    readings.sort(key=lambda reading: reading[0], reverse=True)
    return readings[0][2], readings[0][1]


# CSV OUT
def write_result(result, path):
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow([f"# node voltage {result.node_v:.6f} V from {len(result.used)} of {len(result.samples)} "
                      f"samples, model {result.model}, Cex {result.cex_f * 1e12:.4f} pF, "
                      f"saturation margin {result.margin_v * 1e3:.0f} mV"])
        out.writerow(["time [s]", "tp [V]", "current [A]", "m2_drain [V]", "switch_a [V]", "m1_drain [V]",
                      "node [V]", "margin [V]", "used"])
        for sample in result.samples:
            path_v = sample.path_v or (float("nan"),) * 3
            out.writerow([f"{sample.time_s:.9e}", f"{sample.tp_v:.7f}", f"{sample.amps:.6e}",
                          *(f"{v:.6f}" for v in path_v), f"{sample.gate_v:.6f}", f"{sample.margin_v:.4f}",
                          "yes" if sample.used else sample.reason or "no"])


def plot_result(result, path, title=""):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axis = pyplot.subplots(figsize=(7, 4))
    times = [sample.time_s * 1e6 for sample in result.samples]
    axis.plot(times, [sample.tp_v for sample in result.samples], color="black", linewidth=1, label="test pin")
    start, stop = result.window_s
    axis.axvspan(start * 1e6, stop * 1e6, color="tab:green", alpha=0.2, label="samples used")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("test pin (V)")
    axis.set_title(title or f"node {result.node_v:.4f} V from {len(result.used)} samples ({result.model})")
    axis.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
