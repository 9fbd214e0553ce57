"""Decoupling capacitors ixant12__decap_{4,8}: long-channel NMOS with its gate
on VPWR and PMOS with its gate on VGND; source/drain on the own rail.  Each
gate reaches the opposite rail through the other device's rail column."""
from __future__ import annotations

from ..geom import Cell, um
from ..tech import rule
from .. import draw as D
from .. import template as T
from .spec import CellSpec

W = um(1.0)                       # both devices
Y_NGC, Y_PGC = T.pin_y(4), T.pin_y(6)      # gate contact rows: 1.53 and 2.21 um


def decap(sites: int, fingers: int) -> Cell:
    c = Cell(f"ixant12__decap_{sites}", sites * T.SITE_W, T.ROW_H)
    D.frame(c)
    x0 = T.EDGE_DIFF
    fixed = 2 * (rule("licon.5c") + D.LICON) + (fingers - 1) * (D.LICON + 2 * rule("licon.11")) \
        + 2 * fingers * rule("licon.11")
    L = (c.width - 2 * T.EDGE_DIFF - fixed) // fingers
    L -= L % 2
    n = D.strip(c, "n", x0, [W] * fingers, ["VGND"] * (fingers + 1), [L] * fingers)
    p = D.strip(c, "p", x0, [W] * fingers, ["VPWR"] * (fingers + 1), [L] * fingers)
    for r in n.region_li:
        D.to_rail(c, r, "n")
    for r in p.region_li:
        D.to_rail(c, r, "p")
    h = D.LICON // 2
    npads, ppads = [], []
    for k in range(fingers):
        g = n.gate_x[k]
        npads.append(D.poly_contact(c, g, Y_NGC))
        D.poly(c, g - L // 2, n.gate_y[k][1], g + L // 2, Y_NGC)
        ppads.append(D.poly_contact(c, g, Y_PGC))
        D.poly(c, g - L // 2, Y_PGC, g + L // 2, p.gate_y[k][0])
    # NMOS gates -> VPWR via the leftmost p column; PMOS gates -> VGND via the rightmost n column
    pl, nr = p.region_li[0], n.region_li[-1]
    D.li(c, pl.x0, Y_NGC - h, npads[-1].x1, Y_NGC + h)
    D.li(c, pl.x0, Y_NGC - h, pl.x1, pl.y1)
    D.li(c, ppads[0].x0, Y_PGC - h, nr.x1, Y_PGC + h)
    D.li(c, nr.x0, nr.y0, nr.x1, Y_PGC + h)
    return c


SPECS = [
    CellSpec("ixant12__decap_4", lambda: decap(4, 1), lef_class="CORE SPACER", cdl="decap.cdl",
             kit_cell="sky130_fd_sc_hd__decap_4", description="decoupling capacitor, 4 sites"),
    CellSpec("ixant12__decap_8", lambda: decap(8, 2), lef_class="CORE SPACER", cdl="decap.cdl",
             kit_cell="sky130_fd_sc_hd__decap_8", description="decoupling capacitor, 8 sites"),
]
