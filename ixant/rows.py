"""Row assemblies for checking cells in context: tapped rows, abutted pairs,
rows sharing a rail, and multi-row tapped blocks.

Row r sits at y = r * ROW_H; odd rows are flipped about x (FS/S), so
neighbouring rows share a rail as in a placed block."""
from __future__ import annotations

from .geom import Cell
from . import template as T

# A cell "as placed" in an unflipped row (N or FN) maps to this orientation in a flipped row.
FLIP = {"N": "FS", "FN": "S"}

# Tap placement spacing (distance between tap cells along a row, as OpenROAD's
# `tapcell -distance`).  Derivation in the README ("Tap spacing"): Magic drc(full)
# checks LU.2/LU.3 as a 15 um reach from a contacted tap; the worst diffusion is at
# a row end, one spacing (snapped down to the site grid) from the first tap,
# plus (tap contact offset 0.145) minus (diffusion edge offset 0.135).
TAP_DISTANCE_UM = 14.0


def place_row(top: Cell, items: list[tuple[Cell, str]], row: int, x0: int = 0) -> int:
    """Abut cells left to right in row `row`; returns the x after the last one."""
    x = x0
    for cell, orient in items:
        o = FLIP[orient] if row % 2 else orient
        top.place(cell, x, row * T.ROW_H, o)
        x += cell.width
    return x


def tapped_row(name: str, tap: Cell, items: list[tuple[Cell, str]], rows: int = 1) -> Cell:
    """tap + items + tap, repeated on `rows` rows sharing rails."""
    top = Cell(name)
    w = 0
    for r in range(rows):
        w = place_row(top, [(tap, "N")] + items + [(tap, "N")], r)
    top.width, top.height = w, rows * T.ROW_H
    return top


def stack(name: str, rows_items: list[list[tuple[Cell, str]]]) -> Cell:
    """Each list is one row; rows share rails (odd rows flipped)."""
    top = Cell(name)
    w = 0
    for r, items in enumerate(rows_items):
        w = max(w, place_row(top, items, r))
    top.width, top.height = w, len(rows_items) * T.ROW_H
    return top


def tap_positions(row: int, nrows: int, nsites: int, distance_um: float) -> list[int]:
    """Site indices of taps in a row, following OpenROAD `tapcell -distance d`:
    the first and last rows get a tap every d (snapped down to whole sites),
    inner rows every 2d in a checkerboard, none at the row start."""
    d = int(round(distance_um * 1000)) // int(T.SITE_W * 5)      # sites, snapped down
    if row in (0, nrows - 1):
        return list(range(d, nsites - 1, d))
    start = 2 * d if row % 2 else d
    return list(range(start, nsites - 1, 2 * d))


def tapped_block(name: str, tap: Cell, fill1: Cell, logic: Cell, nrows: int, nsites: int,
                 distance_um: float, logic_at: tuple[int, int]) -> Cell:
    """nrows x nsites block: taps placed as `tap_positions`, one logic cell at
    (row, site), fill_1 everywhere else."""
    lrow, lsite = logic_at
    rows = []
    for r in range(nrows):
        taps = set(tap_positions(r, nrows, nsites, distance_um))
        items, s = [], 0
        while s < nsites:
            if s in taps:
                items.append((tap, "N")); s += 1
            elif r == lrow and s == lsite:
                items.append((logic, "N")); s += logic.width // T.SITE_W
            else:
                items.append((fill1, "N")); s += 1
        rows.append(items)
    return stack(name, rows)
