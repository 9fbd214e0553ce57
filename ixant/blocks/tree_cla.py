"""The n-bit tree carry-lookahead adder of the tree-CLA paper in ixant12 cells,
with one 4-bit equality comparator beside it on its own ports.

The paper (sections II-C and II-D, eq. (1)-(5)):

    g_i = A_i.B_i (i >= 1),  g_0 = A_0.B_0 + CIN.(A_0 + B_0),  p_i = A_i xor B_i
    (G, P)_hi o (G, P)_lo = (G_hi + G_lo.P_hi, P_lo.P_hi)           (the "o" cell)
    C_i = G_i after log2 n levels of o cells,  S_i = C_{i-1} xor p_i,  C_{-1} = CIN

The tree is the one whose counts the paper gives (n.log2 n - n + 1 o cells, n - 1 of
them without a P half): at level L (1 .. log2 n) every bit i >= 2^(L-1) has an o cell
joining the group ending at i with the group ending at i - 2^(L-1); a cell whose group
reaches bit 0 (i < 2^L) needs only G (antog).  Stage s (pg = 0, o level L = L, sum =
log2 n + 1) is clocked by CLK when s is even and by CLKB when s is odd.  Complements
(A_N, B_N, the carries' C_N, the p's P_N) come from static inverters.

Each ANT output gets the smallest drive of its cell whose verified load (held_fanout
receivers, ixant/cells/spec.py) covers the pin capacitance it drives, read from the tt
Liberty; where no drive does, the largest one is used and the net is listed by
`overloads` (reports/block_cla8.md).  Timing convention: block/cla8cmp/README.md."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..cells import BY_NAME
from ..cells.spec import HELD_LOAD_PIN
from ..char.kitref import read_cell

ROOT = Path(__file__).resolve().parents[2]
LIBERTY = ROOT / "lib" / "ixant12__tt_025C_1v80.lib"     # pin capacitances for the drive choice

INV = "ixant12__inv_1"
GEN, GEN0, PROP, SUM = "ixant12__antand2", "ixant12__antmaj3", "ixant12__antxor2", "ixant12__antsum"
OFULL, OG = "ixant12__anto", "ixant12__antog"
EQ4 = "ixant12__eq4_1"


@dataclass
class Inst:
    name: str                 # says the stage and the bit: pg_gen_3, o2_5, sum_7, inv_cn_4, ...
    cell: str                 # a library cell, or a cell family (no drive suffix) until drives are chosen
    pins: dict[str, str]      # pin -> net, in the cell's pin order (CLK last among the inputs)
    stage: int | None = None  # the half-cycle the cell evaluates in (clocked cells); None: static
    family: str = ""          # the cell family the drive is chosen from (set from `cell`)

    def __post_init__(self):
        self.family = self.family or self.cell


@dataclass
class Block:
    name: str
    bits: int
    ports: list[tuple[str, str, int]]    # (name, "input"/"output", width); width 0: a scalar
    insts: list[Inst] = field(default_factory=list)

    def drivers(self) -> dict[str, tuple[Inst, str]]:
        """net -> (instance, output pin)."""
        return {net: (i, p) for i in self.insts for p, net in i.pins.items() if p in _outputs(i)}

    def receivers(self, net: str) -> list[tuple[Inst, str]]:
        return [(i, p) for i in self.insts for p, n in i.pins.items() if n == net and p not in _outputs(i)]


def _outputs(inst: Inst) -> list[str]:
    return BY_NAME[family_cells(inst.family)[0]].outputs


def levels(n: int) -> int:
    m = n.bit_length() - 1
    if n < 2 or 1 << m != n:
        raise ValueError(f"tree CLA: n = {n} is not a power of two >= 2 (the tree of the paper, section II-D)")
    return m


def clock(stage: int) -> str:
    return "CLK" if stage % 2 == 0 else "CLKB"


def bit(port: str, i: int) -> str:
    return f"{port}[{i}]"


def build(n: int, drives: bool = True) -> Block:
    """The n-bit tree CLA + comparator; `drives` False: every family at its smallest drive."""
    m = levels(n)
    b = Block(f"ixant12_cla{n}cmp", n,
              [("CLK", "input", 0), ("CLKB", "input", 0), ("A", "input", n), ("B", "input", n),
               ("CIN", "input", 0), ("S", "output", n), ("COUT", "output", 0),
               ("CA", "input", 4), ("CB", "input", 4), ("EQ", "output", 0)])
    add = b.insts.append

    def ant(name, cell, stage, **pins):
        add(Inst(name, cell, {**pins, "CLK": clock(stage)}, stage))

    # complements of the operands
    for i in range(n):
        add(Inst(f"inv_an_{i}", INV, {"A": bit("A", i), "Y": f"an_{i}"}))
        add(Inst(f"inv_bn_{i}", INV, {"A": bit("B", i), "Y": f"bn_{i}"}))
    # stage 0: g_i, p_i (section II-C)
    ant("pg_gen_0", GEN0, 0, A=bit("A", 0), B=bit("B", 0), CIN="CIN", X="g_0_0")
    for i in range(1, n):
        ant(f"pg_gen_{i}", GEN, 0, A=bit("A", i), B=bit("B", i), X=f"g_0_{i}")
    for i in range(n):
        ant(f"pg_prop_{i}", PROP, 0, A=bit("A", i), A_N=f"an_{i}", B=bit("B", i), B_N=f"bn_{i}", X=f"p_0_{i}")
    # stages 1 .. m: the o cells (section II-D, eq. (1)-(2))
    G = {i: f"g_0_{i}" for i in range(n)}       # the G net of the group ending at bit i, so far
    P = {i: f"p_0_{i}" for i in range(n)}
    for L in range(1, m + 1):
        span = 1 << (L - 1)
        newG, newP = dict(G), dict(P)
        for i in range(span, n):
            lo = i - span
            if i >= 2 * span:                     # the group does not reach bit 0: P is needed later
                newG[i], newP[i] = f"g_{L}_{i}", f"p_{L}_{i}"
                ant(f"o{L}_{i}", OFULL, L, GH=G[i], GL=G[lo], PH=P[i], PL=P[lo], GO=newG[i], PO=newP[i])
            else:
                newG[i] = "COUT" if i == n - 1 else f"g_{L}_{i}"
                ant(f"o{L}_{i}", OG, L, GH=G[i], GL=G[lo], PH=P[i], GO=newG[i])
        G, P = newG, newP
    # the carries C_i = G_i; stage m + 1: S_i = C_{i-1} xor p_i, C_{-1} = CIN (section II-C.3)
    carry_in = ["CIN"] + [G[i] for i in range(n - 1)]
    for i in range(n):
        add(Inst(f"inv_cn_{i}", INV, {"A": carry_in[i], "Y": f"cn_{i}"}))
        add(Inst(f"inv_pn_{i}", INV, {"A": f"p_0_{i}", "Y": f"pn_{i}"}))
        ant(f"sum_{i}", SUM, m + 1, C=carry_in[i], C_N=f"cn_{i}", P=f"p_0_{i}", P_N=f"pn_{i}", S=bit("S", i))
    # the comparator on its own ports: Y = 1 on a mismatch, EQ = 1 when CA = CB
    add(Inst("cmp_eq4", EQ4, {**{f"{p}{k}": bit(f"C{p}", k) for k in range(4) for p in "AB"},
                              "CLK": "CLK", "Y": "cmp_ne"}, 0))
    add(Inst("cmp_inv_eq", INV, {"A": "cmp_ne", "Y": "EQ"}))
    for inst in b.insts:
        inst.pins = _in_cell_order(inst)
    if drives:
        choose_drives(b)
    else:
        for inst in b.insts:
            inst.cell = family_cells(inst.family)[0]
    return b


def _in_cell_order(inst: Inst) -> dict[str, str]:
    spec = BY_NAME[family_cells(inst.family)[0]]
    order = [p for p, _, _ in spec.pins if p in inst.pins]
    if set(order) != set(inst.pins):
        raise ValueError(f"{inst.name}: pins {sorted(set(inst.pins) - set(order))} are not pins of {spec.name}")
    return {p: inst.pins[p] for p in order}


# --------------------------------------------------------------------------- drives
def family_cells(cell: str) -> list[str]:
    """The library cells of a family (ixant12__anto -> anto_1, anto_2), by drive; a full
    cell name stands for itself."""
    if cell in BY_NAME:
        return [cell]
    cells = sorted((s.name for s in BY_NAME.values() if re.fullmatch(re.escape(cell) + r"_\d+", s.name)),
                   key=lambda c: int(c.rsplit("_", 1)[1]))
    if not cells:
        raise ValueError(f"no library cell of the family {cell}")
    return cells


def pin_caps(cells, liberty: Path = LIBERTY) -> dict[tuple[str, str], float]:
    """(cell, pin) -> input capacitance in pF (the larger of rise and fall) from the Liberty."""
    text = liberty.read_text()
    out = {}
    for c in sorted(set(cells)):
        for pin, (rc, fc) in read_cell(liberty, c, text)["caps"].items():
            out[(c, pin)] = max(rc, fc)
    return out


def verified_load(cell: str, caps: dict) -> float:
    """The pin capacitance (pF) at which the margin benches verify `cell`'s held 1; 0 if none is stated."""
    return BY_NAME[cell].held_fanout * caps[HELD_LOAD_PIN]


def pick_drive(cells: list[str], load: float, caps: dict) -> str:
    """The smallest drive whose verified load covers `load`; the largest if none does."""
    for c in cells:
        if verified_load(c, caps) >= load:
            return c
    return cells[-1]


def net_load(b: Block, net: str, caps: dict) -> float:
    """Pin capacitance (pF) on `net`: its receivers' inputs."""
    return sum(caps[(i.cell, p)] for i, p in b.receivers(net))


def choose_drives(b: Block, caps: dict | None = None, passes: int = 4) -> None:
    """Size every clocked ANT instance (a family with a held-1 limit) for its largest output
    load; again while a choice changes a receiver's pin capacitance (at most `passes`)."""
    cells = [c for i in b.insts for c in family_cells(i.family)] + [HELD_LOAD_PIN[0]]
    caps = caps if caps is not None else pin_caps(cells)
    for inst in b.insts:
        inst.cell = family_cells(inst.family)[0]
    for _ in range(passes):
        before = [i.cell for i in b.insts]
        for inst in b.insts:
            fam = family_cells(inst.family)
            outs = [net for p, net in inst.pins.items() if p in BY_NAME[fam[0]].outputs]
            if BY_NAME[fam[-1]].held_fanout:
                inst.cell = pick_drive(fam, max(net_load(b, net, caps) for net in outs), caps)
        if [i.cell for i in b.insts] == before:
            return
    raise ValueError(f"{b.name}: the drive choice did not settle in {passes} passes")


def overloads(b: Block, caps: dict | None = None) -> list[tuple[str, str, str, float, float]]:
    """(net, driving instance, its cell, load pF, verified load pF) for each output whose pin
    load is past its cell's verified load."""
    cells = [i.cell for i in b.insts] + [HELD_LOAD_PIN[0]]
    caps = caps if caps is not None else pin_caps(cells)
    out = []
    for net, (inst, _) in sorted(b.drivers().items(), key=lambda kv: kv[1][0].name):
        if BY_NAME[inst.cell].held_fanout:
            load, lim = net_load(b, net, caps), verified_load(inst.cell, caps)
            if load > lim:
                out.append((net, inst.name, inst.cell, load, lim))
    return out
