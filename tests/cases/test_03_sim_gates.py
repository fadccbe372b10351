"""Level 3, the simulation gates: a gate that cannot judge raises GosliceError (one line naming the deck or log),
never a pass and never a failure string.

Each gate gets its input removed or garbled: the extracted truth-table, DC and clocked tests of a cell (goslice.sim)
on a truncated netlist, on a netlist without the cell's subcircuit, and on a run whose output lost its last
measurement lines (the real ngspice run, its returned text cut); the equalizer's threshold test (goslice.flops) on a
cut output; the slice's ngspice benches (goslice.slice.bench: scan session, first-fail scan test, core vectors) on a
cut output of a fake ngspice run (a few lines of text made from the model; the slice itself is not simulated here);
the slice's Icarus benches on a missing, a truncated and an early-stopping structural netlist, and on one that prints
an extra result row. Each garbled case is paired with the same gate on the intact input, which passes."""
import re
from pathlib import Path

import pytest

import damage

from goslice import GosliceError, cellspec, flops, layout, sim, tools
from goslice.signoff import _write
from goslice.slice import bench, netlist
from goslice.slice.model import N, scan_test

MEAS_LINE = re.compile(r"^\s*[^\s=]+\s*=\s*[-+0-9.eE]+\s*$")


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """{cell name: its Magic R+C netlist}: inv_1 and nand2_1 (truth table), conb_1 (DC test), dff_1 (clocked test),
    sdff_eq_1 (threshold test)."""
    out = {}
    for name in ("inv_1", "nand2_1", "conb_1", "dff_1", "sdff_eq_1"):
        c = cellspec.get(name)
        wd = tmp_path_factory.mktemp(name)
        b, _ = layout.build(c)
        gds = _write(b.cell, wd / f"{c.full}.gds")
        out[name] = tools.extract(gds, c.full, wd, rc=True)
    return out


def _cut_ngspice(n, decks=""):
    """tools.ngspice that runs the real ngspice and returns its output without the last n measurement lines
    (`name = number`) when the deck's name starts with `decks`."""
    real = tools.ngspice

    def run(deck, cwd, log="ngspice.log", **kw):
        out = real(deck, cwd, log, **kw)
        if not Path(deck).name.startswith(decks):
            return out
        lines = out.splitlines()
        drop = [i for i, l in enumerate(lines) if MEAS_LINE.match(l)][-n:]
        assert len(drop) == n, out
        return "\n".join(l for i, l in enumerate(lines) if i not in drop) + "\n"
    return run


def _one_line(e):
    assert "\n" not in str(e.value), str(e.value)


# ---------------------------------------------------------------- extracted cells (goslice.sim)
@pytest.mark.parametrize("name, n", [("inv_1", 4), ("nand2_1", 8)])
def test_truth_table_output_without_measurements_is_an_error(extracted, tmp_path, monkeypatch, name, n):
    """n measurements per corner (vectors x outputs x 2 supplies); the first corner's run loses its last two."""
    c = cellspec.get(name)
    assert sim.check_function(c, extracted[name], tmp_path / "intact") == []
    monkeypatch.setattr(sim, "ngspice", _cut_ngspice(2))
    with pytest.raises(GosliceError, match=rf"^ngspice printed {n - 2} of {n} measurements of tt_tt_27\.sp "
                                           rf"\(first missing: y_hi_\d+\); see \S+/cut/tt_tt_27\.log$") as e:
        sim.check_function(c, extracted[name], tmp_path / "cut")
    _one_line(e)


def test_truth_table_value_that_is_not_a_number_is_an_error(extracted, tmp_path, monkeypatch):
    real = tools.ngspice
    monkeypatch.setattr(sim, "ngspice", lambda *a, **k: re.sub(r"^(y_lo_1\s*=\s*)\S+", r"\1nan", real(*a, **k),
                                                               flags=re.M))
    with pytest.raises(GosliceError, match=r"printed 3 of 4 measurements .*first missing: y_lo_1"):
        sim.check_function(cellspec.get("inv_1"), extracted["inv_1"], tmp_path / "nan")


@pytest.mark.parametrize("cut", ["half", "no_ends", "header"])
def test_truncated_netlist_is_an_error(extracted, tmp_path, cut):
    """The cell's R+C netlist cut to its first half, without its .ends, or to its .subckt line: ngspice stops and the
    gate raises an error naming the run's log."""
    c = cellspec.get("inv_1")
    lines = Path(extracted["inv_1"]).read_text().splitlines()
    keep = {"half": lines[:len(lines) // 2], "no_ends": [l for l in lines if not l.startswith(".ends")],
            "header": [l for l in lines if l.startswith(".subckt")]}[cut]
    bad = tmp_path / f"{c.full}_rc.spice"
    bad.write_text("\n".join(keep) + "\n")
    with pytest.raises(GosliceError, match=r"^ngspice .*; see \S+/tt_tt_27\.log$") as e:
        sim.check_function(c, bad, tmp_path / "sim")
    _one_line(e)


def test_netlist_without_the_cells_subckt_is_an_error(extracted, tmp_path):
    c = cellspec.get("inv_1")
    bad = tmp_path / "other.spice"
    bad.write_text(Path(extracted["inv_1"]).read_text().replace(f".subckt {c.full} ", ".subckt other_cell "))
    with pytest.raises(GosliceError, match=rf"^{re.escape(str(bad))}: no subckt {c.full}$"):
        sim.check_function(c, bad, tmp_path / "sim")


def test_dc_test_output_without_measurements_is_an_error(extracted, tmp_path, monkeypatch):
    """conb_1 (no inputs): supply current and both outputs at each supply, 6 printed values per corner."""
    c = cellspec.get("conb_1")
    assert sim.check_function(c, extracted["conb_1"], tmp_path / "intact") == []
    monkeypatch.setattr(sim, "ngspice", _cut_ngspice(1))
    with pytest.raises(GosliceError, match=r"^ngspice printed 5 of 6 measurements of dc_tt_27\.sp "
                                           r"\(first missing: v\(lo_hi\)\); see \S+/dc_tt_27\.log$") as e:
        sim.check_function(c, extracted["conb_1"], tmp_path / "cut")
    _one_line(e)


def test_sequence_test_output_without_measurements_is_an_error(extracted, tmp_path, monkeypatch):
    """dff_1 at tt 27 C: its SEQUENCE's cycles x 2 supplies; the run loses its last three measurement lines."""
    c = cellspec.get("dff_1")
    n = 2 * len(cellspec.sequence_expect(c))      # the count in the message shows the real run printed all n
    monkeypatch.setattr(sim, "ngspice", _cut_ngspice(3))
    with pytest.raises(GosliceError, match=rf"^ngspice printed {n - 3} of {n} measurements of seq_tt_27\.sp "
                                           rf"\(first missing: q_hi_\d+\); see \S+/seq_tt_27\.log$") as e:
        sim.check_sequence(c, extracted["dff_1"], tmp_path / "cut", corners=[("tt", 27)])
    _one_line(e)


def test_sequence_test_on_a_truncated_netlist_is_an_error(extracted, tmp_path):
    c = cellspec.get("dff_1")
    text = Path(extracted["dff_1"]).read_text()
    bad = tmp_path / f"{c.full}_rc.spice"
    bad.write_text(text[:len(text) // 2])
    with pytest.raises(GosliceError, match=r"^ngspice .*; see \S+/seq_tt_27\.log$"):
        sim.check_sequence(c, bad, tmp_path / "sim", corners=[("tt", 27)])


def test_empty_sequence_is_an_error(extracted, tmp_path):
    with pytest.raises(GosliceError, match="dff_1: empty SEQUENCE"):
        sim.check_sequence(cellspec.get("dff_1"), extracted["dff_1"], tmp_path, sequence=[], corners=[("tt", 27)])


# ---------------------------------------------------------------- threshold test (goslice.flops)
def test_threshold_test_output_without_measurements_is_an_error(extracted, tmp_path, monkeypatch):
    """sdff_eq_1 at 27 C: the switching-point run measures Q before and after the sweep and the crossing for each
    stored state (6 values); the reference sweep measures its crossing (1 value)."""
    c = cellspec.get("sdff_eq_1")
    monkeypatch.setattr(flops, "_PAIR_VM", {})         # the reference runs here, not from an earlier test's cache
    monkeypatch.setattr(flops, "ngspice", _cut_ngspice(1, "vm_"))
    with pytest.raises(GosliceError, match=r"^ngspice printed 5 of 6 measurements of vm_27\.sp \(first missing: "
                                           r"\w+_q1\); see \S+/vm_27\.log$") as e:
        flops.check_threshold_shift(c, extracted["sdff_eq_1"], tmp_path / "vm", temps=(27,))
    _one_line(e)
    monkeypatch.setattr(flops, "_PAIR_VM", {})
    monkeypatch.setattr(flops, "ngspice", _cut_ngspice(1, "ref_"))
    with pytest.raises(GosliceError, match=r"^ngspice printed 0 of 1 measurements of ref_27\.sp \(first missing: "
                                           r"vm\); see \S+/ref_27\.log$"):
        flops.check_threshold_shift(c, extracted["sdff_eq_1"], tmp_path / "ref", temps=(27,))


def test_threshold_crossing_reported_failed_is_a_failure_and_a_lost_one_an_error(extracted, tmp_path, monkeypatch):
    """A crossing that ngspice reports as failed (its `.meas ... failed!` note) is a result of the cell: a failure
    string. The same crossing gone without that note is a lost measurement: an error."""
    c = cellspec.get("sdff_eq_1")
    runs = {}

    def real(deck, cwd, log="ngspice.log", **kw):         # one real run per deck text (both cases write the same)
        key = Path(deck).read_text()
        if key not in runs:
            runs[key] = tools.ngspice(deck, cwd, log, **kw)
        return runs[key]

    meas = re.compile(r"^tx_q0\s*=.*$", re.M)

    def failed(deck, cwd, log="ngspice.log", **kw):
        out = real(deck, cwd, log, **kw)
        if not Path(deck).name.startswith("vm_"):
            return out
        assert meas.search(out), out
        return meas.sub("Error: measure  tx_q0  when(WHEN) : out of interval\n"
                        " .meas tran tx_q0 when v(xq0.e)=0.2 cross=  last     failed!", out)

    monkeypatch.setattr(flops, "ngspice", failed)
    fails, table = flops.check_threshold_shift(c, extracted["sdff_eq_1"], tmp_path / "failed", temps=(27,))
    assert "27 C, Q=0: e never crossed VDD/2" in fails and 27 not in table, fails

    def lost(deck, cwd, log="ngspice.log", **kw):
        out = real(deck, cwd, log, **kw)
        return meas.sub("", out) if Path(deck).name.startswith("vm_") else out

    monkeypatch.setattr(flops, "ngspice", lost)
    with pytest.raises(GosliceError, match=r"printed 5 of 6 measurements of vm_27\.sp \(first missing: tx_q0\)"):
        flops.check_threshold_shift(c, extracted["sdff_eq_1"], tmp_path / "lost", temps=(27,))


# ---------------------------------------------------------------- the slice's ngspice benches (goslice.slice.bench)
SCAN_PORTS = (["CLK", "SE", "SI"] + [f"A[{i}]" for i in range(N)] + [f"B[{i}]" for i in range(N)] + ["CI"]
              + [f"S[{i}]" for i in range(N)] + ["CO", "SO", "VPWR", "VGND"])
CORE_PORTS = ([f"AQ[{i}]" for i in range(N)] + [f"BQ[{i}]" for i in range(N)] + ["CIQ"]
              + [f"SD[{i}]" for i in range(N)] + ["C8", "VPWR", "VGND"])


def _stub(path, top, ports):
    """A netlist holding only the slice's (or core's) ports: enough for the benches to write their decks; the runs
    themselves are fake."""
    path.write_text(f".subckt {top} {' '.join(ports)}\n.ends\n")
    return path


def _fake_ngspice(bit, cut=0, calls=None):
    """A stand-in for tools.ngspice on the slice benches: reads the deck (and the circuit files it sources), and
    returns `name = value` for each `.meas` in them, the value being the supply times bit(output key, k) (output key
    as in the node name: so, co, s3, sd3, c8), without the last `cut` lines; the text is also written to the log."""
    def run(deck, cwd, log="ngspice.log", **_):
        text = Path(deck).read_text()
        texts = [text] + [Path(f).read_text() for f in re.findall(r"^source (\S+)$", text, re.M)]
        lines = []
        for t in texts:
            vdd = {s: float(v) for s, v in re.findall(r"^Vdd_(\w+) vdd_\w+ 0 (\S+)$", t, re.M)}
            for name in re.findall(r"^\.meas tran (\S+) find ", t, re.M):
                key, sfx, k = re.fullmatch(r"(\w+?)_(\w+)_(\d+)", name).groups()
                lines.append(f"{name:<20}=  {vdd[sfx] * bit(key, int(k)):.6e}")
        assert lines, text
        out = "\n".join(lines[:len(lines) - cut]) + "\n"
        (Path(cwd) / log).write_text(out)
        if calls is not None:
            calls.append((Path(deck).name, len(lines)))
        return out
    return run


def _scan_bit(key, k):
    """The model's SO, CO, S[i] after edge k of the scan sequence (model.scan_test of bench.SCAN_PAIRS)."""
    so, s, co = scan_test(bench.SCAN_PAIRS)[1][k]
    return ({"so": so, "co": co} | {f"s{i}": (s >> i) & 1 for i in range(N)})[key]


def test_scan_session_output_without_measurements_is_an_error(tmp_path, monkeypatch):
    net = _stub(tmp_path / "slice8_stub.spice", "slice8", SCAN_PORTS)
    runs = [bench.ScanRun(net, "slice8", "lo", 0.4), bench.ScanRun(net, "slice8", "hi", 1.8)]
    cycles = len(scan_test(bench.SCAN_PAIRS)[1])
    n = 2 * cycles * len(bench.OUTS)
    monkeypatch.setattr(bench, "ngspice", _fake_ngspice(_scan_bit))
    fails, stream, _ = bench.scan_session(runs, tmp_path / "intact", "s")
    assert fails == [] and len(stream["lo"]) == cycles
    monkeypatch.setattr(bench, "ngspice", _fake_ngspice(_scan_bit, cut=5))
    with pytest.raises(GosliceError, match=rf"^ngspice printed {n - 5} of {n} measurements of s\.sp \(first missing: "
                                           rf"\S+_hi_{cycles - 1}\); see \S+/cut/s\.log$") as e:
        bench.scan_session(runs, tmp_path / "cut", "s")
    _one_line(e)
    # the whole lo circuit lost (a session that stopped after its first circuit)
    monkeypatch.setattr(bench, "ngspice", _fake_ngspice(_scan_bit, cut=n // 2))
    with pytest.raises(GosliceError, match=rf"printed {n // 2} of {n} measurements of s\.sp \(first missing: so_hi_0\)"):
        bench.scan_session(runs, tmp_path / "half", "s")


def test_first_fail_scan_test_output_without_measurements_is_an_error(tmp_path, monkeypatch):
    """damage.first_fail_scan, the damaged slice's path: its cut first part loses a measurement -> an error, not a
    failure list that would end the test as 'failed'."""
    net = _stub(tmp_path / "slice8_stub.spice", "slice8", SCAN_PORTS)
    calls = []
    monkeypatch.setattr(bench, "ngspice", _fake_ngspice(_scan_bit, calls=calls))
    fails, _, _ = damage.first_fail_scan(net, "slice8", tmp_path / "intact", vsup=(0.4, 1.8))
    Lc = len(bench.Slice8().chain())
    assert fails == [] and calls == [("slice8_scan_first.sp", (Lc + 2) * len(bench.OUTS)),
                                     ("slice8_scan.sp", 2 * len(scan_test(bench.SCAN_PAIRS)[1]) * len(bench.OUTS))]
    monkeypatch.setattr(bench, "ngspice", _fake_ngspice(_scan_bit, cut=1))
    m = (Lc + 2) * len(bench.OUTS)
    with pytest.raises(GosliceError, match=rf"^ngspice printed {m - 1} of {m} measurements of slice8_scan_first\.sp "
                                           rf"\(first missing: s7_lo_{Lc + 1}\); see \S+/slice8_scan_first\.log$"):
        damage.first_fail_scan(net, "slice8", tmp_path / "cut", vsup=(0.4, 1.8))


def test_scan_test_on_a_netlist_without_the_top_is_an_error(tmp_path):
    net = _stub(tmp_path / "other.spice", "other", SCAN_PORTS)
    with pytest.raises(GosliceError, match=r"other\.spice: no subckt slice8$"):
        bench.scan_session([bench.ScanRun(net, "slice8", "lo", 0.4)], tmp_path / "sim", "s")


def test_core_vectors_output_without_measurements_is_an_error(tmp_path, monkeypatch):
    net = _stub(tmp_path / "core_stub.spice", "slice8_core", CORE_PORTS)
    vecs = bench.vectors()

    def bit(key, k):
        want = bench.expect(*vecs[k])
        return want["C8"] if key == "c8" else want[f"SD[{key[2:]}]"]

    n = 2 * len(vecs) * (N + 1)
    monkeypatch.setattr(bench, "ngspice", _fake_ngspice(bit))
    fails, got, _ = bench.run_core(net, "slice8_core", tmp_path / "intact", vsup=(0.4, 1.8))
    assert fails == [] and got == {(v, k): ((a + b + ci) & 0xFF, (a + b + ci) >> 8) for v in (0.4, 1.8)
                                   for k, (a, b, ci) in enumerate(vecs)}
    monkeypatch.setattr(bench, "ngspice", _fake_ngspice(bit, cut=2))
    with pytest.raises(GosliceError, match=rf"^ngspice printed {n - 2} of {n} measurements of slice8_core_vectors\.sp "
                                           rf"\(first missing: c8_hi_\d+\); see \S+/slice8_core_vectors\.log$") as e:
        bench.run_core(net, "slice8_core", tmp_path / "cut", vsup=(0.4, 1.8))
    _one_line(e)


# ---------------------------------------------------------------- the slice's Icarus benches
@pytest.fixture(scope="module")
def struct_netlists(tmp_path_factory):
    """{'scan': (netlist, top), 'core': (netlist, top)}: the structural netlists of the full slice and of its core
    (goslice.slice.netlist)."""
    d = tmp_path_factory.mktemp("struct")
    out = {}
    for kind, full in (("scan", True), ("core", False)):
        nl = netlist.build(full=full)
        v, _ = netlist.write(nl, d / kind)
        out[kind] = (v, nl.top)
    return out


def _icarus(kind):
    return bench.icarus_scan if kind == "scan" else bench.icarus_core


def _garbled(kind, v, how, path):
    text = Path(v).read_text()
    if how == "truncated":
        text = text[:len(text) // 2]
    elif how == "stops_early":          # the module exists, and ends the run after two result rows
        text = text.replace("endmodule", "initial #250 $finish;\nendmodule", 1)
    elif how == "extra_row":            # one result row more than the sequence has
        row = "R 0 00000000 0" if kind == "scan" else "R 0 0 0 00000000 0"
        text = text.replace("endmodule", f'initial #1 $display("{row}");\nendmodule', 1)
    path.write_text(text)
    return path


@pytest.mark.parametrize("kind", ["scan", "core"])
def test_icarus_intact_netlist_passes(struct_netlists, tmp_path, kind):
    v, top = struct_netlists[kind]
    r = _icarus(kind)(v, top, tmp_path)
    assert (r[0] if kind == "scan" else r) == []


@pytest.mark.parametrize("kind", ["scan", "core"])
def test_icarus_missing_netlist_is_an_error(struct_netlists, tmp_path, kind):
    _, top = struct_netlists[kind]
    with pytest.raises(GosliceError, match=rf"^missing: structural netlist {re.escape(str(tmp_path / 'gone.v'))}$"):
        _icarus(kind)(tmp_path / "gone.v", top, tmp_path / "sim")


@pytest.mark.parametrize("kind", ["scan", "core"])
def test_icarus_truncated_netlist_is_an_error(struct_netlists, tmp_path, kind):
    v, top = struct_netlists[kind]
    bad = _garbled(kind, v, "truncated", tmp_path / "half.v")
    with pytest.raises(GosliceError, match=rf"^iverilog exited with code \d+; see \S+/sim/iverilog_{kind}\.log$") as e:
        _icarus(kind)(bad, top, tmp_path / "sim")
    _one_line(e)


@pytest.mark.parametrize("how", ["stops_early", "extra_row"])
@pytest.mark.parametrize("kind", ["scan", "core"])
def test_icarus_wrong_number_of_rows_is_an_error(struct_netlists, tmp_path, kind, how):
    v, top = struct_netlists[kind]
    n = len(scan_test(bench.SCAN_PAIRS)[1]) if kind == "scan" else len(bench.vectors())
    got = 2 if how == "stops_early" else n + 1
    bad = _garbled(kind, v, how, tmp_path / f"{how}.v")
    with pytest.raises(GosliceError, match=rf"^vvp printed {got} result rows of {n} for {how}\.v; "
                                           rf"see \S+/sim/vvp_{kind}\.log$") as e:
        _icarus(kind)(bad, top, tmp_path / "sim")
    _one_line(e)
