"""Dynamic-margin benches for the ANT cells, shared by the schematic level
(schem.py subcircuits) and the extracted netlists (Magic, parasitic C).

A `Dut` names the subcircuit, its port order and the text that defines it; the
internal nodes are probed as xdut.<na> (node a of Fig. 1) and xdut.<nb> (node b).

Bench keys: a single-output cell is benched under its own name (CELLS); a
two-output cell (the "o" cells, OCELLS) once per output, key "cell/OUT", each
DUT seeing one ANT block (its devices and nodes carry the block's suffix in the
CDL, e.g. XP1_G, na_g) while the other output carries the same FO load.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import sys
sys.path.insert(0, str(Path(__file__).parent))

from ixant import sim  # noqa: E402
from ixant.cells import BY_NAME  # noqa: E402
from ixant.cells.spec import HELD_LOAD_PIN  # noqa: E402
import tb  # noqa: E402

CORNERS = {
    "tt_025C_1v80": ("tt", 25.0, 1.80),
    "ss_100C_1v60": ("ss", 100.0, 1.60),
    "ss_n40C_1v60": ("ss", -40.0, 1.60),
    "ff_n40C_1v95": ("ff", -40.0, 1.95),
    "ff_100C_1v95": ("ff", 100.0, 1.95),
}
# target clock per corner (issue 4: 2 GHz at tt, 1.5 GHz at ss 100 C 1.6 V; the
# other corners are checked at the ss target, the slower of the two)
TARGET_T = {"tt_025C_1v80": 500e-12, "ss_100C_1v60": 666e-12, "ss_n40C_1v60": 666e-12,
            "ff_n40C_1v95": 500e-12, "ff_100C_1v95": 500e-12}
WIRE_F = 2e-15          # wire capacitance of the output net (short local net, ~10 um)


@dataclass
class Dut:
    cell: str
    ports: list[str]
    inputs: list[str]
    fn: object                      # dict of input values -> 0/1
    defs: str                       # subckt definitions (text or .include lines)
    out: str
    stage: dict                     # output-stage devices for the DC thresholds: name -> (model, w, l)
    load_cell: str = ""             # FO2 load: two of these with input load_pin on the output
    load_ports: list[str] = field(default_factory=list)
    load_pin: str = "A"
    load_tie: dict = field(default_factory=dict)   # other load inputs -> net
    load_out: str = "Y"
    one: dict | None = None         # worst-case vectors (f = 1 / f = 0)
    zero: dict | None = None
    na: str = "na"                  # node a / node b of the benched block (xdut.<na>)
    nb: str = "nb"
    fanout: int = 2                 # receivers on each output (the cell's held_fanout)
    wire: float = WIRE_F            # wire on each output (the cell's held_wire)
    others: list[str] = field(default_factory=list)   # the cell's other outputs (same load, not judged)
    tied: list[str] = field(default_factory=list)     # data inputs held at 0 V (not in the function):
    # every deck leaves them on nets named after the pins, tied by sources in defs (ties())

    def ties(self) -> str:
        return "".join(f"\nVTIE_{p} {p} 0 0" for p in self.tied)

    @property
    def name(self) -> str:
        """Deck-name stem: the cell, plus the benched output for a two-output cell."""
        return self.cell + (f"_{self.out}" if self.others else "")

    def instance(self, nets: dict[str, str]) -> str:
        return tb.inst("XDUT", self.cell, self.ports, nets)

    def receivers(self) -> list[str]:
        return [f"lo{i}_{self.load_out}" for i in range(self.fanout)] if self.load_cell else []

    def _fo(self, net: str, tag: str) -> list[str]:
        out = [f"CW{tag} {net} 0 {self.wire}"]
        if not self.load_cell:
            return out
        for i in range(self.fanout):
            nets = {self.load_pin: net, "CLK": "clkb", **self.load_tie}
            lp = [p for p in self.load_ports if p not in nets and p not in tb.SUPPLY]
            for p in lp:
                nets[p] = f"l{tag}o{i}_{p}"
            out.append(tb.inst(f"XL{tag}{i}", self.load_cell, self.load_ports, nets))
        return out

    def load(self, suffix: str = "") -> str:
        """FO load + wire on the benched output (net y<suffix>) and on every other
        output (net <pin><suffix>; instance() leaves other outputs on nets named
        after their pins)."""
        out = self._fo(f"y{suffix}", suffix)
        for o in self.others:
            out += self._fo(f"{o}{suffix}", f"{o}{suffix}")
        return "\n".join(out)

    def other_nets(self, suffix: str = "") -> dict[str, str]:
        return {o: f"{o}{suffix}" for o in self.others}


def thresholds_deck(dut: Dut, corner: str) -> sim.Deck:
    """DC, from the output-stage devices:
    vm     a at which Y = VDD/2 with CLK = 1 (P2 against N4+N2, P3 on b): the
           switching threshold of the P2/N2 stage that node a must cross;
    vsw_b  a at which b = VDD/2 with CLK = 0 (P3 against N2): above it N2 wins and
           clears b, which turns N3 off;
    vfight a when P1 (gate 0) fights N3 with its gate at VDD (b left high by an
           evaluated 1): the precharge must win, vfight > vsw_b."""
    sec, temp, vdd = CORNERS[corner]
    d = dut.stage

    def x(name, dd, g, s, b):
        m, w, l = d[name]
        return f"X{name}_{dd} {dd} {g} {s} {b} {m} w={w} l={l}"
    body = "\n".join([
        f"VDD vdd 0 {vdd}", "VA a 0 0",
        x("P2", "y", "a", "vdd", "vdd"), x("N4", "y", "vdd", "b", "0"), x("N2", "b", "a", "0", "0"),
        x("P3", "b", "a", "vdd", "vdd"),
        x("P3", "b2", "a", "vdd", "vdd"), x("N2", "b2", "a", "0", "0"),
        x("P1", "af", "0", "vdd", "vdd"), x("N3", "af", "vdd", "0", "0"),
        f".dc VA 0 {vdd} 1m", ".control", "run",
        f"meas dc vm find v(a) when v(y)={vdd / 2}",
        f"meas dc vsw_b find v(a) when v(b2)={vdd / 2}",
        "meas dc vfight find v(af) at=0", ".endc"])
    return sim.Deck(f"thr_{dut.name}_{corner}", body, sec, temp)


def race_deck(dut: Dut, corner: str, T: float, vm: float, slew: float = 40e-12, tag: str = "") -> tuple[sim.Deck, list]:
    """Directed sequence ONE ONE ZERO ZERO ONE ZERO (cycles 0..5) with timings:
    cycle 1 (f=1 after 1): ta1  CLK-rise -> a crosses VM, dip = min Y;
    cycle 2 (f=0 after 1): tpd  CLK-rise -> Y falls through VDD/2 (N2/N4 path),
                           amin2 min a, bmax2 max b (N3 trying to take over);
                           precharge before it: tpre CLK-fall -> a above 0.9 VDD,
                           tb_off CLK-fall -> b below 0.1 VDD (N3 off);
    cycle 4 (f=1 after 0): ta4, tr4 CLK-rise -> Y rises through VDD/2."""
    sec, temp, vdd = CORNERS[corner]
    one, zero = dut.one, dut.zero
    vecs = [one, one, zero, zero, one, zero]
    body, checks = tb.functional(dut.cell, dut.ports, dut.inputs, dut.fn, vdd, T, out=dut.out,
                                 slew=slew, load=dut.load(), extra=dut.defs, vecs=vecs,
                                 receivers=dut.receivers())
    h = vdd / 2
    t = lambda k: k * T + T / 2          # CLK rise of cycle k
    m = [
        f"meas tran ta1 trig v(clk) val={h} rise=1 td={t(1) - T / 4} targ v(xdut.{dut.na}) val={vm} fall=1 td={t(1) - T / 4}",
        f"meas tran dip1 min v(y) from={t(1)} to={(2) * T}",
        f"meas tran tpd2 trig v(clk) val={h} rise=1 td={t(2) - T / 4} targ v(y) val={h} fall=1 td={t(2) - T / 4}",
        f"meas tran amin2 min v(xdut.{dut.na}) from={t(2)} to={3 * T}",
        f"meas tran bmax2 max v(xdut.{dut.nb}) from={t(2)} to={3 * T}",
        f"meas tran tpre2 trig v(clk) val={h} fall=1 td={2 * T - T / 4} targ v(xdut.{dut.na}) val={0.9 * vdd} rise=1 td={2 * T - T / 4}",
        f"meas tran tboff2 trig v(clk) val={h} fall=1 td={2 * T - T / 4} targ v(xdut.{dut.nb}) val={0.1 * vdd} fall=1 td={2 * T - T / 4}",
        f"meas tran ta4 trig v(clk) val={h} rise=1 td={t(4) - T / 4} targ v(xdut.{dut.na}) val={vm} fall=1 td={t(4) - T / 4}",
        f"meas tran tr4 trig v(clk) val={h} rise=1 td={t(4) - T / 4} targ v(y) val={h} rise=1 td={t(4) - T / 4}",
    ]
    body = body.replace("\nrun\n", "\nrun\n" + "\n".join(m) + "\n")
    return sim.Deck(f"race_{dut.name}_{corner}{tag}", body, sec, temp), checks


# --------------------------------------------------------------------------- DUTs
CELLS = {   # cell -> (data function over the pins, output pin)
    "ixant12__antand2_1": ("A & B", "X"),
    "ixant12__antmaj3_1": ("(A & B) | (CIN & (A | B))", "X"),
    "ixant12__antxor2_1": ("(A & B_N) | (A_N & B)", "X"),
    "ixant12__antsum_1": ("(C & P_N) | (C_N & P)", "S"),
    "ixant12__antmaj3_2": ("(A & B) | (CIN & (A | B))", "X"),
    "ixant12__antxor2_2": ("(A & B_N) | (A_N & B)", "X"),
}
# the "o" cells (cdl/ocell.cdl): bench key -> (cell, data function, output, block suffix, fanout)
G_FN, P_FN = "GH | (GL & PH)", "PH & PL"
def _ocell(cell: str, fn: str, out: str, sfx: str) -> tuple[str, str, str, str, int]:
    return cell, fn, out, sfx, BY_NAME[cell].held_fanout


OCELLS = {
    "ixant12__anto_1/GO": _ocell("ixant12__anto_1", G_FN, "GO", "_G"),
    "ixant12__anto_1/PO": _ocell("ixant12__anto_1", P_FN, "PO", "_P"),
    "ixant12__anto_2/GO": _ocell("ixant12__anto_2", G_FN, "GO", "_G"),
    "ixant12__anto_2/PO": _ocell("ixant12__anto_2", P_FN, "PO", "_P"),
    "ixant12__antog_1": _ocell("ixant12__antog_1", G_FN, "GO", "_G"),
}
BLOCK = {"XP1", "XP1B", "XP2", "XP2B", "XP3", "XN1", "XN2", "XN3", "XN4"}   # XP1B/XP2B: second fingers


def bench_of(key: str) -> tuple[str, str, str, str, int]:
    """(cell, function, output, block suffix, fanout) of a bench key."""
    if key in CELLS:
        return key, CELLS[key][0], CELLS[key][1], "", BY_NAME[key].held_fanout
    return OCELLS[key]


def fn_of(expr: str):
    return lambda v: int(eval(expr, {}, dict(v)))


def _of_block(d, sfx: str) -> bool:
    return not sfx or d.name.upper().endswith(sfx.upper())


def _base(d, sfx: str) -> str:
    n = d.name.upper()
    return n[:len(n) - len(sfx)] if sfx else n


def nblock(sub, sfx: str = "") -> list[tuple[str, str, str]]:
    """N-block devices (drain, gate, source) of a CDL subckt (of block `sfx`)."""
    return [(d.d, d.g, d.s) for d in sub.devices if _of_block(d, sfx) and _base(d, sfx) not in BLOCK]


def conducts(nb, v: dict, na: str = "na") -> set:
    """Nodes joined to na through N-block devices that are on (switch level)."""
    on = [(d, s) for d, g, s in nb if v[g]]
    reach, grow = {na}, True
    while grow:
        grow = False
        for d, s in on:
            for p, q in ((d, s), (s, d)):
                if p in reach and q not in reach:
                    reach.add(q)
                    grow = True
    return reach


def all_vectors(inputs: list[str]) -> list[dict]:
    import itertools
    true = [p for p in inputs if not p.endswith("_N")]
    out = []
    for bits in itertools.product((0, 1), repeat=len(true)):
        v = dict(zip(true, bits))
        v.update({p: 1 - v[p[:-2]] for p in inputs if p.endswith("_N")})
        out.append(v)
    return out


def path_resistance(nb, v: dict, na: str = "na") -> float:
    """Switch-level resistance from na to the footer node nx* (every on N-block
    device one unit); singular (no path) raises."""
    import numpy as np
    foot = {t for d, _, s in nb for t in (d, s) if t.lower().startswith("nx")}
    on = [(d, s) for d, g, s in nb if v[g]]
    nodes = sorted({t for e in on for t in e} | {na} | foot)
    idx = {n: k for k, n in enumerate(nodes)}
    L = np.zeros((len(nodes), len(nodes)))
    for d, s in on:
        a, b = idx[d], idx[s]
        L[a, a] += 1; L[b, b] += 1; L[a, b] -= 1; L[b, a] -= 1
    keep = [k for n, k in idx.items() if n not in foot]       # footer nodes at 0 V
    Lr = L[np.ix_(keep, keep)]
    rhs = np.zeros(len(keep))
    rhs[keep.index(idx[na])] = 1.0
    x = np.linalg.solve(Lr, rhs)
    return float(x[keep.index(idx[na])])


def worst_vectors(nb, inputs, fn, na: str = "na") -> tuple[dict, dict]:
    """ONE: the f=1 vector with the highest switch-level path resistance from a
    to the footer (the slowest fall of a), fewest N-block devices on among equals;
    ZERO: the f=0 vector joining the most internal nodes to a (worst charge sharing)."""
    vs = all_vectors(inputs)
    one = min((v for v in vs if fn(v)), key=lambda v: (-round(path_resistance(nb, v, na), 6),
                                                      sum(v[g] for _, g, _ in nb)))
    zero = max((v for v in vs if not fn(v)), key=lambda v: len(conducts(nb, v, na)))
    return one, zero


ANT_CDL = Path(__file__).resolve().parents[2] / "cdl" / "ant.cdl"


def cdl_dut(key: str, cdl: Path, load: str = HELD_LOAD_PIN[0], full: bool = False) -> Dut:
    """Schematic-level DUT from the hand CDL (the same netlist LVS compares to);
    the FO load cell comes from cdl/ant.cdl.  Data inputs: those of the benched
    output's function; the cell's other data inputs (an "o" cell's other block)
    are tied to 0 V unless `full` (then every input is driven)."""
    from ixant import netlist
    import re
    cell, expr, out, sfx, fanout = bench_of(key)
    subs = netlist.read(cdl)
    lsubs = subs if load in subs else netlist.read(ANT_CDL)
    sub = subs[cell]
    outputs = [o for c, _, o, _, _ in OCELLS.values() if c == cell] or [out]
    every = [p for p in sub.ports if p != "CLK" and p not in outputs and p not in tb.SUPPLY]
    used = set(re.findall(r"[A-Za-z_]\w*", expr))
    inputs = every if full else [p for p in every if p in used]
    tied = [p for p in every if p not in inputs]
    fn = fn_of(expr)
    stage = {_base(d, sfx)[1:]: (d.model, d.params["w"], d.params["l"]) for d in sub.devices
             if _of_block(d, sfx) and _base(d, sfx) in BLOCK}
    for f in ("P1", "P2"):                # fingers: one device of the summed width
        if f + "B" in stage:
            m, w, l = stage.pop(f + "B")
            stage[f] = (m, stage[f][1] + w, l)
    na, nb_ = "na" + sfx.lower(), "nb" + sfx.lower()
    one, zero = worst_vectors(nblock(sub, sfx), inputs, fn, na)
    lsub = lsubs[load]
    defs = f".include {Path(cdl).resolve()}" + ("" if lsubs is subs else f"\n.include {ANT_CDL}")
    d = Dut(cell, sub.ports, inputs, fn, defs, out, stage,
            load_cell=load, load_ports=lsub.ports, load_pin=HELD_LOAD_PIN[1], load_tie={"B": "vdd"},
            load_out=CELLS[load][1], one=one, zero=zero, na=na, nb=nb_, fanout=fanout, wire=BY_NAME[cell].held_wire,
            others=[o for o in outputs if o != out], tied=tied)
    d.defs += d.ties()
    return d


def extracted_dut(key: str, gds: Path, workdir: Path, cdl: Path, load: str = HELD_LOAD_PIN[0],
                  full: bool = False) -> Dut:
    """Post-layout DUT: Magic extraction with parasitic C of the cell (and of the
    FO load cell) from `gds`; DC thresholds from the hand CDL's devices (the
    extracted devices are the same, LVS-checked)."""
    from ixant.check import magic
    base = cdl_dut(key, cdl, load, full)
    cell = base.cell
    net = magic.extract(gds, cell, Path(workdir) / cell, parasitics=True)
    lnet = net if load == cell else magic.extract(gds, load, Path(workdir) / load, parasitics=True)
    base.ports = magic.subckt_ports(net, cell)
    base.load_ports = magic.subckt_ports(lnet, load)
    base.defs = f".include {Path(net).resolve()}" + ("" if lnet == net else f"\n.include {Path(lnet).resolve()}")
    base.defs += base.ties()
    return base


def functional_deck(dut: Dut, corner: str, T: float, slew: float = 40e-12, tag: str = "",
                    t_in: float = 60e-12, judge_others: bool = False) -> tuple[sim.Deck, list]:
    """Every ordered pair of input vectors at period T (evaluated, held and received values).
    judge_others: also judge the cell's other outputs (their functions from OCELLS)."""
    sec, temp, vdd = CORNERS[corner]
    more = []
    if judge_others:
        fns = {o: e for c, e, o, _, _ in OCELLS.values() if c == dut.cell}
        more = [(o, fn_of(fns[o]), [f"l{o}o{i}_{dut.load_out}" for i in range(dut.fanout)] if dut.load_cell else [])
                for o in dut.others]
    body, ch = tb.functional(dut.cell, dut.ports, dut.inputs, dut.fn, vdd, T, out=dut.out, slew=slew,
                             t_in=t_in, load=dut.load(), extra=dut.defs, receivers=dut.receivers(), more=more)
    return sim.Deck(f"func_{dut.name}_{corner}{tag}", body, sec, temp), ch
