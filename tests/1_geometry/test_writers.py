"""Unit tests of the writers on small, hand-checkable geometry."""
from __future__ import annotations

import gdstk
import pytest

from ixant.geom import Cell, GeometryError, Rect, ORIENTATIONS
from ixant.writers.gds import write_gds
from ixant.writers.mag import classify


def test_mag_classify_transistor_and_contacts():
    rs = [Rect("diff", 0, 0, 100, 40), Rect("nsdm", -20, -20, 120, 60), Rect("poly", 40, -30, 70, 70),
          Rect("licon1", 5, 5, 39, 35), Rect("li1", 5, -10, 39, 50), Rect("areaid.standardc", -20, -30, 120, 70)]
    t = classify(rs)
    assert t["scnmos"] == [(40, 0, 70, 40)]
    assert t["ndiffc"] == [(5, 5, 39, 35)]
    assert (70, 0, 100, 40) in t["ndiff"]
    assert t["poly"] == [(40, -30, 70, 0), (40, 40, 70, 70)]
    # li1 over the contact is carried by ndiffc; the rest is locali
    assert sorted(t["locali"]) == [(5, -10, 39, 5), (5, 35, 39, 50)]


def test_mag_classify_hvt_pmos_and_mcon():
    rs = [Rect("diff", 0, 0, 100, 40), Rect("psdm", 0, 0, 100, 40), Rect("hvtp", 0, 0, 100, 40),
          Rect("poly", 40, -30, 70, 70), Rect("li1", 200, 0, 234, 34), Rect("mcon", 200, 0, 234, 34),
          Rect("met1", 190, -10, 244, 44)]
    t = classify(rs)
    assert t["pmoshvt"] == [(40, 0, 70, 40)]
    assert t["viali"] == [(200, 0, 234, 34)]
    assert "locali" not in t


def test_mag_rejects_diffusion_without_implant():
    with pytest.raises(GeometryError, match="without nsdm/psdm"):
        classify([Rect("diff", 0, 0, 100, 40)])


def test_mag_rejects_mcon_without_metal():
    with pytest.raises(GeometryError, match="mcon without li1 and met1"):
        classify([Rect("mcon", 0, 0, 34, 34), Rect("li1", 0, 0, 34, 34)])


@pytest.mark.parametrize("orient", sorted(ORIENTATIONS))
def test_gds_orientation_round_trip(orient, tmp_path):
    """The GDS reference we write flattens to exactly our own flat geometry."""
    leaf = Cell("leaf", 92, 816, [Rect("li1", 10, 20, 44, 300), Rect("met1", 0, 700, 92, 816)])
    top = Cell("top", 1000, 1000)
    top.place(leaf, 460, 816, orient)
    p = tmp_path / "t.gds"
    write_gds([top], p)
    lib = gdstk.read_gds(str(p))
    t = next(c for c in lib.cells if c.name == "top")
    got = sorted((pp.layer, *(round(v * 200) for v in (*pp.bounding_box()[0], *pp.bounding_box()[1])))
                 for pp in t.get_polygons())
    want = sorted(({"li1": 67, "met1": 68}[r.layer], r.x0, r.y0, r.x1, r.y1) for r in top.flat_rects())
    assert got == want
