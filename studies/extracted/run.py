"""The LDO core's benches on its extracted layout beside its schematic, at tt and at each row's worst point.

Needs `make netlists layouts` and `signoff extract signoff/ldo.toml ldo_core`
first, which leaves build/extracted/ldo_core.spice (wire resistance and
capacitance). Each run has its own folder under build/extracted_study, one
ngspice thread, and its wall time is printed for the CI time note.
"""

import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "extracted_study"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "studies"))
import measure  # noqa: E402
from corner import corner_text  # noqa: E402

NETLISTS = {
    "schematic": ROOT / "build" / "schematic" / "ldo_core.spice",
    "extracted": ROOT / "build" / "extracted" / "ldo_core.spice",
}
RESCAP = {"tt": ("nom", "nom"), "ss": ("high", "high"), "ff": ("low", "low"), "sf": ("nom", "nom"),
          "fs": ("nom", "nom")}
TYPICAL = ("tt", 27, 1.8)

# bench, load, figure, worst point of the schematic-level sign-off run
RUNS = [
    ("regulation", "0", "vout", ("fs", 125, 1.6)),
    ("regulation", "2m", "vout", ("fs", 125, 1.6)),
    ("loop", "0", "pm_deg", ("ff", -40, 1.6)),
    ("loop", "2m", "pm_deg", ("ff", -40, 1.6)),
    ("small_step", "0", "decay_ratio", ("ff", 125, 1.95)),
    ("small_step", "2m", "decay_ratio", ("ff", 125, 1.95)),
    ("load_step", "", "undershoot_mv", ("fs", 125, 1.6)),
    ("quiescent", "", "iq_ua", ("ff", 125, 1.95)),
]
STUDIES = [
    ("driver_poles", "2m", ("ff", 125, 1.95)),
    ("driver_poles", "2m", ("fs", 125, 1.95)),
    ("driver_poles", "2m", TYPICAL),
    ("gate_node", "2m", TYPICAL),
]
PASS_FINGER = re.compile(r"^X\S+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__pfet_01v8 .*\bw=5 l=0\.18\b", re.M)


def pass_fingers(text):
    """Drain, gate and source nodes of the pass array's fingers in an extracted netlist."""
    fingers = PASS_FINGER.findall(text)
    if len(fingers) != 11:
        raise SystemExit(f"found {len(fingers)} pass fingers in the extracted netlist, not 11")
    return fingers


def wiring_farad(text, net):
    """Extracted capacitance of every piece of net, to anything."""
    total = 0.0
    for line in text.splitlines():
        if line.startswith("C"):
            name, first, second, value = line.split()[:4]
            if any(node == net or node.startswith(f"{net}__") for node in (first, second)):
                total += float(value)
    return total


def strap_deck(text):
    """The regulation bench at 2 mA with the pass fingers' drain and source voltages printed."""
    title, body = deck_body("regulation")
    nodes = sorted({node for drain, _, source, _ in pass_fingers(text) for node in (drain, source)})
    prints = [f'echo "finger_node {node} = $&v(xdut.xcore.{node.lower()})"' for node in nodes]
    end = body.index(".endc")
    return title, body[:end] + prints + body[end:]


def deck_body(bench):
    if bench == "strap_drop":
        return strap_deck(NETLISTS["extracted"].read_text())
    if bench in ("driver_poles", "gate_node"):
        source = (ROOT / "studies" / "extracted" / f"{bench}.sp").read_text().splitlines()
    else:
        source = (ROOT / "benches" / f"{bench}.spice").read_text().splitlines()
    return source[0], [line for line in source[1:] if not line.startswith(".param iload=")]


def figure(bench, folder, log, name):
    if bench == "loop":
        return measure.loop_figures(folder / "loop.txt")[0]
    if bench == "small_step":
        return measure.ringing_figures(folder / "ring.txt", folder / "windows.txt")["decay_ratio"]
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not match:
        raise measure.MeasureError(f"{folder}: no {name} printed")
    return float(match.group(1))


def run(job):
    bench, load, point, netlist, names = job
    fet, temp, vdd = point
    res, cap = RESCAP[fet]
    tag = "_".join([bench, netlist, fet, str(temp), str(vdd), load or "none"])
    folder = BUILD / tag
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(corner_text(fet, res, cap, temp))
    title, body = deck_body(bench)
    deck = [title, ".include corner.spice", f".param vdd={vdd} iload={load or '0'}",
            f".include {NETLISTS[netlist]}", f".include {ROOT}/studies/core_as_ldo.spice"] + body
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    seconds = time.monotonic() - start
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    values = {}
    for name in names:
        try:
            values[name] = figure(bench, folder, result.stdout, name)
        except measure.MeasureError as error:
            values[name] = None
            values[f"{name}_error"] = str(error)
    return job, values, seconds


def main():
    missing = [str(path) for path in NETLISTS.values() if not path.is_file()]
    if missing:
        print("missing netlists: " + ", ".join(missing), file=sys.stderr)
        return 1
    jobs = []
    for bench, load, name, worst in RUNS:
        for point in dict.fromkeys([TYPICAL, worst]):
            for netlist in NETLISTS:
                jobs.append((bench, load, point, netlist, [name]))
    for bench, load, point in STUDIES:
        names = {"driver_poles": ["driver_gain", "driver_3db_hz", "gm_pass_ms"],
                 "gate_node": ["pass_cgg_farad"],
                 "strap_drop": ["vin_drop_mv", "vout_drop_mv"]}[bench]
        for netlist in NETLISTS:
            # Device figures exist only where the pass device is one instance.
            own = [name for name in names if netlist == "schematic" or name not in ("gm_pass_ms", "pass_cgg_farad")]
            if own:
                jobs.append((bench, load, point, netlist, own))
    jobs.append(("strap_drop", "2m", TYPICAL, "extracted", ["vout"]))
    with ThreadPoolExecutor(int(os.environ.get("WORKERS", "2"))) as pool:
        results = list(pool.map(run, jobs))

    failed = 0
    print("| Bench | Load | Point | Figure | Schematic | Extracted | Extracted run (s) |")
    print("|---|---|---|---|---|---|---|")
    table = {}
    for (bench, load, point, netlist, names), values, seconds in results:
        for name in names:
            table.setdefault((bench, load, point, name), {})[netlist] = (values[name], seconds)
            failed += values[name] is None
    for (bench, load, (fet, temp, vdd), name), entries in table.items():
        shown = {}
        for netlist in NETLISTS:
            value, seconds = entries.get(netlist, (None, 0))
            shown[netlist] = "none" if value is None else f"{value:.5g}"
        seconds = entries.get("extracted", (None, 0))[1]
        print(f"| {bench} | {load} | {fet}, {temp} C, {vdd} V | {name} | {shown['schematic']} | "
              f"{shown['extracted']} | {seconds:.1f} |")
    # STRAP DROPS AND WIRING
    # The VIN pin sits at vdd and the VOUT pin at the bench's vout, so the
    # drops are read against the fingers' own source and drain nodes.
    text = NETLISTS["extracted"].read_text()
    folder = BUILD / "_".join(["strap_drop", "extracted", *map(str, TYPICAL), "2m"])
    log = (folder / "ngspice.log").read_text()
    volts = {name.lower(): float(value) for name, value in
             re.findall(r"^finger_node (\S+) = ([-+0-9.eE]+)$", log, re.M)}
    found = re.search(r"^vout = ([-+0-9.eE]+)$", log, re.M)
    if not found:
        print(f"strap_drop: no vout in {folder / 'ngspice.log'}", file=sys.stderr)
        return 1
    vout = float(found.group(1))
    fingers = pass_fingers(text)
    if len(volts) < len({node for f in fingers for node in (f[0], f[2])}):
        print("strap_drop: not every finger node was printed", file=sys.stderr)
        return 1
    # A finger's source and drain may be listed either way round, so the nodes
    # are sorted by the net that their names carry.
    ends = [node.lower() for f in fingers for node in (f[0], f[2])]
    vin_nodes = [node for node in ends if node.startswith("vin__") or node == "vin"]
    vout_nodes = [node for node in ends if node.startswith("vout__") or node == "vout"]
    if len(vin_nodes) + len(vout_nodes) != len(ends):
        print("strap_drop: a finger end is on neither VIN nor VOUT", file=sys.stderr)
        return 1
    vin_drop = 1000 * (TYPICAL[2] - min(volts[node] for node in vin_nodes))
    vout_drop = 1000 * (max(volts[node] for node in vout_nodes) - vout)
    print(f"strap drop at 2 mA, {TYPICAL[0]}, {TYPICAL[1]} C, {TYPICAL[2]} V: "
          f"VIN pin to the lowest finger source {vin_drop:.3f} mV, "
          f"highest finger drain to the VOUT pin {vout_drop:.3f} mV")

    # INNER LOOP
    # The extracted netlist splits the pass device, so both ratios use the
    # schematic's gm_pass at the same point.
    for fet, temp, vdd in [point for bench, _, point in STUDIES if bench == "driver_poles"]:
        gm = table[("driver_poles", "2m", (fet, temp, vdd), "gm_pass_ms")]["schematic"][0]
        for netlist in NETLISTS:
            gain = table[("driver_poles", "2m", (fet, temp, vdd), "driver_gain")][netlist][0]
            pole = table[("driver_poles", "2m", (fet, temp, vdd), "driver_3db_hz")][netlist][0]
            crossover = gain * gm * 1e-3 / (2 * 3.141592653589793 * 100e-12)
            print(f"inner loop {netlist} {fet}, {temp} C, {vdd} V: crossover {crossover / 1e6:.1f} MHz, "
                  f"driver -3 dB {pole / 1e6:.1f} MHz, ratio {pole / crossover:.2f}")
    for net in ("gate", "ea", "fb", "VOUT"):
        print(f"extracted wiring capacitance on {net}: {wiring_farad(text, net) * 1e15:.2f} fF")

    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
