"""Post-extraction functional test of the dynamic comparators (Magic extraction
with parasitic C, kit models), one ngspice deck per corner (ixant.sim.CORNERS)
carrying all four cells on one clock, each on its own supply.

Patterns (bench/cmp/patterns.py): for every bit both unequal polarities alone,
after each equal state of the pairs; the far bit (bit 3, at the end of NODE_1
farthest from the output stage) also after itself and with the other pairs in
mixed states; multi-bit mismatches; mutual: all 16 vectors after equal states,
single-PMOS / single-NMOS vectors back to back.  eq4nf gets return-to-zero
inputs (its usage rule: pairs equal while CLK is low).

Clock: the period per corner is the test's operating point, T/2 about 1.5x
the slowest cell's measured CLK->Y (eq4k, the keeper cell: 747 / 1026 / 612 ps
at tt / ss 100 C / ff -40 C, reports/cmp_margins.md) and above the 40 ps-edge
fmax of every cell there (2.0 / 2.8 / 1.6 ns).  Pass levels: an evaluated output
(just before CLK falls) and a held output (just before CLK rises again) are
full swing, a 1 above 0.9 VDD and a 0 below 0.1 VDD: the output stage is a
clocked inverter, so nothing but leakage moves a held output.  Load: 5 fF
(cmptb.CLOAD: FO2 of ANT inputs plus wire).

Prints per cell: CLK->Y for the far-bit mismatch after an equal cycle (Y rises)
and for an equal cycle after a mismatch (Y falls), and the VDD energy of one
clock cycle, steady state, all-equal vs one-unequal (far bit)."""
from __future__ import annotations

import sys

import pytest

from conftest import BUILD, ROOT

sys.path.insert(0, str(ROOT / "bench" / "cmp"))
import cmpdut  # noqa: E402
import cmptb  # noqa: E402
import patterns  # noqa: E402
from ixant import sim  # noqa: E402
from ixant.cells import BY_NAME  # noqa: E402

PERIOD = {"tt_025C_1v80": 2.4e-9, "ss_100C_1v60": 3.2e-9, "ff_n40C_1v95": 2.0e-9}
KINDS = list(cmpdut.KINDS)
MEAS = [patterns.E_EQ, patterns.E_NE, patterns.D_RISE, patterns.D_FALL]


def test_every_comparator_is_registered():
    """The bench's four comparators are library cells (a missing one fails here, by name)."""
    missing = [cmpdut.CELL[k] for k in KINDS if cmpdut.CELL[k] not in BY_NAME]
    assert KINDS and not missing, f"comparator cells not in ixant.cells: {missing}"


@pytest.fixture(scope="module")
def duts(lib_gds):
    return cmpdut.extracted(lib_gds, BUILD / "pex_cmp", KINDS)


@pytest.mark.parametrize("corner", list(sim.CORNERS))
def test_extracted_comparators(corner, duts):
    vecs = {k: patterns.test_set(k) for k in duts}
    deck, checks, vdd = cmpdut.functional_deck(list(duts.values()), corner, PERIOD[corner], vecs,
                                               energy_cycles={k: MEAS for k in duts})
    m = sim.run(deck, BUILD / "sim_cmp" / corner)
    T = PERIOD[corner]
    print(f"\n{corner}, T = {T * 1e9:.1f} ns: cell, CLK->Y rise (far-bit mismatch) / fall (equal), "
          f"energy per cycle all-equal / one-unequal")
    # the delays and charges judged below, read through sim.measured: one without a
    # value (no crossing) fails here, every one named
    v = sim.measured(m, [f"{x}_{k}_{n}" for k in duts for x, n in
                         (("dr", patterns.D_RISE), ("df", patterns.D_FALL), ("q", patterns.E_EQ),
                          ("q", patterns.E_NE))], where=f"the comparator run at {corner}")
    fails = {}
    for k in duts:
        bad = cmptb.judge(m, checks[k], vdd)      # a missing or NaN sample is a failure, by name
        if bad:
            fails[k] = bad[:6]
        rise, fall = v[f"dr_{k}_{patterns.D_RISE}"], v[f"df_{k}_{patterns.D_FALL}"]
        e_eq = -v[f"q_{k}_{patterns.E_EQ}"] * vdd
        e_ne = -v[f"q_{k}_{patterns.E_NE}"] * vdd
        print(f"  {cmpdut.CELL[k]:20s} {rise * 1e12:6.0f} ps / {fall * 1e12:4.0f} ps   "
              f"{e_eq * 1e15:6.1f} fJ / {e_ne * 1e15:6.1f} fJ")
        assert 0 < rise < T / 2 and 0 < fall < T / 2, (k, rise, fall)
        # an unequal evaluation discharges and recharges NODE_1 and swings Y; an equal one
        # draws the ratioed detector's current (23 uA at tt) for T/2, which at these periods
        # is less charge: the unequal cycle must cost more
        assert e_ne > e_eq > 0, (k, e_eq, e_ne)
    assert not fails, fails
