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
