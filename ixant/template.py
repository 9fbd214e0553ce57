"""The ixant12 row template, stated once.  Every generator draws against it.

    12 tracks of 0.34 um -> row height 4.08 um; SITE ixant12 is 0.46 x 4.08 um.
    VGND rail on met1 centred on y = 0, VPWR on y = 4.08, each 0.48 um wide,
    with an li1 rail 0.17 um wide under each, stitched by mcons on the 0.46 grid.
    NMOS below, PMOS above one nwell edge (Y_NWELL) that every cell shares; the
    nsdm/psdm edge sits on the same height.  Signal pins are li1 bars centred on
    the pin grid: x = 0.23 + 0.46 i, y = 0.17 + 0.34 j.

Choice of Y_NWELL = 2.21 um: ANT cells carry more NMOS (N1..N4 + the N-block)
than PMOS (P1..P3), so the n half gets the larger share (ndiff may reach
Y_NWELL - difftap.9 = 1.87 um; pdiff may start at Y_NWELL + difftap.8 = 2.39 um).
"""
from __future__ import annotations

from .geom import um
from .tech import rule

TRACKS = 12
TRACK = um(0.34)
ROW_H = TRACKS * TRACK                    # 4.08 um
SITE_W = um(0.46)
SITE_NAME = "ixant12"

RAIL_W = um(0.48)                         # met1 VPWR / VGND
LI_RAIL_W = rule("li.1")                  # li1 rail under the met1 rail
PIN_X0, PIN_PX = um(0.23), SITE_W         # pin grid, x
PIN_Y0, PIN_PY = um(0.17), TRACK          # pin grid, y (= met1 horizontal tracks)

Y_NWELL = um(2.21)                        # nwell bottom edge = nsdm/psdm edge
Y_IMPLANT = Y_NWELL
NWELL_X_EXT = um(0.19)                    # nwell overhang past the left/right cell edges
# Logic cells' nsdm/psdm run half an implant spacing past the row edge into the
# mirrored neighbour row (same type there), so implants of cells in adjacent rows
# always overlap instead of touching at a corner.  The tap cell keeps its
# swapped implants this far *inside* its edges: 2 x 0.19 = nsd.2/psd spacing.
IMPLANT_Y_EXT = rule("nsd.2") // 2        # 0.19 um

# Diffusion keep-in bands.
# Diffusion keeps half the diff spacing (difftap.3) from a left/right cell edge,
# so any two abutted cells are legal.  Gate poly keeps half of poly.2 from the
# row edge, so a gate's endcap (poly.8) fixes where diffusion may start/end in y.
EDGE_DIFF = rule("difftap.3") // 2                  # 0.135 um
EDGE_POLY = (rule("poly.2") + 1) // 2               # 0.105 um
ND_BOT = EDGE_POLY + rule("poly.8")                 # 0.235 um
ND_TOP_MAX = Y_NWELL - rule("difftap.9")   # 1.87
PD_BOT_MIN = Y_NWELL + rule("difftap.8")   # 2.39
PD_TOP = ROW_H - ND_BOT                    # 3.845 (also >= difftap.8 inside the nwell top)
EDGE_LI = (rule("li.3") + 1) // 2          # li1 keeps 0.085 um from a cell edge


def pin_x(i: int) -> int:
    return PIN_X0 + i * PIN_PX


def pin_y(j: int) -> int:
    return PIN_Y0 + j * PIN_PY


def check_width(name: str, width: int) -> None:
    from .geom import GeometryError
    if width <= 0 or width % SITE_W:
        raise GeometryError(f"cell {name}: width {width} DBU is not a positive multiple of "
                            f"the {SITE_NAME} site width 0.46 um")
