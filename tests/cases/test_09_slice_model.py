"""Slice RTL against the Python model in Icarus: scan in, capture, scan out."""
import random
import subprocess

import pytest

from goslice import ROOT
from goslice.slice.model import Slice8, add_sequence

PAIRS = [(0xFF, 0x01, 1), (0xFF, 0x00, 1), (0x0F, 0x01, 0), (0xA5, 0x5A, 1), (0x00, 0x00, 0), (0x80, 0x80, 0)]


@pytest.mark.parametrize("a,b,ci", PAIRS + [(random.Random(s).randrange(256), random.Random(s + 99).randrange(256), s & 1) for s in range(6)])
def test_model_adds(a, b, ci):
    m = Slice8(a=[(a >> i) & 1 for i in range(8)], b=[(b >> i) & 1 for i in range(8)], ci=ci)
    s, co = m.comb()
    assert sum(v << i for i, v in enumerate(s)) + (co << 8) == a + b + ci


def _tb(cycles):
    lines = ["`timescale 1ns/1ps", "module tb; reg CLK=0, SE=0, SI=0; wire [7:0] S; wire CO, SO;",
             "slice8 dut(.CLK(CLK), .SE(SE), .SI(SI), .A(8'h00), .B(8'h00), .CI(1'b0), .S(S), .CO(CO), .SO(SO));",
             "initial begin"]
    for se, si in cycles:
        lines.append(f"  SE={se}; SI={si}; #5 CLK=1; #1 $display(\"SO %b\", SO); #4 CLK=0;")
    lines += ["  $finish; end endmodule"]
    return "\n".join(lines)


@pytest.mark.parametrize("a,b,ci", PAIRS)
def test_rtl_matches_model(tmp_path, a, b, ci):
    cycles, so, (s, co) = add_sequence(a, b, ci)
    (tmp_path / "tb.v").write_text(_tb(cycles))
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "sim"), str(tmp_path / "tb.v"), str(ROOT / "rtl" / "slice8.v")], check=True)
    out = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], capture_output=True, text=True, check=True).stdout
    got = [l.split()[1] for l in out.splitlines() if l.startswith("SO ")]
    L = 26                 # flops in the chain; the chain is fully known after L shifts
    assert len(got) == len(so)
    assert got[L - 1:] == [str(v) for v in so[L - 1:]]
    # the shifted-out stream holds the result: co first, then s7, b7, a7, ...
    tail = so[L:]
    assert tail[0] == co and [tail[1 + 3 * (7 - i)] for i in range(8)] == [(s >> i) & 1 for i in range(8)]


def test_rtl_runs_the_slice_test_sequence(tmp_path):
    """The sequence of the extracted-netlist test (goslice.slice.bench.SCAN_PAIRS through model.scan_test: one pair
    shifted in, the others loaded at the captures through the ports, the last result shifted out) on the RTL."""
    from goslice.slice.bench import SCAN_PAIRS
    from goslice.slice.model import scan_test
    cycles, exp, kinds, res = scan_test(SCAN_PAIRS)
    assert kinds.count("capture") == len(SCAN_PAIRS) and (0xFF, 0x01, 1) in SCAN_PAIRS
    lines = ["`timescale 1ns/1ps",
             "module tb; reg CLK=0, SE=0, SI=0, CI=0; reg [7:0] A=0, B=0; wire [7:0] S; wire CO, SO;",
             "slice8 dut(.CLK(CLK), .SE(SE), .SI(SI), .A(A), .B(B), .CI(CI), .S(S), .CO(CO), .SO(SO));",
             "initial begin"]
    for se, si, a, b, ci in cycles:
        lines.append(f"  SE={se}; SI={si}; A=8'h{a:02x}; B=8'h{b:02x}; CI={ci}; #5 CLK=1; #1 "
                     "$display(\"R %b %b %b\", SO, S, CO); #4 CLK=0;")
    lines += ["  $finish; end endmodule"]
    (tmp_path / "tb.v").write_text("\n".join(lines))
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "sim"), str(tmp_path / "tb.v"),
                    str(ROOT / "rtl" / "slice8.v")], check=True)
    out = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], capture_output=True, text=True, check=True).stdout
    rows = [l.split()[1:] for l in out.splitlines() if l.startswith("R ")]
    L = 26
    assert len(rows) == len(exp)
    assert [r for r in rows[L - 1:]] == [[str(so), f"{s:08b}", str(co)] for so, s, co in exp[L - 1:]]
    # every add is seen at S/CO right after its capture
    caps = [k for k, kd in enumerate(kinds) if kd == "capture"]
    assert [(exp[k][1], exp[k][2]) for k in caps] == res
