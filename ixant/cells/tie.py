"""Tie cells.  ixant12__tiehi_1: an NMOS diode (gate = drain = n1) holds n1 near
VGND and turns on the PMOS that drives HI; no gate sits on a rail.
ixant12__tielo_1 is the dual: a PMOS diode holds n1 near VPWR, the NMOS drives LO."""
from __future__ import annotations

from ..geom import Cell, um
from .. import draw as D
from ..tech import rule
from .. import template as T
from .inv import H, WN, WP, Y_A, gate_column, output_pin
from .spec import CellSpec


def _tie(hi: bool) -> Cell:
    name = "HI" if hi else "LO"
    c = Cell(f"ixant12__tie{name.lower()}_1", 3 * T.SITE_W, T.ROW_H)
    D.frame(c)
    x0 = um(0.33)
    n = D.strip(c, "n", x0, [WN], ["VGND", "n1" if hi else name])
    p = D.strip(c, "p", x0, [WP], ["VPWR", name if hi else "n1"])
    gate_column(c, n, p)
    g = n.gate_x[0]
    pad = D.poly_contact(c, g, Y_A)
    D.to_rail(c, n.region_li[0], "n")
    D.to_rail(c, p.region_li[0], "p")
    diode, out = (n.region_li[1], p.region_li[1]) if hi else (p.region_li[1], n.region_li[1])
    # diode: drain column -> gate pad on the pin track
    D.li(c, diode.x0, min(diode.y0, pad.y0), diode.x1, max(diode.y1, pad.y1))
    D.li(c, pad.x0, pad.y0, diode.x1, pad.y1)          # full pad height: no li notch
    # output: drain -> bar on pin column 2, kept li.3 away from the diode net
    ox = T.pin_x(2)
    strap = D.li(c, out.x0, out.y0, ox + H, out.y1)
    keep = Y_A + T.TRACK + H + rule("li.3") if hi else Y_A - T.TRACK - H - rule("li.3")
    bar = D.li(c, ox - H, min(keep, strap.y0), ox + H, max(keep, strap.y1))
    output_pin(c, name, [bar, strap, out])
    return c


def tiehi_1() -> Cell:
    return _tie(True)


def tielo_1() -> Cell:
    return _tie(False)


SPECS = [
    CellSpec("ixant12__tiehi_1", tiehi_1, [], ["HI"], {"HI": "1'b1"}, cdl="tie.cdl",
             kit_cell="sky130_fd_sc_hd__conb_1", description="tie high"),
    CellSpec("ixant12__tielo_1", tielo_1, [], ["LO"], {"LO": "1'b0"}, cdl="tie.cdl",
             kit_cell="sky130_fd_sc_hd__conb_1", description="tie low"),
]
