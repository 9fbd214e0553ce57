"""Developer check of one ANT cell while drawing it: Magic drc(full) and KLayout
on the cell between taps (N, FN, two rows) and abutted with itself and inv_1,
LVS against the cell's hand CDL, and a PNG render (bench/ant/render.py).
    .venv/bin/python bench/ant/devcheck.py antand2 [--png]"""
from __future__ import annotations

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ixant import rows  # noqa: E402
from ixant.cells import SPECS, inv, tap  # noqa: E402
from ixant.check import klayout, magic, netgen  # noqa: E402
from ixant.check.tools import KIT, ToolError, run  # noqa: E402
from ixant.writers.gds import write_gds  # noqa: E402


def _tapped(items, t):
    """tap + items + tap, with a tap inserted before a cell that would take the
    run since the last tap past the tap distance (as `tapcell` spaces them)."""
    lim = int(rows.TAP_DISTANCE_UM * 200)
    out, run = [(t, "N")], 0
    for cell, o in items:
        if run + cell.width > lim:
            out.append((t, "N"))
            run = 0
        out.append((cell, o))
        run += cell.width
    return out + [(t, "N")]


def main():
    name = sys.argv[1]
    spec = next(s for s in SPECS if s.clock and name in s.name)
    c = spec.build()
    t = tap.tap_1()
    i1 = inv.inv_1()
    wd = ROOT / "build" / "dev" / "ant" / name.replace("/", "_")
    wd.mkdir(parents=True, exist_ok=True)
    tops = [c]
    for o in ("N", "FN"):
        tops.append(rows.tapped_row(f"tr_{o}", t, [(c, o)], rows=2))
    tops.append(rows.stack("abut", [_tapped([(c, a), (c, b), (i1, "N"), (c, a)], t)
                                     for a in ("N", "FN") for b in ("N", "FN")]))
    gds = wd / "dev.gds"
    write_gds(tops, gds)
    res = magic.drc_many(gds, [x.name for x in tops[1:]], wd / "magic")
    for k, v in res.items():
        print("MAGIC", k, {m: b[:3] for m, b in v.items()} if v else "clean")
    cnt = klayout.drc(gds, "abut", wd / "klayout")
    print("KLAYOUT abut", dict(cnt) or "clean")
    cnt = klayout.drc(gds, spec.name, wd / "klayout1")
    print("KLAYOUT cell", dict(cnt) or "clean")
    net = magic.extract(gds, spec.name, wd / "lvs")
    r = netgen.lvs(net, spec.name, ROOT / "cdl" / spec.cdl, spec.name, wd / "lvs")
    print("LVS", "match" if r.match else r.reason)
    if not r.match:
        print(net.read_text())
    if "--png" in sys.argv:
        lyp = KIT / "libs.tech/klayout/tech/sky130A.lyp"
        png = wd / "cell.png"
        png.unlink(missing_ok=True)
        run(["klayout", "-b", "-r", str(Path(__file__).parent / "render.py"), "-rd", f"gds={gds}", "-rd", f"cell={spec.name}",
             "-rd", f"out={png}", "-rd", f"lyp={lyp}", "-rd", "w=1100", "-rd", "h=1000"], wd)
        if not png.exists():
            raise ToolError(f"KLayout wrote no picture {png}")
        print("png", png)


if __name__ == "__main__":
    main()
