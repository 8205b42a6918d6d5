"""size cscd: hand and table stages"""

import re

import pytest
import yaml

from conftest import ROOT, load_at
from diabalun_sizer import cli, cscd, kit, lut, size
from diabalun_sizer.cscd import design as cscd_design


def test_paper_case_at_one_volt():
    design = cscd_design.hand(1.0, 0.2, 0.4, 1e-3)
    print(f"hand stage at 1 V: V1 {design.v1:.3f} V, V2 {design.v2:.3f} V, VIN {design.vin:.3f} V, "
          f"gm/ID {design.gmid:.2f} /V")
    assert design.v1 == pytest.approx(0.2)
    assert design.v2 == pytest.approx(0.8)
    assert design.vin == pytest.approx(0.8)
    assert design.gmid == pytest.approx(10.0)
    assert design.r1 == pytest.approx(200.0) and design.r2 == pytest.approx(200.0)


def test_general_supply():
    design = cscd_design.hand(1.2, 0.2, 0.45, 2e-3)
    assert design.v1 == pytest.approx(0.25) and design.v2 == pytest.approx(0.95)
    assert design.vin == pytest.approx(0.9)
    assert design.r1 == pytest.approx(125.0)


def test_headroom_just_inside_and_past():
    # V2 - V1 = VDD - 2 V1 against Vov
    cscd_design.hand(1.2, 0.2, 0.4, 1e-3, v1=0.5 - 1e-6)
    with pytest.raises(size.SizeError, match="below Vov"):
        cscd_design.hand(1.2, 0.2, 0.4, 1e-3, v1=0.5 + 1e-6)


def test_supply_just_inside_and_past():
    # VIN = V1 + Vt + Vov with V1 = (VDD - Vov)/4 reaches VDD at VDD = 4/3 Vt + Vov
    edge = 4 / 3 * 0.4 + 0.2
    cscd_design.hand(edge + 1e-6, 0.2, 0.4, 1e-3)
    with pytest.raises(size.SizeError, match="below Vt \\+ Vov plus the source swing"):
        cscd_design.hand(edge - 1e-6, 0.2, 0.4, 1e-3)


@pytest.mark.parametrize("current", [0.0, -1e-3])
def test_current_must_be_positive(current):
    with pytest.raises(size.SizeError, match="drain current must be positive"):
        cscd_design.hand(1.2, 0.2, 0.4, current)


def test_overdrive_must_be_positive():
    with pytest.raises(size.SizeError, match="overdrive must be positive"):
        cscd_design.hand(1.2, 0.0, 0.4, 1e-3)


# the command on the short tables

LOAD = ROOT / "loads" / "mixer_rf_pair.yaml"


@pytest.fixture(scope="module")
def short_tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("short")
    print("size: building the short tables at mos_tt")
    lut.build(kit.NMOS, ["mos_tt"], lut.GRIDS["short"], output=folder, command="tests/test_size.py")
    return folder


def size_cli(tables, output, *extra, load=LOAD):
    return cli.main(["size", "cscd", "--vdd", "1.2", "--f0", "5.8G", "--idd-max", "2.5m", "--load", str(load),
                     "--lut", str(tables), "-o", str(output), "--no-budget", "--candidates", "0", *extra])


@pytest.fixture(scope="module")
def sized(short_tables, tmp_path_factory):
    output = tmp_path_factory.mktemp("size") / "cscd"
    assert size_cli(short_tables, output) == 0
    return output


def test_outputs_written(sized):
    assert sorted(path.name for path in sized.iterdir()) == ["cscd.spice", "predictions.yaml", "report.md",
                                                             "sizing.yaml"]
    sizing = cscd.load(sized / "sizing.yaml")
    text = (sized / "cscd.spice").read_text()
    assert text.count("XM1_") == sizing.fingers and " m=" not in text
    report = (sized / "report.md").read_text()
    for heading in ("## Hand stage", "## Table stage", "## Predictions of the written sizing at tt"):
        assert heading in report


def test_table_stage_follows_the_tables(sized, short_tables):
    sizing = cscd.load(sized / "sizing.yaml")
    predictions = yaml.safe_load((sized / "predictions.yaml").read_text())
    table = lut.Library(short_tables, kit.NMOS, "mos_tt").table(6.0)
    hand = predictions["hand"]
    vgs = table.vgs_for_gmid(hand["gmid_per_v"], 0.13, hand["vds_v"], hand["vsb_v"])
    per_finger = table.at("ID", 0.13, vgs, hand["vds_v"], hand["vsb_v"])
    budget = (2.5e-3 - cscd_design.CURRENT_MARGIN) / cscd_design.supply_share(cscd_design.start_sizing())
    print(f"size: {sizing.fingers} fingers of {per_finger * 1e6:.1f} uA against {budget * 1e3:.3f} mA for M1")
    assert sizing.fingers * per_finger <= budget < (sizing.fingers + sizing.r1_segments) * per_finger
    assert sizing.fingers % sizing.r1_segments == 0
    assert sizing.r1_segments == sizing.r2_segments
    assert predictions["figures"]["v_source_v"] == pytest.approx(hand["vsb_v"], abs=0.03)


def test_nothing_written_on_failure(short_tables, tmp_path, capsys):
    output = tmp_path / "cscd"
    assert size_cli(short_tables, output, "--idd-max", "0.1m") == 1
    assert "no current for M1" in capsys.readouterr().err
    assert not output.exists()


@pytest.mark.parametrize("extra, message", [
    (["--idd-max", "0.09m"], "leaves no current for M1"),
    (["--idd-max", "0.2m"], "no design meets the current limit"),
    (["--vdd", "2.5"], "outside the tables"),
    (["--vdd", "0.6"], "below Vt \\+ Vov plus the source swing"),
    (["--f0", "20G"], "above a third of fT"),
    (["--f0", "0"], "--f0 must be positive"),
])
def test_bad_requests(short_tables, tmp_path, capsys, extra, message):
    output = tmp_path / "cscd"
    load = LOAD
    if "--f0" in extra and extra[1] == "20G":
        load = load_at(tmp_path, 20e9)
    assert size_cli(short_tables, output, *extra, load=load) == 1
    assert re.search(message, capsys.readouterr().err)
    assert not output.exists()


def test_missing_table(tmp_path, capsys):
    assert size_cli(tmp_path / "empty", tmp_path / "cscd") == 1
    err = capsys.readouterr().err
    assert "no table for a finger width of 6 um" in err and "make lut" in err
    assert not (tmp_path / "cscd").exists()


@pytest.mark.parametrize("text, message", [
    (None, "load description is missing"),
    ("equivalent: [1, 2\n", "not a load description"),
    ("name: x\n", "not a load description"),
    ("gate_resistor_ohm: 5000\nequivalent: {frequency_hz: 5.8e+9, shunt_r_ohm: -1.0, shunt_c_ff: 32.5}\n",
     "shunt R must be positive"),
])
def test_bad_load(short_tables, tmp_path, capsys, text, message):
    load = tmp_path / "load.yaml"
    if text is not None:
        load.write_text(text)
    assert size_cli(short_tables, tmp_path / "cscd", load=load) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "cscd").exists()


def test_earlier_outputs_kept_on_failure(short_tables, tmp_path):
    output = tmp_path / "cscd"
    output.mkdir()
    (output / "sizing.yaml").write_text("earlier\n")
    assert size_cli(short_tables, output, "--f0", "20G", load=load_at(tmp_path, 20e9)) == 1
    assert (output / "sizing.yaml").read_text() == "earlier\n"


def test_negative_budget_is_refused(short_tables, tmp_path, capsys):
    output = tmp_path / "cscd"
    assert cli.main(["size", "cscd", "--lut", str(short_tables), "-o", str(output), "--no-budget",
                     "--candidates", "-1"]) == 1
    assert "must not be negative" in capsys.readouterr().err
    assert not output.exists()


# a short size at another specification

@pytest.fixture(scope="module")
def other_spec(short_tables, tmp_path_factory):
    """A short size at 2.4 GHz with a load written at 2.4 GHz and a 2 mA current limit."""
    import subprocess
    import sys

    folder = tmp_path_factory.mktemp("other")
    load = folder / "mixer_rf_pair_2.4GHz.yaml"
    made = subprocess.run([sys.executable, str(ROOT / "loads" / "make_load.py"), str(LOAD), "--equivalent-at",
                           "2.4e9", "--describe", str(load)], capture_output=True, text=True)
    assert made.returncode == 0, made.stderr
    print("size: 4 candidates and one final at 2.4 GHz and 2 mA on the short tables")
    search = size.Search(candidates=4, seed=1, workers=8, finals=1, p1db=False, samples=2, spread=None, batch=4)
    run = size.run(cscd, 1.2, 2.4e9, 2.0e-3, load, tables=short_tables, output=folder / "cscd", budget=False,
                         command="tests/test_size.py", search=search)
    return folder / "cscd", run


def test_other_spec_is_judged_and_recorded(other_spec):
    output, run = other_spec
    report = (output / "report.md").read_text()
    assert report.index("## Specification") < report.index("## Hand stage")
    assert "| supply_current | op.idd_ma | at most 2 mA | --idd-max 2m |" in report
    assert "at f0 = 2.4 GHz (--f0 2.4e+09)" in report
    record = yaml.safe_load((output / "sizing.yaml").read_text())["specification"]
    assert record["f0_hz"] == 2.4e9 and record["idd_max_ma"] == 2.0 and record["digest"] == run.judged.digest()
    shifts = yaml.safe_load((output / "shifts.yaml").read_text())
    assert shifts["specification_digest"] == run.judged.digest()
    predictions = yaml.safe_load((output / "predictions.yaml").read_text())
    assert predictions["f0_hz"] == 2.4e9


def test_other_spec_holds_the_flag_limit(other_spec):
    _, run = other_spec
    outcome = run.outcome
    feasible = [result for result in outcome.results if result.feasible]
    print(f"size: {len(feasible)} of {len(outcome.results)} candidates feasible at 2 mA")
    for result in feasible:
        assert max(values["idd_ma"] for values in result.figures.values()) <= 2.0
    for result in outcome.results:
        if not result.failed and max(values["idd_ma"] for values in result.figures.values()) > 2.0:
            assert not result.feasible
    for final in outcome.finals:
        if not final.failed and not final.broken:
            assert max(values["idd_ma"] for values in final.extracted.values()) <= 2.0


def test_other_spec_runs_at_its_frequency(other_spec):
    output, run = other_spec
    figures = run.outcome.reference.extracted["tt"]
    assert figures["f0_hz"] == 2.4e9
    assert run.outcome.reference.schematic["ss_hot"]["f0_hz"] == 2.4e9
