"""Static inverters: ixant12__inv_1 (one finger) and ixant12__inv_2 (two fingers,
drains outside, shared source in the middle).  The stage drawers are reused by
the buffers."""
from __future__ import annotations

from ..geom import Cell, GeometryError, Rect, um
from .. import draw as D
from .. import template as T
from ..tech import rule
from .spec import CellSpec

WN, WP = um(0.65), um(1.0)      # one finger: NMOS / PMOS widths
Y_A = T.pin_y(5)                # input poly contact / pin track (1.87 um)
Y_NSTRAP = um(1.19)             # li1 strap joining n drains (middle band, below the pins)
Y_PSTRAP = um(2.38)             # li1 strap joining p drains (above the pins)
H = D.LICON // 2
HALF_L = um(0.075)


def gate_column(c: Cell, n: D.Strip, p: D.Strip, k: int = 0) -> None:
    """Join gate k of the n and p strips with poly through the middle band."""
    g = n.gate_x[k]
    D.poly(c, g - HALF_L, n.gate_y[k][1], g + HALF_L, p.gate_y[k][0])


def stage_1x(c: Cell, dx: int, a: str, y: str, wn: int = WN, wp: int = WP):
    """One-finger inverter occupying sites dx..dx+3: gate on pin column 1,
    output bar on pin column 2.  Returns (input li pad, output li rects)."""
    x0 = dx + um(0.33)
    n = D.strip(c, "n", x0, [wn], ["VGND", y])
    p = D.strip(c, "p", x0, [wp], ["VPWR", y])
    gate_column(c, n, p)
    pad = D.poly_contact(c, n.gate_x[0], Y_A)
    D.to_rail(c, n.region_li[0], "n")
    D.to_rail(c, p.region_li[0], "p")
    yx = dx + T.pin_x(2)
    dn, dp = n.region_li[1], p.region_li[1]
    sn = D.li(c, dn.x0, dn.y0, yx + H, dn.y1)
    sp = D.li(c, dp.x0, dp.y0, yx + H, dp.y1)
    bar = D.li(c, yx - H, sn.y0, yx + H, sp.y1)
    return pad, [bar, sn, sp]


def stage_2x(c: Cell, dx: int, a: str, y: str, wn: int = WN, wp: int = WP):
    """Two-finger inverter occupying sites dx..dx+4: input pad on pin column 1,
    output bar on pin column 3.  Returns (input li pad, output li rects)."""
    x0 = dx + um(0.26)
    n = D.strip(c, "n", x0, [wn, wn], [y, "VGND", y])
    p = D.strip(c, "p", x0, [wp, wp], [y, "VPWR", y])
    for k in (0, 1):
        gate_column(c, n, p, k)
    D.poly(c, n.gate_x[0] - HALF_L, Y_A - D.POLY_PAD_H // 2, n.gate_x[1] + HALF_L, Y_A + D.POLY_PAD_H // 2)
    pad = D.poly_contact(c, dx + T.pin_x(1), Y_A)
    D.to_rail(c, n.region_li[1], "n")
    D.to_rail(c, p.region_li[1], "p")
    yx = dx + T.pin_x(3)
    sn = D.li(c, n.region_li[0].x0, Y_NSTRAP, yx + H, Y_NSTRAP + D.LICON)
    sp = D.li(c, p.region_li[0].x0, Y_PSTRAP, yx + H, Y_PSTRAP + D.LICON)
    cols = []
    for k in (0, 2):
        r = n.region_li[k]
        cols.append(D.li(c, r.x0, r.y0, r.x1, Y_NSTRAP + D.LICON))
        r = p.region_li[k]
        cols.append(D.li(c, r.x0, Y_PSTRAP, r.x1, r.y1))
    bar = D.li(c, yx - H, Y_NSTRAP, yx + H, Y_PSTRAP + D.LICON)
    return pad, [bar, sn, sp] + cols


def stage_wide(c: Cell, x0: int, y: str, nf: int, wn: int, wp: int, out_col: int):
    """An inverter of nf fingers (wn / wp each) whose diffusion starts at x0: drains
    (net y) in the even regions, VGND/VPWR sources in the odd ones.  For devices too wide
    for stage_2x's fixed straps (p diffusion below Y_PSTRAP + li.3), the y straps sit
    li.3 from the source columns' li: the n strap above the VGND columns' tops, the p
    strap below the VPWR columns' bottoms, and between them a zone where the input
    contact sits on a poly bar joining the gates (over the first gate).  The output
    bar is on pin column out_col, from the n strap to the p strap.  Returns
    (input li pad, output li rects (bar first), the input zone's centre y)."""
    nets_n = [y if k % 2 == 0 else "VGND" for k in range(nf + 1)]
    nets_p = [y if k % 2 == 0 else "VPWR" for k in range(nf + 1)]
    n = D.strip(c, "n", x0, [wn] * nf, nets_n)
    p = D.strip(c, "p", x0, [wp] * nf, nets_p)
    for k in range(nf):
        gate_column(c, n, p, k)
    src = range(1, nf + 1, 2)
    for k in src:
        D.to_rail(c, n.region_li[k], "n")
        D.to_rail(c, p.region_li[k], "p")
    sp3 = rule("li.3")
    yn0 = max(n.region_li[k].y1 for k in src) + sp3          # n strap: [yn0, yn0 + LICON]
    yp1 = min(p.region_li[k].y0 for k in src) - sp3          # p strap: [yp1 - LICON, yp1]
    zlo, zhi = yn0 + D.LICON + sp3, yp1 - D.LICON - sp3      # the input contact's li
    ya = (zlo + zhi) // 2
    pad = D.poly_contact(c, n.gate_x[0], ya)
    if pad.y0 < zlo or pad.y1 > zhi:
        raise GeometryError(f"stage_wide: no room for the input contact between the straps "
                            f"(wn {wn * 0.005:.3f} um, wp {wp * 0.005:.3f} um)")
    D.poly(c, n.gate_x[0] - HALF_L, ya - D.POLY_PAD_H // 2, n.gate_x[-1] + HALF_L, ya + D.POLY_PAD_H // 2)
    yx = T.pin_x(out_col)
    if yx - H < pad.x1 + sp3:
        raise GeometryError(f"stage_wide: output column {out_col} is not clear of the input contact")
    sn = D.li(c, n.region_li[0].x0, yn0, yx + H, yn0 + D.LICON)
    spp = D.li(c, p.region_li[0].x0, yp1 - D.LICON, yx + H, yp1)
    cols = []
    for k in range(0, nf + 1, 2):
        r = n.region_li[k]
        cols.append(D.li(c, r.x0, r.y0, r.x1, yn0 + D.LICON))
        r = p.region_li[k]
        cols.append(D.li(c, r.x0, yp1 - D.LICON, r.x1, r.y1))
    bar = D.li(c, yx - H, yn0, yx + H, yp1)
    return pad, [bar, sn, spp] + cols, ya


def centred(bar: Rect) -> Rect:
    """The largest sub-rectangle of a vertical li1 bar centred on a pin-grid track."""
    cy = (bar.y0 + bar.y1) // 2
    j = round((cy - T.PIN_Y0) / T.PIN_PY)
    ty = T.pin_y(j)
    hh = min(ty - bar.y0, bar.y1 - ty)
    return Rect("li1", bar.x0, ty - hh, bar.x1, ty + hh)


def output_pin(c: Cell, name: str, rects: list[Rect]) -> None:
    c.add_pin(name, centred(rects[0]))
    c.add_port_shapes(name, rects)


def inv_1() -> Cell:
    c = Cell("ixant12__inv_1", 3 * T.SITE_W, T.ROW_H)
    D.frame(c)
    pad, out = stage_1x(c, 0, "A", "Y")
    D.pin_bar(c, "A", 1, 5, 1.0, extra=[pad])
    output_pin(c, "Y", out)
    return c


def inv_2() -> Cell:
    c = Cell("ixant12__inv_2", 4 * T.SITE_W, T.ROW_H)
    D.frame(c)
    pad, out = stage_2x(c, 0, "A", "Y")
    D.pin_bar(c, "A", 1, 5, 1.0, extra=[pad])
    output_pin(c, "Y", out)
    return c


SPECS = [
    CellSpec("ixant12__inv_1", inv_1, ["A"], ["Y"], {"Y": "!A"}, cdl="inv.cdl",
             kit_cell="sky130_fd_sc_hd__inv_1", description="inverter, 1x"),
    CellSpec("ixant12__inv_2", inv_2, ["A"], ["Y"], {"Y": "!A"}, cdl="inv.cdl",
             kit_cell="sky130_fd_sc_hd__inv_2", description="inverter, 2x"),
]
