"""What a library cell is beyond its layout: pins in CDL order, function, class."""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Callable

from ..geom import Cell

# The receiver of the dynamic-margin benches' output loads (bench/ant/benches.py): an
# ANT cell's held 1 is verified with `held_fanout` of these pins on each output.
HELD_LOAD_PIN = ("ixant12__antand2_1", "A")

POWER = [("VGND", "inout", "ground"), ("VNB", "inout", "ground"),
         ("VPB", "inout", "power"), ("VPWR", "inout", "power")]


@dataclass
class CellSpec:
    name: str
    build: Callable[[], Cell]
    inputs: list[str] = field(default_factory=list)
    outputs: list[str] = field(default_factory=list)
    function: dict[str, str] = field(default_factory=dict)   # output -> boolean expr (Verilog syntax)
    lef_class: str = "CORE"
    cdl: str = ""                 # family CDL file under cdl/
    kit_cell: str = ""            # nearest sky130_fd_sc_hd cell, for reports
    description: str = ""
    delays: dict = field(default_factory=dict)     # (in, out) -> (rise, fall) ns, for specify
    # Clocked (ANT / dynamic) cells: modelled as a latch transparent while `clock`
    # is high whose data is the N-block function; `function` then gives, per output,
    # that data function (Verilog syntax over the data inputs).  Empty for static cells.
    clock: str = ""
    # Precharged (dynamic) clocked cells: the only output edge a data change can
    # cause while the clock is high ("rise" for ANT: node a can only discharge).
    # The characterizer then measures the transparent arc for that edge alone, and
    # a data change towards the other output value must settle before the clock
    # rises (setup_rising).  Empty for static cells and true latches.
    eval_edge: str = ""
    # Declared complementary data pins (pin -> its true pin, e.g. {"A_N": "A"}): side
    # states with a pair equal are not physical and get no timing arc.
    complements: dict = field(default_factory=dict)
    # Return-to-zero inputs (a usage rule, e.g. a comparator without ground switch):
    # the data sit in a state with the output's function false while the clock is
    # low and change only after it rises, so the cell has no clock->out arc and no
    # setup_rising check; its output follows the data (transparent arcs).
    rtz: bool = False
    # ANT outputs: the number of HELD_LOAD_PIN receivers (plus the benches' wire) on each
    # output at which the dynamic-margin benches verify the held 1 at every corner
    # (reports/ant_margins.md, reports/ocell_margins.md).  0: no such limit is stated.
    held_fanout: int = 0
    held_wire: float = 2e-15      # F of wire on each output with those receivers (the benches' WIRE_F)
    usage: str = ""               # usage rules for datasheet / Liberty / Verilog comments
    # Liberty withheld: characterized on request only (`python -m ixant.char --clocked
    # <cell>`), never written by `make char`, because its tables break a library rule;
    # the reason, as the datasheet and the tests state it.  Empty for every shipped cell.
    liberty_withheld: str = ""

    @property
    def pins(self) -> list[tuple[str, str, str]]:
        """(name, direction, use) in CDL order: inputs, power, outputs."""
        clk = [(self.clock, "input", "clock")] if self.clock else []
        return ([(p, "input", "signal") for p in self.inputs] + clk + POWER +
                [(p, "output", "signal") for p in self.outputs])

    @property
    def is_logic(self) -> bool:
        return self.lef_class == "CORE" and bool(self.outputs) and bool(self.inputs)
