"""No goslice cell is a (renamed or mirrored) copy of a kit cell; the checker does catch such copies."""
import gdstk
import klayout.db as db
import pytest

from goslice import cellspec, layout
from goslice.xorcheck import LAYERS, kit_gds, kit_matches

KIT_CELL = "sky130_fd_sc_hd__inv_1"


def test_no_cell_copies_a_kit_cell(tmp_path):
    cells = list(cellspec.all_cells().values())
    lib, _ = layout.library(cells)
    gds = tmp_path / "goslice.gds"
    lib.write_gds(str(gds))
    found = kit_matches(gds, [c.full for c in cells])
    assert set(found) == {c.full for c in cells}
    # Cells without diff and poly (fill_1, fill_2) hold only the power rails, which every cell of a
    # row-compatible library must draw identically: a match there says nothing, so they are exempt,
    # but only if they really have no devices.
    ly = db.Layout()
    ly.read(str(gds))
    def devices(name):
        return any(not db.Region(ly.cell(name).begin_shapes_rec(li)).is_empty()
                   for l, d in (LAYERS["diff"], LAYERS["poly"]) if (li := ly.find_layer(l, d)) is not None)
    copies = {c: m for c, m in found.items() if m and devices(c)}
    assert copies == {}
    rails_only = {c for c, m in found.items() if m and not devices(c)}
    assert all(c.rsplit("__", 1)[1].startswith("fill") for c in rails_only), rails_only


def _fake(tmp_path, mirror):
    kit = gdstk.read_gds(str(kit_gds()))
    src = next(c for c in kit.cells if c.name == KIT_CELL)
    cell = src.copy("goslice_sc_lv__fake", deep_copy=True)
    if mirror:
        cell.flatten()
        for p in cell.polygons:
            p.mirror((0, 1) if mirror == "x" else (1, 0))
        for p in cell.paths:
            p.mirror((0, 1) if mirror == "x" else (1, 0))
    lib = gdstk.Library("fake", unit=1e-6, precision=1e-9)
    lib.add(cell, *cell.dependencies(True))
    gds = tmp_path / f"fake_{mirror}.gds"
    lib.write_gds(str(gds))
    return gds


@pytest.mark.parametrize("mirror", [None, "x", "y"])
def test_renamed_kit_copy_is_caught(tmp_path, mirror):
    found = kit_matches(_fake(tmp_path, mirror), ["goslice_sc_lv__fake"])
    assert KIT_CELL in found["goslice_sc_lv__fake"]
