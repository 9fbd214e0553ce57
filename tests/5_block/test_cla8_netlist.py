"""The tree CLA generator (ixant/blocks/tree_cla.py, issue 13): the tree's counts and
clocks at n = 8, 16 and 32, the committed CLA8 netlist equal to a fresh one, the drive
choice at its limit, the transistor count beside the paper's eq. (5), and
reports/block_cla8.md equal to a fresh one."""
from __future__ import annotations

import re
from collections import Counter

import pytest

from conftest import ROOT
from ixant.blocks import count as C
from ixant.blocks import report as R
from ixant.blocks import tree_cla as T
from ixant.blocks.__main__ import main, netlist_text
from ixant.cells import BY_NAME
from ixant.char.kitref import cell_block

NETLIST = ROOT / "block" / "cla8cmp" / "ixant12_cla8cmp.v"


@pytest.mark.parametrize("n", [8, 16, 32])
def test_tree_counts_and_clocks(n):
    """n.log2 n - n + 1 o cells, n - 1 of them G-only (the tree-CLA paper, eq. (3)-(4)); stage
    s on CLK when even and CLKB when odd; each name says its stage and bit."""
    b, m = T.build(n), T.levels(n)
    fam = Counter(i.family for i in b.insts)
    assert fam[T.OFULL] + fam[T.OG] == n * m - n + 1
    assert fam[T.OG] == n - 1
    assert (fam[T.GEN], fam[T.GEN0], fam[T.PROP], fam[T.SUM], fam[T.INV]) == (n - 1, 1, n, n, 4 * n + 1)
    for i in b.insts:
        if i.stage is not None:
            assert i.pins["CLK"] == ("CLK" if i.stage % 2 == 0 else "CLKB"), i.name
        assert re.fullmatch(r"(pg_(gen|prop)|o\d+|sum|inv_(an|bn|cn|pn))_\d+|cmp_eq4|cmp_inv_eq", i.name), i.name
    assert {i.stage for i in b.insts if i.family == T.SUM} == {m + 1}
    assert {i.stage for i in b.insts if i.name.startswith(f"o{m}_")} == {m}


@pytest.mark.parametrize("n", [8, 16, 32])
def test_every_net_has_one_driver_and_a_load(n):
    b = T.build(n)
    drivers = Counter(net for i in b.insts for p, net in i.pins.items() if p in BY_NAME[i.cell].outputs)
    assert max(drivers.values()) == 1
    inputs = {p for p, d, _ in b.ports if d == "input"}
    read = {net for i in b.insts for p, net in i.pins.items() if p not in BY_NAME[i.cell].outputs}
    undriven = {net for net in read if net.split("[")[0] not in inputs and net not in drivers}
    assert not undriven
    outputs = {p for p, d, _ in b.ports if d == "output"}
    unread = {net for net in drivers if net not in read and net.split("[")[0] not in outputs}
    assert not unread


def test_committed_netlist_equals_a_fresh_one():
    assert NETLIST.read_text() == netlist_text(8), "block/cla8cmp/ixant12_cla8cmp.v: run `make cla8`"


def test_ports_of_the_specification():
    text = NETLIST.read_text()
    assert "module ixant12_cla8cmp (CLK, CLKB, A, B, CIN, S, COUT, CA, CB, EQ\n" in text
    for decl in ("input  [7:0] A;", "input  [7:0] B;", "output [7:0] S;", "input  [3:0] CA;", "output EQ;"):
        assert decl in text


@pytest.mark.parametrize("n", [12, 1, 0])
def test_a_width_not_a_power_of_two_is_refused(n, capsys):
    with pytest.raises(ValueError, match="not a power of two"):
        T.build(n)
    assert main(["netlist", "--bits", str(n), "--out", "/dev/null"]) == 2
    assert "not a power of two" in capsys.readouterr().err


# --------------------------------------------------------------------------- drives
CAPS = {T.HELD_LOAD_PIN: 0.002}          # pF: 1x verified at 2 x 2 fF, 2x at 4 x 2 fF
FAMILY = ["ixant12__anto_1", "ixant12__anto_2"]


@pytest.mark.parametrize("load, cell", [
    (0.004, "ixant12__anto_1"),            # exactly the 1x cell's verified load
    (0.004 * 1.001, "ixant12__anto_2"),    # just past it
    (0.008, "ixant12__anto_2"),            # exactly the 2x cell's
    (0.008 * 1.001, "ixant12__anto_2"),    # past every drive: the largest, listed by overloads
])
def test_drive_choice_at_its_limits(load, cell):
    assert T.pick_drive(FAMILY, load, CAPS) == cell


def test_overloads_judges_every_ant_output_of_the_cla8():
    b = T.build(8)
    caps = T.pin_caps([i.cell for i in b.insts] + [T.HELD_LOAD_PIN[0]])
    over = {net for net, *_ in T.overloads(b, caps)}
    for net, (inst, _) in b.drivers().items():
        if BY_NAME[inst.cell].held_fanout:
            load, lim = T.net_load(b, net, caps), T.verified_load(inst.cell, caps)
            assert (net in over) == (load > lim), net
    assert "g_0_0" in over, "g0 drives three o cells, a sum cell and an inverter"


def tiny(go_loads: int, po_loads: int) -> T.Block:
    """One o cell whose GO and PO drive `go_loads` and `po_loads` antand2 B pins (B: its
    capacitance is set apart from HELD_LOAD_PIN's in the tests below)."""
    b = T.Block("tiny", 2, [])
    b.insts = [T.Inst("o", T.OFULL, {"GH": "a", "GL": "b", "PH": "c", "PL": "d", "CLK": "CLK", "GO": "go", "PO": "po"}, 1)]
    for k in range(go_loads):
        b.insts.append(T.Inst(f"rg{k}", "ixant12__antand2_1", {"A": "e", "B": "go", "CLK": "CLK", "X": f"yg{k}"}, 2))
    for k in range(po_loads):
        b.insts.append(T.Inst(f"rp{k}", "ixant12__antand2_1", {"A": "e", "B": "po", "CLK": "CLK", "X": f"yp{k}"}, 2))
    return b


@pytest.mark.parametrize("go, po", [(1, 3), (3, 1)])
def test_a_two_output_cell_is_sized_for_its_larger_load_in_either_order(go, po):
    caps = {T.HELD_LOAD_PIN: 0.002, ("ixant12__antand2_1", "B"): 0.002}
    b = tiny(go, po)
    T.choose_drives(b, caps)
    assert b.insts[0].cell == "ixant12__anto_2"
    b = tiny(1, 2)
    T.choose_drives(b, caps)
    assert b.insts[0].cell == "ixant12__anto_1"


@pytest.mark.parametrize("b_cap, listed", [(0.002, False), (0.002 * 1.001, True)])
def test_overloads_at_its_limit(b_cap, listed):
    """Four receivers on a 2x output: exactly its verified load is not listed, just past it is."""
    caps = {T.HELD_LOAD_PIN: 0.002, ("ixant12__antand2_1", "B"): b_cap}
    b = tiny(4, 0)
    T.choose_drives(b, caps)
    assert b.insts[0].cell == "ixant12__anto_2"
    assert [o[0] for o in T.overloads(b, caps)] == (["go"] if listed else [])


@pytest.mark.parametrize("rise, fall", [(0.002, 0.003), (0.003, 0.002)])
def test_pin_caps_take_the_larger_of_rise_and_fall_in_either_order(rise, fall, run_dir):
    block = cell_block((ROOT / "lib" / "ixant12__tt_025C_1v80.lib").read_text(), "ixant12__antand2_1")
    pin_a = block.index('pin ("A")')
    head, tail = block[:pin_a], block[pin_a:]
    tail = re.sub(r"rise_capacitance : [\d.]+", f"rise_capacitance : {rise}", tail, count=1)
    tail = re.sub(r"fall_capacitance : [\d.]+", f"fall_capacitance : {fall}", tail, count=1)
    lib = run_dir / "one.lib"
    lib.write_text(head + tail)
    assert T.pin_caps(["ixant12__antand2_1"], lib)[("ixant12__antand2_1", "A")] == 0.003


def test_pin_caps_fail_on_a_cell_missing_from_the_liberty(run_dir):
    lib = run_dir / "one.lib"
    lib.write_text(cell_block((ROOT / "lib" / "ixant12__tt_025C_1v80.lib").read_text(), "ixant12__antand2_1"))
    with pytest.raises(KeyError, match="ixant12__antog_1"):
        T.pin_caps(["ixant12__antand2_1", "ixant12__antog_1"], lib)


# --------------------------------------------------------------------------- count
EXPLAINED = {"inverters": -2}     # the clock inverter of T_I = 8n + 2: CLKB is a port (reports/block_cla8.md)


def differences(b, n) -> dict:
    c, f = C.count(b), C.formula(n)
    return {t: c["paper"].get(t, 0) - f[t] for t in C.TERMS if c["paper"].get(t, 0) != f[t]}


@pytest.mark.parametrize("n", [8, 16, 32])
def test_count_the_papers_way_differs_only_where_explained(n):
    assert sum(C.formula(n).values()) == C.total_formula(n)
    assert differences(T.build(n), n) == EXPLAINED
    assert C.total_formula(8) == 577 and C.total_formula(32) == 3425     # the paper's Table II


def test_count_sees_a_cell_more_or_less():
    """Just past the count: one o cell removed, or one inverter added, is a difference not explained."""
    b = T.build(8)
    b.insts = [i for i in b.insts if i.name != "o2_5"]
    assert differences(b, 8) == {**EXPLAINED, "o cells: G halves": -10, "o cells: P halves": -9}
    b = T.build(8)
    b.insts.append(T.Inst("inv_extra_0", "ixant12__inv_1", {"A": "CIN", "Y": "x"}))
    assert differences(b, 8) == {}, "the extra inverter fills the clock inverter's place: no longer as explained"


@pytest.mark.parametrize("damage", ["no subcircuit", "no device"])
def test_count_fails_on_an_unreadable_cdl(damage):
    subs = C.subckts()
    if damage == "no subcircuit":
        del subs["ixant12__antsum_1"]
    else:
        subs["ixant12__antsum_1"] = C.netlist.Subckt("ixant12__antsum_1", subs["ixant12__antsum_1"].ports)
    with pytest.raises(ValueError, match=damage):
        C.count(T.build(8), subs)


def test_count_as_drawn_is_the_papers_way_plus_the_fingers():
    c = C.count(T.build(8))
    assert sum(c["drawn"].values()) - sum(c["paper"].values()) == sum(c["fingers"].values()) > 0
    assert {role for _, role in c["fingers"]} == {"P1", "P2"}


def test_report_equals_a_fresh_one(run_dir):
    assert (ROOT / "reports" / "block_cla8.md").read_text() == R.text(run_dir), \
        "reports/block_cla8.md: run `make cla8`"
