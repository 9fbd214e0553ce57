"""netgen LVS.  netgen exits 0 even on a mismatch, so the report is parsed."""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from .tools import NETGEN_SETUP, run


@dataclass
class LvsResult:
    match: bool
    report: str
    reason: str


def lvs(layout: Path, layout_cell: str, schematic: Path, schem_cell: str, workdir: Path) -> LvsResult:
    workdir.mkdir(parents=True, exist_ok=True)
    rpt = workdir / f"{layout_cell}.lvs.out"
    run(["netgen", "-batch", "lvs", f"{Path(layout).resolve()} {layout_cell}",
         f"{Path(schematic).resolve()} {schem_cell}", str(NETGEN_SETUP), str(rpt), "-json"], workdir)
    text = rpt.read_text()
    reasons = []
    if "Circuits match uniquely." not in text:
        reasons.append("no 'Circuits match uniquely.'")
    for bad in ("Property errors", "do not match", "failed pin matching", "**Mismatch**"):
        if bad in text:
            reasons.append(f"report contains {bad!r}")
    js = rpt.with_suffix(".json")
    if js.exists():
        data = json.loads(js.read_text())
        top = data[-1] if isinstance(data, list) else data
        if top.get("badnets") or top.get("badelements") or "properties" in top:
            reasons.append("JSON lists bad nets/elements/properties")
    return LvsResult(not reasons, text, "; ".join(reasons))
