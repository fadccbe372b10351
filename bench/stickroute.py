#!/usr/bin/env python3
"""Development aid: stick placement search and a grid maze router for goslice cells.

Reads a cell's CIRCUIT, searches device orders for the two rows (the fewest gate slots first), routes every
net on the generator's grid (li1 on the x-tracks (columns) and y-tracks 1..6, met1 jumpers with an mcon at each
end) and prints PLACE / ROUTES / PINS to paste into the cell file. The routing model follows goslice.layout:
  n S/D strap of a contacted column c: li1 at (c,1), nothing of another net at (c,2);
  p S/D strap: li1 at (c,4),(c,5) (mcon only at (c,5)), nothing of another net at (c,6);
  gate pad of gate column c: li1 at (c,3), nothing of another net at (c,2),(c,4);
  met1: no two nets on vertically adjacent grid points; mcons never on vertically adjacent points.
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
TRACKS = range(1, 7)


# ------------------------------------------------------------------ placement
def placements(cell, nslots, limit, rng):
    """Random-order DFS over slot sequences with exactly nslots slots. Yields lists of
    (gate, (fet, left, right) or None, (fet, left, right) or None)."""
    fn = [f for f in cell.fets if f.kind == "n"]
    fp = [f for f in cell.fets if f.kind == "p"]
    out = []

    def opts(rem, last):
        o = []
        for f in rem:
            if last is None:
                o.append((f, f.s, f.d))
                o.append((f, f.d, f.s))
            elif last in (f.s, f.d):
                o.append((f, last, f.d if last == f.s else f.s))
        rng.shuffle(o)
        return o

    def dfs(i, rn, rp, ln, lp, acc):
        if len(out) >= limit:
            return
        if not rn and not rp:
            if i == nslots:
                out.append(list(acc))
            return
        if i + max(len(rn), len(rp)) > nslots:
            return
        on = opts(rn, ln) + [None]
        op = opts(rp, lp) + [None]
        combos = []
        for a in on:
            for b in op:
                if a is None and b is None:
                    continue
                if a and b and a[0].g != b[0].g:
                    continue
                combos.append((a, b))
        rng.shuffle(combos)
        # prefer filling both rows
        combos.sort(key=lambda ab: (ab[0] is None) + (ab[1] is None))
        for a, b in combos:
            g = (a or b)[0].g
            dfs(i + 1, [f for f in rn if not a or f is not a[0]], [f for f in rp if not b or f is not b[0]],
                a[2] if a else None, b[2] if b else None, acc + [(g, a, b)])

    dfs(0, fn, fp, None, None, [])
    return out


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
    rows = {r: _orient(cell, r) for r in ("n", "p")}
    n = max(len(rows["n"]), len(rows["p"]))
    slots = []
    for i in range(n):
        a = rows["n"][i] if i < len(rows["n"]) else None
        b = rows["p"][i] if i < len(rows["p"]) else None
        slots.append(((a or b)[0].g, a, b))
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
            gates[2 * i + 1] = g
            for r, d in (("n", a), ("p", b)):
                if d:
                    for c, net in ((2 * i, d[1]), (2 * i + 2, d[2])):
                        if (r, c) not in sd:
                            sd[(r, c)] = net
                            count[net] = count.get(net, 0) + 1
        used = set(gates.values()) | set(self.pins) | set(RAILS)
        self.gates = gates
        # nets that need routing: more than one terminal, or a pin
        self.own = {}       # (c,t) -> net owning li there (fixed shapes)
        self.block = {}     # (c,t) -> net: only that net may put li there
        self.nomcon = set()  # fixed li there but no mcon allowed
        self.terms = {}     # net -> list of terminal groups (lists of li nodes)
        for (r, c), net in sd.items():
            if count[net] == 1 and net not in used:
                continue    # uncontacted internal node (routes never name it)
            if r == "n":
                nodes = [(c, 1)]
                self.block[(c, 2)] = net
            else:
                nodes = [(c, 4), (c, 5)]
                self.block[(c, 6)] = net
                self.nomcon.add((c, 4))
            for nd in nodes:
                self.own[nd] = net
            self.terms.setdefault(net, []).append(nodes)
        for c, g in gates.items():
            self.own[(c, 3)] = g
            self.block[(c, 2)] = g if self.block.get((c, 2), g) == g else "#"
            self.block[(c, 4)] = g if self.block.get((c, 4), g) == g else "#"
            self.terms.setdefault(g, []).append([(c, 3)])
        self.nets = [n for n, t in self.terms.items() if n not in RAILS and (len(t) > 1)]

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
        if nd in m1_used:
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
        r = route(prob, order, rng)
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
    cols = {}
    for i, (g, a, b) in enumerate(slots):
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
    return span + 4 * max(dens)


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
    return "\n".join(L)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cell")
    ap.add_argument("--tries", type=int, default=40)
    ap.add_argument("--placements", type=int, default=3000)
    ap.add_argument("--route", type=int, default=300, help="placements routed (best scores first)")
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--slots", type=int, default=0)
    ap.add_argument("--extra", type=int, default=2, help="slots above the minimum to try")
    ap.add_argument("--place", nargs=2, metavar=("N", "P"))
    a = ap.parse_args()
    rng = random.Random(a.seed)
    cell = cellspec.get(a.cell)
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
        pl = placements(cell, ns, a.placements, rng)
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


if __name__ == "__main__":
    main()
