"""Level 0: what every later level relies on. A missing tool, PDK_ROOT or FLOW_HOME stops `make setup` with one line
naming it; the Python packages are pinned; a hung tool is reported as a hang; ngspice runs on one thread whatever
the environment; commands and tests write only below their build folder (GOSLICE_BUILD), never into the
repository."""
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from importlib import metadata

import pytest

import repo_state
from goslice import ROOT, GosliceError, Hang, tools
from goslice.slice import bench


def _cli(args, env):
    return subprocess.run([sys.executable, "-m", "goslice", *args], cwd=ROOT, capture_output=True, text=True, env=env)


def _path_without(tmp_path, *gone):
    """A PATH holding every program the project runs (tools.TOOLS) except `gone`."""
    bindir = tmp_path / "bin"
    bindir.mkdir()
    for t in tools.TOOLS:
        if t not in gone:
            os.symlink(shutil.which(t), bindir / t)
    return str(bindir)


def test_check_tools_passes_here():
    p = _cli(["check-tools"], os.environ)
    assert p.returncode == 0 and p.stdout.strip() == "tools ok", p.stderr


def test_missing_vvp_is_one_line(tmp_path):
    p = _cli(["check-tools"], dict(os.environ, PATH=_path_without(tmp_path, "vvp")))
    assert p.returncode == 2
    assert p.stderr.splitlines() == ["goslice: error: missing: vvp (not on PATH; Icarus Verilog)"]


@pytest.mark.parametrize("value", [None, "", "/nonexistent"])
def test_missing_flow_home_is_one_line(value):
    env = {k: v for k, v in os.environ.items() if k != "FLOW_HOME"}
    if value is not None:
        env["FLOW_HOME"] = value
    p = _cli(["check-tools"], env)
    assert p.returncode == 2
    assert p.stderr.splitlines() == ["goslice: error: missing: FLOW_HOME (set it to OpenROAD-flow-scripts' flow/ "
                                     "folder, holding platforms/sky130hd)"]


def test_flow_home_without_sky130hd_is_missing(tmp_path):
    (tmp_path / "platforms" / "asap7").mkdir(parents=True)
    (tmp_path / "Makefile").write_text("")
    p = _cli(["check-tools"], dict(os.environ, FLOW_HOME=str(tmp_path)))
    assert p.returncode == 2 and p.stderr.count("\n") == 1 and "missing: FLOW_HOME" in p.stderr


def test_every_missing_item_has_its_line(tmp_path):
    env = dict(os.environ, PATH=_path_without(tmp_path, "vvp", "setarch", "make"), PDK_ROOT=str(tmp_path))
    env.pop("FLOW_HOME", None)
    p = _cli(["check-tools"], env)
    assert p.returncode == 2
    lines = p.stderr.splitlines()
    assert [re.match(r"goslice: error: missing: (\S+) ", x).group(1) for x in lines] == \
        ["vvp", "setarch", "make", "PDK_ROOT", "FLOW_HOME"], lines


def test_make_setup_stops_on_a_missing_tool(tmp_path):
    """`make setup` (the venv taken as made) runs check-tools: exit code non-zero, the line naming vvp."""
    env = dict(os.environ, PATH=_path_without(tmp_path, "vvp"))
    p = subprocess.run(["make", "-s", "-C", str(ROOT), "-o", ".venv/.done", f"VPY={sys.executable}", "setup"],
                       capture_output=True, text=True, env=env)
    assert p.returncode != 0
    assert "goslice: error: missing: vvp (not on PATH; Icarus Verilog)" in p.stderr.splitlines()


def test_python_packages_pinned():
    """pyproject.toml and the Makefile install exact versions: requirements.txt (the whole environment, transitive
    dependencies too) holds every pyproject dependency at the same version, and this environment is that one."""
    deps = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]["dependencies"]
    req = [x for x in (ROOT / "requirements.txt").read_text().splitlines() if x and not x.startswith("#")]
    pins = dict(x.split("==") for x in req)
    assert len(pins) == len(req) and all(re.fullmatch(r"[\w.-]+==[\w.]+", x) for x in req + deps), req + deps
    for d in deps:
        name, ver = d.split("==")
        assert pins.get(name) == ver, d
    for name, ver in pins.items():
        assert metadata.version(name) == ver, name
    assert "pytest-xdist" not in pins and "pytest-xdist" not in (ROOT / "Makefile").read_text()
    assert re.search(r"pip install .*-r requirements\.txt", (ROOT / "Makefile").read_text())


def test_hang_guard_raises_hang(tmp_path):
    t0 = time.time()
    with pytest.raises(Hang, match=r"^hang guard: sleep 5 ran longer than 0\.5 s"):
        tools.run(["sleep", "5"], tmp_path, "sleep.log", timeout=0.5)
    assert time.time() - t0 < 4
    assert issubclass(Hang, GosliceError)


def test_hang_guard_ends_the_whole_process_group(tmp_path):
    """A tool's own children (make -> openroad) end with it."""
    with pytest.raises(Hang):
        tools.run(["sh", "-c", "sleep 30 & echo $! > child.pid; wait"], tmp_path, "sh.log", timeout=1)
    pid = int((tmp_path / "child.pid").read_text())
    for _ in range(50):
        try:
            os.kill(pid, 0)
        except ProcessLookupError:
            break
        time.sleep(0.1)
    else:
        pytest.fail(f"child {pid} of the hung command still runs")


THREADS_DECK = "* threads\nr1 a 0 1k\nv1 a 0 1\n.control\necho NT=$num_threads\nop\n.endc\n.end\n"


def test_ngspice_runs_one_thread(tmp_path, monkeypatch):
    """One thread per run from the .spiceinit that tools.ngspice writes beside the run, whatever HOME and the
    environment say."""
    home = tmp_path / "home"
    home.mkdir()
    (home / ".spiceinit").write_text("set num_threads=4\n")
    monkeypatch.setenv("HOME", str(home))
    monkeypatch.delenv("OMP_NUM_THREADS", raising=False)
    wd = tmp_path / "run"
    wd.mkdir()
    (wd / "t.sp").write_text(THREADS_DECK)
    assert re.findall(r"^NT=(\S*)", tools.ngspice("t.sp", wd), re.M) == ["1"]
    assert (wd / ".spiceinit").read_text() == tools.ONE_THREAD
    # the slice benches' own .spiceinit (the kit's compatibility settings) says it too
    assert re.findall(r"^NT=(\S*)", tools.ngspice("t.sp", wd, spiceinit=bench.SPICEINIT), re.M) == ["1"]
    assert (wd / ".spiceinit").read_text() == bench.SPICEINIT
    # without it ngspice would use its OpenMP default (the check above is not vacuous)
    (wd / ".spiceinit").unlink()
    p = subprocess.run(["ngspice", "-b", "-n", "t.sp"], cwd=wd, capture_output=True, text=True, env=os.environ)
    assert re.findall(r"^NT=(\S*)", p.stdout, re.M) != ["1"]
    with pytest.raises(GosliceError, match="num_threads"):
        tools.ngspice("t.sp", wd, spiceinit="set ngbehavior=hsa\n")


def test_commands_write_only_into_their_build_folder(tmp_path):
    """A library build of one cell (the command line) and the sign-off of one cell, with GOSLICE_BUILD pointing at
    tmp_path: every output lands there; no tracked file and nothing in the repository's build/ is written (a
    partial build leaves the committed views alone)."""
    before = repo_state.snapshot()
    b = tmp_path / "b"
    env = dict(os.environ, GOSLICE_BUILD=str(b))
    p = _cli(["build", "inv_1", "--no-png"], env)
    assert p.returncode == 0, p.stderr
    assert (b / "goslice_sc_lv.gds").is_file()
    assert "goslice_sc_lv__inv_1" in (b / "views" / "goslice_sc_lv.lef").read_text()
    p = subprocess.run([sys.executable, "-c", "import sys; from goslice import signoff; "
                        "sys.exit(0 if signoff.run(['inv_1'], jobs=1, report=None, log=print)[0] else 1)"],
                       cwd=ROOT, capture_output=True, text=True, env=env)
    assert p.returncode == 0, p.stdout + p.stderr
    assert (b / "signoff" / "inv_1" / "lvs.out").is_file() and (b / "signoff" / "results.json").is_file()
    assert (b / "signoff" / "inv_1" / "sim" / ".spiceinit").read_text() == tools.ONE_THREAD
    assert repo_state.changes(before, repo_state.snapshot()) == []


def test_session_builds_below_pytests_folder(tmp_path_factory):
    """conftest points GOSLICE_BUILD at the session's basetemp before goslice is imported: every module's folder is
    derived from it."""
    from goslice import block, charz, signoff
    from goslice.build import BUILD
    from goslice.slice import compare, flow, kitlib, orfs
    assert BUILD == tmp_path_factory.getbasetemp() / "build"
    assert {charz.WORK, signoff.WORK, block.OUT, flow.OUT, orfs.OUT, compare.OUT, kitlib.OUT.parent} == \
        {BUILD / x for x in ("charz", "signoff", "block", "slice", "slice_orfs", "slice_compare")}


# ------------------------------------------------------------------------------------------------
# CI cost in reference units (bench/refcost.py, .ci/run, tech/spec.toml [ci])

def _refcost():
    import importlib.util
    spec = importlib.util.spec_from_file_location("refcost", ROOT / "bench" / "refcost.py")
    m = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(m)
    return m


def test_ci_budget_in_reference_units_is_the_specifications():
    """The spec's budget in reference units is its 60 minutes on 2 cores divided by the committed reference time."""
    rc = _refcost()
    ci = rc.spec()
    assert (ci["budget_minutes"], ci["budget_cores"]) == (60, 2)
    assert ci["budget_units"] == round(60 * 60 * 2 / ci["reference_cpu_s"])


@pytest.mark.parametrize("damage", ["no key", "units off by one", "not a number", "no table"])
def test_ci_budget_spec_damaged_is_an_error(tmp_path, damage):
    rc = _refcost()
    text = (ROOT / "tech" / "spec.toml").read_text()
    units = re.search(r"^budget_units = (\d+)$", text, re.M)
    bad = {"no key": text.replace(units.group(0), ""),
           "units off by one": text.replace(units.group(0), f"budget_units = {int(units.group(1)) + 1}"),
           "not a number": re.sub(r"^reference_cpu_s = .*$", 'reference_cpu_s = "fast"', text, flags=re.M),
           "no table": text.replace("[ci]", "[cx]")}[damage]
    (tmp_path / "spec.toml").write_text(bad)
    with pytest.raises(GosliceError, match={"no key": r"\[ci\] budget_units missing",
                                            "units off by one": r"budget_units \d+ is not budget_minutes x 60",
                                            "not a number": r"\[ci\] reference_cpu_s missing or not a positive number",
                                            "no table": r"no readable \[ci\] table"}[damage]):
        rc.spec(tmp_path / "spec.toml")


def test_reference_deck_runs_and_measures(tmp_path):
    """One run of the committed deck prints its delay and costs a few CPU seconds."""
    rc = _refcost()
    cpu, tpd = rc.run_once(tmp_path)
    assert 0.5 < cpu < 60 and 1.0e-6 < tpd < 1.5e-6


def test_reference_deck_counts_only_its_own_cpu(tmp_path):
    """Another thread of the caller runs and reaps one child after another, each burning 0.5 CPU-s, while the deck
    runs: the deck's CPU seconds stay its own (the test session's background jobs reap their tools the same way)."""
    import subprocess
    import sys
    import threading
    rc = _refcost()
    alone, _ = rc.run_once(tmp_path / "alone")
    stop = threading.Event()

    def burn():
        while not stop.is_set():
            subprocess.run([sys.executable, "-c", "import time\nt = time.process_time()\n"
                            "while time.process_time() - t < 0.5: pass"])
    t = threading.Thread(target=burn)
    t.start()
    try:
        busy, _ = rc.run_once(tmp_path / "busy")
    finally:
        stop.set()
        t.join()
    assert busy < alone + 1.0, (alone, busy)


@pytest.mark.parametrize("damage", ["no measurement", "cut", "missing"])
def test_reference_deck_damaged_is_an_error(tmp_path, damage):
    rc = _refcost()
    text = (ROOT / "bench" / "reference.sp").read_text()
    deck = tmp_path / "reference.sp"
    if damage == "no measurement":
        deck.write_text(re.sub(r"^meas tran tpd .*$", "", text, flags=re.M))
    elif damage == "cut":
        deck.write_text(text[:text.index(".control")])
    with pytest.raises(GosliceError, match={"no measurement": r"printed no delay \(tpd\); see .*reference\.log",
                                            "cut": r"printed no delay \(tpd\)|ngspice exited with code",
                                            "missing": r"no reference deck"}[damage]):
        rc.run_once(tmp_path / "wd", deck)


@pytest.mark.parametrize("ref, cpu, msg", [("3.97\n", "not-a-number", "run CPU seconds: not a number"),
                                           ("", "4000", "reference time in .*: not a number"),
                                           ("0\n", "4000", "reference time in .*: not positive"),
                                           (None, "4000", "no reference time")])
def test_ci_cost_without_a_reference_is_an_error(tmp_path, ref, cpu, msg):
    f = tmp_path / "ref.txt"
    if ref is not None:
        f.write_text(ref)
    p = subprocess.run([sys.executable, str(ROOT / "bench" / "refcost.py"), "units", "--cpu", cpu, "--ref", str(f)],
                       capture_output=True, text=True)
    assert p.returncode == 1 and p.stdout == ""
    assert re.fullmatch(rf"refcost: error: {msg}.*\n", p.stderr), p.stderr


def test_ci_cost_units(tmp_path):
    (tmp_path / "ref.txt").write_text("3.97\n")
    p = subprocess.run([sys.executable, str(ROOT / "bench" / "refcost.py"), "units", "--cpu", "7940",
                        "--ref", str(tmp_path / "ref.txt")], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert re.match(r"CI cost: 7940 CPU-s / 3\.97 CPU-s per reference deck = 2000 reference units \(budget \d+ units",
                    p.stdout)


def test_ci_cost_units_with_a_reference_before_and_after(tmp_path):
    """Timed before and after a run, the reference is the mean of both."""
    (tmp_path / "a.txt").write_text("2.0\n")
    (tmp_path / "b.txt").write_text("3.0\n")
    p = subprocess.run([sys.executable, str(ROOT / "bench" / "refcost.py"), "units", "--cpu", "5000",
                        "--ref", str(tmp_path / "a.txt"), str(tmp_path / "b.txt")], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert re.match(r"CI cost: 5000 CPU-s / 2\.50 CPU-s per reference deck \(mean of 2\.00, 3\.00\) = 2000 reference "
                    r"units", p.stdout)
    (tmp_path / "b.txt").unlink()
    p = subprocess.run([sys.executable, str(ROOT / "bench" / "refcost.py"), "units", "--cpu", "5000",
                        "--ref", str(tmp_path / "a.txt"), str(tmp_path / "b.txt")], capture_output=True, text=True)
    assert p.returncode == 1 and re.fullmatch(r"refcost: error: no reference time .*b\.txt .*\n", p.stderr)


def test_ci_run_times_the_reference_and_prints_the_cost():
    """.ci/run times the reference deck before the tests and again after them, and ends with the cost line (or
    fails without it)."""
    text = (ROOT / ".ci" / "run").read_text()
    assert text.index('stage "reference deck"') < text.index('stage "tests (make test)"')
    assert 'refcost.py reference --out "$log.ref2"' in text
    assert 'bench/refcost.py units --cpu "$cpu" --ref "$log.ref" "$log.ref2"' in text
    assert 'echo "CI cost: not computed"' in text
