import math
import sys
from pathlib import Path

import numpy as np
import pytest

from sickle_probe import reconstruct as rec
from sickle_probe.__main__ import main

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import probe_sweep  # noqa: E402

VIN = 1.6
CEX = 100e-12
SENSE = rec.SquareLaw(k=60e-6, vt0=0.45, lam=0.04)
PMOS = rec.SquareLaw(k=2.5e-3, vt0=1.0, gamma=0.4, lam=0.02)
NMOS = rec.SquareLaw(k=4e-3, vt0=0.55, gamma=0.25, lam=0.03)
LOW = rec.SquareLaw(k=20e-6, vt0=1.0, lam=0.02)


# SYNTHETIC TESTER FILES
def write_csv(path, header, rows):
    path.write_text(header + "\n" + "".join(",".join(f"{value:.9g}" for value in row) + "\n" for row in rows))
    return path


def sweep_rows(current):
    return [(0.005 * step, current(0.005 * step)) for step in range(int(VIN / 0.005) + 1)]


def monitor_files(folder):
    def floor(amps):
        return max(amps, 1e-15)
    rows = {
        "n": sweep_rows(lambda v: 2 * floor(SENSE.current(v, v))),
        "p": sweep_rows(lambda v: 2 * floor(PMOS.current(v, v, VIN - v))),
        "vt": sweep_rows(lambda v: 3 * floor(NMOS.current(v, v))),
        "vs": sweep_rows(lambda v: floor(NMOS.current(VIN - v, VIN - v, v))),
        "pl": sweep_rows(lambda v: 2 * floor(LOW.current(v, v))),
    }
    return {kind: write_csv(folder / f"{rec.MONITOR_PINS[kind].lower()}.csv", "v [V],i [A]", rows[kind])
            for kind in rows}


def decay_file(folder, amps, drop_v=0.03, count=200, name="decay.csv"):
    duration = drop_v * CEX / amps
    rows = [(duration * index / (count - 1), VIN - amps * duration * index / (count - 1) / CEX)
            for index in range(count)]
    return write_csv(folder / name, "time [s],tp [V]", rows)


def forward_current(tp_v, gate_v, branch="M1", switches=2):
    """The decay current and sense-device drain (M1p's source) of the square-law devices, by bisection."""
    models = rec.Models(vin=VIN, sense=SENSE, pmos=PMOS, nmos=NMOS)
    low, high, drain = 0.0, 1e-3, tp_v
    for _ in range(50):
        amps = 0.5 * (low + high)
        try:
            drain = rec.far_side(models, "square", tp_v, amps, False)
            for _ in range(switches):
                drain = rec.far_side(models, "square", drain, amps, True)
            device = SENSE.current(gate_v, drain) if branch == "M1" else LOW.current(drain - gate_v, drain)
            excess = device - amps
        except rec.ReconstructionError:
            excess = -1.0
        if excess > 0:
            low = amps
        else:
            high = amps
    return low, drain


def integrated_decay(gate_v, branch="M1", switches=2, drop_v=0.03, step_v=3e-4):
    """A decay integrated from the square-law devices, with its M1 drains."""
    times, volts, drains, time_s, tp_v = [0.0], [VIN], [], 0.0, VIN
    while VIN - tp_v < drop_v:
        amps, drain = forward_current(tp_v, gate_v, branch, switches)
        drains.append(drain)
        if amps <= 0:
            break
        time_s += step_v * CEX / amps
        tp_v -= step_v
        times.append(time_s)
        volts.append(tp_v)
    return rec.Decay(times, volts), drains


@pytest.fixture
def monitors(tmp_path):
    return monitor_files(tmp_path)


@pytest.fixture
def models(monitors):
    return rec.fit_models(rec.read_monitors(monitors), VIN)


# HAND CALCULATIONS
def hand_pmos_drop(high, amps, law):
    """VSD of a triode PMOS with its gate at 0 and well at VIN, from the quadratic by fixed-point on lambda."""
    overdrive = high - (law.vt0 + law.gamma * (math.sqrt(0.8 + VIN - high) - math.sqrt(0.8)))
    drop = 0.0
    for _ in range(50):
        effective = amps / (law.k * (1 + law.lam * drop))
        drop = overdrive - math.sqrt(overdrive * overdrive - 2 * effective)
    return drop


def test_fit_returns_the_square_laws_that_made_the_sweeps(models):
    assert models.sense.k == pytest.approx(SENSE.k, rel=1e-3)
    assert models.sense.vt0 == pytest.approx(SENSE.vt0, abs=1e-3)
    assert models.sense.lam == pytest.approx(SENSE.lam, abs=1e-3)
    assert models.pmos.vt0 == pytest.approx(PMOS.vt0, abs=2e-3)
    assert models.pmos.gamma == pytest.approx(PMOS.gamma, abs=0.01)
    assert models.nmos.gamma == pytest.approx(NMOS.gamma, abs=0.01)


def test_square_law_gate_voltage_against_hand_calculation(models):
    # 10 uA at a 1.40 V drain: 0.45 + sqrt(2 * 10u / (60u * (1 + 0.04 * 1.40))) = 1.011833 V
    assert rec.sense_gate(models, "square", 10e-6, 1.40) == pytest.approx(1.011833, abs=1e-3)


def test_decay_through_m2_and_two_switches_against_hand_drops(tmp_path, models):
    amps = 20e-6
    result = rec.reconstruct(rec.read_decay(decay_file(tmp_path, amps)), models, CEX, model="square")
    sample = result.used[len(result.used) // 2]
    assert sample.amps == pytest.approx(amps, rel=1e-4)

    # the switch NMOS is off this close to VIN, so each drop is its PMOS's alone
    drain_m2 = sample.tp_v - hand_pmos_drop(sample.tp_v, amps, PMOS)
    first = drain_m2 - hand_pmos_drop(drain_m2, amps, PMOS)
    drain = first - hand_pmos_drop(first, amps, PMOS)
    assert NMOS.current(VIN - drain, first - drain, drain) == 0
    assert sample.path_v == pytest.approx((drain_m2, first, drain), abs=2e-4)

    gate = SENSE.vt0 + math.sqrt(2 * amps / (SENSE.k * (1 + SENSE.lam * drain)))
    assert sample.gate_v == pytest.approx(gate, abs=1e-3)
    assert result.node_v == pytest.approx(gate, abs=1e-3)


def test_table_model_reads_the_same_node(tmp_path, models):
    result = rec.reconstruct(rec.read_decay(decay_file(tmp_path, 20e-6)), models, CEX, model="table")
    square = rec.reconstruct(rec.read_decay(decay_file(tmp_path, 20e-6)), models, CEX, model="square")
    assert result.node_v == pytest.approx(square.node_v, abs=3e-3)


# BLANKING AFTER P RISES
def kicked_decay(folder, kick_s=1.5e-6, settled_amps=8e-6, kicked_amps=12e-6, step_s=10e-9, end_s=2.5e-6):
    """A decay whose current is kicked_amps until kick_s and settled_amps after it."""
    rows, tp_v = [], VIN
    for index in range(int(round(end_s / step_s)) + 1):
        time_s = index * step_s
        rows.append((time_s, tp_v))
        tp_v -= (kicked_amps if time_s < kick_s - 1e-12 else settled_amps) * step_s / CEX
    return rec.read_decay(write_csv(folder / "kicked.csv", "time [s],tp [V]", rows))


def hand_gate(amps, drain):
    return SENSE.vt0 + math.sqrt(2 * amps / (SENSE.k * (1 + SENSE.lam * drain)))


def test_blanking_reads_the_settled_node(tmp_path, models):
    decay = kicked_decay(tmp_path)
    blanked = rec.reconstruct(decay, models, CEX, model="square", blank_s=1.55e-6)
    assert min(sample.time_s for sample in blanked.used) >= 1.55e-6
    drain = blanked.used[len(blanked.used) // 2].path_v[2]
    assert blanked.node_v == pytest.approx(hand_gate(8e-6, drain), abs=2e-3)

    # without blanking most used samples carry the kick, and the reading is the kicked current's
    unblanked = rec.reconstruct(decay, models, CEX, model="square")
    drain = unblanked.used[len(unblanked.used) // 2].path_v[2]
    assert unblanked.node_v == pytest.approx(hand_gate(12e-6, drain), abs=2e-3)


def test_sample_just_inside_and_just_outside_the_blanking(tmp_path, models):
    decay = kicked_decay(tmp_path)
    result = rec.reconstruct(decay, models, CEX, model="square", blank_s=2e-6)
    assert min(sample.time_s for sample in result.used) == pytest.approx(2e-6, abs=1e-12)
    result = rec.reconstruct(decay, models, CEX, model="square", blank_s=2e-6 + 1e-12)
    assert min(sample.time_s for sample in result.used) == pytest.approx(2.01e-6, abs=1e-12)


def test_blanking_the_whole_decay_fails(tmp_path, models):
    with pytest.raises(rec.ReconstructionError, match="no sample"):
        rec.reconstruct(kicked_decay(tmp_path), models, CEX, blank_s=5e-6)


def test_negative_blanking_fails(tmp_path, models):
    with pytest.raises(rec.ReconstructionError, match="blanking"):
        rec.reconstruct(kicked_decay(tmp_path), models, CEX, blank_s=-1e-9)


# THE PASS-GATE CHANNEL
def test_low_branch_model_against_hand_calculation(models):
    # source 1.5 V, gate 0.2 V: VSG 1.3 V, overdrive 0.3 V, 10u * 0.09 * (1 + 0.02 * 1.5) = 0.927 uA
    assert rec.low_current(models, "square", 0.2, 1.5) == pytest.approx(0.927e-6, rel=2e-3)
    assert models.low.vt0 == pytest.approx(LOW.vt0, abs=1e-3)


@pytest.mark.parametrize("model", ["square", "table"])
def test_array_currents_equal_the_scalar_ones(models, model):
    # M1 in triode and saturation and below threshold, then M1p on, off and with its gate above its source
    gates = [1.4, 0.8, 0.3, 0.2, 1.2, 1.55]
    drains = [0.3, 1.5, 1.0, 1.5, 1.3, 1.5]
    sense = rec.sense_currents(models, model, np.array(gates), np.array(drains))
    low = rec.low_currents(models, model, np.array(gates), np.array(drains))
    assert sense.tolist() == [rec.sense_current(models, model, g, d) for g, d in zip(gates, drains)]
    assert low.tolist() == [rec.low_current(models, model, g, d) for g, d in zip(gates, drains)]
    assert sense[0] > 0 and sense[1] > 0 and low[3] > 0
    if model == "square":
        assert sense[2] == 0.0 and low[4] == 0.0


def test_array_table_equals_the_scalar_table_down_to_the_floor():
    table = rec.Table([0.0, 0.1, 0.2, 0.3, 0.4], [0.0, 0.0, 1e-12, 1e-9, 1e-6], "test")
    volts = [-0.1, 0.0, 0.05, 0.1, 0.15, 0.25, 0.4, 0.5]
    amps = table.currents(np.array(volts))
    assert amps.tolist() == [table.current(v) for v in volts]
    assert amps[2] == pytest.approx(rec.CURRENT_FLOOR_A)


@pytest.mark.parametrize("model", ["square", "table"])
def test_low_range_decay_reads_the_gate(models, model):
    decay, _ = integrated_decay(0.2, branch="M1p")
    flat = rec.Decay([0.0, 1e-4, 2e-4, 3e-4, 4e-4, 5e-4, 6e-4, 7e-4], [VIN - 1e-5 * index for index in range(8)])
    result, branch = rec.pass_gate_node(flat, decay, models, CEX, model=model)
    assert branch == "M1p"
    assert result.node_v == pytest.approx(0.2, abs=3e-3)


def test_decay_near_the_crossover_gives_one_value(models):
    # at 0.48 V both branches carry tens of nanoamperes or more, so both decays fall and both are read
    m1_amps, _ = forward_current(VIN - 0.015, 0.48, "M1", switches=3)
    m1p_amps, _ = forward_current(VIN - 0.015, 0.48, "M1p")
    assert 10e-9 < m1_amps < m1p_amps < 200e-9
    m1, _ = integrated_decay(0.48, branch="M1", switches=3)
    m1p, _ = integrated_decay(0.48, branch="M1p")
    result, branch = rec.pass_gate_node(m1, m1p, models, CEX, model="square")
    assert branch == "M1p"
    assert result.node_v == pytest.approx(0.48, abs=2e-3)
    alone = rec.reconstruct(m1, models, CEX, model="square", switches=3)
    assert alone.node_v == pytest.approx(0.48, abs=2e-3)


def test_decay_that_fits_neither_branch_fails(models):
    # M1's decay does not fall, and M1p's current rises as the test pin falls, which M1p never does
    flat = rec.Decay([0.0, 1e-4, 2e-4, 3e-4, 4e-4, 5e-4, 6e-4, 7e-4], [VIN - 1e-5 * index for index in range(8)])
    times, volts, time_s = [], [], 0.0
    for index in range(100):
        volts.append(VIN - 3e-4 * index)
        times.append(time_s)
        time_s += 3e-4 * CEX / (0.2e-6 * (1 + 0.05 * index))
    with pytest.raises(rec.ReconstructionError, match="fit neither branch"):
        rec.pass_gate_node(flat, rec.Decay(times, volts), models, CEX, model="table")


# SATURATION MARGIN
def test_sample_just_inside_and_just_outside_the_margin(tmp_path, models):
    decay = rec.read_decay(decay_file(tmp_path, 40e-6))
    everything = rec.reconstruct(decay, models, CEX, model="square", margin_v=0.0)
    sample = everything.used[len(everything.used) // 2]
    index = everything.samples.index(sample)

    inside = rec.reconstruct(decay, models, CEX, model="square", margin_v=sample.margin_v - 1e-5)
    assert inside.samples[index].used
    outside = rec.reconstruct(decay, models, CEX, model="square", margin_v=sample.margin_v + 1e-5)
    assert not outside.samples[index].used
    assert outside.samples[index].reason == "M1 not saturated by the margin"


def test_decay_with_no_saturated_sample_fails(tmp_path, models):
    decay = rec.read_decay(decay_file(tmp_path, 40e-6))
    with pytest.raises(rec.ReconstructionError, match="no sample with M1 saturated"):
        rec.reconstruct(decay, models, CEX, model="square", margin_v=1.0)


# WORST ERROR
@pytest.mark.parametrize("errors, worst", [([3.0, -7.0], -7.0), ([-7.0, 3.0], -7.0),
                                           ([5.0, -4.0], 5.0), ([-4.0, 5.0], 5.0)])
def test_worst_error_in_both_orders(errors, worst):
    assert probe_sweep.worst(errors) == worst


def test_worst_of_nothing_fails():
    with pytest.raises(rec.ReconstructionError):
        probe_sweep.worst([])


# THE COMMAND
def command(tmp_path, monitors, decay, *extra):
    out, plot = tmp_path / "out.csv", tmp_path / "decay.png"
    argv = ["reconstruct", str(decay), "--vin", str(VIN), "--pin-pf", "0.05",
            *(item for kind, path in monitors.items()
              for item in (f"--{rec.MONITOR_PINS[kind].lower().replace('_', '-')}", str(path))),
            "--out", str(out), "--plot", str(plot), *extra]
    return main(argv), out, plot


def test_command_writes_node_samples_and_plot(tmp_path, monitors, capsys):
    status, out, plot = command(tmp_path, monitors, decay_file(tmp_path, 20e-6))
    assert status == 0
    assert "node" in capsys.readouterr().out
    assert out.read_text().splitlines()[1].startswith("time [s],tp [V]")
    assert plot.read_bytes()[:4] == b"\x89PNG"


def refused(tmp_path, monitors, decay, capsys, message, *extra):
    status, out, plot = command(tmp_path, monitors, decay, *extra)
    error = capsys.readouterr().err
    assert status == 1
    assert message in error, error
    assert not out.exists() and not plot.exists()


def test_missing_monitor_file_fails(tmp_path, monitors, capsys):
    monitors["p"].unlink()
    refused(tmp_path, monitors, decay_file(tmp_path, 20e-6), capsys, "mon_p.csv: no such file")


def test_garbled_decay_fails(tmp_path, monitors, capsys):
    decay = decay_file(tmp_path, 20e-6)
    lines = decay.read_text().splitlines()
    lines[5] = "0.0000001,1.59x"
    decay.write_text("\n".join(lines) + "\n")
    refused(tmp_path, monitors, decay, capsys, "row 6: '1.59x' is not a number")


def test_short_decay_fails(tmp_path, monitors, capsys):
    refused(tmp_path, monitors, decay_file(tmp_path, 20e-6, count=5), capsys, "5 samples, at least 8")


def test_header_without_units_fails(tmp_path, monitors, capsys):
    decay = decay_file(tmp_path, 20e-6)
    decay.write_text(decay.read_text().replace("time [s],tp [V]", "time,tp"))
    refused(tmp_path, monitors, decay, capsys, "names no unit")


def test_non_monotonic_time_fails(tmp_path, monitors, capsys):
    decay = decay_file(tmp_path, 20e-6)
    lines = decay.read_text().splitlines()
    lines[10], lines[11] = lines[11], lines[10]
    decay.write_text("\n".join(lines) + "\n")
    refused(tmp_path, monitors, decay, capsys, "time does not rise")


def test_unsaturated_decay_fails_in_the_command(tmp_path, monitors, capsys):
    refused(tmp_path, monitors, decay_file(tmp_path, 20e-6), capsys, "no sample with M1 saturated",
            "--margin-mv", "1000")


def test_units_scale_the_columns(tmp_path):
    path = write_csv(tmp_path / "mv.csv", "time [us],tp [mV]", [(1, 1600), (2, 1599)])
    time_s, tp_v = rec.read_columns(path, [rec.TIME_UNITS, rec.VOLTAGE_UNITS])
    assert time_s == pytest.approx([1e-6, 2e-6]) and tp_v == pytest.approx([1.6, 1.599])


def test_unknown_unit_fails(tmp_path):
    path = write_csv(tmp_path / "bad.csv", "time [s],tp [furlong]", [(1, 1.6), (2, 1.5)])
    with pytest.raises(rec.ReconstructionError, match="unit 'furlong'"):
        rec.read_columns(path, [rec.TIME_UNITS, rec.VOLTAGE_UNITS])
