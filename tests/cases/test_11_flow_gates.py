"""The flow's gates fail with an error when they cannot judge, never with a pass, a zero or a silent skip; each gate
is run on an input that is missing or garbled and must raise GosliceError naming it, and on an intact input that it
must pass (so the check is not an error whatever the input):
  - OpenSTA (goslice.orfs.sta, goslice.slice.sta.sta, the block's Liberty read): a tiny design of two kit flops and an
    inverter (kit tt 1.8 V Liberty) without constraints, with a clock but no port delays, without netlist / SDC /
    SPEF, with a truncated netlist; the printed worst slack of an unconstrained run (1e30) is refused;
  - the detailed-route violation count (goslice.orfs.route_violations, drt_violations): no log, no count line;
  - the XOR against the kit cells (goslice.xorcheck.kit_matches): no kit GDS, an unreadable GDS, a kit GDS without
    cells, a named cell missing from our GDS;
  - the block's Icarus run (goslice.block.simulate): a testbench that stops before its result line, one that ends
    with $fatal (vvp's exit code), a truncated netlist.
Every case takes seconds (no ORFS run)."""
import re

import gdstk
import pytest

from goslice import GosliceError, block, orfs
from goslice.charz import Corner
from goslice.slice import sta as slice_sta
from goslice.xorcheck import kit_gds, kit_matches

KIT_LIB = orfs.kit_path(orfs.KIT_LIB)

TINY = """module tiny (clk, d, q);
  input clk, d;
  output q;
  wire n1, n2;
  sky130_fd_sc_hd__dfxtp_1 ff1 (.CLK(clk), .D(d), .Q(n1));
  sky130_fd_sc_hd__inv_1 i1 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__dfxtp_1 ff2 (.CLK(clk), .D(n2), .Q(q));
endmodule
"""
CLOCK = "create_clock -name clk -period 10.0 [get_ports clk]\n"
PORTS = ("set_input_delay 1.0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]\n"
         "set_output_delay 1.0 -clock clk [all_outputs]\n")


def _res(tmp_path, sdc, netlist=TINY):
    """An ORFS results folder (6_final.v, 6_final.sdc) of the tiny design; sdc None: no SDC file."""
    res = tmp_path / "res"
    res.mkdir()
    if netlist is not None:
        (res / "6_final.v").write_text(netlist)
    if sdc is not None:
        (res / "6_final.sdc").write_text(sdc)
    return res


def _sta(tmp_path, res, **kw):
    return orfs.sta(res, tmp_path / "sta", "tiny", [KIT_LIB], spef=kw.pop("spef", False), **kw)


# ---- OpenSTA ------------------------------------------------------------------------------------------------------

def test_sta_constrained_design_has_a_finite_slack(tmp_path):
    r = _sta(tmp_path, _res(tmp_path, CLOCK + PORTS))
    assert 0 < r["wns_ns"] < 10 and 0 < r["hold_wns_ns"] < 10, r
    assert 0 < r["reg2reg"]["wns_ns"] < 10 and r["reg2reg"]["path_cells"], r["reg2reg"]
    assert "sky130_fd_sc_hd__dfxtp_1" in r["path_cells"]


def test_sta_without_constraints_fails(tmp_path):
    with pytest.raises(GosliceError, match=r"OpenSTA on tiny: check_setup: .*There are 3 unconstrained endpoints.*"
                                           r"see .*sta\.log"):
        _sta(tmp_path, _res(tmp_path, "# no constraints\n"))


def test_sta_clock_without_port_delays_fails(tmp_path):
    """A clock alone constrains the flop-to-flop path but not the ports: ff1/D and q are unconstrained."""
    with pytest.raises(GosliceError, match=r"There are 2 unconstrained endpoints"):
        _sta(tmp_path, _res(tmp_path, CLOCK))


def test_sta_missing_sdc_fails(tmp_path):
    with pytest.raises(GosliceError, match=r"OpenSTA on tiny: no input file .*6_final\.sdc"):
        _sta(tmp_path, _res(tmp_path, None))


def test_sta_missing_netlist_fails(tmp_path):
    with pytest.raises(GosliceError, match=r"OpenSTA on tiny: no input file .*6_final\.v"):
        _sta(tmp_path, _res(tmp_path, CLOCK + PORTS, netlist=None))


def test_sta_missing_spef_fails(tmp_path):
    with pytest.raises(GosliceError, match=r"OpenSTA on tiny: no input file .*6_final\.spef"):
        _sta(tmp_path, _res(tmp_path, CLOCK + PORTS), spef=True)


def test_sta_truncated_netlist_fails(tmp_path):
    with pytest.raises(GosliceError, match=r"OpenSTA on tiny: Error: .*6_final\.v.*; see .*sta\.log"):
        _sta(tmp_path, _res(tmp_path, CLOCK + PORTS, netlist=TINY[:TINY.index("sky130_fd_sc_hd__inv_1")]))


def test_sta_infinite_or_missing_slack_is_refused():
    """What OpenSTA 3.1 printed for `sta::worst_slack_cmd max` on the unconstrained tiny design."""
    with pytest.raises(GosliceError, match=r"WNS is 1\.0000000150474662e\+30 \(no constrained path\); see x\.log"):
        orfs.sta_slack("WNS=1.0000000150474662e+30\n", "WNS", "tiny", "x.log")
    with pytest.raises(GosliceError, match=r"HOLD_WNS not printed"):
        orfs.sta_slack("WNS=1e-9\n", "HOLD_WNS", "tiny", "x.log")
    assert orfs.sta_slack("WNS=-2.5e-10\n", "WNS", "tiny", "x.log") == -2.5e-10


def test_sta_error_line_fails():
    o = "CHECK_SETUP_BEGIN\nCHECK_SETUP_END 1\nSTA_DONE\n"
    orfs.sta_checked(o, "tiny", "x.log")
    with pytest.raises(GosliceError, match=r"OpenSTA on tiny: Error: 1670 x\.spef line 15, syntax error; see x\.log"):
        orfs.sta_checked("Error: 1670 x.spef line 15, syntax error\n" + o, "tiny", "x.log")
    with pytest.raises(GosliceError, match=r"OpenSTA on tiny exited with code 1; see x\.log"):
        orfs.sta_checked(o, "tiny", "x.log", rc=1)
    with pytest.raises(GosliceError, match=r"OpenSTA on tiny did not finish"):
        orfs.sta_checked(o.replace("STA_DONE", ""), "tiny", "x.log")
    with pytest.raises(GosliceError, match=r"no check_setup result"):
        orfs.sta_checked("STA_DONE\n", "tiny", "x.log")
    with pytest.raises(GosliceError, match=r"check_setup: failed"):
        orfs.sta_checked(o.replace("END 1", "END 0"), "tiny", "x.log")


SLICE = """module sd (CLK, SE, SI, D, Q, SO);
  input CLK, SE, SI, D;
  output Q, SO;
  wire n1;
  goslice_sc_lv__sdff_1 f1 (.CLK(CLK), .D(D), .SE(SE), .SI(SI), .Q(n1));
  goslice_sc_lv__sdff_1 f2 (.CLK(%s), .D(n1), .SE(SE), .SI(n1), .Q(Q));
  assign SO = Q;
endmodule
"""
SPEF = """*SPEF "IEEE 1481-1998"
*DESIGN "sd"
*DATE "x"
*VENDOR "x"
*PROGRAM "x"
*VERSION "1"
*DESIGN_FLOW "x"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET n1 0.001
*CONN
*I f1:Q O
*I f2:D I
*I f2:SI I
*CAP
1 f1:Q 0.001
*END
"""


def _slice_res(tmp_path, clk="CLK", spef=True):
    """goslice.slice.sta's view of a routed slice (struct netlist, SPEF) for a two-flop design of our scan flops."""
    (tmp_path / "sd_struct.v").write_text(SLICE % clk)
    res = {"top": "sd", "gds": str(tmp_path / "sd.gds")}
    if spef:
        (tmp_path / "sd.spef").write_text(SPEF)
        res["spef"] = str(tmp_path / "sd.spef")
    return res


def test_slice_sta_times_a_clocked_design(tmp_path):
    r = slice_sta.sta(_slice_res(tmp_path), Corner("tt", 25, 1.8), tmp_path / "sta")
    assert 0 < r["period"] < 1e-9, r


def test_slice_sta_unclocked_flop_fails(tmp_path):
    """f2 clocked from the D port: an unclocked register, its D and SI pins unconstrained."""
    with pytest.raises(GosliceError, match=r"OpenSTA on sd at tt_025C_1v80: check_setup: .*unclocked.*"
                                           r"unconstrained endpoints.*see .*sta_tt_025C_1v80\.log"):
        slice_sta.sta(_slice_res(tmp_path, clk="D"), Corner("tt", 25, 1.8), tmp_path / "sta")


def test_slice_sta_missing_inputs_fail(tmp_path):
    with pytest.raises(GosliceError, match=r"no SPEF for sd"):
        slice_sta.sta(_slice_res(tmp_path, spef=False), Corner("tt", 25, 1.8), tmp_path / "sta")
    res = _slice_res(tmp_path)
    (tmp_path / "sd_struct.v").unlink()
    with pytest.raises(GosliceError, match=r"OpenSTA on sd at tt_025C_1v80: no input file .*sd_struct\.v"):
        slice_sta.sta(res, Corner("tt", 25, 1.8), tmp_path / "sta")


def test_block_liberty_read_fails_on_a_garbled_file(tmp_path):
    lib = block.FLOW_LIB
    assert block.liberty_read(lib, tmp_path) >= len(block.ROW_CELLS)
    cut = tmp_path / "cut.lib"
    text = lib.read_text()
    cut.write_text(text[:len(text) // 2])
    with pytest.raises(GosliceError, match=r"OpenSTA could not read cells of goslice_sc_lv from .*cut\.lib .*"
                                           r"see .*read_cut\.log"):
        block.liberty_read(cut, tmp_path)
    empty = tmp_path / "empty.lib"
    empty.write_text("library (empty) {\n}\n")
    with pytest.raises(GosliceError, match=r"empty\.lib \(exit code 0\)"):
        block.liberty_read(empty, tmp_path)


# ---- detailed-route violation count --------------------------------------------------------------------------------

def test_route_violations_last_count():
    log = "[INFO DRT-0195] Start 0th optimization iteration.\n    Number of violations = 37.\n" \
          "[INFO DRT-0195] Start 1st optimization iteration.\n    Number of violations = 0.\n"
    assert orfs.route_violations(log, "route.log") == 0
    assert orfs.route_violations(log.replace("= 0.", "= 4."), "route.log") == 4


def test_route_violations_without_count_fails(tmp_path):
    with pytest.raises(GosliceError, match=r"no 'Number of violations = N' line in /x/5_2_route\.log"):
        orfs.route_violations("[INFO DRT-0180] Post processing.\n", "/x/5_2_route.log")
    logs = tmp_path / "logs" / "sky130hd" / "tiny" / "base"
    with pytest.raises(GosliceError, match=r"no detailed-route log .*5_2_route\.log"):
        orfs.drt_violations(tmp_path, "tiny")
    logs.mkdir(parents=True)
    (logs / "5_2_route.log").write_text("detailed_route cut short\n")
    with pytest.raises(GosliceError, match=r"no 'Number of violations = N' line in .*5_2_route\.log"):
        orfs.drt_violations(tmp_path, "tiny")
    (logs / "5_2_route.log").write_text("    Number of violations = 2.\n    Number of violations = 1.\n")
    assert orfs.drt_violations(tmp_path, "tiny") == 1


# ---- XOR against the kit cells -------------------------------------------------------------------------------------

KIT_CELL = "sky130_fd_sc_hd__inv_1"


def _gds(path, cells):
    lib = gdstk.Library("x", unit=1e-6, precision=1e-9)
    for c in cells:
        lib.add(c, *c.dependencies(True))
    lib.write_gds(str(path))
    return path


@pytest.fixture(scope="module")
def kit_inv():
    return next(c for c in gdstk.read_gds(str(kit_gds())).cells if c.name == KIT_CELL)


def test_xor_intact_copy_found(tmp_path, kit_inv):
    ours = _gds(tmp_path / "ours.gds", [kit_inv.copy("goslice_sc_lv__fake", deep_copy=True)])
    assert KIT_CELL in kit_matches(ours, ["goslice_sc_lv__fake"])["goslice_sc_lv__fake"]


def test_xor_missing_kit_gds_fails(tmp_path, kit_inv):
    ours = _gds(tmp_path / "ours.gds", [kit_inv.copy("goslice_sc_lv__fake", deep_copy=True)])
    with pytest.raises(GosliceError, match=r"no kit GDS .*nokit\.gds"):
        kit_matches(ours, ["goslice_sc_lv__fake"], kit_path=tmp_path / "nokit.gds")


def test_xor_kit_gds_without_cells_fails(tmp_path, kit_inv):
    ours = _gds(tmp_path / "ours.gds", [kit_inv.copy("goslice_sc_lv__fake", deep_copy=True)])
    kit = _gds(tmp_path / "emptykit.gds", [gdstk.Cell("sky130_fd_sc_hd__empty")])
    with pytest.raises(GosliceError, match=r"no cell with shapes on diff, poly, li1, met1 in the kit GDS .*emptykit"):
        kit_matches(ours, ["goslice_sc_lv__fake"], kit_path=kit)


def test_xor_named_cell_missing_fails(tmp_path, kit_inv):
    kit = _gds(tmp_path / "kit.gds", [kit_inv])
    ours = _gds(tmp_path / "ours.gds", [kit_inv.copy("goslice_sc_lv__fake", deep_copy=True)])
    assert kit_matches(ours, ["goslice_sc_lv__fake"], kit_path=kit) == {"goslice_sc_lv__fake": [KIT_CELL]}
    with pytest.raises(GosliceError, match=r"goslice_sc_lv__inv_1 not in .*ours\.gds"):
        kit_matches(ours, ["goslice_sc_lv__fake", "goslice_sc_lv__inv_1"], kit_path=kit)
    with pytest.raises(GosliceError, match=r"no cell named"):
        kit_matches(ours, [], kit_path=kit)


def test_xor_unreadable_gds_fails(tmp_path, kit_inv):
    kit = _gds(tmp_path / "kit.gds", [kit_inv])
    ours = tmp_path / "ours.gds"
    ours.write_bytes(_gds(tmp_path / "whole.gds", [kit_inv.copy("goslice_sc_lv__fake", deep_copy=True)])
                     .read_bytes()[:100])
    with pytest.raises(GosliceError, match=r"cannot read library GDS .*ours\.gds"):
        kit_matches(ours, ["goslice_sc_lv__fake"], kit_path=kit)
    with pytest.raises(GosliceError, match=r"no library GDS .*none\.gds"):
        kit_matches(tmp_path / "none.gds", ["goslice_sc_lv__fake"], kit_path=kit)


# ---- the block's Icarus run ----------------------------------------------------------------------------------------

def test_block_sim_without_result_line_fails(tmp_path, monkeypatch):
    """The testbench stops ($stop: vvp -n exits 0) before it prints its result line."""
    line = re.search(r"^\s*\$display\(\"VECTORS=.*$", block.TB, re.M).group(0)
    monkeypatch.setattr(block, "TB", block.TB.replace(line, "    $stop;"))
    with pytest.raises(GosliceError, match=r"vvp printed 0 result line\(s\) of the 1 the testbench prints; "
                                           r"see .*tb_vvp\.log"):
        block.simulate(block.SRC, tmp_path)


def test_block_sim_vvp_exit_code_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(block, "TB", block.TB.replace("    #60;\n", "    #60; $fatal(1, \"stopped\");\n", 1))
    assert "$fatal" in block.TB
    with pytest.raises(GosliceError, match=r"vvp exited with code 1; see .*tb_vvp\.log"):
        block.simulate(block.SRC, tmp_path)


def test_block_sim_truncated_netlist_fails(tmp_path):
    v = block.SRC.read_text()
    cut = tmp_path / "block.v"
    cut.write_text(v[:len(v) // 2])
    with pytest.raises(GosliceError, match=r"iverilog failed; see .*tb_iverilog\.log"):
        block.simulate(cut, tmp_path / "sim")


def test_verilog_ports_reads_an_ansi_header_and_nothing_else(tmp_path):
    """The port order of a design's RTL (orfs.verilog_ports): buses from bit 0 up, ports without a direction take the
    previous one's; a header it cannot read, or a missing module, is an error."""
    from goslice import GosliceError, orfs
    v = tmp_path / "m.v"
    v.write_text("// x\nmodule m (input clk, input [2:1] a, b, output wire [0:1] y, output z);\nendmodule\n")
    assert orfs.verilog_ports(v, "m") == ["clk", "a[1]", "a[2]", "b[1]", "b[2]", "y[0]", "y[1]", "z"]
    v.write_text("module m (clk, a);\ninput clk;\nendmodule\n")
    with pytest.raises(GosliceError, match="cannot read port 'clk' of module m"):
        orfs.verilog_ports(v, "m")
    with pytest.raises(GosliceError, match="no ANSI header of module n"):
        orfs.verilog_ports(v, "n")
