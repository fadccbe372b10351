"""Per-cell sign-off: Magic DRC (full) and the kit KLayout deck between two kit tap cells, netgen LVS
against the hand-written circuit, ngspice truth table on the extracted netlist (R+C), XOR against
every kit cell, LEF-vs-GDS; and both DRC decks on the abutment array. Works in build/signoff (BUILD) or a given
folder; `make signoff` writes reports/signoff.md (run(report=None): no report, as in the tests).
"""
import json
import math
import time
from concurrent.futures import as_completed
from pathlib import Path

import gdstk

from . import LIB, ROOT, GosliceError
from . import cellspec
from .build import BUILD, TAP, kit_cells, library, write_gds_atomic
from .tech import R
from . import tools, sim

WORK = BUILD / "signoff"
KIT_NEIGHBOURS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__dfxtp_1")
KIT_AREA = {"inv_1": 3.754, "inv_2": 3.754, "inv_4": 6.256, "buf_2": 5.005, "nand2_1": 3.754, "nor2_1": 3.754,
            "conb_1": 3.754, "fill_1": 1.251, "fill_2": 2.502, "aoi21_1": 5.005, "oai21_1": 5.005,
            "xor2_1": 8.758, "xnor2_1": 8.758, "dff_1": 20.019, "sdff_1": 26.275, "edff_1": 30.029,
            "sedff_1": 36.285, "sedff_2": 37.536}    # sky130_fd_sc_hd LEF SIZE (shared/baseline)



def cell_width(cell):
    """Width from the prBoundary (ours) or the kit's 236/0 boundary."""
    for p in cell.polygons:
        if (p.layer, p.datatype) in ((235, 4), (236, 0), (81, 4)):
            return round(p.bounding_box()[1][0] - p.bounding_box()[0][0], 4)
    raise GosliceError(f"{cell.name}: no boundary")


def tapped(cell_gds):
    """Top cell: kit tap | cell | kit tap."""
    tap, = kit_cells(TAP)
    w = cell_width(cell_gds)
    tw = cell_width(tap)
    top = gdstk.Cell(f"tapped_{cell_gds.name}")
    top.add(gdstk.Reference(tap, (0, 0)), gdstk.Reference(cell_gds, (tw, 0)), gdstk.Reference(tap, (tw + w, 0)))
    return top


def abutment_array(our_cells):
    """Rows of (our cell, neighbour) pairs: every ordered pair of our cells and each cell beside the kit
    neighbours, alternate neighbours flipped in X; three rows, the middle one mirrored (sharing VPWR with
    the row below and VGND with the row above), each row rotated so vertical neighbours differ too.
    Kit tap cells every tap.pitch."""
    tap, = kit_cells(TAP)
    kits = kit_cells(*KIT_NEIGHBOURS)
    H, tw = R("site.height"), cell_width(tap)
    pairs = [(a, b) for a in our_cells for b in list(our_cells) + kits]
    top = gdstk.Cell("abutment_array")
    for row in range(3):
        seq = pairs[row * 7 % len(pairs):] + pairs[:row * 7 % len(pairs)]
        mirrored = row % 2 == 1
        y = (row + 1) * H if mirrored else row * H
        x, since_tap = 0.0, math.inf
        flip = False
        for a, b in seq:
            for c in (a, b):
                w = cell_width(c)
                if since_tap + w > R("tap.pitch") - tw:
                    top.add(gdstk.Reference(tap, (x, y), x_reflection=mirrored))
                    x, since_tap = round(x + tw, 4), 0.0
                if flip:       # flipped in X: mirror about the cell's vertical axis
                    top.add(gdstk.Reference(c, (x + w, y), rotation=math.pi, x_reflection=not mirrored))
                else:
                    top.add(gdstk.Reference(c, (x, y), x_reflection=mirrored))
                flip = not flip
                x, since_tap = round(x + w, 4), since_tap + w
        top.add(gdstk.Reference(tap, (x, y), x_reflection=mirrored))
    return top


def _write(top, path):
    lib = gdstk.Library(LIB, unit=1e-6, precision=1e-9)
    lib.add(top, *top.dependencies(True))
    return write_gds_atomic(lib, path)


def _write_tops(tops, path):
    """One GDS holding several top cells and every cell they use (each once)."""
    lib = gdstk.Library(LIB, unit=1e-6, precision=1e-9)
    lib.add(*tops)
    lib.add(*{d.name: d for t in tops for d in t.dependencies(True)}.values())
    return write_gds_atomic(lib, path)


def check_cell(name, work=WORK):
    """The per-cell checks after DRC, in work/<name>: LVS (Magic extraction + netgen) and the truth table (or clocked
    sequence) on the R+C netlist. Runs in a worker process. Returns a result dict."""
    t0 = time.time()
    cell = cellspec.get(name)
    wd = Path(work) / name
    wd.mkdir(parents=True, exist_ok=True)
    _, lib, results = library([cell])
    gcell = next(c for c in lib.cells if c.name == cell.full)
    gds = _write(gcell, wd / f"{cell.full}.gds")
    r = {"cell": name, "width": results[name][1]}
    ref = wd / "reference.spice"
    ref.write_text(cell.circuit.strip() + "\n")
    net, rc = tools.extract_both(gds, cell.full, wd)
    # a device-free cell (fill) by the project's rule for such cells (tools.lvs_no_devices); every other cell by netgen;
    # both with the port order of the layout and reference subckt lines against the registry's (tools.port_order)
    if cell.fets:
        ok, why = tools.lvs(net, cell.full, ref, cell.full, wd, ports=cell.ports)
    else:
        ok, why = tools.lvs_no_devices(net, cell.full, ref, cell.full, ports=cell.ports)
    r["lvs"], r["lvs_ok"] = why, ok
    r["sim"] = sim.check_function(cell, rc, wd / "sim")
    r["seconds"] = round(time.time() - t0, 1)
    return r


def tapped_tops(names):
    """Every named cell between two kit tap cells (signoff.tapped): [top cell] in the order of names."""
    cells = cellspec.select(names)
    _, lib, _ = library(cells)
    return [tapped(next(g for g in lib.cells if g.name == c.full)) for c in cells]


def drc_magic(names, work=WORK):
    """Magic drc(full) of the named cells, each between taps, in one Magic process (tools.magic_drc_many):
    {cell name: {rule: count}}."""
    wd = Path(work) / "drc"
    wd.mkdir(parents=True, exist_ok=True)
    tops = tapped_tops(names)
    gds = _write_tops(tops, wd / "tapped_magic.gds")
    res = tools.magic_drc_many(gds, [t.name for t in tops], wd, log="drc_magic.log")
    return {c.name: res[t.name] for c, t in zip(cellspec.select(names), tops)}


def drc_klayout(names, work=WORK, part=0):
    """The kit KLayout deck on the named cells, each between taps, in one KLayout process (tools.klayout_drc_many):
    {cell name: {rule: count}}."""
    wd = Path(work) / "drc" / f"klayout{part}"
    wd.mkdir(parents=True, exist_ok=True)
    tops = tapped_tops(names)
    gds = _write_tops(tops, wd / "tapped.gds")
    res = tools.klayout_drc_many([(gds, t.name, wd / f"{t.name}.lyrdb") for t in tops], wd, threads=1)
    return {c.name: r for c, r in zip(cellspec.select(names), res)}


def _array_gds(names, wd):
    cells = cellspec.select(names)
    _, lib, _ = library(cells)
    top = abutment_array([next(c for c in lib.cells if c.name == x.full) for x in cells])
    return top, _write(top, wd / "abutment_array.gds")


def check_array(names, work=WORK, deck="magic"):
    """One deck on the abutment array: {deck: {rule: count}, "width": um}; deck "magic" or "klayout"."""
    wd = Path(work) / "array" / deck
    wd.mkdir(parents=True, exist_ok=True)
    top, gds = _array_gds(names, wd)
    errs = tools.magic_drc(gds, top.name, wd) if deck == "magic" else tools.klayout_drc(gds, top.name, wd, threads=2)
    return {deck: errs, "width": round(top.bounding_box()[1][0], 2)}


def _cost(c):
    """Rough ngspice work of a cell's job (for the order of the pool: longest first)."""
    if c.sequential:
        return 1000 * len(cellspec.sequence_expect(c)) * len(c.fets)
    return len(c.fets) * 2 ** len(c.inputs)


def plan(cells, jobs, work=WORK):
    """The sign-off as pool tasks [(key, function, args)], longest first so that the pool has no long tail: both
    decks on the abutment array, the flip-flops, the DRC batches (the KLayout one split in `jobs` parts), then the
    other cells."""
    names = [c.name for c in cells]
    parts = max(1, min(jobs, len(names)))
    tasks = [(("__array__", "klayout"), check_array, (names, work, "klayout")),
             (("__array__", "magic"), check_array, (names, work, "magic"))]
    byc = sorted(cells, key=_cost, reverse=True)
    seq = [c for c in byc if c.sequential]
    comb = [c for c in byc if not c.sequential]
    tasks += [((c.name, "cell"), check_cell, (c.name, work)) for c in seq]
    tasks += [(("__drc__", f"klayout{k}"), drc_klayout, (names[k::parts], work, k)) for k in range(parts)]
    tasks.append((("__drc__", "magic"), drc_magic, (names, work)))
    tasks += [((c.name, "cell"), check_cell, (c.name, work)) for c in comb]
    return tasks


def run(names=(), jobs=2, report=ROOT / "reports" / "signoff.md", log=print, work=WORK):
    """Sign-off of the named cells (all when empty) in the folder work; writes the report unless report is None.
    Returns (all clean, {cell: results, "__array__": abutment array results})."""
    tools.require("magic", "klayout", "netgen", "ngspice")
    t0 = time.time()
    cells = cellspec.select(names)
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    res = {c.name: {} for c in cells}
    res["__array__"] = {}
    with tools.process_pool(jobs) as ex:
        futs = {ex.submit(fn, *args): key for key, fn, args in plan(cells, jobs, work)}
        for i, f in enumerate(as_completed(futs), 1):
            who, what = futs[f]
            out = f.result()
            if who == "__drc__":
                deck = "magic" if what == "magic" else "klayout"
                for n, errs in out.items():
                    res[n][deck] = errs
            else:
                res[who].update(out)
            log(f"[signoff {i}/{len(futs)}] {who} {what} done ({time.time() - t0:.0f} s)")
    # library-level checks: XOR against every kit cell, LEF vs GDS
    from .xorcheck import kit_matches
    from .lef import check_lef, write_lef
    _, lib, results = library(cells)
    gds = write_gds_atomic(lib, work / f"{LIB}.gds")
    xor = kit_matches(gds, [c.full for c in cells])
    lef = work / f"{LIB}.lef"
    write_lef(results, lef)
    leferr = check_lef(lef, gds)
    for c in cells:
        res[c.name]["xor"] = xor.get(c.full, [])
        res[c.name]["lef"] = [e for e in leferr if e.startswith(c.full + ":")]
    elapsed = time.time() - t0
    (work / "results.json").write_text(json.dumps(res, indent=1, sort_keys=True))
    ok = all(cell_ok(c, res[c.name]) for c in cells) and array_ok(res["__array__"])
    if report is not None:
        write_report(cells, res, elapsed, jobs, report)
    log(f"[signoff] {'ALL CLEAN' if ok else 'FAILURES'} in {elapsed:.0f} s -> {report or work / 'results.json'}")
    return ok, res


def _n(d):
    return sum(d.values())


def cell_ok(c, r):
    devs = bool(c.fets)
    xor_ok = not r["xor"] or not devs          # rails-only fill cells equal kit fills by construction
    return not r["magic"] and not r["klayout"] and r["lvs_ok"] and not r["sim"] and xor_ok and not r["lef"]


def array_ok(arr):
    return not arr["magic"] and not arr["klayout"]


# What CI damages to show that these checks fail when they must: (check, the damaged copy, the test that makes it and
# asserts the failure). Each copy is made by the test (tests/cases/damage.py and the tests' own helpers), never by
# goslice; test_03_signoff.py::test_damage_list_names_existing_tests holds this list to the test files.
DAMAGED = [
    ("DRC", "inv_1's A pad one grid step closer than li.3 to the Y strap (exactly at li.3: clean)",
     "test_03_signoff.py::test_spacing_cut_fails_drc"),
    ("LVS", "inv_1 without the only contact of its gate A", "test_03_signoff.py::test_only_contact_removed_fails_lvs"),
    ("LVS", "inv_1, dff_1: one device's W (an nFET) or L (a pFET) one grid step past the netgen set-up's tolerance, in "
     "the layout (DRC-clean) or in the reference; one step inside it matches",
     "test_03_signoff.py::test_lvs_alone_catches_a_device_past_the_tolerance"),
    ("LVS", "inv_1, dff_1, fill_1: two ports swapped in the subckt line of the reference or of the extracted layout "
     "netlist (netgen alone matches them by name; the port order against the registry tells)",
     "test_03_signoff.py::test_lvs_alone_catches_two_ports_swapped"),
    ("LVS", "aoi21_1 with its inputs swapped",
     "test_06_complex.py::test_aoi21_inputs_swapped_fail_lvs_and_simulation"),
    ("LVS", "oai21_1 with its series node cut", "test_06_complex.py::test_oai21_series_node_cut_fails_lvs"),
    ("LVS", "sdff_1 with D and SI swapped", "test_07_flops.py::test_swapped_d_and_si_fails_scan_test_and_lvs"),
    ("LVS", "the equalized flops with the equalizer's feedback cut",
     "test_07_flops.py::test_cut_equalizer_feedback_fails_threshold_test_and_lvs"),
    ("LVS", "hierarchical: one nFET W in a subcell 0.98 % and 1.01 % off (two inv_1)",
     "test_03_signoff.py::test_hierarchical_lvs_property_inside_a_subcell"),
    ("LVS", "the slice: one nFET W of a subcell 1.01 % / 0.995 % off, in the layout netlist or the cell references",
     "test_10_slice.py::test_slice_lvs_catches_a_subcell_device_past_the_tolerance"),
    ("LVS", "the slice: two ports of a subcell swapped in its subckt line, in the layout netlist or the cell references",
     "test_10_slice.py::test_slice_lvs_catches_two_ports_swapped_in_a_subcell"),
    ("LVS", "the slice: two ports swapped in the top subckt line of its SPICE reference or of its extracted layout "
     "netlist", "test_10_slice.py::test_slice_lvs_catches_two_top_ports_swapped"),
    ("LVS", "the block: one nFET W of a subcell 1.01 % / 0.995 % off, in the layout netlist or the cell references",
     "test_11_block.py::test_block_lvs_catches_a_subcell_device_past_the_tolerance"),
    ("LVS", "the block: two ports of a subcell swapped in its subckt line, in the layout netlist or the cell references",
     "test_11_block.py::test_block_lvs_catches_two_ports_swapped_in_a_subcell"),
    ("LVS", "the block: two ports swapped in the top subckt line of the extracted layout netlist (held to the RTL's "
     "order)", "test_11_block.py::test_block_lvs_catches_two_top_ports_swapped"),
    ("LVS", "the ORFS slice: two ports swapped in the top subckt line of the extracted layout netlist",
     "test_12_slice_orfs.py::test_orfs_slice_lvs_catches_two_top_ports_swapped"),
    ("LVS", "the ORFS slice: the SI pins of two flops swapped in its powered netlist",
     "test_12_slice_orfs.py::test_damaged_copy_is_caught"),
]


def write_report(cells, res, elapsed, jobs, path):
    vlo, vhi = sim.supplies()
    arr = res["__array__"]
    L = ["# Sign-off report", "",
         f"Command: `make signoff` (`python -m goslice signoff --jobs {jobs}`); {elapsed:.0f} s wall with {jobs} workers.",
         f"Supplies: low {vlo} V (tech/supply.toml), high {vhi} V. Simulation corners: "
         + ", ".join(f"{c} {t} C" for c, t in sim.CORNERS) + f"; output swing required >= {sim.SWING:.0%} of VDD.",
         "", "DRC: each cell between two `sky130_fd_sc_hd__tapvpwrvgnd_1`; Magic `drc(full)` error boxes and kit "
         "`sky130A_mr.drc` (feol, beol, offgrid) markers. LVS: netgen against the hand-written CIRCUIT in the cell's "
         "source. Sim: extracted netlist with R and C, all input vectors (conb/fill: DC test). XOR: diff, poly, li1, "
         "met1 against all 446 kit hd cells. s: the cell's own job (LVS, R+C extraction, simulation); the DRC of all cells "
         "runs in one Magic process and in KLayout processes shared by the cells.", "",
         "| cell | area um2 | hd area um2 | Magic DRC | KLayout DRC | LVS | sim (3 corners) x (low, 1.8 V) | XOR vs kit | LEF vs GDS | s |",
         "|---|---:|---:|---|---|---|---|---|---|---:|"]
    allok = True
    for c in cells:
        r = res[c.name]
        ok = cell_ok(c, r)
        allok &= ok
        area = round(r["width"] * R("site.height"), 3)
        xor = "no match" if not r["xor"] else ("rails only = " + ",".join(r["xor"]) if not c.fets else "MATCH " + ",".join(r["xor"]))
        simtxt = "pass" if not r["sim"] else f"FAIL ({len(r['sim'])}: {r['sim'][0]})"
        L.append(f"| {c.name} | {area} | {KIT_AREA.get(c.name, '-')} | {_n(r['magic']) or 'clean'} | "
                 f"{_n(r['klayout']) or 'clean'} | {r['lvs']} | {simtxt} | {xor} | {'ok' if not r['lef'] else r['lef'][0]} | {r['seconds']} |")
    aok = array_ok(arr)
    allok &= aok
    L += ["", f"Abutment array ({arr['width']} um x 3 rows, middle row mirrored; every ordered pair of our cells and each "
          f"beside/above/below kit {', '.join(KIT_NEIGHBOURS)}, alternate cells flipped in X): "
          f"Magic {_n(arr['magic']) or 'clean'}, KLayout {_n(arr['klayout']) or 'clean'}."]
    for deck in ("magic", "klayout"):
        for k, v in sorted(arr[deck].items()):
            L.append(f"- {deck}: {v} x {k}")
    for c in cells:
        for deck in ("magic", "klayout"):
            for k, v in sorted(res[c.name][deck].items()):
                L.append(f"- {c.name} {deck}: {v} x {k}")
    L += ["", f"Result: {'every cell clean in every column' if allok else 'FAILURES above'}.", "",
          "## What CI damages to prove these checks", "",
          "Each a copy damaged by a test in `tests/cases` (never by goslice); the test asserts the check's failure.", "",
          "| check | damaged copy | test |", "|---|---|---|"]
    L += [f"| {k} | {what} | `{t}` |" for k, what, t in DAMAGED]
    L.append("")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(L))
    return allok
