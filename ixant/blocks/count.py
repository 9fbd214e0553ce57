"""Transistor count of the tree CLA, from the hand CDL of each instance, beside the
tree-CLA paper's eq. (3)-(5) (section II-D):

    T_Tree  = 10 (n log2 n - n + 1) + 9 (n log2 n - 2n + 2)     o cells: G halves, P halves
    T_I     = 8n + 2                                            inverters (data, C_i, p_i, clock)
    T_pg    = 20n + 3                                           p_i and g_i (g_0 the majority)
    T_S     = 11n                                               S_i
    T_Total = 19n log2 n + 11n + 33

Counted two ways: as drawn (every device line of the CDL, each finger a device) and the
paper's way, where devices in parallel (same model, gate, bulk and source/drain pair)
are one device, as the paper counts P1 (section II-A; ixant/cells/README_ant.md)."""
from __future__ import annotations

from collections import Counter
from pathlib import Path

from .. import netlist
from .tree_cla import INV, Block, levels

ROOT = Path(__file__).resolve().parents[2]
CDL = sorted((ROOT / "cdl").glob("*.cdl"))

TERMS = ["o cells: G halves", "o cells: P halves", "inverters", "p_i and g_i", "S_i"]


def formula(n: int) -> dict[str, int]:
    """The paper's terms, eq. (4) and the text before eq. (5)."""
    m = levels(n)
    return {"o cells: G halves": 10 * (n * m - n + 1), "o cells: P halves": 9 * (n * m - 2 * n + 2),
            "inverters": 8 * n + 2, "p_i and g_i": 20 * n + 3, "S_i": 11 * n}


def total_formula(n: int) -> int:
    """eq. (5)."""
    return 19 * n * levels(n) + 11 * n + 33


def subckts() -> dict[str, netlist.Subckt]:
    subs = {}
    for f in CDL:
        subs.update(netlist.read(f))
    return subs


def merged(devices: list[netlist.Device]) -> list[list[netlist.Device]]:
    """Devices grouped by parallel connection: one group per device the paper's way."""
    groups: dict[tuple, list] = {}
    for d in devices:
        groups.setdefault((d.model, d.g, d.b, frozenset((d.d, d.s))), []).append(d)
    return list(groups.values())


def term_of(inst_family: str, device: str) -> str:
    if inst_family in ("ixant12__anto", "ixant12__antog"):
        return "o cells: P halves" if device.endswith("_P") else "o cells: G halves"
    if inst_family == INV:
        return "inverters"
    if inst_family in ("ixant12__antand2", "ixant12__antmaj3", "ixant12__antxor2"):
        return "p_i and g_i"
    if inst_family == "ixant12__antsum":
        return "S_i"
    raise ValueError(f"{inst_family}: not a cell of the CLA part")


def _role(device: str) -> str:
    """The device's role in its block: XP1B_G -> P1 (a second finger of P1 in the G block)."""
    stem = device[1:].split("_")[0]
    return stem[:-1] if stem.endswith("B") and stem[:-1] in ("P1", "P2") else stem


def count(b: Block, subs: dict[str, netlist.Subckt] | None = None) -> dict:
    """{"paper": {term: n}, "drawn": {term: n}, "fingers": Counter((cell, role) -> extra devices)}
    over the CLA part (every instance but the comparator's, whose names start with cmp_), from
    `subs` (default: every subcircuit of cdl/*.cdl).  ValueError on a cell without a subcircuit
    or with no device in it (a CDL the reader could not read is never a count of zero)."""
    subs = subs if subs is not None else subckts()
    paper, drawn, fingers = Counter(), Counter(), Counter()
    for inst in b.insts:
        if inst.name.startswith("cmp_"):
            continue
        sub = subs.get(inst.cell)
        if sub is None or not sub.devices:
            raise ValueError(f"{inst.name}: {inst.cell} has {'no subcircuit' if sub is None else 'no device'} in the CDL")
        for group in merged(sub.devices):
            term = term_of(inst.family, group[0].name)
            paper[term] += 1
            drawn[term] += len(group)
            if len(group) > 1:
                fingers[(inst.cell, _role(group[0].name))] += len(group) - 1
    return {"paper": dict(paper), "drawn": dict(drawn), "fingers": fingers}
