"""Layout generator: a cell's circuit + stick placement -> gdstk cell, every dimension from the rule table.

Row template (shared by all cells, abuts sky130_fd_sc_hd):
  met1 rails VGND/VPWR on the cell's bottom/top edge, li1 rails under them with mcons on the li1 x-tracks;
  nwell, nsdm, psdm and npc bands at the kit's heights; lvtn over the whole cell when it holds LVT devices;
  areaid.standardc and prBoundary over the cell.
Device rows:
  nMOS diffusion from the kit's bottom diffusion line upward; pMOS diffusion from the nwell overlap line upward,
  its top kept lvtn.9 away from a kit hvt pFET gate in a mirrored row above.
  Poly contacts sit in the npc band (the 'gate row'); li1 routes run on the kit li1 track grid.
"""
from dataclasses import dataclass, field

import gdstk

from . import GosliceError
from .tech import R, L, snap, DEVICES


N_TRACK, GATE_TRACK, P_TRACK = 1, 3, 5      # li1 tracks of the n region, the gate row, the p region


@dataclass
class Geo:
    """Derived row geometry (all from the rule table)."""
    H: float = field(default_factory=lambda: R("site.height"))
    site: float = field(default_factory=lambda: R("site.width"))

    def x(self, col):
        return round(R("li1.offset.x") + R("li1.pitch.x") * col, 4)

    def y(self, track):
        return round(R("li1.offset.y") + R("li1.pitch.y") * track, 4)

    @property
    def rail_li(self):          # half height of the li1 rail
        return -R("rail.li1.y0")

    @property
    def pc(self):               # poly-contact licon y range: inside npc by licon.15
        y0 = snap(R("npc.y0") + R("licon.15"))
        return y0, snap(y0 + R("licon.1"))

    @property
    def ndiff(self):            # (y0, max y1)
        y0 = max(R("kit.ndiff.y0"), self.lvtn_inset + R("lvtn.4b"))
        return snap(y0), snap(self.pc[0] - R("licon.14"), up=False)

    @property
    def pdiff(self):            # (y0, max y1 for LVT pFETs)
        y0 = snap(max(R("nwell.y0") + R("diff/tap.8"), self.pc[1] + R("licon.9")))
        kit_gate_gap = self.H - R("kit.pdiff.y1")
        return y0, snap(min(self.H - (R("lvtn.9") - kit_gate_gap), self.hvtp_y0 - R("lvtn.4b")), up=False)

    @property
    def hvtp_y0(self):          # bottom of the hvtp strip along the VPWR edge
        return snap(self.H - R("hvtp.1"), up=False)

    @property
    def lvtn_inset(self):
        """lvtn is kept lvtn.2/2 inside every cell edge but the hvtp strip: two cells' lvtn never touch,
        whatever the neighbour above, below or beside (a touch at a corner or a partial overlap fails
        lvtn.1a/lvtn.2 in the kit deck)."""
        return snap(R("lvtn.2") / 2)

    def licon_stack(self, y0, y1, kind):
        """y ranges of diffusion licons in a diffusion y0..y1, kept li.3 clear of the li1 rail."""
        lc, s = R("licon.1"), R("licon.2")
        lo = y0 + R("licon.5a")
        hi = y1 - R("licon.5a")
        rail_clear = self.rail_li + R("li.3") + R("li.5")
        if kind == "n":
            lo = max(lo, rail_clear)
        else:
            hi = min(hi, self.H - rail_clear)
        n = int((hi - lo + s) / (lc + s) + 1e-6)
        if n < 1:
            raise GosliceError(f"diffusion {y0}..{y1} too narrow for a contact")
        span = n * lc + (n - 1) * s
        start = snap(lo + (hi - lo - span) / 2, up=False)
        if kind == "n":
            start = snap(lo)
        return [(round(start + i * (lc + s), 4), round(start + i * (lc + s) + lc, 4)) for i in range(n)]


class Builder:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.shapes = []        # (layer-name, net or None, (x0, y0, x1, y1)) for LEF and checks

    def rect(self, lay, x0, y0, x1, y1, net=None):
        x0, y0, x1, y1 = (round(v, 4) for v in (x0, y0, x1, y1))
        ld = L(lay)
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=ld[0], datatype=ld[1]))
        self.shapes.append((lay, net, (x0, y0, x1, y1)))

    def label(self, lay, text, x, y):
        ld = L(lay)
        self.cell.add(gdstk.Label(text, (x, y), layer=ld[0], texttype=ld[1]))


def _orient(cell, row):
    """Devices of a row per gate slot, oriented so neighbours share diffusion. Returns list of slots:
    None or (fet, left_net, right_net)."""
    toks = cell.place.get(row, "").split()
    fets = {f.name: f for f in cell.fets}
    slots = []
    for t in toks:
        if t == ".":
            slots.append(None)
            continue
        flip = t.endswith("'")
        t = t.rstrip("'")
        if t not in fets:
            raise GosliceError(f"cell {cell.name}: PLACE names unknown device {t}")
        f = fets[t]
        if f.kind != row:
            raise GosliceError(f"cell {cell.name}: device {t} is not a {row}MOS")
        prev = slots[-1] if slots else None
        if prev is None:
            slots.append((f, f.d, f.s) if flip else (f, f.s, f.d))
        elif prev[2] in (f.s, f.d):
            slots.append((f, prev[2], f.d if prev[2] == f.s else f.s))
        elif prev[1] in (f.s, f.d) and (len(slots) < 2 or slots[-2] is None):
            slots[-1] = (prev[0], prev[2], prev[1])          # flip the first device of the run
            slots.append((f, prev[1], f.d if prev[1] == f.s else f.s))
        else:
            raise GosliceError(f"cell {cell.name}: {prev[0].name} and {t} share no diffusion net; put '.' between")
    placed = sorted(s[0].name for s in slots if s)
    want = sorted(f.name for f in cell.fets if f.kind == row)
    if placed != want:
        raise GosliceError(f"cell {cell.name}: PLACE {row} row has {placed}, circuit has {want}")
    return slots


def _sd_nodes(slots):
    """{sd_col: net} for one row."""
    nodes = {}
    for i, s in enumerate(slots):
        if s:
            nodes[2 * i] = s[1]
            nodes[2 * i + 2] = s[2]
    return nodes


def build(cell):
    """Generate the layout of a cell. Returns the Builder (gdstk cell + net-annotated shapes). The pin labels are
    written in the order of the cell's ports (its circuit's subckt line: the registry's order, which Verilog and
    Liberty use), so that Magic's extracted subckt lists the ports in that order (Magic numbers ports in the order
    it reads their labels)."""
    b, W = _build(cell)
    order = {p: k for k, p in enumerate(cell.ports)}
    labels = list(b.cell.labels)
    b.cell.remove(*labels)
    b.cell.add(*sorted(labels, key=lambda l: order.get(l.text, len(order))))
    return b, W


def _build(cell):
    g = Geo()
    rows = {r: _orient(cell, r) for r in ("n", "p")}
    nslots = max(len(rows["n"]), len(rows["p"]))
    ncols = 2 * nslots + 1 if nslots else 0
    width_sites = cell.width_sites or ncols
    W = round(width_sites * g.site, 4)
    b = Builder(cell.full)
    H = g.H
    # ---- row template -------------------------------------------------------------------------
    b.rect("areaid_sc", 0, 0, W, H)
    b.rect("prBoundary", 0, 0, W, H)
    b.label("text", cell.name, 0, 0)
    b.rect("nwell", R("nwell.x0"), R("nwell.y0"), W - R("nwell.x0"), R("nwell.y1"), net="VPB")
    for net, yc in (("VGND", 0.0), ("VPWR", H)):
        b.rect("met1", 0, yc + R("rail.met1.y0"), W, yc + R("rail.met1.y1"), net=net)
        b.rect("li1", 0, yc - g.rail_li, W, yc + g.rail_li, net=net)
        for k in range(width_sites):
            xc = g.x(k)
            b.rect("mcon", xc - R("ct.1") / 2, yc - R("ct.1") / 2, xc + R("ct.1") / 2, yc + R("ct.1") / 2, net=net)
        x0 = g.x(0)
        p = R("ct.1") / 2
        b.rect("met1_pin", x0 - p, yc - p, x0 + p, yc + p, net=net)
        b.label("met1_label", net, x0, yc)
    p = R("ct.1") / 2
    b.rect("pwell_pin", g.x(0) - p, -p, g.x(0) + p, p, net="VNB")
    b.label("pwell_label", "VNB", g.x(0), 0)
    b.rect("nwell_pin", g.x(0) - p, H - p, g.x(0) + p, H + p, net="VPB")
    b.label("nwell_label", "VPB", g.x(0), H)
    # kit cells carry hvtp up to the VPWR edge; a full-width hvtp strip at that edge keeps the band
    # continuous along the row, so kit cells diagonal to each other never meet hvtp corner to corner
    b.rect("hvtp", 0, g.hvtp_y0, W, H)
    if not cell.fets:
        return b, W
    b.rect("nsdm", 0, R("nsdm.y0"), W, R("nsdm.y1"))
    b.rect("psdm", 0, R("psdm.y0"), W, R("psdm.y1"))
    b.rect("npc", 0, R("npc.y0"), W, R("npc.y1"))
    if any(DEVICES[f.dev]["lvt"] for f in cell.fets):
        b.rect("lvtn", g.lvtn_inset, g.lvtn_inset, W - g.lvtn_inset, g.hvtp_y0)
    # ---- diffusion, gates, contacts ------------------------------------------------------------
    # contacts of the two outermost columns move inward so that the diffusion keeps half of
    # diff/tap.3 from the cell edge (a neighbour's diffusion may sit as close on its side)
    edge_x = snap(R("diff/tap.3") / 2 + R("licon.5c") + R("licon.1") / 2)
    def xs(col):
        if col == 0:
            return max(g.x(0), edge_x)
        if col == ncols - 1:
            return min(g.x(col), round(W - edge_x, 4))
        return g.x(col)
    lc, half = R("licon.1"), R("licon.1") / 2
    pc0, pc1 = g.pc
    gate_nets, sd = {}, {}
    net_count = {}
    for r, slots in rows.items():
        for col, net in _sd_nodes(slots).items():
            sd[(r, col)] = net
            net_count[net] = net_count.get(net, 0) + 1
        for i, s in enumerate(slots):
            if s:
                col = 2 * i + 1
                if gate_nets.setdefault(col, s[0].g) != s[0].g:
                    raise GosliceError(f"cell {cell.name}: gate column {col} has two gate nets")
    used_elsewhere = set(gate_nets.values()) | set(cell.pins) | set(cell.routes) | {"VGND", "VPWR"}
    diff_y = {}
    for r, slots in rows.items():
        wmax = {s[0].w for s in slots if s}
        if len(wmax) > 1:
            raise GosliceError(f"cell {cell.name}: {r} devices of one row must share a width")
        if not wmax:
            continue
        w = wmax.pop()
        y0, ymax = g.ndiff if r == "n" else g.pdiff
        y1 = snap(y0 + w)
        if y1 > ymax + 1e-9 or w < R("diff/tap.2"):
            raise GosliceError(f"cell {cell.name}: {r} width {w} outside {R('diff/tap.2')}..{round(ymax - y0, 3)}")
        diff_y[r] = (y0, y1)
        # diffusion runs
        i = 0
        while i < len(slots):
            if slots[i] is None:
                i += 1
                continue
            j = i
            while j + 1 < len(slots) and slots[j + 1] is not None:
                j += 1
            enc = half + R("licon.5c")
            b.rect("diff", xs(2 * i) - enc, y0, xs(2 * j + 2) + enc, y1)
            i = j + 1
        for i, s in enumerate(slots):
            if not s:
                continue
            f, xc = s[0], g.x(2 * i + 1)
            gap = g.site - f.l / 2 - half
            if gap < R("licon.11") or gap + lc + R("licon.5c") < R("poly.7"):
                raise GosliceError(f"cell {cell.name}: L={f.l} too long for the column pitch")
            if (f.kind == "p" and f.l < R("poly.1b")) or f.l < R("poly.1a"):
                raise GosliceError(f"cell {cell.name}: {f.name} L={f.l} below the minimum")
            if r == "n":
                b.rect("poly", xc - f.l / 2, y0 - R("poly.8"), xc + f.l / 2, pc0, net=f.g)
            else:
                b.rect("poly", xc - f.l / 2, pc1, xc + f.l / 2, y1 + R("poly.8"), net=f.g)
        # source/drain contacts and straps
        stack = g.licon_stack(y0, y1, r)
        for (rr, col), net in sd.items():
            if rr != r:
                continue
            if net_count[net] == 1 and net not in used_elsewhere:
                continue                                   # internal series node: left uncontacted
            xc = xs(col)
            for a, c in stack:
                b.rect("licon1", xc - half, a, xc + half, c)
            sy0, sy1 = stack[0][0] - R("li.5"), stack[-1][1] + R("li.5")
            # straps always cover their region's routing track (1 in n, 5 in p) so a route or an mcon
            # placed there lands on them whatever the device width
            if r == "n":
                sy0 = min(sy0, g.y(N_TRACK) - R("li.1") / 2)
            else:
                sy1 = max(sy1, g.y(P_TRACK) + R("li.1") / 2)
            if net == "VGND" and r == "n":
                sy0 = 0
            if net == "VPWR" and r == "p":
                sy1 = H
            b.rect("li1", xc - R("li.1") / 2, sy0, xc + R("li.1") / 2, sy1, net=net)
    # poly contacts (gate row) and bars
    barred = {}                     # gate column -> the column of its bar that holds the contact
    for cc, other in cell.bars:
        for c in range(min(cc, other), max(cc, other) + 1, 2):
            barred[c] = cc
    pad_w = max(lc + 2 * R("licon.8"), R("poly.1a"))
    for col, net in gate_nets.items():
        xc = g.x(col)
        if barred.get(col, col) != col:
            continue
        ls = [s[0].l for r in rows for i, s in enumerate(rows[r]) if s and 2 * i + 1 == col]
        pw = max([pad_w] + ls)
        b.rect("poly", xc - pw / 2, pc0 - R("licon.8a"), xc + pw / 2, pc1 + R("licon.8a"), net=net)
        b.rect("licon1", xc - half, pc0, xc + half, pc1)
        li_h = max(lc + 2 * R("li.5"), R("li.6") / R("li.1"))
        ym = (pc0 + pc1) / 2
        b.rect("li1", xc - R("li.1") / 2, snap(ym - li_h / 2, up=False), xc + R("li.1") / 2, snap(ym + li_h / 2), net=net)
    for cc, other in cell.bars:
        c0, c1 = sorted((cc, other))
        if gate_nets.get(c0) != gate_nets.get(c1):
            raise GosliceError(f"cell {cell.name}: bar {c0}..{c1} joins different gate nets")
        b.rect("poly", g.x(c0), pc0 - R("licon.8a"), g.x(c1), pc1 + R("licon.8a"), net=gate_nets[c0])
        for c in range(c0, c1 + 1, 2):      # pad-height poly at each barred gate
            b.rect("poly", g.x(c) - pad_w / 2, pc0 - R("licon.8a"), g.x(c) + pad_w / 2, pc1 + R("licon.8a"), net=gate_nets[c0])
    # ---- routes -----------------------------------------------------------------------------
    # THIN_MET1 (cell option): met1 jumpers are drawn at the minimum met1 width with an mcon landing pad
    # (m1.5 x m1.4 enclosure) at each end, so jumpers may run on adjacent y-tracks; only their mcons
    # need one free track between them (ct.2)
    thin = getattr(cell.module, "THIN_MET1", False)
    for net, paths in cell.routes.items():
        for path in paths:
            lay = "li1"
            if path and path[0] == "met1":
                lay, path = "met1", path[1:]
            w = R("li.1") if lay == "li1" else R("m1.1") if thin else R("ct.1") + 2 * R("m1.4")
            ext = w / 2 if lay == "li1" or thin else R("ct.1") / 2 + R("m1.5")
            for (c0, t0), (c1, t1) in zip(path, path[1:]):
                xa, xb = sorted((xs(c0), xs(c1)))
                ya, yb = sorted((g.y(t0), g.y(t1)))
                if xa == xb:
                    b.rect(lay, xa - w / 2, ya - ext, xa + w / 2, yb + ext, net=net)
                else:
                    b.rect(lay, xa - ext, ya - w / 2, xb + ext, ya + w / 2, net=net)
            if lay == "met1":
                for c, t in (path[0], path[-1]):
                    xc, yc = xs(c), g.y(t)
                    b.rect("mcon", xc - R("ct.1") / 2, yc - R("ct.1") / 2, xc + R("ct.1") / 2, yc + R("ct.1") / 2, net=net)
                    if thin:
                        px, py = R("ct.1") / 2 + R("m1.5"), R("ct.1") / 2 + R("m1.4")
                        b.rect("met1", xc - px, yc - py, xc + px, yc + py, net=net)
    # ---- pins -------------------------------------------------------------------------------
    for pin, (c, t) in cell.pins.items():
        xc, yc = xs(c), g.y(t)          # marker on the li1 it labels; that li1 covers the track point
        b.rect("li1_pin", xc - half, yc - half, xc + half, yc + half, net=pin)
        b.label("li1_label", pin, xc, yc)
    for net, (c, t) in getattr(cell.module, "PROBES", {}).items():
        b.label("li1", net, xs(c), g.y(t))    # text on li1 drawing: names an internal node (no pin, no LEF label)
    return b, W


def library(cells, name="goslice"):
    lib = gdstk.Library(name, unit=1e-6, precision=1e-9)
    out = {}
    for c in cells:
        b, W = build(c)
        lib.add(b.cell)
        out[c.name] = (b, W)
    return lib, out
