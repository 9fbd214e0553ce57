"""Schematic-level dynamic comparators (paper Fig. 1(d), 1(f)) with the
ANT-style clocked output stage, for sizing in ngspice.

Evaluation network (reading in ixant/cells/README_cmp.md):
  P0   NODE_1 CLK VPWR             precharge while CLK = 0
  per bit i, two pairs, each one PMOS (NODE_1 side) in series with one NMOS:
  XPB<i>  NODE_1 B<i> m1<i>         pair 1: PMOS gated by B<i> ...
  XNA<i>  m1<i>  A<i> F             ...  and NMOS gated by A<i>   (A=1, B=0)
  XPA<i>  NODE_1 A<i> m2<i>         pair 2: PMOS gated by A<i> ...
  XNB<i>  m2<i>  B<i> F             ...  and NMOS gated by B<i>   (A=0, B=1)
  N0      F CLK VGND                ground switch (F = VGND in the no-foot cell)
Mutual comparator (Fig. 1(f)): NODE_1 -- PMOS D<i> in parallel -- X --
  NMOS D<i> in parallel -- F: a path needs one D=0 and one D=1.
Output stage (the ANT block's, node a = NODE_1):
  P2  Y    NODE_1 VPWR    N4 Y CLK b    N2 b NODE_1 VGND
  P3  b    NODE_1 VPWR    N3 NODE_1 b G  (G = F with a foot, else VGND)
  keeper (eq4k): PK NODE_1 b k (switch, off once b rises) in series with
  PL k VGND VPWR, a long always-on pfet_01v8_hvt that limits the current
Y = "inputs differ", transparent while CLK = 1, held while CLK = 0.
"""
from __future__ import annotations

from ixant.cells import cmp as C

NF, PF, PH = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"
PL = "sky130_fd_pr__pfet_01v8_lvt"     # min L 0.35 um; only for the what-if of README_cmp.md

# Device sizes (um): the layout's, from ixant/cells/cmp.py (one place); p3 and nr
# are the previous stage's detector (stage "dyn"), kept for the what-ifs of README_cmp.md.
BASE = dict(p0=C.W_P0, np=C.W_NB, pp=C.W_PB, n0=C.W_N0, p2=C.W_P2, n2=C.W_N2, n4=C.W_N4, n3=C.W_N3,
            ni=C.W_NI, pi=C.W_PI, pk=C.W_PK, lk=C.L_PL, l0=0.15,
            pl=C.W_PLD, ll=C.L_PLD, nm=C.W_M, lm=C.L_M, ri=C.W_RN, rp=C.W_RP,   # stage "pn"
            p3=0.5, nr=0.42,                                                   # stage "dyn"
            pp_lvt=0, lp=0.15)    # pp_lvt=1: data PMOS as pfet_01v8_lvt of length lp (what-if)

KINDS = {
    "eq4": dict(inputs=[f"{p}{i}" for i in range(4) for p in "AB"], foot=True, keeper=False),
    "eq4nf": dict(inputs=[f"{p}{i}" for i in range(4) for p in "AB"], foot=False, keeper=False),
    "eq4k": dict(inputs=[f"{p}{i}" for i in range(4) for p in "AB"], foot=True, keeper=True),
    "mutual4": dict(inputs=[f"D{i}" for i in range(4)], foot=True, keeper=False),
}


def ports(kind: str) -> list[str]:
    return KINDS[kind]["inputs"] + ["CLK", "VGND", "VNB", "VPB", "VPWR", "Y"]


def fn(kind: str):
    if kind.startswith("eq4"):
        return lambda v: int(any(v[f"A{i}"] != v[f"B{i}"] for i in range(4)))
    return lambda v: int(len({v[f"D{i}"] for i in range(4)}) > 1)


def subckt(name: str, kind: str, sz: dict, *, stage: str = "dyn", hvt0: bool = False,
           junctions: bool = True) -> str:
    """stage="": the paper's core alone (P0, network, N0), NODE_1 brought out as Y."""
    k = KINDS[kind]
    f = "F" if k["foot"] else "VGND"
    L = "l=0.15"
    PP, LP = (PL, f"l={sz['lp']}") if sz.get("pp_lvt") else (PF, f"l={sz.get('lp', 0.15)}")
    node = "NODE_1" if stage else "Y"
    lines = [f".subckt {name} {' '.join(ports(kind))}",
             f"XP0 {node} CLK VPWR VPB {PH if hvt0 else PF} w={sz['p0']} l={sz['l0']}"]
    if k["foot"]:
        lines.append(f"XN0 F CLK VGND VNB {NF} w={sz['n0']} {L}")
    if kind.startswith("eq4"):
        for i in range(4):
            lines += [f"XPB{i} {node} B{i} m1_{i} VPB {PP} w={sz['pp']} {LP}",
                      f"XNA{i} m1_{i} A{i} {f} VNB {NF} w={sz['np']} {L}",
                      f"XPA{i} {node} A{i} m2_{i} VPB {PP} w={sz['pp']} {LP}",
                      f"XNB{i} m2_{i} B{i} {f} VNB {NF} w={sz['np']} {L}"]
    else:
        for i in range(4):
            lines += [f"XPD{i} {node} D{i} X VPB {PP} w={sz['pp']} {LP}",
                      f"XND{i} X D{i} {f} VNB {NF} w={sz['np']} {L}"]
    if stage == "dyn":
        lines += [f"XNI CLKB CLK VGND VNB {NF} w={sz['ni']} {L}",
                  f"XPI CLKB CLK VPWR VPB {PF} w={sz['pi']} {L}",
                  f"XNR b CLKB VGND VNB {NF} w={sz['nr']} {L}",
                  f"XP3 b NODE_1 VPWR VPB {PF} w={sz['p3']} {L}",
                  f"XN3 NODE_1 b {f} VNB {NF} w={sz['n3']} {L}",
                  f"XP2 yp NODE_1 VPWR VPB {PF} w={sz['p2']} {L}",
                  f"XPC Y CLKB yp VPB {PF} w={sz['p2']} {L}",
                  f"XN4 Y CLK c VNB {NF} w={sz['n4']} {L}",
                  f"XN2 c NODE_1 VGND VNB {NF} w={sz['n2']} {L}"]
    elif stage == "pn":        # ratioed detector: PL (on in evaluation) against M (gate NODE_1)
        lines += [f"XNI CLKB CLK VGND VNB {NF} w={sz['ni']} {L}",
                  f"XPI CLKB CLK VPWR VPB {PF} w={sz['pi']} {L}",
                  f"XPLD b CLKB VPWR VPB {PF} w={sz['pl']} l={sz['ll']}",
                  f"XM b NODE_1 VGND VNB {NF} w={sz['nm']} l={sz['lm']}",
                  f"XR1N bn b VGND VNB {NF} w={sz['ri']} {L}",
                  f"XR1P bn b VPWR VPB {PF} w={sz['rp']} {L}",
                  f"XR2N bb bn VGND VNB {NF} w={sz['ri']} {L}",
                  f"XR2P bb bn VPWR VPB {PF} w={sz['rp']} {L}",
                  # without the ground switch N3 gets a foot of its own (NF3, gate CLK): after a
                  # mismatch it would otherwise fight P0 until bb falls, and P0 alone cannot raise
                  # NODE_1 far enough for M to reset b
                  *([f"XN3 NODE_1 bb {f} VNB {NF} w={sz['n3']} {L}"] if k["foot"] else
                    [f"XN3 NODE_1 bb g3 VNB {NF} w={sz['n3']} {L}", f"XNF3 g3 CLK VGND VNB {NF} w={sz['n3']} {L}"]),
                  f"XP2 yp bn VPWR VPB {PF} w={sz['p2']} {L}",
                  f"XPC Y CLKB yp VPB {PF} w={sz['p2']} {L}",
                  f"XN4 Y CLK c VNB {NF} w={sz['n4']} {L}",
                  f"XN2 c bn VGND VNB {NF} w={sz['n2']} {L}"]
    elif stage == "ant":       # the ANT block's stage unchanged (ratioed P3/N2 detector)
        lines += [f"XP2 Y NODE_1 VPWR VPB {PF} w={sz['p2']} {L}",
                  f"XN4 Y CLK b VNB {NF} w={sz['n4']} {L}",
                  f"XN2 b NODE_1 VGND VNB {NF} w={sz['n2']} {L}",
                  f"XP3 b NODE_1 VPWR VPB {PF} w={sz['p3']} {L}",
                  f"XN3 NODE_1 b {f} VNB {NF} w={sz['n3']} {L}"]
    if stage and k["keeper"]:
        lines += [f"XPK NODE_1 {'bb' if stage == 'pn' else 'b'} k VPB {PH} w={sz['pk']} {L}",
                  f"XPL k VGND VPWR VPB {PH} w={sz['pk']} l={sz['lk']}"]
    if not stage:
        lines.append("RDUMMY b VGND 1")
    lines.append(".ends")
    if junctions:
        lines = [_junc(l) for l in lines]
    return "\n".join(lines)


def _junc(line: str) -> str:
    """Add drain/source junction area and perimeter as a contacted end region
    0.29 um long would have (licon 0.17 + 2 x 0.06): the extracted netlists
    carry them, the bare schematic would otherwise have no junction capacitance."""
    if not line.startswith("X") or " w=" not in line:
        return line
    w = float(line.split(" w=")[1].split()[0])
    a, pr = 0.29 * w, 2 * (0.29 + w)
    return f"{line} ad={a:.4f} as={a:.4f} pd={pr:.4f} ps={pr:.4f}"
