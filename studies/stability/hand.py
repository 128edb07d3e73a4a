"""The Miller loop by hand from one operating point, beside the pass-gate break's simulated figures.

Needs `make netlists`. For each point the deck prints the devices' small-signal
parameters at the operating point; the hand figures are

  gate conductance   G = gm(MPD) + 1/R(XRG) + gds(MPD) + gds(MND) + gds(pull-up)
  driver gain        A = 24 gm(pair) / G, with gm(pair) the two sides' gm in series
  Miller crossover   fc = A gm(pass) / (2 pi C_L)
  gate pole          fg = G / (2 pi C_gate)
  C_gate             devices on the node, probe, stand-in, and MND's overlap times gm(MND) / gm(MD1)
  mirror pole        fm = gm(MD1) / (2 pi C_db)
  phase margin       90 - atan(fc / fg) - atan(fc / fm)

with C_gate the devices' own gate-node capacitance plus the probe's gate
channel and the wiring stand-in. The simulated figures come from
studies/stability/run.py at the same point.
"""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "studies"))
sys.path.insert(0, str(ROOT / "studies" / "stability"))
from corner import LOCKED_RESCAP, run_deck  # noqa: E402
import run as stability  # noqa: E402

CLOAD_F = 100e-12
MIRROR_RATIO = 24
POINTS = [("tt", 27, 1.8, "0"), ("tt", 27, 1.8, "2m"), ("ss", 125, 1.95, "0"), ("ff", 125, 1.95, "2m")]

DEVICES = {
    "mpd": "m.xdut.xcore.xmpd.msky130_fd_pr__pfet_01v8",
    "mnd": "m.xdut.xcore.xdmir.xmb.msky130_fd_pr__nfet_01v8",
    "md1": "m.xdut.xcore.xdmir.xma.msky130_fd_pr__nfet_01v8",
    "pair": "m.xdut.xcore.xdrv.xma.msky130_fd_pr__pfet_01v8_lvt",
    "pairb": "m.xdut.xcore.xdrv.xmb.msky130_fd_pr__pfet_01v8_lvt",
    "pullup": "m.xdut.xcore.xpb.xme.msky130_fd_pr__pfet_01v8",
    "pass": "m.xdut.xcore.xpass.xm1.msky130_fd_pr__pfet_01v8",
    "mse": "m.xdut.xcore.xmse.msky130_fd_pr__pfet_01v8",
    "me3": "m.xdut.xcore.xme3.msky130_fd_pr__pfet_01v8",
    "m1": "m.xdut.xprobe.xm13.msky130_fd_pr__nfet_01v8_lvt",
    "m1p": "m.xdut.xprobe.xlb.xm1p.msky130_fd_pr__pfet_01v8",
}
PARAMETERS = ["gm", "gds", "cgg", "capbd", "cgdo", "id"]

DECK = """\
* operating point of the gate node
xdut vin 0 vref en vout vout 0 0 0 0 tp 0 0 0 0 0 ldo
""" + stability.SOURCES + """\
.nodeset v(vout)=1.2 v(xdut.fb)=0.6
.control
op
if v(vout) < -0.1 | v(vout) > v(vin) + 0.1 | v(xdut.fb) < -0.1 | v(xdut.fb) > v(vin) + 0.1
  option gminsteps=0
  op
end
echo "vgate = $&v(xdut.gate)"
echo "ires = $&i(v.xdut.xcore.vres)"
PRINTS
.endc
.end
"""


def device_prints():
    lines = []
    for name, device in DEVICES.items():
        for parameter in PARAMETERS:
            lines.append(f'echo "{name}_{parameter} = $&@{device}[{parameter}]"')
    return "\n".join(lines)


def operating_point(point, core):
    fet, temp, vdd, load = point
    folder = stability.BUILD / "_".join(["hand", fet, str(temp), str(vdd), load])
    folder.mkdir(parents=True, exist_ok=True)
    # The resistor's current is read through a zero-volt source in its VIN leg.
    text = stability.netlist(core, True).replace("XRG GATE VIN VSS", "XRG GATE vin_rg VSS")
    text = text.replace("XMPD GATE GATE VIN VIN", "vres VIN vin_rg 0\nXMPD GATE GATE VIN VIN", 1)
    text = text.replace("gate_pass", "GATE")
    (folder / "ldo.spice").write_text(text)
    deck = DECK.replace("PRINTS", device_prints())
    deck = deck.replace("\n", f"\n.include corner.spice\n.param vdd={vdd} iload={load}\n.include ldo.spice\n", 1)
    result = run_deck(folder, deck, fet, *LOCKED_RESCAP[fet], temp)
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    expected = 2 + len(DEVICES) * len(PARAMETERS)
    if len(values) != expected:
        raise SystemExit(f"{folder}: {len(values)} of {expected} operating-point values printed")
    return values


def hand_figures(values, probe_f, wire_f):
    ires = abs(values["ires"])
    conductance_rg = ires / max(values["vgate_span"], 1e-9)
    conductance = (values["mpd_gm"] + conductance_rg + values["mpd_gds"] + values["mnd_gds"]
                   + values["pullup_gds"])
    # the pair's source is a current source, so ea sees the two sides in series
    pair = values["pair_gm"] * values["pairb_gm"] / (values["pair_gm"] + values["pairb_gm"])
    gain = MIRROR_RATIO * pair / conductance
    crossover = gain * values["pass_gm"] / (2 * math.pi * CLOAD_F)
    # gates on the node count whole, drains by their junction and overlap
    gate_f = sum(abs(values[f"{name}_cgg"]) for name in ("pass", "mpd", "mse"))
    gate_f += sum(values[f"{name}_capbd"] + values[f"{name}_cgdo"] for name in ("mnd", "pullup", "me3", "mpd"))
    gate_f += probe_f + wire_f
    # MND's gate-drain overlap seen through the mirror: the gate moves db
    # through it, and MND answers with gm(MND) / gm(MD1) times that current
    gate_f += values["mnd_gm"] / values["md1_gm"] * values["mnd_cgdo"]
    gate_pole = conductance / (2 * math.pi * gate_f)
    db_f = abs(values["mnd_cgg"]) + abs(values["md1_cgg"])
    mirror_pole = values["md1_gm"] / (2 * math.pi * db_f)
    margin = 90 - math.degrees(math.atan(crossover / gate_pole) + math.atan(crossover / mirror_pole))
    return {"G_us": conductance * 1e6, "A": gain, "gm_pass_ms": values["pass_gm"] * 1e3,
            "C_gate_ff": gate_f * 1e15, "fc_mhz": crossover / 1e6, "fg_mhz": gate_pole / 1e6,
            "fm_mhz": mirror_pole / 1e6, "pm_deg": margin}


def main():
    core = ROOT / "design" / "ldo_core.spice"
    wire_f = 150e-15
    rows = []
    for point in POINTS:
        values = operating_point(point, core)
        values["vgate_span"] = point[2] - values["vgate"]
        probe_f = abs(values["m1_cgg"]) + abs(values["m1p_cgg"])
        hand = hand_figures(values, probe_f, wire_f)
        job = (*point[:3], point[3], {"core": str(core), "probe": True, "cwire": "150f", "step": "5n",
                                      "tag": "hand_sim"})
        _, simulated = stability.run(job)
        rows.append((point, hand, simulated))
    print("| Point | G (uS) | A | gm pass (mS) | C gate (fF) | Gate pole (MHz) | Mirror pole (MHz) | "
          "Crossover by hand (MHz) | Simulated (MHz) | Margin by hand (deg) | Simulated (deg) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for (fet, temp, vdd, load), hand, simulated in rows:
        print(f"| {fet}, {temp} C, {vdd} V, {load} | {hand['G_us']:.3g} | {hand['A']:.3g} | "
              f"{hand['gm_pass_ms']:.3g} | {hand['C_gate_ff']:.0f} | {hand['fg_mhz']:.3g} | {hand['fm_mhz']:.3g} | "
              f"{hand['fc_mhz']:.3g} | {simulated['gate_ugf'] / 1e6:.3g} | {hand['pm_deg']:.1f} | "
              f"{simulated['gate_pm']:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
