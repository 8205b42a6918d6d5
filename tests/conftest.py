from pathlib import Path

import pytest

from diabalun_sizer import limits

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def specification():
    return limits.load(ROOT / "signoff" / "cscd.limits.toml")


@pytest.fixture(scope="session")
def typical(specification):
    return specification.corner("tt")


@pytest.fixture
def run_dir(tmp_path):
    return tmp_path / "run"

