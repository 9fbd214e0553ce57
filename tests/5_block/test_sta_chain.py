"""OpenSTA times a two-stage ANT chain on two out-of-phase clocks (issue 4).

u1 (antand2 on clk) feeds u2 (antmaj3 on clk_b); the primary inputs come from
stages on the other phase and the output feeds a stage on clk.  With the
committed Liberty of each corner, OpenSTA must report

  * no unconstrained endpoint (`check_setup -unconstrained_endpoints`),
  * at u2's data pin the checks the Liberty declares for a precharged cell: the
    evaluating (rising) data edge against clk_b *falling* (latch setup/hold, the
    time-borrowing check) and the falling data edge against clk_b *rising*
    (setup_rising: it must have settled before the evaluation starts; OpenSTA
    reports it as the closing edge of a CLK-low latch phase, see below),
  * the u1 -> u2 path timed through u1's CLK->X arc, with non-negative slack at
    the issue's target clock (2 GHz at tt and ff, 1.5 GHz at ss).

A control with the clock definitions removed must show unconstrained endpoints."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from conftest import BUILD, ROOT
from ixant.char.kitref import read_cell
from ixant.check.tools import require

CORNERS = {"tt_025C_1v80": 0.5, "ss_100C_1v60": 0.666, "ff_n40C_1v95": 0.5}     # target period, ns
CELLS = ("ixant12__antand2_1", "ixant12__antmaj3_1")

NETLIST = """module chain (clk, clk_b, a, b, c, d, y);
  input clk, clk_b, a, b, c, d;
  output y;
  wire x1;
  ixant12__antand2_1 u1 (.A(a), .B(b), .CLK(clk), .X(x1));
  ixant12__antmaj3_1 u2 (.A(x1), .B(c), .CIN(d), .CLK(clk_b), .X(y));
endmodule
"""

SDC = """# clk high in the second half of the period, clk_b in the first
create_clock -name clk   -period {T} -waveform {{{H} {T}}} [get_ports clk]
create_clock -name clk_b -period {T} -waveform {{0 {H}}} [get_ports clk_b]
set_input_transition 0.05 [all_inputs]
# a, b come from stages on clk_b, c and d from stages on clk (output 80 ps after the edge)
set_input_delay -clock clk_b 0.08 [get_ports {{a b}}]
set_input_delay -clock clk 0.08 [get_ports {{c d}}]
# y feeds a stage on clk: it must arrive before clk rises
set_output_delay -clock clk 0.0 [get_ports y]
set_load 0.005 [get_ports y]
"""

SCRIPT = """read_liberty {lib}
read_verilog {v}
link_design chain
{sdc}
puts "=== UNCONSTRAINED"
check_setup -unconstrained_endpoints
puts "=== RISE_TO"
report_checks -rise_to u2/A -path_delay min_max -format full -digits 4
puts "=== FALL_TO"
report_checks -fall_to u2/A -path_delay min_max -format full -digits 4
puts "=== CHAIN"
report_checks -from u1/CLK -to u2/A -path_delay max -format full -digits 4
puts "=== WORST"
report_checks -path_delay min_max -digits 4
"""


def _sta(workdir: Path, corner: str, with_clocks: bool = True) -> str:
    workdir.mkdir(parents=True, exist_ok=True)
    T = CORNERS[corner]
    (workdir / "chain.v").write_text(NETLIST)
    sdc = SDC.format(T=T, H=T / 2)
    if not with_clocks:
        sdc = "\n".join(l for l in sdc.splitlines() if "clock" not in l)
    (workdir / "chain.sdc").write_text(sdc)
    lib = ROOT / "lib" / f"ixant12__{corner}.lib"
    tcl = workdir / "run.tcl"
    tcl.write_text(SCRIPT.format(lib=lib, v=workdir / "chain.v", sdc=f"read_sdc {workdir / 'chain.sdc'}"))
    p = subprocess.run([require("sta"), "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True,
                       timeout=300)
    assert p.returncode == 0, p.stdout + p.stderr
    return p.stdout + p.stderr


def _section(out: str, name: str) -> str:
    s = out.split(f"=== {name}\n", 1)[1]
    return re.split(r"^=== ", s, maxsplit=1, flags=re.M)[0]      # an empty section ends at once


def _slacks(text: str) -> list[float]:
    return [float(x) for x in re.findall(r"^\s*(-?[0-9.]+)\s+slack \((?:MET|VIOLATED)\)", text, re.M)]



@pytest.fixture(scope="module", params=list(CORNERS))
def sta(request):
    corner = request.param
    lib = ROOT / "lib" / f"ixant12__{corner}.lib"
    text = lib.read_text()
    missing = [c for c in CELLS if f'cell ("{c}")' not in text]
    assert not missing, f"{lib.name} lacks {missing}: run `make char`"
    return corner, _sta(BUILD / "sta_chain" / corner, corner)


def test_no_unconstrained_endpoints(sta):
    corner, out = sta
    assert "Warning" not in out and "Error" not in out, out[-3000:]
    unc = _section(out, "UNCONSTRAINED").strip()
    assert unc == "", unc


def test_evaluating_edge_checked_against_closing_clock(sta):
    corner, out = sta
    s = _section(out, "RISE_TO")
    # setup and hold of the rising data edge at u2/A against clk_b falling
    assert re.search(r"library setup time", s) and re.search(r"library hold time", s), s
    assert re.search(r"clock clk_b \(fall edge\)", s), s
    assert "ixant12__antand2_1" in s and "u1/X" in s, s
    # the rise may arrive while clk_b is high, until clk_b falls (T + T/2) minus setup_falling
    T = CORNERS[corner]
    vals = _table_values(corner, "setup_falling", "rise_constraint")
    assert T * 1.5 - max(vals) - 1e-3 <= _deadline(s) <= T * 1.5 - min(vals) + 1e-3, (_deadline(s), vals, s)


def _table_values(corner: str, kind: str, table: str) -> list[float]:
    """Entries of u2's (antmaj3) pin A constraint table of that kind."""
    arcs = read_cell(ROOT / "lib" / f"ixant12__{corner}.lib", "ixant12__antmaj3_1")["arcs"]
    tab = [a for a in arcs if a["pin"] == "A" and a["type"] == kind][0]["tables"][table][2]
    return [v for row in tab for v in row]


def _deadline(section: str) -> float:
    """Latest arrival the max check of a report allows: the capture edge plus the
    largest time borrow (a latch end point), else the data required time."""
    section = section.split("Path Type: max", 1)[1].split("Startpoint:", 1)[0]
    edge = float(re.search(r"^\s*[-0-9.]+\s+([-0-9.]+)\s+clock clk_b \((?:rise|fall) edge\)", section, re.M).group(1))
    borrow = re.search(r"^max time borrow\s+([-0-9.]+)", section, re.M)
    if borrow:
        return edge + float(borrow.group(1))
    return float(re.search(r"^\s*([-0-9.]+)\s+data required time", section, re.M).group(1))


def test_other_edge_checked_against_opening_clock(sta):
    """The falling data edge of a precharged cell must settle before its clock
    *rises* (setup_rising): OpenSTA reads that check on a latch cell as the
    closing edge of a CLK-low phase, so the fall may arrive during clk_b low and
    no later than clk_b rise (T) minus the setup_rising value, never until
    clk_b falls as a rising edge may.  The deadline it reports must lie at T minus
    a value of u2's A setup_rising table (the range of the table's entries: STA
    interpolates at the actual slews)."""
    corner, out = sta
    s = _section(out, "FALL_TO")
    assert re.search(r"library setup time", s), s
    T = CORNERS[corner]
    vals = _table_values(corner, "setup_rising", "fall_constraint")
    assert T - max(vals) - 1e-3 <= _deadline(s) <= T - min(vals) + 1e-3, (_deadline(s), T, vals, s)


def test_chain_meets_target_clock(sta):
    corner, out = sta
    s = _section(out, "CHAIN")
    assert "u1/CLK" in s and "u2/A" in s, s
    slacks = _slacks(_section(out, "WORST"))
    assert slacks and min(slacks) >= 0.0, _section(out, "WORST")


def test_control_without_clocks_is_unconstrained(tmp_path):
    out = _sta(tmp_path, "tt_025C_1v80", with_clocks=False)
    assert _section(out, "UNCONSTRAINED").strip() != ""
