"""Buffers.  ixant12__buf_1: two inverters sharing the VGND/VPWR source region
(n1 crosses over the A gate on li1 straps above and below the A pin).
ixant12__buf_2: a 1x stage abutted to a 2x stage, n1 on one li1 strap."""
from __future__ import annotations

from ..geom import Cell, Rect, um
from .. import draw as D
from ..tech import rule
from .. import template as T
from .inv import H, HALF_L, Y_A, Y_NSTRAP, Y_PSTRAP, output_pin, stage_1x, stage_2x, stage_wide
from .spec import CellSpec

WN1, WP1 = um(0.42), um(0.64)     # buf_1 first stage
WN2, WP2 = um(0.65), um(1.0)      # buf_1 output stage
BUF_1_SITES = 4


def buf_1_body(c: Cell, ox: int = 0) -> tuple[Rect, list[Rect]]:
    """buf_1's devices and wiring, shifted right by ox (whole sites: the pins stay on
    the grid), in a cell whose frame is drawn.  Returns the A poly contact and the
    output's li1 (bar first)."""
    x0 = ox + um(0.33)                              # A gate on pin column 1
    # X contacts pushed right, clear of the n1 contact pad beside the second gate
    cx = {2: ox + um(1.44)}
    n = D.strip(c, "n", x0, [WN1, WN2], ["n1", "VGND", "X"], contact_x=cx)
    p = D.strip(c, "p", x0, [WP1, WP2], ["n1", "VPWR", "X"], contact_x=cx)
    for k in (0, 1):
        g = n.gate_x[k]
        D.poly(c, g - HALF_L, n.gate_y[k][1], g + HALF_L, p.gate_y[k][0])
    a = D.poly_contact(c, n.gate_x[0], Y_A)
    D.to_rail(c, n.region_li[1], "n")
    D.to_rail(c, p.region_li[1], "p")
    # n1: both drains -> straps -> vertical li on the second gate's contact column
    g1 = n.gate_x[1]
    # n1 contact low enough that its npc keeps npc.2 from the A contact's npc
    npc = D.LICON + 2 * rule("licon.15")
    g1c = g1 - um(0.045)             # pad shifted left on the gate, away from X
    D.poly_contact(c, g1c, Y_A - npc - rule("npc.2"))
    dn, dp = n.region_li[0], p.region_li[0]
    D.li(c, dn.x0, dn.y0, dn.x1, Y_NSTRAP + D.LICON)
    D.li(c, dn.x0, Y_NSTRAP, g1c + H, Y_NSTRAP + D.LICON)
    D.li(c, dp.x0, Y_PSTRAP, dp.x1, dp.y1)
    D.li(c, dp.x0, Y_PSTRAP, g1c + H, Y_PSTRAP + D.LICON)
    D.li(c, g1c - H, Y_NSTRAP, g1c + H, Y_PSTRAP + D.LICON)
    # X: drains -> straps -> output bar on pin column 3
    xx = ox + T.pin_x(3)
    xn, xp = n.region_li[2], p.region_li[2]
    sn = D.li(c, xn.x0, xn.y0, xx + H, xn.y1)
    sp = D.li(c, xp.x0, xp.y0, xx + H, xp.y1)
    bar = D.li(c, xx - H, sn.y0, xx + H, sp.y1)
    return a, [bar, sn, sp]


def buf_1() -> Cell:
    c = Cell("ixant12__buf_1", BUF_1_SITES * T.SITE_W, T.ROW_H)
    D.frame(c)
    a, out = buf_1_body(c)
    D.pin_bar(c, "A", 1, 5, 1.0, extra=[a])
    output_pin(c, "X", out)
    return c


def buf_2() -> Cell:
    c = Cell("ixant12__buf_2", 7 * T.SITE_W, T.ROW_H)
    D.frame(c)
    pad1, n1 = stage_1x(c, 0, "A", "n1")
    pad2, out = stage_2x(c, 3 * T.SITE_W, "n1", "X")
    # n1: first stage's output bar -> second stage's input pad, on the pin track
    D.li(c, n1[0].x0, Y_A - H, pad2.x1, Y_A + H)
    D.pin_bar(c, "A", 1, 5, 1.0, extra=[pad1])
    output_pin(c, "X", out)
    return c


# ixant12__clkbuf_4 (clock-tree leaf of the ANT cells, issue 16): sizes in cdl/buf.cdl
CLK_WN1, CLK_WP1 = um(0.55), um(1.45)     # first stage, one finger
CLK_NF, CLK_WN, CLK_WP = 5, um(0.58), um(1.45)   # output stage: fingers, width of each
CLK_SITES, CLK_OUT_COL = 9, 8


def clkbuf(name: str = "ixant12__clkbuf_4", sites: int = CLK_SITES, wn1: int = CLK_WN1, wp1: int = CLK_WP1,
           nf: int = CLK_NF, wn: int = CLK_WN, wp: int = CLK_WP, out_col: int = CLK_OUT_COL) -> Cell:
    """A one-finger stage driving an nf-finger stage (stage_wide) whose diffusion starts
    li.3 past the first stage's output bar (and difftap.3 past its diffusion); n1 runs on
    li from that bar to the wide stage's input contact, between its straps."""
    c = Cell(name, sites * T.SITE_W, T.ROW_H)
    D.frame(c)
    pad1, n1 = stage_1x(c, 0, "A", "n1", wn1, wp1)
    bar1, sn1 = n1[0], n1[1]
    x0 = max(bar1.x1 + rule("li.3") - rule("licon.5c"), sn1.x0 + D.LICON + rule("licon.5c") + rule("difftap.3"))
    pad2, out, ya = stage_wide(c, x0, "X", nf, wn, wp, out_col)
    D.li(c, bar1.x0, ya - H, pad2.x1, ya + H)
    D.pin_bar(c, "A", 1, 5, 1.0, extra=[pad1])
    output_pin(c, "X", out)
    return c


def clkbuf_4() -> Cell:
    return clkbuf()


SPECS = [
    CellSpec("ixant12__buf_1", buf_1, ["A"], ["X"], {"X": "A"}, cdl="buf.cdl",
             kit_cell="sky130_fd_sc_hd__buf_1", description="buffer, 1x"),
    CellSpec("ixant12__buf_2", buf_2, ["A"], ["X"], {"X": "A"}, cdl="buf.cdl",
             kit_cell="sky130_fd_sc_hd__buf_2", description="buffer, 2x"),
    CellSpec("ixant12__clkbuf_4", clkbuf_4, ["A"], ["X"], {"X": "A"}, cdl="buf.cdl",
             kit_cell="sky130_fd_sc_hd__clkbuf_4",
             description="clock buffer, 4x, balanced rise/fall: the leaf of the ANT cells' clock tree"),
]
