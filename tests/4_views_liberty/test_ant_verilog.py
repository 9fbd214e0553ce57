"""The Verilog model of the clocked (ANT) cells: a latch transparent while CLK
is high with the N-block function as data.  An iverilog testbench drives every
input combination with CLK high (output must equal the function), then changes
every input while CLK is low (output must hold the value latched at the falling
edge).  The specify block must carry the CLK->out and data->out paths and the
$setuphold checks against the falling clock."""
from __future__ import annotations

import itertools
import re
import subprocess

import pytest

from conftest import ROOT
from ixant.check.tools import require
from ixant.cells import SPECS

V = ROOT / "lib" / "ixant12.v"
ANT = [s for s in SPECS if s.clock]


def _fn(expr, v):
    return int(eval(expr, {}, dict(v)))


def _tb(s) -> tuple[str, list[tuple[int, str]]]:
    """Every input combination with CLK high, then every input flipped with CLK
    low; one line per sample with every output (a two-output cell: both)."""
    outs = s.outputs
    ins = s.inputs
    lines = ["`timescale 1ns/1ps", "module tb;", f"  reg {', '.join(ins)}, CLK;", f"  wire {', '.join(outs)};",
             f"  {s.name} dut ({', '.join(f'.{p}({p})' for p in ins + [s.clock] + outs)});",
             "  initial begin", "    CLK = 0;"]
    fmt = "".join("%b" for _ in outs)
    expect = []
    k = 0
    for bits in itertools.product((0, 1), repeat=len(ins)):
        v = dict(zip(ins, bits))
        e = "".join(str(_fn(s.function[o], v)) for o in outs)
        lines += [f"    {p} = {b};" for p, b in v.items()]
        lines += ["    #1 CLK = 1;", "    #1;", f'    $display("E {k} {fmt}", {", ".join(outs)});']
        expect.append((k, e))
        k += 1
        lines += ["    CLK = 0;", "    #1;"]
        for p, b in v.items():          # change every input while CLK = 0: the output must hold
            lines.append(f"    {p} = {1 - b};")
        lines += ["    #1;", f'    $display("E {k} {fmt}", {", ".join(outs)});']
        expect.append((k, e))
        k += 1
    lines += ["    $finish;", "  end", "endmodule"]
    return "\n".join(lines) + "\n", expect


@pytest.mark.parametrize("spec", ANT, ids=[s.name for s in ANT])
def test_latch_model(spec, tmp_path):
    tbtext, expect = _tb(spec)
    (tmp_path / "tb.v").write_text(tbtext)
    r = subprocess.run([require("iverilog"), "-g2012", "-o", str(tmp_path / "a.out"), str(V), str(tmp_path / "tb.v")],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    r = subprocess.run([require("vvp"), str(tmp_path / "a.out")], capture_output=True, text=True)
    got = {int(m.group(1)): m.group(2) for m in re.finditer(r"^E (\d+) (\S+)$", r.stdout, re.M)}
    assert len(got) == len(expect)
    bad = [(k, e, got[k]) for k, e in expect if got[k] != e]
    assert not bad, bad


def test_specify_has_latch_timing():
    text = V.read_text()
    for s in ANT:
        body = text[text.index(f"module {s.name} "):]
        body = body[:body.index("endmodule")]
        for out in s.outputs:
            assert f"(posedge {s.clock} => ({out} +:" in body
            used = set(re.findall(r"[A-Za-z_]\w*", s.function[out]))
            for p in s.inputs:      # a data path exactly from the inputs of the output's function
                assert (f"({p} => {out})" in body) == (p in used), (s.name, p, out)
        for p in s.inputs:
            assert f"$setuphold(negedge {s.clock}, {p}," in body


def test_model_check_can_fail(tmp_path):
    """Control: a model whose latch is transparent while CLK is LOW fails the bench."""
    s = ANT[0]
    text = V.read_text()
    m = text[text.index(f"module {s.name} "):]
    m = m[:m.index("endmodule") + len("endmodule")]
    bad = m.replace(f"if ({s.clock})", f"if (!{s.clock})")
    assert bad != m
    (tmp_path / "bad.v").write_text("`timescale 1ns/1ps\n" + bad + "\n")
    tbtext, expect = _tb(s)
    (tmp_path / "tb.v").write_text(tbtext)
    subprocess.run([require("iverilog"), "-g2012", "-o", str(tmp_path / "a.out"), str(tmp_path / "bad.v"),
                    str(tmp_path / "tb.v")], check=True, capture_output=True)
    r = subprocess.run([require("vvp"), str(tmp_path / "a.out")], capture_output=True, text=True)
    got = {int(m.group(1)): m.group(2) for m in re.finditer(r"^E (\d+) (\S+)$", r.stdout, re.M)}
    assert any(got.get(k) != e for k, e in expect)
