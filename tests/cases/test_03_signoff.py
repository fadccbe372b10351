"""Level 3: full sign-off of every registered cell (Magic DRC, KLayout deck, LVS, extracted simulation,
XOR, LEF) and the abutment array; plus damaged copies that each check must catch."""
import re
from pathlib import Path

import gdstk
import pytest

from goslice import cellspec, layout, tools
from goslice.signoff import tapped, _write
from goslice.tech import R, L, snap

CELLS = sorted(cellspec.all_cells())


@pytest.mark.parametrize("name", CELLS)
def test_magic_drc_clean(signoff_results, name):
    assert signoff_results[name]["magic"] == {}


@pytest.mark.parametrize("name", CELLS)
def test_klayout_drc_clean(signoff_results, name):
    assert signoff_results[name]["klayout"] == {}


@pytest.mark.parametrize("name", CELLS)
def test_lvs(signoff_results, name):
    r = signoff_results[name]
    assert r["lvs_ok"], r["lvs"]
    assert r["lvs"] == ("match" if cellspec.get(name).fets else "pins match (no devices)")


@pytest.mark.parametrize("name", CELLS)
def test_extracted_function(signoff_results, name):
    assert signoff_results[name]["sim"] == []


@pytest.mark.parametrize("name", CELLS)
def test_not_a_kit_cell(signoff_results, name):
    m = signoff_results[name]["xor"]
    if cellspec.get(name).fets:
        assert m == []
    else:   # rails-only fill cells: only the kit fill of the same width may coincide on these four layers
        assert m in ([], [f"sky130_fd_sc_hd__{name}"])


def test_abutment_array_clean(signoff_results):
    a = signoff_results["__array__"]
    assert a["magic"] == {} and a["klayout"] == {}


# ---------------------------------------------------------------- damaged copies ---------------------
def _inv1():
    c = cellspec.get("inv_1")
    b, W = layout.build(c)
    return c, b


def _pad(b, net):
    return next(s for lay, n, s in b.shapes if lay == "li1" and n == net and s[1] < 1.2 < s[3] and s[2] - s[0] < 0.2)


def _strap_x0(b, net):
    return min(s[0] for lay, n, s in b.shapes if lay == "li1" and n == net)


@pytest.mark.parametrize("cut,expect_error", [(0.0, False), (R("grid"), True)])
def test_spacing_cut_fails_drc(tmp_path, cut, expect_error):
    """Extend the A pad of inv_1 towards the Y strap to li.3 - cut; at exactly li.3 both decks are clean,
    one grid step closer both report li.3 and nothing else."""
    c, b = _inv1()
    x0, y0, x1, y1 = _pad(b, "A")
    gap_to = _strap_x0(b, "Y")
    new_x1 = round(gap_to - R("li.3") + cut, 4)
    ld = L("li1")
    b.cell.add(gdstk.rectangle((x1, y0), (new_x1, y1), layer=ld[0], datatype=ld[1]))
    top = tapped(b.cell)
    gds = _write(top, tmp_path / "damaged.gds")
    mg = tools.magic_drc(gds, top.name, tmp_path)
    kl = tools.klayout_drc(gds, top.name, tmp_path, threads=1)
    if expect_error:
        assert set(mg) == {"Local interconnect spacing < 0.17um (li.3)"}
        assert set(kl) == {"li.3"}
    else:
        assert mg == {} and kl == {}


def test_only_contact_removed_fails_lvs(tmp_path):
    """Remove the poly contact of inv_1's gate (the only contact of node A): LVS must fail."""
    c, b = _inv1()
    pc0 = snap(R("npc.y0") + R("licon.15"))
    lic = L("licon1")
    victims = [p for p in b.cell.polygons if (p.layer, p.datatype) == lic and abs(p.bounding_box()[0][1] - pc0) < 1e-6]
    assert len(victims) == 1
    b.cell.remove(*victims)
    gds = _write(b.cell, tmp_path / "damaged.gds")
    net = tools.extract(gds, c.full, tmp_path, rc=False)
    ref = tmp_path / "ref.spice"
    ref.write_text(c.circuit.strip() + "\n")
    ok, why = tools.lvs(net, c.full, ref, c.full, tmp_path)
    # the A label's li1 pad no longer reaches the gate: the layout's pin A joins no device
    assert not ok and why.startswith(f"port errors in {c.full}: A (no matching pin)"), why


def _li3_damaged_inv1():
    """inv_1 with its A pad one grid step closer than li.3 to the Y strap (as in test_spacing_cut_fails_drc)."""
    c, b = _inv1()
    x0, y0, x1, y1 = _pad(b, "A")
    ld = L("li1")
    b.cell.add(gdstk.rectangle((x1, y0), (round(_strap_x0(b, "Y") - R("li.3") + R("grid"), 4), y1),
                               layer=ld[0], datatype=ld[1]))
    return b.cell


def test_batched_drc_equals_one_run_per_top(tmp_path):
    """The sign-off runs Magic and the KLayout deck on many top cells in one process each (tools.magic_drc_many,
    tools.klayout_drc_many); each top's result must equal the one-top-per-process run (tools.magic_drc,
    tools.klayout_drc) on tops with errors: the li.3-damaged inv_1 between taps; two of it 20 um apart (errors inside
    subcells that do not interact, which Magic copies up); dff_1 alone (no taps: nwell.4, LU.2, LU.3)."""
    bad = _li3_damaged_inv1()
    dff = cellspec.get("dff_1")
    dcell, _ = layout.build(dff)
    far = gdstk.Cell("far_pair")
    far.add(gdstk.Reference(bad, (0, 0)), gdstk.Reference(bad, (20.0, 0)))
    lone = gdstk.Cell("lone_dff")
    lone.add(gdstk.Reference(dcell.cell, (0, 0)))
    tops = [tapped(bad), far, lone]
    lib = gdstk.Library("goslice_sc_lv", unit=1e-6, precision=1e-9)
    for t in tops:
        lib.add(t)
    lib.add(*{d.name: d for t in tops for d in t.dependencies(True)}.values())
    gds = tmp_path / "tops.gds"
    lib.write_gds(str(gds))
    names = [t.name for t in tops]
    one = {}
    for t in tops:             # one GDS per top, one process per run (as the sign-off did)
        (tmp_path / t.name).mkdir()
        g = _write(t, tmp_path / t.name / "top.gds")
        one[t.name] = (tools.magic_drc(g, t.name, tmp_path / t.name), tools.klayout_drc(g, t.name, tmp_path / t.name, threads=1))
    (tmp_path / "many").mkdir()
    mg = tools.magic_drc_many(gds, names, tmp_path / "many")
    kl = tools.klayout_drc_many([(gds, n, tmp_path / "many" / f"{n}.lyrdb") for n in names], tmp_path / "many")
    assert {n: (mg[n], k) for n, k in zip(names, kl)} == one
    assert "Local interconnect spacing < 0.17um (li.3)" in one["far_pair"][0] and "li.3" in one["far_pair"][1]
    assert set(one[names[0]][0]) == {"Local interconnect spacing < 0.17um (li.3)"} and set(one[names[0]][1]) == {"li.3"}
    assert any("nwell.4" in k for k in one["lone_dff"][0])


# ---------------------------------------------------------------- the extraction cache (tools.extract) -----
def _cell_gds(name, path):
    b, _ = layout.build(cellspec.get(name))
    return _write(b.cell, path)


def test_extract_cache_hit_is_byte_identical(tmp_path, monkeypatch):
    """dff_1's R+C and LVS netlists: Magic once per kind (an empty cache), a cache hit of both (Magic must not run), and
    both from one Magic process (tools.extract_both, another empty cache) give the same bytes."""
    gds = _cell_gds("dff_1", tmp_path / "dff_1.gds")
    top = cellspec.get("dff_1").full
    for d in "abc":
        (tmp_path / d).mkdir()
    monkeypatch.setattr(tools, "extract_cache_dir", lambda: tmp_path / "cacheA")
    first = [tools.extract(gds, top, tmp_path / "a", rc=rc).read_bytes() for rc in (False, True)]
    real_magic = tools.magic
    monkeypatch.setattr(tools, "magic", lambda *a, **k: pytest.fail("a cache hit ran Magic"))
    hit = [f.read_bytes() for f in tools.extract_both(gds, top, tmp_path / "b")]
    assert (tmp_path / "b" / "extract_rc.log").read_bytes() == (tmp_path / "a" / "extract_rc.log").read_bytes()
    monkeypatch.setattr(tools, "magic", real_magic)
    monkeypatch.setattr(tools, "extract_cache_dir", lambda: tmp_path / "cacheB")
    both = [f.read_bytes() for f in tools.extract_both(gds, top, tmp_path / "c")]
    assert first == hit == both
    assert b"sky130_fd_pr__nfet_01v8_lvt" in first[1] and b"\nC" in first[1] and b"\nR" in first[1]
    assert b"\nC" not in first[0] and b"\nR" not in first[0]
    assert len(list((tmp_path / "cacheA").iterdir())) == 2 and len(list((tmp_path / "cacheB").iterdir())) == 2


def test_extract_cache_misses_on_a_moved_shape(tmp_path, monkeypatch):
    """One li1 shape of inv_1 moved by one grid step: another key, and Magic runs again."""
    monkeypatch.setattr(tools, "extract_cache_dir", lambda: tmp_path / "cache")
    runs = []
    real_magic = tools.magic
    monkeypatch.setattr(tools, "magic", lambda *a, **k: runs.append(1) or real_magic(*a, **k))
    c = cellspec.get("inv_1")
    b, _ = layout.build(c)
    g1 = _write(b.cell, tmp_path / "one.gds")
    tools.extract(g1, c.full, tmp_path, rc=False)
    tools.extract(g1, c.full, tmp_path, rc=False)
    assert len(runs) == 1
    next(p for p in b.cell.polygons if (p.layer, p.datatype) == tuple(L("li1"))).translate(R("grid"), 0)
    g2 = _write(b.cell, tmp_path / "two.gds")
    assert g2.read_bytes() != g1.read_bytes()
    tools.extract(g2, c.full, tmp_path, rc=False)
    assert len(runs) == 2 and len(list((tmp_path / "cache").iterdir())) == 2


def _slow_copyfile(src, dst, **kw):
    """shutil.copyfile in 1 kB pieces, 1 ms apart: a file being written stays partial for a while."""
    import time
    with open(src, "rb") as a, open(dst, "wb") as b:
        while piece := a.read(1024):
            b.write(piece)
            b.flush()
            time.sleep(0.001)
    return dst


def _extract_worker(gds, top, wd, cache, barrier, q):
    tools.extract_cache_dir = lambda: cache
    tools.shutil.copyfile = _slow_copyfile
    barrier.wait()
    q.put(tools.extract(gds, top, wd, rc=True).read_bytes())


def test_extract_cache_two_workers_at_once(tmp_path):
    """Two processes extract sedff_eq_1 (R+C) at the same moment into one empty cache: both get the same bytes, one
    entry is left (no staging folder), and while they run every entry visible in the cache holds the whole netlist
    (the workers copy files slowly, so a file written in place would be seen partial)."""
    import hashlib
    import multiprocessing as mp
    import threading
    import time
    c = cellspec.get("sedff_eq_1")
    gds = _cell_gds("sedff_eq_1", tmp_path / "cell.gds")
    cache = tmp_path / "cache"
    cache.mkdir()
    ctx = mp.get_context("spawn")     # as goslice.tools.process_pool: no fork of a process with threads
    barrier, q = ctx.Barrier(3), ctx.Queue()
    ps = [ctx.Process(target=_extract_worker, args=(gds, c.full, tmp_path / f"w{i}", cache, barrier, q))
          for i in range(2)]
    for i, p in enumerate(ps):
        (tmp_path / f"w{i}").mkdir()
        p.start()
    seen, looks, stop = set(), [0], threading.Event()

    def watch():
        while not stop.is_set():
            for e in cache.iterdir():
                if not e.name.startswith("."):
                    f = e / f"{c.full}_rc.spice"
                    seen.add(hashlib.sha256(f.read_bytes()).hexdigest() if f.exists() else "no netlist")
            looks[0] += 1
            time.sleep(0.001)

    w = threading.Thread(target=watch)
    w.start()
    barrier.wait()
    outs = [q.get(timeout=600) for _ in ps]
    for p in ps:
        p.join()
    stop.set()
    w.join()
    assert all(p.exitcode == 0 for p in ps)
    assert outs[0] == outs[1] and b".subckt" in outs[0]
    assert len(list(cache.iterdir())) == 1
    assert looks[0] > 10 and seen == {hashlib.sha256(outs[0]).hexdigest()}


def test_signoff_charz_and_flops_extract_the_same_gds_bytes(tmp_path, monkeypatch):
    """The extraction cache is shared only if every caller hands Magic the same GDS bytes: the sign-off, the
    characterizer (charz._extract_one) and the flop tests (flops.build_and_extract) for sdff_eq_1."""
    from goslice import charz, flops, signoff
    seen = {}

    class Stop(Exception):
        pass

    def grab(who):
        def f(gds, top, cwd, *a, **k):
            seen[who] = (Path(gds).read_bytes(), top)
            raise Stop
        return f
    monkeypatch.setattr(tools, "extract_both", grab("signoff"))
    with pytest.raises(Stop):
        signoff.check_cell("sdff_eq_1", tmp_path / "s")
    monkeypatch.setattr(tools, "extract_both", grab("flops"))
    with pytest.raises(Stop):
        flops.build_and_extract(cellspec.get("sdff_eq_1"), tmp_path / "f")
    monkeypatch.setattr(tools, "extract", grab("charz"))
    with pytest.raises(Stop):
        charz._extract_one("sdff_eq_1")
    assert seen["signoff"] == seen["flops"] == seen["charz"]
    assert seen["charz"][1] == "goslice_sc_lv__sdff_eq_1" and seen["charz"][0].startswith(b"\x00\x06\x00\x02")


# ---------------------------------------------------------------- each gate fails closed ------------
# A gate that cannot judge its input raises GosliceError with one line; it never returns an empty (clean) count or a
# match. Each test below removes or garbles one input of one gate: a missing file, a wrong top cell, a cut file, a
# cut report or tool output.
from goslice import GosliceError


@pytest.fixture(scope="module")
def tapped_inv1(tmp_path_factory):
    """inv_1 between two kit taps: (GDS path, top name)."""
    d = tmp_path_factory.mktemp("tapped_inv1")
    c, b = _inv1()
    top = tapped(b.cell)
    return _write(top, d / "tapped.gds"), top.name


def _cut(src, dst, frac):
    data = Path(src).read_bytes()
    Path(dst).write_bytes(data[:int(len(data) * frac)])
    return Path(dst)


@pytest.mark.parametrize("deck", ["magic", "klayout"])
def test_drc_of_a_missing_gds_is_an_error(tmp_path, deck):
    run = tools.magic_drc if deck == "magic" else tools.klayout_drc
    with pytest.raises(GosliceError, match=r"GDS not found: .*nosuch\.gds"):
        run(tmp_path / "nosuch.gds", "tapped_goslice_sc_lv__inv_1", tmp_path)


@pytest.mark.parametrize("deck", ["magic", "klayout"])
def test_drc_of_a_wrong_top_is_an_error(tmp_path, tapped_inv1, deck):
    """Magic's `load` of a name the GDS does not hold creates an empty cell and reports `No errors found`."""
    gds, _ = tapped_inv1
    run = tools.magic_drc if deck == "magic" else tools.klayout_drc
    with pytest.raises(GosliceError, match="top cell tapped_goslice_sc_lv__nosuch not in"):
        run(gds, "tapped_goslice_sc_lv__nosuch", tmp_path)


@pytest.mark.parametrize("deck", ["magic", "klayout"])
def test_drc_of_a_cut_gds_is_an_error(tmp_path, tapped_inv1, deck):
    gds, top = tapped_inv1
    cut = _cut(gds, tmp_path / "cut.gds", 0.6)
    run = tools.magic_drc if deck == "magic" else tools.klayout_drc
    with pytest.raises(GosliceError, match=r"cut\.gds could not be read"):
        run(cut, top, tmp_path)


def test_magic_drc_of_a_gds_with_an_undefined_cell_is_an_error(tmp_path, tapped_inv1):
    """The top refers to a cell the GDS never defines: KLayout reads it as an empty cell, Magic prints `Cell ...
    couldn't be read` and then `No errors found`; the gate stops on Magic's message."""
    gds, top = tapped_inv1
    lib = gdstk.read_gds(str(gds))
    t = next(c for c in lib.cells if c.name == top)
    t.add(gdstk.Reference("goslice_undefined_cell", (1.0, 0)))
    lib.write_gds(str(tmp_path / "ghost.gds"))
    with pytest.raises(GosliceError, match="magic could not read cell goslice_undefined_cell"):
        tools.magic_drc(tmp_path / "ghost.gds", top, tmp_path)


@pytest.mark.parametrize("cut_at,msg", [("GOSLICE_BBOX 0", "printed no bounding box"),
                                        ("DRC_DONE 0", "did not finish"),
                                        ("DRCERR", "did not finish")])
def test_magic_drc_of_a_cut_run_is_an_error(tmp_path, monkeypatch, tapped_inv1, cut_at, msg):
    """Magic's output cut at its first bounding-box line, end marker or error line (a run that stopped early)."""
    gds, top = tapped_inv1
    real = tools.magic

    def cut(*a, **k):
        out = real(*a, **k)
        return out[:out.index(cut_at)] if cut_at in out else out[:out.index("DRC_DONE 0")]
    monkeypatch.setattr(tools, "magic", cut)
    with pytest.raises(GosliceError, match=msg):
        tools.magic_drc(gds, top, tmp_path)


def test_magic_drc_of_another_bounding_box_is_an_error(tmp_path, monkeypatch, tapped_inv1):
    """Magic read a top whose bounding box is not the GDS's: another cell of the same name, or a part of it."""
    gds, top = tapped_inv1
    real = tools.gds_bboxes
    monkeypatch.setattr(tools, "gds_bboxes", lambda g, ts: {t: (x0, y0, x1 + 0.005, y1)
                                                            for t, (x0, y0, x1, y1) in real(g, ts).items()})
    with pytest.raises(GosliceError, match="with bounding box .* the GDS has"):
        tools.magic_drc(gds, top, tmp_path)


@pytest.fixture(scope="module")
def klayout_report(tmp_path_factory, tapped_inv1):
    """The kit deck's report on tapped inv_1 (clean): its text."""
    d = tmp_path_factory.mktemp("klayout_report")
    gds, top = tapped_inv1
    assert tools.klayout_drc(gds, top, d, threads=1) == {}
    return (d / "klayout.lyrdb").read_text()


def test_klayout_report_cut_is_an_error(tmp_path, klayout_report, tapped_inv1):
    _, top = tapped_inv1
    (tmp_path / "r.lyrdb").write_text(klayout_report[:len(klayout_report) // 2])
    with pytest.raises(GosliceError, match="is not a whole report database"):
        tools._lyrdb_counts(tmp_path / "r.lyrdb", top)


def test_klayout_report_of_another_top_is_an_error(tmp_path, klayout_report, tapped_inv1):
    _, top = tapped_inv1
    (tmp_path / "r.lyrdb").write_text(klayout_report.replace(f"<top-cell>{top}<", "<top-cell>other<"))
    with pytest.raises(GosliceError, match="is of top cell 'other'"):
        tools._lyrdb_counts(tmp_path / "r.lyrdb", top)


@pytest.mark.parametrize("sentinel", tools.KLAYOUT_SENTINELS)
def test_klayout_report_without_a_section_is_an_error(tmp_path, klayout_report, tapped_inv1, sentinel):
    """A report that lacks one of the categories each switched section of the deck declares (a section that did not
    run): each sentinel alone."""
    _, top = tapped_inv1
    (tmp_path / "r.lyrdb").write_text(klayout_report.replace(f"<name>{sentinel}</name>", "<name>x</name>"))
    with pytest.raises(GosliceError, match=f"lacks the deck's categories {re.escape(sentinel)}$"):
        tools._lyrdb_counts(tmp_path / "r.lyrdb", top)


def test_klayout_report_missing_is_an_error(tmp_path, tapped_inv1):
    with pytest.raises(GosliceError, match="KLayout DRC report missing"):
        tools._lyrdb_counts(tmp_path / "none.lyrdb", tapped_inv1[1])


def test_klayout_batch_with_a_report_not_written_is_an_error(tmp_path, tapped_inv1):
    """The batch run's second job writes its report into a folder that does not exist: the deck stops there."""
    gds, top = tapped_inv1
    with pytest.raises(GosliceError, match="(klayout exited with code|did not finish the report)"):
        tools.klayout_drc_many([(gds, top, tmp_path / "a.lyrdb"), (gds, top, tmp_path / "no" / "b.lyrdb")], tmp_path)


def test_abutment_array_drc_fails_closed(tmp_path):
    """The abutment array's two decks on its GDS cut short, and on a top name it does not hold."""
    from goslice.signoff import _array_gds
    top, gds = _array_gds(["inv_1", "nand2_1"], tmp_path)
    cut = _cut(gds, tmp_path / "array_cut.gds", 0.5)
    for run in (tools.magic_drc, tools.klayout_drc):
        with pytest.raises(GosliceError, match="could not be read"):
            run(cut, top.name, tmp_path)
        with pytest.raises(GosliceError, match="top cell abutment_arra not in"):
            run(gds, "abutment_arra", tmp_path)


# ---- LVS
@pytest.fixture(scope="module")
def inv1_lvs(tmp_path_factory):
    """inv_1's extracted LVS netlist, its reference and the netgen report of the intact cell: (dir, net, ref)."""
    d = tmp_path_factory.mktemp("inv1_lvs")
    c, b = _inv1()
    net = tools.extract(_write(b.cell, d / "inv_1.gds"), c.full, d, rc=False)
    ref = d / "ref.spice"
    ref.write_text(c.circuit.strip() + "\n")
    assert tools.lvs(net, c.full, ref, c.full, d) == (True, "match")
    return d, net, ref


@pytest.mark.parametrize("garble", ["missing", "empty", "no ends", "other subckt"])
def test_lvs_of_a_missing_or_cut_netlist_is_an_error(tmp_path, inv1_lvs, garble):
    _, net, ref = inv1_lvs
    top = cellspec.get("inv_1").full
    bad = tmp_path / "bad.spice"
    text = net.read_text()
    if garble == "empty":
        bad.write_text("")
    elif garble == "no ends":
        bad.write_text(text[:text.index(".ends")])
    elif garble == "other subckt":
        bad.write_text(text.replace(top, top + "x"))
    msg = {"missing": "netlist not found", "empty": "holds no subckt", "no ends": r"has no \.ends \(truncated\)",
           "other subckt": "holds no subckt"}[garble]
    with pytest.raises(GosliceError, match=msg):
        tools.lvs(bad, top, ref, top, tmp_path)
    with pytest.raises(GosliceError, match=msg):        # the same garbling of the reference
        tools.lvs(net, top, bad, top, tmp_path)


@pytest.mark.parametrize("frac", [0.0, 0.3, 0.7, 0.97])
def test_lvs_report_cut_is_an_error(inv1_lvs, frac):
    """netgen's report of the intact inv_1 cut short: no final result, never 'do not match'."""
    d, _, _ = inv1_lvs
    txt = (d / "lvs.out").read_text()
    cut = txt[:int(len(txt) * frac)]
    assert "Final result" not in cut
    with pytest.raises(GosliceError, match="(is empty|has no final result)"):
        tools.lvs_verdict(cut)


def test_lvs_without_a_report_is_an_error(tmp_path, monkeypatch, inv1_lvs):
    """netgen ran (exit code 0) but wrote no report."""
    _, net, ref = inv1_lvs
    top = cellspec.get("inv_1").full
    monkeypatch.setattr(tools, "run", lambda cmd, cwd, log, **k: (0, ""))
    with pytest.raises(GosliceError, match="netgen wrote no report"):
        tools.lvs(net, top, ref, top, tmp_path)


def test_lvs_reads_port_errors(tmp_path, inv1_lvs):
    """A layout with an extra port: netgen ends with `Circuits match uniquely.` after `Netlists match uniquely with
    port errors.`; the gate fails and names the pin."""
    _, net, ref = inv1_lvs
    top = cellspec.get("inv_1").full
    bad = tmp_path / "extra.spice"
    bad.write_text(re.sub(rf"(\.subckt {top} .*)$", r"\1 Z", net.read_text(), flags=re.M))
    ok, why = tools.lvs(bad, top, ref, top, tmp_path)
    assert not ok and why == f"port errors in {top}: Z (no matching pin)", why


def test_device_free_cell_passes_only_by_its_rule(tmp_path):
    """fill_1 passes by the device-free rule (both subckts whole, no devices, the same pins); netgen's generic
    'has no elements' is not a pass of tools.lvs, and the rule fails on a device or a pin that differs."""
    c = cellspec.get("fill_1")
    b, _ = layout.build(c)
    net = tools.extract(_write(b.cell, tmp_path / "fill_1.gds"), c.full, tmp_path, rc=False)
    ref = tmp_path / "ref.spice"
    ref.write_text(c.circuit.strip() + "\n")
    assert tools.lvs_no_devices(net, c.full, ref, c.full) == (True, "pins match (no devices)")
    with pytest.raises(GosliceError, match="has no devices"):
        tools.lvs(net, c.full, ref, c.full, tmp_path)
    extra = tmp_path / "extra.spice"
    extra.write_text(re.sub(rf"(\.subckt {c.full} .*)$", r"\1 X", net.read_text(), flags=re.M))
    ok, why = tools.lvs_no_devices(extra, c.full, ref, c.full)
    assert not ok and why.startswith("pins differ: layout VGND VNB VPB VPWR X, reference VGND VNB VPB VPWR"), why
    dev = tmp_path / "dev.spice"
    dev.write_text(net.read_text().replace(".ends", "X0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15\n.ends"))
    ok, why = tools.lvs_no_devices(dev, c.full, ref, c.full)
    assert not ok and why.startswith(f"layout {c.full} has 1 devices"), why


# ---- hierarchical LVS (the slice, the block and the ORFS slice: slice.flow.lvs_verilog)
def _tiny_hier(wd, w_n):
    """Two inv_1 in a chain: the 'layout' netlist is inv_1's circuit with its nFET W set to w_n plus a top subckt,
    the powered Verilog and the cell references as the slice's sign-off writes them."""
    from goslice.slice import netlist as netmod
    c = cellspec.get("inv_1")
    cell = re.sub(r"(XMN .*?) w=0\.5 ", rf"\1 w={w_n} ", c.circuit.strip())
    assert cell != c.circuit.strip() or w_n == 0.5
    (wd / "layout.spice").write_text(cell + "\n.subckt tiny A Y VGND VPWR\n"
                                     f"X1 A VGND VGND VPWR VPWR m {c.full}\nX2 m VGND VGND VPWR VPWR Y {c.full}\n.ends\n")
    pins = lambda a, y: f".A({a}), .Y({y}), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR)"
    (wd / "tiny_pwr.v").write_text("module tiny (A, Y, VGND, VPWR);\n input A;\n output Y;\n inout VGND;\n inout VPWR;\n"
                                   f" wire m;\n {c.full} u1 ({pins('A', 'm')});\n {c.full} u2 ({pins('m', 'Y')});\nendmodule\n")
    (wd / "cells_ref.spice").write_text(netmod.spice_cells(["inv_1"]))
    return wd / "layout.spice", wd / "tiny_pwr.v", wd / "cells_ref.spice"


@pytest.mark.parametrize("w_n,ok", [(0.5, True), (0.5049, True), (0.5051, False)])
def test_hierarchical_lvs_property_inside_a_subcell(tmp_path, w_n, ok):
    """One nFET W inside the subcell inv_1, at the reference's 0.5 um, just inside and just past the kit set-up's 1 %
    (netgen: delta 0.98 % / 1.01 %): the top's own result is `Netlists match uniquely.` and the final result
    `Circuits match uniquely.` in every case; only the subcell's line tells the last one apart."""
    from goslice.slice.flow import lvs_verilog
    net, pwr, ref = _tiny_hier(tmp_path, w_n)
    got, why = lvs_verilog(net, "tiny", pwr, ref, tmp_path)
    rep = (tmp_path / "lvs_top.out").read_text()
    assert "Final result: Circuits match uniquely." in rep
    if ok:
        assert (got, why) == (True, "match")
    else:
        assert not got and why.startswith(f"property errors in {cellspec.get('inv_1').full}: ") \
            and f"w circuit1: {w_n} circuit2: 0.5 (delta=1.01%, cutoff=1%)" in why, why


@pytest.mark.parametrize("garble", ["layout", "pwr", "ref", "report"])
def test_hierarchical_lvs_fails_closed(tmp_path, monkeypatch, garble):
    """Each input of the hierarchical LVS removed or cut: the layout netlist without its `.ends`, the powered
    netlist without `endmodule`, the cell references empty, and netgen's report missing."""
    from goslice.slice import flow
    net, pwr, ref = _tiny_hier(tmp_path, 0.5)
    if garble == "layout":
        net.write_text(net.read_text().rsplit(".ends", 1)[0])
        msg = r"subckt tiny has no \.ends"
    elif garble == "pwr":
        pwr.write_text(pwr.read_text().replace("endmodule", ""))
        msg = "holds no whole module tiny"
    elif garble == "ref":
        ref.write_text("")
        msg = "LVS input missing or empty"
    else:
        monkeypatch.setattr(tools, "run", lambda cmd, cwd, log, **k: (0, ""))
        msg = "netgen wrote no report"
    with pytest.raises(GosliceError, match=msg):
        flow.lvs_verilog(net, "tiny", pwr, ref, tmp_path)


# ---- LVS alone: one device one grid step past, and one inside, the kit set-up's W and L tolerance
# (in the layout one edge of a drawn device moves by grid steps, as the generator gives every device of a row one
# width and centres its gates: damage.move_island_edge for W, damage.move_gate_edge for L; in the reference the
# circuit's text changes: damage.resize_fet; every damaged layout is DRC-clean, so LVS alone must tell it apart)
LVS_FETS = {"inv_1": ("MN", "MP"), "dff_1": ("NM", "PQ")}     # (the rightmost one-device nFET island, the leftmost pFET)


def _delta(a, b):
    """netgen's relative difference of a property"""
    return 2 * abs(a - b) / (a + b)


def _grid_values(v0, tol):
    """(past, inside): the value one or more grid steps below v0 nearest to it whose difference from v0 is past tol,
    and the one above v0 furthest from it whose difference is within tol."""
    g = R("grid")
    past = next(round(v0 - k * g, 4) for k in range(1, 100) if _delta(v0 - k * g, v0) > tol)
    ins = [round(v0 + k * g, 4) for k in range(1, 100) if _delta(v0 + k * g, v0) <= tol]
    assert ins, (v0, tol)
    return past, ins[-1]


def _is(got, want):
    assert abs(got - want) < 1e-9, (got, want)


def _lvs_layout(cell, ref_text, wd, patch=None):
    """LVS of cell's layout (patch(b) applied to the fresh build), DRC-clean between taps, against ref_text."""
    b, _ = layout.build(cell)
    if patch:
        patch(b)                      # asserts the drawn value
    top = tapped(b.cell)
    gds = _write(top, wd / "tapped.gds")
    assert tools.magic_drc(gds, top.name, wd) == {} and tools.klayout_drc(gds, top.name, wd, threads=1) == {}
    net = tools.extract(_write(b.cell, wd / "cell.gds"), cell.full, wd, rc=False)
    ref = wd / "ref.spice"
    ref.write_text(ref_text.strip() + "\n")
    return tools.lvs(net, cell.full, ref, cell.full, wd)


def test_lvs_tolerances_read_from_the_setup(tmp_path):
    """The W and L tolerance of every device the cells use, as the kit's netgen set-up states it; a set-up whose
    tolerance lines are gone, or a missing one, is an error."""
    tol = tools.lvs_tolerances()
    for c in cellspec.select([]):
        for f in c.fets:
            model = next(l.split()[5] for l in c.circuit.splitlines() if l.split() and l.split()[0] == f"X{f.name}")
            assert set(tol[model]) == {"w", "l"} and 0 < tol[model]["w"] < 0.1 and 0 < tol[model]["l"] < 0.1, model
    bad = tmp_path / "setup.tcl"
    bad.write_text("\n".join(l for l in Path(tools.kit_path("libs.tech/netgen/sky130A_setup.tcl")).read_text().splitlines()
                             if "tolerance" not in l) + "\n")
    with pytest.raises(GosliceError, match="states no property tolerance"):
        tools.lvs_tolerances(bad)
    with pytest.raises(GosliceError, match="netgen set-up not found"):
        tools.lvs_tolerances(tmp_path / "none.tcl")


@pytest.mark.parametrize("name", sorted(LVS_FETS))
@pytest.mark.parametrize("prop", ["w", "l"])
@pytest.mark.parametrize("where", ["layout", "reference"])
@pytest.mark.parametrize("side", ["past", "inside"])
def test_lvs_alone_catches_a_device_past_the_tolerance(tmp_path, name, prop, where, side):
    """One device's W (an nFET) or L (the leftmost pFET) one grid step past the set-up's tolerance, in the layout or
    in the reference schematic: LVS fails naming the device and the property with both values; the nearest change
    inside the tolerance matches. The tolerance is the set-up's (tools.lvs_tolerances)."""
    import damage
    c = cellspec.get(name)
    fet = next(f for f in c.fets if f.name == LVS_FETS[name][0 if prop == "w" else 1])
    model = next(l.split()[5] for l in c.circuit.splitlines() if l.split() and l.split()[0] == f"X{fet.name}")
    tol = tools.lvs_tolerances()[model][prop]
    v0 = getattr(fet, prop)
    past, inside = _grid_values(v0, tol)
    v = past if side == "past" else inside
    if where == "reference":
        lay, ref = v0, v
        got = _lvs_layout(c, damage.resize_fet(c, fet.name, prop, v).circuit, tmp_path)
    elif prop == "w":
        lay, ref = v, v0
        got = _lvs_layout(c, c.circuit, tmp_path, patch=lambda b: _is(damage.move_island_edge(b, v - v0), v))
    else:
        lay, ref = v, v0
        got = _lvs_layout(c, c.circuit, tmp_path, patch=lambda b: _is(damage.move_gate_edge(b, v - v0), v))
    if side == "inside":
        assert got == (True, "match"), got
        return
    ok, why = got
    assert not ok and why.startswith(f"property errors in {c.full}: "), why
    assert f"{model}:{fet.name}:" in why, why
    assert f"{prop} circuit1: {lay:g} circuit2: {ref:g} (delta={100 * _delta(lay, ref):.2f}%, cutoff={100 * tol:g}%)" \
        in why, why


# ---- LVS alone: two ports swapped in a subckt line (netgen matches pins by name; tools.port_order tells)
@pytest.mark.parametrize("name,a,b", [("inv_1", "A", "Y"), ("dff_1", "CLK", "D"), ("fill_1", "VGND", "VPWR")])
@pytest.mark.parametrize("where", ["layout", "reference"])
def test_lvs_alone_catches_two_ports_swapped(tmp_path, name, a, b, where):
    """Two ports swapped in the subckt line of the reference schematic, or of the extracted layout netlist: netgen
    alone matches (pins by name), the project's LVS fails naming both ports and their places; the intact pair
    matches. A device-free cell (fill_1) by its own rule, the same way."""
    import damage
    c = cellspec.get(name)
    bld, _ = layout.build(c)
    net = tools.extract(_write(bld.cell, tmp_path / "cell.gds"), c.full, tmp_path, rc=False)
    ref = tmp_path / "ref.spice"
    ref.write_text(c.circuit.strip() + "\n")
    lvs = (lambda n, r, **k: tools.lvs(n, c.full, r, c.full, tmp_path, **k)) if c.fets else \
        (lambda n, r, **k: tools.lvs_no_devices(n, c.full, r, c.full, **k))
    want = "match" if c.fets else "pins match (no devices)"
    assert lvs(net, ref, ports=c.ports) == (True, want)
    bad = tmp_path / f"{where}_swapped.spice"
    src = net if where == "layout" else ref
    bad.write_text(damage.swap_subckt_ports(Path(src).read_text(), c.full, a, b))
    n2, r2 = (bad, ref) if where == "layout" else (net, bad)
    assert lvs(n2, r2) == (True, want)                 # netgen (or the pin-set rule) alone: by name, a match
    ok, why = lvs(n2, r2, ports=c.ports)
    ia, ib = c.ports.index(a) + 1, c.ports.index(b) + 1
    assert not ok and why.startswith(f"port order of the {where} {c.full}: "), why
    assert f"{b} at {ia} (registry {ib})" in why and f"{a} at {ib} (registry {ia})" in why, why


def test_damage_list_names_existing_tests():
    """The sign-off report's list of what CI damages (signoff.DAMAGED) names tests that exist, and holds the LVS-alone
    damages: a device past the set-up's tolerance and two ports swapped, for cells and inside the slice."""
    from goslice.signoff import DAMAGED
    here = Path(__file__).parent
    for check, what, t in DAMAGED:
        f, name = t.split("::")
        assert re.search(rf"^def {name}\(", (here / f).read_text(), re.M), t
        assert check in ("DRC", "LVS") and what
    names = {t.split("::")[1] for _, _, t in DAMAGED}
    assert {"test_lvs_alone_catches_a_device_past_the_tolerance", "test_lvs_alone_catches_two_ports_swapped",
            "test_slice_lvs_catches_a_subcell_device_past_the_tolerance",
            "test_slice_lvs_catches_two_ports_swapped_in_a_subcell"} <= names
