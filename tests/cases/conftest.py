import os
import sys
from pathlib import Path

import pytest

import repo_state

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))


@pytest.hookimpl(trylast=True)
def pytest_configure(config):
    """Every goslice folder of this session below pytest's session folder: GOSLICE_BUILD (read once, by
    goslice/build.py at import, before any test module imports goslice). The content-keyed caches in it (charz)
    are shared by the tests of this one session; nothing is written to the repository's build/."""
    os.environ["GOSLICE_BUILD"] = str(config._tmp_path_factory.getbasetemp() / "build")
    _BEFORE.append(repo_state.snapshot())


_BEFORE = []       # the repository as the session found it


@pytest.fixture(scope="session", autouse=True)
def repository_unchanged():
    """The session fails if it changed a tracked file or the repository's build/ folder (tests/cases/repo_state.py)."""
    yield
    changed = repo_state.changes(_BEFORE[0], repo_state.snapshot())
    assert not changed, "the test session wrote into the repository:\n" + "\n".join(changed)


# ---- background jobs ------------------------------------------------------------------------------------------
# The long builds and simulations run in background threads from the end of collection on, so that the two cores of
# a CI machine are never idle while a test waits. Each job is started only when a selected test requests its fixture
# (or a job that needs it). The critical path -- the slice builds and then the ONE ngspice session of both slices
# (single-threaded, tens of minutes) -- runs at normal priority; every other job and the tests themselves run at a
# higher nice value, so they fill the remaining core(s) without slowing the session down. Linux keeps the nice value
# per thread and a thread or process inherits it from the thread that starts it, so every job thread is started
# (and sets its own value) before the main thread lowers its own.

NICE = {"slices": 0, "slices_extracted": 0, "slice_session": 0, "slice_damaged": 10, "block_result": 15,
        "liberty_regenerated": 15, "signoff_results": 15}
MAIN_NICE = 15                    # the tests themselves (pools they start inherit it)
# (scheduler weights 1024 : 110 : 36 for nice 0 : 10 : 15: the critical path runs at nearly full speed; with the
# old values 0 : 4 : 8 the slice builds took 536 s instead of about 170 s on 4 cores and delayed the session)
NEEDS = {"slices_extracted": ("slices",), "slice_session": ("slices_extracted",),
         "slice_damaged": ("slices_extracted",)}
_BG = {}                          # job name -> Future
_TIMES = {}                       # job name -> (start, end) in s since the session started
_T0 = []


def _jobs():
    return int(os.environ.get("GOSLICE_JOBS", os.cpu_count() or 2))


def _quiet(*_):
    pass


def _job_slices(tmp):
    """The custom slice and the ORFS slice, built side by side: ((dir, result), (dir, result))."""
    from concurrent.futures import ThreadPoolExecutor
    from goslice.slice import flow, orfs
    a, b = tmp.mktemp("slice"), tmp.mktemp("slice_orfs")
    with ThreadPoolExecutor(2 if _jobs() >= 2 else 1) as ex:
        c = ex.submit(flow.build, full=True, outdir=a, threads=1, log=_quiet)
        o = ex.submit(orfs.build, out=b, jobs=1, log=_quiet)
        return (a, c.result()), (b, o.result())


def _job_slices_extracted(tmp):
    """Both slices' Magic R+C extractions, reduced as in bench.run_scan (goslice.slice.compare.extracted):
    (custom slice's unreduced R+C netlist, custom reduced, ORFS reduced, custom top)."""
    from goslice import tools
    from goslice.slice import compare
    (_, custom), (_, good) = _BG["slices"].result()
    wd = tmp.mktemp("both")
    cnet, onet = compare.extracted(custom, good, wd)
    # the unreduced netlist behind cnet: the same extraction, from the content-keyed cache
    rc = tools.extract(Path(custom["gds"]).resolve(), custom["top"], wd / "custom", rc=True)
    return rc, cnet, onet, custom["top"]


def _job_slice_session(tmp):
    """ONE ngspice session on both Magic-extracted (R+C) netlists with the scan sequence (goslice.slice.model):
    the custom slice at the low supply and 1.8 V, the ORFS slice at 1.8 V (its minimum supply is a measurement,
    `python -m goslice slice-compare`)."""
    from goslice.slice import compare
    _, cnet, onet, _ = _BG["slices_extracted"].result()
    wd = tmp.mktemp("session")
    return compare.one_session(cnet, onet, wd, orfs_at_low=False, orfs_min=False)


DAMAGED_HOPS = ("S[1]", "S[4]")     # the scan hops into a_2 and a_5 (netlist.build: a_i's SI is S[i-1])


def _job_slice_damaged(tmp):
    """The custom slice's extracted R+C netlist with the scan-chain hops into a_2 and a_5 swapped (a_2 takes S[4],
    a_5 takes S[1]; damage.swap_scan_hops), and test 1 on it (its own first-fail ngspice session; a run without every
    measurement raises GosliceError, so the failures are measured levels only): (dir, {hop net: flop instance},
    failures). test_10_slice.py compares the failures with the model of the damage (scan_damage.py)."""
    import damage
    rc, _, _, top = _BG["slices_extracted"].result()
    out = tmp.mktemp("slice_damaged")
    bad, insts = damage.swap_scan_hops(rc, out / "slice8_rc_damaged.spice", DAMAGED_HOPS)
    fails, _, _ = damage.first_fail_scan(bad, top, out / "sim")
    return out, insts, fails


def _job_block_result(tmp):
    """goslice.block.build: the block with every row cell through ORFS, signed off and timed (its result dict)."""
    from goslice import block
    return block.build(jobs=_jobs(), log=_quiet)


def _job_liberty_regenerated(tmp):
    """The whole characterization from an empty cache (goslice.charz.run), written to a folder of its own:
    (folder, {corner: {cell: data}})."""
    from goslice import charz
    out = tmp.mktemp("liberty")
    return out, charz.run(jobs=_jobs(), log=_quiet, outdir=out)


def _job_signoff_results(tmp):
    """The full per-cell sign-off (parallel over cells) in its own folder; no report."""
    from goslice import signoff
    ok, res = signoff.run(jobs=_jobs(), log=_quiet, report=None, work=tmp.mktemp("signoff"))
    return res


def _run_job(name, tmp):
    import threading
    import time
    me = threading.get_native_id()
    os.setpriority(os.PRIO_PROCESS, me, max(NICE[name], os.getpriority(os.PRIO_PROCESS, me)))
    t = time.time() - _T0[0]
    try:
        return globals()[f"_job_{name}"](tmp)
    finally:
        _TIMES[name] = (t, time.time() - _T0[0])


def _import_all():
    """Import every goslice module here, in the main thread, before the jobs' threads start: modules that import
    each other (inside functions too), imported by several threads at once, can hand a thread a partly initialized
    module (ImportError: cannot import name ...)."""
    import importlib
    import pkgutil
    import goslice
    for m in pkgutil.walk_packages(goslice.__path__, "goslice."):
        if not m.name.endswith("__main__"):
            importlib.import_module(m.name)


def _start(config, names):
    """Start the named jobs (and the jobs they need) in background threads, in the order of NICE (the critical
    path first)."""
    import threading
    import time
    from concurrent.futures import Future
    if not _T0:
        _T0.append(time.time())
        _import_all()
    want, todo = set(), list(names)
    while todo:
        n = todo.pop()
        if n not in want:
            want.add(n)
            todo += NEEDS.get(n, ())
    new = sorted(want - set(_BG), key=lambda n: (NICE[n], NEEDS.get(n, ()) != (), n))
    for n in new:                       # every Future exists before any thread starts: a job reads the Futures of
        _BG[n] = Future()               # the jobs it needs (NEEDS) as soon as it runs
    for n in new:
        def body(n=n, fut=_BG[n]):
            try:
                fut.set_result(_run_job(n, config._tmp_path_factory))
            except BaseException as e:          # the test that reads the job reports it
                fut.set_exception(e)
        threading.Thread(target=body, name=f"bg-{n}", daemon=True).start()
    me = threading.get_native_id()
    if os.getpriority(os.PRIO_PROCESS, me) < MAIN_NICE:
        os.setpriority(os.PRIO_PROCESS, me, MAIN_NICE)


def _result(request, name):
    _start(request.config, [name])
    return _BG[name].result()


def pytest_collection_modifyitems(session, config, items):
    """Tests that read the background session run last, so every other stage runs while it simulates."""
    items.sort(key=lambda i: "slice_session" in getattr(i, "fixturenames", ()))


def pytest_collection_finish(session):
    opt = session.config.option
    if opt.collectonly or getattr(opt, "showfixtures", False) or getattr(opt, "show_fixtures_per_test", False):
        return          # nothing runs: start nothing
    names = set()
    for i in session.items:
        names |= set(getattr(i, "fixturenames", ())) & set(NICE)
    if names:
        _start(session.config, names)


def pytest_sessionfinish(session):
    for f in list(_BG.values()):
        if not f.done():
            try:
                f.result()
            except BaseException:
                pass


def _job_fixture(name):
    """A session fixture `name` that returns the background job's result (its docstring says what that is)."""
    def fixture(request):
        return _result(request, name)
    fixture.__doc__ = globals()[f"_job_{name}"].__doc__
    return pytest.fixture(scope="session", name=name)(fixture)


for _name in NICE:
    globals()[f"_fixture_{_name}"] = _job_fixture(_name)


# ---- stage times: the ladder's levels are the test files (rules -> cells -> sign-off -> ... -> block)
_STAGE = {}


def pytest_runtest_logreport(report):
    f = report.nodeid.split("::", 1)[0]
    _STAGE[f] = _STAGE.get(f, 0.0) + report.duration


def pytest_terminal_summary(terminalreporter):
    if _TIMES:
        terminalreporter.write_sep("=", "background jobs (start and end, s after collection)")
        for n, (a, b) in sorted(_TIMES.items(), key=lambda x: x[1]):
            terminalreporter.write_line(f"{a:7.0f} {b:7.0f}  {b - a:7.0f} s  {n} (nice {NICE[n]})")
    if not _STAGE:
        return
    terminalreporter.write_sep("=", "time per stage (setup + call + teardown of its tests)")
    for f, s in _STAGE.items():
        terminalreporter.write_line(f"{s:9.1f} s  {f}")
    terminalreporter.write_line(f"{sum(_STAGE.values()):9.1f} s  in all")
