from pathlib import Path

import pytest

import yaml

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



@pytest.fixture(scope="session")
def tt_tables(tmp_path_factory):
    """Default-grid tables of sg13_lv_nmos at mos_tt, every finger width"""
    from diabalun_sizer import lut

    folder = tmp_path_factory.mktemp("lut")
    lut.build("sg13_lv_nmos", ["mos_tt"], lut.GRIDS["default"], output=folder, command="tests/conftest.py")
    return folder


def load_at(folder, frequency, description=ROOT / "loads" / "mixer_rf_pair.yaml"):
    """The load description with its equivalent moved to another frequency, values unchanged."""
    data = yaml.safe_load(Path(description).read_text())
    data["equivalent"]["frequency_hz"] = frequency
    path = Path(folder) / "load.yaml"
    path.write_text(yaml.safe_dump(data))
    return path
