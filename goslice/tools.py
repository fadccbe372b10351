"""Running the EDA tools: Magic (DRC, extraction), KLayout (kit deck), netgen (LVS), ngspice."""
import collections
import functools
import hashlib
import os
import re
import shlex
import shutil
import signal
import subprocess
import xml.etree.ElementTree as ET
from pathlib import Path

from . import GosliceError, Hang
from .tech import kit_path

# every program the project runs, and where it comes from (the README's preconditions): the EDA tools of the machine,
# and Debian packages that .ci/run installs when they are missing
TOOLS = {"magic": "Magic", "netgen": "Netgen", "ngspice": "ngspice", "klayout": "KLayout", "openroad": "OpenROAD",
         "sta": "OpenSTA", "yosys": "Yosys", "iverilog": "Icarus Verilog", "vvp": "Icarus Verilog",
         "setarch": "Debian package util-linux", "make": "Debian package make", "git": "Debian package git",
         "env": "Debian package coreutils", "cp": "Debian package coreutils"}


def missing(*names):
    """One line per missing precondition: the named programs, or with no names every program in TOOLS and the
    folders PDK_ROOT (holding sky130A) and FLOW_HOME (holding platforms/sky130hd)."""
    out = [f"{n} (not on PATH; {TOOLS.get(n, 'program')})" for n in names or TOOLS if shutil.which(n) is None]
    if not names:
        from .tech import flow_home, pdk_root
        for check in (pdk_root, flow_home):
            try:
                check()
            except GosliceError as e:
                out.append(str(e).removeprefix("missing: "))
    return out


def process_pool(jobs):
    """A process pool whose workers start as new interpreters (spawn), not as forks of this process. The test session
    runs its long jobs in threads side by side (tests/cases/conftest.py), and a worker forked while another thread
    holds a lock (an import in progress, a stream) keeps that lock forever: a Liberty regeneration waited for ever on
    such a worker. A spawned worker inherits the environment, sys.path and the nice value of the thread that starts
    it; module attributes changed at run time are not carried over."""
    import multiprocessing
    from concurrent.futures import ProcessPoolExecutor
    return ProcessPoolExecutor(jobs, mp_context=multiprocessing.get_context("spawn"))


def require(*names):
    """Stop with one line per missing item (see missing)."""
    m = missing(*names)
    if m:
        raise GosliceError("\n".join(f"missing: {x}" for x in m))


HANG_GUARD = 3600       # s: default hang guard of one tool run (the longest run of a default call takes minutes)


def run(cmd, cwd, log, timeout=HANG_GUARD, stdin=subprocess.DEVNULL, env=None, check=True):
    """Run cmd in cwd with stdout and stderr into cwd/log; returns (exit code, log text).

    check=True (the default): an exit code other than 0 raises GosliceError naming the program and the log; a caller
    that reads a tool's own failure (and says more about it) passes check=False and must test the code itself.

    timeout is a hang guard, never a limit that decides a result: a run past it is killed with its whole process
    group (a make and the tools it started) and raises Hang. The run gets a process group of its own but stays in
    the caller's session: with the kernel's autogroups a new session is a scheduling group of its own, weighed
    equal to every other whatever its nice value, and the test session's priorities (tests/cases/conftest.py) would
    be lost."""
    cwd = Path(cwd)
    with open(cwd / log, "w") as f:
        p = subprocess.Popen(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT, stdin=stdin, process_group=0,
                             env=None if env is None else dict(os.environ, **env))
        try:
            rc = p.wait(timeout=timeout)
        except BaseException as e:
            try:
                os.killpg(p.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
            p.wait()
            if isinstance(e, subprocess.TimeoutExpired):
                raise Hang(f"hang guard: {shlex.join(map(str, cmd))} ran longer than {timeout:g} s; "
                           f"see {cwd / log}") from None
            raise
    text = (cwd / log).read_text(errors="replace")
    if check and rc != 0:
        raise GosliceError(f"{Path(str(cmd[0])).name} exited with code {rc}; see {cwd / log}")
    return rc, text


def magicrc():
    return kit_path("libs.tech/magic/sky130A.magicrc")


def magic(tcl, cwd, log="magic.log", reproducible=False):
    """reproducible: Magic without address-space randomization and with a minimal environment (see
    reproducible_prefix); for parasitic extraction, whose output feeds committed Liberty files."""
    require("magic")
    cwd = Path(cwd)
    (cwd / "script.tcl").write_text(tcl + "\nquit -noprompt\n")
    pre = reproducible_prefix() if reproducible else []
    return run(pre + ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), "script.tcl"], cwd, log)[1]


def reproducible_prefix():
    """Magic orders parasitics (and sums some of them) by pointer hash: with address-space randomization the same
    GDS gave up to three different R/C netlists (elements in another order, a capacitance off in its last
    digit), which moved flop characterization results in the 4th digit. `setarch -R` fixes the addresses; a
    minimal environment (and relative paths in the script) keeps the heap layout independent of the caller's
    environment and checkout folder."""
    import platform
    require("env", "setarch")
    env = ["env", "-i"] + [f"{k}={os.environ[k]}" for k in ("PATH", "PDK_ROOT") if k in os.environ] + ["HOME=/"]
    return env + ["setarch", platform.machine(), "-R"]


def _drc_errors(out, tag=None):
    """{rule message: count of error boxes} from the DRCERR lines of a Magic DRC run (those of `tag` only, if given)."""
    errs = collections.Counter()
    pre = "" if tag is None else re.escape(f"{tag} ")
    for m in re.finditer(rf"^DRCERR {pre}(\d+) (.*)$", out, re.M):
        errs[m.group(2)] += int(m.group(1))
    return dict(errs)


BBOX_TOL = 0.0025       # um: half the kit's manufacturing grid (0.005 um); Magic and the GDS agree to the grid


# prBoundary (235/4; Magic reads it as a cell's abutment box, FIXED_BBOX, not as paint) and the kit cells' outline
# (236/0): not in the bounding box that Magic's `box values` gives for a selected cell
BOUNDARY_LAYERS = ((235, 4), (236, 0))


def gds_bboxes(gds, tops):
    """{top: (x0, y0, x1, y1) in um} of the named top cells of a GDS, over every layer but BOUNDARY_LAYERS, read with
    the klayout module: what the DRC and extraction runs must find. A missing or unreadable file, a top cell not in
    it, or an empty top is an error."""
    import klayout.db as db
    gds = Path(gds)
    if not gds.is_file():
        raise GosliceError(f"GDS not found: {gds}")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise GosliceError(f"GDS {gds} could not be read: {str(e).splitlines()[0]}") from None
    out = {}
    for t in tops:
        c = ly.cell(t)
        if c is None:
            raise GosliceError(f"top cell {t} not in {gds}")
        b = db.DBox()
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            if (info.layer, info.datatype) not in BOUNDARY_LAYERS:
                b += c.dbbox_per_layer(li)
        if b.empty():
            raise GosliceError(f"top cell {t} of {gds} is empty")
        out[t] = (b.left, b.bottom, b.right, b.top)
    return out


def _magic_read_checks(tops):
    """Magic Tcl that prints, for each top i, whether `gds read` created it (GOSLICE_NOTOP) before any `load` could
    create an empty cell of that name; the bounding boxes follow each `load` (_magic_bbox_tcl)."""
    return ["set goslice_cells [cellname list allcells]"] + [
        f'if {{[lsearch -exact $goslice_cells {{{t}}}] < 0}} {{ puts "GOSLICE_NOTOP {i}" }}' for i, t in enumerate(tops)]


def _magic_bbox_tcl(i):
    """The selected top's bounding box in um; Magic's units back to `default` after it (the units also set how
    `drc listall why` words its rule distances)."""
    return f'units microns\nputs "GOSLICE_BBOX {i} [box values]"\nunits default'


def _magic_read_verdict(out, gds, tops, want, log):
    """The run judged what it was given: every top read from the GDS (not created empty by `load`), no cell that
    Magic could not read, and each top's bounding box in Magic equal to the GDS's (want, from gds_bboxes)."""
    bad = re.search(r"^Cell (\S+) couldn't be read", out, re.M)
    if bad:
        raise GosliceError(f"magic could not read cell {bad.group(1)} of {gds}; see {log}")
    bad = re.search(r"^Error while reading cell (.*)$", out, re.M)
    if bad:
        raise GosliceError(f"magic: error while reading cell {bad.group(1)} of {gds}; see {log}")
    for i, t in enumerate(tops):
        if re.search(rf"^GOSLICE_NOTOP {i}$", out, re.M):
            raise GosliceError(f"magic did not read top cell {t} from {gds}; see {log}")
        m = re.search(rf"^GOSLICE_BBOX {i} (\S+) (\S+) (\S+) (\S+)$", out, re.M)
        if not m:
            raise GosliceError(f"magic printed no bounding box of {t} ({gds}); see {log}")
        got = tuple(float(x) for x in m.groups())
        if any(abs(a - b) > BBOX_TOL for a, b in zip(got, want[t])):
            raise GosliceError(f"magic read {t} from {gds} with bounding box {got} um, the GDS has {want[t]}; see {log}")


def magic_drc(gds, top, cwd):
    """Magic drc(full) on a GDS top cell: {rule message: count of error boxes}. The run must have read the top from
    the GDS with the GDS's bounding box and finished (see magic_drc_many); anything else is an error."""
    return magic_drc_many(gds, [top], cwd)[top]


def magic_drc_many(gds, tops, cwd, log="drc.log"):
    """Magic drc(full) on the top cells `tops` of one GDS in ONE Magic process: {top: {rule message: count of error
    boxes}}, for each top what a run on a GDS of that top alone gives (tests/cases/test_03_signoff.py checks it on
    tops with errors). `drc check` marks every top (each whole), ONE `drc catchup` checks them all (each cell once),
    then `drc listall why` names the errors of each top. Magic's start-up (~0.5 s) and the shared cells (the kit tap
    cell) are checked once, not once per top.

    Fails closed: a missing or unreadable GDS, a top that is not in it (Magic's `load` would create an empty cell and
    report no errors), a cell Magic could not read, a bounding box other than the GDS's, Magic's exit code and a run
    that did not print every top's end marker are errors (GosliceError), never an empty (clean) result."""
    cwd = Path(cwd)
    tops = list(tops)
    want = gds_bboxes(gds, tops)
    tcl = [f"gds read {Path(gds).resolve()}"] + _magic_read_checks(tops) + ["drc style drc(full)"]
    for i, top in enumerate(tops):
        tcl += [f"load {top}", "select top cell", _magic_bbox_tcl(i), "drc check"]
    tcl.append("drc catchup")
    for i, top in enumerate(tops):
        tcl += [f"load {top}", "select top cell",
                f'foreach {{why boxes}} [drc listall why] {{ puts "DRCERR {i} [llength $boxes] $why" }}',
                f'puts "DRC_DONE {i}"']
    out = magic("\n".join(tcl) + "\n", cwd, log)
    _magic_read_verdict(out, gds, tops, want, cwd / log)
    res = {}
    for i, top in enumerate(tops):
        if not re.search(rf"^DRC_DONE {i}$", out, re.M):
            raise GosliceError(f"magic DRC did not finish {top}; see {cwd / log}")
        res[top] = _drc_errors(out, i)
    return res


# categories the kit deck declares in every report with feol, beol and offgrid on, whatever the layout holds: the
# first FEOL rule, BEOL rules from li1 to met5 and the deck's last offgrid check (sky130A_mr.drc)
KLAYOUT_SENTINELS = ("dnwell.1", "poly.1a", "li.1", "m1.1", "m5.7", "areaid_re_OFFGRID")


def _lyrdb_counts(rep, top):
    """{rule: count of markers} of a kit-deck report. The report must parse as a whole, name `top` as its top cell
    and declare the sentinel categories of the three switched sections (KLAYOUT_SENTINELS); otherwise the deck did
    not judge that top and the result is an error, never an empty (clean) count."""
    rep = Path(rep)
    if not rep.is_file():
        raise GosliceError(f"KLayout DRC report missing: {rep}")
    try:
        root = ET.parse(rep).getroot()
    except ET.ParseError as e:
        raise GosliceError(f"KLayout DRC report {rep} is not a whole report database ({e})") from None
    got = root.findtext("top-cell")
    if got != top:
        raise GosliceError(f"KLayout DRC report {rep} is of top cell {got!r}, not {top}")
    cats = {c.findtext("name") for c in root.iter("category")}
    lost = [c for c in KLAYOUT_SENTINELS if c not in cats]
    if lost:
        raise GosliceError(f"KLayout DRC report {rep} lacks the deck's categories {', '.join(lost)}")
    return dict(collections.Counter(it.findtext("category").strip("'") for it in root.iter("item")))


def _kit_deck():
    return kit_path("libs.tech/klayout/drc/sky130A_mr.drc")


KLAYOUT_SWITCHES = ("feol=1", "beol=1", "offgrid=1")


def klayout_drc(gds, top, cwd, threads=2):
    """Kit KLayout deck (feol, beol, offgrid on): {rule: count}."""
    require("klayout")
    cwd = Path(cwd)
    gds_bboxes(gds, [top])              # the file is readable and holds the top (the deck would stop on either)
    rep = cwd / "klayout.lyrdb"
    if rep.exists():
        rep.unlink()
    switches = [a for s in KLAYOUT_SWITCHES + (f"thr={threads}",) for a in ("-rd", s)]
    run(["klayout", "-b", "-r", str(_kit_deck()), "-rd", f"input={Path(gds).resolve()}", "-rd", f"top_cell={top}",
         "-rd", f"report={rep}"] + switches, cwd, "klayout.log")
    if not rep.exists():
        raise GosliceError(f"KLayout DRC wrote no report; see {cwd / 'klayout.log'}")
    return _lyrdb_counts(rep, top)


# The kit deck once per job in ONE KLayout process: each run is the deck file run as a macro (RBA::Macro#run, what
# `klayout -b -r deck` does: a new DRC engine per run) with the globals that `-rd` would set; KLayout's start-up
# (~2.4 s CPU, more than the deck on a small cell) is paid once.
_KLAYOUT_BATCH = """# goslice: the kit deck on several (input, top cell, report) jobs, one KLayout process
File.readlines($jobs, chomp: true).each do |line|
  $input, $top_cell, $report = line.split("\t")
  RBA::Macro.new($deck).run
  puts "GOSLICE_DRC_DONE #{$report}"
end
"""


def klayout_drc_many(jobs, cwd, threads=1, log="klayout_batch.log"):
    """Kit KLayout deck (feol, beol, offgrid on) on each (gds, top, report path) of `jobs` in ONE KLayout process:
    [{rule: count}] in the order of jobs, each what klayout_drc(gds, top) gives (tests/cases/test_03_signoff.py)."""
    require("klayout")
    cwd = Path(cwd)
    jobs = [(Path(g).resolve(), t, Path(r).resolve()) for g, t, r in jobs]
    for g in {g for g, _, _ in jobs}:
        gds_bboxes(g, [t for g2, t, _ in jobs if g2 == g])
    for _, _, r in jobs:
        if r.exists():
            r.unlink()
    (cwd / "klayout_jobs.txt").write_text("".join(f"{g}\t{t}\t{r}\n" for g, t, r in jobs))
    (cwd / "klayout_batch.rb").write_text(_KLAYOUT_BATCH)
    switches = [a for s in KLAYOUT_SWITCHES + (f"thr={threads}", f"deck={_kit_deck()}", "jobs=klayout_jobs.txt")
                for a in ("-rd", s)]
    _, out = run(["klayout", "-b", "-r", "klayout_batch.rb"] + switches, cwd, log)
    done = set(re.findall(r"^GOSLICE_DRC_DONE (.*)$", out, re.M))
    for _, _, r in jobs:
        if not r.exists() or str(r) not in done:
            raise GosliceError(f"KLayout DRC did not finish the report {r}; see {cwd / log}")
    return [_lyrdb_counts(r, t) for _, t, r in jobs]


def _extract_tcl(top, rc):
    """Magic's extraction script for cell.gds in the run folder. rc=False: LVS netlist; rc=True: with C and R."""
    head = f"gds read cell.gds\nload {top}\nselect top cell\nextract all\n"
    if rc:
        return head + f"""ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice extresist on
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice -o {top}_rc.spice
"""
    return head + f"ext2spice lvs\next2spice -o {top}.spice\n"


@functools.lru_cache(None)
def _magic_identity():
    """What besides the script and the GDS decides Magic's netlist: its version and the kit's Magic set-up files."""
    require("magic")
    v = subprocess.run(["magic", "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL).stdout.strip()
    h = hashlib.sha256(v.encode())
    for f in (magicrc(), kit_path("libs.tech/magic/sky130A.tech")):
        h.update(Path(f).read_bytes())
    return h.hexdigest()


def extract_cache_dir():
    """BUILD/extract_cache: Magic netlists by content, shared by every process of one build folder."""
    from .build import BUILD
    return BUILD / "extract_cache"


def extract_key(gds_bytes, top, rc, tcl):
    """sha256 of the GDS bytes, the top cell, the rc flag, the script text and Magic's version and set-up files."""
    h = hashlib.sha256(b"goslice extract v1\0")
    for part in (gds_bytes, top.encode(), b"rc" if rc else b"lvs", tcl.encode(), _magic_identity().encode()):
        h.update(len(part).to_bytes(8, "little"))
        h.update(part)
    return h.hexdigest()


def _copy_atomic(src, dst):
    from .fileio import atomic
    atomic(dst, lambda tmp: shutil.copyfile(src, tmp))


def _extract_names(top, rc):
    return (f"{top}_rc.spice", "extract_rc.log") if rc else (f"{top}.spice", "extract.log")


def extract(gds, top, cwd, rc=True):
    """Magic extraction. rc=False: LVS netlist (<top>.spice); rc=True: netlist with C and R (<top>_rc.spice); each with
    Magic's log (extract.log / extract_rc.log) in cwd.

    Cached by content (extract_key) in extract_cache_dir(): Magic runs once per GDS, top cell and kind, and every other
    caller gets a copy of the same bytes. An entry is written in a folder of its own and renamed into place whole
    (os.replace), so parallel workers share it and never see a partial one; two that extract the same cell at once both
    run Magic and the first rename wins (the netlists are byte-identical: see reproducible_prefix)."""
    return _extract(gds, top, cwd, (rc,))[0]


def extract_both(gds, top, cwd):
    """(LVS netlist, R+C netlist): what extract(rc=False) and extract(rc=True) give, from ONE Magic process when neither
    is cached: the R+C script, then `ext2spice extresist off` and the LVS script's ext2spice lines. The R+C netlist
    comes first out of the same commands in the same reproducible process (the same bytes); the LVS netlist was
    byte-identical to a run of its own for all 21 cells (tests/cases/test_03_signoff.py checks dff_1)."""
    return tuple(_extract(gds, top, cwd, (False, True)))


def _extract(gds, top, cwd, kinds):
    cwd = Path(cwd)
    gds_bboxes(gds, [top])       # Magic's `load` of a top not in the GDS would extract an empty new cell
    data = Path(gds).read_bytes()
    entries, todo = {}, []
    for rc in kinds:
        name, _ = _extract_names(top, rc)
        (cwd / name).unlink(missing_ok=True)
        entries[rc] = extract_cache_dir() / extract_key(data, top, rc, _extract_tcl(top, rc))
        if not (entries[rc] / name).exists():
            todo.append(rc)
    if todo:
        tcl = _extract_tcl(top, todo[0])
        if len(todo) == 2:      # R+C first (its netlist as in a run of its own), then the LVS netlist
            tcl = _extract_tcl(top, True) + "ext2spice extresist off\n" + _extract_tcl(top, False).split("extract all\n")[1]
        _extract_into(data, tcl, top, todo, entries, cwd)
    out = []
    for rc in kinds:
        for f in _extract_names(top, rc):
            _copy_atomic(entries[rc] / f, cwd / f)
        out.append(cwd / _extract_names(top, rc)[0])
    return out


def _extract_into(data, tcl, top, kinds, entries, cwd):
    """Run Magic on the GDS bytes and store each kind's netlist + the log as its cache entry (atomically)."""
    import tempfile
    logname = _extract_names(top, True in kinds)[1]
    # in a folder of fixed name length (Magic's heap layout, and with it the order of its parasitics, depends on
    # the paths it holds; see reproducible_prefix)
    with tempfile.TemporaryDirectory(prefix="goslice_rc_", dir="/tmp") as tmp:
        tmp = Path(tmp)
        (tmp / "cell.gds").write_bytes(data)
        magic(tcl, tmp, logname, reproducible=True in kinds)
        for rc in kinds:
            name, log = _extract_names(top, rc)
            if not (tmp / name).exists():
                if (tmp / logname).exists():
                    shutil.copyfile(tmp / logname, cwd / log)
                raise GosliceError(f"magic extraction wrote no netlist for {name}; see {cwd / log}")
            subckt(tmp / name, top)      # the top's subckt, whole
            if rc:
                (tmp / name).write_text(re.sub(r" \*\*FLOATING$", "", (tmp / name).read_text(), flags=re.M))
            entry = entries[rc]
            entry.parent.mkdir(parents=True, exist_ok=True)
            stage = Path(tempfile.mkdtemp(prefix=f".{entry.name[:16]}.", dir=entry.parent))
            try:
                shutil.copyfile(tmp / name, stage / name)
                shutil.copyfile(tmp / logname, stage / log)
                os.replace(stage, entry)
            except OSError:
                if not (entry / name).exists():      # not "another worker was first"
                    raise
            finally:
                shutil.rmtree(stage, ignore_errors=True)


def subckt(netlist, name):
    """(ports, device lines) of `.subckt name` in a SPICE netlist file (continuation lines joined; names compared
    without case, as SPICE does). A missing file, no such subckt or one without its `.ends` is an error."""
    f = Path(netlist)
    if not f.is_file():
        raise GosliceError(f"netlist not found: {f}")
    lines = []
    for l in f.read_text(errors="replace").splitlines():
        if l.startswith("+") and lines:
            lines[-1] += " " + l[1:]
        else:
            lines.append(l)
    ports, devs, inside = None, [], False
    for l in lines:
        t = l.split()
        if not t:
            continue
        if t[0].lower() == ".subckt" and len(t) > 1 and t[1].lower() == name.lower():
            ports, inside = [x for x in t[2:] if "=" not in x], True
        elif inside and t[0].lower() == ".ends":
            return ports, devs
        elif inside and t[0][0].lower() in "xmrcdlqjkv":
            devs.append(l)
    if ports is None:
        raise GosliceError(f"netlist {f} holds no subckt {name}")
    raise GosliceError(f"netlist {f}: subckt {name} has no .ends (truncated)")


_VERDICT = re.compile(r"^(?:Final result: )?(Netlists|Circuits) (match uniquely|match|do not match)(.*)$")


def lvs_verdict(txt, rep="the netgen report"):
    """(ok, why) of a netgen LVS report, read strictly. A match needs the final result `Circuits match uniquely.`
    AND every compared cell of the hierarchy `Netlists match uniquely.` (or `... with N symmetries.`) with nothing
    after it (no property or port errors), AND no pin, property or `no elements` message anywhere. why names what differs: the cell, the
    property and both values, the nets or the pins. A report without a final result, or a compared cell without
    its result line (a cut report), is an error, never "do not match"."""
    if not txt.strip():
        raise GosliceError(f"{rep} is empty")
    lines = txt.splitlines()
    finals = [k for k, l in enumerate(lines) if l.startswith("Final result:")]
    if not finals:
        raise GosliceError(f"{rep} has no final result (cut short?)")
    # each "Subcircuit summary:" block (one per compared cell with devices) ends in its result line
    cell, verdicts, pending = None, [], None
    for k, l in enumerate(lines):
        if l.startswith("Subcircuit summary:"):
            if pending is not None:
                raise GosliceError(f"{rep}: cell {pending} has no result line (cut short?)")
            m = re.match(r"Circuit 1: (\S+)", lines[k + 1]) if k + 1 < len(lines) else None
            cell = pending = m.group(1) if m else "?"
        elif pending is not None and _VERDICT.match(l) and not l.startswith("Final result:"):
            verdicts.append((cell, k, l.strip()))
            pending = None
    if pending is not None:
        raise GosliceError(f"{rep}: cell {pending} has no result line (cut short?)")
    final = lines[finals[-1]].removeprefix("Final result:").strip()
    if not final and finals[-1] + 1 < len(lines):       # netgen's log splits the line
        final = lines[finals[-1] + 1].strip()
    why = []
    for cell, k, l in verdicts:
        # a match whose interchangeable devices netgen paired by property value, pin and net name (the kit's cells with
        # parallel fingers) is a match; anything after the count (property or port errors) is not
        if re.fullmatch(r"Netlists match (uniquely|with \d+ symmetries)\.", l):
            continue
        if "property errors" in l:
            det = []
            for x in lines[k + 1:k + 40]:
                if not x.strip() or x.startswith("Subcircuit"):
                    break
                det.append(" ".join(x.split()))
            why.append(f"property errors in {cell}: {'; '.join(det)}")
        elif "port errors" in l:
            pins = sorted({x.split("|")[0].strip() or x.split("|")[1].strip() for x in lines[k:k + 200]
                           if "(no matching pin)" in x})
            why.append(f"port errors in {cell}: {', '.join(pins)} (no matching pin)")
        elif "do not match" in l:
            nets, devs = [], []
            j = k - 1
            while j > 0 and not lines[j].startswith("Subcircuit summary:"):
                m = re.match(r"^Net: (\S+)", lines[j])
                if m:
                    nets.append(m.group(1))
                m = re.match(r"^Instance: (\S+)", lines[j])
                if m:
                    devs.append(m.group(1))
                j -= 1
            what = (f"nets {', '.join(sorted(set(nets)))}" if nets else "") + \
                   ("; " if nets and devs else "") + (f"devices {', '.join(sorted(set(devs)))}" if devs else "")
            why.append(f"netlists do not match in {cell}: {what or 'see the report'}")
        else:
            why.append(f"{cell}: {l}")
    # pins that netgen paired with another name ("A1 | B1 **Mismatch**"): circuit 1 (layout) vs circuit 2
    # (inside a "Subcircuit pins:" table only; the summary tables mark differing counts with the same word)
    pin_cell, swapped = None, {}
    for k, l in enumerate(lines):
        if l.startswith("Subcircuit pins:") and k + 1 < len(lines):
            m = re.match(r"Circuit 1: (\S+)", lines[k + 1])
            pin_cell = m.group(1) if m else "?"
        elif l.startswith(("Cell pin lists", "Subcircuit summary:", "Final result:")):
            pin_cell = None
        elif pin_cell is not None and "**Mismatch**" in l and "|" in l:
            a, b = (x.replace("**Mismatch**", "").strip() for x in l.split("|", 1))
            swapped.setdefault(pin_cell, []).append(f"{a}/{b}")
    for c, pairs in swapped.items():
        why.append(f"pin mismatch in {c}: {', '.join(pairs)} (layout/reference)")
    # netgen's summary lines, each unless a reason above already says it (named by its words in `said`)
    for pat, what, said in ((r"has no elements", "no elements: a cell was not compared", ("no elements",)),
                            (r"failed pin matching", "pin matching failed", ("pin mismatch", "port errors")),
                            (r"\(no matching pin\)", "no matching pin", ("no matching pin",)),
                            (r"[Pp]roperty errors", "property errors", ("property errors",)),
                            (r"port errors", "port errors", ("port errors",))):
        if re.search(pat, txt) and not any(x in w for w in why for x in said):
            why.append(what)
    if final != "Circuits match uniquely." and not why:
        why.append(f"final result: {final}")
    if why:
        return False, "; ".join(why)
    return True, "match"


def lvs_tolerances(setup=None):
    """{device: {property: relative tolerance}} as the kit's netgen set-up (libs.tech/netgen/sky130A_setup.tcl,
    used unchanged by lvs) states them: each `set devices {}` block's `lappend devices` names take the first
    `property ... tolerance {w 0.01} {l 0.01}` line that follows them. netgen compares a property as
    2 |a - b| / (a + b) against it. A set-up without any such block is an error."""
    f = Path(setup or kit_path("libs.tech/netgen/sky130A_setup.tcl"))
    if not f.is_file():
        raise GosliceError(f"netgen set-up not found: {f}")
    out, names = {}, []
    for l in f.read_text(errors="replace").splitlines():
        t = l.strip()
        if re.match(r"set devices \{\s*\}", t):
            names = []
        elif m := re.match(r"lappend devices (\S+)$", t):
            names.append(m.group(1))
        elif names and (m := re.search(r"\btolerance((?:\s*\{\w+ [-+0-9.eE]+\})+)", t)):
            tol = {k: float(v) for k, v in re.findall(r"\{(\w+) ([-+0-9.eE]+)\}", m.group(1))}
            for n in names:
                out.setdefault(n, tol)
            names = []
    if not out:
        raise GosliceError(f"{f} states no property tolerance (no `set devices` block with a `tolerance` line)")
    return out


def port_order(layout_spice, layout_top, ref_spice, ref_top, ports):
    """(ok, why): both subckt lines list the registry's ports in the registry's order. netgen matches pins by name,
    so two ports swapped in a subckt line match there, and a user who instantiates the cell by position (CDL, SPICE)
    would be wired wrongly; this is the check that tells. why names the ports out of place. layout_spice None: the
    reference only; ref_spice None: the layout only."""
    sides = [("layout", layout_spice, layout_top)] if layout_spice is not None else []
    sides += [("reference", ref_spice, ref_top)] if ref_spice is not None else []
    for what, net, top in sides:
        got = subckt(net, top)[0]
        if got != list(ports):
            if sorted(got) != sorted(ports):
                return False, f"{what} {top} ports {' '.join(got)} are not the registry's {' '.join(ports)}"
            off = [f"{p} at {k + 1} (registry {ports.index(p) + 1})" for k, p in enumerate(got) if ports[k] != p]
            return False, f"port order of the {what} {top}: {', '.join(off)}; registry order {' '.join(ports)}"
    return True, "port order matches"


def lvs(layout_spice, layout_top, ref_spice, ref_top, cwd, ports=None):
    """netgen LVS of a cell with devices; returns (ok, why) from lvs_verdict, and with `ports` (the registry's pin
    order) the port order of both subckt lines (port_order; its finding first, netgen's after it). Both netlists must hold their subckt whole and
    the reference at least one device (a device-free cell is judged by lvs_no_devices); a missing or cut report is
    an error."""
    require("netgen")
    cwd = Path(cwd)
    subckt(layout_spice, layout_top)
    if not subckt(ref_spice, ref_top)[1]:
        raise GosliceError(f"reference {ref_top} in {ref_spice} has no devices (a device-free cell: lvs_no_devices)")
    rep = cwd / "lvs.out"
    if rep.exists():
        rep.unlink()
    setup = kit_path("libs.tech/netgen/sky130A_setup.tcl")
    run(["netgen", "-batch", "lvs", f"{layout_spice} {layout_top}", f"{ref_spice} {ref_top}", str(setup), str(rep)],
        cwd, "lvs.log")
    if not rep.is_file():
        raise GosliceError(f"netgen wrote no report {rep}; see {cwd / 'lvs.log'}")
    ok, why = lvs_verdict(rep.read_text(errors="replace"), rep)
    if ports is not None:
        ok2, why2 = port_order(layout_spice, layout_top, ref_spice, ref_top, ports)
        if not ok2:
            return False, why2 + ("" if ok else f"; netgen: {why}")
    return ok, why


def lvs_no_devices(layout_spice, layout_top, ref_spice, ref_top, ports=None):
    """LVS of a device-free cell (fill, and any cell whose circuit holds no device), by the project's rule for
    those cells: both subckts are whole and hold no device, and their port names are the same set (with `ports`,
    the registry's order: port_order). netgen does not compare such cells (`has no elements ... Not checked`).
    Returns (ok, why)."""
    lp, ld = subckt(layout_spice, layout_top)
    rp, rd = subckt(ref_spice, ref_top)
    if rd:
        raise GosliceError(f"reference {ref_top} in {ref_spice} has devices: use lvs")
    if ld:
        return False, f"layout {layout_top} has {len(ld)} devices, the reference none: {ld[0].split()[0]}"
    if sorted(lp) != sorted(rp):
        return False, f"pins differ: layout {' '.join(sorted(lp))}, reference {' '.join(sorted(rp))}"
    if ports is not None:
        ok, why = port_order(layout_spice, layout_top, ref_spice, ref_top, ports)
        if not ok:
            return ok, why
    return True, "pins match (no devices)"


ONE_THREAD = "set num_threads=1\n"


def write_spiceinit(cwd, text=ONE_THREAD):
    """cwd/.spiceinit with `text`, which must hold `set num_threads=1`; written atomically, and only when its content
    differs (runs in parallel in one folder pass the same text)."""
    if "set num_threads=1" not in text.splitlines():
        raise GosliceError("a .spiceinit must hold `set num_threads=1` (one thread per ngspice run)")
    f = Path(cwd) / ".spiceinit"
    if not (f.exists() and f.read_text() == text):
        from .fileio import atomic_write
        atomic_write(f, text)
    return f


def ngspice(deck, cwd, log="ngspice.log", timeout=HANG_GUARD, spiceinit=ONE_THREAD):
    """ngspice -b deck in cwd; returns its output. One thread per run, stated in cwd/.spiceinit (the text
    `spiceinit`; ngspice reads it from its working folder before the one in HOME): the project runs decks in
    parallel, and ngspice's OpenMP build otherwise spins a second thread. The deck texts stay as they are (they key
    committed numbers). timeout: a hang guard (Hang), never a limit of the simulation."""
    require("ngspice")
    write_spiceinit(cwd, spiceinit)
    return run(["ngspice", "-b", str(deck)], cwd, log, timeout=timeout,
               env={"OMP_NUM_THREADS": "1", "OMP_THREAD_LIMIT": "1"})[1]


def kit_models():
    return kit_path("libs.tech/combined/sky130.lib.spice")


def trimmed_models(process, netlist):
    """The kit's `.lib sky130.lib.spice <process>` with only the FET subcircuits the netlist instantiates
    (copied verbatim from continuous/models_fet.spice; same parameters and global options). Loading the
    full library costs ~2.5 s per ngspice run, nearly all of it parsing FETs we do not use."""
    base = Path(kit_models()).parent
    lib = Path(kit_models()).read_text()
    sec = re.search(rf"^\.lib {process}\s*$(.*?)^\.endl", lib, re.M | re.S).group(1)
    devs = sorted(set(re.findall(r"\b(sky130_fd_pr__(?:special_)?[np]fet_\w+)", netlist)))
    fet = (base / "continuous" / "models_fet.spice").read_text()
    L = [f"* trimmed from {Path(kit_models()).name} '{process}' for: {' '.join(devs)}"]
    for line in sec.splitlines():
        if line.startswith(".param"):
            L.append(line)
        m = re.match(r"\.include (continuous/(parameters_\w+|models_global)\.spice)", line)
        if m:
            L.append((base / m.group(1)).read_text())
    for d in devs:
        m = re.search(rf"^\.subckt\s+{d}\s.*?^\.ends {d}\s*$", fet, re.M | re.S)
        if m:
            L.append(bins_used(m.group(0), fet_sizes(netlist, d)))
            continue
        # legacy discrete models (the kit's own cells use sky130_fd_pr__special_*): the files that the
        # library's corners/<process>.spice includes for this device, in its order
        corner = base / "corners" / f"{process}.spice"
        incs = [x for x in re.findall(r'^\.include "([^"]+)"', corner.read_text(), re.M) if f"/{d}__" in x]
        if not incs:
            raise GosliceError(f"model {d} not in models_fet.spice nor in {corner.name}")
        L += [(corner.parent / x).resolve().read_text() for x in incs]
    return "\n".join(L) + "\n"


_UNIT = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}      # SPICE scale suffixes


def fet_sizes(netlist, dev):
    """{(l, w/nf candidates)} in um of every instance of `dev` in the netlist (a number with an optional SPICE suffix,
    scaled by the models' `.option scale=1e-6`: `w=0.42` and the kit netlists' `w=420000u` are both 0.42 um); None when
    some instance's size is not a plain number (then no bin may be dropped)."""
    sizes = set()
    for line in netlist.splitlines():
        toks = line.split()
        if not toks or toks[0][0] not in "xXmM" or dev not in toks:
            continue
        kv = dict(t.lower().split("=", 1) for t in toks if "=" in t)
        vals = {}
        for k in ("l", "w", "nf"):
            m = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(m|u|n|p)?", kv.get(k, "1" if k == "nf" else ""))
            if not m:
                return None
            vals[k] = float(m.group(1)) * _UNIT[m.group(2) or ""]
        l, w, nf = vals["l"], vals["w"], vals["nf"]     # um: the kit's models set `.option scale=1e-6`
        sizes |= {(l, w), (l, w / max(nf, 1.0))}
    return sizes


def bins_used(subckt, sizes, margin=1e-3):
    """The FET subcircuit with only the `.model name.N` bins whose [lmin, lmax] x [wmin, wmax] holds one of `sizes`
    (um; widened by `margin` on both sides so a size on a bin edge keeps both neighbours). ngspice picks a bin by
    these ranges alone, so the kept bin is the one it would pick from the full set: the same parameters and the same
    results (checked in tests/cases/test_02_cells.py), ~1 s less set-up per ngspice run (each instance of the kit's
    FET subcircuit expands every bin). No sizes known (None): the subcircuit unchanged."""
    if sizes is None:
        return subckt
    parts = re.split(r"(?m)^(?=\.model\s)", subckt)
    out = [parts[0]]
    for b in parts[1:]:
        lim = {k: float(v) * 1e6 for k, v in re.findall(r"\b([lw]m(?:in|ax))\s*=\s*([-+\d.eE]+)", b)}
        end = re.search(r"(?m)^\.ends\b.*", b)
        if len(lim) < 4 or any(lim["lmin"] * (1 - margin) <= l <= lim["lmax"] * (1 + margin) and
                               lim["wmin"] * (1 - margin) <= w <= lim["wmax"] * (1 + margin) for l, w in sizes):
            out.append(b)
        elif end:
            out.append(b[end.start():])
    if not any(re.match(r"\.model\s", b) for b in out):
        raise GosliceError(f"no model bin of {subckt.split()[1]} covers the sizes {sorted(sizes)}")
    return "".join(out)


def models_include(process, netlist, wd, text=None):
    """`.include` line of the trimmed models (trimmed_models) for the netlist file (or the netlist `text`), written
    into wd once per content. Same parameters as `.lib sky130.lib.spice <process>`, without parsing every FET of the
    kit (~2.5 s per ngspice run)."""
    text = trimmed_models(process, Path(netlist).read_text() if text is None else text)
    f = Path(wd).resolve() / f"models_{process}_{hashlib.sha1(text.encode()).hexdigest()[:10]}.spice"
    if not f.exists():
        f.parent.mkdir(parents=True, exist_ok=True)
        tmp = f.with_suffix(".tmp")
        tmp.write_text(text)
        tmp.replace(f)
    return f'.include "{f}"'


def kit_hd(rel=""):
    return kit_path("libs.ref/sky130_fd_sc_hd/" + rel)
