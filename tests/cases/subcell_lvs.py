"""The two LVS-alone damages inside a subcell of a hierarchical sign-off (the slice in test_10, the block in test_11):
one nFET's W past or inside the netgen set-up's tolerance, and two ports swapped in a subckt line, each in a copy of
the layout netlist or of the cell references (damage.subckt_fet_w, damage.swap_subckt_ports), judged by
goslice.slice.flow.lvs_verilog."""
import re
from pathlib import Path

import damage
from goslice.slice import flow


def subcell_lvs_inputs(res):
    """(layout netlist, top, powered Verilog, cell references) of a hierarchical sign-off result, and the first of our
    cells in the layout netlist with an nFET of W 0.5 (its full name)."""
    from goslice.cellspec import all_cells
    net, top, pwr, ref = Path(res["extracted"]), res["top"], Path(res["pwr"]), Path(res["cells_ref"])
    text = net.read_text()
    name = next(c.full for _, c in sorted(all_cells().items())
                if re.search(rf"^\.subckt {c.full} .*?^X\S* .*nfet_01v8_lvt .*\bw=0\.5 .*?^\.ends", text, re.M | re.S))
    return net, top, pwr, ref, name


def subcell_w(res, tmp_path, where, w, ok):
    """One nFET of W 0.5 in one of our cells at W w, in the layout netlist or the cell references: the
    hierarchical LVS fails naming the cell and both values (ok False), or matches."""
    from goslice import tools
    net, top, pwr, ref, cell = subcell_lvs_inputs(res)
    assert tools.lvs_tolerances()["sky130_fd_pr__nfet_01v8_lvt"]["w"] == 0.01     # what 1.01 % is past
    bad = tmp_path / ("layout.spice" if where == "layout" else "cells_ref.spice")
    src = net if where == "layout" else ref
    bad.write_text(damage.subckt_fet_w(src.read_text(), cell, w))
    n2, r2 = (bad, ref) if where == "layout" else (net, bad)
    got, why = flow.lvs_verilog(n2, top, pwr, r2, tmp_path)
    if ok:
        assert (got, why) == (True, "match")
        return
    lay, rf = (w, 0.5) if where == "layout" else (0.5, w)
    assert not got and why.startswith(f"property errors in {cell}: ") and \
        f"w circuit1: {lay:g} circuit2: {rf:g} (delta=1.01%, cutoff=1%)" in why, why


def subcell_ports(res, tmp_path, where):
    """The first two signal ports of one of our cells swapped in its subckt line, in the layout netlist or in the
    cell references: the hierarchical LVS fails naming both ports and their places (tools.port_order; netgen alone
    matches the references' swap, as the Verilog connects pins by name, and reports the layout's swap only as nets
    that differ, as the netlist's own instance lines connect by its subckt line's order)."""
    from goslice import cellspec
    net, top, pwr, ref, cell = subcell_lvs_inputs(res)
    c = cellspec.get(cell.split("__", 1)[1])
    a, b = [p for p in c.ports if p not in ("VGND", "VNB", "VPB", "VPWR")][:2]
    bad = tmp_path / ("layout.spice" if where == "layout" else "cells_ref.spice")
    src = net if where == "layout" else ref
    bad.write_text(damage.swap_subckt_ports(src.read_text(), cell, a, b))
    n2, r2 = (bad, ref) if where == "layout" else (net, bad)
    got, why = flow.lvs_verilog(n2, top, pwr, r2, tmp_path)
    ia, ib = c.ports.index(a) + 1, c.ports.index(b) + 1
    assert not got and why.startswith(f"port order of the {where} {cell}: ") and \
        f"{b} at {ia} (registry {ib})" in why and f"{a} at {ib} (registry {ia})" in why, why


def top_ports(res, tmp_path, swap):
    """An ORFS design's sign-off (goslice.orfs.sign_off with its RTL's port order): the extracted layout's top lists
    the RTL's ports, then the platform's supplies; two of them swapped in a copy of the layout netlist's top subckt line: netgen alone
    (flow.lvs_verilog) matches, orfs.lvs_design fails naming both ports and their places (swap None: the intact
    netlist matches)."""
    from goslice import orfs, tools
    net, top, pwr, ref, ports = (Path(res["extracted"]), res["top"], Path(res["pwr"]), Path(res["cells_ref"]),
                                 res["top_ports"])
    assert tools.subckt(net, top)[0] == ports
    if swap is None:
        assert orfs.lvs_design(net, top, pwr, ref, tmp_path, ports) == (True, "match")
        return
    a, b = swap
    bad = tmp_path / "layout_swapped.spice"
    bad.write_text(damage.swap_subckt_ports(net.read_text(), top, a, b))
    assert flow.lvs_verilog(bad, top, pwr, ref, tmp_path) == (True, "match")
    ok, why = orfs.lvs_design(bad, top, pwr, ref, tmp_path, ports)
    ia, ib = ports.index(a) + 1, ports.index(b) + 1
    assert not ok and why.startswith(f"port order of the layout {top}: ") and \
        f"{b} at {ia} (registry {ib})" in why and f"{a} at {ib} (registry {ia})" in why, why
