"""Magic .mag output (magscale 1 2, so one unit = 5 nm = one DBU).

Our geometry is drawn on the kit's mask layers (diff, poly, licon1, nsdm, ...).
Magic stores derived *types* (ndiff, scnmos, ndiffc, polycont, viali, ...), one
per plane, with implants and npc implied.  The writer splits the cell into the
grid of all rectangle edges, classifies every grid tile by the set of mask
layers over it, and merges tiles back into rectangles, row runs first.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from ..geom import Cell, GeometryError, Rect
from ..cells.spec import CellSpec

_USED = ["diff", "tap", "poly", "licon1", "nsdm", "psdm", "hvtp", "li1", "mcon", "met1", "nwell", "areaid.standardc"]
_BIT = {name: 1 << i for i, name in enumerate(_USED)}


def _has(mask, *names):
    m = 0
    for n in names:
        m |= _BIT[n]
    return (mask & m) == m


def _active_type(mask: int) -> str | None:
    sc = "sc" if _has(mask, "areaid.standardc") else ""
    diff, tap, poly, lic = (_has(mask, n) for n in ("diff", "tap", "poly", "licon1"))
    n, p = _has(mask, "nsdm"), _has(mask, "psdm")
    if diff and poly:
        if lic:
            raise GeometryError("licon over a gate")
        if n:
            return f"{sc}nmos"
        if p:
            return f"{sc}pmoshvt" if _has(mask, "hvtp") else f"{sc}pmos"
        raise GeometryError("gate without implant")
    if diff:
        if not (n or p):
            raise GeometryError("diffusion without nsdm/psdm")
        return ("ndiffc" if n else "pdiffc") if lic else ("ndiff" if n else "pdiff")
    if tap:
        if not (n or p):
            raise GeometryError("tap without nsdm/psdm")
        return ("nsubdiffcont" if n else "psubdiffcont") if lic else ("nsubdiff" if n else "psubdiff")
    if poly:
        return "polycont" if lic else "poly"
    return None


def _li_type(mask: int) -> str | None:
    if _has(mask, "licon1"):
        return None                      # the active-plane contact type carries li1 here
    if _has(mask, "mcon"):
        if not _has(mask, "li1", "met1"):
            raise GeometryError("mcon without li1 and met1 over it")
        return "viali"
    return "locali" if _has(mask, "li1") else None


def _m1_type(mask: int) -> str | None:
    if _has(mask, "met1") and not _has(mask, "mcon"):
        return "metal1"
    return None


def _well_type(mask: int) -> str | None:
    return "nwell" if _has(mask, "nwell") else None


def classify(rects: list[Rect]) -> dict[str, list[tuple[int, int, int, int]]]:
    """Magic type -> merged rectangles (x0, y0, x1, y1)."""
    rects = [r for r in rects if r.layer in _BIT]
    xs = sorted({v for r in rects for v in (r.x0, r.x1)})
    ys = sorted({v for r in rects for v in (r.y0, r.y1)})
    xi = {v: i for i, v in enumerate(xs)}
    yi = {v: i for i, v in enumerate(ys)}
    grid = np.zeros((len(ys) - 1, len(xs) - 1), dtype=np.int64)
    for r in rects:
        grid[yi[r.y0]:yi[r.y1], xi[r.x0]:xi[r.x1]] |= _BIT[r.layer]
    out: dict[str, list] = {}
    for fn in (_well_type, _active_type, _li_type, _m1_type):
        types = np.empty(grid.shape, dtype=object)
        for (j, i), m in np.ndenumerate(grid):
            types[j, i] = fn(int(m))
        # row runs, then merge identical runs of consecutive rows
        open_runs: dict[tuple, list] = {}
        for j in range(grid.shape[0]):
            runs = []
            i = 0
            while i < grid.shape[1]:
                t = types[j, i]
                k = i
                while k + 1 < grid.shape[1] and types[j, k + 1] == t:
                    k += 1
                if t is not None:
                    runs.append((t, xs[i], xs[k + 1]))
                i = k + 1
            new_open = {}
            for run in runs:
                if run in open_runs:
                    rec = open_runs.pop(run)
                    rec[3] = ys[j + 1]
                else:
                    rec = [run[1], ys[j], run[2], ys[j + 1]]
                new_open[run] = rec
            for run, rec in open_runs.items():
                out.setdefault(run[0], []).append(tuple(rec))
            open_runs = new_open
        for run, rec in open_runs.items():
            out.setdefault(run[0], []).append(tuple(rec))
    return {t: sorted(v) for t, v in sorted(out.items())}


_MAG_LABEL_LAYER = {"li1": "locali", "met1": "metal1", "nwell": "nwell", "pwell_pin": "pwell"}
_PORT_CLASS = {"input": "input", "output": "output", "inout": "bidirectional"}
_USE = {"signal": "signal", "power": "power", "ground": "ground", "clock": "clock"}


def write_mag(cell: Cell, spec: CellSpec, path: str | Path) -> None:
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    types = classify(cell.flat_rects())
    # VNB: a pwell rectangle under the p-substrate label, as the kit's cells carry
    vnb = [p for p in cell.pins if p.name == "VNB"]
    if vnb:
        types.setdefault("pwell", []).append(vnb[0].rect.box)
    order = ["nwell", "pwell"] + [t for t in types if t not in ("nwell", "pwell")]
    for t in order:
        if t not in types:
            continue
        lines.append(f"<< {t} >>")
        lines += [f"rect {x0} {y0} {x1} {y1}" for x0, y0, x1, y1 in types[t]]
    lines.append("<< labels >>")
    index = {name: k + 1 for k, (name, _, _) in enumerate(spec.pins)}
    kinds = {name: (d, u) for name, d, u in spec.pins}
    seen = set()
    for p in cell.pins:
        if p.name in seen:
            continue
        seen.add(p.name)
        d, u = kinds[p.name]
        r = p.rect
        abut = " abutment" if p.name in ("VPWR", "VGND") else ""
        lines.append(f"flabel {_MAG_LABEL_LAYER[r.layer]} s {r.x0} {r.y0} {r.x1} {r.y1} 0 FreeSans 100 0 0 0 {p.name}")
        lines.append(f"port {index[p.name]} nsew {_USE[u]} {_PORT_CLASS[d]}{abut}")
    lines.append("<< properties >>")
    lines.append(f"string FIXED_BBOX 0 0 {cell.width} {cell.height}")
    lines.append(f"string LEFclass {spec.lef_class}")
    lines.append("string LEFsite ixant12")
    lines.append("string LEFsymmetry X Y")
    lines.append("<< end >>")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
