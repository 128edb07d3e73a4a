"""Magic Tcl for a layout, and a batch Magic run that writes its .mag and .gds."""

import json
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from .geometry import Layout


class MagicError(RuntimeError):
    pass


def um(nm):
    return f"{nm / 1000:.3f}um"


def box(rect):
    return f"box {um(rect.x0)} {um(rect.y0)} {um(rect.x1)} {um(rect.y1)}"


def emit_tcl(layout: Layout):
    lines = ["drc off", "snap internal", f"load {layout.name}"]
    titles = dict(layout.sections)
    for index, (layer, rect) in enumerate(layout.shapes):
        if index in titles:
            lines += ["", f"# {titles[index]}"]
        lines += [box(rect), f"paint {layer}"]
    lines += ["", "# ports"]
    for index, port in enumerate(layout.ports, start=1):
        lines += [box(port.rect), f"label {port.text} c {port.layer}", f"port make {index}"]
    lines.append("")
    lines += [f"save {layout.name}", f"gds write {layout.name}"]
    body = "\n".join("    " + line if line else "" for line in lines)
    # A Tcl error must end Magic with a failure, not drop it at its prompt.
    return (f"if {{[catch {{\n{body}\n}} message]}} {{\n"
            f"    puts stderr \"magic: $message\"\n    exit 1\n}}\nquit -noprompt\n")


def magicrc():
    root = os.environ.get("PDK_ROOT")
    pdk = os.environ.get("PDK", "sky130A")
    if not root:
        raise MagicError("PDK_ROOT is not set; Magic needs the kit's magicrc")
    rc = Path(root) / pdk / "libs.tech" / "magic" / f"{pdk}.magicrc"
    if not rc.is_file():
        raise MagicError(f"no magicrc at {rc}")
    return rc


def write_views(layout: Layout, build: Path, magic="magic"):
    """Run Magic on the layout; leaves build/mag/NAME.mag and build/gds/NAME.gds or neither."""
    build = Path(build)
    targets = {".mag": build / "mag" / f"{layout.name}.mag",
               ".gds": build / "gds" / f"{layout.name}.gds"}
    for path in targets.values():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.unlink(missing_ok=True)

    script_path = build / "tcl" / f"{layout.name}.tcl"
    script_path.parent.mkdir(parents=True, exist_ok=True)
    script_path.write_text(emit_tcl(layout))

    if shutil.which(magic) is None:
        raise MagicError(f"{magic} is not on PATH")
    rc = magicrc()
    with tempfile.TemporaryDirectory(dir=build, prefix=f".{layout.name}.") as work:
        command = [magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(script_path.resolve())]
        result = subprocess.run(command, cwd=work, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True)
        (build / "tcl" / f"{layout.name}.magic.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise MagicError(f"magic exited {result.returncode} on {layout.name}: "
                             f"{result.stderr.strip()[-400:]}")
        for suffix, target in targets.items():
            made = Path(work) / f"{layout.name}{suffix}"
            if not made.is_file() or made.stat().st_size == 0:
                raise MagicError(f"magic wrote no {suffix} for {layout.name}")
        for suffix, target in targets.items():
            shutil.move(str(Path(work) / f"{layout.name}{suffix}"), target)
    targets[".rings.json"] = write_ring_list(layout, build)
    return targets


def center_um(rect):
    return [(rect.x0 + rect.x1) / 2000, (rect.y0 + rect.y1) / 2000]


def write_ring_list(layout: Layout, build: Path):
    """The cell's guard rings beside its GDS, each with a point in its opening and its devices."""
    rings = [{"name": ring.name, "kind": ring.kind, "inside_um": center_um(ring.inner),
              "devices_um": {device: center_um(layout.devices[device]) for device in ring.encloses}}
             for ring in layout.rings]
    path = Path(build) / "gds" / f"{layout.name}.rings.json"
    path.write_text(json.dumps({"cell": layout.name, "rings": rings}, indent=1) + "\n")
    return path
