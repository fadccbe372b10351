"""Test block: every row cell of goslice_sc_lv instantiated once or more (flow/block/block.v, a registered 4-bit
adder with a zero flag between our flip-flops: every flop of the library, scan chain and data enable driven from
the block's inputs), placed and routed by OpenROAD-flow-scripts (platform
sky130hd, our LEF/Liberty/GDS as ADDITIONAL_*, flow/block/config.mk), then signed off:
Magic drc(full) and the kit KLayout deck on the merged 6_final.gds, netgen LVS of the Magic extraction against
OpenROAD's `write_verilog -include_pwr_gnd` (kit SPICE + our cells' CIRCUITs), OpenSTA with views/*.lib.

    python -m goslice block [--jobs N] [--keep]        -> build/block/, result.json

The cell lists come from the registry (goslice.cellspec): row cells are the cells with transistors, fills those
without; the instance counts expected in the routed netlist are those of block.v (read by Yosys). Our cells are
DONT_USE for the flow (only where instantiated): build/block/cells.mk, written here, is included by config.mk.
Every row cell must be in views/goslice_sc_lv__tt_025C_1v80.lib (ORFS's Yosys takes the cells from ADDITIONAL_LIBS,
OpenROAD and OpenSTA time with it); a missing one stops the run before ORFS with the list.

build/block/: goslice_sc_lv.{gds,lef} (one generator run), cells.mk, platform/sky130hd (copy of the ORFS platform with the
kit GDS in place of the flow's own, TOOLS.md section 6), work/ (ORFS WORK_HOME), signoff/, sta/.
"""
import json
import os
import re
import subprocess
import time
from pathlib import Path

from . import LIB, ROOT, GosliceError
from . import orfs, tools
from .build import BUILD
from .cellspec import all_cells
from .orfs import FILLS, FLOW_LIB, KIT_LIB, ROW_CELLS, cell_counts, flow_home, platform_copy, lib_views  # noqa: F401

OUT = BUILD / "block"
CFG = ROOT / "flow" / "block" / "config.mk"
TOP = "goslice_block"
SRC = ROOT / "flow" / "block" / "block.v"
FLOPS = tuple(n for n, c in all_cells().items() if c.sequential)
RESULT = r"^VECTORS=(\d+) FAILS=(\d+) NORMAL=(\d+) HOLD=(\d+) SHIFT=(\d+)$"     # the one result line of TB
TB = """`timescale 1ns/1ps
// Every cycle checks the registered sum, the zero flag and the scan output against a reference model that loads
// each operand register by its flop type (block.v): sedff (qa[0..2]): se ? chain : de ? D : hold; sdff (qa[3],
// qb[0]): se ? chain : D; edff (qb[1..3]): de ? D : hold; outputs in dff (one more cycle).
module tb;
  reg clk = 0, se = 0, si = 0, de = 1; reg [3:0] a = 0, b = 0;
  wire [3:0] s; wire cout, zero, so;
  goslice_block dut(.clk(clk), .se(se), .si(si), .de(de), .a(a), .b(b), .s(s), .cout(cout), .zero(zero), .so(so));
  reg [3:0] ra, rb; reg [4:0] esum; reg ez;
  integer i, j, k, seed = 7, bad = 0, n = 0, nrm = 0, hold = 0, shift = 0;
  always @(posedge clk) begin
    esum <= ra + rb; ez <= ((ra + rb) & 15) == 0;
    if (se) begin ra <= {ra[2:0], si}; rb[0] <= ra[3]; end
    else begin
      ra[3] <= a[3]; rb[0] <= b[0];
      if (de) ra[2:0] <= a[2:0];
    end
    if (de) rb[3:1] <= b[3:1];
  end
  // one cycle: inputs applied after the falling edge, outputs checked just before the next falling edge
  task cycle(input xse, input xsi, input xde, input [3:0] xa, input [3:0] xb);
    begin
      se = xse; si = xsi; de = xde; a = xa; b = xb;
      @(posedge clk); #40;
      if (^{esum, ez, rb[0]} !== 1'bx) begin
        n = n + 1;
        if ({cout, s} !== esum || zero !== ez || so !== rb[0]) begin
          bad = bad + 1;
          if (bad < 5) $display("MISMATCH t=%0t se%b de%b: got %b %b z%b so%b, want %b z%b so%b", $time, xse, xde,
                                cout, s, zero, so, esum, ez, rb[0]);
        end
      end
      if (xse) shift = shift + 1; else if (!xde) hold = hold + 1; else nrm = nrm + 1;
      #10;
    end
  endtask
  always #50 clk = ~clk;
  initial begin
    #60;
    for (i = 0; i < 16; i = i + 1) for (j = 0; j < 16; j = j + 1) cycle(0, 0, 1, i, j);
    for (k = 0; k < 192; k = k + 1) cycle($random(seed) % 4 == 0, $random(seed), $random(seed) % 3 != 0,
                                          $random(seed), $random(seed));
    for (k = 0; k < 12; k = k + 1) cycle(1, k % 3 == 0, k % 2, 4'h5, 4'ha);      // pure shift, de both ways
    cycle(0, 0, 1, 0, 0); cycle(0, 0, 1, 0, 0);
    $display("VECTORS=%0d FAILS=%0d NORMAL=%0d HOLD=%0d SHIFT=%0d", n, bad, nrm, hold, shift); $finish;
  end
endmodule
"""


def source_counts(src=SRC):
    """{short cell name: instances} of our cells in block.v, elaborated by Yosys (generate loops included). The
    routed netlist must hold exactly these: none added by the resizer, none removed by synthesis."""
    import tempfile
    with tempfile.TemporaryDirectory() as d:
        js = Path(d) / "stat.json"
        p = subprocess.run(["yosys", "-q", "-p", f"read_verilog -lib {ROOT / 'views' / f'{LIB}.v'}; read_verilog {src}; "
                            f"hierarchy -check -top {TOP}; tee -q -o {js} stat -json"],
                           capture_output=True, text=True)
        if p.returncode or not js.exists():
            raise GosliceError(f"yosys could not elaborate {src}: {(p.stderr or p.stdout).strip()[-400:]}")
        d = json.loads(js.read_text())
    mods = d["modules"]
    top = mods.get(f"\\{TOP}") or mods[TOP]
    return {k.lstrip("\\").split("__", 1)[1]: v for k, v in top["num_cells_by_type"].items()
            if k.lstrip("\\").startswith(LIB + "__")}


def liberty_cells(lib):
    """Short names of our cells defined in a Liberty file."""
    return set(re.findall(rf'^\s*cell\s*\(\s*"?{LIB}__(\w+?)"?\s*\)', Path(lib).read_text(), re.M))


def missing_liberty(lib=FLOW_LIB):
    return [c for c in ROW_CELLS if c not in liberty_cells(lib)]


def cells_mk(out):
    return orfs.cells_mk(out, "goslice/block.py")


def sta(res, out):
    """OpenSTA: every views/*.lib must read (a file OpenSTA cannot read, or one without our cells, is an error); the
    block is timed with the kit tt 1.8 V Liberty + ours at tt 1.8 V (orfs.sta)."""
    wd = out / "sta"
    wd.mkdir(parents=True, exist_ok=True)
    libs = sorted((ROOT / "views").glob(f"{LIB}__*.lib"))
    if not libs:
        raise GosliceError(f"no {LIB}__*.lib in {ROOT / 'views'}")
    r = {"libs_read": {}, "timed_with": f"{LIB}__tt_025C_1v80.lib"}
    for lib in libs:
        r["libs_read"][lib.name] = liberty_read(lib, wd)
    s = orfs.sta(res, wd, TOP, [orfs.kit_path(KIT_LIB), FLOW_LIB])
    s.pop("text")
    r.update(s)
    return r


def liberty_read(lib, wd):
    """Number of our cells OpenSTA reads from the Liberty file lib; an error (naming the file and the log) when
    OpenSTA fails on it, prints an `Error` line or finds none of our cells in it."""
    wd = Path(wd)
    log = wd / f"read_{Path(lib).stem}.log"
    (wd / "read.tcl").write_text(f"read_liberty {Path(lib).resolve()}\nputs CELLS=[llength [get_lib_cells */{LIB}__*]]\n")
    rc, o = tools.run(["sta", "-no_init", "-exit", "read.tcl"], wd, log.name, check=False)
    m = re.search(r"^CELLS=(\d+)$", o, re.M)
    if rc or not m or re.search(r"^Error\b", o, re.M) or not int(m.group(1)):
        raise GosliceError(f"OpenSTA could not read cells of {LIB} from {lib} (exit code {rc}); see {log}")
    return int(m.group(1))


def simulate(final_v, out):
    """Icarus: a netlist of the block (block.v itself or the routed 6_final.v) with views/goslice_sc_lv.v and the
    kit Verilog models against the testbench TB: all 256 operand pairs, then random scan/enable/data cycles and a
    pure scan shift. Returns {vectors, fails, normal, hold, shift} (checked cycles, mismatches, cycles per mode)."""
    o = orfs.icarus(TB, [final_v], out, results=RESULT, count=1)
    m = re.search(RESULT, o, re.M)
    if not m:
        raise GosliceError(f"simulation did not finish; see {out / 'tb_vvp.log'}")
    return dict(zip(("vectors", "fails", "normal", "hold", "shift"), map(int, m.groups())))


def sim_ok(sim):
    """Every mode exercised (the 256 pairs, enable holds, scan shifts) and every cycle checked."""
    return (sim["fails"] == 0 and sim["normal"] >= 256 and sim["hold"] > 0 and sim["shift"] > 0
            and sim["vectors"] == sim["normal"] + sim["hold"] + sim["shift"])


def build(jobs=None, log=print):
    t0 = time.time()
    jobs = jobs or os.cpu_count() or 2
    out = OUT
    out.mkdir(parents=True, exist_ok=True)
    tools.require("openroad", "yosys", "magic", "netgen", "klayout", "sta", "iverilog")
    expected = source_counts()
    missing = missing_liberty()
    if missing:
        raise GosliceError(f"{FLOW_LIB.relative_to(ROOT)} has no Liberty cell for {', '.join(missing)}: ORFS's Yosys "
                           f"takes the instantiated cells from ADDITIONAL_LIBS (else `Module ... is not part of the "
                           f"design`), and OpenROAD (CTS clock sinks, timing repair) and OpenSTA need their pins and "
                           f"timing (ff groups, clock pins, setup/hold and clock-to-Q arcs); the sequential "
                           f"characterization must add them first")
    gds, lef, lef_same = orfs.prepare(out, "goslice/block.py")
    log(f"[block] library views in {out} (LEF {'equal to' if lef_same else 'DIFFERS from'} views/{LIB}.lef); "
        f"ORFS with NUM_CORES={jobs} ...")
    work, res, orfs_s = orfs.run_orfs(out, CFG, TOP, jobs, tag="block", log=log)
    r = {"top": TOP, "jobs": jobs, "orfs_s": orfs_s, "lef_equals_views": lef_same, "expected": expected,
         "drt_violations": orfs.drt_violations(work, TOP)}
    pwr = orfs.powered_netlist(res, out, TOP)
    counts = cell_counts(pwr)
    r["cells"] = counts
    r["ours"] = {c: counts.get(f"{LIB}__{c}", 0) for c in ROW_CELLS + FILLS}
    r["missing"] = [c for c in ROW_CELLS if not r["ours"][c]]
    r["kit_fills"] = {k: v for k, v in counts.items() if "fill" in k and k.startswith("sky130")}
    r["taps"] = counts.get("sky130_fd_sc_hd__tapvpwrvgnd_1", 0)
    log(f"[block] our cells in the final netlist: {r['ours']}; taps {r['taps']}; "
        f"detailed-route violations {r['drt_violations']}")
    r["sim"] = simulate(res / "6_final.v", out / "sim")
    log(f"[block] Icarus on 6_final.v: {r['sim']}")
    final_gds = res / "6_final.gds"
    r["gds"] = str(final_gds)
    r.update(orfs.sign_off(final_gds, TOP, pwr, out / "signoff", min(jobs, 8),
                           ports=orfs.verilog_ports(SRC, TOP) + orfs.supply_ports()))
    log(f"[block] Magic drc(full) {r['magic'] or 'clean'}; KLayout {r['klayout'] or 'clean'}; LVS {r['lvs']}")
    r["sta"] = sta(res, out)
    log(f"[block] OpenSTA: libs read {r['sta']['libs_read']}; WNS {r['sta']['wns_ns']} ns, hold WNS "
        f"{r['sta']['hold_wns_ns']} ns")
    r["seconds"] = round(time.time() - t0, 1)
    r["ok"] = ok(r)
    (out / "result.json").write_text(json.dumps(r, indent=1, sort_keys=True))
    return r


def ok(r):
    return (not r["missing"] and {c: r["ours"][c] for c in ROW_CELLS} == {c: r["expected"].get(c, 0) for c in ROW_CELLS}
            and sim_ok(r["sim"]) and r["drt_violations"] == 0 and not r["magic"] and not r["klayout"] and r["lvs_ok"]
            and all(r["sta"]["libs_read"].values()) and r["sta"]["wns_ns"] >= 0 and r["sta"]["hold_wns_ns"] >= 0)


def command(jobs=None, log=print):
    r = build(jobs=jobs, log=log)
    log(f"[block] {'CLEAN' if r['ok'] else 'FAILURES'} in {r['seconds']:.0f} s -> {OUT / 'result.json'}")
    return 0 if r["ok"] else 1
