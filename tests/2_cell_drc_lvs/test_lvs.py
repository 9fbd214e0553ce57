"""netgen LVS of every cell with devices against the hand CDL (extracted from
the GDS and, separately, from the .mag), and a structural check of tap/fill."""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import BUILD, ROOT
from ixant.cells import SPECS
from ixant.check import magic, netgen
from ixant.check.structure import ext_nets
from ixant.writers.mag import write_mag

DEVICELESS = {"ixant12__tap_1": [{"VGND", "VNB"}, {"VPWR", "VPB"}]}   # expected shorts
for s in SPECS:
    if s.name.startswith("ixant12__fill_"):
        DEVICELESS[s.name] = []
WITH_DEVICES = [s for s in SPECS if s.name not in DEVICELESS]


def _lvs(source: Path, spec, tag: str):
    wd = BUILD / "lvs" / tag / spec.name
    net = magic.extract(source, spec.name, wd)
    return netgen.lvs(net, spec.name, ROOT / "cdl" / spec.cdl, spec.name, wd)


@pytest.fixture(scope="module")
def mag_dir(cells):
    d = BUILD / "lvs" / "mag"
    for s in SPECS:
        write_mag(cells[s.name], s, d / f"{s.name}.mag")
    return d


@pytest.mark.parametrize("view", ["gds", "mag"])
def test_netgen_lvs_matches_hand_cdl(view, lib_gds, mag_dir):
    src = lib_gds if view == "gds" else mag_dir
    with ThreadPoolExecutor(4) as ex:
        results = list(ex.map(lambda s: (s.name, _lvs(src, s, view)), WITH_DEVICES))
    bad = {n: r.reason for n, r in results if not r.match}
    assert not bad, f"LVS ({view}) failed: {bad}"


def test_lvs_catches_a_wrong_width(lib_gds, tmp_path):
    """Control: a CDL with one wrong W must fail (netgen prints 'match uniquely' + property errors)."""
    spec = next(s for s in SPECS if s.name == "ixant12__inv_1")
    bad = tmp_path / "bad.cdl"
    bad.write_text((ROOT / "cdl" / spec.cdl).read_text().replace("w=0.65", "w=0.42", 1))
    wd = BUILD / "lvs" / "control"
    net = magic.extract(lib_gds, spec.name, wd)
    assert not netgen.lvs(net, spec.name, bad, spec.name, wd).match


@pytest.mark.parametrize("name", sorted(DEVICELESS))
def test_deviceless_cells_structure(name, lib_gds):
    wd = BUILD / "lvs" / "struct" / name
    magic.extract(lib_gds, name, wd)
    ports, groups, devices = ext_nets(wd / f"{name}.ext")
    assert devices == 0
    assert ports == {"VGND", "VPWR", "VPB", "VNB"}
    assert sorted(map(sorted, groups)) == sorted(map(sorted, DEVICELESS[name]))
