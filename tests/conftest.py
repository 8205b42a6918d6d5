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


def ideal_load_and_ac(ss, f0):
    """Deck lines of the mixer's inputs as ideal elements on both outputs (only the gate resistor noisy), and the
    ac run at f0 that prints both gains and phases, for the ideal small-signal decks of the models."""
    rest = 1 / (1 / ss.load_r - 1 / ss.load_bias_r)
    lines = []
    for side in ("1", "2"):
        lines += [f"rgate{side} rfout{side} 0 {ss.load_bias_r:.9g}",
                  f"rrest{side} rfout{side} 0 {rest:.9g} noisy=0",
                  f"cload{side} rfout{side} 0 {ss.load_c:.9g}"]
    return lines + [
        ".control",
        f"ac lin 1 {f0:g} {f0:g}",
        "let gain1_db = db(v(rfout1) / v(rfin))",
        "let gain2_db = db(v(rfout2) / v(rfin))",
        "let phase1_deg = cph(v(rfout1) / v(rfin)) * 180 / pi",
        "let phase2_deg = cph(v(rfout2) / v(rfin)) * 180 / pi",
        "print gain1_db gain2_db phase1_deg phase2_deg",
    ]
