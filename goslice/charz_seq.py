"""Sequential characterization of the flip-flops (cells with CLOCK and NEXT; cellspec), on the same Magic-extracted
netlists (R and C), trimmed kit models, thresholds and content-hash cache as goslice.charz.

One bench for every flop, driven only by the cell's CLOCK and NEXT:

  data vector   the levels of the other inputs that make Q follow D (found from NEXT: SE = 0, DE = 1)
  preset        a capture edge with the data vector and D = q stores Q = q; every test starts with one, so no
                test depends on the DC solution of a latch loop
  time scale    tau = the D-path clock-to-Q at the fastest clock and the smallest load, measured first (probe);
                every window, search range and step limit is a multiple of tau, so the same bench runs at
                0.40 V (tau in us) and 1.8 V (tau in 100 ps)

Measured per corner (thresholds as in goslice.charz: delay 50 %, transition 20-80 %, linear input ramps):

  clock-to-Q     CLK rising (the table's slew) with D settled long before: Q rise and Q fall, over the same
                 9 slews x 7 loads as the combinational cells (timing_type rising_edge, non_unate)
  setup / hold   every data input (D, DE, SE, SI), both data directions, every side vector that makes that
                 input flip Q (at most one per Q direction; the table keeps the worst at its fastest entry, at every
                 corner), on their own NC x NC index (CLK slew x data slew: constraint_index), Q load = loads[2].
                 Pass/fail of a capture: Q crosses 50 % towards the new value no later than
                 (1 + PUSHOUT) x the clock-to-Q of the same vector with data long settled, and is at the new
                 value (LEVEL_MIN of the swing) 3 tau later. Setup: the data edge's 50 % point before the CLK
                 edge's; hold: the time after the CLK edge at which the data may return to its old value. Both by
                 a bracketing search (Search) to BIS_TOL of the entry's time scale, starting at the centre
                 of the index and warm-started outward. Side vectors of one table are searched side by side and
                 one stops once it has passed where another failed (beaten). Seeds (seed_terms): at 25 C the
                 family member's result (an equalized flop's moved by what the equalizer moved in EQ_PAIR);
                 at -40 and 125 C the flop's own 25 C result moved by what its family member moved there.
  min pulse      the shortest CLK high and low pulse (50 % to 50 %, full swing, so never shorter than the ramp)
  width          that still passes a capture with the same criterion; over the NC constraint slews
  leakage        every input state x stored Q (time average of the supply current, settled, after a preset)
  internal       per Q edge: supply energy - leakage x window - C_load VDD^2 / 2 (as the combinational cells);
  power          CLK pin: energy per CLK edge that does not change Q (mean over Q = 0 and 1), per slew;
                 data pins: energy per edge with the clock low (middle slew; scalar)
  pin caps       input charge / VDD over an edge at the middle slew (clock low for the data pins)

Transients use trtol 0.5 on top of charz.OPTIONS (the local-truncation control then resolves the latch edges;
a global step limit of tau/3 costs 4x the steps for the same 1 % on clock-to-Q, measured on dff_1 at 0.4 V).
"""
import itertools
import math
import json
import os
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import GosliceError
from . import charz
from .tools import kit_models, ngspice

SEQ_VERSION = "seq-1"
OPTIONS = charz.OPTIONS + " trtol=0.5\n.option klu"    # KLU: the same numbers, 30 % less time on these netlists
# pass/fail tests (references, constraint searches): looser step control (reltol 1e-3, trtol 1): 40 % fewer steps; on
# sedff_1 at 1.8 V the clock-to-Q of the same tests moved by 1 % at most, and references and tests share it
PASS_OPTIONS = charz.OPTIONS.replace("reltol=5e-4", "reltol=1e-3") + " trtol=1\n.option klu"
PUSHOUT = 0.10                # clock-to-Q push-out that fails a capture (the kit's violation_delay_degrade_pct)
BIS_TOL = 0.05                # search resolution, x (clock-to-Q at the entry's clock slew + half its data ramp)
NC = 2                        # constraint / min-pulse-width index points: fastest and slowest slew (see
                              # constraint_index)
DATA_SLOPE = 0.25             # typical growth of setup / hold with the data ramp (first guess of a search)
CONSTRAINT_LOAD = 2           # index into the load index: Q load during constraint tests
TAU_GUESS = 15                # first guess of the flop's clock-to-Q, x the calibration inverter's 1 fF delay
STEP_DIV = 10                 # clock-to-Q tables: max step = min(tau, Q transition) / STEP_DIV (with trtol 0.5)
LOOSE_DIV = 1                 # pass/fail tests: max step = min(tau, Q transition) / LOOSE_DIV
MAX_TESTS = 24                # per constraint search (an entry still undecided after it: an error)
MARGIN = 0.25                 # a search's model step lands this many resolutions past its estimate
STEEP = 0.7                   # points with clock-to-Q below limit - STEEP x (limit - settled clock-to-Q): too flat
HOLD_SETUP = 3                # hold tests: the new value arrives this many tau before the CLK ramp


# ------------------------------------------------------------------------------------------------
# model of the cell

def qname(t):
    return next(iter(t.seq["next"]))


def data_pins(t):
    return [p for p in t.inputs if p != t.seq["clock"]]


def nxt(t, vec, q):
    env = dict(vec)
    env[qname(t)] = q
    return int(eval(t.seq["next"][qname(t)], {}, env)) & 1


def main_data(t):
    d = data_pins(t)
    return "D" if "D" in d else d[0]


def data_vector(t):
    """Levels of the other data inputs with which Q follows the main data input (SE = 0, DE = 1, SI = 0)."""
    D = main_data(t)
    others = [p for p in data_pins(t) if p != D]
    for bits in itertools.product((0, 1), repeat=len(others)):
        s = dict(zip(others, bits))
        if all(nxt(t, {**s, D: v}, q) == v for v in (0, 1) for q in (0, 1)):
            return s
    raise GosliceError(f"{t.name}: no input vector makes {qname(t)} follow {D}")


def preset(t, q):
    return {**data_vector(t), main_data(t): q}


def series(t):
    """Constraint series: (pin, data rises?, side vector, stored q, stay). A data edge that flips Q (stay False:
    the old value keeps Q = q, the new one gives 1 - q; the test passes when Q flips in time), or, for an edge
    that never flips Q (DE falling: it turns a capture into a hold), one that keeps it (stay True: the old value
    would flip Q, the new one holds it; the test passes when Q stays at q). Per (pin, direction) at most one
    side vector per stored q, the one closest to the data vector."""
    dv = data_vector(t)
    out = []
    for p in data_pins(t):
        others = [x for x in data_pins(t) if x != p]
        for rise in (True, False):
            old = 0 if rise else 1
            for stay in (False, True):
                best = {}
                for bits in itertools.product((0, 1), repeat=len(others)):
                    s = dict(zip(others, bits))
                    for q in (0, 1):
                        a, b = nxt(t, {**s, p: old}, q), nxt(t, {**s, p: 1 - old}, q)
                        if (a, b) == ((1 - q, q) if stay else (q, 1 - q)):
                            dist = sum(s[k] != dv.get(k, 0) for k in others)
                            if q not in best or dist < best[q][0]:
                                best[q] = (dist, s)
                for q in sorted(best):
                    out.append((p, rise, best[q][1], q, stay))
                if best:
                    break
    return out


def when_expr(t, vec, q):
    return "&".join((p if vec[p] else "!" + p) for p in t.inputs) + ("&" if t.inputs else "") + \
        (qname(t) if q else "!" + qname(t))


# ------------------------------------------------------------------------------------------------
# tests and decks

class Wave:
    """PWL of one input in fractions of VDD."""

    def __init__(self, v0):
        self.pts = [(0.0, float(v0))]

    def to(self, t, v, ramp):
        lt, lv = self.pts[-1]
        if v == lv:
            return self
        if t < lt - 1e-18:
            raise GosliceError(f"wave goes back in time ({t:g} < {lt:g})")
        if t > lt + 1e-18 * (1 + abs(t)) and t > lt:
            self.pts.append((t, lv))
        self.pts.append((t + ramp, float(v)))
        return self

    @property
    def level(self):
        return self.pts[-1][1]


@dataclass
class Test:
    tid: int
    waves: dict                # pin -> Wave
    load: float
    tstop: float
    tmax: float
    meas: list = field(default_factory=list)     # (name, ngspice meas text after the name)
    info: dict = field(default_factory=dict)
    dump: list = field(default_factory=list)     # times at which every node voltage is returned (leakage)


def _t(x):
    """times in decks: 10 digits (6 let a window end round past the end of the transient)"""
    return f"{x:.10g}"


def _n(p):
    return f"n_{p.lower()}"


def deck_text(t, temp, vdd, tests, options=OPTIONS):
    L = [f"* goslice charz_seq {SEQ_VERSION}: {t.name} {charz.PROCESS} {temp} C {vdd:g} V",
         f"* models: {Path(kit_models()).name} {charz.PROCESS}, trimmed (see charz.model_text)",
         ".include MODELS", ".include NETLIST", f".temp {temp}", options, f"vdd vdd 0 {charz._g(vdd)}"]
    conn = ["vdd" if p in ("VPWR", "VPB") else "0" if p in ("VGND", "VNB") else _n(p) for p in t.ports]
    L.append(f"x1 {' '.join(conn)} {t.name}")
    for p in t.inputs:
        L.append(f"vi_{p.lower()} {_n(p)} 0 pwl(0 0 1 0)")
    for o in t.outputs:
        L.append(f"c_{o.lower()} {_n(o)} 0 1e-15")
    L += [".control", "set noaskquit"]
    for ts in tests:
        for p in t.inputs:
            w = ts.waves[p]
            pts = w.pts if len(w.pts) > 1 else w.pts + [(ts.tstop * 2, w.pts[0][1])]
            L.append(f"alter @vi_{p.lower()}[pwl] = [ " + " ".join(f"{_t(a)} {charz._g(b * vdd)}" for a, b in pts)
                     + " ]")
        for o in t.outputs:
            L.append(f"alter c_{o.lower()} = {charz._g(ts.load)}")
        # run one step past tstop, so that measurements at tstop are inside the interval
        L.append(f"tran {_t(ts.tmax)} {_t(ts.tstop + ts.tmax)} 0 {_t(ts.tmax)}")
        for name, body in ts.meas:
            L.append(f"meas tran t{ts.tid}_{name} {body}")
        if ts.dump:
            L += ["set wr_vecnames", "set wr_singlescale", f"wrdata dump{ts.tid}.txt all"]
        L.append("destroy all")
    L += [".endc", ".end"]
    return "\n".join(L) + "\n"


_MEAS = re.compile(r"^t(\d+)_(\w+)\s*=\s*([-+0-9.eE]+)", re.M)


def _read_dump(path, times):
    """wrdata (single scale, names): [{node: V}] at the rows nearest each time (node voltages only)."""
    lines = Path(path).read_text().splitlines()
    names = lines[0].split()
    rows = [[float(x) for x in l.split()] for l in lines[1:] if l.strip()]
    keep = [k for k, n in enumerate(names) if n != "time" and not n.endswith("#branch") and n != "vdd"]
    out = []
    for tt in times:
        row = min(rows, key=lambda r: abs(r[0] - tt))
        out.append({names[k]: row[k] for k in keep})
    return out


def run_tests(t, temp, vdd, tests, wd, name, options=OPTIONS):
    """One ngspice run holding every test; {tid: {meas: value}} (failed measurements are absent). Cached by
    content (deck + netlist + models)."""
    text = deck_text(t, temp, vdd, tests, options)
    models = charz.model_text(charz.PROCESS, t.netlist)
    key = charz.cache_key(SEQ_VERSION, text, t.netlist, models)
    cf = charz.WORK / "cache" / f"seq_{key}.json"
    if cf.exists():
        d = json.loads(cf.read_text())
        return {int(k): v for k, v in d["res"].items()}, dict(d["stats"], cached=True)
    wd = Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    (wd / "cell.spice").write_text(t.netlist)
    (wd / "models.spice").write_text(models)
    deck = wd / f"{name}.sp"
    deck.write_text(text.replace("NETLIST", "cell.spice").replace("MODELS", "models.spice"))
    t0 = time.time()
    out = ngspice(deck, wd, f"{name}.log", timeout=7200)
    if out.count("No. of Data Rows") < len(tests):
        raise GosliceError(f"{t.name}: ngspice ran {out.count('No. of Data Rows')} of {len(tests)} transients; "
                           f"see {wd / (name + '.log')}")
    res = {}
    for m in _MEAS.finditer(out):
        res.setdefault(int(m.group(1)), {})[m.group(2)] = float(m.group(3))
    for ts in tests:
        if ts.dump:
            res.setdefault(ts.tid, {})["_dump"] = _read_dump(wd / f"dump{ts.tid}.txt", ts.dump)
    stats = {"seconds": round(time.time() - t0, 2), "tests": len(tests)}
    cf.parent.mkdir(parents=True, exist_ok=True)
    tmp = cf.with_suffix(f".{os.getpid()}.tmp")
    tmp.write_text(json.dumps({"res": res, "stats": stats}))
    os.replace(tmp, cf)
    return res, dict(stats, cached=False)


# ------------------------------------------------------------------------------------------------
# time scale

@dataclass
class Scale:
    tau: float                 # s, D-path clock-to-Q (max of rise/fall) at the fastest slew, smallest load
    tr0: float                 # s, Q transition (max) at load c0
    tr1: float                 # s, ... at load c1
    c0: float
    c1: float
    r0: float                  # s, fast ramp (0-100 %) used for presets and edges that are not measured

    def tr(self, c):
        if self.c1 == self.c0:
            return max(self.tr0, self.tr1)
        return max(self.tr0 + (self.tr1 - self.tr0) * (c - self.c0) / (self.c1 - self.c0), self.tr0 * 0.5)

    def settle(self, ramp, c, k=1.0):
        """Time after the start of an edge with this ramp by which Q has settled at load c."""
        return ramp + k * (1.5 * self.tau + 3 * self.tr(c))

    def tmax(self, c, loose=False):
        """Step limit: resolves Q's edge for the tables; pass/fail tests (loose) take 3 x (their clock-to-Q
        moved by 2 % of tau, references and tests alike)."""
        return min(self.tau, self.tr(c)) / (LOOSE_DIV if loose else STEP_DIV)


class Ctx:
    """Per cell and corner: target, levels, scale, log of runs."""

    def __init__(self, t, corner, wd):
        self.t, self.corner, self.wd = t, corner, Path(wd)
        self.V = corner.vdd
        self.ck = t.seq["clock"]
        self.q = qname(t)
        self.tid = 0
        self.stats = {"seconds": 0.0, "runs": 0, "tests": 0, "cached": 0}
        self.sc = None

    def new(self, levels, load, **info):
        """A test with every input constant at `levels` (CLK low) and Q loaded by `load`."""
        self.tid += 1
        waves = {p: Wave(levels.get(p, 0)) for p in self.t.inputs}
        waves[self.ck] = Wave(0)
        return Test(self.tid, waves, load, 0.0, 0.0, [], dict(info))

    def run(self, tests, name, options=OPTIONS):
        res, st = run_tests(self.t, self.corner.temp, self.V, tests, self.wd, name, options)
        self.stats["runs"] += 1
        self.stats["tests"] += len(tests)
        if st.get("cached"):
            self.stats["cached"] += 1
        else:
            self.stats["seconds"] += st["seconds"]
        return res

    # measurement helpers ---------------------------------------------------------------------
    def cross(self, name, frac, rise, td):
        return (name, f"when v({_n(self.q)})={charz._g(frac * self.V)} {'rise' if rise else 'fall'}=1 td={_t(td)}")

    def at(self, name, tt, node=None):
        return (name, f"find {node or 'v(' + _n(self.q) + ')'} at={_t(tt)}")

    def integ(self, name, what, a, b):
        return (name, f"integ {what} from={_t(a)} to={_t(b)}")

    def high(self, v, bit):
        return v >= charz.LEVEL_MIN * self.V if bit else v <= (1 - charz.LEVEL_MIN) * self.V

    # preset: capture q with a fast edge; returns the time when Q has settled (CLK still high)
    def preset(self, ts, q, c):
        sc, r0 = self.sc, self.sc.r0 if self.sc else None
        for p, v in preset(self.t, q).items():
            ts.waves[p] = Wave(v)
        ts.waves[self.ck].to(r0, 1, r0)
        return r0 + sc.settle(r0, c)


def probe(ctx, cal, scale_factor=1.0):
    """Clock-to-Q and Q transition of the D path at the fastest slew, smallest and largest load (fast edges,
    generous windows from the calibration inverter); sets ctx.sc."""
    t, V = ctx.t, ctx.V
    g = TAU_GUESS * cal["delay_1f"] * scale_factor
    r0 = ctx.slews[0] * charz.RAMP
    D = main_data(t)
    tests = []
    for c in (ctx.loads[0], ctx.loads[-1]):
        W = r0 + 6 * g * (1 + c / 1e-14)
        ts = ctx.new(preset(t, 0), c)
        # preset Q = 0 (edge at r0), D -> 1, CLK low, edge 2 captures 1, D -> 0, CLK low, edge 3 captures 0
        ts.waves[ctx.ck].to(r0, 1, r0)
        t1 = r0 + W
        ts.waves[D].to(t1, 1, r0)
        ts.waves[ctx.ck].to(t1 + r0, 0, r0)
        t2 = t1 + 2 * r0 + W / 2
        ts.waves[ctx.ck].to(t2, 1, r0)
        t3 = t2 + W
        ts.waves[D].to(t3, 0, r0)
        ts.waves[ctx.ck].to(t3 + r0, 0, r0)
        t4 = t3 + 2 * r0 + W / 2
        ts.waves[ctx.ck].to(t4, 1, r0)
        ts.tstop = t4 + W
        ts.tmax = g / 20
        for k, (te, rise) in enumerate(((t2, True), (t4, False))):
            ts.meas += [ctx.cross(f"m{k}", 0.5, rise, te), ctx.cross(f"l{k}", charz.SLEW_LO, rise, te),
                        ctx.cross(f"h{k}", charz.SLEW_HI, rise, te)]
        ts.info = {"edges": (t2 + r0 / 2, t4 + r0 / 2)}
        tests.append(ts)
    res = ctx.run(tests, f"probe{scale_factor:g}")
    out = []
    for ts in tests:
        r = res.get(ts.tid, {})
        if any(f"{k}{i}" not in r for k in "mlh" for i in (0, 1)):
            if scale_factor < 100:
                return probe(ctx, cal, scale_factor * 10)
            raise GosliceError(f"{t.name} {ctx.corner.name}: the flop does not capture in the probe; see {ctx.wd}")
        tcq = max(r["m0"] - ts.info["edges"][0], r["m1"] - ts.info["edges"][1])
        tr = max(abs(r["h0"] - r["l0"]), abs(r["h1"] - r["l1"]))
        out.append((tcq, tr))
    # edges that are not measured (presets, data changes, falling clock): tau / 8 or the fastest slew's ramp
    ctx.sc = Scale(out[0][0], out[0][1], out[1][1], ctx.loads[0], ctx.loads[-1], max(r0, out[0][0] / 8))
    return ctx.sc


# ------------------------------------------------------------------------------------------------
# part 1: clock-to-Q tables, clock and data pin energy / capacitance, leakage

def tcq_test(ctx, slew, c):
    """Preset 0; D -> 1; edge (ramp of this slew) -> Q rises; D -> 0; edge -> Q falls."""
    sc, t = ctx.sc, ctx.t
    r, r0, D = slew * charz.RAMP, sc.r0, main_data(t)
    ts = ctx.new({}, c)
    ta = ctx.preset(ts, 0, c)
    ts.waves[D].to(ta, 1, r0)
    ts.waves[ctx.ck].to(ta + r0, 0, r0)
    e1 = ta + 2 * r0 + 2 * sc.tau
    ts.waves[ctx.ck].to(e1, 1, r)
    tb = e1 + sc.settle(r, c)
    ts.waves[D].to(tb, 0, r0)
    ts.waves[ctx.ck].to(tb + r0, 0, r0)
    e2 = tb + 2 * r0 + 2 * sc.tau
    ts.waves[ctx.ck].to(e2, 1, r)
    ts.tstop = e2 + sc.settle(r, c)
    ts.tmax = sc.tmax(c)
    for k, (e, end, rise) in enumerate(((e1, tb, True), (e2, ts.tstop, False))):
        ts.meas += [ctx.at(f"b{k}", e), ctx.cross(f"m{k}", 0.5, rise, e), ctx.cross(f"l{k}", charz.SLEW_LO, rise, e),
                    ctx.cross(f"h{k}", charz.SLEW_HI, rise, e), ctx.integ(f"e{k}", "i(vdd)", e, end),
                    ctx.at(f"z{k}", end)]
    ts.info = {"edges": [(e, end, rise) for e, end, rise in ((e1, tb, True), (e2, ts.tstop, False))],
               "slew": slew, "load": c}
    return ts


def clock_test(ctx, slew):
    """CLK edges of this slew that do not change Q: fall, rise with Q = 0; then (after a preset of 1) with Q = 1."""
    sc, t = ctx.sc, ctx.t
    r, r0, D = slew * charz.RAMP, sc.r0, main_data(t)
    c = ctx.loads[0]
    ts = ctx.new({}, c)
    ta = ctx.preset(ts, 0, c)
    edges = []
    tt = ta
    for q in (0, 1):
        if q == 1:        # capture 1 with fast edges
            ts.waves[D].to(tt, 1, r0)
            ts.waves[ctx.ck].to(tt + r0, 0, r0)
            ts.waves[ctx.ck].to(tt + 2 * r0 + 2 * sc.tau, 1, r0)
            tt = tt + 3 * r0 + 2 * sc.tau + sc.settle(r0, c)
        for rise in (False, True):
            ts.waves[ctx.ck].to(tt, 1 if rise else 0, r)
            end = tt + sc.settle(r, c)
            edges.append((tt, end, rise, q))
            tt = end
    ts.tstop = tt
    ts.tmax = sc.tmax(c)
    for k, (a, b, rise, q) in enumerate(edges):
        ts.meas += [ctx.integ(f"e{k}", "i(vdd)", a, b), ctx.integ(f"i{k}", f"i(vi_{ctx.ck.lower()})", a, b),
                    ctx.at(f"z{k}", b)]
    ts.info = {"edges": edges, "slew": slew}
    return ts


def data_pin_test(ctx, pin, slew):
    """Clock low (master open), Q = 0 stored: pin rises, then falls (data vector on the other inputs)."""
    sc = ctx.sc
    r, r0 = slew * charz.RAMP, sc.r0
    c = ctx.loads[0]
    ts = ctx.new({}, c)
    ta = ctx.preset(ts, 0, c)
    for p, v in data_vector(ctx.t).items():
        ts.waves[p].to(ta, v, r0)
    ts.waves[main_data(ctx.t)].to(ta, 0, r0)
    ts.waves[ctx.ck].to(ta, 0, r0)
    tt = ta + r0 + 2 * sc.tau
    v0 = int(ts.waves[pin].level)
    edges = []
    for lv in (1 - v0, v0):
        ts.waves[pin].to(tt, lv, r)
        end = tt + sc.settle(r, c)
        edges.append((tt, end, lv == 1))
        tt = end
    ts.tstop = tt
    ts.tmax = sc.tmax(c)
    for k, (a, b, _) in enumerate(edges):
        ts.meas += [ctx.integ(f"e{k}", "i(vdd)", a, b), ctx.integ(f"i{k}", f"i(vi_{pin.lower()})", a, b)]
    ts.info = {"edges": edges, "pin": pin, "slew": slew}
    return ts


def leakage_test(ctx, q):
    """Preset q, then every data vector with CLK high, then CLK low and every data vector again; every node
    voltage just before the end of each step (the start of leakage_op's DC solution)."""
    sc = ctx.sc
    r0 = sc.r0
    c = ctx.loads[0]
    ts = ctx.new({}, c)
    tt = ctx.preset(ts, q, c)
    step = 12 * sc.tau + 4 * sc.tr(c)
    dp = data_pins(ctx.t)
    states = []
    for ck in (1, 0):
        if ck == 0:
            ts.waves[ctx.ck].to(tt, 0, r0)
        for bits in itertools.product((0, 1), repeat=len(dp)):
            vec = dict(zip(dp, bits))
            for p, v in vec.items():
                ts.waves[p].to(tt, v, r0)
            end = tt + r0 + step
            states.append(({**vec, ctx.ck: ck}, end - step / 10, end))
            tt = end
    ts.tstop = tt
    ts.tmax = step / 8
    for k, (vec, a, b) in enumerate(states):
        ts.meas += [ctx.at(f"z{k}", a)]
    ts.dump = [a for _, a, _ in states]
    ts.info = {"states": states, "q": q}
    return ts


def leakage_op(ctx, tests, res):
    """DC leakage of every state, {when: W}, and Q levels {when: V}. A transient only approaches the DC current
    as 1/t (nodes between two off devices settle through sub-threshold currents: at 12 tau the supply current
    of the kit's dfxtp_1 was 1000 x its DC value), and a plain .op cannot know which state a latch holds. So
    each state gets an .op started (.nodeset) from its node voltages at the end of its step in the leakage
    transients; one small deck per state (an .op of 16 copies in one deck took 50 x as long as one)."""
    t, V = ctx.t, ctx.V
    head = [f"* goslice charz_seq {SEQ_VERSION}: {t.name} leakage {charz.PROCESS} {ctx.corner.temp} C {V:g} V",
            ".include MODELS", ".include NETLIST", f".temp {ctx.corner.temp}", OPTIONS, f"vdd vdd 0 {charz._g(V)}"]
    conn = ["vdd" if p in ("VPWR", "VPB") else "0" if p in ("VGND", "VNB") else _n(p) for p in t.ports]
    head.append(f"x1 {' '.join(conn)} {t.name}")
    states, decks = [], []
    for ts in tests:
        for (vec, _, _), nodes in zip(ts.info["states"], res[ts.tid]["_dump"]):
            states.append((vec, ts.info["q"]))
            L = list(head)
            for p in t.inputs:
                L.append(f"vi_{p.lower()} {_n(p)} 0 {charz._g(V * vec[p])}")
            ns = [f"v({n})={v:.6g}" for n, v in nodes.items() if n.startswith(("x1.", "n_"))]
            for j in range(0, len(ns), 8):
                L.append(".nodeset " + " ".join(ns[j:j + 8]))
            L += [".control", "set noaskquit", "op", "let lk = -i(vdd)", f"echo LK $&lk $&v({_n(ctx.q)})",
                  ".endc", ".end"]
            decks.append("\n".join(L) + "\n")
    models = charz.model_text(charz.PROCESS, t.netlist)
    key = charz.cache_key(SEQ_VERSION, *decks, t.netlist, models)
    cf = charz.WORK / "cache" / f"seq_{key}.json"
    if cf.exists():
        got = json.loads(cf.read_text())
    else:
        wd = ctx.wd
        (wd / "cell.spice").write_text(t.netlist)
        (wd / "models.spice").write_text(models)
        got = []
        for k, text in enumerate(decks):
            deck = wd / f"leak{k}.sp"
            deck.write_text(text.replace("NETLIST", "cell.spice").replace("MODELS", "models.spice"))
            out = ngspice(deck, wd, f"leak{k}.log", timeout=600)
            m = re.search(r"^LK (\S+) (\S+)", out, re.M)
            try:
                got.append([float(m.group(1)), float(m.group(2))])
            except (AttributeError, ValueError):
                raise GosliceError(f"{t.name} {ctx.corner.name}: no DC leakage result; see {wd / f'leak{k}.log'}")
        cf.parent.mkdir(parents=True, exist_ok=True)
        tmp = cf.with_suffix(f".{os.getpid()}.tmp")
        tmp.write_text(json.dumps(got))
        os.replace(tmp, cf)
    leak, levels = {}, {}
    for (vec, q), (i, lv) in zip(states, got):
        w = when_expr(t, vec, q)
        leak[w] = i * V
        levels[w] = lv
    return leak, levels


def part_timing(ctx):
    """Clock-to-Q tables, clock / data pin energy and capacitance, leakage; one ngspice run (+ retries)."""
    t, V = ctx.t, ctx.V
    mid = ctx.slews[len(ctx.slews) // 2]
    tests = [tcq_test(ctx, s, c) for s in ctx.slews for c in ctx.loads]
    tests += [clock_test(ctx, s) for s in ctx.slews]
    tests += [data_pin_test(ctx, p, mid) for p in data_pins(t)]
    tests += [leakage_test(ctx, q) for q in (0, 1)]
    res = ctx.run(tests, "timing")
    # leakage and levels first: a flop that does not hold its levels here gets no timing
    problems = []
    lk_tests = [ts for ts in tests if "states" in ts.info]
    for ts in lk_tests:
        r = res.get(ts.tid, {})
        if "_dump" not in r:
            raise GosliceError(f"{t.name} {ctx.corner.name}: no leakage transient result; see {ctx.wd}")
    leak, levels = leakage_op(ctx, lk_tests, res)
    for ts in lk_tests:
        q = ts.info["q"]
        for vec, _, _ in ts.info["states"]:
            w = when_expr(t, vec, q)
            if not ctx.high(levels[w], q):
                frac = levels[w] / V if q else 1 - levels[w] / V
                problems.append({"state": w, "out": ctx.q, "level": levels[w], "fraction": round(frac, 3)})
    if problems:
        return {"nonfunctional": problems, "leakage": leak}
    ns, nl = len(ctx.slews), len(ctx.loads)
    tabs = {k: [[None] * nl for _ in range(ns)] for k in ("cell_rise", "cell_fall", "rise_transition",
                                                          "fall_transition", "rise_power", "fall_power")}
    lk = lambda vec, q: leak[when_expr(t, vec, q)] / V      # A
    dv = data_vector(t)
    D = main_data(t)
    for ts in tests[:ns * nl]:
        r = res.get(ts.tid, {})
        si, li = ctx.slews.index(ts.info["slew"]), ctx.loads.index(ts.info["load"])
        for k, (e, end, rise) in enumerate(ts.info["edges"]):
            if any(f"{x}{k}" not in r for x in "bmlhez") or not ctx.high(r[f"b{k}"], 1 - rise) \
                    or not ctx.high(r[f"z{k}"], rise):
                raise GosliceError(f"{t.name} {ctx.corner.name}: clock-to-Q test slew {ts.info['slew']:.3g} load "
                                   f"{ts.info['load']:.3g} failed ({r}); see {ctx.wd}")
            r_ = ts.info["slew"] * charz.RAMP
            delay = r[f"m{k}"] - (e + r_ / 2)
            tr = abs(r[f"h{k}"] - r[f"l{k}"])
            d = 1 if rise else 0
            pre = lk({**dv, D: d, ctx.ck: 0}, 1 - d)
            post = lk({**dv, D: d, ctx.ck: 1}, d)
            en = -r[f"e{k}"] * V - V * (pre * (r[f"m{k}"] - e) + post * (end - r[f"m{k}"])) \
                - 0.5 * ts.load * V * V
            kd, kt, kp = ("cell_rise", "rise_transition", "rise_power") if rise else \
                ("cell_fall", "fall_transition", "fall_power")
            tabs[kd][si][li], tabs[kt][si][li], tabs[kp][si][li] = delay, tr, en
    clk_pw = {"rise_power": [None] * ns, "fall_power": [None] * ns}
    caps = {}
    for ts in tests[ns * nl:ns * nl + ns]:
        r = res.get(ts.tid, {})
        si = ctx.slews.index(ts.info["slew"])
        acc = {True: [], False: []}
        for k, (a, b, rise, q) in enumerate(ts.info["edges"]):
            if any(f"{x}{k}" not in r for x in "eiz") or not ctx.high(r[f"z{k}"], q):
                raise GosliceError(f"{t.name} {ctx.corner.name}: clock power test failed ({r}); see {ctx.wd}")
            vec = {**dv, D: q, ctx.ck: 1 if rise else 0}
            acc[rise].append(-r[f"e{k}"] * V - V * lk(vec, q) * (b - a))
            if si == ns // 2:
                caps.setdefault((ctx.ck, rise), []).append(abs(r[f"i{k}"]) / V)
        clk_pw["rise_power"][si] = sum(acc[True]) / 2
        clk_pw["fall_power"][si] = sum(acc[False]) / 2
    data_pw = {}
    for ts in tests[ns * nl + ns:-2]:
        r = res.get(ts.tid, {})
        pin = ts.info["pin"]
        for k, (a, b, rise) in enumerate(ts.info["edges"]):
            if any(f"{x}{k}" not in r for x in "ei"):
                raise GosliceError(f"{t.name} {ctx.corner.name}: data pin test {pin} failed; see {ctx.wd}")
            caps.setdefault((pin, rise), []).append(abs(r[f"i{k}"]) / V)
            vec = {**dv, D: 0, ctx.ck: 0, pin: 1 if rise else 0}
            data_pw.setdefault(pin, {})["rise_power" if rise else "fall_power"] = \
                -r[f"e{k}"] * V - V * lk(vec, 0) * (b - a)
    pincap = {p: {"rise": sum(caps.get((p, True), [0])) / max(1, len(caps.get((p, True), []))),
                  "fall": sum(caps.get((p, False), [0])) / max(1, len(caps.get((p, False), [])))}
              for p in t.inputs}
    return {"leakage": leak, "tcq": tabs, "clock_power": clk_pw, "data_power": data_pw, "pincap": pincap}


# ------------------------------------------------------------------------------------------------
# part 2: setup, hold, min pulse width (bracketing search on pass/fail of a capture)

def constraint_test(ctx, kind, ser, rc_slew, rd_slew, x):
    """kind 'setup' (x = data 50 % before CLK 50 %), 'hold' (x = data return after CLK), 'ref' (data long
    before), 'high' / 'low' (x = CLK pulse width 50-50 %), 'setup_f' (x = data 50 % before the falling CLK's
    50 %, see part_constraints). ser = (pin, rise, side, q, stay) (see series)."""
    sc = ctx.sc
    pin, rise, side, q, stay = ser
    old = 0 if rise else 1
    rc, rd, r0 = rc_slew * charz.RAMP, rd_slew * charz.RAMP, sc.r0
    c = ctx.loads[min(CONSTRAINT_LOAD, len(ctx.loads) - 1)]
    ts = ctx.new({}, c)
    ta = ctx.preset(ts, q, c)
    for p, v in side.items():
        ts.waves[p].to(ta, v, r0)
    # hold tests: the new value from the high phase on (as launched by the previous edge; the master never sees
    # the old one, which matters for flops whose hold path recirculates the master), back to old at tc + x
    ts.waves[pin].to(ta, 1 - old if kind == "hold" else old, r0)
    ck = ts.waves[ctx.ck]
    if kind == "setup_f":              # x = data 50 % before the falling CLK's 50 %; then a full low phase
        tf50 = max(ta + r0 + 0.5 * sc.tau + rc / 2, ta + r0 + x + rd / 2)
        ck.to(tf50 - rc / 2, 0, rc)
        ts.waves[pin].to(tf50 - x - rd / 2, 1 - old, rd)
        tc = max(tf50 + rc + 2 * sc.tau, tf50 - x + rd / 2 + 2 * sc.tau + rc / 2)
        ck.to(tc - rc / 2, 1, rc)
        ts.tstop = tc + rc / 2 + 3 * sc.tau + 2 * sc.tr(c)
        ts.tmax = sc.tmax(c, loose=True)
        ts.meas = [ctx.at("b", tf50 - rc / 2), ctx.cross("m", 0.5, q == 0, tf50 - rc / 2), ctx.at("z", ts.tstop)]
        ts.info = {"tc": tc, "lim": None, "q": q, "kind": kind, "stay": stay}
        return ts
    if kind == "low":                  # data to the new value while CLK is high; CLK low for x; edge
        ts.waves[pin].to(ta + r0, 1 - old, r0)
        tf = ta + 2 * r0 + sc.tau
        ck.to(tf, 0, rc)
        tc = tf + rc / 2 + x
        ck.to(tc - rc / 2, 1, rc)
    else:
        ck.to(ta, 0, r0)                          # inputs to the test vector and CLK low together
        t0 = ta + r0 + 1.5 * sc.tau               # master settled with the old data
        if kind == "ref":
            ts.waves[pin].to(t0, 1 - old, rd)
            tc = t0 + rd + 2 * sc.tau + rc / 2
        elif kind == "setup":
            tc = t0 + max(rc / 2, x + rd / 2) + rd / 2
            ts.waves[pin].to(tc - x - rd / 2, 1 - old, rd)
        elif kind == "hold":         # new value since ta; back to old at tc + x (>= bounds())
            tc = t0 + 2 * rd + HOLD_SETUP * sc.tau + rc / 2
        elif kind == "high":
            ts.waves[pin].to(t0, 1 - old, rd)
            tc = t0 + rd + 2 * sc.tau + rc / 2
        ck.to(tc - rc / 2, 1, rc)
        if kind == "hold":
            ts.waves[pin].to(tc + x - rd / 2, old, rd)
        if kind == "high":
            ck.to(tc + x - rc / 2, 0, rc)
    ref = ctx.refs.get((q, rc_slew)) if kind != "ref" else None
    lim = (1 + PUSHOUT) * ref if ref else rc / 2 + 6 * sc.tau
    ts.tstop = tc + lim + 0.5 * sc.tau + 2 * sc.tr(c)
    if kind == "hold":
        ts.tstop = max(ts.tstop, tc + x + rd + 2 * sc.tau)
    ts.tmax = sc.tmax(c, loose=True)
    ts.meas = [ctx.at("b", tc - rc / 2), ctx.cross("m", 0.5, q == 0, tc - rc / 2), ctx.at("z", ts.tstop)]
    ts.info = {"tc": tc, "lim": lim, "q": q, "kind": kind, "stay": stay}
    return ts


def passed(ctx, ts, r):
    """A flip (Q crosses 50 % towards 1 - q no later than tc + lim and ends there) or, for a stay series, no
    flip at all (Q never crosses 50 % and ends at q)."""
    q = ts.info["q"]
    if "b" not in r or not ctx.high(r["b"], q):
        raise GosliceError(f"{ctx.t.name} {ctx.corner.name}: Q not at {q} before the {ts.info['kind']} test edge "
                           f"({r}); see {ctx.wd}")
    if ts.info["stay"]:
        return "m" not in r and "z" in r and ctx.high(r["z"], q)
    return "m" in r and r["m"] - ts.info["tc"] <= ts.info["lim"] and "z" in r and ctx.high(r["z"], 1 - q)


def pushout(ctx, ts, r):
    """y = clock-to-Q - limit (s) of a test whose Q flipped and settled at the new value (y <= 0: it passed in
    time); None for a stay series, a reference, or a test where Q did not flip or not settle (no value)."""
    q = ts.info["q"]
    if ts.info["stay"] or ts.info["lim"] is None or "m" not in r or "z" not in r or not ctx.high(r["z"], 1 - q):
        return None
    return r["m"] - ts.info["tc"] - ts.info["lim"]


class Search:
    """Smallest passing x (pass for every larger x) of one constraint entry, to tol; lo = known fail, hi = known pass. A
    bracketing secant search on the clock-to-Q push-out: a test where Q flips gives y = clock-to-Q - limit (y <= 0
    passes), a continuous function of x near the boundary that falls as x grows (Newton steps on such a function:
    Srivastava and Roychowdhury, "Independent and Interdependent Latch Setup/Hold Time Characterization via Newton-
    Raphson Solution and Euler Curve Tracking of State-Transition Equations", IEEE TCAD 27(5), 2008). The estimate is
    where the line through the two measured points nearest y = 0 (one point and `slope`, the dy/dx of a neighbouring
    entry, when only one is measured) reaches y = 0; points on the flat part (y below -STEEP x margin) are left out.
    Once a fail and a pass are known, the next test lies MARGIN x tol past the estimate, away from the nearer end of the
    bracket, so that it most likely closes it; before, the next test lies MARGIN x tol past the estimate too (at most 4
    step widths away), or, without an estimate or after a model step that did not reach the other side, one bisection
    step (doubling) away. A test without a value (Q did not flip), an estimate outside the bracket, or two model steps
    that did not halve the bracket, fall back to the midpoint. The criterion and the end are those of a bisection: the
    result is the smallest passing x of a bracket at most tol wide (confirmed by a pass and a fail; a step of one tol
    closes it although it may round to a hair more in floating point). Where the estimate lies within one tol of a
    known end, the next test lies one tol from that end: the furthest test that still closes the bracket when it lands
    on the estimate's side. The search stays in
    [xmin, xmax]: a pass at xmin ends it with xmin (the bench's bound: a hold that would be even smaller is reported at
    the bound, a pessimistic value); a fail at xmax, or no closed bracket after MAX_TESTS tests, is an error."""

    def __init__(self, key, guess, width, tol, xmin, xmax, slope=None, margin=None):
        self.key, self.w, self.tol, self.xmin, self.xmax = key, width, tol, xmin, xmax
        self.x = min(max(guess, xmin), xmax)
        self.g0, self.w0, self.slope0 = guess, width, slope
        self.margin = margin    # limit - settled clock-to-Q (s): points with y below -STEEP x margin are on the flat
        self.lo = self.hi = None
        self.pts = []           # (x, y) of the tests where Q flipped
        self.n = 0
        self.slow = 0           # model steps in a row that did not halve the bracket (one-sided: that did not cross)
        self.done = False

    def result(self, ok, y=None):
        x = self.x
        self.n += 1
        width = None if self.lo is None or self.hi is None else self.hi - self.lo
        if ok:
            self.hi = x
        else:
            self.lo = x
        if y is not None:
            self.pts.append((x, y))
        if self.hi is not None and self.hi <= self.xmin:
            self.done = True
            return
        if self.lo is not None and self.lo >= self.xmax:
            raise GosliceError(f"constraint search {self.key}: no pass up to the bound {self.xmax:.3g} s")
        if self.lo is not None and self.hi is not None:
            if self.hi - self.lo <= self.tol * (1 + 1e-9):     # a step of one resolution closes it (rounding)
                self.done = True
                return
            self.slow = 0 if width is None or self.hi - self.lo <= width / 2 else self.slow + 1
        if self.n >= MAX_TESTS:
            raise GosliceError(f"constraint search {self.key}: undecided after {MAX_TESTS} tests (fail at "
                               f"{self.lo!r}, pass at {self.hi!r} s, resolution {self.tol:.3g} s)")
        self.x = self._next()

    def _steep(self):
        """The measured points on the steep part of the push-out curve (far from the boundary the clock-to-Q is
        flat, and a line through such points says nothing of where it crosses the limit)."""
        if self.margin is None:
            return list(self.pts)
        return [p for p in self.pts if p[1] >= -STEEP * self.margin]

    def slope(self):
        """dy/dx through the two steep points nearest the boundary (None: fewer than two, or not falling)."""
        pts = sorted(self._steep(), key=lambda p: abs(p[1]))
        if len(pts) < 2:
            return None
        (xa, ya), (xb, yb) = pts[:2]
        if xa == xb or (yb - ya) / (xb - xa) >= 0:
            return None
        return (yb - ya) / (xb - xa)

    def _estimate(self):
        pts = self._steep()
        s = self.slope()
        if s is None:
            if not pts or self.slope0 is None or self.slope0 >= 0:
                return None
            s = self.slope0
        xa, ya = min(pts, key=lambda p: abs(p[1]))
        return xa - ya / s

    def _next(self):
        lo, hi, tol = self.lo, self.hi, self.tol
        est = self._estimate()
        d = MARGIN * tol
        if lo is None or hi is None:
            # one side known: a model step just past the estimate (at most 4 widths away), or without a model, and
            # after a model step that did not reach the other side, bisection's step of the width, which doubles
            k = hi if lo is None else lo
            sign = -1 if lo is None else 1
            if est is not None and not self.slow and sign * (est - k) > 0:
                self.slow = 1
                # an estimate within one resolution of the known end: the test one resolution away closes the
                # bracket when it lands on the estimate's side (a test just past the estimate would leave it open)
                step = tol if sign * (est - k) < tol else min(sign * (est - k) + d, 4 * self.w)
            else:
                self.slow = 0
                step = self.w
                self.w *= 2
            return min(max(k + sign * step, self.xmin), self.xmax)
        edge = tol / 8
        if est is None or self.slow >= 2 or not lo + edge < est < hi - edge:
            self.slow = 0
            return (lo + hi) / 2
        # a test on the side of the estimate away from the nearer end: when it lands there, the bracket closes
        # (within one resolution of that end: the test one resolution from it, the furthest that still closes it)
        if est - lo <= hi - est:
            x = lo + tol if est - lo < tol else est + d
        else:
            x = hi - tol if hi - est < tol else est - d
        return min(max(x, lo + edge), hi - edge)

    @property
    def value(self):
        return self.hi


def beaten(active, ended):
    """The side vectors of one table whose searches can stop: {vi: Search} of the running ones, {vi: value} of the
    ended ones (None: stopped here before). A vector that passed at x where another one failed at x or above, or
    ended at x or above, is not the worst: its constraint is at most x, the other's is above x (or is x)."""
    out = []
    for vi, b in active.items():
        above = [v for k, v in ended.items() if k != vi and v is not None]
        above += [o.lo for k, o in active.items() if k != vi and o.lo is not None]
        if b.hi is not None and any(a >= b.hi for a in above):
            out.append(vi)
    return out


def worst_vector(centre):
    """The side vector (index) whose constraint at the fastest entry is the largest: a larger setup, hold or pulse
    width is the more demanding one, which the table must hold (a tie keeps the one whose search ended first)."""
    return max(centre, key=lambda k: centre[k])


def bounds(kind, sc, rc, rd):
    """Search range of a constraint (see constraint_test for the waveforms)."""
    top = 6 * sc.tau + rc + rd
    if kind in ("high", "low"):
        return rc, rc + 10 * sc.tau
    if kind == "hold":
        return -(HOLD_SETUP * sc.tau + rc / 2 + rd / 2) + 0.05 * sc.tau, top
    return -(4 * sc.tau + rc), top


def tab_key(tab):
    kind, pin, rise = tab
    return f"{kind}|{pin}|{int(rise)}"


def part_constraints(ctx, pins, seed=None):
    """Setup and hold tables of the data inputs in `pins`, and/or the min pulse widths (pins holds the clock).

    Per table (kind, pin, data direction): without a seed, the entry at the fastest slews is searched for every
    side vector of the series side by side from one start; a vector stops once it has passed where another failed
    (beaten), and the worst of those that ended is kept for the other entries, which start from predictions
    (predict). With a seed (combine_seeds of the seed_terms results, in units of the entry's time scale, with the
    local slope of its push-out curve and whether it sat at the search's lower bound), the seed's worst vector starts
    first, each other vector once it has ended, from its value (one pass there shows that vector is not the worst),
    and every other entry starts from the seed's value moved by what its finished neighbours moved. A start that is
    off only costs steps: the result is the pass/fail boundary to the resolution either way (the bracket is always
    confirmed by a pass and a fail)."""
    t, sc = ctx.t, ctx.sc
    cs = ctx.cslews
    n = len(cs)
    dv = data_vector(t)
    D = main_data(t)
    tables = {}
    for s in series(t):
        if s[0] in pins:
            for kind in ("setup", "hold"):
                tables.setdefault((kind, s[0], s[1]), []).append(s)
    if ctx.ck in pins:
        for kind in ("high", "low"):
            tables[(kind, ctx.ck, True)] = [(D, q == 0, dv, q, False) for q in (0, 1)]
    for tab in list(tables):
        if seed and tab[0] == "setup" and tab_key(("setup_f",) + tab[1:]) in seed:
            tables[("setup_f",) + tab[1:]] = tables.pop(tab)
    # references: clock-to-Q with data long settled, per Q edge and clock slew (the D path; with the data
    # settled the clock-to-Q is the same whichever input selected it)
    ref_tests = {}
    for q in (0, 1):
        for rc in cs:
            ref_tests[(q, rc)] = constraint_test(ctx, "ref", (D, q == 0, dv, q, False), rc, cs[0], 0.0)
    res = ctx.run(list(ref_tests.values()), "refs", PASS_OPTIONS)
    ctx.refs = {}
    for (q, rc), ts in ref_tests.items():
        r = res.get(ts.tid, {})
        if not passed(ctx, ts, r):
            raise GosliceError(f"{t.name} {ctx.corner.name}: reference capture (Q from {q}) failed ({r}); "
                               f"see {ctx.wd}")
        ctx.refs[(q, rc)] = r["m"] - ts.info["tc"]
    R = charz.RAMP
    entries = {}          # table -> {(i, j): value}
    centre = {}           # table -> {vector index: value; None: stopped, not the worst (beaten)}
    best = {}             # table -> series
    active = {}           # (table, i, j, vector index) -> Search
    slopes = {}           # table -> dy/dx of its last finished search; (table, i, j) -> that entry's
    resolution = {}       # (table, i, j, vector index) -> the resolution its search ended at (s)
    ntests = {}
    waiting = {}          # table -> side vectors that start once the seed's worst vector has ended
    rnd = 0

    def is_mpw(tab):
        return tab[0] in ("high", "low")

    def cells(tab):
        return [(i, 0) for i in range(n)] if is_mpw(tab) else [(i, j) for i in range(n) for j in range(n)]

    def ref(ser, i):
        return ctx.refs[(ser[3], cs[i])]

    def scale(tab, i, j, vi):
        """The entry's own time scale: clock-to-Q at its clock slew + half its data ramp (the resolution is BIS_TOL
        of it; seeds are kept in it, as a constraint at a slow ramp grows with the ramp, not with tau)."""
        return ref(tables[tab][vi], i) + (0 if is_mpw(tab) else 0.5 * cs[j] * R)

    def start(tab, i, j, vi, g, w, slope=None):
        xmin, xmax = bounds(tab[0], sc, cs[i] * R, cs[j] * R)
        tol = BIS_TOL * scale(tab, i, j, vi)
        margin = PUSHOUT * ref(tables[tab][vi], i)
        if slope is None:
            slope = slopes.get(tab)
        if slope is None:           # near the boundary the push-out grows by about its margin per resolution
            slope = -margin / tol
        active[(tab, i, j, vi)] = Search((tab, i, j, vi), g, max(w, tol), tol, xmin, xmax, slope, margin)

    def predict(tab, i, j):
        """Start of a search from the entry at the fastest slews (a guess and a first step): a min pulse width at a
        slower clock edge starts at its bound (the full ramp) and steps by the fast entry's excess over its ramp;
        the clock slew moves a constraint by the clock input's threshold (the references' clock-to-Q grows by
        (phi - 1/2) x the ramp; setup falls and hold grows by as much); a slower data edge raises both setup and
        hold (by DATA_SLOPE x the ramp, a measured typical value; the search step covers the spread); the rest is
        additive."""
        ser = tables[tab][best[tab]]
        E = entries[tab]
        if is_mpw(tab):         # a slower clock edge: its full ramp, the search's bound, is usually enough
            return bounds(tab[0], sc, cs[i] * R, 0)[0], E[(0, 0)] - cs[0] * R
        if i and j:
            return E[(i, 0)] + E[(0, j)] - E[(0, 0)], 0.05 * (cs[i] + cs[j]) * R
        if i:
            kappa = -1 if tab[0].startswith("setup") else 1
            return E[(0, 0)] + kappa * (ref(ser, i) - ref(ser, 0)), 0.05 * (cs[i] - cs[0]) * R
        return E[(0, 0)] + DATA_SLOPE * (cs[j] - cs[0]) * R, DATA_SLOPE * (cs[j] - cs[0]) * R

    def prune():
        for tab in {k[0] for k in active if k[0] not in best and (k[1], k[2]) == (0, 0)}:
            act = {k[3]: b for k, b in active.items() if k[0] == tab and (k[1], k[2]) == (0, 0)}
            for vi in beaten(act, centre[tab]):
                ntests[(tab, 0, 0, vi)] = act[vi].n
                centre[tab][vi] = None
                del active[(tab, 0, 0, vi)]
                if os.environ.get("GOSLICE_SEQ_DEBUG"):
                    print("PRUNED", t.name, ctx.corner.name, tab, vi, act[vi].n)

    seed = seed or {}
    while True:
        for tab, sers in tables.items():
            sd = seed.get(tab_key(tab))
            if tab not in centre:
                # the entry at the fastest slews, for every side vector of the table (the worst is kept, at every
                # corner). With a seed: the seed's worst vector from the seed's value, the others once it has ended
                # (each from its value: one test there that passes shows it is not the worst); without: every
                # vector from a typical value, side by side (see prune)
                centre[tab] = {}
                g0 = {"setup": 0.15 * sc.tau, "setup_f": 0.15 * sc.tau, "hold": 0.2 * sc.tau,
                      "high": cs[0] * R + 0.7 * sc.tau,
                      "low": cs[0] * R + 0.7 * sc.tau}[tab[0]]
                lead = sd["best"] if sd is not None and str(sd["best"]) in sd["centre"] and \
                    sd["best"] < len(sers) else None
                if lead is not None:
                    g = bounds(tab[0], sc, cs[0] * R, cs[0] * R)[0] if lead in sd["centre_at_min"] else \
                        sd["centre"][str(lead)] * scale(tab, 0, 0, lead)
                    start(tab, 0, 0, lead, g, 0.0, sd["slopes"].get("0,0"))
                    waiting[tab] = [vi for vi in range(len(sers)) if vi != lead]
                else:
                    for vi in range(len(sers)):
                        start(tab, 0, 0, vi, g0, sc.tau / 4)
                continue
            if waiting.get(tab) and any(v is not None for v in centre[tab].values()):
                x = max(v for v in centre[tab].values() if v is not None)
                for vi in waiting.pop(tab):
                    start(tab, 0, 0, vi, x, 0.0)
                continue
            if len(centre[tab]) < len(sers):
                continue
            if tab not in best:
                vi = worst_vector({k: v for k, v in centre[tab].items() if v is not None})
                best[tab] = vi
                entries[tab] = {(0, 0): centre[tab][vi]}
            vi = best[tab]
            E = entries[tab]
            for (i, j) in cells(tab):
                if (i, j) in E or (tab, i, j, vi) in active:
                    continue
                if sd is None:
                    if is_mpw(tab) or i == 0 or j == 0 or ((i, 0) in E and (0, j) in E):
                        start(tab, i, j, vi, *predict(tab, i, j))
                    continue
                k, sv = f"{i},{j}", sd["best"] if sd["best"] < len(sers) else vi
                if k in sd["at_min"]:
                    start(tab, i, j, vi, bounds(tab[0], sc, cs[i] * R, cs[j] * R)[0], 0.0)
                    continue
                # the seed's value moved by as much as the entries finished here moved from theirs (the additive
                # model of predict): the neighbours of the fastest entry after it, the far corner after them
                need = [(0, 0)] if i == 0 or j == 0 else [(i, 0), (0, j), (0, 0)]
                if not all(n in E for n in need):
                    continue
                moved = {n: E[n] - sd["vals"][f"{n[0]},{n[1]}"] * scale(tab, *n, sv) for n in need
                         if f"{n[0]},{n[1]}" not in sd["at_min"]}
                if len(moved) == 3:
                    shift = moved[(i, 0)] + moved[(0, j)] - moved[(0, 0)]
                else:
                    shift = moved.get((0, 0), 0.0)
                start(tab, i, j, vi, sd["vals"][k] * scale(tab, i, j, sv) + shift, 0.0, sd["slopes"].get(k))
        if not active:
            break
        tests = {}
        for key, b in active.items():
            tab, i, j, vi = key
            tests[key] = constraint_test(ctx, tab[0], tables[tab][vi], cs[i], cs[j], b.x)
        res = ctx.run(list(tests.values()), f"bisect{rnd}", PASS_OPTIONS)
        rnd += 1
        for key, ts in tests.items():
            if key not in active:
                continue
            b = active[key]
            ok = passed(ctx, ts, res.get(ts.tid, {}))
            y = pushout(ctx, ts, res.get(ts.tid, {}))
            if os.environ.get("GOSLICE_SEQ_DEBUG") == "2":
                r = res.get(ts.tid, {})
                print("TEST", t.name, ctx.corner.name, key, f"x {b.x / sc.tau:.3f} tid {ts.tid} round {rnd - 1} ok {ok} "
                      f"dq {((r.get('m', math.nan) - ts.info['tc']) / sc.tau):.3f}"
                      f" lim {(ts.info['lim'] or math.nan) / sc.tau:.3f} z {r.get('z')}")
            try:
                b.result(ok, y)
            except GosliceError:
                tab = key[0]
                if tab[0] != "setup" or not all(sr[4] for sr in tables[tab]):
                    raise
                # a data edge that turns a capture into a hold never holds in time for the rising edge when the
                # flop's hold path recirculates the master (the equalized enable flops: once DE = 1 has let D into
                # the open master, DE = 0 holds D, not Q): its limit is against the falling CLK edge
                tables[("setup_f",) + tab[1:]] = tables.pop(tab)
                for k in [k for k in active if k[0] == tab]:
                    del active[k]
                for dct in (centre, best, entries, waiting):
                    dct.pop(tab, None)
                continue
            if b.done:
                tab, i, j, vi = key
                ntests[key] = b.n
                resolution[(tab, i, j, vi)] = b.tol
                if b.slope() is not None:
                    slopes[tab] = slopes[(tab, i, j)] = b.slope()
                if os.environ.get("GOSLICE_SEQ_DEBUG"):
                    print("BIS", t.name, ctx.corner.name, tab, i, j, vi, b.n, f"guess {b.g0 / sc.tau:.3f} value {b.value / sc.tau:.3f} "
                          f"w0 {b.w0 / sc.tau:.3f} tol {b.tol / sc.tau:.3f} (tau)")
                if tab not in best:
                    centre[tab][vi] = b.value
                else:
                    entries[tab][(i, j)] = b.value
                del active[key]
        prune()
    out = {"setup": {}, "setup_f": {}, "hold": {}, "mpw": {}, "rounds": rnd, "tests_per_search":
           round(sum(ntests.values()) / max(1, len(ntests)), 2), "vectors": {}, "seed": {}, "resolution": {}}
    for tab, E in entries.items():
        kind, pin, rise = tab
        vi = best[tab]
        x00 = bounds(kind, sc, cs[0] * R, cs[0] * R)[0]
        out["seed"][tab_key(tab)] = {
            "best": vi, "vals": {f"{i},{j}": v / scale(tab, i, j, vi) for (i, j), v in E.items()},
            "at_min": [f"{i},{j}" for (i, j), v in E.items() if v <= bounds(kind, sc, cs[i] * R, cs[j] * R)[0]],
            "centre": {str(k): v / scale(tab, 0, 0, k) for k, v in centre[tab].items() if v is not None},
            "centre_at_min": [k for k, v in centre[tab].items() if v is not None and v <= x00],
            "slopes": {f"{i},{j}": slopes[(tab, i, j)] for (i, j) in E if (tab, i, j) in slopes}}
        # Liberty names a constraint by the constrained (data) edge: a setup series' data edge goes old -> new
        # (rise = its direction); a hold series' checked edge is the return new -> old, i.e. the opposite
        edge = rise if kind.startswith("setup") else not rise
        out["vectors"][f"{kind} {pin} {'rise' if edge else 'fall'}"] = s_key(tables[tab][best[tab]])
        out["resolution"][f"{kind} {pin} {'rise' if edge else 'fall'}"] = {
            f"{i},{j}": resolution[(tab, i, j, vi)] for (i, j) in E if (tab, i, j, vi) in resolution}
        if is_mpw(tab):
            out["mpw"][kind] = [E[(i, 0)] for i in range(n)]
        else:
            out[kind].setdefault(pin, {})["rise" if edge else "fall"] = [[E[(i, j)] for j in range(n)]
                                                                        for i in range(n)]
    return out


def s_key(s):
    pin, rise, side, q, stay = s
    return f"{pin}{'r' if rise else 'f'}q{q}{'s' if stay else ''}:" + "".join(f"{k}{v}" for k, v in sorted(side.items()))


# ------------------------------------------------------------------------------------------------
# entry points

def parts(t):
    """Independent pieces of one flop at one corner (parallel jobs): timing (clock-to-Q, power, capacitance,
    leakage) and constraints (setup, hold, min pulse width; one part, so that each search round of all the
    flop's tables is one ngspice run: a run costs 0.17 s of start-up)."""
    return ["timing", "cons"]


SEED_TEMP = 25
# the family member a flop's searches lean on: at 25 C they start from its result at the same corner (same latch: the
# tables they share start near its results; the rest start from typical values as without a seed); at the other
# temperatures from the flop's own 25 C result moved by as much as the family member's moved between 25 C and there
SEED_CELL = {"sdff_1": "dff_1", "edff_1": "dff_1", "sedff_1": "sdff_1", "sedff_2": "sedff_1",
             "sedff_eq_1": "sedff_1", "sdff_eq_1": "sdff_1", "edff_eq_1": "edff_1"}
# an equalized flop at 25 C: its family member's result moved by what the equalizer moved in this pair (the
# equalizer lowers hold and raises setup by about the same fraction of the time scale in every flop)
EQ_PAIR = ("sdff_eq_1", "sdff_1")


def seed_corner(corner):
    """The corner whose constraint results seed this one's searches (None: none; 25 C seeds the others)."""
    if corner.temp == SEED_TEMP:
        return None
    return type(corner)(corner.process, SEED_TEMP, corner.vdd)


def seed_terms(name, corner, names, corners):
    """[(sign, cell, corner)]: the constraint results whose sum, in units of each entry's time scale, is where the
    searches of `name` at `corner` start ([]: typical values). Only cells in `names` and corners in `corners`."""
    sc = seed_corner(corner)
    fam = SEED_CELL.get(name) if SEED_CELL.get(name) in names else None
    if sc is not None:
        if sc not in corners:
            return []
        return [(1, name, sc)] + ([(1, fam, corner), (-1, fam, sc)] if fam else [])
    if fam is None:
        return []
    b, b0 = EQ_PAIR
    if "_eq_" in name and "_eq_" not in fam and name != b and {b, b0} <= set(names):
        return [(1, fam, corner), (1, b, corner), (-1, b0, corner)]
    return [(1, fam, corner)]


def combine_seeds(terms):
    """One seed from [(sign, seed)] (seed: part_constraints' out["seed"]): per table the first term's, with every
    entry moved by the signed sum of the other terms' values of that entry where all of them have it and none sat
    at its lower bound (an entry at the bound is not a boundary that moves)."""
    (_, first), rest = terms[0], terms[1:]
    out = {}
    for tk, sd in first.items():
        sd = json.loads(json.dumps(sd))
        others = [(sg, o[tk]) for sg, o in rest if tk in o]
        if len(others) == len(rest):
            for k in list(sd["vals"]):
                if all(k in o["vals"] and k not in o["at_min"] for _, o in others):
                    sd["vals"][k] += sum(sg * o["vals"][k] for sg, o in others)
            for v in list(sd["centre"]):
                if all(v in o["centre"] and int(v) not in o["centre_at_min"] for _, o in others):
                    sd["centre"][v] += sum(sg * o["centre"][v] for sg, o in others)
        out[tk] = sd
    return out


def flop_slews(slews):
    """Clock transitions of the flops' clock-to-Q tables: every other point of the combinational index (first
    and last kept). Clock-to-Q is near linear in the clock ramp, and a flop's clock-to-Q test costs 5 x a gate's."""
    return list(slews[::2]) if len(slews) % 2 else list(slews)


def constraint_index(slews):
    """NC points of the slew index, always its first and last (a constraint is near linear in the ramps)."""
    if NC == 2:
        return [slews[0], slews[-1]]
    return [slews[round(k * (len(slews) - 1) / (NC - 1))] for k in range(NC)]


def make_ctx(t, corner, cal, wd, slews, loads, cslews=None):
    ctx = Ctx(t, corner, wd)
    ctx.slews, ctx.loads = list(slews), list(loads)
    ctx.cslews = list(cslews or constraint_index(slews))
    probe(ctx, cal)
    return ctx


def run_part(t, corner, cal, wd, part, slews, loads, cslews=None, seed=None):
    t0 = time.time()
    # parts of one cell run in parallel: each in its own folder
    ctx = make_ctx(t, corner, cal, Path(wd) / part.replace(":", "_"), slews, loads, cslews)
    if part == "timing":
        d = part_timing(ctx)
    elif part == "cons":
        d = part_constraints(ctx, data_pins(t) + [ctx.ck], seed)
    else:
        raise GosliceError(f"unknown part {part}")
    d["stats"] = dict(ctx.stats, wall=round(time.time() - t0, 1))
    d["tau"] = ctx.sc.tau
    d["cslews"] = ctx.cslews
    return d


def assemble(t, corner, pieces, slews, loads):
    """One characterization dict (liberty.cell_lines) from the parts' results."""
    tm = pieces["timing"]
    st = {"seconds": 0.0, "runs": 0, "points": 0, "cached": True}
    for p in pieces.values():
        s = p.get("stats", {})
        st["seconds"] += s.get("seconds", 0)
        st["runs"] += s.get("runs", 0)
        st["points"] += s.get("tests", 0)
        st["cached"] = st["cached"] and s.get("cached", 0) == s.get("runs", 0)
    st["seconds"] = round(st["seconds"], 1)
    if "nonfunctional" in tm:
        return {"name": t.name, "stats": st, "nonfunctional": tm["nonfunctional"], "leakage": tm["leakage"]}
    d = {"name": t.name, "area": t.area, "slews": list(slews), "loads": list(loads), "stats": st,
         "leakage": tm["leakage"], "pincap": tm["pincap"], "seq": {
             "clock": t.seq["clock"], "q": qname(t), "next": t.seq["next"][qname(t)],
             "tcq": tm["tcq"], "clock_power": tm["clock_power"], "data_power": tm["data_power"],
             "cslews": tm["cslews"], "setup": pieces["cons"]["setup"], "hold": pieces["cons"]["hold"],
             "setup_f": pieces["cons"].get("setup_f", {}),
             "mpw": pieces["cons"]["mpw"], "tau": tm["tau"], "vectors": pieces["cons"]["vectors"],
             "resolution": pieces["cons"]["resolution"]}}
    d["groups"], d["power"] = [], {}
    return d


def characterize(t, corner, cal, wd, slews=None, loads=None, cslews=None):
    """All parts in this process (kit comparison, tests); run() spreads the parts over workers instead."""
    slews = slews or charz.slew_index(cal)
    loads = loads or charz.load_index(t.drive)
    pieces = {p: run_part(t, corner, cal, Path(wd), p, slews, loads, cslews) for p in parts(t)}
    return assemble(t, corner, pieces, slews, loads)


def part_weight(t, part):
    """Rough relative cost of a part (for ordering the worker pool's queue)."""
    if part == "timing":
        return 100
    return 60 * (2 + len(series(t)))


def d_path_timing(t, corner, cal, wd, slew, load):
    """Clock-to-Q, setup and hold of the D input at one point (clock and data transition `slew`, Q load `load`),
    with the same bench as the Liberty tables (bench/flop_timing.py, reports/flops.md):
    {"tcq1"/"tcq0": s (Q rise / fall), "setup1"/"setup0": s (D rise / fall), "hold1"/"hold0": s (D rise / fall:
    the data edge after the clock)}."""
    ctx = make_ctx(t, corner, cal, Path(wd), [slew], [load], [slew])
    d = part_constraints(ctx, [main_data(t)])
    D = main_data(t)
    out = {}
    for q in (0, 1):
        out[f"tcq{1 - q}"] = ctx.refs[(q, slew)]
    for kind in ("setup", "hold"):
        for edge, bit in (("rise", 1), ("fall", 0)):
            out[f"{kind}{bit}"] = d[kind][D][edge][0][0]
    return out
