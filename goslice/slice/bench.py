"""ngspice and Icarus benches of the slice, checked against goslice.slice.model.

Combinational core (slice8_core): one ngspice session on the Magic-extracted netlist with R and C; two
copies of the core in the deck, one at the low supply (tech/supply.toml) and one at 1.8 V; the operand
vectors are applied in turn (T per vector), every output is sampled just before the next vector and must
equal the model with full swing (sim.SWING). Icarus: the structural netlist with views/goslice_sc_lv.v.
A bench that cannot judge raises GosliceError naming its log: an ngspice run that printed fewer measurements than
its deck asks for (sim.measured), an iverilog or vvp run that failed, or vvp printing another number of result rows
than the sequence has. Only a measured value that differs from the model is a failure.
"""
import random
import re
import time
from pathlib import Path

from .. import ROOT, GosliceError
from ..sim import SWING, measured, supplies
from ..tools import ONE_THREAD, kit_models, models_include, ngspice, require, run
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
    raise GosliceError(f"{netlist}: no subckt {name}")


SUPPLY_PORTS = {"VPWR": "vdd", "VDD": "vdd", "VGND": "0", "VSS": "0"}   # our cells' names; OpenROAD's PDN nets


def port_nodes(ports, sfx, vdd):
    """Nodes for a subckt's ports: the supply ports (VPWR/VDD) on vdd, ground ports (VGND/VSS) on 0, the rest
    on their own nodes."""
    g = {"vdd": vdd, "0": "0"}
    return [g[SUPPLY_PORTS[p.upper()]] if p.upper() in SUPPLY_PORTS else _node(p, sfx) for p in ports]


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
        conn = port_nodes(ports, sfx, "vdd_" + sfx)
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
    """Returns (failures, {(supply, k): (got_sum, got_c8)}, seconds); a missing measurement raises GosliceError."""
    vecs = vecs or vectors()
    vlo, vhi = vsup or supplies()
    wd = Path(workdir).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    deck = wd / f"{top}_vectors.sp"
    deck.write_text(core_deck(netlist, top, vecs, vlo, vhi, corner, temp, T))
    t0 = time.time()
    out = ngspice(deck, wd, f"{top}_vectors.log")
    dt = time.time() - t0
    outs = [f"SD[{i}]" for i in range(N)] + ["C8"]
    meas = measured(out, [f"{_node(o, sfx)}_{k}" for sfx in ("lo", "hi") for o in outs for k in range(len(vecs))],
                    deck, wd / f"{top}_vectors.log")
    fails, got = [], {}
    for sfx, v in (("lo", vlo), ("hi", vhi)):
        for k, (a, b, ci) in enumerate(vecs):
            want = expect(a, b, ci)
            val = {}
            for o, bit in want.items():
                x = meas[f"{_node(o, sfx)}_{k}"]
                val[o] = 1 if x >= SWING * v else 0 if x <= (1 - SWING) * v else None
                if val[o] != bit:
                    fails.append(f"{v} V vector {k} ({a:#04x}+{b:#04x}+{ci}): {o}={x} expected {bit}")
            s = None if any(val[f"SD[{i}]"] is None for i in range(N)) else sum(val[f"SD[{i}]"] << i for i in range(N))
            got[(v, k)] = (s, val["C8"])
    return fails, got, dt


# ---- Icarus ---------------------------------------------------------------------------------

def _icarus(tag, tb, struct_v, wd, models, nrows, nfields):
    """Compile tb + struct_v + models with iverilog and run vvp in wd (logs iverilog_<tag>.log, vvp_<tag>.log);
    returns the result rows (lines starting 'R ', split). A missing netlist, an iverilog or vvp failure, or a row count
    other than nrows (or a row without nfields fields) raises GosliceError naming the log."""
    if not Path(struct_v).is_file():
        raise GosliceError(f"missing: structural netlist {struct_v}")
    require("iverilog", "vvp")
    files = [str(Path(f).resolve()) for f in (tb, struct_v)] + [m if m.startswith("-") else str(Path(m).resolve())
                                                                for m in models]       # the run's folder is wd
    run(["iverilog", "-g2012", "-o", f"{tag}.vvp", *files], wd, f"iverilog_{tag}.log")
    _, out = run(["vvp", "-n", f"{tag}.vvp"], wd, f"vvp_{tag}.log")
    rows = [l.split() for l in out.splitlines() if l.startswith("R ")]
    if len(rows) != nrows:
        raise GosliceError(f"vvp printed {len(rows)} result rows of {nrows} for {Path(struct_v).name}; "
                           f"see {wd / f'vvp_{tag}.log'}")
    bad = [k for k, r in enumerate(rows) if len(r) != nfields]
    if bad:
        raise GosliceError(f"vvp result row {bad[0]} has {len(rows[bad[0]])} fields, not {nfields}; "
                           f"see {wd / f'vvp_{tag}.log'}")
    return rows


def icarus_core(struct_v, top, workdir, vecs=None):
    """Structural netlist + views/goslice_sc_lv.v: returns list of failures (GosliceError when it cannot judge:
    _icarus)."""
    vecs = vecs or vectors()
    wd = Path(workdir).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    L = ["`timescale 1ns/1ps", "module tb; reg [7:0] A, B; reg CI; wire [7:0] S; wire C8;",
         f"{top} dut(.AQ(A), .BQ(B), .CIQ(CI), .SD(S), .C8(C8));", "initial begin"]
    for a, b, ci in vecs:
        L.append(f"  A=8'h{a:02x}; B=8'h{b:02x}; CI={ci}; #100 $display(\"R %0d %0d %0d %b %b\", A, B, CI, S, C8);")
    L += ["  $finish; end", "endmodule"]
    (wd / "tb_core.v").write_text("\n".join(L) + "\n")
    rows = _icarus("core", wd / "tb_core.v", struct_v, wd, [str(ROOT / "views" / "goslice_sc_lv.v")], len(vecs), 6)
    fails = []
    for (a, b, ci), r in zip(vecs, rows):
        want = expect(a, b, ci)
        s = "".join(str(want[f"SD[{i}]"]) for i in reversed(range(N)))
        if r[4] != s or r[5] != str(want["C8"]):
            fails.append(f"{a:#04x}+{b:#04x}+{ci}: S={r[4]} C8={r[5]} expected {s} {want['C8']}")
    return fails


# ---- full slice: scan in, capture, scan out ---------------------------------------------------

from .model import Slice8, scan_test

# pairs (a, b, cin): pairs[0] is shifted in, the others are loaded through the ports at the captures; the last
# one's result is shifted out. 0xFF + 0x01 + 1 is the longest carry chain (all 8 carries, both lookahead groups,
# each carry flips from the previous add's 0); 0x80 + 0x80 carries out of bit 7 only.
SCAN_PAIRS = [(0xA5, 0x5A, 1), (0x0F, 0x01, 0), (0x80, 0x80, 0), (0xFF, 0x01, 1)]
# Clock periods from reports/flops.md (extracted, tt 27 C, Q load 2 fF; sdff_1 and sdff_eq_1):
#   0.40 V: clock-to-Q <= 0.84 us, setup <= 0.22 us, hold <= 0.34 us
#   1.8 V:  clock-to-Q <= 0.40 ns, setup <= 0.29 ns, hold <= 0.03 ns
# A shift cycle is Q -> SI directly (tCQ + setup: 1.06 us / 0.69 ns). At 0.40 V the S outputs set the shift period
# instead: S[i] is sdff_eq_1's Q driving the port (2 fF) and the route to row i+1's SI, and in the extracted slice
# a falling S takes 1.8-2.1 us to 50 % and 3.2-3.6 us to 10 % of VDD after the edge (tt 27 C), while the check
# samples S just before the next edge with full swing; SHIFT = 6 us. At 1.8 V SHIFT = 10 ns (14x tCQ + setup; the
# 1 ns clock ramps set the floor). Inputs change at the falling clock edge, half a shift period after the rising
# one (hold) and before the next (setup). A capture cycle adds the adder's critical path (reports/slice.md,
# period search on the extracted netlist); CAPTURE keeps at least 2x on it at tt 27 C.
# The two supplies run one after the other in one ngspice session (two circuits), each on its own clock:
# one circuit with both copies costs the union of both supplies' time points at twice the size per point.
TIMING = {"lo": (6e-6, 20e-6), "hi": (10e-9, 20e-9)}      # (shift period, capture period) in s
CLK_EDGE = 1e-9                  # s (as goslice.sim: a slow clock edge races data through master and slave at 1.8 V)
GMIN = 1e-15                     # S (as goslice.sim.GMIN_SEQ)
RELTOL = 1e-4
# the kit's combined/spinit (halves the deck parse time) and one thread per run (tools.ngspice)
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n" + ONE_THREAD
OUTS = ["SO", "CO"] + [f"S[{i}]" for i in range(N)]


def _edges(kinds, shift_t, capture_t):
    """Rising clock edge times: edge k ends cycle k, whose length is capture_t for a capture, else shift_t."""
    t, out = 0.0, []
    for k in kinds:
        t += capture_t if k == "capture" else shift_t
        out.append(t)
    return out


def _pwl(times_levels):
    """PWL text from [(t_change, level)]: level before the first change = times_levels[0][1] at t=0."""
    pts = [f"0 {times_levels[0][1]:g}"]
    prev = times_levels[0][1]
    for t, lvl in times_levels[1:]:
        if lvl != prev:
            pts += [f"{t:.9g} {prev:g}", f"{t + CLK_EDGE:.9g} {lvl:g}"]
            prev = lvl
    return "PWL(" + " ".join(pts) + ")"


def scan_circuit(netlist, top, cycles, kinds, sfx, v, corner="tt", temp=27, timing=None, extra=(), meas=True,
                 reltol=RELTOL):
    """One supply's circuit of the scan test. Cycle k's inputs (SE, SI, A, B, CI) change at the falling clock
    edge after edge k-1 (t=0 for k=0); edge k captures them; SO, S, CO are sampled just before edge k+1 (after
    the last edge: one shift period later). Returns (text, edges, sample times)."""
    ports = subckt_ports(netlist, top)
    shift_t, capture_t = timing or TIMING[sfx]
    edges = _edges(kinds, shift_t, capture_t)
    half = shift_t / 2
    change = [0.0] + [e + half for e in edges[:-1]]
    sample = edges[1:] + [edges[-1] + shift_t]
    tr = min(shift_t / 1000, 1e-9)
    L = [f"* {top}: scan in / capture / scan out at {v} V, {corner} {temp} C",
         # the kit's models trimmed to the FET bins the netlist uses (tools.trimmed_models: the same bins ngspice would
         # pick from the whole library, ~12 s less set-up per slice circuit)
         models_include(corner, netlist, Path(netlist).resolve().parent), f'.include "{Path(netlist).resolve()}"',
         f".temp {temp}", ".option method=gear klu", f".option gmin={GMIN:g} abstol=1e-16 reltol={reltol:g}",
         f"Vdd_{sfx} vdd_{sfx} 0 {v}"]
    conn = port_nodes(ports, sfx, "vdd_" + sfx)
    L.append(f"X{sfx} {' '.join(conn)} {top}")
    src = {"SE": lambda c: c[0], "SI": lambda c: c[1], "CI": lambda c: c[4]}
    for i in range(N):
        src[f"A[{i}]"] = lambda c, i=i: (c[2] >> i) & 1
        src[f"B[{i}]"] = lambda c, i=i: (c[3] >> i) & 1
    for name, f in src.items():
        L.append(f"V{_node(name, sfx)} {_node(name, sfx)} 0 " + _pwl([(t, v * f(c)) for t, c in zip(change, cycles)]))
    ck = []
    for e in edges:
        ck += [f"{e:.9g} 0", f"{e + CLK_EDGE:.9g} {v}", f"{e + half:.9g} {v}", f"{e + half + CLK_EDGE:.9g} 0"]
    L.append(f"V{_node('CLK', sfx)} {_node('CLK', sfx)} 0 PWL(0 0 {' '.join(ck)})")
    for o in OUTS:
        L.append(f"C{_node(o, sfx)} {_node(o, sfx)} 0 {LOAD_FF}f")
    L += list(extra)
    L.append(f".tran {shift_t / 20:.6g} {sample[-1]:.9g} 0 {shift_t / 10:.6g}")
    if meas:
        L += [f".meas tran {_node(o, sfx)}_{k} find v({_node(o, sfx)}) at={t - tr:.9g}"
              for k, t in enumerate(sample) for o in OUTS]
    return "\n".join(L + [".end"]) + "\n", edges, sample


def session(circuits, title="slice"):
    """One ngspice session running the given circuit files one after the other."""
    L = [f"* {title}: one ngspice session", ".control", "set noaskquit"]
    for c in circuits:
        L += [f"source {Path(c).resolve()}", "run", "rusage time"]
    return "\n".join(L + ["quit", ".endc", ".end"]) + "\n"


def run_scan(netlist, top, workdir, pairs=None, vsup=None, corner="tt", temp=27, name=None):
    """Test 1: in one ngspice session (low supply, then 1.8 V) on the extracted netlist, the model's scan
    sequence (goslice.slice.model.scan_test). Returns (failures, {supply: SO bit string}, seconds). Cycles before
    the chain is known (first L-1) are not compared; from then on SO, CO and S[7:0] must equal the model after
    every edge, full swing (sim.SWING). A missing measurement raises GosliceError (scan_session)."""
    vlo, vhi = vsup or supplies()
    wd = Path(workdir).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    name = name or f"{top}_scan"
    netlist, _ = reduce_rc(netlist, wd / f"{name}_net.spice")
    fails, stream, dt = scan_session([ScanRun(netlist, top, "lo", vlo), ScanRun(netlist, top, "hi", vhi)], wd, name,
                                     pairs, corner, temp)
    return fails, {vlo: stream["lo"], vhi: stream["hi"]}, dt


class ScanRun:
    """One circuit of a scan session: an extracted netlist (reduced) and its top, a unique tag (node and
    measurement suffix), the supply, and (shift, capture) periods (default TIMING['lo'|'hi'] by the supply)."""

    def __init__(self, netlist, top, sfx, v, timing=None):
        self.netlist, self.top, self.sfx, self.v = netlist, top, sfx, v
        self.timing = timing or TIMING["hi" if v >= 1.0 else "lo"]


def scan_session(runs, wd, name, pairs=None, corner="tt", temp=27, cycles=None, reltol=RELTOL):
    """The scan test (model.scan_test of pairs, cut after `cycles` edges if given) on every ScanRun, one after the
    other in ONE ngspice session. Returns (failures, {sfx: SO bit string}, seconds). A session that printed fewer
    measurements than its circuits ask for (every output after every edge of every run) raises GosliceError naming
    the deck and its log (sim.measured)."""
    wd = Path(wd).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    cyc, exp, kinds, _ = scan_test(pairs or SCAN_PAIRS)
    if cycles:
        cyc, exp, kinds = cyc[:cycles], exp[:cycles], kinds[:cycles]
    files = []
    for r in runs:
        text, _, _ = scan_circuit(r.netlist, r.top, cyc, kinds, r.sfx, r.v, corner, temp, timing=r.timing,
                                  reltol=reltol)
        f = wd / f"{name}_{r.sfx}.cir"
        f.write_text(text)
        files.append(f)
    deck = wd / f"{name}.sp"
    deck.write_text(session(files, f"{name}: scan test"))
    t0 = time.time()
    # a guard against a hung run, not a limit on the test: an hour per circuit (the 0.4 V custom run takes about
    # 15 min alone on an idle core; on a shared 2-core machine two or three times that)
    out = ngspice(deck, wd, f"{name}.log", timeout=3600 * len(runs), spiceinit=SPICEINIT)
    dt = time.time() - t0
    meas = measured(out, [f"{_node(o, r.sfx)}_{k}" for r in runs for k in range(len(exp)) for o in OUTS], deck,
                    wd / f"{name}.log")
    Lc = len(Slice8().chain())
    fails, stream = [], {}

    def level(x, v):
        return 1 if x >= SWING * v else 0 if x <= (1 - SWING) * v else None

    for r in runs:
        sfx, v = r.sfx, r.v
        tag = f"{v} V" if len(runs) <= 2 else f"{sfx} {v} V"
        bits = []
        for k, (so, s, co) in enumerate(exp):
            b = level(meas[f"{_node('SO', sfx)}_{k}"], v)
            bits.append("x" if b is None else str(b))
            if k < Lc - 1:
                continue
            want = {"SO": so, "CO": co} | {f"S[{i}]": (s >> i) & 1 for i in range(N)}
            for o, w in want.items():
                x = meas[f"{_node(o, sfx)}_{k}"]
                if level(x, v) != w:
                    fails.append(f"{tag} cycle {k}: {o}={x} expected {w}")
        stream[sfx] = "".join(bits)
    return fails, stream, dt


def icarus_scan(struct_v, top, workdir, pairs=None, kit=False):
    """Full structural netlist + views/goslice_sc_lv.v (kit=True: also the kit's functional Verilog models, for a
    netlist holding sky130_fd_sc_hd cells), the same sequence as run_scan: returns (failures, SO bit string after
    every edge). Outputs are sampled 40 ns after the edge (the kit models' UNIT_DELAY is 1 ns per cell). A run that
    cannot judge (missing or broken netlist, another number of result rows than cycles) raises GosliceError
    (_icarus)."""
    pairs = pairs or SCAN_PAIRS
    cycles, exp, _, _ = scan_test(pairs)
    wd = Path(workdir).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    Ltb = ["`timescale 1ns/1ps",
           "module tb; reg CLK=0, SE=0, SI=0, CI=0; reg [7:0] A=0, B=0; wire [7:0] S; wire CO, SO;",
           f"{top} dut(.CLK(CLK), .SE(SE), .SI(SI), .A(A), .B(B), .CI(CI), .S(S), .CO(CO), .SO(SO));",
           "initial begin"]
    for se, si, a, b, ci in cycles:
        Ltb.append(f"  SE={se}; SI={si}; A=8'h{a:02x}; B=8'h{b:02x}; CI={ci}; #50 CLK=1; #40 "
                   f"$display(\"R %b %b %b\", SO, S, CO); #10 CLK=0;")
    Ltb += ["  $finish; end", "endmodule"]
    (wd / "tb_scan.v").write_text("\n".join(Ltb) + "\n")
    models = [str(ROOT / "views" / "goslice_sc_lv.v")]
    if kit:
        from ..tools import kit_hd
        models = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"] + models + [str(kit_hd("verilog/primitives.v")),
                                                                  str(kit_hd("verilog/sky130_fd_sc_hd.v"))]
    rows = _icarus("scan", wd / "tb_scan.v", struct_v, wd, models, len(exp), 4)
    Lc = len(Slice8().chain())
    fails = []
    for k, ((so, s, co), r) in enumerate(zip(exp, rows)):
        if k >= Lc - 1 and (r[1] != str(so) or r[2] != f"{s:08b}" or r[3] != str(co)):
            fails.append(f"cycle {k}: SO={r[1]} S={r[2]} CO={r[3]} expected {so} {s:08b} {co}")
    return fails, "".join(r[1] for r in rows)


# ---- parasitic network reduction --------------------------------------------------------------

R_MERGE = 10.0       # ohm: extracted resistors below this are shorted (10 ohm x 10 fF = 0.1 ps, far below any delay
                     # here); about half of Magic's extresist resistors are below it (down to mohm), and each adds a
                     # node to every Newton iteration


def reduce_rc(netlist, out, r_merge=R_MERGE):
    """Copy of an extracted R+C netlist with resistors below r_merge shorted (their nodes merged; ports and
    device terminals keep a name from the merged set, ports first), zero and self capacitors dropped and parallel
    capacitors summed. Returns (out path, {"r": (before, after), "c": (before, after)})."""
    lines = Path(netlist).read_text().splitlines()
    # join continuation lines
    joined = []
    for l in lines:
        if l.startswith("+") and joined:
            joined[-1] += " " + l[1:].strip()
        else:
            joined.append(l)
    ports = set()
    for l in joined:
        t = l.split()
        if t and t[0].lower() == ".subckt":
            ports |= set(t[2:])
    parent = {}

    def find(x):
        while parent.get(x, x) != x:
            parent[x] = parent.get(parent[x], parent[x])
            x = parent[x]
        return x

    def union(a, b):
        ra, rb = find(a), find(b)
        if ra == rb:
            return
        if rb in ports and ra not in ports:
            ra, rb = rb, ra
        if ra in ports and rb in ports:
            return          # never merge two ports (keep the resistor)
        parent[rb] = ra

    def val(s):
        m = re.match(r"([-+0-9.eE]+)([a-zA-Z]*)$", s)
        mult = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
        return float(m.group(1)) * mult[m.group(2).lower()]

    nr = nc = 0
    kept_r = []
    for l in joined:
        t = l.split()
        if t and t[0][0] in "Rr" and len(t) >= 4:
            nr += 1
            if val(t[3]) < r_merge and not (find(t[1]) in ports and find(t[2]) in ports):
                union(t[1], t[2])
            else:
                kept_r.append(l)
    caps = {}
    out_lines, nr2 = [], 0
    for l in joined:
        t = l.split()
        if not t:
            out_lines.append(l)
            continue
        c = t[0][0].upper()
        if c == "R" and len(t) >= 4:
            if l in kept_r:
                a, b = find(t[1]), find(t[2])
                if a != b:
                    out_lines.append(" ".join([t[0], a, b] + t[3:]))
                    nr2 += 1
        elif c == "C" and len(t) >= 4:
            nc += 1
            a, b = sorted((find(t[1]), find(t[2])))
            v = val(t[3])
            if a != b and v > 0:
                caps[(a, b)] = caps.get((a, b), 0.0) + v
        elif c == "X":
            # device: every token up to the model name is a node (model = first token with no '/', '.', '[' that
            # names a subcircuit; Magic writes 'Xn d g s b model params')
            nodes = []
            for k, tok in enumerate(t[1:], 1):
                if "=" in tok:
                    break
                nodes.append(k)
            model_k = nodes[-1]
            out_lines.append(" ".join([t[0]] + [find(x) for x in t[1:model_k]] + t[model_k:]))
        elif t[0].lower() == ".ends":
            for k, ((a, b), v) in enumerate(sorted(caps.items())):
                out_lines.append(f"Cr{k} {a} {b} {v * 1e15:.6g}f")
            out_lines.append(l)
        else:
            out_lines.append(l)
    Path(out).write_text("\n".join(out_lines) + "\n")
    return Path(out), {"r": (nr, nr2), "c": (nc, len(caps))}
