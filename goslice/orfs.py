"""Shared OpenROAD-flow-scripts machinery (platform sky130hd from $FLOW_HOME) for designs on goslice_sc_lv plus
sky130_fd_sc_hd: the test block (goslice/block.py, flow/block/) and the slice through Yosys + ORFS
(goslice/slice/orfs.py, flow/slice_orfs/).

A design's config.mk reads GOSLICE_WORK (its build folder, set by run_orfs), which holds: goslice_sc_lv.{gds,lef}
(one generator run, lib_views), cells.mk (cells_mk: our cells DONT_USE, fill cells) and platform/sky130hd (a copy of
the ORFS platform with the kit GDS in place of the flow's own, TOOLS.md section 6). After the flow: the powered
netlist (write_verilog -include_pwr_gnd), sign-off of the merged 6_final.gds (Magic drc(full), the kit KLayout deck,
Magic extraction + netgen LVS against the powered netlist with the kit SPICE and our CIRCUITs) and OpenSTA.
"""
import collections
import re
import shutil
import subprocess
import time
from pathlib import Path

from . import LIB, ROOT, GosliceError
from . import tech, tools
from .cellspec import all_cells
from .tech import kit_path

KIT_GDS = "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
KIT_LIB = "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_VERILOG = "libs.ref/sky130_fd_sc_hd/verilog"
ROW_CELLS = tuple(n for n, c in all_cells().items() if c.fets)
FILLS = tuple(n for n, c in all_cells().items() if not c.fets and not c.outputs)
KIT_FILLS = ("sky130_fd_sc_hd__fill_4", "sky130_fd_sc_hd__fill_8")    # wider gaps than our fill_1/fill_2
FLOW_LIB = ROOT / "views" / f"{LIB}__tt_025C_1v80.lib"                # ADDITIONAL_LIBS in the config.mk files


def cells_mk(out, note="goslice/orfs.py"):
    """Make fragment included by a design's config.mk: our cells DONT_USE (only where instantiated), fill cells."""
    ours = " ".join(f"{LIB}__{c}" for c in ROW_CELLS + FILLS)
    fills = " ".join([f"{LIB}__{c}" for c in FILLS] + list(KIT_FILLS))
    path = Path(out) / "cells.mk"
    path.write_text(f"# written by {note} from the cell registry\nexport DONT_USE_CELLS += {ours}\n"
                    f"export FILL_CELLS = {fills}\n")
    return path


def flow_home():
    fh = tech.flow_home()
    if not (fh / "Makefile").exists():
        raise GosliceError(f"FLOW_HOME={fh} holds no Makefile (set it to OpenROAD-flow-scripts' flow/ folder)")
    return fh


def platform_copy(out):
    """cp -rL of the sky130hd platform (resolves the rcx_patterns.rules symlink) with the kit GDS."""
    dst = Path(out) / "platform" / "sky130hd"
    gds = dst / "gds" / "sky130_fd_sc_hd.gds"
    if not (gds.exists() and (dst / "rcx_patterns.rules").is_file()):
        if dst.exists():
            shutil.rmtree(dst)
        dst.parent.mkdir(parents=True, exist_ok=True)
        subprocess.run(["cp", "-rL", str(flow_home() / "platforms" / "sky130hd"), str(dst)], check=True)
        shutil.copyfile(kit_path(KIT_GDS), gds)
    return dst


def lib_views(out):
    """Our GDS + LEF from one generator run into out; also whether that LEF equals views/goslice_sc_lv.lef."""
    from .slice.flow import _lib_views
    gds, lef, _ = _lib_views(out)
    views_lef = ROOT / "views" / f"{LIB}.lef"
    same = views_lef.exists() and views_lef.read_text() == lef.read_text()
    return gds, lef, same


def prepare(out, note):
    """Everything a design's config.mk reads from GOSLICE_WORK: library views, cells.mk, platform copy."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    cells_mk(out, note)
    gds, lef, same = lib_views(out)
    platform_copy(out)
    return gds, lef, same


def run_orfs(out, cfg, top, jobs, tag="orfs", log=print, extra=()):
    """make -C $FLOW_HOME with DESIGN_CONFIG=cfg, WORK_HOME=out/work, GOSLICE_WORK=out. Returns (work, results
    folder, seconds)."""
    work = Path(out) / "work"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    cmd = ["make", "-C", str(flow_home()), f"DESIGN_CONFIG={cfg}", f"WORK_HOME={work}", f"NUM_CORES={jobs}",
           f"GOSLICE_WORK={out}", *extra]
    t = time.time()
    # the flow's work is bounded by counts (DETAILED_ROUTE_END_ITERATION in the config.mk files); the timeout is only
    # a hang guard (tools.Hang)
    rc, _ = tools.run(cmd, out, "orfs.log", timeout=3600, check=False)
    res = work / "results" / "sky130hd" / top / "base"
    if rc or not (res / "6_final.gds").exists():
        raise GosliceError(f"ORFS failed (rc {rc}); see {Path(out) / 'orfs.log'} and {work / 'logs'}")
    log(f"[{tag}] ORFS done in {time.time() - t:.0f} s")
    return work, res, round(time.time() - t, 1)


def route_violations(text, where):
    """The last `Number of violations = N` of a detailed-route log text (the router prints one per iteration);
    a text without that line is an error naming `where` (the log), never a count."""
    m = re.findall(r"Number of violations = (\d+)", text)
    if not m:
        raise GosliceError(f"no 'Number of violations = N' line in {where}: the detailed route did not report a count")
    return int(m[-1])


def drt_violations(work, top):
    """Detailed-route violations of an ORFS run: route_violations of logs/sky130hd/<top>/base/5_2_route.log."""
    log = Path(work) / "logs" / "sky130hd" / top / "base" / "5_2_route.log"
    if not log.is_file():
        raise GosliceError(f"no detailed-route log {log}")
    return route_violations(log.read_text(errors="replace"), log)


def powered_netlist(res, out, top):
    pwr = Path(out) / f"{top}_pwr.v"
    tcl = Path(out) / "write_pwr.tcl"
    tcl.write_text(f"read_db {Path(res) / '6_final.odb'}\nwrite_verilog -include_pwr_gnd {pwr}\n")
    tools.run(["openroad", "-exit", "-no_init", "-no_splash", str(tcl)], out, "write_pwr.log")
    if not pwr.exists():
        raise GosliceError(f"no powered netlist; see {Path(out) / 'write_pwr.log'}")
    return pwr


def cell_counts(pwr_v):
    """{master: count} of the instances in the (powered) final netlist."""
    c = collections.Counter(re.findall(r"^\s*(\w+)\s+[\\\w\[\]\.$]+\s*\(", Path(pwr_v).read_text(), re.M))
    c.pop("module", None)
    return dict(c)


def verilog_ports(path, module):
    """The ports of `module` in an ANSI-style Verilog header (`module m (input clk, input [3:0] a, output y);`), in
    their order, buses expanded from bit 0 up (a[0] a[1] ...). A header this cannot read is an error."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", Path(path).read_text(), flags=re.S)
    m = re.search(rf"\bmodule\s+{re.escape(module)}\s*\((.*?)\)\s*;", text, re.S)
    if not m:
        raise GosliceError(f"{path}: no ANSI header of module {module}")
    out, width = [], None
    for item in (x.strip() for x in m.group(1).split(",")):
        d = re.fullmatch(r"(?:(input|output|inout)\s+)?(?:(?:wire|reg|logic)\s+)?(?:\[(\d+):(\d+)\]\s*)?(\w+)", item)
        if not d or (d.group(1) is None and width is None and not out):
            raise GosliceError(f"{path}: cannot read port '{item}' of module {module}")
        if d.group(1):
            width = (int(d.group(2)), int(d.group(3))) if d.group(2) else None
        name = d.group(4)
        if width:
            lo, hi = min(width), max(width)
            out += [f"{name}[{k}]" for k in range(lo, hi + 1)]
        else:
            out.append(name)
    return out


def supply_ports():
    """The top-level supply nets ORFS's sky130hd platform gives a design (PWR_NETS_VOLTAGES, then
    GND_NETS_VOLTAGES, from $FLOW_HOME/platforms/sky130hd/config.mk), in that order: what follows the RTL's ports."""
    cfg = Path(tech.flow_home()) / "platforms" / "sky130hd" / "config.mk"
    text = cfg.read_text() if cfg.is_file() else ""
    out = []
    for key in ("PWR_NETS_VOLTAGES", "GND_NETS_VOLTAGES"):
        m = re.search(rf"^export\s+{key}\s*\??=\s*(.+)$", text, re.M)
        if not m:
            raise GosliceError(f"{cfg}: no {key}")
        out += m.group(1).split()[0::2]
    return out


def lvs_design(net, top, pwr, cells_ref, wd, ports=None):
    """LVS of an ORFS design: the extracted layout against the powered netlist (slice.flow.lvs_verilog), and with
    `ports` the layout's top subckt line against that order (tools.port_order; its finding first)."""
    from .slice.flow import lvs_verilog
    ok, why = lvs_verilog(net, top, pwr, cells_ref, wd)
    if ports is not None:
        ok2, why2 = tools.port_order(net, top, None, top, ports)
        if not ok2:
            return False, why2 + ("" if ok else f"; netgen: {why}")
    return ok, why


def sign_off(gds, top, pwr, wd, threads, rc=False, ports=None):
    """Magic drc(full), kit KLayout deck, Magic extraction + netgen LVS against the powered netlist (lvs_design).
    rc=True: the R+C netlist for the simulations from the same Magic process (tools.extract_both; cached for
    tools.extract). ports (the design's port order: its RTL's, verilog_ports, then supply_ports): the sign-off runs on
    a copy of the GDS whose top pin texts are in that order and our cells' in their registry order
    (slice.flow.order_labels; ORFS's KLayout merge writes texts layer by layer), returned as r["gds"], and the
    layout's top is held to it."""
    from .slice.flow import order_labels
    from .slice import netlist as netmod
    wd = Path(wd).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    r = {}
    if ports is not None:
        copy = wd / f"{top}.gds"
        shutil.copyfile(gds, copy)
        order_labels(copy, {**{c.full: c.ports for c in all_cells().values()}, top: ports})
        gds = r["gds"] = str(copy)
    t = time.time()
    r["magic"] = tools.magic_drc(gds, top, wd)
    r["klayout"] = tools.klayout_drc(gds, top, wd, threads=threads)
    net = tools.extract_both(gds, top, wd)[0] if rc else tools.extract(gds, top, wd, rc=False)
    cells_ref = wd / "cells_ref.spice"
    cells_ref.write_text(netmod.spice_cells(sorted(all_cells())))
    r["lvs_ok"], r["lvs"] = lvs_design(net, top, Path(pwr).resolve(), cells_ref, wd, ports)
    # the LVS inputs, for the tests that damage copies of them
    r["top"], r["extracted"], r["pwr"], r["cells_ref"] = top, str(net), str(Path(pwr).resolve()), str(cells_ref)
    r["top_ports"] = ports
    r["signoff_s"] = round(time.time() - t, 1)
    return r


# OpenSTA's check_setup (all its checks: ports without input/output delay, unclocked register pins, unconstrained
# endpoints, combinational loops, multiple clocks on a pin, generated clocks) between two markers; it returns 1 when it
# found nothing and prints one "Warning: There are N ..." line (then the pins) per finding
CHECK_SETUP_TCL = """puts CHECK_SETUP_BEGIN
puts "CHECK_SETUP_END [check_setup -verbose]"
"""
INF_SLACK = 1e29        # s: OpenSTA's worst slack is 1e30 (its infinity) when no path is constrained


def sta_inputs(what, *paths):
    """Every input file of an OpenSTA run must exist: else an error naming the run and the file."""
    for f in paths:
        if not Path(f).is_file():
            raise GosliceError(f"OpenSTA on {what}: no input file {f}")


def sta_checked(o, what, log, rc=0):
    """The log text o and exit code rc of an OpenSTA run with CHECK_SETUP_TCL that ends with `puts STA_DONE`: an
    `Error` line, an exit code other than 0, no STA_DONE, a missing or failed check_setup (unconstrained endpoints,
    unclocked registers, ports without delays, ...) is an error naming the run and the log."""
    err = re.search(r"^Error\b.*$", o, re.M)
    if err:
        raise GosliceError(f"OpenSTA on {what}: {err.group(0).strip()}; see {log}")
    if rc:
        raise GosliceError(f"OpenSTA on {what} exited with code {rc}; see {log}")
    if not re.search(r"^STA_DONE$", o, re.M):
        raise GosliceError(f"OpenSTA on {what} did not finish; see {log}")
    m = re.search(r"^CHECK_SETUP_BEGIN$(.*?)^CHECK_SETUP_END (\S+)$", o, re.M | re.S)
    if not m:
        raise GosliceError(f"OpenSTA on {what}: no check_setup result in {log}")
    found = re.findall(r"^Warning: (There .*?)\.?$", m.group(1), re.M)
    if m.group(2) != "1" or found:
        raise GosliceError(f"OpenSTA on {what}: check_setup: {'; '.join(found) or 'failed'}; see {log}")


def sta_slack(o, key, what, log):
    """The number printed as `key=<worst slack in s>` by OpenSTA: a missing, unreadable or infinite value (nothing
    constrained) is an error naming the run and the log."""
    m = re.search(rf"^{key}=(\S+)$", o, re.M)
    try:
        v = float(m.group(1)) if m else None
    except ValueError:
        v = None
    if v is None or not abs(v) < INF_SLACK:
        raise GosliceError(f"OpenSTA on {what}: {key} {'is ' + m.group(1) if m else 'not printed'} (no constrained "
                           f"path); see {log}")
    return v


def path_cells(report):
    """The cell types (ours and the kit's) on the first path of an OpenSTA path report."""
    first = report[:report.find("Startpoint", report.find("Startpoint") + 1)] if "Startpoint" in report else ""
    return sorted(set(re.findall(r"\((goslice_sc_lv__\w+|sky130_fd_sc_hd__\w+)\)", first)))


def sta(res, wd, top, libs, sdc=None, spef=True, name="sta"):
    """OpenSTA on 6_final.v (+ SPEF) with the given Liberty files: worst setup/hold slack (ns), TNS, the cells on the
    worst setup path, the same three for register-to-register paths alone ("reg2reg"; None without such a path), the
    warnings and the text of the reports.
    A missing input, an `Error` line, any check_setup finding (an unconstrained endpoint among them) or an
    infinite worst slack is a GosliceError naming the design and the log."""
    wd = Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    res = Path(res).resolve()
    sdc = Path(sdc).resolve() if sdc else res / "6_final.sdc"
    libs = [Path(l).resolve() for l in libs]
    log = wd / f"{name}.log"
    sta_inputs(top, res / "6_final.v", sdc, *([res / "6_final.spef"] if spef else []), *libs)
    if not libs:
        raise GosliceError(f"OpenSTA on {top}: no Liberty file given")
    tcl = "".join(f"read_liberty {l}\n" for l in libs) + f"""read_verilog {res / '6_final.v'}
link_design {top}
read_sdc {sdc}
{f"read_spef {res / '6_final.spef'}" if spef else ""}
{CHECK_SETUP_TCL}report_checks -path_delay max -digits 3 -fields {{input_pin}}
report_checks -path_delay min -digits 3
puts "WNS=[sta::worst_slack_cmd max]"
puts "HOLD_WNS=[sta::worst_slack_cmd min]"
foreach {{key delay}} {{REG2REG_WNS max REG2REG_HOLD_WNS min}} {{
  set p [find_timing_paths -from [all_registers -clock_pins] -to [all_registers -data_pins] -path_delay $delay]
  puts "$key=[expr {{[llength $p] ? [[lindex $p 0] slack] : "none"}}]"
}}
puts REG2REG_BEGIN
report_checks -from [all_registers -clock_pins] -to [all_registers -data_pins] -path_delay max -digits 3
puts REG2REG_END
report_tns
report_check_types -max_slew -max_capacitance -violators
puts STA_DONE
"""
    (wd / f"{name}.tcl").write_text(tcl)
    rc, o = tools.run(["sta", "-no_init", "-exit", f"{name}.tcl"], wd, log.name, check=False)
    sta_checked(o, top, log, rc)
    r = {"wns_ns": round(sta_slack(o, "WNS", top, log) * 1e9, 3),
         "hold_wns_ns": round(sta_slack(o, "HOLD_WNS", top, log) * 1e9, 3)}
    if re.search(r"^REG2REG_WNS=none$", o, re.M):
        r["reg2reg"] = None             # no register-to-register path in the design
    else:
        rp = re.search(r"^REG2REG_BEGIN$(.*?)^REG2REG_END$", o, re.M | re.S)
        r["reg2reg"] = {"wns_ns": round(sta_slack(o, "REG2REG_WNS", top, log) * 1e9, 3),
                        "hold_wns_ns": round(sta_slack(o, "REG2REG_HOLD_WNS", top, log) * 1e9, 3),
                        "path_cells": path_cells(rp.group(1) if rp else "")}
    m = re.search(r"^tns\s+(?:max\s+)?(\S+)$", o, re.M)
    if not m:
        raise GosliceError(f"OpenSTA on {top}: no report_tns line; see {log}")
    r["tns"] = m.group(1)
    r["path_cells"] = path_cells(o)                     # the first report: the worst setup path
    r["warnings"] = re.findall(r"^Warning.*$", o, re.M)
    r["text"] = o
    return r


def icarus(tb_text, netlists, wd, name="tb", results=None, count=1):
    """Icarus with views/goslice_sc_lv.v and the kit's functional Verilog models; returns vvp's stdout. iverilog or
    vvp exiting with an error, or (results: a regex of the testbench's result lines) vvp printing fewer than `count`
    result lines, is a GosliceError naming the log."""
    wd = Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    (wd / f"{name}.v").write_text(tb_text)
    k = kit_path(KIT_VERILOG)
    rc, _ = tools.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", f"{name}.vvp", f"{name}.v",
                       *map(str, netlists), str(ROOT / "views" / f"{LIB}.v"), str(k / "primitives.v"),
                       str(k / "sky130_fd_sc_hd.v")], wd, f"{name}_iverilog.log", check=False)
    if rc:
        raise GosliceError(f"iverilog failed; see {wd / (name + '_iverilog.log')}")
    _, o = tools.run(["vvp", "-n", f"{name}.vvp"], wd, f"{name}_vvp.log")       # an exit code other than 0 raises
    if results is not None:
        n = len(re.findall(results, o, re.M))
        if n < count:
            raise GosliceError(f"vvp printed {n} result line(s) of the {count} the testbench prints; "
                               f"see {wd / (name + '_vvp.log')}")
    return o
