"""Layout geometry in integer nanometres: rectangles, labels, ports, cells and instances.

A Cell holds shapes on Magic layer names (baocel.pdk.MAG values). Every coordinate is an integer on the
5 nm grid; a shape off the grid or with no area is refused when it is added, not when Magic reads it.
"""

from __future__ import annotations

from dataclasses import dataclass, field

from baocel.pdk import GRID


def _on_grid(*values: int) -> None:
    for v in values:
        if not isinstance(v, int) or v % GRID:
            raise ValueError(f"{v!r} nm is not an integer on the {GRID} nm grid")


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self) -> None:
        _on_grid(self.x0, self.y0, self.x1, self.y1)
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle on {self.layer}: {self.x0} {self.y0} {self.x1} {self.y1}")

    def moved(self, dx: int, dy: int) -> "Rect":
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    @property
    def width(self) -> int:
        return self.x1 - self.x0

    @property
    def height(self) -> int:
        return self.y1 - self.y0


@dataclass(frozen=True)
class Label:
    """A text on a drawn shape of `layer`; `port` makes it a cell port (Magic `port make`). A label with an
    area (x0, y0, x1, y1) covers that rectangle, which Magic writes on the pin purpose of a port's layer;
    (x, y) is its centre."""

    layer: str
    x: int
    y: int
    text: str
    port: bool = True
    area: tuple[int, int, int, int] | None = None

    def __post_init__(self) -> None:
        _on_grid(self.x, self.y)
        if self.area is not None:
            _on_grid(*self.area)

    def moved(self, dx: int, dy: int) -> "Label":
        area = None if self.area is None else (self.area[0] + dx, self.area[1] + dy, self.area[2] + dx,
                                               self.area[3] + dy)
        return Label(self.layer, self.x + dx, self.y + dy, self.text, self.port, area)


@dataclass(frozen=True)
class Instance:
    cell: "Cell"
    x: int
    y: int
    name: str = ""

    def __post_init__(self) -> None:
        _on_grid(self.x, self.y)


@dataclass
class Cell:
    name: str
    rects: list[Rect] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)
    instances: list[Instance] = field(default_factory=list)

    def rect(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> Rect:
        r = Rect(layer, x0, y0, x1, y1)
        self.rects.append(r)
        return r

    def label(self, layer: str, x: int, y: int, text: str, port: bool = True) -> Label:
        lab = Label(layer, x, y, text, port)
        self.labels.append(lab)
        return lab

    def label_on(self, r: Rect, text: str, port: bool = True) -> Label:
        """A label at the centre of a drawn rectangle, snapped to the grid."""
        cx = (r.x0 + r.x1) // 2 // GRID * GRID
        cy = (r.y0 + r.y1) // 2 // GRID * GRID
        return self.label(r.layer, cx, cy, text, port)

    def pin(self, r: Rect, text: str) -> Label:
        """A port whose label covers the drawn rectangle r."""
        cx = (r.x0 + r.x1) // 2 // GRID * GRID
        cy = (r.y0 + r.y1) // 2 // GRID * GRID
        lab = Label(r.layer, cx, cy, text, True, (r.x0, r.y0, r.x1, r.y1))
        self.labels.append(lab)
        return lab

    def place(self, cell: "Cell", x: int, y: int, name: str = "") -> Instance:
        """`name`, where given, is the instance's name in Magic and so in the extracted netlist."""
        inst = Instance(cell, x, y, name)
        self.instances.append(inst)
        return inst

    def flat_rects(self) -> list[Rect]:
        out = list(self.rects)
        for inst in self.instances:
            out.extend(r.moved(inst.x, inst.y) for r in inst.cell.flat_rects())
        return out

    def flatten(self, name: str | None = None) -> "Cell":
        """One cell with every shape of its instances; labels of instances are dropped (a top cell labels its own)."""
        return Cell(name or self.name, self.flat_rects(), list(self.labels))

    def bbox(self, layers: set[str] | None = None) -> tuple[int, int, int, int]:
        rs = [r for r in self.flat_rects() if layers is None or r.layer in layers]
        if not rs:
            raise ValueError(f"cell {self.name} has no shapes" + (f" on {sorted(layers)}" if layers else ""))
        return (min(r.x0 for r in rs), min(r.y0 for r in rs), max(r.x1 for r in rs), max(r.y1 for r in rs))

    def ports(self) -> list[str]:
        seen: list[str] = []
        for lab in self.labels:
            if lab.port and lab.text not in seen:
                seen.append(lab.text)
        return seen
