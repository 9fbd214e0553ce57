"""Issue 2: OpenROAD pin access.  Read the kit tech LEF and lib/ixant12.lef, make
ixant12 rows, place every signal cell in N, FN (R0 rows) and FS, S (MX rows),
connect every signal pin, route with met1 as the lowest routing layer (li1 pins
reached by mcon), and require: zero DRT violations, no pin-access errors
(DRT-0073/0074/...: any DRT warning outside a short tech-LEF allow-list fails),
every signal pin with an access point, every signal cell in all four
orientations in the routed DEF.

Bench: bench/openroad/gen_design.py (netlist + placement from the LEF),
bench/openroad/pin_access.tcl and its runner pin_access.py; output under the run
root (build/test/openroad/).
A missing openroad or tech LEF fails the module with its name.
The control runs the same bench on a LEF copy in which inv_1's pin A is buried
under li1 + met1 obstructions and must be flagged."""
from __future__ import annotations

import re
import sys

import pytest

from conftest import BUILD, ROOT

sys.path.insert(0, str(ROOT / "bench" / "openroad"))
from pin_access import drt_problems, run_bench  # noqa: E402

OUT = BUILD / "openroad"
LEF = ROOT / "lib" / "ixant12.lef"


def def_components(def_text: str) -> dict[str, tuple[str, str]]:
    """inst -> (macro, DEF orientation) from the COMPONENTS section."""
    sec = def_text.split("COMPONENTS", 1)[1].split("END COMPONENTS", 1)[0]
    comps = {}
    for m in re.finditer(r"-\s+(\S+)\s+(\S+)[^;]*?\+\s+(?:PLACED|FIXED|FIRM)\s+\(\s*-?\d+\s+-?\d+\s*\)\s+(\S+)",
                         sec):
        comps[m.group(1)] = (m.group(2), m.group(3))
    return comps


@pytest.fixture(scope="module")
def bench():
    return run_bench(LEF, OUT)


def test_bench_covers_library(bench):
    from ixant.cells import SPECS
    want = sorted(s.name for s in SPECS if s.inputs or s.outputs or s.clock)
    assert bench["signal_cells"] == want


def test_openroad_ran(bench):
    assert bench["returncode"] == 0 and "BENCH: done" in bench["log"], bench["log"][-3000:]


def test_pin_access_and_zero_drt_violations(bench):
    bad = drt_problems(bench["log"], bench["drc"])
    assert not bad, "\n".join(bad)
    # every signal pin of every signal instance went through pin access
    n_pins = int(re.findall(r"#stdCellPinCnt\s*=\s*(\d+)", bench["log"])[-1])
    v = (OUT / "bench" / "pa_top.v").read_text()
    conns = sum(len(re.findall(r"\.\w+\(", line)) for line in v.splitlines()
                if re.match(r"\s*ixant12__\w+ u_", line))
    assert n_pins == conns
    # the pins are on li1 and met1 is the lowest routing layer: each pin is entered by an mcon
    li1_vias = int(re.findall(r"^\s+li1\s+(\d+)\s*$", bench["log"], re.M)[-1])
    assert li1_vias >= n_pins


def test_every_net_routed(bench):
    sec = bench["def"].split("\nNETS", 1)[1].split("END NETS", 1)[0]
    nets = [n for n in sec.split(";") if n.strip().startswith("-")]
    assert nets
    unrouted = [n.split()[1] for n in nets if "ROUTED" not in n]
    assert not unrouted, unrouted


def test_every_cell_in_every_orientation(bench):
    comps = def_components(bench["def"])
    assert set(bench["instances"]) <= set(comps)
    seen: dict[str, set] = {}
    for inst, macro in bench["instances"].items():
        assert comps[inst][0] == macro
        seen.setdefault(macro, set()).add(comps[inst][1])
    for macro in bench["signal_cells"]:
        assert seen.get(macro) == {"N", "FN", "FS", "S"}, (macro, seen.get(macro))
    # taps, decaps and fills are in the routed block too
    masters = {m for m, _ in comps.values()}
    assert {"ixant12__tap_1", "ixant12__decap_4", "ixant12__decap_8"} <= masters
    assert any(m.startswith("ixant12__fill_") for m in masters)


def test_followpin_rails(bench):
    """VPWR/VGND are special nets with met1 followpins on every row boundary."""
    sec = bench["def"].split("SPECIALNETS", 1)[1].split("END SPECIALNETS", 1)[0]
    for net in ("VPWR", "VGND"):
        m = re.search(rf"-\s+{net}\b(.*?);\s*$", sec, re.S | re.M)
        assert m and "met1" in m.group(1) and "FOLLOWPIN" in m.group(1), net
    ys = {int(y) for y in re.findall(r"met1 480 \+ SHAPE FOLLOWPIN \( \d+ (\d+) \)", sec)}
    assert len(ys) == bench["rows"] + 1, sorted(ys)


# ---------------------------------------------------------------- controls

def test_parser_flags_violations():
    log = ("[INFO DRT-0199]   Number of violations = 3.\n"
           "[WARNING DRT-0073] No access point for u_inv_1_0/A.\n")
    bad = drt_problems(log, "violation type: Short\n")
    assert any("DRT-0073" in b for b in bad)
    assert any("detailed route ends with 3 violations" in b for b in bad)
    assert any("report not empty" in b for b in bad)
    assert any("BENCH: done" in b for b in bad)
    assert drt_problems("[INFO DRT-0199]   Number of violations = 0.\n#stdCellPinNoAp = 0\nBENCH: done\n", "") == []


def test_control_buried_pin_is_flagged():
    """Same bench; inv_1 pin A covered by li1 + met1 OBS over the whole cell:
    the check must fail (no access point / violations)."""
    out = OUT / "control"
    out.mkdir(parents=True, exist_ok=True)
    text = LEF.read_text()
    start = text.index("MACRO ixant12__inv_1\n")
    end = text.index("END ixant12__inv_1", start)
    obs = text.index("  OBS\n", start)
    assert obs < end
    w = re.search(r"SIZE ([\d.]+) BY", text[start:end]).group(1)
    block = (f"  OBS\n    LAYER li1 ;\n      RECT 0.000 0.300 {w} 3.780 ;\n"
             f"    LAYER met1 ;\n      RECT 0.000 0.300 {w} 3.780 ;\n")
    bad_lef = out / "ixant12_buried.lef"
    bad_lef.write_text(text[:obs] + block + text[obs + len("  OBS\n"):])
    info = run_bench(bad_lef, out)
    problems = drt_problems(info["log"], info["drc"])
    assert any("DRT-0073" in b and "/A (ixant12__inv_1)" in b for b in problems), problems


def test_lef_without_site_fails(run_dir):
    """Garbled input: the bench run on a copy of lib/ixant12.lef without its SITE
    (tests/cases/garbled/lef_without_site.patch) must fail the pin-access gate."""
    from conftest import CASES, patched_copy
    lef = patched_copy(LEF, CASES / "garbled" / "lef_without_site.patch", run_dir / "ixant12.lef")
    assert "SITE ixant12\n" not in lef.read_text()
    info = run_bench(lef, run_dir / "bench")
    problems = drt_problems(info["log"], info["drc"])
    assert info["returncode"] != 0 or problems, info["log"][-2000:]
    print("\n".join(problems[:5]))
