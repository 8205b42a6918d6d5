"""size cscd: hand and table stages"""

import pytest

from diabalun_sizer import cli, size


def test_paper_case_at_one_volt():
    design = size.hand(1.0, 0.2, 0.4, 1e-3)
    print(f"hand stage at 1 V: V1 {design.v1:.3f} V, V2 {design.v2:.3f} V, VIN {design.vin:.3f} V, "
          f"gm/ID {design.gmid:.2f} /V")
    assert design.v1 == pytest.approx(0.2)
    assert design.v2 == pytest.approx(0.8)
    assert design.vin == pytest.approx(0.8)
    assert design.gmid == pytest.approx(10.0)
    assert design.r1 == pytest.approx(200.0) and design.r2 == pytest.approx(200.0)


def test_general_supply():
    design = size.hand(1.2, 0.2, 0.45, 2e-3)
    assert design.v1 == pytest.approx(0.25) and design.v2 == pytest.approx(0.95)
    assert design.vin == pytest.approx(0.9)
    assert design.r1 == pytest.approx(125.0)


def test_headroom_just_inside_and_past():
    # V2 - V1 = VDD - 2 V1 against Vov
    size.hand(1.2, 0.2, 0.4, 1e-3, v1=0.5 - 1e-6)
    with pytest.raises(size.SizeError, match="below Vov"):
        size.hand(1.2, 0.2, 0.4, 1e-3, v1=0.5 + 1e-6)


def test_supply_just_inside_and_past():
    # VIN = V1 + Vt + Vov with V1 = (VDD - Vov)/4 reaches VDD at VDD = 4/3 Vt + Vov
    edge = 4 / 3 * 0.4 + 0.2
    size.hand(edge + 1e-6, 0.2, 0.4, 1e-3)
    with pytest.raises(size.SizeError, match="below Vt \\+ Vov plus the source swing"):
        size.hand(edge - 1e-6, 0.2, 0.4, 1e-3)


@pytest.mark.parametrize("current", [0.0, -1e-3])
def test_current_must_be_positive(current):
    with pytest.raises(size.SizeError, match="drain current must be positive"):
        size.hand(1.2, 0.2, 0.4, current)


def test_overdrive_must_be_positive():
    with pytest.raises(size.SizeError, match="overdrive must be positive"):
        size.hand(1.2, 0.0, 0.4, 1e-3)
