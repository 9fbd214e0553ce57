"""Post-extraction simulation (Magic extraction with parasitic C, kit models)
of every static logic cell at tt, ss and ff: the output must reach the right
rail level and the delays are printed.  Pass levels: an output is a logic 1
above 0.9*VDD and a 0 below 0.1*VDD after settling (full-swing CMOS)."""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import BUILD
from ixant import sim
from ixant.cells import SPECS
from ixant.check import magic

LOGIC = [s for s in SPECS if s.outputs and not s.clock]   # clocked (ANT) cells: test_ant_postlayout.py
LOAD_F = 5e-15
SLEW = 50e-12          # input 0-100 % ramp (20-80 % = 30 ps)
PERIOD = 2e-9


@pytest.fixture(scope="module")
def pex(lib_gds):
    def one(s):
        net = magic.extract(lib_gds, s.name, BUILD / "pex" / s.name, parasitics=True)
        return s.name, (net, magic.subckt_ports(net, s.name))
    with ThreadPoolExecutor(4) as ex:
        return dict(ex.map(one, LOGIC))


def _deck(corner: str, pex) -> sim.Deck:
    section, temp, vdd = sim.CORNERS[corner]
    lines = [f".include {pex[s.name][0]}" for s in LOGIC]
    lines += [f"VDD vdd 0 {vdd}", f"VIN in 0 PULSE(0 {vdd} {PERIOD / 4} {SLEW} {SLEW} {PERIOD / 2} {4 * PERIOD})"]
    meas = []
    for k, s in enumerate(LOGIC):
        nets = {"VGND": "0", "VNB": "0", "VPWR": "vdd", "VPB": "vdd"}
        for p in s.inputs:
            nets[p] = "in"
        for p in s.outputs:
            nets[p] = f"o{k}"
        ports = pex[s.name][1]
        lines.append(f"X{k} {' '.join(nets[p] for p in ports)} {s.name}")
        lines.append(f"C{k} o{k} 0 {LOAD_F}")
        # input low until T/4, high until 3T/4 (+slew), low again to T: levels just before each edge
        meas += [f"meas tran lo{k} find v(o{k}) at={PERIOD / 4 - 10e-12}",
                 f"meas tran hi{k} find v(o{k}) at={3 * PERIOD / 4 - 10e-12}"]
        if s.inputs:
            inverting = s.function[s.outputs[0]].startswith("!")
            e1, e2 = ("fall", "rise") if inverting else ("rise", "fall")
            meas += [f"meas tran d{k}_a trig v(in) val={vdd / 2} rise=1 targ v(o{k}) val={vdd / 2} {e1}=1",
                     f"meas tran d{k}_b trig v(in) val={vdd / 2} fall=1 targ v(o{k}) val={vdd / 2} {e2}=1"]
    body = "\n".join(lines) + f"\n.tran 1p {PERIOD}\n.control\nrun\n" + "\n".join(meas) + "\n.endc\n"
    return sim.Deck(f"postlayout_{corner}", body, section, temp)


@pytest.mark.parametrize("corner", list(sim.CORNERS))
def test_extracted_cells_function_and_delay(corner, pex):
    vdd = sim.CORNERS[corner][2]
    m = sim.run(_deck(corner, pex), BUILD / "sim" / corner)
    print(f"\n{corner}: cell, output at in=0, at in=1, delay in-rise / in-fall (ps), 5 fF load")
    fails = []
    for k, s in enumerate(LOGIC):
        fn = s.function[s.outputs[0]]
        # value with input low (first half period) and high (second half)
        want = {"!A": (1, 0), "A": (0, 1), "1'b1": (1, 1), "1'b0": (0, 0)}[fn]
        got = (m[f"lo{k}"], m[f"hi{k}"])
        for w, v in zip(want, got):
            if not (v > 0.9 * vdd if w else v < 0.1 * vdd):
                fails.append((s.name, want, got))
        d = (m.get(f"d{k}_a"), m.get(f"d{k}_b")) if s.inputs else (None, None)
        ds = " / ".join("-" if x is None else f"{x * 1e12:.1f}" for x in d)
        print(f"  {s.name:22s} {got[0]:.3f} V {got[1]:.3f} V  {ds}")
        if s.inputs:
            assert all(x is not None and 0 < x < PERIOD / 2 for x in d), (s.name, d)
    assert not fails, fails
