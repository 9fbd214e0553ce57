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
  G1           N3 (bb) | N0 (CLK) | NI (CLK)  over  P0 (CLK) | PI (CLK):
               precharge, foot, regeneration and the CLKB inverter; CLK pin.
               eq4nf: NF3 (CLK), N3's own foot, in N0's place; the node g3
               between N3 and NF3 is left uncontacted (the pairs go to VGND).
               eq4nf thus keeps eq4's floorplan: 30 sites, 31 transistors.
  G2           N4 (CLK) | N2 (bn) | M (NODE_1, L 1.0)  over  PC (CLKB) | P2 (bn) |
               PLD (CLKB, L 0.5): the clocked output stage, whose Y strap is the
               Y pin, and the ratioed detector (PLD load against M) driving b.
               The bottom Y contact sits difftap.3 right of G1 and steps to the
               pin column in the band; N2/P2 and the pads of bn, NODE_1 (on M)
               and b share one npc.
  strip B      R1 (b) | R2 (bn), NMOS and PMOS, the PMOS at the bottom of the
               nwell: the restoring inverters b -> bn -> bb.  b reaches R1 on
               poly under the bn strap, bn reaches R2 on li over R1's gate.
  G3           (keeper cell only) PL (VGND, L 1.5) and PK (bb), pfet_01v8_hvt,
               in a strip above strip B's right end, lowered for its hvtp.
met1 jumpers (LEF OBS): NODE_1 from G1 along the top down to M's pad (and on
to the keeper), bn from strip B to the N2/P2 pad, bb from strip B along the
bottom to N3's pad (and on to PK's pad)."""
from __future__ import annotations

from ..geom import Cell, GeometryError, Label, Rect, rect_c, um
from .. import draw as D
from ..tech import rule
from .. import template as T
from .spec import CellSpec

H = D.LICON // 2                 # half a licon (0.085 um)
HL = um(0.075)                   # half the minimum gate length
GAP = rule("licon.11")           # diffusion licon to gate (0.055)
C_OFF = HL + GAP + H             # gate centre to the centre of a contact beside it (0.215)
END = rule("licon.5c")           # diffusion end enclosure of licon (0.06)
ENC = rule("licon.5a")           # diffusion enclosure of licon (0.04)

# li1 buses: F along the bottom, NODE_1 along the top, each li.3 off its rail
F_BUS = (D.LI_LO, D.LI_LO + rule("li.1"))                  # 0.255 .. 0.425
N_BUS = (D.LI_HI - rule("li.1"), D.LI_HI)                  # 3.655 .. 3.825
# contacts that must clear a bus: li from licon - li.5 stays li.3 off the bus
LOW_C = F_BUS[1] + rule("li.3") + rule("li.5") - ENC       # lowest diffusion y for a licon span (0.635)
HIGH_C = N_BUS[0] - rule("li.3") - rule("li.5") + ENC      # highest (3.445)

# sizes (um), from bench/cmp (README_cmp.md; stage "pn" of bench/cmp/cmpschem.py)
W_NB, W_PB = 0.65, 0.84          # data-block NMOS / PMOS
W_P0, W_N0 = 1.26, 1.0
W_N3 = 0.65
W_NI, W_PI = 0.42, 0.42
W_PLD, L_PLD = 0.42, 0.5         # detector load PLD (gate CLKB)
W_M, L_M = 0.42, 1.0             # detector M (gate NODE_1)
W_RN, W_RP = 0.42, 0.42          # restoring inverters b -> bn -> bb
W_N4, W_N2, W_PC, W_P2 = 0.65, 0.65, 1.0, 1.0
W_PK, L_PL = 0.42, 1.5           # keeper switch PK, keeper limiter PL (eq4k)
W_NF3 = W_N3                     # N3's own foot NF3 (gate CLK), eq4nf only: sized as N3

Y_PIN = T.pin_y(5)               # 1.87: input pads and pins
Y_BJ = um(1.52)                  # N3 gate pad (licon.14 clear of N0's diffusion)
Y_BJM = um(0.90)                 # bb jumper (met1), below the pins
Y_BJL = um(1.285)                # bb jumper's mcon under the N3 pad (beside its licon)
Y_CLKBAR = (um(1.35), um(1.50))  # CLK poly bar G1 -> N4
Y_PC = um(2.45)                  # PC gate pad / CLKB poly; PLD's CLKB pad; keeper pads
Y_TOPJ = um(3.225)               # NODE_1 met1 jumper along the top (centre)
Y_BITJ = um(2.80)                # the bits' m2 jumpers (below Y_TOPJ by m1.2 at the G1 corner)
Y_NJ = um(1.40)                  # bn jumper (met1): m1.2 above the bb jumper's landings
Y_BNPAD = um(1.61)               # bn pad (N2/P2), its mcon on Y_NJ below the licon
Y_NPAD = um(1.72)                # NODE_1 pad on M's gate and b pad to R1
Y_NPADL = um(1.93)               # NODE_1 pad's mcon, above the licon, m1.2 above the bn jumper
Y_R2PAD = um(1.98)               # R2's bn pad (licon.9 below R2P's diffusion)
Y_YJOG = um(1.185)               # Y: the bottom contact's column steps right to the pin column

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
        cl, cr, cm = ga - OUT_C, gb + OUT_C, ga + C_OFF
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
    xs = [g[0] - C_OFF, (g[0] + g[1]) // 2, (g[1] + g[2]) // 2, (g[2] + g[3]) // 2, g[3] + C_OFF]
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
X_CLK = um(8.51)         # CLK pad / pin (grid column 18)
X_NDJ = um(0.25)         # NODE_1 jumper landing right of G1's NODE_1 licons
# G2 top strip [Y | PC CLKB | yp | P2 bn | VPWR | PLD CLKB | b]: PC's pad sits left of
# its gate (x_pc) and its li runs right to PLD, li.3 clear of the Y strap
X_Y = um(9.89)           # top Y contact = Y pin (grid column 21)
D3 = um(10.29)           # PC
D2 = um(10.65)           # P2 (bn)
C_VP = D2 + HL + GAP + H                                  # VPWR contact (P2 | PLD)
# G2 bottom strip [Y | N4 CLK | c | N2 bn | VGND | M NODE_1 | b], difftap.3 right of G1's
X_YN = X_CLKB + 2 * (H + END) + rule("difftap.3")         # bottom Y contact
D3N = X_YN + H + GAP + HL                                 # N4
D2N = D3N + 2 * HL + rule("poly.2")                       # N2 (c uncontacted between)
C_VN = D2N + HL + GAP + H                                 # VGND contact (N2 | M)
# N2 (0.65) to M (0.42): poly.7 of full-height diffusion beyond N2 after poly.4 off M
M_X0 = D2N + HL + max(2 * GAP + D.LICON, rule("poly.4") + rule("poly.7"))
X_B = M_X0 + um(L_M) + GAP + H                            # b strap (both b contacts)
PL_X1 = X_B - H - GAP                                     # PLD's right edge
X_PLPAD = PL_X1 - um(L_PLD) // 2                          # PLD's CLKB pad (gate centre)
X_NPAD = M_X0 + um(L_M) // 2                              # NODE_1 pad (M's gate centre)
# strip B, the restoring inverters [bn | R1 b | rail | R2 bn | bb], both rows
X_BN = X_B + 2 * (H + END) + rule("difftap.3")            # bn strap
R1 = X_BN + H + GAP + HL
C_RB = R1 + HL + GAP + H                                  # VGND / VPWR contacts
R2 = C_RB + H + GAP + HL
X_BB = R2 + 2 * H + rule("li.3")                          # bb strap: li.3 right of R2's pad li
# strip B's PMOS sit at the bottom of the nwell, so that eq4k's keeper (lower
# than the row top, for its hvtp) can start above strip B's right end
R_PTOP = T.PD_BOT_MIN + um(W_RP)
_P = dict(X_ND=X_ND, C_N3=C_N3, C_0=C_0, C_1=C_1, X_CLKB=X_CLKB, X_CLKBPAD=X_CLKBPAD, X_CLK=X_CLK,
          X_Y=X_Y, D3=D3, D2=D2, C_VP=C_VP, X_YN=X_YN, D3N=D3N, D2N=D2N, C_VN=C_VN, M_X0=M_X0, X_B=X_B,
          PL_X1=PL_X1, X_PLPAD=X_PLPAD, X_NPAD=X_NPAD, X_BN=X_BN, R1=R1, C_RB=C_RB, R2=R2, X_BB=X_BB)


def _at(o: int):
    """The G1/G2 positions shifted left by o."""
    return {k: v - o for k, v in _P.items()}


def g1(c: Cell, foot: bool, o: int = 0) -> None:
    p = _at(o)
    X_ND, C_N3, C_0, C_1, X_CLKB, X_CLKBPAD, X_CLK = (p[k] for k in (
        "X_ND", "C_N3", "C_0", "C_1", "X_CLKB", "X_CLKBPAD", "X_CLK"))
    # bottom: [NODE | N3 bb | F | N0 CLK | VGND | NI CLK | CLKB]; without the foot
    # (eq4nf) [NODE | N3 bb | g3 | NF3 CLK | VGND | NI CLK | CLKB]: N3's own foot NF3
    # in N0's place, g3 uncontacted (the pairs go to VGND, not to g3)
    xl = X_ND - H - END
    cn = {0: (X_ND, *inner("n", W_N3)), 2: (C_0 + C_OFF, *full("n", W_NI)), 3: (X_CLKB, *full("n", W_NI))}
    if foot:
        cn[1] = (C_N3 + C_OFF, *full("n", W_N3))
    w_0 = W_N0 if foot else W_NF3
    nb = dev_strip(c, "n", xl, X_CLKB + H + END,
                   [(C_N3, um(W_N3), 2 * HL), (C_0, um(w_0), 2 * HL), (C_1, um(W_NI), 2 * HL)], cn)
    if foot:
        li(c, nb[1].x0, F_BUS[0], nb[1].x1, nb[1].y1)                  # F to the bus
    D.to_rail(c, nb[2], "n")
    clkb_n = nb[3]
    column(c, C_0, w_0, W_P0)
    # top: [NODE | P0 CLK | VPWR | PI CLK | CLKB]
    pb = dev_strip(c, "p", xl, X_CLKB + H + END,
                   [(C_0, um(W_P0), 2 * HL), (C_1, um(W_PI), 2 * HL)],
                   {0: (X_ND, *full("p", W_P0)), 1: (C_0 + C_OFF, *full("p", W_PI)),
                    2: (X_CLKB, *full("p", W_PI))})
    column(c, C_1, W_NI, W_PI)
    li(c, pb[0].x0, pb[0].y0, pb[0].x1, N_BUS[1])                      # NODE_1 to the bus
    D.to_rail(c, pb[1], "p")
    li(c, X_ND - H, nb[0].y0, X_ND + H, pb[0].y1)                      # NODE_1 strap
    li(c, X_CLKB - H, clkb_n.y0, X_CLKB + H, pb[2].y1)                 # CLKB strap
    # N3 gate (bb): stub up to its pad; the bb jumper lands there
    vpoly(c, C_N3, _yspan("n", um(W_N3))[1], Y_BJ)
    pad(c, C_N3, Y_BJ)
    li(c, C_N3 - H, Y_BJL - H, C_N3 + H, Y_BJ)                         # landing below the licon
    npc_box(c, C_N3, Y_BJ, X_CLK, T.pin_y(4))                          # one npc with the CLK pad (npc.2)
    # CLK: bar joining both columns and running on to N4; pad and pin
    hpoly(c, *Y_CLKBAR, C_0 - HL, p["D3N"] + HL)
    pk = pad(c, X_CLK, T.pin_y(4))                                     # on the bar (no poly notch)
    pin(c, "CLK", X_CLK, T.pin_y(4), T.TRACK, [pk])
    # CLKB: contact right of the strap, poly under the Y strap to PC
    pp = pad(c, X_CLKBPAD, Y_PC)
    li(c, X_CLKB - H, pp.y0, pp.x1, pp.y1)                             # full pad height: no notch


def g2(c: Cell, o: int = 0) -> None:
    """Clocked output stage and ratioed detector; the Y pin."""
    p = _at(o)
    X_Y, D3, D2, C_VP, X_YN, D3N, D2N, C_VN, M_X0, X_B, PL_X1, X_PLPAD, X_NPAD, X_CLKBPAD = (p[k] for k in (
        "X_Y", "D3", "D2", "C_VP", "X_YN", "D3N", "D2N", "C_VN", "M_X0", "X_B", "PL_X1", "X_PLPAD", "X_NPAD",
        "X_CLKBPAD"))
    xr = X_B + H + END
    # bottom: [Y | N4 CLK | c | N2 bn | VGND | M NODE_1 (L 1.0) | b]
    nb = dev_strip(c, "n", X_YN - H - END, xr,
                   [(D3N, um(W_N4), 2 * HL), (D2N, um(W_N2), 2 * HL), (M_X0 + um(L_M) // 2, um(W_M), um(L_M))],
                   {0: (X_YN, *full("n", W_N4)), 2: (C_VN, *full("n", W_M)), 3: (X_B, *full("n", W_M))})
    # top: [Y | PC CLKB | yp | P2 bn | VPWR | PLD CLKB (L 0.5) | b]
    pb = dev_strip(c, "p", X_Y - H - END, xr,
                   [(D3, um(W_PC), 2 * HL), (D2, um(W_P2), 2 * HL), (PL_X1 - um(L_PLD) // 2, um(W_PLD), um(L_PLD))],
                   {0: (X_Y, *full("p", W_PC)), 2: (C_VP, *full("p", W_P2)), 3: (X_B, *full("p", W_PLD))})
    D.to_rail(c, nb[2], "n")
    D.to_rail(c, pb[2], "p")
    # Y: bottom contact's column up to the jog, across to the pin column, up to the top contact
    y_lo = vli(c, X_YN, nb[0].y0, Y_YJOG + H)
    y_jog = hli(c, Y_YJOG, X_YN - H, X_Y + H)
    y_hi = vli(c, X_Y, Y_YJOG - H, pb[0].y1)
    pin(c, "Y", X_Y, Y_PIN, T.TRACK, [y_lo, y_jog, y_hi])
    li(c, X_B - H, nb[3].y0, X_B + H, pb[3].y1)                        # b strap
    # N4 gate up to the CLK bar; PC gate down to the CLKB poly
    vpoly(c, D3N, full("n", W_N4)[1], Y_CLKBAR[1])
    vpoly(c, D3, Y_PC - HL, full("p", W_PC)[0])
    hpoly(c, Y_PC - HL, Y_PC + HL, X_CLKBPAD, D3 + HL)
    # CLKB on to PLD: contact beside PC's gate, li over P2's column to PLD's pad
    x_pc = D3 - um(0.06)
    pad(c, x_pc, Y_PC)
    hli(c, Y_PC, x_pc - H, X_PLPAD + H)
    vpoly(c, X_PLPAD, Y_PC, full("p", W_PLD)[0])
    pad(c, X_PLPAD, Y_PC)
    npc_box(c, x_pc, Y_PC, X_PLPAD, Y_PC)
    # bn: N2's gate up, P2's gate down, joined at the pad beside P2's column; the
    # bn jumper lands below the licon
    vpoly(c, D2N, full("n", W_N2)[1], Y_BNPAD)
    vpoly(c, D2, Y_BNPAD, full("p", W_P2)[0])
    hpoly(c, Y_BNPAD - D.POLY_PAD_H // 2, Y_BNPAD + D.POLY_PAD_H // 2, D2N - HL, D2)   # pad height: no notch
    pn = pad(c, D2, Y_BNPAD)
    li(c, D2 - H, Y_NJ - H, D2 + H, pn.y1)
    # NODE_1: M's gate up to its pad; the NODE_1 jumper lands above the licon
    vpoly(c, X_NPAD, full("n", W_M)[1], Y_NPAD)
    pm = pad(c, X_NPAD, Y_NPAD)
    li(c, X_NPAD - H, pm.y0, X_NPAD + H, Y_NPADL + H)
    # one npc over the bn, NODE_1 and b pads (b's pad: strip_b)
    npc_box(c, D2, Y_BNPAD, X_B, Y_NPAD)


def strip_b(c: Cell, o: int = 0) -> None:
    """The restoring inverters: R1 (b -> bn), R2 (bn -> bb); PMOS low in the nwell."""
    p = _at(o)
    X_B, X_BN, R1, C_RB, R2, X_BB = (p[k] for k in ("X_B", "X_BN", "R1", "C_RB", "R2", "X_BB"))
    xl, xr = X_BN - H - END, X_BB + H + END
    wn, wp = um(W_RN), um(W_RP)
    yp = (R_PTOP - wp, R_PTOP)
    nb = dev_strip(c, "n", xl, xr, [(R1, wn, 2 * HL), (R2, wn, 2 * HL)],
                   {0: (X_BN, *full("n", W_RN)), 1: (C_RB, *full("n", W_RN)), 2: (X_BB, *full("n", W_RN))})
    pb = dev_strip(c, "p", xl, xr, [(R1, wp, 2 * HL), (R2, wp, 2 * HL)],
                   {0: (X_BN, *yp), 1: (C_RB, *yp), 2: (X_BB, *yp)}, ytop=R_PTOP)
    D.to_rail(c, nb[1], "n")
    D.to_rail(c, pb[1], "p")
    li(c, X_BN - H, nb[0].y0, X_BN + H, pb[0].y1)                      # bn strap
    li(c, X_BB - H, nb[2].y0, X_BB + H, pb[2].y1)                      # bb strap
    for g in (R1, R2):
        vpoly(c, g, full("n", W_RN)[1], yp[0] - rule("poly.8"))
    # b: pad on the b strap, poly under the bn strap to R1's column
    pad(c, X_B, Y_NPAD)
    hpoly(c, Y_NPAD - HL, Y_NPAD + HL, X_B, R1 + HL)
    # bn: li from the bn strap over R1's column to R2's pad
    pad(c, R2, Y_R2PAD)
    hli(c, Y_R2PAD, X_BN - H, R2 + H)


def jumpers(c: Cell, o: int = 0, node_to: tuple[int, int] | None = None, bb_to: int | None = None) -> None:
    """met1: bb from strip B to N3's pad (and on to the keeper's PK pad), bn from strip B
    to the N2/P2 pad, NODE_1 from G1 along the top down to M's pad (and on to the keeper)."""
    p = _at(o)
    X_ND, C_N3, D2, X_NPAD, X_BN, X_BB = (p[k] for k in ("X_ND", "C_N3", "D2", "X_NPAD", "X_BN", "X_BB"))
    m1_path(c, [(C_N3, Y_BJL), (C_N3, Y_BJM), (bb_to if bb_to is not None else X_BB, Y_BJM)])
    if bb_to is not None:
        m1_landing(c, X_BB, Y_BJM)
    m1_path(c, [(D2, Y_NJ), (X_BN, Y_NJ)])
    xs = X_ND + X_NDJ
    li(c, X_ND - H, Y_TOPJ - H, xs + H, Y_TOPJ + H)
    m1_path(c, [(xs, Y_TOPJ), (X_NPAD, Y_TOPJ), (X_NPAD, Y_NPADL)])
    if node_to is not None:          # on to the keeper's NODE_1 contact
        m1_path(c, [(X_NPAD, Y_TOPJ), (node_to[0], Y_TOPJ), node_to], land=(False, True))


def buses(c: Cell, f_taps: list[int], n_taps: list[int], foot: bool, o: int = 0) -> None:
    X_ND, C_N3 = _P["X_ND"] - o, _P["C_N3"] - o
    if foot:
        li(c, min(f_taps) - H, F_BUS[0], C_N3 + C_OFF + H, F_BUS[1])
    li(c, min(n_taps) - H, N_BUS[0], X_ND + H, N_BUS[1])


HVTP_IN = rule("hvtp.2")         # the keeper's hvtp stays this far inside the cell on every side
HVTP_GROW = rule("hvtp.4")       # hvtp around an hvt gate, as Magic writes it
KEEP_TOP = T.ROW_H - HVTP_IN - HVTP_GROW     # keeper strip's top (3.52)
KEEP_Y0 = KEEP_TOP - um(W_PK)


def keeper(c: Cell, o: int = 0) -> tuple[tuple[int, int], int, int]:
    """G3 (eq4k): [VPWR | PL VGND (L 1.5) | k | PK bb | NODE_1], both pfet_01v8_hvt, in
    the top strip right of strip B: above strip B's PMOS (difftap.3 apart in y), the hvt
    gates 2 x hvtp.4 right of R2P's gate (Magic checks hvtp.4 gate to gate).  The strip
    sits low enough that its hvtp stays hvtp.2 inside the cell: no neighbour's hvtp can
    come closer than hvtp.2.  Returns the NODE_1 landing, PK's pad x (bb jumper) and the
    right edge of the hvtp."""
    if KEEP_Y0 - R_PTOP < rule("difftap.3"):
        raise GeometryError("keeper strip too close above strip B's PMOS")
    R2 = _P["R2"] - o
    lpl, w = um(L_PL), um(W_PK)
    g_l = R2 + HL + 2 * HVTP_GROW + lpl // 2
    x_v = g_l - lpl // 2 - GAP - H
    g_k = g_l + lpl // 2 + rule("poly.2") + HL
    x_n = g_k + HL + GAP + H
    pb = dev_strip(c, "p", x_v - H - END, x_n + H + END, [(g_l, w, lpl), (g_k, w, 2 * HL)],
                   {0: (x_v, KEEP_Y0, KEEP_TOP), 2: (x_n, KEEP_Y0, KEEP_TOP)}, ytop=KEEP_TOP)
    D.to_rail(c, pb[0], "p")
    hv = Rect("hvtp", g_l - lpl // 2 - HVTP_GROW, KEEP_Y0 - HVTP_GROW, g_k + HL + HVTP_GROW, KEEP_TOP + HVTP_GROW)
    c.add(hv)
    # NODE_1: landing below the contact's licon
    y_nl = pb[2].y0 + rule("li.5") - ENC - H             # mcon 0.04 below the licon, as the other landings
    li(c, x_n - H, y_nl - H, x_n + H, pb[2].y1)
    # PK gate (bb): stub down to its pad; li down to the bb jumper
    vpoly(c, g_k, KEEP_Y0 - rule("poly.8"), Y_PC)
    pad(c, g_k, Y_PC)
    vli(c, g_k, Y_BJM - H, Y_PC)
    # PL gate to VGND: stub, pad, li down to the rail
    vpoly(c, g_l, KEEP_Y0 - rule("poly.8"), Y_PC)
    pk = pad(c, g_l, Y_PC)
    vli(c, g_l, 0, pk.y1)
    return (x_n, y_nl), g_k, hv.x1


# --------------------------------------------------------------------------- cells
SITES = {"eq4": 30, "eq4nf": 30, "eq4k": 35, "mutual4": 23}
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
    strip_b(c, o)
    p = _at(o)
    right = p["X_BB"] + H + END + T.EDGE_DIFF
    if kind == "eq4k":
        node_to, bb_to, hv_x1 = keeper(c, o)
        jumpers(c, o, node_to, bb_to)
        right = max(right, node_to[0] + H + END + T.EDGE_DIFF, hv_x1 + HVTP_IN)
    else:
        jumpers(c, o)
    if right > c.width:
        raise GeometryError(f"{c.name}: needs {-(-right // T.SITE_W)} sites, has {c.width // T.SITE_W}")
    # internal net names (GDS text only, not pins): readable extracted netlists
    # for the benches (v(x.NODE_1), v(x.b), v(x.bn), v(x.bb))
    for name, k in (("NODE_1", "X_ND"), ("b", "X_B"), ("bn", "X_BN"), ("bb", "X_BB"), ("CLKB", "X_CLKB")):
        c.labels.append(Label("li1", p[k], um(2.0), name))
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
         "while CLK is low. Inputs must settle 400 ps before CLK rises (the precharge must "
         "recharge NODE_1 and the pairs' middle nodes after the last input change) and stay "
         "stable until CLK falls (any transient inequality in evaluation discharges NODE_1 "
         "for good); with the clock edges of an ixant12__buf_2 clock net they may change from "
         "the CLK 50 % falling point on (measured hold: -100 ps at ff, -200 ps elsewhere).")
_NF = ("Y is evaluated while CLK is high (Y = 1 when the inputs differ) and held while CLK is "
       "low. No ground switch: while CLK is low every pair must be equal (A<i> == B<i>, e.g. "
       "both 0 from same-phase precharged logic), otherwise the pair shorts the precharge "
       "device; the inputs take their values after CLK rises, each pair's two inputs together "
       "(a transient inequality discharges NODE_1 for good), and return to the equal state "
       "after CLK falls, from its 50 % point on with buf_2 clock edges.")
_NOKEEP = (" No keeper: during a long evaluation only NODE_1's capacitance holds an equal "
           "result; at ff 100 C it stayed above the detector's trip for the 400 ns simulated "
           "with CLK stopped high (reports/cmp_margins.md, 4b).")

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
                   "stays correct for > 400 ns of CLK high at ff 100 C (reports/cmp_margins.md, 4b)."),
    CellSpec("ixant12__mutual4_1", mutual4_1, [f"D{i}" for i in range(4)], ["Y"], {"Y": _MU_FN},
             cdl="cmp.cdl", clock="CLK", eval_edge="rise",
             description="dynamic 4-bit mutual comparator (paper Fig. 1(f)), Y = 1 unless all D equal",
             usage=_HOLD + _NOKEEP),
]
