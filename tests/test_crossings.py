import subprocess
import threading
import time
from pathlib import Path

import pytest

from diabalun_sizer import crossings
from diabalun_sizer.limits import Corner, Row
from conftest import CASES, ROOT

FIXTURES = ROOT / "tests" / "fixtures"

DIGEST = "ab" * 32

BELOW = Row("gain_difference", "ac.gain_diff_db", max=1.0, unit="dB")
ABOVE = Row("gain_rfout1", "ac.gain_rfout1_db", min=-9.0, unit="dB")
WINDOW = Row("phase_difference", "ac.phase_diff_deg", min=170.0, max=190.0, unit="deg")
OPEN = Row("dynamic_range", "noise.dr_db", unit="dB", stretch=True)
ABOVE_MC = Row("gain_rfout1_mc_cold", "ac.gain_rfout1_db", min=-9.0, unit="dB", samples=3)

LIMITS = """
kind = "analog"
kit = "ihp-sg13g2"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
[[spec]]
name = "gain_difference"
figure = "ac.gain_diff_db"
max = 1.0
unit = "dB"
[[spec]]
name = "gain_rfout1"
figure = "ac.gain_rfout1_db"
min = -9.0
unit = "dB"
[[spec]]
name = "gain_difference_mc"
figure = "ac.gain_diff_db"
max = 0.3
samples = 40
stretch = true
[[spec]]
name = "input_p1db"
figure = "p1db.ip1db_dbm"
min = -15.0
"""

CONFIG = """
include = "signoff/limits.toml"
[[bench]]
name = "ac"
deck = "benches/ac.sp"
[[bench]]
name = "p1db"
deck = "benches/p1db.sp"
[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"
[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 85
res = "bcs"
cap = "bcs"
"""

FIGURES = {
    "ss_cold": {"gain_diff_db": 0.9, "gain_rfout1_db": -8.2},
    "ff_hot": {"gain_diff_db": 1.2, "gain_rfout1_db": -6.9},
}


SAMPLED_ROW = """
[[spec]]
name = "gain_rfout1_mc_cold"
figure = "ac.gain_rfout1_db"
min = -9.0
unit = "dB"
samples = 3
corners = ["ss_cold"]
"""

SAMPLED = {"ss_cold": "row,where,value,unit,netlist\n"
                      "gain_rfout1,ss_cold,-8.2,dB,extracted\n"
                      "gain_rfout1_mc_cold,ss_cold sample 1,-8.9,dB,extracted\n"
                      "gain_rfout1_mc_cold,ss_cold sample 2,-9.05,dB,extracted\n"
                      "gain_rfout1_mc_cold,ss_cold sample 3,-8.7,dB,extracted\n"}


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "crossings.toml").write_text(CONFIG)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def log_text(figures):
    return "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" + "".join(
        f"{name} = {value:.10e}\n" for name, value in figures.items())


def fake_tools(monkeypatch, figures=FIGURES, answers=None):
    """Stand-ins for git, make and signoff sim; answers maps (bench, corner) to (exit, printed, log)."""

    def run(command, **_):
        if command[0] == "git":
            text = "abc1234\n" if "rev-parse" in command else ""
            return subprocess.CompletedProcess(command, 0, text, "")
        if command[0] == "make":
            return subprocess.CompletedProcess(command, 0, f"cscd-sizing: designs/cscd.yaml sha256 {DIGEST}\n", "")
        bench, corner, out = command[3], command[5], command[-1]
        found = figures[corner]
        printed = f"{bench} {corner}: " + ", ".join(f"{name}={value:.5g}" for name, value in found.items()) + "\n"
        code, printed, log = (answers or {}).get((bench, corner), (0, printed, log_text(found)))
        folder = Path(out) / "spec" / bench / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.log").write_text(log)
        count = int(command[command.index("--samples") + 1])
        if count:
            (Path(out) / "spec" / "values.csv").write_text(SAMPLED.get(corner, ""))
        return subprocess.CompletedProcess(command, code, printed, "")

    monkeypatch.setattr(crossings.subprocess, "run", run)


@pytest.mark.parametrize("row, inside, outside", [
    (BELOW, 0.9999, 1.0001),
    (ABOVE, -8.9999, -9.0001),
    (WINDOW, 170.001, 169.999),
    (WINDOW, 189.999, 190.001),
])
def test_judge_either_side_of_limit(row, inside, outside):
    print(f"{row.name} at {inside} and {outside}")
    assert crossings.judge(row, inside) is True
    assert crossings.judge(row, outside) is False


def test_limit_itself_is_met():
    assert crossings.judge(BELOW, 1.0) is True
    assert crossings.judge(ABOVE, -9.0) is True


def test_row_without_limit_is_measured():
    assert crossings.judge(OPEN, -1e9) is None
    assert crossings.worst(OPEN, {"ss_cold": 60.0, "ff_hot": 70.0}) is None


@pytest.mark.parametrize("row, low, high, worse", [
    (BELOW, 0.5, 0.9, "high"),
    (ABOVE, -8.5, -7.0, "low"),
    (WINDOW, 173.5, 185.1, "low"),
    (WINDOW, 176.0, 185.1, "high"),
])
def test_worst_crossing_in_both_orders(row, low, high, worse):
    print(f"worst crossing of {row.name} between {low} and {high}")
    expected = {"low": low, "high": high}[worse]
    for order in ((low, high), (high, low)):
        by_crossing = dict(zip(("ss_cold", "ff_hot"), order))
        assert by_crossing[crossings.worst(row, by_crossing)] == expected


def test_sim_output_met_and_missed_rows_accepted():
    crossings.check_exit(0, (CASES / "crossings_ac_met.txt").read_text(), "ac", "ff_hot")
    crossings.check_exit(1, (CASES / "crossings_noise_missed.txt").read_text(), "noise", "ss_hot_bcs")


def test_row_missed_on_the_schematic_is_a_result():
    print("signoff sim output of the differential balun's schematic, one row missed at ff_hot_low")
    printed = (FIXTURES / "crossings_ac_missed_schematic.txt").read_text()
    crossings.check_exit(1, printed, "ac", "ff_hot_low")
    with pytest.raises(crossings.CrossingError, match="exited 1"):
        crossings.check_exit(1, printed.replace("missed on the schematic", "measured on the schematic"), "ac",
                             "ff_hot_low")


@pytest.mark.parametrize("case, code, bench, corner, words", [
    ("crossings_ac_fault.txt", 1, "ac", "ff_hot", "ngspice: vector rfout3"),
    ("crossings_ac_nan.txt", 1, "ac", "ff_hot", "gain_diff_db=none"),
    ("crossings_zin_unregistered.txt", 2, "zin", "ss_cold", "there is no bench zin"),
    ("crossings_ac_met.txt", 1, "ac", "ff_hot", "exited 1"),
    ("crossings_ac_met.txt", 0, "ac", "ss_cold", "exited 0"),
])
def test_sim_output_failures(case, code, bench, corner, words):
    print(f"{case} with exit {code}")
    with pytest.raises(crossings.CrossingError, match=words):
        crossings.check_exit(code, (CASES / case).read_text(), bench, corner)


def test_run_log_read_at_full_precision(project, monkeypatch):
    log = (CASES / "crossings_ac_log.txt").read_text()
    printed = (CASES / "crossings_ac_met.txt").read_text()
    fake_tools(monkeypatch, answers={("ac", "ff_hot"): (0, printed, log)})
    figures = crossings.simulate("signoff/crossings.toml", "ac", "ff_hot", runs="build/crossings")
    assert figures["gain_diff_db"] == 0.87311075192
    assert figures["phase_diff_deg"] == 179.75294054


@pytest.mark.parametrize("log, words", [
    ((CASES / "crossings_ac_nan_log.txt").read_text(), "not a number"),
    ("gain_diff_db = 0.5\nError: no such vector v(rfout3)\n", "no such vector"),
])
def test_garbled_log_fails(project, monkeypatch, log, words):
    printed = (CASES / "crossings_ac_met.txt").read_text()
    fake_tools(monkeypatch, answers={("ac", "ff_hot"): (0, printed, log)})
    with pytest.raises(crossings.CrossingError, match=words):
        crossings.simulate("signoff/crossings.toml", "ac", "ff_hot", runs="build/crossings")


def test_time_out_fails(project, monkeypatch):
    def slow(command, **settings):
        raise subprocess.TimeoutExpired(command, settings["timeout"])

    monkeypatch.setattr(crossings.subprocess, "run", slow)
    with pytest.raises(crossings.CrossingError, match="timed out after 5 s"):
        crossings.simulate("signoff/crossings.toml", "ac", "ff_hot", timeout=5)


def test_plan_reads_included_rows(project):
    work = crossings.plan(benches=("ac",))
    assert [crossing.name for crossing in work.crossings] == ["ss_cold", "ff_hot"]
    assert [row.name for row in work.rows] == ["gain_difference", "gain_rfout1"]
    assert [row.name for row in work.mismatch] == ["gain_difference_mc"]
    assert [row.name for row in work.elsewhere] == ["input_p1db"]


def test_unregistered_bench_fails(project):
    config = project / "signoff" / "crossings.toml"
    config.write_text(config.read_text() + "".join(
        f'[[bench]]\nname = "{name}"\ndeck = "benches/{name}.sp"\n' for name in ("op", "noise")))
    with pytest.raises(crossings.CrossingError, match="need the benches zin and line, which neither"):
        crossings.plan()


def test_missing_figure_fails(project):
    work = crossings.plan(benches=("ac",))
    figures = {("ss_cold", "ac"): FIGURES["ss_cold"], ("ff_hot", "ac"): {"gain_rfout1_db": -6.9}}
    with pytest.raises(crossings.CrossingError, match="no figure gain_diff_db, which row gain_difference needs"):
        crossings.values(work, figures)


def test_table_written(project, monkeypatch):
    print("whole run on stand-in tools")
    fake_tools(monkeypatch)
    crossings.run(output="doc/crossings.md", benches=("ac",))
    text = (project / "doc" / "crossings.md").read_text()
    assert text.startswith("<!-- Generated by `diabalun-sizer crossings`")
    assert "The specification holds the balun at tt. " in text
    assert "| Row | Limit | ss_cold | ff_hot | Worst | Status |" in text
    assert "| gain_difference (dB) | at most 1 | 0.9 met | 1.2 missed | 1.2 at ff_hot | missed at ff_hot |" in text
    assert "| gain_rfout1 (dB) | at least -9 | -8.2 met | -6.9 met | -8.2 at ss_cold | met |" in text
    assert f"commit abc1234 with a clean tree, on the layout of the sizing designs/cscd.yaml (sha256 {DIGEST})" in text


def test_failed_run_leaves_page_alone(project, monkeypatch):
    print("a failed run writes no page")
    fault = (CASES / "crossings_ac_fault.txt").read_text()
    fake_tools(monkeypatch, answers={("ac", "ff_hot"): (1, fault, "")})
    page = project / "doc" / "crossings.md"
    page.parent.mkdir()
    page.write_text("earlier page\n")
    with pytest.raises(crossings.CrossingError, match="ac at ff_hot: ngspice"):
        crossings.run(output=page, benches=("ac",))
    assert page.read_text() == "earlier page\n"
    assert not list(page.parent.glob("*.partial"))


def test_at_most_three_runs_at_once(project, monkeypatch):
    print("eight runs on stand-in tools, counting those at once")
    fake_tools(monkeypatch, figures={f"c{index}": FIGURES["ss_cold"] for index in range(8)})
    stand_in = crossings.subprocess.run
    running, most, lock = [0], [0], threading.Lock()

    def counted(command, **settings):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        return stand_in(command, **settings)

    monkeypatch.setattr(crossings.subprocess, "run", counted)
    corners = [Corner(f"c{index}", "tt", 1.2, 27) for index in range(8)]
    work = crossings.Plan(["tt"], corners, [BELOW], ("ac",), [], [])
    figures = crossings.run_all("signoff/crossings.toml", work)
    assert len(figures) == 8
    assert most[0] == crossings.PARALLEL == 3


# mismatch rows at the crossings

def sampled_project(project):
    config = project / "signoff" / "crossings.toml"
    config.write_text(config.read_text() + SAMPLED_ROW)
    return project


def test_plan_runs_sampled_rows_at_their_crossings(project):
    sampled_project(project)
    work = crossings.plan(benches=("ac",))
    assert [(item.row.name, item.crossings) for item in work.sampled] == [("gain_rfout1_mc_cold", ["ss_cold"])]
    assert [row.name for row in work.mismatch] == ["gain_difference_mc"]
    assert crossings.sample_jobs(work) == {("ss_cold", "ac", 3): [work.sampled[0].row]}


def test_sample_values_read_every_sample():
    found = crossings.sample_values(SAMPLED["ss_cold"], [ABOVE_MC], "ss_cold", 3)
    assert found == {"gain_rfout1_mc_cold": [-8.9, -9.05, -8.7]}


@pytest.mark.parametrize("text, count, words", [
    (SAMPLED["ss_cold"], 4, "has 3 samples at ss_cold, not 4"),
    (SAMPLED["ss_cold"].replace("-9.05", "nan?"), 3, "is not a number: nan?"),
    ("", 3, "no row, where and value columns"),
    ("name,value\nx,1\n", 3, "no row, where and value columns"),
])
def test_garbled_or_short_samples_fail(text, count, words):
    with pytest.raises(crossings.CrossingError, match=words.replace("?", "\\?")):
        crossings.sample_values(text, [ABOVE_MC], "ss_cold", count)


def test_sampled_row_judged_on_the_page(project, monkeypatch):
    print("whole run with a sampled row on stand-in tools")
    sampled_project(project)
    fake_tools(monkeypatch)
    crossings.run(output="doc/crossings.md", benches=("ac",))
    text = (project / "doc" / "crossings.md").read_text()
    assert "## Mismatch at the crossings" in text
    assert "| gain_rfout1_mc_cold (dB) | at least -9 | ss_cold | 3 | -9.05 | -8.883 | -8.7 | missed by 1 of 3 |" in text
    assert "the other mismatch rows (gain_difference_mc) are not run at the crossings" in text


def test_sampled_row_with_every_sample_inside_is_met(project, monkeypatch):
    sampled_project(project)
    monkeypatch.setitem(SAMPLED, "ss_cold", SAMPLED["ss_cold"].replace("-9.05", "-8.95"))
    fake_tools(monkeypatch)
    crossings.run(output="doc/crossings.md", benches=("ac",))
    assert "| ss_cold | 3 | -8.95 | -8.85 | -8.7 | met |" in (project / "doc" / "crossings.md").read_text()


# a block without layout

SCHEMATIC_LIBRARY = '\n[library]\ncells = ["diffpair"]\nlayout = ""\n'


def test_block_without_layout_is_run_on_its_schematic(project, monkeypatch):
    print("whole run of a layout-less block on stand-in tools, with its sizing named")
    config = project / "signoff" / "crossings.toml"
    config.write_text(config.read_text() + SCHEMATIC_LIBRARY)
    sizing = project / "diffpair.yaml"
    sizing.write_text("cell: diffpair\n")
    fake_tools(monkeypatch)
    crossings.run(output="doc/crossings.md", benches=("ac",), sizing="diffpair.yaml")
    text = (project / "doc" / "crossings.md").read_text()
    assert text.splitlines()[1] == "# Differential balun at the crossings"
    assert "simulated by sign-off on the schematic, in one nominal run" in text
    digest = crossings.hashlib.sha256(sizing.read_bytes()).hexdigest()
    assert f"on the schematic of the sizing diffpair.yaml (sha256 {digest})" in text
    assert "The target builds the schematic and the load (`make netlist load`)" in text


def test_laid_out_block_names_its_extraction(project):
    config = project / "signoff" / "crossings.toml"
    config.write_text(config.read_text() + '\n[library]\ncells = ["cscd"]\nlayout = "build/gds/{cell}.gds"\n')
    about = crossings.subject()
    assert about.title == "CS/CD balun" and about.laid_out and about.netlist == "the extracted netlist"


def test_missing_sizing_file_fails(project, monkeypatch):
    fake_tools(monkeypatch)
    with pytest.raises(crossings.CrossingError, match="absent.yaml: sizing file is missing"):
        crossings.run(output="doc/crossings.md", benches=("ac",), sizing="absent.yaml")
    assert not (project / "doc" / "crossings.md").exists()
