"""Read reference data out of a Liberty file (the kit's, or our committed one):
one cell's block is cut out of the file text and parsed with liberty-parser,
so the 10+ MB kit library is never parsed as a whole."""
from __future__ import annotations

import re
from pathlib import Path

from liberty.parser import parse_liberty


def cell_block(text: str, cell: str) -> str:
    """The text of `cell`'s group, from `cell (...)` to its closing brace.  ValueError
    when its braces do not close before the end of the text, or when another cell group
    starts inside them (a closing brace is missing: the block would run on into the
    next cells)."""
    m = re.search(r'cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', text)
    if not m:
        raise KeyError(f"cell {cell} not in library")
    depth, i = 0, m.end() - 1
    while True:
        if i >= len(text):
            raise ValueError(f"cell {cell}: its braces do not close before the end of the file "
                             f"(opened on line {text.count(chr(10), 0, m.start()) + 1})")
        ch = text[i]
        if ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
            if depth == 0:
                block = text[m.start():i + 1]
                inner = re.search(r'\bcell\s*\(', block[m.end() - m.start():])
                if inner:
                    at = m.end() + inner.start()
                    raise ValueError(f"cell {cell}: another cell group starts inside its braces, on line "
                                     f"{text.count(chr(10), 0, at) + 1} (a closing brace is missing)")
                return block
        i += 1


def brace_problems(text: str) -> list[str]:
    """Brace balance of a whole Liberty text (quoted strings and /* */ comments
    skipped): a `}` with no open group, groups still open at the end, or text after
    the outermost group closed."""
    out, depth, line, i, n = [], 0, 1, 0, len(text)
    closed_at = None
    while i < n:
        ch = text[i]
        if ch == "\n":
            line += 1
        elif ch == '"':
            j = text.find('"', i + 1)
            j = n - 1 if j < 0 else j
            line += text.count("\n", i + 1, j)
            i = j
        elif text.startswith("/*", i):
            j = text.find("*/", i + 2)
            j = n - 2 if j < 0 else j
            line += text.count("\n", i + 2, j)
            i = j + 1
        elif ch == "{":
            if closed_at is not None:
                out.append(f"line {line}: a group opens after the library group closed on line {closed_at}")
                closed_at = None
            depth += 1
        elif ch == "}":
            depth -= 1
            if depth < 0:
                out.append(f"line {line}: '}}' closes no open group")
                depth = 0
            elif depth == 0:
                closed_at = line
        i += 1
    if depth:
        out.append(f"{depth} group(s) still open at the end of the file (a closing brace is missing)")
    return out


def _s(v) -> str:
    return str(v).strip('"')


def read_cell(path: Path | str, cell: str, text: str | None = None) -> dict:
    """-> {area, leakage: {when: nW}, caps: {pin: (rise, fall)}, max_cap: {out: pF},
    arcs: [{related, pin, when, sense, type, tables: {name: (idx1, idx2, values)}}]}"""
    text = text if text is not None else Path(path).read_text()
    lib = parse_liberty("library(x) {\n" + cell_block(text, cell) + "\n}\n")
    c = lib.get_group("cell", cell)
    out = {"area": float(c["area"]), "leakage": {}, "caps": {}, "max_cap": {}, "arcs": [],
           "functions": {}, "latch": None}
    for g in c.get_groups("leakage_power"):
        out["leakage"][_s(g["when"]) if g["when"] is not None else ""] = float(g["value"])
    for g in c.get_groups("latch"):
        out["latch"] = {"enable": _s(g["enable"]), "data_in": _s(g["data_in"])}
    for p in c.get_groups("pin"):
        name = _s(p.args[0])
        if p["direction"] is not None and _s(p["direction"]) == "input":
            rc, fc = p["rise_capacitance"], p["fall_capacitance"]
            out["caps"][name] = (float(rc), float(fc))
        if p["max_capacitance"] is not None:
            out["max_cap"][name] = float(p["max_capacitance"])
        if p["function"] is not None:
            out["functions"][name] = _s(p["function"])
        for t in p.get_groups("timing"):
            tabs = {}
            for tg in t.groups:
                if tg.group_name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                     "rise_constraint", "fall_constraint"):
                    i1 = [float(x) for x in tg.get_array("index_1")[0]]
                    i2 = [float(x) for x in tg.get_array("index_2")[0]] if tg["index_2"] is not None else []
                    tabs[tg.group_name] = (i1, i2, tg.get_array("values").tolist())
            out["arcs"].append({"related": _s(t["related_pin"]), "pin": name,
                                "when": _s(t["when"]) if t["when"] is not None else "",
                                "sense": _s(t["timing_sense"]) if t["timing_sense"] is not None else "",
                                "type": _s(t["timing_type"]) if t["timing_type"] is not None else "combinational",
                                "tables": tabs})
        for ip in p.get_groups("internal_power"):
            tabs = {}
            for tg in ip.groups:
                if tg.group_name in ("rise_power", "fall_power") and tg["index_1"] is not None:
                    i1 = [float(x) for x in tg.get_array("index_1")[0]]
                    i2 = [float(x) for x in tg.get_array("index_2")[0]] if tg["index_2"] is not None else []
                    tabs[tg.group_name] = (i1, i2, tg.get_array("values").tolist())
            if tabs:
                rel = _s(ip["related_pin"]) if ip["related_pin"] is not None else ""
                w = _s(ip["when"]) if ip["when"] is not None else ""
                for a in out["arcs"]:
                    if a["pin"] == name and a["related"] == rel and a["when"] == w and \
                            a["type"] in ("combinational", "rising_edge", "falling_edge"):
                        a["tables"].update(tabs)
                        break
                else:
                    out["arcs"].append({"related": rel, "pin": name, "when": w, "sense": "",
                                        "type": "internal_power", "tables": tabs})
    return out
