"""Read the value a rule-table entry names in the installed kit (see the header of
tech/sky130A_rules.toml for what each `src` kind means).

kit_value(entry) -> value in micrometres, or None for src = "project".
A key that does not locate a value raises GosliceError (ambiguity: first match wins).
"""
import re
from functools import lru_cache

from . import GosliceError
from .tech import kit_path

MAGIC_TECH = "libs.tech/magic/sky130A.tech"
KLAYOUT_DRC = "libs.tech/klayout/drc/sky130A_mr.drc"
TLEF = "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
KIT_GDS = "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
KIT_LEF = "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_COORDS = ("x0", "y0", "x1", "y1")


def _fail(src, key, what):
    raise GosliceError(f"kit rule src={src} key={key!r}: {what}")


@lru_cache(None)
def _text(rel):
    p = kit_path(rel)
    try:
        return p.read_text(errors="replace")
    except OSError as e:
        raise GosliceError(f"cannot read kit file {p}: {e}") from None


def _section(lines, name):
    """Lines of a top-level magic tech section (`name` ... `end`)."""
    out, inside = [], False
    for ln in lines:
        s = ln.strip()
        if not inside:
            if s == name and not ln[:1].isspace():
                inside = True
            continue
        if s == "end" and not ln[:1].isspace():
            break
        out.append(ln)
    return out


@lru_cache(None)
def _magic_drc_statements():
    """(statement text before the message, message) for every drc statement with a message."""
    lines = _section(_text(MAGIC_TECH).splitlines(), "drc")
    stmts, cur = [], ""
    for ln in lines:
        if ln.rstrip().endswith("\\"):
            cur += ln.rstrip()[:-1] + " "
            continue
        cur += ln
        stmts.append(cur.strip())
        cur = ""
    if cur.strip():
        stmts.append(cur.strip())
    out = []
    for s in stmts:
        if s.startswith("#"):
            continue
        m = re.match(r'([^"]*)"([^"]*)"', s)
        if m:
            out.append((m.group(1), m.group(2)))
    return tuple(out)


def _magic(key):
    stmts = _magic_drc_statements()
    if "%g" in key:
        pat = re.compile(re.escape(key).replace("%g", f"({_NUM})"))
        for _, msg in stmts:
            m = pat.search(msg)
            if m:
                return float(m.group(1))
        _fail("magic", key, f"no drc message matches in {kit_path(MAGIC_TECH)}")
    hits = [st for st in stmts if st[1] == key] or [st for st in stmts if key in st[1]]
    if not hits:
        _fail("magic", key, f"no drc message contains it in {kit_path(MAGIC_TECH)}")
    before, _ = hits[0]
    toks = before.split()
    if toks and toks[0] in ("edge", "edge4way") and len(toks) > 3 and re.fullmatch(r"\d+", toks[3]):
        # edge[4way] types1 types2 DIST types3 cornerdist ...: the rule value is DIST,
        # not the trailing corner distance
        return int(toks[3]) / 1000.0
    ints = [t for t in toks if re.fullmatch(r"\d+", t)]
    if not ints:
        _fail("magic", key, f"statement has no integer value: {before.strip()!r}")
    return int(ints[-1]) / 1000.0


def _magiccif(key):
    if "|" not in key:
        _fail("magiccif", key, "key must be '<line>|<op>'")
    line, op = (p.strip() for p in key.split("|", 1))
    lines = _section(_text(MAGIC_TECH).splitlines(), "cifoutput")
    for i, ln in enumerate(lines):
        if line in ln:
            pat = re.compile(rf"^\s*{re.escape(op)}\s+(\d+)\b")
            for nxt in lines[i + 1:]:
                m = pat.match(nxt)
                if m:
                    return int(m.group(1)) / 1000.0
            _fail("magiccif", key, f"no '{op} N' after the line")
    _fail("magiccif", key, f"no cifoutput line contains {line!r} in {kit_path(MAGIC_TECH)}")


def _klayout(key):
    lines = _text(KLAYOUT_DRC).splitlines()
    tag = f'.output("{key}"'
    for ln in lines:
        if ln.lstrip().startswith("#") or tag not in ln:
            continue
        rest = ln[ln.index(tag) + len(tag):]
        m = re.search(rf":\s*({_NUM})\s*um", rest)
        if m:
            return float(m.group(1))
        head = ln[:ln.index(tag)]
        m = re.search(rf"\(\s*({_NUM})\s*\)\s*$", head)
        if m:
            return float(m.group(1))
        _fail("klayout", key, f"neither a ': <v>um' message nor a numeric call argument: {ln.strip()!r}")
    _fail("klayout", key, f"no {tag}...) in {kit_path(KLAYOUT_DRC)}")


def _tlef(key):
    parts = key.split()
    if len(parts) != 3 or "." not in parts[0] or not re.fullmatch(r"\d+", parts[2]):
        _fail("tlef", key, "key must be '<BLOCKKIND>.<name> <keyword> <index>'")
    kind, name = parts[0].split(".", 1)
    kw, idx = parts[1], int(parts[2])
    inside = False
    for ln in _text(TLEF).splitlines():
        toks = ln.split("#", 1)[0].split()
        if not toks:
            continue
        if not inside:
            inside = len(toks) >= 2 and toks[0] == kind and toks[1] == name
            continue
        if toks[0] == "END" and toks[1:2] == [name]:
            break
        if toks[0] == kw:
            nums = [float(t) for t in toks[1:] if re.fullmatch(_NUM, t)]
            if idx >= len(nums):
                _fail("tlef", key, f"statement has only {len(nums)} numbers: {ln.strip()!r}")
            return nums[idx]
    if not inside:
        _fail("tlef", key, f"no block '{kind} {name}' in {kit_path(TLEF)}")
    _fail("tlef", key, f"no statement {kw} in block '{kind} {name}'")


def _bbox_value(src, key, pts, coord):
    if not pts:
        _fail(src, key, "no shapes found")
    xs = [p[0] for p in pts]
    ys = [p[1] for p in pts]
    v = {"x0": min(xs), "y0": min(ys), "x1": max(xs), "y1": max(ys)}[coord]
    return round(float(v), 6)


@lru_cache(None)
def _gds_lib():
    import gdstk
    return gdstk.read_gds(str(kit_path(KIT_GDS)))


def _kitgds(key):
    parts = key.split()
    if len(parts) != 3 or not re.fullmatch(r"\d+/\d+", parts[1]) or parts[2] not in _COORDS:
        _fail("kitgds", key, "key must be '<cell> <layer>/<dt> <x0|y0|x1|y1>'")
    cell, ld, coord = parts
    layer, dt = (int(x) for x in ld.split("/"))
    cells = {c.name: c for c in _gds_lib().cells}
    if cell not in cells:
        _fail("kitgds", key, f"no cell {cell} in {kit_path(KIT_GDS)}")
    polys = cells[cell].get_polygons(include_paths=True, layer=layer, datatype=dt)
    pts = [p for poly in polys for p in poly.points]
    return _bbox_value("kitgds", key, pts, coord)


def _kitlef(key):
    parts = key.split()
    if len(parts) != 4 or parts[3] not in _COORDS:
        _fail("kitlef", key, "key must be '<macro> <pin> <layer> <x0|y0|x1|y1>'")
    macro, pin, layer, coord = parts
    state = "out"          # out -> macro -> pin -> port
    cur_layer, found_macro, found_pin, pts = None, False, False, []
    for ln in _text(KIT_LEF).splitlines():
        toks = ln.split("#", 1)[0].replace(";", " ").split()
        if not toks:
            continue
        if state == "out":
            if toks[:2] == ["MACRO", macro]:
                state, found_macro = "macro", True
        elif state == "macro":
            if toks[:2] == ["END", macro]:
                break
            if toks[:2] == ["PIN", pin]:
                state, found_pin = "pin", True
        elif state == "pin":
            if toks[:2] == ["END", pin]:
                break
            if toks[0] == "PORT":
                state, cur_layer = "port", None
        elif state == "port":
            if toks == ["END"]:
                state = "pin"
            elif toks[0] == "LAYER":
                cur_layer = toks[1]
            elif toks[0] == "RECT" and cur_layer == layer:
                nums = [float(t) for t in toks[1:] if re.fullmatch(_NUM, t)]
                pts += [(nums[0], nums[1]), (nums[2], nums[3])]
    if not found_macro:
        _fail("kitlef", key, f"no MACRO {macro} in {kit_path(KIT_LEF)}")
    if not found_pin:
        _fail("kitlef", key, f"no PIN {pin} in MACRO {macro}")
    if not pts:
        _fail("kitlef", key, f"PIN {pin} has no RECT on layer {layer}")
    return _bbox_value("kitlef", key, pts, coord)


_READERS = {"magic": _magic, "magiccif": _magiccif, "klayout": _klayout, "tlef": _tlef,
            "kitgds": _kitgds, "kitlef": _kitlef}


def kit_value(entry):
    """The kit's value (um) for a rule-table entry, None for src = 'project'."""
    src = entry.get("src")
    if src == "project":
        return None
    if src not in _READERS:
        raise GosliceError(f"kit rule: unknown src {src!r}")
    return _READERS[src](str(entry.get("key", "")))
