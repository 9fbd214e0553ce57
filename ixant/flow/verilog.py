"""A reader of the structural Verilog that OpenROAD writes (`write_verilog`, with or
without `-include_pwr_gnd`): one module, port declarations, wires, and cell instances
with named connections.  Anything else is an error naming the statement: a netlist
this reader does not understand is never read as a smaller one."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path


class VerilogError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict[str, str]          # pin -> net (bits as "A[0]")


@dataclass
class Module:
    name: str
    ports: list[str]              # in header order, buses expanded msb..lsb as declared
    directions: dict[str, str]    # bit port -> input/output/inout
    instances: list[Instance] = field(default_factory=list)


ID = r"(?:\\\S+|[A-Za-z_][\w$]*)"          # an identifier, or an escaped one (\name )
NET = rf"(?:{ID}(?:\s*\[\d+\])?)"
DECL = re.compile(rf"(input|output|inout|wire)\s+(?:\[(\d+):(\d+)\]\s+)?({ID}(?:\s*,\s*{ID})*)$")
INST = re.compile(rf"({ID})\s+({ID})\s*\((.*)\)$", re.S)
CONN = re.compile(rf"\.({ID})\s*\(\s*({NET})?\s*\)")


def _name(token: str) -> str:
    token = token.strip()
    if token.startswith("\\"):
        token = token[1:]
    return re.sub(r"\s+", "", token)


def _bits(name: str, msb: str | None, lsb: str | None) -> list[str]:
    if msb is None:
        return [name]
    a, b = int(msb), int(lsb)
    step = -1 if a >= b else 1
    return [f"{name}[{i}]" for i in range(a, b + step, step)]


def parse(text: str, where: str = "netlist") -> Module:
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    m = re.search(rf"\bmodule\s+({ID})\s*\((.*?)\)\s*;(.*)\bendmodule\b", text, re.S)
    if not m:
        raise VerilogError(f"{where}: no `module <name> (...); ... endmodule`")
    if text[m.end():].strip():
        raise VerilogError(f"{where}: text after endmodule (one module expected): {text[m.end():].strip()[:80]!r}")
    mod_name, header, body = _name(m.group(1)), m.group(2), m.group(3)
    order = [_name(p) for p in header.split(",") if p.strip()]
    decls: dict[str, tuple[str, list[str]]] = {}
    insts: list[Instance] = []
    for stmt in body.split(";"):
        stmt = " ".join(stmt.split())
        if not stmt:
            continue
        d = DECL.match(stmt)
        if d:
            kind, msb, lsb, names = d.groups()
            for n in names.split(","):
                decls[_name(n)] = (kind, _bits(_name(n), msb, lsb))
            continue
        i = INST.match(stmt)
        if not i:
            raise VerilogError(f"{where}: statement not understood: {stmt[:120]!r}")
        cell, name, conns = _name(i.group(1)), _name(i.group(2)), i.group(3)
        pins = {}
        rest = CONN.sub(lambda c: pins.__setitem__(_name(c.group(1)), _name(c.group(2) or "")) or ",", conns)
        if rest.replace(",", "").strip():
            raise VerilogError(f"{where}: instance {name}: connection not understood: {rest.strip()[:80]!r}")
        insts.append(Instance(name, cell, {p: n for p, n in pins.items() if n}))
    ports, dirs = [], {}
    for p in order:
        if p not in decls or decls[p][0] == "wire":
            raise VerilogError(f"{where}: port {p} has no input/output/inout declaration")
        kind, bits = decls[p]
        ports += bits
        dirs.update({b: kind for b in bits})
    return Module(mod_name, ports, dirs, insts)


def read(path: Path) -> Module:
    return parse(Path(path).read_text(), str(path))
