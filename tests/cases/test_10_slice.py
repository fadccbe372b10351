"""The 8-bit adder slice: structure, placement rules, OpenROAD routing, DRC/LVS of the merged GDS, ngspice on the
Magic-extracted netlist (R+C) at the low supply and 1.8 V against the Python model, Icarus on the structural
netlist, and a damaged copy that the ngspice test must catch at the cycles and outputs that the model of the damage
predicts (scan_damage.py).

The full slice (scan flops sdff_1, equalized output flops sdff_eq_1) with the scan-in / capture / scan-out sequence
(goslice.slice.model.scan_test); a flop pin the router cannot reach is an error, not a fallback to the core."""

import re
from pathlib import Path

import pytest

import damage
import scan_damage
import subcell_lvs
from goslice import LIB, sim
from goslice.build import TAP
from goslice.sim import supplies
from goslice.slice import bench, flow, netlist, place
from goslice.tech import R


@pytest.fixture(scope="module")
def built(slices):
    """The custom slice (conftest: built once, beside the ORFS slice of test_12)."""
    return slices[0]


def test_rows_have_the_same_cell_sequence():
    for style in ("cells", "nand"):
        nl = netlist.build(style=style)
        seqs = [[x.cell for x in nl.row(i, extra=False)] for i in range(8)]
        assert all(s == seqs[0] for s in seqs), style
        assert netlist.spice_text(nl).count(f".subckt {nl.top} ") == 1


def test_placement_rules(built):
    out, res = built
    text = (out / f"{res['top']}.def").read_text()
    assert "TRACKS" in text and "FIXED" in text
    comps = [l.split() for l in text.splitlines() if l.strip().startswith("- ") and " + FIXED ( " in l and "NET" not in l]
    rows = {}
    for c in comps:
        x, y = int(c[6]), int(c[7])
        rows.setdefault(y, []).append((x, c[2]))
    assert len(rows) == 8
    widths = {f"{LIB}__{n}": w for n, w in res["widths"].items()}
    tap_w = round(place.TAP_W * 1000)
    pitch = R("tap.pitch") * 1000
    ends = set()
    for y, cells in rows.items():
        taps = sorted(x for x, m in cells if m == TAP)
        assert taps[0] == 0
        for a, b in zip(taps, taps[1:]):
            if b - a <= pitch:
                continue
            # a gap wider than the pitch is allowed only around ONE cell that is itself wider than the pitch
            # (the scan flops), with taps abutting it on both sides
            inside = [(x, m) for x, m in cells if a < x < b]
            assert len(inside) == 1, (y, a, b, inside)
            x, m = inside[0]
            w = round(widths[m] * 1000)
            assert w > pitch - tap_w and x == a + tap_w and b == x + w, (y, a, b, m)
        ends.add(max(taps))
    # the pitch above is the project's policy; the kit rule behind it is latch-up: LU.2/LU.3
    placed = [place.Placed(c[1], c[2], int(c[6]) / 1000, int(c[7]) // round(R("site.height") * 1000),
                           res["widths"].get(c[2].removeprefix(f"{LIB}__"), place.TAP_W))
              for c in comps]
    lu = min(R("LU.2"), R("LU.3"))
    assert place.tap_reach(placed) < lu
    # damaged copies: each tap removed in turn; the check must catch the ones that leave a diffusion out of reach
    # (e.g. a tap abutting a wide flop whose other neighbour is far)
    reach = {t.name: place.tap_reach([p for p in placed if p is not t]) for t in placed if t.macro == TAP}
    assert max(reach.values()) >= lu, reach
    assert len(ends) == 1, "rows of unequal width"


def test_routed_and_clean(built):
    _, res = built
    assert res["drt_violations"] == 0
    assert res["magic"] == {}, res["magic"]
    assert res["klayout"] == {}, res["klayout"]
    assert res["lvs_ok"], res["lvs"]
    assert res["lvs_ref_ok"], res["lvs_ref"]


@pytest.fixture(scope="module")
def damaged(slice_damaged):
    """The slice's extracted netlist with the scan-chain hops into a_2 and a_5 swapped, and test 1 on it (conftest:
    a background job): (dir, {hop net: flop instance}, failures)."""
    return slice_damaged


@pytest.fixture(scope="module")
def sims(built, damaged):
    """Icarus on the structural netlist, and test 1 on the damaged copy; test 1 on the slice itself is the shared
    session (conftest)."""
    out, res = built
    ica = bench.icarus_scan(out / f"{res['top']}_struct.v", res["top"], out / "icarus")
    return ica, damaged[2]


def test_extracted_ngspice_matches_model(slice_session):
    """Test 1: the scan sequence on the Magic-extracted (R+C) slice in the one ngspice session, low supply and 1.8 V."""
    per, _, _ = slice_session
    for tag in ("clo", "chi"):
        v, fails = per[tag]
        assert not fails, (tag, v, fails[:5])


def test_icarus_matches_model(sims, slice_session):
    """Test 2: Icarus (structural netlist + our Verilog models) agrees with the model, and bit for bit with the SO
    stream of both ngspice runs once the chain is known."""
    (ifails, istream), _ = sims
    assert not ifails, ifails[:5]
    _, stream, _ = slice_session
    Lc = len(bench.Slice8().chain())
    for tag in ("clo", "chi"):
        assert stream[tag][Lc - 1:] == istream[Lc - 1:], tag


def test_damaged_copy_fails_ngspice(damaged, sims):
    """Full slice: the Magic-extracted netlist with the scan-chain hops into a_2 and a_5 swapped (two flops, each
    fed by one of the hops); test 1 must fail in its first-fail part (low supply, cut after the first capture) where
    the model of the damage (scan_damage.py: the two flops' SI inputs exchanged) says: the failures at outputs the
    model knows are exactly the ones it predicts, in order (the first entry is the first of them), each at the
    damaged model's level; the outputs of the loop that the swap closes hold their power-up state and are not
    judged."""
    _, insts, _ = damaged
    assert len(set(insts.values())) == 2 and all("sdff" in i for i in insts.values()), insts
    _, fails = sims
    assert fails, "the damaged slice passed the ngspice test"
    vlo, _ = supplies()
    L = scan_damage.L
    pred = scan_damage.swapped_expect(scan_damage.hop_targets(list(insts)))
    want = scan_damage.intact_expect()
    got = []
    for f in fails:
        m = re.fullmatch(r"(\S+) V cycle (\d+): (\S+)=(\S+) expected ([01])", f)
        assert m, f
        got.append((float(m[1]), int(m[2]), m[3], float(m[4]), int(m[5])))
    assert {g[0] for g in got} == {vlo} and max(g[1] for g in got) <= L + 1, fails[:5]     # the first-fail part
    predicted = [(k, o) for k in range(L - 1, L + 2) for o in scan_damage.OUTS
                 if pred[k][o] is not None and pred[k][o] != want[k][o]]
    assert predicted and predicted[0][0] == L - 1, predicted
    known = [g for g in got if pred[g[1]][g[2]] is not None]
    assert [(k, o) for _, k, o, _, _ in known] == predicted, (fails, predicted)
    assert (got[0][1], got[0][2]) == predicted[0], fails[:3]
    for v, k, o, x, w in known:
        assert w == want[k][o] and sim._level_ok(x, pred[k][o], v), (k, o, x, pred[k][o])


def test_scan_hop_swap_moves_only_the_two_si_joints(tmp_path):
    """damage.swap_scan_hops re-attaches only the resistors joining each hop net to its flop's SI node; a net that
    feeds no SI input (or several) is an error, not a quiet no-op."""
    from goslice import GosliceError
    net = tmp_path / "x_rc.spice"
    net.write_text(".subckt x S[1] S[4] CLK\n"
                   "R1 S[1] f_a/SI.t0 350.4\nR2 S[1].n1 f_a/SI.t1 965.8\nR3 S[4] f_b/SI.t0 350.4\n"
                   "R4 S[1] S[1].n1 2.5\nR5 CLK f_a/CLK.t0 40\nC1 f_a/SI.t0 VGND 0.1f\n.ends\n")
    out, insts = damage.swap_scan_hops(net, tmp_path / "bad.spice", ("S[1]", "S[4]"))
    assert insts == {"S[1]": "f_a", "S[4]": "f_b"}
    got = out.read_text().splitlines()
    assert got[1:4] == ["R1 S[4] f_a/SI.t0 350.4", "R2 S[4] f_a/SI.t1 965.8", "R3 S[1] f_b/SI.t0 350.4"]
    assert got[4:7] == net.read_text().splitlines()[4:7]
    with pytest.raises(GosliceError, match="scan hop CLK drives the SI input of 0 flops"):
        damage.swap_scan_hops(net, tmp_path / "bad2.spice", ("S[1]", "CLK"))
    net.write_text(net.read_text().replace("R5 CLK f_a/CLK.t0 40", "R5 S[4] f_c/SI.t0 40"))
    with pytest.raises(GosliceError, match=r"scan hop S\[4\] drives the SI input of 2 flops"):
        damage.swap_scan_hops(net, tmp_path / "bad3.spice", ("S[1]", "S[4]"))


def test_blocked_flop_pin_is_an_error(tmp_path, monkeypatch):
    """A scan-flop pin the router cannot reach stops the build with a clear error (no quiet fallback to the core)."""
    from goslice import GosliceError
    from goslice.slice import access
    monkeypatch.setattr(access, "blocked_pins", lambda lef, macros=None: {f"{LIB}__{netlist.FLOP}": ["CLK"]})
    with pytest.raises(GosliceError, match="router cannot reach .*sdff_1: CLK"):
        flow.build(outdir=tmp_path, signoff=False, log=lambda *_: None)


# ---- LVS alone inside a subcell of the slice (its hierarchical LVS: flow.lvs_verilog; subcell_lvs.py, which test_11
# runs on the block too)
@pytest.mark.parametrize("where", ["layout", "reference"])
@pytest.mark.parametrize("w,ok", [(0.495, False), (0.505, True)])
def test_slice_lvs_catches_a_subcell_device_past_the_tolerance(built, tmp_path, where, w, ok):
    """One nFET of W 0.5 inside one of our cells in the slice at 0.495 um (1.01 % by netgen's measure, past the
    set-up's 1 %) or 0.505 um (0.995 %, inside), in the slice's extracted layout netlist or in the cell references
    (subcell_lvs.subcell_w)."""
    subcell_lvs.subcell_w(built[1], tmp_path, where, w, ok)


@pytest.mark.parametrize("where", ["layout", "reference"])
def test_slice_lvs_catches_two_ports_swapped_in_a_subcell(built, tmp_path, where):
    """Two ports of one of our cells swapped in its subckt line inside the slice (subcell_lvs.subcell_ports)."""
    subcell_lvs.subcell_ports(built[1], tmp_path, where)


@pytest.mark.parametrize("where", ["layout", "reference"])
@pytest.mark.parametrize("swap", [None, ("A[0]", "B[0]"), ("CLK", "SE")])
def test_slice_lvs_catches_two_top_ports_swapped(built, tmp_path, swap, where):
    """Two ports swapped in the top subckt line of a copy of the slice's SPICE reference, or of its extracted layout
    netlist: netgen alone matches (pins by name), the reference LVS (flow.lvs_reference) fails naming both ports and
    their places against the slice's order (netlist.top_ports, the RTL's; the merged GDS carries its pin texts in that
    order, flow.merge_gds); the intact pair matches."""
    from goslice import tools
    _, res = built
    net, top, ref, ports = Path(res["extracted"]), res["top"], Path(res["ref_spice"]), res["top_ports"]
    wd = tmp_path / "ref"
    wd.mkdir()
    assert tools.subckt(net, top)[0] == ports
    if swap is None:
        assert flow.lvs_reference(net, top, ref, wd, ports) == (True, "match")
        return
    a, b = swap
    src = net if where == "layout" else ref
    bad = tmp_path / f"{where}_swapped.spice"
    bad.write_text(damage.swap_subckt_ports(src.read_text(), top, a, b))
    n2, r2 = (bad, ref) if where == "layout" else (net, bad)
    assert tools.lvs(n2, top, r2, top, wd) == (True, "match")
    ok, why = flow.lvs_reference(n2, top, r2, wd, ports)
    ia, ib = ports.index(a) + 1, ports.index(b) + 1
    assert not ok and why.startswith(f"port order of the {where} {top}: ") and \
        f"{b} at {ia} (registry {ib})" in why and f"{a} at {ib} (registry {ia})" in why, why
