"""Level 3: full sign-off of every registered cell (Magic DRC, KLayout deck, LVS, extracted simulation,
XOR, LEF) and the abutment array; plus damaged copies that each check must catch."""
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
    assert not ok and why in ("netlists do not match", "pin mismatch")
