import math

import pytest

from diabalun_sizer import benches, spice
from conftest import CASES

LOW_HZ = 1e8
HIGH_HZ = 2e11


def run_case(name, corner, run_dir):
    return benches.run("zin", (CASES / name).read_text(), corner, run_dir)


def omega(hz):
    return 2 * math.pi * hz


def follower_with_shunt(hz, cgs, cs, gm, rp):
    """Re(Zin) of Rp in parallel with the capacitive-source follower."""
    a = gm / (cgs * cs)
    b = 1 / cgs + 1 / cs
    u = omega(hz) ** 2
    return rp * (a * a + (b * b - a * rp) * u) / ((rp * u - a) ** 2 + b * b * u)


def follower_with_shunt_least(cgs, cs, gm, rp):
    """Least real part and its frequency, in closed form, for k > 1."""
    b = 1 / cgs + 1 / cs
    k = math.sqrt(gm * rp / (cgs * cs)) / b
    assert k > 1
    least = -rp * (k - 1) ** 2 / (2 * k - 1)
    return least, k * b * math.sqrt(k / (k - 1)) / rp / (2 * math.pi)


def bare_follower(hz, cgs, cs, gm):
    return -gm / (omega(hz) ** 2 * cgs * cs)


def tank(hz, resistance, inductance, capacitance):
    """Re(Z) of L, C and a negative conductance -1/R in parallel."""
    w = omega(hz)
    return -resistance / (1 + resistance ** 2 * (w * capacitance - 1 / (w * inductance)) ** 2)


def negative_rl(hz, resistance, inductance):
    """Re(Z) of -R in parallel with L."""
    x = (omega(hz) * inductance / resistance) ** 2
    return -resistance * x / (1 + x)


def tank_hz(inductance, capacitance):
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance))


def least(real_part, points=20000):
    """Least of a hand formula on the band: a dense log grid, then golden section."""
    grid = [LOW_HZ * (HIGH_HZ / LOW_HZ) ** (index / points) for index in range(points + 1)]
    values = [real_part(hz) for hz in grid]
    at = min(range(len(grid)), key=values.__getitem__)
    low, high = grid[max(at - 1, 0)], grid[min(at + 1, points)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(100):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if real_part(left) < real_part(right):
            high = right
        else:
            low = left
    middle = (low + high) / 2
    return min((real_part(hz), hz) for hz in (middle, LOW_HZ, HIGH_HZ))


def test_zin_prints_no_device_vector():
    deck = benches.deck_path("zin").read_text()
    assert "@" not in deck


def test_zin_series_rc(typical, run_dir):
    print("zin bench on 50 Ohm in series with 1 pF")
    figures = run_case("zin_series_rc.spice", typical, run_dir)
    assert figures["zin_real_min_ohm"] == pytest.approx(50.0, abs=0.05)
    assert LOW_HZ * (1 - 1e-6) <= figures["zin_real_min_freq_hz"] <= HIGH_HZ * (1 + 1e-6)


def test_zin_follower_dip(typical, run_dir):
    print("zin bench on a capacitive-source follower with a shunt resistor")
    figures = run_case("zin_follower.spice", typical, run_dir)
    value, hz = follower_with_shunt_least(100e-15, 400e-15, 40e-3, 400)
    assert value == pytest.approx(-65.455, abs=1e-3)
    assert hz == pytest.approx(12.995e9, rel=1e-4)
    assert least(lambda f: follower_with_shunt(f, 100e-15, 400e-15, 40e-3, 400)) == pytest.approx((value, hz), rel=1e-6)
    assert figures["zin_real_min_ohm"] == pytest.approx(value, abs=0.05)
    assert figures["zin_real_min_freq_hz"] == pytest.approx(hz, rel=1e-3)


@pytest.mark.parametrize("case, rp, hand", [("zin_limit_inside.spice", 74.7, -24.9),
                                            ("zin_limit_outside.spice", 75.3, -25.1)])
def test_zin_either_side_of_limit(case, rp, hand, typical, run_dir):
    print(f"zin bench on {case}, {hand} Ohm by hand")
    figures = run_case(case, typical, run_dir)
    value, hz = follower_with_shunt_least(1.2e-12, 1.2e-12, 16 / rp, rp)
    assert value == pytest.approx(hand, abs=1e-9)
    assert figures["zin_real_min_ohm"] == pytest.approx(hand, abs=0.05)
    assert figures["zin_real_min_freq_hz"] == pytest.approx(hz, rel=1e-3)
    assert (figures["zin_real_min_ohm"] >= -25.0) == (hand > -25.0)


@pytest.mark.parametrize("case, depths, deeper", [("zin_two_dips_low.spice", (40, 30), 0),
                                                  ("zin_two_dips_high.spice", (30, 40), 1)])
def test_zin_two_dips(case, depths, deeper, typical, run_dir):
    print(f"zin bench on {case}")
    figures = run_case(case, typical, run_dir)
    tanks = ((0.8e-9, 8e-12), (32e-12, 0.32e-12))

    def real_part(hz):
        return 10 + sum(tank(hz, depth, *lc) for depth, lc in zip(depths, tanks))

    value, hz = least(real_part)
    assert value == pytest.approx(-30.005, abs=1e-3)
    assert hz == pytest.approx(tank_hz(*tanks[deeper]), rel=1e-4)
    shallower = real_part(tank_hz(*tanks[1 - deeper]))
    assert shallower == pytest.approx(-20.004, abs=1e-3)
    assert figures["zin_real_min_ohm"] == pytest.approx(value, abs=0.05)
    assert figures["zin_real_min_freq_hz"] == pytest.approx(hz, rel=1e-3)


def test_zin_sharp_dip_between_points(typical, run_dir):
    print("zin bench on a Q = 10 dip between two points of the coarse sweep")
    figures = run_case("zin_sharp_dip.spice", typical, run_dir)
    inductance, capacitance = 47.95324e-12, 5.328137e-12
    centre = tank_hz(inductance, capacitance)
    step = (HIGH_HZ / LOW_HZ) ** (1 / 660)
    assert centre == pytest.approx(LOW_HZ * step ** 399.5, rel=1e-7)
    for point in (399, 400):
        assert tank(LOW_HZ * step ** point, 30, inductance, capacitance) == pytest.approx(-29.607, abs=1e-3)
    assert figures["zin_real_min_ohm"] == pytest.approx(-30.0, abs=0.05)
    assert figures["zin_real_min_freq_hz"] == pytest.approx(centre, rel=1e-3)


def test_zin_low_band_edge(typical, run_dir):
    print("zin bench on a bare follower, deepest at 0.1 GHz")
    figures = run_case("zin_edge_low.spice", typical, run_dir)

    def real_part(hz):
        return 10 + bare_follower(hz, 10e-15, 10e-15, 1.2e-9) + tank(hz, 20, 0.1e-9, 2.5e-12)

    value, hz = least(real_part)
    assert hz == LOW_HZ
    assert value == pytest.approx(-20.397, abs=1e-3)
    assert real_part(tank_hz(0.1e-9, 2.5e-12)) == pytest.approx(-10.003, abs=1e-3)
    assert figures["zin_real_min_ohm"] == pytest.approx(value, abs=0.05)
    assert figures["zin_real_min_freq_hz"] == pytest.approx(LOW_HZ, rel=1e-6)


def test_zin_high_band_edge(typical, run_dir):
    print("zin bench on a negative resistance with an inductor, deepest at 200 GHz")
    figures = run_case("zin_edge_high.spice", typical, run_dir)

    def real_part(hz):
        return 10 + negative_rl(hz, 60, 50e-12) + tank(hz, 25, 0.8e-9, 8e-12)

    value, hz = least(real_part)
    assert hz == HIGH_HZ
    assert value == pytest.approx(-21.383, abs=1e-3)
    assert real_part(tank_hz(0.8e-9, 8e-12)) == pytest.approx(-15.007, abs=1e-3)
    assert figures["zin_real_min_ohm"] == pytest.approx(value, abs=0.05)
    assert figures["zin_real_min_freq_hz"] == pytest.approx(HIGH_HZ, rel=1e-6)


def test_zin_garbled_cell_fails(typical, run_dir):
    print("zin bench on a garbled cell")
    with pytest.raises(spice.SimulationError):
        run_case("garbled_cell.spice", typical, run_dir)
