import math

import pytest

from diabalun_sizer import cscd, spice
from diabalun_sizer.cscd import study as bias_study
from diabalun_sizer.cscd.study import StudyError
from conftest import CASES, ROOT


def hand_loop(gain=100.0, first=1e4, second=1e7):
    """Unity-gain frequency and phase margin of gain / ((1 + s/w1)(1 + s/w2)), by bisection."""
    low, high = first, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = gain / math.hypot(1, middle / first) / math.hypot(1, middle / second)
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    unity = math.sqrt(low * high)
    margin = 180 - math.degrees(math.atan(unity / first)) - math.degrees(math.atan(unity / second))
    return unity, margin


def test_two_pole_loop(typical, run_dir):
    print("loop-gain bench on a two-pole loop")
    figures = bias_study.loop_gain((CASES / "two_pole_loop.spice").read_text(), typical, run_dir)
    unity, margin = hand_loop()
    print(f"hand {unity / 1e6:.3f} MHz {margin:.2f} deg, bench {figures['unity_hz'] / 1e6:.3f} MHz "
          f"{figures['phase_margin_deg']:.2f} deg")
    assert figures["dc_gain_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["unity_hz"] == pytest.approx(unity, rel=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.5)


def test_positive_feedback_fails(typical, run_dir):
    print("loop-gain bench on a loop closed with the wrong sign")
    with pytest.raises(StudyError, match="not negative"):
        bias_study.loop_gain((CASES / "two_pole_loop_positive.spice").read_text(), typical, run_dir)


def test_loop_below_unity_fails(typical, run_dir):
    print("loop-gain bench on a loop that never reaches unity gain")
    text = (CASES / "two_pole_loop.spice").read_text().replace("-100", "-0.5")
    with pytest.raises(spice.SimulationError):
        bias_study.loop_gain(text, typical, run_dir)


@pytest.mark.parametrize("edit", ["rsense source other 1", "rsense source sense 1\nrextra source sense 1"])
def test_break_needs_one_sense_resistor(edit):
    text = (CASES / "two_pole_loop.spice").read_text().replace("rsense source sense 1", edit)
    with pytest.raises(StudyError, match="not one"):
        bias_study.broken_loop(text)


@pytest.mark.parametrize("name", ["tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot_low", "ff_hot", "ss_hot_bcs",
                                  "ff_cold_wcs"])
def test_servo_is_stable(name, run_dir):
    print(f"servo loop gain of the committed design at {name} on the schematic")
    cells = cscd.netlist(cscd.load(ROOT / "designs" / "cscd.yaml"))
    figures = bias_study.loop_gain(cells, bias_study.condition(name), run_dir)
    print(f"dc {figures['dc_gain_db']:.1f} dB, unity {figures['unity_hz'] / 1e6:.2f} MHz, "
          f"phase margin {figures['phase_margin_deg']:.1f} deg")
    assert figures["phase_margin_deg"] >= 45.0
