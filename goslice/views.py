"""Library views: LEF abstract and behavioural Verilog, written atomically (temp file, then rename)."""
import os
import tempfile
from pathlib import Path

from . import LIB
from .lef import lef_text
from .verilog import verilog_text


def _atomic_write(path, text):
    path = Path(path)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(fd, "w", newline="\n") as fh:
            fh.write(text)
        umask = os.umask(0)
        os.umask(umask)
        os.chmod(tmp, 0o666 & ~umask)
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise
    return path


def write_views(cells, results, outdir):
    """Write outdir/goslice_sc_lv.lef and outdir/goslice_sc_lv.v; returns the two paths."""
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    lef = _atomic_write(outdir / f"{LIB}.lef", lef_text(results))
    v = _atomic_write(outdir / f"{LIB}.v", verilog_text(cells))
    return lef, v
