"""Stand-in for LVS on cells without devices, such as a lone guard ring.

signoff refuses a schematic that holds no device, so the ring's extracted
netlist is held to the schematic here: the same ports, and nothing in the
subcircuit but wiring capacitance and the substrate tie that the extraction
adds.
"""

from pathlib import Path

SUBSTRATE_TIE = {"Rfloat0", "Rsubstrate"}

class NetlistError(ValueError):
    pass

def read_subckt(path, cell):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation before any line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports, body, inside = None, [], False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            if words[1] == cell:
                if ports is not None:
                    raise NetlistError(f"{path}: {cell} is defined twice")
                ports = [w for w in words[2:] if "=" not in w]
                inside = True
        elif keyword == ".ends":
            inside = False
        elif inside:
            body.append(words)
        elif keyword.startswith("."):
            continue
        else:
            raise NetlistError(f"{path}: line outside any subcircuit: {line}")
    if ports is None:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    if inside:
        raise NetlistError(f"{path}: {cell} has no .ends")
    return ports, body

def check(extracted, schematic, cell):
    """Returns a list of faults; empty when the layout matches a device-free schematic."""
    schematic_ports, schematic_body = read_subckt(schematic, cell)
    layout_ports, layout_body = read_subckt(extracted, cell)
    faults = []
    if schematic_body:
        faults.append(f"schematic of {cell} holds {len(schematic_body)} element(s); "
                      "this check is only for cells without devices")
    if sorted(layout_ports) != sorted(schematic_ports):
        faults.append(f"ports differ: layout {layout_ports}, schematic {schematic_ports}")

    nets = set()
    for words in layout_body:
        name = words[0]
        if name in SUBSTRATE_TIE:
            continue
        if name[0].upper() != "C" or len(words) < 4:
            faults.append(f"layout of {cell} holds an element: {' '.join(words)}")
            continue
        nets.update(w for w in words[1:3] if w not in ("0", "untied_substrate"))
    extra = sorted(nets - set(layout_ports))
    if extra:
        faults.append(f"layout of {cell} has nets that are no port: {extra}")
    return faults

def main(argv):
    import sys
    if len(argv) < 3 or len(argv) % 2 != 1:
        print("usage: device_free EXTRACTED SCHEMATIC [EXTRACTED SCHEMATIC ...]", file=sys.stderr)
        return 2
    failed = False
    for extracted, schematic in zip(argv[1::2], argv[2::2]):
        cell = Path(schematic).stem
        try:
            faults = check(extracted, schematic, cell)
        except NetlistError as error:
            faults = [str(error)]
        for fault in faults:
            print(f"FAIL {cell}: {fault}")
        if not faults:
            print(f"PASS {cell}: one port set, no device")
        failed |= bool(faults)
    return 1 if failed else 0

if __name__ == "__main__":
    import sys
    sys.exit(main(sys.argv))
