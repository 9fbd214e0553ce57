"""Datasheets (issue 6): (1) a regenerated datasheet quotes exactly what the
committed Liberty files and the committed energy report say; (2) the energy
bench is validated on physics with the kit's inverter.

(2), the physics.  sky130_fd_sc_hd__inv_1 (Magic extraction with parasitic C of
the kit's layout, the characterizer's extract_all), 5 fF load, one output
0 -> 1 -> 0 cycle (input 1 -> 0 -> 1), VPWR energy measured by the energy
bench's own code (bench/energy/energy.py cycle_energy -> deck()).  Expected:

    E(s) = (C_L + C_out) V^2 + E_ch(s) + E_sc(s)

  * C_out, the output node's own capacitance, measured independently: the
    inverter's two gates split from the input and held off while they move by
    -VDD as the real input does (nfet gate 0 -> -VDD, pfet gate 2VDD -> VDD),
    the input wiring swinging VDD -> 0, the output forced 0 -> VDD by a source;
    C_out = its charge / VDD.  That is the extracted wiring C on Y (with the
    Y-A coupling seeing the input's opposite swing) plus the drain junctions and
    gate-drain overlaps of the devices (in the models, not in the C lines).
  * E_ch(s): charge held by a channel that is on, delivered by VPWR when the
    device turns on and partly lost to the output node when it turns off; it
    needs no through-current, so it is measured on a reference cycle with the
    two gates driven separately and non-overlapping (nfet fully off before the
    pfet starts to turn on, and the reverse), same edges, same endpoints:
    E_ref(s) = (C_L + C_out) V^2 + E_ch(s).  Physics bounds it by the charge
    the channels can hold, |E_ch| <= VDD * Q_ch, Q_ch = sum Cox W L VDD with
    Cox = 3.9 eps0 / toxe of the kit's model cards.
  * E_sc(s) = E(s) - E_ref(s): the only difference between the two cycles is
    that the inverter's devices conduct at the same time: the short-circuit
    energy.  Where its channel charge goes differs slightly between the two
    cycles, so E_sc is known to within |E_ch(s)|: that is the tolerance of
    every short-circuit check below.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import pytest

from conftest import BUILD, ROOT

sys.path[:0] = [str(ROOT / "bench" / "energy"), str(ROOT / "bench" / "ant")]
import energy as EB  # noqa: E402
import tb  # noqa: E402
from ixant import sim  # noqa: E402
from ixant.char.arcs import CharCell  # noqa: E402
from ixant.char.characterize import extract_all  # noqa: E402
from ixant.check.tools import HD_GDS, SPICE_LIB  # noqa: E402

INV = "sky130_fd_sc_hd__inv_1"
CL = 5e-15
SLEWS = [2e-12, 5e-12, 20e-12, 50e-12, 100e-12, 200e-12, 400e-12, 800e-12, 1600e-12]   # 20-80 %
T = 10e-9           # each half cycle: the slowest ramp (2.7 ns) and settling
EPS0 = 8.854e-12


@pytest.fixture(scope="module")
def inv_net():
    return extract_all([(CharCell(INV, [], [], {}, 0.0), HD_GDS)], BUILD / "datasheet" / "extract", 1)[INV]


def _toxe(model: str) -> float:
    """toxe of the first bin of a device in the kit's combined model cards."""
    text = (Path(SPICE_LIB).parent / "continuous" / "models_fet.spice").read_text()
    i = text.index(f".subckt  {model} ")
    return float(re.search(r"toxe\s*=\s*([0-9.eE+-]+)", text[i:]).group(1))


def _split(net, workdir: Path) -> tuple[Path, str]:
    """The extracted inverter with each device's gate on its own port (GN, GP)."""
    out = []
    for line in Path(net.path).read_text().splitlines():
        if line.lower().startswith(".subckt"):
            line = line.replace(net.subckt, "inv_split") + " GN GP"
        elif line.startswith("X") and "sky130_fd_pr__" in line:
            t = line.split()
            t[2] = "GN" if "nfet" in line else "GP"
            line = " ".join(t)
        out.append(line)
    p = workdir / "inv_split.spice"
    workdir.mkdir(parents=True, exist_ok=True)
    p.write_text("\n".join(out) + "\n")
    return p, "inv_split"


def _pwl(pts):
    return "PWL(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in pts) + ")"


def _ports(net, nets):
    return " ".join(nets[p] for p in net.ports + ["GN", "GP"])


@pytest.fixture(scope="module")
def physics(inv_net):
    wd = BUILD / "datasheet" / "physics"
    section, temp, vdd = sim.CORNERS["tt_025C_1v80"]
    split, name = _split(inv_net, wd)
    # C_out: channels held off, everything else swinging as in the real output rise
    t0, tr = 0.2e-9, 0.2e-9
    body = "\n".join([
        f".include {split}", f"VP vp 0 {vdd}",
        f"VY y 0 {_pwl([(0, 0), (t0, 0), (t0 + tr, vdd)])}",
        f"VA a 0 {_pwl([(0, vdd), (t0, vdd), (t0 + tr, 0)])}",
        f"VGN gn 0 {_pwl([(0, 0), (t0, 0), (t0 + tr, -vdd)])}",
        f"VGP gp 0 {_pwl([(0, 2 * vdd), (t0, 2 * vdd), (t0 + tr, vdd)])}",
        f"X1 {_ports(inv_net, dict(VPWR='vp', VPB='vp', VGND='0', VNB='0', A='a', Y='y', GN='gn', GP='gp'))} {name}",
        ".tran 0.1p 1.5n", ".control", "run", "meas tran qy integ i(VY) from=0 to=1.5n", ".endc"])
    m = sim.run(sim.Deck("cout", body, section, temp), wd / "cout")
    c_out = -m["qy"] / vdd
    # reference: non-overlapping gates, same edges (input change T_IN into each half)
    lines, meas = [f".include {split}"], []
    for i, s in enumerate(SLEWS):
        r = s / 0.6
        g = r + 0.2e-9                          # second gate starts after the first has finished
        t1, t2 = T + EB.T_IN, 2 * T + EB.T_IN
        lines += [f"VGN{i} gn{i} 0 {_pwl([(0, vdd), (t1, vdd), (t1 + r, 0), (t2 + g, 0), (t2 + g + r, vdd)])}",
                  f"VGP{i} gp{i} 0 {_pwl([(0, vdd), (t1 + g, vdd), (t1 + g + r, 0), (t2, 0), (t2 + r, vdd)])}",
                  f"VA{i} a{i} 0 {_pwl([(0, vdd), (t1, vdd), (t1 + r, 0), (t2, 0), (t2 + r, vdd)])}",
                  f"VP{i} p{i} 0 {vdd}", f"C{i} o{i} 0 {CL}",
                  f"X{i} {_ports(inv_net, dict(VPWR=f'p{i}', VPB=f'p{i}', VGND='0', VNB='0', A=f'a{i}', Y=f'o{i}', GN=f'gn{i}', GP=f'gp{i}'))} {name}"]
        meas.append(f"meas tran q{i} integ i(VP{i}) from={T:.6e} to={3 * T:.6e}")
    body = "\n".join(lines) + f"\n.tran 0.5p {3 * T:.6e}\n.control\nrun\n" + "\n".join(meas) + "\n.endc\n"
    m = sim.run(sim.Deck("ref", body, section, temp), wd / "ref")
    e_ref = [-m[f"q{i}"] * vdd for i in range(len(SLEWS))]
    # the bench: every slew at 5 fF, and the fastest at 20 fF
    cases = [(s, CL) for s in SLEWS] + [(SLEWS[0], 4 * CL)]
    e = EB.cycle_energy(inv_net, "A", "Y", cases, wd / "bench", T=T)
    # channel-charge bound from the devices' W, L and the kit's oxide thickness
    q_ch = 0.0
    for line in Path(inv_net.path).read_text().splitlines():
        if line.startswith("X") and "sky130_fd_pr__" in line:
            model = next(t for t in line.split() if t.startswith("sky130_fd_pr__"))
            w = float(re.search(r"\bw=([0-9.]+)", line).group(1)) * 1e-6
            l_ = float(re.search(r"\bl=([0-9.]+)", line).group(1)) * 1e-6
            q_ch += 3.9 * EPS0 / _toxe(model) * w * l_ * vdd
    e_cap = (CL + c_out) * vdd ** 2
    return dict(vdd=vdd, c_out=c_out, e_cap=e_cap, e=e[:len(SLEWS)], e20=e[-1], e_ref=e_ref, q_ch=q_ch)


def _table(p) -> str:
    rows = [f"C_out {p['c_out'] * 1e15:.3f} fF, E_cap {p['e_cap'] * 1e15:.3f} fJ, V*Q_ch {p['vdd'] * p['q_ch'] * 1e15:.3f} fJ"]
    for s, e, r in zip(SLEWS, p["e"], p["e_ref"]):
        rows.append(f"  slew {s * 1e12:6.0f} ps  E {e * 1e15:8.3f}  E_ref {r * 1e15:8.3f}  "
                    f"E_ch {(r - p['e_cap']) * 1e15:+7.3f}  E_sc {(e - r) * 1e15:+7.3f} fJ")
    return "\n".join(rows)


def _c_lines(net, node: str, opposite: str) -> float:
    """Extracted C lines on `node`; a coupling to `opposite` (which swings the other
    way) counts twice."""
    c = 0.0
    for line in Path(net.path).read_text().splitlines():
        t = line.split()
        if t and t[0].startswith("C") and node in t[1:3]:
            other = t[2] if t[1] == node else t[1]
            c += float(t[3].rstrip("fF")) * 1e-15 * (2 if other == opposite else 1)
    return c


def test_inverter_output_capacitance(physics, inv_net):
    """C_out holds the extracted wiring C of Y plus the devices' drain capacitance,
    which is positive: C_out > C lines on Y.  (The devices' part is a junction and an
    overlap per device: less than the gate-oxide capacitance of both channels, which
    bounds every overlap, plus a junction of the same order: below 2 x sum Cox W L.)"""
    p = physics
    wire = _c_lines(inv_net, "Y", "A")
    dev = p["c_out"] - wire
    cox_wl = p["q_ch"] / p["vdd"]
    assert 0 < dev < 2 * cox_wl, f"C lines {wire * 1e15:.3f} fF, devices {dev * 1e15:.3f} fF, " \
                                 f"sum Cox W L {cox_wl * 1e15:.3f} fF\n{_table(p)}"


def test_energy_is_capacitive_plus_channel_charge(physics):
    """Reference cycle (no through-current): E_ref = (C_L + C_out) V^2 + E_ch with
    |E_ch| <= VDD * Q_ch at every edge rate, and E_ch shrinking as the gates slow
    (the channel charge then returns to the source)."""
    p = physics
    bound = p["vdd"] * p["q_ch"]
    ch = [r - p["e_cap"] for r in p["e_ref"]]
    assert all(abs(x) <= bound for x in ch), _table(p)
    assert abs(ch[-1]) < abs(ch[0]), _table(p)


def test_load_energy_is_cv2(physics):
    """A step input (2 ps): 15 fF more load costs 15 fF * V^2 more, to within the
    channel-charge term at that edge (the only other load-dependent part)."""
    p = physics
    extra = p["e20"] - p["e"][0]
    want = 3 * CL * p["vdd"] ** 2
    tol = abs(p["e_ref"][0] - p["e_cap"])
    assert abs(extra - want) <= tol, f"{extra * 1e15:.3f} vs {want * 1e15:.3f} fJ, tol {tol * 1e15:.3f}\n{_table(p)}"


def test_short_circuit_shrinks_with_slew(physics):
    """E_sc(s) = E(s) - E_ref(s), known to within |E_ch(s)|:
    * at edges up to 200 ps the output finishes before the devices overlap much:
      |E_sc| <= |E_ch|;
    * from 400 ps on it grows strictly with the slew, and at 1600 ps exceeds every
      |E_ch| (visible above the tolerance);
    * for any two slews s < s', E_sc(s) < E_sc(s') + max(|E_ch(s)|, |E_ch(s')|)."""
    p = physics
    sc = [e - r for e, r in zip(p["e"], p["e_ref"])]
    tol = [abs(r - p["e_cap"]) for r in p["e_ref"]]
    msg = _table(p)
    for s, x, t in zip(SLEWS, sc, tol):
        if s <= 200e-12:
            assert abs(x) <= t, msg
    slow = [x for s, x in zip(SLEWS, sc) if s >= 400e-12]
    assert all(a < b for a, b in zip(slow, slow[1:])), msg
    assert sc[-1] > max(tol), msg
    for i in range(len(SLEWS)):
        for j in range(i + 1, len(SLEWS)):
            assert sc[i] < sc[j] + max(tol[i], tol[j]), msg


# ------------------------------------------------------------------ (1) datasheet numbers
from ixant.cells import BY_NAME, SPECS  # noqa: E402
from ixant.char import datasheet  # noqa: E402
from ixant.char.kitref import read_cell  # noqa: E402
from ixant.char.report import interp  # noqa: E402

DS = ROOT / "lib" / "datasheets"
LIB = {c: ROOT / "lib" / f"ixant12__{c}.lib" for c in datasheet.CORNERS}
# a static cell, and the first clocked cell (in the Liberty or not: then its page
# must say so under "Missing")
CHECKED = ["ixant12__inv_1", next(s.name for s in SPECS if s.clock)]


def _rows(text: str, section: str) -> list[list[str]]:
    """Table rows (cells stripped) of a '## section' of a page."""
    part = text.split(f"## {section}\n", 1)[1].split("\n## ", 1)[0]
    return [[c.strip() for c in l.strip().strip("|").split("|")] for l in part.splitlines()
            if l.startswith("|") and not l.startswith("|---")]


def _close(shown: str, value: float, what: str):
    """A number as printed equals the source to the printed precision."""
    s = shown.strip()
    digits = len(s.split(".")[1].split("e")[0]) if "." in s else 0
    if "e" in s:                                   # %g with exponent: 4 significant digits
        tol = abs(value) * 5e-4
    elif s.replace(".", "").lstrip("-0").isdigit() and len(s.replace(".", "").lstrip("-0")) <= 4 and digits:
        tol = max(0.5 * 10 ** -digits, abs(value) * 5e-4)
    else:
        tol = 0.5 * 10 ** -digits
    assert abs(float(s) - value) <= tol * 1.0001, f"{what}: page {s}, source {value}"


@pytest.fixture(scope="module")
def sources():
    return datasheet.Sources()


@pytest.mark.parametrize("cell", CHECKED)
def test_datasheet_is_current(cell, sources):
    """The committed page is what the generator writes from the committed sources."""
    text = datasheet.page(BY_NAME[cell], sources, {})
    assert text == (DS / f"{cell}.md").read_text(), f"lib/datasheets/{cell}.md is stale: run `make datasheets`"


@pytest.mark.parametrize("cell", CHECKED)
def test_datasheet_numbers_equal_liberty(cell, sources):
    """Pin caps, delays, leakage and area on the page equal the committed Liberty
    (read here with liberty-parser, independently of the generator's reader)."""
    spec = BY_NAME[cell]
    text = datasheet.page(spec, sources, {})
    cols = list(datasheet.CORNERS)
    # the reference point the page states for its delays
    m = re.search(r"at ([0-9.]+) ns input transition and ([0-9.]+) fF load", text)
    slew, load = (float(m.group(1)), float(m.group(2)) * 1e-3) if m else (None, None)
    for k, c in enumerate(cols):
        lt = LIB[c].read_text()
        try:
            lib = read_cell(LIB[c], cell, lt)
        except KeyError:
            assert f"at {c}" in text.split("## Missing", 1)[1] or c in text.split("## Missing", 1)[1], \
                f"{cell} not in {LIB[c].name} but the page does not list it as missing"
            for r in _rows(text, "Pins")[1:]:
                assert r[3 + k] == "-", f"{cell}: pin cap shown at {c} without Liberty data"
            continue
        # pins
        for r in _rows(text, "Pins")[1:]:
            pin = r[0]
            if pin in lib["caps"]:
                rise, fall = r[3 + k].split("/")
                _close(rise, lib["caps"][pin][0] * 1e3, f"{cell} {pin} rise cap {c}")
                _close(fall, lib["caps"][pin][1] * 1e3, f"{cell} {pin} fall cap {c}")
            else:
                assert r[3 + k] == "-"
        # delays: worst over `when` of each (related, pin, type) at the reference point
        want: dict = {}
        for a in lib["arcs"]:
            if a["type"] in ("combinational", "rising_edge", "falling_edge"):
                for e in ("rise", "fall"):
                    t = a["tables"].get(f"cell_{e}")
                    if t:
                        v = interp(t[0], t[1], t[2], slew, load)
                        key = (a["related"], a["pin"], a["type"], e)
                        want[key] = max(v, want.get(key, v))
        seen = 0
        for r in _rows(text, "Delay")[1:]:
            if "->" not in r[0]:
                continue
            rel, pin = [x.strip() for x in r[0].split("->")]
            rise, fall = r[2 + k].split("/")
            for e, s in (("rise", rise), ("fall", fall)):
                key = (rel, pin, r[1], e)
                if s.strip() == "-":            # no such table: the Liberty must not have it either
                    assert key not in want, f"{cell} {r[0]} {e} {c}: page '-', Liberty {want.get(key)}"
                    continue
                _close(s, want[key], f"{cell} {r[0]} {e} {c}")
                seen += 1
        assert seen == len(want), f"{cell} {c}: {seen} delays on the page, {len(want)} in the Liberty"
        # leakage and area
        m = re.search(r"^\s*cell_leakage_power\s*:\s*([-0-9.eE+]+)", lt[lt.index(f'cell ("{cell}")'):], re.M)
        row = next(r for r in _rows(text, "Leakage")[1:] if r[0] == c)
        _close(row[1], float(m.group(1)), f"{cell} leakage {c}")
        if c == "tt_025C_1v80":
            a = re.search(r"Liberty area ([0-9.]+) um\^2", text)
            _close(a.group(1), lib["area"], f"{cell} area")


def _energy_md() -> dict:
    """reports/energy.md energy table, by short cell name."""
    text = (ROOT / "reports" / "energy.md").read_text()
    part = text.split("## Energy\n", 1)[1].split("\n## ", 1)[0]
    rows = [[c.strip() for c in l.strip().strip("|").split("|")] for l in part.splitlines()
            if l.startswith("|") and not l.startswith("|---")]
    head = rows[0]
    return {r[0]: dict(zip(head, r)) for r in rows[1:]}


@pytest.mark.parametrize("cell", CHECKED)
def test_datasheet_energy_equals_report(cell, sources):
    """The energy comparison on the page equals reports/energy.md (ours, kit, ratio)."""
    text = datasheet.page(BY_NAME[cell], sources, {})
    rep = _energy_md()
    short = cell.replace("ixant12__", "")
    if short not in rep:
        assert "energy comparison: not in reports/energy.json" in text
        return
    r = rep[short]
    row = next(x for x in _rows(text, "Energy at 1.8 V tt beside sky130_fd_sc_hd") if x[0].startswith("VPWR energy"))
    assert row[1] == r["E ours"], (row, r)
    assert row[2] == r["E kit"], (row, r)
    assert row[3] == r["ratio E"], (row, r)
    clk = next((x for x in _rows(text, "Energy at 1.8 V tt beside sky130_fd_sc_hd") if x[0].startswith("clock pin")), None)
    if clk:
        assert clk[1] == r["clk pin"], (clk, r)


@pytest.mark.parametrize("kind", ["ant", "ocell", "cmp"])
def test_margin_summary_verdicts_equal_report(kind):
    """The committed margin summary (what the datasheets quote) fails exactly the
    benches and corners the report's own verdict list fails, for every cell."""
    from ixant.char import marginsum
    bad, line = marginsum.failing(ROOT / "reports" / f"{kind}_margins.md")
    S = marginsum.read(ROOT / "reports" / f"{kind}_margins.json")
    assert S["checks"] == line
    named = set()
    for cell, m in S["cells"].items():
        key = marginsum.summary_key(kind, cell)
        for bench, cs in marginsum.bench_failures(bad, key).items():
            b = m["benches"][bench]
            if b["pass"] is None:
                continue
            got = sorted({f.split(" (")[0] for f in b["failing"]})
            assert b["pass"] == (not cs) and got == cs, f"{kind} {cell} {bench}: summary {b}, report fails at {cs}"
            named |= {x for x in bad for n in (bench,) + marginsum.PART_OF.get(bench, ())
                      if x.startswith(f"{n} {key} ") or x.startswith(f"{n} {key}/")}
    # Monte Carlo and fmax are quoted on the page as their own lines, not as benches
    own = {x for x in bad if x.split()[0] in ("mc", "fmax")}
    assert bad - named - own == set(), f"failing checks of the report not in any bench: {bad - named - own}"
