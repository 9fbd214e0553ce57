"""Drawing primitives shared by the cell generators: the row frame (rails,
wells, implants, boundary), transistor strips, contacts and li1 routing.
All sizes come from the rule table and the template."""
from __future__ import annotations

from dataclasses import dataclass, field

from .geom import Cell, GeometryError, Rect, rect_c, um
from .tech import rule, rule_area
from . import template as T

LICON = rule("licon.1")
RAIL_NET = {"n": "VGND", "p": "VPWR"}
LI_LO = T.LI_RAIL_W // 2 + rule("li.3")             # lowest li1 edge of a signal net (0.255 um)
LI_HI = T.ROW_H - T.LI_RAIL_W // 2 - rule("li.3")   # highest (3.825 um)
POLY_PAD_H = rule("licon.1") + 2 * rule("licon.8a")  # height of a poly-contact pad (0.33 um)
MCON = rule("ct.1")


# --------------------------------------------------------------------------- frame
def frame(cell: Cell, *, implants: bool = True, well: bool = True) -> None:
    """Boundary, areaid.standardc, VPWR/VGND rails (met1 + li1 + mcons), nwell,
    nsdm/psdm and the VPB/VNB labels."""
    w, h = cell.width, cell.height
    T.check_width(cell.name, w)
    cell.add(Rect("prBoundary", 0, 0, w, h), Rect("areaid.standardc", 0, 0, w, h))
    hr, hl = T.RAIL_W // 2, T.LI_RAIL_W // 2
    for name, y in (("VGND", 0), ("VPWR", h)):
        cell.add(Rect("li1", 0, y - hl, w, y + hl))
        for i in range(w // T.SITE_W):
            cell.add(rect_c("mcon", T.pin_x(i), y, MCON, MCON))
        cell.add_pin(name, Rect("met1", 0, y - hr, w, y + hr), label_at=(w // 2, y))
    if well:
        nw = Rect("nwell", -T.NWELL_X_EXT, T.Y_NWELL, w + T.NWELL_X_EXT, h)
        cell.add(nw)
        cell.add_pin("VPB", Rect("nwell", 0, T.Y_NWELL, w, h), label_at=(w // 2, (T.Y_NWELL + h) // 2))
    cell.add_pin("VNB", Rect("pwell_pin", 0, 0, w, T.Y_NWELL), label_at=(w // 2, T.Y_NWELL // 2))
    if implants:
        e = T.IMPLANT_Y_EXT
        cell.add(Rect("nsdm", 0, -e, w, T.Y_IMPLANT), Rect("psdm", 0, T.Y_IMPLANT, w, h + e))


# --------------------------------------------------------------------------- devices
@dataclass
class Strip:
    """A horizontal diffusion strip with gates across it (one transistor row)."""
    kind: str                     # "n" or "p"
    x0: int                       # left edge of the diffusion
    ws: list[int]                 # width of each gate (diffusion height there)
    nets: list[str | None]        # net of each diffusion region (len(ws)+1); None = uncontacted
    L: list[int] = field(default_factory=list)
    gate_x: list[int] = field(default_factory=list)      # gate centres
    region_x: list[int] = field(default_factory=list)    # contacted-region centres (None if not)
    region_y: list[tuple[int, int]] = field(default_factory=list)
    region_li: list[Rect | None] = field(default_factory=list)
    gate_y: list[tuple[int, int]] = field(default_factory=list)
    x1: int = 0

    def yspan(self, w: int) -> tuple[int, int]:
        return (T.ND_BOT, T.ND_BOT + w) if self.kind == "n" else (T.PD_TOP - w, T.PD_TOP)


def strip(cell: Cell, kind: str, x0: int, ws: list[int], nets: list[str | None],
          L: list[int] | None = None, contact_x: dict[int, int] | None = None) -> Strip:
    """Draw diffusion, gates (poly across the strip plus the poly.8 endcap) and
    diffusion contacts with their li1 columns.  Region i lies left of gate i.
    ``contact_x`` may force the centre of contacted region i (it must not come
    closer to a gate than licon.11)."""
    if kind not in ("n", "p"):
        raise GeometryError(f"strip kind {kind!r}: use 'n' or 'p'")
    if len(nets) != len(ws) + 1:
        raise GeometryError("a strip needs one more diffusion region than gates")
    if nets[0] is None or nets[-1] is None:
        raise GeometryError("the end regions of a strip must be contacted (poly.7 overhang)")
    L = L or [rule("poly.1a")] * len(ws)
    for w in ws:
        if w < rule("difftap.2"):
            raise GeometryError(f"transistor width {w * 0.005:.3f} um is under difftap.2 "
                                f"({rule('difftap.2') * 0.005:.2f} um)")
        if w % 2:
            raise GeometryError(f"transistor width {w} DBU must be even")
    for l in L:
        if l < rule("poly.1a"):
            raise GeometryError(f"gate length {l * 0.005:.3f} um is under poly.1a (0.15 um)")
    contact_x = contact_x or {}
    s = Strip(kind, x0, ws, nets, L)
    gap = rule("licon.11")
    end = rule("licon.5c")
    x = x0
    for i, net in enumerate(nets):
        if net is None:
            left = x
            x += rule("poly.2")
            s.region_x.append(None)
        else:
            # a region between gates of unequal width needs poly.7 of full-height
            # diffusion beyond the wider gate after stepping poly.4 off the narrower one
            step = 0
            if 0 < i < len(ws) and ws[i - 1] != ws[i]:
                step = max(0, rule("poly.4") + rule("poly.7") - (LICON + 2 * gap))
            lpad = (end if i == 0 else gap) + (step if i > 0 and ws[i - 1] < ws[min(i, len(ws) - 1)] else 0)
            rpad = (end if i == len(nets) - 1 else gap) + (step if i < len(ws) and ws[i] < ws[i - 1] else 0)
            cx = x + lpad + LICON // 2
            cx = contact_x.get(i, cx)
            if cx - LICON // 2 - lpad < x:
                raise GeometryError(f"forced contact of region {i} breaks licon.11/licon.5c")
            s.region_x.append(cx)
            x = cx + LICON // 2 + rpad
        if i < len(ws):
            l = L[i]
            s.gate_x.append(x + l // 2)
            x += l
    s.x1 = x
    # diffusion: one rectangle per gate, one per region (height = larger neighbour)
    dl = "diff"
    xs = [x0]
    for i, gx in enumerate(s.gate_x):
        xs += [gx - L[i] // 2, gx + L[i] // 2]
    xs.append(s.x1)
    for i in range(len(nets)):
        nb = [ws[j] for j in (i - 1, i) if 0 <= j < len(ws)]
        xa, xb = xs[2 * i], xs[2 * i + 1]
        y0, y1 = s.yspan(min(nb))
        cell.add(Rect(dl, xa, y0, xb, y1))
        if max(nb) > min(nb):
            # the taller part keeps poly.4 from the narrower neighbouring gate
            if i > 0 and ws[i - 1] < max(nb):
                xa += rule("poly.4")
            if i < len(ws) and ws[i] < max(nb):
                xb -= rule("poly.4")
            y0, y1 = s.yspan(max(nb))
            cell.add(Rect(dl, xa, y0, xb, y1))
        s.region_y.append((y0, y1))
    for i, gx in enumerate(s.gate_x):
        y0, y1 = s.yspan(ws[i])
        s.gate_y.append((y0, y1))
        cell.add(Rect(dl, gx - L[i] // 2, y0, gx + L[i] // 2, y1))
        cell.add(Rect("poly", gx - L[i] // 2, y0 - rule("poly.8"), gx + L[i] // 2, y1 + rule("poly.8")))
    # contacts: use the smaller neighbouring gate width so licons sit in diff beside both
    for i, net in enumerate(nets):
        if net is None:
            s.region_li.append(None)
            continue
        nb = [ws[j] for j in (i - 1, i) if 0 <= j < len(ws)]
        y0, y1 = s.yspan(min(nb))
        if net != RAIL_NET[kind]:       # keep li1 of signal nets li.3 clear of the li1 rail
            y0, y1 = max(y0, LI_LO + rule("li.5") - rule("licon.5a")), min(y1, LI_HI - rule("li.5") + rule("licon.5a"))
        s.region_li.append(diff_contacts(cell, s.region_x[i], y0, y1))
    return s


def diff_contacts(cell: Cell, cx: int, y0: int, y1: int) -> Rect:
    """A column of licons in diffusion spanning y0..y1 with the li1 strap over them
    (li.5: 0.08 past the end contacts).  Returns the li1 rectangle."""
    enc = rule("licon.5a")
    pitch = LICON + rule("licon.2")
    avail = (y1 - y0) - 2 * enc
    n = max(1, (avail - LICON) // pitch + 1)
    span = LICON + (n - 1) * pitch
    yb = y0 + ((y1 - y0) - span) // 2
    for k in range(n):
        cell.add(Rect("licon1", cx - LICON // 2, yb + k * pitch, cx + LICON // 2, yb + k * pitch + LICON))
    li = Rect("li1", cx - LICON // 2, yb - rule("li.5"), cx + LICON // 2, yb + span + rule("li.5"))
    cell.add(li)
    return li


def poly_contact(cell: Cell, cx: int, cy: int, *, li_up: int = 0, li_down: int = 0) -> Rect:
    """Poly licon at (cx, cy): poly pad (licon.8 across x, licon.8a along y),
    npc (licon.15) and an li1 pad 0.17 wide reaching li.5 past the licon in y
    (plus li_up / li_down extra), grown to li.6 min area.  Returns the li1 pad."""
    h = LICON // 2
    cell.add(Rect("licon1", cx - h, cy - h, cx + h, cy + h))
    e8, e8a = rule("licon.8"), rule("licon.8a")
    cell.add(Rect("poly", cx - h - e8, cy - h - e8a, cx + h + e8, cy + h + e8a))
    en = rule("licon.15")
    cell.add(Rect("npc", cx - h - en, cy - h - en, cx + h + en, cy + h + en))
    y0, y1 = cy - h - rule("li.5") - li_down, cy + h + rule("li.5") + li_up
    min_h = -(-int(rule_area("li.6") * 200 * 200) // LICON)     # li.6 over a 0.17 um bar
    if y1 - y0 < min_h:
        grow = min_h - (y1 - y0)
        y0 -= grow // 2 + grow % 2
        y1 += grow // 2
    li = Rect("li1", cx - h, y0, cx + h, y1)
    cell.add(li)
    return li


def mcon(cell: Cell, cx: int, cy: int) -> None:
    cell.add(rect_c("mcon", cx, cy, MCON, MCON))


def li(cell: Cell, x0: int, y0: int, x1: int, y1: int) -> Rect:
    r = Rect("li1", min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    if r.w < rule("li.1") or r.h < rule("li.1"):
        raise GeometryError(f"li1 rectangle {r.w * 0.005:.3f} x {r.h * 0.005:.3f} um is under li.1 (0.17 um)")
    cell.add(r)
    return r


def poly(cell: Cell, x0: int, y0: int, x1: int, y1: int) -> Rect:
    r = Rect("poly", min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    if r.w < rule("poly.1a") or r.h < rule("poly.1a"):
        raise GeometryError(f"poly rectangle {r.w * 0.005:.3f} x {r.h * 0.005:.3f} um is under poly.1a (0.15 um)")
    cell.add(r)
    return r


def pin_bar(cell: Cell, name: str, i: int, j: int, half_tracks: float = 1.5, extra: list[Rect] = ()) -> Rect:
    """A signal pin: a vertical li1 bar 0.17 um wide centred on pin-grid point
    (pin_x(i), pin_y(j)) spanning +-half_tracks tracks, plus extra li1 rects of
    the same net that belong to the pin's port."""
    cx, cy = T.pin_x(i), T.pin_y(j)
    hh = int(half_tracks * T.TRACK)
    bar = Rect("li1", cx - LICON // 2, cy - hh, cx + LICON // 2, cy + hh)
    cell.add_pin(name, bar)
    cell.add_port_shapes(name, extra)
    return bar


def to_rail(cell: Cell, li_col: Rect, kind: str) -> Rect:
    """Extend an li1 contact column to its rail (VGND for n, VPWR for p)."""
    if kind == "n":
        return li(cell, li_col.x0, 0, li_col.x1, li_col.y1)
    return li(cell, li_col.x0, li_col.y0, li_col.x1, cell.height)
