"""LEF 5.8 macros for the library, with the ixant12 SITE."""
from __future__ import annotations

from pathlib import Path

from ..cells.spec import CellSpec
from ..geom import Cell, fmt_um
from ..pins import obstructions, pin_shapes
from ..tech import LEF_NAME
from .. import template as T

_LAYER = dict(LEF_NAME, pwell_pin="pwell")


def _rect(r) -> str:
    return f"RECT {fmt_um(r.x0)} {fmt_um(r.y0)} {fmt_um(r.x1)} {fmt_um(r.y1)} ;"


def site_lef() -> str:
    return (f"SITE {T.SITE_NAME}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {fmt_um(T.SITE_W)} BY {fmt_um(T.ROW_H)} ;\nEND {T.SITE_NAME}\n")


def macro_lef(cell: Cell, spec: CellSpec, antenna: dict[str, tuple[float, float]]) -> str:
    """antenna: pin -> (gate area um^2, diffusion area um^2)."""
    out = [f"MACRO {cell.name}", f"  CLASS {spec.lef_class} ;", f"  FOREIGN {cell.name} ;",
           "  ORIGIN 0.000 0.000 ;", f"  SIZE {fmt_um(cell.width)} BY {fmt_um(cell.height)} ;",
           "  SYMMETRY X Y ;", f"  SITE {T.SITE_NAME} ;"]
    shapes = pin_shapes(cell)
    for name, direction, use in spec.pins:
        out += [f"  PIN {name}", f"    DIRECTION {direction.upper()} ;", f"    USE {use.upper()} ;"]
        if name in ("VPWR", "VGND"):
            out.append("    SHAPE ABUTMENT ;")
        gate, diff = antenna.get(name, (0.0, 0.0))
        if gate > 0:
            out.append(f"    ANTENNAGATEAREA {gate:.4f} ;")
        if diff > 0:
            out.append(f"    ANTENNADIFFAREA {diff:.4f} ;")
        out.append("    PORT")
        layer = None
        for r in shapes[name]:
            if _LAYER[r.layer] != layer:
                layer = _LAYER[r.layer]
                out.append(f"      LAYER {layer} ;")
            out.append(f"        {_rect(r)}")
        out += ["    END", f"  END {name}"]
    obs = obstructions(cell)
    if obs:
        out.append("  OBS")
        layer = None
        for r in obs:
            if _LAYER[r.layer] != layer:
                layer = _LAYER[r.layer]
                out.append(f"    LAYER {layer} ;")
            out.append(f"      {_rect(r)}")
        out.append("  END")
    out.append(f"END {cell.name}")
    return "\n".join(out) + "\n"


def write_lef(items: list[tuple[Cell, CellSpec, dict]], path: str | Path) -> None:
    text = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", site_lef()]
    for cell, spec, ant in items:
        text.append(macro_lef(cell, spec, ant))
    text.append("END LIBRARY")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(text) + "\n")
