"""Complex gates: damaged copies of aoi21_1 and oai21_1 (built in tmp_path) that LVS and the
extracted-netlist truth table must catch."""
import dataclasses
import itertools
import re

from goslice import cellspec, layout, sim, tools
from goslice.signoff import _write


def _lvs(cell, b, wd):
    gds = _write(b.cell, wd / "damaged.gds")
    net = tools.extract(gds, cell.full, wd, rc=False)
    ref = wd / "ref.spice"
    ref.write_text(cell.circuit.strip() + "\n")
    return gds, tools.lvs(net, cell.full, ref, cell.full, wd)


def test_aoi21_inputs_swapped_fail_lvs_and_simulation(tmp_path):
    """aoi21_1 with the A1 and B1 pin labels exchanged: the layout now computes !((B1 & A2) | A1).
    LVS against the hand circuit and the truth table of the extracted netlist must both fail, the latter
    on exactly the vectors where the two functions differ (checked at 1.8 V, tt 27 C)."""
    c = cellspec.get("aoi21_1")
    pins = dict(c.pins)
    pins["A1"], pins["B1"] = pins["B1"], pins["A1"]
    bad = dataclasses.replace(c, pins=pins)
    b, _ = layout.build(bad)
    gds, (ok, why) = _lvs(c, b, tmp_path)
    assert (ok, why) == (False, f"pin mismatch in {c.full}: B1/A1, A1/B1 (layout/reference)")
    rc = tools.extract(gds, c.full, tmp_path, rc=True)
    fails = sim.check_function(c, rc, tmp_path / "sim")
    _, vhi = sim.supplies()
    differ = []
    for vec in itertools.product((0, 1), repeat=3):
        v = dict(zip(("A1", "A2", "B1"), vec))
        swapped = {"A1": v["B1"], "A2": v["A2"], "B1": v["A1"]}
        if cellspec.evaluate(c, v) != cellspec.evaluate(c, swapped):
            differ.append(v)
    assert differ
    for v in differ:
        assert any(f.startswith(f"tt_27 {vhi}V {v}:") for f in fails), (v, fails)


def test_oai21_series_node_cut_fails_lvs(tmp_path):
    """oai21_1 without the met1 jumper that joins the two halves of the pull-down series node n1
    (the A1/A2 drains at columns 0 and 4): LVS must fail."""
    c = cellspec.get("oai21_1")
    routes = {net: [p for p in paths if not (net == "n1" and p and p[0] == "met1")] for net, paths in c.routes.items()}
    assert sum(len(p) for p in routes.values()) == sum(len(p) for p in c.routes.values()) - 1
    b, _ = layout.build(dataclasses.replace(c, routes=routes))
    _, (ok, why) = _lvs(c, b, tmp_path)
    # the two halves of n1: two unlabelled layout nets (Magic names them by position), no port among them
    assert not ok and re.fullmatch(rf"netlists do not match in {c.full}: nets a_\d+_\d+#, a_\d+_\d+#", why), why


def test_undamaged_aoi21_and_oai21_pass_lvs(tmp_path):
    """The same path on the intact cells matches, so the failures above come from the damage."""
    for name in ("aoi21_1", "oai21_1"):
        c = cellspec.get(name)
        wd = tmp_path / name
        wd.mkdir()
        b, _ = layout.build(c)
        _, (ok, why) = _lvs(c, b, wd)
        assert ok, (name, why)
