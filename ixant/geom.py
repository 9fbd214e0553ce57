"""Geometry core: integer rectangles on the 5 nm manufacturing grid, labels,
pins, instances with the eight orientations, hierarchical cells.

All coordinates are integers in database units (DBU) of 5 nm, which is also
Magic's internal unit under ``magscale 1 2``.  Micron values enter through
:func:`um`, which rejects anything off the 5 nm grid.
"""
from __future__ import annotations

from dataclasses import dataclass, field

DBU_NM = 5                     # one database unit = 5 nm (sky130 manufacturing grid)
DBU_PER_UM = 1000 // DBU_NM    # 200


class GeometryError(ValueError):
    """Bad geometry: off grid, empty, or breaking a rule (the message names it)."""


def um(value: float) -> int:
    """Microns -> DBU.  Raises GeometryError naming the value if off the 5 nm grid."""
    scaled = value * DBU_PER_UM
    n = round(scaled)
    if abs(scaled - n) > 1e-6:
        raise GeometryError(f"{value} um is off the 5 nm manufacturing grid")
    return n


def to_um(dbu: int) -> float:
    return dbu / DBU_PER_UM


def fmt_um(dbu: int) -> str:
    """Exact decimal text of a DBU value in microns (for LEF, reports)."""
    s = f"{dbu / DBU_PER_UM:.3f}"
    return s


def _check_int(name: str, v) -> int:
    if isinstance(v, bool) or not isinstance(v, int):
        raise GeometryError(f"{name}={v!r} is not an integer number of 5 nm grid units")
    return v


@dataclass(frozen=True, order=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        for n in ("x0", "y0", "x1", "y1"):
            _check_int(n, getattr(self, n))
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise GeometryError(f"empty or inverted rectangle on {self.layer}: "
                                f"({self.x0},{self.y0})-({self.x1},{self.y1})")

    @property
    def w(self) -> int:
        return self.x1 - self.x0

    @property
    def h(self) -> int:
        return self.y1 - self.y0

    def moved(self, dx: int, dy: int) -> "Rect":
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def on(self, layer: str) -> "Rect":
        return Rect(layer, self.x0, self.y0, self.x1, self.y1)

    def grown(self, d: int) -> "Rect":
        return Rect(self.layer, self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)

    def overlaps(self, o: "Rect") -> bool:
        return self.x0 < o.x1 and o.x0 < self.x1 and self.y0 < o.y1 and o.y0 < self.y1

    def touches(self, o: "Rect") -> bool:
        return self.x0 <= o.x1 and o.x0 <= self.x1 and self.y0 <= o.y1 and o.y0 <= self.y1

    @property
    def box(self):
        return (self.x0, self.y0, self.x1, self.y1)


def rect_c(layer: str, cx: int, cy: int, w: int, h: int) -> Rect:
    """Rectangle from centre and size (size must be even in DBU to stay on grid)."""
    if w % 2 or h % 2:
        raise GeometryError(f"centred {layer} rectangle {w}x{h} DBU would be off grid")
    return Rect(layer, cx - w // 2, cy - h // 2, cx + w // 2, cy + h // 2)


def path(layer: str, points: list[tuple[int, int]], width: int) -> list[Rect]:
    """Manhattan path of a given width as rectangles (square ends, width/2 extension)."""
    if width % 2:
        raise GeometryError(f"path width {width} DBU on {layer} must be even to stay on grid")
    hw = width // 2
    out = []
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise GeometryError(f"path segment ({xa},{ya})-({xb},{yb}) on {layer} is not Manhattan")
        out.append(Rect(layer, min(xa, xb) - hw, min(ya, yb) - hw, max(xa, xb) + hw, max(ya, yb) + hw))
    return out


@dataclass(frozen=True)
class Label:
    layer: str
    x: int
    y: int
    text: str


@dataclass(frozen=True)
class Pin:
    """A named pin shape.  The shape goes on the layer's pin purpose in GDS."""
    name: str
    rect: Rect


# Orientation name -> (a, b, c, d) of x' = a*x + b*y, y' = c*x + d*y
ORIENTATIONS = {
    "N": (1, 0, 0, 1),
    "S": (-1, 0, 0, -1),      # rotate 180
    "W": (0, -1, 1, 0),       # rotate 90 ccw
    "E": (0, 1, -1, 0),       # rotate 270 ccw
    "FN": (-1, 0, 0, 1),      # mirror about the y axis
    "FS": (1, 0, 0, -1),      # mirror about the x axis
    "FW": (0, 1, 1, 0),
    "FE": (0, -1, -1, 0),
}


def transform_rect(r: Rect, orient: str, dx: int, dy: int) -> Rect:
    a, b, c, d = ORIENTATIONS[orient]
    xs = [a * x + b * y for x, y in ((r.x0, r.y0), (r.x1, r.y1))]
    ys = [c * x + d * y for x, y in ((r.x0, r.y0), (r.x1, r.y1))]
    return Rect(r.layer, min(xs) + dx, min(ys) + dy, max(xs) + dx, max(ys) + dy)


def transform_point(x: int, y: int, orient: str, dx: int, dy: int) -> tuple[int, int]:
    a, b, c, d = ORIENTATIONS[orient]
    return a * x + b * y + dx, c * x + d * y + dy


@dataclass
class Instance:
    """A placed cell.  (x, y) is where the lower-left corner of the cell's
    boundary lands after orientation (LEF/DEF convention), not the origin."""
    cell: "Cell"
    x: int
    y: int
    orient: str = "N"
    name: str = ""

    def __post_init__(self):
        if self.orient not in ORIENTATIONS:
            raise GeometryError(f"unknown orientation {self.orient!r}; use one of {sorted(ORIENTATIONS)}")
        _check_int("x", self.x)
        _check_int("y", self.y)

    def offset(self) -> tuple[int, int]:
        """Translation applied after the orientation so that the bbox lands at (x, y)."""
        b = transform_rect(Rect("_", *self.cell.bbox), self.orient, 0, 0)
        return self.x - b.x0, self.y - b.y0


@dataclass
class Cell:
    name: str
    width: int = 0
    height: int = 0
    rects: list[Rect] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)
    pins: list[Pin] = field(default_factory=list)
    instances: list[Instance] = field(default_factory=list)

    @property
    def bbox(self) -> tuple[int, int, int, int]:
        return (0, 0, self.width, self.height)

    def add(self, *rects: Rect | list[Rect]) -> None:
        for r in rects:
            if isinstance(r, list):
                self.rects.extend(r)
            else:
                self.rects.append(r)

    def add_pin(self, name: str, rect: Rect, label_at: tuple[int, int] | None = None) -> None:
        self.pins.append(Pin(name, rect))
        self.rects.append(rect)
        x, y = label_at or ((rect.x0 + rect.x1) // 2, (rect.y0 + rect.y1) // 2)
        self.labels.append(Label(rect.layer, x, y, name))

    def add_port_shapes(self, name: str, rects) -> None:
        """More shapes of an existing pin's port (already drawn; no extra label)."""
        self.pins.extend(Pin(name, r) for r in rects)

    def place(self, cell: "Cell", x: int, y: int, orient: str = "N", name: str = "") -> Instance:
        inst = Instance(cell, x, y, orient, name or f"I{len(self.instances)}")
        self.instances.append(inst)
        return inst

    def flat_rects(self) -> list[Rect]:
        out = list(self.rects)
        for inst in self.instances:
            dx, dy = inst.offset()
            out.extend(transform_rect(r, inst.orient, dx, dy) for r in inst.cell.flat_rects())
        return out

    def flat_labels(self) -> list[Label]:
        out = list(self.labels)
        for inst in self.instances:
            dx, dy = inst.offset()
            for lb in inst.cell.flat_labels():
                x, y = transform_point(lb.x, lb.y, inst.orient, dx, dy)
                out.append(Label(lb.layer, x, y, lb.text))
        return out

    def subcells(self) -> list["Cell"]:
        """All distinct cells below this one, children before parents."""
        seen: dict[str, Cell] = {}

        def walk(c: Cell):
            for inst in c.instances:
                if inst.cell.name not in seen:
                    walk(inst.cell)
                    seen[inst.cell.name] = inst.cell
        walk(self)
        return list(seen.values())
