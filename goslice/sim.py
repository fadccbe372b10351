"""ngspice benches on Magic-extracted netlists (with parasitics).

Truth-table test: every input combination is applied in turn; each output is sampled at the end of
its step and must equal cellspec.evaluate() with full swing: high >= SWING*VDD, low <= (1-SWING)*VDD.
Two copies of the cell run in one deck, one at the low supply and one at 1.8 V.
Cells with no inputs get a DC test instead: tie outputs at their level (conb), no rail-to-rail
current above LEAK_MAX (fill).
"""
import itertools
import re
import tomllib
from pathlib import Path

from . import ROOT, GosliceError
from .cellspec import evaluate
from .tools import kit_models, ngspice

SWING = 0.9                     # stated output swing, fraction of VDD
LEAK_MAX = 1e-9                 # A, rail-to-rail DC current allowed in a cell with no logic
CORNERS = (("tt", 27), ("ss", -40))
STEP = {"tt": 50e-6, "ss": 2e-3}   # s per input vector: >> the slowest extracted delay at low VDD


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
    lines = [f"* truth table of {cell.full}, {corner} {temp} C", f'.lib "{kit_models()}" {corner}',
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


def dc_deck(cell, netlist, corner, temp, vlo, vhi):
    ports = subckt_ports(netlist, cell.full)
    lines = [f"* DC test of {cell.full}", f'.lib "{kit_models()}" {corner}',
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


def check_function(cell, netlist, workdir):
    """Run the truth-table (or DC) test at every corner; returns list of failure strings (empty = pass)."""
    vlo, vhi = supplies()
    wd = Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    fails = []
    for corner, temp in CORNERS:
        tag = f"{corner}_{temp}"
        if not cell.inputs:
            deck = wd / f"dc_{tag}.sp"
            deck.write_text(dc_deck(cell, netlist, corner, temp, vlo, vhi))
            out = ngspice(deck, wd, f"dc_{tag}.log")
            for sfx, v in (("lo", vlo), ("hi", vhi)):
                i = _num(out, f"i(vdd_{sfx})")
                if i is None:
                    fails.append(f"{tag} {sfx}: no DC result")
                    continue
                if abs(i) > LEAK_MAX:
                    fails.append(f"{tag} {v}V: supply current {i:.3g} A > {LEAK_MAX}")
                for o, want in cell.function.items():
                    got = _num(out, f"v({o.lower()}_{sfx})")
                    if got is None or not _level_ok(got, want, v):
                        fails.append(f"{tag} {v}V: {o}={got} expected {want}")
            continue
        deck = wd / f"tt_{tag}.sp"
        text, vecs = truth_deck(cell, netlist, corner, temp, vlo, vhi)
        deck.write_text(text)
        out = ngspice(deck, wd, f"tt_{tag}.log")
        for sfx, v in (("lo", vlo), ("hi", vhi)):
            for k, vec in enumerate(vecs):
                want = evaluate(cell, dict(zip(cell.inputs, vec)))
                for o, bit in want.items():
                    got = _num(out, f"{o.lower()}_{sfx}_{k}")
                    if got is None or not _level_ok(got, bit, v):
                        fails.append(f"{tag} {v}V {dict(zip(cell.inputs, vec))}: {o}={got} expected {bit}")
    return fails


def _level_ok(v, bit, vdd):
    return v >= SWING * vdd if bit else v <= (1 - SWING) * vdd
