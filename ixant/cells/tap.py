"""ixant12__tap_1: the only cell with well/substrate taps.  A contacted p-tap
under VGND and a contacted n-tap under VPWR, each tied to its rail by li1 and
mcons (metal-connected, as nwell.4 requires).  Placement spacing: README."""
from __future__ import annotations

from ..geom import Cell, Rect, um
from ..tech import rule, rule_area
from .. import draw as D
from .. import template as T
from .spec import CellSpec


def _tap_length() -> int:
    """Tap length along y: licon + licon.7 both ends, grown to the nsd/psd.10b min area."""
    l = D.LICON + 2 * rule("licon.7")
    while (l / 200) * (D.LICON / 200) < rule_area("psd.10b"):
        l += 2
    return l


def tap_1() -> Cell:
    c = Cell("ixant12__tap_1", T.SITE_W, T.ROW_H)
    D.frame(c, implants=False)
    cx, h = T.pin_x(0), D.LICON // 2
    L = _tap_length()
    e = rule("psd.5a")
    # implants start IMPLANT_Y_EXT inside the row edge (mirrored taps then sit
    # psd/nsd spacing apart); each tap sits psd.5a/nsd.5a inside its implant
    y_lo, y_hi = T.IMPLANT_Y_EXT, T.ROW_H - T.IMPLANT_Y_EXT
    pt = Rect("tap", cx - h, y_lo + e, cx + h, y_lo + e + L)
    nt = Rect("tap", cx - h, y_hi - e - L, cx + h, y_hi - e)
    c.add(pt, nt)
    c.add(Rect("psdm", 0, y_lo, c.width, pt.y1 + e), Rect("nsdm", 0, nt.y0 - e, c.width, y_hi))
    for t, kind in ((pt, "n"), (nt, "p")):
        ly = (t.y0 + t.y1) // 2
        c.add(Rect("licon1", cx - h, ly - h, cx + h, ly + h))
        if kind == "n":
            D.li(c, cx - h, 0, cx + h, ly + h + rule("li.5"))
        else:
            D.li(c, cx - h, ly - h - rule("li.5"), cx + h, c.height)
    return c


SPECS = [CellSpec("ixant12__tap_1", tap_1, lef_class="CORE WELLTAP", cdl="tap.cdl",
                  kit_cell="sky130_fd_sc_hd__tapvpwrvgnd_1",
                  description="substrate and nwell tap (VGND to p-substrate, VPWR to nwell)")]
