"""The block specification (block/spec.toml) and its comparison with what a run applied.

What a run applied is read from its own outputs, not from the files it was given:
the constraints from OpenSTA's `write_sdc` after the SDC was read (applied.sdc), the
corner/RC pairs from the sign-off log.  `compare` lists every difference; an applied
SDC line this reader does not know is an error, never ignored."""
from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

SPEC = Path(__file__).resolve().parents[2] / "block" / "spec.toml"
DESIGN_KEYS = ("top", "clock", "clock_ports", "period", "input_delay", "output_delay", "input_transition",
               "output_load", "derate_early", "derate_late", "max_transition", "max_capacitance")
REL = 1e-6            # write_sdc prints 4 decimals of the value read; equal means equal to that


class SpecError(ValueError):
    pass


def read(path: Path = SPEC) -> dict:
    """The specification; SpecError naming what is missing."""
    try:
        spec = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise SpecError(f"{path}: {e}") from None
    corners = spec.get("corners")
    if not corners or any(set(v) != {"rc"} or v["rc"] not in ("min", "nom", "max") for v in corners.values()):
        raise SpecError(f"{path}: [corners.<corner>] each with rc = min|nom|max, and nothing else")
    for name, d in spec.get("designs", {}).items():
        missing = [k for k in DESIGN_KEYS if k not in d]
        if missing:
            raise SpecError(f"{path}: [designs.{name}] has no {missing}")
    return spec


@dataclass
class Applied:
    clocks: dict[str, tuple[float, list[str]]] = field(default_factory=dict)   # name -> (period, ports)
    # port -> {"min": (clock, ns), "max": (clock, ns)}; a delay without -min/-max is both
    input_delay: dict[str, dict[str, tuple[str, float]]] = field(default_factory=dict)
    output_delay: dict[str, dict[str, tuple[str, float]]] = field(default_factory=dict)
    input_transition: dict[str, float] = field(default_factory=dict)
    load: dict[str, float] = field(default_factory=dict)
    derate: dict[str, float] = field(default_factory=dict)                     # early/late -> factor
    max_transition: float | None = None
    max_capacitance: float | None = None


NUM = r"(-?[\d.]+(?:e-?\d+)?)"
PORTS = r"\[get_ports \{([^}]*)\}\]"
FORMS = [
    ("clock", re.compile(rf"create_clock -name (\S+) -period {NUM}(?: -waveform \{{[^}}]*\}})?(?: {PORTS})?")),
    ("input_delay", re.compile(rf"set_input_delay {NUM} -clock \[get_clocks \{{(\S+)\}}\](?: -(min|max))? -add_delay {PORTS}")),
    ("output_delay", re.compile(rf"set_output_delay {NUM} -clock \[get_clocks \{{(\S+)\}}\](?: -(min|max))? -add_delay {PORTS}")),
    ("load", re.compile(rf"set_load -pin_load {NUM} {PORTS}")),
    ("input_transition", re.compile(rf"set_input_transition {NUM} {PORTS}")),
    ("derate", re.compile(rf"set_timing_derate -(early|late) {NUM}")),
    ("max_transition", re.compile(rf"set_max_transition {NUM} \[current_design\]")),
    ("max_capacitance", re.compile(rf"set_max_capacitance {NUM} \[current_design\]")),
    ("skip", re.compile(r"current_design \S+|#.*|")),
]


def read_applied(text: str) -> Applied:
    """Applied constraints from OpenSTA's write_sdc; SpecError on a line of no known form."""
    a = Applied()
    for i, line in enumerate(text.splitlines()):
        line = line.strip()
        for kind, rx in FORMS:
            m = rx.fullmatch(line)
            if m:
                break
        else:
            raise SpecError(f"applied SDC line {i + 1} is not a form this reader knows: {line!r}")
        g = m.groups()
        if kind == "clock":
            a.clocks[g[0]] = (float(g[1]), (g[2] or "").split())
        elif kind in ("input_delay", "output_delay"):
            for p in g[3].split():
                for side in (g[2],) if g[2] else ("min", "max"):
                    getattr(a, kind).setdefault(p, {})[side] = (g[1], float(g[0]))
        elif kind in ("load", "input_transition"):
            for p in g[1].split():
                getattr(a, kind)[p] = float(g[0])
        elif kind == "derate":
            a.derate[g[0]] = float(g[1])
        elif kind in ("max_transition", "max_capacitance"):
            setattr(a, kind, float(g[0]))
    return a


def _same(x: float | None, y: float) -> bool:
    return x is not None and abs(x - y) <= REL * max(1.0, abs(y))


def compare(design: dict, applied: Applied, inputs: list[str], outputs: list[str]) -> list[str]:
    """Every difference between one design's specification and what its run applied, on
    the design's signal `inputs` and `outputs` (clock ports excluded)."""
    diff = []
    clk = design["clock"]
    if set(applied.clocks) != {clk}:
        diff.append(f"clocks {sorted(applied.clocks)}, specification {[clk]}")
    elif not _same(applied.clocks[clk][0], design["period"]) or applied.clocks[clk][1] != design["clock_ports"]:
        diff.append(f"clock {clk} period/ports {applied.clocks[clk]}, specification "
                    f"{(design['period'], design['clock_ports'])}")
    for kind, ports, key in (("input_delay", inputs, "input_delay"), ("output_delay", outputs, "output_delay")):
        got = getattr(applied, kind)
        for p in ports:
            for side in ("min", "max"):
                if side not in got.get(p, {}):
                    diff.append(f"{kind} ({side}) of {p}: none applied, specification {design[key]}")
                    continue
                c, v = got[p][side]
                if c != clk or not _same(v, design[key]):
                    diff.append(f"{kind} ({side}) of {p}: {v} on {c}, specification {design[key]} on {clk}")
        for p in sorted(set(got) - set(ports)):
            diff.append(f"{kind} on {p}, which is not a signal {kind.split('_')[0]} of the design")
    for kind, ports, key in (("input_transition", inputs, "input_transition"), ("load", outputs, "output_load")):
        got = getattr(applied, kind)
        for p in ports:
            if not _same(got.get(p), design[key]):
                diff.append(f"{kind} of {p}: {got.get(p)}, specification {design[key]}")
        for p in sorted(set(got) - set(ports)):
            diff.append(f"{kind} on {p}, which is not a signal port of that direction")
    for side in ("early", "late"):
        if not _same(applied.derate.get(side), design[f"derate_{side}"]):
            diff.append(f"derate {side}: {applied.derate.get(side)}, specification {design[f'derate_{side}']}")
    for key in ("max_transition", "max_capacitance"):
        if not _same(getattr(applied, key), design[key]):
            diff.append(f"{key}: {getattr(applied, key)}, specification {design[key]}")
    return diff


def compare_corners(spec: dict, used: dict[str, str]) -> list[str]:
    """Differences between the specification's corner -> RC pairs and those a run used
    ({corner: rc} read from its sign-off log)."""
    want = {c: v["rc"] for c, v in spec["corners"].items()}
    diff = [f"corner {c}: timed with rc {used.get(c)}, specification {want[c]}"
            for c in want if used.get(c) != want[c]]
    diff += [f"corner {c} timed, not in the specification" for c in used if c not in want]
    return diff
