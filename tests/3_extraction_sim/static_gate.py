"""The static post-layout gate: the deck of test_postlayout_sim.py and its judging,
one function each, so that test_sim_garbled.py judges a damaged run with the same code.

Pass levels: an output is a logic 1 above 0.9*VDD and a 0 below 0.1*VDD after settling
(full-swing CMOS); both delays (input rise and fall to the output's 50 % crossing) lie
in (0, T/2).  Every level and delay is read through sim.measured: a measure without a
value (ngspice found no crossing) fails the gate by name."""
from __future__ import annotations

from ixant import sim
from ixant.cells import SPECS

LOGIC = [s for s in SPECS if s.outputs and not s.clock]   # clocked (ANT) cells: test_ant_postlayout.py
LOAD_F = 5e-15
SLEW = 50e-12          # input 0-100 % ramp (20-80 % = 30 ps)
PERIOD = 2e-9
WANT = {"!A": (1, 0), "A": (0, 1), "1'b1": (1, 1), "1'b0": (0, 0)}   # output with the input low, high


def deck(corner: str, pex: dict, cells: list | None = None, name: str | None = None,
         vin: str | None = None) -> sim.Deck:
    """All `cells` (default LOGIC) on one input `in`, each with LOAD_F on its output o<k>.
    `pex`: {cell: (extracted netlist, its subckt ports)}.  `vin`: the input source card
    (default: low until T/4, high until 3T/4, low to T)."""
    cells = LOGIC if cells is None else cells
    section, temp, vdd = sim.CORNERS[corner]
    lines = [f".include {pex[s.name][0]}" for s in cells]
    lines += [f"VDD vdd 0 {vdd}",
              vin or f"VIN in 0 PULSE(0 {vdd} {PERIOD / 4} {SLEW} {SLEW} {PERIOD / 2} {4 * PERIOD})"]
    meas = []
    for k, s in enumerate(cells):
        nets = {"VGND": "0", "VNB": "0", "VPWR": "vdd", "VPB": "vdd"}
        for p in s.inputs:
            nets[p] = "in"
        for p in s.outputs:
            nets[p] = f"o{k}"
        ports = pex[s.name][1]
        lines.append(f"X{k} {' '.join(nets[p] for p in ports)} {s.name}")
        lines.append(f"C{k} o{k} 0 {LOAD_F}")
        # input low until T/4, high until 3T/4 (+slew), low again to T: levels just before each edge
        meas += [f"meas tran lo{k} find v(o{k}) at={PERIOD / 4 - 10e-12}",
                 f"meas tran hi{k} find v(o{k}) at={3 * PERIOD / 4 - 10e-12}"]
        if s.inputs:
            inverting = s.function[s.outputs[0]].startswith("!")
            e1, e2 = ("fall", "rise") if inverting else ("rise", "fall")
            meas += [f"meas tran d{k}_a trig v(in) val={vdd / 2} rise=1 targ v(o{k}) val={vdd / 2} {e1}=1",
                     f"meas tran d{k}_b trig v(in) val={vdd / 2} fall=1 targ v(o{k}) val={vdd / 2} {e2}=1"]
    body = "\n".join(lines) + f"\n.tran 1p {PERIOD}\n.control\nrun\n" + "\n".join(meas) + "\n.endc\n"
    return sim.Deck(name or f"postlayout_{corner}", body, section, temp)


def judge(m: dict, corner: str, cells: list | None = None) -> tuple[dict, list]:
    """-> (values {measure: value}, failures [(cell, what, want, got)]) of one run of
    `deck(corner, ..., cells)`.  ToolError (sim.measured) naming every level or delay
    measure that has no value."""
    cells = LOGIC if cells is None else cells
    vdd = sim.CORNERS[corner][2]
    names = []
    for k, s in enumerate(cells):
        names += [f"lo{k}", f"hi{k}"] + ([f"d{k}_a", f"d{k}_b"] if s.inputs else [])
    v = sim.measured(m, names, where=f"the static post-layout run at {corner}")
    fails = []
    for k, s in enumerate(cells):
        want = WANT[s.function[s.outputs[0]]]
        got = (v[f"lo{k}"], v[f"hi{k}"])
        for w, x in zip(want, got):
            if not (x > 0.9 * vdd if w else x < 0.1 * vdd):
                fails.append((s.name, "level", want, got))
        if s.inputs:
            d = (v[f"d{k}_a"], v[f"d{k}_b"])
            if not all(0 < x < PERIOD / 2 for x in d):
                fails.append((s.name, "delay", (0, PERIOD / 2), d))
    return v, fails
