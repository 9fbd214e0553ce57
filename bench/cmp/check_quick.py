"""Developer loop for the comparator layouts (not a test): each cell between
taps in N and FN on two rail-sharing rows -> Magic drc(full) (+ KLayout with -k),
and netgen LVS of the lone cell against cdl/cmp.cdl (with -l).
    .venv/bin/python bench/cmp/check_quick.py [-k] [-l] [cell-substring ...]"""
from __future__ import annotations

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ixant import rows  # noqa: E402
from ixant.cells import BY_NAME  # noqa: E402
from ixant.cells import cmp  # noqa: E402
from ixant.check import klayout, magic, netgen  # noqa: E402
from ixant.writers.gds import write_gds  # noqa: E402

args = [a for a in sys.argv[1:] if not a.startswith("-")]
specs = [s for s in cmp.SPECS if not args or any(a in s.name for a in args)]
tap = BY_NAME["ixant12__tap_1"].build()
wd = ROOT / "build" / "cmpdev"
tops, cells = [], []
for s in specs:
    c = s.build()
    cells.append(c)
    for o in ("N", "FN"):
        tops.append(rows.tapped_row(f"t_{s.name}_{o}", tap, [(c, o)], rows=2))
gds = wd / "cmp.gds"
write_gds(tops + cells, gds)
res = magic.drc_many(gds, [t.name for t in tops], wd / "magic")
for n, r in res.items():
    tot = sum(len(v) for v in r.values())
    print(f"{n}: {tot} magic errors")
    for k, v in r.items():
        print(f"   {k}: {len(v)} e.g. {[tuple(x * 0.005 for x in b) for b in v[:3]]}")
if "-k" in sys.argv:
    for t in tops[::2]:
        print(t.name, "klayout", dict(klayout.drc(gds, t.name, wd / "kl" / t.name)))
if "-l" in sys.argv:
    for s in specs:
        d = wd / "lvs" / s.name
        net = magic.extract(gds, s.name, d)
        r = netgen.lvs(net, s.name, ROOT / "cdl" / "cmp.cdl", s.name, d)
        print(s.name, "LVS", "match" if r.match else f"FAIL {r.reason}")
