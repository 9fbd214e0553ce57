"""Dynamic-margin benches for the ANT cells, shared by the schematic level
(schem.py subcircuits) and the extracted netlists (Magic, parasitic C).

A `Dut` names the subcircuit, its port order and the text that defines it; the
internal nodes are probed as xdut.na (node a of Fig. 1) and xdut.nb (node b).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import sys
sys.path.insert(0, str(Path(__file__).parent))

from ixant import sim  # noqa: E402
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

    def instance(self, nets: dict[str, str]) -> str:
        return tb.inst("XDUT", self.cell, self.ports, nets)

    def receivers(self, s: str = "") -> list[str]:
        return [f"lo{s}{i}_{self.load_out}" for i in range(2)] if self.load_cell else []

    def load(self, s: str = "") -> str:
        """Wire + FO2 receivers on output node y<s> (s: copy suffix, '' for one DUT)."""
        if not self.load_cell:
            return f"CW{s} y{s} 0 {WIRE_F}"
        out = [f"CW{s} y{s} 0 {WIRE_F}"]
        for i in range(2):
            nets = {self.load_pin: f"y{s}", "CLK": "clkb", **self.load_tie}
            lp = [p for p in self.load_ports if p not in nets and p not in tb.SUPPLY]
            for p in lp:
                nets[p] = f"lo{s}{i}_{p}"
            out.append(tb.inst(f"XL{s}{i}", self.load_cell, self.load_ports, nets))
        return "\n".join(out)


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
    return sim.Deck(f"thr_{dut.cell}_{corner}", body, sec, temp)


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
        f"meas tran ta1 trig v(clk) val={h} rise=1 td={t(1) - T / 4} targ v(xdut.na) val={vm} fall=1 td={t(1) - T / 4}",
        f"meas tran dip1 min v(y) from={t(1)} to={(2) * T}",
        f"meas tran tpd2 trig v(clk) val={h} rise=1 td={t(2) - T / 4} targ v(y) val={h} fall=1 td={t(2) - T / 4}",
        f"meas tran amin2 min v(xdut.na) from={t(2)} to={3 * T}",
        f"meas tran bmax2 max v(xdut.nb) from={t(2)} to={3 * T}",
        f"meas tran tpre2 trig v(clk) val={h} fall=1 td={2 * T - T / 4} targ v(xdut.na) val={0.9 * vdd} rise=1 td={2 * T - T / 4}",
        f"meas tran tboff2 trig v(clk) val={h} fall=1 td={2 * T - T / 4} targ v(xdut.nb) val={0.1 * vdd} fall=1 td={2 * T - T / 4}",
        f"meas tran ta4 trig v(clk) val={h} rise=1 td={t(4) - T / 4} targ v(xdut.na) val={vm} fall=1 td={t(4) - T / 4}",
        f"meas tran tr4 trig v(clk) val={h} rise=1 td={t(4) - T / 4} targ v(y) val={h} rise=1 td={t(4) - T / 4}",
    ]
    body = body.replace("\nrun\n", "\nrun\n" + "\n".join(m) + "\n")
    return sim.Deck(f"race_{dut.cell}_{corner}{tag}", body, sec, temp), checks


# --------------------------------------------------------------------------- DUTs
CELLS = {   # cell -> (data function over the pins, output pin)
    "ixant12__antand2_1": ("A & B", "X"),
    "ixant12__antmaj3_1": ("(A & B) | (CIN & (A | B))", "X"),
    "ixant12__antxor2_1": ("(A & B_N) | (A_N & B)", "X"),
    "ixant12__antsum_1": ("(C & P_N) | (C_N & P)", "S"),
}
BLOCK = {"XP1", "XP1B", "XP2", "XP3", "XN1", "XN2", "XN3", "XN4"}   # XP1B: second finger of P1


def fn_of(expr: str):
    return lambda v: int(eval(expr, {}, dict(v)))


def nblock(sub) -> list[tuple[str, str, str]]:
    """N-block devices (drain, gate, source) of a CDL subckt."""
    return [(d.d, d.g, d.s) for d in sub.devices if d.name.upper() not in BLOCK]


def conducts(nb, v: dict) -> set:
    """Nodes joined to na through N-block devices that are on (switch level)."""
    on = [(d, s) for d, g, s in nb if v[g]]
    reach, grow = {"na"}, True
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


def worst_vectors(nb, inputs, fn) -> tuple[dict, dict]:
    """ONE: an f=1 vector with the fewest N-block devices on (one path: the
    slowest fall of a); ZERO: the f=0 vector joining the most internal nodes
    to a (worst charge sharing)."""
    vs = all_vectors(inputs)
    one = min((v for v in vs if fn(v)), key=lambda v: sum(v[g] for _, g, _ in nb))
    zero = max((v for v in vs if not fn(v)), key=lambda v: len(conducts(nb, v)))
    return one, zero


def cdl_dut(cell: str, cdl: Path, load: str = "ixant12__antand2_1") -> Dut:
    """Schematic-level DUT from the hand CDL (the same netlist LVS compares to)."""
    from ixant import netlist
    subs = netlist.read(cdl)
    sub = subs[cell]
    expr, out = CELLS[cell]
    inputs = [p for p in sub.ports if p not in ("CLK", out) and p not in tb.SUPPLY]
    fn = fn_of(expr)
    stage = {d.name.upper()[1:]: (d.model, d.params["w"], d.params["l"]) for d in sub.devices
             if d.name.upper() in BLOCK}
    if "P1B" in stage:                    # P1 in two fingers: one device of the summed width
        m, w, l = stage.pop("P1B")
        stage["P1"] = (m, stage["P1"][1] + w, l)
    one, zero = worst_vectors(nblock(sub), inputs, fn)
    lsub = subs[load]
    return Dut(cell, sub.ports, inputs, fn, f".include {Path(cdl).resolve()}", out, stage,
               load_cell=load, load_ports=lsub.ports, load_pin="A", load_tie={"B": "vdd"},
               load_out=CELLS[load][1], one=one, zero=zero)


def extracted_dut(cell: str, gds: Path, workdir: Path, cdl: Path, load: str = "ixant12__antand2_1") -> Dut:
    """Post-layout DUT: Magic extraction with parasitic C of `cell` (and of the
    FO2 load cell) from `gds`; DC thresholds from the hand CDL's devices (the
    extracted devices are the same, LVS-checked)."""
    from ixant.check import magic
    base = cdl_dut(cell, cdl, load)
    net = magic.extract(gds, cell, Path(workdir) / cell, parasitics=True)
    lnet = net if load == cell else magic.extract(gds, load, Path(workdir) / load, parasitics=True)
    base.ports = magic.subckt_ports(net, cell)
    base.load_ports = magic.subckt_ports(lnet, load)
    base.defs = f".include {Path(net).resolve()}" + ("" if lnet == net else f"\n.include {Path(lnet).resolve()}")
    return base


def functional_deck(dut: Dut, corner: str, T: float, slew: float = 40e-12, tag: str = "",
                    t_in: float = 60e-12) -> tuple[sim.Deck, list]:
    """Every ordered pair of input vectors at period T (evaluated, held and received values)."""
    sec, temp, vdd = CORNERS[corner]
    body, ch = tb.functional(dut.cell, dut.ports, dut.inputs, dut.fn, vdd, T, out=dut.out, slew=slew,
                             t_in=t_in, load=dut.load(), extra=dut.defs, receivers=dut.receivers())
    return sim.Deck(f"func_{dut.cell}_{corner}{tag}", body, sec, temp), ch
