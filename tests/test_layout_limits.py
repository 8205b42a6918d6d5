"""Layout script limits that bound the optimiser's space."""

import copy

import pytest
import yaml

from diabalun_sizer import search
from diabalun_sizer.cscd import space
from conftest import CASES

COMMITTED = search.ROOT / "designs" / "cscd.yaml"


def variant(tmp_path, change):
    """The committed sizing with the widest fingers of the space and the least output MIM, then the change."""
    sizing = copy.deepcopy(yaml.safe_load(COMMITTED.read_text()))
    set_finger_width(space.WIDEST_FINGER_UM)(sizing)
    change(sizing)
    return search.load_sizing(space.BLOCK, sizing, tmp_path, "Layout limit case of tests/test_layout_limits.py.").source


def set_cout(side):
    def change(sizing):
        sizing["cout"] = {"width_um": side, "length_um": side}
    return change


def set_loop_resistor(length):
    def change(sizing):
        sizing["bias"]["loop"]["resistor"]["length_um"] = length
    return change


def set_finger_width(width):
    def change(sizing):
        sizing["m1"]["finger_width_um"] = width
        sizing["cout"] = {"width_um": space.LEAST_COUT_UM, "length_um": space.LEAST_COUT_UM}
    return change


def set_one_finger_caps(sizing):
    sizing["source_cap_fingers"] = 1
    sizing["drain_cap_fingers"] = 1


def test_limits_of_the_space_are_clean(tmp_path):
    """10 um fingers, the least output MIM, the longest loop resistor and one-finger MOS capacitors together."""
    def change(sizing):
        set_loop_resistor(space.LOOP_RESISTOR_UM[1])(sizing)
        set_one_finger_caps(sizing)

    path = variant(tmp_path, change)
    print(f"layout limits: laying out {path}")
    extracted, area = space.lay_out(path, tmp_path / "layout")
    print(f"layout limits: DRC and LVS clean, {area:.0f} um2")
    assert ".subckt cscd" in extracted


# just past each edge of the space

def test_finger_past_the_widest_fails(tmp_path):
    """12 um fingers: M5.b beside the source plate, and the source capacitor is left off its net."""
    path = variant(tmp_path, set_finger_width(12.0))
    print(f"layout limits: laying out {path}, which must fail")
    with pytest.raises(search.OptimiseError, match="failed: drc, lvs"):
        space.lay_out(path, tmp_path / "layout")


def test_output_mim_under_the_least_fails(tmp_path):
    """An 8 um output MIM beside 10 um fingers leaves the source capacitor off its net."""
    path = variant(tmp_path, set_cout(space.LEAST_COUT_UM - 2.0))
    print(f"layout limits: laying out {path}, which must fail")
    with pytest.raises(search.OptimiseError, match="failed: lvs"):
        space.lay_out(path, tmp_path / "layout")


def test_loop_resistor_past_the_longest_is_refused(tmp_path):
    path = variant(tmp_path, set_loop_resistor(space.LOOP_RESISTOR_UM[1] + 5.0))
    print(f"layout limits: laying out {path}, which the script must refuse")
    with pytest.raises(search.OptimiseError, match="layout of"):
        space.lay_out(path, tmp_path / "layout")


def test_space_holds_its_layout_edges():
    knobs = dict(finger_width_um=10.0, length_um=0.13, fingers=16, r1_segments=8, r2_per_r1=2.0, unit_length_um=10.0,
                 cs_side_um=0.0, source_cap_per_finger=0.0, drain_cap_per_finger=0.0, cin_side_um=30.0,
                 cout_side_um=9.0, m1_current_ma=1.5, output_fingers=4)
    base = yaml.safe_load(COMMITTED.read_text())
    sizing = space.apply(base, knobs, lambda current: 1e4)
    assert sizing["cout"]["width_um"] == space.LEAST_COUT_UM
    assert sizing["bias"]["loop"]["resistor"]["length_um"] == space.LOOP_RESISTOR_UM[1]


def test_sense_feed_beside_the_corridor_is_clean(tmp_path):
    """A sizing whose amplifier corridor lies on the gap that the sense feed comes down."""
    path = CASES / "layout_sense_corridor.yaml"
    print(f"layout limits: laying out {path}")
    extracted, area = space.lay_out(path, tmp_path / "layout")
    print(f"layout limits: DRC and LVS clean, {area:.0f} um2")
    assert ".subckt cscd" in extracted
