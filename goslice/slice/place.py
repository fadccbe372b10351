"""Fixed placement of the slice: one bit per row, eight abutted rows (odd rows mirrored, sharing rails).

Every row holds the same cell sequence (netlist ROW order), then the row's extra cells (conb, carry flops).
A kit tap cell starts every row and is inserted before any cell that would end more than
tap.pitch - tap width past the last tap (so no diffusion is more than one pitch from a tap), and one ends
every row. All rows are padded to the same width with fill cells (padding also keeps the tap rule), so the
tap columns of the shared part line up and the block is a clean rectangle that can be arrayed.

Writes a DEF (DIEAREA, ROWs on unithd, COMPONENTS all FIXED, PINS FIXED at the block edge on met3) and then
lets OpenROAD add the TRACKS from the kit tech LEF (make_tracks with the LEF pitches/offsets).
"""
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import LIB, GosliceError
from ..build import TAP
from ..tech import R, kit_path
from .. import tools

DBU = 1000
TECH_LEF = "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
KIT_LEF = "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
TAP_W = 0.46
MET3_PITCH, MET3_OFF = 0.68, 0.34     # tech LEF met3 PITCH/OFFSET (horizontal): pins sit on tracks
PIN_LEN, PIN_W = 0.9, 0.3             # met3 pin rect at the edge (area 0.27 um2 >= met3 min area 0.24)


@dataclass
class Placed:
    name: str
    macro: str        # full macro name
    x: float
    row: int
    width: float

    @property
    def orient(self):
        return "FS" if self.row % 2 else "N"


def _u(v):
    return int(round(v * DBU))


def place(nl, widths):
    """widths: {short cell name: width um}. Returns (list of Placed, block width, block height)."""
    H = R("site.height")
    site = R("site.width")
    limit = R("tap.pitch") - TAP_W
    rows, ends = [], []
    for i in range(8):
        items, x, since = [], 0.0, math.inf
        ntap = 0

        def tap():
            nonlocal x, since, ntap
            items.append(Placed(f"tap_r{i}_{ntap}", TAP, x, i, TAP_W))
            ntap += 1
            x, since = round(x + TAP_W, 4), 0.0

        for inst in nl.row(i, extra=False) + nl.row(i, extra=True):
            w = widths[inst.cell]
            if since + w > limit:
                tap()
            items.append(Placed(inst.name, inst.full, x, i, w))
            x, since = round(x + w, 4), since + w
        rows.append((items, x, since, tap))
        ends.append(x)
    W = round(max(ends) + TAP_W, 4)
    out = []
    for i, (items, x, since, _) in enumerate(rows):
        nfill, ntap = 0, sum(1 for p in items if p.macro == TAP)
        while x < W - TAP_W - 1e-6:
            if since + site > limit:
                items.append(Placed(f"tap_r{i}_{ntap}", TAP, x, i, TAP_W))
                ntap += 1
                x, since = round(x + TAP_W, 4), 0.0
                continue
            two = x + 2 * site <= W - TAP_W + 1e-6 and since + 2 * site <= limit
            w = 2 * site if two else site
            items.append(Placed(f"fill_r{i}_{nfill}", f"{LIB}__fill_{2 if two else 1}", x, i, w))
            nfill += 1
            x, since = round(x + w, 4), since + w
        items.append(Placed(f"tap_r{i}_{ntap}", TAP, x, i, TAP_W))
        out += items
    reach, lu = tap_reach(out), min(R("LU.2"), R("LU.3"))
    if reach >= lu:
        raise GosliceError(f"slice placement: a cell lies {reach} um from the nearest tap (LU.2/LU.3 < {lu} um)")
    if abs(W / site - round(W / site)) > 1e-6:
        raise GosliceError(f"slice width {W} is not a whole number of sites")
    return out, W, 8 * H


def tap_reach(placed):
    """Worst distance (um) from any point of a non-tap cell to the nearest kit tap in its row: the latch-up
    rules LU.2/LU.3 bound it (every N/P diffusion within that distance of a P/N tap; our cells carry no taps)."""
    worst = 0.0
    for i in {p.row for p in placed}:
        row = [p for p in placed if p.row == i]
        taps = [(p.x, p.x + p.width) for p in row if p.macro == TAP]
        for p in row:
            if p.macro == TAP:
                continue
            if not taps:
                return math.inf
            # the farthest point of the cell from every tap lies at an end or where the distances to the
            # neighbouring taps on both sides are equal; checking the ends and that midpoint covers it
            left = max((b for a, b in taps if b <= p.x + 1e-9), default=-math.inf)
            right = min((a for a, b in taps if a >= p.x + p.width - 1e-9), default=math.inf)
            lo, hi = p.x, p.x + p.width
            mid = min(max((left + right) / 2, lo), hi) if math.isfinite(left + right) else None
            for q in (lo, hi) + ((mid,) if mid is not None else ()):
                worst = max(worst, min(q - left, right - q))
    return round(worst, 4)


def pin_locations(nl, W):
    """{port: (side, y)}: row i's inputs on the left edge, its outputs on the right, on met3 tracks."""
    H = R("site.height")
    tr = [MET3_OFF + MET3_PITCH * k for k in range(4)]      # 4 met3 tracks per row
    loc = {}
    for p in nl.inputs + nl.outputs:
        m = re.match(r"(\w+)\[(\d+)\]$", p)
        if m:
            i = int(m.group(2))
            base = m.group(1)
            if base in ("A", "AQ"):
                loc[p] = ("L", i * H + tr[1])
            elif base in ("B", "BQ"):
                loc[p] = ("L", i * H + tr[2])
            else:                                   # S / SD
                loc[p] = ("R", i * H + tr[1])
    fixed = {"CI": ("L", tr[0]), "CIQ": ("L", tr[0]), "SI": ("L", tr[3]),
             "CLK": ("L", 3 * H + tr[3]), "SE": ("L", 4 * H + tr[0]),
             "CO": ("R", 7 * H + tr[2]), "C8": ("R", 7 * H + tr[2]), "SO": ("R", 7 * H + tr[3])}
    for p in nl.inputs + nl.outputs:
        if p not in loc:
            loc[p] = fixed[p]
    return loc


def def_text(nl, placed, W, H, with_nets=False):
    L = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', f"DESIGN {nl.top} ;",
         f"UNITS DISTANCE MICRONS {DBU} ;", f"DIEAREA ( 0 0 ) ( {_u(W)} {_u(H)} ) ;"]
    site = R("site.width")
    for i in range(8):
        L.append(f"ROW ROW_{i} unithd 0 {_u(i * R('site.height'))} {'FS' if i % 2 else 'N'} "
                 f"DO {round(W / site)} BY 1 STEP {_u(site)} 0 ;")
    L.append(f"COMPONENTS {len(placed)} ;")
    for p in placed:
        L.append(f"- {p.name} {p.macro} + FIXED ( {_u(p.x)} {_u(p.row * R('site.height'))} ) {p.orient} ;")
    L.append("END COMPONENTS")
    loc = pin_locations(nl, W)
    ports = nl.inputs + nl.outputs
    L.append(f"PINS {len(ports)} ;")
    for p in ports:
        side, y = loc[p]
        d = "INPUT" if p in nl.inputs else "OUTPUT"
        # pin shape relative to its location; location on the die edge, shape inside the die
        if side == "L":
            x, r = 0, f"( 0 {-_u(PIN_W / 2)} ) ( {_u(PIN_LEN)} {_u(PIN_W / 2)} )"
        else:
            x, r = _u(W), f"( {-_u(PIN_LEN)} {-_u(PIN_W / 2)} ) ( 0 {_u(PIN_W / 2)} )"
        L.append(f"- {p} + NET {p} + DIRECTION {d} + USE SIGNAL + LAYER met3 {r} + FIXED ( {x} {_u(y)} ) N ;")
    L.append("END PINS")
    L.append("END DESIGN")
    return "\n".join(L) + "\n"


def add_tracks(pre_def, lefs, out_def, cwd):
    """OpenROAD: read the DEF, make_tracks from the tech LEF, write the DEF back."""
    tcl = "\n".join([f"read_lef {l}" for l in lefs] + [f"read_def {pre_def}", "make_tracks",
                                                       f"write_def {out_def}", "exit"])
    (Path(cwd) / "tracks.tcl").write_text(tcl + "\n")
    rc, log = tools.run(["openroad", "-no_init", "-no_splash", "-exit", "tracks.tcl"], cwd, "tracks.log", check=False)
    if rc or not Path(out_def).exists() or "TRACKS" not in Path(out_def).read_text():
        raise GosliceError(f"openroad make_tracks failed; see {Path(cwd) / 'tracks.log'}")
    return out_def


def lefs(cell_lef):
    return [str(kit_path(TECH_LEF)), str(kit_path(KIT_LEF)), str(cell_lef)]


def physical_verilog(struct_v_text, placed, nl):
    """The structural netlist plus the physical-only instances (taps, fills) with no connections, so that
    OpenROAD's read_def -floorplan_initialize finds every DEF component in the linked design."""
    names = {x.name for x in nl.insts}
    extra = [f"  {p.macro} {p.name} ();" for p in placed if p.name not in names]
    head, tail = struct_v_text.rsplit("endmodule", 1)
    return head + "  // physical-only cells (taps, fills) from goslice/slice/place.py\n" + "\n".join(extra) \
        + "\nendmodule" + tail
