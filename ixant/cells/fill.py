"""Fill cells ixant12__fill_{1,2,4,8}: rails, nwell (kept continuous along the
row so the n-tap reach passes through them), boundary; no devices."""
from __future__ import annotations

from ..geom import Cell
from .. import draw as D
from .. import template as T
from .spec import CellSpec


def fill(sites: int) -> Cell:
    c = Cell(f"ixant12__fill_{sites}", sites * T.SITE_W, T.ROW_H)
    D.frame(c, implants=False)
    return c


SPECS = [CellSpec(f"ixant12__fill_{n}", (lambda n=n: fill(n)), lef_class="CORE SPACER", cdl="fill.cdl",
                  kit_cell=f"sky130_fd_sc_hd__fill_{n}", description=f"fill, {n} site(s)")
         for n in (1, 2, 4, 8)]
