"""Schematic sizing of the "o" cells' 2x output stage (cdl/ocell.cdl devices,
one ANT block per output): race bench + every ordered pair of input vectors at
each corner's target clock with the 2x load (FO4 of antand2 A inputs + 2 fF).
A candidate is the 1x anto_1 netlist with the listed devices re-sized.
    .venv/bin/python bench/ant/ocell_sizing.py '{"P2": [1.26, 1.26], "N2": 0.84, "N4": 0.84}' [corners] [-j 2]
Sizes per block device (both halves): P2 as a list of finger widths, others a width
or [w, l]; "fanout" overrides the load (default 4)."""
from __future__ import annotations

import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(Path(__file__).parent)]

from ixant import sim  # noqa: E402
import benches as B  # noqa: E402
import tb  # noqa: E402

CDL = ROOT / "cdl" / "ocell.cdl"


def candidate(sz: dict, name: str = "ixant12__anto_2") -> str:
    """anto_1's subckt with the block devices of both halves re-sized."""
    text = CDL.read_text()
    body = text[text.index(".subckt ixant12__anto_1 "):]
    body = body[:body.index(".ends") + 5].replace("ixant12__anto_1", name)
    out = []
    for line in body.splitlines():
        m = re.match(r"X(\w+?)_([GP]) ", line)
        if m and m.group(1) in sz and m.group(1) != "P2":
            v = sz[m.group(1)]
            w, l = (v if isinstance(v, list) else [v, None])
            line = re.sub(r"w=[\d.]+", f"w={w}", line)
            if l is not None:
                line = re.sub(r"l=[\d.]+", f"l={l}", line)
        if m and m.group(1) == "P2" and "P2" in sz:
            fingers = sz["P2"]
            line = re.sub(r"w=[\d.]+", f"w={fingers[0]}", line)
            extra = [line.replace(f"XP2_{m.group(2)} ", f"XP2B_{m.group(2)} ", 1)
                     .replace(f"w={fingers[0]}", f"w={w}") for w in fingers[1:]]
            out.append(line)
            out += extra
            continue
        out.append(line)
    return "\n".join(out) + "\n"


def main():
    args = [a for a in sys.argv[1:] if not a.startswith("-j")]
    jobs = 2
    for a in sys.argv[1:]:
        if a.startswith("-j"):
            jobs = int(a[2:] or 2)
    sz = json.loads(args[0]) if args else {}
    corners = args[1].split(",") if len(args) > 1 else list(B.CORNERS)
    tag = re.sub(r"[^A-Za-z0-9]+", "_", json.dumps(sz, sort_keys=True)).strip("_")[:60]
    wd = ROOT / "build" / "bench" / "ocell_sizing" / tag
    wd.mkdir(parents=True, exist_ok=True)
    cdl = wd / "cand.cdl"
    cdl.write_text(candidate(sz))
    fan = sz.get("fanout", 4)
    duts = {}
    for k in ("ixant12__anto_2/GO", "ixant12__anto_2/PO"):
        d = B.cdl_dut(k, cdl)
        d.fanout = fan
        duts[d.name] = d
    thr_jobs = [(n, c) for n in duts for c in corners]
    thr = dict(zip(thr_jobs, sim.run_many([B.thresholds_deck(duts[n], c) for n, c in thr_jobs], wd, jobs, False)))
    decks = []
    for n, c in thr_jobs:
        T = B.TARGET_T[c]
        decks.append(("race", n, c, *B.race_deck(duts[n], c, T, thr[(n, c)]["vm"])))
        decks.append(("func", n, c, *B.functional_deck(duts[n], c, T)))
    res = sim.run_many([d[3] for d in decks], wd, jobs, False)
    print("sizes", sz)
    for (kind, n, c, d, ch), m in zip(decks, res):
        vdd = B.CORNERS[c][2]
        bad = tb.judge(m, ch, vdd)
        f = lambda k: m.get(k, float("nan")) * 1e12
        if kind == "race":
            print(f"  {n} {c}: vm={thr[(n, c)]['vm']:.3f} ta1={f('ta1'):.0f} tpd2={f('tpd2'):.0f} "
                  f"margin={f('tpd2') - f('ta1'):+.1f}ps amin2-vm={m.get('amin2', 0) - thr[(n, c)]['vm']:+.3f} "
                  f"dip1={m.get('dip1', 0):.3f} tpre2={f('tpre2'):.0f} clk->out rise={f('tr4'):.0f} fall={f('tpd2'):.0f}"
                  f" {'FAIL ' + str(len(bad)) if bad else 'ok'}")
        else:
            print(f"  {n} {c} functional ({len(ch)} samples): {'OK' if not bad else f'FAIL {len(bad)} {bad[:3]}'}")


if __name__ == "__main__":
    main()
