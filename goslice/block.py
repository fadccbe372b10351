"""Test block: every row cell of goslice_sc_lv instantiated once or more (flow/block/block.v, a registered 4-bit
adder with a zero flag between kit dfxtp_1 flops), placed and routed by OpenROAD-flow-scripts (platform
sky130hd, our LEF/Liberty/GDS as ADDITIONAL_*, flow/block/config.mk), then signed off:
Magic drc(full) and the kit KLayout deck on the merged 6_final.gds, netgen LVS of the Magic extraction against
OpenROAD's `write_verilog -include_pwr_gnd` (kit SPICE + our cells' CIRCUITs), OpenSTA with views/*.lib.

    python -m goslice block [--jobs N] [--keep]        -> build/block/, result.json

build/block/: goslice_sc_lv.{gds,lef} (one generator run), platform/sky130hd (copy of the ORFS platform with the
kit GDS in place of the flow's own, TOOLS.md section 6), work/ (ORFS WORK_HOME), signoff/, sta/.
"""
import collections
import json
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from . import LIB, ROOT, GosliceError
from . import tools
from .tech import kit_path

OUT = ROOT / "build" / "block"
CFG = ROOT / "flow" / "block" / "config.mk"
TOP = "goslice_block"
KIT_GDS = "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
KIT_LIB = "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
ROW_CELLS = ("inv_1", "inv_2", "inv_4", "buf_2", "nand2_1", "nor2_1", "aoi21_1", "oai21_1", "xor2_1", "xnor2_1",
             "conb_1")
FILLS = ("fill_1", "fill_2")
# instances of our cells in flow/block/block.v; the final netlist must hold exactly these (none added by the
# resizer, none removed by synthesis)
EXPECTED = {"inv_1": 4, "inv_2": 4, "inv_4": 4, "buf_2": 4, "nand2_1": 5, "nor2_1": 2, "aoi21_1": 2, "oai21_1": 2,
            "xor2_1": 5, "xnor2_1": 5, "conb_1": 1}
KIT_VERILOG = "libs.ref/sky130_fd_sc_hd/verilog"
TB = """`timescale 1ns/1ps
module tb;
  reg clk = 0; reg [3:0] a, b; wire [3:0] s; wire cout, zero;
  goslice_block dut(.clk(clk), .a(a), .b(b), .s(s), .cout(cout), .zero(zero));
  always #50 clk = ~clk;
  integer i, j, bad = 0, n = 0;
  initial begin
    for (i = 0; i < 16; i = i + 1) for (j = 0; j < 16; j = j + 1) begin
      a = i; b = j;
      @(posedge clk); @(posedge clk); #10;
      n = n + 1;
      if ({cout, s} !== i + j || zero !== (((i + j) & 15) == 0)) begin
        bad = bad + 1; if (bad < 5) $display("MISMATCH %0d+%0d -> %b %b z%b", i, j, cout, s, zero); end
    end
    $display("VECTORS=%0d FAILS=%0d", n, bad); $finish;
  end
endmodule
"""


def flow_home():
    fh = os.environ.get("FLOW_HOME")
    if not fh or not (Path(fh) / "Makefile").exists():
        raise GosliceError("FLOW_HOME is not set to OpenROAD-flow-scripts/flow")
    return Path(fh)


def platform_copy(out):
    """cp -rL of the sky130hd platform (resolves the rcx_patterns.rules symlink) with the kit GDS."""
    dst = out / "platform" / "sky130hd"
    gds = dst / "gds" / "sky130_fd_sc_hd.gds"
    if not (gds.exists() and (dst / "rcx_patterns.rules").is_file()):
        if dst.exists():
            shutil.rmtree(dst)
        dst.parent.mkdir(parents=True, exist_ok=True)
        subprocess.run(["cp", "-rL", str(flow_home() / "platforms" / "sky130hd"), str(dst)], check=True)
        shutil.copyfile(kit_path(KIT_GDS), gds)
    return dst


def lib_views(out):
    from .slice.flow import _lib_views
    gds, lef, _ = _lib_views(out)
    views_lef = ROOT / "views" / f"{LIB}.lef"
    same = views_lef.exists() and views_lef.read_text() == lef.read_text()
    return gds, lef, same


def run_orfs(out, jobs, log=print):
    work = out / "work"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    cmd = ["make", "-C", str(flow_home()), f"DESIGN_CONFIG={CFG}", f"WORK_HOME={work}", f"NUM_CORES={jobs}",
           f"BLOCK_WORK={out}"]
    t = time.time()
    with open(out / "orfs.log", "w") as f:
        rc = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                            timeout=1800).returncode
    res = work / "results" / "sky130hd" / TOP / "base"
    if rc or not (res / "6_final.gds").exists():
        raise GosliceError(f"ORFS failed (rc {rc}); see {out / 'orfs.log'} and {work / 'logs'}")
    log(f"[block] ORFS done in {time.time() - t:.0f} s")
    return work, res, round(time.time() - t, 1)


def drt_violations(work):
    logs = sorted((work / "logs" / "sky130hd" / TOP / "base").glob("5_2_route.log"))
    txt = logs[0].read_text(errors="replace") if logs else ""
    m = re.findall(r"Number of violations = (\d+)", txt)
    return int(m[-1]) if m else None


def powered_netlist(res, out):
    pwr = out / f"{TOP}_pwr.v"
    tcl = out / "write_pwr.tcl"
    tcl.write_text(f"read_db {res / '6_final.odb'}\nwrite_verilog -include_pwr_gnd {pwr}\n")
    tools.run(["openroad", "-exit", "-no_init", "-no_splash", str(tcl)], out, "write_pwr.log")
    if not pwr.exists():
        raise GosliceError(f"no powered netlist; see {out / 'write_pwr.log'}")
    return pwr


def cell_counts(pwr_v):
    """{master: count} of the instances in the (powered) final netlist."""
    c = collections.Counter(re.findall(r"^\s*(\w+)\s+[\\\w\[\]\.$]+\s*\(", pwr_v.read_text(), re.M))
    c.pop("module", None)
    return dict(c)


def sta(res, out):
    """OpenSTA: every views/*.lib must read; the block is timed with the kit tt 1.8 V Liberty + ours at tt 1.8 V."""
    wd = out / "sta"
    wd.mkdir(parents=True, exist_ok=True)
    libs = sorted((ROOT / "views").glob(f"{LIB}__*.lib"))
    r = {"libs_read": {}, "timed_with": f"{LIB}__tt_025C_1v80.lib"}
    for lib in libs:
        (wd / "read.tcl").write_text(f"read_liberty {lib}\nputs CELLS=[llength [get_lib_cells */*]]\n")
        _, o = tools.run(["sta", "-no_init", "-exit", "read.tcl"], wd, f"read_{lib.stem}.log")
        m = re.search(r"CELLS=(\d+)", o)
        r["libs_read"][lib.name] = int(m.group(1)) if m and "Error" not in o else 0
    tcl = f"""read_liberty {kit_path(KIT_LIB)}
read_liberty {ROOT / 'views' / f'{LIB}__tt_025C_1v80.lib'}
read_verilog {res / '6_final.v'}
link_design {TOP}
read_sdc {res / '6_final.sdc'}
read_spef {res / '6_final.spef'}
report_checks -path_delay max -digits 3 -fields {{input_pin}}
report_checks -path_delay min -digits 3
puts "WNS=[sta::worst_slack_cmd max]"
puts "HOLD_WNS=[sta::worst_slack_cmd min]"
report_tns
report_check_types -max_slew -max_capacitance -violators
puts STA_DONE
"""
    (wd / "sta.tcl").write_text(tcl)
    _, o = tools.run(["sta", "-no_init", "-exit", "sta.tcl"], wd, "sta.log")
    if "STA_DONE" not in o:
        raise GosliceError(f"OpenSTA failed; see {wd / 'sta.log'}")
    f = lambda k: float(re.search(rf"^{k}=(\S+)", o, re.M).group(1)) * 1e9   # seconds -> ns
    r["wns_ns"] = round(f("WNS"), 3)
    r["hold_wns_ns"] = round(f("HOLD_WNS"), 3)
    m = re.search(r"tns\s+(?:max\s+)?(\S+)", o)
    r["tns"] = m.group(1) if m else None
    # cells of ours on the critical path
    path = o[:o.find("Startpoint", o.find("Startpoint") + 1)]         # the first (max) path
    r["path_cells"] = sorted(set(re.findall(r"\((goslice_sc_lv__\w+|sky130_fd_sc_hd__\w+)\)", path)))
    r["unconstrained_or_warnings"] = len(re.findall(r"^Warning", o, re.M))
    return r


def simulate(final_v, out):
    """Icarus: the routed netlist (6_final.v) with views/goslice_sc_lv.v and the kit Verilog models, all 256
    operand pairs against a + b and the zero flag. Returns (vectors, fails)."""
    wd = out / "sim"
    wd.mkdir(parents=True, exist_ok=True)
    (wd / "tb.v").write_text(TB)
    k = kit_path(KIT_VERILOG)
    rc, o = tools.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", "tb.vvp", "tb.v", str(final_v),
                       str(ROOT / "views" / f"{LIB}.v"), str(k / "primitives.v"), str(k / "sky130_fd_sc_hd.v")],
                      wd, "iverilog.log")
    if rc:
        raise GosliceError(f"iverilog failed; see {wd / 'iverilog.log'}")
    _, o = tools.run(["vvp", "-n", "tb.vvp"], wd, "vvp.log")
    m = re.search(r"VECTORS=(\d+) FAILS=(\d+)", o)
    if not m:
        raise GosliceError(f"simulation did not finish; see {wd / 'vvp.log'}")
    return int(m.group(1)), int(m.group(2))


def sign_off(gds, pwr, out, threads):
    from .slice.flow import lvs_verilog
    from .slice import netlist as netmod
    from .cellspec import all_cells
    wd = (out / "signoff").resolve()
    wd.mkdir(parents=True, exist_ok=True)
    r = {}
    t = time.time()
    r["magic"] = tools.magic_drc(gds, TOP, wd)
    r["klayout"] = tools.klayout_drc(gds, TOP, wd, threads=threads)
    net = tools.extract(gds, TOP, wd, rc=False)
    cells_ref = wd / "cells_ref.spice"
    cells_ref.write_text(netmod.spice_cells(sorted(all_cells())))
    r["lvs_ok"], r["lvs"] = lvs_verilog(net, TOP, pwr.resolve(), cells_ref, wd)
    r["signoff_s"] = round(time.time() - t, 1)
    return r


def build(jobs=None, log=print):
    t0 = time.time()
    jobs = jobs or os.cpu_count() or 2
    out = OUT
    out.mkdir(parents=True, exist_ok=True)
    tools.require("openroad", "yosys", "magic", "netgen", "klayout", "sta", "iverilog")
    gds, lef, lef_same = lib_views(out)
    platform_copy(out)
    log(f"[block] library views in {out} (LEF {'equal to' if lef_same else 'DIFFERS from'} views/{LIB}.lef); "
        f"ORFS with NUM_CORES={jobs} ...")
    work, res, orfs_s = run_orfs(out, jobs, log)
    r = {"top": TOP, "jobs": jobs, "orfs_s": orfs_s, "lef_equals_views": lef_same,
         "drt_violations": drt_violations(work)}
    pwr = powered_netlist(res, out)
    counts = cell_counts(pwr)
    r["cells"] = counts
    r["ours"] = {c: counts.get(f"{LIB}__{c}", 0) for c in ROW_CELLS + FILLS}
    r["missing"] = [c for c in ROW_CELLS if not r["ours"][c]]
    r["kit_fills"] = {k: v for k, v in counts.items() if "fill" in k and k.startswith("sky130")}
    r["taps"] = counts.get("sky130_fd_sc_hd__tapvpwrvgnd_1", 0)
    log(f"[block] our cells in the final netlist: {r['ours']}; taps {r['taps']}; "
        f"detailed-route violations {r['drt_violations']}")
    r["sim_vectors"], r["sim_fails"] = simulate(res / "6_final.v", out)
    log(f"[block] Icarus on 6_final.v: {r['sim_vectors']} vectors, {r['sim_fails']} failures")
    final_gds = res / "6_final.gds"
    r["gds"] = str(final_gds)
    r.update(sign_off(final_gds, pwr, out, min(jobs, 8)))
    log(f"[block] Magic drc(full) {r['magic'] or 'clean'}; KLayout {r['klayout'] or 'clean'}; LVS {r['lvs']}")
    r["sta"] = sta(res, out)
    log(f"[block] OpenSTA: libs read {r['sta']['libs_read']}; WNS {r['sta']['wns_ns']} ns, hold WNS "
        f"{r['sta']['hold_wns_ns']} ns")
    r["seconds"] = round(time.time() - t0, 1)
    r["ok"] = ok(r)
    (out / "result.json").write_text(json.dumps(r, indent=1, sort_keys=True))
    return r


def ok(r):
    return (not r["missing"] and all(r["ours"][c] == n for c, n in EXPECTED.items()) and r["sim_vectors"] == 256
            and r["sim_fails"] == 0 and r["drt_violations"] == 0 and not r["magic"] and not r["klayout"] and r["lvs_ok"]
            and all(r["sta"]["libs_read"].values()) and r["sta"]["wns_ns"] >= 0 and r["sta"]["hold_wns_ns"] >= 0)


def command(jobs=None, log=print):
    r = build(jobs=jobs, log=log)
    log(f"[block] {'CLEAN' if r['ok'] else 'FAILURES'} in {r['seconds']:.0f} s -> {OUT / 'result.json'}")
    return 0 if r["ok"] else 1
