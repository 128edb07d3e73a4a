import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(Path(__file__).resolve().parent))
import run as study  # noqa: E402
from corner import LOCKED_RESCAP, run_deck  # noqa: E402

BUILD = ROOT / "build" / "reduce_compare"
TYPICAL = ("tt", 27, 1.8)

# BENCHES
RUNS = [
    ("small_step", "2m", ["decay_ratio", "decay_kick_vout", "decay_kick_gate"]),
    ("load_step", "0", ["undershoot_mv"]),
    ("loop", "2m", ["pm_deg", "ugf_hz"]),
    ("regulation", "2m", ["vout"]),
]
POSTS = {"loop": study.POSTS["loop"], "small_step": study.POSTS["small_step"]}
TOLERANCES = {  # largest difference, reduced against full
    "undershoot_mv": 0.5,
    "vout": 0.2e-3,
    "pm_deg": 0.3,
    "decay_kick_vout": 0.02,
    "decay_kick_gate": 0.02,
    "vin_drop_mv": 2.0,
    "vout_drop_mv": 2.0,
}
FINGER_NODE = re.compile(r"^finger_node (\S+) = (\S+)$", re.M)


class CompareError(RuntimeError):
    pass


# DECKS
def finger_ends(text):
    """Source and drain nodes of the eleven pass fingers, split by the net their names carry."""
    ends = {node.lower() for drain, _, source, _ in study.pass_fingers(text) for node in (drain, source)}
    vin = sorted(node for node in ends if node == "vin" or node.startswith("vin__"))
    vout = sorted(node for node in ends if node == "vout" or node.startswith("vout__"))
    if len(vin) + len(vout) != len(ends):
        raise CompareError("a pass finger end is on neither VIN nor VOUT")
    return vin, vout


def deck_text(bench, load, netlist):
    fet, temp, vdd = TYPICAL
    title, body = study.deck_body(bench)
    if bench == "regulation":
        vin, vout = finger_ends(netlist.read_text())
        prints = [f'echo "finger_node {node} = $&v(xdut.xcore.{node})"' for node in vin + vout]
        end = body.index(".endc")
        body = body[:end] + prints + body[end:]
    deck = [title, ".include corner.spice", f".param vdd={vdd} iload={load}", ".options klu",
            f".include {netlist}", f".include {study.CORE_WRAPPER}"]
    return "\n".join(deck + body) + "\n"


# RUNS
def run(job):
    bench, load, names, label, netlist = job
    folder = study.empty_folder(BUILD / f"{bench}_{label}_{netlist.stem}_{load}")
    fet, temp, _ = TYPICAL
    start = time.monotonic()
    result = run_deck(folder, deck_text(bench, load, netlist), fet, *LOCKED_RESCAP[fet], temp)
    seconds = time.monotonic() - start
    output, errors = result.stdout, []
    if result.returncode:
        errors.append(f"ngspice exit {result.returncode}, see {folder / 'ngspice.log'}")
    if bench in POSTS and not errors:
        post = subprocess.run(POSTS[bench], cwd=folder, capture_output=True, text=True)
        (folder / "post.log").write_text(post.stdout + post.stderr)
        output = post.stdout
        if post.returncode:
            errors.append(f"post exit {post.returncode}, see {folder / 'post.log'}")

    values = {name: study.printed(output, name) for name in names}
    if bench == "regulation" and not errors:
        values.update(finger_drops(result.stdout, netlist, values["vout"]))
    errors += [f"no {name} printed" for name, value in values.items() if value is None]
    return job, values, errors, seconds


def finger_drops(log, netlist, vout):
    """Drops from the VIN pin to the lowest finger source and from the highest finger drain to the VOUT pin."""
    volts = {name.lower(): float(value) for name, value in FINGER_NODE.findall(log)}
    vin_nodes, vout_nodes = finger_ends(netlist.read_text())
    if any(node not in volts for node in vin_nodes + vout_nodes) or vout is None:
        return {"vin_drop_mv": None, "vout_drop_mv": None}
    return {"vin_drop_mv": 1000 * (TYPICAL[2] - min(volts[node] for node in vin_nodes)),
            "vout_drop_mv": 1000 * (max(volts[node] for node in vout_nodes) - vout)}


# REPORT
def main(argv=None):
    parser = argparse.ArgumentParser(description="Benches on the full and the reduced extracted ldo_core.")
    parser.add_argument("--full", type=Path, default=ROOT / "build" / "extracted" / "magic" / "ldo_core.spice")
    parser.add_argument("--reduced", type=Path, default=ROOT / "build" / "extracted" / "ldo_core_reduced.spice")
    parser.add_argument("--bench", action="append", choices=[bench for bench, _, _ in RUNS],
                        help="bench to run, repeated (every bench if none)")
    parser.add_argument("--workers", type=int, default=2)
    options = parser.parse_args(argv)
    netlists = {"full": options.full.resolve(), "reduced": options.reduced.resolve()}
    missing = [str(path) for path in netlists.values() if not path.is_file()]
    if missing:
        print("missing netlists: " + ", ".join(missing), file=sys.stderr)
        return 1
    try:
        for path in netlists.values():
            finger_ends(path.read_text())
    except (CompareError, study.StudyError) as error:
        print(f"reduce compare: {error}", file=sys.stderr)
        return 1

    # Full runs are the longest, so they start first.
    BUILD.mkdir(parents=True, exist_ok=True)
    runs = [run for run in RUNS if not options.bench or run[0] in options.bench]
    jobs = [(bench, load, names, label, path) for label, path in netlists.items() for bench, load, names in runs]
    with ThreadPoolExecutor(options.workers) as pool:
        results = list(pool.map(run, jobs))

    failed, table, seconds = [], {}, {}
    for (bench, load, _, label, _), values, errors, wall in results:
        failed += [f"{bench} {label}: {error}" for error in errors]
        seconds[bench, label] = wall
        for name, value in values.items():
            table.setdefault((bench, load, name), {})[label] = value

    print("| Bench | Load | Figure | Full | Reduced | Difference | Tolerance |")
    print("|---|---|---|---|---|---|---|")
    for (bench, load, name), entries in table.items():
        full, reduced = entries.get("full"), entries.get("reduced")
        shown = [f"{value:.6g}" if value is not None else "none" for value in (full, reduced)]
        difference, tolerance = "", TOLERANCES.get(name)
        if full is not None and reduced is not None:
            difference = f"{reduced - full:+.4g}"
            if tolerance is not None and abs(reduced - full) > tolerance:
                failed.append(f"{bench} {name}: reduced differs from full by {reduced - full:+.4g}, "
                              f"more than {tolerance:g}")
        elif tolerance is not None:
            failed.append(f"{bench} {name}: no figure to compare")
        print(f"| {bench} | {study.load_text(load)} | {name} | {shown[0]} | {shown[1]} | {difference} | "
              f"{'' if tolerance is None else f'{tolerance:g}'} |")
    print()
    print("| Bench | Full (s) | Reduced (s) | Speed-up |")
    print("|---|---|---|---|")
    for bench, _, _ in runs:
        full, reduced = seconds[bench, "full"], seconds[bench, "reduced"]
        print(f"| {bench} | {full:.1f} | {reduced:.1f} | {full / reduced:.1f} |")

    if failed:
        print()
        for line in failed:
            print(f"FAILED {line}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
