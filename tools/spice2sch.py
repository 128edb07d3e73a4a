#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from graphlib import CycleError, TopologicalSorter
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"
XSCHEM_VERSION = "xschem version=3.4.5 file_version=1.2"
TOKEN = re.compile(r"""(?:'[^']*'|"[^"]*"|\{[^}]*\}|\S)+""")
NODE = re.compile(r"[^\s=(){}'\"]+")
HEADING = re.compile(r"[A-Z][A-Z0-9 _/-]*(:.*)?")

# GRID
COLUMNS = 10
CELL_WIDTH = 300
CELL_HEIGHT = 260
PORT_PITCH = 40
DRAWING_LEFT = 300

# Two-pin symbols of xschem's own devices library, pins p then m
TWO_PINS = [("p", 0, -30), ("m", 0, 30)]


class ConversionError(ValueError):
    pass


@dataclass
class Symbol:
    path: str  # as the schematic names it
    pins: list  # (name, x, y), in the order of @pinlist
    properties: dict = field(default_factory=dict)

    @property
    def template(self):
        return parse_properties(self.properties.get("template", ""))


@dataclass
class Device:
    name: str
    nodes: list
    model: str = ""  # subcircuit or kit model of an X line
    params: dict = field(default_factory=dict)
    value: str = ""  # all after the nodes of a V, I, B, C or R line
    line: str = ""
    where: str = ""

    @property
    def kind(self):
        return self.name[0].lower()


@dataclass
class Section:
    title: str = ""
    notes: list = field(default_factory=list)
    devices: list = field(default_factory=list)


@dataclass
class Instance:
    symbol: Symbol
    attributes: dict


# READING SPICE
def read_lines(path):
    """(line number, text) pairs, stripped, with continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise ConversionError(f"{path}: no such file")
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        text = raw.strip()
        if text.startswith("+"):
            if not lines or not lines[-1][1] or lines[-1][1].startswith("*"):
                raise ConversionError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
        else:
            lines.append((number, text))
    return lines


def split_words(text):
    return TOKEN.findall(re.sub(r"\s*=\s*", "=", text))


def read_instance_line(text, where):
    """An X line as name, nodes, model and parameters."""
    words = split_words(text)
    positional = [word for word in words if "=" not in word]
    first_param = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if len(positional) < 3 or first_param != len(positional):
        raise ConversionError(f"{where}: garbled instance line: {text}")
    params = {}
    for word in words[first_param:]:
        key, value = word.split("=", 1)
        if not re.fullmatch(r"\w+", key) or not value or key.lower() in (k.lower() for k in params):
            raise ConversionError(f"{where}: garbled parameter {word!r} in: {text}")
        params[key] = value
    nodes = positional[1:-1]
    if not all(NODE.fullmatch(node) for node in nodes):
        raise ConversionError(f"{where}: garbled node list in: {text}")
    return Device(positional[0], nodes, positional[-1], params, line=text, where=where)


def add_comments(sections, comments):
    """A capitalised comment opens a section; any other comment is a note of the current one."""
    for comment in comments:
        if HEADING.fullmatch(comment):
            sections.append(Section(comment))
        else:
            sections[-1].notes.append(comment)


def read_subckt(path):
    """The one .subckt of a device-level source: its name, ports and sections of X lines."""
    name, ports, sections, comments, state = "", [], [Section()], [], "before"
    for number, text in read_lines(path):
        where = f"{path}:{number}"
        words = text.split()
        keyword = words[0].lower() if words else ""
        if not words:
            continue
        if text.startswith("*"):
            comments.append(text.lstrip("*").strip())
        elif keyword == ".subckt":
            if state != "before":
                raise ConversionError(f"{where}: a second .subckt; one subcircuit a file")
            if len(words) < 2 or not all(NODE.fullmatch(word) for word in words[2:]):
                raise ConversionError(f"{where}: garbled .subckt line: {text}")
            name, ports, state = words[1], words[2:], "inside"
            comments = []
        elif keyword == ".ends":
            if state != "inside":
                raise ConversionError(f"{where}: .ends outside a subcircuit")
            state = "after"
        elif keyword == ".end" and state == "after":
            break
        elif state == "inside" and keyword.startswith("x"):
            add_comments(sections, comments)
            comments = []
            sections[-1].devices.append(read_instance_line(text, where))
        else:
            raise ConversionError(f"{where}: cannot draw this line: {text}")
    if state == "before":
        raise ConversionError(f"{path}: no .subckt")
    if state == "inside":
        raise ConversionError(f"{path}: .subckt {name} has no .ends")
    if len(set(port.lower() for port in ports)) != len(ports):
        raise ConversionError(f"{path}: .subckt {name} names a port twice")
    add_comments(sections, comments)
    sections = [section for section in sections if section.title or section.notes or section.devices]
    check_names(path, sections)
    return name, ports, sections


def read_element_line(text, where):
    """A bench element. V, I, B, C and R lines keep all after their two nodes as the value."""
    letter = text[0].lower()
    if letter == "x":
        return read_instance_line(text, where)
    if letter not in "vibcr":
        raise ConversionError(f"{where}: cannot draw an element of type {text[0]}: {text}")
    match = re.fullmatch(r"(\S+)\s+(\S+)\s+(\S+)\s+(\S.*)", text)
    if not match or not all(NODE.fullmatch(node) for node in match.group(2, 3)):
        raise ConversionError(f"{where}: garbled element line: {text}")
    return Device(match[1], list(match.group(2, 3)), value=match[4], line=text, where=where)


def check_names(path, sections):
    seen = set()
    for device in (device for section in sections for device in section.devices):
        if device.name.lower() in seen:
            raise ConversionError(f"{device.where}: {device.name} is named twice")
        seen.add(device.name.lower())


def read_bench(path):
    """A testbench deck: title, sections of elements, and the text of its dot cards."""
    lines = read_lines(path)
    if not lines or not lines[0][1].strip():
        raise ConversionError(f"{path}: no title line")
    title = lines[0][1].lstrip("*").strip()
    sections, comments, code, gap, control, ended = [Section()], [], [], False, False, False
    for number, text in lines[1:]:
        where = f"{path}:{number}"
        keyword = text.split()[0].lower() if text.strip() else ""
        if ended:
            if text.strip():
                raise ConversionError(f"{where}: text after .end")
            continue
        if control:
            code.append(text)
            control = keyword != ".endc"
            continue
        if not text.strip():
            gap = True
        elif text.startswith("*"):
            comments.append(text)
        elif keyword == ".end":
            ended = True
        elif keyword in (".subckt", ".ends"):
            raise ConversionError(f"{where}: a bench defines no subcircuit of its own; draw it from design/")
        elif keyword.startswith("."):
            if gap and code:
                code.append("")
            code += comments + [text]
            comments, gap, control = [], False, keyword == ".control"
        else:
            add_comments(sections, [comment.lstrip("*").strip() for comment in comments])
            comments, gap = [], True
            sections[-1].devices.append(read_element_line(text, where))
    if control:
        raise ConversionError(f"{path}: .control has no .endc")
    if comments:
        code += ([""] if code else []) + comments
    sections = [section for section in sections if section.title or section.notes or section.devices]
    check_names(path, sections)
    return title, sections, code


# READING SYMBOLS
def unescape(text):
    return re.sub(r"\\(.)", r"\1", text, flags=re.S)


def parse_properties(text):
    """xschem's key=value list, with double-quoted values that may hold escaped quotes."""
    properties, position = {}, 0
    while True:
        match = re.compile(r"\s*([^\s=]+)=").match(text, position)
        if not match:
            return properties
        position = match.end()
        if text[position:position + 1] == '"':
            value, position = [], position + 1
            while position < len(text) and text[position] != '"':
                if text[position] == "\\" and position + 1 < len(text):
                    position += 1
                value.append(text[position])
                position += 1
            properties[match[1]], position = "".join(value), position + 1
        else:
            end = re.compile(r"\S*").match(text, position).end()
            properties[match[1]], position = text[position:end], end


def block(text, tag, path):
    """The text of the first block of a tag, such as K {...}, with xschem's escapes taken out."""
    start = re.search(rf"(?m)^{tag} \{{", text)
    if not start:
        raise ConversionError(f"{path}: no {tag} block")
    position = start.end()
    while position < len(text) and text[position] != "}":
        position += 2 if text[position] == "\\" else 1
    return unescape(text[start.end():position])


def read_symbol(path, shown):
    path = Path(path)
    if not path.is_file():
        raise ConversionError(f"no symbol {path}")
    text = path.read_text()
    pins = []
    for match in re.finditer(r"(?m)^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}\s*$", text):
        name = parse_properties(unescape(match[5])).get("name")
        if not name:
            raise ConversionError(f"{path}: pin without a name: {match[0]}")
        x1, y1, x2, y2 = map(float, match.groups()[:4])
        pins.append((name, round((x1 + x2) / 2), round((y1 + y2) / 2)))
    if not pins:
        raise ConversionError(f"{path}: no pins")
    return Symbol(shown, pins, parse_properties(block(text, "K", path)))


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ConversionError("PDK_ROOT is not set; it must name the folder that holds the kit")
    return Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "xschem" / "sky130_fd_pr"


def kit_symbol(model, where):
    path = kit_folder() / f"{model[len(KIT_PREFIX):]}.sym"
    if not path.is_file():
        raise ConversionError(f"{where}: unknown kit model {model}: no symbol {path.name} in the kit's xschem library")
    return read_symbol(path, f"sky130_fd_pr/{path.name}")


def own_symbol(model, symbols, where):
    path = Path(symbols) / f"{model}.sym"
    if not path.is_file():
        raise ConversionError(f"{where}: no symbol {path} for subcircuit {model}; convert its .subckt first")
    return read_symbol(path, path.name)


# INSTANCE ATTRIBUTES
def kit_attributes(device, symbol):
    """Attributes that make the kit symbol's own format write the source's parameters.

    Each parameter goes into the attribute that the format writes it from. Where the
    format writes two parameters from one attribute (mult and m, MF and m), the source
    must give them the same value. The rest, such as ad and as, keep the template's form.
    """
    pattern = symbol.properties.get("format", "")
    writes = re.findall(r"(\w+)=@(\w+)", pattern)
    attributes = {"name": device.name} | {key: value for key, value in symbol.template.items() if key != "name"}
    attributes["model"] = device.model[len(KIT_PREFIX):]
    if pattern.startswith("@spiceprefix@name"):
        attributes["spiceprefix"], attributes["name"] = device.name[0], device.name[1:]

    sources = {}
    for key, value in device.params.items():
        attribute = next((attribute for written, attribute in writes if written.lower() == key.lower()), None)
        if attribute is None:
            raise ConversionError(f"{device.where}: {device.name}: {symbol.path} has no place for {key}=")
        if attribute in sources and sources[attribute][1] != value:
            raise ConversionError(f"{device.where}: {device.name}: {sources[attribute][0]}= and {key}= differ, "
                                  f"but {symbol.path} writes both from @{attribute}")
        sources[attribute] = (key, value)
        attributes[attribute] = value

    needed = {attribute for _, attribute in re.findall(r"(\w+)=@(\w+)", symbol.properties.get("lvs_format", pattern))}
    if missing := sorted(needed - set(sources) - {"model"}):
        raise ConversionError(f"{device.where}: {device.name} gives no {', '.join(missing)}, which {symbol.path} writes")
    return attributes


def device_instance(device, symbols):
    if device.model.startswith(KIT_PREFIX):
        symbol = kit_symbol(device.model, device.where)
        return Instance(symbol, kit_attributes(device, symbol))
    if device.params:
        raise ConversionError(f"{device.where}: {device.name}: parameters on an instance of {device.model} cannot be drawn")
    return Instance(own_symbol(device.model, symbols, device.where), {"name": device.name})


def element_instance(device, symbols):
    if device.kind == "x":
        return device_instance(device, symbols)
    if device.kind == "v":
        return Instance(Symbol("devices/vsource.sym", TWO_PINS), {"name": device.name, "value": device.value, "savecurrent": "false"})
    if device.kind == "i":
        return Instance(Symbol("devices/isource.sym", TWO_PINS), {"name": device.name, "value": device.value})
    if device.kind == "b":
        match = re.fullmatch(r"(?i)([iv])\s*=\s*(.+)", device.value)
        if not match:
            raise ConversionError(f"{device.where}: {device.name} needs i=EXPRESSION or v=EXPRESSION: {device.line}")
        return Instance(Symbol("devices/bsource.sym", TWO_PINS), {"name": device.name, "VAR": match[1], "FUNC": match[2], "m": "1"})

    words = split_words(device.value)
    multiplier = [word for word in words if word.lower().startswith("m=")]
    rest = [word for word in words if word not in multiplier]
    if len(multiplier) > 1 or len(rest) != 1 or "=" in rest[0]:
        raise ConversionError(f"{device.where}: garbled element line: {device.line}")
    attributes = {"name": device.name, "value": rest[0], "m": multiplier[0][2:] if multiplier else "1"}
    return Instance(Symbol("devices/capa.sym" if device.kind == "c" else "devices/res.sym", TWO_PINS), attributes)


# WRITING XSCHEM
def quoted(value):
    if value == "" or re.search(r"[\s\"'\\=]", value):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    return value


def escaped(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def notice(source, tool="tools/spice2sch.py"):
    return f"Generated by {tool} from {Path(source).as_posix()}. Do not edit by hand."


def header(source):
    """File header, the notice as a comment in the version block, and again as text on the sheet."""
    return [f"v {{{XSCHEM_VERSION}", f"* {notice(source)}", "}", "G {}", "K {}", "V {}", "S {}", "E {}",
            text_line(notice(source), 0, -160, 0.4)]


def text_line(text, x, y, size):
    return f"T {{{escaped(text)}}} {x} {y} 0 0 {size} {size} {{}}"


def component(symbol, x, y, attributes, rotation=0, flip=0, one_per_line=False):
    joiner = "\n" if one_per_line else " "
    body = joiner.join(f"{key}={quoted(value)}" for key, value in attributes.items())
    return f"C {{{symbol}}} {x} {y} {rotation} {flip} {{{escaped(body)}{joiner if one_per_line else ''}}}"


def label_orientation(x, y):
    """Rotation and flip of a lab_pin so that its text points away from the symbol."""
    if abs(y) >= abs(x) and y < 0:
        return 1, 0
    if abs(y) >= abs(x) and y > 0:
        return 3, 0
    return (0, 0) if x < 0 else (0, 1)


class Drawing:
    def __init__(self):
        self.lines, self.labels, self.names = [], 0, set()

    def claim(self, name, where):
        if name in self.names:
            raise ConversionError(f"{where}: the instance name {name} is used twice")
        self.names.add(name)

    def label(self, x, y, net, rotation, flip):
        self.labels += 1
        name = f"l{self.labels}"
        self.claim(name, "labels")
        self.lines.append(component("devices/lab_pin.sym", x, y, {"name": name, "lab": net}, rotation, flip))

    def place(self, instance, device, x, y):
        symbol = instance.symbol
        if len(device.nodes) != len(symbol.pins):
            raise ConversionError(f"{device.where}: {device.name} has {len(device.nodes)} nodes, "
                                  f"but {symbol.path} has {len(symbol.pins)} pins")
        self.claim(instance.attributes["name"], device.where)
        kit = symbol.path.startswith("sky130_fd_pr/")
        self.lines.append(component(symbol.path, x, y, instance.attributes, one_per_line=kit))
        for (_, pin_x, pin_y), net in zip(symbol.pins, device.nodes):
            self.label(x + pin_x, y + pin_y, net, *label_orientation(pin_x, pin_y))


def cell_size(symbol):
    """Room for a symbol and the labels on its pins, on the 10-unit grid."""
    xs = [x for _, x, _ in symbol.pins]
    ys = [y for _, _, y in symbol.pins]
    width = max(CELL_WIDTH, max(xs) - min(xs) + 260)
    height = max(CELL_HEIGHT, max(ys) - min(ys) + 200)
    return math.ceil(width / 10) * 10, math.ceil(height / 10) * 10


def draw_sections(drawing, placed, top):
    """Sections stacked downwards: heading, notes, then rows of at most COLUMNS devices."""
    y = top
    for section, devices in placed:
        if section.title:
            drawing.lines.append(text_line(section.title, DRAWING_LEFT, y, 0.6))
            y += 50
        for note in section.notes:
            drawing.lines.append(text_line(note, DRAWING_LEFT, y, 0.35))
            y += 30
        for start in range(0, len(devices), COLUMNS):
            row = devices[start:start + COLUMNS]
            sizes = [cell_size(instance.symbol) for instance, _ in row]
            height = max(size[1] for size in sizes)
            x = DRAWING_LEFT
            for (instance, device), (width, _) in zip(row, sizes):
                xs = [pin_x for _, pin_x, _ in instance.symbol.pins]
                origin_x = x + 130 - min(min(xs), 0)
                drawing.place(instance, device, origin_x, y + height // 2)
                x += width
            y += height
        y += 40
    return y


# SUBCIRCUITS
def symbol_text(name, ports, source, tool="tools/spice2sch.py", directions=None):
    """A box with the ports in .subckt order, the first half on the left.

    directions maps a port to in or out; xschem refuses a symbol whose pin
    direction differs from the pin of the schematic below it.
    """
    directions = directions or {}
    left = ports[:(len(ports) + 1) // 2]
    right = ports[len(left):]
    rows = max(len(left), 1)
    half_height = 10 * rows + 10
    half_width = max(half_height, 80)
    lines = [f"v {{{XSCHEM_VERSION}", f"* {notice(source, tool)}", "}",
             "G {}", "K {type=subcircuit", 'format="@name @pinlist @symname"', 'template="name=X1"', "}",
             "V {}", "S {}", "E {}",
             f"P 4 5 {-half_width} {-half_height} {half_width} {-half_height} {half_width} {half_height} "
             f"{-half_width} {half_height} {-half_width} {-half_height} {{}}"]
    for side, names in ((-1, left), (1, right)):
        for index, port in enumerate(names):
            y = 20 * index - 10 * (len(names) - 1)
            tip = side * (half_width + 20)
            lines += [f"L 4 {tip} {y} {side * half_width} {y} {{}}",
                      f"B 5 {tip - 2.5} {y - 2.5} {tip + 2.5} {y + 2.5} {{name={port} dir={directions.get(port, 'inout')}}}",
                      f"T {{{port}}} {side * (half_width - 5)} {y - 6} 0 {int(side > 0)} 0.2 0.2 {{}}"]
    lines += [f"T {{@symname}} {-half_width} {-half_height - 30} 0 0 0.3 0.3 {{}}",
              f"T {{@name}} {-half_width} {half_height + 5} 0 0 0.25 0.25 {{}}"]
    return "\n".join(lines) + "\n"


def subckt_schematic(source, symbols):
    """The .sch text of a device-level subcircuit, and the .sym text of its symbol."""
    name, ports, sections = read_subckt(source)
    drawing = Drawing()
    drawing.lines += header(source)
    for index, port in enumerate(ports, start=1):
        drawing.claim(f"p{index}", "ports")
        drawing.lines.append(component("devices/iopin.sym", 0, PORT_PITCH * (index - 1), {"name": f"p{index}", "lab": port}))

    placed = [(section, [(device_instance(device, symbols), device) for device in section.devices]) for section in sections]
    draw_sections(drawing, placed, 0)
    return name, "\n".join(drawing.lines) + "\n", symbol_text(name, ports, source)


# BENCHES
def bench_schematic(source, symbols):
    title, sections, code = read_bench(source)
    drawing = Drawing()
    drawing.lines += header(source)

    placed = [(section, [(element_instance(device, symbols), device) for device in section.devices]) for section in sections]
    bottom = draw_sections(drawing, placed, 0)

    # The title goes into the netlist as a comment below xschem's own first line, which ngspice takes as the title.
    drawing.claim("title", "title")
    drawing.lines.append(component("devices/code_shown.sym", 0, -60, {"name": "title", "only_toplevel": "true", "place": "header", "value": f"* {title}"}))
    if code:
        drawing.claim("cards", "cards")
        drawing.lines.append(component("devices/code_shown.sym", DRAWING_LEFT, bottom, {"name": "cards", "only_toplevel": "true", "value": "\n".join(code)}))
    return "\n".join(drawing.lines) + "\n"


def subckt_order(sources):
    """The sources ordered so that a subcircuit is drawn after those it instantiates."""
    sources_by_name, uses = {}, {}
    for source in sources:
        name, _, sections = read_subckt(source)
        if name.lower() in sources_by_name:
            raise ConversionError(f"{source}: {name} is also defined in {sources_by_name[name.lower()]}")
        sources_by_name[name.lower()] = source
        uses[name.lower()] = {device.model.lower() for section in sections for device in section.devices
                              if not device.model.startswith(KIT_PREFIX)}
    try:
        order = TopologicalSorter({name: used & set(uses) for name, used in uses.items()}).static_order()
        return [sources_by_name[name] for name in order]
    except CycleError as error:
        raise ConversionError(f"subcircuits that instantiate each other: {' '.join(error.args[1])}") from None


# COMMAND LINE
def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="spice2sch", description="Draw xschem schematics from SPICE sources.")
    modes = parser.add_subparsers(dest="mode", required=True)
    subckt = modes.add_parser("subckt", help="each .subckt into NAME.sch and NAME.sym")
    bench = modes.add_parser("bench", help="each testbench deck into one .sch of its name")
    bench.add_argument("--symbols", required=True, help="folder of the symbols of the subcircuits that benches instantiate")
    for mode in (subckt, bench):
        mode.add_argument("--folder", required=True, help="where the drawings go")
        mode.add_argument("sources", nargs="+")
    arguments = parser.parse_args(argv)

    folder = Path(arguments.folder)
    try:
        if arguments.mode == "subckt":
            for source in subckt_order(arguments.sources):
                name, schematic, symbol = subckt_schematic(source, folder)
                write(folder / f"{name}.sch", schematic)
                write(folder / f"{name}.sym", symbol)
        else:
            for source in arguments.sources:
                write(folder / f"{Path(source).stem}.sch", bench_schematic(source, arguments.symbols))
    except ConversionError as error:
        print(f"spice2sch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
