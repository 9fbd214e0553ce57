"""Timing arcs from a cell's *declared* function (never inferred from the netlist).

Static cells: one `combinational` arc per (input, output, sensitizing side-input
state).  When an input has a single sensitizing side state (inv, buf, nand2)
the arc carries no `when`; when it has several (maj3, xor, ...) one arc per
state is emitted, each with `when`/`sdf_cond`, because the side inputs then
change the delay.

Clocked (ANT) cells, CellSpec.clock set: the cell is modelled as a latch that
is transparent while the clock is high; `function[out]` is the latch data
function.  Arcs:
  * clock -> out   `rising_edge`   (output takes the data value when the clock opens)
  * data  -> out   `combinational`, measured with the clock high (the transparent path)
  * data  vs clock `setup_falling` / `hold_falling` constraints (the latch closes on the falling clock)
Precharged (dynamic) clocked cells (CellSpec.eval_edge, the ANT cells): while
the clock is high the output can only move towards eval_edge (node a only
discharges), so the transparent data -> out arc has tables for that edge alone,
setup_falling / hold_falling apply to the data edge that causes it, and the
other data edge gets a `setup_rising` check (it must settle before the clock
opens: once node a has discharged nothing recharges it).
All of these are measured by the benches in bench.py from the same arc records,
so a clocked cell is added by declaring its CellSpec only.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .function import Expr, parse, sensitizations, states, when


@dataclass(frozen=True)
class Arc:
    kind: str            # 'combinational' | 'rising_edge' | 'setup_falling' | 'hold_falling' | 'setup_rising'
    related: str         # related (input / clock) pin
    pin: str             # output pin (delay arcs) or constrained data pin (constraints)
    sense: str           # positive_unate | negative_unate | non_unate
    side: tuple = ()     # ((pin, bool), ...) held values of the other inputs (and clock)
    when: str = ""       # Liberty `when` ("" = unconditional)

    @property
    def side_dict(self) -> dict:
        return dict(self.side)

    @property
    def key(self) -> str:
        w = ("_" + "".join(f"{p}{int(v)}" for p, v in self.side)) if self.when else ""
        return f"{self.kind}_{self.related}_{self.pin}{w}"


@dataclass
class CharCell:
    """Everything the characterizer needs about one cell."""
    name: str
    inputs: list[str]                  # data inputs, not the clock
    outputs: list[str]
    function: dict[str, str]           # declared, Verilog syntax
    area: float                        # um^2
    clock: str = ""
    eval_edge: str = ""                # precharged cells: the output edge of an evaluation (CellSpec)
    complements: dict = field(default_factory=dict)   # complement pin -> true pin (CellSpec)
    rtz: bool = False                  # return-to-zero inputs (CellSpec): no clock arc, no setup_rising
    kit_cell: str = ""
    description: str = ""
    exprs: dict[str, Expr] = field(default_factory=dict)

    def __post_init__(self):
        self.exprs = {o: parse(f) for o, f in self.function.items()}
        for o, e in self.exprs.items():
            bad = [n for n in e.names() if n not in self.inputs]
            if bad:
                raise ValueError(f"{self.name}: function of {o} uses undeclared pins {bad}")

    @property
    def all_inputs(self) -> list[str]:
        return self.inputs + ([self.clock] if self.clock else [])

    @property
    def is_clocked(self) -> bool:
        return bool(self.clock)

    @property
    def is_dynamic(self) -> bool:
        return bool(self.clock and self.eval_edge)

    def output_value(self, out: str, env: dict) -> bool:
        return self.exprs[out].eval(env)


def from_spec(spec) -> CharCell:
    c = spec.build()
    area = (c.width / 200.0) * (c.height / 200.0)       # DBU is 5 nm
    return CharCell(spec.name, list(spec.inputs), list(spec.outputs), dict(spec.function), round(area, 6),
                    clock=spec.clock, eval_edge=getattr(spec, "eval_edge", ""),
                    complements=dict(getattr(spec, "complements", {})), rtz=getattr(spec, "rtz", False),
                    kit_cell=spec.kit_cell,
                    description=spec.description)


# Above this many sensitizing side states per (pin, output) (an 8-input comparator
# has 16 per pin) one state per sense is kept: the table set stays per pin and
# edge, not per state, as in the kit's wide cells (e.g. a21o has no `when` at all).
MAX_WHEN = 4


def cell_sensitizations(cell: CharCell, out: str, pin: str) -> list:
    """Sensitizing side states of `pin` for `out` over the pins `out` depends on
    (the others stay 0 in the benches and out of `when`): physical ones only (no
    declared complement pair equal), at most MAX_WHEN (else the first of each sense)."""
    f = cell.exprs[out]
    support = [p for p in cell.inputs if p in f.names()]          # pins the output depends on
    sens = sensitizations(f, pin, support) if pin in support else []
    pairs = [(n, t) for n, t in cell.complements.items() if pin not in (n, t) and n in support and t in support]
    sens = [s for s in sens if all(s.side[n] != s.side[t] for n, t in pairs)]
    if len(sens) > MAX_WHEN:
        first = {}
        for s in sens:
            first.setdefault(s.sense, s)
        sens = list(first.values())
    return sens


def arcs(cell: CharCell) -> list[Arc]:
    out: list[Arc] = []
    for o in cell.outputs:
        f = cell.exprs[o]
        if not f.names():
            continue                                    # tie cells: constant, no arcs
        for p in cell.inputs:
            sens = cell_sensitizations(cell, o, p)
            clk = ((cell.clock, True),) if cell.is_clocked else ()
            for s in sens:
                side = tuple(sorted(s.side.items())) + clk
                # `when` names the side inputs only where there are several sensitizing
                # states; the clock of a latch arc is implied (the kit's latches do the same)
                pins = [q for q in cell.inputs if q != p]
                cond = when(dict(side), pins) if len(sens) > 1 else ""
                out.append(Arc("combinational", p, o, s.sense, side, cond))
        if cell.is_clocked and not cell.rtz:
            # the clock opens the latch: output goes to f(data); one arc per data
            # state that makes f true and one that makes it false is enough for
            # rise and fall; the bench picks them (see bench.edge_states).
            out.append(Arc("rising_edge", cell.clock, o, "non_unate"))
    if cell.is_clocked:
        kinds = ("setup_falling", "hold_falling") + (("setup_rising",) if cell.is_dynamic and not cell.rtz else ())
        for p in cell.inputs:
            for kind in kinds:
                out.append(Arc(kind, cell.clock, p, "non_unate"))
    return out



def leakage_states(cell: CharCell) -> list[dict]:
    return list(states(cell.all_inputs))


def liberty_arcs(cell: CharCell) -> list[Arc]:
    """The arcs as the Liberty states them.  A clocked cell has one transparent
    (data -> out) arc per (pin, output), without `when`: the writer merges the
    measured sensitizations into it (worst value per table entry; `non_unate`
    where their senses differ).  OpenSTA pairs every data->out arc of a latch with
    a setup check, and with several `when` arcs per pin it paired the second one
    with the precharged cells' setup_rising check and warned (1113) that it is
    inconsistent with the rising enable; the kit's latches also have a single
    D->Q arc."""
    out = []
    every = arcs(cell)
    for a in every:
        if not (cell.is_clocked and a.kind == "combinational"):
            out.append(a)
            continue
        same = [b for b in every if b.kind == a.kind and b.related == a.related and b.pin == a.pin]
        if same[0] != a:
            continue
        if len(same) == 1:
            out.append(a)
            continue
        senses = {b.sense for b in same}
        out.append(Arc(a.kind, a.related, a.pin, senses.pop() if len(senses) == 1 else "non_unate"))
    return out
