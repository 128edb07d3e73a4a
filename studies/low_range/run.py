#!/usr/bin/env python3
"""The three forms of the pass-gate channel's low-range branch, on the probe cell at the points that decide it.

Form 2 is a pfet_01v8 M1p with its source and well on M1's drain and its drain
at VSS, fitted over the whole decay. Form 3 adds a select C: C low reads M1
alone and C high M1p alone, each through a switch in its drain leg. Form 1 is
form 3's M1p switch driven by P delayed by a fixed time, here an ideal source,
with M1 always on. Every form is built on the probe cell's netlist.
"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "studies"))

from corner import corner_text  # noqa: E402
from sickle_probe import reconstruct as rec  # noqa: E402

CEX_F = 100e-12
DROP_V = float(os.environ.get("LOW_RANGE_DROP_V", "0.02"))
DELAY_S = 10e-6                  # form 1's enable delay
COUNT_LIMIT_S = 1e-3             # a decay that has not fallen by then ends (200,000 samples at 5 ns)
M1P = "sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1"

# process, res and cap, temperature, VIN, pass-gate levels
POINTS = [
    ("sf", "nom", -40, 1.6, [0.15, 0.18]),
    ("ss", "high", -40, 1.6, [0.15, 0.18]),
    ("ff", "low", 125, 1.95, [1.76]),
    ("fs", "nom", 125, 1.95, [1.76]),
    ("ss", "high", -40, 1.6, [0.45, 0.6]),
    ("tt", "nom", 27, 1.8, [0.45, 0.6]),
    ("ff", "low", 125, 1.95, [0.45, 0.6]),
]


# PROBE VARIANTS
def probe_variant(netlist, form):
    """The probe cell's netlist with the form's low-range branch and MON_PL (and C) added."""
    text = netlist.read_text()
    header = re.search(r"(?m)^\.subckt probe (.*)$", text)
    if not header:
        raise SystemExit(f"{netlist}: no .subckt probe")
    ports = header[1] + " MON_PL" + ("" if form == 2 else " C")
    body = [f"XMPL1 VSS VSS MON_PL MON_PL {M1P}", f"XMPL2 VSS VSS MON_PL MON_PL {M1P}"]
    if form == 2:
        body.append(f"XM1P VSS IN3 D3 D3 {M1P}")
    else:
        body += ["XIC C CB VIN VSS inverter_decode",
                 f"XM1P D3P IN3 D3 D3 {M1P}",
                 "XSP D3P VSS C CB VIN VSS transmission_gate_mux"]
        if form == 3:
            text = re.sub(r"(?m)^XM13 D3 ", "XM13 D3N ", text)
            if "XM13 D3N " not in text:
                raise SystemExit(f"{netlist}: no XM13 on D3")
            body.append("XSN D3 D3N CB C VIN VSS transmission_gate_mux")
    start = header.start()
    end = text.index("\n.ends", start)
    return (text[:start] + f".subckt probe {ports}" + text[header.end():end] + "\n" + "\n".join(body)
            + text[end:])


def deck(form, process, res, temp, vin, level):
    models = corner_text(process, res, res, temp)
    c_pin = "" if form == 2 else " c"
    lines = ["* low-range branch study", models, ".include probe.spice",
             f"xdut vin 0 a b p tp in0 in1 in2 in3 0 0 0 0 mon_pl{c_pin} probe",
             f"vin vin 0 {vin}", f"va a 0 {vin}", f"vb b 0 {vin}", "vp p 0 0",
             "vn0 in0 0 1.0", "vn1 in1 0 1.0", "vn2 in2 0 1.0", f"vn3 in3 0 {level}",
             "vmpl mon_pl 0 0", "cex tp 0 100p"]
    if form == 3:
        lines.append("vc c 0 0")
    if form == 1:
        lines.append(f"vc c 0 pwl(0 0 {2e-6 + DELAY_S} 0 {2e-6 + DELAY_S + 1e-9} {vin})")
    control = [".control", "set noaskquit", "stop when time > 2u", "tran 1n 5m 0 5n",
               "let start = time[length(time) - 1]", "let threshold = v(tp)[length(time) - 1] - " + str(DROP_V),
               "let limit = start + " + str(COUNT_LIMIT_S),
               f"alter vp dc = {vin}", "delete all", "stop when v(tp) < $&threshold", "stop when time > $&limit",
               "resume",
               "let finish = time[length(time) - 1]", "echo \"$&start $&finish\" > decays.txt"]
    if form == 3:
        control += [f"alter vp dc = 0", f"alter vc dc = {vin}", "delete all",
                    "let until = time[length(time) - 1] + 2u", "stop when time > $&until", "resume",
                    "let start = time[length(time) - 1]", "let threshold = v(tp)[length(time) - 1] - " + str(DROP_V),
                    "let limit = start + " + str(COUNT_LIMIT_S),
                    f"alter vp dc = {vin}", "delete all", "stop when v(tp) < $&threshold", "stop when time > $&limit",
                    "resume",
                    "let finish = time[length(time) - 1]", "echo \"$&start $&finish\" >> decays.txt"]
    control += ["wrdata tp.txt v(tp)", "delete all", "alter vp dc = 0", f"dc vmpl 0 {vin} 0.005", "wrdata mon_pl.txt -i(vmpl)", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def run_point(folder, text, variant, expect="decays.txt"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "probe.spice").write_text(variant)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=1800,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    if done.returncode or not (folder / expect).is_file():
        raise SystemExit(f"ngspice failed in {folder}:\n{done.stdout[-1500:]}")


# MONITORS
def monitor_models(folder, process, res, temp, vin, work):
    """Sweeps of the four NMOS-channel monitors at this point, from the probe cell itself."""
    key = f"{process}_{temp}_{vin}"
    target = work / "monitors" / key
    if not (target / "mon_vs.txt").is_file():
        lines = ["* monitor sweeps", corner_text(process, res, res, temp), f".include {ROOT}/build/schematic/probe.spice",
                 "xdut vin 0 0 0 0 tp 0 0 0 0 mon_n mon_p mon_vt mon_vs probe", f"vin vin 0 {vin}",
                 "vmn mon_n 0 0", "vmp mon_p 0 0", "vmv mon_vt 0 0", "vms mon_vs 0 0",
                 ".control", f"dc vmn 0 {vin} 0.005", "wrdata mon_n.txt -i(vmn)", f"dc vmp 0 {vin} 0.005",
                 "wrdata mon_p.txt -i(vmp)", f"dc vmv 0 {vin} 0.005", "wrdata mon_vt.txt -i(vmv)",
                 f"alter vmv dc = {vin}", f"dc vms 0 {vin} 0.005", "wrdata mon_vs.txt i(vms)", ".endc", ".end"]
        run_point(target, "\n".join(lines) + "\n", "", expect="mon_vs.txt")
    for name in ("mon_n", "mon_p", "mon_vt", "mon_vs"):
        rows = [line.split() for line in (target / f"{name}.txt").read_text().splitlines() if line.strip()]
        (target / f"{name}.csv").write_text("v [V],i [A]\n" + "".join(f"{a},{b}\n" for a, b in rows))
    paths = {kind: target / f"{rec.MONITOR_PINS[kind].lower()}.csv" for kind in rec.NEEDED}
    return paths


def decays(folder):
    rows = [[float(word) for word in line.split()] for line in (folder / "tp.txt").read_text().splitlines()
            if line.strip()]
    result = []
    for line in (folder / "decays.txt").read_text().splitlines():
        start, stop = (float(word) for word in line.split())
        picked = [row for row in rows if start <= row[0] <= stop]
        result.append(rec.Decay([row[0] - start for row in picked], [row[1] for row in picked]))
    return result


def answer(form, folder, paths, vin, level, model):
    pl_rows = [line.split() for line in (folder / "mon_pl.txt").read_text().splitlines() if line.strip()]
    (folder / "mon_pl.csv").write_text("v [V],i [A]\n" + "".join(f"{a},{b}\n" for a, b in pl_rows))
    models = rec.fit_models(rec.read_monitors({**paths, "pl": folder / "mon_pl.csv"}), vin)
    runs = decays(folder)
    times = [1e6 * decay.time_s[-1] for decay in runs]
    try:
        if form == 2:
            result = rec.reconstruct(runs[0], models, CEX_F, model=model, low_branch=True)
            value, note = result.node_v, "fit over the whole decay"
            if result.runner_up:
                note += f"; runner-up {result.runner_up[1]:.3f} V at {100 * result.runner_up[0]:.2f} % rms " \
                        f"against {100 * result.fit_rms:.2f} %"
        elif form == 3:
            result, branch = rec.pass_gate_node(runs[0], runs[1], models, CEX_F, model=model)
            value, note = result.node_v, f"read through {branch}"
        else:
            decay = runs[0]
            early = [index for index, time_s in enumerate(decay.time_s) if time_s < DELAY_S]
            fall = decay.tp_v[0] - decay.tp_v[early[-1]]
            slope = fall / decay.time_s[early[-1]] if early else 0.0
            n_amps = CEX_F * slope
            late = rec.Decay([t for t in decay.time_s if t >= DELAY_S], [v for t, v in zip(decay.time_s, decay.tp_v)
                                                                          if t >= DELAY_S])
            if fall >= DROP_V * 0.9:
                value = rec.reconstruct(decay, models, CEX_F, model=model).node_v
                note = "M1 alone before the delay"
            else:
                result = rec.reconstruct(late, models, CEX_F, model=model, low_branch=True, branches="p",
                                         offset_a=n_amps, settle_v=0.0)
                value, note = result.node_v, f"M1 {n_amps * 1e9:.3g} nA before the delay, M1p fitted after"
        return value, times, note
    except rec.ReconstructionError as error:
        return None, times, str(error)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "low_range_study")
    parser.add_argument("-j", type=int, default=4)
    parser.add_argument("--forms", default="123")
    args = parser.parse_args(argv)
    netlist = ROOT / "build" / "schematic" / "probe.spice"
    if not netlist.is_file():
        raise SystemExit(f"no {netlist}; run make netlists first")

    jobs = []
    for process, res, temp, vin, levels in POINTS:
        for level in levels:
            for form in (int(form) for form in args.forms):
                folder = args.work / f"form{form}" / f"{process}_{temp}_{vin}_{level}"
                jobs.append((form, process, res, temp, vin, level, folder))
    with ThreadPoolExecutor(args.j) as pool:
        list(pool.map(lambda job: (job[6] / "tp.txt").is_file()
                      or run_point(job[6], deck(*job[:6]), probe_variant(netlist, job[0])), jobs))
        monitor_sets = {}
        for process, res, temp, vin, _ in POINTS:
            monitor_sets[(process, temp, vin)] = monitor_models(None, process, res, temp, vin, args.work)

    print("| Form | Point | Gate (V) | Table (mV) | Square law (mV) | 20 mV decay (us) | Answer |")
    print("|---|---|---|---|---|---|---|")
    for form, process, res, temp, vin, level, folder in sorted(jobs, key=lambda job: job[0]):
        paths = monitor_sets[(process, temp, vin)]
        table, times, note = answer(form, folder, paths, vin, level, "table")
        square, _, _ = answer(form, folder, paths, vin, level, "square")
        table_text = f"{1e3 * (table - level):+.1f}" if table is not None else "none"
        square_text = f"{1e3 * (square - level):+.1f}" if square is not None else "none"
        print(f"| {form} | {process}, {temp} C, {vin} V | {level} | {table_text} | {square_text} | "
              f"{' + '.join(f'{t:.2f}' for t in times)} | {note} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
