"""LEF against layout, Verilog compiles, and byte-identical rebuilds."""
from __future__ import annotations

import filecmp
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from conftest import BUILD, ROOT
from ixant.check.tools import require
from ixant import template as T
from ixant.cells import SPECS
from ixant.lefread import read_lef
from ixant.tech import LAYERS

LEF = ROOT / "lib" / "ixant12.lef"
GDS_LAYER = {"li1": (67, 16), "met1": (68, 16), "nwell": (64, 16), "pwell": (122, 16)}
GRID = 0.005


def _gds_pins(cell: gdstk.Cell):
    rects = set()
    for p in cell.polygons:
        key = (p.layer, p.datatype)
        for name, lk in GDS_LAYER.items():
            if lk == key:
                (x0, y0), (x1, y1) = p.bounding_box()
                rects.add((name, round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return rects


@pytest.fixture(scope="module")
def lef():
    return read_lef(LEF)


@pytest.fixture(scope="module")
def gds():
    lib = gdstk.read_gds(str(ROOT / "build" / "gds" / "ixant12.gds"))
    return {c.name: c for c in lib.cells}


def test_every_cell_in_lef_with_site_and_class(lef):
    assert set(lef) == {s.name for s in SPECS}
    for s in SPECS:
        m = lef[s.name]
        assert m["site"] == T.SITE_NAME and m["class"] == s.lef_class
        for name, direction, use in s.pins:
            a = m["pins"][name]["attrs"]
            assert a["DIRECTION"] == direction.upper() and a["USE"] == use.upper()
        for p in s.inputs:
            assert float(m["pins"][p]["attrs"]["ANTENNAGATEAREA"]) > 0
        for p in s.outputs:
            assert float(m["pins"][p]["attrs"]["ANTENNADIFFAREA"]) > 0
        for p in ("VPWR", "VGND"):
            assert m["pins"][p]["attrs"]["SHAPE"] == "ABUTMENT"


def test_lef_size_equals_boundary_and_sites(lef, gds):
    for s in SPECS:
        w, h = lef[s.name]["size"]
        bnd = [p for p in gds[s.name].polygons if (p.layer, p.datatype) == (235, 4)]
        (x0, y0), (x1, y1) = bnd[0].bounding_box()
        assert (x0, y0) == (0, 0) and (round(x1, 3), round(y1, 3)) == (w, h)
        assert round(w / 0.46, 6) == int(round(w / 0.46)) and h == 4.08


def test_lef_pins_equal_gds_pin_shapes(lef, gds):
    for s in SPECS:
        lef_rects = {(l, *r) for p in lef[s.name]["pins"].values() for (l, *r) in p["rects"]}
        assert lef_rects == _gds_pins(gds[s.name]), s.name


def test_pin_labels_sit_in_their_lef_pin(lef, gds):
    for s in SPECS:
        for lb in gds[s.name].labels:
            if lb.text not in lef[s.name]["pins"]:
                continue
            x, y = lb.origin
            rs = lef[s.name]["pins"][lb.text]["rects"]
            assert any(r[1] - 1e-9 <= x <= r[3] + 1e-9 and r[2] - 1e-9 <= y <= r[4] + 1e-9 for r in rs), (s.name, lb.text)


def test_signal_pin_centres_on_grid(lef):
    for s in SPECS:
        for p in s.inputs + s.outputs:
            _, x0, y0, x1, y1 = lef[s.name]["pins"][p]["rects"][0]
            cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
            i, j = (cx - 0.23) / 0.46, (cy - 0.17) / 0.34
            assert abs(i - round(i)) < 1e-6 and abs(j - round(j)) < 1e-6, (s.name, p, cx, cy)
            # room for an mcon and a met1 track; in nm (the LEF's um differ by float rounding:
            # 3.995 - 3.825 < 0.17 in binary floating point)
            assert round((x1 - x0) * 1000) >= 170 and round((y1 - y0) * 1000) >= 340, (s.name, p)


def test_verilog_compiles_both_variants(tmp_path):
    v = ROOT / "lib" / "ixant12.v"
    for defs in ([], ["-DUSE_POWER_PINS"]):
        r = subprocess.run([require("iverilog"), "-g2012", *defs, "-o", str(tmp_path / "a.out"), str(v)],
                           capture_output=True, text=True)
        assert r.returncode == 0, r.stderr


def test_two_builds_are_byte_identical(tmp_path):
    outs = []
    for k in (1, 2):
        o, l = tmp_path / f"b{k}", tmp_path / f"l{k}"
        subprocess.run([sys.executable, "-m", "ixant.build", "--out", str(o), "--lib", str(l), "-j", "4"],
                       cwd=ROOT, check=True, capture_output=True)
        outs.append((o, l))
    (o1, l1), (o2, l2) = outs
    assert filecmp.cmp(o1 / "gds/ixant12.gds", o2 / "gds/ixant12.gds", shallow=False)
    assert filecmp.cmp(l1 / "ixant12.lef", l2 / "ixant12.lef", shallow=False)
    assert filecmp.cmp(l1 / "ixant12.v", l2 / "ixant12.v", shallow=False)
    mags = sorted(p.name for p in (o1 / "mag").glob("*.mag"))
    assert len(mags) == len(SPECS)
    for m in mags:
        assert filecmp.cmp(o1 / "mag" / m, o2 / "mag" / m, shallow=False), m
    # and the committed LEF/Verilog are what the generator makes now
    assert filecmp.cmp(l1 / "ixant12.lef", ROOT / "lib/ixant12.lef", shallow=False)
