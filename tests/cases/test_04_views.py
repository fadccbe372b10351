"""Views: LEF abstract agrees with the GDS, damaged LEF is caught, Verilog models match the truth table,
LEF output is reproducible."""
import itertools
import re
import subprocess

import pytest

from goslice import cellspec, layout
from goslice.lef import check_lef, lef_pins, write_lef
from goslice.verilog import write_verilog
from goslice.views import write_views

CELLS = cellspec.select([])
IVERILOG = "iverilog"     # a missing tool fails (make setup names it first)
VVP = "vvp"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    d = tmp_path_factory.mktemp("views")
    lib, results = layout.library(CELLS)
    gds = d / "goslice_sc_lv.gds"
    lib.write_gds(str(gds))
    lef = d / "goslice_sc_lv.lef"
    write_lef(results, lef)
    return d, gds, lef, results


@pytest.mark.parametrize("name", [c.name for c in CELLS])
def test_lef_matches_gds(built, name):
    _, gds, lef, _ = built
    full = cellspec.get(name).full
    errs = [e for e in check_lef(lef, gds) if e.startswith(full + ":")]
    assert errs == []
    pins, size = lef_pins(lef.read_text())
    cell = cellspec.get(name)
    assert set(pins[full]) == set(cell.inputs) | set(cell.outputs) | set(cellspec.POWER)
    assert size[full][1] == pytest.approx(2.72)


def test_lef_check_all_clean(built):
    _, gds, lef, _ = built
    assert check_lef(lef, gds) == []


def test_damaged_lef_fails(built, tmp_path):
    _, gds, lef, _ = built
    macro, pin = cellspec.get("inv_1").full, "A"
    lines = lef.read_text().split("\n")
    i = lines.index(f"MACRO {macro}")
    i = lines.index(f"  PIN {pin}", i)
    while not lines[i].strip().startswith("RECT"):
        i += 1
    v = lines[i].split()
    x0, y0, x1, y1 = (float(t) for t in v[1:5])
    lines[i] = f"        RECT {x0 + 1:.3f} {y0:.3f} {x1 + 1:.3f} {y1:.3f} ;"
    bad = tmp_path / "bad.lef"
    bad.write_text("\n".join(lines))
    errs = check_lef(bad, gds)
    assert errs, "moved pin rect not detected"
    assert any(macro in e and f"pin {pin} " in e for e in errs), errs
    assert all(e.startswith(macro + ":") for e in errs), errs


def test_lef_reproducible(built, tmp_path):
    _, _, lef, _ = built
    lib, results = layout.library(CELLS)
    again = tmp_path / "again.lef"
    write_lef(results, again)
    write_lef(results, tmp_path / "third.lef")
    assert again.read_bytes() == lef.read_bytes() == (tmp_path / "third.lef").read_bytes()


def test_write_views(built, tmp_path):
    _, _, lef, results = built
    out = tmp_path / "views"
    p_lef, p_v = write_views(CELLS, results, out)
    assert p_lef.read_bytes() == lef.read_bytes()
    assert "module goslice_sc_lv__inv_1" in p_v.read_text()
    assert sorted(p.name for p in out.iterdir()) == ["goslice_sc_lv.lef", "goslice_sc_lv.v"]


def _testbench(cell):
    ins, outs = list(cell.inputs), list(cell.function)
    L = ["`timescale 1ns / 1ps", "module tb;"]
    for p in ins:
        L.append(f"    reg {p};")
    for p in outs:
        L.append(f"    wire {p};")
    conns = ", ".join(f".{p}({p})" for p in ins + outs)
    L.append(f"    {cell.full} dut ({conns});")
    fmt = " ".join(["%b"] * (len(ins) + len(outs)))
    args = ", ".join(ins + outs)
    L.append("    integer k;")
    L.append("    initial begin")
    L.append(f"        for (k = 0; k < {2 ** len(ins)}; k = k + 1) begin")
    for j, p in enumerate(ins):
        L.append(f"            {p} = k[{len(ins) - 1 - j}];")
    L.append("            #1;")
    L.append(f'            $display("V {fmt}", {args});')
    L.append("        end")
    L.append("        $finish;")
    L.append("    end")
    L.append("endmodule")
    return "\n".join(L) + "\n"


@pytest.mark.parametrize("specify", [False, True], ids=["nospecify", "specify"])
@pytest.mark.parametrize("name", [c.name for c in CELLS if c.function])
def test_verilog_truth_table(tmp_path, name, specify):
    cell = cellspec.get(name)
    models = tmp_path / "models.v"
    write_verilog(CELLS, models)
    tb = tmp_path / "tb.v"
    tb.write_text(_testbench(cell))
    exe = tmp_path / "sim.vvp"
    cmd = [IVERILOG, "-g2012", "-o", str(exe), "-s", "tb"] + (["-gspecify"] if specify else []) + [str(models), str(tb)]
    r = subprocess.run(cmd, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    r = subprocess.run([VVP, "-n", str(exe)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    rows = [l.split()[1:] for l in r.stdout.splitlines() if l.startswith("V ")]
    ins, outs = list(cell.inputs), list(cell.function)
    want = []
    for bits in itertools.product((0, 1), repeat=len(ins)):
        ev = cellspec.evaluate(cell, dict(zip(ins, bits)))
        want.append([str(b) for b in bits] + [str(ev[o]) for o in outs])
    assert rows == want


@pytest.mark.parametrize("flags", [[], ["-gspecify"], ["-DUSE_POWER_PINS"], ["-gspecify", "-DUSE_POWER_PINS"]],
                         ids=["plain", "specify", "power", "specify-power"])
def test_verilog_compiles(tmp_path, flags):
    models = tmp_path / "models.v"
    write_verilog(CELLS, models)
    text = models.read_text()
    for c in CELLS:
        assert re.search(rf"^module {c.full} \(", text, re.M)
    assert (text.count("// placeholder delays: no characterization yet") + text.count("// specify delays (ns) from ")
            == sum(1 for c in CELLS if c.inputs and c.function))
    r = subprocess.run([IVERILOG, "-g2012", "-o", str(tmp_path / "a.out")] + flags + [str(models)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr


# ---- router access: every signal pin reachable through an mcon and its met1 landing pad --------------------

def _lef_of(cells, path):
    _, results = layout.library(cells)
    write_lef(results, path)
    return path


def test_no_blocked_pins(built):
    """Every macro of the library LEF (all registered cells, discovered) has every signal pin reachable."""
    from goslice.slice.access import _parse, blocked_pins
    _, _, lef, _ = built
    macros = set(_parse(lef.read_text()))
    assert macros == {c.full for c in CELLS}
    assert blocked_pins(lef) == {}


@pytest.mark.parametrize("name,routes,pin", [
    # sedff_eq_1 as it was: the met1 jumper of net sf ran over the CLK gate pad at column 3, track 3
    ("sedff_eq_1", {"sf": [[(41, 3), (41, 6)],
                           ["met1", (10, 1), (3, 1), (3, 3), (4, 3), (4, 4), (12, 4), (12, 5), (14, 5)],
                           ["met1", (14, 5), (17, 5), (17, 6), (41, 6)]]}, "CLK"),
    # nand2_1 with a foreign met1 jumper of Y across the A gate pad
    ("nand2_1", {"Y": [[(2, 5), (2, 1), (4, 1)], ["met1", (2, 3), (4, 3), (4, 1)]]}, "A"),
])
def test_blocked_pin_damaged_copy(tmp_path, name, routes, pin):
    """A cell copy with another net's met1 over a pin pad must be flagged; the true cell is not."""
    from damage import variant
    from goslice.slice.access import blocked_pins
    cell = cellspec.get(name)
    bad = variant(cell, ROUTES={**cell.routes, **routes})
    assert blocked_pins(_lef_of([cell], tmp_path / "good.lef")) == {}
    assert blocked_pins(_lef_of([bad], tmp_path / "bad.lef")) == {cell.full: [pin]}
