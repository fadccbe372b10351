"""The slice RTL (rtl/slice8.v) through Yosys + OpenROAD-flow-scripts (platform sky130hd, flow/slice_orfs/config.mk)
onto sky130_fd_sc_hd plus our scan flops: the version a user gets from today's flow with our library added.

    python -m goslice slice-orfs [--jobs N]          -> build/slice_orfs/, result.json

Steps:
  1. scan mapping (Yosys, before ORFS): dfflibmap does not infer scan flops, so every register of the RTL
     (a positive-edge flop whose D is SE ? SI : D) is replaced by goslice_sc_lv__sdff_1 with `extract` against the
     needle flow/slice_orfs/scan_map.v; the sum flops (s_q) then become goslice_sc_lv__sdff_eq_1, as in the custom
     slice. The rest stays generic logic -> build/slice_orfs/slice8_scan.v (ORFS's VERILOG_FILES).
  2. ORFS with our cells DONT_USE (only the instantiated flops; the logic and the clock tree are kit cells), the
     project's tap pitch, a platform copy with the kit GDS (goslice/orfs.py, shared with the test block).
  3. Icarus: the scan test of goslice.slice.bench on the routed 6_final.v (kit functional models) against the model.
  4. Sign-off of 6_final.gds (Magic drc(full), kit KLayout deck, netgen LVS) and OpenSTA at tt 1.8 V.
"""
import json
import re
import time
from pathlib import Path

from .. import LIB, ROOT, GosliceError
from .. import orfs, tools
from ..build import BUILD
from . import bench

OUT = BUILD / "slice_orfs"
CFG = ROOT / "flow" / "slice_orfs" / "config.mk"
NEEDLE = ROOT / "flow" / "slice_orfs" / "scan_map.v"
RTL = ROOT / "rtl" / "slice8.v"
TOP = "slice8"
FLOP, FLOP_EQ = f"{LIB}__sdff_1", f"{LIB}__sdff_eq_1"
N_FLOPS, N_EQ = 26, 8
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
SO_BUF = "sky130_fd_sc_hd__buf_1"
KIT_LEF = "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"


def scan_netlist(out, rtl=RTL):
    """Step 1: rtl with its registers on our scan flops -> out/slice8_scan.v. Returns {cell type: count}."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    raw = out / "slice8_scan_raw.v"
    script = (f"read_verilog {NEEDLE}; proc; techmap; opt_clean; design -save needle; design -reset; "
              f"read_verilog {rtl}; hierarchy -check -top {TOP}; proc; flatten; opt_clean; techmap; "
              f"opt -fast -nodffe -nosdff; extract -map %needle; opt_clean; "
              f"read_liberty -lib {orfs.FLOW_LIB}; "
              f"chtype -set {FLOP_EQ} w:s_q %ci1:+{FLOP}[Q] t:{FLOP} %i; "
              f"tee -q -o {out / 'scan_stat.json'} stat -json; write_verilog -noattr {raw}")
    rc, o = tools.run(["yosys", "-q", "-p", script], out, "scan_map.log", check=False)
    if rc or not raw.exists():
        raise GosliceError(f"yosys scan mapping failed; see {out / 'scan_map.log'}")
    stat = json.loads((out / "scan_stat.json").read_text())["modules"]
    counts = {k.lstrip("\\"): v for k, v in stat[f"\\{TOP}"]["num_cells_by_type"].items()}
    left = {k: v for k, v in counts.items() if k.startswith("$") and ("DFF" in k.upper() or "MUX" in k.upper())}
    if counts.get(FLOP, 0) + counts.get(FLOP_EQ, 0) != N_FLOPS or counts.get(FLOP_EQ, 0) != N_EQ or left:
        raise GosliceError(f"scan mapping: {counts} (want {N_FLOPS - N_EQ} x {FLOP}, {N_EQ} x {FLOP_EQ}, no flop "
                           f"or scan mux left)")
    text = raw.read_text()
    # instance names from the flop's Q net (ff_a_q_3 ...), for readable reports and netlists
    text = re.sub(r"(\b(?:%s|%s))\s+\S+\s*\((.*?)\);" % (FLOP, FLOP_EQ),
                  lambda m: f"{m.group(1)} {flop_name(re.search(r'.Q[(]([^)]*)[)]', m.group(2)).group(1))} ({m.group(2)});",
                  text, flags=re.S)
    # SO and CO are one net in the RTL (both co_q): two ports on one net fail LVS pin matching (Magic merges the
    # labels), so SO gets its own driver, a kit buffer (what ORFS's buffer_ports would insert; the custom slice
    # uses two inv_1)
    if "  assign SO = co_q;\n" not in text:
        raise GosliceError("scan mapping: no `assign SO = co_q` in the mapped netlist")
    text = text.replace("  assign SO = co_q;\n", f"  {SO_BUF} so_buf (.A(co_q), .X(SO));\n")
    (out / "slice8_scan.v").write_text(text)
    return counts


def flop_name(q):
    """Instance name of the scan flop driving net q in the mapped netlist (scan_netlist): ff_a_q_3 for a_q[3]."""
    return "ff_" + re.sub(r"[^0-9A-Za-z]+", "_", q).strip("_")


def cell_area(counts):
    """Area (um2) of the cells in counts from their LEF SIZE (kit LEF and ours), by kind."""
    size = {}
    for lef in (orfs.kit_path(KIT_LEF), ROOT / "views" / f"{LIB}.lef"):
        for m in re.finditer(r"^MACRO\s+(\S+)(.*?)^END\s+\1", Path(lef).read_text(), re.S | re.M):
            s = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(2))
            size[m.group(1)] = float(s.group(1)) * float(s.group(2))
    r = {"logic": 0.0, "flops": 0.0, "taps": 0.0, "fill": 0.0, "unknown": []}
    for c, n in counts.items():
        if c not in size:
            r["unknown"].append(c)
            continue
        k = ("taps" if "tap" in c else "fill" if "fill" in c or "decap" in c else
             "flops" if c in (FLOP, FLOP_EQ) else "logic")
        r[k] += size[c] * n
    return {k: (round(v, 3) if isinstance(v, float) else v) for k, v in r.items()}


def die_area(res):
    d = (Path(res) / "6_final.def").read_text()
    m = re.search(r"UNITS DISTANCE MICRONS (\d+)", d)
    u = int(m.group(1))
    x0, y0, x1, y1 = map(int, re.search(r"DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", d).groups())
    return round((x1 - x0) / u, 3), round((y1 - y0) / u, 3)


def build(out=OUT, jobs=2, signoff=True, log=print):
    t0 = time.time()
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    tools.require("openroad", "yosys", "magic", "netgen", "klayout", "sta", "iverilog")
    orfs.prepare(out, "goslice/slice/orfs.py")
    r = {"top": TOP, "jobs": jobs, "scan_map": scan_netlist(out)}
    work, res, r["orfs_s"] = orfs.run_orfs(out, CFG, TOP, jobs, tag="slice-orfs", log=log)
    r["drt_violations"] = orfs.drt_violations(work, TOP)
    pwr = orfs.powered_netlist(res, out, TOP)
    counts = orfs.cell_counts(pwr)
    r["cells"] = counts
    r["ours"] = {c: n for c, n in counts.items() if c.startswith(LIB)}
    r["kit_logic"] = sorted(c for c in counts if c.startswith("sky130_fd_sc_hd__")
                            and not re.search(r"tap|fill|decap", c))
    r["area"] = cell_area(counts)
    w, h = die_area(res)
    r["die"] = {"w": w, "h": h, "area": round(w * h, 3)}
    r["taps"] = counts.get(TAP, 0)
    r["gds"] = str(res / "6_final.gds")
    r["final_v"] = str(res / "6_final.v")
    log(f"[slice-orfs] our cells {r['ours']}, {len(r['kit_logic'])} kit cell types, "
        f"taps {r['taps']}, die {w} x {h} um, detailed-route violations {r['drt_violations']}")
    fails, _ = bench.icarus_scan(res / "6_final.v", TOP, out / "icarus", kit=True)
    r["icarus_fails"] = fails
    if signoff:
        r.update(orfs.sign_off(res / "6_final.gds", TOP, pwr, out / "signoff", min(jobs, 3), rc=True,
                               ports=orfs.verilog_ports(ROOT / "rtl" / f"{TOP}.v", TOP) + orfs.supply_ports()))
        log(f"[slice-orfs] Magic drc(full) {r['magic'] or 'clean'}; KLayout {r['klayout'] or 'clean'}; LVS {r['lvs']}; "
            f"Icarus scan test {'pass' if not fails else f'{len(fails)} FAILURES'}")
        s = orfs.sta(res, out / "sta", TOP, [orfs.kit_path(orfs.KIT_LIB), orfs.FLOW_LIB])
        s.pop("text")
        r["sta"] = s
    r["seconds"] = round(time.time() - t0, 1)
    r["ok"] = ok(r)
    (out / "result.json").write_text(json.dumps(r, indent=1, sort_keys=True))
    return r


def flops_of(ours):
    return {c: n for c, n in ours.items() if c in (FLOP, FLOP_EQ)}


def ok(r):
    return (r["drt_violations"] == 0 and not r.get("magic", 1) and not r.get("klayout", 1) and r.get("lvs_ok")
            and not r["icarus_fails"] and flops_of(r["ours"]) == {FLOP: N_FLOPS - N_EQ, FLOP_EQ: N_EQ}
            and not r["area"]["unknown"] and r["sta"]["wns_ns"] >= 0 and r["sta"]["hold_wns_ns"] >= 0)


def command(jobs=2, log=print):
    r = build(jobs=jobs, log=log)
    log(f"[slice-orfs] {'CLEAN' if r['ok'] else 'FAILURES'} in {r['seconds']:.0f} s -> {OUT / 'result.json'}")
    return 0 if r["ok"] else 1


# ---- lowest supply at which the scan test passes ---------------------------------------------------

def passes(netlist, wd, v, name=None, reltol=bench.RELTOL):
    """The scan test (bench.scan_session, the low-supply periods bench.TIMING['lo'] below 1 V) on the reduced
    extracted netlist at supply v alone: first cut after the first capture (fails fast), then the whole sequence."""
    name = name or f"vmin_{int(round(v * 1000))}mV"
    Lc = len(bench.Slice8().chain())
    run = [bench.ScanRun(netlist, TOP, "v", v)]
    fails, _, dt = bench.scan_session(run, wd, name + "_first", cycles=Lc + 2, reltol=reltol)
    if fails:
        return False, fails[:3], dt
    fails, _, dt2 = bench.scan_session(run, wd, name, reltol=reltol)
    return not fails, fails[:3], dt + dt2


def vmin_search(netlist, wd, lo, hi, resolution=0.01, jobs=2, log=print, reltol=bench.RELTOL):
    """Lowest supply (multiple of `resolution`) at which `passes`, given lo failing and hi passing: each round
    probes `jobs` supplies splitting [lo, hi] evenly (in parallel). Returns (vmin, history [(v, ok, fails, s)])."""
    from concurrent.futures import ThreadPoolExecutor
    q = lambda v: round(round(v / resolution) * resolution, 6)
    lo, hi = q(lo), q(hi)
    hist = []
    while hi - lo > resolution + 1e-9:
        n = round((hi - lo) / resolution)
        pts = sorted({q(lo + resolution * max(1, round(n * k / (jobs + 1)))) for k in range(1, jobs + 1)} - {hi})
        with ThreadPoolExecutor(len(pts)) as ex:
            res = list(ex.map(lambda v: (v, *passes(netlist, wd, v, reltol=reltol)), pts))
        for v, ok_, f, dt in res:
            hist.append((v, ok_, f, round(dt, 1)))
            log(f"[vmin] {v:.3f} V: {'pass' if ok_ else 'FAIL ' + (f[0] if f else '')} ({dt:.0f} s)")
        good = [v for v, ok_, _, _ in res if ok_]
        bad = [v for v, ok_, _, _ in res if not ok_]
        if good:
            hi = min(good)
        lo = max([lo] + [v for v in bad if v < hi])
    return hi, hist
