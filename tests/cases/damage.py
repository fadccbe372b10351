"""DELIBERATE TEST BUGS. Every function here returns a damaged copy of a design input (a cell, a netlist) for a test
that must see a check fail on it; the originals are never changed, and nothing in goslice/ calls these functions.

    variant(cell, **changes)              a copy of a cell with module attributes (ROUTES, PINS, ...) replaced
    resize_fet(cell, fet, prop, value)    a copy of a cell whose circuit (and so the layout built from it) gives one
                                          device another W or L
    move_island_edge(b, dy)               a built layout whose rightmost one-device nFET diffusion island has its top
                                          edge moved by dy (that device's W changes by dy; the generator gives every
                                          device of a row one width)
    subckt_fet_w(text, cell, w)           netlist text whose first nFET of W 0.5 in `.subckt cell` has W w
    swap_subckt_ports(text, cell, a, b)   netlist text whose `.subckt cell` line lists ports a and b exchanged
    move_gate_edge(b, dx)                 a built layout whose leftmost pFET gate has its right edge moved by dx
                                          (the gate's L changes by dx; the layout generator centres gates, so a
                                          change of one grid step can only be drawn this way)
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


def resize_fet(cell, fet, prop, value):
    """A copy of a cell whose CIRCUIT gives device `fet` (its name without the X) the property prop ('w' or 'l') =
    value; its fets follow, so layout.build of the copy draws the device so. The original cell is unchanged."""
    import dataclasses
    pat = re.compile(rf"^(X{re.escape(fet)} .*\b{prop}=)([\d.]+)", re.M)
    text, n = pat.subn(lambda m: f"{m.group(1)}{value:g}", cell.circuit)
    if n != 1:
        raise GosliceError(f"{cell.name}: no single device X{fet} with {prop}= in its circuit")
    c = variant(cell, CIRCUIT=text)
    c.fets = [dataclasses.replace(f, **{prop: value}) if f.name == fet else f for f in cell.fets]
    return c


def _in_subckt(text, cell, fn):
    m = re.search(rf"^\.subckt {re.escape(cell)} .*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise GosliceError(f"no .subckt {cell} in the netlist")
    return text[:m.start()] + fn(m.group(0)) + text[m.end():]


def subckt_fet_w(text, cell, w):
    """Netlist text whose first nFET (nfet_01v8_lvt) of W 0.5 inside `.subckt cell` has W w."""
    def one(blk):
        out, n = re.subn(r"^(X\S* .*nfet_01v8_lvt .*\bw=)0\.5\b", rf"\g<1>{w:g}", blk, count=1, flags=re.M)
        if n != 1:
            raise GosliceError(f"{cell}: no nFET of W 0.5")
        return out
    return _in_subckt(text, cell, one)


def swap_subckt_ports(text, cell, a, b):
    """Netlist text whose `.subckt cell` line lists ports a and b exchanged (the devices keep their nets)."""
    def sw(blk):
        head, rest = blk.split("\n", 1)
        t = head.split()
        i, j = t.index(a), t.index(b)
        t[i], t[j] = t[j], t[i]
        return " ".join(t) + "\n" + rest
    return _in_subckt(text, cell, sw)


def move_island_edge(b, dy):
    """The layout b (goslice.layout.build) with the top edge of its rightmost nFET diffusion island that one gate
    crosses moved by dy. Changes b.cell in place (b is a fresh build); returns the device's new W."""
    import gdstk
    from goslice.tech import L
    dl, pl = L("diff"), L("poly")
    ndiff_top = min(s[3] for lay, _, s in b.shapes if lay == "diff")
    boxes = lambda lay: [(p, p.bounding_box()) for p in b.cell.polygons if (p.layer, p.datatype) == lay]
    gates = [bb for _, bb in boxes(pl)]
    islands = [(p, bb) for p, bb in boxes(dl) if abs(bb[1][1] - ndiff_top) < 1e-6 and len(p.points) == 4
               and sum(g[0][0] > bb[0][0] and g[1][0] < bb[1][0] and g[0][1] < bb[0][1] and g[1][1] > bb[1][1]
                       for g in gates) == 1]
    if not islands:
        raise GosliceError("no nFET diffusion island with one gate")
    p, ((x0, y0), (x1, y1)) = max(islands, key=lambda i: i[1][0][0])
    b.cell.remove(p)
    b.cell.add(gdstk.rectangle((x0, y0), (x1, round(y1 + dy, 4)), layer=dl[0], datatype=dl[1]))
    return round(y1 + dy - y0, 4)


def move_gate_edge(b, dx):
    """The layout b (goslice.layout.build) with the right edge of its leftmost pFET gate moved by dx: the poly
    rectangle over the upper (p) diffusion row whose width is a pFET's L. Changes b.cell in place (b is a fresh
    build); returns the gate's new L."""
    import gdstk
    from goslice.tech import L
    pl = L("poly")
    pdiff = max((s for lay, _, s in b.shapes if lay == "diff"), key=lambda s: s[1])
    gates = [p for p in b.cell.polygons if (p.layer, p.datatype) == pl and len(p.points) == 4
             and p.bounding_box()[0][1] < pdiff[1] and p.bounding_box()[1][1] > pdiff[3]
             and p.bounding_box()[1][1] - p.bounding_box()[0][1] > 0.5]
    if not gates:
        raise GosliceError("no pFET gate rectangle over the p diffusion row")
    g = min(gates, key=lambda p: p.bounding_box()[0][0])
    (x0, y0), (x1, y1) = g.bounding_box()
    b.cell.remove(g)
    b.cell.add(gdstk.rectangle((x0, y0), (round(x1 + dx, 4), y1), layer=pl[0], datatype=pl[1]))
    return round(x1 + dx - x0, 4)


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
