"""Level 2: the generator on every registered cell: row template, determinism, committed views, bad input."""
import os
import re
import shutil
import subprocess
import sys

import pytest

from goslice import LIB, ROOT, GosliceError, cellspec, layout, tools
from goslice.build import library, write_gds_atomic
from goslice.lef import lef_text
from goslice.tech import R
from goslice.verilog import verilog_text

CELLS = sorted(cellspec.all_cells())


@pytest.mark.parametrize("name", CELLS)
def test_row_template(name):
    c = cellspec.get(name)
    b, W = layout.build(c)
    site = R("site.width")
    assert abs(W / site - round(W / site)) < 1e-9, "width is a whole number of sites"
    rails = {(n, round(s[1], 4), round(s[3], 4), s[0], round(s[2], 4))
             for lay, n, s in b.shapes if lay == "met1" and n in ("VGND", "VPWR")}
    H = R("site.height")
    assert ("VGND", R("rail.met1.y0"), R("rail.met1.y1"), 0, W) in rails
    assert ("VPWR", round(H + R("rail.met1.y0"), 4), round(H + R("rail.met1.y1"), 4), 0, W) in rails
    # every signal pin's li1 covers an li1 track intersection next to its marker
    for lay, n, (x0, y0, x1, y1) in b.shapes:
        if lay == "li1_pin":
            kx = round(((x0 + x1) / 2 - R("li1.offset.x")) / R("li1.pitch.x"))
            ky = round(((y0 + y1) / 2 - R("li1.offset.y")) / R("li1.pitch.y"))
            tx, ty = R("li1.offset.x") + kx * R("li1.pitch.x"), R("li1.offset.y") + ky * R("li1.pitch.y")
            assert any(a[0] <= tx <= a[2] and a[1] <= ty <= a[3] for l2, n2, a in b.shapes if l2 == "li1" and n2 == n), n
    assert {s[0] for s in b.shapes} >= {"areaid_sc", "prBoundary", "nwell", "hvtp"}
    for p in c.fets:
        if p.kind == "p":
            assert p.l >= 0.35
        else:
            assert p.dev == "nfet_01v8_lvt"


def test_two_builds_identical(tmp_path):
    for i in (1, 2):
        cells, lib, results = library()
        write_gds_atomic(lib, tmp_path / f"a{i}.gds")
        (tmp_path / f"a{i}.lef").write_text(lef_text(results))
    assert (tmp_path / "a1.gds").read_bytes() == (tmp_path / "a2.gds").read_bytes()
    assert (tmp_path / "a1.lef").read_bytes() == (tmp_path / "a2.lef").read_bytes()


def test_committed_views_equal_regenerated():
    cells, lib, results = library()
    assert (ROOT / "views" / f"{LIB}.lef").read_text() == lef_text(results), "run `make build` and commit views/"
    assert (ROOT / "views" / f"{LIB}.v").read_text() == verilog_text(cells), "run `make build` and commit views/"


def test_unknown_cell_is_one_clear_error():
    with pytest.raises(GosliceError, match="unknown cell 'nosuch_1'"):
        cellspec.get("nosuch_1")


def _cli(args, build, env=None):
    """The CLI with its own build folder (the session's is shared with the background jobs, which write into it)."""
    env = dict(env or os.environ, GOSLICE_BUILD=str(build))
    return subprocess.run([sys.executable, "-m", "goslice", *args], cwd=ROOT, capture_output=True, text=True, env=env)


def _outputs(build):
    return {p: p.stat().st_mtime_ns for d in (ROOT / "views", ROOT / "build", build) if d.exists() for p in d.rglob("*")
            if p.is_file()}


def test_cli_unknown_cell_writes_nothing(tmp_path):
    build = tmp_path / "build"
    before = _outputs(build)
    p = _cli(["build", "nosuch_1"], build)
    assert p.returncode == 2
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and "unknown cell 'nosuch_1'" in lines[0]
    assert _outputs(build) == before


def test_cli_missing_tool(tmp_path):
    """With magic missing from PATH the build stops with one line naming it and writes nothing."""
    bindir = tmp_path / "bin"
    bindir.mkdir()
    for t in tools.TOOLS:
        if t != "magic":
            os.symlink(shutil.which(t), bindir / t)
    env = dict(os.environ, PATH=str(bindir))
    build = tmp_path / "build"
    before = _outputs(build)
    p = _cli(["build"], build, env=env)
    assert p.returncode == 2
    assert p.stderr.strip() == "goslice: error: missing: magic (not on PATH; Magic)"
    assert _outputs(build) == before


def test_cli_missing_pdk(tmp_path):
    env = dict(os.environ, PDK_ROOT="/nonexistent")
    p = _cli(["check-tools"], tmp_path / "build", env=env)
    assert p.returncode == 2 and "missing: PDK_ROOT" in p.stderr


def test_malformed_rule_table_stops_build(tmp_path, monkeypatch):
    from goslice import tech
    bad = tmp_path / "rules.toml"
    bad.write_text(tech.RULES_FILE.read_text().replace('"poly.2"       = { value = 0.21,', '"poly.2"       = { value = "x",'))
    with pytest.raises(GosliceError, match="poly.2"):
        tech.load_table(bad)


def test_trimmed_model_bins_give_the_kits_results(tmp_path):
    """tools.trimmed_models keeps only the model bins the netlist's FET sizes fall in: a DC sweep and a transient of
    nand2_1 (two series nFETs, both FET kinds) at 0.4 V / -40 C give the same printed numbers as with the kit's whole
    `.lib sky130.lib.spice tt`; a copy whose only kept bin is another size's leaves the cell's nFET without a model, and
    ngspice stops naming it (an error, never numbers); a size outside every bin is one clear error."""
    from goslice import tools
    cell = cellspec.get("nand2_1")
    bench = (".temp -40\nvdd vpwr 0 0.4\nva a 0 pwl(0 0 1u 0.4)\nvb b 0 0.4\n"
             f"x1 a b 0 0 vpwr vpwr y {cell.full}\ncl y 0 2f\n"
             ".control\ntran 0.2u 100u\nmeas tran tf when v(y)=0.2 fall=1\nprint v(y)[20] v(y)[300]\n"
             "dc va 0 0.4 0.01\nprint v(y)[15] v(y)[25] i(vdd)[30]\n.endc\n.end\n")
    net = tmp_path / "cell.spice"
    net.write_text(cell.circuit)
    full = f'.lib "{tools.kit_models()}" tt\n'
    trim = tools.models_include("tt", net, tmp_path)

    def run(models, name):
        deck = tmp_path / f"{name}.sp"
        deck.write_text(f"* {name}\n{models}\n.include {net}\n{bench}")
        out = tools.ngspice(deck, tmp_path, f"{name}.log")
        return re.findall(r"^(?:tf|v\(y\)\[\d+\]|i\(vdd\)\[\d+\])\s*=\s*(\S+)", out, re.M)

    a, b = run(full, "full"), run(trim, "trim")
    assert len(a) == 6 and a == b
    text = tools.trimmed_models("tt", cell.circuit)
    assert text.count(".model") < 10          # a few bins, not the kit's ~80
    # damaged copy: the nFET subcircuit with only the bin of another size (W 1.0 L 1.0) in place of the right one
    pat = r"^\.subckt\s+sky130_fd_pr__nfet_01v8_lvt\s.*?^\.ends sky130_fd_pr__nfet_01v8_lvt\s*$"
    sub = re.search(pat, text, re.M | re.S).group(0)
    kit = (tools.kit_models().parent / "continuous" / "models_fet.spice").read_text()
    wrong = tools.bins_used(re.search(pat, kit, re.M | re.S).group(0), {(1.0, 1.0)})
    assert wrong != sub
    (tmp_path / "wrong.spice").write_text(text.replace(sub, wrong))
    with pytest.raises(GosliceError, match=r"^ngspice exited with code 1; see .*wrong\.log$"):
        run(f'.include "{tmp_path / "wrong.spice"}"', "wrong")
    log = (tmp_path / "wrong.log").read_text()
    # the cell's nFETs (W 0.5, L 0.15) have no bin in the copy: ngspice names the first of them and stops
    assert re.search(r"^\s*m\.x1\.xmn\w*\.msky130_fd_pr__nfet_01v8_lvt .* l=\s*1\.5\d*e-01\s+w=\s*5\.0*e-01", log, re.M)
    assert "could not find a valid modelname" in log
    # sizes as the kit's netlists write them (scale suffix) and as ours do
    kitline = "X0 a b c d sky130_fd_pr__nfet_01v8 w=420000u l=150000u\nX1 a b c d sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=2"
    assert tools.fet_sizes(kitline, "sky130_fd_pr__nfet_01v8") == {(0.15, 0.42), (0.15, 0.65), (0.15, 0.325)}
    assert tools.fet_sizes("X0 a b c d sky130_fd_pr__nfet_01v8 w={wp} l=0.15", "sky130_fd_pr__nfet_01v8") is None
    with pytest.raises(GosliceError, match="no model bin"):
        tools.bins_used(sub, {(1000.0, 1000.0)})
