"""Extracted propagation delay of goslice cells: worst arc, inverter-driven input, 2 fF load.

For every input of a cell and every assignment of the other inputs under which the output follows that
input (Boolean difference), an ideal edge drives an extracted inv_1 whose output is the cell input; the
other inputs sit at the rails. Delay = 50 % of the cell input to 50 % of the cell output, for both edges.
Reported: the worst arc (input, side inputs, edge) at tt 27 C, at the low supply (tech/supply.toml) and
1.8 V, and the cell area.

  .venv/bin/python bench/gate_delay.py [cells...] [--low V] [--jobs N]
"""
import argparse
import itertools
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from goslice import cellspec, layout, sim, tools  # noqa: E402
from goslice.build import BUILD  # noqa: E402
from goslice.signoff import _write  # noqa: E402
from goslice.tech import R  # noqa: E402

WORK = BUILD / "gate_delay"
LOAD_FF = 2.0
CORNER, TEMP = "tt", 27
DEFAULT = ("aoi21_1", "oai21_1", "xor2_1", "xnor2_1")


def extracted(name):
    c = cellspec.get(name)
    wd = WORK / name
    wd.mkdir(parents=True, exist_ok=True)
    b, W = layout.build(c)
    gds = _write(b.cell, wd / f"{c.full}.gds")
    return c, tools.extract(gds, c.full, wd, rc=True), W


def _inst(tag, c, netlist, conn):
    ports = sim.subckt_ports(netlist, c.full)
    m = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", **conn}
    return f"X{tag} {' '.join(m[p] for p in ports)} {c.full}"


def arcs(c):
    """(input, {other input: level}) for which the output is sensitive to the input."""
    out = []
    for pin in c.inputs:
        others = [p for p in c.inputs if p != pin]
        for vec in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, vec))
            lo, hi = (cellspec.evaluate(c, {**side, pin: b}) for b in (0, 1))
            if lo != hi:
                out.append((pin, side))
    return out


def run_arc(args):
    name, netlist, inv_netlist, pin, side, vdd, T, wd = args
    c, inv = cellspec.get(name), cellspec.get("inv_1")
    o = list(c.function)[0]
    tr = T / 1000
    tag = f"{pin}_{''.join(str(v) for v in side.values())}_{vdd}"
    conn = {p: ("vdd" if v else "0") for p, v in side.items()}
    conn.update({pin: "cin", o: "out"})
    lines = [f"* {c.full} arc {pin} {side} at {vdd} V", f'.lib "{tools.kit_models()}" {CORNER}',
             f'.include "{netlist}"', f'.include "{inv_netlist}"', f".temp {TEMP}", ".option method=gear",
             f"Vdd vdd 0 {vdd}",
             f"Vsrc src 0 PWL(0 {vdd} {T:.6g} {vdd} {T + tr:.6g} 0 {2 * T:.6g} 0 {2 * T + tr:.6g} {vdd})",
             _inst("drv", inv, inv_netlist, {"A": "src", "Y": "cin"}),
             _inst("dut", c, netlist, conn),
             f"Cload out 0 {LOAD_FF}f",
             f".tran {T / 2000:.6g} {3 * T:.6g}",
             f".meas tran d_inrise trig v(cin) val={vdd / 2} rise=1 td={T * 0.5:.6g} targ v(out) val={vdd / 2} cross=1 td={T * 0.5:.6g}",
             f".meas tran d_infall trig v(cin) val={vdd / 2} fall=1 td={T * 1.5:.6g} targ v(out) val={vdd / 2} cross=1 td={T * 1.5:.6g}",
             ".end"]
    deck = Path(wd) / f"{tag}.sp"
    deck.write_text("\n".join(lines) + "\n")
    txt = tools.ngspice(deck, wd, f"{tag}.log")
    res = {}
    for k in ("d_inrise", "d_infall"):
        m = re.search(rf"^\s*{k}\s*=\s*([-+0-9.eE]+)", txt, re.M)
        res[k] = float(m.group(1)) if m else None
    return name, pin, side, vdd, res


def fmt(t):
    if t is None:
        return "n/a"
    for unit, s in (("s", 1), ("ms", 1e-3), ("us", 1e-6), ("ns", 1e-9), ("ps", 1e-12)):
        if t >= s:
            return f"{t / s:.3g} {unit}"
    return f"{t:.3g} s"


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("cells", nargs="*", default=list(DEFAULT))
    ap.add_argument("--low", type=float, default=None, help="low supply (default: tech/supply.toml)")
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    vlo, vhi = sim.supplies() if a.low is None else (a.low, 1.8)
    _, inv_net, _ = extracted("inv_1")
    jobs, info = [], {}
    for name in a.cells:
        c, net, W = extracted(name)
        info[name] = round(W * R("site.height"), 3)
        for pin, side in arcs(c):
            for vdd, T in ((vlo, 200e-6 if vlo < 0.5 else 2e-6), (vhi, 20e-9)):
                jobs.append((name, str(net), str(inv_net), pin, side, vdd, T, str(WORK / name)))
    worst = {}
    with ProcessPoolExecutor(a.jobs) as ex:
        for name, pin, side, vdd, res in ex.map(run_arc, jobs):
            for k, t in res.items():
                key = (name, vdd)
                if t is None:
                    print(f"warning: {name} {pin} {side} {vdd} V {k}: no crossing", file=sys.stderr)
                    t = float("inf")
                if key not in worst or t > worst[key][0]:
                    worst[key] = (t, f"{pin}{'↑' if k == 'd_inrise' else '↓'} {side}")
    print(f"Extracted delay, {CORNER} {TEMP} C, inv_1-driven input, {LOAD_FF} fF load, worst arc")
    print(f"| cell | area um2 | delay {vlo} V | worst arc | delay {vhi} V | worst arc |")
    print("|---|---:|---:|---|---:|---|")
    for name in a.cells:
        lo, hi = worst[(name, vlo)], worst[(name, vhi)]
        print(f"| {name} | {info[name]} | {fmt(lo[0])} | {lo[1]} | {fmt(hi[0])} | {hi[1]} |")


if __name__ == "__main__":
    main()
