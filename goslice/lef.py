"""LEF abstract of the library, generated from the layout's net-annotated shapes (b.shapes), and a LEF-vs-GDS check.

Conventions (as the kit's sky130_fd_sc_hd.lef):
  signal pins: every li1 rect of the pin's net; VPWR/VGND: their met1 rails (SHAPE ABUTMENT);
  VPB: the nwell; VNB: pwell over the cell below the nwell; OBS: li1 of non-pin nets and of the rails,
  met1 that is not a rail (jumpers).
"""
import re

from .cellspec import get as _get_cell
from .tech import R, L

POWER_USE = {"VPWR": "POWER", "VPB": "POWER", "VGND": "GROUND", "VNB": "GROUND"}
RAILS = ("VGND", "VPWR")


def _f(v):
    s = f"{v:.3f}"
    return "0.000" if s == "-0.000" else s


def _rect(r):
    return "RECT " + " ".join(_f(v) for v in r) + " ;"


def _uniq(rects):
    """Drop duplicates, keep the drawing order (deterministic: b.shapes is built in a fixed order)."""
    seen, out = set(), []
    for r in rects:
        k = tuple(round(v, 4) for v in r)
        if k not in seen:
            seen.add(k)
            out.append(k)
    return out


def macro_geometry(cell, b, W):
    """{pin: [(layer, rect)]} and obs [(layer, rect)] of one cell, from its shapes."""
    sig = list(cell.inputs) + [o for o in cell.outputs if o not in cell.inputs]
    pins = {}
    for p in sig:
        pins[p] = [("li1", r) for r in _uniq(s[2] for s in b.shapes if s[0] == "li1" and s[1] == p)]
        # a met1 jumper of the pin's net is pin geometry too (the router may connect there)
        pins[p] += [("met1", r) for r in _uniq(s[2] for s in b.shapes if s[0] == "met1" and s[1] == p)]
    for p in RAILS:
        pins[p] = [("met1", r) for r in _uniq(s[2] for s in b.shapes if s[0] == "met1" and s[1] == p)]
    pins["VPB"] = [("nwell", r) for r in _uniq(s[2] for s in b.shapes if s[0] == "nwell")]
    pins["VNB"] = [("pwell", (0.0, 0.0, W, R("nwell.y0")))]
    obs_li = _uniq(s[2] for s in b.shapes if s[0] == "li1" and s[1] not in sig)
    obs_m1 = _uniq(s[2] for s in b.shapes if s[0] == "met1" and s[1] not in RAILS and s[1] not in sig)
    obs = [("li1", r) for r in obs_li] + [("met1", r) for r in obs_m1]
    return sig, pins, obs


def _macro(cell, b, W):
    sig, pins, obs = macro_geometry(cell, b, W)
    H = R("site.height")
    out = [f"MACRO {cell.full}",
           "  CLASS CORE SPACER ;" if not cell.fets else "  CLASS CORE ;",
           f"  FOREIGN {cell.full} ;",
           "  ORIGIN 0.000 0.000 ;",
           f"  SIZE {_f(W)} BY {_f(H)} ;",
           "  SYMMETRY X Y R90 ;",
           "  SITE unithd ;"]
    for p in sorted(pins):
        if p in POWER_USE:
            direction, use = "INOUT", POWER_USE[p]
        else:
            direction, use = ("INPUT" if p in cell.inputs else "OUTPUT"), "SIGNAL"
        out += [f"  PIN {p}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if p in RAILS:
            out.append("    SHAPE ABUTMENT ;")
        out.append("    PORT")
        layer = None
        for lay, r in pins[p]:
            if lay != layer:
                out.append(f"      LAYER {lay} ;")
                layer = lay
            out.append(f"        {_rect(r)}")
        out += ["    END", f"  END {p}"]
    if obs:
        out.append("  OBS")
        layer = None
        for lay, r in obs:
            if lay != layer:
                out.append(f"      LAYER {lay} ;")
                layer = lay
            out.append(f"        {_rect(r)}")
        out.append("  END")
    out.append(f"END {cell.full}")
    return out


def lef_text(results):
    lines = ["VERSION 5.7 ;", "  NOWIREEXTENSIONATPIN ON ;", '  DIVIDERCHAR "/" ;', '  BUSBITCHARS "[]" ;']
    for name in sorted(results):
        b, W = results[name]
        lines += _macro(_get_cell(name), b, W)
    lines += ["", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(results, path):
    """One LEF for all cells of `results` ({name: (Builder, W)} as returned by layout.library)."""
    text = lef_text(results)
    with open(path, "w", newline="\n") as fh:
        fh.write(text)
    return path


# ---- reading --------------------------------------------------------------------------------

def _parse(text):
    """{macro: {"size": (w, h), "pins": {pin: {"use": str, "dir": str, "rects": [(layer, rect)]}},
    "obs": [(layer, rect)]}}"""
    macros, m, pin, inobs, layer = {}, None, None, False, None
    for raw in text.splitlines():
        t = raw.split()
        if not t:
            continue
        k = t[0]
        if k == "MACRO":
            m = macros.setdefault(t[1], {"size": None, "pins": {}, "obs": []})
            pin, inobs = None, False
        elif m is None:
            continue
        elif k == "SIZE":
            m["size"] = (float(t[1]), float(t[3]))
        elif k == "PIN":
            pin = m["pins"].setdefault(t[1], {"use": None, "dir": None, "rects": []})
        elif k == "USE" and pin is not None:
            pin["use"] = t[1]
        elif k == "DIRECTION" and pin is not None:
            pin["dir"] = t[1]
        elif k == "OBS":
            inobs, pin = True, None
        elif k == "LAYER":
            layer = t[1]
        elif k == "RECT":
            r = tuple(float(v) for v in t[1:5])
            if inobs:
                m["obs"].append((layer, r))
            elif pin is not None:
                pin["rects"].append((layer, r))
        elif k == "END" and len(t) == 1 and inobs:
            inobs = False
        elif k == "END" and len(t) == 2 and pin is not None and t[1] in m["pins"]:
            pin = None
        elif k == "END" and len(t) == 2 and t[1] in macros:
            m = None
    return macros


def lef_pins(lef_text):
    """Returns (pins, size): pins = {macro: {pin: [(layer, (x0, y0, x1, y1)), ...]}}, size = {macro: (w, h)}."""
    ms = _parse(lef_text)
    return ({n: {p: list(d["rects"]) for p, d in m["pins"].items()} for n, m in ms.items()},
            {n: m["size"] for n, m in ms.items()})


# ---- LEF vs GDS -----------------------------------------------------------------------------

def check_lef(lef_path, gds_path):
    """Errors (strings) where the LEF disagrees with the GDS; empty list = consistent."""
    import gdstk
    import klayout.db as kdb

    dbu = 0.001
    lib = gdstk.read_gds(str(gds_path))
    gcells = {c.name: c for c in lib.cells}
    macros = _parse(open(lef_path).read())
    lay_of = {"li1": L("li1"), "met1": L("met1"), "nwell": L("nwell")}
    label_layers = {L("li1_label"), L("met1_label")}
    errors = []

    def box(r):
        return kdb.Box(*(int(round(v / dbu)) for v in r))

    for name in sorted(macros):
        m = macros[name]
        gc = gcells.get(name)
        if gc is None:
            errors.append(f"{name}: macro has no cell in {gds_path}")
            continue
        polys = gc.get_polygons()
        regions = {}

        def region(ld):
            if ld not in regions:
                reg = kdb.Region()
                for p in polys:
                    if (p.layer, p.datatype) == ld:
                        reg.insert(kdb.Polygon([kdb.Point(int(round(x / dbu)), int(round(y / dbu))) for x, y in p.points]))
                regions[ld] = reg.merged()
            return regions[ld]

        bnd = region(L("prBoundary")).bbox()
        if bnd.empty():
            errors.append(f"{name}: GDS cell has no prBoundary {L('prBoundary')}")
        else:
            gsize = (round(bnd.width() * dbu, 3), round(bnd.height() * dbu, 3))
            if m["size"] is None or tuple(round(v, 3) for v in m["size"]) != gsize:
                errors.append(f"{name}: LEF SIZE {m['size']} != GDS prBoundary size {gsize}")
        labels = {}
        for lb in gc.get_labels():
            if (lb.layer, lb.texttype) in label_layers:
                labels.setdefault(lb.text, []).append(tuple(lb.origin))
        for pname in sorted(m["pins"]):
            pin = m["pins"][pname]
            for lay, r in pin["rects"]:
                if lay not in lay_of:
                    continue              # pwell: not a drawn layer of the cell
                uncovered = kdb.Region(box(r)) - region(lay_of[lay])
                if not uncovered.is_empty():
                    errors.append(f"{name}: pin {pname} RECT {lay} {' '.join(_f(v) for v in r)} "
                                  f"not covered by drawn {lay} {lay_of[lay]}")
            if pin["use"] != "SIGNAL":
                continue
            pts = labels.get(pname)
            if not pts:
                errors.append(f"{name}: pin {pname} has no label in the GDS")
                continue
            for x, y in pts:
                if not any(r[0] - 1e-6 <= x <= r[2] + 1e-6 and r[1] - 1e-6 <= y <= r[3] + 1e-6
                           for lay, r in pin["rects"]):
                    errors.append(f"{name}: pin {pname} label at ({_f(x)}, {_f(y)}) lies in none of its LEF rects")
        for lbname in sorted(labels):
            if lbname not in POWER_USE and lbname not in m["pins"]:
                errors.append(f"{name}: GDS label {lbname} has no LEF pin")
    for name in sorted(set(gcells) - set(macros)):
        errors.append(f"{name}: GDS cell has no LEF macro")
    return errors
