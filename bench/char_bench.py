"""Benchmark of the characterization (`make char-bench`): wall time and number of
ngspice runs for the whole library at each corner on its own, then for the three
corners together (what `make char` does).  Libraries go to build/char/bench/,
the committed lib/ is not touched.

    python bench/char_bench.py [-j N] [--skip-all]
"""
from __future__ import annotations

import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from ixant import sim  # noqa: E402


def one(corners: list[str], jobs: int, tag: str, clocked: bool) -> dict:
    out = ROOT / "build" / "char" / "bench" / tag
    stats = out / "stats.json"
    cmd = [sys.executable, "-m", "ixant.char", "-j", str(jobs), "--lib", str(out), "--build", str(out / "work"),
           "--report", "", "--stats", str(stats)]
    if clocked:
        cmd += ["--clocked", "all"]
    for c in corners:
        cmd += ["--corner", c]
    load0 = os.getloadavg()[0]
    t0 = time.time()
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    wall = time.time() - t0
    if p.returncode != 0:
        print(p.stdout[-3000:], p.stderr[-3000:])
        raise SystemExit(f"characterization failed for {corners}")
    s = json.loads(stats.read_text())
    s.update(wall=wall, load_before=load0, load_after=os.getloadavg()[0])
    return s


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("-j", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--skip-all", action="store_true", help="only the per-corner runs")
    ap.add_argument("--static-only", action="store_true", help="only the static cells (no ANT, o, comparator cells)")
    a = ap.parse_args()
    print(f"machine: {os.cpu_count()} cores; -j {a.j}; cells: {'static only' if a.static_only else 'all'}")
    rows = []
    for c in sim.CORNERS:
        rows.append((c, one([c], a.j, c, not a.static_only)))
        r = rows[-1][1]
        print(f"{c:14s} wall {r['wall']:7.1f} s  ngspice runs {r['runs']:3d}  "
              f"(load avg {r['load_before']:.1f} -> {r['load_after']:.1f})", flush=True)
    if not a.skip_all:
        r = one(list(sim.CORNERS), a.j, "all", not a.static_only)
        print(f"{'all 3 corners':14s} wall {r['wall']:7.1f} s  ngspice runs {r['runs']:3d}  "
              f"(load avg {r['load_before']:.1f} -> {r['load_after']:.1f})  target < 1200 s on 8 cores")
    return 0


if __name__ == "__main__":
    sys.exit(main())
