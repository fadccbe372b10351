"""Test block (issue 7 part 2): every row cell of goslice_sc_lv in one design between kit dfxtp_1 flops, placed and
routed by OpenROAD-flow-scripts (flow/block/config.mk), then Magic drc(full) = 0, kit KLayout deck = 0, netgen LVS
against OpenROAD's powered netlist matches, OpenSTA reads views/*.lib and times the block with positive slack.
Runs `goslice.block.build` once (about 2-5 min); nothing is skipped: a missing tool or FLOW_HOME fails."""
import re
from pathlib import Path

import pytest

from goslice import block


@pytest.fixture(scope="module")
def res():
    return block.build(log=lambda *_: None)


def test_every_row_cell_instantiated_in_source():
    v = (Path(block.ROOT) / "flow" / "block" / "block.v").read_text()
    for c in block.ROW_CELLS:
        assert re.search(rf"\bgoslice_sc_lv__{c}\b", v), c


def test_every_row_cell_survives_place_and_route(res):
    assert res["missing"] == [], res["ours"]
    assert res["drt_violations"] == 0
    assert res["taps"] > 0


def test_our_cells_exactly_as_instantiated(res):
    assert {c: res["ours"][c] for c in block.EXPECTED} == block.EXPECTED


def test_routed_netlist_adds_correctly(res):
    assert res["sim_vectors"] == 256 and res["sim_fails"] == 0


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
