"""DELIBERATE TEST BUGS. Every function here returns a damaged copy of a design input (a cell, a netlist) for a test
that must see a check fail on it; the originals are never changed, and nothing in goslice/ calls these functions.

    variant(cell, **changes)              a copy of a cell with module attributes (ROUTES, PINS, ...) replaced
    swap_pins(cell, a, b)                 the cell with the pin labels of a and b exchanged (layout and LVS)
    cut_feedback(cell, net)               the cell with its equalizer control gate cut off the slave's feedback net
    swap_scan_hops(netlist, out, nets)    an extracted slice netlist whose two scan-hop nets exchange their flops
    swap_si_text(text, insts, where)      Verilog text whose two flop instances exchange the nets on their SI pins
    swap_si_verilog(pwr_v, out, insts)    the same on a netlist file, written to out
    first_fail_scan(netlist, top, wd)     not a bug: the slice's scan test as run on a copy expected to fail (the
                                          low supply's first capture first, the whole test only when that passes)
"""
import copy
import re
import types
from pathlib import Path

from goslice import GosliceError
from goslice.sim import supplies
from goslice.slice import bench
from goslice.slice.model import Slice8


def variant(cell, **changes):
    """A copy of a cell whose module attributes (ROUTES, PINS, ...) are replaced; the circuit is unchanged."""
    mod = types.SimpleNamespace(**{k: v for k, v in vars(cell.module).items() if not k.startswith("__")})
    mod.__doc__ = cell.module.__doc__
    c = copy.copy(cell)
    c.module = mod
    for k, v in changes.items():
        setattr(mod, k, v)
        if k == "ROUTES":
            c.routes = v
        elif k == "PINS":
            c.pins = v
        elif k == "PLACE":
            c.place = v
    return c


def swap_pins(cell, a, b):
    """Copy with the pin labels of a and b exchanged (e.g. D and SI of a scan flop)."""
    pins = dict(cell.pins)
    pins[a], pins[b] = pins[b], pins[a]
    return variant(cell, PINS=pins)


def cut_feedback(cell, net="sf"):
    """Copy whose equalizer control gate is cut off the slave's feedback net: every route of `net` that reaches
    the gate column of NE3/PE3 is dropped, leaving that poly (both control devices) unconnected."""
    from goslice.layout import _orient
    rows = {r: _orient(cell, r) for r in ("n", "p")}
    cols = {2 * i + 1 for r in rows.values() for i, s in enumerate(r) if s and s[0].name in ("NE3", "PE3")}
    keep = [p for p in cell.routes[net] if not any(pt[0] in cols for pt in (p[1:] if p[0] == "met1" else p))]
    if len(keep) == len(cell.routes[net]):
        raise ValueError(f"{cell.name}: no route of {net} reaches the control gate column {cols}")
    routes = dict(cell.routes)
    routes[net] = keep
    return variant(cell, ROUTES=routes)


def swap_scan_hops(netlist, out, nets):
    """A damaged copy of a flat Magic-extracted (R+C) slice netlist: the flops whose SI inputs the two scan-hop nets
    `nets` drive exchange those inputs. The resistors that join each net to its flop's SI node (`<instance>/SI...`)
    are re-attached to the other net's port node; nothing else changes. Each net must drive the SI node of exactly
    one flop. Returns (out path, {net: flop instance})."""
    a, b = nets
    lines = Path(netlist).read_text().splitlines()
    si = re.compile(r"^(.+)/SI(\.\w+)?$")

    def net_of(node):
        return node.split(".")[0] if "/" not in node else None

    found = {a: set(), b: set()}
    hits = []
    for k, l in enumerate(lines):
        t = l.split()
        if len(t) < 4 or t[0][0] not in "Rr":
            continue
        for i, j in ((1, 2), (2, 1)):
            m, n = si.match(t[j]), net_of(t[i])
            if m and n in found:
                found[n].add(m.group(1))
                hits.append((k, i, n))
    for n, insts in found.items():
        if len(insts) != 1:
            raise GosliceError(f"scan hop {n} drives the SI input of {len(insts)} flops "
                               f"({', '.join(sorted(insts)) or 'none'}) in {netlist}; need exactly one")
    other = {a: b, b: a}
    for k, i, n in hits:
        t = lines[k].split()
        t[i] = other[n]
        lines[k] = " ".join(t)
    Path(out).write_text("\n".join(lines) + "\n")
    return Path(out), {n: next(iter(v)) for n, v in found.items()}


def swap_si_text(text, insts, where):
    """Verilog text in which the two flop instances `insts` exchange the nets on their SI pins; nothing else changes.
    Returns (text, {instance: its SI net before the swap}); an instance without an SI pin is an error."""
    si = {}
    for i in insts:
        m = re.search(r"\s%s\s*\((.*?)\);" % re.escape(i), text, re.S)
        n = m and re.search(r"\.SI\(([^()]*)\)", m.group(1))
        if not n:
            raise GosliceError(f"no instance {i} with an SI pin in {where}")
        si[i] = n.group(1)
    a, b = insts
    for i, new in ((a, si[b]), (b, si[a])):
        text = re.sub(r"(\s%s\s*\(.*?\.SI\()[^()]*(\))" % re.escape(i), lambda m: m.group(1) + new + m.group(2),
                      text, count=1, flags=re.S)
    return text, si


def swap_si_verilog(pwr_v, out, insts):
    """A damaged copy of a (powered) Verilog netlist file (swap_si_text). Returns (out path, {instance: its SI net
    before the swap})."""
    text, si = swap_si_text(Path(pwr_v).read_text(), insts, pwr_v)
    Path(out).write_text(text)
    return Path(out), si


def first_fail_scan(netlist, top, workdir, vsup=None, name=None):
    """The slice's scan test (as bench.run_scan) on a copy expected to fail: the same session first on the low
    supply's circuit only, cut after the first capture (L + 2 edges); if that part already fails, the test has failed
    and the rest is not simulated; otherwise the whole test runs. Returns (failures, {supply: SO bits}, seconds)."""
    vlo, vhi = vsup or supplies()
    wd = Path(workdir).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    name = name or f"{top}_scan"
    reduced, _ = bench.reduce_rc(netlist, wd / f"{name}_net.spice")
    fails, stream, dt = bench.scan_session([bench.ScanRun(reduced, top, "lo", vlo)], wd, f"{name}_first",
                                           cycles=len(Slice8().chain()) + 2)
    if fails:
        return fails, {vlo: stream["lo"]}, dt
    runs = [bench.ScanRun(reduced, top, "lo", vlo), bench.ScanRun(reduced, top, "hi", vhi)]
    fails, stream, dt = bench.scan_session(runs, wd, name)
    return fails, {vlo: stream["lo"], vhi: stream["hi"]}, dt
