"""Flip-flop checks beyond the clocked truth table (goslice.sim.check_sequence): the feedback equalizer's
input switching point, and clock-to-Q / setup / hold for the flop report.

Equalizer (cells with an "e" net, see goslice/cells/*_eq_1.py): a variable-threshold inverter (feed-forward
devices NE1/PE1, gate = the flop's data node dm) with two control stacks (NE2+NE3 to VGND, PE2+PE3 to VPWR) whose
inner devices NE3/PE3 are gated by sf = !Q from the slave latch. After a stored 0 (sf = 1) the extra pull-down
lowers the switching point; after a stored 1 (sf = 0) the extra pull-up raises it.

Switching point measurement (quasi-static DC sweep on the extracted netlist with R and C): the flop is clocked
to store Q = 0 or Q = 1 and the clock is then left high, as in the cycle after a capture edge (master closed
and holding, slave transparent, sf = !Q), while D is ramped from 0 to VDD in RAMP seconds, more than 10^3 times the equalizer's delay at the slowest temperature, so the crossing of
e through VDD/2 gives the DC switching point of the data input (input-referred). The reference is the switching
point of the equalizer's two feed-forward devices alone (DC sweep of NE1/PE1 from the cell's CIRCUIT).
The clock is high, not low, during the sweep: with a transparent master, m and mb switch within nanoseconds
inside one 10 us time step, and at 125 C the integrator then landed the (closed) slave in its other state
(Q flipped mid-sweep; with a 1 us step it did not). With the master closed nothing regenerates while D moves.
"""
from pathlib import Path

from . import cellspec, sim, tools
from .tools import ngspice

SHIFT_MIN = 0.010       # V: required shift of the switching point below / above the reference, each way
VM_BAND = (0.15, 0.85)  # fraction of VDD: the shifted switching points must stay inside (noise margin)
TEMPS = (-40, 27, 125)
CORNER = "tt"
T_SET = 2e-3            # s: clock period used to store Q before the sweep
RAMP = 20e-3            # s: D ramp 0 -> VDD


def is_equalized(cell):
    return any(f.name in ("NE3", "PE3") for f in cell.fets)


def _static(cell):
    """Levels of the mode inputs during the sweep: data path selected (SE = 0, DE = 1)."""
    return {"SE": 0, "SI": 0, "DE": 1}


def switching_deck(cell, netlist, temp, vdd, probe="e"):
    """Deck with two instances (stored Q = 0 and Q = 1); measures the D voltage where `probe` crosses VDD/2."""
    ports = sim.subckt_ports(netlist, cell.full)
    st = _static(cell)
    L = [f"* equalizer switching point of {cell.full}, {CORNER} {temp} C, {vdd} V", tools.models_include(CORNER, netlist, Path(netlist).parent),
         f'.include "{Path(netlist).resolve()}"', f".temp {temp}", ".option method=gear",
         f".option gmin={sim.GMIN_SEQ:g} abstol=1e-16 reltol={sim.RELTOL_SEQ:g} rshunt=1e15"]
    L.append(f"Vdd vdd 0 {vdd}")
    e = sim.CLK_EDGE
    t0 = 3 * T_SET
    for q in (0, 1):
        sfx = f"q{q}"
        L.append(sim._inst(cell, sfx, "vdd", ports))
        for p in cell.inputs:
            if p == cell.clock:
                L.append(f"V{p}_{sfx} {p}_{sfx} 0 PWL(0 0 {T_SET:.6g} 0 {T_SET + e:.9g} {vdd})")
            elif p == "D":
                L.append(f"V{p}_{sfx} {p}_{sfx} 0 PWL(0 {q * vdd} {2 * T_SET:.6g} {q * vdd} {2 * T_SET + e:.9g} 0 "
                         f"{t0:.6g} 0 {t0 + RAMP:.6g} {vdd})")
            else:
                L.append(f"V{p}_{sfx} {p}_{sfx} 0 {st.get(p, 0) * vdd}")
        for o in cell.outputs:
            L.append(f"C{o}_{sfx} {o}_{sfx} 0 2f")
        L.append(f".meas tran tx_{sfx} when v(x{sfx}.{probe})={vdd / 2} cross=last")
        L.append(f".meas tran qa_{sfx} find v(Q_{sfx}) at={t0:.6g}")
        L.append(f".meas tran qb_{sfx} find v(Q_{sfx}) at={t0 + RAMP:.6g}")
    L.append(f".tran {RAMP / 2000:.6g} {t0 + RAMP:.6g} 0 {RAMP / 2000:.6g}")
    L.append(".end")
    return "\n".join(L) + "\n", t0


def switching_points(cell, netlist, workdir, temp, vdd=None):
    """{0: V, 1: V} switching point of the data input with stored Q = 0 / 1, and the list of problems."""
    vdd = vdd or sim.supplies()[0]
    wd = Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    text, t0 = switching_deck(cell, netlist, temp, vdd)
    deck = wd / f"vm_{temp}.sp"
    deck.write_text(text)
    out = ngspice(deck, wd, f"vm_{temp}.log")
    # Q before and after the sweep must be printed (else the run stopped early: GosliceError); the crossing may be
    # reported as failed by ngspice (e never crossed VDD/2: a result of the cell)
    tx = [f"tx_q{q}" for q in (0, 1)]
    got = sim.measured(out, [f"{m}_q{q}" for q in (0, 1) for m in ("qa", "qb", "tx")], deck, wd / f"vm_{temp}.log",
                       may_fail=tx)
    vm, errs = {}, []
    for q in (0, 1):
        for name, v in (("before", got[f"qa_q{q}"]), ("after", got[f"qb_q{q}"])):
            if not sim._level_ok(v, q, vdd):
                errs.append(f"{temp} C: stored Q={q} not held {name} the sweep (Q={v})")
        if got[f"tx_q{q}"] is None:
            errs.append(f"{temp} C, Q={q}: e never crossed VDD/2")
            continue
        vm[q] = vdd * (got[f"tx_q{q}"] - t0) / RAMP
    return vm, errs


def feedforward_reference(cell, workdir, temp, vdd=None):
    """Switching point of the equalizer's feed-forward pair alone (NE1/PE1 as in the CIRCUIT). A sweep that printed
    no switching point raises GosliceError (the threshold test cannot judge without its reference)."""
    vdd = vdd or sim.supplies()[0]
    f = {x.name: x for x in cell.fets}
    n, p = f["NE1"], f["PE1"]
    key = (f"sky130_fd_pr__{n.dev} w={n.w} l={n.l}", f"sky130_fd_pr__{p.dev} w={p.w} l={p.l}", temp, vdd)
    if key not in _PAIR_VM:
        _PAIR_VM[key] = _pair_vm(*key, Path(workdir), cell.full)
    return _PAIR_VM[key]


_PAIR_VM = {}      # (n FET, p FET, temp, vdd) -> switching point: the deck depends on nothing else, and the equalized
                   # flops share their pair, so it runs once per process and temperature


def _pair_vm(nfet, pfet, temp, vdd, wd, name):
    """DC sweep of one n/p pair in wd. Models: the kit's `.lib sky130.lib.spice tt` trimmed to the two FETs
    (tools.models_include), ~0.1 s instead of ~5 s per run; the sweep's raw data is bit-identical to the full `.lib`
    (checked at 0.4 V, -40/27/125 C)."""
    wd.mkdir(parents=True, exist_ok=True)
    devs = [f"XN out in 0 0 {nfet}", f"XP out in vdd vdd {pfet}"]
    deck = wd / f"ref_{temp}.sp"
    deck.write_text("\n".join([
        f"* feed-forward inverter of {name}", tools.models_include(CORNER, None, wd, text="\n".join(devs)),
        f".temp {temp}", f".option gmin={sim.GMIN_SEQ:g} abstol=1e-16", f"Vdd vdd 0 {vdd}", "Vin in 0 0", *devs,
        f".dc Vin 0 {vdd} {vdd / 2000:.6g}", f".meas dc vm when v(out)={vdd / 2}", ".end"]) + "\n")
    return sim.measured(ngspice(deck, wd, f"ref_{temp}.log"), ["vm"], deck, wd / f"ref_{temp}.log")["vm"]


def check_threshold_shift(cell, netlist, workdir, temps=TEMPS, vdd=None):
    """Threshold-shift test of an equalized flop: returns (failures, {temp: (vm_ref, vm_q0, vm_q1)})."""
    vdd = vdd or sim.supplies()[0]
    fails, table = [], {}
    for t in temps:
        ref = feedforward_reference(cell, workdir, t, vdd)
        vm, errs = switching_points(cell, netlist, workdir, t, vdd)
        fails += errs
        if len(vm) < 2:
            fails.append(f"{t} C: no switching point (ref {ref:.4f} V, {vm})")
            continue
        table[t] = (ref, vm[0], vm[1])
        if ref - vm[0] < SHIFT_MIN:
            fails.append(f"{t} C: after a stored 0 the switching point {vm[0]:.4f} V is not {SHIFT_MIN} V below {ref:.4f} V")
        if vm[1] - ref < SHIFT_MIN:
            fails.append(f"{t} C: after a stored 1 the switching point {vm[1]:.4f} V is not {SHIFT_MIN} V above {ref:.4f} V")
        lo, hi = VM_BAND[0] * vdd, VM_BAND[1] * vdd
        for q in (0, 1):
            if not lo <= vm[q] <= hi:
                fails.append(f"{t} C: switching point {vm[q]:.4f} V (Q={q}) outside {lo:.3f}..{hi:.3f} V")
    return fails, table


def build_and_extract(cell, workdir, rc=True):
    """GDS of one cell, its LVS netlist and (rc) its R+C netlist; returns (lvs_ok, why, rc_netlist)."""
    from . import layout
    from .signoff import _write
    wd = Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    b, _ = layout.build(cell)
    gds = _write(b.cell, wd / f"{cell.full}.gds")
    ref = wd / "reference.spice"
    ref.write_text(cell.circuit.strip() + "\n")
    net, rcnet = tools.extract_both(gds, cell.full, wd) if rc else (tools.extract(gds, cell.full, wd, rc=False), None)
    ok, why = tools.lvs(net, cell.full, ref, cell.full, wd, ports=cell.ports)
    return ok, why, rcnet
