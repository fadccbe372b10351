"""Build the slice end to end: netlist -> fixed placement (DEF) -> OpenROAD PDN + routing (flow/slice/route.tcl)
-> KLayout merge to GDS -> sign-off (Magic DRC, kit KLayout deck, Magic extraction + netgen LVS).

    python -m goslice slice [--core] [--style auto|cells|nand] [--report] [--jobs N]     (make slice / make build)

Outputs in build/slice/ (<top> = slice8 with the flops, slice8_core without):
  <top>_struct.v, <top>_ref.spice     structural netlist and the CIRCUIT-based SPICE reference (netlist.py)
  <top>_phys.v                        the structural netlist plus tap/fill instances (what OpenROAD links)
  goslice_sc_lv.{gds,lef}             our library, GDS and LEF from one generator run
  <top>.def (placement + tracks), <top>_routed.def, <top>_pwr.v (write_verilog -include_pwr_gnd), route.log
  <top>.gds                           merged layout (our GDS + kit GDS for the tap cell + routed DEF)
  signoff/                            DRC reports, extracted netlist, LVS reports; sim/ (with --report)
"""
import json
import os
import re
import subprocess
import time
from pathlib import Path

from .. import LIB, ROOT, GosliceError
from .. import tools
from ..build import BUILD, TAP, library, write_gds_atomic
from ..tech import kit_path
from . import netlist as netmod
from . import place as placemod
from . import access

OUT = BUILD / "slice"
ROUTE_TCL = ROOT / "flow" / "slice" / "route.tcl"
KIT_GDS = "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
LAYER_MAP = "libs.tech/klayout/tech/sky130A.map"


def _lib_views(outdir):
    """Our library GDS + LEF written from one generator run (so the two agree), into outdir."""
    from ..lef import write_lef
    cells, lib, results = library()
    gds = write_gds_atomic(lib, outdir / f"{LIB}.gds")
    lef = outdir / f"{LIB}.lef"
    write_lef(results, lef)
    widths = {name: r[1] for name, r in results.items()}
    return gds, lef, widths


def choose_style(lef, full=None, log=print):
    """'cells' (the specified row: xor2, aoi21, ...) when a router can reach every pin of those cells,
    else 'nand' (the same logic from nand2_1/inv_1), said loudly."""
    nl = netmod.build(full=full, style="cells")
    blocked = access.blocked_pins(lef, {x.full for x in nl.insts})
    if not blocked:
        return "cells", {}
    log("[slice] WARNING: router cannot reach " + "; ".join(f"{m}: {', '.join(p)}" for m, p in blocked.items())
        + " (li1 pin under another net's met1) -> rows built in style 'nand' (nand2_1/inv_1 only)")
    return "nand", blocked


def build(full=None, outdir=None, swap_rows=None, signoff=True, threads=2, style="auto", log=print):
    t0 = time.time()
    out = Path(outdir) if outdir else OUT
    out.mkdir(parents=True, exist_ok=True)
    gds_lib, lef, widths = _lib_views(out)
    blocked = {}
    if full is None and netmod.have_flops():
        # the full slice needs a router to reach every scan-flop pin; otherwise build the core, said loudly
        fb = access.blocked_pins(lef, {f"{LIB}__{netmod.FLOP}", f"{LIB}__{netmod.FLOP_EQ}"})
        full = not fb
        if fb:
            log("[slice] WARNING: router cannot reach " + "; ".join(f"{m}: {', '.join(p)}" for m, p in fb.items())
                + " -> building the combinational core (slice8_core)")
    if style == "auto":
        style, blocked = choose_style(lef, full, log)
    nl = netmod.build(full=full, swap_rows=swap_rows, style=style)
    top = nl.top
    res = {"top": top, "full": nl.full, "style": style, "blocked_pins": blocked}
    vfile, sfile = netmod.write(nl, out)
    widths[TAP] = placemod.TAP_W
    placed, W, H = placemod.place(nl, widths)
    pre = out / f"{top}_pre.def"
    pre.write_text(placemod.def_text(nl, placed, W, H))
    deff = placemod.add_tracks(pre, placemod.lefs(lef), out / f"{top}.def", out)
    phys = out / f"{top}_phys.v"
    phys.write_text(placemod.physical_verilog(vfile.read_text(), placed, nl))
    log(f"[slice] {top}: {len(nl.insts)} cells, placement {W:.2f} x {H:.2f} um -> {deff}")
    res.update(width=W, height=H, cells=len(nl.insts), placed=len(placed))
    res["area_cells"] = round(sum(widths[x.cell] for x in nl.insts) * 2.72, 3)
    res["area_taps"] = round(sum(p.width for p in placed if p.macro == TAP) * 2.72, 3)
    res["area_bbox"] = round(W * H, 3)
    # route
    env = dict(os.environ, SLICE_TOP=top, SLICE_DEF=str(deff), SLICE_VERILOG=str(phys), SLICE_CELL_LEF=str(lef),
               SLICE_OUT=str(out), SLICE_THREADS=str(threads))
    t1 = time.time()
    with open(out / "route.log", "w") as f:
        rc = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(ROUTE_TCL)], cwd=out, env=env,
                            stdout=f, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=1200).returncode
    rlog = (out / "route.log").read_text(errors="replace")
    routed = out / f"{top}_routed.def"
    if rc or not routed.exists():
        raise GosliceError(f"openroad routing failed (rc {rc}); see {out / 'route.log'}")
    m = re.findall(r"Number of violations = (\d+)", rlog)
    res["drt_violations"] = int(m[-1]) if m else None
    res["route_s"] = round(time.time() - t1, 1)
    log(f"[slice] routed in {res['route_s']} s, detailed-route violations {res['drt_violations']}")
    gds = merge_gds(routed, top, [gds_lib, kit_path(KIT_GDS)], lef, out / f"{top}.gds")
    res["gds"] = str(gds)
    if signoff:
        res.update(sign_off(gds, top, out / f"{top}_pwr.v", sfile, out / "signoff", threads=threads))
        log(f"[slice] sign-off: Magic DRC {res['magic'] or 'clean'}, KLayout {res['klayout'] or 'clean'}, "
            f"LVS {res['lvs']} / vs Python reference {res['lvs_ref']}")
    res["seconds"] = round(time.time() - t0, 1)
    (out / f"{top}_result.json").write_text(json.dumps(res, indent=1, sort_keys=True))
    return res


def merge_gds(routed_def, top, gds_files, cell_lef, out_gds):
    """KLayout (python module): routed DEF with the kit tech LEF + our LEF + kit LEF, then the cells' GDS
    (as $FLOW_HOME/util/def2stream.py: clear the LEF placeholder cells, read the GDS over them, keep the
    top's tree only). Pins land on <metal>/16 with their text on <metal>/5 (kit sky130A.map)."""
    import klayout.db as db
    opt = db.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.map_file = str(kit_path(LAYER_MAP))
    cfg.lef_files = placemod.lefs(cell_lef)
    cfg.read_lef_with_def = False
    cfg.produce_obstructions = False
    cfg.produce_blockages = False
    ly = db.Layout()
    ly.read(str(routed_def), opt)
    topc = ly.cell(top)
    for c in ly.each_cell():
        if c.cell_index() != topc.cell_index() and not c.name.startswith("VIA_"):
            c.clear()
    for f in gds_files:
        ly.read(str(f))
    out = db.Layout()
    out.dbu = ly.dbu
    t = out.create_cell(top)
    t.copy_tree(ly.cell(top))
    empty = [c.name for c in out.each_cell() if c.is_empty()]
    if empty:
        raise GosliceError(f"GDS merge: cells without layout: {empty[:5]}")
    out.write(str(out_gds))
    return Path(out_gds)


def sign_off(gds, top, pwr_v, ref_spice, wd, threads=2):
    wd = Path(wd).resolve()
    gds, pwr_v, ref_spice = (Path(x).resolve() for x in (gds, pwr_v, ref_spice))
    wd.mkdir(parents=True, exist_ok=True)
    r = {}
    r["magic"] = tools.magic_drc(gds, top, wd)
    r["klayout"] = tools.klayout_drc(gds, top, wd, threads=threads)
    net = tools.extract(gds, top, wd, rc=False)
    r["extracted"] = str(net)
    cells_ref = wd / "cells_ref.spice"
    from ..cellspec import all_cells
    cells_ref.write_text(netmod.spice_cells(sorted(all_cells())))
    ok, why = lvs_verilog(net, top, pwr_v, cells_ref, wd)
    r["lvs_ok"], r["lvs"] = ok, why
    (wd / "ref").mkdir(exist_ok=True)
    ok2, why2 = tools.lvs(net, top, ref_spice, top, wd / "ref")
    r["lvs_ref_ok"], r["lvs_ref"] = ok2, why2
    return r


def lvs_verilog(layout_spice, top, pwr_v, cells_ref, wd):
    """netgen: extracted layout vs the powered Verilog netlist from OpenROAD, our CIRCUITs and the kit
    SPICE (tap cell) as the cell references (TOOLS.md section 4)."""
    wd = Path(wd)
    rep = wd / "lvs_top.out"
    if rep.exists():
        rep.unlink()
    tcl = f"""set c1 [readnet spice {layout_spice}]
set c2 [readnet verilog {pwr_v}]
readnet spice {kit_path('libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice')} $c2
readnet spice {cells_ref} $c2
lvs "$c1 {top}" "$c2 {top}" {kit_path('libs.tech/netgen/sky130A_setup.tcl')} {rep}
quit
"""
    (wd / "lvs_top.tcl").write_text(tcl)
    tools.run(["netgen", "-batch", "source", "lvs_top.tcl"], wd, "lvs_top.log")
    txt = rep.read_text(errors="replace") if rep.exists() else ""
    ok = "Circuits match uniquely" in txt and "Property errors were found" not in txt \
        and "failed pin matching" not in txt
    return ok, ("match" if ok else "MISMATCH (see " + str(rep) + ")")


# ---- checks on the extracted layout and the report ------------------------------------------

BASELINE = {"std_cells": 1540.2, "std_cells_no_io": 1242.0, "comb": 506.7, "comb_cells": 65, "flops": 683.2,
            "taps": 55.1, "core": 3052.9, "die": 3459.2}     # /work/shared/baseline/kit-slice.md (ORFS base)


def verify(res, outdir=None, log=print):
    """ngspice on the Magic-extracted netlist (R+C) at the low supply and 1.8 V in one session, and Icarus on
    the structural netlist; both against goslice.slice.model."""
    from . import bench
    out = Path(outdir) if outdir else OUT
    top = res["top"]
    sd = out / "sim"
    sd.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    rc = tools.extract(res["gds"], top, sd, rc=True)
    v = {"extract_s": round(time.time() - t0, 1)}
    if res["full"]:
        fails, stream, dt = bench.run_scan(rc, top, sd)
        v.update(kind="scan", pairs=bench.SCAN_PAIRS, period=bench.SCAN_PERIOD["tt"], so=stream)
        ifails = bench.icarus_scan(out / f"{top}_struct.v", top, sd)
    else:
        vecs = bench.vectors()
        fails, got, dt = bench.run_core(rc, top, sd, vecs)
        v.update(kind="vectors", vectors=vecs, step=bench.STEP["tt"],
                 got={f"{s} V #{k}": g for (s, k), g in got.items()})
        ifails = bench.icarus_core(out / f"{top}_struct.v", top, sd, vecs)
    v.update(spice_fails=fails, spice_s=round(dt, 1), icarus_fails=ifails)
    log(f"[slice] ngspice ({v['kind']}, extracted R+C, {dt:.0f} s): {'pass' if not fails else f'{len(fails)} FAILURES'}; "
        f"Icarus: {'pass' if not ifails else f'{len(ifails)} FAILURES'}")
    return v


def command(core=False, style="auto", report=False, jobs=2, log=print):
    t0 = time.time()
    res = build(full=False if core else None, style=style, threads=jobs, log=log)
    ok = not res["magic"] and not res["klayout"] and res["lvs_ok"] and res["lvs_ref_ok"] and res["drt_violations"] == 0
    if report:
        v = verify(res, log=log)
        ok &= not v["spice_fails"] and not v["icarus_fails"]
        res["verify"] = v
        res["total_s"] = round(time.time() - t0, 1)
        path = write_report(res, jobs)
        log(f"[slice] report -> {path.relative_to(ROOT)}")
    log(f"[slice] {'CLEAN' if ok else 'FAILURES'} in {time.time() - t0:.0f} s")
    return 0 if ok else 1


def _dict(d):
    return ", ".join(f"{v} x {k}" for k, v in sorted(d.items())) or "0"


def write_report(res, jobs, path=ROOT / "reports" / "slice.md"):
    from . import bench
    top = res["top"]
    v = res.get("verify", {})
    L = ["# The 8-bit adder slice", "",
         f"Command: `make slice` (`python -m goslice slice --report --jobs {jobs}`); {res.get('total_s', res['seconds'])} s wall "
         f"(build + sign-off {res['seconds']} s, of which OpenROAD {res['route_s']} s; RC extraction {v.get('extract_s')} s; "
         f"ngspice {v.get('spice_s')} s).", ""]
    if not res["full"]:
        L += ["**Variant built: the combinational core** (`slice8_core`): the scan flops `sdff_1`/`sdff_eq_1` are not "
              "in the library yet, so the flops are removed and their Q/D nets are ports (AQ[7:0], BQ[7:0], CIQ in; "
              "SD[7:0], C8 out). The full slice is built by the same command as soon as both flop cells exist.", ""]
    if res["style"] != "cells":
        L += [f"**Row style: `{res['style']}`.** OpenROAD's detailed router gives a standard cell's pin on the lowest "
              "layer via access only (no planar access on li1), and these pins have no legal mcon + met1 landing "
              "because another net's met1 jumper runs over them (goslice/slice/access.py): "
              + "; ".join(f"`{m}` {', '.join(p)}" for m, p in res["blocked_pins"].items())
              + ". The router stops with DRT-0073 (no access point). Each row is therefore built from nand2_1/inv_1 "
              "only, with the same logic (p = xor from 4 nand2; G_j = nand(!g, nand(p, G_(j-1))); "
              "P_j = inv(nand(p, P_(j-1))); c_(i+1) = nand(!G_j, nand(P_j, cg)); s = xor from 4 nand2). "
              "The specified row (xor2, nand2+inv, aoi21+inv, nand2+inv, aoi21+inv, xor2) is `--style cells` and is "
              "chosen automatically once those pins are reachable.", ""]
    L += ["## Structure", "",
          f"- {res['cells']} logic cells ({res['placed']} placed with taps and fills); every row holds the same cell "
          "sequence, extra cells (conb_1 in rows 0 and 4; carry flops) at the row end; odd rows mirrored (FS).",
          f"- Kit `sky130_fd_sc_hd__tapvpwrvgnd_1` at most every 14 um (tap.pitch) and at both row ends; rows padded "
          f"with fill_1/fill_2 to one width.",
          f"- Placement {res['width']:.2f} x {res['height']:.2f} um (8 rows x 2.72 um); pins on met3 at the left "
          "(row inputs) and right (row outputs) edges; PDN: met1 followpins + met4 straps (VPWR/VGND pins).",
          f"- Routing: OpenROAD global_route + detailed_route on li1..met3 (flow/slice/route.tcl), "
          f"{res['drt_violations']} violations.", "",
          "## Sign-off of the merged GDS", "",
          f"- Magic drc(full): {_dict(res['magic'])} errors.",
          f"- Kit KLayout deck (feol, beol, offgrid): {_dict(res['klayout'])} markers.",
          f"- netgen LVS, Magic extraction vs OpenROAD `write_verilog -include_pwr_gnd` with our CIRCUITs as the "
          f"cell references: **{res['lvs']}**; vs the Python SPICE reference (goslice/slice/netlist.py): "
          f"**{res['lvs_ref']}**.", "",
          "## Simulation", ""]
    if v.get("kind") == "vectors":
        L += [f"One ngspice session on the Magic-extracted netlist with R and C (tt, 27 C): two copies of the core, "
              f"at {supplies_text()}, {len(v['vectors'])} operand vectors of {v['step'] * 1e6:g} us each, outputs "
              f"sampled at the end of each vector, full swing required ({bench.SWING:.0%} of VDD).", "",
              "| # | a + b + cin | model sum, cout | low supply | 1.8 V |", "|---|---|---|---|---|"]
        vlo, vhi = supplies_pair()
        for k, (a, b, ci) in enumerate(v["vectors"]):
            t = a + b + ci
            g = v["got"]
            f = lambda s: "x" if s[0] is None or s[1] is None else f"{s[0]:#04x}, {s[1]}"
            L.append(f"| {k} | {a:#04x} + {b:#04x} + {ci} | {t & 0xFF:#04x}, {t >> 8} | {f(g[f'{vlo} V #{k}'])} | "
                     f"{f(g[f'{vhi} V #{k}'])} |")
        L += ["", f"ngspice: {'all outputs match the model' if not v['spice_fails'] else str(len(v['spice_fails'])) + ' FAILURES: ' + v['spice_fails'][0]}. "
              f"Icarus (structural netlist + views/goslice_sc_lv.v): {'all match' if not v['icarus_fails'] else 'FAILURES: ' + v['icarus_fails'][0]}."]
    elif v.get("kind") == "scan":
        L += [f"One ngspice session on the Magic-extracted netlist with R and C (tt, 27 C), low supply and 1.8 V: "
              f"scan-in, capture, scan-out of {', '.join(f'{a:#04x}+{b:#04x}+{c}' for a, b, c in v['pairs'])}, "
              f"clock period {v['period'] * 1e6:g} us.", "",
              f"ngspice: {'SO and S match the model in every cycle' if not v['spice_fails'] else str(len(v['spice_fails'])) + ' FAILURES: ' + v['spice_fails'][0]}. "
              f"Icarus: {'all match' if not v['icarus_fails'] else 'FAILURES: ' + v['icarus_fails'][0]}."]
    B = BASELINE
    L += ["", "## Area against the kit baseline (/work/shared/baseline/kit-slice.md, ORFS defaults)", "",
          "| | this slice | kit baseline |", "|---|---:|---:|",
          f"| logic cells (no taps/fills) | {res['area_cells']} um2 ({res['cells']} cells) | "
          + (f"{B['comb']} um2 combinational ({B['comb_cells']} cells); {B['std_cells_no_io']} um2 with flops and clock tree |"
             if not res["full"] else f"{B['std_cells_no_io']} um2 (no IO buffers); {B['std_cells']} um2 with them |"),
          f"| taps | {res['area_taps']} um2 | {B['taps']} um2 |",
          f"| bounding box | {res['area_bbox']} um2 ({res['width']:.2f} x {res['height']:.2f}) | core {B['core']} um2, die {B['die']} um2 |",
          f"| utilization (cells / box) | {res['area_cells'] / res['area_bbox']:.1%} | 50.5 % (std cells / core) |", "",
          "Files: goslice/slice/{netlist,place,flow,bench,access}.py, flow/slice/route.tcl; outputs in build/slice/. "
          "The route uses the LEF written from the same generator run as the library GDS (build/slice/goslice_sc_lv.lef; "
          "same text as views/goslice_sc_lv.lef when views are current). The GDS merge follows "
          "$FLOW_HOME/util/def2stream.py with the klayout Python module and the kit's sky130A.map (pins on x/16, "
          "their text on x/5).", ""]
    if not res["full"] or res["style"] != "cells":
        L += ["## Open", ""]
        if not res["full"]:
            L.append("- The full slice (scan flops, scan-in / capture / scan-out in ngspice and Icarus, damaged copy with "
                     "two scan hops swapped) waits for `sdff_1` and `sdff_eq_1`; the code paths exist "
                     "(netlist.build(full=True), bench.run_scan, bench.icarus_scan) and were checked only in Icarus "
                     "with behavioural stand-in flops.")
        if res["style"] != "cells":
            L.append("- The specified row needs router-reachable input pins on xor2_1 and aoi21_1 (cell layouts).")
        L.append("- The issue's measurements (critical path by ngspice search and STA, leakage/total energy per add, "
                 "EDP at -40/27/125 C, equalized vs plain output flops) are not in this report yet.")
        L.append("")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L))
    return path


def supplies_pair():
    from ..sim import supplies
    return supplies()


def supplies_text():
    lo, hi = supplies_pair()
    return f"{lo} V (tech/supply.toml) and {hi} V"
