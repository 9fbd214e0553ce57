"""What the charge-sharing bench's failures at short setup are (README_cmp.md
section 7): bench 3's sequence for eq4 at one corner and input setup, and the
nodes around the critical CLK rise (the equal evaluation 0/0 that follows 1/1):
CLK, input A3, NODE_1, b, the foot F, the middle node of bit 3's pair 1, and the
cell's supply current.  F and the middle node are found in the extracted netlist
by their devices (N0: gate CLK, source VGND; the pair PMOS gated by B3).
    .venv/bin/python bench/cmp/share_probe.py [corner] [setup ps]"""
from __future__ import annotations

import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path[:0] = [str(ROOT), str(HERE)]

import numpy as np  # noqa: E402

import margins as M  # noqa: E402  (first: cmptb puts bench/ant, with its own margins.py, on the path)
import cmpdut  # noqa: E402
from ixant import sim  # noqa: E402
from ixant.cells import SPECS  # noqa: E402
from ixant.writers.gds import write_gds  # noqa: E402


def nets(spice: str):
    f = mid = None
    for line in Path(spice).read_text().splitlines():
        t = line.split()
        if not t or not t[0].startswith("X") or len(t) < 6:
            continue
        d, g, s_, model = t[1], t[2], t[3], t[5]
        if "nfet" in model and g == "CLK" and "VGND" in (d, s_):
            f = s_ if d == "VGND" else d
        if "pfet" in model and g == "B3" and "NODE_1" in (d, s_):
            mid = s_ if d == "NODE_1" else d
    return f, mid


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt_025C_1v80"
    setup = float(sys.argv[2]) * 1e-12 if len(sys.argv) > 2 else 100e-12
    out = ROOT / "build" / "bench" / "cmp" / "probe"
    gds = out / "lib.gds"
    write_gds([s.build() for s in SPECS], gds)
    dut = cmpdut.extracted(gds, out / "pex", ["eq4"], jobs=1)["eq4"]
    f, mid = nets(dut.defs.split()[-1])
    deck, checks, ncyc = M.share_deck({"eq4": dut}, corner, setup)
    wave = out / f"probe_{corner}_{setup * 1e12:.0f}.txt"
    sig = f"v(clk) v(eq4_a3) v(xeq4.node_1) v(xeq4.b) v(xeq4.{f}) v(xeq4.{mid}) i(vdd_eq4)"
    deck.body = deck.body.replace("\n.control\nrun\n", f"\n.control\nrun\nwrdata {wave} {sig}\n", 1)
    m = sim.run(deck, out / f"run_{corner}_{setup * 1e12:.0f}")
    T = M.T_OP[corner]
    print(f"eq4 {corner}, inputs settled {setup * 1e12:.0f} ps before CLK rises; V_det "
          f"{m.get('vdet', float('nan')):.3f}" if "vdet" in m else f"eq4 {corner}, setup {setup * 1e12:.0f} ps")
    print("per cycle NODE_1 at CLK rise / min:", " ".join(
        f"{m[f'npre{c}_eq4']:.2f}/{m[f'nmin{c}_eq4']:.2f}" for c in range(ncyc["eq4"])))
    a = np.loadtxt(wave)
    t = a[:, 0]
    cols = [a[:, 2 * i + 1] for i in range(7)]
    t_up = T + T / 2                      # CLK rise of cycle 1 (0/0 after 1/1)
    print("  t-t_rise ps   CLK   A3   NODE_1    b      F    mid3   I(VDD) uA")
    for dt in np.arange(-setup - 80e-12, 200e-12, 12.5e-12):
        i = np.searchsorted(t, t_up + dt)
        v = [c[i] for c in cols]
        print(f"  {dt * 1e12:8.0f}  {v[0]:5.2f} {v[1]:5.2f} {v[2]:7.3f} {v[3]:6.2f} {v[4]:6.2f} {v[5]:6.2f} {-v[6] * 1e6:8.1f}")


if __name__ == "__main__":
    main()
