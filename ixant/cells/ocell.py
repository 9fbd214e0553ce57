"""Brent-Kung "o" cells in ANT form (eq. (1) and Fig. 5 of the ANT CLA paper):

    (GO, PO) = (GH, PH) o (GL, PL) = (GH + GL.PH, PL.PH)

as two ANT blocks sharing CLK (and the PH input), each the block of ant.py
drawn by the same generator (ant.ant_block), with the same device sizes.
Reading, transistor counts and sizes: README_ant.md ("o" cells); reference
netlists: cdl/ocell.cdl.

Layout of the full cell: the P block mirrored on the left, the G block on the
right, so the two footers N1 and the two PH gates (first in both stacks) meet
in the middle:

    [out_P ... P1 | PL PH N1_P] [N1_G PH GL GH | P1 ... out_G]
     P block (mirrored)          G block

  * CLK: one poly branch runs through both blocks (each block's branch from its
    N1 to its CLK contact, bridged between the two N1 columns); the CLK pin is a
    poly contact on the bridge in the middle, so each block's CLK contact (and
    its N4 gate) hangs off the same length of poly as in the single ANT cells.
  * PH: both PH pads on the low pad row, joined by li1 across the two N1 columns;
    the pin is on the G block's pad.
  * G-only cell (antog_1): the G block alone, exactly as a single ANT cell.
"""
from __future__ import annotations

from ..geom import Cell, Label, Pin, transform_point, transform_rect, um
from .. import draw as D
from .. import template as T
from .ant import (G, H, R, S48, W_N24, W_NB, Y_BR, Y_LO, _stack_gap, ant_block, hli, in_pin, npc_merge, pcon,
                  poly)
from .spec import CellSpec

G_FN = "GH | (GL & PH)"
P_FN = "PH & PL"
SITES_G, SITES_P = 13, 11          # the blocks' widths (sites); the generator raises if they do not fit
# 2x output stage (anto_2): P2 as two 1.26 um fingers, N2/N4 0.70 um (from 0.55): the
# race margin limits N2/N4 (bench/ant/ocell_sizing.py, README_ant.md "o" cells)
W_N24_X2 = um(0.70)


def _g_stack() -> tuple[list, list, list]:
    """G block: [nx] PH [m1] GL [na] GH [nx'], links nx-nx' (level 0) and na to the
    output block's na (level 1)."""
    stack = [R("nx", _stack_gap(um(1.11)), "manual", cx=um(0.80)), G("PH", W_NB), R("m1", S48, None),
             G("GL", W_NB), R("na", S48, "manual"), G("GH", W_NB), R("nx", None, "manual")]
    return stack, [(0, [0, 3]), (1, [2, -1])], [("lo", "PH"), ("hi", "GL"), ("lo", "GH")]


def _p_stack(ph_pin: bool) -> tuple[list, list]:
    """P block: [nx] PH [m1] PL draining into the output block's na (as antand2)."""
    stack = [R("nx", _stack_gap(um(1.11)), None), G("PH", W_NB), R("m1", S48, None), G("PL", W_NB)]
    return stack, [("lo", "PH" if ph_pin else None), ("hi", "PL")]


def _g_block(c: Cell, clk_pin: bool, x2: bool = False) -> dict:
    stack, links, pads = _g_stack()
    return ant_block(c, stack, pads, links, "GO", sfx="_g", clk_pin=clk_pin, x2=x2,
                     w_n24=W_N24_X2 if x2 else W_N24)


def _copy(dst: Cell, src: Cell, orient: str, dx: int) -> None:
    """All shapes, labels and pins of src into dst, oriented (N / FN about src's
    width) and shifted by dx."""
    ox = dx + (src.width if orient == "FN" else 0)
    dst.add([transform_rect(r, orient, ox, 0) for r in src.rects])
    for lb in src.labels:
        x, y = transform_point(lb.x, lb.y, orient, ox, 0)
        dst.labels.append(Label(lb.layer, x, y, lb.text))
    dst.pins.extend(Pin(p.name, transform_rect(p.rect, orient, ox, 0)) for p in src.pins)


def anto(name: str = "ixant12__anto_1", x2: bool = False) -> Cell:
    wp, wg = SITES_P * T.SITE_W, SITES_G * T.SITE_W
    c = Cell(name, wp + wg, T.ROW_H)
    D.frame(c)
    pb = Cell(name + "__p", wp, T.ROW_H)
    stack, pads = _p_stack(ph_pin=False)
    p = ant_block(pb, stack, pads, [], "PO", shared_na=True, sfx="_p", clk_pin=False, x2=x2,
                  w_n24=W_N24_X2 if x2 else W_N24)
    gb = Cell(name + "__g", wg, T.ROW_H)
    g = _g_block(gb, clk_pin=False, x2=x2)
    _copy(c, pb, "FN", 0)
    _copy(c, gb, "N", wp)
    j = wp                                              # the junction of the two blocks
    xl, xr = j - p["n1"].x0, j + g["n1"].x0            # outer edges of the two N1 gates
    # CLK: bridge the two branches; the pin's poly contact on the first pin column
    # right of the junction, its pad merged with N1_G's gate column
    poly(c, xl - (p["n1"].x1 - p["n1"].x0), Y_BR - um(0.075), xr + (g["n1"].x1 - g["n1"].x0), Y_BR + um(0.075))
    i_ck = round((j + T.SITE_W // 2 - T.PIN_X0) / T.PIN_PX)
    x_ck = T.pin_x(i_ck)
    pcon(c, x_ck, Y_BR)
    e8a = D.POLY_PAD_H // 2
    poly(c, x_ck - H - um(0.05), Y_BR - e8a, xr + (g["n1"].x1 - g["n1"].x0), Y_BR + e8a)
    pad = D.li(c, x_ck - H, Y_BR - H - um(0.08), x_ck + H, Y_BR + H + um(0.08))
    in_pin(c, "CLK", i_ck, 8, [pad])
    # PH: the two PH pads (low row) joined across the N1 columns
    xp = j - p["gates"][0].cx
    xg = j + g["gates"][0].cx
    hli(c, xp - H, xg + H, Y_LO)
    npc_merge(c)
    return c


def anto_2() -> Cell:
    return anto("ixant12__anto_2", x2=True)


def antog() -> Cell:
    c = Cell("ixant12__antog_1", SITES_G * T.SITE_W, T.ROW_H)
    D.frame(c)
    _g_block(c, clk_pin=True)
    npc_merge(c)
    return c


_USAGE = ("clocked: evaluates while CLK = 1, holds while CLK = 0; inputs stable while CLK = 1; "
          "(GH, PH) from the more significant group, (GL, PL) from the less significant one")
SPECS = [
    CellSpec("ixant12__anto_1", anto, ["GH", "GL", "PH", "PL"], ["GO", "PO"], {"GO": G_FN, "PO": P_FN},
             cdl="ocell.cdl", eval_edge="rise", clock="CLK", held_fanout=2,
             description='ANT Brent-Kung "o" cell (GO, PO) = (GH + GL.PH, PL.PH): two latches transparent while CLK = 1',
             usage=_USAGE),
    CellSpec("ixant12__anto_2", anto_2, ["GH", "GL", "PH", "PL"], ["GO", "PO"], {"GO": G_FN, "PO": P_FN},
             cdl="ocell.cdl", eval_edge="rise", clock="CLK", held_fanout=4,
             description='ANT Brent-Kung "o" cell, 2x output drive (re-sized output stages): '
                         '(GO, PO) = (GH + GL.PH, PL.PH), two latches transparent while CLK = 1',
             usage=_USAGE),
    CellSpec("ixant12__antog_1", antog, ["GH", "GL", "PH"], ["GO"], {"GO": G_FN},
             cdl="ocell.cdl", eval_edge="rise", clock="CLK", held_fanout=2,
             description='ANT "o" cell, G half only: GO = GH + GL.PH (tree positions whose P output is unused): '
                         'latch transparent while CLK = 1',
             usage=_USAGE),
]
