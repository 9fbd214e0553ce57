"""GDS stream output.  gdstk is used only as the stream writer: every shape
comes from our own geometry core."""
from __future__ import annotations

import datetime
from pathlib import Path

import gdstk

from ..geom import Cell, DBU_PER_UM
from ..pins import pin_shapes
from ..tech import LAYERS

_FIXED_TIME = datetime.datetime(2026, 1, 1)     # deterministic output


def _um(v: int) -> float:
    return v / DBU_PER_UM


def _gds_cell(cell: Cell, made: dict[str, gdstk.Cell]) -> gdstk.Cell:
    g = gdstk.Cell(cell.name)
    for r in sorted(cell.rects):
        L = LAYERS[r.layer]
        g.add(gdstk.rectangle((_um(r.x0), _um(r.y0)), (_um(r.x1), _um(r.y1)), layer=L.gds, datatype=L.drawing))
    for r in (r for shapes in pin_shapes(cell).values() for r in shapes):
        L = LAYERS[r.layer]
        if L.pin is not None:
            g.add(gdstk.rectangle((_um(r.x0), _um(r.y0)), (_um(r.x1), _um(r.y1)), layer=L.gds, datatype=L.pin))
    for lb in cell.labels:
        if lb.layer == "pwell_pin":          # VNB: text on the pwell label purpose, as in the kit
            gl, gt = LAYERS["pwell"].gds, LAYERS["pwell"].label
        else:
            L = LAYERS[lb.layer]
            gl, gt = L.gds, L.label
        g.add(gdstk.Label(lb.text, (_um(lb.x), _um(lb.y)), layer=gl, texttype=gt))
    for inst in cell.instances:
        dx, dy = inst.offset()
        rot, mirror = _GDS_ORIENT[inst.orient]
        g.add(gdstk.Reference(made[inst.cell.name], (_um(dx), _um(dy)), rotation=rot, x_reflection=mirror))
    return g


# orientation -> (rotation in radians, x_reflection); GDS reflects about x before rotating
import math
_GDS_ORIENT = {
    "N": (0.0, False), "W": (math.pi / 2, False), "S": (math.pi, False), "E": (3 * math.pi / 2, False),
    "FS": (0.0, True), "FW": (math.pi / 2, True), "FN": (math.pi, True), "FE": (3 * math.pi / 2, True),
}


def write_gds(cells: list[Cell], path: str | Path, libname: str = "ixant12") -> None:
    """Write cells (and everything they instantiate) into one GDS library."""
    lib = gdstk.Library(libname, unit=1e-6, precision=1e-9)
    made: dict[str, gdstk.Cell] = {}
    order: list[Cell] = []
    for c in cells:
        for sub in c.subcells() + [c]:
            if sub.name not in made:
                made[sub.name] = _gds_cell(sub, made)
                order.append(sub)
    for c in order:
        lib.add(made[c.name])
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path), timestamp=_FIXED_TIME)
