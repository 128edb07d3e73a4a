"""Rectangles on Magic layers, in nanometres, with port labels."""

from dataclasses import dataclass, field

from . import rules


class LayoutError(ValueError):
    pass


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise LayoutError(f"empty rectangle {self}")
        for value in (self.x0, self.y0, self.x1, self.y1):
            if value % rules.GRID:
                raise LayoutError(f"{self} is off the {rules.GRID} nm grid")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)


def bounding(rects):
    rects = list(rects)
    if not rects:
        raise LayoutError("no shapes to bound")
    return Rect(min(r.x0 for r in rects), min(r.y0 for r in rects),
                max(r.x1 for r in rects), max(r.y1 for r in rects))


@dataclass
class Label:
    text: str
    layer: str
    rect: Rect


@dataclass
class Ring:
    name: str
    kind: str             # nwell or ptap
    inner: Rect           # the opening
    encloses: list        # names of the devices inside


@dataclass
class Layout:
    name: str
    shapes: list = field(default_factory=list)   # (layer, Rect) in paint order
    ports: list = field(default_factory=list)
    sections: list = field(default_factory=list)  # (index of first shape, title)
    devices: dict = field(default_factory=dict)   # device name: its diffusion
    rings: list = field(default_factory=list)

    def section(self, title):
        self.sections.append((len(self.shapes), title))

    def paint(self, layer, rect):
        self.shapes.append((layer, rect))
        return rect

    def port(self, text, layer, rect):
        if any(p.text == text for p in self.ports):
            raise LayoutError(f"port {text} labelled twice in {self.name}")
        self.ports.append(Label(text, layer, rect))

    def on(self, *layers):
        return [r for layer, r in self.shapes if layer in layers]

    def bbox(self, *layers):
        return bounding(self.on(*layers) if layers else (r for _, r in self.shapes))

    def place(self, other, dx=0, dy=0, prefix=""):
        """Copy another layout's shapes in, shifted; its labels are dropped.

        Its devices and rings come along, their names behind prefix.
        """
        offset = len(self.shapes)
        self.sections += [(offset + index, title) for index, title in other.sections]
        for layer, rect in other.shapes:
            self.shapes.append((layer, rect.moved(dx, dy)))
        self.adopt(other, dx, dy, prefix)

    def adopt(self, other, dx, dy, prefix):
        for device, rect in other.devices.items():
            self.devices[prefix + device] = rect.moved(dx, dy)
        for ring in other.rings:
            self.rings.append(Ring(prefix + ring.name, ring.kind, ring.inner.moved(dx, dy),
                                   [prefix + device for device in ring.encloses]))
