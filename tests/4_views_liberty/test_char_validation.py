"""The characterizer's validation goal (issue 3), read from the committed
reports/char_validation.md that `make char-validate` writes (this test reads the
report; it does not re-run the 40-minute validation).

Goal: median |error| of cell_rise/cell_fall against the kit's own tables within
10 % for the kit's inv_1, buf_1 and nand2_1 (the report's "median abs err both"
column), and input pin capacitance within 10 % on every pin and edge.  Both are
unmet today (UNMET.md U02, U03): these tests run on every CI run and are reported
as those listed misses.

The summary tables are read strictly: a row that does not parse, a missing
table, a cell of the goal missing, or a "met / NOT met" word that disagrees with
the numbers beside it fails the reader (tests below on damaged copies)."""
from __future__ import annotations

import re

import pytest

from conftest import ROOT
from ixant.char.report import VALIDATION_GOAL

REPORT = ROOT / "reports" / "char_validation.md"
GOAL_PCT = VALIDATION_GOAL * 100             # issue 3, stated once in ixant/char/report.py
GOAL_CELLS = ("inv_1", "buf_1", "nand2_1")   # issue 3
PCT = r"([-+]?\d+(?:\.\d+)?) %"


def _table(text: str, header: str) -> list[str]:
    """The data rows of the markdown table whose header line starts with `header`."""
    lines = text.splitlines()
    starts = [i for i, ln in enumerate(lines) if ln.startswith(header)]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} tables headed {header!r} in the report (want 1)")
    i = starts[0] + 2
    rows = []
    while i < len(lines) and lines[i].startswith("|"):
        rows.append(lines[i])
        i += 1
    if not rows:
        raise ValueError(f"table {header!r} has no rows")
    return rows


def _verdict(word: str, ok: bool, row: str) -> None:
    if word not in ("met", "NOT met") or (word == "met") != ok:
        raise ValueError(f"goal column {word!r} disagrees with the numbers: {row}")


def delay_summary(text: str) -> dict[str, float]:
    """cell -> median abs error of cell_rise and cell_fall together, in %."""
    out = {}
    for row in _table(text, "| cell | median abs err cell_rise |"):
        m = re.fullmatch(rf"\| (\w+) \| {PCT} \| {PCT} \| {PCT} \| (met|NOT met) \|", row)
        if not m:
            raise ValueError(f"unparsed row of the delay summary: {row}")
        both = float(m.group(4))
        _verdict(m.group(5), both <= GOAL_PCT, row)
        out[m.group(1)] = both
    return out


def cap_summary(text: str) -> dict[tuple[str, str], tuple[float, float]]:
    """(cell, pin) -> (rise, fall) error of the input capacitance, in %."""
    out = {}
    num = r"\d+\.\d+"
    for row in _table(text, "| cell | pin | ours rise / fall (fF) |"):
        m = re.fullmatch(rf"\| (\w+) \| (\w+) \| {num} / {num} \| {num} / {num} \| {PCT} \| {PCT} \| (met|NOT met) \|",
                         row)
        if not m:
            raise ValueError(f"unparsed row of the capacitance summary: {row}")
        rise, fall = float(m.group(3)), float(m.group(4))
        _verdict(m.group(5), max(abs(rise), abs(fall)) <= GOAL_PCT, row)
        out[(m.group(1), m.group(2))] = (rise, fall)
    return out


def delay_misses(got: dict[str, float]) -> dict[str, float]:
    """The goal cells whose median error is above the goal (a missing one raises)."""
    missing = [c for c in GOAL_CELLS if c not in got]
    if missing:
        raise ValueError(f"cells of the goal missing from the report: {missing}")
    return {c: got[c] for c in GOAL_CELLS if got[c] > GOAL_PCT}


@pytest.mark.unmet("U02", match=r"median cell_rise/cell_fall error above 10 %")
def test_delay_goal_of_the_validation():
    over = delay_misses(delay_summary(REPORT.read_text()))
    assert not over, f"median cell_rise/cell_fall error above 10 %: {over}"


def cap_misses(got: dict[tuple[str, str], tuple[float, float]]) -> dict[str, tuple[float, float]]:
    """The pins whose rise or fall capacitance error is beyond the goal, either sign
    (a goal cell missing raises)."""
    missing = [c for c in GOAL_CELLS if c not in {c for c, _ in got}]
    if missing:
        raise ValueError(f"cells of the goal missing from the report: {missing}")
    return {f"{c} {p}": v for (c, p), v in got.items() if max(map(abs, v)) > GOAL_PCT}


@pytest.mark.unmet("U03", match=r"input capacitance error above 10 %")
def test_capacitance_goal_of_the_validation():
    over = cap_misses(cap_summary(REPORT.read_text()))
    assert not over, f"input capacitance error above 10 %: {over}"


# ---------------------------------------------------------------- the reader refuses a damaged report

def test_reader_refuses_an_unparsed_row():
    text = REPORT.read_text().replace("| inv_1 | 25.7 % |", "| inv_1 | 25,7 % |", 1)
    with pytest.raises(ValueError, match="unparsed row of the delay summary"):
        delay_summary(text)


def test_reader_refuses_a_verdict_that_disagrees():
    text = re.sub(r"(\| maj3_1 \| [^\n]*\| )met \|", r"\1NOT met |", REPORT.read_text(), count=1)
    with pytest.raises(ValueError, match="disagrees with the numbers"):
        delay_summary(text)


def test_reader_refuses_a_missing_table():
    text = REPORT.read_text().replace("| cell | pin | ours rise / fall (fF) |", "| cell | pin | ours |")
    with pytest.raises(ValueError, match="0 tables headed"):
        cap_summary(text)


@pytest.mark.parametrize("cell", GOAL_CELLS)
def test_one_cell_just_outside_the_goal_fails_alone(cell):
    """Every goal cell at exactly 10.0 % passes (the goal is "within"); one cell at
    10.1 % with the others at 10.0 % is the only miss."""
    at = {c: GOAL_PCT for c in GOAL_CELLS}
    assert delay_misses(at) == {}
    assert delay_misses({**at, cell: 10.1}) == {cell: 10.1}
    with pytest.raises(ValueError, match="missing from the report"):
        delay_misses({c: v for c, v in at.items() if c != cell})


@pytest.mark.parametrize("edge", [0, 1])
@pytest.mark.parametrize("sign", [1, -1])
def test_one_pin_just_outside_the_capacitance_goal_fails_alone(edge, sign):
    """Every pin at exactly +-10.0 % passes; one pin at 10.1 % (rise or fall, above or
    below the kit) with the others at the limit is the only miss."""
    at = {(c, "A"): (sign * GOAL_PCT, -sign * GOAL_PCT) for c in GOAL_CELLS}
    assert cap_misses(at) == {}
    bad = list(at[("buf_1", "A")])
    bad[edge] = sign * (GOAL_PCT + 0.1)
    assert cap_misses({**at, ("buf_1", "A"): tuple(bad)}) == {"buf_1 A": tuple(bad)}
