"""A small SPICE reader for our CDL and Magic's extracted netlists: subcircuits
with X-call MOS devices (d g s b model w= l= ad= as= ...)."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path


@dataclass
class Device:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    params: dict[str, float]


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)


def _num(v: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", v)
    if not m:
        raise ValueError(f"bad SPICE number {v!r}")
    scale = {"": 1, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3, "k": 1e3}[m.group(2).lower()[:1]]
    return float(m.group(1)) * scale


def read(path: str | Path) -> dict[str, Subckt]:
    text = Path(path).read_text()
    text = re.sub(r"\n\+", " ", text)
    subs: dict[str, Subckt] = {}
    cur = None
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        low = line.lower()
        if low.startswith(".subckt"):
            f = line.split()
            cur = Subckt(f[1], f[2:])
            subs[f[1]] = cur
        elif low.startswith(".ends"):
            cur = None
        elif cur is not None and low[0] == "x":
            f = line.split()
            pos = [t for t in f[1:] if "=" not in t]
            if len(pos) == 5 and pos[4].startswith("sky130_fd_pr__"):
                params = {k.lower(): _num(v) for k, v in (t.split("=", 1) for t in f[1:] if "=" in t)}
                cur.devices.append(Device(f[0], *pos, params))
    return subs


def gate_area(sub: Subckt, net: str) -> float:
    """um^2 of gate connected to net (w and l are in um in both our CDL and the extraction)."""
    return sum(d.params["w"] * d.params["l"] for d in sub.devices if d.g == net)


def diff_area(sub: Subckt, net: str) -> float:
    """um^2 of source/drain diffusion on net, from the extracted ad/as."""
    a = 0.0
    for d in sub.devices:
        if d.d == net:
            a += d.params.get("ad", 0.0)
        if d.s == net:
            a += d.params.get("as", 0.0)
    return a
