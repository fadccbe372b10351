"""ngspice benches on Magic-extracted netlists (with parasitics).

Truth-table test: every input combination is applied in turn; each output is sampled at the end of
its step and must equal cellspec.evaluate() with full swing: high >= SWING*VDD, low <= (1-SWING)*VDD.
Two copies of the cell run in one deck, one at the low supply and one at 1.8 V.
Cells with no inputs get a DC test instead: tie outputs at their level (conb), no rail-to-rail
current above LEAK_MAX (fill).
Sequential cells (NEXT/CLOCK/SEQUENCE in the cell file) get a clocked test instead: one SEQUENCE vector per
clock period T = CYCLE[corner]; CLK rises at k*T (k = 1..n) and falls at k*T + T/2; vector k is applied at
k*T + T/4 (in the high phase, as from an upstream flop: setup 3T/4, hold T/4) and captured at the edge (k+1)*T;
each output is sampled just before the edge after that, (k+2)*T (after a low phase and the next vector's
arrival), and must equal cellspec.sequence_expect() with full swing.
A run that printed fewer measurements than its deck asks for (ngspice stopped early, a damaged netlist) is an error
(GosliceError naming the deck and its log), never a failure: only a measured level that is out of range fails.
"""
import itertools
import re
import tomllib
from pathlib import Path

from . import ROOT, GosliceError
from . import cellspec
from .cellspec import evaluate
from .tools import models_include, ngspice

SWING = 0.9                     # stated output swing, fraction of VDD
LEAK_MAX = 1e-9                 # A, rail-to-rail DC current allowed in a cell with no logic
CORNERS = (("tt", 27), ("ss", -40), ("tt", 125))   # tt 125 C: LVT leakage limits the levels when hot
STEP = {"tt": 1e-3, "ss": 20e-3}     # s per input vector: >> the slowest extracted delay at the low supply
                                    # (ring-oscillator stage delay at 0.30 V: 0.8 us tt 27 C, 0.6 ms ss -40 C)


def supplies():
    f = ROOT / "tech" / "supply.toml"
    if not f.exists():
        raise GosliceError(f"missing: {f} (run bench/minenergy.py to choose the low supply)")
    s = tomllib.loads(f.read_text())["supply"]
    return float(s["low"]), float(s["high"])


def _inst(cell, sfx, vdd_node, netlist_ports):
    conn = []
    for p in netlist_ports:
        if p in ("VPWR", "VPB"):
            conn.append(vdd_node)
        elif p in ("VGND", "VNB"):
            conn.append("0")
        else:
            conn.append(f"{p}_{sfx}")
    return f"X{sfx} {' '.join(conn)} {cell.full}"


def subckt_ports(netlist, name):
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", Path(netlist).read_text(), re.M | re.I)
    if not m:
        raise GosliceError(f"{netlist}: no subckt {name}")
    return m.group(1).split()


def truth_deck(cell, netlist, corner, temp, vlo, vhi, load_ff=2.0):
    ports = subckt_ports(netlist, cell.full)
    ins, outs = cell.inputs, list(cell.function)
    vecs = list(itertools.product((0, 1), repeat=len(ins)))
    T = STEP[corner]
    tr = T / 1000
    lines = [f"* truth table of {cell.full}, {corner} {temp} C", models_include(corner, netlist, Path(netlist).parent),
             f'.include "{Path(netlist).resolve()}"', f".temp {temp}", ".option method=gear"]
    meas = []
    for sfx, v in (("lo", vlo), ("hi", vhi)):
        lines.append(f"Vdd_{sfx} vdd_{sfx} 0 {v}")
        lines.append(_inst(cell, sfx, f"vdd_{sfx}", ports))
        for i, pin in enumerate(ins):
            pts = []
            for k, vec in enumerate(vecs):
                lvl = v * vec[i]
                pts += [f"{k * T + (tr if k else 0):.6g} {lvl}", f"{(k + 1) * T:.6g} {lvl}"]
            lines.append(f"V{pin}_{sfx} {pin}_{sfx} 0 PWL({' '.join(pts)})")
        for o in outs:
            lines.append(f"C{o}_{sfx} {o}_{sfx} 0 {load_ff}f")
            for k in range(len(vecs)):
                meas.append(f".meas tran {o.lower()}_{sfx}_{k} find v({o}_{sfx}) at={(k + 1) * T - tr:.6g}")
    lines.append(f".tran {T / 200:.6g} {len(vecs) * T:.6g}")
    lines += meas + [".end"]
    return "\n".join(lines) + "\n", vecs


CYCLE = {"tt": 2e-3, "ss": 40e-3}     # s per clock period for sequential cells (two STEPs)
CLK_EDGE = 1e-9                        # s: clock and data ramps (a slow clock edge races data through master and
                                       # slave at 1.8 V; slow data ramps let ngspice step over a latch's response)
RELTOL_SEQ = 1e-5                      # the default 1e-3 lets gear take steps that land a latch in its other state
GMIN_SEQ = 1e-15                       # S: ngspice's default gmin (1e-12 across every junction) is as large as a
                                       # pass device's on-conductance at ss -40 C, 0.3 V and pulls stored nodes to VDD/2


def sequence_deck(cell, netlist, corner, temp, vlo, vhi, sequence=None, load_ff=2.0, period=None):
    """Clocked test deck: returns (deck text, [(inputs, expected outputs)] per cycle)."""
    ports = subckt_ports(netlist, cell.full)
    exp = cellspec.sequence_expect(cell, sequence)
    if not exp:
        raise GosliceError(f"{cell.name}: empty SEQUENCE, nothing to test")
    T = period or CYCLE[corner]
    tr = T / 2000
    n = len(exp)
    lines = [f"* clocked sequence test of {cell.full}, {corner} {temp} C", models_include(corner, netlist, Path(netlist).parent),
             f'.include "{Path(netlist).resolve()}"', f".temp {temp}", ".option method=gear",
             f".option gmin={GMIN_SEQ:g} abstol=1e-16 reltol={RELTOL_SEQ:g}"]
    meas = []
    for sfx, v in (("lo", vlo), ("hi", vhi)):
        lines.append(f"Vdd_{sfx} vdd_{sfx} 0 {v}")
        lines.append(_inst(cell, sfx, f"vdd_{sfx}", ports))
        for pin in [p for p in cell.inputs if p != cell.clock]:
            pts = []
            for k, (vec, _) in enumerate(exp):
                lvl = v * vec[pin]
                pts += [f"{k * T + T / 4 + (CLK_EDGE if k else 0):.9g} {lvl}", f"{(k + 1) * T + T / 4:.9g} {lvl}"]
            lines.append(f"V{pin}_{sfx} {pin}_{sfx} 0 PWL(0 {v * exp[0][0][pin]} {' '.join(pts)})")
        ck = []
        for k in range(1, n + 1):
            ck += [f"{k * T:.9g} 0", f"{k * T + CLK_EDGE:.9g} {v}", f"{k * T + T / 2:.9g} {v}",
                   f"{k * T + T / 2 + CLK_EDGE:.9g} 0"]
        lines.append(f"V{cell.clock}_{sfx} {cell.clock}_{sfx} 0 PWL(0 0 {' '.join(ck)})")
        for o in cell.next_state:
            lines.append(f"C{o}_{sfx} {o}_{sfx} 0 {load_ff}f")
            for k in range(n):
                meas.append(f".meas tran {o.lower()}_{sfx}_{k} find v({o}_{sfx}) at={(k + 2) * T - tr:.6g}")
    lines.append(f".tran {T / 400:.6g} {(n + 2) * T:.6g}")
    lines += meas + [".end"]
    return "\n".join(lines) + "\n", exp


def check_sequence(cell, netlist, workdir, vsupplies=None, sequence=None, corners=None, period=None):
    """Clocked test of a sequential cell at every corner; returns list of failure strings (empty = pass). A run
    without every measurement of its deck raises GosliceError (measured)."""
    vlo, vhi = vsupplies or supplies()
    wd = Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    fails = []
    for corner, temp in corners or CORNERS:
        tag = f"{corner}_{temp}"
        text, exp = sequence_deck(cell, netlist, corner, temp, vlo, vhi, sequence, period=period)
        deck = wd / f"seq_{tag}.sp"
        deck.write_text(text)
        out = ngspice(deck, wd, f"seq_{tag}.log")
        got = measured(out, [f"{o.lower()}_{sfx}_{k}" for sfx in ("lo", "hi") for o in cell.next_state
                             for k in range(len(exp))], deck, wd / f"seq_{tag}.log")
        for sfx, v in (("lo", vlo), ("hi", vhi)):
            for k, (vec, want) in enumerate(exp):
                for o, bit in want.items():
                    if bit is None:
                        continue
                    x = got[f"{o.lower()}_{sfx}_{k}"]
                    if not _level_ok(x, bit, v):
                        fails.append(f"{tag} {v}V cycle {k} {vec}: {o}={x} expected {bit}")
    return fails


def dc_deck(cell, netlist, corner, temp, vlo, vhi):
    ports = subckt_ports(netlist, cell.full)
    lines = [f"* DC test of {cell.full}", models_include(corner, netlist, Path(netlist).parent),
             f'.include "{Path(netlist).resolve()}"', f".temp {temp}"]
    for sfx, v in (("lo", vlo), ("hi", vhi)):
        lines += [f"Vdd_{sfx} vdd_{sfx} 0 {v}", _inst(cell, sfx, f"vdd_{sfx}", ports)]
    lines += [".op", ".control", "run", "op"]
    for sfx in ("lo", "hi"):
        lines.append(f"print i(Vdd_{sfx})")
        for o in cell.function:
            lines.append(f"print v({o}_{sfx})")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _num(txt, name):
    m = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", txt, re.M | re.I)
    return float(m.group(1)) if m else None


def meas_failed(txt, name):
    """True when ngspice reported the `.meas` called `name` as failed (a `when` that found no crossing, an `at`
    outside the run): it prints the statement followed by `failed!`."""
    return re.search(rf"^\s*\.meas\w*\s+\w+\s+{re.escape(name)}\s.*failed!\s*$", txt, re.M | re.I) is not None


def measured(txt, names, deck, log, may_fail=()):
    """{name: value} of every named measurement (or printed value) in ngspice's output `txt`. A run that printed
    fewer of them (ngspice stopped early, a truncated or damaged deck or netlist, a value that is not a number) cannot
    be judged: GosliceError, one line naming the deck, the log and how many of how many values it printed. A name in
    `may_fail` that ngspice reported as failed (meas_failed: a `when` that found no crossing) is None instead."""
    printed = {}
    for m in re.finditer(r"^\s*([^\s=]+)\s*=\s*([-+0-9.eE]+)", txt, re.M):
        try:
            printed.setdefault(m.group(1).lower(), float(m.group(2)))
        except ValueError:
            pass
    got = {n: printed.get(n.lower()) for n in names}
    miss = [n for n, x in got.items() if x is None and not (n in may_fail and meas_failed(txt, n))]
    if miss:
        raise GosliceError(f"ngspice printed {len(got) - len(miss)} of {len(got)} measurements of {Path(deck).name} "
                           f"(first missing: {miss[0]}); see {log}")
    return got


def check_function(cell, netlist, workdir, vsupplies=None):
    """Run the truth-table (or DC) test at every corner; returns list of failure strings (empty = pass). A run
    without every measurement of its deck raises GosliceError (measured)."""
    vlo, vhi = vsupplies or supplies()
    wd = Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    if cell.sequential:
        return check_sequence(cell, netlist, wd, (vlo, vhi))
    fails = []
    for corner, temp in CORNERS:
        tag = f"{corner}_{temp}"
        if not cell.inputs:
            deck = wd / f"dc_{tag}.sp"
            deck.write_text(dc_deck(cell, netlist, corner, temp, vlo, vhi))
            out = ngspice(deck, wd, f"dc_{tag}.log")
            got = measured(out, [x for sfx in ("lo", "hi") for x in
                                 [f"i(vdd_{sfx})"] + [f"v({o.lower()}_{sfx})" for o in cell.function]],
                           deck, wd / f"dc_{tag}.log")
            for sfx, v in (("lo", vlo), ("hi", vhi)):
                i = got[f"i(vdd_{sfx})"]
                if abs(i) > LEAK_MAX:
                    fails.append(f"{tag} {v}V: supply current {i:.3g} A > {LEAK_MAX}")
                for o, want in cell.function.items():
                    x = got[f"v({o.lower()}_{sfx})"]
                    if not _level_ok(x, want, v):
                        fails.append(f"{tag} {v}V: {o}={x} expected {want}")
            continue
        deck = wd / f"tt_{tag}.sp"
        text, vecs = truth_deck(cell, netlist, corner, temp, vlo, vhi)
        deck.write_text(text)
        out = ngspice(deck, wd, f"tt_{tag}.log")
        got = measured(out, [f"{o.lower()}_{sfx}_{k}" for sfx in ("lo", "hi") for o in cell.function
                             for k in range(len(vecs))], deck, wd / f"tt_{tag}.log")
        for sfx, v in (("lo", vlo), ("hi", vhi)):
            for k, vec in enumerate(vecs):
                want = evaluate(cell, dict(zip(cell.inputs, vec)))
                for o, bit in want.items():
                    x = got[f"{o.lower()}_{sfx}_{k}"]
                    if not _level_ok(x, bit, v):
                        fails.append(f"{tag} {v}V {dict(zip(cell.inputs, vec))}: {o}={x} expected {bit}")
    return fails


def _level_ok(v, bit, vdd):
    return v >= SWING * vdd if bit else v <= (1 - SWING) * vdd
