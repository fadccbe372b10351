"""ngspice and Icarus benches of the slice, checked against goslice.slice.model.

Combinational core (slice8_core): one ngspice session on the Magic-extracted netlist with R and C; two
copies of the core in the deck, one at the low supply (tech/supply.toml) and one at 1.8 V; the operand
vectors are applied in turn (T per vector), every output is sampled just before the next vector and must
equal the model with full swing (sim.SWING). Icarus: the structural netlist with views/goslice_sc_lv.v.
"""
import random
import re
import subprocess
import time
from pathlib import Path

from .. import ROOT
from ..sim import SWING, supplies, _num
from ..tools import kit_models, ngspice
from .model import Slice8, N

# operand pairs (a, b, cin): the longest carry chain first (0xFF + 0x01 + 1: carry through all 8 bits and
# both lookahead groups), its neighbours, and a few random pairs with a fixed seed
DIRECTED = [(0x00, 0x00, 0), (0xFF, 0x01, 1), (0xFF, 0x00, 1), (0x00, 0x00, 0), (0xFF, 0x01, 0),
            (0x0F, 0x01, 0), (0xA5, 0x5A, 1), (0x80, 0x80, 0), (0x7F, 0x01, 0)]
STEP = {"tt": 12e-6}          # s per vector at the low supply (>> the carry chain's extracted delay at 0.40 V)
LOAD_FF = 2.0


def vectors(n_random=3, seed=6):
    rnd = random.Random(seed)
    return DIRECTED + [(rnd.randrange(256), rnd.randrange(256), rnd.randrange(2)) for _ in range(n_random)]


def expect(a, b, ci):
    m = Slice8(a=[(a >> i) & 1 for i in range(N)], b=[(b >> i) & 1 for i in range(N)], ci=ci)
    s, co = m.comb()
    return {f"SD[{i}]": s[i] for i in range(N)} | {"C8": co}


def subckt_ports(netlist, name):
    """Ports of a .subckt, continuation lines ('+') included."""
    lines = Path(netlist).read_text().splitlines()
    for k, l in enumerate(lines):
        t = l.split()
        if len(t) > 1 and t[0].lower() == ".subckt" and t[1] == name:
            ports = t[2:]
            for m in lines[k + 1:]:
                if not m.startswith("+"):
                    break
                ports += m[1:].split()
            return ports
    raise ValueError(f"{netlist}: no subckt {name}")


def _node(port, sfx):
    return re.sub(r"\[(\d+)\]", r"\1", port).lower() + "_" + sfx


def core_deck(netlist, top, vecs, vlo, vhi, corner="tt", temp=27, T=None):
    ports = subckt_ports(netlist, top)
    T = T or STEP[corner]
    tr = T / 1000
    L = [f"* {top}: operand vectors, {corner} {temp} C, {vlo} V and {vhi} V in one session",
         f'.lib "{kit_models()}" {corner}', f'.include "{Path(netlist).resolve()}"', f".temp {temp}",
         ".option method=gear"]
    meas = []
    bits = {}
    for k, (a, b, ci) in enumerate(vecs):
        for i in range(N):
            bits.setdefault(f"AQ[{i}]", []).append((a >> i) & 1)
            bits.setdefault(f"BQ[{i}]", []).append((b >> i) & 1)
        bits.setdefault("CIQ", []).append(ci)
    for sfx, v in (("lo", vlo), ("hi", vhi)):
        L.append(f"Vdd_{sfx} vdd_{sfx} 0 {v}")
        conn = ["vdd_" + sfx if p.upper() == "VPWR" else "0" if p.upper() == "VGND" else _node(p, sfx) for p in ports]
        L.append(f"X{sfx} {' '.join(conn)} {top}")
        for p, seq in bits.items():
            pts = [f"0 {v * seq[0]}"]
            for k in range(1, len(seq)):
                pts += [f"{k * T:.6g} {v * seq[k - 1]}", f"{k * T + tr:.6g} {v * seq[k]}"]
            L.append(f"V{_node(p, sfx)} {_node(p, sfx)} 0 PWL({' '.join(pts)})")
        for o in [f"SD[{i}]" for i in range(N)] + ["C8"]:
            L.append(f"C{_node(o, sfx)} {_node(o, sfx)} 0 {LOAD_FF}f")
            for k in range(len(vecs)):
                meas.append(f".meas tran {_node(o, sfx)}_{k} find v({_node(o, sfx)}) at={(k + 1) * T - tr:.6g}")
    L.append(f".tran {T / 50:.6g} {len(vecs) * T:.6g}")
    return "\n".join(L + meas + [".end"]) + "\n"


def run_core(netlist, top, workdir, vecs=None, vsup=None, corner="tt", temp=27, T=None):
    """Returns (failures, {(supply, k): (got_sum, got_c8)}, seconds)."""
    vecs = vecs or vectors()
    vlo, vhi = vsup or supplies()
    wd = Path(workdir).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    deck = wd / f"{top}_vectors.sp"
    deck.write_text(core_deck(netlist, top, vecs, vlo, vhi, corner, temp, T))
    t0 = time.time()
    out = ngspice(deck, wd, f"{top}_vectors.log")
    dt = time.time() - t0
    fails, got = [], {}
    for sfx, v in (("lo", vlo), ("hi", vhi)):
        for k, (a, b, ci) in enumerate(vecs):
            want = expect(a, b, ci)
            val = {}
            for o, bit in want.items():
                x = _num(out, f"{_node(o, sfx)}_{k}")
                val[o] = None if x is None else (1 if x >= SWING * v else 0 if x <= (1 - SWING) * v else None)
                if val[o] != bit:
                    fails.append(f"{v} V vector {k} ({a:#04x}+{b:#04x}+{ci}): {o}={x} expected {bit}")
            s = None if any(val[f"SD[{i}]"] is None for i in range(N)) else sum(val[f"SD[{i}]"] << i for i in range(N))
            got[(v, k)] = (s, val["C8"])
    return fails, got, dt


# ---- Icarus ---------------------------------------------------------------------------------

def icarus_core(struct_v, top, workdir, vecs=None):
    """Structural netlist + views/goslice_sc_lv.v: returns list of failures."""
    vecs = vecs or vectors()
    wd = Path(workdir).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    L = ["`timescale 1ns/1ps", "module tb; reg [7:0] A, B; reg CI; wire [7:0] S; wire C8;",
         f"{top} dut(.AQ(A), .BQ(B), .CIQ(CI), .SD(S), .C8(C8));", "initial begin"]
    for a, b, ci in vecs:
        L.append(f"  A=8'h{a:02x}; B=8'h{b:02x}; CI={ci}; #100 $display(\"R %0d %0d %0d %b %b\", A, B, CI, S, C8);")
    L += ["  $finish; end", "endmodule"]
    (wd / "tb_core.v").write_text("\n".join(L) + "\n")
    subprocess.run(["iverilog", "-g2012", "-o", str(wd / "core.vvp"), str(wd / "tb_core.v"), str(struct_v),
                    str(ROOT / "views" / "goslice_sc_lv.v")], check=True, capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", str(wd / "core.vvp")], capture_output=True, text=True, check=True).stdout
    fails = []
    rows = [l.split() for l in out.splitlines() if l.startswith("R ")]
    if len(rows) != len(vecs):
        return [f"icarus printed {len(rows)} results for {len(vecs)} vectors"]
    for (a, b, ci), r in zip(vecs, rows):
        want = expect(a, b, ci)
        s = "".join(str(want[f"SD[{i}]"]) for i in reversed(range(N)))
        if r[4] != s or r[5] != str(want["C8"]):
            fails.append(f"{a:#04x}+{b:#04x}+{ci}: S={r[4]} C8={r[5]} expected {s} {want['C8']}")
    return fails


# ---- full slice: scan in, capture, scan out ---------------------------------------------------

from .model import scan_test

SCAN_PAIRS = [(0xFF, 0x01, 1), (0xA5, 0x5A, 1)]
SCAN_PERIOD = {"tt": 20e-6}      # s per clock cycle at the low supply
CLK_EDGE = 1e-9                  # s (as goslice.sim: a slow clock edge races data through master and slave at 1.8 V)
GMIN = 1e-15                     # S (as goslice.sim.GMIN_SEQ)


def scan_deck(netlist, top, pairs, vlo, vhi, corner="tt", temp=27, T=None):
    """Returns (deck text, cycles, expected). Cycle k: SE/SI change at k*T + T/4, CLK rises at (k+1)*T;
    SO, S, CO are sampled just before the edge after that, (k+2)*T."""
    ports = subckt_ports(netlist, top)
    cycles, exp, _ = scan_test(pairs)
    n = len(cycles)
    T = T or SCAN_PERIOD[corner]
    tr = T / 2000
    L = [f"* {top}: scan in / capture / scan out, {corner} {temp} C, {vlo} V and {vhi} V in one session",
         f'.lib "{kit_models()}" {corner}', f'.include "{Path(netlist).resolve()}"', f".temp {temp}",
         ".option method=gear", f".option gmin={GMIN:g} abstol=1e-16"]
    meas = []
    fixed0 = [p for p in ports if re.match(r"(A|B)\[\d\]$|CI$", p)]
    for sfx, v in (("lo", vlo), ("hi", vhi)):
        L.append(f"Vdd_{sfx} vdd_{sfx} 0 {v}")
        conn = ["vdd_" + sfx if p.upper() == "VPWR" else "0" if p.upper() == "VGND"
                else "0" if p in fixed0 else _node(p, sfx) for p in ports]
        L.append(f"X{sfx} {' '.join(conn)} {top}")
        for name, idx in (("SE", 0), ("SI", 1)):
            pts = [f"0 {v * cycles[0][idx]}"]
            for k in range(1, n):
                pts += [f"{k * T + T / 4:.9g} {v * cycles[k - 1][idx]}", f"{k * T + T / 4 + tr:.9g} {v * cycles[k][idx]}"]
            L.append(f"V{_node(name, sfx)} {_node(name, sfx)} 0 PWL({' '.join(pts)})")
        ck = []
        for k in range(1, n + 1):
            ck += [f"{k * T:.9g} 0", f"{k * T + CLK_EDGE:.9g} {v}", f"{k * T + T / 2:.9g} {v}",
                   f"{k * T + T / 2 + CLK_EDGE:.9g} 0"]
        L.append(f"V{_node('CLK', sfx)} {_node('CLK', sfx)} 0 PWL(0 0 {' '.join(ck)})")
        for o in ["SO", "CO"] + [f"S[{i}]" for i in range(N)]:
            L.append(f"C{_node(o, sfx)} {_node(o, sfx)} 0 {LOAD_FF}f")
        for k in range(n):
            for o in ["SO", "CO"] + [f"S[{i}]" for i in range(N)]:
                meas.append(f".meas tran {_node(o, sfx)}_{k} find v({_node(o, sfx)}) at={(k + 2) * T - tr:.9g}")
    L.append(f".tran {T / 50:.6g} {(n + 1) * T:.9g}")
    return "\n".join(L + meas + [".end"]) + "\n", cycles, exp


def run_scan(netlist, top, workdir, pairs=None, vsup=None, corner="tt", temp=27, T=None):
    """Returns (failures, {supply: SO bit string}, seconds). Cycles before the chain is known (first L-1) are
    not compared."""
    pairs = pairs or SCAN_PAIRS
    vlo, vhi = vsup or supplies()
    wd = Path(workdir).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    text, cycles, exp = scan_deck(netlist, top, pairs, vlo, vhi, corner, temp, T)
    deck = wd / f"{top}_scan.sp"
    deck.write_text(text)
    t0 = time.time()
    out = ngspice(deck, wd, f"{top}_scan.log")
    dt = time.time() - t0
    Lc = 26
    fails, stream = [], {}
    for sfx, v in (("lo", vlo), ("hi", vhi)):
        bits = []
        for k, (so, s, co) in enumerate(exp):
            x = _num(out, f"{_node('SO', sfx)}_{k}")
            b = None if x is None else (1 if x >= SWING * v else 0 if x <= (1 - SWING) * v else None)
            bits.append("x" if b is None else str(b))
            if k >= Lc - 1 and b != so:
                fails.append(f"{v} V cycle {k}: SO={x} expected {so}")
            if k >= Lc - 1:
                for i in range(N):
                    y = _num(out, f"{_node(f'S[{i}]', sfx)}_{k}")
                    want = (s >> i) & 1
                    if y is None or not (y >= SWING * v if want else y <= (1 - SWING) * v):
                        fails.append(f"{v} V cycle {k}: S[{i}]={y} expected {want}")
        stream[v] = "".join(bits)
    return fails, stream, dt


def icarus_scan(struct_v, top, workdir, pairs=None):
    """Full structural netlist + views/goslice_sc_lv.v, the same scan sequence: returns failures."""
    pairs = pairs or SCAN_PAIRS
    cycles, exp, _ = scan_test(pairs)
    wd = Path(workdir).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    Ltb = ["`timescale 1ns/1ps", "module tb; reg CLK=0, SE=0, SI=0; wire [7:0] S; wire CO, SO;",
           f"{top} dut(.CLK(CLK), .SE(SE), .SI(SI), .A(8'h00), .B(8'h00), .CI(1'b0), .S(S), .CO(CO), .SO(SO));",
           "initial begin"]
    for se, si in cycles:
        Ltb.append(f"  SE={se}; SI={si}; #5 CLK=1; #4 $display(\"R %b %b %b\", SO, S, CO); #1 CLK=0;")
    Ltb += ["  $finish; end", "endmodule"]
    (wd / "tb_scan.v").write_text("\n".join(Ltb) + "\n")
    subprocess.run(["iverilog", "-g2012", "-o", str(wd / "scan.vvp"), str(wd / "tb_scan.v"), str(struct_v),
                    str(ROOT / "views" / "goslice_sc_lv.v")], check=True, capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", str(wd / "scan.vvp")], capture_output=True, text=True, check=True).stdout
    rows = [l.split() for l in out.splitlines() if l.startswith("R ")]
    if len(rows) != len(exp):
        return [f"icarus printed {len(rows)} cycles for {len(exp)}"]
    fails = []
    for k, ((so, s, co), r) in enumerate(zip(exp, rows)):
        if k >= 25 and (r[1] != str(so) or r[2] != f"{s:08b}" or r[3] != str(co)):
            fails.append(f"cycle {k}: SO={r[1]} S={r[2]} CO={r[3]} expected {so} {s:08b} {co}")
    return fails
