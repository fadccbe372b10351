"""Can a router reach every signal pin of a cell? OpenROAD's detailed router gives a standard cell's pin on the
lowest metal layer (li1 here) via access only (no planar access), so a li1 pin needs a spot where an mcon and
its met1 landing pad (0.17 um cut, enclosure 0.03/0.06) keep met1 spacing (0.14 um) from every met1 shape of
another net in the cell (rails, jumpers in OBS); a pin with met1 geometry of its own is reachable on met1."""
from ..lef import _parse

MCON, ENC_SHORT, ENC_LONG, M1_SPACE = 0.17, 0.03, 0.06, 0.14
STEP = 0.005


def _near(a, b, sp):
    return a[0] - sp < b[2] and b[0] - sp < a[2] and a[1] - sp < b[3] and b[1] - sp < a[3]


def blocked_pins(lef_path, macros=None):
    """{macro: [pin, ...]} of signal pins with no legal via access."""
    ms = _parse(open(lef_path).read())
    out = {}
    for name, m in sorted(ms.items()):
        if macros is not None and name not in macros:
            continue
        met1 = [(p, r) for p, d in m["pins"].items() for l, r in d["rects"] if l == "met1"]
        met1 += [(None, r) for l, r in m["obs"] if l == "met1"]
        for p, d in m["pins"].items():
            if d["use"] != "SIGNAL" or any(l == "met1" for l, _ in d["rects"]):
                continue
            if not any(_reachable(r, [o for q, o in met1 if q != p]) for l, r in d["rects"] if l == "li1"):
                out.setdefault(name, []).append(p)
    return out


def _reachable(r, others):
    pads = ((ENC_SHORT, ENC_LONG), (ENC_LONG, ENC_SHORT))
    x = r[0]
    while x + MCON <= r[2] + 1e-6:
        y = r[1]
        while y + MCON <= r[3] + 1e-6:
            for ex, ey in pads:
                pad = (x - ex, y - ey, x + MCON + ex, y + MCON + ey)
                if not any(_near(pad, o, M1_SPACE) for o in others):
                    return True
            y += STEP
        x += STEP
    return False
