"""Writes the synthetic .raw records of tests/cases/ before any test reads them.

The records are waveforms, so they are not committed: tests/make_cases.py writes them afresh for each
pytest session, beside the committed deck texts of the same cases (which test_cases checks are current).
"""

import shutil
import tempfile
from pathlib import Path

import make_cases


def pytest_sessionstart(session):
    with tempfile.TemporaryDirectory() as tmp:
        fresh = make_cases.main(Path(tmp))
        for path in fresh.rglob("*.raw"):
            target = make_cases.CASES / path.relative_to(fresh)
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(path, target)
