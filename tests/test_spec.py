"""The specification that a sizer judges"""

import shutil
import subprocess
import sys

import pytest
import yaml

from diabalun_sizer import cscd, limits, search, size
from diabalun_sizer.cscd import space
from conftest import ROOT, load_at

LOAD = ROOT / "loads" / "mixer_rf_pair.yaml"


def test_locked_specification():
    print("judged specification with no flags")
    judged = limits.locked()
    assert judged.f0 == 5.8e9 and judged.vdd == 1.2 and judged.supply_limit_ma() == 2.5
    assert [corner.vdd for corner in judged.corners] == [1.2, 1.08, 1.32]
    assert len(judged.conditions) == 8 and judged.line_supplies == (1.08, 1.32)
    assert set(judged.sources.values()) >= {"signoff/cscd.limits.toml"}


def test_flags_equal_to_the_locked_values_give_its_digest():
    assert limits.judge(f0=5.8e9, vdd=1.2, idd_max_ma=2.5).digest() == limits.locked().digest()


@pytest.mark.parametrize("flags", [{"f0": 2.4e9}, {"vdd": 1.1}, {"idd_max_ma": 2.0}])
def test_each_flag_changes_the_digest(flags):
    assert limits.judge(**flags).digest() != limits.locked().digest()


def test_supply_keeps_each_condition_share():
    print("judged specification at 1.1 V")
    judged = limits.judge(vdd=1.1)
    supplies = {corner.name: corner.vdd for corner in judged.conditions}
    assert supplies["tt"] == pytest.approx(1.1) and supplies["ss_hot"] == pytest.approx(0.99)
    assert supplies["ff_hot"] == pytest.approx(1.21) and supplies["ss_cold"] == pytest.approx(0.99)
    assert judged.line_supplies == (pytest.approx(0.99), pytest.approx(1.21))
    assert judged.sources["vdd"].startswith("--vdd 1.1")


def test_current_limit_replaces_the_supply_rows():
    judged = limits.judge(idd_max_ma=2.0)
    assert judged.row("supply_current").max == 2.0 and judged.sources["supply_current"] == "--idd-max 2m"
    assert judged.row("gain_difference").max == 1.0
    assert judged.supply_limit_ma() == 2.0
    table = judged.table()
    assert "| supply_current | op.idd_ma | at most 2 mA | --idd-max 2m |" in table


@pytest.mark.parametrize("text, words", [("", "no \\[\\[corner\\]\\]"), ("kind = [\n", "not a limits file"),
                                         ('[[corner]]\nname = "hot"\n', "not a limits file")])
def test_garbled_spec_fails(tmp_path, text, words):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises((limits.SpecError, ValueError), match=words):
        limits.judge(path)


def test_missing_spec_fails(tmp_path):
    with pytest.raises(limits.SpecError, match="limits file is missing"):
        limits.judge(tmp_path / "absent.toml")


@pytest.mark.parametrize("flags, words", [({"f0": 0.0}, "--f0"), ({"vdd": -1.2}, "--vdd"),
                                          ({"idd_max_ma": 0.0}, "--idd-max")])
def test_bad_flags_fail(flags, words):
    with pytest.raises(limits.SpecError, match=words):
        limits.judge(**flags)


@pytest.mark.parametrize("offset, refused", [(0.009, False), (0.011, True), (-0.011, True), (0.02, True)])
def test_load_off_f0_is_refused(tmp_path, offset, refused):
    judged = limits.judge(load=load_at(tmp_path, 5.8e9 * (1 + offset)))
    if refused:
        with pytest.raises(limits.SpecError, match="more than 1 percent from f0 = 5.8 GHz.*make_load.py"):
            limits.check_load(judged)
    else:
        limits.check_load(judged)


def test_garbled_load_fails(tmp_path):
    path = tmp_path / "load.yaml"
    path.write_text("name: [mixer\n")
    with pytest.raises(limits.SpecError, match="not a load description"):
        limits.judge(load=path)


def test_size_refuses_a_spec_it_cannot_read(tmp_path):
    with pytest.raises(size.SizeError, match="limits file is missing"):
        size.run(cscd, 1.2, 5.8e9, 2.5e-3, LOAD, output=tmp_path / "out", spec=tmp_path / "absent.toml")
    assert not (tmp_path / "out").exists()


# records tied to the specification

def test_shift_record_of_another_specification_is_refused():
    record = ROOT / "designs" / "cscd_shifts.yaml"
    assert search.read_record(record, limits.locked().digest())["digest"] == limits.locked().digest()
    with pytest.raises(search.OptimiseError, match="not at the judged .*--spread none"):
        search.read_record(record, limits.judge(f0=2.4e9).digest())


def test_shift_record_without_a_specification_is_refused(tmp_path):
    data = yaml.safe_load((ROOT / "designs" / "cscd_shifts.yaml").read_text())
    del data["specification_digest"]
    path = tmp_path / "shifts.yaml"
    path.write_text(yaml.safe_dump(data))
    with pytest.raises(search.OptimiseError, match="no recorded specification"):
        search.read_record(path, limits.locked().digest())


def test_recorded_specification_of_a_sizing(tmp_path):
    data = yaml.safe_load((ROOT / "designs" / "cscd.yaml").read_text())
    data["specification"] = limits.judge(f0=2.4e9).record()
    path = tmp_path / "sizing.yaml"
    path.write_text(yaml.safe_dump(data))
    assert limits.recorded(path)["f0_hz"] == 2.4e9
    with pytest.raises(limits.SpecError, match="f0 = 2.4 GHz.*not for the locked specification"):
        limits.require_locked(path)
    data["specification"] = limits.locked().record()
    path.write_text(yaml.safe_dump(data))
    assert limits.require_locked(path)["digest"] == limits.locked().digest()


# the optimiser at a tighter current limit

def test_candidate_just_past_the_flag_limit_is_infeasible():
    setting = search.setting({}, spec=limits.judge(idd_max_ma=2.0))
    assert setting.supply_limit_ma == 2.0
    below = {name: {"idd_ma": 1.999, "gain_diff_db": 0.1} for name in ("tt", "ff_hot")}
    above = {name: {"idd_ma": 2.001 if name == "ff_hot" else 1.5, "gain_diff_db": 0.1} for name in ("tt", "ff_hot")}
    assert search.violations(below, setting.supply_limit_ma) == []
    broken = search.violations(above, setting.supply_limit_ma)
    assert len(broken) == 1 and "2.001 mA at ff_hot (at most 2)" in broken[0][0]
