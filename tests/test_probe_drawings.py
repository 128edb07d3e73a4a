import os
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "probe_topology.spice"
sys.path.insert(0, str(Path(__file__).resolve().parent))

from test_drawn_schematics import xschem_netlist  # noqa: E402

CELLS = ["inverter_decode", "transmission_gate_mux", "sense_cell_probe", "low_range_branch", "probe"]
KIT_PREFIX = "sky130_fd_pr__"


# NETLIST READING
def element(words):
    """A kit device as (model, W, L, nf, m, nets), or a subcircuit instance as (cell, nets)."""
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    positional = [word for word in words[1:] if "=" not in word]
    kind, nets = positional[-1], tuple(positional[:-1])
    if not kind.startswith(KIT_PREFIX):
        return (kind, nets)
    return (kind, float(params["W"]), float(params["L"]), int(params.get("nf", 1)), int(params.get("m", 1)), nets)


def read_subckts(path):
    """Every .subckt of a netlist as {cell: (ports, {instance: element})}."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    cells, inside = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1]
            assert inside not in cells, f"{path}: .subckt {inside} twice"
            cells[inside] = (words[2:], {})
        elif keyword == ".ends":
            inside = None
        elif not keyword.startswith(".") and inside:
            cells[inside][1][words[0]] = element(words)
    return cells


# COMPARISON
def used_cells(cells, top):
    """top and every cell of our own below it."""
    found, waiting = [], [top]
    while waiting:
        cell = waiting.pop()
        if cell in found or cell not in cells:
            continue
        found.append(cell)
        waiting += [item[0] for item in cells[cell][1].values() if not item[0].startswith(KIT_PREFIX)]
    return found


def topology_faults(expected, netlist, top):
    faults = [f"no .subckt {cell}" for cell in used_cells(expected, top) if cell not in netlist]
    faults += [f"unexpected .subckt {cell}" for cell in netlist if cell not in expected]
    for cell in sorted(set(netlist) & set(expected)):
        (ports, instances), (found_ports, found_instances) = expected[cell], netlist[cell]
        if found_ports != ports:
            faults.append(f"{cell}: ports {' '.join(found_ports)}, expected {' '.join(ports)}")
        wanted, drawn = Counter(instances.values()), Counter(found_instances.values())
        faults += [f"{cell}: missing {item}" for item in sorted((wanted - drawn).elements(), key=str)]
        faults += [f"{cell}: extra {item}" for item in sorted((drawn - wanted).elements(), key=str)]
        if sorted(found_instances) != sorted(instances):
            faults.append(f"{cell}: instances {sorted(found_instances)}, expected {sorted(instances)}")
    return faults


# DRAWINGS
@pytest.mark.parametrize("cell", CELLS)
def test_drawing_gives_the_probe_netlist(cell, tmp_path, monkeypatch):
    assert shutil.which("xschem"), "xschem is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    schematic = ROOT / "xschem" / f"{cell}.sch"
    assert schematic.is_file(), f"{schematic} is missing"
    (tmp_path / ".xschem").mkdir()
    monkeypatch.setenv("HOME", str(tmp_path))

    netlist = read_subckts(xschem_netlist(schematic, tmp_path))
    assert cell in netlist, f"xschem wrote no .subckt {cell}"
    assert topology_faults(read_subckts(CASE), netlist, cell) == []


# COMPARER
def test_case_matches_itself():
    cells = read_subckts(CASE)
    assert set(cells) == set(CELLS)
    for cell in CELLS:
        assert topology_faults(cells, cells, cell) == []


@pytest.mark.parametrize("old, new, top", [
    ("XM12 D2 IN2 VSS VSS", "XM12 D2 IN1 VSS VSS", "probe"),
    ("XSB3 X1 D3 B BB VIN VSS transmission_gate_mux\n", "", "probe"),
    ("XMN2 MON_N MON_N VSS VSS", "XMN3 MON_N MON_N VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4\nXMN2 MON_N MON_N VSS VSS", "probe"),
    ("XM1 D G VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4", "XM1 D G VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2", "sense_cell_probe"),
    (".subckt transmission_gate_mux A Z G GB WELL VSS", ".subckt transmission_gate_mux Z A G GB WELL VSS", "transmission_gate_mux"),
    (".subckt inverter_decode IN OUT VDD VSS", ".subckt inverter IN OUT VDD VSS", "probe"),
])
def test_comparer_finds_a_changed_copy(tmp_path, old, new, top):
    text = CASE.read_text()
    assert old in text
    copy = tmp_path / "probe_topology.spice"
    copy.write_text(text.replace(old, new, 1))
    assert topology_faults(read_subckts(CASE), read_subckts(copy), top) != []


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_subckts(tmp_path / "probe.spice")


# DECODE SWAPS
# Each patch is applied to a copy of the drawing; the selects that the
# switches see must change exactly as its name says.
SWAPS = {
    "select_decode_swapped_ab": {"XIA": ("B", "AB"), "XSA0": ("AB", "B"), "XSA1": ("B", "AB"),
                                 "XIB": ("A", "BB"), "XSB0": ("BB", "A"), "XSB1": ("A", "BB"),
                                 "XSB2": ("BB", "A"), "XSB3": ("A", "BB")},
    "select_decode_swapped_a_inverse": {"XIA": ("A", "AB"), "XSA0": ("A", "AB"), "XSA1": ("AB", "A"),
                                        "XIB": ("B", "BB"), "XSB0": ("BB", "B"), "XSB1": ("B", "BB"),
                                        "XSB2": ("BB", "B"), "XSB3": ("B", "BB")},
}


@pytest.mark.parametrize("patch", sorted(SWAPS))
def test_decode_swap_patch_changes_the_selects(patch, tmp_path, monkeypatch):
    assert shutil.which("git"), "git is not on PATH"
    copy = tmp_path / "copy"
    (copy / "xschem").mkdir(parents=True)
    shutil.copy(ROOT / "xschem" / "probe.sch", copy / "xschem" / "probe.sch")
    text = (ROOT / "tests" / "faults" / f"{patch}.patch").read_text()
    assert text.startswith("Deliberate test bug"), f"{patch}.patch does not say that it is a test bug"
    done = subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / f"{patch}.patch")], cwd=copy,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    (tmp_path / ".xschem").mkdir()
    monkeypatch.setenv("HOME", str(tmp_path))
    probe = read_subckts(xschem_netlist(copy / "xschem" / "probe.sch", tmp_path))["probe"][1]
    for instance, (first, second) in SWAPS[patch].items():
        nets = probe[instance][1]
        selects = nets[:2] if instance.startswith("XI") else nets[2:4]
        assert selects == (first, second), f"{patch}: {instance} sees {selects}"
