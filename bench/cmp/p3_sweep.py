"""The detector P3 alone, at the five corners (and ss -40 C at 1.8 V): V_det (the
gate / NODE_1 voltage at which it sources 1 uA into b at 0 V) and its current at
NODE_1 = 0.9 / 1.0 V (near the pairs' knee, where it must be strong), for the
candidate sizes of README_cmp.md section 3 (W, L, standard or hvt).
    .venv/bin/python bench/cmp/p3_sweep.py"""
from __future__ import annotations

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ixant import sim  # noqa: E402

CORNERS = {"tt_025C_1v80": ("tt", 25, 1.8), "ss_100C_1v60": ("ss", 100, 1.6), "ss_n40C_1v60": ("ss", -40, 1.6),
           "ff_n40C_1v95": ("ff", -40, 1.95), "ff_100C_1v95": ("ff", 100, 1.95), "ss_n40C_1v80": ("ss", -40, 1.8)}
P, PH = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"
VARIANTS = [("W1.0", P, 1.0, 0.15), ("W0.5", P, 0.5, 0.15), ("W1.0 L0.25", P, 1.0, 0.25),
            ("W1.0 L0.35", P, 1.0, 0.35), ("W1.0 hvt", PH, 1.0, 0.15)]


def deck(c, name, model, w, l):
    sec, temp, vdd = CORNERS[c]
    body = "\n".join([f"VDD vdd 0 {vdd}", "VG g 0 0", "VB b 0 0", f"XP3 b g vdd vdd {model} w={w} l={l}",
                      f".dc VG {vdd} 0 -1m", ".control", "run", "meas dc vdet find v(g) when i(VB)=1e-6",
                      "meas dc i09 find i(VB) at=0.9", "meas dc i10 find i(VB) at=1.0", ".endc"])
    return sim.Deck(f"p3_{c}_{name.replace(' ', '_')}", body, sec, temp)


def main():
    jobs = [(c, v) for c in CORNERS for v in VARIANTS]
    res = sim.run_many([deck(c, *v) for c, v in jobs], ROOT / "build/bench/cmp/p3", jobs=2, progress=False)
    print(f"{'corner':14s} {'P3':12s} V_det   I(0.9 V) I(1.0 V)")
    for (c, v), m in zip(jobs, res):
        print(f"{c:14s} {v[0]:12s} {m['vdet']:.3f}  {m['i09'] * 1e6:6.1f} uA {m['i10'] * 1e6:6.1f} uA")


if __name__ == "__main__":
    main()
