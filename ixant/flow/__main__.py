"""python -m ixant.flow <design> [--out DIR] [--report FILE]

Runs the block flow on block/<design>/ (ixant/flow/run.py), prints a progress line per
step and the failures, writes the report (default reports/block_<design>.md) and exits 1
when a step failed."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import report, run


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ixant.flow", description=__doc__.splitlines()[2])
    ap.add_argument("design", help="a folder under block/ with a [designs.<name>] entry in block/spec.toml")
    ap.add_argument("--out", type=Path, help="run folder (default build/block/<design>)")
    ap.add_argument("--report", type=Path, help="report file (default reports/block_<design>.md)")
    a = ap.parse_args(argv)
    out = a.out or run.ROOT / "build" / "block" / a.design
    r = run.run(a.design, out)
    path = a.report or run.ROOT / "reports" / f"block_{a.design}.md"
    report.write(r, path)
    print(f"[{a.design}] report: {path}")
    fails = r.failures()
    for step, items in fails.items():
        for item in items:
            print(f"[{a.design}] FAIL {step}: {item}")
    print(f"[{a.design}] {'FAILED' if fails else 'clean'}: route, stream, DRC (Magic, KLayout), LVS, sign-off, spec")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
