"""Library views: LEF abstract and behavioural Verilog, written atomically (temp file, then rename)."""
from pathlib import Path

from . import LIB
from .fileio import atomic_write
from .lef import lef_text
from .verilog import verilog_text


def write_views(cells, results, outdir):
    """Write outdir/goslice_sc_lv.lef and outdir/goslice_sc_lv.v; returns the two paths."""
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    lef = atomic_write(outdir / f"{LIB}.lef", lef_text(results))
    v = atomic_write(outdir / f"{LIB}.v", verilog_text(cells))
    return lef, v
