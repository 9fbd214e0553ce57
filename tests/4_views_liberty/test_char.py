"""Liberty characterization (ixant.char): the committed lib/ixant12__<corner>.lib
files read cleanly in three readers, are complete and monotonic, and three
seeded-random table entries per corner are recomputed by a fresh extraction +
ngspice run and agree with the file.

Nothing here runs the full characterization (`make char`, ~minutes); the
recomputation runs one small deck per point."""
from __future__ import annotations

import math
import random
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import BUILD, ROOT
from ixant import sim
from ixant.cells import SPECS
from ixant.char import bench
from ixant.char.arcs import CharCell, arcs, from_spec, liberty_arcs
from ixant.char.characterize import TABLES, TMAX_DIV, tables_of
from ixant.char.function import parse, sensitizations
from ixant.char.kitref import read_cell
from ixant.char.liberty import cell_group
from ixant.check import magic

CORNERS = list(sim.CORNERS)
# every cell must be in the committed libraries except PENDING: the cells whose
# Liberty is withheld (CellSpec.liberty_withheld: its tables break a library rule,
# the reason is stated there); the cells present are checked like every other cell.
PENDING = {s.name for s in SPECS if s.liberty_withheld}
SCOPE = [s for s in SPECS if s.name not in PENDING]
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


def _sta(path: Path, workdir: Path) -> str:
    workdir.mkdir(parents=True, exist_ok=True)
    tcl = workdir / "read.tcl"
    tcl.write_text(f"read_liberty {path}\nforeach c [get_lib_cells */*] {{ report_lib_cell [get_full_name $c] }}\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True,
                       timeout=120)
    return p.stdout + p.stderr + ("" if p.returncode == 0 else f"\nEXIT {p.returncode}")


def _sta_problems(out: str) -> list[str]:
    return [l for l in out.splitlines() if re.search(r"\b(warning|error)\b|EXIT", l, re.I)]


def _yosys(path: Path) -> str:
    p = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True,
                       timeout=120)
    return p.stdout + p.stderr + ("" if p.returncode == 0 else f"\nEXIT {p.returncode}")


def test_opensta_reads_without_warnings(lib):
    corner, p = lib
    out = _sta(p, BUILD / "char" / "sta" / corner)
    assert not _sta_problems(out), out[-3000:]
    for s in SCOPE:                                       # every static cell is in the library and reported
        assert f"Cell {s.name}\n" in out


def test_opensta_check_can_fail(tmp_path):
    """Control: the same check flags a library with a dangling table template."""
    bad = tmp_path / "bad.lib"
    bad.write_text(LIBS[CORNERS[0]].read_text().replace('cell_rise ("del_1_7_7")', 'cell_rise ("no_such_tmpl")', 1))
    assert _sta_problems(_sta(bad, tmp_path))


def test_yosys_reads_without_warnings(lib):
    out = _yosys(lib[1])
    assert "warning" not in out.lower() and "error" not in out.lower() and "EXIT" not in out, out


def test_liberty_parser_reads_every_cell(lib):
    corner, p = lib
    from liberty.parser import parse_liberty
    libg = parse_liberty(p.read_text())
    names = {str(c.args[0]).strip('"') for c in libg.get_groups("cell")}
    assert {s.name for s in SCOPE} <= names <= {s.name for s in SPECS}
    assert str(libg["default_operating_conditions"]).strip('"') == corner
    for k in ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"):
        assert float(libg[k]) == 20.0
    for k in ("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"):
        assert float(libg[k]) == 80.0
    for k in ("input_threshold_pct_rise", "output_threshold_pct_fall"):
        assert float(libg[k]) == 50.0
    vdd = sim.CORNERS[corner][2]
    assert float(libg["nom_voltage"]) == pytest.approx(vdd)


def test_cells_complete(lib):
    """pg_pins on every cell, related pins on every signal pin, a leakage per input
    state with `when`, arcs with the declared unateness and 7x7 tables."""
    corner, p = lib
    text = p.read_text()
    for s in _in_lib(text):
        d = read_cell(p, s.name, text)
        block = __import__("ixant.char.kitref", fromlist=["cell_block"]).cell_block(text, s.name)
        for pg in ("VPWR", "VGND", "VPB", "VNB"):
            assert f'pg_pin ("{pg}")' in block, (s.name, pg)
        npins = len(s.inputs) + (1 if s.clock else 0) + len(s.outputs)
        assert block.count('related_power_pin : "VPWR"') == npins
        assert block.count('related_ground_pin : "VGND"') == npins
        assert "cell_leakage_power" in block
        if s.inputs and not s.clock:
            assert len(d["leakage"]) == 2 ** len(s.inputs)
            assert set(d["caps"]) == set(s.inputs)
            assert all(0.5e-3 < v < 20e-3 for rf in d["caps"].values() for v in rf), d["caps"]
        cc = from_spec(s)
        want = [(a.related, a.pin, a.kind, a.when) for a in liberty_arcs(cc)]
        got = [(a["related"], a["pin"], a["type"], a["when"]) for a in d["arcs"] if a["type"] != "internal_power"]
        assert sorted(got) == sorted(want), s.name
        kinds = {(a.related, a.pin, a.kind, a.when): a for a in liberty_arcs(cc)}
        for a in d["arcs"]:
            if a["type"] not in ("combinational", "rising_edge"):
                continue
            want_t = tables_of(cc, kinds[(a["related"], a["pin"], a["type"], a["when"])])
            got_t = [t for t in TABLES if t in a["tables"]]
            assert sorted(got_t) == sorted(want_t), (s.name, a["related"], got_t)
            for t in want_t:
                i1, i2, v = a["tables"][t]
                assert len(i1) == 7 and len(i2) == 7 and len(v) == 7 and all(len(r) == 7 for r in v)


def test_tables_monotonic_in_load(lib):
    """Delay and transition grow with load at every input transition.  (Internal
    power is not checked: under the split model fall_power falls with load.)"""
    corner, p = lib
    text = p.read_text()
    bad = []
    for s in _in_lib(text):
        for a in read_cell(p, s.name, text)["arcs"]:
            for t in [t for t in DELAY_TABLES if t in a["tables"]]:
                for i, row in enumerate(a["tables"][t][2]):
                    if any(b <= x for x, b in zip(row, row[1:])):
                        bad.append((s.name, a["related"], t, i, row))
    assert not bad, bad


def _in_lib(text: str):
    return [s for s in SPECS if f'cell ("{s.name}")' in text]


# ---------------------------------------------------------------- recomputation from a fresh run

def _points(corner: str, text: str, n: int = 3):
    """Seeded random (cell, arc, table, i, j) entries of the committed file."""
    rnd = random.Random(f"ixant12-char-{corner}")
    logic = [s for s in _in_lib(text) if s.inputs and s.outputs]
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
