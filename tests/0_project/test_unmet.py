"""The one unmet list (UNMET.md) and the rule that nothing else is skipped.

The list parses (tests/unmet.py), and each malformed case under tests/cases/unmet/
(a missing field, an empty field, a duplicate id, an id not of the form U + digits,
rows under no header) is refused with a message naming what is wrong.  The verdict
for a test marked unmet(id) is checked on every branch: failing as the listed miss
(reported, not a CI failure), failing otherwise, passing (the row must go), an id
not on the list.  No test file asks pytest to skip or xfail."""
from __future__ import annotations

import re

import pytest

from conftest import CASES, ROOT, TESTS, UNMET
import unmet

CASE = CASES / "unmet"


def test_unmet_list_parses_with_unique_ids():
    rows = unmet.read(UNMET)
    assert rows, "UNMET.md holds no row"
    assert all(set(r) == set(unmet.FIELDS) for r in rows.values())


def test_a_well_formed_list_is_read_row_by_row():
    rows = unmet.read(CASE / "good.md")
    assert list(rows) == ["U01", "U02"]
    assert rows["U02"] == {"id": "U02", "what": "a cell", "limit": "built (issue 16)", "measured": "not built",
                           "run": "issue 16"}


@pytest.mark.parametrize("case, message", [
    ("missing_field.md", r"4 fields, want 5"),
    ("empty_field.md", r"empty field\(s\) \['measured'\]"),
    ("duplicate_id.md", r"duplicate id U01"),
    ("bad_id.md", r"id 'U1a' is not U followed by digits"),
    ("no_header.md", r"row before the table header"),
    ("no_such_list.md", r"is missing"),
])
def test_malformed_list_is_refused(case, message):
    with pytest.raises(unmet.UnmetFormatError, match=message):
        unmet.read(CASE / case)


ROWS = {"U07": {"id": "U07", "what": "a figure", "limit": "10 %", "measured": "12 %", "run": "r"}}


def test_listed_miss_is_reported_not_failed():
    kind, msg = unmet.judge("U07", r"median .* above 10 %", ROWS, False,
                            "AssertionError: median 12 % above 10 %\nassert 12 <= 10")
    assert (kind, msg) == ("listed", "AssertionError: median 12 % above 10 %")


def test_a_listed_test_failing_for_another_reason_fails():
    kind, msg = unmet.judge("U07", r"median .* above 10 %", ROWS, False, "ToolError: ngspice is not on PATH")
    assert kind == "failed" and "not as the listed miss U07" in msg


def test_a_listed_test_that_passes_fails_until_its_row_goes():
    kind, msg = unmet.judge("U07", r"median", ROWS, True, "")
    assert kind == "failed" and "remove its row" in msg


def test_a_listed_test_needs_its_row():
    kind, msg = unmet.judge("U99", r"median", ROWS, False, "AssertionError: median 12 %")
    assert kind == "failed" and "not a row of UNMET.md" in msg


def test_every_unmet_mark_names_a_row():
    rows = unmet.read(UNMET)
    marks = [(p.relative_to(ROOT), m) for p in TESTS.rglob("test_*.py") if p.name != "test_unmet.py"
             for m in re.findall(r"mark\.unmet\(\s*\"(\w+)\"", p.read_text())]   # this file marks made-up ids
    assert marks, "no test carries an unmet mark, yet UNMET.md lists misses that tests show"
    assert [x for x in marks if x[1] not in rows] == []


def test_no_test_skips_or_xfails():
    """No test file calls pytest's skip, xfail or import-or-skip, or marks a test so
    (the words are built from pieces, so that this file does not name them itself)."""
    skip, xfail = "sk" + "ip", "xf" + "ail"
    words = [f"pytest.{w}" for w in (skip + "(", xfail + "(", "import" + "or" + skip + "(")] + \
            [f"mark.{w}" for w in (skip + "(", skip + "if(", xfail + "(", skip + "\n")]
    hits = [(p.relative_to(ROOT), w) for p in TESTS.rglob("*.py") for w in words if w in p.read_text()]
    assert hits == []


def test_ci_prints_the_list_green_or_red():
    """.ci/run prints UNMET.md after `make test` whatever its outcome, and keeps the outcome."""
    text = (ROOT / ".ci" / "run").read_text()
    assert "make test" in text and re.search(r"cat\s+UNMET\.md", text)
    assert text.index("make test") < text.rindex("UNMET.md")
    assert "set -e" not in text, "with set -e a red make test would end the script before the list is printed"


# ---------------------------------------------------------------- the report hook (conftest.settle_report)

class _Rep:
    def __init__(self, outcome, when="call", longrepr=None, wasxfail=None):
        self.outcome, self.when, self.longrepr = outcome, when, longrepr
        if wasxfail is not None:
            self.wasxfail = wasxfail

    passed = property(lambda s: s.outcome == "passed")
    failed = property(lambda s: s.outcome == "failed")
    skipped = property(lambda s: s.outcome == "skipped")


class _Item:
    nodeid = "tests/x.py::test_y"

    def __init__(self, mark=None):
        self.mark = mark

    def get_closest_marker(self, name):
        return self.mark if name == "unmet" else None


def _call(exc=None):
    from types import SimpleNamespace
    info = SimpleNamespace(typename=type(exc).__name__, value=exc) if exc else None
    return SimpleNamespace(excinfo=info)


def _mark(uid="U07", match=r"median .* above 10 %"):
    return pytest.mark.unmet(uid, match=match).mark


@pytest.mark.parametrize("rep", [_Rep("skipped", longrepr=("x.py", 3, "Skipped: no tool")),
                                 _Rep("skipped", wasxfail="known bug"),
                                 _Rep("skipped", when="setup", longrepr=("x.py", 3, "Skipped: in a fixture"))])
def test_a_skip_or_xfail_becomes_a_failure(rep):
    from conftest import settle_report
    settle_report(_Item(), _call(), rep, ROWS, [])
    assert rep.outcome == "failed" and "no skips" in rep.longrepr


def test_a_listed_miss_passes_and_is_listed():
    from conftest import settle_report
    rep, listed = _Rep("failed", longrepr="traceback quoting match=..."), []
    settle_report(_Item(_mark()), _call(AssertionError("median 12 % above 10 %")), rep, ROWS, listed)
    assert rep.outcome == "passed" and listed == [("U07", _Item.nodeid, "AssertionError: median 12 % above 10 %")]


def test_the_pattern_is_read_in_the_exception_not_the_traceback():
    from conftest import settle_report
    rep, listed = _Rep("failed", longrepr='@pytest.mark.unmet("U07", match=r"median .* above 10 %")'), []
    settle_report(_Item(_mark()), _call(AssertionError("other")), rep, ROWS, listed)
    assert rep.outcome == "failed" and listed == [] and "not as the listed miss" in rep.longrepr


@pytest.mark.parametrize("uid, outcome, exc, want", [
    ("U07", "passed", None, "remove its row"),
    ("U99", "failed", AssertionError("median 12 % above 10 %"), "not a row of UNMET.md"),
    ("U07", "failed", RuntimeError("ngspice crashed"), "not as the listed miss"),
])
def test_a_marked_test_fails_unless_it_fails_as_listed(uid, outcome, exc, want):
    from conftest import settle_report
    rep, listed = _Rep(outcome), []
    settle_report(_Item(_mark(uid)), _call(exc), rep, ROWS, listed)
    assert rep.outcome == "failed" and want in rep.longrepr and listed == []


def test_an_unmarked_failure_stays_a_failure():
    from conftest import settle_report
    rep = _Rep("failed", longrepr="boom")
    settle_report(_Item(), _call(AssertionError("boom")), rep, ROWS, [])
    assert (rep.outcome, rep.longrepr) == ("failed", "boom")
