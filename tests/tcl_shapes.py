import re

from sickle_probe.geometry import Rect

BOX = re.compile(r"box (\S+)um (\S+)um (\S+)um (\S+)um\s+paint (\S+)")


def painted(tcl):
    """Every (layer, Rect) that the emitted Tcl paints, in nm."""
    shapes = []
    for match in BOX.finditer(tcl):
        x0, y0, x1, y1 = (round(float(v) * 1000) for v in match.groups()[:4])
        shapes.append((match.group(5), Rect(x0, y0, x1, y1)))
    return shapes


def painted_on(tcl, layer):
    return [rect for kind, rect in painted(tcl) if kind == layer]


def overlaps(a, b):
    return a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1
