"""Dynamic 4-bit comparators after the paper's Fig. 1(d) (equality) and 1(f)
(mutual), with a clocked output stage.  Topology, sizes and the measurements
behind them: ixant/cells/README_cmp.md; device list: cdl/cmp.cdl.

Floorplan (x grows to the right):
  data block   per bit (equality): two gate columns A<i>, B<i>, each one NMOS
               (bottom strip) and one PMOS (top strip).  Bottom [m1 A F B m2],
               top [m2 A NODE_1 B m1]: the pair NA+PB joins at m1, NB+PA at m2.
               m1 crosses on li1 in the middle band, m2 on a short met1 jumper.
               NODE_1 runs on an li1 bus along the top, F (the foot node) on an
               li1 bus along the bottom; the inner contacts keep clear of both.
               Mutual: columns D0..D3, top [N D0 X D1 N D2 X D3 N] (PMOS),
               bottom [F D0 X D1 F D2 X D3 F] (NMOS), X joined on li1.
  G1           N3 (b) | N0 (CLK) | NI (CLK)  over  P0 (CLK) | PI (CLK):
               precharge, foot, and the CLKB inverter; CLK pin.
  G2           N4 (CLK) | N2 (NODE_1) | NR (CLKB)  over  PC (CLKB) | P2 | P3:
               the clocked output stage and the detector; Y pin.
  G3           (keeper cell only) PK (b) and the long current limiter PL.
  OUT          buf_1's devices (two static inverters, ixant/cells/buf.py) from the
               clocked stage's node yi to the Y pin: Y moves only once yi crosses
               the first inverter's threshold (README_cmp.md, section 3).
Two met1 jumpers join NODE_1 and b between G1 and G2, a third yi to OUT (LEF OBS)."""
from __future__ import annotations

from ..geom import Cell, GeometryError, Label, Rect, rect_c, um
from .. import draw as D
from ..tech import rule
from .. import template as T
from .buf import BUF_1_SITES, buf_1_body
from .spec import CellSpec

H = D.LICON // 2                 # half a licon (0.085 um)
HL = um(0.075)                   # half the minimum gate length
GAP = rule("licon.11")           # diffusion licon to gate (0.055)
END = rule("licon.5c")           # diffusion end enclosure of licon (0.06)
ENC = rule("licon.5a")           # diffusion enclosure of licon (0.04)

# li1 buses: F along the bottom, NODE_1 along the top, each li.3 off its rail
F_BUS = (D.LI_LO, D.LI_LO + rule("li.1"))                  # 0.255 .. 0.425
N_BUS = (D.LI_HI - rule("li.1"), D.LI_HI)                  # 3.655 .. 3.825
# contacts that must clear a bus: li from licon - li.5 stays li.3 off the bus
LOW_C = F_BUS[1] + rule("li.3") + rule("li.5") - ENC       # lowest diffusion y for a licon span (0.635)
HIGH_C = N_BUS[0] - rule("li.3") - rule("li.5") + ENC      # highest (3.445)

# sizes (um), from bench/cmp (README_cmp.md)
W_NB, W_PB = 0.65, 0.84          # data-block NMOS / PMOS
W_P0, W_N0 = 1.26, 1.0
W_N3 = 0.65
W_NI, W_PI = 0.42, 0.42
W_NR, W_P3 = 0.42, 0.5
W_N4, W_N2, W_PC, W_P2 = 0.65, 0.65, 1.0, 1.0
W_PK, L_PL = 0.42, 1.5

Y_PIN = T.pin_y(5)               # 1.87: input pads and pins
Y_BJ = um(1.52)                  # N3 gate pad (licon.14 clear of N0's diffusion)
Y_BJM = um(0.90)                 # b jumper (met1), below the pins
Y_BJL = um(1.285)                # b jumper's mcon under the N3 pad (beside its licon)
Y_NPAD = um(1.875)               # NODE_1 pad on P2's column
Y_NPADL = um(2.085)              # its mcon, above the licon
Y_CLKBAR = (um(1.35), um(1.50))  # CLK poly bar G1 -> N4
Y_PC = um(2.45)                  # PC gate pad / CLKB poly
Y_NJ = (um(2.45), um(2.60))      # NODE_1 poly jog P2 -> P3
Y_TOPJ = um(3.225)               # NODE_1 met1 jumper along the top (centre)
Y_BITJ = um(2.80)                # the bits' m2 jumpers (below Y_TOPJ by m1.2 at the G1 corner)
Y_YIJ = um(1.62)                 # yi jumper (met1) to the output buffer: li.3 above buf_1's n1 strap


# --------------------------------------------------------------------------- helpers
def _yspan(kind: str, w: int, ytop: int | None = None) -> tuple[int, int]:
    if kind == "n":
        return (T.ND_BOT, T.ND_BOT + w)
    top = T.PD_TOP if ytop is None else ytop
    return (top - w, top)


def dev_strip(c: Cell, kind: str, x_left: int, x_right: int, gates: list[tuple[int, int, int]],
              contacts: dict[int, tuple[int, int, int]], ytop: int | None = None) -> dict[int, Rect]:
    """A diffusion strip at explicit positions.  gates: (centre x, W, L) left to
    right; region i lies left of gate i (regions 0..n).  contacts: region ->
    (licon centre x, y0, y1), y0..y1 the diffusion span the licons may use.
    Unequal neighbouring widths: the region takes the lower height over its
    whole length and the taller height kept poly.4 off the narrower gate.
    Returns region -> li1 strap over its licons."""
    n = len(gates)
    edges = [x_left]
    for gx, _, l in gates:
        edges += [gx - l // 2, gx + l // 2]
    edges.append(x_right)
    for i in range(len(edges) - 1):
        if edges[i + 1] <= edges[i]:
            raise GeometryError(f"strip at {x_left}: gates overlap or leave the strip")
    for k, (gx, w, l) in enumerate(gates):
        if w < rule("difftap.2") or w % 2 or l < rule("poly.1a"):
            raise GeometryError(f"gate {k} of strip at {x_left}: W {w} L {l} DBU")
        y0, y1 = _yspan(kind, w, ytop)
        c.add(Rect("diff", gx - l // 2, y0, gx + l // 2, y1),
              Rect("poly", gx - l // 2, y0 - rule("poly.8"), gx + l // 2, y1 + rule("poly.8")))
    for i in range(n + 1):
        xa, xb = edges[2 * i], edges[2 * i + 1]
        nb = [gates[j][1] for j in (i - 1, i) if 0 <= j < n]
        y0, y1 = _yspan(kind, min(nb), ytop)
        c.add(Rect("diff", xa, y0, xb, y1))
        if max(nb) > min(nb):
            if i > 0 and gates[i - 1][1] < max(nb):
                xa += rule("poly.4")
            if i < n and gates[i][1] < max(nb):
                xb -= rule("poly.4")
            y0, y1 = _yspan(kind, max(nb), ytop)
            c.add(Rect("diff", xa, y0, xb, y1))
    out = {}
    for i, (cx, ya, yb) in contacts.items():
        xa, xb = edges[2 * i], edges[2 * i + 1]
        lo = xa + (END if i == 0 else GAP)
        hi = xb - (END if i == n else GAP)
        if cx - H < lo or cx + H > hi:
            raise GeometryError(f"contact {i} of strip at {x_left} breaks licon.11/licon.5c")
        out[i] = D.diff_contacts(c, cx, ya, yb)
    return out


def full(kind: str, w: float) -> tuple[int, int]:
    """Licon span over the whole diffusion, kept li.3 off the li1 rail (as draw.strip)."""
    y0, y1 = _yspan(kind, um(w))
    return max(y0, D.LI_LO + rule("li.5") - ENC), min(y1, D.LI_HI - rule("li.5") + ENC)


def inner(kind: str, w: float) -> tuple[int, int]:
    """Licon span of a contact that must clear the bus on the strip's rail side."""
    y0, y1 = _yspan(kind, um(w))
    return (max(y0, LOW_C), y1) if kind == "n" else (y0, min(y1, HIGH_C))


def li(c: Cell, x0: int, y0: int, x1: int, y1: int) -> Rect:
    return D.li(c, x0, y0, x1, y1)


def vli(c: Cell, x: int, y0: int, y1: int) -> Rect:
    """Vertical li1 bar 0.17 wide centred on x."""
    return D.li(c, x - H, min(y0, y1), x + H, max(y0, y1))


def hli(c: Cell, y: int, x0: int, x1: int) -> Rect:
    return D.li(c, min(x0, x1), y - H, max(x0, x1), y + H)


def pad(c: Cell, x: int, y: int) -> Rect:
    return D.poly_contact(c, x, y)


def m1_landing(c: Cell, x: int, y: int) -> Rect:
    """mcon at (x, y) with its met1 (m1.4 / m1.5 enclosure: 0.03 in x, 0.06 in y)."""
    D.mcon(c, x, y)
    r = rect_c("met1", x, y, D.MCON + 2 * rule("m1.4"), D.MCON + 2 * rule("m1.5"))
    c.add(r)
    return r


def m1(c: Cell, x0: int, y0: int, x1: int, y1: int) -> Rect:
    r = Rect("met1", min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    c.add(r)
    return r


def m1_path(c: Cell, pts: list[tuple[int, int]], land: tuple[bool, bool] = (True, True)) -> None:
    """met1 jumper through mcon landings at the end points (0.23 um wide)."""
    w = D.MCON + 2 * rule("m1.4")
    for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
        if xa != xb and ya != yb:
            raise GeometryError("met1 jumper segments must be Manhattan")
        c.add(Rect("met1", min(xa, xb) - w // 2, min(ya, yb) - w // 2, max(xa, xb) + w // 2, max(ya, yb) + w // 2))
    if land[0]:
        m1_landing(c, *pts[0])
    if land[1]:
        m1_landing(c, *pts[-1])


def vpoly(c: Cell, x: int, y0: int, y1: int, l: int = 2 * HL) -> Rect:
    return D.poly(c, x - l // 2, min(y0, y1), x + l // 2, max(y0, y1))


def hpoly(c: Cell, y0: int, y1: int, x0: int, x1: int) -> Rect:
    return D.poly(c, min(x0, x1), y0, max(x0, x1), y1)


def npc_bridge(c: Cell, x0: int, x1: int, y: int) -> None:
    """One npc rectangle over neighbouring poly contacts at height y (npc.2)."""
    e = H + rule("licon.15")
    c.add(Rect("npc", x0 - e, y - e, x1 + e, y + e))


def npc_box(c: Cell, xa: int, ya: int, xb: int, yb: int) -> None:
    """One npc rectangle over two poly contacts (centres a, b): npc.2 cannot
    be met between them, so they share one npc shape."""
    e = H + rule("licon.15")
    c.add(Rect("npc", min(xa, xb) - e, min(ya, yb) - e, max(xa, xb) + e, max(ya, yb) + e))


def column(c: Cell, x: int, wn: float, wp: float) -> None:
    """Poly joining the n gate and the p gate of one column through the band."""
    vpoly(c, x, full("n", wn)[1], full("p", wp)[0])


# --------------------------------------------------------------------------- data blocks
BIT_PITCH = um(1.84)
GA0 = um(0.72)                    # first A column; A pad / pin at GA0 - 0.03 (grid column 1)
OUT_C = um(0.37)                  # outer contact offset from its gate (clears the pad li1)
PAD_SHIFT = um(0.03)


def eq_bits(c: Cell, foot: bool) -> tuple[list[int], list[int]]:
    """Four equality bits.  Returns the x of the F and NODE_1 contacts (bus taps)."""
    f_taps, n_taps = [], []
    y_mh = (um(1.095), um(1.265))              # m1 crossing, li.3 above the inner contacts
    for i in range(4):
        ga = GA0 + i * BIT_PITCH
        gb = ga + um(0.43)
        cl, cr, cm = ga - OUT_C, gb + OUT_C, ga + um(0.215)
        xl, xr = cl - H - END, cr + H + END
        wn, wp = um(W_NB), um(W_PB)
        nb = dev_strip(c, "n", xl, xr, [(ga, wn, 2 * HL), (gb, wn, 2 * HL)],
                       {0: (cl, *inner("n", W_NB)), 1: (cm, *full("n", W_NB)), 2: (cr, *inner("n", W_NB))})
        pb = dev_strip(c, "p", xl, xr, [(ga, wp, 2 * HL), (gb, wp, 2 * HL)],
                       {0: (cl, *inner("p", W_PB)), 1: (cm, *full("p", W_PB)), 2: (cr, *inner("p", W_PB))})
        column(c, ga, W_NB, W_PB)
        column(c, gb, W_NB, W_PB)
        # F (bottom middle) to the bus or the rail; NODE_1 (top middle) to the bus
        if foot:
            li(c, nb[1].x0, F_BUS[0], nb[1].x1, nb[1].y1)
        else:
            D.to_rail(c, nb[1], "n")
        li(c, pb[1].x0, pb[1].y0, pb[1].x1, N_BUS[1])
        f_taps.append(cm)
        n_taps.append(cm)
        # m1: bottom-left -> crossing -> top-right
        li(c, nb[0].x0, nb[0].y0, nb[0].x1, y_mh[1])
        li(c, cl - H, y_mh[0], cr + H, y_mh[1])
        li(c, pb[2].x0, y_mh[0], pb[2].x1, pb[2].y1)
        # m2: bottom-right -> met1 -> top-left.  The mcons sit beside / below the
        # diffusion licons, never on them (a .mag tile holds one contact type).
        ym = (nb[2].y0 + nb[2].y1) // 2
        xm = cr + um(0.20)
        li(c, cr - H, nb[2].y0, xm + H, nb[2].y1)
        li(c, cl - H, Y_BITJ - H, cl + H, pb[0].y1)
        m1_path(c, [(xm, ym), (xm, Y_BITJ), (cl, Y_BITJ)])
        # A / B pads, side by side, one npc
        pa = pad(c, ga - PAD_SHIFT, Y_PIN)
        pbp = pad(c, gb + PAD_SHIFT, Y_PIN)
        npc_bridge(c, ga - PAD_SHIFT, gb + PAD_SHIFT, Y_PIN)
        pin(c, f"A{i}", ga - PAD_SHIFT, Y_PIN, T.TRACK, [pa])
        pin(c, f"B{i}", gb, Y_PIN, T.TRACK, [pbp])
    return f_taps, n_taps


PIN_W = um(0.18)     # li.1 + one grid step: the LEF width stays >= 0.17 in any float arithmetic


def pin(c: Cell, name: str, x: int, y: int, half: int, extra: list[Rect] = ()) -> Rect:
    """A signal pin: vertical li1 bar PIN_W wide centred on the grid point (x, y)."""
    _grid_i(x)
    if (y - T.PIN_Y0) % T.PIN_PY:
        raise GeometryError(f"pin {name}: y = {y * 0.005:.3f} um is not on the pin grid")
    bar = Rect("li1", x - PIN_W // 2, y - half, x + PIN_W // 2, y + half)
    c.add_pin(name, bar)
    c.add_port_shapes(name, list(extra))
    return bar


def _grid_i(x: int) -> int:
    i, r = divmod(x - T.PIN_X0, T.PIN_PX)
    if r:
        raise GeometryError(f"x = {x * 0.005:.3f} um is not on the pin grid")
    return i


def mutual_block(c: Cell) -> tuple[list[int], list[int]]:
    """D0..D3: top [N D0 X D1 N D2 X D3 N], bottom [F D0 X D1 F D2 X D3 F]."""
    wn, wp = um(W_NB), um(W_PB)
    # columns: pairs around an X region (contacts OUT_C off each gate)
    g = [um(0.69), um(1.61), um(2.53), um(3.45)]           # grid columns 1, 3, 5, 7
    xs = [g[0] - um(0.215), (g[0] + g[1]) // 2, (g[1] + g[2]) // 2, (g[2] + g[3]) // 2, g[3] + um(0.215)]
    xl, xr = xs[0] - H - END, xs[-1] + H + END
    gates_n = [(gx, wn, 2 * HL) for gx in g]
    gates_p = [(gx, wp, 2 * HL) for gx in g]
    cn = {0: (xs[0], *full("n", W_NB)), 1: (xs[1], *inner("n", W_NB)), 2: (xs[2], *full("n", W_NB)),
          3: (xs[3], *inner("n", W_NB)), 4: (xs[4], *full("n", W_NB))}
    cp = {0: (xs[0], *full("p", W_PB)), 1: (xs[1], *inner("p", W_PB)), 2: (xs[2], *full("p", W_PB)),
          3: (xs[3], *inner("p", W_PB)), 4: (xs[4], *full("p", W_PB))}
    nb = dev_strip(c, "n", xl, xr, gates_n, cn)
    pb = dev_strip(c, "p", xl, xr, gates_p, cp)
    for gx in g:
        column(c, gx, W_NB, W_PB)
    for k in (0, 2, 4):
        li(c, nb[k].x0, F_BUS[0], nb[k].x1, nb[k].y1)
        li(c, pb[k].x0, pb[k].y0, pb[k].x1, N_BUS[1])
    y_x = (um(1.095), um(1.265))
    for k in (1, 3):
        li(c, nb[k].x0, nb[k].y0, nb[k].x1, pb[k].y1)          # X strap
    li(c, xs[1] - H, y_x[0], xs[3] + H, y_x[1])                # X1 -- X2
    for k, gx in enumerate(g):
        p = pad(c, gx, Y_PIN)
        pin(c, f"D{k}", gx, Y_PIN, T.TRACK, [p])
    return [xs[0], xs[2], xs[4]], [xs[0], xs[2], xs[4]]


# --------------------------------------------------------------------------- G1 / G2 / G3
# G1/G2 positions for the equality cells; the mutual cell shifts them left by
# whole sites (pins stay on the grid)
X_ND = um(7.60)          # NODE_1 contact of G1 (both strips)
C_N3 = um(7.97)
C_0 = um(8.45)           # N0 / P0 (CLK)
C_1 = um(8.93)           # NI / PI (CLK)
X_CLKB = um(9.145)       # CLKB strap
X_CLKBPAD = um(9.35)     # CLKB poly contact (0.21 poly clear of the NI/PI column)
X_Y = um(9.89)           # Y strap = Y pin (grid column 21)
D3 = um(10.29)           # N4 / PC
D2 = um(10.65)           # N2 / P2 (NODE_1)
D1 = um(11.21)           # NR / P3
X_B = um(11.58)          # b strap
X_CLK = um(8.51)         # CLK pad / pin (grid column 18)
X_NDJ = um(0.25)         # NODE_1 jumper landing right of G1's NODE_1 licons
_P = dict(X_ND=X_ND, C_N3=C_N3, C_0=C_0, C_1=C_1, X_CLKB=X_CLKB, X_CLKBPAD=X_CLKBPAD, X_Y=X_Y,
          D3=D3, D2=D2, D1=D1, X_B=X_B, X_CLK=X_CLK)


def g1(c: Cell, foot: bool, o: int = 0) -> None:
    X_ND, C_N3, C_0, C_1, X_CLKB, X_CLKBPAD, X_CLK, D3 = (v - o for v in (
        _P["X_ND"], _P["C_N3"], _P["C_0"], _P["C_1"], _P["X_CLKB"], _P["X_CLKBPAD"], _P["X_CLK"], _P["D3"]))
    # bottom: [NODE | N3 b | F | N0 CLK | VGND | NI CLK | CLKB]  (no N0 without the foot)
    xl = X_ND - H - END
    if foot:
        nb = dev_strip(c, "n", xl, X_CLKB + H + END,
                       [(C_N3, um(W_N3), 2 * HL), (C_0, um(W_N0), 2 * HL), (C_1, um(W_NI), 2 * HL)],
                       {0: (X_ND, *inner("n", W_N3)), 1: (C_N3 + um(0.215), *full("n", W_N3)),
                        2: (C_0 + um(0.215), *full("n", W_NI)), 3: (X_CLKB, *full("n", W_NI))})
        li(c, nb[1].x0, F_BUS[0], nb[1].x1, nb[1].y1)                  # F to the bus
        D.to_rail(c, nb[2], "n")
        clkb_n = nb[3]
        column(c, C_0, W_N0, W_P0)
    else:
        nb = dev_strip(c, "n", xl, X_CLKB + H + END,
                       [(C_N3, um(W_N3), 2 * HL), (C_1, um(W_NI), 2 * HL)],
                       {0: (X_ND, *inner("n", W_N3)), 1: (C_N3 + um(0.215), *full("n", W_NI)),
                        2: (X_CLKB, *full("n", W_NI))})
        D.to_rail(c, nb[1], "n")
        clkb_n = nb[2]
        vpoly(c, C_0, Y_CLKBAR[0], full("p", W_P0)[0])                 # P0 gate down to the CLK bar
    # top: [NODE | P0 CLK | VPWR | PI CLK | CLKB]
    pb = dev_strip(c, "p", xl, X_CLKB + H + END,
                   [(C_0, um(W_P0), 2 * HL), (C_1, um(W_PI), 2 * HL)],
                   {0: (X_ND, *full("p", W_P0)), 1: (C_0 + um(0.215), *full("p", W_PI)),
                    2: (X_CLKB, *full("p", W_PI))})
    column(c, C_1, W_NI, W_PI)
    li(c, pb[0].x0, pb[0].y0, pb[0].x1, N_BUS[1])                      # NODE_1 to the bus
    D.to_rail(c, pb[1], "p")
    li(c, X_ND - H, nb[0].y0, X_ND + H, pb[0].y1)                      # NODE_1 strap
    li(c, X_CLKB - H, clkb_n.y0, X_CLKB + H, pb[2].y1)                 # CLKB strap
    # N3 gate (b): stub up to its pad; the b jumper lands there
    vpoly(c, C_N3, _yspan("n", um(W_N3))[1], Y_BJ)
    pad(c, C_N3, Y_BJ)
    li(c, C_N3 - H, Y_BJL - H, C_N3 + H, Y_BJ)                         # landing below the licon
    npc_box(c, C_N3, Y_BJ, X_CLK, T.pin_y(4))                          # one npc with the CLK pad (npc.2)
    # CLK: bar joining both columns and running on to N4; pad and pin
    hpoly(c, *Y_CLKBAR, C_0 - HL, D3 + HL)
    p = pad(c, X_CLK, T.pin_y(4))                                      # on the bar (no poly notch)
    pin(c, "CLK", X_CLK, T.pin_y(4), T.TRACK, [p])
    # CLKB: contact right of the strap, poly under the Y strap to PC
    pp = pad(c, X_CLKBPAD, Y_PC)
    li(c, X_CLKB - H, pp.y0, pp.x1, pp.y1)                             # full pad height: no notch


def g2(c: Cell, o: int = 0) -> None:
    X_Y, D3, D2, D1, X_B, X_CLKBPAD = (v - o for v in (
        _P["X_Y"], _P["D3"], _P["D2"], _P["D1"], _P["X_B"], _P["X_CLKBPAD"]))
    # bottom: [Y | N4 CLK | c | N2 NODE | VGND | NR CLKB | b]
    xl, xr = X_Y - H - END, X_B + H + END
    nb = dev_strip(c, "n", xl, xr, [(D3, um(W_N4), 2 * HL), (D2, um(W_N2), 2 * HL), (D1, um(W_NR), 2 * HL)],
                   {0: (X_Y, *full("n", W_N4)), 2: (D2 + um(0.215), *full("n", W_NR)),
                    3: (X_B, *full("n", W_NR))})
    # top: [Y | PC CLKB | yp | P2 NODE | VPWR | P3 NODE | b]
    pb = dev_strip(c, "p", xl, xr, [(D3, um(W_PC), 2 * HL), (D2, um(W_P2), 2 * HL), (D1, um(W_P3), 2 * HL)],
                   {0: (X_Y, *full("p", W_PC)), 2: (D2 + um(0.215), *full("p", W_P3)),
                    3: (X_B, *full("p", W_P3))})
    D.to_rail(c, nb[2], "n")
    D.to_rail(c, pb[2], "p")
    li(c, X_Y - H, nb[0].y0, X_Y + H, pb[0].y1)                        # yi strap
    li(c, X_B - H, nb[3].y0, X_B + H, pb[3].y1)                        # b strap
    column(c, D2, W_N2, W_P2)
    # N4 gate up to the CLK bar; PC gate down to the CLKB poly
    vpoly(c, D3, full("n", W_N4)[1], Y_CLKBAR[1])
    vpoly(c, D3, Y_PC - um(0.075), full("p", W_PC)[0])
    hpoly(c, Y_PC - um(0.075), Y_PC + um(0.075), X_CLKBPAD, D3 + HL)
    # CLKB on to NR: contact beside PC's gate, li over P2's column, down D1
    x_pc = D3 - um(0.06)
    pad(c, x_pc, Y_PC)
    hli(c, Y_PC, x_pc - H, D1 + H)
    # NR pad: poly.4 clear of N2's taller diffusion beside it, licon.14 above NR
    y_nr = max(_yspan("n", um(W_NR))[1], _yspan("n", um(W_N2))[1]) + rule("licon.14") + H
    vli(c, D1, y_nr - H - rule("li.5"), Y_PC + H)
    vpoly(c, D1, full("n", W_NR)[1], y_nr)
    pad(c, D1, y_nr)
    # NODE_1: P2's column to P3's gate (jog), pad for the met1 jumper
    hpoly(c, *Y_NJ, D2 - HL, D1 + HL)
    vpoly(c, D1, Y_NJ[0], full("p", W_P3)[0])
    pn = pad(c, D2, Y_NPAD)
    li(c, D2 - H, pn.y0, D2 + H, Y_NPADL + H)                          # landing above the licon
    npc_box(c, x_pc, Y_PC, D2, Y_NPAD)                              # one npc with PC's pad (npc.2)


def out_buffer(c: Cell, x_diff: int, o: int = 0) -> None:
    """buf_1's body on the first site whose diffusion keeps difftap.3 from x_diff
    (the right edge of the diffusion left of it), yi (the clocked stage's strap)
    jumped to its input on met1, Y on its output bar."""
    ox = -(-(x_diff + rule("difftap.3") - um(0.33)) // T.SITE_W) * T.SITE_W
    if ox + BUF_1_SITES * T.SITE_W > c.width:
        raise GeometryError(f"{c.name}: the output buffer needs {ox // T.SITE_W + BUF_1_SITES} sites, "
                            f"the cell has {c.width // T.SITE_W}")
    a, out = buf_1_body(c, ox)
    xa = (a.x0 + a.x1) // 2
    li(c, xa - H, Y_YIJ - H, xa + H, a.y1)                              # the pad's li down to the landing
    m1_path(c, [(_P["X_Y"] - o, Y_YIJ), (xa, Y_YIJ)])
    pin(c, "Y", out[0].x0 + H, Y_PIN, T.TRACK, out)


def jumpers(c: Cell, o: int = 0, node_to: int | None = None) -> None:
    X_ND, C_N3, D2, X_B = (v - o for v in (_P["X_ND"], _P["C_N3"], _P["D2"], _P["X_B"]))
    # b: N3 pad -> down -> along y = 0.90 -> b strap
    m1_path(c, [(C_N3, Y_BJL), (C_N3, Y_BJM), (X_B, Y_BJM)])
    # NODE_1: G1's NODE_1 contact (li1 stub right of its licons) -> along the
    # top -> down to the pad on P2's column
    xs = X_ND + X_NDJ
    li(c, X_ND - H, Y_TOPJ - H, xs + H, Y_TOPJ + H)
    m1_path(c, [(xs, Y_TOPJ), (D2, Y_TOPJ), (D2, Y_NPADL)])
    if node_to is not None:          # on to the keeper's NODE_1 contact
        m1_path(c, [(D2, Y_TOPJ), (node_to, Y_TOPJ), (node_to, Y_BITJ)], land=(False, True))


def buses(c: Cell, f_taps: list[int], n_taps: list[int], foot: bool, o: int = 0) -> None:
    X_ND, C_N3 = _P["X_ND"] - o, _P["C_N3"] - o
    if foot:
        li(c, min(f_taps) - H, F_BUS[0], C_N3 + um(0.215) + H, F_BUS[1])
    li(c, min(n_taps) - H, N_BUS[0], X_ND + H, N_BUS[1])


def _keeper_x(x_n: int) -> tuple[int, int, int]:
    """x of PK's gate, PL's gate and the VPWR contact, from the NODE_1 contact x_n."""
    g_k = x_n + H + GAP + HL
    lpl = um(L_PL)
    g_l = g_k + HL + rule("poly.2") + lpl // 2
    return g_k, g_l, g_l + lpl // 2 + GAP + H


def keeper_right(x_n: int) -> int:
    """Right edge of the keeper's diffusion."""
    return _keeper_x(x_n)[2] + H + END


def keeper(c: Cell) -> int:
    """G3: PK (gate b, NODE_1 -> k) and PL (gate VGND, L = 2 um, k -> VPWR),
    both pfet_01v8_hvt, in the top strip right of G2."""
    x_n = X_B + H + END + rule("difftap.3") + END + H
    g_k, g_l, x_v = _keeper_x(x_n)
    lpl = um(L_PL)
    w = um(W_PK)
    # the strip sits KEEP_DY below the row's PMOS top so that its hvtp (the gates
    # grown by hvtp.4's 0.18, as Magic writes it) stays hvtp.2 = 0.38 um inside
    # the cell on every side: no neighbour's hvtp can come closer than 0.38
    ytop = T.ROW_H - um(0.38) - um(0.18)
    y0 = ytop - w
    pb = dev_strip(c, "p", x_n - H - END, x_v + H + END, [(g_k, w, 2 * HL), (g_l, w, lpl)],
                   {0: (x_n, y0, ytop), 2: (x_v, y0, ytop)}, ytop=ytop)
    D.to_rail(c, pb[2], "p")
    li(c, x_n - H, Y_BITJ - H, x_n + H, pb[0].y1)                      # NODE_1 landing below the licon
    c.add(Rect("hvtp", g_k - HL - um(0.18), y0 - um(0.18), g_l + lpl // 2 + um(0.18), ytop + um(0.18)))
    # b: PK gate stub to a pad, li to the b strap
    vpoly(c, g_k, y0 - rule("poly.8"), um(2.3))
    pad(c, g_k, um(2.3))
    hli(c, um(2.3), X_B - H, g_k + H)
    # PL gate to VGND: stub, pad, li down to the rail
    vpoly(c, g_l, y0 - rule("poly.8"), um(2.45), l=um(0.15))
    pk = pad(c, g_l, um(2.45))
    vli(c, g_l, 0, pk.y1)
    return x_n


# --------------------------------------------------------------------------- cells
SITES = {"eq4": 30, "eq4nf": 30, "eq4k": 36, "mutual4": 23}
SHIFT = {"mutual4": 7 * T.SITE_W}


def _cell(kind: str) -> Cell:
    c = Cell(f"ixant12__{kind}_1", SITES[kind] * T.SITE_W, T.ROW_H)
    D.frame(c)
    foot = kind != "eq4nf"
    if kind == "mutual4":
        f_taps, n_taps = mutual_block(c)
    else:
        f_taps, n_taps = eq_bits(c, foot)
    o = SHIFT.get(kind, 0)
    buses(c, f_taps, n_taps, foot, o)
    g1(c, foot, o)
    g2(c, o)
    x_k = keeper(c) if kind == "eq4k" else None
    jumpers(c, o, x_k)
    out_buffer(c, keeper_right(x_k) if x_k is not None else _P["X_B"] - o + H + END, o)
    # internal net names (GDS text only, not pins): readable extracted netlists
    # for the benches (v(x.NODE_1), v(x.b))
    for name, x in (("NODE_1", _P["X_ND"]), ("b", _P["X_B"]), ("CLKB", _P["X_CLKB"]), ("yi", _P["X_Y"])):
        c.labels.append(Label("li1", x - o, um(2.0), name))
    return c


def eq4_1() -> Cell:
    return _cell("eq4")


def eq4nf_1() -> Cell:
    return _cell("eq4nf")


def eq4k_1() -> Cell:
    return _cell("eq4k")


def mutual4_1() -> Cell:
    return _cell("mutual4")


_EQ_IN = [f"{p}{i}" for i in range(4) for p in "AB"]
_EQ_FN = " | ".join(f"(A{i} ^ B{i})" for i in range(4))
_MU_FN = "(D0 ^ D1) | (D1 ^ D2) | (D2 ^ D3)"     # not all equal (Verilog and Python syntax)
_HOLD = ("Y is evaluated while CLK is high (Y = 1 when the inputs differ) and held "
         "while CLK is low. Inputs must settle 300 ps before CLK rises (the precharge must "
         "recharge NODE_1 and the pairs' middle nodes after the last input change) and stay "
         "stable until CLK falls (any transient inequality in evaluation discharges NODE_1 "
         "for good); with the clock edges of an ixant12__buf_2 clock net they may change from "
         "the CLK 50 % falling point on (measured hold: 0 ps at ff 100 C, -100 ps elsewhere).")
_SUPPLY = (" Supply: at ss -40 C the cells do not "
         "evaluate at 1.6 V (the pair PMOS cannot pull NODE_1 below VDD - |Vtp|); "
         "reports/cmp_margins.md gives the VDD from which each cell works there.")
_HOLD += _SUPPLY
_NF = ("Y is evaluated while CLK is high (Y = 1 when the inputs differ) and held while CLK is "
       "low. No ground switch: while CLK is low every pair must be equal (A<i> == B<i>, e.g. "
       "both 0 from same-phase precharged logic), otherwise the pair shorts the precharge "
       "device; the inputs take their values after CLK rises, each pair's two inputs together "
       "(a transient inequality discharges NODE_1 for good), and return to the equal state "
       "after CLK falls, from its 50 % point on with buf_2 clock edges." + _SUPPLY)
_NOKEEP = (" No keeper: at ff 100 C an equal evaluation turns into a false 'unequal' after "
           "~35 ns of CLK high (NODE_1 droops through the off pair devices), so CLK must not "
           "stay high longer than that (minimum clock ~14 MHz at 50 % duty).")

SPECS = [
    CellSpec("ixant12__eq4_1", eq4_1, _EQ_IN, ["Y"], {"Y": _EQ_FN}, cdl="cmp.cdl", clock="CLK", eval_edge="rise",
             description="dynamic 4-bit equality comparator (paper Fig. 1(d), ground switch N0), Y = A != B",
             usage=_HOLD + _NOKEEP),
    CellSpec("ixant12__eq4nf_1", eq4nf_1, _EQ_IN, ["Y"], {"Y": _EQ_FN}, cdl="cmp.cdl", clock="CLK", eval_edge="rise",
             rtz=True,
             description="dynamic 4-bit equality comparator without ground switch, Y = A != B",
             usage=_NF + _NOKEEP),
    CellSpec("ixant12__eq4k_1", eq4k_1, _EQ_IN, ["Y"], {"Y": _EQ_FN}, cdl="cmp.cdl", clock="CLK", eval_edge="rise",
             description="dynamic 4-bit equality comparator with ground switch and weak hvt keeper, Y = A != B",
             usage=_HOLD + " The keeper holds NODE_1 through a long evaluation: an equal evaluation "
                   "stays correct for > 200 ns of CLK high at ff 100 C (reports/cmp_margins.md, 4b)."),
    CellSpec("ixant12__mutual4_1", mutual4_1, [f"D{i}" for i in range(4)], ["Y"], {"Y": _MU_FN},
             cdl="cmp.cdl", clock="CLK", eval_edge="rise",
             description="dynamic 4-bit mutual comparator (paper Fig. 1(f)), Y = 1 unless all D equal",
             usage=_HOLD + _NOKEEP),
]
