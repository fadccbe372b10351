"""Level 7: the flip-flops (issue 4). Structure of dff_1 (7 inverters + 4 transmission gates) and of the
equalized cells (their flop plus six devices); the Verilog models against the Python model (NEXT) on each
cell's SEQUENCE, with and without -gspecify (the extracted netlists against the same model: test_03, via
goslice.sim.check_sequence); the equalizer's switching-point shift at the low supply at -40, 27 and 125 C on
the extracted layout; damaged copies that the function / threshold tests and LVS must catch."""
import re
import subprocess

import pytest

import damage

from goslice import cellspec, flops, sim
from goslice.verilog import write_verilog

CELLS = cellspec.select([])
FLOPS = sorted(c.name for c in CELLS if c.sequential)
EQ = sorted(c.name for c in CELLS if c.sequential and flops.is_equalized(c))
IVERILOG = "iverilog"     # a missing tool fails (make setup names it first)
VVP = "vvp"


def test_flop_set_present():
    assert set(FLOPS) >= {"dff_1", "sdff_1", "edff_1", "sedff_1", "sedff_2"}


# ---------------------------------------------------------------- structure
def _inverters_and_tgs(cell):
    """Count complementary inverters (n to VGND, p to VPWR, same gate and output) and transmission gates
    (an n and a p device across the same two nets with different gate nets); every device used once."""
    n = [f for f in cell.fets if f.kind == "n"]
    p = [f for f in cell.fets if f.kind == "p"]
    used, inv, tg = set(), 0, 0
    for a in n:
        for b in p:
            if b.name in used or a.name in used:
                continue
            if a.s == "VGND" and b.s == "VPWR" and a.g == b.g and a.d == b.d:
                used |= {a.name, b.name}
                inv += 1
    for a in n:
        for b in p:
            if b.name in used or a.name in used:
                continue
            if {a.s, a.d} == {b.s, b.d} and a.g != b.g and "VGND" not in (a.s, a.d):
                used |= {a.name, b.name}
                tg += 1
    return inv, tg, len(cell.fets) - len(used)


def test_dff_is_seven_inverters_and_four_transmission_gates():
    c = cellspec.get("dff_1")
    assert len(c.fets) == 22
    assert _inverters_and_tgs(c) == (7, 4, 0)


@pytest.mark.parametrize("name", EQ)
def test_equalized_flop_is_its_flop_plus_six_devices(name):
    eq, plain = cellspec.get(name), cellspec.get(name.replace("_eq", ""))
    extra = {f.name for f in eq.fets} - {f.name for f in plain.fets}
    assert len(eq.fets) == len(plain.fets) + 6
    assert extra == {"NE1", "PE1", "NE2", "NE3", "PE2", "PE3"}
    f = {x.name: x for x in eq.fets}
    # feed-forward pair on the data node, control devices gated from the slave's !Q (sf)
    assert f["NE1"].g == f["PE1"].g == f["NE2"].g == f["PE2"].g == "dm"
    assert f["NE3"].g == f["PE3"].g == "sf"


# ---------------------------------------------------------------- Verilog against the model
def _seq_testbench(cell):
    data = [p for p in cell.inputs if p != cell.clock]
    outs = list(cell.next_state)
    L = ["`timescale 1ns / 1ps", "module tb;", f"    reg {cell.clock};"]
    L += [f"    reg {p};" for p in data] + [f"    wire {o};" for o in outs]
    conns = ", ".join(f".{p}({p})" for p in [cell.clock] + data + outs)
    L.append(f"    {cell.full} dut ({conns});")
    L.append("    initial begin")
    L.append(f"        {cell.clock} = 0;")
    for vec, _ in cellspec.sequence_expect(cell):
        L += [f"        {p} = 1'b{vec[p]};" for p in data]
        L += [f"        #5 {cell.clock} = 1;", "        #1;",
              '        $display("Q ' + " ".join("%b" for _ in outs) + '", ' + ", ".join(outs) + ");",
              f"        #4 {cell.clock} = 0;", "        #5;"]
    L += ["        $finish;", "    end", "endmodule"]
    return "\n".join(L) + "\n"


@pytest.mark.parametrize("specify", [False, True], ids=["nospecify", "specify"])
@pytest.mark.parametrize("name", FLOPS)
def test_verilog_sequence_matches_model(tmp_path, name, specify):
    cell = cellspec.get(name)
    models = tmp_path / "models.v"
    write_verilog(CELLS, models)
    text = models.read_text()
    module = text[text.index(f"module {cell.full} ("):]
    module = module[:module.index("endmodule")]
    assert f"always @(posedge {cell.clock})" in module
    assert f"(posedge {cell.clock} => (Q : {cell.clock}))" in module
    for d in (p for p in cell.inputs if p != cell.clock):
        assert f"$setup({d}, posedge {cell.clock}" in module and f"$hold(posedge {cell.clock}, {d}" in module
    tb = tmp_path / "tb.v"
    tb.write_text(_seq_testbench(cell))
    exe = tmp_path / "sim.vvp"
    cmd = [IVERILOG, "-g2012", "-o", str(exe), "-s", "tb"] + (["-gspecify"] if specify else []) + [str(models), str(tb)]
    r = subprocess.run(cmd, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    r = subprocess.run([VVP, "-n", str(exe)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    got = [l.split()[1:] for l in r.stdout.splitlines() if l.startswith("Q ")]
    want = [[str(e[o]) for o in cell.next_state] for _, e in cellspec.sequence_expect(cell)]
    assert got == want


@pytest.mark.parametrize("name", FLOPS)
def test_sequence_exercises_the_cell(name):
    """Each SEQUENCE captures 0 and 1, holds with DE = 0 and shifts SI with SE = 1 where the cell has them,
    with D != SI while SE = 1 and D != Q while DE = 0 (so a wrong selection shows)."""
    cell = cellspec.get(name)
    exp = cellspec.sequence_expect(cell)
    qs = [e["Q"] for _, e in exp]
    assert {0, 1} <= set(qs)
    prev = None
    caught = {"hold": False, "scan0": False, "scan1": False, "cap0": False, "cap1": False}
    for vec, e in exp:
        if vec.get("SE") == 1:
            assert vec["D"] != vec["SI"] or prev is None
            caught[f"scan{vec['SI']}"] = True
        elif vec.get("DE") == 0:
            if prev is not None and vec["D"] != prev:
                caught["hold"] = True
        else:
            caught[f"cap{vec['D']}"] = True
        prev = e["Q"]
    assert caught["cap0"] and caught["cap1"]
    if "SE" in cell.inputs:
        assert caught["scan0"] and caught["scan1"]
    if "DE" in cell.inputs:
        assert caught["hold"]


# ---------------------------------------------------------------- equalizer threshold shift
@pytest.fixture(scope="module")
def eq_netlists(tmp_path_factory):
    out = {}
    for name in EQ:
        d = tmp_path_factory.mktemp(name)
        ok, why, rc = flops.build_and_extract(cellspec.get(name), d)
        out[name] = (ok, why, rc, d)
    return out


@pytest.mark.parametrize("temp", flops.TEMPS)
@pytest.mark.parametrize("name", EQ)
def test_equalizer_threshold_shift(eq_netlists, name, temp):
    ok, why, rc, d = eq_netlists[name]
    assert ok, why
    fails, table = flops.check_threshold_shift(cellspec.get(name), rc, d / "vm", temps=(temp,))
    assert fails == [], (fails, table)
    ref, v0, v1 = table[temp]
    assert v0 < ref - flops.SHIFT_MIN < ref + flops.SHIFT_MIN < v1


# ---------------------------------------------------------------- damaged copies
def test_swapped_d_and_si_fails_scan_test_and_lvs(tmp_path):
    """sdff_1 with the D and SI pin labels exchanged computes the SEQUENCE with D and SI exchanged: the clocked test
    (tt 27 C, both supplies) must fail on exactly the cycles where that differs from the specification, with the
    swapped cell's output level."""
    cell = cellspec.get("sdff_1")
    bad = damage.swap_pins(cell, "D", "SI")
    ok, why, rc = flops.build_and_extract(bad, tmp_path)
    assert (ok, why) == (False, f"pin mismatch in {bad.full}: SI/D, D/SI (layout/reference)")
    fails = sim.check_sequence(bad, rc, tmp_path / "sim", corners=[("tt", 27)])
    assert fails, "sdff_1 with D and SI swapped passed the scan sequence"
    exp = cellspec.sequence_expect(cell)
    swapped = cellspec.sequence_expect(cell, [dict(vec, D=vec["SI"], SI=vec["D"]) for vec, _ in exp])
    vlo, vhi = sim.supplies()
    want = {(v, k, str(vec), o): (bit, swapped[k][1][o]) for v in (vlo, vhi) for k, (vec, e) in enumerate(exp)
            for o, bit in e.items() if bit is not None and swapped[k][1][o] != bit}
    assert {(v, k) for v, k, _, _ in want} >= {(v, k) for v in (vlo, vhi) for k, (vec, _) in enumerate(exp)
                                               if vec["SE"] == 1}, want     # every shift cycle among them
    got = {}
    for f in fails:
        m = re.fullmatch(r"tt_27 (\S+)V cycle (\d+) (\{.*\}): (\w+)=(\S+) expected ([01])", f)
        assert m, f
        got[(float(m[1]), int(m[2]), m[3], m[4])] = (int(m[6]), float(m[5]))
    assert got.keys() == want.keys(), (sorted(got), sorted(want))
    for key, (bit, level) in want.items():
        v = key[0]
        assert got[key][0] == bit and sim._level_ok(got[key][1], level, v), (key, got[key], level)


@pytest.mark.parametrize("name", EQ)
def test_cut_equalizer_feedback_fails_threshold_test_and_lvs(tmp_path, name):
    """With the control gate (NE3/PE3) cut off sf, the switching point no longer follows the stored Q: both stored
    states give the same point (within SHIFT_MIN), above the feed-forward reference, so at 27 C exactly one term
    fails: after a stored 0 the point is not SHIFT_MIN below the reference."""
    bad = damage.cut_feedback(cellspec.get(name))
    ok, why, rc = flops.build_and_extract(bad, tmp_path)
    # the equalizer's feedback node split in two unlabelled layout nets (Magic names them by position)
    assert not ok and re.fullmatch(rf"netlists do not match in {bad.full}: nets a_\d+_\d+#, a_\d+_\d+#", why), why
    fails, table = flops.check_threshold_shift(bad, rc, tmp_path / "vm", temps=(27,))
    assert fails, f"{name} with the feedback gate cut still shifts its threshold: {table}"
    ref, v0, v1 = table[27]
    assert abs(v1 - v0) < flops.SHIFT_MIN and v0 > ref and v1 > ref + flops.SHIFT_MIN, table
    assert fails == [f"27 C: after a stored 0 the switching point {v0:.4f} V is not {flops.SHIFT_MIN} V below "
                     f"{ref:.4f} V"], fails
