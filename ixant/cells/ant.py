"""ANT (all-N-transistor) dynamic cells: the block of Fig. 1 of the ANT CLA paper
with an N-block per cell.  Topology, sizes and the reading of the paper:
README_ant.md; reference netlists: cdl/ant.cdl.

Layout (all cells): one NMOS row
    [VGND] N1(CLK) [nx] <N-block stack> [na] N3(nb, long) [VGND] N2(na) [nb] N4(CLK) [out]
and three PMOS groups: P1 (CLK) above N1 sharing its gate column, P3 (hvt) above
N3, P2 above N4.  Routing is li1 plus poly jumpers:
  * CLK: the N1/P1 poly column, a poly branch above the input pads to a
    poly->li1 contact, then li1 to N4's gate;
  * na: li1 from the na contact of the stack up to P1's drain and across to a
    pad on the P3/P2 gate poly; on the n side li1 to N2's gate pad;
  * nb: li1 from the N2/N4 node to a pad on N3's gate; N3's gate poly rises
    through the channel to P3's drain;
  * out: a vertical li1 bar joining N4's and P2's drains (the output pin).
"""
from __future__ import annotations

from dataclasses import dataclass

from ..geom import Cell, GeometryError, Label, Rect, um
from .. import draw as D
from ..tech import rule
from .. import template as T
from .spec import CellSpec

# ----------------------------------------------------------------- sizes (cdl/ant.cdl)
W_NB = um(1.26)            # N-block devices and N1
W_N24 = um(0.55)           # N2, N4
W_N24_MAJ3 = um(0.47)      # maj3: its single-path ONE (CIN.A through m2) is the slowest fall of a
# 2x output stage of antxor2_2 and antmaj3_2 (P2 as two fingers), sized for 5 ANT inputs + 10 fF
# (README_ant.md, "2x cells"): N2 0.76 um, the widest that keeps the na pad on N2's gate (licon.14);
# N4 1.26 um, the widest under the 2x stage's CLK pad (the nb diffusion steps up to it)
W_N2_ANT2, W_N4_ANT2 = um(0.76), um(1.26)
W_N3, L_N3 = um(0.42), um(1.0)
W_P1, W_P2, W_P3 = um(1.0), um(1.26), um(0.42)
# P2 at L = 0.17: its off-current at ff 100 C drops from 71 nA to 6 nA (W 1.26), the
# leak that lets a held 0 rise; on-current -4 % (ff) to -11 % (tt). README_ant.md.
L_P2 = um(0.17)

LIC = rule("licon.1")
H = LIC // 2
GAP = rule("licon.11")      # diffusion licon to gate
END = rule("licon.5c")      # diffusion enclosure of licon at a strip end
P4 = rule("poly.4")
P7 = rule("poly.7")
STEP = max(0, P4 + P7 - (LIC + 2 * GAP))
LI_W = rule("li.1")
LI_S = rule("li.3")
L_MIN = rule("poly.1a")


# ----------------------------------------------------------------- device rows
@dataclass
class Dev:
    net: str
    w: int
    l: int
    x0: int = 0
    y0: int = 0
    y1: int = 0

    @property
    def x1(self) -> int:
        return self.x0 + self.l

    @property
    def cx(self) -> int:
        return self.x0 + self.l // 2


@dataclass
class Reg:
    net: str
    x0: int = 0
    x1: int = 0
    cx: int | None = None
    li: Rect | None = None
    y0: int = 0          # diffusion extent of the short part
    y1: int = 0


def R(net, width=None, contact="full", cx=None, step=None):
    """A region; step: where its diffusion steps up to a wider right gate, from its left
    edge (default poly.4 from the narrower left gate)."""
    return ("r", net, width, contact, cx, step)


def G(net, w, l=L_MIN):
    return ("g", net, w, l)


def devrow(c: Cell, kind: str, x0: int, items: list) -> tuple[list[Dev], list[Reg]]:
    """A diffusion row of alternating regions and gates (R(...), G(...), ..., R(...)).
    Region contact: "full" (licon column over the shorter neighbour's height),
    (y0, y1) (absolute contact span) or None (uncontacted, default width poly.2).
    Region width: at least the licon rules' minimum; diffusion steps between gates
    of unequal width keep poly.4 from the narrower gate and poly.7 of full height
    beyond the wider one."""
    if kind not in ("n", "p"):
        raise GeometryError("row kind is 'n' or 'p'")
    regs_spec = items[0::2]
    gates_spec = items[1::2]
    if len(regs_spec) != len(gates_spec) + 1 or any(r[0] != "r" for r in regs_spec) or any(g[0] != "g" for g in gates_spec):
        raise GeometryError("a row alternates regions and gates, starting and ending with a region")
    span = (lambda w: (T.ND_BOT, T.ND_BOT + w)) if kind == "n" else (lambda w: (T.PD_TOP - w, T.PD_TOP))
    devs = [Dev(g[1], g[2], g[3]) for g in gates_spec]
    regs: list[Reg] = []
    x = x0
    for i, (_, net, width, contact, cx, _) in enumerate(regs_spec):
        left = devs[i - 1] if i > 0 else None
        right = devs[i] if i < len(devs) else None
        unequal = left is not None and right is not None and left.w != right.w
        if contact is None:
            wmin = rule("poly.2") if not unequal else P4 + P7
            w = max(wmin, width or 0)
            reg = Reg(net, x, x + w)
        else:
            lpad = (END if left is None else GAP) + (STEP if unequal and left.w < right.w else 0)
            rpad = (END if right is None else GAP) + (STEP if unequal and right.w < left.w else 0)
            w = max(lpad + LIC + rpad, width or 0, P4 + P7 if unequal else 0)
            reg = Reg(net, x, x + w)
            # a region that steps up to its right gate (step): its contacts in the tall part,
            # at the right (clear of what sits beside the narrower left gate)
            step = regs_spec[i][5]
            reg.cx = cx if cx is not None else (x + w - rpad - H if step else x + lpad + H)
            if reg.cx - H - (GAP if left else END) < reg.x0 or reg.cx + H + (GAP if right else END) > reg.x1:
                raise GeometryError(f"contact of region {net} at {reg.cx} breaks licon.11/licon.5c")
        regs.append(reg)
        x = reg.x1
        if right is not None:
            right.x0 = x
            x += right.l
    # diffusion
    tall = {}
    for i, reg in enumerate(regs):
        nb = [d for d in (devs[i - 1] if i > 0 else None, devs[i] if i < len(devs) else None) if d]
        lo = min(d.w for d in nb)
        reg.y0, reg.y1 = span(lo)
        c.add(Rect("diff", reg.x0, reg.y0, reg.x1, reg.y1))
        hi = max(d.w for d in nb)
        if hi > lo:
            xa, xb = reg.x0, reg.x1
            if i > 0 and devs[i - 1].w < hi:
                xa += regs_spec[i][5] or P4
            if i < len(devs) and devs[i].w < hi:
                xb -= P4
            c.add(Rect("diff", xa, *span(hi)[:1], xb, span(hi)[1]))
            tall[i] = (xa, xb, *span(hi))
    for d in devs:
        d.y0, d.y1 = span(d.w)
        c.add(Rect("diff", d.x0, d.y0, d.x1, d.y1))
        c.add(Rect("poly", d.x0, d.y0 - rule("poly.8"), d.x1, d.y1 + rule("poly.8")))
    # contacts
    for (_, net, _, contact, _, _), reg in zip(regs_spec, regs):
        if contact is None or contact == "manual":      # manual: licons placed by the caller
            continue
        if contact == "full":
            y0, y1 = reg.y0, reg.y1
            if net != D.RAIL_NET[kind]:
                y0 = max(y0, D.LI_LO + rule("li.5") - rule("licon.5a"))
                y1 = min(y1, D.LI_HI - rule("li.5") + rule("licon.5a"))
        else:
            y0, y1 = contact
            i = regs.index(reg)
            enc = rule("licon.5a")
            inside_short = reg.y0 <= y0 and y1 <= reg.y1
            t = tall.get(i)
            inside_tall = t is not None and t[0] <= reg.cx - H - enc and reg.cx + H + enc <= t[1] \
                and t[2] <= y0 and y1 <= t[3]
            if not (inside_short or inside_tall):
                raise GeometryError(f"contact span of region {net} ({y0}..{y1}) leaves its diffusion")
        reg.li = D.diff_contacts(c, reg.cx, y0, y1)
    return devs, regs


# ----------------------------------------------------------------- contacts and wires
def pcon(c: Cell, cx: int, cy: int, horizontal: bool = False) -> Rect:
    """Poly contact without li1: licon, poly pad (licon.8 / licon.8a) and npc.
    horizontal: the 0.08 poly enclosure along x instead of y.  Returns the licon."""
    e8, e8a = rule("licon.8"), rule("licon.8a")
    ex, ey = (e8a, e8) if horizontal else (e8, e8a)
    lic = Rect("licon1", cx - H, cy - H, cx + H, cy + H)
    c.add(lic, Rect("poly", cx - H - ex, cy - H - ey, cx + H + ex, cy + H + ey))
    en = rule("licon.15")
    c.add(Rect("npc", cx - H - en, cy - H - en, cx + H + en, cy + H + en))
    return lic


def hli(c: Cell, xa: int, xb: int, y: int, w: int = LI_W) -> Rect:
    """Horizontal li1 wire centred on y."""
    return D.li(c, min(xa, xb), y - w // 2, max(xa, xb), y + w // 2)


def vli(c: Cell, x: int, ya: int, yb: int, w: int = LI_W) -> Rect:
    """Vertical li1 wire centred on x."""
    return D.li(c, x - w // 2, min(ya, yb), x + w // 2, max(ya, yb))


def poly(c: Cell, x0, y0, x1, y1) -> Rect:
    return D.poly(c, x0, y0, x1, y1)


def label(c: Cell, r: Rect, text: str) -> None:
    """Name an internal li1 net (no pin): extracted netlists then carry it."""
    c.labels.append(Label("li1", (r.x0 + r.x1) // 2, (r.y0 + r.y1) // 2, text))


def npc_merge(c: Cell) -> None:
    """npc.2: npc shapes closer than the npc spacing are replaced by their
    bounding box (the input pad rows); the generators keep other npc apart."""
    sp = rule("npc.2")
    npcs = [r for r in c.rects if r.layer == "npc"]
    merged = True
    while merged:
        merged = False
        for i in range(len(npcs)):
            for j in range(i + 1, len(npcs)):
                a, b = npcs[i], npcs[j]
                dx = max(a.x0, b.x0) - min(a.x1, b.x1)
                dy = max(a.y0, b.y0) - min(a.y1, b.y1)
                if max(dx, dy) < sp:
                    u = Rect("npc", min(a.x0, b.x0), min(a.y0, b.y0), max(a.x1, b.x1), max(a.y1, b.y1))
                    npcs = [n for k, n in enumerate(npcs) if k not in (i, j)] + [u]
                    merged = True
                    break
            if merged:
                break
    c.rects = [r for r in c.rects if r.layer != "npc"] + npcs


PIN_HALF = T.TRACK // 2 + 1      # 0.175 um: a pin bar 0.35 um tall (>= one met1 track with margin)


def in_pin(c: Cell, name: str, i: int, j: int, extra: list[Rect], off: int = 0) -> Rect:
    """Input pin: a bar centred on pin-grid point (i, j), 0.35 um tall, widened by
    `off` on both sides to cover a pad that sits off the column."""
    hw = H + 1 + off            # 0.18 um wide at least: clear of li.1 by a grid step
    bar = Rect("li1", T.pin_x(i) - hw, T.pin_y(j) - PIN_HALF, T.pin_x(i) + hw, T.pin_y(j) + PIN_HALF)
    c.add_pin(name, bar)
    c.add_port_shapes(name, extra)
    return bar


def output_pin(c: Cell, name: str, x_i: int, col: Rect, j: int = 5, half: float = 1.5) -> None:
    """Output pin: a bar centred on pin column x_i, widened to cover the output's
    li1 column when that sits off the column."""
    cx = T.pin_x(x_i)
    off = max(0, abs((col.x0 + col.x1) // 2 - cx))
    hh = int(half * T.TRACK)
    bar = Rect("li1", cx - H - off, T.pin_y(j) - hh, cx + H + off, T.pin_y(j) + hh)
    c.add_pin(name, bar)
    c.add_port_shapes(name, [col])


# ----------------------------------------------------------------- the ANT cell generator
Y_LO, Y_HI = um(1.77), T.pin_y(6)        # input pad rows (staggered: pads at 0.48 pitch)
Y_BR = um(2.66)                          # CLK poly branch, above the input pads
Y_LINK = [um(0.36), um(0.70), um(1.04)]  # li1 links between stack regions (below the pin bars)
Y_TOP = um(3.5)                          # li1 links over the stack, in the empty nwell area
Y_NB, Y_NBP, Y_NA = um(0.93), um(3.0), um(1.27)
Y_CT, Y_CLK = um(2.36), um(2.25)         # CLK contact (its npc npc.2 below the nb pad's) and CLK li1
Y_X = um(3.0)
Y_X2, Y_CLK2 = um(2.66), um(1.80)        # 2x stage: output li1 below P2B's VPWR contacts; N4's CLK pad
DX_OUT = um(2.42)         # output contact x - N3 gate x0 (nb region W_NBREG wide)
W_NBREG = um(0.43)        # the nb region between N2 and N4
# with N4 wider than N2 (the 2x cells' output stage) the nb diffusion steps up to N4's width
# licon.14 from N2's na pad licon, and keeps poly.7 beyond N4: the region grows by NB_STEP_EXTRA
NB_STEP = H - L_MIN // 2 + rule("licon.14")
NB_STEP_EXTRA = NB_STEP + P7 - W_NBREG
OUT_OFF = um(0.05)                       # the output contact sits this far left of its pin column
W_NA_MIN = um(0.35)                      # na region left of N3: its contact 0.205 left of N3


def _out_items(out: str, na_w: int, na_contact, x3_rel: int, w_n24: int = W_N24, w_n4: int | None = None) -> list:
    """[na] N3 [VGND] N2 [nb] N4 [out]; the na contact 0.205 um left of N3."""
    nb, rout = R("nb", W_NBREG), R(out)
    if w_n4 and w_n4 > w_n24:       # nb steps up to N4 beyond licon.14 from N2's na pad licon;
        nb = R("nb", W_NBREG + NB_STEP_EXTRA, step=NB_STEP)
        rout = R(out, None, (T.ND_BOT, T.ND_BOT + w_n24))   # out's licons below the pads' npc (licon.4)
    return [R("na", na_w, na_contact, cx=x3_rel), G("nb", W_N3, L_N3), R("VGND", um(0.55)), G("na", w_n24),
            nb, G("CLK", w_n4 or w_n24), rout]


def _output_block(c: Cell, n: list, nr: list, out: str, sfx: str = "", clk_pin: bool = True,
                  x2: bool = False) -> dict:
    """Everything around the output devices (n: N3, N2, N4; nr: na, VGND, nb, out regions):
    P1 as two fingers [VPWR] P1 [na] P1 [VPWR] over the na contact, [nb] P3 [VPWR] P2
    [out] over N2/N4 with P3 high-Vt, the CLK contact and li1 to N4, nb and na routing,
    the output column and pin.  sfx: suffix of the internal net labels (na<sfx>,
    nb<sfx>); clk_pin False: the CLK li1 is no pin (the cell's CLK pin is elsewhere).
    x2: the 2x output stage: P2 as two fingers [VPWR] P2 [out] P2B [VPWR] (P2B over
    N4, its gate on the P3-P2 poly bar under the p diffusion), so N4's CLK pad moves
    down to Y_CLK2 (clear of the bar), the output joins P2's drain on Y_X2 below
    P2B's VPWR contacts, which keep to the upper part of its diffusion."""
    n3, n2, n4 = n
    rna, rvg, rnb, rx = nr
    x3 = n3.x0
    p, pr = devrow(c, "p", rna.cx - H - GAP - L_MIN - (GAP + LIC + END),
                   [R("VPWR"), G("CLK", W_P1), R("na"), G("CLK", W_P1), R("VPWR")])
    assert pr[1].cx == rna.cx
    # P2's gate starts flush with N2's (its extra length L_P2 - L_MIN goes right);
    # hvtp.4: P3's hvt gate 0.36 from P2's
    xp3 = n2.x0 - um(0.36) - L_MIN
    y_x = Y_X2 if x2 else Y_X
    items = [R("nb"), G("na", W_P3), R("VPWR", um(0.36)), G("na", W_P2, L_P2), R(out)]
    if x2:      # P2B's VPWR licons above the output li1 (li.3 + li.5 above it)
        items += [G("na", W_P2, L_P2), R("VPWR", None, (y_x + LI_W // 2 + LI_S + rule("li.5") - rule("licon.5a"),
                                                         T.PD_TOP))]
    q, qr = devrow(c, "p", xp3 - (END + LIC + GAP), items)
    p3, p2 = q[:2]
    rpnb, rpv, rpx = qr[:3]
    c.add(Rect("hvtp", p3.cx - um(0.19), T.PD_TOP - W_P3 - um(0.12), p3.cx + um(0.19), T.ROW_H - um(0.19)))
    D.to_rail(c, rvg.li, "n")
    for r in [pr[0], pr[2], rpv] + qr[3:]:
        D.to_rail(c, r.li, "p")
    poly(c, n2.x0, n2.y1, n2.x1, p2.y0)                 # na: N2 - P2 gate column
    poly(c, n2.x0, Y_NA, p2.x1, p2.y0)                  # as wide as P2's longer gate above the na pad
    # CLK: contact below the branch (pad-wide stub: no notch), li1 to N4's gate;
    # both P1 gates drop onto the branch
    x_ct = x3 + um(0.14)
    pcon(c, x_ct, Y_CT)
    poly(c, x_ct - H - rule("licon.8"), Y_CT, x_ct + H + rule("licon.8"), Y_BR + um(0.075))
    for g in p:
        poly(c, g.x0, Y_BR - um(0.075), g.x1, g.y0)
    x_n4 = n4.cx - um(0.125)                            # li1 clear of the output column
    y4 = Y_CLK2 if x2 else Y_CLK                        # N4's CLK pad
    pcon(c, x_n4, y4)
    poly(c, n4.x0, n4.y1, n4.x1, y4)
    poly(c, x_n4 - H - rule("licon.8"), y4 - H - rule("licon.8a"), n4.x1, y4 + H + rule("licon.8a"))
    vli(c, x_ct, Y_CLK - H, Y_CT + H + um(0.08))
    lclk = hli(c, x_ct - H, x_n4 + H, Y_CLK)
    if x2:
        vli(c, x_n4, y4 - H - um(0.08), Y_CLK + H)
    else:
        vli(c, x_n4, Y_CLK - H - um(0.08), Y_CLK + H + um(0.08))
    if clk_pin:
        i_clk = round(((x_ct + x_n4) // 2 - T.PIN_X0) / T.PIN_PX)
        in_pin(c, "CLK", i_clk, 6, [lclk])
    # nb: N2/N4 node -> pad on N3's gate; N3's gate poly rises to P3's drain
    x_nb = x3 + um(0.69)             # licon.9 from P1's diffusion, poly.2 from P3's gate
    pcon(c, x_nb, Y_NB)
    vli(c, rnb.cx, min(rnb.li.y1, Y_NB - H), Y_NB + H)
    lnb = hli(c, x_nb - H - um(0.08), rnb.cx + H, Y_NB)
    label(c, lnb, "nb" + sfx)
    poly(c, x_nb - um(0.075), Y_NB, x_nb + um(0.075), Y_NBP)
    pcon(c, x_nb, Y_NBP)
    hli(c, x_nb - H - um(0.08), rpnb.cx + H, Y_NBP)
    vli(c, rpnb.cx, Y_NBP - H, rpnb.li.y1)
    # na: N2 gate pad on the n side, straight up into P1's drain, P3/P2 gate bar
    pcon(c, n2.cx, Y_NA, horizontal=True)
    lna = hli(c, rna.cx - H, n2.cx + H + um(0.08), Y_NA)
    label(c, lna, "na" + sfx)
    vli(c, rna.cx, rna.li.y0, pr[1].li.y1)
    poly(c, p3.x0, um(2.30), q[-1].x1, um(2.45))        # P3 gate -> P2 gate(s), under P2's diffusion
    poly(c, p3.x0, um(2.30), p3.x1, p3.y0)
    if x2:
        poly(c, q[2].x0, um(2.30), q[2].x1, q[2].y0)
    # output: P2 drain -> over N4 -> N4 drain; pin on the column right of the contact
    hli(c, rpx.cx - H, rx.cx + H, y_x)
    vli(c, rpx.cx, y_x - H, rpx.li.y1)
    col = vli(c, rx.cx, rx.li.y0, y_x + H)
    output_pin(c, out, round((rx.cx - T.PIN_X0) / T.PIN_PX), col, 5, 1.5)
    return {"rna": rna, "x_ct": x_ct, "x_end": rx.x1, "p1_x0": p[0].x0 - (GAP + LIC + END)}


def _ant(name: str, sites: int, stack: list, pads: list, links: list, out: str,
         hi_links=(), top_links=(), shared_na: bool = False, w_n24: int = W_N24, x2: bool = False,
         w_n4: int | None = None) -> Cell:
    """An ANT cell.  N row: [VGND] N1(CLK) <stack> ... output devices.  stack:
    devrow items after N1 (a region first; gates at 0.48 pitch so the input pads,
    on alternating rows, keep poly.2).  shared_na: the stack's last gate drains
    straight into the na region of the output devices (one diffusion); otherwise
    the stack ends in its own region and the output devices get a new diffusion.
    pads: per stack gate (row "lo"/"hi", pin or None); links: (level, [stack region
    indices; -1 = the na region next to N3]); hi_links / top_links: gate index
    groups joined by li1 on the high pad row / over the stack.  x2: the 2x output stage
    (P2 as two fingers; _output_block)."""
    c = Cell(name, sites * T.SITE_W, T.ROW_H)
    D.frame(c)
    ant_block(c, stack, pads, links, out, hi_links, top_links, shared_na, w_n24, x2=x2, w_n4=w_n4)
    npc_merge(c)
    return c


def ant_block(c: Cell, stack: list, pads: list, links: list, out: str, hi_links=(), top_links=(),
              shared_na: bool = False, w_n24: int = W_N24, sfx: str = "", clk_pin: bool = True,
              x2: bool = False, w_n4: int | None = None) -> dict:
    """One ANT block drawn into `c` (no frame; c.width bounds it): the body of
    `_ant`, also used for the two blocks of the "o" cells (ocell.py).  sfx and
    clk_pin, x2: see _output_block.  Returns the positions a caller joins to:
    n1 (N1's gate), gates (the stack gates), padli (li1 of each pad), x_ct."""
    name = c.name
    x0 = T.EDGE_DIFF
    head = [R("VGND"), G("CLK", W_NB)]
    if shared_na:
        probe = Cell("probe", c.width, c.height)
        _, pr0 = devrow(probe, "n", x0, head + stack + [R("na")] + _out_items(out, None, "full", None)[1:3])
        x_last = pr0[-2].x0                      # end of the last stack gate
        x3_min = x_last + W_NA_MIN
    else:
        probe = Cell("probe", c.width, c.height)
        _, pr0 = devrow(probe, "n", x0, head + stack)
        x_last = pr0[-1].x1 + rule("difftap.3")
        x3_min = x_last + W_NA_MIN
    # place N3 so that the output contact lands OUT_OFF left of a pin column
    i = 0
    dx_out = DX_OUT + (NB_STEP_EXTRA if w_n4 and w_n4 > w_n24 else 0)
    while T.pin_x(i) - OUT_OFF - dx_out < x3_min:
        i += 1
    x3 = T.pin_x(i) - OUT_OFF - dx_out
    na_w = x3 - x_last
    if shared_na:
        items = head + stack + _out_items(out, na_w, (T.ND_BOT, T.ND_BOT + W_NB), x3 - um(0.205), w_n24, w_n4)
        n, nr = devrow(c, "n", x0, items)
        gates, regs = n[1:-3], nr[1:-4]
        nout, rout = n[-3:], nr[-4:]
    else:
        n, nr = devrow(c, "n", x0, head + stack)
        gates, regs = n[1:], nr[1:]
        nout, rout = devrow(c, "n", x_last, _out_items(out, na_w, "full", x3 - um(0.205), w_n24, w_n4))
    n1 = n[0]
    D.to_rail(c, nr[0].li, "n")
    assert nout[0].x0 == x3, (nout[0].x0, x3)
    ob = _output_block(c, nout, rout, out, sfx, clk_pin, x2)
    assert rout[-1].cx - x3 == dx_out
    if ob["x_end"] + T.EDGE_DIFF > c.width:
        raise GeometryError(f"{name}: needs {ob['x_end'] + T.EDGE_DIFF} DBU, the cell is {c.width}")
    # CLK: N1's gate rises to the branch, which runs to the output block's contact
    poly(c, n1.x0, n1.y1, n1.x1, Y_BR + um(0.075))
    poly(c, n1.x0, Y_BR - um(0.075), ob["x_ct"] + um(0.075), Y_BR + um(0.075))
    # links between stack regions (licons at the link height, li1 covering them)
    for level, idx in links:
        xs = []
        for k in idx:
            r = ob["rna"] if k == -1 else regs[k]
            if k != -1:
                c.add(Rect("licon1", r.cx - H, Y_LINK[level] - H, r.cx + H, Y_LINK[level] + H))
            xs.append(r.cx)
        hli(c, min(xs) - H - um(0.08), max(xs) + H + um(0.08), Y_LINK[level])
    # input pads; pins are bars on their own pads (gates within 0.05 um of a pin column)
    padli = {}
    for k, ((row, pin), g) in enumerate(zip(pads, gates)):
        y = Y_LO if row == "lo" else Y_HI
        pcon(c, g.cx, y)
        poly(c, g.x0, g.y1, g.x1, y)
        padli[k] = vli(c, g.cx, y - H - um(0.08), y + H + um(0.08))
        if pin:
            i = round((g.cx - T.PIN_X0) / T.PIN_PX)
            off = abs(g.cx - T.pin_x(i))
            if off > um(0.05):
                raise GeometryError(f"{name}: pad of {pin} is {off} DBU off its pin column")
            in_pin(c, pin, i, 4 if row == "lo" else 6, [padli[k]], off)
    for grp in hi_links:
        xs = [gates[k].cx for k in grp]
        hli(c, min(xs) - H, max(xs) + H, Y_HI)
    for grp in top_links:
        xs = [gates[k].cx for k in grp]
        for k in grp:
            vli(c, gates[k].cx, padli[k].y1 - LI_W, Y_TOP + H)
        hli(c, min(xs) - H, max(xs) + H, Y_TOP)
        if max(xs) + H + LI_S > ob["p1_x0"] + H:         # keep clear of P1's VPWR contact column
            raise GeometryError(f"{name}: top link runs into P1")
    return {"n1": n1, "gates": gates, "padli": padli, "x_ct": ob["x_ct"]}


def _stack_gap(first_cx: int) -> int:
    """Width of the region between N1 and the first stack gate so that gate lands on first_cx."""
    return first_cx - L_MIN // 2 - (T.EDGE_DIFF + END + LIC + GAP + L_MIN)


S48 = um(0.33)       # stack region width: 0.48 um gate pitch


def antand2() -> Cell:
    """g = A.B: stack [nx] B [m1] A draining into the na region next to N3."""
    stack = [R("nx", _stack_gap(um(1.11)), None), G("B", W_NB), R("m1", S48, None), G("A", W_NB)]
    return _ant("ixant12__antand2_1", 11, stack, [("lo", "B"), ("hi", "A")], [], "X", shared_na=True)


def antxor2(name="ixant12__antxor2_1", pins=("B_N", "A", "A_N", "B"), out="X", x2: bool = False) -> Cell:
    """p = A.B_N + A_N.B: stack [nx] B_N [m1] A [na] A_N [m2] B [nx'] ; links nx-nx', na-na.
    x2: the 2x output stage (antxor2_2)."""
    stack = [R("nx", _stack_gap(um(1.11)), "manual", cx=um(0.80)), G(pins[0], W_NB), R("m1", S48, None),
             G(pins[1], W_NB), R("na", S48, "manual"), G(pins[2], W_NB), R("m2", S48, None),
             G(pins[3], W_NB), R("nx", None, "manual")]
    pads = [("lo", pins[0]), ("hi", pins[1]), ("lo", pins[2]), ("hi", pins[3])]
    return _ant(name, 14, stack, pads, [(0, [0, 4]), (1, [2, -1])], out, w_n24=W_N2_ANT2 if x2 else W_N24, x2=x2,
                w_n4=W_N4_ANT2 if x2 else None)


def antxor2_2() -> Cell:
    return antxor2("ixant12__antxor2_2", x2=True)


def antsum() -> Cell:
    """S = C.P_N + C_N.P: the xor2 layout with the sum cell's pins."""
    return antxor2("ixant12__antsum_1", ("P_N", "C", "C_N", "P"), "S")


def antmaj3(name: str = "ixant12__antmaj3_1", x2: bool = False) -> Cell:
    """g0 = A.B + CIN.(A+B): stack [nx] B [m1] A [na] CIN [m2] A [nx'] B [m2'];
    links nx-nx', na-na, m2-m2'; the two A gates joined on the high pad row, the
    two B gates over the stack."""
    stack = [R("nx", _stack_gap(um(1.11)), "manual", cx=um(0.80)), G("B", W_NB), R("m1", S48, None),
             G("A", W_NB), R("na", S48, "manual"), G("CIN", W_NB), R("m2", S48, "manual"),
             G("A", W_NB), R("nx", S48, "manual"), G("B", W_NB), R("m2", None, "manual")]
    pads = [("lo", "B"), ("hi", "A"), ("lo", "CIN"), ("hi", None), ("lo", None)]
    links = [(0, [0, 4]), (1, [2, -1]), (2, [3, 5])]
    return _ant(name, 15, stack, pads, links, "X", hi_links=[(1, 3)], top_links=[(0, 4)],
                w_n24=W_N2_ANT2 if x2 else W_N24_MAJ3, x2=x2, w_n4=W_N4_ANT2 if x2 else None)


def antmaj3_2() -> Cell:
    return antmaj3("ixant12__antmaj3_2", x2=True)


SPECS = [
    CellSpec("ixant12__antand2_1", antand2, ["A", "B"], ["X"], {"X": "A & B"}, cdl="ant.cdl", eval_edge="rise",
             held_fanout=2,              kit_cell="sky130_fd_sc_hd__and2_1", clock="CLK",
             description="ANT dynamic AND2 (g = A.B): latch transparent while CLK = 1",
             usage="clocked: evaluates while CLK = 1, holds while CLK = 0; inputs stable while CLK = 1"),
    CellSpec("ixant12__antmaj3_1", antmaj3, ["A", "B", "CIN"], ["X"], {"X": "(A & B) | (CIN & (A | B))"},
             cdl="ant.cdl", eval_edge="rise", held_fanout=2, kit_cell="sky130_fd_sc_hd__maj3_1", clock="CLK",
             description="ANT dynamic majority (g0 = A.B + CIN.(A+B)): latch transparent while CLK = 1",
             usage="clocked: evaluates while CLK = 1, holds while CLK = 0; inputs stable while CLK = 1"),
    CellSpec("ixant12__antxor2_1", antxor2, ["A", "A_N", "B", "B_N"], ["X"], {"X": "(A & B_N) | (A_N & B)"},
             complements={"A_N": "A", "B_N": "B"},
             cdl="ant.cdl", eval_edge="rise", held_fanout=2, kit_cell="sky130_fd_sc_hd__xor2_1", clock="CLK",
             description="ANT dynamic XOR (p = A.B_N + A_N.B; A_N, B_N from ixant12__inv_1): latch transparent while CLK = 1",
             usage="clocked: evaluates while CLK = 1, holds while CLK = 0; inputs stable while CLK = 1; "
                   "A_N and B_N must be the complements of A and B"),
    CellSpec("ixant12__antsum_1", antsum, ["C", "C_N", "P", "P_N"], ["S"], {"S": "(C & P_N) | (C_N & P)"},
             complements={"C_N": "C", "P_N": "P"},
             cdl="ant.cdl", eval_edge="rise", held_fanout=2, kit_cell="sky130_fd_sc_hd__xor2_1", clock="CLK",
             description="ANT dynamic sum (S = C.P_N + C_N.P, fed by the inverted carry C_N): latch transparent while CLK = 1",
             usage="clocked: evaluates while CLK = 1, holds while CLK = 0; inputs stable while CLK = 1; "
                   "C_N and P_N must be the complements of C and P"),
    CellSpec("ixant12__antmaj3_2", antmaj3_2, ["A", "B", "CIN"], ["X"], {"X": "(A & B) | (CIN & (A | B))"},
             cdl="ant.cdl", eval_edge="rise", held_fanout=5, held_wire=10e-15, kit_cell="sky130_fd_sc_hd__maj3_2",
             clock="CLK",
             description="ANT dynamic majority (g0 = A.B + CIN.(A+B)), 2x output stage: latch transparent while CLK = 1",
             usage="clocked: evaluates while CLK = 1, holds while CLK = 0; inputs stable while CLK = 1"),
    CellSpec("ixant12__antxor2_2", antxor2_2, ["A", "A_N", "B", "B_N"], ["X"], {"X": "(A & B_N) | (A_N & B)"},
             complements={"A_N": "A", "B_N": "B"},
             cdl="ant.cdl", eval_edge="rise", held_fanout=5, held_wire=10e-15, kit_cell="sky130_fd_sc_hd__xor2_2",
             clock="CLK",
             description="ANT dynamic XOR (p = A.B_N + A_N.B; A_N, B_N from ixant12__inv_1), 2x output stage: "
                         "latch transparent while CLK = 1",
             usage="clocked: evaluates while CLK = 1, holds while CLK = 0; inputs stable while CLK = 1; "
                   "A_N and B_N must be the complements of A and B"),
]
