"""Characterization with ngspice on the Magic-extracted netlists (R and C), kit models, for NLDM Liberty.

Conventions (stated in every Liberty header as well):
  delay       input 50 % -> output 50 % of VDD
  transition  20 % -> 80 % of VDD (the input ramp is linear 0-100 %, so its 20-80 slew is 0.6 x the ramp)
  internal energy per output edge = supply energy - leakage energy in the window - C_load VDD^2 / 2
  pin capacitance = input charge / VDD over the input edge (Miller charge included), mid slew and load
  leakage = VDD x DC supply current per input state (.op, gmin 1e-15)

Index points per corner: loads are fixed in fF (times the drive strength of the cell); input slews are
scaled by a measured inverter at that corner (the extracted inv_1: its fastest transition at the smallest
load / 2 to its slowest transition at the largest load x 1.5, geometric), so sub-threshold corners get
microsecond slews and 1.8 V gets picoseconds.

Batching: one ngspice run per (cell, corner) holds every point of every arc (a .control script: alter
the sources and the load, a coarse adaptive transient to locate the edge, then a fine transient whose
maximum step is 1/FINE_DIV of the coarse output transition; measurements printed per point). Points that fail
a resolution / window check are re-run (one more deck) with wider windows and finer steps.
Runs are cached by content (deck text + netlist text) in build/charz/cache.

Sequential cells (flip-flops: cellspec Cell.sequential, with CLOCK and NEXT) are characterized by
goslice.charz_seq on the same netlists, models, thresholds and cache, split into independent parts (timing,
min pulse width, one per data input) that run in the same worker pool as the combinational cells.
"""
import hashlib
import itertools
import json
import math
import os
import re
import subprocess
import time
from concurrent.futures import as_completed
from dataclasses import dataclass, field
from pathlib import Path

from . import LIB, ROOT, GosliceError
from . import cellspec
from .tools import kit_models, ngspice, process_pool
from .build import BUILD

WORK = BUILD / "charz"
BENCH_VERSION = "charz-3"
OPTIONS = ".option method=gear gmin=1e-15 abstol=1e-16 reltol=5e-4"
SLEW_LO, SLEW_HI = 0.2, 0.8           # transition thresholds (fraction of VDD)
RAMP = 1 / (SLEW_HI - SLEW_LO)         # full-swing ramp = RAMP x 20-80 slew
NS = 9                                 # slew index points (7 gave up to 9 % off-grid error at 0.4 V)
LOADS_FF = (0.5, 1.1, 2.4, 5.3, 11.6, 25.5, 56.0)   # x drive strength
TEMPS = (-40, 25, 125)
PROCESS = "tt"
G_FACTOR = 200                         # coarse window = ramp + G_FACTOR x inverter delay x (1 + C/1fF)
FINE_DIV = 25                          # fine max step = coarse output transition / FINE_DIV
MAXSTEPS = 20000
CAL_WINDOW = 5e-2                      # s, coarse window of the calibration (delay unknown yet)


# ------------------------------------------------------------------------------------------------
# corners

@dataclass(frozen=True)
class Corner:
    process: str
    temp: float
    vdd: float

    @property
    def name(self):
        t = f"n{abs(int(self.temp)):02d}C" if self.temp < 0 else f"{int(self.temp):03d}C"
        mv = int(round(self.vdd * 100))
        return f"{self.process}_{t}_{mv // 100}v{mv % 100:02d}"


def corners():
    from .sim import supplies
    vlo, vhi = supplies()
    return [Corner(PROCESS, t, v) for v in (vlo, vhi) for t in TEMPS]


# ------------------------------------------------------------------------------------------------
# what is characterized

@dataclass
class Target:
    name: str                 # subckt name (= Liberty cell name)
    netlist: str              # netlist text holding the subckt
    ports: list               # subckt port order
    inputs: list
    function: dict            # {output: python expression over inputs, or 0/1}
    area: float
    drive: int = 1
    seq: object = None        # sequential model of a flop (None: combinational)
    extra: dict = field(default_factory=dict)

    @property
    def outputs(self):
        return list(self.function) + (list(self.seq["next"]) if self.seq else [])

    def eval(self, vec):
        env = dict(vec)
        return {o: (e if isinstance(e, int) else int(eval(e, {}, env))) & 1 for o, e in self.function.items()}


def drive_of(name):
    m = re.search(r"_(\d+)$", name)
    return int(m.group(1)) if m else 1


def family_of(short):
    return re.sub(r"_\d+$", "", short)


def subckt_text(text, name):
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise GosliceError(f"no subckt {name}")
    return m.group(0) + "\n"


def canonical(sub):
    """Magic writes the parasitic elements in hash order, which changes from run to run; sort the element
    lines (by everything but their name) and rename them, so that the text, the cache key and the
    simulated numbers do not depend on that order."""
    lines = sub.strip().splitlines()
    head, body, tail = lines[0], [l for l in lines[1:-1] if l.strip() and not l.startswith("*")], lines[-1]
    if any(l.startswith("+") for l in body):
        return sub                       # continuation lines: leave as written
    body.sort(key=lambda l: (l[0].upper(), l.split()[1:]))
    count = {}
    out = []
    for l in body:
        k = l[0].upper()
        out.append(f"{k}{count.setdefault(k, 0)} " + l.split(None, 1)[1])
        count[k] += 1
    return "\n".join([head] + out + [tail]) + "\n"


def target_from_cell(cell, netlist_path, area):
    text = Path(netlist_path).read_text()
    sub = canonical(subckt_text(text, cell.full))
    ports = sub.split("\n", 1)[0].split()[2:]
    seq = None
    if getattr(cell, "sequential", False):
        seq = {"clock": cell.clock, "next": dict(cell.next_state)}
    return Target(cell.full, sub, ports, list(cell.inputs), dict(cell.function), area, drive_of(cell.name), seq)


def kit_target(name, function, area, seq=None):
    """A kit hd cell from the kit's SPICE netlist (schematic: no parasitics). seq: {"clock": pin,
    "next": {output: expression}} for a flop (function then {})."""
    from .tools import kit_hd
    sub = subckt_text(kit_hd("spice/sky130_fd_sc_hd.spice").read_text(), name)
    ports = sub.split("\n", 1)[0].split()[2:]
    outs = set(function) | set((seq or {}).get("next", {}))
    ins = [p for p in ports if p not in cellspec.POWER and p not in outs]
    return Target(name, sub, ports, ins, dict(function), area, drive_of(name), seq)


def kit_extracted_target(name, function, area, seq=None):
    """A kit hd cell from the kit GDS, extracted by Magic with R and C like our cells (a check of what layout
    parasitics do to a kit cell's timing; the kit comparison's main numbers use the kit SPICE netlist)."""
    import gdstk
    from .tools import kit_hd, extract
    wd = WORK / "kit" / name / "extracted"
    wd.mkdir(parents=True, exist_ok=True)
    gds = wd / f"{name}.gds"
    if not gds.exists():
        lib = gdstk.read_gds(str(kit_hd("gds/sky130_fd_sc_hd.gds")))
        c = next(x for x in lib.cells if x.name == name)
        out = gdstk.Library("kit", unit=1e-6, precision=1e-9)
        out.add(c, *c.dependencies(True))
        out.write_gds(str(gds))
    net = wd / f"{name}_rc.spice"
    if not net.exists():
        net = extract(gds, name, wd, rc=True)
    sub = canonical(subckt_text(Path(net).read_text(), name))
    ports = sub.split("\n", 1)[0].split()[2:]
    outs = set(function) | set((seq or {}).get("next", {}))
    ins = [p for p in kit_target(name, function, area, seq).inputs]
    assert set(ins) <= set(ports) and outs <= set(ports), (ins, ports)
    return Target(name, sub, ports, ins, dict(function), area, drive_of(name), seq)


def arc_groups(t):
    """[(pin, out, sense, [side vectors])] for every input/output pair the output depends on."""
    groups = {}
    for o in t.outputs:
        for pin in t.inputs:
            others = [p for p in t.inputs if p != pin]
            for bits in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, bits))
                lo, hi = t.eval({**side, pin: 0})[o], t.eval({**side, pin: 1})[o]
                if lo != hi:
                    sense = "positive_unate" if hi else "negative_unate"
                    groups.setdefault((pin, o, sense), []).append(side)
    return [(p, o, s, v) for (p, o, s), v in groups.items()]


def state_key(t, vec):
    return "".join(str(vec[p]) for p in t.inputs)


def when_expr(t, vec):
    return "&".join((p if vec[p] else "!" + p) for p in t.inputs)


# ------------------------------------------------------------------------------------------------
# models: the kit's combined library, trimmed to the devices a netlist uses

def model_text(process, netlist):
    """The kit model library trimmed to the FETs the netlist uses (goslice.tools.trimmed_models)."""
    from .tools import trimmed_models
    return trimmed_models(process, netlist)


# ------------------------------------------------------------------------------------------------
# deck

def _g(x):
    return f"{x:.6g}"


@dataclass
class Point:
    pid: int
    pin: str
    out: str
    vec: dict                 # input levels before the edge (all inputs)
    in_rise: bool
    out_rise: bool
    slew: float               # s, 20-80
    load: float               # F
    vdd: float
    G: float                  # s, coarse window beyond the ramp
    div: float = FINE_DIV
    maxsteps: int = MAXSTEPS
    tag: str = ""             # group key
    margin: float = 1.3       # fine window = margin x coarse end of transition + 4 transitions

    @property
    def ramp(self):
        return self.slew * RAMP

    @property
    def td(self):
        return max(self.ramp / 10, 1e-13)


def _node(p):
    return f"n_{p.lower()}"


def deck_text(t, temp, vdd0, points, leaks=()):
    """leaks: [(vdd, vec)] DC operating points."""
    L = [f"* goslice charz {BENCH_VERSION}: {t.name} {PROCESS} {temp} C",
         f"* models: {Path(kit_models()).name} {PROCESS}, trimmed (see model_text)", ".include MODELS",
         ".include NETLIST", f".temp {temp}", OPTIONS,
         f"vdd vdd 0 {_g(vdd0)}"]
    conn = []
    for p in t.ports:
        conn.append("vdd" if p in ("VPWR", "VPB") else "0" if p in ("VGND", "VNB") else _node(p))
    L.append(f"x1 {' '.join(conn)} {t.name}")
    for p in t.inputs:
        L.append(f"vi_{p.lower()} {_node(p)} 0 pulse(0 0 0 1e-9 1e-9 1 10)")
    for o in t.outputs:
        L.append(f"c_{o.lower()} {_node(o)} 0 1e-15")
    L += [".control", "set noaskquit"]
    cur = {"vdd": vdd0}

    def set_vdd(v):
        if cur["vdd"] != v:
            L.append(f"alter vdd = {_g(v)}")
            cur["vdd"] = v

    for k, (v, vec) in enumerate(leaks):
        set_vdd(v)
        for p in t.inputs:
            lv = v * vec[p]
            L.append(f"alter @vi_{p.lower()}[pulse] = [ {_g(lv)} {_g(lv)} 0 1e-9 1e-9 1 10 ]")
        L.append("op")
        L.append("let il = -i(vdd)")
        L.append(f"echo LK {k} $&il " + " ".join(f"$&v({_node(o)})" for o in t.outputs))
        L.append("destroy all")
    for pt in points:
        v = pt.vdd
        set_vdd(v)
        for p in t.inputs:
            if p == pt.pin:
                a, b = (0, v) if pt.in_rise else (v, 0)
                L.append(f"alter @vi_{p.lower()}[pulse] = [ {_g(a)} {_g(b)} {_g(pt.td)} {_g(pt.ramp)} "
                         f"{_g(pt.ramp)} 1e3 2e3 ]")
            else:
                lv = v * pt.vec[p]
                L.append(f"alter @vi_{p.lower()}[pulse] = [ {_g(lv)} {_g(lv)} 0 1e-9 1e-9 1 10 ]")
        for o in t.outputs:
            L.append(f"alter c_{o.lower()} = {_g(pt.load if o == pt.out else LOADS_FF[0] * 1e-15)}")
        tsc = pt.td + pt.ramp + pt.G
        d = "rise" if pt.out_rise else "fall"
        vo = f"v({_node(pt.out)})"
        lo, hi, mid = _g(SLEW_LO * v), _g(SLEW_HI * v), _g(0.5 * v)
        later = "c_hi" if pt.out_rise else "c_lo"
        e = pt.td + pt.ramp
        L += [f"tran {_g(tsc / 50)} {_g(tsc)} 0 {_g(tsc / 50)}",
              f"meas tran c_lo when {vo}={lo} {d}=1",
              f"meas tran c_hi when {vo}={hi} {d}=1",
              "let tr = abs(c_hi - c_lo)",
              f"let tsf = {_g(pt.margin)} * {later} + 4 * tr",
              f"let tsf = (tsf + {_g(e)} + abs(tsf - {_g(e)})) / 2",
              f"let tmf = tr / {_g(pt.div)}",
              f"let tmm = tsf / {pt.maxsteps}",
              "let tmf = (tmf + tmm + abs(tmf - tmm)) / 2",
              'set tsf = "$&tsf"', 'set tmf = "$&tmf"',
              "destroy all",
              "tran $tmf $tsf 0 $tmf",
              f"meas tran p{pt.pid}_m when {vo}={mid} {d}=1",
              f"meas tran p{pt.pid}_l when {vo}={lo} {d}=1",
              f"meas tran p{pt.pid}_h when {vo}={hi} {d}=1",
              f"meas tran p{pt.pid}_q integ i(vdd) from=0 to=$tsf",
              f"meas tran p{pt.pid}_i integ i(vi_{pt.pin.lower()}) from=0 to=$tsf",
              f"echo PW {pt.pid} $tmf $tsf",
              "destroy all"]
    L += [".endc", ".end"]
    return "\n".join(L) + "\n"


def parse(out):
    meas = {}
    for m in re.finditer(r"^p(\d+)_([mlhqi])\s*=\s*([-+0-9.eE]+)", out, re.M):
        meas.setdefault(int(m.group(1)), {})[m.group(2)] = float(m.group(3))
    for m in re.finditer(r"^PW (\d+) (\S+) (\S+)", out, re.M):
        try:
            meas.setdefault(int(m.group(1)), {}).update(tmf=float(m.group(2)), tsf=float(m.group(3)))
        except ValueError:
            pass
    leak = {}
    for m in re.finditer(r"^LK (\d+) (.*)$", out, re.M):
        try:
            leak[int(m.group(1))] = [float(x) for x in m.group(2).split()]
        except ValueError:
            pass
    return meas, leak


def point_ok(pt, r):
    if not r or any(k not in r for k in "mlhqi") or "tmf" not in r:
        return False
    tr = abs(r["h"] - r["l"])
    later = max(r["h"], r["l"])
    return tr >= 8 * r["tmf"] and r["tsf"] >= later + 2 * tr and r["m"] > pt.td * 0.999


# ------------------------------------------------------------------------------------------------
# running (cached)

def _ngspice_version():
    out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    m = re.search(r"(ngspice-\S+)", out)
    return m.group(1) if m else "ngspice"


def cache_key(*parts):
    h = hashlib.sha256()
    for p in parts:
        h.update(p.encode())
        h.update(b"\0")
    return h.hexdigest()[:24]


LEVEL_MIN = 0.85      # DC output level, fraction of the swing, needed for 20-80 % transitions (with margin)


def level_problems(t, leaks, leak):
    """Outputs whose DC level is not within (1 - LEVEL_MIN) x VDD of its rail: the cell does not work there."""
    bad = []
    for k, (v, vec) in enumerate(leaks):
        want = t.eval(vec)
        for o, lvl in zip(t.outputs, leak[k][1:]):
            if o not in want:
                continue
            frac = lvl / v if want[o] else 1 - lvl / v
            if frac < LEVEL_MIN:
                bad.append({"state": when_expr(t, vec) or "-", "out": o, "level": lvl, "fraction": round(frac, 3)})
    return bad


def simulate(t, temp, vdd0, points, leaks, wd):
    """Run the deck (retrying failing points); returns {meas: {pid: {...}}, leak: [[I, levels...]], stats,
    problems}. A cell whose DC levels fail LEVEL_MIN gets no timing (problems lists the levels). Cached."""
    wd = Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    text = deck_text(t, temp, vdd0, points, leaks)
    key = cache_key(BENCH_VERSION, text, t.netlist, model_text(PROCESS, t.netlist))
    cf = WORK / "cache" / f"{key}.json"
    if cf.exists():
        d = json.loads(cf.read_text())
        d["meas"] = {int(k): v for k, v in d["meas"].items()}
        d["stats"]["cached"] = True
        return d
    (wd / "cell.spice").write_text(t.netlist)
    (wd / "models.spice").write_text(model_text(PROCESS, t.netlist))
    t0 = time.time()
    meas, leak, problems = {}, {}, []
    todo, lk, attempt = list(points), list(leaks), 0
    while todo or lk:
        deck = wd / f"deck{attempt}.sp"
        deck.write_text(deck_text(t, temp, vdd0, todo, lk).replace("NETLIST", "cell.spice")
                        .replace("MODELS", "models.spice"))
        out = ngspice(deck, wd, f"deck{attempt}.log", timeout=3600)
        m, l = parse(out)
        attempt += 1
        if lk:
            for k in range(len(lk)):
                if k not in l or len(l[k]) != 1 + len(t.outputs):
                    raise GosliceError(f"{t.name} {temp} C: no DC result for state {k}; see {wd}")
            leak = l
            lk = []
            problems = level_problems(t, leaks, [leak[k] for k in sorted(leak)])
            if problems:
                break
        for pt in todo:
            if point_ok(pt, m.get(pt.pid)):
                meas[pt.pid] = m[pt.pid]
        todo = [pt for pt in todo if pt.pid not in meas]
        if todo and attempt > 2:
            bad = todo[0]
            raise GosliceError(f"{t.name} {temp} C {bad.vdd} V: {len(todo)} points fail (e.g. {bad.pin}->{bad.out} "
                               f"slew {bad.slew:.3g} load {bad.load:.3g}: output does not cross 20/80 % of VDD "
                               f"or window too short); see {wd}")
        for pt in todo:          # retry: wider window if the edge was not seen, else finer steps
            r = m.get(pt.pid) or {}
            if any(k not in r for k in "mlh"):
                pt.G *= 20
                pt.margin *= 1.5
            else:
                pt.div *= 3
                pt.maxsteps *= 3
    stats = {"seconds": round(time.time() - t0, 1), "runs": attempt, "points": len(points)}
    d = {"meas": meas, "leak": [leak[k] for k in sorted(leak)], "stats": stats, "problems": problems}
    cf.parent.mkdir(parents=True, exist_ok=True)
    tmp = cf.with_suffix(".tmp")
    tmp.write_text(json.dumps(d))
    os.replace(tmp, cf)
    d["stats"] = dict(stats, cached=False)
    return d


# ------------------------------------------------------------------------------------------------
# calibration and index

def calibrate(inv, corner, wd):
    """Extracted inv_1 at this corner: delays and transitions at the smallest and largest load, fast input."""
    pts, pid = [], 0
    for load in (LOADS_FF[0], 1.0, LOADS_FF[-1]):
        for rise in (True, False):
            pts.append(Point(pid, inv.inputs[0], inv.outputs[0], {inv.inputs[0]: 0 if rise else 1}, rise, not rise,
                             1e-12, load * 1e-15, corner.vdd, CAL_WINDOW))
            pid += 1
    sim = simulate(inv, corner.temp, corner.vdd, pts, [(corner.vdd, s) for s in all_states(inv)], wd)
    st, meas = sim["stats"], sim["meas"]
    if sim["problems"]:
        return {"problems": sim["problems"], "stats": st}
    res = {}
    for pt in pts:
        r = meas[pt.pid]
        res.setdefault(round(pt.load * 1e15, 3), []).append(
            (r["m"] - pt.td - pt.ramp / 2, abs(r["h"] - r["l"])))
    small, one, big = (res[round(x, 3)] for x in (LOADS_FF[0], 1.0, LOADS_FF[-1]))
    return {"delay_1f": max(d for d, _ in one), "tr_min": min(s for _, s in small),
            "tr_max": max(s for _, s in big), "stats": st}


def _round3(x):
    e = math.floor(math.log10(x))
    return round(x / 10 ** e, 2) * 10 ** e


def slew_index(cal):
    lo, hi = cal["tr_min"] / 2, cal["tr_max"] * 1.5
    return [float(_g(_round3(lo * (hi / lo) ** (k / (NS - 1))))) for k in range(NS)]


def load_index(drive):
    return [float(_g(x * drive * 1e-15)) for x in LOADS_FF]


# ------------------------------------------------------------------------------------------------
# one cell at one corner

def comb_points(t, corner, slews, loads, G):
    pts, pid = [], 0
    for gi, (pin, out, sense, vecs) in enumerate(arc_groups(t)):
        for vi, side in enumerate(vecs):
            for si, s in enumerate(slews):
                for li, c in enumerate(loads):
                    for in_rise in (True, False):
                        out_rise = in_rise == (sense == "positive_unate")
                        pts.append(Point(pid, pin, out, {**side, pin: 0 if in_rise else 1}, in_rise, out_rise, s, c,
                                         corner.vdd, G * (1 + c / 1e-15), tag=f"{gi}/{vi}/{si}/{li}"))
                        pid += 1
    return pts


def all_states(t):
    return [dict(zip(t.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(t.inputs))]


def cal_ok(cal):
    return bool(cal) and not cal.get("problems")


def nonfunctional(t, corner, states, sim):
    leak = sim["leak"]
    return {"name": t.name, "stats": sim["stats"], "nonfunctional": sim["problems"],
            "leakage": {when_expr(t, s): corner.vdd * leak[k][0] for k, s in enumerate(states)}}


def characterize(t, corner, cal, wd, slews=None, loads=None):
    """Tables for one cell at one corner (SI units)."""
    states = all_states(t)
    V = corner.vdd
    if not cal_ok(cal) and not slews:
        # the reference inverter does not work here: DC only, to show whether this cell does
        sim = simulate(t, corner.temp, V, [], [(V, s) for s in states], wd)
        if not sim["problems"]:
            raise GosliceError(f"{t.name} {corner.name}: cell works but the reference inv_1 does not; no index")
        return nonfunctional(t, corner, states, sim)
    slews = slews or slew_index(cal)
    loads = loads or load_index(t.drive)
    if t.seq is not None:
        from .charz_seq import characterize as seq_characterize
        return seq_characterize(t, corner, cal, wd, slews, loads)
    G = G_FACTOR * cal["delay_1f"] if cal_ok(cal) else CAL_WINDOW
    pts = comb_points(t, corner, slews, loads, G)
    sim = simulate(t, corner.temp, V, pts, [(V, s) for s in states], wd)
    if sim["problems"]:
        return nonfunctional(t, corner, states, sim)
    meas, leak, st = sim["meas"], sim["leak"], sim["stats"]
    leak_by = {state_key(t, s): leak[k][0] for k, s in enumerate(states)}
    levels = {state_key(t, s): dict(zip(t.outputs, leak[k][1:])) for k, s in enumerate(states)}
    d = {"name": t.name, "area": t.area, "slews": slews, "loads": loads, "stats": st,
         "leakage": {when_expr(t, s): V * leak_by[state_key(t, s)] for s in states},
         "levels": levels, "groups": [], "power": {}, "pincap": {}}
    ns, nl = len(slews), len(loads)
    energy = {}
    caps = {}
    for gi, (pin, out, sense, vecs) in enumerate(arc_groups(t)):
        tab = {k: [[None] * nl for _ in range(ns)] for k in ("cell_rise", "cell_fall", "rise_transition",
                                                              "fall_transition")}
        for pt in pts:
            if not pt.tag.startswith(f"{gi}/"):
                continue
            _, vi, si, li = (int(x) for x in pt.tag.split("/"))
            r = meas[pt.pid]
            delay = r["m"] - (pt.td + pt.ramp / 2)
            trans = abs(r["h"] - r["l"])
            kd, kt = ("cell_rise", "rise_transition") if pt.out_rise else ("cell_fall", "fall_transition")
            for k, v in ((kd, delay), (kt, trans)):
                old = tab[k][si][li]
                tab[k][si][li] = v if old is None else max(old, v)
            pre = state_key(t, pt.vec)
            post = state_key(t, {**pt.vec, pt.pin: 1 - pt.vec[pt.pin]})
            e = -r["q"] * V - V * (leak_by[pre] * r["m"] + leak_by[post] * (r["tsf"] - r["m"])) \
                - 0.5 * pt.load * V * V
            energy.setdefault((pin, out, pt.out_rise), {}).setdefault((si, li), []).append(e)
            if si == ns // 2 and li == nl // 2:
                caps.setdefault((pin, pt.in_rise), []).append(abs(r["i"]) / V)
        d["groups"].append({"pin": pin, "out": out, "sense": sense, "vectors": len(vecs), **tab})
    for (pin, out, rise), e in energy.items():
        tabl = [[sum(e[(si, li)]) / len(e[(si, li)]) for li in range(nl)] for si in range(ns)]
        d["power"].setdefault(f"{pin}>{out}", {})["rise_power" if rise else "fall_power"] = tabl
    for pin in t.inputs:
        r = caps.get((pin, True), [0.0])
        f = caps.get((pin, False), [0.0])
        d["pincap"][pin] = {"rise": sum(r) / len(r), "fall": sum(f) / len(f)}
    return d


# ------------------------------------------------------------------------------------------------
# the library

def _extract_one(name):
    from .build import library, write_gds_atomic
    from .tools import extract
    import gdstk
    from .tech import R
    cell = cellspec.get(name)
    wd = WORK / "netlists" / name
    wd.mkdir(parents=True, exist_ok=True)
    _, lib, results = library([cell])
    g = next(c for c in lib.cells if c.name == cell.full)
    out = gdstk.Library(LIB, unit=1e-6, precision=1e-9)
    out.add(g, *g.dependencies(True))
    gds = write_gds_atomic(out, wd / f"{cell.full}.gds")
    net = extract(gds, cell.full, wd, rc=True)
    return name, str(net), round(results[name][1] * R("site.height"), 4)


def lib_cells(names=()):
    """Cells that get a Liberty entry: every cell with a signal pin (fill cells are physical only)."""
    return [c for c in cellspec.select(names) if c.inputs or c.outputs]


def extract_all(cells, jobs):
    out = {}
    with process_pool(jobs) as ex:
        for f in as_completed([ex.submit(_extract_one, c.name) for c in cells]):
            n, net, area = f.result()
            out[n] = (net, area)
    return out


def _cal_job(net, area, corner):
    inv = target_from_cell(cellspec.get("inv_1"), net, area)
    return corner, calibrate(inv, corner, WORK / corner.name / "_calibration")


def _cell_job(name, net, area, corner, cal):
    t = target_from_cell(cellspec.get(name), net, area)
    if not t.inputs:       # tie cells: leakage and levels only
        sim = simulate(t, corner.temp, corner.vdd, [], [(corner.vdd, {})], WORK / corner.name / name)
        if sim["problems"]:
            return corner, name, nonfunctional(t, corner, [{}], sim)
        leak = sim["leak"]
        return corner, name, {"name": t.name, "area": t.area, "stats": sim["stats"], "groups": [], "power": {},
                              "pincap": {}, "leakage": {"": corner.vdd * leak[0][0]},
                              "levels": {"": dict(zip(t.outputs, leak[0][1:]))},
                              "slews": [], "loads": load_index(t.drive)}
    return corner, name, characterize(t, corner, cal, WORK / corner.name / name)


def _seq_part_job(name, net, area, corner, cal, part, seed=None):
    """One part of a flop at one corner (charz_seq.parts); a corner where the reference inverter does not work
    gets no flop timing (as for the combinational cells)."""
    from . import charz_seq
    t = target_from_cell(cellspec.get(name), net, area)
    if not cal_ok(cal):
        raise GosliceError(f"{name} {corner.name}: the reference inv_1 does not work here; no index for the flop")
    return corner, name, part, charz_seq.run_part(t, corner, cal, WORK / corner.name / name, part,
                                                  charz_seq.flop_slews(slew_index(cal)),
                                                  load_index(t.drive), seed=seed)


def run(names=(), jobs=None, corner_list=None, log=print, outdir=ROOT / "views"):
    """Characterize the library at every corner; writes <outdir>/<LIB>__<corner>.lib (none if outdir is None).
    Returns {corner: {cell: data}}."""
    from .liberty import write_liberty
    jobs = jobs or os.cpu_count() or 2
    t0 = time.time()
    cells = lib_cells(names)
    if "inv_1" not in [c.name for c in cells]:
        cells_all = cells + [cellspec.get("inv_1")]
    else:
        cells_all = cells
    nets = extract_all(cells_all, jobs)
    log(f"[charz] extracted {len(nets)} cells ({time.time() - t0:.0f} s)")
    cl = corner_list or corners()
    cals = {}
    with process_pool(jobs) as ex:
        futs = [ex.submit(_cal_job, *nets["inv_1"], c) for c in cl]
        for f in as_completed(futs):
            c, cal = f.result()
            cals[c] = cal
            how = 'cached' if cal['stats']['cached'] else str(cal['stats']['seconds']) + ' s'
            if cal_ok(cal):
                log(f"[charz] calibration {c.name}: inv_1 delay at 1 fF {cal['delay_1f']:.3g} s, "
                    f"slews {slew_index(cal)[0]:.3g}..{slew_index(cal)[-1]:.3g} s ({how})")
            else:
                log(f"[charz] calibration {c.name}: inv_1 does NOT reach {LEVEL_MIN:.0%} of the swing "
                    f"({cal['problems'][0]}); cells get DC checks only ({how})")
    res = {c: {} for c in cl}
    from . import charz_seq
    tasks, waiting, seeds = [], [], {}
    for corner in cl:
        for c in cells:
            if getattr(c, "sequential", False):
                t = target_from_cell(c, *nets[c.name])
                for part in charz_seq.parts(t):
                    terms = charz_seq.seed_terms(c.name, corner, [x.name for x in cells], cl) \
                        if part == "cons" else []
                    if terms:                 # searches start from other constraint parts' results
                        waiting.append((c.name, corner, terms))
                    else:
                        tasks.append((c.name, corner, part, charz_seq.part_weight(t, part) * (2 if part == "cons" else 1)))
            else:
                tasks.append((c.name, corner, None, len(arc_groups_of(c.name))))
    # biggest jobs first (seeding constraint parts, flop parts, more arcs, slower corners): the seeded parts are
    # queued as their seeds finish, and the pool's tail stays short
    tasks.sort(key=lambda x: (-x[3], x[1].vdd))
    pieces = {}
    ntask = len(tasks) + len(waiting)
    with process_pool(jobs) as ex:
        futs = {}

        def submit(n, corner, part, seed=None):
            if part is None:
                futs[ex.submit(_cell_job, n, *nets[n], corner, cals[corner])] = (n, corner, part)
            else:
                futs[ex.submit(_seq_part_job, n, *nets[n], corner, cals[corner], part, seed)] = (n, corner, part)

        for n, corner, part, _ in tasks:
            submit(n, corner, part)
        i = 0
        while futs or waiting:
            if not futs:
                raise GosliceError(f"charz: constraint parts wait for seeds that never come: {waiting[0][:2]}")
            f = next(as_completed(futs))
            n, corner, part = futs.pop(f)
            i += 1
            if part is not None:
                _, _, _, d = f.result()
                st = d.get("stats", {})
                how = "cached" if st.get("cached") == st.get("runs") else \
                    f"{st.get('seconds'):.0f} s ngspice, {st.get('runs')} run(s), {st.get('tests')} transients"
                log(f"[charz {i}/{ntask}] {n} {corner.name} {part}: {how} ({time.time() - t0:.0f} s)")
                if part == "cons":
                    seeds[(n, corner)] = d["seed"]
                    for w in [w for w in waiting if all((x, y) in seeds for _, x, y in w[2])]:
                        waiting.remove(w)
                        submit(w[0], w[1], "cons", charz_seq.combine_seeds([(sg, seeds[(x, y)])
                                                                            for sg, x, y in w[2]]))
                pieces.setdefault((n, corner), {})[part] = d
                t = target_from_cell(cellspec.get(n), *nets[n])
                if set(pieces[(n, corner)]) == set(charz_seq.parts(t)):
                    res[corner][n] = charz_seq.assemble(t, corner, pieces.pop((n, corner)),
                                                        charz_seq.flop_slews(slew_index(cals[corner])),
                                                        load_index(t.drive))
                continue
            corner, n, d = f.result()
            res[corner][n] = d
            st = d.get("stats", {})
            how = "NOT FUNCTIONAL: " + ", ".join(
                f"{p['out']}={p['level']:.3g} V at {p['state']}" for p in d["nonfunctional"][:2]) \
                if "nonfunctional" in d else (
                "cached" if st.get("cached") else f"{st.get('seconds')} s, {st.get('runs')} run(s), {st.get('points')} points")
            log(f"[charz {i}/{ntask}] {n} {corner.name}: {how} ({time.time() - t0:.0f} s)")
    if outdir is not None:
        keep = {f"{LIB}__{c.name}.lib" for c in cl}
        for old in Path(outdir).glob(f"{LIB}__*.lib"):
            if old.name not in keep and not corner_list and not names:   # the supply moved: old files are stale
                old.unlink()
                log(f"[charz] removed stale {old.relative_to(ROOT)}")
        for c in cl:
            p = write_liberty(c, [(x, res[c][x.name]) for x in cells], outdir)
            log(f"[charz] wrote {p}")
    log(f"[charz] done in {time.time() - t0:.1f} s with {jobs} jobs")
    return res


def arc_groups_of(name):
    """Side vectors of every arc of a combinational cell (a measure of its characterization time)."""
    c = cellspec.get(name)
    if not c.inputs or getattr(c, "sequential", False):
        return []
    t = Target(c.full, "", [], list(c.inputs), dict(c.function), 0)
    return [v for g in arc_groups(t) for v in g[3]]
