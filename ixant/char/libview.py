"""Numbers that reports and datasheets quote from a Liberty file (ours or the
kit's): area, pin capacitance, leakage, and delays read from the NLDM tables
at one reference point by bilinear interpolation, as an STA tool reads them
(report.interp).  Nothing here simulates; a cell missing from a Liberty file
is reported as missing (None), never filled in.

Reference point (REF_SLEW, REF_LOAD): the one reports/char.md uses, 0.05 ns
input transition and 5 fF load (the energy bench's load).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from ..check.tools import HD
from .kitref import cell_block, read_cell
from .report import REF_LOAD, REF_SLEW, interp

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
DELAY_TYPES = ("combinational", "rising_edge", "falling_edge")


def our_lib(corner: str, libdir: Path | None = None) -> Path:
    return Path(libdir or ROOT / "lib") / f"ixant12__{corner}.lib"


def kit_lib(corner: str) -> Path:
    return HD / "lib" / f"sky130_fd_sc_hd__{corner}.lib"


@lru_cache(maxsize=16)
def _text(path: str, mtime: float) -> str:
    return Path(path).read_text()


def lib_text(path: Path) -> str | None:
    p = Path(path)
    return _text(str(p), p.stat().st_mtime) if p.exists() else None


def cell_names(path: Path) -> list[str]:
    t = lib_text(path)
    return re.findall(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', t, re.M) if t else []


@dataclass
class ArcDelay:
    related: str
    pin: str
    kind: str                                  # timing_type
    rise: float | None = None                  # ns, worst over `when` variants
    fall: float | None = None
    rise_tran: float | None = None             # output transition at the same point, ns
    fall_tran: float | None = None

    @property
    def worst(self) -> float:
        return max(v for v in (self.rise, self.fall) if v is not None)


@dataclass
class CellView:
    name: str
    corner: str
    area: float                                # um^2
    caps: dict[str, tuple[float, float]]       # pin -> (rise, fall) pF
    leakage_nw: float | None                   # cell_leakage_power (nW)
    leakage_states: dict[str, float]           # when -> nW
    delays: list[ArcDelay] = field(default_factory=list)
    constraints: dict[tuple, float] = field(default_factory=dict)   # (kind, related, pin, edge) -> ns
    functions: dict[str, str] = field(default_factory=dict)
    latch: dict | None = None
    max_cap: dict[str, float] = field(default_factory=dict)     # output -> pF


def _at(tab, slew: float, load: float) -> float:
    i1, i2, v = tab
    if not i2:
        return v[0][0] if isinstance(v[0], list) else v[0]
    return interp(i1, i2, v, slew, load)


def read_view(path: Path, cell: str, corner: str, slew: float = REF_SLEW, load: float = REF_LOAD) -> CellView | None:
    """The cell as the Liberty file states it, or None if the file or cell is missing."""
    text = lib_text(path)
    if text is None:
        return None
    try:
        k = read_cell(path, cell, text)
    except KeyError:
        return None
    block = cell_block(text, cell)
    m = re.search(r"^\s{0,8}cell_leakage_power\s*:\s*([-+0-9.eE]+)", block, re.M)
    v = CellView(cell, corner, k["area"], k["caps"], float(m.group(1)) if m else None, dict(k["leakage"]),
                 functions=k["functions"], latch=k["latch"], max_cap=k["max_cap"])
    groups: dict[tuple, ArcDelay] = {}
    for a in k["arcs"]:
        t = a["tables"]
        if a["type"] in DELAY_TYPES and ("cell_rise" in t or "cell_fall" in t):
            g = groups.setdefault((a["related"], a["pin"], a["type"]), ArcDelay(a["related"], a["pin"], a["type"]))
            for edge in ("rise", "fall"):
                if f"cell_{edge}" in t:
                    d = _at(t[f"cell_{edge}"], slew, load)
                    tr = _at(t[f"{edge}_transition"], slew, load) if f"{edge}_transition" in t else None
                    if getattr(g, edge) is None or d > getattr(g, edge):
                        setattr(g, edge, d)
                        setattr(g, f"{edge}_tran", tr)
        elif a["type"].startswith(("setup", "hold")):
            for edge in ("rise", "fall"):
                tab = t.get(f"{edge}_constraint")
                if tab:
                    key = (a["type"], a["related"], a["pin"], edge)
                    val = _at(tab, slew, slew)
                    v.constraints[key] = max(val, v.constraints.get(key, val))
    v.delays = list(groups.values())
    return v


def worst_delay(v: CellView, kinds=DELAY_TYPES) -> ArcDelay | None:
    """The arc with the largest rise or fall delay among `kinds`."""
    c = [d for d in v.delays if d.kind in kinds]
    return max(c, key=lambda d: d.worst) if c else None


def clock_arc(v: CellView, clock: str) -> ArcDelay | None:
    c = [d for d in v.delays if d.related == clock and d.kind in ("rising_edge", "falling_edge")]
    return max(c, key=lambda d: d.worst) if c else None


# ------------------------------------------------------------------ kit composites
def kit_view(cell: str, corner: str = "tt_025C_1v80", slew: float = REF_SLEW, load: float = REF_LOAD) -> CellView:
    v = read_view(kit_lib(corner), cell, corner, slew, load)
    if v is None:
        raise KeyError(f"{cell} not in {kit_lib(corner)}")
    return v


def path_delay(stages: list[list[str]], corner: str = "tt_025C_1v80", slew: float = REF_SLEW,
               load: float = REF_LOAD) -> tuple[float, str]:
    """Worst delay through a chain of kit-cell stages (each stage a list of cells in
    parallel; every cell of stage i drives one input of a cell of stage i+1).
    Each stage is read at the load of the next stage's largest input pin cap (the
    last at `load`) and at the input transition the previous stage produces (the
    first at `slew`), the way STA propagates a path.  -> (delay ns, path)."""
    delay, tr, names = 0.0, slew, []
    for i, stage in enumerate(stages):
        nxt = stages[i + 1] if i + 1 < len(stages) else None
        ld = max(max(max(c) for c in kit_view(n, corner).caps.values()) for n in nxt) if nxt else load
        best = None
        for n in stage:
            v = kit_view(n, corner, tr, ld)
            d = worst_delay(v)
            if best is None or d.worst > best[0].worst:
                best = (d, n)
        d, n = best
        edge = "rise" if (d.rise or 0) >= (d.fall or 0) else "fall"
        delay += d.worst
        tr = getattr(d, f"{edge}_tran") or tr
        names.append(f"{n.replace('sky130_fd_sc_hd__', '')} {d.related}->{d.pin}")
    return delay, " + ".join(names)
