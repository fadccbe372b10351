"""Layout picture of one cell (KLayout LayoutView, kit layer colours when available)."""
import os
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def kit_lyp():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def cell_png(gds_path, cell_name, png_path, width=600):
    """Render cell_name of gds_path (all hierarchy levels) to png_path, about `width` px wide."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    idx = view.load_layout(str(gds_path), True)
    cv = view.cellview(idx)
    ly = cv.layout()
    if not ly.has_cell(cell_name):
        raise KeyError(f"cell {cell_name} not in {gds_path}")
    cv.cell = ly.cell(cell_name)
    lyp = kit_lyp()
    if lyp.is_file():
        view.load_layer_props(str(lyp))
    view.add_missing_layers()
    view.max_hier()
    view.zoom_fit()
    box = ly.cell(cell_name).dbbox()
    height = max(100, round(width * box.height() / box.width())) if box.width() > 0 else width
    png_path = Path(png_path)
    png_path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(suffix=".png", dir=png_path.parent, prefix=f".{png_path.name}.")
    os.close(fd)
    try:
        view.save_image(tmp, width, height)
        os.replace(tmp, png_path)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise
    finally:
        view.close() if hasattr(view, "close") else None
    return png_path
