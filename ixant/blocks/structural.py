"""Structural Verilog of a Block: one instance per cell, one pin per line, the
power pins under `USE_POWER_PINS` as in lib/ixant12.v."""
from __future__ import annotations

import re

from .tree_cla import Block

POWER = [("VPWR", "VPWR"), ("VGND", "VGND"), ("VPB", "VPWR"), ("VNB", "VGND")]


def _decl(kind: str, port: str, width: int) -> str:
    return f"  {kind} {f'[{width - 1}:0] ' if width else ''}{port};"


def write(b: Block, header: list[str]) -> str:
    ports = [p for p, _, _ in b.ports]
    lines = [f"// {h}" if h else "//" for h in header]
    lines += ["`default_nettype none", f"module {b.name} ({', '.join(ports)}",
              "`ifdef USE_POWER_PINS", "    , VPWR, VGND", "`endif", ");"]
    lines += [_decl(f"{d:6}", p, w) for p, d, w in b.ports]
    lines += ["`ifdef USE_POWER_PINS", "  inout VPWR, VGND;", "`endif"]
    wires = sorted({n for i in b.insts for n in i.pins.values() if n.split("[")[0] not in ports}, key=_natural)
    lines += [f"  wire {w};" for w in wires]
    for inst in b.insts:
        lines += ["", f"  {inst.cell} {inst.name} (", "`ifdef USE_POWER_PINS"]
        lines += [f"    .{p}({n})," for p, n in POWER] + ["`endif"]
        conns = [f"    .{p}({n})" for p, n in inst.pins.items()]
        lines += [c + "," for c in conns[:-1]] + [conns[-1], "  );"]
    lines += ["endmodule", "`default_nettype wire", ""]
    return "\n".join(lines)


def _natural(name: str):
    return [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", name)]
