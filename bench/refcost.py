"""CI cost in reference units: CPU seconds divided by the CPU seconds of one fixed ngspice deck on the same host.

Wall times of different hosts (or of one host on a busy and a quiet day) do not compare; a ratio of CPU seconds on
the same host does. bench/reference.sp is a fixed workload of the kind CI runs most (an ngspice transient of kit
FETs with trimmed models); .ci/run times it before the tests and prints the run's CPU seconds divided by its time.
The budget in these units is in tech/spec.toml [ci]: the specification's 60 minutes on 2 cores, on the host where
the reference deck took `reference_cpu_s`.

    python bench/refcost.py reference --out FILE [--runs 3] [--wd DIR]
        runs the deck `runs` times (one ngspice thread each), prints every run's CPU seconds and writes the median
        to FILE
    python bench/refcost.py units --cpu SECONDS --ref FILE [FILE ...]
        prints the cost of a run that used SECONDS of CPU in reference units, beside the spec's budget; with
        several reference times (the deck timed before and after the run) their mean is the reference

A deck that does not print its measurement, a missing file, an unreadable number or a spec without the [ci] keys is
an error: one line `refcost: error: ...`, exit code 1.
"""
import argparse
import re
import statistics
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from goslice import GosliceError  # noqa: E402

DECK = ROOT / "bench" / "reference.sp"
SPEC = ROOT / "tech" / "spec.toml"
KEYS = ("budget_minutes", "budget_cores", "reference_cpu_s", "budget_units")


def spec(path=SPEC):
    """The [ci] table of the spec, every key of KEYS a positive number, budget_units derived as stated."""
    p = Path(path)
    try:
        ci = tomllib.loads(p.read_text())["ci"]
    except FileNotFoundError:
        raise GosliceError(f"no spec file {p}") from None
    except (tomllib.TOMLDecodeError, KeyError) as e:
        raise GosliceError(f"{p}: no readable [ci] table ({type(e).__name__}: {e})") from None
    for k in KEYS:
        v = ci.get(k)
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not v > 0:
            raise GosliceError(f"{p}: [ci] {k} missing or not a positive number ({v!r})")
    want = ci["budget_minutes"] * 60 * ci["budget_cores"] / ci["reference_cpu_s"]
    if abs(ci["budget_units"] - round(want)) > 0.5:
        raise GosliceError(f"{p}: [ci] budget_units {ci['budget_units']} is not budget_minutes x 60 x budget_cores / "
                           f"reference_cpu_s = {want:.1f}")
    return ci


def run_once(wd, deck=DECK):
    """One ngspice run of the deck in wd: (CPU seconds of ngspice, the measured delay in s). The CPU seconds are the
    ngspice process's own (user + system, from /usr/bin/time around it): the difference of this process's
    RUSAGE_CHILDREN would also count every other child that a thread of the caller reaped meanwhile (the test
    session's background jobs), and gave up to 62 CPU-s for a run of about 2."""
    from goslice import tools
    deck = Path(deck)
    if not deck.is_file():
        raise GosliceError(f"no reference deck {deck}")
    tools.require("ngspice", "/usr/bin/time")
    text = deck.read_text()
    wd = Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    (wd / "models.spice").write_text(tools.trimmed_models("tt", text))
    (wd / "reference.sp").write_text(text.replace("MODELS", "models.spice"))
    tools.write_spiceinit(wd)
    tf = wd / "cpu.txt"
    rc, out = tools.run(["/usr/bin/time", "-f", "CPU %U %S", "-o", str(tf), "ngspice", "-b", "reference.sp"], wd,
                        "reference.log", env={"OMP_NUM_THREADS": "1", "OMP_THREAD_LIMIT": "1"}, check=False)
    if rc != 0:
        raise GosliceError(f"ngspice exited with code {rc}; see {wd / 'reference.log'}")
    m = re.search(r"^CPU ([0-9.]+) ([0-9.]+)$", tf.read_text() if tf.is_file() else "", re.M)
    if not m:
        raise GosliceError(f"no CPU time of the reference run in {tf}")
    cpu = float(m.group(1)) + float(m.group(2))
    m = re.search(r"^tpd\s*=\s*([-+0-9.eE]+)", out, re.M)
    try:
        tpd = float(m.group(1))
    except (AttributeError, ValueError):
        raise GosliceError(f"the reference deck printed no delay (tpd); see {wd / 'reference.log'}") from None
    return cpu, tpd


def reference(runs=3, wd=None, deck=DECK):
    """Median CPU seconds of `runs` runs of the deck, and every run's (cpu, tpd)."""
    if runs < 1:
        raise GosliceError(f"runs must be at least 1 (got {runs})")
    wd = Path(wd or tempfile.mkdtemp(prefix="goslice_refcost_"))
    got = [run_once(wd / f"run{k}", deck) for k in range(runs)]
    if len({t for _, t in got}) != 1:
        raise GosliceError(f"the reference deck gave different delays in its runs: {[t for _, t in got]}")
    return statistics.median(c for c, _ in got), got


def units(cpu, ref):
    if not cpu > 0 or not ref > 0:
        raise GosliceError(f"CPU seconds must be positive (run {cpu!r}, reference {ref!r})")
    return cpu / ref


def _number(text, what):
    try:
        v = float(text)
    except ValueError:
        raise GosliceError(f"{what}: not a number ({text.strip()[:40]!r})") from None
    if not v > 0:
        raise GosliceError(f"{what}: not positive ({v})")
    return v


def main(argv=None):
    ap = argparse.ArgumentParser(prog="refcost", description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("reference")
    r.add_argument("--out", required=True)
    r.add_argument("--runs", type=int, default=3)
    r.add_argument("--wd")
    u = sub.add_parser("units")
    u.add_argument("--cpu", required=True)
    u.add_argument("--ref", required=True, nargs="+")
    a = ap.parse_args(argv)
    try:
        if a.cmd == "reference":
            med, got = reference(a.runs, a.wd)
            Path(a.out).write_text(f"{med:.3f}\n")
            print(f"reference deck: {med:.2f} CPU-s (median of {len(got)} runs: "
                  f"{', '.join(f'{c:.2f}' for c, _ in got)}; tpd {got[0][1]:.6g} s)")
        else:
            ci = spec()
            cpu = _number(a.cpu, "run CPU seconds")
            refs = []
            for f in map(Path, a.ref):
                if not f.is_file():
                    raise GosliceError(f"no reference time {f} (the reference deck did not run)")
                refs.append(_number(f.read_text(), f"reference time in {f}"))
            ref = statistics.mean(refs)
            n = units(cpu, ref)
            how = "" if len(refs) == 1 else f" (mean of {', '.join(f'{r:.2f}' for r in refs)})"
            print(f"CI cost: {cpu:.0f} CPU-s / {ref:.2f} CPU-s per reference deck{how} = {n:.0f} reference units "
                  f"(budget {ci['budget_units']} units, tech/spec.toml [ci]: {ci['budget_minutes']} min on "
                  f"{ci['budget_cores']} cores where the deck takes {ci['reference_cpu_s']} CPU-s)")
    except GosliceError as e:
        print(f"refcost: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
