import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def signoff_results():
    """The full per-cell sign-off, run once per test session (parallel over cells)."""
    from goslice import signoff
    ok, res = signoff.run(jobs=int(os.environ.get("GOSLICE_JOBS", os.cpu_count() or 2)), log=lambda *_: None)
    return res


# ---- stage times: the ladder's levels are the test files (rules -> cells -> sign-off -> ... -> block)
_STAGE = {}


def pytest_runtest_logreport(report):
    f = report.nodeid.split("::", 1)[0]
    _STAGE[f] = _STAGE.get(f, 0.0) + report.duration


def pytest_terminal_summary(terminalreporter):
    if not _STAGE:
        return
    terminalreporter.write_sep("=", "time per stage (setup + call + teardown of its tests)")
    for f, s in _STAGE.items():
        terminalreporter.write_line(f"{s:9.1f} s  {f}")
    terminalreporter.write_line(f"{sum(_STAGE.values()):9.1f} s  in all")
