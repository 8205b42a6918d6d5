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
        sizing["cout"] = {"width_um": space.least_cout_um(width), "length_um": space.least_cout_um(width)}
    return change


def test_limits_of_the_space_are_clean(tmp_path):
    """6 um fingers, the least output MIM and the longest loop resistor together."""
    path = variant(tmp_path, set_loop_resistor(space.LOOP_RESISTOR_UM[1]))
    print(f"layout limits: laying out {path}")
    extracted, area = space.lay_out(path, tmp_path / "layout")
    print(f"layout limits: DRC and LVS clean, {area:.0f} um2")
    assert ".subckt cscd" in extracted


# Listed misses: the layout script's own faults just past each limit. They stay failing until the
# script is mended, and the optimiser keeps inside the limits meanwhile.

@pytest.mark.xfail(raises=search.OptimiseError, strict=False,
                   reason="layout script: the ring tie is wider than 10 um and breaks M1.f above 7.3 um fingers")
def test_wider_finger_is_clean(tmp_path):
    path = variant(tmp_path, set_finger_width(8.0))
    space.lay_out(path, tmp_path / "layout")


@pytest.mark.xfail(raises=search.OptimiseError, strict=False,
                   reason="layout script: the drain MOS capacitor reaches the input MIM's plate (M5.b)")
def test_narrower_output_mim_is_clean(tmp_path):
    path = variant(tmp_path, set_cout(space.least_cout_um(space.WIDEST_FINGER_UM) - 1.0))
    space.lay_out(path, tmp_path / "layout")


@pytest.mark.xfail(raises=search.OptimiseError, strict=False,
                   reason="layout script: the loop resistor's drop to VSS meets the damping resistor (M1.b)")
def test_longer_loop_resistor_is_clean(tmp_path):
    path = variant(tmp_path, set_loop_resistor(space.LOOP_RESISTOR_UM[1] + 0.5))
    space.lay_out(path, tmp_path / "layout")


def test_two_finger_mos_capacitors_are_clean(tmp_path):
    """The fewest fingers that cap_fingers gives a MOS capacitor, on both nodes."""
    def change(sizing):
        sizing["source_cap_fingers"] = space.cap_fingers(1)
        sizing["drain_cap_fingers"] = space.cap_fingers(1)

    path = variant(tmp_path, change)
    extracted, area = space.lay_out(path, tmp_path / "layout")
    print(f"layout limits: two-finger MOS capacitors clean, {area:.0f} um2")
    assert ".subckt cscd" in extracted


@pytest.mark.xfail(raises=search.OptimiseError, strict=False,
                   reason="layout script: a one-finger MOS capacitor leaves no room for its gate contacts")
def test_one_finger_mos_capacitor_is_clean(tmp_path):
    def change(sizing):
        sizing["drain_cap_fingers"] = 1

    space.lay_out(variant(tmp_path, change), tmp_path / "layout")


def test_sense_feed_beside_the_corridor_is_clean(tmp_path):
    """A sizing whose amplifier corridor lies on the gap that the sense feed comes down."""
    path = CASES / "layout_sense_corridor.yaml"
    print(f"layout limits: laying out {path}")
    extracted, area = space.lay_out(path, tmp_path / "layout")
    print(f"layout limits: DRC and LVS clean, {area:.0f} um2")
    assert ".subckt cscd" in extracted
