"""Behavioural Verilog models of the cells (kit style: power pins only under `ifdef USE_POWER_PINS)."""
import itertools

from .cellspec import POWER, evaluate

SUPPLY = {"VPWR": "supply1", "VPB": "supply1", "VGND": "supply0", "VNB": "supply0"}


def arcs(cell):
    """(input, output) pairs where the output depends on the input (found from the truth table)."""
    ins, out = list(cell.inputs), []
    vecs = [dict(zip(ins, bits)) for bits in itertools.product((0, 1), repeat=len(ins))]
    for o in cell.function:
        for i in ins:
            if any(evaluate(cell, v)[o] != evaluate(cell, dict(v, **{i: 1 - v[i]}))[o] for v in vecs):
                out.append((i, o))
    return out


def _expr(e):
    if isinstance(e, int):
        return "1'b1" if e & 1 else "1'b0"
    return e


def module_text(cell):
    sig = [p for p in cell.ports if p not in POWER]
    pwr = [p for p in cell.ports if p in POWER]
    decl = {p: ("input " if p in cell.inputs else "output") for p in sig}
    L = [f"module {cell.full} ("]
    for k, p in enumerate(sig):
        L.append(f"    {decl[p]} wire {p}" + ("," if k < len(sig) - 1 else ""))
    L.append("`ifdef USE_POWER_PINS")
    for k, p in enumerate(pwr):
        lead = "," if (k > 0 or sig) else " "
        L.append(f"  {lead} inout  wire {p}")
    L.append("`endif")
    L.append(");")
    L.append("`ifndef USE_POWER_PINS")
    for p in pwr:
        L.append(f"    {SUPPLY[p]} {p};")
    L.append("`endif")
    for o, e in cell.function.items():
        L.append(f"    assign {o} = {_expr(e)};")
    a = arcs(cell)
    if a:
        L.append("    // placeholder delays: no characterization yet")
        L.append("    specify")
        for i, o in a:
            L.append(f"        ({i} => {o}) = (0.0, 0.0);")
        L.append("    endspecify")
    L.append("endmodule")
    return "\n".join(L)


def verilog_text(cells):
    parts = ["// goslice behavioural models (generated)", "`timescale 1ns / 1ps", "`default_nettype none", ""]
    for c in sorted(cells, key=lambda c: c.name):
        parts += [module_text(c), ""]
    parts += ["`default_nettype wire", ""]
    return "\n".join(parts)


def write_verilog(cells, path):
    with open(path, "w", newline="\n") as fh:
        fh.write(verilog_text(cells))
    return path
