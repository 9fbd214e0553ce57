"""A block through the flow, one step after another, each in its own folder of the run:

  route     OpenROAD: floorplan, taps, pins, power grid, placement, spacers, routing
            (block/flow/openroad.tcl) -> DEF, powered Verilog, ODB
  stream    KLayout: the routed DEF to GDS with the library's cells merged in
  drc       Magic drc(full) and KLayout sky130A_mr.drc (feol, beol, offgrid) on that GDS
  lvs       Magic extraction of that GDS, netgen against the powered Verilog with the
            hand CDL as the cells (ixant/flow/lvs_netlist.py)
  signoff   OpenRCX parasitics and OpenSTA at each corner (block/flow/signoff.tcl)
  spec      the constraints and corners the run applied against block/spec.toml

The flow stops (FlowError) when routing fails: a garbled input (an SDC naming a clock it
does not define is only a warning to OpenROAD), a route with violations or pins without
access.  The later steps' verdicts are lists of failures (empty = pass), reported
together; a step that cannot run raises ToolError.  `run` prints a progress line per step."""
from __future__ import annotations

import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import template as T
from ..check import klayout, magic, netgen
from ..check.tools import KIT, TECH_LEF, require_file
from ..geom import to_um
from ..rows import TAP_DISTANCE_UM
from . import lvs_netlist, openroad, signoff as signoff_log, spec as block_spec, streamout, verilog

ROOT = Path(__file__).resolve().parents[2]
CELL_LEF = ROOT / "lib" / "ixant12.lef"
LIB_DIR = ROOT / "lib"
LIB_GDS = ROOT / "build" / "gds" / "ixant12.gds"
RCX_DIR = KIT / "libs.tech" / "openlane"


class FlowError(RuntimeError):
    pass


@dataclass
class Design:
    name: str          # the folder under block/ and the key in block/spec.toml
    top: str
    folder: Path

    @property
    def verilog(self) -> Path:
        return self.folder / f"{self.top}.v"

    @property
    def sdc(self) -> Path:
        return self.folder / f"{self.top}.sdc"

    @property
    def floorplan(self) -> Path:
        return self.folder / "floorplan.tcl"


def design(name: str, spec: dict | None = None) -> Design:
    spec = spec or block_spec.read()
    if name not in spec.get("designs", {}):
        raise block_spec.SpecError(f"no [designs.{name}] in {block_spec.SPEC}")
    return Design(name, spec["designs"][name]["top"], ROOT / "block" / name)


@dataclass
class Routed:
    out: Path
    top: str
    log: str

    @property
    def def_file(self) -> Path:
        return self.out / f"{self.top}.def"

    @property
    def pwr_verilog(self) -> Path:
        return self.out / f"{self.top}.pwr.v"

    @property
    def odb(self) -> Path:
        return self.out / f"{self.top}.odb"


def route(d: Design, out: Path, sdc: Path | None = None) -> Routed:
    """OpenROAD from the netlist to the routed design; `sdc` replaces the design's SDC
    (a test's damaged copy).  FlowError listing what failed (openroad.route_problems)."""
    for f in (d.verilog, d.sdc, d.floorplan, CELL_LEF, LIB_DIR / "ixant12__tt_025C_1v80.lib", TECH_LEF):
        require_file(f, f"input of the {d.name} flow")
    env = {"TECH_LEF": str(TECH_LEF), "CELL_LEF": str(CELL_LEF),
           "LIBERTY": str(LIB_DIR / "ixant12__tt_025C_1v80.lib"), "DESIGN": d.top,
           "VERILOG": str(d.verilog), "SDC": str(Path(sdc or d.sdc).resolve()), "FLOORPLAN": str(d.floorplan),
           "TAP_DISTANCE": f"{TAP_DISTANCE_UM:g}", "SITE_W": f"{to_um(T.SITE_W):g}", "ROW_H": f"{to_um(T.ROW_H):g}"}
    out = Path(out).resolve()
    for old in out.glob(f"{d.top}.*"):
        old.unlink()
    (out / "drt.rpt").unlink(missing_ok=True)
    log = openroad.run("openroad.tcl", env, out, "route.log", "FLOW: done")
    drc = out / "drt.rpt"
    bad = openroad.route_problems(log, drc.read_text() if drc.exists() else None)
    if bad:
        raise FlowError(f"{d.name}: the flow stops after routing ({out / 'route.log'}):\n" + "\n".join(bad[:20]))
    r = Routed(out, d.top, log)
    for f in (r.def_file, r.pwr_verilog, r.odb):
        require_file(f, "routed view written by openroad.tcl")
    return r


def drc(gds: Path, top: str, out: Path) -> dict[str, dict]:
    """{"magic": {rule: [boxes]}, "klayout": {rule: count}} on the merged GDS."""
    with ThreadPoolExecutor(2) as ex:
        m = ex.submit(magic.drc, gds, top, Path(out) / "magic")
        k = ex.submit(klayout.drc, gds, top, Path(out) / "klayout")
        return {"magic": m.result(), "klayout": dict(k.result())}


def lvs(gds: Path, pwr_verilog: Path, top: str, out: Path) -> netgen.LvsResult:
    out = Path(out)
    layout = magic.extract(gds, top, out)
    schem = out / f"{top}.schematic.spice"
    schem.write_text(lvs_netlist.write(verilog.read(pwr_verilog), source=str(pwr_verilog)))
    return netgen.lvs(layout, top, schem, top, out)


@dataclass
class Signed:
    log: str
    reading: signoff_log.Signoff
    applied: block_spec.Applied


def signoff(odb: Path, sdc: Path, out: Path) -> Signed:
    out = Path(out).resolve()
    applied = out / "applied.sdc"
    applied.unlink(missing_ok=True)
    env = {"ODB": str(require_file(Path(odb).resolve(), "routed database")),
           "SDC": str(require_file(Path(sdc).resolve(), "constraints (SDC)")),
           "LIB_DIR": str(LIB_DIR), "RCX_DIR": str(RCX_DIR)}
    log = openroad.run("signoff.tcl", env, out, "signoff.log", "SIGNOFF: done")
    require_file(applied, "the constraints OpenSTA applied (write_sdc)")
    return Signed(log, signoff_log.read(log), block_spec.read_applied(applied.read_text()))


def spec_differences(d: Design, spec: dict, routed_verilog: Path, signed: Signed) -> list[str]:
    mod = verilog.read(routed_verilog)
    power = {"VPWR", "VGND"}
    clocks = set(spec["designs"][d.name]["clock_ports"])
    ins = [p for p in mod.ports if mod.directions[p] == "input" and p not in clocks]
    outs = [p for p in mod.ports if mod.directions[p] == "output"]
    bad = [p for p in mod.ports if mod.directions[p] == "inout" and p not in power]
    return ([f"port {p} is inout" for p in bad] + block_spec.compare(spec["designs"][d.name], signed.applied, ins, outs)
            + block_spec.compare_corners(spec, signed.reading.rc))


@dataclass
class Result:
    design: Design
    out: Path
    routed: Routed
    cells: list[str]
    gds: Path
    drc: dict[str, dict]
    lvs: netgen.LvsResult
    signed: Signed
    spec: list[str]
    seconds: dict[str, float] = field(default_factory=dict)

    def failures(self) -> dict[str, list[str]]:
        """{step: its failures}, only the steps that failed."""
        f = {"drc magic": [f"{k}: {len(v)}" for k, v in self.drc["magic"].items()],
             "drc klayout": [f"{k}: {v}" for k, v in self.drc["klayout"].items()],
             "lvs": [] if self.lvs.match else [self.lvs.reason],
             "signoff": self.signed.reading.problems,
             "spec": self.spec}
        return {k: v for k, v in f.items() if v}


def run(name: str, out: Path, progress=print) -> Result:
    spec = block_spec.read()
    d = design(name, spec)
    out = Path(out).resolve()
    require_file(LIB_GDS, "the library GDS (run `make` first)")
    t: dict[str, float] = {}

    def step(label, fn, *args):
        progress(f"[{name}] {label} ...", flush=True)
        t0 = time.monotonic()
        res = fn(*args)
        t[label] = time.monotonic() - t0
        progress(f"[{name}] {label}: {t[label]:.1f} s", flush=True)
        return res

    routed = step("route", route, d, out / "route")
    gds = out / "stream" / f"{d.top}.gds"
    cells = step("stream", streamout.stream, routed.def_file, CELL_LEF, LIB_GDS, d.top, gds)
    checks = step("drc", drc, gds, d.top, out / "drc")
    lv = step("lvs", lvs, gds, routed.pwr_verilog, d.top, out / "lvs")
    signed = step("signoff", signoff, routed.odb, d.sdc, out / "signoff")
    diff = spec_differences(d, spec, routed.out / f"{d.top}.v", signed)
    return Result(d, out, routed, cells, gds, checks, lv, signed, diff, t)
