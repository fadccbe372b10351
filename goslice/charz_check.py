"""Checks and report around the characterizer (goslice.charz):

resim()        one arc per cell re-simulated by a plain ngspice transient (trig/targ .meas on a PULSE input)
               at an off-grid slew/load point, compared with the bilinear interpolation of the Liberty table
kit_compare()  the same characterizer on the kit's sky130_fd_sc_hd__inv_1 / __nand2_1 SPICE netlists at the
               kit's own index points, tt 25 C 1.8 V, against sky130_fd_sc_hd__tt_025C_1v80.lib
sweep()        delay and leakage against supply and temperature per cell family (reports/liberty_<family>.png)
sweep_flops()  clock-to-Q and leakage of the flops against supply and temperature (reports/liberty_flops*.png)
liberty_command()  `python -m goslice liberty [--report]`
"""
import json
import math
import re
import time
from concurrent.futures import as_completed
from pathlib import Path

from . import LIB, ROOT, GosliceError, Hang
from . import cellspec, charz, liberty
from .tools import kit_hd, kit_models, ngspice, process_pool

RESIM_TOL = 0.10
KIT_NOTES = """Reading the kit comparison:
- The middle entry of each table agrees within about 20 %; the mean deviation over the 49 entries is within about 26 %.
- The extreme relative deviations (cell_fall down to -100 % and beyond) sit at the slowest input transition
  (1.5 ns) with the lightest loads, where the delay itself goes through zero (the output switches before the
  input reaches 50 %); a small absolute difference is a huge ratio there.
- Our runs use the kit's SPICE netlist, i.e. the schematic without layout parasitics, and the models in the
  installed kit; the kit's Liberty was produced by SkyWater with their own flow (netlist, simulator and model
  revision not stated in the file). Our pull-up (rise) is slower and our pull-down (fall) faster than the kit's
  tables at the same index points, consistently for both cells, which points at a device-model difference
  (pfet_01v8_hvt / nfet_01v8) rather than at the bench; the bench itself is checked by the re-simulation
  above (on-grid agreement better than 2 %). Pin capacitance is about 10 % lower than the kit's (no wiring
  parasitics in the schematic). Leakage differs most (factor 1.4 to 3.6): the kit's numbers are not
  reproduced by the installed tt models at 25 C.
- sky130_fd_sc_hd__dfxtp_1: see the next section."""
QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
KIT_CELLS = {"sky130_fd_sc_hd__inv_1": {"Y": "~A"}, "sky130_fd_sc_hd__nand2_1": {"Y": "~(A & B)"}}
SWEEP_V = (0.3, 0.35, 0.4, 0.45, 0.5, 0.6, 0.7, 0.8, 1.0, 1.2, 1.5, 1.8)
SWEEP_LOAD = 2e-15
# flops: fewer supply points (a flop point runs the Liberty bench's timing part: clock-to-Q, and one .op per
# leakage state, up to 64 for the scan enable flops: about 30 s per point for those, so 10 supplies
# x 3 temperatures x 8 flops would take about 35 min with 2 jobs)
FLOP_SWEEP_V = (0.3, 0.4, 0.5, 0.6, 0.8, 1.2, 1.8)


# ------------------------------------------------------------------------------------------------
# re-simulation at an off-grid point

def _pick_group(t):
    groups = charz.arc_groups(t)
    single = [g for g in groups if len(g[3]) == 1]
    return (single or groups)[0]


def offgrid(i1, i2):
    """Geometric middle of the 3rd/4th index points: away from every grid point."""
    return math.sqrt(i1[2] * i1[3]), math.sqrt(i2[2] * i2[3])


def resim_deck(corner, items):
    """items: [(target, group, slew s, load F, expected {quantity: s})]; one .control transient per edge."""
    V = corner.vdd
    L = [f"* goslice resim {corner.name}", f"* models: {Path(kit_models()).name} {corner.process}, trimmed",
         ".include models.spice"]
    for k, (t, *_rest) in enumerate(items):
        L.append(f".include cell{k}.spice")
    L += [f".temp {corner.temp:g}", charz.OPTIONS, f"vdd vdd 0 {V:g}"]
    ctl = []
    for k, (t, (pin, out, sense, vecs), slew, load, exp) in enumerate(items):
        for j, side in enumerate(vecs):
            tag = f"k{k}v{j}"
            conn = ["vdd" if p in ("VPWR", "VPB") else "0" if p in ("VGND", "VNB") else f"{tag}_{p.lower()}"
                    for p in t.ports]
            L.append(f"x{tag} {' '.join(conn)} {t.name}")
            for p in t.inputs:
                lv = 0 if p == pin else V * side[p]
                L.append(f"v{tag}_{p.lower()} {tag}_{p.lower()} 0 pulse({lv:g} {lv:g} 0 1e-9 1e-9 1 10)")
            for o in t.outputs:
                L.append(f"c{tag}_{o.lower()} {tag}_{o.lower()} 0 {load if o == out else charz.LOADS_FF[0] * 1e-15:.6g}")
            ramp = slew * charz.RAMP
            td = ramp / 10
            for rise in (True, False):
                orise = rise == (sense == "positive_unate")
                d = exp["cell_rise" if orise else "cell_fall"]
                tr = exp["rise_transition" if orise else "fall_transition"]
                tstop = td + ramp + 5 * (abs(d) + tr)
                tmax = min(tr, ramp) / 50
                a, b = (0, V) if rise else (V, 0)
                src = f"v{tag}_{pin.lower()}"
                e_in, e_out = ("rise", "rise" if orise else "fall") if rise else ("fall", "rise" if orise else "fall")
                vo, vi = f"v({tag}_{out.lower()})", f"v({tag}_{pin.lower()})"
                name = f"r{k}_{j}_{'r' if orise else 'f'}"
                ctl += [f"alter @{src}[pulse] = [ {a:g} {b:g} {td:.6g} {ramp:.6g} {ramp:.6g} 1e3 2e3 ]",
                        f"tran {tmax:.6g} {tstop:.6g} 0 {tmax:.6g}",
                        f"meas tran {name}_d trig {vi} val={V / 2:g} {e_in}=1 targ {vo} val={V / 2:g} {e_out}=1",
                        f"meas tran {name}_t trig {vo} val={(0.2 if orise else 0.8) * V:g} {e_out}=1 "
                        f"targ {vo} val={(0.8 if orise else 0.2) * V:g} {e_out}=1",
                        "destroy all"]
            ctl.append(f"alter @{src}[pulse] = [ 0 0 0 1e-9 1e-9 1 10 ]")
    L += [".control", "set noaskquit"] + ctl + [".endc", ".end"]
    return "\n".join(L) + "\n"


def _run_deck(run):
    """One re-simulation run (cached by content): run = (cache tag, work dir, deck text, models, netlists,
    measurement regex). Returns {name: value}."""
    tag, wd, text, models, netlists, pattern = run
    key = charz.cache_key(tag, text, models, *netlists)
    cf = charz.WORK / "cache" / f"resim_{key}.json"
    if cf.exists():
        return json.loads(cf.read_text())
    wd.mkdir(parents=True, exist_ok=True)
    for k, n in enumerate(netlists):
        (wd / f"cell{k}.spice").write_text(n)
    (wd / "resim.sp").write_text(text)
    (wd / "models.spice").write_text(models)
    out = ngspice(wd / "resim.sp", wd, "resim.log", timeout=3600)
    meas = {m.group(1): float(m.group(2)) for m in re.finditer(pattern, out, re.M)}
    cf.parent.mkdir(parents=True, exist_ok=True)
    tmp = cf.with_suffix(".tmp")
    tmp.write_text(json.dumps(meas))
    tmp.replace(cf)
    return meas


def _resim_plan(lib_path, corner, nets):
    """The runs that re-simulate one Liberty file and the function that turns their measurements into
    {cell: {quantity: (table value s, simulated s, relative error)}}: the gates in one deck, each flop in its own
    (its time step and stop time follow its own clock-to-Q)."""
    lib = liberty.read(lib_path)
    lcells = liberty.cells(lib)
    items, flops = [], []
    for name, lc in lcells.items():
        cell = cellspec.get(name)
        if not cell.inputs:
            continue
        t = charz.target_from_cell(cell, *nets[cell.name])
        if getattr(cell, "sequential", False):
            q = next(iter(t.seq["next"]))
            tg = next(g for g in liberty.timing_groups(lc, q) if g.attrs.get("timing_type") == "rising_edge")
            i1, i2, _ = liberty.table(tg.sub("cell_rise")[0])
            s_ns, c_pf = offgrid(i1, i2)
            exp = {qq: liberty.interp(liberty.table(tg.sub(qq)[0]), s_ns, c_pf) * 1e-9 for qq in QUANTITIES}
            flops.append((t, s_ns * 1e-9, c_pf * 1e-12, exp, i1[0] * 1e-9))
            continue
        pin, out, sense, vecs = _pick_group(t)
        tg = next(g for g in liberty.timing_groups(lc, out)
                  if g.attrs["related_pin"] == pin and g.attrs["timing_sense"] == sense)
        i1, i2, _ = liberty.table(tg.sub("cell_rise")[0])
        s_ns, c_pf = offgrid(i1, i2)
        exp = {q: liberty.interp(liberty.table(tg.sub(q)[0]), s_ns, c_pf) * 1e-9 for q in QUANTITIES}
        items.append((t, (pin, out, sense, vecs), s_ns * 1e-9, c_pf * 1e-12, exp))
    runs = []
    if items:
        text = resim_deck(corner, items)
        nl = [it[0].netlist for it in items]
        runs.append(("resim-1", charz.WORK / "resim" / corner.name, text,
                     charz.model_text(corner.process, "".join(nl)), nl, r"^(r\d+_\d+_[rf]_[dt])\s*=\s*([-+0-9.eE]+)"))
    for f in flops:
        text = resim_seq_deck(corner, [f])
        runs.append(("resim-seq-2", charz.WORK / "resim_seq" / corner.name / f[0].name, text,
                     charz.model_text(corner.process, f[0].netlist), [f[0].netlist],
                     r"^(f\d+_[rf]_[dt])\s*=\s*([-+0-9.eE]+)"))

    def finish(results):
        res = {}
        if items:
            meas = results[0]
            for k, (t, (pin, out, sense, vecs), slew, load, exp) in enumerate(items):
                r = {}
                for q in QUANTITIES:
                    e = "r" if "rise" in q else "f"
                    kind = "d" if q.startswith("cell") else "t"
                    vals = [meas.get(f"r{k}_{j}_{e}_{kind}") for j in range(len(vecs))]
                    if any(v is None for v in vals):
                        r[q] = (exp[q], None, math.inf)
                        continue
                    sim = max(abs(v) if kind == "t" else v for v in vals)
                    r[q] = (exp[q], sim, abs(exp[q] - sim) / abs(sim))
                res[t.name] = {"arc": f"{pin}->{out} ({sense}, {len(vecs)} vector{'s' if len(vecs) > 1 else ''})",
                               "slew": slew, "load": load, "q": r}
        for (t, slew, load, exp, _), meas in zip(flops, results[1 if items else 0:]):
            r = {}
            for qq in QUANTITIES:
                e = "r" if "rise" in qq else "f"
                v = meas.get(f"f0_{e}_{'d' if qq.startswith('cell') else 't'}")
                r[qq] = (exp[qq], v, math.inf if v is None else abs(exp[qq] - abs(v)) / abs(v))
            res[t.name] = {"arc": f"CLK->{next(iter(t.seq['next']))} (rising_edge)", "slew": slew, "load": load,
                           "q": r}
        return res
    return runs, finish


def resim_many(files, nets=None, jobs=2):
    """files: [(Liberty path, corner)]. Every run of every file in one pool of `jobs` ngspice processes.
    Returns one result per file (see _resim_plan)."""
    from concurrent.futures import ThreadPoolExecutor
    if nets is None:
        names = {n for p, _ in files for n in liberty.cells(liberty.read(p))}
        nets = charz.extract_all([cellspec.get(n.split("__", 1)[1]) for n in sorted(names)], jobs)
    plans = [_resim_plan(p, c, nets) for p, c in files]
    runs = [r for rs, _ in plans for r in rs]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        meas = list(ex.map(_run_deck, runs))
    out, k = [], 0
    for rs, finish in plans:
        out.append(finish(meas[k:k + len(rs)]))
        k += len(rs)
    return out


def resim(lib_path, corner, nets=None, jobs=2, log=lambda *_: None):
    """{cell: {quantity: (table value s, simulated s, relative error)}} for one Liberty file: one arc per cell
    (clock-to-Q for the flops) at an off-grid point, by a plain transient."""
    return resim_many([(lib_path, corner)], nets, jobs)[0]


def resim_seq_deck(corner, items):
    """items: [(target, slew s, load F, expected {quantity: s})]; one plain transient (PWL sources, .meas
    trig/targ) with every flop as its own instance: a fast preset edge stores Q = 0, D rises, CLK rises with
    the off-grid slew (Q rises), D falls, CLK rises again (Q falls). Mode inputs select D (charz_seq.data_vector)."""
    from . import charz_seq
    V = corner.vdd
    L = [f"* goslice resim (flops) {corner.name}", f"* models: {Path(kit_models()).name} {corner.process}, trimmed",
         ".include models.spice"]
    for k, _ in enumerate(items):
        L.append(f".include cell{k}.spice")
    L += [f".temp {corner.temp:g}", charz.OPTIONS, f"vdd vdd 0 {V:g}"]
    meas, tstop, tmax = [], 0.0, math.inf
    for k, (t, slew, load, exp, fast) in enumerate(items):
        tag = f"f{k}"
        ck, q, D = t.seq["clock"], next(iter(t.seq["next"])), charz_seq.main_data(t)
        lv = charz_seq.data_vector(t)
        r, rf = slew * charz.RAMP, fast * charz.RAMP
        d = max(exp["cell_rise"], exp["cell_fall"])
        tr = max(exp["rise_transition"], exp["fall_transition"])
        W = 4 * (d + tr)
        conn = ["vdd" if p in ("VPWR", "VPB") else "0" if p in ("VGND", "VNB") else f"{tag}_{p.lower()}"
                for p in t.ports]
        L.append(f"x{tag} {' '.join(conn)} {t.name}")
        t1 = rf + rf + W                      # preset edge at rf, Q settled
        t2 = t1 + 2 * rf + W                  # D rose at t1, CLK fell at t1 + rf; measured edge 1
        t3 = t2 + r + W                       # D falls, CLK falls
        t4 = t3 + 2 * rf + W                  # measured edge 2
        end = t4 + r + W
        clk = [(0, 0), (rf, 0), (2 * rf, V), (t1 + rf, V), (t1 + 2 * rf, 0), (t2, 0), (t2 + r, V), (t3 + rf, V),
               (t3 + 2 * rf, 0), (t4, 0), (t4 + r, V)]
        dat = [(0, 0), (t1, 0), (t1 + rf, V), (t3, V), (t3 + rf, 0)]
        pwl = lambda pts: "pwl(" + " ".join(f"{a:.10g} {b:g}" for a, b in pts) + ")"
        L.append(f"v{tag}_{ck.lower()} {tag}_{ck.lower()} 0 {pwl(clk)}")
        L.append(f"v{tag}_{D.lower()} {tag}_{D.lower()} 0 {pwl(dat)}")
        for p, b in lv.items():
            L.append(f"v{tag}_{p.lower()} {tag}_{p.lower()} 0 {V * b:g}")
        L.append(f"c{tag}_{q.lower()} {tag}_{q.lower()} 0 {load:.6g}")
        vq, vc = f"v({tag}_{q.lower()})", f"v({tag}_{ck.lower()})"
        for e, te in (("r", t2), ("f", t4)):
            meas += [f".meas tran {tag}_{e}_d trig {vc} val={V / 2:g} rise=1 td={te:.10g} "
                     f"targ {vq} val={V / 2:g} {'rise' if e == 'r' else 'fall'}=1 td={te:.10g}",
                     f".meas tran {tag}_{e}_t trig {vq} val={(0.2 if e == 'r' else 0.8) * V:g} "
                     f"{'rise' if e == 'r' else 'fall'}=1 td={te:.10g} targ {vq} val={(0.8 if e == 'r' else 0.2) * V:g} "
                     f"{'rise' if e == 'r' else 'fall'}=1 td={te:.10g}"]
        tstop = max(tstop, end)
        tmax = min(tmax, min(d, tr) / 50)
    L += [f".tran {tmax:.6g} {tstop:.10g} 0 {tmax:.6g}"] + meas + [".end"]
    return "\n".join(L) + "\n"


def worst(res):
    return max((e for c in res.values() for _, _, e in c["q"].values()), default=0.0)


# ------------------------------------------------------------------------------------------------
# kit comparison

def _kit_cell_group(name):
    text = Path(kit_hd("lib/sky130_fd_sc_hd__tt_025C_1v80.lib")).read_text()
    i = text.index(f'cell ("{name}")')
    depth, j = 0, text.index("{", i)
    for j in range(j, len(text)):
        if text[j] == "{":
            depth += 1
        elif text[j] == "}":
            depth -= 1
            if depth == 0:
                break
    g = liberty.parse("library (x) {\n" + text[i:j + 1] + "\n}")
    return liberty.cells(g)[name]


def kit_compare(jobs=2, log=lambda *_: None):
    """Our characterizer on kit cells vs the kit Liberty, same arcs and index points, tt 25 C 1.8 V."""
    corner = charz.Corner("tt", 25, 1.8)
    inv = cellspec.get("inv_1")
    nets = charz.extract_all([inv], 1)
    cal = charz.calibrate(charz.target_from_cell(inv, *nets["inv_1"]), corner, charz.WORK / "kit" / "_cal")
    out = {}
    for name, fn in KIT_CELLS.items():
        kc = _kit_cell_group(name)
        area = float(kc.attrs["area"])
        t = charz.kit_target(name, fn, area)
        tg0 = liberty.timing_groups(kc, "Y")[0]
        i1, i2, _ = liberty.table(tg0.sub("cell_rise")[0])
        d = charz.characterize(t, corner, cal, charz.WORK / "kit" / name,
                               slews=[x * 1e-9 for x in i1], loads=[x * 1e-12 for x in i2])
        arcs = {}
        for g in d["groups"]:
            ktg = next(x for x in liberty.timing_groups(kc, g["out"]) if x.attrs["related_pin"] == g["pin"])
            for q in QUANTITIES:
                _, _, kv = liberty.table(ktg.sub(q)[0])
                ours = [[v * 1e9 for v in row] for row in g[q]]
                devs = [(o - k) / k for ro, rk in zip(ours, kv) for o, k in zip(ro, rk)]
                mid = (len(i1) // 2, len(i2) // 2)
                arcs.setdefault(f"{g['pin']}->{g['out']}", {})[q] = {
                    "mean": sum(devs) / len(devs), "min": min(devs), "max": max(devs),
                    "mid_ours": ours[mid[0]][mid[1]], "mid_kit": kv[mid[0]][mid[1]]}
        pins = {}
        for p in t.inputs:
            kp = next(x for x in kc.sub("pin") if x.args[0] == p)
            pins[p] = {"ours_pf": (d["pincap"][p]["rise"] + d["pincap"][p]["fall"]) / 2e-12,
                       "kit_pf": float(kp.attrs["capacitance"])}
        leak_ours = sum(d["leakage"].values()) / len(d["leakage"]) / 1e-9
        out[name] = {"arcs": arcs, "pins": pins, "leak_ours_nw": leak_ours,
                     "leak_kit_nw": float(kc.attrs["cell_leakage_power"]),
                     "index": {"slew_ns": i1, "load_pf": i2}}
        log(f"[kit] {name} compared")
    return out


KIT_FLOPS = {"sky130_fd_sc_hd__dfxtp_1": {"clock": "CLK", "next": {"Q": "D"}}}


def _kit_seq_part(name, seq, area, corner, cal, part, slews, loads, cslews, extracted=False):
    from . import charz_seq
    if extracted:
        t = charz.kit_extracted_target(name, {}, area, seq)
        wd = charz.WORK / "kit" / name / "extracted"
    else:
        t = charz.kit_target(name, {}, area, seq)
        wd = charz.WORK / "kit" / name
    return ("ext:" if extracted else "") + part, charz_seq.run_part(t, corner, cal, wd, part, slews, loads, cslews)


def kit_compare_seq(jobs=2, log=lambda *_: None):
    """charz_seq on the kit's flops (SPICE netlist, tt 25 C 1.8 V) at the kit's own index points (clock-to-Q
    7 x 7, constraints and min pulse width 3 points), against sky130_fd_sc_hd__tt_025C_1v80.lib."""
    from . import charz_seq
    corner = charz.Corner("tt", 25, 1.8)
    inv = cellspec.get("inv_1")
    nets = charz.extract_all([inv], 1)
    cal = charz.calibrate(charz.target_from_cell(inv, *nets["inv_1"]), corner, charz.WORK / "kit" / "_cal")
    out = {}
    for name, seq in KIT_FLOPS.items():
        kc = _kit_cell_group(name)
        area = float(kc.attrs["area"])
        t = charz.kit_target(name, {}, area, seq)
        q = next(iter(seq["next"]))
        ktq = next(g for g in liberty.timing_groups(kc, q) if g.attrs.get("timing_type") == "rising_edge")
        i1, i2, _ = liberty.table(ktq.sub("cell_rise")[0])
        kd = next(p for p in kc.sub("pin") if p.args[0] == "D")
        ksu = {g.attrs["timing_type"]: g for g in kd.sub("timing")}
        ci, _, _ = liberty.table(ksu["setup_rising"].sub("rise_constraint")[0])
        slews, loads, cslews = [x * 1e-9 for x in i1], [x * 1e-12 for x in i2], [x * 1e-9 for x in ci]
        pieces = {}
        with process_pool(jobs) as ex:
            futs = [ex.submit(_kit_seq_part, name, seq, area, corner, cal, part, slews, loads, cslews)
                    for part in charz_seq.parts(t)]
            # the kit cell extracted from its GDS with R and C (as our cells): clock-to-Q and pin capacitance only
            futs.append(ex.submit(_kit_seq_part, name, seq, area, corner, cal, "timing", slews, loads, cslews, True))
            for f in as_completed(futs):
                part, d = f.result()
                pieces[part] = d
        ext = pieces.pop("ext:timing")
        d = charz_seq.assemble(t, corner, pieces, slews, loads)
        sq = d["seq"]
        arcs = {}
        for qq in QUANTITIES:
            _, _, kv = liberty.table(ktq.sub(qq)[0])
            ours = [[v * 1e9 for v in row] for row in sq["tcq"][qq]]
            devs = [(o - k) / k for ro, rk in zip(ours, kv) for o, k in zip(ro, rk)]
            mid = (len(i1) // 2, len(i2) // 2)
            oe = [[v * 1e9 for v in row] for row in ext["tcq"][qq]]
            dext = [(o - k) / k for ro, rk in zip(oe, kv) for o, k in zip(ro, rk)]
            arcs[qq] = {"mean": sum(devs) / len(devs), "min": min(devs), "max": max(devs),
                        "mid_ours": ours[mid[0]][mid[1]], "mid_kit": kv[mid[0]][mid[1]],
                        "first_ours": ours[0][0], "first_kit": kv[0][0],
                        "ext_mean": sum(dext) / len(dext), "ext_min": min(dext), "ext_max": max(dext),
                        "mid_ext": oe[mid[0]][mid[1]]}
        cons = {}
        for kind in ("setup", "hold"):
            for edge in ("rise", "fall"):
                _, _, kv = liberty.table(ksu[f"{kind}_rising"].sub(f"{edge}_constraint")[0])
                ours = [[v * 1e9 for v in row] for row in sq[kind]["D"][edge]]
                cons[f"{kind} {edge}"] = {"ours": ours, "kit": kv}
        kck = next(p for p in kc.sub("pin") if p.args[0] == "CLK")
        kmpw = next(g for g in kck.sub("timing") if g.attrs.get("timing_type") == "min_pulse_width")
        mpw = {}
        for kind, grp in (("high", "rise_constraint"), ("low", "fall_constraint")):
            kvals = liberty._floats(kmpw.sub(grp)[0].attrs["values"][0])
            mpw[kind] = {"ours": [v * 1e9 for v in sq["mpw"][kind]], "kit": kvals}
        pins = {}
        for p in t.inputs:
            kp = next(x for x in kc.sub("pin") if x.args[0] == p)
            pins[p] = {"ours_pf": (d["pincap"][p]["rise"] + d["pincap"][p]["fall"]) / 2e-12,
                       "kit_pf": float(kp.attrs["capacitance"]),
                       "ext_pf": (ext["pincap"][p]["rise"] + ext["pincap"][p]["fall"]) / 2e-12}
        out[name] = {"arcs": arcs, "constraints": cons, "mpw": mpw, "pins": pins,
                     "leak_ours_nw": sum(d["leakage"].values()) / len(d["leakage"]) / 1e-9,
                     "leak_kit_nw": float(kc.attrs["cell_leakage_power"]),
                     "index": {"slew_ns": i1, "load_pf": i2, "constraint_ns": ci},
                     "stats": d["stats"], "tau_ns": sq["tau"] * 1e9}
        log(f"[kit] {name} compared")
    return out


# ------------------------------------------------------------------------------------------------
# family sweep (plots)

def _sweep_job(name, net, area, temp):
    cell = cellspec.get(name)
    t = charz.target_from_cell(cell, net, area)
    pin, out, sense, vecs = _pick_group(t)
    states = charz.all_states(t)
    n = len(states)
    leaks = [(v, s) for v in SWEEP_V for s in states]
    dsim = charz.simulate(t, temp, SWEEP_V[-1], [], leaks, charz.WORK / "sweep" / f"{name}_{temp}_dc")
    works = {}
    for k, v in enumerate(SWEEP_V):
        works[v] = not charz.level_problems(t, leaks[k * n:(k + 1) * n], dsim["leak"][k * n:(k + 1) * n])
    pts = []
    for v in SWEEP_V:
        if not works[v]:
            continue
        for rise in (True, False):
            orise = rise == (sense == "positive_unate")
            pts.append(charz.Point(len(pts), pin, out, {**vecs[0], pin: 0 if rise else 1}, rise, orise,
                                   1e-12, SWEEP_LOAD * t.drive, v, charz.CAL_WINDOW))
    sim = charz.simulate(t, temp, SWEEP_V[-1], pts, [], charz.WORK / "sweep" / f"{name}_{temp}")
    rows = []
    for k, v in enumerate(SWEEP_V):
        mine = [p for p in pts if p.vdd == v]
        delay = None
        if mine:
            delay = sum(sim["meas"][p.pid]["m"] - p.td - p.ramp / 2 for p in mine) / len(mine)
        lk = dsim["leak"][k * n:(k + 1) * n]
        rows.append({"vdd": v, "delay": delay, "leak": v * sum(x[0] for x in lk) / n, "works": works[v]})
    return name, temp, rows


def sweep(jobs, log=lambda *_: None):
    """{family: {cell: {temp: rows}}}; points where the meas fails (no full swing) have delay None."""
    cells = [c for c in charz.lib_cells() if c.inputs and not getattr(c, "sequential", False)]
    nets = charz.extract_all(cells, jobs)
    res = {}
    with process_pool(jobs) as ex:
        futs = [ex.submit(_sweep_job, c.name, *nets[c.name], T) for c in cells for T in charz.TEMPS]
        for f in as_completed(futs):
            try:
                name, T, rows = f.result()
            except Hang:                   # a hung run is an error of the run, never a missing point
                raise
            except GosliceError as e:      # a point that never crosses: recorded as missing
                log(f"[sweep] {e}")
                continue
            res.setdefault(charz.family_of(name), {}).setdefault(name, {})[T] = rows
    return res


def _flop_cal_job(net, area, corner):
    inv = charz.target_from_cell(cellspec.get("inv_1"), net, area)
    return corner, charz.calibrate(inv, corner, charz.WORK / "sweep_flops" / "_calibration" / corner.name)


def _flop_sweep_job(name, net, area, corner, cal):
    """One flop at one temperature and supply: the Liberty bench's timing part (charz_seq.run_part "timing":
    probe, clock-to-Q test, leakage_test + leakage_op per state, levels) on a 1 x 1 index: the corner's fastest
    clock transition (the first point of the flops' Liberty index) and SWEEP_LOAD x drive. A point where the flop
    does not capture or does not hold LEVEL_MIN of the swing has works False (delay and leak None)."""
    from . import charz_seq
    row = {"vdd": corner.vdd, "delay": None, "rise": None, "fall": None, "leak": None, "works": False,
           "slew": None}
    if not charz.cal_ok(cal):
        row["why"] = f"the reference inv_1 does not reach {charz.LEVEL_MIN:.0%} of the swing"
        return name, corner, row
    t = charz.target_from_cell(cellspec.get(name), net, area)
    slew = charz_seq.flop_slews(charz.slew_index(cal))[0]
    row["slew"] = slew
    try:
        d = charz_seq.run_part(t, corner, cal, charz.WORK / "sweep_flops" / name / corner.name, "timing",
                               [slew], [SWEEP_LOAD * t.drive])
    except Hang:                       # a hung run is an error of the run, never a flop that does not work
        raise
    except GosliceError as e:          # no capture in the probe or the clock-to-Q test
        row["why"] = str(e).split(";")[0]
        return name, corner, row
    if "nonfunctional" in d:
        p = min(d["nonfunctional"], key=lambda x: x["fraction"])
        row["why"] = f"{p['out']} at {p['fraction']:.0%} of the swing in {p['state']}"
        return name, corner, row
    rise, fall = d["tcq"]["cell_rise"][0][0], d["tcq"]["cell_fall"][0][0]
    row.update(rise=rise, fall=fall, delay=(rise + fall) / 2, works=True,
               leak=sum(d["leakage"].values()) / len(d["leakage"]))
    return name, corner, row


def sweep_flops(jobs, names=(), temps=charz.TEMPS, volts=FLOP_SWEEP_V, log=lambda *_: None):
    """{flop: {temp: rows}} (rows ordered by supply: vdd, delay = mean of clock-to-Q rise and fall (s), rise, fall,
    leak = mean over the leakage states (W), works, slew = the clock transition (s)). Cached by content in
    build/charz/cache (the same run_tests / leakage_op / simulate caches as the Liberty run)."""
    flops = [c for c in charz.lib_cells(names) if getattr(c, "sequential", False)]
    nets = charz.extract_all(flops + [cellspec.get("inv_1")], jobs)
    cl = [charz.Corner(charz.PROCESS, T, v) for T in temps for v in volts]
    with process_pool(jobs) as ex:
        net, area = nets["inv_1"]
        cals = dict(ex.map(_flop_cal_job, [net] * len(cl), [area] * len(cl), cl))
    from . import charz_seq
    # slow jobs first: more data pins (leakage states), lower supply
    tasks = sorted(((c.name, corner) for c in flops for corner in cl),
                   key=lambda x: (-len(charz_seq.data_pins(charz.target_from_cell(cellspec.get(x[0]),
                                                                                  *nets[x[0]]))), x[1].vdd))
    res = {}
    with process_pool(jobs) as ex:
        futs = [ex.submit(_flop_sweep_job, n, *nets[n], corner, cals[corner]) for n, corner in tasks]
        for k, f in enumerate(as_completed(futs)):
            name, corner, row = f.result()
            res.setdefault(name, {}).setdefault(corner.temp, []).append(row)
            log(f"[sweep-flops {k + 1}/{len(futs)}] {name} {corner.name}: " + (
                f"clock-to-Q {row['delay']:.3g} s, leakage {row['leak']:.3g} W" if row["works"] else
                f"left out ({row.get('why')})"))
    for temps_ in res.values():
        for rows in temps_.values():
            rows.sort(key=lambda r: r["vdd"])
    return res


COLORS = {-40: "tab:blue", 25: "tab:green", 125: "tab:red"}
STYLES = ["-", "--", ":", "-.", (0, (5, 1, 1, 1, 1, 1))]


def _plot(members, path, title, delay_label, leak_works_only=False, compact_legend=False):
    """Left: delay (ns, log) against VDD, right: leakage (nW, log); one line style per cell, one colour per
    temperature."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(1, 2, figsize=(7.0, 2.6), dpi=80)
    for mi, (name, temps) in enumerate(sorted(members.items())):
        for T, rows in sorted(temps.items()):
            v = [r["vdd"] for r in rows if r["delay"] and r["delay"] > 0 and r["works"]]
            d = [r["delay"] * 1e9 for r in rows if r["delay"] and r["delay"] > 0 and r["works"]]
            ax[0].semilogy(v, d, linestyle=STYLES[mi % len(STYLES)], color=COLORS[T], label=f"{name} {T} C")
            lk = [r for r in rows if r["leak"] is not None and (r["works"] or not leak_works_only)]
            ax[1].semilogy([r["vdd"] for r in lk], [r["leak"] * 1e9 for r in lk],
                           linestyle=STYLES[mi % len(STYLES)], color=COLORS[T])
    if compact_legend:       # many cells: one entry per line style (cell) and per colour (temperature)
        from matplotlib.lines import Line2D
        h = [Line2D([], [], color="k", linestyle=STYLES[mi % len(STYLES)], label=n)
             for mi, n in enumerate(sorted(members))]
        h += [Line2D([], [], color=COLORS[T], label=f"{T} C") for T in sorted(COLORS)]
        ax[0].legend(handles=h, fontsize=5, ncol=2)
    else:
        ax[0].legend(fontsize=5, ncol=1)
    ax[0].set_xlabel("VDD (V)")
    ax[0].set_ylabel(delay_label)
    ax[1].set_xlabel("VDD (V)")
    ax[1].set_ylabel("leakage (nW), mean of states")
    for a in ax:
        a.grid(True, which="both", lw=0.3)
        a.tick_params(labelsize=6)
        a.xaxis.label.set_size(7)
        a.yaxis.label.set_size(7)
    fig.suptitle(title, fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    return Path(path)


def plot_families(data, outdir=ROOT / "reports"):
    return [_plot(members, Path(outdir) / f"liberty_{fam}.png",
                  f"goslice {fam}: tt, extracted R+C, step input, mean of rise/fall delay",
                  f"delay (ns), {SWEEP_LOAD * 1e15:g} fF/drive")
            for fam, members in sorted(data.items())]


FLOP_GROUPS = (("flops", "plain flops", lambda n: "_eq_" not in n),
               ("flops_eq", "equalized flops", lambda n: "_eq_" in n))


def plot_flops(data, outdir=ROOT / "reports"):
    """reports/liberty_flops.png (plain flops) and liberty_flops_eq.png (the equalized ones): clock-to-Q and
    leakage against supply; points where the flop does not work are left out (both panels)."""
    paths = []
    for stem, what, pick in FLOP_GROUPS:
        members = {n: v for n, v in data.items() if pick(n)}
        if members:
            paths.append(_plot(members, Path(outdir) / f"liberty_{stem}.png",
                               f"goslice {what}: tt, extracted R+C, fastest clock transition, mean of Q rise/fall",
                               f"clock-to-Q (ns), {SWEEP_LOAD * 1e15:g} fF/drive", leak_works_only=True,
                               compact_legend=True))
    return paths


def flop_sweep_lines(fl):
    """The flops' part of the report section 'Delay and leakage against supply and temperature'."""
    vs = sorted({r["vdd"] for temps in fl.values() for rows in temps.values() for r in rows})
    L = [f"`reports/liberty_flops.png`, `reports/liberty_flops_eq.png` (`python -m goslice liberty --flop-plot`): "
         "the flops' Liberty bench (goslice.charz_seq, timing part) at one index point per temperature and supply "
         f"({', '.join(f'{v:g}' for v in vs)} V): CLK at the corner's fastest transition (the first point of the "
         f"flops' clock-to-Q index), Q load {SWEEP_LOAD * 1e15:g} fF x drive; clock-to-Q = mean of Q rise and "
         "fall; leakage = mean over the `when` states (inputs x stored Q, one `.op` each). Points where the flop "
         f"does not capture or does not hold {charz.LEVEL_MIN:.0%} of the swing are left out.", ""]
    for T in sorted({T for temps in fl.values() for T in temps}):
        lows = []
        for name, temps in fl.items():
            ok = [r["vdd"] for r in temps.get(T, []) if r["works"]]
            lows.append((min(ok) if ok else math.inf, name))
        v = max(lows)[0]
        late = sorted(n for x, n in lows if x == v)
        L.append(f"- {T} C: every flop captures and holds {charz.LEVEL_MIN:.0%} of the swing from {v:g} V up"
                 + (f" (not at {max(x for x in vs if x < v):g} V: {', '.join(late)})." if v > vs[0] else "."))
    d = fl.get("dff_1", {}).get(25, [])
    pick = [r for r in d if r["works"] and r["vdd"] in (min(x["vdd"] for x in d if x["works"]), 0.4, 1.8)]
    if pick:
        L.append("- dff_1 at 25 C: " + "; ".join(
            f"{r['vdd']:g} V clock-to-Q {_t(r['delay'])} (rise {_t(r['rise'])}, fall {_t(r['fall'])}), "
            f"leakage {r['leak'] * 1e9:.3g} nW" for r in pick) + ".")
    L += ["", "![flops](liberty_flops.png)", "![flops_eq](liberty_flops_eq.png)", ""]
    return L


def _t(s):
    return f"{s * 1e6:.3g} us" if s >= 1e-6 else f"{s * 1e9:.3g} ns" if s >= 1e-9 else f"{s * 1e12:.3g} ps"


def flop_plot_command(jobs, log=print):
    """Only the flops' sweep and its two PNGs (the rest of reports/liberty.md needs the whole --report run)."""
    t0 = time.time()
    fl = sweep_flops(jobs, log=log)
    pngs = plot_flops(fl)
    log(f"[liberty] plots: {', '.join(p.name for p in pngs)} ({time.time() - t0:.0f} s)")
    for line in flop_sweep_lines(fl):
        log(line)
    return fl


# ------------------------------------------------------------------------------------------------
# command and report

def liberty_command(jobs, report=False, bench=False, log=print, flop_plot=False):
    import os
    import shutil
    from .verilog import verilog_text, lib_delays, lib_constraints
    if flop_plot:
        flop_plot_command(jobs, log)
        return 0
    if bench:
        shutil.rmtree(charz.WORK, ignore_errors=True)
    t0 = time.time()
    res = charz.run(jobs=jobs, log=log)
    t_char = time.time() - t0
    if bench:
        st = [d.get("stats", {}) for c in res for d in res[c].values()]
        cores = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count()
        liberty.atomic_write(ROOT / "reports" / "liberty_runtime.txt",
                             f"python -m goslice liberty --bench --jobs {jobs}   (CPUs available to the process: {cores})\n"
                             f"empty cache: {len(charz.corners())} corners x {len(res[charz.corners()[0]])} cells, "
                             f"{sum(s.get('points', 0) for s in st)} transient points, "
                             f"{sum(s.get('runs', 0) for s in st)} ngspice runs (+ extraction, calibration)\n"
                             f"wall time {t_char:.0f} s\n")
    lib_delays.cache_clear()
    lib_constraints.cache_clear()
    liberty.atomic_write(ROOT / "views" / f"{LIB}.v", verilog_text(cellspec.select([])))
    log(f"[liberty] views/{LIB}.v rewritten (specify delays from the tt_025C 1.8 V Liberty)")
    if not report:
        return 0
    nets = charz.extract_all(charz.lib_cells(), jobs)
    cs = charz.corners()
    rs = dict(zip(cs, resim_many([(liberty.lib_path(c, ROOT / "views"), c) for c in cs], nets, jobs)))
    for c in cs:
        log(f"[resim] {c.name}: worst error {worst(rs[c]):.1%}")
    kit = kit_compare(jobs, log)
    kit_seq = kit_compare_seq(jobs, log)
    sw = sweep(jobs, log)
    fl = sweep_flops(jobs, log=log)
    pngs = plot_families(sw) + plot_flops(fl)
    log(f"[liberty] plots: {', '.join(p.name for p in pngs)}")
    write_report(res, rs, kit, sw, t_char, jobs, kit_seq=kit_seq, flops=fl)
    log(f"[liberty] reports/liberty.md written ({time.time() - t0:.0f} s in all)")
    return 0 if all(worst(r) <= RESIM_TOL for r in rs.values()) else 1


def _pct(x):
    return f"{x:+.0%}"


def write_report(res, rs, kit, sw, t_char, jobs, path=ROOT / "reports" / "liberty.md", kit_seq=None, flops=None):
    cl = charz.corners()
    L = ["# Liberty from our own ngspice characterization", "",
         "Generated by `python -m goslice liberty --report` (`make liberty`). Files: "
         + ", ".join(f"`views/{liberty.lib_name(c)}.lib`" for c in cl) + ".", "",
         "## Method", "",
         "- Netlists: each cell's GDS from `goslice.layout`, extracted by Magic with R and C "
         "(`tools.extract(rc=True)`); kit models `sky130.lib.spice` tt; gmin 1e-15, abstol 1e-16, Gear.",
         "- Thresholds: delay 50 % in to 50 % out; transition 20-80 % (stated in every file). Input ramps are "
         "linear; 0-100 % = transition / 0.6.",
         f"- Index: {charz.NS} input transitions x {len(charz.LOADS_FF)} loads. Loads "
         f"{', '.join(f'{x:g}' for x in charz.LOADS_FF)} fF x drive strength. Transitions: geometric from half the "
         "extracted inv_1's fastest output transition (0.5 fF) to 1.5 x its slowest (56 fF), measured at the "
         f"corner (so {cl[0].vdd:g} V gets ns to 100 us, 1.8 V ps to ns).",
         "- Corners: tt at -40, 25 and 125 C (25 C rather than 27 C so that the file name and the content agree "
         "in the kit's grammar, `tt_025C_*`), each at the low supply from tech/supply.toml and at 1.8 V.",
         "- Non-unate arcs (xor/xnor) get one timing group per sense; when several side-input vectors "
         "sensitize an arc with the same sense, each table entry is the worst over them.",
         "- Internal power: supply energy per output edge minus leakage in the window minus C_load VDD^2/2 "
         "(mean over vectors). Leakage: .op per input state (when). Pin capacitance: input charge / VDD over "
         "the edge at the middle index point (Miller charge included).",
         f"- A cell whose DC output level misses the rail by more than {1 - charz.LEVEL_MIN:.0%} of VDD in some "
         "input state does not work at that corner and is left out of that file (listed in its header).",
         "- Batching: one ngspice run per cell and corner holds all arcs, slews, loads (a `.control` script: "
         "alter sources/load, coarse adaptive transient to find the edge, fine transient with max step = "
         f"1/{charz.FINE_DIV} of the output transition; the kit model library trimmed to the FETs used, which "
         "cuts the model load from 2.5 s to 0.1 s per run). Cached by content (canonicalized netlist + deck + "
         "models) in build/charz/cache.", ""]
    st = [d.get("stats", {}) for c in res for d in res[c].values()]
    cpu = sum(s.get("seconds", 0) for s in st if not s.get("cached"))
    L += ["## Runtime", "",
          f"This run: {t_char:.0f} s wall with `--jobs {jobs}` "
          f"({sum(1 for s in st if s.get('cached'))} of {len(st)} cell/corner runs cached; "
          f"{cpu:.0f} s of ngspice in the uncached ones).", ""]
    bench = ROOT / "reports" / "liberty_runtime.txt"
    if bench.exists():
        L += ["Benchmark (empty cache, 2 cores):", "", "```", bench.read_text().strip(), "```", ""]
    L += ["## Cells per corner", "", "| corner | characterized | not working (worst DC level) |", "|---|---|---|"]
    for c in cl:
        good = [n for n, d in sorted(res[c].items()) if "nonfunctional" not in d and "skipped" not in d]
        bad = []
        for n, d in sorted(res[c].items()):
            if "nonfunctional" in d:
                p = min(d["nonfunctional"], key=lambda x: x["fraction"])
                bad.append(f"{n} ({p['out']} {p['fraction']:.0%} at {p['state']})")
        L.append(f"| {c.name} | {len(good)}: {', '.join(good)} | {', '.join(bad) or '-'} |")
    L += [""] + flop_method_lines() + flop_table_lines(res)
    L += ["## Re-simulation check (one arc per cell, off-grid point)", "",
          "Plain ngspice transient (PULSE input, trig/targ `.meas`) at input transition = geometric middle of "
          "index points 3 and 4, load likewise; compared with the bilinear interpolation of the table. "
          f"Tolerance {RESIM_TOL:.0%}.", "",
          "Flops: the clock-to-Q arc (rising_edge), re-simulated by a plain transient (PWL clock and data with a "
          "preset edge, trig/targ `.meas`) at the same kind of off-grid point of their own index.", "",
          "| corner | worst error | cell / quantity | worst flop error (clock-to-Q) | flop / quantity |",
          "|---|---:|---|---:|---|"]
    for c in cl:
        r = rs.get(c)
        if not r:
            continue
        w, wc = max(((e, f"{n} {q}") for n, x in r.items() for q, (_, _, e) in x["q"].items()),
                    default=(0, "-"))
        wf, wfc = max(((e, f"{n} {q}") for n, x in r.items() if "rising_edge" in x["arc"]
                       for q, (_, _, e) in x["q"].items()), default=(0, "-"))
        L.append(f"| {c.name} | {w:.2%} | {wc} | {wf:.2%} | {wfc} |")
    L += ["", "The largest errors are in rise_transition of the inverters and nand2 at the low supply: the "
          "off-grid input transition lies in the knee where the input ramp becomes as slow as the output's own "
          "transition, and linear interpolation between index points about 3x apart overshoots there. At the grid "
          "points themselves the same re-simulation agrees within 2 % (checked once with the point moved onto "
          "the grid), so the error is interpolation, not the bench. The flops' clock-to-Q errors are largest at 1.8 V "
          "(about 2-4 %, table below the simulation): their index has every other clock transition of the gates' "
          "(5 points), and on the grid points the same re-simulation of dff_1 agreed within 1.2 %.", "",
          "Per cell at tt 25 C, both supplies (relative error table vs simulation):", ""]
    for c in cl:
        if c.temp != 25 or c not in rs:
            continue
        L += [f"**{c.name}**", "", "| cell | arc | cell_rise | cell_fall | rise_tr | fall_tr |", "|---|---|---|---|---|---|"]
        for n, x in sorted(rs[c].items()):
            L.append(f"| {n.split('__')[1]} | {x['arc']} | " + " | ".join(
                f"{x['q'][q][2]:.1%}" for q in QUANTITIES) + " |")
        L.append("")
    L += ["## Kit comparison: sky130_fd_sc_hd inv_1 and nand2_1, tt 25 C 1.8 V", "",
          "Our characterizer on the kit's SPICE netlists (schematic: no parasitics) at the kit's own 7x7 index "
          "points, against `sky130_fd_sc_hd__tt_025C_1v80.lib`. Deviation = (ours - kit) / kit over the 49 "
          "entries: mean [min, max]; and the middle entry (ns).", "",
          "| cell | arc | table | mean | range | middle ours / kit |", "|---|---|---|---:|---|---|"]
    for name, k in kit.items():
        for arc, qs in k["arcs"].items():
            for q, v in qs.items():
                L.append(f"| {name.split('__')[1]} | {arc} | {q} | {_pct(v['mean'])} | "
                         f"{_pct(v['min'])} .. {_pct(v['max'])} | {v['mid_ours']:.4f} / {v['mid_kit']:.4f} |")
    L.append("")
    for name, k in kit.items():
        L.append(f"- {name}: pin capacitance " + ", ".join(
            f"{p} {v['ours_pf'] * 1000:.2f} fF (kit {v['kit_pf'] * 1000:.2f} fF)" for p, v in k["pins"].items())
            + f"; mean leakage {k['leak_ours_nw']:.4g} nW (kit {k['leak_kit_nw']:.4g} nW).")
    L += ["", KIT_NOTES, ""]
    if kit_seq:
        L += kit_seq_lines(kit_seq)
    L += ["## Delay and leakage against supply and temperature", "",
          f"`reports/liberty_<family>.png`: step input, {SWEEP_LOAD * 1e15:g} fF x drive load, mean of the rise "
          "and fall delay of the cell's first arc; leakage = mean over input states. Lines stop where the cell "
          f"does not reach {charz.LEVEL_MIN:.0%} of the swing.", ""]
    for T in charz.TEMPS:
        lows = []
        for fam in sw.values():
            for name, temps in fam.items():
                ok = [r["vdd"] for r in temps.get(T, []) if r["works"]]
                lows.append((min(ok) if ok else math.inf, name))
        v, who = max(lows)
        L.append(f"- {T} C: every cell reaches {charz.LEVEL_MIN:.0%} of the swing from {v:g} V up "
                 f"(the last to work: {who}).")
    L.append("")
    for fam in sorted(sw):
        L.append(f"![{fam}](liberty_{fam}.png)")
    L.append("")
    if flops:
        L += flop_sweep_lines(flops)
    liberty.atomic_write(path, "\n".join(L))
    return path


def flop_method_lines():
    from . import charz_seq as cs
    return ["## Flip-flops (goslice.charz_seq)", "",
            "Same extracted netlists, trimmed kit models, thresholds and cache as the combinational cells; each flop "
            "at each corner runs as two parts in the same worker pool as the gates (timing: clock-to-Q, power, "
            "capacitance, leakage; constraints: setup, hold, min pulse width, every search round of all of the "
            "flop's tables in one ngspice run). Every test starts with a preset (a fast capture edge with D "
            "selected, SE = 0, DE = 1), so no result depends on the DC solution of a latch loop. tau = the D-path "
            "clock-to-Q at the fastest clock, smallest load (measured first) scales every window. The 25 C "
            "constraint results (in units of each entry's time scale, for every side vector at the fastest entry) "
            "seed the searches at -40 and 125 C of the same supply (the start points only: every result is still "
            "bracketed by a pass and a fail within the resolution, and the worst side vector is chosen again at "
            "every corner).", "",
            f"- Clock-to-Q (`timing_type : rising_edge`, `non_unate`): CLK rising with data settled long before; "
            f"cell_rise/cell_fall/rise_transition/fall_transition over {len(cs.flop_slews(list(range(charz.NS))))} "
            f"CLK transitions (every other point of the gates' index) x the {len(charz.LOADS_FF)} loads; internal "
            "power per Q edge (related_pin CLK) as for the gates.",
            f"- Setup and hold (`setup_rising`, `hold_rising`) on every data input, both data edges, over their own "
            f"{cs.NC} x {cs.NC} index (CLK transition x data transition: the first and last point of the slew index; "
            "the constraints are near linear in the ramps: on dff_1 at 0.40 V a 3 x 3 run put the middle entries "
            "within 0.05 tau of the 2 x 2 interpolation). Found by a bracketing search on pass/fail of a capture (secant steps on the clock-to-Q push-out "
            "where Q flipped, doubling and halving steps otherwise; goslice.charz_seq.Search): pass = Q "
            f"crosses 50 % no later than {1 + cs.PUSHOUT:g} x its clock-to-Q with the data long settled (same vector, "
            "same clock slew; the kit's `violation_delay_degrade_pct : 10`) and is at the new value afterwards. "
            f"Resolution {cs.BIS_TOL:.0%} of the entry's time scale (clock-to-Q at its clock slew + half its data ramp). "
            "Every side vector that lets the input flip Q is tried at the fastest entry (e.g. SE rising with D = 0, "
            "SI = 1 and with D = 1, SI = 0), at every corner; the worst is kept for the table. A hold rise_constraint is the data "
            "rising after the clock (Liberty's convention: named by the checked data edge). DE falling turns a "
            "capture into a hold: its tests pass when Q stays. On the equalized enable flops (edff_eq_1, sedff_eq_1) "
            "the hold path recirculates the open master, so once DE = 1 has let D into the master during the low "
            "phase, DE = 0 holds D, not Q: no setup against the rising edge exists, and the bench finds the limit "
            "against the falling CLK edge instead (`setup_falling`, fall_constraint: DE must fall before CLK "
            "falls, by the table's value). Hold tests apply the new value from the high phase on.",
            "- Searches are bounded (setup from -(4 tau + CLK ramp) to 6 tau + ramps; hold from -(3 tau + CLK ramp "
            "/ 2 + data ramp / 2)): a hold that passes at its lower bound is reported at the bound (pessimistic; "
            "e.g. DE on the equalized enable flops, whose master keeps the captured value once DE returns).",
            "- Min pulse width (`min_pulse_width` timing group on CLK: rise_constraint = high, fall_constraint = low) "
            "over the constraint index, same criterion, full-swing pulses only (never shorter than the ramp, as in "
            "the kit's tables).",
            "- Leakage per state (`when` over every input and Q): one `.op` per state started (`.nodeset`) from the "
            "node voltages of a transient that stored Q and applied the inputs; a transient alone approaches the DC "
            "current only as 1/t (nodes between off devices), which overstated the kit's dfxtp_1 by 1000 x at 12 tau.",
            "- CLK pin: capacitance and internal energy per CLK edge that leaves Q unchanged (mean over Q = 0, 1) per "
            "CLK transition; data pins: capacitance and energy per edge with the clock low (middle transition, scalar).",
            "- Scan flops carry a `test_cell` (non-scan next state, `test_scan_in` on SI, `test_scan_enable` on SE, "
            "`test_scan_out` on Q).", ""]


def flop_table_lines(res):
    cl = charz.corners()
    L = ["Flop timing at the fastest clock transition and the smallest load (ns), per corner: "
         "clock-to-Q rise/fall, D setup rise/fall and hold rise/fall at the fastest CLK and data transitions.", "",
         "| cell | " + " | ".join(c.name for c in cl) + " |", "|---|" + "---|" * len(cl)]
    names = sorted({n for c in cl for n, d in res[c].items() if "seq" in d})
    for n in names:
        row = []
        for c in cl:
            d = res[c].get(n, {})
            if "seq" not in d:
                row.append("-")
                continue
            sq = d["seq"]
            f = lambda v: f"{v * 1e9:.3g}"
            row.append(f"{f(sq['tcq']['cell_rise'][0][0])}/{f(sq['tcq']['cell_fall'][0][0])}; "
                       f"{f(sq['setup']['D']['rise'][0][0])}/{f(sq['setup']['D']['fall'][0][0])}; "
                       f"{f(sq['hold']['D']['rise'][0][0])}/{f(sq['hold']['D']['fall'][0][0])}")
        L.append(f"| {n} | " + " | ".join(row) + " |")
    return L + [""]


def kit_seq_lines(kit_seq):
    L = []
    for name, k in kit_seq.items():
        ix = k["index"]
        L += [f"## Kit comparison: {name.split('__')[1]}, tt 25 C 1.8 V", "",
              "goslice.charz_seq on the kit's SPICE netlist (schematic: no parasitics) at the kit's own index points: "
              f"clock-to-Q over CLK transition {ix['slew_ns'][0]:g}..{ix['slew_ns'][-1]:g} ns x load "
              f"{ix['load_pf'][0] * 1000:g}..{ix['load_pf'][-1] * 1000:g} fF (7 x 7); setup, hold and min pulse width "
              f"at {', '.join(f'{x:g}' for x in ix['constraint_ns'])} ns. Kit: `sky130_fd_sc_hd__tt_025C_1v80.lib`.",
              "Deviation = (ours - kit) / kit over the 49 entries: mean [min, max]. Second set of columns: the same "
              "characterizer on the kit cell extracted from the kit GDS by Magic with R and C (as our own cells).",
              "", "| table | mean | range | first entry ours / kit (ns) | middle ours / kit (ns) | extracted: mean | "
              "range | middle (ns) |", "|---|---:|---|---|---|---:|---|---|"]
        for q, v in k["arcs"].items():
            L.append(f"| CLK->Q {q} | {_pct(v['mean'])} | {_pct(v['min'])} .. {_pct(v['max'])} | "
                     f"{v['first_ours']:.4f} / {v['first_kit']:.4f} | {v['mid_ours']:.4f} / {v['mid_kit']:.4f} | "
                     f"{_pct(v['ext_mean'])} | {_pct(v['ext_min'])} .. {_pct(v['ext_max'])} | {v['mid_ext']:.4f} |")
        L += ["", "Constraints on D (ns; rows = CLK transition, columns = D transition; ours / kit, and ours - kit):", "",
              "| table | " + " | ".join(f"CLK {a:g} / D {b:g}" for a in ix["constraint_ns"] for b in ix["constraint_ns"])
              + " |", "|---|" + "---|" * len(ix["constraint_ns"]) ** 2]
        for kind, tab in k["constraints"].items():
            cells = [f"{o:.3f} / {kk:.3f} ({o - kk:+.3f})" for ro, rk in zip(tab["ours"], tab["kit"])
                     for o, kk in zip(ro, rk)]
            L.append(f"| {kind} | " + " | ".join(cells) + " |")
        for kind, v in k["mpw"].items():
            L.append(f"| min pulse width {kind} | " + " | ".join(
                f"{o:.3f} / {kk:.3f}" for o, kk in zip(v["ours"], v["kit"])) + " |")
        L.append("")
        L.append(f"- pin capacitance " + ", ".join(f"{p} {v['ours_pf'] * 1000:.2f} fF (extracted {v['ext_pf'] * 1000:.2f} "
                                               f"fF, kit {v['kit_pf'] * 1000:.2f} fF)" for p, v in k["pins"].items())
                 + f"; mean leakage {k['leak_ours_nw']:.4g} nW (kit {k['leak_kit_nw']:.4g} nW).")
        L += ["", KIT_SEQ_NOTES, ""]
    return L


KIT_SEQ_NOTES = """Reading the flop comparison:
- Clock-to-Q from the kit's SPICE netlist is 20-35 % faster than the kit's tables, and the pin capacitances are
  25-35 % lower. The kit netlist is the schematic: a flop has much more internal wiring than an inverter, and its
  clock-to-Q runs through five or six internal nodes. The same characterizer on the kit cell extracted from the kit
  GDS with R and C (the procedure our own cells get) lands within a few % of the kit's clock-to-Q tables (mean
  deviation in the last columns) and within about 10 % of its pin capacitances: the large deviation is the missing
  layout parasitics, not the bench. The extracted Q transitions come out 15-30 % slower than the kit's (not
  investigated further; SkyWater's extraction is not Magic's).
- Setup and hold agree within a few tens of ps at the fastest transitions, the entries that matter most. With a
  1.5 ns clock ramp our setup stays near its fast-clock value while the kit's falls by about 0.1 ns (and the hold
  rises). Where in a slow ramp the internal clock switches depends on the clock buffer's threshold and loading,
  which the missing parasitics (and possibly the model revision) move; the differences are about 4 % of that ramp. Both use the same
  pass/fail definition (10 % clock-to-Q push-out, the kit's violation_delay_degrade_pct).
- Min pulse width: ours is 40 % shorter than the kit's at the fastest clock, in line with the schematic's
  35 % faster clock-to-Q; at 0.5 and 1.5 ns both are the full-swing limit (ramp / 0.6).
- Leakage: about 2 x the kit's value (the installed tt models; the same direction as for inv_1 and nand2_1)."""


# ------------------------------------------------------------------------------------------------
# OpenSTA / Yosys on a Liberty file

def sta_design(lib_path):
    """(verilog, cell names): one instance of every cell in the file. Combinational cells form a chain (the first
    output of each drives the first input of the next) from in0 into the first flop's D; the flops form a shift
    chain (Q -> next D) on one clock port clk, the last Q drives out0; other inputs are primary inputs, other
    outputs primary outputs."""
    lc = liberty.cells(liberty.read(lib_path))
    cells = [cellspec.get(n) for n in sorted(lc)]
    comb = [c for c in cells if not getattr(c, "sequential", False)]
    flops = [c for c in cells if getattr(c, "sequential", False)]
    ins, outs, wires, body, chain = ["in0"], [], [], [], []
    if flops:
        ins.insert(0, "clk")
    prev, k = "in0", 0
    for cell in comb + flops:
        name = cell.full
        conn = []
        seq = getattr(cell, "sequential", False)
        first = ("D" if "D" in cell.inputs else [p for p in cell.inputs if p != cell.clock][0]) if seq else \
            (cell.inputs[0] if cell.inputs else None)
        for p in cell.inputs:
            if seq and p == cell.clock:
                conn.append(f".{p}(clk)")
            elif p == first:
                conn.append(f".{p}({prev})")
            else:
                ins.append(f"pi{k}_{p}")
                conn.append(f".{p}(pi{k}_{p})")
        for j, o in enumerate(cell.outputs):
            if cell.inputs and j == 0:
                net = f"n{k}"
                wires.append(net)
                prev = net
            else:
                net = f"po{k}_{o}"
                outs.append(net)
            conn.append(f".{o}({net})")
        if cell.inputs:
            chain.append(name)
        body.append(f"  {name} u{k} ({', '.join(conn)});")
        k += 1
    outs.append("out0")
    body.append(f"  assign out0 = {prev};")
    v = [f"module top ({', '.join(ins + outs)});"] + [f"  input {x};" for x in ins] + \
        [f"  output {x};" for x in outs] + [f"  wire {x};" for x in wires] + body + ["endmodule", ""]
    return "\n".join(v), chain


def run_sta(lib_path, wd):
    """OpenSTA on sta_design: worst path to every endpoint (setup), hold checks, pulse-width checks, power."""
    import subprocess
    wd = Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    v, chain = sta_design(lib_path)
    (wd / "top.v").write_text(v)
    i1, i2, _ = liberty.table(next(t for c in liberty.cells(liberty.read(lib_path)).values()
                                   for p in c.sub("pin") for t in p.sub("timing")
                                   if t.sub("cell_rise")).sub("cell_rise")[0])
    clk = "clk" if "input clk;" in v else None
    clock = (f"create_clock -name clk -period 1e8 [get_ports clk]\nset_clock_transition {i1[2]} [get_clocks clk]\n"
             "set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]\n") if clk else \
        "create_clock -name vclk -period 1e8\nset_input_delay 0 -clock vclk [all_inputs]\n"
    (wd / "sta.tcl").write_text(f"""read_liberty {Path(lib_path).resolve()}
read_verilog top.v
link_design top
{clock}set_output_delay 0 -clock {clk or 'vclk'} [all_outputs]
set_input_transition {i1[2]} [all_inputs]
set_load {i2[2]} [all_outputs]
report_checks -path_delay max -digits 4 -group_path_count 1000 -endpoint_path_count 1
report_checks -path_delay min -digits 4
report_check_types -min_pulse_width -verbose
report_power
""")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "sta.tcl"], cwd=wd, capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr, chain


def run_yosys(lib_path):
    import subprocess
    p = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {Path(lib_path).resolve()}; stat"],
                       capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr
