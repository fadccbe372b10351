"""Test block (issue 7 part 2): every row cell of goslice_sc_lv in one design, flip-flops included (each flop's scan and
enable function driven and checked by the testbench), placed and routed by OpenROAD-flow-scripts (flow/block/config.mk), then Magic drc(full) = 0, kit KLayout deck = 0, netgen LVS
against OpenROAD's powered netlist matches, OpenSTA reads views/*.lib and times the block with positive slack.
Runs `goslice.block.build` once (about 2-5 min); nothing is skipped: a missing tool or FLOW_HOME fails."""
import re
from pathlib import Path

import pytest

from goslice import block


@pytest.fixture(scope="module")
def res(block_result):
    """goslice.block.build, run once in the background (conftest)."""
    return block_result


def test_cell_lists_from_registry():
    from goslice.cellspec import all_cells
    cells = all_cells()
    assert set(block.ROW_CELLS) | set(block.FILLS) == set(cells)
    assert not set(block.ROW_CELLS) & set(block.FILLS)
    assert set(block.FLOPS) <= set(block.ROW_CELLS)
    assert {"dff_1", "sdff_1", "edff_1", "sedff_1", "sedff_2", "sdff_eq_1", "edff_eq_1", "sedff_eq_1"} <= set(block.FLOPS)


def test_every_row_cell_instantiated_in_source():
    n = block.source_counts()
    assert [c for c in block.ROW_CELLS if not n.get(c)] == []


def test_source_count_catches_a_dropped_cell(tmp_path):
    v = block.SRC.read_text()
    bad = tmp_path / "block.v"
    bad.write_text(re.sub(r"^\s*goslice_sc_lv__edff_eq_1 .*$", "", v, flags=re.M))
    n = block.source_counts(bad)
    assert n.get("edff_eq_1", 0) == 0 and n["edff_1"] == block.source_counts()["edff_1"]


def test_cells_mk_dont_use_every_cell_of_ours(tmp_path):
    t = block.cells_mk(tmp_path).read_text()
    dont = re.search(r"DONT_USE_CELLS \+= (.*)", t).group(1).split()
    assert set(dont) == {f"goslice_sc_lv__{c}" for c in block.ROW_CELLS + block.FILLS}
    fill = re.search(r"FILL_CELLS = (.*)", t).group(1).split()
    assert {f"goslice_sc_lv__{c}" for c in block.FILLS} <= set(fill)


@pytest.fixture(scope="module")
def rtl_sim(tmp_path_factory):
    return block.simulate(block.SRC, tmp_path_factory.mktemp("rtl"))


def test_rtl_block_flops_and_adder(rtl_sim):
    """block.v itself (our Verilog models) against the testbench's per-flop-type reference model."""
    assert block.sim_ok(rtl_sim), rtl_sim


@pytest.mark.parametrize("old,new", [
    (".D(a[0]), .DE(de)", ".D(a[0]), .DE(1'b1)"),            # sedff_1 enable ignored
    (".D(b[2]), .DE(de)", ".D(b[2]), .DE(1'b1)"),            # edff_eq_1 enable ignored
    (".SI(qa[1]), .Q(qa[2])", ".SI(qa[0]), .Q(qa[2])"),      # scan chain skips sedff_2
    (".SE(se), .SI(qa[3])", ".SE(1'b0), .SI(qa[3])"),        # sdff_eq_1 never shifts
])
def test_rtl_testbench_catches_damaged_registers(tmp_path, old, new):
    v = block.SRC.read_text()
    assert v.count(old) == 1
    bad = tmp_path / "block.v"
    bad.write_text(v.replace(old, new))
    r = block.simulate(bad, tmp_path / "sim")
    assert r["fails"] > 0 and not block.sim_ok(r)


def test_flow_liberty_has_every_row_cell():
    """ORFS's Yosys takes instantiated cells from ADDITIONAL_LIBS; OpenROAD and OpenSTA time with it."""
    assert block.missing_liberty() == []


def test_missing_liberty_is_reported(tmp_path):
    lib = tmp_path / "part.lib"
    lib.write_text('library (x) {\n  cell ("goslice_sc_lv__inv_1") {\n  }\n  cell (goslice_sc_lv__dff_1) {\n  }\n}\n')
    assert set(block.missing_liberty(lib)) == set(block.ROW_CELLS) - {"inv_1", "dff_1"}


def test_every_row_cell_survives_place_and_route(res):
    assert res["missing"] == [], res["ours"]
    assert res["drt_violations"] == 0
    assert res["taps"] > 0


def test_our_cells_exactly_as_instantiated(res):
    assert {c: res["ours"][c] for c in block.ROW_CELLS} == {c: block.source_counts().get(c, 0) for c in block.ROW_CELLS}


def test_routed_netlist_adds_and_shifts_correctly(res, rtl_sim):
    assert block.sim_ok(res["sim"]) and res["sim"] == rtl_sim, res["sim"]


def test_fill_cells_are_ours_where_inserted(res):
    assert res["ours"]["fill_1"] + res["ours"]["fill_2"] > 0
    assert not any(k in res["kit_fills"] for k in ("sky130_fd_sc_hd__fill_1", "sky130_fd_sc_hd__fill_2"))


def test_magic_drc_full_clean(res):
    assert res["magic"] == {}


def test_klayout_kit_deck_clean(res):
    assert res["klayout"] == {}


def test_lvs_against_powered_netlist(res):
    assert res["lvs_ok"], res["lvs"]


def test_opensta_reads_our_liberty_and_times_block(res):
    s = res["sta"]
    assert len(s["libs_read"]) == 6
    assert all(n >= len(block.ROW_CELLS) for n in s["libs_read"].values()), s["libs_read"]
    assert s["wns_ns"] >= 0 and s["hold_wns_ns"] >= 0
    assert any(c.startswith("goslice_sc_lv__") for c in s["path_cells"]), s["path_cells"]


def test_tap_pitch_is_the_projects():
    from goslice.tech import R
    t = (Path(block.ROOT) / "flow" / "block" / "tapcell.tcl").read_text()
    assert float(re.search(r"-distance\s+(\S+)", t).group(1)) == R("tap.pitch")


@pytest.mark.parametrize("where", ["layout", "reference"])
@pytest.mark.parametrize("w,ok", [(0.495, False), (0.505, True)])
def test_block_lvs_catches_a_subcell_device_past_the_tolerance(res, tmp_path, where, w, ok):
    """One nFET of W 0.5 inside one of our cells in the block at 0.495 um (past the set-up's 1 %) or 0.505 um
    (inside), in the block's extracted layout netlist or its cell references (subcell_lvs.subcell_w)."""
    import subcell_lvs
    subcell_lvs.subcell_w(res, tmp_path, where, w, ok)


@pytest.mark.parametrize("where", ["layout", "reference"])
def test_block_lvs_catches_two_ports_swapped_in_a_subcell(res, tmp_path, where):
    """Two ports of one of our cells swapped in its subckt line inside the block (subcell_lvs.subcell_ports)."""
    import subcell_lvs
    subcell_lvs.subcell_ports(res, tmp_path, where)


def test_block_ports_are_the_rtls(res):
    """The block's sign-off holds its layout's top to the RTL's port order (flow/block/block.v), then the platform's
    supplies (VDD VSS)."""
    from goslice import orfs
    assert res["top_ports"] == orfs.verilog_ports(block.SRC, block.TOP) + orfs.supply_ports() == \
        orfs.verilog_ports(block.SRC, block.TOP) + ["VDD", "VSS"]


@pytest.mark.parametrize("swap", [None, ("clk", "se"), ("a[0]", "b[0]")])
def test_block_lvs_catches_two_top_ports_swapped(res, tmp_path, swap):
    """Two ports swapped in the top subckt line of a copy of the block's extracted layout netlist
    (subcell_lvs.top_ports)."""
    import subcell_lvs
    subcell_lvs.top_ports(res, tmp_path, swap)
