"""Unit tests of the geometry core, rule table and drawing primitives."""
import pytest

from ixant.geom import Cell, GeometryError, Rect, path, rect_c, transform_rect, um
from ixant.tech import RULES, rule
from ixant import draw as D
from ixant import template as T


def test_um_on_and_off_grid():
    assert um(0.005) == 1
    assert um(4.08) == 816
    with pytest.raises(GeometryError, match="0.0025 um is off the 5 nm"):
        um(0.0025)


def test_rect_rejects_non_integer_and_empty():
    with pytest.raises(GeometryError, match="not an integer"):
        Rect("li1", 0.5, 0, 10, 10)
    with pytest.raises(GeometryError, match="empty or inverted"):
        Rect("li1", 10, 0, 10, 10)


def test_centred_rect_and_path_stay_on_grid():
    with pytest.raises(GeometryError, match="off grid"):
        rect_c("li1", 0, 0, 33, 34)
    rs = path("li1", [(0, 0), (100, 0), (100, 50)], 34)
    assert rs[0] == Rect("li1", -17, -17, 117, 17)
    with pytest.raises(GeometryError, match="not Manhattan"):
        path("li1", [(0, 0), (10, 10)], 34)


@pytest.mark.parametrize("orient,expect", [
    ("N", (10, 20, 30, 60)), ("FN", (-30, 20, -10, 60)), ("FS", (10, -60, 30, -20)),
    ("S", (-30, -60, -10, -20)), ("W", (-60, 10, -20, 30)), ("E", (20, -30, 60, -10)),
    ("FW", (20, 10, 60, 30)), ("FE", (-60, -30, -20, -10))])
def test_eight_orientations(orient, expect):
    assert transform_rect(Rect("li1", 10, 20, 30, 60), orient, 0, 0).box == expect


def test_instance_lands_bbox_at_xy():
    c = Cell("a", 92, 816, [Rect("li1", 0, 0, 34, 100)])
    top = Cell("t")
    for o in ("N", "FN", "S", "FS"):
        top.place(c, 920, 816, o)
    for inst in top.instances:
        r = transform_rect(Rect("_", 0, 0, 92, 816), inst.orient, *inst.offset())
        assert (r.x0, r.y0) == (920, 816)


def test_rules_are_named_after_the_kit():
    for name in ("difftap.1", "poly.7", "licon.5a", "li.1", "ct.1", "m1.2", "nsd.1", "hvtp.1"):
        assert name in RULES
    assert rule("li.1") == um(0.17)
    with pytest.raises(KeyError, match="no rule 'li.99'"):
        rule("li.99")


def test_strip_rejects_width_under_difftap2():
    c = Cell("x", 4 * T.SITE_W, T.ROW_H)
    with pytest.raises(GeometryError, match=r"difftap\.2"):
        D.strip(c, "n", um(0.2), [um(0.40)], ["A", "B"])


def test_strip_rejects_length_under_poly1a():
    c = Cell("x", 4 * T.SITE_W, T.ROW_H)
    with pytest.raises(GeometryError, match=r"poly\.1a"):
        D.strip(c, "n", um(0.2), [um(0.42)], ["A", "B"], L=[um(0.14)])


def test_li_rejects_width_under_li1():
    c = Cell("x", 4 * T.SITE_W, T.ROW_H)
    with pytest.raises(GeometryError, match=r"li\.1"):
        D.li(c, 0, 0, um(0.16), um(1))


def test_cell_width_must_be_whole_sites():
    c = Cell("odd", um(0.5), T.ROW_H)
    with pytest.raises(GeometryError, match="multiple of the ixant12 site"):
        D.frame(c)


def test_template_numbers():
    assert T.ROW_H == um(4.08) and T.TRACKS == 12 and T.SITE_W == um(0.46)
    assert T.RAIL_W == um(0.48)
    assert T.ND_TOP_MAX == T.Y_NWELL - rule("difftap.9")
