"""Is any of our cells a (possibly renamed, possibly mirrored) copy of a kit standard cell?

kit_matches(gds, names) compares each named cell, flattened and merged per layer on diff, poly, li1
and met1, with every cell of the kit sky130_fd_sc_hd GDS.  A cheap prefilter (per-layer area and
bounding-box size) picks candidates; only those are XORed.  Orientations tried: as drawn (both at
their origin, and aligned on the common bounding box) and mirrored in X, in Y and in both (aligned
on the bounding box).

A missing or unreadable GDS (ours or the kit's), a kit GDS without cells on those layers, no cell names or a named
cell not in our GDS is a GosliceError (one line naming the file): the check never answers "no match" for a cell it
did not compare.
"""
import os
from functools import lru_cache
from pathlib import Path

import klayout.db as db

from . import GosliceError

LAYERS = {"diff": (65, 20), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}


def kit_gds():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"


def _regions(ly, cell, dbu_to):
    """Materialised merged region per layer (in units of dbu_to)."""
    mag = ly.dbu / dbu_to
    out = {}
    for name, (l, d) in LAYERS.items():
        li = ly.find_layer(l, d)
        if li is None:
            r = db.Region()
        else:
            r = db.Region(cell.begin_shapes_rec(li))
            if abs(mag - 1) > 1e-12:
                r = r.transformed(db.ICplxTrans(mag))
            r = r.merged()
        out[name] = r
    return out


def _bbox(regs):
    b = db.Box()
    for r in regs.values():
        b += r.bbox()
    return b


def _sig(regs):
    """Orientation-invariant signature for the prefilter: (area, bbox w, bbox h) per layer."""
    return tuple((r.area(), r.bbox().width(), r.bbox().height()) for r in regs.values())


def _moved(regs, t):
    return {n: r.transformed(t) for n, r in regs.items()}


def _to_origin(regs):
    b = _bbox(regs)
    return _moved(regs, db.Trans(-b.left, -b.bottom)) if not b.empty() else regs


def _read(path, what):
    """The GDS file path as a KLayout layout; a missing or unreadable file is an error naming it."""
    p = Path(path)
    if not p.is_file():
        raise GosliceError(f"XOR against the kit cells: no {what} GDS {p}")
    ly = db.Layout()
    try:
        ly.read(str(p))
    except RuntimeError as e:
        raise GosliceError(f"XOR against the kit cells: cannot read {what} GDS {p}: "
                           f"{str(e).strip().splitlines()[0] if str(e).strip() else type(e).__name__}") from None
    return ly


@lru_cache(None)
def _kit(path):
    ly = _read(path, "kit")
    kit = {}
    for c in ly.each_cell():
        if c.name.startswith("$"):
            continue
        regs = _regions(ly, c, ly.dbu)
        if all(r.is_empty() for r in regs.values()):
            continue
        kit[c.name] = (_sig(regs), regs, _to_origin(regs))
    if not kit:
        raise GosliceError(f"XOR against the kit cells: no cell with shapes on {', '.join(LAYERS)} in the kit GDS {path}")
    return ly.dbu, kit


def _same(a, b):
    return all((a[n] ^ b[n]).is_empty() for n in LAYERS)


def kit_matches(gds_path, cell_names, kit_path=None):
    """{cell: [kit cells identical on diff/poly/li1/met1]} (empty list = no match)."""
    cell_names = list(cell_names)
    if not cell_names:
        raise GosliceError(f"XOR against the kit cells: no cell named to compare from {gds_path}")
    dbu, kit = _kit(str(kit_path or kit_gds()))
    ly = _read(gds_path, "library")
    missing = [n for n in cell_names if ly.cell(n) is None]
    if missing:
        raise GosliceError(f"XOR against the kit cells: {', '.join(missing)} not in {gds_path}")
    out = {}
    for name in cell_names:
        ci = ly.cell(name)
        regs = _regions(ly, ci, dbu)
        sig = _sig(regs)
        views = None
        hits = []
        for kname, (ksig, kregs, knorm) in kit.items():
            if ksig != sig:
                continue
            if views is None:      # built lazily: most cells have no candidate at all
                views = [_to_origin(_moved(regs, db.Trans(rot, mir, 0, 0)))
                         for rot, mir in ((0, False), (0, True), (2, True), (2, False))]
                # (0,False)=as drawn, (0,True)=mirror in X, (2,True)=mirror in Y, (2,False)=both
            if _same(regs, kregs) or any(_same(v, knorm) for v in views):
                hits.append(kname)
        out[name] = hits
    return out
