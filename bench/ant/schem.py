"""Schematic-level ANT block (paper Fig. 1) for sizing in ngspice.

Internal nodes are na, nb, nx (SPICE is case-blind: a = A).
Topology (reading of Fig. 1; argument in ixant/cells/README_ant.md):
  P1  a   CLK VPWR   precharge of node a while CLK = 0
  NB  a ... x        N-block (the cell's function), in series with
  N1  x   CLK VGND   the evaluation footer
  P2  Y   a   VPWR   output pull-up
  N4  Y   CLK b      clocked output pull-down switch (isolates Y while CLK = 0)
  N2  b   a   VGND   output pull-down
  P3  b   a   VPWR   feedback pair: P3 charges b when a falls ...
  N3  a   b   VGND   ... and N3 (gate b) then helps discharge a
"""
from __future__ import annotations

NF, PF, PH = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"

# N-blocks: list of (drain, gate, source) between a and x, and the data function
NBLOCK = {
    "and2": (["A", "B"], [("na", "A", "m1"), ("m1", "B", "nx")], lambda v: v["A"] & v["B"]),
    "maj3": (["A", "B", "CI"],
             [("na", "A", "m1"), ("m1", "B", "nx"),              # A.B
              ("na", "CI", "m2"), ("m2", "A", "nx"), ("m2", "B", "nx")],   # CI.(A+B)
             lambda v: (v["A"] & v["B"]) | (v["CI"] & (v["A"] | v["B"]))),
    "xor2": (["A", "A_N", "B", "B_N"], [("na", "A", "m1"), ("m1", "B_N", "nx"),
                                         ("na", "A_N", "m2"), ("m2", "B", "nx")],
             lambda v: v["A"] ^ v["B"]),
}


def subckt(name: str, kind: str, sz: dict, hvt1: bool = False, hvt3: bool = False) -> str:
    ins, nb, _ = NBLOCK[kind]
    p1 = PH if hvt1 else PF
    p3 = PH if hvt3 else PF
    lines = [f".subckt {name} {' '.join(ins)} CLK VGND VNB VPB VPWR Y",
             f"XP1 na CLK VPWR VPB {p1} w={sz['p1']} l={sz.get('lp1', 0.15)}",
             f"XN1 nx CLK VGND VNB {NF} w={sz['n1']} l={sz.get('ln1', 0.15)}",
             f"XP2 Y na VPWR VPB {PF} w={sz['p2']} l={sz.get('lp2', 0.15)}",
             f"XN4 Y CLK nb VNB {NF} w={sz['n4']} l={sz.get('ln4', 0.15)}",
             f"XN2 nb na VGND VNB {NF} w={sz['n2']} l={sz.get('ln2', 0.15)}",
             f"XP3 nb na VPWR VPB {p3} w={sz['p3']} l={sz.get('lp3', 0.15)}",
             f"XN3 na nb VGND VNB {NF} w={sz['n3']} l={sz.get('ln3', 0.15)}"]
    for k, (d, g, s) in enumerate(nb):
        lines.append(f"XNB{k} {d} {g} {s} VNB {NF} w={sz['nb']} l={sz.get('lnb', 0.15)}")
    lines.append(".ends")
    return "\n".join(lines)


# starting point of the sweep (Table I ratios scaled); the chosen sizes are in cdl/ant.cdl
BASE = dict(nb=1.0, n1=1.2, n2=0.84, n3=0.42, ln3=0.5, n4=0.84, p1=1.0, p2=1.26, p3=0.42)


def conducts(kind: str, v: dict) -> set:
    """Internal nodes joined to na through on N-block devices (switch level)."""
    _, nb, _ = NBLOCK[kind]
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


def worst_vectors(kind: str) -> tuple[dict, dict]:
    """ONE: an f=1 vector with a single conducting path (slowest a fall);
    ZERO: the f=0 vector joining the most internal nodes to na (charge sharing)."""
    import itertools
    ins, nb, fn = NBLOCK[kind]
    true = [p for p in ins if not p.endswith("_N")]
    vs = []
    for bits in itertools.product((0, 1), repeat=len(true)):
        v = dict(zip(true, bits))
        v.update({p: 1 - v[p[:-2]] for p in ins if p.endswith("_N")})
        vs.append(v)
    ones = [v for v in vs if fn(v)]
    zeros = [v for v in vs if not fn(v)]
    one = min(ones, key=lambda v: sum(v[g] for _, g, _ in nb))
    zero = max(zeros, key=lambda v: len(conducts(kind, v)))
    return one, zero
