"""Magic drc(full) and KLayout sky130A_mr.drc, on cells in context:
each cell between taps (N and FN), every ordered pair abutted (N/FN each),
rows sharing rails (odd rows flipped) with taps, and a multi-row tapped block
with a logic cell at the farthest position from any tap.  Zero means zero.

The pair rows alternate with rows of taps at the block's tap pitch (as
`tapcell` puts them in the rows above and below a placed cell): a pair of wide
cells (two comparators, up to 70 sites: eq4k + eq4k) has diffusion more than 15 um from the
taps at its own row's ends, which only a placement without the neighbouring
rows' taps would have."""
from __future__ import annotations

import pytest

from conftest import BUILD
from ixant import rows, template as T
from ixant.cells import SPECS
from ixant.geom import Cell
from ixant.check import klayout, magic
from ixant.writers.gds import write_gds

TAP = "ixant12__tap_1"
ORIENTS = ("N", "FN")


def _fmt(res: dict) -> str:
    return "; ".join(f"{k}: {len(v)} e.g. {v[:2]}" for k, v in res.items())


@pytest.fixture(scope="module")
def layouts(cells):
    tap = cells[TAP]
    tops = []
    # 1. each cell between two taps, in N and FN, on two rows sharing VPWR
    for s in SPECS:
        for o in ORIENTS:
            tops.append(rows.tapped_row(f"tapped__{s.name}__{o}", tap, [(cells[s.name], o)], rows=2))
    # 2. every ordered pair abutted, each in N or FN; one pair per row, rows share rails
    pair_rows, pair_names = [], []
    for a in SPECS:
        for b in SPECS:
            for oa in ORIENTS:
                for ob in ORIENTS:
                    pair_rows.append([(tap, "N"), (cells[a.name], oa), (cells[b.name], ob), (tap, "N")])
                    pair_names.append((a.name, oa, b.name, ob))
    nsites = max(sum(c.width for c, _ in r) for r in pair_rows) // T.SITE_W
    taps = set(rows.tap_positions(0, 3, nsites, rows.TAP_DISTANCE_UM)) | {0}
    tap_row = [(tap if s in taps else cells["ixant12__fill_1"], "N") for s in range(nsites)]
    stacked = [tap_row]
    for r in pair_rows:                  # pair rows at odd indices, tap rows around each
        stacked += [r, tap_row]
    pairs = rows.stack("pairs", stacked)
    tops.append(pairs)
    path = BUILD / "drc" / "context.gds"
    write_gds(tops, path)
    return path, tops, pair_names


def test_magic_drc_full_cells_between_taps(layouts):
    path, tops, _ = layouts
    names = [t.name for t in tops if t.name.startswith("tapped__")]
    res = magic.drc_many(path, names, BUILD / "drc" / "magic_tapped")
    bad = {n: _fmt(r) for n, r in res.items() if r}
    assert not bad, f"drc(full) errors: {bad}"


def test_magic_drc_full_all_ordered_pairs(layouts):
    path, _, pair_names = layouts
    res = magic.drc(path, "pairs", BUILD / "drc" / "magic_pairs")
    if res:
        rows_hit = sorted({b[1] // T.ROW_H for boxes in res.values() for b in boxes})
        culprits = [pair_names[r // 2] if r % 2 else f"tap row {r}" for r in rows_hit[:10] if r // 2 < len(pair_names)]
        pytest.fail(f"drc(full) errors in abutted pairs {culprits}: {_fmt(res)}")
    assert len(pair_names) == len(SPECS) ** 2 * 4


def _block(cells, distance_um, name):
    """8 rows x 160 sites; inv_2 at row 1 (inner, taps at 2d in its own row),
    site 0: the row start is the farthest point from any tap."""
    return rows.tapped_block(name, cells[TAP], cells["ixant12__fill_1"], cells["ixant12__inv_2"],
                             nrows=8, nsites=160, distance_um=distance_um, logic_at=(1, 0))


def test_magic_drc_full_tapped_block_worst_position(cells):
    blk = _block(cells, rows.TAP_DISTANCE_UM, "block_ok")
    p = BUILD / "drc" / "block_ok.gds"
    write_gds([blk], p)
    res = magic.drc(p, "block_ok", BUILD / "drc" / "magic_block")
    assert res == {}, _fmt(res)


def test_latchup_check_fails_when_taps_too_far(cells):
    """Control: one more site of tap distance than the derivation allows must fail LU.2/LU.3,
    proving the block test can see a latch-up fault."""
    site_um = T.SITE_W / 200
    too_far = (int(15.0 / site_um) + 1) * site_um
    blk = _block(cells, too_far, "block_far")
    p = BUILD / "drc" / "block_far.gds"
    write_gds([blk], p)
    res = magic.drc(p, "block_far", BUILD / "drc" / "magic_block_far")
    assert any("LU.2" in k for k in res) and any("LU.3" in k for k in res), _fmt(res)


def test_klayout_drc_cells_and_arrays(layouts, cells):
    path, tops, _ = layouts
    # every cell alone, spaced apart, plus the abutted pair stack, in one top cell
    top = Cell("klayout_all")
    x = 0
    for s in SPECS:
        top.place(cells[s.name], x, 0)
        x += cells[s.name].width + 4 * T.SITE_W
    pairs = next(t for t in tops if t.name == "pairs")
    top.place(pairs, 0, 2 * T.ROW_H)
    top.width, top.height = max(x, pairs.width), 2 * T.ROW_H + pairs.height
    p = BUILD / "drc" / "klayout_all.gds"
    write_gds([top], p)
    cnt = klayout.drc(p, "klayout_all", BUILD / "drc" / "klayout", threads=4)
    assert sum(cnt.values()) == 0, dict(cnt)
