"""reports/block_cla8.md: the tree CLA's transistor count beside the paper's eq. (5),
its cells and drives, and its latency and operand hold measured in Icarus (zero delay)."""
from __future__ import annotations

import sys
from collections import Counter
from pathlib import Path

from . import count as C
from . import icarus as I
from . import tree_cla as T
from .__main__ import netlist_text

BITS = (8, 16, 32)
HOLDS = (1, 2, 3, 4)
RANDOM = (4096, 13)          # vectors, seed of the pipelining runs


def latency_half_cycles(n: int) -> int:
    """Half-cycles from the pg stage's first evaluating edge to the end of the sum stage."""
    return T.levels(n) + 2


def _count_section(out: list[str]) -> None:
    out += ["## Transistor count of the CLA part (the comparator and its inverter excluded)", "",
            "From the hand CDL of each instance's cell (cdl/*.cdl). The paper's way: devices in parallel",
            "(same model, gate, bulk and source/drain pair) count as one, as the paper counts P1",
            "(ixant/cells/README_ant.md); as drawn: every finger. Terms of eq. (4) and the text before eq. (5).", ""]
    for n in BITS:
        b = T.build(n)
        c, f = C.count(b), C.formula(n)
        out += [f"### n = {n}", "", "| term | the paper | ours, the paper's way | ours, as drawn |", "|---|---|---|---|"]
        out += [f"| {t} | {f[t]} | {c['paper'].get(t, 0)} | {c['drawn'].get(t, 0)} |" for t in C.TERMS]
        tp, td = sum(c["paper"].values()), sum(c["drawn"].values())
        out += [f"| total | {sum(f.values())} (eq. (5): 19n·log2 n + 11n + 33 = {C.total_formula(n)}) | {tp} | {td} |", ""]
        out += ["Differences, term by term:", "",
                f"- inverters, the paper's way {c['paper'].get('inverters', 0) - f['inverters']:+d}: T_I = 8n + 2 "
                "counts one inverter that", "  makes the second clock; this block takes CLKB as a port (the two "
                "clocks come from the clock", "  tree), so it has no clock inverter. Every other term equals the paper's."]
        for (cell, role), k in sorted(c["fingers"].items()):
            cells = sum(1 for i in b.insts if i.cell == cell)
            out.append(f"- as drawn {k:+d}: {role} of {cell} drawn as two fingers ({k // cells} more per cell, "
                       f"{cells} {'cell' if cells == 1 else 'cells'})")
        out += [f"- as drawn minus the paper's way: {td - tp:+d} = the fingers above "
                f"({sum(c['fingers'].values())}).", ""]


def _drive_section(out: list[str]) -> None:
    b = T.build(8)
    cells = Counter(i.cell for i in b.insts)
    out += ["## Cells and drives at n = 8", "", "| cell | instances |", "|---|---|"]
    out += [f"| {c} | {k} |" for c, k in sorted(cells.items())]
    out += [f"| total | {sum(cells.values())} |", ""]
    caps = T.pin_caps([i.cell for i in b.insts] + [T.HELD_LOAD_PIN[0]])
    over = T.overloads(b, caps)
    out += ["Each ANT output gets the smallest drive whose verified load covers the input pin capacitance",
            "it drives (tt Liberty, the larger of rise and fall; wire not counted). The verified load is",
            f"held_fanout receivers ({T.HELD_LOAD_PIN[0]} pin {T.HELD_LOAD_PIN[1]}, "
            f"{caps[T.HELD_LOAD_PIN] * 1e3:.3f} fF each), the load at which",
            "the dynamic-margin benches verify the held 1 (ixant/cells/spec.py). Outputs whose load is past",
            f"the verified load of the largest drive the library has ({len(over)} at n = 8; UNMET.md U43):", "",
            "| net | driver | cell | pin load fF | verified fF | ratio |", "|---|---|---|---|---|---|"]
    out += [f"| {net} | {inst} | {cell} | {load * 1e3:.2f} | {lim * 1e3:.2f} | {load / lim:.2f} |"
            for net, inst, cell, load, lim in over]
    out += ["", "At " + ", ".join(f"n = {n}: {len(T.overloads(T.build(n)))}" for n in BITS[1:]) + " such outputs.", ""]


def _timing_section(out: list[str], workdir: Path) -> None:
    k, seed = RANDOM
    out += ["## Latency and operand hold (Icarus, zero delay)", "",
            "block/cla8cmp/tb_cla.v on lib/ixant12.v (iverilog -g2005, no -gspecify), non-overlapping clocks",
            f"of period 10 ns; {k} random vectors (Python random, seed {seed}), each held `hold` cycles; the",
            "sum sampled as it stands at the end of the sum stage's first evaluation of each vector",
            "(`sample` = log2 n + 2 half-cycles after the pg stage's first evaluating edge).", "",
            "| n | sum stage clock | latency (cycles) | " + " | ".join(f"right sums, hold {h}" for h in HOLDS) + " |",
            "|---|---|---|" + "---|" * len(HOLDS)]
    for n in BITS:
        w = workdir / f"cla{n}"
        w.mkdir(parents=True, exist_ok=True)
        net = w / f"ixant12_cla{n}cmp.v"
        net.write_text(netlist_text(n))
        sim = I.compile_bench(net, f"ixant12_cla{n}cmp", n, w)
        vec = I.write_vectors(w / "random.txt", I.random_vectors(n, k, seed), n)
        right = []
        print(f"report: n = {n}, Icarus runs at hold {', '.join(map(str, HOLDS))} cycles", file=sys.stderr, flush=True)
        for h in HOLDS:
            sums, _ = I.simulate(sim, h, latency_half_cycles(n), vec)
            right.append(f"{k - len(I.wrong_sums(sums, n))} of {k}")
        out.append(f"| {n} | {T.clock(T.levels(n) + 1)} | {latency_half_cycles(n) / 2:g} | " + " | ".join(right) + " |")
    out += ["", "Operands that change every cycle (hold 1) do not give a pipeline: the same-phase skip links",
            "(block/cla8cmp/README.md) mix the new operands with the stages still working on the old ones.", ""]


def text(workdir: Path) -> str:
    out = ["# The tree CLA in ixant12 cells: transistor count, drives, latency", "",
           "Written by `python -m ixant.blocks report` (`make cla8`); tests/5_block/test_cla8_netlist.py",
           "regenerates it on every `make test` and fails on any difference. Netlists from",
           "`python -m ixant.blocks netlist --bits n` (ixant/blocks/tree_cla.py); the tree and the",
           "timing convention: block/cla8cmp/README.md.", ""]
    _count_section(out)
    _drive_section(out)
    _timing_section(out, workdir)
    return "\n".join(out)
