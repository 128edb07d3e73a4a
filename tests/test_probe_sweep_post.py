import re
import sys
import tomllib
from pathlib import Path

import pytest

from sickle_probe import reconstruct as rec
from test_reconstruct import CEX, LOW, NMOS, PMOS, SENSE, VIN, forward_current, sweep_rows

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import probe_sweep  # noqa: E402

LEVELS = [0.9, 1.1, 1.3, 1.5]
PIN_F = 0.05e-12


def path_current(tp_v, gate_v, channel):
    """The decay current and M1 drain of the square-law devices; the pass gate's M1 is behind a third switch."""
    return forward_current(tp_v, gate_v, "M1", switches=3 if channel == probe_sweep.PASS_GATE else 2)


def write_run(folder, columns=None, levels=None, before_v=None, during_v=None):
    """A run folder as the deck writes it, the decays integrated from the square-law devices.

    before_v and during_v move a node column by input: during_v inside that input's own decays, where the sense
    device sees the level, and before_v everywhere else, the instant P rises included.
    """
    rows, decays, time_s = [], [], 0.0
    columns = columns or [0, 1, 2, 3]
    levels = levels or LEVELS
    before_v = before_v or {}
    during_v = during_v or {}
    for channel, level in enumerate(levels):
        tp_v, start = VIN, time_s
        drains = [0.0] * 4
        rows.append((time_s, tp_v, list(drains), None))
        while VIN - tp_v < probe_sweep.DROP_V:
            amps, drains[channel] = path_current(tp_v, level, channel)
            if amps < 1e-12:
                # a sense device that is off: the count of samples ends the decay
                for _ in range(20):
                    time_s += 5e-6
                    rows.append((time_s, tp_v, list(drains), channel))
                break
            step = 3e-4 * (CEX + PIN_F) / amps
            tp_v -= amps * step / (CEX + PIN_F)
            time_s += step
            rows.append((time_s, tp_v, list(drains), channel))
        decays.append(f"0 {channel} {level} 0 {start} {time_s}")
        time_s += 2e-6
        if channel == probe_sweep.PASS_GATE and VIN - tp_v < probe_sweep.DROP_V:
            # M1 ended by its count of samples; the deck then reads the pass gate through M1p
            tp_v, start = VIN, time_s
            rows.append((time_s, tp_v, list(drains), None))
            while VIN - tp_v < probe_sweep.DROP_V:
                amps, _ = forward_current(tp_v, level, "M1p")
                time_s += 3e-4 * (CEX + PIN_F) / amps
                tp_v -= 3e-4
                rows.append((time_s, tp_v, list(drains), channel))
            decays.append(f"0 {channel} {level} 1 {start} {time_s}")
            time_s += 2e-6

    def shown(column, decaying):
        offset = during_v if decaying == column else before_v
        return levels[columns[column]] + offset.get(column, 0.0)

    (folder / "tp.txt").write_text("".join(
        f"{t:.12e} {v:.9f} " + " ".join(f"{t:.12e} {node}" for node in [shown(c, decaying) for c in range(4)] + drains)
        + "\n" for t, v, drains, decaying in rows))
    (folder / "decays.txt").write_text("pass input level branch start stop\n" + "\n".join(decays) + "\n")
    (folder / "vin.txt").write_text(f"{VIN}\n")
    (folder / "tp_own.txt").write_text(f"{PIN_F}\n")
    monitors = {
        "mon_n.txt": lambda v: 2 * max(SENSE.current(v, v), 1e-15),
        "mon_p.txt": lambda v: 2 * max(PMOS.current(v, v, VIN - v), 1e-15),
        "mon_vt.txt": lambda v: 3 * max(NMOS.current(v, v), 1e-15),
        "mon_vs.txt": lambda v: max(NMOS.current(VIN - v, VIN - v, v), 1e-15),
        "mon_pl.txt": lambda v: 2 * max(LOW.current(v, v), 1e-15),
    }
    for name, current in monitors.items():
        (folder / name).write_text("".join(f"{v:.6e} {i:.9e}\n" for v, i in sweep_rows(current)))


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


def test_post_script_reads_back_the_forced_levels(tmp_path, capsys):
    write_run(tmp_path)
    assert probe_sweep.main([str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["tp_own_pf"] == pytest.approx(0.05)
    assert found["error_mv"] < 1.0
    assert found["error_square_mv"] < 1.0
    # the highest level's drain is the least, at the end of its decay
    assert found["m1_drain_least_v"] == pytest.approx(path_current(VIN - probe_sweep.DROP_V, LEVELS[-1], 3)[1],
                                                      abs=2e-3)


def test_post_script_reads_the_pass_gate_through_m1p(tmp_path, capsys):
    write_run(tmp_path, levels=[0.9, 1.1, 1.3, 0.2])
    assert probe_sweep.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert re.search(r"input 3 at 0.2000 V: .* table 0.\d+ V through M1p", out)
    assert figures(out)["error_mv"] < 1.0


def test_post_script_compares_with_the_selected_input(tmp_path, capsys):
    # the node columns in the wrong order: every decay is compared with another input's level
    write_run(tmp_path, columns=[1, 0, 3, 2])
    assert probe_sweep.main([str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["error_mv"] == pytest.approx(200, abs=2)


@pytest.mark.parametrize("name", ["tp.txt", "decays.txt", "vin.txt", "tp_own.txt", "mon_vs.txt"])
def test_missing_data_file_fails(tmp_path, capsys, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    assert probe_sweep.main([str(tmp_path)]) == 1
    assert "error_mv" not in capsys.readouterr().out


def test_garbled_decay_table_fails(tmp_path, capsys):
    write_run(tmp_path)
    (tmp_path / "decays.txt").write_text("pass input level branch start stop\n0 1 0.9 0 start 1e-6\n")
    assert probe_sweep.main([str(tmp_path)]) == 1
    assert "not a decay row" in capsys.readouterr().out


def test_decay_that_stopped_short_fails(tmp_path, capsys):
    write_run(tmp_path)
    table = (tmp_path / "decays.txt").read_text().splitlines()
    words = table[1].split()
    words[5] = str(float(words[4]) + 0.1 * (float(words[5]) - float(words[4])))
    table[1] = " ".join(words)
    (tmp_path / "decays.txt").write_text("\n".join(table) + "\n")
    assert probe_sweep.main([str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "before its count of samples ended" in out and "error_mv" not in out


def test_decay_with_an_unknown_branch_fails(tmp_path, capsys):
    write_run(tmp_path)
    table = (tmp_path / "decays.txt").read_text().splitlines()
    words = table[1].split()
    words[3] = "1"
    table[1] = " ".join(words)
    (tmp_path / "decays.txt").write_text("\n".join(table) + "\n")
    assert probe_sweep.main([str(tmp_path)]) == 1
    assert "no branch 1" in capsys.readouterr().out


# ONE READING PER NODE (probe_ldo)
NODES = "vout,fb,ea,gate"


def test_each_node_is_printed_beside_its_error(tmp_path, capsys):
    write_run(tmp_path)
    assert probe_sweep.main([str(tmp_path), "--bench", "probe_ldo", "--nodes", NODES]) == 0
    found = figures(capsys.readouterr().out)
    for name, level in zip(NODES.split(","), LEVELS):
        assert found[f"{name}_v"] == pytest.approx(level, abs=1e-4)
        assert abs(found[f"{name}_error_mv"]) < 1.0
    assert found["error_mv"] == pytest.approx(max(abs(found[f"{name}_error_mv"]) for name in NODES.split(",")),
                                              abs=1e-3)


def test_node_errors_follow_their_own_columns(tmp_path, capsys):
    # vout and fb swapped in the node columns: each is compared with the other's level, 200 mV apart
    write_run(tmp_path, columns=[1, 0, 2, 3])
    assert probe_sweep.main([str(tmp_path), "--nodes", NODES]) == 0
    found = figures(capsys.readouterr().out)
    assert found["vout_error_mv"] == pytest.approx(-200, abs=2)
    assert found["fb_error_mv"] == pytest.approx(200, abs=2)
    assert abs(found["ea_error_mv"]) < 1.0


def test_wrong_count_of_node_names_fails(tmp_path, capsys):
    write_run(tmp_path)
    assert probe_sweep.main([str(tmp_path), "--nodes", "vout,fb,ea"]) == 2
    assert "four names" in capsys.readouterr().out


def test_two_readings_of_one_node_fail(tmp_path, capsys):
    write_run(tmp_path)
    table = (tmp_path / "decays.txt").read_text().splitlines()
    table.append(table[1].replace("0 0 ", "1 0 ", 1))
    (tmp_path / "decays.txt").write_text("\n".join(table) + "\n")
    assert probe_sweep.main([str(tmp_path), "--nodes", NODES]) == 1
    out = capsys.readouterr().out
    assert "has 2 readings" in out and "vout_v" not in out


def test_blanking_longer_than_a_decay_fails(tmp_path, capsys):
    write_run(tmp_path)
    assert probe_sweep.main([str(tmp_path), "--nodes", NODES, "--blank-us", "1000"]) == 1
    assert "error_mv" not in capsys.readouterr().out


# THE NODE BEFORE P RISES
def row_limit_mv():
    spec = tomllib.loads((ROOT / "signoff" / "ldo.limits.toml").read_text())["spec"]
    return next(row["max"] for row in spec if row["name"] == "probe_ldo")


def test_forced_inputs_are_not_kicked(tmp_path, capsys):
    write_run(tmp_path)
    assert probe_sweep.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert figures(out)["kick_mv"] == 0.0
    for during, before in re.findall(r"([-+]\d+\.\d+) mV during the samples and ([-+]\d+\.\d+) mV before", out):
        assert during == before


@pytest.mark.parametrize("before_v, during_v, worse", [
    ({}, {}, None),
    ({1: -0.015}, {}, "before"),
    ({}, {1: 0.015}, "during"),
])
def test_error_is_the_worse_comparison(tmp_path, capsys, before_v, during_v, worse):
    write_run(tmp_path, before_v=before_v, during_v=during_v)
    assert probe_sweep.main([str(tmp_path), "--nodes", NODES]) == 0
    out = capsys.readouterr().out
    found = figures(out)
    during, before = (float(value) for value in re.search(
        r"input 1 .*, table ([-+][\d.]+) mV during the samples and ([-+][\d.]+) mV before", out).groups())
    if worse is None:
        assert abs(during) < 1.0 and abs(before) < 1.0
        assert found["error_mv"] < 1.0
    else:
        expected = {"before": (0, 15), "during": (-15, 0)}[worse]
        assert (during, before) == (pytest.approx(expected[0], abs=1.0), pytest.approx(expected[1], abs=1.0))
        assert found["fb_error_mv"] == pytest.approx(before if worse == "before" else during, abs=0.01)
        assert found["error_mv"] == pytest.approx(abs(found["fb_error_mv"]), abs=1e-3)
    assert found["kick_mv"] == pytest.approx(1e3 * abs(during_v.get(1, 0) - before_v.get(1, 0)), abs=1e-3)


@pytest.mark.parametrize("before_v, during_v", [
    ({1: -0.012}, {1: 0.020}),   # +12 mV before P, -20 mV during the samples
    ({1: 0.020}, {1: -0.012}),   # -20 mV before P, +12 mV during the samples
])
def test_unequal_comparisons_in_both_orders(tmp_path, capsys, before_v, during_v):
    write_run(tmp_path, before_v=before_v, during_v=during_v)
    assert probe_sweep.main([str(tmp_path), "--nodes", NODES]) == 0
    found = figures(capsys.readouterr().out)
    assert found["fb_error_mv"] == pytest.approx(-20, abs=1.0)
    assert found["error_mv"] == pytest.approx(20, abs=1.0)
    assert found["error_square_mv"] == pytest.approx(20, abs=1.0)
    assert found["kick_mv"] == pytest.approx(32, abs=1e-3)


@pytest.mark.parametrize("kicked, expected_mv", [
    ((0.005, 0.009), 9),
    ((0.009, 0.005), 9),
])
def test_kick_is_the_largest_movement(tmp_path, capsys, kicked, expected_mv):
    # the feedback tap kicked up during its samples, the EA output down from a higher undisturbed level
    write_run(tmp_path, during_v={1: kicked[0]}, before_v={2: kicked[1]})
    assert probe_sweep.main([str(tmp_path), "--nodes", NODES]) == 0
    assert figures(capsys.readouterr().out)["kick_mv"] == pytest.approx(expected_mv, abs=1e-3)


@pytest.mark.parametrize("past_mv, fails", [(0.1, True), (-0.1, False)])
def test_row_judged_on_the_node_before_p_rises(tmp_path, capsys, past_mv, fails):
    write_run(tmp_path)
    assert probe_sweep.main([str(tmp_path), "--nodes", NODES]) == 0
    reading_mv = figures(capsys.readouterr().out)["gate_error_mv"]

    # the gate stood lower before P rose, by just enough to put that comparison past the row
    limit_mv = row_limit_mv()
    write_run(tmp_path, before_v={3: 1e-3 * (reading_mv - limit_mv - past_mv)})
    assert probe_sweep.main([str(tmp_path), "--nodes", NODES]) == 0
    out = capsys.readouterr().out
    found = figures(out)
    during = float(re.search(r"input 3 .*, table ([-+][\d.]+) mV during the samples", out).group(1))
    assert abs(during) < 1.0
    assert found["gate_error_mv"] == pytest.approx(limit_mv + past_mv, abs=2e-3)
    assert (found["error_mv"] > limit_mv) == fails


def test_node_before_p_is_the_last_point_up_to_the_start():
    waves = [[t, 1.6, t, 0.5 + t, t, 0.0, t, 0.0, t, 0.0] for t in (0.0, 1.0, 2.0)]
    assert probe_sweep.node_before(waves, 0, 1.0) == 1.5
    assert probe_sweep.node_before(waves, 0, 1.5) == 1.5
    assert probe_sweep.node_before(waves, 0, 2.0) == 2.5
    for start_s in (-0.5, 2.5):
        with pytest.raises(rec.ReconstructionError, match="outside the written waves"):
            probe_sweep.node_before(waves, 0, start_s)


def test_decay_start_outside_the_waves_fails(tmp_path, capsys):
    write_run(tmp_path)
    table = (tmp_path / "decays.txt").read_text().splitlines()
    words = table[1].split()
    words[4] = "-1e-06"
    table[1] = " ".join(words)
    (tmp_path / "decays.txt").write_text("\n".join(table) + "\n")
    assert probe_sweep.main([str(tmp_path), "--nodes", NODES]) == 1
    out = capsys.readouterr().out
    assert "outside the written waves" in out and "error_mv" not in out
