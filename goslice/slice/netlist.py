"""Structural netlist of the 8-bit adder slice (rtl/slice8.v) from the library's cells.

Every row i (bit i) holds the SAME cell sequence (ROW_CELLS):
    [sdff A_i] [sdff B_i] xor2 (p) nand2+inv (g) aoi21+inv (G_j = g | p&G_(j-1))
    nand2+inv (P_j = p & P_(j-1)) aoi21+inv (c_(i+1) = G_j | P_j&cg) xor2 (s = p ^ c_i) [sdff_eq S_i]
Rows with j = i % 4 == 0 take G_(j-1) = LO and P_(j-1) = HI from a conb_1 in that row, so the cell sequence
stays the same in all rows. cg = c0 (registered CI) for rows 0..3 and c4 (row 3's carry out) for rows 4..7.
Extra cells (EXTRA): conb_1 in rows 0 and 4; in the full slice the carry-in flop in row 0 and the carry-out
flop plus two inv_1 driving SO (so CO and SO are separate ports, as in the RTL) in row 7.

Row styles: "cells" is the row above; "nand" builds the same logic from nand2_1/inv_1 only (p and s as four-nand
XORs, G_j = nand(!g, nand(p, G_(j-1))), P_j = inv(nand(p, P_(j-1))), c_(i+1) = nand(!G_j, nand(P_j, cg))), for
when the router cannot reach some pins of xor2_1/aoi21_1 (goslice/slice/access.py; flow.py chooses).

Two variants:
  full=True   flops in (flop cell names are parameters); ports CLK SE SI A[7:0] B[7:0] CI S[7:0] CO SO;
              scan chain SI -> ci -> a0 -> b0 -> s0 -> a1 ... -> s7 -> co -> SO (rtl/slice8.v order)
  full=False  combinational core: flops removed; AQ[7:0] BQ[7:0] CIQ inputs, SD[7:0] C8 outputs
Outputs: Verilog structural netlist (write_verilog) and a SPICE reference for LVS built from the cells'
hand-written CIRCUITs (write_spice_reference) -- never from the layout.
"""
from dataclasses import dataclass, field
from pathlib import Path

from .. import LIB, GosliceError
from .. import cellspec
from ..cellspec import POWER

N = 8
FLOP = "sdff_1"            # scan flop: D SI SE CLK Q
FLOP_EQ = "sdff_eq_1"      # its equalized twin (output flop)
FLOP_PINS = {"D": "D", "SI": "SI", "SE": "SE", "CLK": "CLK", "Q": "Q"}


def have_flops(flop=FLOP, flop_eq=FLOP_EQ):
    names = cellspec.all_cells()
    return flop in names and flop_eq in names


@dataclass
class Inst:
    name: str
    cell: str            # short cell name (inv_1)
    conn: dict           # pin -> net (signal pins only; power is implicit)
    row: int
    extra: bool = False  # not part of the per-row sequence

    @property
    def full(self):
        return f"{LIB}__{self.cell}"


@dataclass
class Netlist:
    top: str
    full: bool
    inputs: list               # port names (scalar bits, e.g. "A[3]")
    outputs: list
    insts: list = field(default_factory=list)

    def row(self, i, extra=None):
        return [x for x in self.insts if x.row == i and (extra is None or x.extra == extra)]

    def cells(self):
        return sorted({x.cell for x in self.insts})


def _bus(name, i):
    return f"{name}[{i}]"


def _xor_nand(add, pre, a, b, y, row, nand_ab=None):
    """y = a ^ b from four nand2_1."""
    n1 = nand_ab or f"{pre}_n1"
    add(pre + "1", "nand2_1", {"A": a, "B": b, "Y": n1}, row)
    add(pre + "2", "nand2_1", {"A": a, "B": n1, "Y": f"{pre}_n2"}, row)
    add(pre + "3", "nand2_1", {"A": b, "B": n1, "Y": f"{pre}_n3"}, row)
    add(pre + "4", "nand2_1", {"A": f"{pre}_n2", "B": f"{pre}_n3", "Y": y}, row)


def build(full=None, flop=FLOP, flop_eq=FLOP_EQ, pins=FLOP_PINS, style="cells"):
    """The slice netlist. full=None: full slice if the flop cells exist, else the combinational core."""
    if full is None:
        full = have_flops(flop, flop_eq)
    if style not in ("cells", "nand"):
        raise GosliceError(f"unknown slice style {style!r}")
    if full and not have_flops(flop, flop_eq):
        raise GosliceError(f"flop cells {flop}/{flop_eq} are not in goslice/cells yet")
    insts = []

    def add(name, cell, conn, row, extra=False):
        insts.append(Inst(name, cell, conn, row, extra))

    if full:
        top = "slice8"
        ins = ["CLK", "SE", "SI"] + [_bus("A", i) for i in range(N)] + [_bus("B", i) for i in range(N)] + ["CI"]
        outs = [_bus("S", i) for i in range(N)] + ["CO", "SO"]
        aq = [f"a_q{i}" for i in range(N)]
        bq = [f"b_q{i}" for i in range(N)]
        c0 = "ci_q"
        sd = [f"s_d{i}" for i in range(N)]
        c8 = "c8"
        sq = [_bus("S", i) for i in range(N)]
        # scan chain: the net feeding each flop's SI
        si_a = ["ci_q"] + [sq[i - 1] for i in range(1, N)]
    else:
        top = "slice8_core"
        ins = [_bus("AQ", i) for i in range(N)] + [_bus("BQ", i) for i in range(N)] + ["CIQ"]
        outs = [_bus("SD", i) for i in range(N)] + ["C8"]
        aq = [_bus("AQ", i) for i in range(N)]
        bq = [_bus("BQ", i) for i in range(N)]
        c0 = "CIQ"
        sd = [_bus("SD", i) for i in range(N)]
        c8 = "C8"

    def flopc(d, si, q):
        return {pins["D"]: d, pins["SI"]: si, pins["SE"]: "SE", pins["CLK"]: "CLK", pins["Q"]: q}

    c = [c0] + [f"c{i}" for i in range(1, N)] + [c8]
    for i in range(N):
        j = i % 4
        r = f"r{i}_"
        if full:
            add(r + "fa", flop, flopc(_bus("A", i), si_a[i], aq[i]), i)
            add(r + "fb", flop, flopc(_bus("B", i), aq[i], bq[i]), i)
        p, g = f"p{i}", f"g{i}"
        Gp = f"lo{i - j}" if j == 0 else f"gg{i - 1}"
        Pp = f"hi{i - j}" if j == 0 else f"gp{i - 1}"
        cg = c[(i // 4) * 4]
        if style == "cells":
            add(r + "xp", "xor2_1", {"A": aq[i], "B": bq[i], "X": p}, i)
            add(r + "ng", "nand2_1", {"A": aq[i], "B": bq[i], "Y": f"gn{i}"}, i)
            add(r + "ig", "inv_1", {"A": f"gn{i}", "Y": g}, i)
            add(r + "aG", "aoi21_1", {"A1": p, "A2": Gp, "B1": g, "Y": f"ggn{i}"}, i)
            add(r + "iG", "inv_1", {"A": f"ggn{i}", "Y": f"gg{i}"}, i)
            add(r + "nP", "nand2_1", {"A": p, "B": Pp, "Y": f"gpn{i}"}, i)
            add(r + "iP", "inv_1", {"A": f"gpn{i}", "Y": f"gp{i}"}, i)
            add(r + "aC", "aoi21_1", {"A1": f"gp{i}", "A2": cg, "B1": f"gg{i}", "Y": f"cn{i + 1}"}, i)
            add(r + "iC", "inv_1", {"A": f"cn{i + 1}", "Y": c[i + 1]}, i)
            add(r + "xs", "xor2_1", {"A": p, "B": c[i], "X": sd[i]}, i)
        else:       # "nand": the same logic from nand2_1/inv_1 only (pins every router can reach)
            _xor_nand(add, r + "xp", aq[i], bq[i], p, i, nand_ab=f"gn{i}")
            add(r + "nG", "nand2_1", {"A": p, "B": Gp, "Y": f"pGn{i}"}, i)         # !(p & G_(j-1))
            add(r + "oG", "nand2_1", {"A": f"gn{i}", "B": f"pGn{i}", "Y": f"gg{i}"}, i)   # G_j
            add(r + "nP", "nand2_1", {"A": p, "B": Pp, "Y": f"gpn{i}"}, i)
            add(r + "iP", "inv_1", {"A": f"gpn{i}", "Y": f"gp{i}"}, i)           # P_j
            add(r + "iG", "inv_1", {"A": f"gg{i}", "Y": f"ggn{i}"}, i)            # !G_j
            add(r + "nC", "nand2_1", {"A": f"gp{i}", "B": cg, "Y": f"pcn{i}"}, i)  # !(P_j & cg)
            add(r + "oC", "nand2_1", {"A": f"ggn{i}", "B": f"pcn{i}", "Y": c[i + 1]}, i)  # c_(i+1)
            _xor_nand(add, r + "xs", p, c[i], sd[i], i)
        if full:
            add(r + "fs", flop_eq, flopc(sd[i], bq[i], sq[i]), i)
        if j == 0:
            add(r + "tie", "conb_1", {"HI": f"hi{i}", "LO": f"lo{i}"}, i, extra=True)
    if full:
        add("r0_fci", flop, flopc("CI", "SI", "ci_q"), 0, extra=True)
        add("r7_fco", flop, flopc(c8, sq[N - 1], "CO"), N - 1, extra=True)
        add("r7_so1", "inv_1", {"A": "CO", "Y": "so_n"}, N - 1, extra=True)    # SO buffer (buf_2's A pin is
        add("r7_so2", "inv_1", {"A": "so_n", "Y": "SO"}, N - 1, extra=True)    # not router-reachable)
    nl = Netlist(top, full, ins, outs, insts)
    check(nl)
    return nl


def check(nl):
    """Every instance pin exists and is connected; every net has exactly one driver."""
    drivers = {p: "port" for p in nl.inputs}
    loads = {}
    for x in nl.insts:
        cell = cellspec.get(x.cell)
        sig = [p for p in cell.ports if p not in POWER]
        if set(sig) != set(x.conn):
            raise GosliceError(f"{x.name} ({x.cell}): pins {sorted(x.conn)} != {sorted(sig)}")
        for p, n in x.conn.items():
            if p in cell.outputs:
                if n in drivers:
                    raise GosliceError(f"net {n} driven twice ({drivers[n]}, {x.name})")
                drivers[n] = x.name
            else:
                loads.setdefault(n, []).append(x.name)
    for n in loads:
        if n not in drivers:
            raise GosliceError(f"net {n} has no driver")
    for o in nl.outputs:
        if o not in drivers:
            raise GosliceError(f"output {o} has no driver")


def _vname(n):
    """Verilog identifier for a net: bus bits stay bus bits; other names are plain."""
    return n


def _port_decl(ports):
    """Group bus bits into [msb:0] declarations, keep order of first appearance."""
    out, seen = [], set()
    for p in ports:
        base = p.split("[")[0]
        if base in seen:
            continue
        seen.add(base)
        bits = [q for q in ports if q.split("[")[0] == base and "[" in q]
        out.append((base, len(bits)))
    return out


def verilog_text(nl):
    ports = [b for b, _ in _port_decl(nl.inputs + nl.outputs)]
    L = [f"// {nl.top}: structural netlist of the goslice 8-bit adder slice (generated by goslice/slice/netlist.py)",
         f"module {nl.top} ({', '.join(ports)});"]
    for d, plist in (("input", nl.inputs), ("output", nl.outputs)):
        for b, w in _port_decl(plist):
            L.append(f"  {d} {'[%d:0] ' % (w - 1) if w else ''}{b};")
    portbits = set(nl.inputs + nl.outputs)
    wires = sorted({n for x in nl.insts for n in x.conn.values() if n not in portbits})
    for w in wires:
        L.append(f"  wire {w};")
    for x in nl.insts:
        conn = ", ".join(f".{p}({_vname(n)})" for p, n in x.conn.items())
        L.append(f"  {x.full} {x.name} ({conn});")
    L.append("endmodule")
    return "\n".join(L) + "\n"


def spice_cells(names):
    """Hand-written CIRCUITs of our cells (the LVS references of the cells)."""
    return "\n".join(cellspec.get(n).circuit.strip() for n in names) + "\n"


def top_ports(nl):
    """The slice's ports in the order its SPICE reference lists them (the RTL's order, rtl/slice8.v, bus bits from 0
    up), then the supplies: what a user who instantiates the slice by position relies on."""
    return nl.inputs + nl.outputs + ["VGND", "VPWR"]


def spice_text(nl, extra_cells=()):
    """SPICE reference of the slice: .subckt <top> <ports> VGND VPWR with X calls of our cells' CIRCUITs
    (bus bits keep their names, e.g. A[3]). extra_cells: more cells to include (fill cells)."""
    names = sorted(set(nl.cells()) | set(extra_cells))
    ports = top_ports(nl)
    L = [f"* {nl.top}: reference netlist from the cells' hand-written CIRCUITs (goslice/slice/netlist.py)",
         spice_cells(names), f".subckt {nl.top} {' '.join(ports)}"]
    for x in nl.insts:
        cell = cellspec.get(x.cell)
        pw = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}
        L.append(f"X{x.name} " + " ".join(x.conn[p] if p in x.conn else pw[p] for p in cell.ports) + f" {x.full}")
    L.append(".ends")
    return "\n".join(L) + "\n"


def write(nl, outdir):
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    v = outdir / f"{nl.top}_struct.v"
    v.write_text(verilog_text(nl))
    s = outdir / f"{nl.top}_ref.spice"
    s.write_text(spice_text(nl, extra_cells=("fill_1", "fill_2")))
    return v, s
