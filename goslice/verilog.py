"""Behavioural Verilog models of the cells (kit style: power pins only under `ifdef USE_POWER_PINS)."""
import itertools
from functools import lru_cache

from . import LIB, ROOT
from .cellspec import POWER, evaluate

# specify delays come from this Liberty when it exists (typical corner: tt, 25 C, 1.8 V), interpolated at
# SPECIFY_POINT = (input transition ns, output load pF)
SPECIFY_LIB = ROOT / "views" / f"{LIB}__tt_025C_1v80.lib"
SPECIFY_POINT = (0.1, 0.002)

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
    if cell.sequential:
        L += sequential_lines(cell)
    a = arcs(cell)
    lib = lib_delays().get(cell.full, {})
    if a and all(x in lib for x in a):
        L.append(f"    // specify delays (ns) from {SPECIFY_LIB.name} (tt, 25 C, 1.8 V) at input transition "
                 f"{SPECIFY_POINT[0]} ns, load {SPECIFY_POINT[1] * 1000:g} fF")
        L.append("    specify")
        for i, o in a:
            L.append(f"        ({i} => {o}) = ({lib[(i, o)][0]:.3f}, {lib[(i, o)][1]:.3f});")
        L.append("    endspecify")
    elif a:
        L.append("    // placeholder delays: no characterization yet")
        L.append("    specify")
        for i, o in a:
            L.append(f"        ({i} => {o}) = (0.0, 0.0);")
        L.append("    endspecify")
    L.append("endmodule")
    return "\n".join(L)


@lru_cache(None)
def lib_delays(path=SPECIFY_LIB):
    """{cell: {(pin, out): (rise ns, fall ns)}} from the Liberty at SPECIFY_POINT (worst over timing groups)."""
    if not path.exists():
        return {}
    from . import liberty
    out = {}
    for name, c in liberty.cells(liberty.read(path)).items():
        for pin in c.sub("pin"):
            for t in pin.sub("timing"):
                if not t.sub("cell_rise"):          # setup / hold / min pulse width: lib_constraints
                    continue
                key = (t.attrs["related_pin"], pin.args[0])
                r = max(liberty.interp(liberty.table(g), *SPECIFY_POINT) for g in t.sub("cell_rise"))
                f = max(liberty.interp(liberty.table(g), *SPECIFY_POINT) for g in t.sub("cell_fall"))
                old = out.setdefault(name, {}).get(key, (r, f))
                out[name][key] = (max(old[0], r), max(old[1], f))
    return out


@lru_cache(None)
def lib_constraints(path=SPECIFY_LIB):
    """{cell: {data pin: (setup ns, hold ns)}} from the Liberty at SPECIFY_POINT's transition (clock and data),
    the larger of the rise and fall constraints."""
    if not path.exists():
        return {}
    from . import liberty
    out = {}
    s = SPECIFY_POINT[0]
    for name, c in liberty.cells(liberty.read(path)).items():
        for pin in c.sub("pin"):
            for t in pin.sub("timing"):
                kind = t.attrs.get("timing_type")
                if kind not in ("setup_rising", "hold_rising"):
                    continue
                v = max(liberty.interp(liberty.table(g), s, s) for k in ("rise_constraint", "fall_constraint")
                        for g in t.sub(k))
                old = out.setdefault(name, {}).get(pin.args[0], (None, None))
                new = (v, old[1]) if kind == "setup_rising" else (old[0], v)
                out[name][pin.args[0]] = new
    return out


def sequential_lines(cell):
    """Flip-flop body: a register per output updated at the clock's rising edge from the cell's NEXT model,
    and a specify block with the clock-to-output paths and $setup/$hold checks of every data input."""
    import re
    ck = cell.clock
    data = [p for p in cell.inputs if p != ck]
    L = []
    for o in cell.next_state:
        L.append(f"    reg {o}_state;")
    L.append(f"    always @(posedge {ck}) begin")
    for o, e in cell.next_state.items():
        for q in cell.next_state:
            e = re.sub(rf"\b{q}\b", f"{q}_state", e)
        L.append(f"        {o}_state <= {e};")
    L.append("    end")
    for o in cell.next_state:
        L.append(f"    assign {o} = {o}_state;")
    lib = lib_delays().get(cell.full, {})
    cons = lib_constraints().get(cell.full, {})
    if all((ck, o) in lib for o in cell.next_state) and all(d in cons and None not in cons[d] for d in data):
        L.append(f"    // clock-to-output delays and setup/hold limits (ns) from {SPECIFY_LIB.name} (tt, 25 C, 1.8 V) at "
                 f"transition {SPECIFY_POINT[0]} ns, load {SPECIFY_POINT[1] * 1000:g} fF; negative limits as 0")
        dl = {o: lib[(ck, o)] for o in cell.next_state}
        lim = {d: (max(0.0, cons[d][0]), max(0.0, cons[d][1])) for d in data}
    else:
        L.append("    // timing placeholders (not characterized yet): clock-to-output paths, setup/hold checks")
        dl = {o: (0.0, 0.0) for o in cell.next_state}
        lim = None
    L.append("    specify")
    for o in cell.next_state:
        L.append(f"        (posedge {ck} => ({o} : {ck})) = ({dl[o][0]:.3f}, {dl[o][1]:.3f});")
    for d in data:
        L.append(f"        $setup({d}, posedge {ck}, {'0.0' if lim is None else f'{lim[d][0]:.3f}'});")
        L.append(f"        $hold(posedge {ck}, {d}, {'0.0' if lim is None else f'{lim[d][1]:.3f}'});")
    L.append("    endspecify")
    return L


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
