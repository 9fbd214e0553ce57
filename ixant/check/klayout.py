"""KLayout sky130A_mr.drc with feol/beol/offgrid switched on (they default off)."""
from __future__ import annotations

import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from .tools import KLAYOUT_DRC, ToolError, run


def drc(gds: Path, cell: str, workdir: Path, threads: int = 2) -> Counter:
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / f"{cell}.lyrdb"          # absolute: a relative path resolves against the GDS
    if report.exists():
        report.unlink()
    run(["klayout", "-b", "-r", str(KLAYOUT_DRC), "-rd", f"input={Path(gds).resolve()}",
         "-rd", f"top_cell={cell}", "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1",
         "-rd", "offgrid=1", "-rd", "floating_met=0", "-rd", f"thr={threads}"], workdir, timeout=900)
    if not report.exists():
        raise ToolError(f"KLayout wrote no report for {cell}")
    items = ET.parse(report).getroot().find("items")
    return Counter(i.findtext("category").strip("'") for i in items.findall("item"))
