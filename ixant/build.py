"""Build the library: GDS, .mag, LEF and Verilog for every cell.

    python -m ixant.build [--out build] [--lib lib] [-j N]
"""
from __future__ import annotations

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import netlist
from .cells import SPECS
from .check import magic
from .writers.gds import write_gds
from .writers.lef import write_lef
from .writers.mag import write_mag
from .writers.verilog import delays_from_liberty, write_verilog


def antenna_data(gds: Path, spec, workdir: Path) -> dict[str, tuple[float, float]]:
    """Gate area of each input and diffusion area of each output, from Magic's extraction."""
    if not spec.inputs and not spec.outputs:
        return {}
    net = magic.extract(gds, spec.name, workdir / spec.name)
    sub = netlist.read(net)[spec.name]
    return {**{p: (netlist.gate_area(sub, p), 0.0) for p in spec.inputs},
            **{p: (0.0, netlist.diff_area(sub, p)) for p in spec.outputs}}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", default="build")
    ap.add_argument("--lib", default="lib")
    ap.add_argument("-j", type=int, default=os.cpu_count() or 2)
    a = ap.parse_args(argv)
    out, lib = Path(a.out), Path(a.lib)
    t0 = time.time()
    cells = []
    for k, s in enumerate(SPECS, 1):
        cells.append(s.build())
        print(f"[{k}/{len(SPECS)}] generated {s.name}", flush=True)
    gds = out / "gds" / "ixant12.gds"
    write_gds(cells, gds)
    print(f"wrote {gds}", flush=True)
    for c, s in zip(cells, SPECS):
        write_mag(c, s, out / "mag" / f"{s.name}.mag")
    print(f"wrote {out / 'mag'}/*.mag ({len(cells)} cells)", flush=True)
    with ThreadPoolExecutor(a.j) as ex:
        ants = list(ex.map(lambda s: antenna_data(gds, s, out / "extract" / "antenna"), SPECS))
    print("extracted antenna areas", flush=True)
    write_lef([(c, s, ant) for c, s, ant in zip(cells, SPECS, ants)], lib / "ixant12.lef")
    # specify numbers from the committed typical Liberty (0 where a cell is not in it yet)
    tt = lib / "ixant12__tt_025C_1v80.lib"
    for s in SPECS:
        s.delays = delays_from_liberty(s, tt)
    write_verilog(SPECS, lib / "ixant12.v")
    print(f"wrote {lib / 'ixant12.lef'} and {lib / 'ixant12.v'} in {time.time() - t0:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
