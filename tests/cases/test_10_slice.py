"""The 8-bit adder slice: structure, placement rules, OpenROAD routing, DRC/LVS of the merged GDS, ngspice on the
Magic-extracted netlist (R+C) at the low supply and 1.8 V against the Python model, Icarus on the structural
netlist, and a damaged copy that the ngspice test must catch.

Without the flop cells (sdff_1, sdff_eq_1) the combinational core is built and tested with operand vectors;
with them, the full slice with the scan-in / capture / scan-out sequence."""
import pytest

from goslice.build import TAP
from goslice.slice import bench, flow, netlist, place
from goslice.tech import R


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("slice")
    res = flow.build(full=False, outdir=out, log=lambda *_: None)     # the core; the full slice: issue 6
    return out, res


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
    ends = set()
    for y, cells in rows.items():
        taps = sorted(x for x, m in cells if m == TAP)
        assert taps[0] == 0
        assert max(b - a for a, b in zip(taps, taps[1:])) <= R("tap.pitch") * 1000
        ends.add(max(taps))
    assert len(ends) == 1, "rows of unequal width"


def test_routed_and_clean(built):
    _, res = built
    assert res["drt_violations"] == 0
    assert res["magic"] == {}, res["magic"]
    assert res["klayout"] == {}, res["klayout"]
    assert res["lvs_ok"], res["lvs"]
    assert res["lvs_ref_ok"], res["lvs_ref"]


@pytest.fixture(scope="module")
def verified(built):
    out, res = built
    return flow.verify(res, outdir=out, log=lambda *_: None)


def test_extracted_ngspice_matches_model(verified):
    assert not verified["spice_fails"], verified["spice_fails"][:5]


def test_icarus_matches_model(verified):
    assert not verified["icarus_fails"], verified["icarus_fails"][:5]


def test_damaged_copy_fails_ngspice(built, tmp_path):
    """Core: the A inputs of rows 2 and 5 swapped. Full slice: the scan-chain hops into a_2 and a_5 swapped."""
    _, good = built
    res = flow.build(full=good["full"], outdir=tmp_path, swap_rows=(2, 5), signoff=False, style=good["style"],
                     log=lambda *_: None)
    assert res["drt_violations"] == 0
    from goslice import tools
    (tmp_path / "sim").mkdir()
    rc = tools.extract(res["gds"], res["top"], tmp_path / "sim", rc=True)
    if res["full"]:
        fails, _, _ = bench.run_scan(rc, res["top"], tmp_path / "sim")
    else:
        fails, _, _ = bench.run_core(rc, res["top"], tmp_path / "sim", vecs=[(0x00, 0x00, 0), (0x0F, 0x01, 0)])
    assert fails, "the damaged slice passed the ngspice test"
