"""Liberty characterization (ixant.char): the committed lib/ixant12__<corner>.lib
files read cleanly in three readers (OpenSTA, Yosys, liberty-parser) and the
project's own (ixant.char.kitref), through the gates of liberty_gates.py that
test_liberty_garbled.py shows rejecting damaged copies; are complete and monotonic;
and three seeded-random table entries per corner are recomputed by a fresh extraction +
ngspice run and agree with the file.

Nothing here runs the full characterization (`make char`, ~minutes); the
recomputation runs one small deck per point."""
from __future__ import annotations

import math
import random
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import BUILD, ROOT
from ixant import sim
from ixant.char import bench
from ixant.char.arcs import CharCell, arcs, from_spec, liberty_arcs
from ixant.char.characterize import TMAX_DIV
from ixant.char.function import parse, sensitizations
from ixant.char.kitref import read_cell
from ixant.char.liberty import cell_group
from ixant.check import magic
from liberty_gates import (completeness_problems, in_lib, liberty_parser_problems, sta_output, sta_problems,
                           sta_problems_in, yosys_problems)

CORNERS = list(sim.CORNERS)
LIBS = {k: ROOT / "lib" / f"ixant12__{k}.lib" for k in CORNERS}
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


# ---------------------------------------------------------------- functions and arcs (no simulation)

def test_function_parse_eval_and_liberty():
    f = parse("(A&B)|(A&C)|(B&C)")
    assert [f.eval({"A": a, "B": b, "C": c}) for a in (0, 1) for b in (0, 1) for c in (0, 1)] == \
        [False, False, False, True, False, True, True, True]
    assert parse("!(A&B)").liberty() == "!(A & B)"
    assert parse("A ^ B & C").eval({"A": 1, "B": 1, "C": 0}) is True      # & binds tighter than ^
    assert parse("1'b1").liberty() == "1"
    with pytest.raises(ValueError):
        parse("A & (B")


def test_sensitization_gives_when_only_where_side_inputs_matter():
    nand = CharCell("nand2", ["A", "B"], ["Y"], {"Y": "!(A&B)"}, 1.0)
    a = arcs(nand)
    assert [(x.related, x.sense, x.when) for x in a] == [("A", "negative_unate", ""), ("B", "negative_unate", "")]
    maj = CharCell("maj3", ["A", "B", "C"], ["X"], {"X": "(A&B)|(A&C)|(B&C)"}, 1.0)
    wa = sorted(x.when for x in arcs(maj) if x.related == "A")
    assert wa == ["!B&C", "B&!C"]
    xor = parse("A^B")
    assert {s.sense for s in sensitizations(xor, "A", ["A", "B"])} == {"positive_unate", "negative_unate"}


def test_clocked_cell_declares_latch_arcs_and_group():
    """An ANT cell is added by declaration: CellSpec.clock -> latch arcs and a latch group."""
    c = CharCell("ant_and2", ["A", "B"], ["Q"], {"Q": "A&B"}, 1.0, clock="CLK")
    kinds = sorted({(x.kind, x.related, x.pin) for x in arcs(c)})
    assert ("rising_edge", "CLK", "Q") in kinds
    assert ("combinational", "A", "Q") in kinds and ("combinational", "B", "Q") in kinds
    assert ("setup_falling", "CLK", "A") in kinds and ("hold_falling", "CLK", "B") in kinds
    d = [x for x in arcs(c) if x.kind == "combinational" and x.related == "A"][0]
    assert d.when == "" and dict(d.side) == {"B": True, "CLK": True}    # transparent path: clock high
    from ixant.char.characterize import CellResult
    r = CellResult(c, "tt_025C_1v80", caps={"A": (1e-3, 1e-3), "B": (1e-3, 1e-3), "CLK": (1e-3, 1e-3)})
    text = "\n".join(cell_group(r))
    assert 'latch ("IQ","IQN")' in text and 'enable : "CLK";' in text and 'data_in : "A & B";' in text
    assert 'function : "IQ";' in text and 'clock : "true";' in text


def test_clocked_cell_liberty_has_one_transparent_arc_per_pin():
    """Measured per sensitization, stated once per (pin, output) in the Liberty
    (OpenSTA pairs each latch data->out arc with a setup check)."""
    maj = CharCell("ant_maj3", ["A", "B", "C"], ["X"], {"X": "(A&B)|(A&C)|(B&C)"}, 1.0, clock="CLK",
                   eval_edge="rise")
    assert len([x for x in arcs(maj) if x.kind == "combinational" and x.related == "A"]) == 2
    la = [x for x in liberty_arcs(maj) if x.kind == "combinational"]
    assert [(x.related, x.when, x.sense) for x in la] == [(p, "", "positive_unate") for p in "ABC"]
    xor = CharCell("ant_xor2", ["A", "B"], ["X"], {"X": "A^B"}, 1.0, clock="CLK", eval_edge="rise")
    assert {x.sense for x in liberty_arcs(xor) if x.kind == "combinational"} == {"non_unate"}
    static = CharCell("maj3", ["A", "B", "C"], ["X"], {"X": "(A&B)|(A&C)|(B&C)"}, 1.0)
    assert liberty_arcs(static) == arcs(static)                 # static cells keep their `when` arcs


def test_latch_bench_helpers():
    c = CharCell("ant_or2", ["A", "B"], ["Q"], {"Q": "A|B"}, 1.0, clock="CLK")
    v0, v1 = bench.edge_states(c, "Q")
    assert not c.output_value("Q", v0) and c.output_value("Q", v1)
    assert sum(v0[p] != v1[p] for p in c.inputs) == 1          # one data input moves


def test_constraint_bisection_on_a_latch(tmp_path):
    """The setup/hold bisection deck on a circuit whose answer is known without it:
    an ideal switch (on while CLK is above VDD/2) into an RC, tau = 2 kOhm x (20 fF
    + the bench's 5 fF load) = 50 ps.  The setup criterion "the output reaches
    90 % of VDD" then needs the data (a 17 ps ramp, as good as a step here) tau ln 10
    = 115.1 ps before the clock's 50 % point, which the 1.1 x delay criterion
    (dref = 35 ps) does not tighten.  Tolerance: the bisection resolution (4 ps)
    plus 2 ps for the time step and the ramp.  Then a bracket that cannot contain
    the answer must be reported, not answered."""
    from ixant.char.characterize import _constraint_points, CellResult
    net_p = tmp_path / "swlatch.spice"
    net_p.write_text(".subckt swlatch D CLK Q VPWR VGND VPB VNB\n"
                     "S1 D Q CLK VGND swm\n.model swm sw vt=0.9 vh=0.001 ron=2k roff=1e15\n"
                     "Cq Q VGND 20f\n.ends\n")
    cell = CharCell("swlatch", ["D"], ["Q"], {"Q": "D"}, 1.0, clock="CLK")
    net = bench.Netlist(net_p, "swlatch", ["D", "CLK", "Q", "VPWR", "VGND", "VPB", "VNB"])
    pts = _constraint_points(CellResult(cell, "tt_025C_1v80"), net, [0.01])
    sel = [k for k in pts if pts[k].kind == "setup_falling" and k[2] == "rise"]
    cd = bench.constraint_deck("bis", [pts[k] for k in sel], "tt_025C_1v80", 0.001, 0.004)
    lo, hi = bench.parse_constraint(cd, sim.run(cd.deck, tmp_path / "bis"))[0]
    assert 0 < hi - lo <= 0.004
    assert abs(hi - 0.050 * math.log(10)) < 0.006, (lo, hi)
    # a bracket that lies wholly above the answer: its lower end passes -> reported
    pts[sel[0]].offsets = [hi + 0.1, hi + 0.3]
    cd = bench.constraint_deck("bis2", [pts[sel[0]]], "tt_025C_1v80", 0.002, 0.004)
    with pytest.raises(RuntimeError, match="smallest offset passes"):
        bench.parse_constraint(cd, sim.run(cd.deck, tmp_path / "bis2"))


# ---------------------------------------------------------------- the committed files

@pytest.fixture(scope="module", params=CORNERS)
def lib(request):
    p = LIBS[request.param]
    assert p.exists(), f"{p} missing: run `make char`"
    return request.param, p


def test_opensta_reads_without_warnings(lib):
    """OpenSTA read_liberty + report_lib_cell: no warning or error, every cell reported
    (liberty_gates.sta_problems; test_liberty_garbled.py: it rejects damaged copies)."""
    corner, p = lib
    bad = sta_problems(p, BUILD / "char" / "sta" / corner)
    assert not bad, bad[:40]


def test_opensta_check_can_fail(tmp_path):
    """Control: the same check flags a library with a dangling table template."""
    bad = tmp_path / "bad.lib"
    bad.write_text(LIBS[CORNERS[0]].read_text().replace('cell_rise ("del_1_7_7")', 'cell_rise ("no_such_tmpl")', 1))
    assert sta_problems_in(sta_output(bad, tmp_path))


def test_yosys_reads_without_warnings(lib):
    """Yosys read_liberty -lib: no warning or error; the table shapes (liberty_gates.yosys_problems)."""
    bad = yosys_problems(lib[1])
    assert not bad, bad[:40]


def test_liberty_parser_reads_every_cell(lib):
    """liberty-parser: every cell, the corner's header values, the table shapes
    (liberty_gates.liberty_parser_problems)."""
    corner, p = lib
    bad = liberty_parser_problems(p, corner)
    assert not bad, bad[:40]


def test_cells_complete(lib):
    """pg_pins on every cell, related pins on every signal pin, a leakage per input
    state with `when`, arcs with the declared unateness and 7x7 tables, read by the
    project's reader ixant.char.kitref (liberty_gates.completeness_problems)."""
    bad = completeness_problems(lib[1])
    assert not bad, bad[:40]


def test_tables_monotonic_in_load(lib):
    """Delay and transition grow with load at every input transition.  (Internal
    power is not checked: under the split model fall_power falls with load.)"""
    corner, p = lib
    text = p.read_text()
    bad = []
    for s in in_lib(text):
        for a in read_cell(p, s.name, text)["arcs"]:
            for t in [t for t in DELAY_TABLES if t in a["tables"]]:
                for i, row in enumerate(a["tables"][t][2]):
                    if any(b <= x for x, b in zip(row, row[1:])):
                        bad.append((s.name, a["related"], t, i, row))
    assert not bad, bad


# ---------------------------------------------------------------- recomputation from a fresh run

def _points(corner: str, text: str, n: int = 3):
    """Seeded random (cell, arc, table, i, j) entries of the committed file."""
    rnd = random.Random(f"ixant12-char-{corner}")
    logic = [s for s in in_lib(text) if s.inputs and s.outputs]
    out = []
    for _ in range(n):
        s = rnd.choice(logic)
        d = read_cell(None, s.name, text)
        a = rnd.choice([x for x in d["arcs"] if x["type"] in ("combinational", "rising_edge")])
        t = rnd.choice([t for t in DELAY_TABLES if t in a["tables"]])
        i, j = rnd.randrange(7), rnd.randrange(7)
        out.append((s, a, t, i, j))
    return out


@pytest.mark.parametrize("corner", CORNERS)
def test_recompute_random_points(corner, lib_gds):
    """Three seeded-random table entries per corner, recomputed by a fresh Magic
    extraction of a fresh GDS and one ngspice deck per point, agree with the
    committed file within 2 %.  The deck uses half the characterization time
    step (TMAX_DIV measured: <= 0.5 % discretisation error at T/15), so the
    2 % is the numerical reproducibility, with room for the step; for delays
    near zero (slow input, light load) the error of a crossing time scales with
    the output transition, so 2 % is taken of max(|value|, transition)."""
    text = LIBS[corner].read_text()
    pts = _points(corner, text)
    work = BUILD / "char" / "recompute" / corner

    def one(k):
        s, a, t, i, j = pts[k]
        cell = from_spec(s)
        net_p = magic.extract(lib_gds, s.name, work / f"x{k}_{s.name}", parasitics=True)
        net = bench.Netlist(net_p, s.name, magic.subckt_ports(net_p, s.name))
        # the measured arcs behind the Liberty one: itself, or for a clocked cell's merged
        # transparent arc every sensitization (the Liberty entry is their worst)
        la = [x for x in liberty_arcs(cell) if x.related == a["related"] and x.pin == a["pin"]
              and x.when == a["when"] and x.kind == a["type"]][0]
        measured = [x for x in arcs(cell) if x == la or (cell.is_clocked and not la.when and x.kind == la.kind
                                                          and x.related == la.related and x.pin == la.pin)]
        i1, i2, _ = a["tables"][t]
        slew, load = i1[i], i2[j]
        trans = [a["tables"][x][2][i][j] for x in ("rise_transition", "fall_transition") if x in a["tables"]]
        tmax = min(trans) / (2 * TMAX_DIV)
        # the window holds the output transition and, for precharged cells (delay up to
        # ~10x the transition in the comparators), the cell delay, as in the characterizer
        delays = [a["tables"][x][2][i][j] for x in ("cell_rise", "cell_fall") if x in a["tables"]]
        settle = max(max(trans), 0.2 * slew, max(delays) / 2 if cell.is_dynamic else 0.0)
        td = bench.timing_deck(f"re{k}_{s.name}", [bench.Group(cell, net, x, [(slew, load)]) for x in measured],
                               corner, settle_ns=settle, tmax_ns=tmax)
        rows = bench.parse_timing(td, sim.run(td.deck, work / f"re{k}", env={"OMP_NUM_THREADS": "1"}))
        got = {t: max(r[0][t] for r in rows)}
        want = a["tables"][t][2][i][j]
        tr = a["tables"]["rise_transition" if "rise" in t else "fall_transition"][2][i][j]
        return s.name, a["related"], a["when"], t, slew, load, want, got[t], tr

    with ThreadPoolExecutor(3) as ex:
        rows = list(ex.map(one, range(len(pts))))
    bad = []
    for name, rel, when, t, slew, load, want, got, tr in rows:
        print(f"  {corner} {name} {rel} {when} {t} slew {slew} load {load}: lib {want:.5f} ngspice {got:.5f}")
        if abs(got - want) > 0.02 * max(abs(want), tr):
            bad.append((name, rel, t, slew, load, want, got))
    assert not bad, bad
