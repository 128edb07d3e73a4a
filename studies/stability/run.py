"""Loop gain at the pass-gate break and at the SENSE break, and the gate kick, on the schematic.

Needs `make netlists`. The pass-gate break cuts the gate net between the
driver side (driver mirror, replica, pull-up, enable switch, the probe's gate
channel and the wiring stand-in) and the pass array with its current copy MSE,
so every loop of the block is open there. Both injections are used at both
breaks. Each point runs in its own folder under build/stability with one
ngspice thread.
"""

import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "studies"))
import measure  # noqa: E402
from corner import LOCKED_RESCAP, run_deck  # noqa: E402

BUILD = ROOT / "build" / "stability"
LDO = ROOT / "build" / "schematic" / "ldo.spice"
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
TEMPS = [-40, 27, 125]
SUPPLIES = [1.6, 1.95]
LOADS = ["0", "50u", "200u", "500u", "1m", "2m"]
KICK_START_S = 2e-6
KICK_END_S = 12e-6

SOURCES = """\
vin vin 0 {vdd}
vref vref 0 0.6
ven en 0 {vdd}
bload vout 0 i={iload}*tanh(max(v(vout),0)/50m)
cload vout 0 100p
bclamp 0 vout i=1m*max(-v(vout),0)
"""

BENCH = """\
* loop gain at the pass gate and at SENSE, and a 100 fC kick into the gate
xdut vin 0 vref en vout sense 0 0 0 0 tp 0 0 0 0 0 ldo
""" + SOURCES + """\
cwire xdut.gate 0 {cwire}

* BREAKS
vsense vout sense dc 0 ac 0
isense 0 sense dc 0 ac 0
vgate xdut.gate xdut.xcore.gate_pass dc 0 ac 0
igate 0 xdut.xcore.gate_pass dc 0 ac 0
ikick 0 xdut.gate dc 0 pulse(0 100u 2u 100p 100p 0.9n 1)
.nodeset v(vout)=1.2 v(xdut.fb)=0.6

.control
op
if v(vout) < -0.1 | v(vout) > v(vin) + 0.1 | v(xdut.fb) < -0.1 | v(xdut.fb) > v(vin) + 0.1
  option gminsteps=0
  op
end
echo "vout = $&v(vout)"
echo "gate = $&v(xdut.gate)"
alter vgate acmag=1
ac dec 40 1k 1g
wrdata gate_v.txt v(xdut.gate) i(vgate)
alter vgate acmag=0
alter igate acmag=1
ac dec 40 1k 1g
wrdata gate_i.txt v(xdut.gate) i(vgate)
alter igate acmag=0
alter vsense acmag=1
ac dec 40 1k 1g
wrdata sense_v.txt v(vout) i(vsense)
alter vsense acmag=0
alter isense acmag=1
ac dec 40 1k 1g
wrdata sense_i.txt v(vout) i(vsense)
option abstol=1e-15 chgtol=1e-18 trtol=1
tran {step} 12u
wrdata kick.txt v(xdut.gate) v(vout)
.endc
.end
"""


def core_subckt(path):
    text = Path(path).read_text()
    match = re.search(r"^\.subckt ldo_core .*?^\.ends", text, re.M | re.S)
    if not match:
        raise SystemExit(f"{path}: no ldo_core subcircuit")
    return match.group(0)


def broken(core):
    """The core with the pass array's gate and MSE's gate on gate_pass."""
    lines = []
    moved = 0
    for line in core.splitlines():
        words = line.split()
        if words and words[0].upper() == "XPASS":
            words[2] = "gate_pass"
            moved += 1
        elif words and words[0].upper() == "XMSE":
            words[2] = "gate_pass"
            moved += 1
        lines.append(" ".join(words))
    if moved != 2:
        raise SystemExit("the core must hold XPASS and XMSE once each")
    return "\n".join(lines)


def netlist(core_path, with_probe, edits=()):
    text = LDO.read_text()
    core = core_subckt(core_path or LDO)
    text = text.replace(core_subckt(LDO), broken(core))
    # after the break, so that an edit inside the core is kept
    for edit in edits:
        old, new = edit.split("=>")
        if old not in text:
            raise SystemExit(f"no {old!r} in the netlist")
        text = text.replace(old, new)
    if not with_probe:
        text = re.sub(r"^XPROBE .*$", "", text, flags=re.M)
    return text


def ringing(path):
    """Kick decay ratios of the gate and of VOUT, with the small-step bench's measure."""
    times, signals = measure.ringing_record(path, ("gate", "vout"))
    return [measure.event_decay(times, signals[name], KICK_START_S, KICK_END_S)[0] for name in ("gate", "vout")]


def joined(folder, name):
    """The two injections' files side by side, as the loop bench writes them."""
    first = (folder / f"{name}_v.txt").read_text().splitlines()
    second = (folder / f"{name}_i.txt").read_text().splitlines()
    if len(first) != len(second):
        raise measure.MeasureError(f"{name}: the two sweeps differ in length")
    (folder / f"{name}_loop.txt").write_text("\n".join(a + " " + b for a, b in zip(first, second)) + "\n")
    return folder / f"{name}_loop.txt"


def run(job):
    fet, temp, vdd, load, options = job
    tag = "_".join([options["tag"], fet, str(temp), str(vdd), load])
    folder = BUILD / tag
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ldo.spice").write_text(netlist(options["core"], options["probe"], options.get("edits", ())))
    deck = BENCH.replace("{step}", options["step"])
    deck = deck.replace("\n", f"\n.include corner.spice\n.param vdd={vdd} iload={load} cwire={options['cwire']}\n"
                        ".include ldo.spice\n", 1)
    start = time.monotonic()
    result = run_deck(folder, deck, fet, *LOCKED_RESCAP[fet], temp)
    seconds = time.monotonic() - start
    figures = {"seconds": seconds}
    try:
        figures["gate_pm"], figures["gate_ugf"] = measure.loop_figures(joined(folder, "gate"))
        figures["sense_pm"], figures["sense_ugf"] = measure.loop_figures(joined(folder, "sense"))
        figures["kick_gate"], figures["kick_vout"] = ringing(folder / "kick.txt")
        figures["gate_v"] = float(re.search(r"^gate = (\S+)", result.stdout, re.M).group(1))
        figures["vout_v"] = float(re.search(r"^vout = (\S+)", result.stdout, re.M).group(1))
    except (measure.MeasureError, AttributeError, ValueError, OSError) as error:
        figures["error"] = str(error)
    return job, figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--core", help="SPICE file holding an ldo_core subcircuit to study in place of the built one")
    parser.add_argument("--no-probe", action="store_true")
    parser.add_argument("--edit", action="append", default=[], help="OLD=>NEW, a text change to the netlist")
    parser.add_argument("--cwire", default="150f")
    parser.add_argument("--step", default="40n")
    parser.add_argument("--tag", default="run")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--temps", default=",".join(map(str, TEMPS)))
    parser.add_argument("--supplies", default=",".join(map(str, SUPPLIES)))
    parser.add_argument("--loads", default=",".join(LOADS))
    parser.add_argument("--workers", type=int, default=int(os.environ.get("WORKERS", "2")))
    args = parser.parse_args()
    options = {"core": args.core, "probe": not args.no_probe, "cwire": args.cwire, "step": args.step,
               "tag": args.tag, "edits": args.edit}
    jobs = [(fet, int(temp), float(vdd), load, options)
            for fet in args.corners.split(",") for temp in args.temps.split(",")
            for vdd in args.supplies.split(",") for load in args.loads.split(",")]
    with ThreadPoolExecutor(args.workers) as pool:
        results = list(pool.map(run, jobs))
    print("| Corner | Temp | VIN | Load | VOUT (V) | Gate (V) | Gate break (deg) | Crossover (MHz) | SENSE break (deg) | "
          "Crossover (MHz) | Kick, gate | Kick, VOUT | Run (s) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    failed = 0
    for (fet, temp, vdd, load, _), f in results:
        if "error" in f:
            failed += 1
            print(f"| {fet} | {temp} | {vdd} | {load} | error: {f['error']} |")
            continue
        print(f"| {fet} | {temp} | {vdd} | {load} | {f['vout_v']:.4f} | {f['gate_v']:.3f} | {f['gate_pm']:.1f} | "
              f"{f['gate_ugf'] / 1e6:.3g} | {f['sense_pm']:.1f} | {f['sense_ugf'] / 1e6:.3g} | "
              f"{f['kick_gate']:.3f} | {f['kick_vout']:.3f} | {f['seconds']:.1f} |")
    good = [f for *_, f in results if "error" not in f]
    if good:
        print(f"least gate-break margin {min(f['gate_pm'] for f in good):.1f} deg, least SENSE-break margin "
              f"{min(f['sense_pm'] for f in good):.1f} deg, largest kick ratio "
              f"{max(max(f['kick_gate'], f['kick_vout']) for f in good):.3f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
