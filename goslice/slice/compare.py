"""The custom slice (goslice.slice.flow, our cells, pitch-matched) against the same RTL through Yosys + ORFS onto kit
cells plus our scan flops (goslice.slice.orfs), on their Magic-extracted netlists (R + C).

    python -m goslice slice-compare [--jobs 3] [--vmin-search] [--no-measure]   -> reports/slice_compare.md

  1. both built and signed off (build/slice, build/slice_orfs; an existing clean result is reused)
  2. ONE ngspice session (bench.scan_session): the scan-in / capture / scan-out sequence (model.scan_test) on the
     custom slice at the low supply and 1.8 V and on the ORFS slice at the low supply, at its lowest working supply
     (VMIN_FILE, found by --vmin-search: orfs.vmin_search, 10 mV) and at 1.8 V
  3. the kit cells of the ORFS slice characterized at the low supply and at its minimum supply (kitlib), our two
     scan flops at the minimum supply (charz); OpenSTA on the routed ORFS slice (OpenRCX SPEF) with them
  4. measure.py's period search and energy per add at -40/27/125 C for both at 1.8 V, the custom slice at the low
     supply and the ORFS slice at its minimum supply
"""
import json
import os
import re
import time
import tomllib
from concurrent.futures import as_completed
from pathlib import Path

from .. import LIB, ROOT, GosliceError, Hang
from .. import orfs as orfs_flow, tools
from ..build import BUILD
from ..sim import supplies
from . import bench, flow, measure, orfs

OUT = BUILD / "slice_compare"
REPORT = ROOT / "reports" / "slice_compare.md"
VMIN_FILE = ROOT / "flow" / "slice_orfs" / "vmin.toml"
TOP = orfs.TOP
# The one-session test runs at the project's reltol (bench.RELTOL = 1e-4): at 1e-3 (2.3x faster) the ORFS slice at
# 0.60 V changed from pass to fail, so the looser setting is not used.
SESSION_RELTOL = bench.RELTOL


def vmin():
    return tomllib.loads(VMIN_FILE.read_text())["vmin"]


def write_vmin(v, hist, seconds):
    VMIN_FILE.write_text(
        "# Lowest supply (10 mV steps) at which the ORFS slice (goslice/slice/orfs.py) passes the scan test\n"
        "# (goslice.slice.bench.scan_session, low-supply periods bench.TIMING['lo'], tt 27 C, extracted R+C netlist,\n"
        f"# reltol {SESSION_RELTOL:g}),\n"
        "# found by `python -m goslice slice-compare --vmin-search` (orfs.vmin_search)\n"
        f"vmin = {v:.2f}\n"
        f"# probes (V, pass): {', '.join(f'{x:.2f} {int(ok)}' for x, ok, *_ in sorted(hist))}; {seconds:.0f} s\n")


def custom_slice(threads=2, log=print):
    res_file = flow.OUT / f"{TOP}_result.json"
    if res_file.exists():
        r = json.loads(res_file.read_text())
        if r.get("full") and not r.get("magic") and not r.get("klayout") and r.get("lvs_ok") and Path(r["gds"]).exists():
            return r
    return flow.build(full=True, threads=threads, log=log)


def orfs_slice(jobs=2, log=print):
    res_file = orfs.OUT / "result.json"
    if res_file.exists():
        r = json.loads(res_file.read_text())
        if r.get("ok") and Path(r["gds"]).exists():
            return r
    return orfs.build(jobs=jobs, log=log)


def extracted(custom, orfs_res, wd):
    """R+C extraction of both, reduced as in bench.run_scan. Returns (custom netlist, ORFS netlist)."""
    out = {}
    for name, r in (("custom", custom), ("orfs", orfs_res)):
        d = Path(wd) / name
        d.mkdir(parents=True, exist_ok=True)
        net, gds = d / f"{TOP}_net.spice", Path(r["gds"]).resolve()
        if net.exists() and net.stat().st_mtime > gds.stat().st_mtime:     # keeps measure.py's deck cache valid
            out[name] = net
            continue
        rc = tools.extract(gds, TOP, d, rc=True)
        out[name] = bench.reduce_rc(rc, net)[0]
    return out["custom"], out["orfs"]


def session_runs(custom_net, orfs_net, vmin_v, orfs_at_low=True, orfs_min=True):
    vlo, vhi = supplies()
    runs = [bench.ScanRun(custom_net, TOP, "clo", vlo), bench.ScanRun(custom_net, TOP, "chi", vhi)]
    if orfs_at_low:
        runs.append(bench.ScanRun(orfs_net, TOP, "olo", vlo))
    if orfs_min:
        runs.append(bench.ScanRun(orfs_net, TOP, "omin", vmin_v))
    runs.append(bench.ScanRun(orfs_net, TOP, "ohi", vhi))
    return runs


def one_session(custom_net, orfs_net, wd, vmin_v=None, orfs_at_low=True, reltol=SESSION_RELTOL, orfs_min=True):
    """The scan test on both versions in ONE ngspice session. Returns ({sfx: (supply, [failures])}, {sfx: SO bits},
    seconds). orfs_min=False leaves out the ORFS slice at its minimum supply (the CI session: custom slice at the
    low supply and 1.8 V, ORFS slice at 1.8 V)."""
    runs = session_runs(custom_net, orfs_net, vmin_v or vmin(), orfs_at_low, orfs_min)
    fails, stream, dt = bench.scan_session(runs, wd, "both", reltol=reltol)
    per = {r.sfx: (r.v, [f for f in fails if f.startswith(f"{r.sfx} ")]) for r in runs}
    return per, stream, dt


# ---- Liberty and STA at the low supplies ----------------------------------------------------------------

def our_flops_liberty(v, jobs, log=print):
    """sdff_1 and sdff_eq_1 at tt 25 C, v (the views hold only the project's two supplies)."""
    from .. import charz
    d = OUT / "ourlib"
    c = charz.Corner("tt", 25, v)
    charz.run(names=["sdff_1", "sdff_eq_1"], jobs=jobs, corner_list=[c], log=log, outdir=d)
    return d / f"{LIB}__{c.name}.lib"


STA_SDC = """# every port constrained (zero external delay; orfs.sta fails on an unconstrained endpoint); minimum period =
# period - worst register-to-register setup slack
create_clock -name clk -period {period} [get_ports CLK]
set_propagated_clock [all_clocks]
set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports CLK]]
set_output_delay 0 -clock clk [all_outputs]
"""


def sta_min_period(res, libs, wd, period_ns, name):
    wd = Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    sdc = wd / f"{name}.sdc"
    sdc.write_text(STA_SDC.format(period=period_ns))
    s = orfs_flow.sta(res, wd, TOP, libs, sdc=sdc, name=name)
    if s["reg2reg"] is None:
        raise GosliceError(f"OpenSTA on {TOP}: no register-to-register path; see {wd / (name + '.log')}")
    s["min_period_ns"] = round(period_ns - s["reg2reg"]["wns_ns"], 3)
    s.pop("text")
    return s


def liberty_and_sta(r, jobs, log=print, flop_liberty=True):
    """Kit cells of the ORFS slice at the low supply and at vmin (kitlib), our flops at vmin, then OpenSTA."""
    from . import kitlib
    from ..tech import kit_path
    vlo, vhi = supplies()
    names = kitlib.kit_cells(r["orfs"]["cells"])
    res = Path(r["orfs"]["gds"]).parent
    r["kitlib"], r["sta"] = {}, {}
    libs = {f"{vhi:.2f} V": ([kit_path(orfs_flow.KIT_LIB), orfs_flow.FLOW_LIB], "kit tt_025C_1v80 + ours tt_025C_1v80")}
    for v in sorted({vlo, r["vmin"]}):
        t1 = time.time()
        path, data = kitlib.characterize(names, v, jobs=jobs, log=log)
        nf = sorted(n.split("__")[1] for n, d in data.items() if "nonfunctional" in d)
        r["kitlib"][f"{v:.2f} V"] = {"path": str(path.relative_to(ROOT)), "cells": len(names), "nonfunctional": nf,
                                      "seconds": round(time.time() - t1, 1)}
        if nf:
            r["missing"].append(f"OpenSTA at {v:.2f} V: kit cells not functional there ({', '.join(nf)})")
            continue
        ours = ROOT / "views" / f"{LIB}__tt_025C_{int(round(v * 100)) // 100}v{int(round(v * 100)) % 100:02d}.lib"
        if not ours.exists():
            if not flop_liberty:
                r["missing"].append(f"OpenSTA at {v:.2f} V: our flops have no Liberty there (views/ holds 0.40 and "
                                    f"1.8 V; run without --no-flop-liberty to characterize sdff_1/sdff_eq_1 there)")
                continue
            ours = our_flops_liberty(v, jobs, log)
        libs[f"{v:.2f} V"] = ([path, ours], f"{path.name} + {ours.name}")
    for k, (ls, desc) in libs.items():
        period_ns = 1e6 if float(k.split()[0]) < 1.0 else 10.0
        try:
            st = sta_min_period(res, ls, OUT / "sta", period_ns, f"sta_{k.split()[0]}")
            st["libs"] = desc
            r["sta"][k] = st
        except Hang:
            raise
        except Exception as e:
            r["missing"].append(f"OpenSTA at {k}: {str(e)[:200]}")


# ---- measurements -----------------------------------------------------------------------------------------

def _condition(args):
    try:
        return args, measure.condition(args), None
    except Hang:        # a hung run is an error of the run, never "no passing period"
        raise
    except Exception as e:      # no passing period found (e.g. the kit cells at -40 C near their minimum supply)
        return args, None, str(e)[:300]


def measure_both(custom_net, orfs_net, vmin_v, jobs, log=print, names=("custom", "orfs"), temps=measure.TEMPS):
    vlo, vhi = supplies()
    conds = []
    for name, net, low in (("custom", custom_net, vlo), ("orfs", orfs_net, vmin_v)):
        if name not in names:
            continue
        d = OUT / "measure" / name
        d.mkdir(parents=True, exist_ok=True)
        for sfx, v in (("lo", low), ("hi", vhi)):
            for t in temps:
                seed = measure.GUESS[sfx] * measure.TEMP_FACTOR[sfx][t]
                conds.append((name, (str(net), TOP, str(d), sfx, v, t, seed)))
    conds.sort(key=lambda c: (c[1][5] != 27, c[1][3] == "lo"))     # 27 C first, then 1.8 V, then the slow ones
    out = {}
    t0 = time.time()
    with tools.process_pool(jobs) as ex:
        futs = {ex.submit(_condition, a): n for n, a in conds}
        for f in as_completed(futs):
            n = futs[f]
            a, r, err = f.result()
            out[(n, a[3], a[5])] = r if r else {"error": err, "vdd": a[4]}
            log(f"[compare] {n} {a[4]} V {a[5]} C: " + (f"T = {r['period']:.4g} s, E/add {r['e_add']:.4g} J"
                                                      if r else f"FAILED {err}") + f" ({time.time() - t0:.0f} s)")
    return out


def stored_measurements():
    """Results of earlier measure_both runs (measure.condition writes result_<sfx>_<temp>.json; its decks are cached
    by content, so a new run returns the same numbers)."""
    out = {}
    for name in ("custom", "orfs"):
        for f in sorted((OUT / "measure" / name).glob("result_*_*.json")):
            r = json.loads(f.read_text())
            out[(name, r["sfx"], r["temp"])] = r
    return out


# ---- report -------------------------------------------------------------------------------------------------

def _eng(x, unit):
    return flow._eng(x, unit)


def paper_lines():
    return [f"- {flow.PAPER}."]


def _gain(m, a, b):
    x, y = (m or {}).get(a), (m or {}).get(b)
    if not x or not y or "error" in x or "error" in y:
        return "not measured."
    f = lambda k: f"{(x[k] / y[k] - 1) * 100:+.1f} %"
    return (f"critical path {f('period')}, energy/add {f('e_add')}, leakage energy/add {f('e_leak')}, "
            f"EDP {f('edp')} (custom relative to ORFS).")


def write_report(r, path=REPORT):
    vlo, vhi = supplies()
    w = r["custom"]["widths"]
    c, o = r["custom"], r["orfs"]
    L = ["# Custom slice vs the same RTL through Yosys + OpenROAD-flow-scripts", "",
         f"Command: `python -m goslice slice-compare --jobs {r['jobs']}` ({r['seconds']:.0f} s wall; "
         f"{'vmin searched in this run' if r.get('vmin_searched') else 'vmin from flow/slice_orfs/vmin.toml'}). "
         "Only numbers measured by this command are in this file.", "",
         "- **custom**: goslice.slice.flow (our cells only, pitch-matched rows, scan flops sdff_1, sum flops sdff_eq_1), "
         "build/slice/.",
         "- **ORFS**: rtl/slice8.v -> Yosys (registers onto our sdff_1 / sdff_eq_1 by `extract` with "
         "flow/slice_orfs/scan_map.v) -> ORFS sky130hd (flow/slice_orfs/config.mk: kit cells for logic and clock "
         "tree, our cells DONT_USE except the flops, kit tap cells every 14 um, no port buffers, 3.0 ns clock), "
         "build/slice_orfs/ (`python -m goslice slice-orfs`).", ""]
    L += ["## Layout and sign-off", "",
          "| | custom | ORFS |", "|---|---:|---:|",
          f"| logic cells (um2) | {c['area_cells'] - r['custom_flop_area']:.1f} | {o['area']['logic']:.1f} |",
          f"| flops (um2) | {r['custom_flop_area']:.1f} | {o['area']['flops']:.1f} |",
          f"| taps (um2) | {c['area_taps']:.1f} | {o['area']['taps']:.1f} |",
          f"| cells without taps/fills (um2) | {c['area_cells']:.1f} | {o['area']['logic'] + o['area']['flops']:.1f} |",
          f"| placement / die (um2) | {c['area_bbox']:.1f} ({c['width']:.2f} x {c['height']:.2f}) | "
          f"{o['die']['area']:.1f} ({o['die']['w']} x {o['die']['h']}, CORE_UTILIZATION 40) |",
          f"| Magic drc(full) / KLayout kit deck | {sum(c['magic'].values())} / {sum(c['klayout'].values())} | "
          f"{sum(o['magic'].values())} / {sum(o['klayout'].values())} |",
          f"| netgen LVS vs powered netlist | {c['lvs']} | {o['lvs']} |",
          f"| detailed-route violations | {c['drt_violations']} | {o['drt_violations']} |", "",
          f"ORFS kit cell types: {', '.join(x.replace('sky130_fd_sc_hd__', '') for x in o['kit_logic'])}.", ""]
    s = r["session"]
    L += ["## One ngspice session, both versions", ""]
    if s is None:
        L += ["Not run by this command (`--no-session`, and no stored session of these netlists and settings). The "
              "same one-session test in its CI form (custom slice at the low supply and 1.8 V, ORFS slice at 1.8 V, "
              "reltol 1e-4) runs in `make test` (tests/cases/test_12_slice_orfs.py).", ""]
    else:
        L += [f"One ngspice session (`build/slice_compare/both.sp`, {s['seconds']:.0f} s, reltol {SESSION_RELTOL:g}), "
              f"extracted R+C netlists, tt 27 C, the scan sequence of goslice.slice.model.scan_test (pairs "
              f"{', '.join(f'{a:#04x}+{b:#04x}+{ci}' for a, b, ci in bench.SCAN_PAIRS)}: 26 shifts in, 4 captures, "
              "26 shifts out), SO/S/CO compared with the model after every edge once the chain is known, full swing.",
              "", "| version | supply | periods shift / capture | result |", "|---|---|---|---|"]
        for sfx, (v, f) in s["per"].items():
            ver = "custom" if sfx.startswith("c") else "ORFS"
            tm = bench.TIMING["hi" if v >= 1.0 else "lo"]
            L.append(f"| {ver} | {v:.2f} V | {_eng(tm[0], 's')} / {_eng(tm[1], 's')} | "
                     f"{'pass' if not f else f'FAIL ({len(f)} mismatches, first: {f[0]})'} |")
    vm = r["vmin"]
    L += ["", f"Lowest supply at which the ORFS slice passed the whole scan test (flow/slice_orfs/vmin.toml, same test "
          f"and periods): **{vm:.2f} V** ({r.get('vmin_note', '')}).", ""]
    if r.get("sta"):
        L += ["## OpenSTA on the ORFS slice (OpenRCX SPEF, reg-to-reg, tt 25 C)", "",
              "| supply | Liberty | min period (period - WNS) | worst hold slack | cells on the worst path |",
              "|---|---|---:|---:|---|"]
        for k, st in r["sta"].items():
            L.append(f"| {k} | {st['libs']} | {_eng(st['min_period_ns'] * 1e-9, 's')} | "
                     f"{_eng(st['reg2reg']['hold_wns_ns'] * 1e-9, 's')} | "
                     f"{', '.join(x.split('__')[1] for x in st['reg2reg']['path_cells'])} |")
        L.append("")
        if r.get("kitlib"):
            for k, kl in r["kitlib"].items():
                nf = kl["nonfunctional"]
                L.append(f"- kit cells at {k}: {kl['cells']} characterized (goslice.charz on the kit SPICE netlists, "
                         f"{kl['seconds']:.0f} s) -> `{kl['path']}`; not functional there: {', '.join(nf) or 'none'}.")
            L.append("")
    m = r.get("measure")
    if m:
        L += ["## Critical path and energy (measure.py on the extracted netlists, tt)", "",
              *(["Stored results of earlier `measure_both` runs of this module (`--no-measure` reads "
                 "build/slice_compare/measure/*/result_*.json).", ""] if r.get("measure_stored") else []),
              "Critical path: shortest clock period at which the worst carry transitions capture (period search, "
              f"resolution {measure.RESOLUTION}x); energy per add: {measure.ADDS} random adds at that period; leakage "
              "energy per add = VDD x I_leak x T; EDP = energy per add x T.", "",
              "| version | supply | T (C) | critical path | energy/add | leakage energy/add | EDP |",
              "|---|---|---:|---:|---:|---:|---:|"]
        for (n, sfx, t) in sorted(m, key=lambda k: (k[0], k[1] != "lo", k[2])):
            x = m[(n, sfx, t)]
            if "error" in x:
                L.append(f"| {n} | {x['vdd']:.2f} V | {t} | no passing period ({x['error'][:80]}) | - | - | - |")
                continue
            L.append(f"| {n} | {x['vdd']:.2f} V | {t} | {_eng(x['period'], 's')} | {_eng(x['e_add'], 'J')} | "
                     f"{_eng(x['e_leak'], 'J')} | {_eng(x['edp'], 'Js')} |")
        L.append("")
    miss = r.get("missing", [])
    L += ["## Kit-only baseline (../shared/baseline/kit-slice.md, 1.8 V, ORFS defaults, kit sdfxtp_1)", "",
          f"- standard cells {flow.BASELINE['std_cells']} um2 ({flow.BASELINE['std_cells_no_io']} um2 without the "
          f"29 port buffers), flops {flow.BASELINE['flops']} um2, combinational {flow.BASELINE['comb']} um2, "
          f"core {flow.BASELINE['core']} um2; OpenSTA tt reg-to-reg min period 1.49 ns; leakage 0.56 nW (kit Liberty). "
          "These are the baseline's STA numbers, not ngspice on an extraction.", "",
          "## The paper (130 nm) beside ours", ""] + paper_lines() + [
          f"- ours, area: sdff_eq_1 (equalized) {w['sdff_eq_1']:.2f} um wide vs sdff_1 {w['sdff_1']:.2f} um: "
          f"{(w['sdff_eq_1'] / w['sdff_1'] - 1) * 100:+.1f} % flop area (paper: about +27 %).",
          "- ours, custom vs ORFS at 1.8 V 27 C (tables above): " + _gain(m, ("custom", "hi", 27), ("orfs", "hi", 27)),
          "- ours, custom at the low supply vs ORFS at its minimum supply, 27 C: " + _gain(m, ("custom", "lo", 27),
                                                                                            ("orfs", "lo", 27)),
          "- the paper compares equalized vs plain output flops in one design; custom vs ORFS differs in every cell, "
          "so the rows above are set beside the paper's numbers, not against them.", ""]
    if miss:
        L += ["## Not measured", ""] + [f"- {x}" for x in miss] + [""]
    path.write_text("\n".join(L))
    return path


def session_key(cnet, onet, vmin_v):
    import hashlib
    return hashlib.sha256(b"".join(Path(x).read_bytes() for x in (cnet, onet)) + repr(
        (vmin_v, SESSION_RELTOL, bench.SCAN_PAIRS, bench.TIMING)).encode()).hexdigest()


def stored_session(wd, key):
    """The session stored in wd/session.json when it ran on the same netlists and settings, else None."""
    f = Path(wd) / "session.json"
    cached = json.loads(f.read_text()) if f.exists() else {}
    if cached.get("key") != key:
        return None
    cached["per"] = {k: tuple(v) for k, v in cached["per"].items()}
    return cached


def run_session(cnet, onet, wd, vmin_v):
    """The comparison's session (custom at the low supply and 1.8 V, ORFS at its minimum supply and 1.8 V), stored
    in wd/session.json under its key."""
    per, stream, dt = one_session(cnet, onet, wd, vmin_v, orfs_at_low=False)   # 0.40 V: the vmin probes
    s = {"per": per, "so": stream, "seconds": round(dt, 1), "key": session_key(cnet, onet, vmin_v)}
    (Path(wd) / "session.json").write_text(json.dumps(s, indent=1))
    return s


def command(jobs=3, vmin_search=False, do_measure=True, temps=measure.TEMPS, flop_liberty=True, log=print,
            do_session=True):
    t0 = time.time()
    r = {"jobs": jobs, "missing": []}
    r["custom"] = custom_slice(threads=min(jobs, 2), log=log)
    w = r["custom"]["widths"]        # the custom slice holds the same 26 flops: 18 sdff_1, 8 sdff_eq_1
    r["custom_flop_area"] = round(((orfs.N_FLOPS - orfs.N_EQ) * w["sdff_1"] + orfs.N_EQ * w["sdff_eq_1"]) * 2.72, 3)
    r["orfs"] = orfs_slice(jobs=min(jobs, 2), log=log)
    wd = OUT
    wd.mkdir(parents=True, exist_ok=True)
    cnet, onet = extracted(r["custom"], r["orfs"], wd)
    if vmin_search:
        t1 = time.time()
        ok, f, _ = orfs.passes(onet, wd / "vmin", supplies()[0], reltol=SESSION_RELTOL)
        if ok:
            v, hist = supplies()[0], [(supplies()[0], True, [], 0)]
        else:
            # upper end: the recorded minimum (it passed at this reltol) when there is one, else 1.0 V
            hi = vmin() if VMIN_FILE.exists() else 1.0
            v, hist = orfs.vmin_search(onet, wd / "vmin", supplies()[0], hi, jobs=jobs, log=log,
                                       reltol=SESSION_RELTOL)
            hist.append((supplies()[0], False, f, 0))
        write_vmin(v, hist, time.time() - t1)
        r["vmin_searched"] = True
    r["vmin"] = vmin()
    r["vmin_note"] = VMIN_FILE.read_text().splitlines()[-1].lstrip("# ")
    from concurrent.futures import ThreadPoolExecutor
    key = session_key(cnet, onet, r["vmin"])
    cached = stored_session(wd, key)
    # The session is one single-threaded ngspice run of about an hour: it runs in a thread beside the Liberty, STA
    # and measurement pool (jobs - 1 processes), not before them.
    ex = ThreadPoolExecutor(1)
    sess = None
    if cached:                            # the same netlists, supplies and settings: the stored session
        r["session"] = cached
    elif not do_session:
        r["session"] = None
        r["missing"].append("the one ngspice session (--no-session, none stored for these netlists and settings)")
    else:
        log("[compare] one ngspice session on both versions started in the background")
        sess = ex.submit(run_session, cnet, onet, wd, r["vmin"])
    pool = max(1, jobs - (sess is not None))
    liberty_and_sta(r, pool, log, flop_liberty)
    if do_measure:
        r["measure"] = measure_both(cnet, onet, r["vmin"], pool, log, temps=temps)
    else:
        r["measure"] = stored_measurements()
        r["measure_stored"] = True
    if sess is not None:
        r["session"] = sess.result()
    ex.shutdown()
    if r["session"]:
        log(f"[compare] one session {r['session']['seconds']:.0f} s: " + "; ".join(
            f"{k} {v} V {'pass' if not f else 'FAIL'}" for k, (v, f) in r["session"]["per"].items()))
    vlo, vhi = supplies()
    for n, low in (("custom", vlo), ("orfs", r["vmin"])):
        for sfx, v in (("lo", low), ("hi", vhi)):
            for t in measure.TEMPS:
                if (n, sfx, t) not in r["measure"]:
                    r["missing"].append(f"{n} at {v:.2f} V, {t} C: critical path / energy not measured (time)")
    r["seconds"] = round(time.time() - t0, 1)
    path = write_report(r)
    log(f"[compare] report -> {path.relative_to(ROOT)} ({r['seconds']:.0f} s)")
    return 0
