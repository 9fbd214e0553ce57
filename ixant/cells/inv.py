"""Static inverters: ixant12__inv_1 (one finger) and ixant12__inv_2 (two fingers,
drains outside, shared source in the middle)."""
from __future__ import annotations

from ..geom import Cell, um
from .. import draw as D
from .. import template as T
from .spec import CellSpec

WN, WP = um(0.65), um(1.0)      # one finger: NMOS / PMOS widths
Y_A = T.pin_y(5)                # input poly contact / pin track (1.87 um)
Y_NSTRAP = um(1.19)             # li1 strap joining n drains (middle band, below the pins)
Y_PSTRAP = um(2.38)             # li1 strap joining p drains (above the pins)
STRAP = D.LICON                 # strap height = li.1


def inv_1() -> Cell:
    c = Cell("ixant12__inv_1", 3 * T.SITE_W, T.ROW_H)
    D.frame(c)
    x0 = um(0.33)                                   # puts the gate on pin column 1
    n = D.strip(c, "n", x0, [WN], ["VGND", "Y"])
    p = D.strip(c, "p", x0, [WP], ["VPWR", "Y"])
    g = n.gate_x[0]
    D.poly(c, g - um(0.075), n.gate_y[0][1], g + um(0.075), p.gate_y[0][0])
    a = D.poly_contact(c, g, Y_A)
    D.to_rail(c, n.region_li[0], "n")
    D.to_rail(c, p.region_li[0], "p")
    yx = T.pin_x(2)
    dn, dp = n.region_li[1], p.region_li[1]
    sn = D.li(c, dn.x0, dn.y0, yx + D.LICON // 2, dn.y1)
    sp = D.li(c, dp.x0, dp.y0, yx + D.LICON // 2, dp.y1)
    D.pin_bar(c, "A", 1, 5, 1.0, extra=[a])
    bar = D.li(c, yx - D.LICON // 2, sn.y0, yx + D.LICON // 2, sp.y1)
    c.add_pin("Y", _centred(bar))
    c.add_port_shapes("Y", [sn, sp, bar])
    return c


def inv_2() -> Cell:
    c = Cell("ixant12__inv_2", 4 * T.SITE_W, T.ROW_H)
    D.frame(c)
    x0 = um(0.26)
    n = D.strip(c, "n", x0, [WN, WN], ["Y", "VGND", "Y"])
    p = D.strip(c, "p", x0, [WP, WP], ["Y", "VPWR", "Y"])
    for g in n.gate_x:
        D.poly(c, g - um(0.075), n.gate_y[0][1], g + um(0.075), p.gate_y[0][0])
    D.poly(c, n.gate_x[0] - um(0.075), Y_A - D.POLY_PAD_H // 2, n.gate_x[1] + um(0.075), Y_A + D.POLY_PAD_H // 2)
    a = D.poly_contact(c, T.pin_x(1), Y_A)
    D.to_rail(c, n.region_li[1], "n")
    D.to_rail(c, p.region_li[1], "p")
    yx = T.pin_x(3)
    h = D.LICON // 2
    sn = D.li(c, n.region_li[0].x0, Y_NSTRAP, yx + h, Y_NSTRAP + STRAP)
    sp = D.li(c, p.region_li[0].x0, Y_PSTRAP, yx + h, Y_PSTRAP + STRAP)
    cols = []
    for k in (0, 2):
        r = n.region_li[k]
        cols.append(D.li(c, r.x0, r.y0, r.x1, Y_NSTRAP + STRAP))
        r = p.region_li[k]
        cols.append(D.li(c, r.x0, Y_PSTRAP, r.x1, r.y1))
    D.pin_bar(c, "A", 1, 5, 1.0, extra=[a])
    bar = D.li(c, yx - h, Y_NSTRAP, yx + h, Y_PSTRAP + STRAP)
    c.add_pin("Y", _centred(bar))
    c.add_port_shapes("Y", [sn, sp] + cols)
    return c


def _centred(bar):
    """The largest sub-rectangle of a vertical li1 bar centred on a pin-grid track."""
    from ..geom import Rect
    cy = (bar.y0 + bar.y1) // 2
    j = round((cy - T.PIN_Y0) / T.PIN_PY)
    ty = T.pin_y(j)
    hh = min(ty - bar.y0, bar.y1 - ty)
    return Rect("li1", bar.x0, ty - hh, bar.x1, ty + hh)


SPECS = [
    CellSpec("ixant12__inv_1", inv_1, ["A"], ["Y"], {"Y": "!A"}, cdl="inv.cdl",
             kit_cell="sky130_fd_sc_hd__inv_1", description="inverter, 1x"),
    CellSpec("ixant12__inv_2", inv_2, ["A"], ["Y"], {"Y": "!A"}, cdl="inv.cdl",
             kit_cell="sky130_fd_sc_hd__inv_2", description="inverter, 2x"),
]
