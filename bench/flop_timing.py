#!/usr/bin/env python3
"""Clock-to-Q, setup and hold of every flip-flop (extracted netlist with R and C, tt, 27 C) at the low supply
and 1.8 V, the equalizer's switching-point shift, and areas against the kit; writes reports/flops.md.

Definitions (one instance, Q loaded with 2 fF; other mode inputs on the data path: SE = 0, DE = 1):
  clock-to-Q   CLK 50 % to Q 50 %, data settled long before the edge (rise and fall of Q).
  setup        the smallest data-to-clock time (D 50 % before CLK 50 %) at which the new value is still
               captured; bisection to 1 % of a gate delay (capture = Q at the rail side of 50 % a clock period
               later). Rising and falling data.
  hold         the smallest time after the edge at which D may return to its old value without the flop losing
               the new one (negative: D may change before the edge). Rising and falling data.
Usage: .venv/bin/python bench/flop_timing.py [--jobs N] [cells...]
"""
import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from goslice import cellspec, flops, sim  # noqa: E402
from goslice.tech import R  # noqa: E402
from goslice.tools import kit_models, ngspice  # noqa: E402

WORK = ROOT / "build" / "flop_timing"
KIT = {"dff_1": ("dfxtp_1", 20.019), "sdff_1": ("sdfxtp_1", 26.275), "edff_1": ("edfxtp_1", 30.029),
       "sedff_1": ("sedfxtp_1", 36.285), "sedff_2": ("sedfxtp_2", 37.536), "sdff_eq_1": ("sdfxtp_1", 26.275),
       "edff_eq_1": ("edfxtp_1", 30.029), "sedff_eq_1": ("sedfxtp_1", 36.285)}
# time scale per supply: (rough gate delay, clock/data edge)
SCALE = {"lo": (100e-9, 2e-9), "hi": (30e-12, 20e-12)}


def deck(cell, net, vdd, tag, d_old, d_new, t_d, t_back=None):
    """Edge 1 at 10 tau captures d_old; D moves to d_new at t_d (relative to edge 2 at 40 tau) and back to d_old
    at t_back after edge 2 (None: stays). Measures Q at 70 tau and the edge-2 clock-to-Q."""
    tau, ed = SCALE[tag]
    ports = sim.subckt_ports(net, cell.full)
    e1, e2 = 10 * tau, 40 * tau
    L = [f"* timing {cell.name}", f'.lib "{kit_models()}" tt', f'.include "{Path(net).resolve()}"', ".temp 27",
         ".option method=gear", f".option gmin={sim.GMIN_SEQ:g} abstol=1e-16 reltol={sim.RELTOL_SEQ:g}",
         f"Vdd vdd 0 {vdd}", sim._inst(cell, "x", "vdd", ports)]
    for p in cell.inputs:
        if p == cell.clock:
            L.append(f"V{p} {p}_x 0 PWL(0 0 {e1:.6g} 0 {e1 + ed:.6g} {vdd} {e1 + 10 * tau:.6g} {vdd} "
                     f"{e1 + 10 * tau + ed:.6g} 0 {e2:.6g} 0 {e2 + ed:.6g} {vdd})")
        elif p == "D":
            pts = [(0, d_old), (e2 + t_d - ed / 2, d_old), (e2 + t_d + ed / 2, d_new)]
            if t_back is not None:
                pts += [(e2 + t_back - ed / 2, d_new), (e2 + t_back + ed / 2, d_old)]
            pts = sorted(pts)
            L.append(f"VD D_x 0 PWL({' '.join(f'{t:.6g} {v * vdd}' for t, v in pts)})")
        else:
            L.append(f"V{p} {p}_x 0 {({'SE': 0, 'SI': 0, 'DE': 1}).get(p, 0) * vdd}")
    L += ["CQ Q_x 0 2f", f".tran {tau / 20:.6g} {70 * tau:.6g} 0 {tau / 5:.6g}",
          f".meas tran qend find v(Q_x) at={70 * tau:.6g}",
          f".meas tran tcq trig v(CLK_x) val={vdd / 2} rise=2 targ v(Q_x) val={vdd / 2} cross=last", ".end"]
    return "\n".join(L) + "\n"


def run(cell, net, vdd, tag, wd, name, **kw):
    p = wd / f"{name}.sp"
    p.write_text(deck(cell, net, vdd, tag, **kw))
    out = ngspice(p, wd, f"{name}.log")
    return sim._num(out, "qend"), sim._num(out, "tcq")


def bisect(ok, lo, hi, tol):
    """ok(lo) False, ok(hi) True: smallest x with ok(x) within tol."""
    if not ok(hi):
        return None
    if ok(lo):
        return lo
    while hi - lo > tol:
        mid = (lo + hi) / 2
        if ok(mid):
            hi = mid
        else:
            lo = mid
    return hi


def characterize(name, vlo, vhi):
    cell = cellspec.get(name)
    wd = WORK / name
    ok, why, net = flops.build_and_extract(cell, wd)
    res = {"lvs": why}
    for tag, vdd in (("lo", vlo), ("hi", vhi)):
        tau = SCALE[tag][0]
        r = {}
        for d_new in (1, 0):
            d_old = 1 - d_new
            k = f"{tag}{d_new}"
            q, tcq = run(cell, net, vdd, tag, wd, f"cq_{k}", d_old=d_old, d_new=d_new, t_d=-20 * tau)
            r[f"tcq{d_new}"] = tcq if q is not None and sim._level_ok(q, d_new, vdd) else None

            def captured(ts, k=k, d_old=d_old, d_new=d_new):
                q, _ = run(cell, net, vdd, tag, wd, f"su_{k}", d_old=d_old, d_new=d_new, t_d=-ts)
                return q is not None and sim._level_ok(q, d_new, vdd)
            r[f"setup{d_new}"] = bisect(captured, -5 * tau, 19 * tau, tau / 100)

            def kept(th, k=k, d_old=d_old, d_new=d_new):
                q, _ = run(cell, net, vdd, tag, wd, f"ho_{k}", d_old=d_old, d_new=d_new, t_d=-20 * tau, t_back=th)
                return q is not None and sim._level_ok(q, d_new, vdd)
            r[f"hold{d_new}"] = bisect(kept, -15 * tau, 25 * tau, tau / 100)
        res[tag] = r
    return name, res


def fmt_t(v, tag):
    if v is None:
        return "-"
    return f"{v * 1e9:.0f}" if tag == "lo" else f"{v * 1e12:.0f}"


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--jobs", type=int, default=4)
    a = ap.parse_args()
    names = a.cells or sorted(c.name for c in cellspec.select([]) if c.sequential)
    vlo, vhi = sim.supplies()
    with ProcessPoolExecutor(a.jobs) as ex:
        res = dict(ex.map(characterize, names, [vlo] * len(names), [vhi] * len(names)))
    H = R("site.height")
    from goslice import layout
    area = {n: round(layout.build(cellspec.get(n))[1] * H, 3) for n in names}
    L = ["# Flip-flops: timing, equalizer, area", "",
         f"Generated by `.venv/bin/python bench/flop_timing.py` (extracted netlists with R and C, tt, 27 C, Q load "
         f"2 fF; SE = 0, DE = 1). Low supply {vlo} V (times in ns), 1.8 V (times in ps). Definitions in the script's "
         "docstring: clock-to-Q CLK 50 % to Q 50 %; setup / hold = the pass/fail boundary of capturing (setup) and "
         "keeping (hold) the new value, for rising (r) and falling (f) D.", ""]
    L += ["| cell | area um2 | kit cell | kit um2 | ratio | " + " | ".join(
        f"{t} {s}" for s in ("tCQ r/f", "setup r/f", "hold r/f") for t in (f"{vlo} V ns", "1.8 V ps")) + " |",
          "|---|---:|---|---:|---:|" + "---:|" * 6]
    order = ["dff_1", "sdff_1", "sdff_eq_1", "edff_1", "edff_eq_1", "sedff_1", "sedff_eq_1", "sedff_2"]
    for n in [x for x in order if x in res] + [x for x in names if x not in order]:
        r = res[n]
        kit, ka = KIT.get(n, ("-", 0))
        cols = []
        for s in ("tcq", "setup", "hold"):
            for tag in ("lo", "hi"):
                cols.append(f"{fmt_t(r[tag][s + '1'], tag)}/{fmt_t(r[tag][s + '0'], tag)}")
        L.append(f"| {n} | {area[n]} | {kit} | {ka} | {area[n] / ka:.2f} | " + " | ".join(cols) + " |")
    L.append("")
    L.append("Equalizer area overhead (equalized vs the same flop without it):")
    for n in ("sdff_eq_1", "edff_eq_1", "sedff_eq_1"):
        p = n.replace("_eq", "")
        if n in area and p in area:
            L.append(f"- {n}: {area[n]} um2 vs {p} {area[p]} um2: +{100 * (area[n] / area[p] - 1):.0f} % "
                     f"(the paper quotes about 27 % for its 130 nm flop)")
    L.append("")
    (ROOT / "reports").mkdir(exist_ok=True)
    (ROOT / "reports" / "flops.md").write_text("\n".join(L))
    print("\n".join(L))


if __name__ == "__main__":
    main()
