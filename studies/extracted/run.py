"""The LDO core's loop, ringing and probe benches on its extracted layout beside its schematic.

Needs `make extracted` first, which leaves Magic's netlist of ldo_core (wire
resistance and capacitance) in build/extracted/magic/ldo_core.spice. Each run
has its own folder under build/extracted_study and one ngspice thread, and
its wall time is printed.
"""

import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "extracted_study"
sys.path.insert(0, str(ROOT / "studies"))
from corner import LOCKED_RESCAP, run_deck  # noqa: E402

NETLISTS = {
    "schematic": ROOT / "build" / "schematic" / "ldo_core.spice",
    "extracted": ROOT / "build" / "extracted" / "magic" / "ldo_core.spice",
}
LDO = ROOT / "build" / "schematic" / "ldo.spice"
PROBE_BENCH = ROOT / "build" / "benches" / "probe_ldo.spice"
CORE_WRAPPER = ROOT / "studies" / "core_as_ldo.spice"
PROBE_WRAPPER = ROOT / "studies" / "core_probe_as_ldo.spice"
PROBE_CELLS = BUILD / "probe_cells.spice"
PYTHON = ROOT / "build" / "venv" / "bin" / "python"
TYPICAL = ("tt", 27, 1.8)

# KLU ran the extracted loop and small_step at tt, 27 C, 1.8 V, no load 5.2
# and 5.7 times faster than the sparse solver that ngspice takes by default,
# with the same figures to four digits, so every extracted run uses it.
EXTRACTED_OPTIONS = [".options klu"]

# BENCHES
# Worst points of the schematic with the probe attached, each at its own load:
# those of the sign-off run of the core with the 58.8 kOhm pull-up and the
# 36 um tail, then those of the core before it, which the layout note's
# earlier table holds.
RUNS = [
    ("loop", "0", TYPICAL),
    ("loop", "2m", TYPICAL),
    ("loop", "2m", ("ss", 125, 1.95)),
    ("loop", "500u", ("ss", 125, 1.95)),
    ("loop", "50u", ("ss", 125, 1.95)),
    ("loop", "0", ("ff", 125, 1.95)),
    ("small_step", "0", TYPICAL),
    ("small_step", "2m", TYPICAL),
    ("small_step", "0", ("ff", 125, 1.95)),
    ("small_step", "1m", ("ff", -40, 1.95)),
    ("small_step", "0", ("sf", -40, 1.95)),
    ("small_step", "50u", ("ss", 125, 1.95)),
    ("probe_ldo", "0", TYPICAL),
    ("probe_ldo", "2m", TYPICAL),
    ("probe_ldo", "2m", ("ss", -40, 1.95)),
    ("probe_ldo", "2m", ("sf", -40, 1.95)),
]
EVENTS = [f"decay_{event}_{signal}" for event in ("step", "back", "kick") for signal in ("vout", "gate")]
FIGURES = {
    "loop": ["pm_deg", "ugf_hz"],
    "small_step": ["decay_ratio"] + EVENTS,
    "probe_ldo": ["error_mv", "kick_mv"],
}
LIMITS = {"pm_deg": "at least 45 deg", "decay_ratio": "at most 0.3", "error_mv": "at most 30 mV"}
POSTS = {
    "loop": ["python3", str(ROOT / "benches" / "measure.py"), "loop", "loop.txt"],
    "small_step": ["python3", str(ROOT / "benches" / "measure.py"), "ringing", "ring.txt", "windows.txt"],
    "probe_ldo": [str(PYTHON), str(ROOT / "benches" / "probe_sweep.py"), "--bench", "probe_ldo", "--blank-us", "1",
                  "--nodes", "vout,fb,ea,gate", "."],
}

# STUDIES
STUDIES = [
    ("driver_poles", "2m", ("ff", 125, 1.95)),
    ("driver_poles", "2m", ("fs", 125, 1.95)),
    ("driver_poles", "2m", TYPICAL),
    ("gate_node", "2m", TYPICAL),
]
STUDY_FIGURES = {"driver_poles": ["driver_gain", "driver_3db_hz", "gm_pass_ms"], "gate_node": ["pass_cgg_farad"],
                 "strap_drop": ["vout"]}
SCHEMATIC_ONLY = ("gm_pass_ms", "pass_cgg_farad")  # the extracted pass device is eleven fingers
WIRED_NETS = ("GATE", "EA", "FB", "SENSE", "VOUT")
PASS_FINGER = re.compile(r"^X\S+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__pfet_01v8 .*\bw=5 l=0\.18\b", re.M)


class StudyError(RuntimeError):
    pass


# NETLISTS
def subcircuits(text):
    """Each subcircuit of a netlist, by name, as its lines."""
    blocks, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name = words[1]
            blocks[name] = []
        if name:
            blocks[name].append(line)
        if words and words[0].lower() == ".ends":
            name = None
    return blocks


def instance_lines(lines):
    return [" ".join(line.split()).lower() for line in lines if line[:1] in "xX"]


def probe_cells():
    """The probe's subcircuits from the schematic of ldo, after checking that the wrapper wires ldo as it does."""
    blocks = subcircuits(LDO.read_text())
    wrapper = subcircuits(PROBE_WRAPPER.read_text())
    if "ldo" not in blocks or "probe" not in blocks or "ldo" not in wrapper:
        raise StudyError(f"no ldo or probe subcircuit in {LDO} or {PROBE_WRAPPER.name}")
    if instance_lines(blocks["ldo"]) != instance_lines(wrapper["ldo"]):
        raise StudyError(f"{PROBE_WRAPPER.name} no longer wires ldo as {LDO} does")
    wanted, pending = [], ["probe"]
    while pending:
        name = pending.pop()
        if name in wanted:
            continue
        wanted.append(name)
        for line in blocks[name]:
            words = line.split()
            if words[0][:1] in "xX":
                cell = [word for word in words if "=" not in word][-1]
                if cell in blocks:
                    pending.append(cell)
    return "\n".join(line for name in wanted for line in blocks[name]) + "\n"


def pass_fingers(text):
    """Drain, gate and source nodes of the pass array's fingers in an extracted netlist."""
    fingers = PASS_FINGER.findall(text)
    if len(fingers) != 11:
        raise StudyError(f"found {len(fingers)} pass fingers in the extracted netlist, not 11")
    return fingers


def wiring_farad(text, net):
    """Extracted capacitance of every piece of net, to anything."""
    total = 0.0
    for line in text.splitlines():
        if line.startswith("C"):
            name, first, second, value = line.split()[:4]
            if any(node == net or node.startswith(f"{net}__") for node in (first, second)):
                total += float(value)
    if total <= 0:
        raise StudyError(f"no extracted capacitance on {net}")
    return total


# DECKS
def strap_deck():
    """The regulation bench at 2 mA with the pass fingers' drain and source voltages printed."""
    title, body = deck_body("regulation")
    fingers = pass_fingers(NETLISTS["extracted"].read_text())
    nodes = sorted({node for drain, _, source, _ in fingers for node in (drain, source)})
    prints = [f'echo "finger_node {node} = $&v(xdut.xcore.{node.lower()})"' for node in nodes]
    end = body.index(".endc")
    return title, body[:end] + prints + body[end:]


def probe_deck():
    """The probe_ldo bench as xschem netlists it, without the subcircuits that follow it."""
    lines = PROBE_BENCH.read_text().splitlines()
    end = next(number for number, line in enumerate(lines) if line.lower().startswith(".subckt"))
    body = [line for line in lines[1:end] if not line.startswith(".param iload=")]
    return "* probe reconstruction on the four nodes of the running LDO", body + [".end"]


def deck_body(bench):
    if bench == "strap_drop":
        return strap_deck()
    if bench == "probe_ldo":
        return probe_deck()
    if bench in ("driver_poles", "gate_node"):
        source = (ROOT / "studies" / "extracted" / f"{bench}.sp").read_text().splitlines()
    else:
        source = (ROOT / "benches" / f"{bench}.spice").read_text().splitlines()
    return source[0], [line for line in source[1:] if not line.startswith(".param iload=")]


def deck_text(bench, load, point, netlist):
    fet, temp, vdd = point
    title, body = deck_body(bench)
    deck = [title, ".include corner.spice", f".param vdd={vdd} iload={load}"]
    if netlist == "extracted":
        deck += EXTRACTED_OPTIONS
    deck.append(f".include {NETLISTS[netlist]}")
    if bench == "probe_ldo":
        deck += [f".include {PROBE_CELLS}", f".include {PROBE_WRAPPER}"]
    else:
        deck.append(f".include {CORE_WRAPPER}")
    return "\n".join(deck + body) + "\n"


# RUNS
def printed(text, name):
    """The last value printed as name = number, or None."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
    try:
        value = float(found[-1])
    except (IndexError, ValueError):
        return None
    return value if math.isfinite(value) else None


def empty_folder(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.iterdir():
        if old.is_file():
            old.unlink()
    return folder


def run(job):
    bench, load, point, netlist, names = job
    folder = empty_folder(BUILD / "_".join([bench, netlist, *map(str, point), load]))
    fet, temp, _ = point
    start = time.monotonic()
    result = run_deck(folder, deck_text(bench, load, point, netlist), fet, *LOCKED_RESCAP[fet], temp)
    spice_s = time.monotonic() - start
    output, errors = result.stdout, []
    if result.returncode:
        errors.append(f"ngspice exit {result.returncode}, see {folder / 'ngspice.log'}")

    post_s = 0.0
    if bench in POSTS and not errors:
        start = time.monotonic()
        post = subprocess.run(POSTS[bench], cwd=folder, capture_output=True, text=True)
        post_s = time.monotonic() - start
        (folder / "post.log").write_text(post.stdout + post.stderr)
        output = post.stdout
        if post.returncode:
            tail = (post.stdout + post.stderr).strip().splitlines()[-1:] or ["no output"]
            errors.append(f"post exit {post.returncode}: {tail[0]}")

    values = {name: printed(output, name) for name in names}
    errors += [f"no {name} printed" for name, value in values.items() if value is None]
    return job, values, errors, spice_s, post_s


def jobs():
    every = []
    for bench, load, point in RUNS:
        for netlist in NETLISTS:
            every.append((bench, load, point, netlist, FIGURES[bench]))
    for bench, load, point in STUDIES:
        for netlist in NETLISTS:
            names = [name for name in STUDY_FIGURES[bench] if netlist == "schematic" or name not in SCHEMATIC_ONLY]
            if names:
                every.append((bench, load, point, netlist, names))
    every.append(("strap_drop", "2m", TYPICAL, "extracted", STUDY_FIGURES["strap_drop"]))
    return every


def where(point):
    fet, temp, vdd = point
    return f"{fet}, {temp} C, {vdd} V"


def load_text(load):
    return {"0": "0", "50u": "50 uA", "2m": "2 mA"}.get(load, load)


# REPORTS
def strap_drops(text):
    """Drops from the VIN pin to the lowest finger source and from the highest finger drain to the VOUT pin."""
    folder = BUILD / "_".join(["strap_drop", "extracted", *map(str, TYPICAL), "2m"])
    log = (folder / "ngspice.log").read_text()
    volts = {name.lower(): float(value) for name, value in
             re.findall(r"^finger_node (\S+) = ([-+0-9.eE]+)$", log, re.M)}
    vout = printed(log, "vout")
    fingers = pass_fingers(text)

    # A finger's source and drain may be listed either way round, so the ends
    # are sorted by the net that their names carry.
    ends = [node.lower() for finger in fingers for node in (finger[0], finger[2])]
    if any(node not in volts for node in ends):
        raise StudyError(f"strap_drop: not every finger node was printed in {folder / 'ngspice.log'}")
    vin_nodes = [node for node in ends if node.startswith("vin__") or node == "vin"]
    vout_nodes = [node for node in ends if node.startswith("vout__") or node == "vout"]
    if len(vin_nodes) + len(vout_nodes) != len(ends):
        raise StudyError("strap_drop: a finger end is on neither VIN nor VOUT")
    vin_drop_mv = 1000 * (TYPICAL[2] - min(volts[node] for node in vin_nodes))
    vout_drop_mv = 1000 * (max(volts[node] for node in vout_nodes) - vout)
    return vin_drop_mv, vout_drop_mv


def main():
    missing = [str(path) for path in [*NETLISTS.values(), LDO, PROBE_BENCH] if not path.is_file()]
    if missing:
        print("missing netlists: " + ", ".join(missing), file=sys.stderr)
        return 1
    BUILD.mkdir(parents=True, exist_ok=True)
    try:
        PROBE_CELLS.write_text(probe_cells())
    except StudyError as error:
        print(f"extracted study: {error}", file=sys.stderr)
        return 1

    # The extracted probe runs are by far the longest, so they start first.
    every = jobs()
    order = sorted(range(len(every)), key=lambda k: (every[k][3] != "extracted", every[k][0] != "probe_ldo", k))
    started = time.monotonic()
    with ThreadPoolExecutor(int(os.environ.get("WORKERS", "2"))) as pool:
        done = dict(zip(order, pool.map(run, [every[k] for k in order])))
    results = [done[k] for k in range(len(every))]
    total_s = time.monotonic() - started

    # RUN TIMES
    print("| Bench | Load | Point | Netlist | ngspice (s) | post (s) |")
    print("|---|---|---|---|---|---|")
    for (bench, load, point, netlist, _), _, _, spice_s, post_s in results:
        print(f"| {bench} | {load_text(load)} | {where(point)} | {netlist} | {spice_s:.1f} | {post_s:.1f} |")
    print(f"wall time {total_s:.0f} s with {os.environ.get('WORKERS', '2')} workers")
    print()

    failed = []
    for (bench, load, point, netlist, _), _, errors, _, _ in results:
        failed += [f"{bench} {load_text(load)} {where(point)} {netlist}: {error}" for error in errors]

    # FIGURES
    table = {}
    for (bench, load, point, netlist, names), values, _, _, _ in results:
        for name in names:
            table.setdefault((bench, load, point, name), {})[netlist] = values[name]
    print("| Bench | Load | Point | Figure | Schematic | Extracted | Limit |")
    print("|---|---|---|---|---|---|---|")
    for (bench, load, point, name), entries in table.items():
        if bench not in FIGURES:
            continue
        shown = {netlist: "none" if entries.get(netlist) is None else f"{entries[netlist]:.5g}"
                 for netlist in NETLISTS}
        print(f"| {bench} | {load_text(load)} | {where(point)} | {name} | {shown['schematic']} | "
              f"{shown['extracted']} | {LIMITS.get(name, '')} |")
    print()

    # STRAP DROPS AND WIRING
    # The VIN pin sits at vdd and the VOUT pin at the bench's vout, so the
    # drops are read against the fingers' own source and drain nodes.
    text = NETLISTS["extracted"].read_text()
    try:
        if table[("strap_drop", "2m", TYPICAL, "vout")].get("extracted") is not None:
            vin_drop_mv, vout_drop_mv = strap_drops(text)
            print(f"strap drop at 2 mA, {where(TYPICAL)}: VIN pin to the lowest finger source {vin_drop_mv:.3f} mV, "
                  f"highest finger drain to the VOUT pin {vout_drop_mv:.3f} mV")
        for net in WIRED_NETS:
            print(f"extracted wiring capacitance on {net}: {wiring_farad(text, net) * 1e15:.2f} fF")
    except StudyError as error:
        failed.append(str(error))

    # INNER LOOP
    # The extracted netlist splits the pass device, so both ratios use the
    # schematic's gm_pass at the same point.
    for point in [point for bench, _, point in STUDIES if bench == "driver_poles"]:
        entries = {name: table[("driver_poles", "2m", point, name)] for name in STUDY_FIGURES["driver_poles"]}
        gm_ms = entries["gm_pass_ms"].get("schematic")
        for netlist in NETLISTS:
            gain, pole_hz = entries["driver_gain"].get(netlist), entries["driver_3db_hz"].get(netlist)
            if None in (gm_ms, gain, pole_hz):
                continue
            crossover_hz = gain * gm_ms * 1e-3 / (2 * 3.141592653589793 * 100e-12)
            print(f"inner loop {netlist} {where(point)}: crossover {crossover_hz / 1e6:.1f} MHz, "
                  f"driver -3 dB {pole_hz / 1e6:.1f} MHz, ratio {pole_hz / crossover_hz:.2f}")
    cgg = table[("gate_node", "2m", TYPICAL, "pass_cgg_farad")].get("schematic")
    if cgg is not None:
        print(f"pass array gate capacitance on the schematic at 2 mA, {where(TYPICAL)}: {cgg * 1e15:.2f} fF")

    if failed:
        print()
        for line in failed:
            print(f"FAILED {line}", file=sys.stderr)
        print(f"extracted study: {len(failed)} runs or figures failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
