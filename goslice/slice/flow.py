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
With --report also: build/slice_ne/ (the same slice with plain sdff_1 output flops, signed off the same way) and
build/slice_measure/ (period search, energy per add: goslice/slice/measure.py; ngspice decks are re-used when the
deck and the extracted netlist are unchanged), then reports/slice.md.
The full slice needs the router to reach every scan-flop pin (access.blocked_pins): a blocked pin is an error.
"""
import json
import os
import re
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


def build(full=None, outdir=None, signoff=True, threads=2, style="auto", flop_eq=netmod.FLOP_EQ,
          log=print):
    """flop_eq: the output (sum) flop cell; netmod.FLOP gives the non-equalized copy of the slice."""
    t0 = time.time()
    out = (Path(outdir) if outdir else OUT).resolve()
    out.mkdir(parents=True, exist_ok=True)
    gds_lib, lef, widths = _lib_views(out)
    blocked = {}
    if full is None:
        full = netmod.have_flops()
        if not full:
            raise GosliceError(f"flop cells {netmod.FLOP}/{netmod.FLOP_EQ} are not in goslice/cells; "
                               "build the combinational core explicitly with --core")
    if full:
        # the full slice needs a router to reach every scan-flop pin: a blocked pin is an error, never a
        # quiet downgrade to the core
        fb = access.blocked_pins(lef, {f"{LIB}__{netmod.FLOP}", f"{LIB}__{flop_eq}"})
        if fb:
            raise GosliceError("router cannot reach " + "; ".join(f"{m}: {', '.join(p)}" for m, p in fb.items())
                               + " (li1 pin under another net's met1; goslice/slice/access.py); the full slice "
                               "cannot be routed (use --core for the combinational core only)")
    if style == "auto":
        style, blocked = choose_style(lef, full, log)
    nl = netmod.build(full=full, style=style, flop_eq=flop_eq)
    top = nl.top
    res = {"top": top, "full": nl.full, "style": style, "blocked_pins": blocked, "flop_eq": flop_eq if nl.full else None}
    vfile, sfile = netmod.write(nl, out)
    widths[TAP] = placemod.TAP_W
    placed, W, H = placemod.place(nl, widths)
    pre = out / f"{top}_pre.def"
    pre.write_text(placemod.def_text(nl, placed, W, H))
    deff = placemod.add_tracks(pre, placemod.lefs(lef), out / f"{top}.def", out)
    phys = out / f"{top}_phys.v"
    phys.write_text(placemod.physical_verilog(vfile.read_text(), placed, nl))
    log(f"[slice] {top}: {len(nl.insts)} cells, placement {W:.2f} x {H:.2f} um -> {deff}")
    res.update(width=W, height=H, cells=len(nl.insts), placed=len(placed), widths=widths)
    res["area_cells"] = round(sum(widths[x.cell] for x in nl.insts) * 2.72, 3)
    res["area_taps"] = round(sum(p.width for p in placed if p.macro == TAP) * 2.72, 3)
    res["area_bbox"] = round(W * H, 3)
    res["tap_reach"] = placemod.tap_reach(placed)
    # route
    env = dict(os.environ, SLICE_TOP=top, SLICE_DEF=str(deff), SLICE_VERILOG=str(phys), SLICE_CELL_LEF=str(lef),
               SLICE_OUT=str(out), SLICE_THREADS=str(threads))
    rcx = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "sky130hd" / "rcx_patterns.rules"
    if os.environ.get("FLOW_HOME") and rcx.is_file():
        env["SLICE_RCX"] = str(rcx)         # OpenRCX rules for the SPEF (STA); no SPEF without them
    t1 = time.time()
    # the detailed router's work is bounded by its iteration count (route.tcl: -droute_end_iter); the timeout is only
    # a hang guard (tools.Hang): the route takes about 2 CPU-minutes (1 thread), but on a shared 2-core machine its
    # last detailed-route iteration was seen to take over 12 minutes of wall time
    rc, rlog = tools.run(["openroad", "-no_init", "-no_splash", "-exit", str(ROUTE_TCL)], out, "route.log", env=env,
                         timeout=3600, check=False)
    routed = out / f"{top}_routed.def"
    if rc or not routed.exists():
        raise GosliceError(f"openroad routing failed (rc {rc}); see {out / 'route.log'}")
    from ..orfs import route_violations
    res["drt_violations"] = route_violations(rlog, out / "route.log")     # a log without the count is an error
    res["route_s"] = round(time.time() - t1, 1)
    log(f"[slice] routed in {res['route_s']} s, detailed-route violations {res['drt_violations']}")
    gds = merge_gds(routed, top, [gds_lib, kit_path(KIT_GDS)], lef, out / f"{top}.gds", ports=netmod.top_ports(nl))
    res["gds"] = str(gds)
    if (out / f"{top}.spef").exists():
        res["spef"] = str(out / f"{top}.spef")
    if signoff:
        res.update(sign_off(gds, top, out / f"{top}_pwr.v", sfile, out / "signoff", threads=threads,
                            ports=netmod.top_ports(nl)))
        log(f"[slice] sign-off: Magic DRC {res['magic'] or 'clean'}, KLayout {res['klayout'] or 'clean'}, "
            f"LVS {res['lvs']} / vs Python reference {res['lvs_ref']}")
    res["seconds"] = round(time.time() - t0, 1)
    (out / f"{top}_result.json").write_text(json.dumps(res, indent=1, sort_keys=True))
    return res


def merge_gds(routed_def, top, gds_files, cell_lef, out_gds, ports=None):
    """KLayout (python module): routed DEF with the kit tech LEF + our LEF + kit LEF, then the cells' GDS
    (as $FLOW_HOME/util/def2stream.py: clear the LEF placeholder cells, read the GDS over them, keep the
    top's tree only). Pins land on <metal>/16 with their text on <metal>/5 (kit sky130A.map). KLayout writes texts
    layer by layer, so then order_labels puts the top's pin texts in the order of `ports` and each of our cells' in
    its registry order (Magic numbers ports in the order it reads them)."""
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
    from ..cellspec import all_cells
    order_labels(out_gds, {**{c.full: c.ports for c in all_cells().values()}, **({top: ports} if ports else {})})
    return Path(out_gds)


def order_labels(gds, orders):
    """Rewrite gds (gdstk writes a cell's labels after its shapes, in list order) with the labels of each cell named
    in orders ({cell: [port, ...]}) in that order, the other labels after them as they were."""
    import gdstk
    from ..build import write_gds_atomic
    lib = gdstk.read_gds(str(gds))
    for c in lib.cells:
        if c.name in orders:
            rank = {p: k for k, p in enumerate(orders[c.name])}
            labels = list(c.labels)
            c.remove(*labels)
            c.add(*sorted(labels, key=lambda l: rank.get(l.text, len(rank))))
    write_gds_atomic(lib, gds)


def sign_off(gds, top, pwr_v, ref_spice, wd, threads=2, ports=None):
    """Magic DRC, kit KLayout deck, LVS of the extracted layout against the powered Verilog (lvs_verilog) and
    against the slice's SPICE reference (lvs_reference; ports: the reference top's order, netmod.top_ports)."""
    wd = Path(wd).resolve()
    gds, pwr_v, ref_spice = (Path(x).resolve() for x in (gds, pwr_v, ref_spice))
    wd.mkdir(parents=True, exist_ok=True)
    r = {}
    r["magic"] = tools.magic_drc(gds, top, wd)
    r["klayout"] = tools.klayout_drc(gds, top, wd, threads=threads)
    # the LVS netlist, and the R+C one for the simulations (compare.extracted, flow.verify) from the same Magic process
    # (tools.extract_both: both byte-identical to runs of their own; the R+C one waits in the extraction cache)
    net, _ = tools.extract_both(gds, top, wd)
    r["extracted"] = str(net)
    cells_ref = wd / "cells_ref.spice"
    from ..cellspec import all_cells
    cells_ref.write_text(netmod.spice_cells(sorted(all_cells())))
    ok, why = lvs_verilog(net, top, pwr_v, cells_ref, wd)
    r["lvs_ok"], r["lvs"] = ok, why
    r["pwr"], r["cells_ref"] = str(pwr_v), str(cells_ref)
    (wd / "ref").mkdir(exist_ok=True)
    ok2, why2 = lvs_reference(net, top, ref_spice, wd / "ref", ports)
    r["lvs_ref_ok"], r["lvs_ref"] = ok2, why2
    r["ref_spice"], r["top_ports"] = str(ref_spice), ports
    return r


def lvs_reference(layout_spice, top, ref_spice, wd, ports=None):
    """netgen: the extracted layout against the slice's SPICE reference (tools.lvs), and the subckt lines in order
    (tools.port_order; its finding first): the top's, in the layout and the reference, against `ports` (when given;
    merge_gds writes the top's pin texts in that order) and each of our cells' in the reference against the registry.
    netgen matches pins by name; a user who instantiates the slice by position relies on the order."""
    ok, why = tools.lvs(layout_spice, top, ref_spice, top, wd)
    from ..cellspec import all_cells
    text = Path(ref_spice).read_text(errors="replace")
    checks = [(layout_spice, top, ports)] if ports is not None else []
    checks += [(None, c.full, c.ports) for _, c in sorted(all_cells().items())
               if re.search(rf"^\.subckt {re.escape(c.full)}\s", text, re.M | re.I)]
    for lay, sub, order in checks:
        ok2, why2 = tools.port_order(lay, sub, ref_spice, sub, order)
        if not ok2:
            return False, why2 + ("" if ok else f"; netgen: {why}")
    return ok, why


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
    for f in (layout_spice, pwr_v, cells_ref):
        if not Path(f).is_file() or not Path(f).read_text().strip():
            raise GosliceError(f"LVS input missing or empty: {f}")
    tools.subckt(layout_spice, top)
    if not re.search(rf"^\s*module\s+{re.escape(top)}\b.*?^\s*endmodule", Path(pwr_v).read_text(), re.M | re.S):
        raise GosliceError(f"powered netlist {pwr_v} holds no whole module {top}")
    tools.run(["netgen", "-batch", "source", "lvs_top.tcl"], wd, "lvs_top.log")
    if not rep.is_file():
        raise GosliceError(f"netgen wrote no report {rep}; see {wd / 'lvs_top.log'}")
    # every cell of the hierarchy (our cells, the kit's, the top) judged strictly: tools.lvs_verdict
    ok, why = tools.lvs_verdict(rep.read_text(errors="replace"), rep)
    # netgen matches pins by name, and the Verilog instances connect pins by name: each of our cells' subckt lines, in
    # the layout and in the references, must list the registry's ports in its order (tools.port_order; named first,
    # netgen's verdict after it). The layout's lines follow it because every merged GDS carries our cells' pin texts in
    # that order (order_labels: merge_gds, orfs.sign_off; before, KLayout's merge gave aoi21_1 A1 A2 B1 Y VGND VPWR
    # VPB VNB). The top is held by the callers (lvs_reference, orfs.lvs_design).
    from ..cellspec import all_cells
    text = Path(layout_spice).read_text(errors="replace")
    for _, c in sorted(all_cells().items()):
        if re.search(rf"^\.subckt {re.escape(c.full)}\s", text, re.M | re.I):
            ok2, why2 = tools.port_order(layout_spice, c.full, cells_ref, c.full, c.ports)
            if not ok2:
                return False, why2 + ("" if ok else f"; netgen: {why}")
    return ok, why


# ---- checks on the extracted layout and the report ------------------------------------------

BASELINE = {"std_cells": 1540.2, "std_cells_no_io": 1242.0, "comb": 506.7, "comb_cells": 65, "flops": 683.2,
            "taps": 55.1, "core": 3052.9, "die": 3459.2}     # ../shared/baseline/kit-slice.md (ORFS base)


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
        ifails, istream = bench.icarus_scan(out / f"{top}_struct.v", top, sd)
        Lc = len(bench.Slice8().chain())
        for vdd, st in stream.items():      # Icarus and ngspice agree bit for bit on SO once the chain is known
            if st[Lc - 1:] != istream[Lc - 1:]:
                ifails.append(f"SO differs from ngspice at {vdd} V: icarus {istream[Lc - 1:]} ngspice {st[Lc - 1:]}")
        v.update(kind="scan", pairs=bench.SCAN_PAIRS, timing=bench.TIMING, so=stream, so_icarus=istream)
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


def command(core=False, style="auto", report=False, jobs=2, measure=True, log=print):
    t0 = time.time()
    res = build(full=False if core else None, style=style, threads=jobs, log=log)
    ok = not res["magic"] and not res["klayout"] and res["lvs_ok"] and res["lvs_ref_ok"] and res["drt_violations"] == 0
    if report:
        v = verify(res, log=log)
        ok &= not v["spice_fails"] and not v["icarus_fails"]
        res["verify"] = v
        if res["full"] and measure:
            from . import measure as M
            ne = build(full=True, outdir=BUILD / "slice_ne", style=res["style"], threads=jobs, flop_eq=netmod.FLOP,
                       log=log)
            ok &= not ne["magic"] and not ne["klayout"] and ne["lvs_ok"] and ne["lvs_ref_ok"] and ne["drt_violations"] == 0
            res["ne"] = ne
            sd = BUILD / "slice_ne" / "sim"
            sd.mkdir(parents=True, exist_ok=True)
            ne_rc = tools.extract(ne["gds"], ne["top"], sd, rc=True)
            t1 = time.time()
            res["measure"] = M.measure_all({"eq": (OUT / "sim" / f"{res['top']}_rc.spice", res["top"]),
                                            "ne": (ne_rc, ne["top"])}, BUILD / "slice_measure", jobs=jobs, log=log)
            res["measure_s"] = round(time.time() - t1, 1)
            from . import sta as S
            from ..charz import corners
            res["sta"] = {k: {c.name: (S.sta(r, c, BUILD / "slice_sta" / k) or {}).get("period") for c in corners()}
                          for k, r in (("eq", res), ("ne", ne))}
        res["total_s"] = round(time.time() - t0, 1)
        path = write_report(res, jobs)
        log(f"[slice] report -> {path.relative_to(ROOT)}")
    log(f"[slice] {'CLEAN' if ok else 'FAILURES'} in {time.time() - t0:.0f} s")
    return 0 if ok else 1


def _dict(d):
    return ", ".join(f"{v} x {k}" for k, v in sorted(d.items())) or "0"


PAPER = ("130 nm (the paper's process), 8-bit CLA, 'Sub-threshold Logic Circuit Design using Feedback Equalization' "
         "(sections III and IV): "
         "equalized vs plain output flops: operating frequency +22.87 % on average over 250-350 mV (+16.2 % at "
         "350 mV, +27.8 % at 250 mV); critical path 255 vs 226 ns at 350 mV (Table I); leakage energy -22.6 %, "
         "dynamic +3.47 %; at each design's minimum-energy supply 12.63 vs 10.3 fJ/cycle at 1.28 vs 1.62 MHz "
         "(Table II) and EDP -35.4 %; equalizer area overhead about 27 %")


def _eng(x, unit):
    if x is None:
        return "-"
    for f, p in ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1, "")):
        if abs(x) < f * 1000:
            return f"{x / f:.3g} {p}{unit}"
    return f"{x:.3g} {unit}"


def _limiting(r):
    """The transitions that failed at the longest failing period probed, short form."""
    fails = [f for T, ok, f in r.get("history", []) if not ok and T == r["fail_below"]]
    if not fails:
        return "-"
    out = []
    for f in fails[0]:
        m = re.match(r"\((\d+), (\d+), (\d+)\)->\((\d+), (\d+), (\d+)\): (\S+)=", f)
        if m:
            a, b, c, d, e, g, bit = m.groups()
            out.append(f"{int(a):#04x}+{int(b):#04x}+{c} -> {int(d):#04x}+{int(e):#04x}+{g} ({bit})")
    return "; ".join(out) or "-"


def write_report(res, jobs, path=ROOT / "reports" / "slice.md"):
    from . import bench
    top = res["top"]
    v = res.get("verify", {})
    ne = res.get("ne")
    meas = res.get("measure")
    L = ["# The 8-bit adder slice", "",
         f"Command: `make slice` (`python -m goslice slice --report --jobs {jobs}`); {res.get('total_s', res['seconds'])} s "
         f"wall: build + sign-off {res['seconds']} s (OpenROAD {res['route_s']} s); RC extraction {v.get('extract_s')} s; "
         f"test 1 ngspice session {v.get('spice_s')} s"
         + (f"; non-equalized copy build + sign-off {ne['seconds']} s" if ne else "")
         + (f"; measurements {res.get('measure_s')} s" if meas else "") + ".", ""]
    if not res["full"]:
        L += ["**Variant built: the combinational core** (`slice8_core`, `--core`): the flops are removed and their "
              "Q/D nets are ports (AQ[7:0], BQ[7:0], CIQ in; SD[7:0], C8 out).", ""]
    L += ["## Structure", "",
          f"- {res['cells']} logic cells ({res['placed']} placed with taps and fills), one bit per row; every row "
          "holds the same cell sequence"
          + (" (sdff_1 A, sdff_1 B, xor2, nand2+inv, aoi21+inv, nand2+inv, aoi21+inv, xor2, sdff_eq_1 S)" if res["full"] else "")
          + "; extra cells at the row end (conb_1 in rows 0 and 4"
          + ("; carry-in flop in row 0; carry-out flop and two inv_1 driving SO in row 7" if res["full"] else "")
          + "); odd rows mirrored (FS), sharing rails.",
          "- Scan chain (SE = 1 shifts): SI -> ci -> a0 -> b0 -> s0 -> a1 -> ... -> s7 -> co -> SO, row by row "
          "(rtl/slice8.v, goslice/slice/netlist.py)." if res["full"] else "",
          f"- Kit `sky130_fd_sc_hd__tapvpwrvgnd_1` at most every 14 um (tap.pitch) and at both row ends; the scan "
          f"flops (sdff_1 {res.get('widths', {}).get('sdff_1')} um, sdff_eq_1 {res.get('widths', {}).get('sdff_eq_1')} um) are wider than "
          f"the pitch, so each gets a tap abutting it on both sides: the farthest point of any cell is "
          f"{res.get('tap_reach')} um from a tap (place.tap_reach), under the kit's latch-up rules LU.2/LU.3 (15 um; "
          "also checked by Magic's full DRC). Rows padded with fill_1/fill_2 to one width.",
          f"- Placement {res['width']:.2f} x {res['height']:.2f} um (8 rows x 2.72 um); pins on met3 at the left "
          "(row inputs, CLK, SE, SI, CI) and right (S, CO, SO) edges; PDN: met1 followpins + met4 straps.",
          f"- Routing: OpenROAD global_route + detailed_route on li1..met3 (flow/slice/route.tcl), "
          f"{res['drt_violations']} violations.", "",
          "## Sign-off of the merged GDS", "",
          f"- Magic drc(full): {_dict(res['magic'])} errors.",
          f"- Kit KLayout deck (feol, beol, offgrid): {_dict(res['klayout'])} markers.",
          f"- netgen LVS, Magic extraction vs OpenROAD `write_verilog -include_pwr_gnd` with our CIRCUITs as the "
          f"cell references: **{res['lvs']}**; vs the Python SPICE reference (goslice/slice/netlist.py): "
          f"**{res['lvs_ref']}**."]
    if ne:
        L.append(f"- Non-equalized copy (output flops sdff_1, build/slice_ne): {ne['drt_violations']} DRT violations, "
                 f"Magic {_dict(ne['magic'])}, KLayout {_dict(ne['klayout'])}, LVS {ne['lvs']} / {ne['lvs_ref']}.")
    L += ["", "## Simulation", ""]
    if v.get("kind") == "scan":
        lo, hi = v["timing"]["lo"], v["timing"]["hi"]
        vlo, vhi = supplies_pair()
        L += [f"**Test 1**: one ngspice session (`{top}_scan.sp`: two circuits run one after the other, {vlo} V then "
              f"{vhi} V, tt 27 C) on the Magic-extracted netlist with R and C (resistors below {bench.R_MERGE:g} ohm "
              "shorted, goslice/slice/bench.py reduce_rc). Sequence (goslice.slice.model.scan_test): "
              f"{v['pairs'][0][0]:#04x} + {v['pairs'][0][1]:#04x} + {v['pairs'][0][2]} shifted in through the chain "
              "(26 shifts), then one capture per pair, each loading the next pair through the A/B/CI ports ("
              + ", ".join(f"{a:#04x}+{b:#04x}+{c}" for a, b, c in v["pairs"][1:])
              + "), then 26 shifts moving the last result (0xff + 0x01 + 1 = 0x01, carry 1) and its operands out at SO "
              "while another pattern moves in: 56 clock edges. After every edge from the 26th on, SO, CO and S[7:0] "
              f"must equal the model with full swing ({bench.SWING:.0%} of VDD). Clock: shift period "
              f"{lo[0] * 1e6:g} us / capture period {lo[1] * 1e6:g} us at {vlo} V, {hi[0] * 1e9:g} ns / "
              f"{hi[1] * 1e9:g} ns at {vhi} V (reasons in goslice/slice/bench.py TIMING: flops.md timing, and the S "
              "outputs' slow fall at the low supply).", "",
              f"- ngspice: {'every compared cycle matches the model at both supplies' if not v['spice_fails'] else str(len(v['spice_fails'])) + ' FAILURES, first: ' + '; '.join(v['spice_fails'][:3])}.",
              f"- SO stream (after each edge) at {vlo} V: `{v['so'].get(vlo, v['so'].get(str(vlo)))}`; at {vhi} V: "
              f"`{v['so'].get(vhi, v['so'].get(str(vhi)))}`; model/Icarus: `{v['so_icarus']}` (x: flops not yet known).",
              f"- **Test 2** (Icarus, structural netlist + views/goslice_sc_lv.v, same sequence): "
              f"{'agrees with the model and bit for bit with both ngspice SO streams' if not v['icarus_fails'] else 'FAILURES: ' + '; '.join(v['icarus_fails'][:3])}.",
              "- **Test 3** (tests/cases/test_10_slice.py): the extracted netlist with the scan-chain hops into a_2 and "
              "a_5 swapped (a_2 takes S[4], a_5 takes S[1]; tests/cases/damage.py) must fail test 1.", ""]
    elif v.get("kind") == "vectors":
        L += [f"Combinational core: {len(v['vectors'])} operand vectors in ngspice (extracted R+C) and Icarus: "
              f"ngspice {'pass' if not v['spice_fails'] else 'FAILURES'}, Icarus {'pass' if not v['icarus_fails'] else 'FAILURES'}.", ""]
    B = BASELINE
    L += ["## Area", "",
          "| | this slice (sdff_eq_1 S flops) | non-equalized copy (sdff_1 S flops) | kit baseline (ORFS, ../shared/baseline/kit-slice.md) |",
          "|---|---:|---:|---:|",
          f"| logic cells (no taps/fills) | {res['area_cells']} um2 ({res['cells']} cells) | "
          f"{ne['area_cells'] if ne else '-'} um2 | {B['std_cells_no_io']} um2 (no IO buffers); {B['std_cells']} um2 with them |",
          f"| taps | {res['area_taps']} um2 | {ne['area_taps'] if ne else '-'} um2 | {B['taps']} um2 |",
          f"| bounding box | {res['area_bbox']} um2 ({res['width']:.2f} x {res['height']:.2f}) | "
          + (f"{ne['area_bbox']} um2 ({ne['width']:.2f} x {ne['height']:.2f})" if ne else "-")
          + f" | core {B['core']} um2, die {B['die']} um2 |",
          f"| utilization (cells / box) | {res['area_cells'] / res['area_bbox']:.1%} | "
          + (f"{ne['area_cells'] / ne['area_bbox']:.1%}" if ne else "-") + " | 50.5 % (std cells / core) |", ""]
    if meas:
        from . import measure as M
        L += ["## Critical path, energy per add, EDP (extracted R+C, tt)", "",
              "Definitions and method: goslice/slice/measure.py. Critical path: the shortest launch-to-capture period at "
              "which the worst-case carry transitions (" + "; ".join(f"{p[0]:#04x}+{p[1]:#04x}+{p[2]} -> {q[0]:#04x}+{q[1]:#04x}+{q[2]}" for p, q in M.TRANSITIONS)
              + ") all capture correctly, by bracketing and bisection in ngspice to "
              f"{(M.RESOLUTION - 1) * 100:.0f} % (the next shorter period probed failed). Energy per add: {M.ADDS} random adds "
              "(fixed seed) through the ports at that period, supply + clock-source energy per add (every add checked "
              "against the model). Leakage: clock stopped, supply current at rest x VDD x period. EDP = energy per add "
              "x period.", "",
              "| S flops | VDD | T | period (fails at) | failing at the shorter period | energy/add | of which leakage | leak. current | clock-source share | EDP (J s) | adds wrong at T |",
              "|---|---:|---:|---:|---|---:|---:|---:|---:|---:|---:|"]
        for name in ("eq", "ne"):
            for (sfx, temp), r in sorted(meas.get(name, {}).items(), key=lambda kv: (kv[0][0] != "lo", kv[0][1])):
                L.append(f"| {'sdff_eq_1' if name == 'eq' else 'sdff_1'} | {r['vdd']} V | {temp} C | "
                         f"{_eng(r['period'], 's')} ({_eng(r['fail_below'], 's')}) | {_limiting(r)} | {_eng(r['e_add'], 'J')} | "
                         f"{_eng(r['e_leak'], 'J')} ({r['e_leak'] / r['e_add']:.0%}) | {_eng(r['i_leak'], 'A')} | "
                         f"{r['e_clk'] / r['e_add']:.0%} | {r['edp']:.3g} | {len(r['capture_fails'])} |")
        if "eq" in meas and "ne" in meas:
            L += ["", "Equalized against non-equalized output flops (negative = the equalized slice is smaller/faster):", "",
                  "| VDD | T | period | energy/add | leakage energy/add | EDP |", "|---:|---:|---:|---:|---:|---:|"]
            for key in sorted(meas["eq"], key=lambda k: (k[0] != "lo", k[1])):
                if key not in meas["ne"]:
                    continue
                e, n = meas["eq"][key], meas["ne"][key]
                d = lambda f: f"{(e[f] / n[f] - 1) * 100:+.1f} %"
                L.append(f"| {e['vdd']} V | {key[1]} C | {d('period')} | {d('e_add')} | {d('e_leak')} | {d('edp')} |")
        area_eq = res['area_cells']
        L += ["", f"Set beside the paper (compared, never required): {PAPER}. Here the slice's cell area with "
              f"equalized output flops is {(area_eq / ne['area_cells'] - 1) * 100:+.1f} % against the plain copy." if ne else "", ""]
        if res.get("sta"):
            from ..charz import corners
            cs = corners()
            L += ["STA with the project's Liberty (views/goslice_sc_lv__<corner>.lib, our ngspice characterization at "
                  "-40/25/125 C) and the routed nets' parasitics (OpenRCX, sky130hd rcx_patterns.rules, "
                  "goslice/slice/sta.py): shortest period = 1 ns clock minus OpenSTA's worst setup slack in functional "
                  "mode (SE = 0), ideal clock with the search's ramps. Beside it the ngspice period search above "
                  "(27 C rather than 25 C; cell-internal and wiring R and C from Magic):", "",
                  "| S flops | corner | STA period | ngspice period | STA / ngspice |", "|---|---|---:|---:|---:|"]
            for name in ("eq", "ne"):
                for c in cs:
                    p = res["sta"][name].get(c.name)
                    m = meas.get(name, {}).get(("lo" if c.vdd < 1 else "hi", 27 if c.temp == 25 else c.temp))
                    ratio = f"{p / m['period']:.2f}" if p and m and m.get("period") else "-"
                    L.append(f"| {'sdff_eq_1' if name == 'eq' else 'sdff_1'} | {c.name} | {_eng(p, 's')} | "
                             f"{_eng(m['period'] if m else None, 's')} | {ratio} |")
            L.append("")
    L += ["Files: goslice/slice/{netlist,place,flow,bench,measure,model,access}.py, flow/slice/route.tcl, rtl/slice8.v; "
          "outputs in build/slice/ (and build/slice_ne/, build/slice_measure/).", ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(x for x in L if x is not None))
    return path


def supplies_pair():
    from ..sim import supplies
    return supplies()


def supplies_text():
    lo, hi = supplies_pair()
    return f"{lo} V (tech/supply.toml) and {hi} V"
