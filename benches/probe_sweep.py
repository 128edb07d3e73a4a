"""Reconstructs every decay of a probe_sweep or probe_ldo run and compares it with ngspice's own node voltage,
during the samples used and just before P rises."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sickle_probe import reconstruct as rec  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError, read_columns  # noqa: E402

CEX_F = 100e-12
DROP_V = 0.03                # the deck ends each decay after this fall, or after its count of samples
PASS_GATE = 3
BRANCHES = ("M1", "M1p")     # C low and C high
MONITOR_FILES = {"n": "mon_n.txt", "p": "mon_p.txt", "vt": "mon_vt.txt", "vs": "mon_vs.txt", "pl": "mon_pl.txt"}


def read_decay_table(path):
    """pass, input, forced level, branch, start and stop time of each decay, as the deck wrote them."""
    path = Path(path)
    if not path.is_file():
        raise rec.ReconstructionError(f"{path}: no such data file")
    lines = path.read_text().split("\n")
    decays = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        try:
            if len(words) != 6:
                raise ValueError
            decays.append((int(float(words[0])), int(float(words[1])), float(words[2]), int(float(words[3])),
                           float(words[4]), float(words[5])))
        except (ValueError, IndexError):
            raise rec.ReconstructionError(f"{path}:{number}: not a decay row: {line.strip()[:60]}") from None
    if not decays:
        raise rec.ReconstructionError(f"{path}: no decays")
    return decays


def write_tester_files(folder, inputs=4):
    """The tester's view of the run: one CSV per decay and one per monitor pin."""
    folder = Path(folder)
    for kind, name in MONITOR_FILES.items():
        rows = read_columns(folder / name, 2)
        with open(folder / f"{rec.MONITOR_PINS[kind].lower()}.csv", "w") as out:
            out.write("v [V],i [A]\n")
            out.writelines(f"{v:.6f},{i:.6e}\n" for v, i in rows)

    waves = read_columns(folder / "tp.txt", 2 * (1 + 2 * inputs))
    decays = []
    for pass_number, channel, level, branch, start, stop in read_decay_table(folder / "decays.txt"):
        if branch not in (0, 1) or (branch and channel != PASS_GATE):
            raise rec.ReconstructionError(f"decay {pass_number} of input {channel}: no branch {branch}")
        rows = [row for row in waves if start <= row[0] <= stop]
        path = folder / f"decay_{pass_number}_{channel}_{BRANCHES[branch]}.csv"
        with open(path, "w") as out:
            out.write("time [s],tp [V]\n")
            out.writelines(f"{row[0] - start:.9e},{row[1]:.7f}\n" for row in rows)
        decays.append((pass_number, channel, level, branch, start, stop, path))
    return waves, decays


def readings(decays):
    """The decays grouped into one reading per pass and input, M1's decay first."""
    grouped = {}
    for decay in decays:
        grouped.setdefault((decay[0], decay[1]), [None, None])[decay[3]] = decay
    for key, pair in grouped.items():
        if pair[0] is None:
            raise rec.ReconstructionError(f"pass {key[0]}, input {key[1]}: no decay through M1")
    return [pair for _, pair in sorted(grouped.items())]


def node_at(waves, channel, time_s):
    """ngspice's own voltage of the channel's node at time_s, interpolated between its points."""
    for before, after in zip(waves, waves[1:]):
        if before[0] <= time_s <= after[0]:
            fraction = 0 if after[0] == before[0] else (time_s - before[0]) / (after[0] - before[0])
            column = 3 + 2 * channel
            return before[column] + fraction * (after[column] - before[column])
    raise rec.ReconstructionError(f"no node voltage at {time_s:.6g} s")


def node_before(waves, channel, start_s):
    """ngspice's own voltage of the channel's node at the last point up to start_s, the instant P rises."""
    if not waves or not waves[0][0] <= start_s <= waves[-1][0]:
        raise rec.ReconstructionError(f"decay start {start_s:.6g} s lies outside the written waves")
    before = [row for row in waves if row[0] <= start_s]
    return before[-1][3 + 2 * channel]


def drain_at(waves, channel, time_s, inputs=4):
    """ngspice's own voltage of the channel's M1 drain at the last point up to time_s."""
    # the pass-gate channel's M1 drain is D3N, behind the switch in its drain leg
    before = [row for row in waves if row[0] <= time_s]
    if not before:
        raise rec.ReconstructionError(f"no drain voltage at {time_s:.6g} s")
    return before[-1][3 + 2 * (inputs + channel)]


def worst(errors):
    """The error of greatest magnitude, with its sign."""
    if not errors:
        raise rec.ReconstructionError("no errors to judge")
    return max(errors, key=abs)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--margin", type=float, default=0.1, help="M1 saturation margin, V")
    parser.add_argument("--blank-us", type=float, default=0.0, help="samples this soon after P rises are not used")
    parser.add_argument("--nodes", help="names of IN0 to IN3, comma separated; each node's voltage and error "
                                        "are then printed as figures (one reading per input)")
    parser.add_argument("--bench", default="probe_sweep", help="name in messages")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    bench = args.bench
    names = args.nodes.split(",") if args.nodes else None
    if names is not None and len(names) != 4:
        print(f"{bench}: --nodes needs four names, got {args.nodes}")
        return 2
    blank_s = args.blank_us * 1e-6

    try:
        vin = float((folder / "vin.txt").read_text().split()[0]) if (folder / "vin.txt").is_file() else None
        if vin is None:
            raise rec.ReconstructionError(f"{folder / 'vin.txt'}: no such data file")
        pin_f = float((folder / "tp_own.txt").read_text().split()[0]) if (folder / "tp_own.txt").is_file() else None
        if pin_f is None:
            raise rec.ReconstructionError(f"{folder / 'tp_own.txt'}: no such data file")
        cex_f = CEX_F + pin_f
        waves, decays = write_tester_files(folder)
        monitors = rec.read_monitors({kind: folder / f"{rec.MONITOR_PINS[kind].lower()}.csv" for kind in MONITOR_FILES})
        models = rec.fit_models(monitors, vin)
    except (rec.ReconstructionError, MeasureError) as error:
        print(f"{bench}: {error}")
        return 1

    print(f"tp_own_pf = {pin_f * 1e12:.4f}")
    print(f"M1 square law: K {models.sense.k * 1e6:.2f} uA/V2, Vt0 {models.sense.vt0:.4f} V, "
          f"lambda {models.sense.lam:.3f} /V")
    print(f"PMOS square law: K {models.pmos.k * 1e6:.1f} uA/V2, Vt0 {models.pmos.vt0:.4f} V, "
          f"gamma {models.pmos.gamma:.3f}, lambda {models.pmos.lam:.3f} /V")
    print(f"NMOS square law: K {models.nmos.k * 1e6:.1f} uA/V2, Vt0 {models.nmos.vt0:.4f} V, "
          f"gamma {models.nmos.gamma:.3f}, lambda {models.nmos.lam:.3f} /V")
    print(f"saturation margin {args.margin * 1e3:.0f} mV, blanking {args.blank_us:g} us after P rises")

    errors = {"table": [], "square": []}
    per_node = {}
    drains = []
    kicks = []
    failed = 0
    for pair in readings(decays):
        pass_number, channel, level, _, start, stop, path = pair[0]
        decay = rec.read_decay(path)
        fall = decay.tp_v[0] - decay.tp_v[-1]
        if channel != PASS_GATE and fall < rec.MIN_FALL_V:
            print(f"{bench}: reading {pass_number} of input {channel} fell {fall * 1e3:.2f} mV "
                  f"before its count of samples ended")
            failed += 1
            continue
        drain = drain_at(waves, channel, stop)
        drains.append(drain)
        words = [f"reading {pass_number} input {channel} at {level:.4f} V: {1e6 * (stop - start):.3f} us, "
                 f"M1 drain {drain:.4f} V at the end"]
        comparisons = []
        m1p = rec.read_decay(pair[1][6]) if pair[1] else None
        if m1p:
            words.append(f"M1p decay {1e6 * (pair[1][5] - pair[1][4]):.3f} us")
        for model in errors:
            try:
                if channel == PASS_GATE:
                    result, branch = rec.pass_gate_node(decay, m1p, models, cex_f, model=model, margin_v=args.margin,
                                                        blank_s=blank_s)
                else:
                    result = rec.reconstruct(decay, models, cex_f, model=model, margin_v=args.margin, blank_s=blank_s)
                    branch = "M1"
            except rec.ReconstructionError as error:
                words.append(f"{model} failed ({error})")
                failed += 1
                continue
            # node during the samples and just before P rose
            origin = start if branch == "M1" else pair[1][4]
            first, last = result.window_s
            try:
                node = node_at(waves, channel, origin + 0.5 * (first + last))
                undisturbed = node_before(waves, channel, origin)
            except rec.ReconstructionError as error:
                words.append(f"{model} {result.node_v:.4f} V not compared ({error})")
                failed += 1
                continue
            during_mv = 1e3 * (result.node_v - node)
            before_mv = 1e3 * (result.node_v - undisturbed)
            error_mv = worst([during_mv, before_mv])
            kicks.append(1e3 * (node - undisturbed))
            errors[model].append(error_mv)
            if model == "table":
                per_node.setdefault(channel, []).append((node, error_mv))
            words.append(f"{model} {result.node_v:.4f} V through {branch}, error {error_mv:+.2f} mV, "
                         f"{len(result.used)} of {len(result.samples)} samples")
            comparisons.append(f"{model} {during_mv:+.2f} mV during the samples and {before_mv:+.2f} mV before P rose "
                               f"(kick {kicks[-1]:+.2f} mV)")
        print(", ".join(words + comparisons))

    if failed:
        print(f"{bench}: {failed} reconstructions failed")
        return 1
    if names is not None:
        for channel, name in enumerate(names):
            found = per_node.get(channel, [])
            if len(found) != 1:
                print(f"{bench}: input {channel} ({name}) has {len(found)} readings, not one")
                return 1
            node, error_mv = found[0]
            print(f"{name}_v = {node:.4f}")
            print(f"{name}_error_mv = {error_mv:.3f}")
    print(f"m1_drain_least_v = {min(drains):.4f}")
    print(f"error_square_mv = {abs(worst(errors['square'])):.3f}")
    print(f"error_mv = {abs(worst(errors['table'])):.3f}")
    print(f"kick_mv = {abs(worst(kicks)):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
