"""Static timing of the routed slice with the project's Liberty and the routed nets' parasitics.

The parasitics are OpenRCX's (flow/slice/route.tcl: extract_parasitics with the sky130hd platform's
rcx_patterns.rules, written as <top>.spef next to the routed DEF). OpenSTA reads one Liberty file per corner
(views/goslice_sc_lv__<corner>.lib), the structural netlist and the SPEF; the clock is ideal at the CLK port with
the ramp of the ngspice period search (measure.EDGE), ports switch with the same ramp. The critical path is
the clock period minus OpenSTA's worst setup slack in functional mode (SE = 0 by case analysis; register to
register: the operand flops through the adder into the sum and carry flops, setup included; ports with zero
external delay).

    sta(res, corner, wd) -> {"period": s, "log": path of the OpenSTA log} ; None when the corner's Liberty lacks a cell of the slice

A missing input (Liberty, netlist, SPEF), an `Error` line, any finding of OpenSTA's check_setup (an unconstrained
endpoint, an unclocked flop, a port without delay, ...) or an infinite worst slack is a GosliceError naming the run and
its log (goslice.orfs.sta_checked, sta_slack).
"""
import re
from pathlib import Path

from .. import GosliceError, LIB, ROOT
from .. import liberty, orfs, tools
from .measure import EDGE


def sta(res, corner, wd):
    spef = res.get("spef")
    if not spef or not Path(spef).exists():
        raise GosliceError(f"no SPEF for {res['top']} (OpenRCX needs $FLOW_HOME/platforms/sky130hd/rcx_patterns.rules)")
    lib = liberty.lib_path(corner, ROOT / "views")
    struct = Path(res["gds"]).parent / f"{res['top']}_struct.v"
    what = f"{res['top']} at {corner.name}"
    orfs.sta_inputs(what, lib, struct, spef)
    have = set(liberty.cells(liberty.read(lib)))
    used = set(re.findall(rf"^\s*({LIB}__\w+)\s", struct.read_text(), re.M))
    if used - have:
        return None
    wd = Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    log = wd / f"sta_{corner.name}.log"
    sup = "lo" if corner.vdd < 1.0 else "hi"
    ramp = EDGE[sup] * 1e9          # ns (Liberty time unit)
    tcl = wd / f"sta_{corner.name}.tcl"
    tcl.write_text(f"""read_liberty {lib}
read_verilog {struct}
link_design {res['top']}
read_spef {spef}
set_case_analysis 0 [get_ports SE]
create_clock -name clk -period 1 [get_ports CLK]
set_clock_transition {ramp:g} [get_clocks clk]
set_input_transition {ramp:g} [delete_from_list [all_inputs] [get_ports CLK]]
set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports CLK]]
set_output_delay 0 -clock clk [all_outputs]
{orfs.CHECK_SETUP_TCL}report_checks -path_delay max -format full -digits 6
puts "WNS=[sta::worst_slack_cmd max]"
puts STA_DONE
""")
    rc, out = tools.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], wd, log.name, check=False)
    orfs.sta_checked(out, what, log, rc)
    wns = orfs.sta_slack(out, "WNS", what, log)         # s, at the 1 ns clock
    return {"period": 1e-9 - wns, "log": str(log)}
