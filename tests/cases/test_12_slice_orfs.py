"""The slice RTL through Yosys + OpenROAD-flow-scripts onto kit cells plus our scan flops (goslice/slice/orfs.py,
flow/slice_orfs/), against the custom slice (goslice/slice/flow.py):
  - ORFS slice routed, Magic drc(full) = 0, kit KLayout deck = 0, netgen LVS against the powered netlist, Icarus scan
    test on 6_final.v (kit models), OpenSTA positive slack at its 3.0 ns clock;
  - ONE ngspice session on both Magic-extracted (R+C) netlists with the scan sequence of goslice.slice.model: the
    custom slice at the low supply and 1.8 V, the ORFS slice at 1.8 V (conftest slice_session; the ORFS slice's
    lowest passing supply is a measurement in reports/slice_compare.md, too long for CI);
  - a damaged copy (scan hops into a_2 and a_5 swapped) that the Icarus scan test (on the mapped netlist) and LVS (the
    slice's layout against its powered netlist with the same two SI connections swapped) must catch.
Nothing is skipped: a missing tool or FLOW_HOME fails."""

import re

import pytest

import damage
import scan_damage
from goslice import tools
from goslice.slice import bench, orfs
from goslice.slice.flow import lvs_verilog
from goslice.tech import R



@pytest.fixture(scope="module")
def built(slices):
    """The custom slice and the ORFS slice (conftest: built once, in the background at the start of the run)."""
    return slices


def test_scan_mapping_puts_every_register_on_our_scan_flops(tmp_path):
    n = orfs.scan_netlist(tmp_path)
    assert n[orfs.FLOP] == 18 and n[orfs.FLOP_EQ] == 8
    assert not any(k.startswith("$") and ("DFF" in k.upper() or "MUX" in k.upper()) for k in n)
    fails, _ = bench.icarus_scan(tmp_path / "slice8_scan.v", orfs.TOP, tmp_path / "sim", kit=True)
    assert not fails, fails[:3]


def test_config_uses_the_projects_tap_pitch():
    import re
    cfg = orfs.CFG.read_text()
    tcl = re.search(r"TAPCELL_TCL\s*=\s*\$\(ROOTDIR\)/(\S+)", cfg).group(1)
    t = (orfs.ROOT / tcl).read_text()
    assert float(re.search(r"-distance\s+(\S+)", t).group(1)) == R("tap.pitch")


def test_orfs_slice_routed_and_clean(built):
    _, (_, r) = built
    assert r["drt_violations"] == 0
    assert r["magic"] == {}, r["magic"]
    assert r["klayout"] == {}, r["klayout"]
    assert r["lvs_ok"], r["lvs"]
    assert r["taps"] > 0


def test_orfs_slice_flops_are_ours_logic_is_the_kits(built):
    _, (_, r) = built
    assert orfs.flops_of(r["ours"]) == {orfs.FLOP: 18, orfs.FLOP_EQ: 8}
    assert not [c for c in r["ours"] if c not in (orfs.FLOP, orfs.FLOP_EQ) and "fill" not in c]
    assert r["kit_logic"] and not r["area"]["unknown"]


def test_orfs_slice_icarus_and_sta(built):
    _, (_, r) = built
    assert not r["icarus_fails"], r["icarus_fails"][:3]
    assert r["sta"]["wns_ns"] >= 0 and r["sta"]["hold_wns_ns"] >= 0, r["sta"]


def test_custom_slice_clean(built):
    (_, c), _ = built
    assert c["drt_violations"] == 0 and c["magic"] == {} and c["klayout"] == {} and c["lvs_ok"]


def test_one_session_custom_at_both_supplies(slice_session):
    per, _, _ = slice_session
    for sfx in ("clo", "chi"):
        v, fails = per[sfx]
        assert not fails, (sfx, v, fails[:3])


def test_one_session_orfs_at_high(slice_session):
    """The ORFS slice in the same session at 1.8 V (its lowest passing supply is measured by
    `python -m goslice slice-compare --vmin-search`, flow/slice_orfs/vmin.toml; too long for CI)."""
    per, _, _ = slice_session
    v, fails = per["ohi"]
    assert v == 1.8
    assert not fails, ("ohi", v, fails[:3])


def test_damaged_copy_is_caught(built, tmp_path):
    """Scan hops into a_2 and a_5 swapped: the Icarus scan test on the mapped netlist fails, and the slice's layout
    does not match its powered netlist with the SI connections of the same two flops swapped (netgen LVS; the intact
    netlist matches it: test_orfs_slice_routed_and_clean)."""
    _, (gdir, good) = built
    bad = tmp_path / "mapped"
    orfs.scan_netlist(bad)
    damage.swap_si_verilog(bad / "slice8_scan.v", bad / "slice8_scan.v",
                           [orfs.flop_name(q) for q in ("a_q[2]", "a_q[5]")])
    fails, _ = bench.icarus_scan(bad / "slice8_scan.v", orfs.TOP, bad / "sim", kit=True)
    assert fails, "the damaged scan netlist passed the Icarus scan test"
    # the cycles and bits the model of the damage predicts (scan_damage.py; Icarus shows the loop that the swap
    # closes as x, its flops' power-up state): the first failure exactly, and the same failing cycles
    pred = scan_damage.swapped_expect([scan_damage.chain_position(q) for q in ("a_q[2]", "a_q[5]")])
    want = scan_damage.intact_expect()

    def bit(b):
        return "x" if b is None else str(b)

    def row(e):
        return (bit(e["SO"]), "".join(bit(e[f"S[{i}]"]) for i in reversed(range(8))), bit(e["CO"]))

    differ = [k for k in range(scan_damage.L - 1, len(want)) if pred[k] != want[k]]
    assert differ and differ[0] == scan_damage.L - 1, differ
    k = differ[0]
    (so, s, co), (wso, ws, wco) = row(pred[k]), row(want[k])
    assert fails[0] == f"cycle {k}: SO={so} S={s} CO={co} expected {wso} {ws} {wco}", (fails[0], row(pred[k]))
    assert [int(re.match(r"cycle (\d+):", f)[1]) for f in fails] == differ, (fails, differ)
    wd = tmp_path / "lvs"
    wd.mkdir()
    bad_pwr, si = damage.swap_si_verilog(gdir / f"{orfs.TOP}_pwr.v", wd / f"{orfs.TOP}_pwr_damaged.v",
                                       ("ff_a_q_2", "ff_a_q_5"))
    assert si == {"ff_a_q_2": "S[1]", "ff_a_q_5": "S[4]"}
    net = tools.extract(good["gds"], orfs.TOP, wd, rc=False)
    ref = wd / "cells_ref.spice"
    from goslice.cellspec import all_cells
    from goslice.slice import netlist as netmod
    ref.write_text(netmod.spice_cells(sorted(all_cells())))
    ok, why = lvs_verilog(net, orfs.TOP, bad_pwr, ref, wd)
    # netgen pairs every net but the two scan hops whose SI loads were exchanged
    assert (ok, why) == (False, f"netlists do not match in {orfs.TOP}: nets S[1], S[4]"), why


@pytest.mark.parametrize("swap", [None, ("CLK", "SE"), ("A[0]", "B[0]")])
def test_orfs_slice_lvs_catches_two_top_ports_swapped(built, tmp_path, swap):
    """Two ports swapped in the top subckt line of a copy of the ORFS slice's extracted layout netlist: the RTL's
    order (rtl/slice8.v) tells (subcell_lvs.top_ports)."""
    import subcell_lvs
    from goslice import ROOT
    from goslice import orfs as gorfs
    _, r = built[1]
    assert r["top_ports"] == gorfs.verilog_ports(ROOT / "rtl" / "slice8.v", "slice8") + gorfs.supply_ports()
    subcell_lvs.top_ports(r, tmp_path, swap)
