"""verify tests"""

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from diabalun_sizer import blocks, verify

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
CSCD = blocks.get("cscd")
DIFFPAIR = blocks.get("diffpair")

# the ac bench's own figures at tt for the committed CS/CD sizing, which the 5.8 GHz line of the sweep case holds
AC_TT = {"gain_rfout1_db": -7.4079, "phase_rfout1_deg": -32.597, "gain_rfout2_db": -7.1167,
         "phase_rfout2_deg": 147.88}


# statistics

def test_spread_of_a_known_list():
    found = verify.spread([1.0, 2.0, 3.0, 4.0])
    assert found.count == 4
    assert found.mean == pytest.approx(2.5)
    # sample sigma, sqrt(5/3); the population sigma would be 1.118
    assert found.sigma == pytest.approx(1.290994, abs=1e-6)
    assert (found.least, found.greatest) == (1.0, 4.0)


@pytest.mark.parametrize("values", [[4.0, 1.0, 3.0, 2.0], [1.0, 4.0, 2.0, 3.0]])
def test_spread_picks_least_and_greatest_in_either_order(values):
    found = verify.spread(values)
    assert (found.least, found.greatest) == (1.0, 4.0)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")]])
def test_spread_refuses_too_few_or_not_finite(values):
    with pytest.raises(verify.VerifyError):
        verify.spread(values)


def test_spread_against_the_sigma_that_signoff_prints():
    """Second calculation: sign-off prints its own sigma of each figure over the same samples."""
    values = verify.read_values(FIXTURES / "verify_ac_samples_values.csv")
    printed = (FIXTURES / "verify_ac_samples_stdout.txt").read_text()
    line = next(line for line in printed.splitlines() if line.startswith("ac tt mismatch:"))
    for row, figure in (("gain_difference_mc", "gain_diff_db"), ("phase_difference_mc", "phase_diff_deg")):
        found = verify.spread([value for (name, where), value in values.items()
                               if name == row and where.startswith("tt sample ")])
        text = line.split(f"{figure}=")[1].split(")")[0]
        least, rest = text.split("..")
        greatest, sigma = rest.split("(sigma ")
        assert found.count == 40
        assert found.sigma == pytest.approx(float(sigma), rel=0.01)
        assert found.least == pytest.approx(float(least), rel=1e-4)
        assert found.greatest == pytest.approx(float(greatest), rel=1e-4)


# frequency sweep

def test_sweep_at_f0_agrees_with_the_ac_bench():
    sweep = verify.read_sweep(CASES / "verify_sweep.txt")
    found = verify.at_f0(sweep, 5.8e9, AC_TT, "case")
    assert [item.output for item in found] == ["rfout1", "rfout2"]
    assert found[1].phase_error_deg == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("name, shift", [("gain_rfout1_db", 0.011), ("gain_rfout2_db", -0.011),
                                         ("phase_rfout1_deg", 0.11), ("phase_rfout2_deg", -0.11)])
def test_sweep_just_past_its_window_fails(name, shift):
    sweep = verify.read_sweep(CASES / "verify_sweep.txt")
    sweep[name][1] += shift
    with pytest.raises(verify.VerifyError, match="the sweep gives"):
        verify.at_f0(sweep, 5.8e9, AC_TT, "case")


def test_sweep_just_inside_its_window_holds():
    sweep = verify.read_sweep(CASES / "verify_sweep.txt")
    sweep["gain_rfout1_db"][1] += 0.009
    sweep["phase_rfout2_deg"][1] -= 0.09
    verify.at_f0(sweep, 5.8e9, AC_TT, "case")


def test_sweep_with_swapped_outputs_fails():
    sweep = verify.read_sweep(CASES / "verify_sweep.txt")
    for quantity in ("gain", "phase"):
        sweep[f"{quantity}_rfout1_{'db' if quantity == 'gain' else 'deg'}"], \
            sweep[f"{quantity}_rfout2_{'db' if quantity == 'gain' else 'deg'}"] = \
            sweep[f"{quantity}_rfout2_{'db' if quantity == 'gain' else 'deg'}"], \
            sweep[f"{quantity}_rfout1_{'db' if quantity == 'gain' else 'deg'}"]
    with pytest.raises(verify.VerifyError, match="the sweep gives"):
        verify.at_f0(sweep, 5.8e9, AC_TT, "case")


def test_sweep_without_f0_on_its_grid_fails():
    sweep = verify.read_sweep(CASES / "verify_sweep.txt")
    with pytest.raises(verify.VerifyError, match="not a point of the sweep"):
        verify.at_f0(sweep, 5.85e9, AC_TT, "case")


def test_sweep_needs_the_ac_figures():
    sweep = verify.read_sweep(CASES / "verify_sweep.txt")
    with pytest.raises(verify.VerifyError, match="printed no phase_rfout2_deg"):
        verify.at_f0(sweep, 5.8e9, {key: value for key, value in AC_TT.items() if key != "phase_rfout2_deg"}, "case")


@pytest.mark.parametrize("text, words", [
    ("", "expected the columns"),
    (" frequency gain_rfout1_db\n 1e9 -3\n", "expected the columns"),
    (" frequency gain_rfout1_db phase_rfout1_deg gain_rfout2_db phase_rfout2_deg\n 1e9 -3 x 1 2\n", "not numbers"),
    (" frequency gain_rfout1_db phase_rfout1_deg gain_rfout2_db phase_rfout2_deg\n 1e9 -3 1 2\n", "five|5"),
    (" frequency gain_rfout1_db phase_rfout1_deg gain_rfout2_db phase_rfout2_deg\n 1e9 -3 nan 1 2\n", "finite"),
])
def test_garbled_sweep_fails(tmp_path, text, words):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(verify.VerifyError, match=words):
        verify.read_sweep(path)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(verify.VerifyError, match="missing"):
        verify.read_sweep(tmp_path / "sweep.txt")


# devices

def test_device_totals_against_a_hand_calculation():
    figures = {"id_a": 31.085e-6, "gm_s": 0.33005e-3, "gds_s": 17.039e-6, "vth_v": 0.457, "vdsat_v": 0.166,
               "vds_v": 0.793, "vgs_v": 0.572}
    device = verify.Device("M1", 48, figures)
    assert device.id_a == pytest.approx(1.49208e-3, rel=1e-4)
    assert device.gm_s == pytest.approx(15.842e-3, rel=1e-3)
    assert device.gm_id == pytest.approx(10.618, rel=1e-3)
    assert device.headroom_v == pytest.approx(0.627)


def test_device_without_current_fails():
    device = verify.Device("M1", 4, {"id_a": 0.0, "gm_s": 1e-3})
    with pytest.raises(verify.VerifyError, match="no drain current"):
        device.gm_id


def test_finger_count_of_the_committed_netlists():
    assert verify.finger_count(ROOT / "cells" / "cscd.spice", "m1") == 48
    assert verify.finger_count(ROOT / "cells" / "diffpair.spice", "m3") == 28
    with pytest.raises(verify.VerifyError, match="no XM9_"):
        verify.finger_count(ROOT / "cells" / "cscd.spice", "m9")


def test_devices_need_every_figure():
    with pytest.raises(verify.VerifyError, match="printed no m1_gm_s"):
        verify.devices_of({"m1_id_a": 1e-5}, ("m1",), ROOT / "cells" / "cscd.spice", "device at tt")


# sign-off's files

def test_table_of_a_sampled_run():
    config = verify.configuration(CSCD, ROOT / "cells" / "cscd.spice", False, p1db=False)
    found = verify.read_table(FIXTURES / "verify_ac_samples_table.md", config.rows)
    assert found["phase_difference_mc"].status == "met"
    assert found["gain_difference_mc"].stretch
    assert found["gain_difference_samples"].limit == "at most 1"


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("| met on the schematic |", "| not measured |", 1), "not measured"),
    (lambda text: text.replace("| met on the schematic |", "| met |", 1), "not measured on the schematic"),
    (lambda text: text.replace("phase difference of every one", "phase spread of every one"), "no row"),
    (lambda text: text.replace("| Status |", "| Verdict |"), "not sign-off's table"),
    (lambda text: text + "| a line | cut short |\n", "cannot read"),
    (lambda text: "", "not sign-off's table"),
])
def test_garbled_table_fails(tmp_path, change, words):
    config = verify.configuration(CSCD, ROOT / "cells" / "cscd.spice", False, p1db=False)
    path = tmp_path / "table.md"
    path.write_text(change((FIXTURES / "verify_ac_samples_table.md").read_text()))
    with pytest.raises(verify.VerifyError, match=words):
        verify.read_table(path, config.rows)


def test_missing_table_and_values_fail(tmp_path):
    with pytest.raises(verify.VerifyError, match="missing"):
        verify.read_table(tmp_path / "table.md", [])
    with pytest.raises(verify.VerifyError, match="missing"):
        verify.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text, words", [
    ("row,where,value,unit,netlist\ngain_difference,tt,,dB,schematic\n", "no number"),
    ("row,where,value,unit,netlist\ngain_difference,tt,nan,dB,schematic\n", "is nan"),
    ("row,value\ngain_difference,0.3\n", "not sign-off's values"),
    ("", "not sign-off's values"),
])
def test_garbled_values_fail(tmp_path, text, words):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(verify.VerifyError, match=words):
        verify.read_values(path)


@pytest.mark.parametrize("code, output", [
    (0, "ac tt: f0_hz=5.8e+09, gain_diff_db=0.29\nrow gain_difference, met on the schematic: 0.29 dB\n"),
    (1, "ac tt: f0_hz=5.8e+09, gain_diff_db=1.29\nrow gain_difference, missed on the schematic: 1.29 dB\n"),
])
def test_accepted_runs(code, output):
    verify.accept(verify.Run("tt", ("ac",), "tt", 0), code, output)


@pytest.mark.parametrize("code, output, words", [
    (1, "ac tt: the schematic of cscd has no .subckt nosuchmodel, which cscd uses\n", "no .subckt"),
    (1, "row gain_difference, not measured: 1 of 1 runs gave no value\n", "not measured"),
    (2, "SIGNOFF ERROR: the [[spec]] row 'x' needs samples\n", "exited 2"),
    (1, "ac tt: f0_hz=5.8e+09\nrow gain_difference, met on the schematic: 0.29 dB\n", "exited 1"),
    (0, "ac tt mismatch: ngspice exited 1\n", "ngspice exited"),
])
def test_failed_runs(code, output, words):
    with pytest.raises(verify.VerifyError, match=words):
        verify.accept(verify.Run("tt", ("ac",), "tt", 0), code, output)


# corners and runs

def test_corner_names():
    assert verify.corner_names("tt,ss,ff", CSCD) == ["tt", "ss_hot", "ff_cold"]
    assert verify.corner_names("ss_hot, tt,ss", CSCD) == ["ss_hot", "tt"]
    crossings = [entry["name"] for entry in verify.crossing_corners(CSCD)]
    assert len(crossings) == 5
    assert verify.corner_names("tt,crossings", CSCD) == ["tt"] + crossings
    assert verify.corner_names("ss_cold", DIFFPAIR) == ["ss_cold"]


@pytest.mark.parametrize("text", ["nokit", "tt,slow", "", " , "])
def test_unknown_corner_fails(text):
    with pytest.raises(verify.VerifyError):
        verify.corner_names(text, CSCD)


@pytest.mark.parametrize("currents", [{"tt": 1.60, "ss_hot": 1.70, "ff_cold": 1.65},
                                      {"ff_cold": 1.65, "ss_hot": 1.70, "tt": 1.60}])
def test_peak_corner_in_either_order(currents):
    assert verify.peak_corner(currents) == "ss_hot"


def test_peak_corner_needs_a_current():
    with pytest.raises(verify.VerifyError):
        verify.peak_corner({})


def test_plan_runs_the_benches_that_the_issue_names():
    runs = verify.plan(["tt", "ss_hot", "ff_cold"], 10, p1db=False)
    assert [run.name for run in runs] == ["tt", "ss_hot", "ff_cold", "tt-ac-samples", "ss_hot-ac-samples",
                                          "ff_cold-ac-samples", "ss_hot-noise-samples"]
    assert "p1db" not in runs[0].benches and "device" in runs[0].benches and "sweep" in runs[0].benches
    assert [run.name for run in verify.plan(["tt"], 0)] == ["tt"]
    assert "p1db" in verify.plan(["tt"], 0)[0].benches


def test_every_run_writes_under_build_verify_signoff(tmp_path):
    """signoff sim empties its --out folder, so verify must never point it at sign-off's own build/signoff."""
    work = tmp_path / "build" / "cscd" / verify.FOLDER
    for run in verify.plan(["tt", "ss_hot"], 4):
        run.folder = work / "signoff" / run.name
        command = verify.command_of(run, work / "verify.toml", 7)
        out = Path(command[command.index("--out") + 1])
        assert out.is_relative_to(work / "signoff")
        assert "--schematic" in command and command[command.index("-j") + 1] == "1"


# configuration

@pytest.mark.parametrize("block", [CSCD, DIFFPAIR])
def test_configuration_is_valid_for_signoff(tmp_path, block):
    config = verify.configuration(block, ROOT / "cells" / f"{block.NAME}.spice", True, samples=10)
    path = tmp_path / "verify.toml"
    path.write_text(config.text)
    data = tomllib.loads(config.text)
    assert data["library"]["layout"] == ""
    assert {entry["name"] for entry in data["bench"]} == set(verify.NOMINAL)
    assert len(config.crossings) == len(data["corner"])
    result = subprocess.run(["signoff", "validate", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_configuration_adds_a_sampled_twin_of_each_binding_row():
    config = verify.configuration(CSCD, ROOT / "cells" / "cscd.spice", False, samples=10)
    names = {row.name for row in config.rows}
    # gain_difference_mc holds 0.3 dB, a stretch limit, so the binding 1 dB gets its own sampled row
    assert {"gain_difference_samples", "gain_rfout1_samples", "nf_worse_output_samples",
            "phase_difference_mc"} <= names
    # supply_current_mc already holds the binding limit
    assert "supply_current_samples" not in names
    assert "input_p1db_samples" not in names
    diffpair = {row.name for row in verify.configuration(DIFFPAIR, ROOT / "cells" / "diffpair.spice", False).rows}
    assert {"phase_difference_samples", "supply_current_samples"} <= diffpair


def test_row_corners_of_locked_project_and_twin_rows():
    config = verify.configuration(CSCD, ROOT / "cells" / "cscd.spice", False, samples=10)
    rows = {row.name: row for row in config.rows}
    corners, crossings = ["tt", "ss_hot", "ff_cold"], ["ss_cold"]
    assert verify.row_corners(rows["gain_difference"], corners, crossings) == set(corners + crossings)
    assert verify.row_corners(rows["gain_difference_mc"], corners, crossings) == {"tt"}
    assert verify.row_corners(rows["supply_current_mc"], corners, crossings) == {"ss_hot"}
    assert verify.row_corners(rows["nf_worse_output_samples"], corners, crossings) == set(corners + crossings)


def test_configuration_without_p1db():
    config = verify.configuration(CSCD, ROOT / "cells" / "cscd.spice", False, p1db=False)
    assert "p1db" not in config.benches
    assert all(row.bench != "p1db" for row in config.rows)


# bad input of the command

def test_missing_target_fails(tmp_path):
    with pytest.raises(verify.VerifyError, match="no such build folder"):
        verify.run(tmp_path / "nothing")


def test_folder_without_sizing_fails(tmp_path):
    with pytest.raises(verify.VerifyError, match="no sizing.yaml"):
        verify.run(tmp_path)


def test_garbled_sizing_fails(tmp_path):
    path = tmp_path / "sizing.yaml"
    path.write_text("cell: cscd\nfingers: [\n")
    with pytest.raises(verify.VerifyError, match="not YAML"):
        verify.run(path, output=tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_sizing_of_another_block_fails(tmp_path):
    path = tmp_path / "sizing.yaml"
    path.write_text("cell: nokit\n")
    with pytest.raises(verify.VerifyError, match="no block"):
        verify.run(path)


def test_unknown_corner_writes_nothing(tmp_path):
    with pytest.raises(verify.VerifyError, match="no corner 'slow'"):
        verify.run(ROOT / "designs" / "cscd.yaml", corners="tt,slow", output=tmp_path / "out")
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("samples, words", [(-1, "must not be negative"), (1, "at least 2")])
def test_bad_sample_counts_fail(tmp_path, samples, words):
    with pytest.raises(verify.VerifyError, match=words):
        verify.run(ROOT / "designs" / "cscd.yaml", samples=samples, output=tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_build_folder_with_a_garbled_netlist_fails(tmp_path):
    build = tmp_path / "build"
    build.mkdir()
    shutil.copy(ROOT / "designs" / "cscd.yaml", build / "sizing.yaml")
    shutil.copy(ROOT / "tests" / "cases" / "check_predictions.yaml", build / "predictions.yaml")
    (build / "cscd.spice").write_text("* not a netlist\n")
    with pytest.raises(verify.VerifyError, match="cscd.spice"):
        verify.run(build)
    assert not (build / verify.REPORT).exists()


def test_netlist_that_ngspice_rejects_fails(tmp_path):
    netlist = tmp_path / "cscd.spice"
    text = (ROOT / "cells" / "cscd.spice").read_text()
    netlist.write_text(text.replace(" sg13_lv_nmos w=", " sg13_lv_nmos_typo w=", 1))
    config = verify.configuration(CSCD, netlist, False, p1db=False)
    (tmp_path / "verify.toml").write_text(config.text)
    with pytest.raises(verify.VerifyError, match="signoff sim exited 1"):
        verify.run_all([verify.Run("tt", ("op", "ac"), "tt", 0)], tmp_path / "verify.toml", 1, tmp_path,
                       log=lambda text: None)


def test_bench_run_that_fails(tmp_path):
    """The device bench asks for a finger that the netlist does not hold."""
    netlist = tmp_path / "cscd.spice"
    netlist.write_text((ROOT / "cells" / "cscd.spice").read_text().replace("XM1_1 ", "XM1_100 ", 1))
    config = verify.configuration(CSCD, netlist, False, p1db=False)
    (tmp_path / "verify.toml").write_text(config.text)
    with pytest.raises(verify.VerifyError, match="device"):
        verify.run_all([verify.Run("tt", ("device",), "tt", 0)], tmp_path / "verify.toml", 1, tmp_path,
                       log=lambda text: None)


def test_outputs_are_cleared_before_a_run(tmp_path):
    """A report of an earlier verify must not outlive a verify that failed."""
    build = tmp_path / "build"
    build.mkdir()
    for path in verify.outputs_of(build):
        if path.suffix:
            path.write_text("old\n")
        else:
            path.mkdir()
    verify.clear(build)
    assert not any(path.exists() for path in verify.outputs_of(build))
