"""The Liberty merge of `python -m ixant.char --only` (ixant/char/liberty.py merge_liberty):
the committed Liberty of each corner read into its cell groups and written back with no
new result is the same text; groups out of order come back in the library's order; a file
of another corner, one whose cell group leaves a brace open
(tests/cases/garbled/lib_brace_removed.patch) and one holding a cell the library does not
have (tests/cases/garbled/lib_cell_not_in_library.patch) are refused."""
from __future__ import annotations

import pytest

from conftest import CASES, ROOT, patched_copy
from ixant.cells import SPECS
from ixant.char.liberty import cell_groups, merge_liberty

ORDER = [s.name for s in SPECS]
CORNERS = ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"]


@pytest.mark.parametrize("corner", CORNERS)
def test_merge_without_results_gives_the_same_text(corner, run_dir):
    lib = ROOT / "lib" / f"ixant12__{corner}.lib"
    out = merge_liberty(lib, {}, corner, ORDER, run_dir / "out.lib")
    assert out.read_text() == lib.read_text()


def test_groups_come_back_in_the_library_order(run_dir):
    lib = ROOT / "lib" / "ixant12__tt_025C_1v80.lib"
    head, groups = cell_groups(lib.read_text())
    names = list(groups)
    swapped = [names[1], names[0]] + names[2:]
    (run_dir / "in.lib").write_text("\n\n".join([head] + [groups[n] for n in swapped]) + "\n}\n")
    out = merge_liberty(run_dir / "in.lib", {}, "tt_025C_1v80", ORDER, run_dir / "out.lib")
    assert out.read_text() == lib.read_text()


def test_a_file_of_another_corner_is_refused(run_dir):
    with pytest.raises(ValueError, match="not this writer's header of ss_100C_1v60"):
        merge_liberty(ROOT / "lib" / "ixant12__tt_025C_1v80.lib", {}, "ss_100C_1v60", ORDER, run_dir / "o.lib")


@pytest.mark.parametrize("patch, match", [
    ("lib_brace_removed", r"the group of cell ixant12__inv_1 .* does not close every brace"),
    ("lib_cell_not_in_library", r"cells \['ixant12__nokit_1'\] are not in the library"),
])
def test_a_damaged_file_is_refused(run_dir, patch, match):
    lib = patched_copy(ROOT / "lib" / "ixant12__tt_025C_1v80.lib", CASES / "garbled" / f"{patch}.patch",
                       run_dir / "damaged.lib")
    with pytest.raises(ValueError, match=match):
        merge_liberty(lib, {}, "tt_025C_1v80", ORDER, run_dir / "o.lib")
