"""Comparator devices under test for the post-extraction test and the margin
benches: the extracted netlists (Magic, parasitic C) or the schematic
subcircuits, and a multi-DUT functional deck (one ngspice run per corner
carries every cell, each on its own supply so that its energy is its own)."""
from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parents[1]), str(HERE)]

from ixant import sim  # noqa: E402
import cmptb  # noqa: E402
import cmpschem  # noqa: E402
import patterns  # noqa: E402

tb = cmptb.tb
KINDS = ["eq4", "eq4nf", "eq4k", "mutual4"]
CELL = {k: f"ixant12__{k}_1" for k in KINDS}


@dataclass
class Dut:
    kind: str
    cell: str           # subckt name
    ports: list[str]
    defs: str           # .include line or subckt text
    node: str = "node_1"    # internal nets (the layouts label them; cmp.py)
    b: str = "b"

    @property
    def inputs(self) -> list[str]:
        return cmpschem.KINDS[self.kind]["inputs"]

    def fn(self, v: dict) -> int:
        return cmpschem.fn(self.kind)(v)


def extracted(gds: Path, workdir: Path, kinds=KINDS, jobs: int = 4) -> dict[str, Dut]:
    """Magic extraction with parasitic capacitance (ixant.check.magic.extract)."""
    from concurrent.futures import ThreadPoolExecutor
    from ixant.check import magic

    def one(k):
        net = magic.extract(gds, CELL[k], Path(workdir) / CELL[k], parasitics=True)
        return k, Dut(k, CELL[k], magic.subckt_ports(net, CELL[k]), f".include {net}")
    with ThreadPoolExecutor(jobs) as ex:
        return dict(ex.map(one, kinds))


def schematic(kind: str, sz: dict | None = None, stage: str = "pn") -> Dut:
    sz = dict(cmpschem.BASE, **(sz or {}))
    name = f"sch_{kind}"
    return Dut(kind, name, cmpschem.ports(kind), cmpschem.subckt(name, kind, sz, stage=stage))


def functional_deck(duts: list[Dut], corner: str, T: float, vecs: dict[str, list], *, name: str = "",
                    slew: float = 40e-12, t_in: float = 60e-12, in_ramp: float = 40e-12,
                    cload: float = cmptb.CLOAD, sections: dict | None = None,
                    energy_cycles: dict[str, list[int]] | None = None,
                    tstep: str = "5p", t_in_nf: float | None = None,
                    t_rz: float | None = None) -> tuple[sim.Deck, dict, float]:
    """All DUTs on one clock.  eq4nf gets return-to-zero inputs (its usage rule):
    they rise t_in_nf (default t_in) after CLK rises and return to 0 t_rz
    (default t_in_nf / 2) after CLK falls; the other cells' inputs change t_in
    after CLK falls (50 % points).
    Returns (deck, checks per kind, vdd).  Each DUT k has supply vdd_k; energy of
    cycle c of DUT k is measured as en_<k>_<c> (J), delays CLK->Y per cycle as
    dr_<k>_<c> (Y rising) / df_<k>_<c> (Y falling)."""
    sec, temp, vdd = (sections or sim.CORNERS)[corner]
    lines = [f"VDD vdd 0 {vdd}", tb.clock("VCLK", "clk", vdd, T, slew)]
    meas, checks = [], {}
    for d in duts:
        k = d.kind
        vs = vecs[k]
        lines.append(d.defs)
        lines.append(f"VDD_{k} vdd_{k} 0 {vdd}")
        for p in d.inputs:
            vals = [v[p] for v in vs]
            src = (cmptb.rz_pwl(vals, vdd, T, t_in if t_in_nf is None else t_in_nf, in_ramp, t_rz) if k == "eq4nf"
                   else tb.pwl(vals, vdd, T, t_in, in_ramp))
            lines.append(f"V_{k}_{p} {k}_{p} 0 {src}")
        nets = {p: f"{k}_{p}" for p in d.inputs}
        nets.update(CLK="clk", Y=f"y_{k}", VPWR=f"vdd_{k}", VPB=f"vdd_{k}", VGND="0", VNB="0")
        lines.append(tb.inst(f"X{k}", d.cell, d.ports, nets))
        lines.append(f"CL_{k} y_{k} 0 {cload}")
        ch = []
        for c, v in enumerate(vs):
            e = d.fn(v)
            meas.append(f"meas tran e_{k}_{c} find v(y_{k}) at={(c + 1) * T - slew / 2 - 2e-12:.5e}")
            ch.append((f"e_{k}_{c}", e, "eval"))
            if c < len(vs) - 1:
                meas.append(f"meas tran h_{k}_{c} find v(y_{k}) at={(c + 1) * T + T / 2 - slew / 2 - 2e-12:.5e}")
                ch.append((f"h_{k}_{c}", e, "hold"))
        checks[k] = ch
        for c in (energy_cycles or {}).get(k, []):
            t0, t1 = c * T, (c + 1) * T
            meas.append(f"meas tran q_{k}_{c} integ i(vdd_{k}) from={t0:.5e} to={t1:.5e}")
            tr = f"trig v(clk) val={vdd / 2} td={t0 + T / 4:.5e} rise=1"
            meas.append(f"meas tran dr_{k}_{c} {tr} targ v(y_{k}) val={vdd / 2} td={t0 + T / 2:.5e} rise=1")
            meas.append(f"meas tran df_{k}_{c} {tr} targ v(y_{k}) val={vdd / 2} td={t0 + T / 2:.5e} fall=1")
    n = max(len(v) for v in vecs.values())
    # .tran's step is ngspice's maximum internal step; 5 ps resolves the 40 ps edges
    body = "\n".join(lines) + f"\n.tran {tstep} {n * T + T / 2:.4e}\n.control\nrun\n" + "\n".join(meas) + "\n.endc\n"
    return sim.Deck(name or f"cmp_func_{corner}", body, sec, temp), checks, vdd
