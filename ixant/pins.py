"""Pin shapes of a cell: for a signal pin, every li1 rectangle electrically
joined (by overlap or abutment) to the pin's labelled bar; for a power pin, the
declared rail/well shape.  GDS pin purposes and LEF ports both come from here,
so they are equal by construction and the test compares them anyway."""
from __future__ import annotations

from .geom import Cell, Rect


def li_components(rects: list[Rect]) -> list[list[Rect]]:
    li = sorted({r for r in rects if r.layer == "li1"})
    parent = list(range(len(li)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    for i in range(len(li)):
        for j in range(i + 1, len(li)):
            if li[i].touches(li[j]) and _shares_edge_or_area(li[i], li[j]):
                parent[find(i)] = find(j)
    groups: dict[int, list[Rect]] = {}
    for i, r in enumerate(li):
        groups.setdefault(find(i), []).append(r)
    return [sorted(g) for g in groups.values()]


def _shares_edge_or_area(a: Rect, b: Rect) -> bool:
    """Touching at a corner point only does not connect."""
    ox = min(a.x1, b.x1) - max(a.x0, b.x0)
    oy = min(a.y1, b.y1) - max(a.y0, b.y0)
    return (ox > 0 and oy >= 0) or (oy > 0 and ox >= 0)


def pin_shapes(cell: Cell) -> dict[str, list[Rect]]:
    """name -> shapes; the first shape is the pin's labelled (primary) shape."""
    return {k: _drop_covered(v) for k, v in pin_nets(cell).items()}


def pin_nets(cell: Cell) -> dict[str, list[Rect]]:
    """name -> every shape of the pin's net on its layer (primary first)."""
    out: dict[str, list[Rect]] = {}
    comps = li_components(cell.rects)
    for p in cell.pins:
        if p.name in out:
            continue
        shapes = [p.rect]
        if p.rect.layer == "li1":
            comp = next(g for g in comps if any(p.rect.touches(r) and _shares_edge_or_area(p.rect, r) for r in g))
            shapes += [r for r in comp if r != p.rect]
        out[p.name] = shapes
    return out


def obstructions(cell: Cell) -> list[Rect]:
    """li1/met1 that is not part of any pin: internal nets and the li1 rails."""
    pins = {r for shapes in pin_nets(cell).values() for r in shapes}
    return sorted(r for r in cell.rects if r.layer in ("li1", "met1") and r not in pins)


def _contains(a: Rect, b: Rect) -> bool:
    return a.x0 <= b.x0 and a.y0 <= b.y0 and a.x1 >= b.x1 and a.y1 >= b.y1


def _drop_covered(shapes: list[Rect]) -> list[Rect]:
    """Keep the primary shape; drop any other shape inside a shape already kept."""
    kept = [shapes[0]]
    for r in sorted(shapes[1:], key=lambda r: -(r.w * r.h)):
        if not any(_contains(k, r) for k in kept):
            kept.append(r)
    return kept
