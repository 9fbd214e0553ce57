"""Post-extraction simulation (Magic extraction with parasitic C, kit models)
of every static logic cell at tt, ss and ff: the output must reach the right
rail level and the delays are printed.  Pass levels: an output is a logic 1
above 0.9*VDD and a 0 below 0.1*VDD after settling (full-swing CMOS).  The deck
and its judging are static_gate.py (test_sim_garbled.py judges a damaged run
with the same code)."""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import BUILD
from ixant import sim
from ixant.check import magic
from static_gate import LOGIC, deck, judge


@pytest.fixture(scope="module")
def pex(lib_gds):
    def one(s):
        net = magic.extract(lib_gds, s.name, BUILD / "pex" / s.name, parasitics=True)
        return s.name, (net, magic.subckt_ports(net, s.name))
    with ThreadPoolExecutor(4) as ex:
        return dict(ex.map(one, LOGIC))


@pytest.mark.parametrize("corner", list(sim.CORNERS))
def test_extracted_cells_function_and_delay(corner, pex):
    m = sim.run(deck(corner, pex), BUILD / "sim" / corner)
    v, fails = judge(m, corner)
    print(f"\n{corner}: cell, output at in=0, at in=1, delay in-rise / in-fall (ps), 5 fF load")
    for k, s in enumerate(LOGIC):
        ds = " / ".join(f"{v[f'd{k}_{x}'] * 1e12:.1f}" for x in "ab") if s.inputs else "- / -"
        print(f"  {s.name:22s} {v[f'lo{k}']:.3f} V {v[f'hi{k}']:.3f} V  {ds}")
    assert not fails, fails
