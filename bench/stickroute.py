#!/usr/bin/env python3
"""Development aid: stick placement search and a grid maze router for goslice cells.

Reads a cell's CIRCUIT, searches device orders for the two rows (the fewest gate slots first), routes every
net on the generator's grid (li1 on the x-tracks (columns) and y-tracks 1..6, met1 jumpers with an mcon at each
end) and prints PLACE / ROUTES / PINS to paste into the cell file. The routing model follows goslice.layout:
  n S/D strap of a contacted column c: li1 at (c,1), nothing of another net at (c,2);
  p S/D strap: li1 at (c,4),(c,5) (mcon only at (c,5)), nothing of another net at (c,6);
  gate pad of gate column c: li1 at (c,3), nothing of another net at (c,2),(c,4);
  met1: no two nets on vertically adjacent grid points; mcons never on vertically adjacent points;
  no met1 of another net over the gate pad of a pin net (OpenROAD reaches an li1 pin through an mcon and its
  met1 landing pad only, see goslice.slice.access; --no-pin-keepout drops this).
Usage: python bench/stickroute.py CELL [--tries N] [--seed S] [--slots K] [--place "n..." "p..."]
The result is checked by the sign-off (Magic DRC, KLayout deck, LVS); this tool only proposes.
"""
import argparse
import heapq
import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from goslice import cellspec  # noqa: E402

RAILS = ("VGND", "VPWR")
PF_ITERS = 60
THIN = None         # None: the cell's THIN_MET1; True/False: force
BARS = []           # poly bars (contact column, other end column), as the cell's BARS
TRACKS = range(1, 7)
PIN_KEEPOUT = True  # keep other nets' met1 off the gate pads of pin nets


# ------------------------------------------------------------------ placement
def _trails(rem, last):
    """Lower bound on diffusion breaks still needed by the devices rem of one row (trail cover of the
    net/device multigraph: each component needs max(1, odd/2) trails), given the open run's end net."""
    if not rem:
        return 0
    deg, parent = {}, {}

    def find(x):
        while parent.setdefault(x, x) != x:
            x = parent[x]
        return x
    for f in rem:
        deg[f.s] = deg.get(f.s, 0) + 1
        deg[f.d] = deg.get(f.d, 0) + 1
        parent[find(f.s)] = find(f.d)
    comps = {}
    for v, k in deg.items():
        comps.setdefault(find(v), []).append(k % 2)
    trails = sum(max(1, sum(odd) // 2) for odd in comps.values())
    cont = last is not None and last in deg
    return trails - 1 if (cont or last is None) else trails


def placements(cell, nslots, limit, rng, prefix=()):
    """Random-order DFS over slot sequences with exactly nslots slots. Returns lists of
    (gate, (fet, left, right) or None, (fet, left, right) or None). prefix: fixed first slots."""
    used = {d[0].name for s in prefix for d in s[1:] if d}
    fn = [f for f in cell.fets if f.kind == "n" and f.name not in used]
    fp = [f for f in cell.fets if f.kind == "p" and f.name not in used]
    out = []
    dead = set()

    def opts(rem, last):
        o = []
        for f in rem:
            if last is None:
                o.append((f, f.s, f.d))
                if f.d != f.s:
                    o.append((f, f.d, f.s))
            elif last in (f.s, f.d):
                o.append((f, last, f.d if last == f.s else f.s))
        rng.shuffle(o)
        return o

    def dfs(i, rn, rp, ln, lp, acc):
        if len(out) >= limit:
            return True
        if not rn and not rp:
            if i == nslots:
                out.append(list(acc))
                return True
            return False
        key = (i, frozenset(f.name for f in rn), frozenset(f.name for f in rp), ln, lp)
        if key in dead:
            return False
        if i + max(len(rn) + _trails(rn, ln), len(rp) + _trails(rp, lp)) > nslots:
            dead.add(key)
            return False
        on = opts(rn, ln) + [None]
        op = opts(rp, lp) + [None]
        combos = []
        for a in on:
            for b in op:
                if a and b and a[0].g != b[0].g:
                    continue
                combos.append((a, b))
        rng.shuffle(combos)
        combos.sort(key=lambda ab: (ab[0] is None) + (ab[1] is None))   # prefer filling both rows
        found = False
        for a, b in combos:
            g = (a or b)[0].g if (a or b) else None
            found |= dfs(i + 1, [f for f in rn if not a or f is not a[0]], [f for f in rp if not b or f is not b[0]],
                         a[2] if a else None, b[2] if b else None, acc + [(g, a, b)])
            if len(out) >= limit:
                return True
        if not found:
            dead.add(key)
        return found

    ln = prefix[-1][1][2] if prefix and prefix[-1][1] else None
    lp = prefix[-1][2][2] if prefix and prefix[-1][2] else None
    dfs(len(prefix), fn, fp, ln, lp, list(prefix))
    return out


def mirror(slots):
    return [(g, a and (a[0], a[2], a[1]), b and (b[0], b[2], b[1])) for g, a, b in reversed(slots)]


def sub_place(cell, place):
    """Slots of a PLACE that names only some of the cell's devices (a prefix for placements())."""
    from goslice.layout import _orient
    names = set(place["n"].replace("'", "").split() + place["p"].replace("'", "").split()) - {"."}
    fets = cell.fets
    cell.fets = [f for f in fets if f.name in names]
    try:
        return parse_place(cell, place)
    finally:
        cell.fets = fets


def place_tokens(slots):
    toks = {"n": [], "p": []}
    for r, k in (("n", 1), ("p", 2)):
        prev = None
        for s in slots:
            d = s[k]
            if d is None:
                toks[r].append(".")
            else:
                f, left, right = d
                flip = prev is None and left == f.d and left != f.s
                toks[r].append(f.name + ("'" if flip else ""))
            prev = d
    return {r: " ".join(v) for r, v in toks.items()}


def parse_place(cell, place):
    """PLACE strings -> slots (same orientation rule as goslice.layout._orient)."""
    from goslice.layout import _orient
    cell.place = dict(place)
    rows = {r: _orient(cell, r) for r in ("n", "p")}
    n = max(len(rows["n"]), len(rows["p"]))
    slots = []
    for i in range(n):
        a = rows["n"][i] if i < len(rows["n"]) else None
        b = rows["p"][i] if i < len(rows["p"]) else None
        slots.append(((a or b)[0].g if (a or b) else None, a, b))
    return slots


# ------------------------------------------------------------------ routing model
class Problem:
    def __init__(self, cell, slots, keep_pins=None):
        self.cell = cell
        self.slots = slots
        self.ncols = 2 * len(slots) + 1
        self.pins = [p for p in cell.ports if p not in cellspec.POWER]
        sd = {}
        count = {}
        gates = {}
        for i, (g, a, b) in enumerate(slots):
            if g is not None:
                gates[2 * i + 1] = g
            for r, d in (("n", a), ("p", b)):
                if d:
                    for c, net in ((2 * i, d[1]), (2 * i + 2, d[2])):
                        if (r, c) not in sd:
                            sd[(r, c)] = net
                            count[net] = count.get(net, 0) + 1
        used = set(gates.values()) | set(self.pins) | set(RAILS)
        self.gates = gates
        self.thin = THIN if THIN is not None else getattr(cell.module, "THIN_MET1", False)
        # nets that need routing: more than one terminal, or a pin
        self.own = {}       # (c,t) -> net owning li there (fixed shapes)
        self.block = {}     # (c,t) -> net: only that net may put li there
        self.nomcon = set()  # fixed li there but no mcon allowed
        self.terms = {}     # net -> list of terminal groups (lists of li nodes)
        geo = self.geometry()
        for (r, c), net in sd.items():
            if count[net] == 1 and net not in used:
                continue    # uncontacted internal node (routes never name it)
            own, blk, nom = geo[r]
            if net == "VPWR" and r == "p":      # the strap runs up into the rail
                top = max(own)
                own, blk, nom = own | set(range(top, 7)), set(), nom - set(range(top, 7))
            if net == "VGND" and r == "n":
                bot = min(own)
                own, blk, nom = own | set(range(1, bot + 1)), {t for t in blk if t > bot}, nom - set(range(1, bot + 1))
            for t in blk:
                self.block[(c, t)] = net
            for t in nom:
                self.nomcon.add((c, t))
            nodes = [(c, t) for t in sorted(own)]
            for nd in nodes:
                self.own[nd] = net
            self.terms.setdefault(net, []).append([nd for nd in nodes if nd not in self.nomcon] or nodes)
        own, blk, nom = geo["pad"]
        no_pad = set()
        for cc, other in BARS:          # a poly bar carries the gate to its first column's contact only
            no_pad |= {c for c in range(min(cc, other), max(cc, other) + 1, 2) if c != cc}
        for c, g in gates.items():
            if c in no_pad:
                continue
            for t in own:
                self.own[(c, t)] = g
            for t in nom:
                self.nomcon.add((c, t))
            for t in blk:
                self.block[(c, t)] = g if self.block.get((c, t), g) == g else "#"
            self.terms.setdefault(g, []).append([(c, t) for t in own if t not in nom])
        self.nets = [n for n, t in self.terms.items() if n not in RAILS and (len(t) > 1)]
        # gate pads of pin nets: met1 of any other net there would cover the pin's only via access spot
        self.keep = {}
        if PIN_KEEPOUT:
            for c, g in gates.items():
                if g in self.pins and c not in no_pad:
                    for t in own:
                        if t not in nom:
                            self.keep[(c, t)] = g

    def m1_allowed(self, net, nd):
        return self.keep.get(nd, net) == net

    def geometry(self):
        """Per fixed shape kind (n strap, p strap, gate pad): tracks it occupies, tracks it blocks for other
        nets' li1 (closer than li.3), tracks where it overlaps a track point only partly (no mcon there)."""
        from goslice.layout import Geo
        from goslice.tech import R, snap
        g = Geo()
        out = {}
        h = R("li.1") / 2
        ranges = {}
        for r in ("n", "p"):
            ws = {f.w for f in self.cell.fets if f.kind == r}
            if not ws:
                ranges[r] = None
                continue
            y0, _ = g.ndiff if r == "n" else g.pdiff
            y1 = snap(y0 + ws.pop())
            st = g.licon_stack(y0, y1, r)
            a, b = st[0][0] - R("li.5"), st[-1][1] + R("li.5")
            from goslice import layout as _lay      # straps are stretched over their region's track
            if r == "n" and hasattr(_lay, "N_TRACK"):
                a = min(a, g.y(_lay.N_TRACK) - h)
            if r == "p" and hasattr(_lay, "P_TRACK"):
                b = max(b, g.y(_lay.P_TRACK) + h)
            ranges[r] = (a, b)
        pc0, pc1 = g.pc
        li_h = max(R("licon.1") + 2 * R("li.5"), R("li.6") / R("li.1"))
        ym = (pc0 + pc1) / 2
        ranges["pad"] = (snap(ym - li_h / 2, up=False), snap(ym + li_h / 2))
        for k, rg in ranges.items():
            own, blk, nom = set(), set(), set()
            if rg:
                a, b = rg
                for t in TRACKS:
                    lo, hi = g.y(t) - h, g.y(t) + h
                    if hi > a + 1e-9 and lo < b - 1e-9:
                        own.add(t)
                        if not (a <= lo + 1e-9 and hi <= b + 1e-9):
                            nom.add(t)
                    elif min(abs(lo - b), abs(a - hi)) < R("li.3") - 1e-9:
                        blk.add(t)
            out[k] = (own, blk, nom)
        return out

    def show(self, li_used=None, m1_used=None):
        """ASCII picture: one line per track (6 at the top), fixed li by net initial, routed li lower case."""
        names = {}
        def ch(net):
            if net is None:
                return "."
            if net not in names:
                names[net] = "GP"[RAILS.index(net)] if net in RAILS else chr(ord("A") + len(names) % 26)
            return names[net]
        lines = []
        for t in range(6, 0, -1):
            row = ""
            for c in range(self.ncols):
                nd = (c, t)
                if nd in self.own:
                    row += ch(self.own[nd])
                elif li_used and nd in li_used:
                    row += ch(li_used[nd]).lower()
                elif nd in self.block:
                    row += "x"
                else:
                    row += "."
                if m1_used and nd in m1_used:
                    row += ch(m1_used[nd]).lower()
                else:
                    row += " "
            lines.append(f"{t} {row}")
        lines.append("  " + "".join(f"{c % 10} " for c in range(self.ncols)))
        lines.append("  " + ", ".join(f"{v}={k}" for k, v in names.items()))
        return "\n".join(lines)

    def li_ok(self, net, nd, li_used):
        c, t = nd
        if not (0 <= c < self.ncols and 1 <= t <= 6):
            return False
        o = self.own.get(nd)
        if o is not None and o != net:
            return False
        b = self.block.get(nd)
        if b is not None and b != net:
            return False
        u = li_used.get(nd)
        return u is None or u == net


def route(prob, order, rng, m1_cost=0.9, mcon_cost=3.0, edge_pen=4.0):
    """Route nets in the given order. Returns (li_edges, m1_paths, li_used, m1_used) or None."""
    li_used = {}        # (c,t) -> net  (routed li)
    li_edges = {}       # net -> set of frozenset({a,b})
    m1_used = {}        # (c,t) -> net
    m1_paths = {}       # net -> list of point lists
    mcons = set()
    nc = prob.ncols

    def m1_ok(net, nd, prev):
        c, t = nd
        if not (0 <= c < nc and 1 <= t <= 6):
            return False
        if nd in m1_used or not prob.m1_allowed(net, nd):
            return False
        for dt in (-1, 1):
            o = m1_used.get((c, t + dt))
            if o is not None and not (o == net and prev == (c, t + dt)):
                return False
        return True

    def mcon_ok(nd):
        c, t = nd
        return nd not in mcons and (c, t - 1) not in mcons and (c, t + 1) not in mcons

    for net in order:
        groups = [list(g) for g in prob.terms[net]]
        tree = set(groups[0])
        li_present = set(groups[0])     # li of this net (fixed or routed) where an mcon may land
        rest = groups[1:]
        for g in groups:
            for nd in g:
                li_present.add(nd)
        while rest:
            targets = {}
            for gi, g in enumerate(rest):
                for nd in g:
                    targets[nd] = gi
            # Dijkstra over states (layer, node); layer 0 li, 1 m1
            dist = {}
            prev = {}
            pq = []
            for nd in tree:
                st = (0, nd)
                dist[st] = 0.0
                heapq.heappush(pq, (0.0, rng.random(), st))
            found = None
            while pq:
                d, _, st = heapq.heappop(pq)
                if d > dist.get(st, 1e18):
                    continue
                lay, nd = st
                if lay == 0 and nd in targets and nd not in tree:
                    found = st
                    break
                c, t = nd
                nbrs = []
                if lay == 0:
                    for dc, dt in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                        nn = (c + dc, t + dt)
                        if prob.li_ok(net, nn, li_used):
                            cost = 1.0 + (0.3 if dt else 0.0)
                            nbrs.append(((0, nn), cost))
                    # up through an mcon
                    mc_ok = (nd in li_present or nd in tree or prev_is_li(prev, st)) and nd not in prob.nomcon
                    if mc_ok and mcon_ok(nd) and m1_ok(net, nd, None):
                        nbrs.append(((1, nd), mcon_cost + (edge_pen if c in (0, nc - 1) else 0)))
                else:
                    for dc, dt in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                        nn = (c + dc, t + dt)
                        if m1_ok(net, nn, nd) and not on_path(prev, st, nn):
                            cost = m1_cost * (1.0 if dt == 0 else 1.8) + (edge_pen if nn[0] in (0, nc - 1) else 0)
                            nbrs.append(((1, nn), cost))
                    # down through an mcon onto li
                    if prob.li_ok(net, nd, li_used) and nd not in prob.nomcon and mcon_ok(nd):
                        nbrs.append(((0, nd), mcon_cost))
                for s2, cost in nbrs:
                    nd2 = d + cost
                    if nd2 < dist.get(s2, 1e18):
                        dist[s2] = nd2
                        prev[s2] = st
                        heapq.heappush(pq, (nd2, rng.random(), s2))
            if found is None:
                return None
            # walk back
            path = [found]
            while path[-1] in prev:
                path.append(prev[path[-1]])
            path.reverse()
            # commit: li edges, m1 runs, mcons
            m1_run = []
            for a, b in zip(path, path[1:]):
                if a[0] == 0 and b[0] == 0:
                    li_edges.setdefault(net, set()).add(frozenset((a[1], b[1])))
                    li_used[a[1]] = net
                    li_used[b[1]] = net
                elif a[0] == 0 and b[0] == 1:
                    mcons.add(a[1])
                    m1_run = [a[1]]
                    m1_used[a[1]] = net
                elif a[0] == 1 and b[0] == 1:
                    m1_run.append(b[1])
                    m1_used[b[1]] = net
                else:
                    mcons.add(b[1])
                    m1_paths.setdefault(net, []).append(m1_run)
                    m1_run = []
            for st in path:
                if st[0] == 0:
                    tree.add(st[1])
                    li_present.add(st[1])
            # the li node under each mcon must hold li of the net
            for st in path:
                if st[0] == 0 and st[1] not in li_present:
                    return None
            gi = targets[found[1]]
            tree.update(rest[gi])
            del rest[gi]
        # every mcon must sit on li of this net: an mcon on a bare node (reached by m1 only) needs a li stub
    # validate mcon landing: node must be li of that net (fixed or routed)
    for net, runs in m1_paths.items():
        for run in runs:
            for nd in (run[0], run[-1]):
                if prob.own.get(nd) != net and li_used.get(nd) != net:
                    return None
                if nd in prob.nomcon and li_used.get(nd) != net:
                    return None
    return li_edges, m1_paths, li_used, m1_used


def prev_is_li(prev, st):
    p = prev.get(st)
    return p is not None and p[0] == 0


def on_path(prev, st, nn):
    """True when m1 node nn is already on the partial path ending at st (no loops)."""
    s = st
    k = 0
    while s is not None and k < 200:
        if s[0] == 1 and s[1] == nn:
            return True
        s = prev.get(s)
        k += 1
    return False


def polylines(edges):
    """li edges -> maximal straight 2-point segments."""
    segs = []
    es = set(edges)
    for horizontal in (True, False):
        lines = {}
        for e in es:
            a, b = sorted(e)
            if (a[1] == b[1]) == horizontal:
                key = a[1] if horizontal else a[0]
                lines.setdefault(key, []).append((a, b))
        for key, lst in lines.items():
            lst.sort()
            cur = None
            for a, b in lst:
                if cur and cur[1] == a:
                    cur = (cur[0], b)
                else:
                    if cur:
                        segs.append(cur)
                    cur = (a, b)
            if cur:
                segs.append(cur)
    return sorted(segs)


def simplify(run):
    pts = [run[0]]
    for i in range(1, len(run) - 1):
        a, b, c = pts[-1], run[i], run[i + 1]
        if (a[0] == b[0] == c[0]) or (a[1] == b[1] == c[1]):
            continue
        pts.append(b)
    pts.append(run[-1])
    return pts


def choose_pins(prob, li_used):
    pins = {}
    taken = set()
    for p in prob.pins:
        cands = [nd for nd, n in prob.own.items() if n == p] + [nd for nd, n in li_used.items() if n == p]
        if not cands:
            return None
        # prefer the gate row, then the middle of the cell
        cands.sort(key=lambda nd: (nd[1] != 3, nd in prob.nomcon, abs(nd[0] - prob.ncols / 2)))
        pins[p] = cands[0]
    return pins


def solve(cell, slots, tries, rng):
    prob = Problem(cell, slots)
    best = None
    for k in range(tries):
        order = list(prob.nets)
        if k == 0:
            order.sort(key=lambda n: -sum(len(g) for g in prob.terms[n]))
        else:
            rng.shuffle(order)
        r = route_pf(prob, rng, iters=PF_ITERS) if k % 2 == 0 else route(prob, order, rng)
        if r is None:
            continue
        li_edges, m1_paths, li_used, m1_used = r
        pins = choose_pins(prob, li_used)
        if pins is None:
            continue
        cost = sum(len(e) for e in li_edges.values()) + sum(len(run) for runs in m1_paths.values() for run in runs) \
            + 3 * sum(len(runs) for runs in m1_paths.values())
        if best is None or cost < best[0]:
            best = (cost, li_edges, m1_paths, pins)
    return best


def score(cell, slots):
    """Placement estimate: total net span plus a heavy charge for the densest column cut (about four
    horizontal lanes exist: three met1 tracks and li1 track 6)."""
    cols = {}
    for i, (g, a, b) in enumerate(slots):
        if g is not None:
            cols.setdefault(g, []).append(2 * i + 1)
        for d in (a, b):
            if d:
                cols.setdefault(d[1], []).append(2 * i)
                cols.setdefault(d[2], []).append(2 * i + 2)
    span = 0
    dens = [0] * (2 * len(slots) + 2)
    for n, cs in cols.items():
        if n in RAILS or len(set(cs)) < 2:
            continue
        span += max(cs) - min(cs)
        for c in range(min(cs), max(cs)):
            dens[c] += 1
    over = sum(max(0, d - 3) for d in dens)
    return span + 8 * over + 4 * max(dens)


def fmt(cell, slots, sol):
    cost, li_edges, m1_paths, pins = sol
    place = place_tokens(slots)
    routes = {}
    for net in sorted(set(li_edges) | set(m1_paths)):
        lst = [[a, b] for a, b in polylines(li_edges.get(net, ()))]
        lst += [["met1"] + simplify(run) for run in m1_paths.get(net, [])]
        routes[net] = lst
    L = [f'PLACE = {{"n": "{place["n"]}",\n         "p": "{place["p"]}"}}', "ROUTES = {"]
    for net, lst in routes.items():
        L.append(f'    "{net}": {lst!r},'.replace("'met1'", '"met1"'))
    L.append("}")
    L.append("PINS = {" + ", ".join(f'"{p}": {pins[p]!r}' for p in pins) + "}")
    if BARS:
        L.append(f"BARS = {BARS!r}")
    return "\n".join(L)


def load_cell(arg):
    """A registered cell name, or the path of a cell file not (yet) in goslice/cells."""
    if not arg.endswith(".py"):
        return cellspec.get(arg)
    import importlib.util
    path = Path(arg)
    spec = importlib.util.spec_from_file_location(f"stickroute_{path.stem}", path)
    m = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(m)
    ports, fets = cellspec.parse_circuit(m.CIRCUIT, path.stem)
    return cellspec.Cell(path.stem, m, ports, fets, dict(getattr(m, "FUNCTION", {})))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cell")
    ap.add_argument("--tries", type=int, default=40)
    ap.add_argument("--placements", type=int, default=3000)
    ap.add_argument("--route", type=int, default=300, help="placements routed (best scores first)")
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--restarts", type=int, default=50)
    ap.add_argument("--thin", action="store_true", help="route for THIN_MET1 (minimum-width jumpers)")
    ap.add_argument("--bars", nargs="*", default=[], help="poly bars as CONTACTCOL,OTHERCOL")
    ap.add_argument("--slots", type=int, default=0)
    ap.add_argument("--no-pin-keepout", action="store_true", help="allow other nets' met1 over pin gate pads")
    ap.add_argument("--extra", type=int, default=2, help="slots above the minimum to try")
    ap.add_argument("--place", nargs=2, metavar=("N", "P"))
    ap.add_argument("--prefix", nargs=2, metavar=("N", "P"), help="fixed first slots (and their mirror image)")
    a = ap.parse_args()
    rng = random.Random(a.seed)
    global THIN, PIN_KEEPOUT
    PIN_KEEPOUT = not a.no_pin_keepout
    BARS[:] = [tuple(int(v) for v in b.split(",")) for b in a.bars]
    if a.thin:
        THIN = True
    cell = load_cell(a.cell)
    if a.place:
        cell.place = {"n": a.place[0], "p": a.place[1]}
        slots = parse_place(cell, cell.place)
        sol = solve(cell, slots, a.tries, rng)
        print(fmt(cell, slots, sol) if sol else "no route")
        return
    nn = sum(f.kind == "n" for f in cell.fets)
    npp = len(cell.fets) - nn
    lo = a.slots or max(nn, npp)
    for ns in range(lo, lo + a.extra + 1):
        pl = []
        prefixes = [()]
        if a.prefix:
            pre = sub_place(cell, {"n": a.prefix[0], "p": a.prefix[1]})
            prefixes = [pre, mirror(pre)]
        for pre in prefixes:
            for k in range(a.restarts):
                pl += placements(cell, ns, max(1, a.placements // a.restarts), random.Random(a.seed * 1000 + k), pre)
        print(f"# {ns} slots: {len(pl)} placements", file=sys.stderr)
        if not pl:
            continue
        pl.sort(key=lambda s: score(cell, s))
        for k, slots in enumerate(pl[:a.route]):
            sol = solve(cell, slots, a.tries, rng)
            if sol:
                print(f"# {ns} slots, placement #{k} (score {score(cell, slots)}), route cost {sol[0]}", file=sys.stderr)
                print(fmt(cell, slots, sol))
                return
        print(f"# {ns} slots: none routed", file=sys.stderr)
    sys.exit(1)



# ------------------------------------------------------------------ negotiated-congestion router
def route_pf(prob, rng, iters=80, mcon_cost=2.5, m1_cost=0.9, edge_pen=3.0):
    """PathFinder-style router: nets may overlap while congestion costs (present and history) rise until
    no resource is shared. Resources: li nodes (one net), m1 nodes (one net, and no other net on the
    vertically adjacent nodes), mcons (none on vertically adjacent nodes). Returns the same tuple as route()
    or None."""
    nc = prob.ncols
    hist = {}
    sol = {}            # net -> dict(li=set(edges), lin=set(nodes), m1=list(runs), mcon=set())
    pres = 0.5
    order = list(prob.nets)

    def usage(exclude):
        li, m1, mc = {}, {}, {}
        for n, r in sol.items():
            if n == exclude:
                continue
            for nd in r["lin"]:
                li[nd] = li.get(nd, 0) + 1
            for run in r["m1"]:
                for nd in run:
                    m1[nd] = m1.get(nd, 0) + 1
            for nd in r["mcon"]:
                mc[nd] = mc.get(nd, 0) + 1
        return li, m1, mc

    def route_net(net):
        li_u, m1_u, mc_u = usage(net)
        groups = [list(g) for g in prob.terms[net]]
        tree = set(groups[0])
        rest = groups[1:]
        r = dict(li=set(), lin=set(), m1=[], mcon=set())

        def fixed_mc(nd):
            return (prob.own.get(nd) == net and nd not in prob.nomcon) or nd in r["lin"]

        def li_cost(nd):
            return 1.0 + pres * li_u.get(nd, 0) * 4 + hist.get(("li", nd), 0)

        def m1_cost_at(nd):
            c, t = nd
            occ = m1_u.get(nd, 0)
            if not prob.thin:
                occ += m1_u.get((c, t - 1), 0) + m1_u.get((c, t + 1), 0)
            return pres * occ * 4 + hist.get(("m1", nd), 0) + (edge_pen if c in (0, nc - 1) else 0)

        def mc_cost_at(nd):
            c, t = nd
            occ = mc_u.get(nd, 0) + mc_u.get((c, t - 1), 0) + mc_u.get((c, t + 1), 0)
            own = sum(1 for x in ((c, t - 1), (c, t + 1)) if x in r["mcon"])
            return mcon_cost + pres * occ * 4 + 50 * own + hist.get(("mc", nd), 0) + (edge_pen if c in (0, nc - 1) else 0)

        while rest:
            targets = {nd: gi for gi, g in enumerate(rest) for nd in g}
            dist, prev, pq = {}, {}, []
            for nd in tree:
                st = (0, nd, 0)
                dist[st] = 0.0
                heapq.heappush(pq, (0.0, rng.random(), st))
            found = None
            while pq:
                d, _, st = heapq.heappop(pq)
                if d > dist.get(st, 1e18):
                    continue
                lay, nd, flag = st
                if lay == 0 and nd in targets and nd not in tree:
                    found = st
                    break
                c, t = nd
                nb = []
                if lay == 0:
                    for dc, dt in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                        nn = (c + dc, t + dt)
                        if prob.li_ok(net, nn, {}):
                            nb.append(((0, nn, 0), li_cost(nn) + (0.3 if dt else 0)))
                    via_li = prev.get(st) is not None and prev[st][0] == 0 and prev[st][1] != nd
                    can_up = flag == 0 and (via_li or fixed_mc(nd) or (nd in tree and nd not in prob.nomcon))
                    if can_up and not prob.thin and any((c, t + e) in run for run in r["m1"] for e in (-1, 1)):
                        can_up = False
                    if can_up and 1 <= t <= 6 and prob.m1_allowed(net, nd):
                        nb.append(((1, nd, 0), mc_cost_at(nd) + m1_cost_at(nd)))
                else:
                    for dc, dt in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                        nn = (c + dc, t + dt)
                        if not (0 <= nn[0] < nc and 1 <= nn[1] <= 6):
                            continue
                        if any(nn in run for run in r["m1"]) or not prob.m1_allowed(net, nn):
                            continue
                        if not prob.thin and dt == 0 and any((nn[0], nn[1] + e) in run for run in r["m1"] for e in (-1, 1)):
                            continue    # would sit beside the net's own earlier jumper without joining it
                        nb.append(((1, nn, 0), m1_cost * (1.0 if dt == 0 else 1.8) + m1_cost_at(nn)))
                    if prob.li_ok(net, nd, {}):
                        bare = not (fixed_mc(nd) or nd in tree and nd not in prob.nomcon)
                        if bare and nd in targets:
                            pass        # a target is entered through its own li
                        nb.append(((0, nd, 1 if bare else 0), mc_cost_at(nd) + li_cost(nd)))
                for s2, cost in nb:
                    if s2[0] == 0 and s2[2] == 1 and s2[1] in targets and s2[1] in prob.nomcon:
                        continue
                    nd2 = d + cost
                    if nd2 < dist.get(s2, 1e18):
                        dist[s2] = nd2
                        prev[s2] = st
                        heapq.heappush(pq, (nd2, rng.random(), s2))
            if found is None:
                return None
            path = [found]
            while path[-1] in prev:
                path.append(prev[path[-1]])
            path.reverse()
            run = None
            for a, b in zip(path, path[1:]):
                if a[0] == 0 and b[0] == 0:
                    r["li"].add(frozenset((a[1], b[1])))
                    r["lin"].update((a[1], b[1]))
                elif a[0] == 0 and b[0] == 1:
                    r["mcon"].add(a[1])
                    run = [a[1]]
                elif a[0] == 1 and b[0] == 1:
                    run.append(b[1])
                else:
                    r["mcon"].add(b[1])
                    r["m1"].append(run)
                    run = None
            for st in path:
                if st[0] == 0:
                    tree.add(st[1])
            gi = targets[found[1]]
            tree.update(rest[gi])
            del rest[gi]
        return r

    for it in range(iters):
        rng.shuffle(order)
        for net in order:
            r = route_net(net)
            if r is None:
                return None
            sol[net] = r
        # conflicts
        li_u, m1_u, mc_u = usage(None)
        bad = []
        for nd, k in li_u.items():
            if k > 1:
                bad.append(("li", nd))
        owner = {}
        for n, r in sol.items():
            for run in r["m1"]:
                for nd in run:
                    owner.setdefault(nd, set()).add(n)
        for nd, ns in owner.items():
            if len(ns) > 1:
                bad.append(("m1", nd))
            for dt in (() if prob.thin else (-1, 1)):
                o = owner.get((nd[0], nd[1] + dt), set())
                if o and (o != ns or len(ns) > 1):
                    bad.append(("m1", nd))
                elif o == ns and len(ns) == 1:
                    n = next(iter(ns))
                    joined = any(nd in run and (nd[0], nd[1] + dt) in run and
                                 abs(run.index(nd) - run.index((nd[0], nd[1] + dt))) == 1 for run in sol[n]["m1"])
                    if not joined:
                        bad.append(("m1", nd))
        mcs = {}
        for n, r in sol.items():
            for nd in r["mcon"]:
                mcs[nd] = mcs.get(nd, 0) + 1
        for nd, k in mcs.items():
            if k > 1 or (nd[0], nd[1] + 1) in mcs:
                bad.append(("mc", nd))
        # li of a net placed on a fixed shape or blocked node of another net is excluded by li_ok
        if not bad:
            li_edges = {n: r["li"] for n, r in sol.items() if r["li"]}
            m1_paths = {n: r["m1"] for n, r in sol.items() if r["m1"]}
            li_used = {nd: n for n, r in sol.items() for nd in r["lin"]}
            m1_used = {nd: n for n, r in sol.items() for run in r["m1"] for nd in run}
            return li_edges, m1_paths, li_used, m1_used
        for b in bad:
            hist[b] = hist.get(b, 0) + 0.6
        pres = min(pres * 1.3, 1e3)
    return None


if __name__ == "__main__":
    main()
