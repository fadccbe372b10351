"""Liberty from our own ngspice characterization (goslice.charz, goslice.charz_seq, goslice.liberty):
committed files equal the regenerated ones, every flop is in every file with its ff group (test_cell for scan
flops), OpenSTA and Yosys read them and time a netlist with every cell (flops included), one arc per cell
(clock-to-Q for the flops) re-simulated off-grid agrees within 10 %, damaged copies (a halved delay, a halved
clock-to-Q) fail that check, the kit comparison runs (inv_1, nand2_1, dfxtp_1), and the Verilog specify delays
and setup/hold limits come from the tt_025C 1.8 V file."""
import os
import re

import pytest

from goslice import LIB, ROOT, cellspec, charz, charz_check, liberty, verilog

JOBS = int(os.environ.get("GOSLICE_JOBS", os.cpu_count() or 2))
CORNERS = charz.corners()
IDS = [c.name for c in CORNERS]
VIEWS = ROOT / "views"


@pytest.fixture(scope="module")
def nets():
    return charz.extract_all(charz.lib_cells(), JOBS)


FLOPS = sorted(c.full for c in cellspec.select([]) if c.sequential)


def test_six_files_named_by_supply():
    vlo, vhi = charz.corners()[0].vdd, charz.corners()[-1].vdd
    names = sorted(p.name for p in VIEWS.glob(f"{LIB}__*.lib"))
    mv = lambda v: f"{int(round(v * 100)) // 100}v{int(round(v * 100)) % 100:02d}"
    want = sorted(f"{LIB}__tt_{t}_{mv(v)}.lib" for v in (vlo, vhi) for t in ("n40C", "025C", "125C"))
    assert names == want


@pytest.mark.parametrize("corner", CORNERS, ids=IDS)
def test_committed_equals_regenerated(liberty_regenerated, corner):
    """The whole characterization from an empty cache (conftest: a background job) equals the committed file."""
    out, _ = liberty_regenerated
    new = liberty.lib_path(corner, out)
    old = liberty.lib_path(corner, VIEWS)
    assert old.exists(), f"{old.name} is not committed (run `make liberty`)"
    assert new.read_bytes() == old.read_bytes(), f"{old.name} differs from the regenerated file (run `make liberty`)"


@pytest.mark.parametrize("corner", CORNERS, ids=IDS)
def test_header_states_conventions(corner):
    text = liberty.lib_path(corner, VIEWS).read_text()
    for pat in (r"slew_lower_threshold_pct_rise : 20\.0;", r"slew_upper_threshold_pct_fall : 80\.0;",
                r"input_threshold_pct_rise : 50\.0;", r"output_threshold_pct_fall : 50\.0;",
                r'time_unit : "1ns";', r"capacitive_load_unit \(1\.0, \"pf\"\);", r"ngspice-\S+",
                rf"operating_conditions \(\"{corner.name}\"\)", rf"voltage : {corner.vdd:g};",
                rf"temperature : {corner.temp:g};"):
        assert re.search(pat, text), pat
    lib = liberty.read(liberty.lib_path(corner, VIEWS))
    for name, c in liberty.cells(lib).items():
        assert float(c.attrs["area"]) > 0
        assert {g.args[0] for g in c.sub("pg_pin")} == {"VPWR", "VGND", "VPB", "VNB"}
        assert c.sub("leakage_power")
        for p in c.sub("pin"):
            if p.attrs["direction"] == "output":
                assert "function" in p.attrs


@pytest.mark.parametrize("corner", CORNERS, ids=IDS)
def test_every_flop_in_every_file(corner):
    lib = liberty.read(liberty.lib_path(corner, VIEWS))
    cells = liberty.cells(lib)
    assert FLOPS and set(FLOPS) <= set(cells), sorted(set(FLOPS) - set(cells))
    for name in FLOPS:
        c, cell = cells[name], cellspec.get(name)
        ff = c.sub("ff")
        assert len(ff) == 1 and ff[0].attrs["clocked_on"] == cell.clock, name
        assert ff[0].attrs["next_state"] == liberty.state_function(cell.next_state["Q"], "Q")
        pins = {p.args[0]: p for p in c.sub("pin")}
        assert pins[cell.clock].attrs.get("clock") == "true"
        mpw = [t for t in pins[cell.clock].sub("timing") if t.attrs["timing_type"] == "min_pulse_width"]
        assert mpw and mpw[0].sub("rise_constraint") and mpw[0].sub("fall_constraint"), name
        for d in cell.inputs:
            if d == cell.clock:
                continue
            kinds = {t.attrs["timing_type"]: t for t in pins[d].sub("timing")}
            # both data edges are constrained: setup against the rising CLK edge, or against the falling one
            # (DE falling on the equalized enable flops, whose hold path recirculates the open master)
            for k in ("setup", "hold"):
                got = [(t, e) for tt, t in kinds.items() if tt.startswith(k) for e in ("rise", "fall")
                       if t.sub(f"{e}_constraint")]
                assert sorted(e for _, e in got) == ["fall", "rise"], (name, d, k, sorted(kinds))
                for t, e in got:
                    i1, i2, v = liberty.table(t.sub(f"{e}_constraint")[0])
                    assert len(i1) == len(i2) == len(v) < 9, (name, d, k)    # own, smaller index
            assert "hold_rising" in kinds and "setup_rising" in kinds, (name, d)
        q = [t for t in pins["Q"].sub("timing") if t.attrs["timing_type"] == "rising_edge"]
        assert q and all(q[0].sub(k) for k in charz_check.QUANTITIES)
        assert pins["Q"].sub("internal_power") and pins[cell.clock].sub("internal_power")
        assert len(c.sub("leakage_power")) == 2 ** len(cell.inputs) * 2       # every input state x stored Q
        scan = "SI" in cell.inputs
        assert bool(c.sub("test_cell")) == scan, name
        if scan:
            tc = {p.args[0]: p for p in c.sub("test_cell")[0].sub("pin")}
            assert tc["SI"].attrs["signal_type"] == "test_scan_in"
            assert tc["SE"].attrs["signal_type"] == "test_scan_enable"
            assert tc["Q"].attrs["signal_type"] == "test_scan_out"


@pytest.mark.parametrize("corner", CORNERS, ids=IDS)
def test_opensta_times_every_cell(corner, tmp_path):
    rc, out, chain = charz_check.run_sta(liberty.lib_path(corner, VIEWS), tmp_path)
    assert rc == 0, out
    assert not re.search(r"\b(Error|Warning)\b", out), out
    assert "data arrival time" in out and "slack (MET)" in out, out
    maxpath = out.split("Path Type: min")[0]
    for name in chain:
        assert f"({name})" in maxpath, f"{name} not on the timed path:\n{out}"
    # the flops' own checks are used: setup and hold from their tables, clock pulse width
    assert "library setup time" in out and "library hold time" in out, out
    assert "required pulse width" in out, out


@pytest.mark.parametrize("corner", CORNERS, ids=IDS)
def test_yosys_reads(corner):
    rc, out = charz_check.run_yosys(liberty.lib_path(corner, VIEWS))
    assert rc == 0, out
    assert "ERROR" not in out, out


@pytest.fixture(scope="module")
def resims(nets):
    """The re-simulation of all six committed files, every run in one pool."""
    res = charz_check.resim_many([(liberty.lib_path(c, VIEWS), c) for c in CORNERS], nets, JOBS)
    return dict(zip(IDS, res))


@pytest.mark.parametrize("corner", CORNERS, ids=IDS)
def test_resimulation_off_grid(corner, resims):
    res = resims[corner.name]
    assert res, "no cell with timing in this file"
    worst = charz_check.worst(res)
    print(f"\n{corner.name}: worst re-simulation error {worst:.2%}")
    bad = {n: {q: f"{v[2]:.1%}" for q, v in x["q"].items() if v[2] > charz_check.RESIM_TOL} for n, x in res.items()}
    assert worst <= charz_check.RESIM_TOL, {k: v for k, v in bad.items() if v}


def _halved_copy(tmp_path, name, anchor):
    """A copy of the tt 25 C 1.8 V file with the first cell_rise table of `name` (after `anchor`) halved."""
    corner = next(c for c in CORNERS if c.temp == 25 and c.vdd == max(x.vdd for x in CORNERS))
    src = liberty.lib_path(corner, VIEWS)
    text = src.read_text()
    cell = f"{LIB}__{name}"
    j = text.index(f'cell ("{cell}")')
    if anchor:
        j = text.index(anchor, j)
    k = text.index("values (", text.index("cell_rise (", j))
    e = text.index(");", k)
    vals = re.sub(r"-?\d+(\.\d+)?(e-?\d+)?", lambda m: liberty.num(float(m.group(0)) / 2), text[k + 8:e])
    bad = tmp_path / src.name
    bad.write_text(text[:k + 8] + vals + text[e:])
    assert bad.read_text() != text
    return corner, src, bad, cell


def test_halved_delay_fails(tmp_path, nets):
    corner, src, bad, cell = _halved_copy(tmp_path, "inv_1", None)
    res = charz_check.resim(bad, corner, nets, JOBS)
    assert res[cell]["q"]["cell_rise"][2] > charz_check.RESIM_TOL
    assert charz_check.worst(res) > charz_check.RESIM_TOL


def test_halved_clock_to_q_fails(tmp_path, nets):
    """The same check on a flop: dff_1's clock-to-Q (cell_rise) halved in a copy must fail the re-simulation."""
    corner, src, bad, cell = _halved_copy(tmp_path, "dff_1", "timing_type : rising_edge;")
    good = charz_check.resim(src, corner, nets, JOBS)
    assert good[cell]["q"]["cell_rise"][2] <= charz_check.RESIM_TOL
    res = charz_check.resim(bad, corner, nets, JOBS)
    assert res[cell]["q"]["cell_rise"][2] > charz_check.RESIM_TOL
    assert charz_check.worst(res) > charz_check.RESIM_TOL


def test_kit_flop_comparison_runs():
    res = charz_check.kit_compare_seq(JOBS)
    assert set(res) == set(charz_check.KIT_FLOPS)
    for name, k in res.items():
        assert set(k["arcs"]) == set(charz_check.QUANTITIES)
        for q, v in k["arcs"].items():
            # same thresholds, same devices: the middle of the clock-to-Q table within a factor of 2
            assert 0.5 < v["mid_ours"] / v["mid_kit"] < 2.0, (name, q, v)
        assert set(k["constraints"]) == {"setup rise", "setup fall", "hold rise", "hold fall"}
        for kind, tab in k["constraints"].items():
            assert len(tab["ours"]) == len(tab["kit"]) == 3, kind
        assert set(k["mpw"]) == {"high", "low"}


def test_kit_comparison_runs():
    res = charz_check.kit_compare(JOBS)
    assert set(res) == set(charz_check.KIT_CELLS)
    for name, k in res.items():
        assert k["arcs"], name
        for arc, qs in k["arcs"].items():
            assert set(qs) == set(charz_check.QUANTITIES)
            for q, v in qs.items():
                # the middle of the table: same devices, same thresholds -> same order of magnitude
                assert 0.5 < v["mid_ours"] / v["mid_kit"] < 2.0, (name, arc, q, v)


def test_verilog_specify_from_liberty():
    lib = liberty.lib_path(next(c for c in CORNERS if c.temp == 25 and c.vdd == 1.8), VIEWS)
    assert lib == verilog.SPECIFY_LIB
    verilog.lib_delays.cache_clear()
    from goslice import cellspec
    text = verilog.verilog_text(cellspec.select([]))
    assert f"specify delays (ns) from {lib.name} (tt, 25 C, 1.8 V)" in text
    d = verilog.lib_delays()
    m = re.search(rf"module {LIB}__inv_1 .*?\(A => Y\) = \(([\d.]+), ([\d.]+)\);", text, re.S)
    assert m and float(m.group(1)) == pytest.approx(d[f"{LIB}__inv_1"][("A", "Y")][0], abs=1e-3)
    # flops: clock-to-Q paths and setup/hold limits from the same file
    verilog.lib_constraints.cache_clear()
    cons = verilog.lib_constraints()
    body = re.search(rf"module {LIB}__dff_1 .*?endmodule", text, re.S).group(0)
    m = re.search(r"\(posedge CLK => \(Q : CLK\)\) = \(([\d.]+), ([\d.]+)\);", body)
    assert m and float(m.group(1)) == pytest.approx(d[f"{LIB}__dff_1"][("CLK", "Q")][0], abs=1e-3)
    m = re.search(r"\$setup\(D, posedge CLK, ([\d.]+)\);", body)
    assert m and float(m.group(1)) == pytest.approx(max(0.0, cons[f"{LIB}__dff_1"]["D"][0]), abs=1e-3)


def test_flop_sweep_dff_1():
    """The flops' supply sweep (reports/liberty_flops.png) on dff_1 at 25 C and three supplies: one working row
    per supply, clock-to-Q falls as the supply rises (by orders of magnitude from 0.4 to 1.8 V), leakage > 0."""
    volts = (0.4, 0.8, 1.8)
    res = charz_check.sweep_flops(JOBS, names=["dff_1"], temps=(25,), volts=volts)
    rows = res["dff_1"][25]
    assert [r["vdd"] for r in rows] == list(volts)
    assert all(r["works"] for r in rows), [r.get("why") for r in rows]
    d = [r["delay"] for r in rows]
    assert all(a > b > 0 for a, b in zip(d, d[1:])), d
    assert d[0] / d[-1] > 100, d
    for r in rows:
        assert r["leak"] > 0 and 0.5 < r["rise"] / r["fall"] < 2, r


# ------------------------------------------------------------------------------------------------
# the constraint search (charz_seq.Search) on model push-out curves: pass for x >= x*, Q flips late near x* (y > 0
# below it, where y = clock-to-Q - limit) and not at all further below

def _curve(xstar, cliff, margin=1.0, slope=1.0):
    """A test at x: (pass, y). y = -margin at and above x* + 1 (flat), rising linearly to +slope x (x* - x) below
    x*; no flip (y None) below x* - cliff."""
    def test(x):
        if x < xstar - cliff:
            return False, None
        y = -margin * min(1.0, (x - xstar)) if x >= xstar else slope * (xstar - x)
        return y <= 0, y
    return test


def _search(test, guess, width, tol, xmin=-100.0, xmax=100.0, margin=1.0):
    """The search as part_constraints starts it (slope prior -margin / tol), run on `test` to its end."""
    from goslice import charz_seq as cs
    s = cs.Search("t", guess, width, tol, xmin, xmax, -margin / tol, margin)
    seen = []
    while not s.done:
        ok, y = test(s.x)
        seen.append((s.x, ok))
        s.result(ok, y)
    return s, seen


def _bisect_tests(test, guess, width, tol):
    """Tests a plain bracketing bisection needs from the same start and first step (doubling steps until the
    bracket holds, then halving to tol): the reference the search is compared with."""
    lo = hi = None
    x, w, n = guess, width, 0
    while True:
        n += 1
        if test(x)[0]:
            hi = x
        else:
            lo = x
        if lo is not None and hi is not None and hi - lo <= tol:
            return n
        if lo is None:
            x, w = hi - w, 2 * w
        elif hi is None:
            x, w = lo + w, 2 * w
        else:
            x = (lo + hi) / 2


GUESSES = [-7.3, -0.4, 0.0, 0.26, 0.4, 3.9, 15.0]
CLIFFS = [0.0, 0.3, 5.0]


@pytest.mark.parametrize("guess", GUESSES)
@pytest.mark.parametrize("cliff", CLIFFS)
@pytest.mark.parametrize("width", [0.05, 0.25])
def test_search_brackets_the_boundary_within_its_resolution(guess, cliff, width):
    """From starts below and above x* = 0.25, with and without values near it: the result is the smallest passing
    x seen, at most one resolution above x*, confirmed by a fail at most one resolution below it."""
    tol = 0.05
    s, seen = _search(_curve(0.25, cliff), guess, width, tol)
    assert s.value == min(x for x, ok in seen if ok)
    assert 0.25 <= s.value <= 0.25 + tol
    assert s.hi - s.lo <= tol and not dict(seen)[s.lo] and dict(seen)[s.hi]
    assert s.n == len(seen)


def test_search_needs_fewer_tests_than_bisection():
    """Over the starts, widths and curves above (with steep and shallow push-out), the search needs fewer tests than
    bisection from the same start in all, and never more than 2 more on one entry (a secant step from points on
    the flat part can land on the side already known)."""
    tot_s = tot_b = 0
    for guess in GUESSES:
        for cliff in CLIFFS:
            for slope in (1.0, 20.0):
                for width in (0.05, 0.25):
                    c = _curve(0.25, cliff, slope=slope)
                    n = _search(c, guess, width, 0.05)[0].n
                    m = _bisect_tests(c, guess, width, 0.05)
                    assert n <= m + 2, (guess, cliff, slope, width, n, m)
                    tot_s, tot_b = tot_s + n, tot_b + m
    assert tot_s < tot_b, (tot_s, tot_b)


def test_search_undecided_after_the_count_is_an_error():
    """A pass/fail that never settles (every test at a new x flips the answer) ends by the count, as an error."""
    from goslice import GosliceError, charz_seq as cs
    flip = iter([True, False] * 20)
    with pytest.raises(GosliceError, match=rf"undecided after {cs.MAX_TESTS} tests"):
        _search(lambda x: (next(flip), None), 0.0, 1.0, 1e-9)


def test_search_bounds():
    """A pass at the lower bound ends with the bound; a fail at the upper bound is an error."""
    from goslice import GosliceError
    s, seen = _search(lambda x: (True, -1.0), 0.3, 0.05, 0.05, xmin=0.1)
    assert s.value == 0.1 and seen[-1] == (0.1, True)
    with pytest.raises(GosliceError, match="no pass up to the bound"):
        _search(lambda x: (False, None), 0.3, 0.05, 0.05, xmax=0.5)


@pytest.mark.parametrize("values, want", [({0: -1e-9, 1: 2e-9}, 1), ({0: 2e-9, 1: -1e-9}, 0),
                                          ({1: -1e-9, 0: 2e-9}, 0), ({1: 2e-9, 0: -1e-9}, 1)])
def test_worst_side_vector_is_the_largest_constraint(values, want):
    """The table keeps the side vector with the larger constraint at its fastest entry, in either order of the
    values and of the searches' ends."""
    from goslice import charz_seq as cs
    assert cs.worst_vector(values) == want


def test_seed_terms():
    """-40 and 125 C searches start from the same flop's 25 C result at the same supply, moved by what its family
    member moved between 25 C and there; at 25 C a flop starts from its family member when that one is characterized
    in the same run (an equalized flop: moved by what the equalizer moved in EQ_PAIR), else from typical values."""
    from goslice import charz_seq as cs
    by = {(c.temp, c.vdd): c for c in CORNERS}
    lo = min(c.vdd for c in CORNERS)
    c25, cm = by[(25, lo)], by[(-40, lo)]
    allf = [c.name for c in cellspec.select([]) if c.sequential]
    assert cs.seed_terms("sedff_2", cm, ["sedff_2"], CORNERS) == [(1, "sedff_2", c25)]
    assert cs.seed_terms("sedff_2", cm, ["sedff_1", "sedff_2"], CORNERS) == \
        [(1, "sedff_2", c25), (1, "sedff_1", cm), (-1, "sedff_1", c25)]
    assert cs.seed_terms("sedff_2", cm, ["sedff_2"], [cm]) == []
    assert cs.seed_terms("sedff_2", c25, ["sedff_1", "sedff_2"], CORNERS) == [(1, "sedff_1", c25)]
    assert cs.seed_terms("sedff_2", c25, ["sedff_2"], CORNERS) == []
    assert cs.seed_terms("dff_1", c25, allf, CORNERS) == []
    b, b0 = cs.EQ_PAIR
    assert cs.seed_terms("sedff_eq_1", c25, allf, CORNERS) == [(1, "sedff_1", c25), (1, b, c25), (-1, b0, c25)]
    assert cs.seed_terms(b, c25, allf, CORNERS) == [(1, cs.SEED_CELL[b], c25)]
    assert cs.seed_terms("sedff_eq_1", c25, ["sedff_1", "sedff_eq_1"], CORNERS) == [(1, "sedff_1", c25)]
    # every family seed is a flop of the library, and no chain of seeds loops
    flops = set(allf)
    assert set(cs.EQ_PAIR) <= flops
    for a, b in cs.SEED_CELL.items():
        assert {a, b} <= flops
        seen = {a}
        while b in cs.SEED_CELL:
            assert b not in seen
            seen.add(b)
            b = cs.SEED_CELL[b]


def _seed(vals, at_min=(), centre=None):
    return {"t": {"best": 0, "vals": dict(vals), "at_min": list(at_min), "centre": dict(centre or {"0": vals["0,0"]}),
                  "centre_at_min": [], "slopes": {}}}


def test_combine_seeds_adds_the_signed_terms():
    """The first term's values moved by the signed sum of the others' where all of them have the entry; an entry at
    its lower bound in another term, or a table another term lacks, keeps the first term's value."""
    from goslice import charz_seq as cs
    a = _seed({"0,0": 1.0, "0,1": 2.0, "1,0": 3.0})
    b = _seed({"0,0": 0.5, "0,1": 0.25, "1,0": 7.0}, at_min=["1,0"])
    c = _seed({"0,0": 0.125, "0,1": 1.0, "1,0": 1.0})
    got = cs.combine_seeds([(1, a), (1, b), (-1, c)])["t"]
    assert got["vals"] == {"0,0": 1.375, "0,1": 1.25, "1,0": 3.0}
    assert got["centre"] == {"0": 1.375}
    assert a["t"]["vals"]["0,0"] == 1.0                       # the terms are not changed
    assert cs.combine_seeds([(1, a), (1, {"u": b["t"]})])["t"]["vals"] == a["t"]["vals"]
    assert cs.combine_seeds([(1, a)]) == a


@pytest.mark.parametrize("xs", [(0.25, 0.55), (0.55, 0.25), (0.4, 0.43), (0.43, 0.4)])
def test_side_vectors_side_by_side_keep_the_worst(xs):
    """Two side vectors searched side by side from one start (as part_constraints does without a seed): the one
    with the larger constraint is kept, in either order of the vectors; the other stops once it has passed where
    the first failed (charz_seq.beaten), or ends; the kept value is within one resolution above the larger
    boundary."""
    from goslice import charz_seq as cs
    tol = 0.05
    curves = {vi: _curve(x, 0.3) for vi, x in enumerate(xs)}
    active = {vi: cs.Search(vi, 0.0, 0.2, tol, -100.0, 100.0, -1.0 / tol, 1.0) for vi in curves}
    ended, n = {}, 0
    while active:
        for vi, s in list(active.items()):
            s.result(*curves[vi](s.x))
            n += 1
            if s.done:
                ended[vi] = s.value
                del active[vi]
        for vi in cs.beaten(active, ended):
            ended[vi] = None
            del active[vi]
    vals = {k: v for k, v in ended.items() if v is not None}
    w = cs.worst_vector(vals)
    assert max(xs) <= vals[w] <= max(xs) + tol, (xs, ended)
    if abs(xs[0] - xs[1]) > tol:
        assert w == xs.index(max(xs)) and ended[1 - w] is None, ended


def test_beaten_needs_a_fail_at_or_above_the_pass():
    """A pass at x is beaten by another vector's fail (or end) at x or above it, not below it, and a vector that has
    not passed yet is never beaten."""
    from goslice import charz_seq as cs

    class S:
        def __init__(self, lo, hi):
            self.lo, self.hi = lo, hi
    assert cs.beaten({0: S(None, 1.0), 1: S(1.0, None)}, {}) == [0]
    assert cs.beaten({0: S(1.0, None), 1: S(None, 1.0)}, {}) == [1]
    assert cs.beaten({0: S(None, 1.0), 1: S(0.999, None)}, {}) == []
    assert cs.beaten({0: S(None, 1.0)}, {1: 1.0}) == [0]
    assert cs.beaten({0: S(None, 1.0)}, {1: 0.999}) == []
    assert cs.beaten({0: S(None, 1.0)}, {1: None}) == []
    assert cs.beaten({0: S(0.5, None)}, {1: 2.0}) == []


def test_one_resolution_step_closes_the_bracket():
    """A pass near the boundary with its push-out measured: the next test lies one resolution below it (the
    furthest that still closes the bracket) and ends the search, even where the step rounds to a hair over the
    resolution in floating point."""
    tol = 0.1
    s, seen = _search(_curve(0.37, 0.3), 0.41, 0.05, tol)
    assert [x for x, _ in seen] == [0.41, 0.41 - tol] and s.n == 2
    assert s.hi - s.lo > tol                                   # 0.41 - (0.41 - 0.1) in floating point
