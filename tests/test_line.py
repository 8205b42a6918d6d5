import math

import pytest

from diabalun_sizer import benches, spice
from conftest import CASES

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def diode_current(supply, kelvin, feed=10e3, load=1e3, saturation=1e-14):
    """Current of a resistor-fed diode, by bisection on its Shockley equation."""
    thermal = BOLTZMANN * kelvin / CHARGE
    low, high = 0.0, supply / (feed + load)
    for _ in range(200):
        middle = (low + high) / 2
        if middle * (feed + load) + thermal * math.log(middle / saturation + 1) > supply:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def swapped_deck(tmp_path):
    """The line bench with its two supplies exchanged."""
    text = benches.deck_path("line").read_text()
    swapped = text.replace(".param vdd_low = 1.08", ".param vdd_low = 1.32")
    swapped = swapped.replace(".param vdd_high = 1.32", ".param vdd_high = 1.08")
    assert swapped.count("1.32") == text.count("1.08") and swapped != text
    path = tmp_path / "line.sp"
    path.write_text(swapped)
    (tmp_path / "mixer_rf_pair.sp").write_text((benches.BENCH_DIR / "mixer_rf_pair.sp").read_text())
    return path


def run_swapped(case, corner, tmp_path):
    deck = spice.compose(swapped_deck(tmp_path), (CASES / case).read_text(), corner)
    return spice.run(deck, tmp_path / "run")


def test_diode_feed_change(typical, run_dir):
    print("line bench on a resistor-fed diode")
    figures = benches.run("line", (CASES / "diode_feed.spice").read_text(), typical, run_dir)
    kelvin = typical.temp + 273.15
    low, high = diode_current(1.08, kelvin), diode_current(1.32, kelvin)
    print(f"hand {100 * (high / low - 1):.3f} %, bench {figures['im1_change_pct']:.3f} %")
    assert figures["v_source_low"] == pytest.approx(1e3 * low, rel=1e-3)
    assert figures["im1_change_pct"] == pytest.approx(100 * (high / low - 1), abs=0.05)


def test_divider_change(typical, run_dir):
    print("line bench on the resistor ladder")
    figures = benches.run("line", (CASES / "divider.spice").read_text(), typical, run_dir)
    assert figures["im1_change_pct"] == pytest.approx(100 * (1.32 / 1.08 - 1), abs=1e-3)


@pytest.mark.parametrize("case, expected", [("divider.spice", 100 * (1.08 / 1.32 - 1)), ("diode_feed.spice", None)])
def test_swapped_supplies_change_sign(case, expected, typical, tmp_path):
    print(f"line bench with the supplies exchanged on {case}")
    figures = run_swapped(case, typical, tmp_path)
    assert figures["im1_change_pct"] < 0
    if expected is not None:
        assert figures["im1_change_pct"] == pytest.approx(expected, abs=1e-3)
    else:
        kelvin = typical.temp + 273.15
        low, high = diode_current(1.32, kelvin), diode_current(1.08, kelvin)
        assert figures["im1_change_pct"] == pytest.approx(100 * (high / low - 1), abs=0.05)


@pytest.mark.parametrize("case", ["sourceless_cell.spice", "grounded_source.spice"])
def test_missing_source_fails(case, typical, run_dir):
    print(f"line bench on {case}, which has no usable source voltage")
    with pytest.raises(spice.SimulationError):
        benches.run("line", (CASES / case).read_text(), typical, run_dir)
