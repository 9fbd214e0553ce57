"""Short, committed summaries of the dynamic-margin runs, for the datasheets.

The margin benches (bench/ant/margins.py -> reports/ant_margins.md, bench/cmp/
margins.py -> reports/cmp_margins.md) keep their full results under build/
(margins.json, not committed).  At the end of a run they call write_ant /
write_cmp, which store per cell, per bench: the verdict *as the report states
it* (the report's own "Failing:" list, so the summary cannot disagree with the
report) and the worst measured number, in reports/ant_margins.json and
reports/cmp_margins.json.  The datasheet generator reads only those files.

    python -m ixant.char.marginsum ant build/bench/ant/margins.json
    python -m ixant.char.marginsum ocell build/bench/ocell/margins.json
    python -m ixant.char.marginsum cmp build/bench/cmp/margins.json
rewrites a summary from a saved run (the report must be the one of that run);
    python -m ixant.char.marginsum reverdict cmp
sets a committed summary's verdicts again from its committed report.
"""
from __future__ import annotations

import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ("race", "slew", "share", "hold", "noise")
NAMES = {"race": "1 race (evaluation against the clock)", "slew": "2 clock slew",
         "share": "3 charge sharing", "hold": "4 hold with the clock stopped",
         "noise": "5 input noise pulse"}


# checks a report names on their own that belong to one of the five benches: the
# comparators' input hold (2b) is part of the clock-slew bench, their evaluation
# retention with the clock stopped high (4b) part of the hold bench
PART_OF = {"slew": ("input hold",), "hold": ("retain",)}


def failing(report: Path) -> tuple[set[str], str]:
    """The report's failing check names and its 'N of M checks pass' line.  Two
    report forms: one line 'Failing: a; b.' (ANT, o cells) or a list 'Failing
    checks, by corner:' of lines '- <corner> (n): a; b.' (comparators)."""
    text = Path(report).read_text()
    lines = re.findall(r"^Failing: (.*)\.$", text, re.M)
    if "Failing checks, by corner:" in text:
        part = text.split("Failing checks, by corner:", 1)[1].lstrip("\n").split("\n\n", 1)[0]
        lines += re.findall(r"^- \S+ \(\d+\): (.*)\.$", part, re.M)
    bad = {x.strip() for ln in lines for x in ln.split(";")}
    s = re.search(r"^(\d+ of \d+ checks pass\.)", text, re.M)
    line = s.group(1) if s else ""
    n = re.match(r"(\d+) of (\d+)", line)
    if n and int(n.group(2)) - int(n.group(1)) != len(bad):
        raise ValueError(f"{report}: '{line}' but {len(bad)} failing checks read")
    return bad, line


def _vdd(c: str) -> float:
    return float(c.split("_")[-1].replace("v", "."))


def _verdict(bad: set, bench: str, key: str, corners) -> dict:
    names = (bench,) + PART_OF.get(bench, ())
    fails = sorted(c for c in corners if any(b == f"{n} {key} {c}" or b.startswith(f"{n} {key} {c} ")
                                             for b in bad for n in names))
    return {"pass": not fails, "failing": fails}


def _fmax(row: dict) -> float | None:
    """Shortest period (ps) with every longer swept period passing (the reports' rule)."""
    best = None
    for T in sorted(row, key=float, reverse=True):
        if row[T] == 0:
            best = float(T)
        else:
            break
    return best


def _slew_max(row: dict) -> float:
    slews = sorted(row, key=float)
    first_fail = min([float(s) for s in slews if row[s] > 0], default=None)
    return max([float(s) for s in slews if row[s] == 0 and (first_fail is None or float(s) < first_fail)], default=0.0)


def _noise_amp(grid: dict, w_ps: float) -> float:
    """Largest amplitude (x VDD) up to which pulses of width w_ps all pass."""
    amps = sorted(float(k.split("/")[0]) for k in grid if abs(float(k.split("/")[1]) - w_ps) < 0.5)
    best = 0.0
    for a in amps:
        if grid[f"{a}/{w_ps:.0f}"]:
            best = a
        else:
            break
    return best


def _slew_req(R: dict, corner: str) -> float:
    """Required CLK slew (ps) as the report takes it: R["slew_req_ps"] (buf_2 leaf of
    REQ_FO pins), or, in runs before it existed, the slower buf_2 edge in R["clknet"]."""
    if "slew_req_ps" in R:
        return R["slew_req_ps"][corner]
    m = R["clknet"][corner]
    return max(m["rise_ps"], m["fall_ps"])


def _clknet_text(R: dict) -> str:
    meta = R.get("clknet_meta")
    if meta:
        return f"buf_2 driving {meta['req_fo']} CLK pins + {meta['wire_ff']:.0f} fF"
    return "buf_2 driving 8 CLK pins + 10 fF"


def _worst(items, key):
    items = [(c, v) for c, v in items if v is not None and not (isinstance(v, float) and math.isnan(v))]
    return min(items, key=key) if items else (None, None)


def ant_summary(R: dict, report: Path) -> dict:
    bad, line = failing(report)
    L = R["limits"]
    corners = R["corners"]
    out = {"source": "reports/ant_margins.md (make margins: bench/ant/margins.py)", "checks": line,
           "corners": corners, "cells": {}}
    for n in R["cells"]:
        b = {k: _verdict(bad, k, n, corners) for k in BENCHES}
        race = [(c, (R["race"][n][c].get("tpd2", math.nan) - R["race"][n][c].get("ta1", math.nan)) * 1e12)
                for c in corners]
        c, v = _worst(race, lambda x: x[1])
        vm = [(c_, R["race"][n][c_].get("amin2", math.nan) - R["thr"][n][c_]["vm"]) for c_ in corners]
        c2, v2 = _worst(vm, lambda x: x[1])
        b["race"]["worst"] = f"time margin {v:+.1f} ps ({c}); a min - VM {v2:+.3f} V ({c2}); limit > 0"
        if "slew" in R:
            sl = [(c_, _slew_max(R["slew"][n][c_]), _slew_req(R, c_)) for c_ in corners]
            c_, mx, req = min(sl, key=lambda x: x[1] - x[2])
            b["slew"]["worst"] = (f"largest passing CLK 20-80 % slew {mx:.0f} ps against {req:.0f} ps required "
                                  f"({_clknet_text(R)}) ({c_})")
        else:
            b["slew"] = {"pass": None, "failing": [], "worst": "not run (quick run)"}
        sh = [(c_, R["share"][n][c_]["amin"] - R["share"][n][c_]["vm"]) for c_ in corners]
        c_, v = _worst(sh, lambda x: x[1])
        b["share"]["worst"] = f"a min - VM {v:+.3f} V ({c_}); limit {L['share_frac']:.2f} VDD"
        hs = [(c_, min([x for x in R["hold"][n][c_].values() if x is not None], default=None))
              for c_ in R["hold"][n]]
        c_, v = _worst(hs, lambda x: x[1])
        b["hold"] = _verdict(bad, "hold", n, list(R["hold"][n]))      # hold runs at its own corners
        b["hold"]["worst"] = (f"shortest hold {v * 1e9:.1f} ns ({c_})" if v is not None else
                              "held > 400 ns at every corner run") + f"; limit {L['hold_ns']:.0f} ns"
        na = [(c_, _noise_amp(R["noise"][n][c_]["grid"], L["noise_w_ps"])) for c_ in corners]
        c_, v = _worst(na, lambda x: x[1])
        b["noise"]["worst"] = (f"{L['noise_w_ps']:.0f} ps pulses pass up to {v:.1f} VDD ({c_}); "
                               f"budget {L['noise_amp']:.2f} VDD")
        cell = {"benches": b}
        if "fmax" in R:
            cell["fmax_mhz"] = {c_: (round(1e6 / p, 1) if p else None) for c_, row in R["fmax"][n].items()
                                for p in [_fmax(row)]}
        if "mc" in R:
            cell["mc"] = {c_: f"{m['failing_samples']} of {m['samples']} samples fail"
                          for c_, m in R["mc"][n].items()}
        cell["clk_out_ps"] = {c_: [round(R["race"][n][c_].get("tr4", math.nan) * 1e12, 1),
                                   round(R["race"][n][c_].get("tpd2", math.nan) * 1e12, 1)] for c_ in corners}
        cell["target_T_ps"] = {c_: round(R["target_T"][c_] * 1e12, 1) for c_ in corners}
        out["cells"][n] = cell
    return out


def ocell_summary(R: dict, report: Path) -> dict:
    """The "o" cells: the ANT summary per bench key ("cell/GO", "cell/PO"), then one
    entry per cell: a bench passes when it passes for every output, the worst
    numbers are listed per output, fmax is the lower of the outputs'."""
    s = ant_summary(R, report)
    s["source"] = "reports/ocell_margins.md (make margins-ocell: bench/ant/margins.py --set ocell)"
    per_cell: dict = {}
    for key, v in s["cells"].items():
        cell, _, out = key.partition("/")
        per_cell.setdefault(cell, []).append((out, v))
    s["cells"] = {}
    for cell, parts in per_cell.items():
        if len(parts) == 1:
            s["cells"][cell] = parts[0][1]
            continue
        b = {}
        for bench in BENCHES:
            xs = [(o, v["benches"][bench]) for o, v in parts]
            ok = [x["pass"] for _, x in xs]
            b[bench] = {"pass": None if None in ok else all(ok),
                        "failing": sorted({f"{c} ({o})" for o, x in xs for c in x["failing"]}),
                        "worst": "; ".join(f"{o}: {x['worst']}" for o, x in xs)}
        m = {"benches": b}
        if all("fmax_mhz" in v for _, v in parts):
            m["fmax_mhz"] = {c: (None if any(v["fmax_mhz"].get(c) is None for _, v in parts)
                                 else min(v["fmax_mhz"][c] for _, v in parts)) for c in parts[0][1]["fmax_mhz"]}
        if all("mc" in v for _, v in parts):
            m["mc"] = {c: "; ".join(f"{o}: {v['mc'][c]}" for o, v in parts) for c in parts[0][1]["mc"]}
        s["cells"][cell] = m
    return s


def cmp_summary(R: dict, report: Path) -> dict:
    bad, line = failing(report)
    L = R["limits"]
    corners = R["corners"]
    out = {"source": "reports/cmp_margins.md (make margins-cmp: bench/cmp/margins.py)", "checks": line,
           "corners": corners, "cells": {}}
    for k in R["kinds"]:
        n = R["cells"][k] if isinstance(R["cells"], dict) else f"ixant12__{k}_1"
        b = {x: _verdict(bad, x, k, corners) for x in BENCHES}
        rows = []
        for c in corners:
            m, T = R["race"][c]["m"], R["T_op"][c]
            dip = m.get(f"dip2_{k}", math.nan)
            tr2 = m.get(f"tr2_{k}", math.nan) if dip < 0.9 * _vdd(c) else 0.0
            slow = max(m.get(f"tr1_{k}", math.nan), tr2, m.get(f"tf3_{k}", math.nan))
            nmin = min(m.get(f"nmin3_{k}", math.nan), m.get(f"nmin4_{k}", math.nan))
            rows.append((c, (T / 2 - 20e-12 - slow) * 1e12, nmin - R["vdet"][c]))
        c, v = _worst([(r[0], r[1]) for r in rows], lambda x: x[1])
        c2, v2 = _worst([(r[0], r[2]) for r in rows], lambda x: x[1])
        b["race"]["worst"] = f"time margin {v:+.0f} ps ({c}); NODE_1 min - V_det {v2:+.3f} V ({c2}); limit > 0"
        if "slew" in R:
            sl = [(c_, _slew_max(R["slew"][k].get(c_, {})) if R["slew"][k].get(c_) else 0.0,
                   _slew_req(R, c_)) for c_ in corners]
            c_, mx, req = min(sl, key=lambda x: x[1] - x[2])
            b["slew"]["worst"] = (f"largest passing CLK 20-80 % slew {mx:.0f} ps against {req:.0f} ps required "
                                  f"({_clknet_text(R)}) ({c_})" + part_note(bad, "slew", k))
        else:
            b["slew"] = {"pass": None, "failing": [], "worst": "not run (quick run)"}
        sh = [(c_, R["share"][c_][k]["nmin"] - R["vdet"][c_]) for c_ in corners]
        c_, v = _worst(sh, lambda x: x[1])
        b["share"]["worst"] = f"NODE_1 min - V_det {v:+.3f} V ({c_}); limit {L['share_frac']:.2f} VDD"
        b["hold"] = _verdict(bad, "hold", k, list(R["hold"]))         # hold runs at its own corners
        hs = [(c_, min([h["t_ns"] for h in R["hold"][c_][k].values() if h["t_ns"] is not None], default=None))
              for c_ in R["hold"]]
        c_, v = _worst(hs, lambda x: x[1])
        b["hold"]["worst"] = ((f"shortest hold {v:.0f} ns ({c_})" if v is not None else
                               "held > 400 ns at every corner run") + f"; limit {L['hold_ns']:.0f} ns"
                              + part_note(bad, "hold", k))
        na = [(f"{c_} {'up' if p == '0' else 'down'}", _noise_amp(R["noise"][k][c_][p], L["noise_w_ps"]))
              for c_ in corners for p in ("0", "1")]
        c_, v = _worst(na, lambda x: x[1])
        b["noise"]["worst"] = (f"{L['noise_w_ps']:.0f} ps pulses pass up to {v:.1f} VDD ({c_}); "
                               f"budget {L['noise_amp']:.2f} VDD")
        cell = {"benches": b}
        if "fmax" in R:
            cell["fmax_mhz"] = {c_: (round(1e6 / p, 1) if p else None) for c_, row in R["fmax"][k].items()
                                for p in [_fmax(row)]}
        if "mc" in R:
            cell["mc"] = {c_: f"{m['failing_samples']} of {m['samples']} samples fail"
                          for c_, m in R["mc"][k].items()}
        cell["target_T_ps"] = {c_: round(R["T_op"][c_] * 1e12, 1) for c_ in corners}
        out["cells"][n] = cell
    return out


def _write(summary: dict, path: Path) -> None:
    Path(path).write_text(json.dumps(summary, indent=1, sort_keys=True) + "\n")
    print(f"wrote {path}")


def write_ant(R: dict, report: Path, path: Path) -> None:
    _write(ant_summary(R, report), path)


def write_ocell(R: dict, report: Path, path: Path) -> None:
    _write(ocell_summary(R, report), path)


def write_cmp(R: dict, report: Path, path: Path) -> None:
    _write(cmp_summary(R, report), path)


def bench_failures(bad: set, key: str) -> dict[str, list[str]]:
    """Per bench, the corners where the report names a failing check of `key`
    (check names '<check> <key> <corner>[ <detail>]')."""
    out: dict[str, list[str]] = {}
    for bench in BENCHES:
        cs = set()
        for n in (bench,) + PART_OF.get(bench, ()):
            for b in bad:
                if b.startswith(f"{n} {key} ") or b.startswith(f"{n} {key}/"):     # o cells: key/output
                    cs.add(b[len(n) + 1:].split()[1])
        out[bench] = sorted(cs)
    return out


def summary_key(kind: str, cell: str) -> str:
    """How a report names a cell in its checks: the comparators by kind (eq4), the
    others by full cell name."""
    return cell.replace("ixant12__", "").rsplit("_", 1)[0] if kind == "cmp" else cell


def reverdict(kind: str) -> None:
    """Set the verdicts of a committed summary again from its report's failing list
    (the numbers stay: they come from the run, which is not committed)."""
    path = ROOT / "reports" / f"{kind}_margins.json"
    S = json.loads(path.read_text())
    bad, line = failing(ROOT / "reports" / f"{kind}_margins.md")
    S["checks"] = line
    for cell, m in S["cells"].items():
        key = summary_key(kind, cell)
        for bench, cs in bench_failures(bad, key).items():
            b = m["benches"][bench]
            if b["pass"] is not None:
                b["pass"], b["failing"] = not cs, cs
                b["worst"] = b["worst"].split(" [", 1)[0] + part_note(bad, bench, key)
    _write(S, path)


def part_note(bad: set, bench: str, key: str) -> str:
    """' [retain fails at ff_100C_1v95]' for failing checks that are part of a bench."""
    notes = []
    for n in PART_OF.get(bench, ()):
        cs = sorted({b[len(n) + len(key) + 2:].split()[0] for b in bad if b.startswith(f"{n} {key} ")})
        if cs:
            notes.append(f"{n} fails at {', '.join(cs)}")
    return f" [{'; '.join(notes)}]" if notes else ""


def read(path: Path) -> dict | None:
    p = Path(path)
    return json.loads(p.read_text()) if p.exists() else None


def main(argv=None) -> int:
    argv = argv if argv is not None else sys.argv[1:]
    if len(argv) == 2 and argv[0] == "reverdict" and argv[1] in ("ant", "cmp"):
        reverdict(argv[1])
        return 0
    writers = {"ant": write_ant, "ocell": write_ocell, "cmp": write_cmp}
    if len(argv) != 2 or argv[0] not in writers:
        print(__doc__, file=sys.stderr)
        return 2
    R = json.loads(Path(argv[1]).read_text())
    rep = ROOT / "reports" / f"{argv[0]}_margins.md"
    writers[argv[0]](R, rep, ROOT / "reports" / f"{argv[0]}_margins.json")
    return 0


if __name__ == "__main__":
    sys.exit(main())
