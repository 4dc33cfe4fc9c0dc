"""Shared test fixtures."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from measure import spice  # noqa: E402


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def simulate(tmp_path, monkeypatch):
    """Run a deck from tests/cases in a scratch folder and return that folder."""
    # Keep a user .spiceinit out of the runs
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))

    def run_case(name, **options):
        shutil.copy(CASES / name, tmp_path / name)
        spice.run(name, f"{Path(name).stem}.log", cwd=tmp_path, **options)
        return tmp_path

    return run_case
