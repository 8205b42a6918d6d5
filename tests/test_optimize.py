"""Optimiser stage of the sizer."""

import re
import subprocess
import threading
import types

import pytest
import yaml

from diabalun_sizer import benches, search, spice
from diabalun_sizer.cscd import space
from diabalun_sizer.cscd import study as bias_study

# a setting that names only the block, for evaluators that run no bench
STAND_IN = types.SimpleNamespace(block=space.BLOCK)

ROOT = search.ROOT
COMMITTED = ROOT / "designs" / "cscd.yaml"
SPACE = space.Space(finger_widths=(2.0, 4.0, 6.0, 10.0))
LOCKED = ["tt", "ss_hot", "ff_cold"]


def flat_bias(current):
    return 10.0


def good_figures(**changes):
    values = {"idd_ma": 1.6, "gain_rfout1_db": -8.0, "gain_rfout2_db": -8.05, "phase_rfout1_deg": -10.0,
              "phase_rfout2_deg": 170.0, "nf_rfout1_db": 6.0, "nf_rfout2_db": 8.0, "im1_change_pct": 1.0}
    values.update(changes)
    return search.derive(values)


def figures_at(conditions, **changes):
    return {name: good_figures(**changes) for name in conditions}


# margins and the least of them

def margin(row, value, slack, allowance=0.0, mismatch=0.0):
    return search.Margin(row, "tt", value, 0.0, "max", slack, 0.5, allowance, mismatch)


def test_least_picks_the_smallest_in_both_orders():
    small, large = margin("nf_worse_output", 9.8, 0.2), margin("gain_rfout1", -8.0, 1.0)
    assert search.least([small, large]) is small
    assert search.least([large, small]) is small


def test_least_of_nothing_fails():
    with pytest.raises(search.OptimiseError, match="no margins"):
        search.least([])


def test_margin_counts_scale_steps_after_its_allowances():
    assert margin("nf_worse_output", 9.0, 1.0).margin == pytest.approx(2.0)
    assert margin("nf_worse_output", 9.0, 1.0, allowance=0.2, mismatch=0.3).margin == pytest.approx(1.0)
    assert margin("nf_worse_output", 9.5, 0.5, mismatch=0.5).margin == pytest.approx(0.0)
    assert margin("nf_worse_output", 9.51, 0.49, mismatch=0.5).margin < 0


def test_margin_of_a_made_up_candidate_by_hand():
    """RFOUT1 at -8.6 dB at ss_cold, spread 0.05 dB, sigma 0.1 dB: (0.4 - 0.05 - 0.3) / 0.5 = 0.1 steps."""
    rows = [row for row in search.spec_rows() if row.name == "gain_rfout1"]
    figures = figures_at(LOCKED, gain_rfout1_db=-8.0)
    figures["ss_cold"] = good_figures(gain_rfout1_db=-8.6)
    sigmas = {"gain_rfout1": search.Sigma("gain_rfout1", "ss_cold", 0.1, "ss_cold", 40)}
    found = search.margins(figures, rows, {"gain_rfout1": 0.05}, sigmas)
    worst = search.least(found)
    assert worst.condition == "ss_cold" and worst.margin == pytest.approx(0.1)
    assert search.least(search.margins(figures, rows)).margin == pytest.approx(0.8)


def test_rows_come_from_the_locked_limits():
    rows = {row.name: row for row in search.spec_rows()}
    assert set(rows) == {"gain_difference", "phase_difference", "gain_rfout1", "gain_rfout2", "nf_worse_output",
                         "supply_current"}
    assert rows["supply_current"].scale == 0.1 and rows["phase_difference"].scale == 3.0


def test_noise_figure_just_past_its_row():
    rows = [row for row in search.spec_rows() if row.name == "nf_worse_output"]
    inside = search.margins(figures_at(LOCKED, nf_rfout2_db=9.99), rows)
    outside = search.margins(figures_at(LOCKED, nf_rfout2_db=10.01), rows)
    assert search.least(inside).margin > 0 > search.least(outside).margin


def test_noise_figure_just_past_its_mismatch_allowance():
    rows = [row for row in search.spec_rows() if row.name == "nf_worse_output"]
    sigmas = {"nf_worse_output": search.Sigma("nf_worse_output", "ss_hot", 0.02, "ss_hot", 40)}
    inside = search.margins(figures_at(LOCKED, nf_rfout2_db=9.93), rows, sigmas=sigmas)
    outside = search.margins(figures_at(LOCKED, nf_rfout2_db=9.95), rows, sigmas=sigmas)
    assert search.least(inside).margin > 0 > search.least(outside).margin


def test_phase_difference_has_both_bounds():
    rows = [row for row in search.spec_rows() if row.name == "phase_difference"]
    low = search.least(search.margins(figures_at(LOCKED, phase_rfout2_deg=-177.0 + 360), rows))
    high = search.least(search.margins(figures_at(LOCKED, phase_rfout2_deg=159.0), rows))
    assert low.sense == "min" and low.margin < 0
    assert high.sense == "max" and high.margin < 0


def test_worst_condition_is_found_in_either_order():
    rows = [row for row in search.spec_rows() if row.name == "gain_rfout1"]
    for order in (LOCKED, LOCKED[::-1]):
        figures = {name: good_figures(gain_rfout1_db=-8.9 if name == "ss_hot" else -8.0) for name in order}
        assert search.least(search.margins(figures, rows)).condition == "ss_hot"


def test_missing_figure_stops_the_count():
    rows = search.spec_rows()
    figures = figures_at(LOCKED)
    del figures["ss_hot"]["nf_worst_db"]
    with pytest.raises(search.OptimiseError, match="no nf_worst_db at ss_hot"):
        search.margins(figures, rows)


# hard constraints

def test_gain_difference_at_tt_just_past_the_constraint():
    assert search.violations(figures_at(LOCKED, gain_rfout2_db=-8.149), 2.5) == []
    broken = search.violations(figures_at(LOCKED, gain_rfout2_db=-8.151), 2.5)
    assert len(broken) == 1 and "gain difference 0.151 dB at tt" in broken[0][0]


def test_supply_current_just_past_the_limit_at_a_crossing():
    figures = figures_at(LOCKED + ["ff_hot"])
    figures["ff_hot"]["idd_ma"] = 2.501
    broken = search.violations(figures, 2.5)
    assert len(broken) == 1 and "ff_hot" in broken[0][0]
    figures["ff_hot"]["idd_ma"] = 2.499
    assert search.violations(figures, 2.5) == []


def test_supply_current_just_past_its_allowance():
    figures = figures_at(LOCKED + ["ff_hot"])
    figures["ff_hot"]["idd_ma"] = 2.389
    assert search.violations(figures, 2.5, supply_allowance_ma=0.11) == []
    figures["ff_hot"]["idd_ma"] = 2.391
    broken = search.violations(figures, 2.5, supply_allowance_ma=0.11)
    assert len(broken) == 1 and "0.110 mA of allowance at ff_hot" in broken[0][0]


def test_constraint_without_its_figure_fails():
    figures = figures_at(LOCKED)
    del figures["ff_cold"]["idd_ma"]
    with pytest.raises(search.OptimiseError, match="no supply current at ff_cold"):
        search.violations(figures, 2.5)


def test_ideal_phase_window_wraps():
    assert search.phase_violations({"tt": good_figures(phase_rfout1_deg=29.9, phase_rfout2_deg=-150.1)}) == []
    broken = search.phase_violations({"tt": good_figures(phase_rfout1_deg=-30.1, phase_rfout2_deg=-149.9)})
    assert [text.split()[0] for text, _ in broken] == ["RFOUT1", "RFOUT2"]


def result_with(number, score_margin, broken=()):
    result = search.Result(number=number, knobs={}, sizing={"number": number})
    result.margins = [search.Margin("gain_rfout1", "tt", 0.0, 0.0, "min", 0.5 * score_margin, 0.5)]
    result.broken = list(broken)
    return result


def test_broken_candidate_is_never_feasible():
    broken = result_with(1, 3.0, [("supply current 2.6 mA at ff_hot (at most 2.5)", 1.0)])
    kept = result_with(2, -2.0)
    assert not broken.feasible and kept.feasible
    assert broken.score < kept.score
    assert search.ranked([broken, kept]) == [kept]
    assert search.best_first([broken, kept]) == [kept, broken]
    assert search.first_feasible([broken, kept]) == 2


def test_best_first_in_both_orders():
    low, high = result_with(1, -1.0), result_with(2, 0.5)
    assert search.best_first([low, high]) == [high, low]
    assert search.best_first([high, low]) == [high, low]


# shifts

def test_shifts_move_base_figures_and_rows_follow():
    schematic = {"tt": good_figures(), "ff_hot": {"idd_ma": 2.0}}
    extracted = {"tt": good_figures(gain_rfout1_db=-8.3, phase_rfout2_deg=165.0, nf_rfout2_db=8.4),
                 "ff_hot": {"idd_ma": 1.99}}
    shifts = search.measure_shifts(schematic, extracted)
    assert shifts["tt"]["gain_rfout1_db"] == pytest.approx(-0.3)
    assert shifts["ff_hot"] == {"idd_ma": pytest.approx(-0.01)}
    corrected = search.correct({"tt": good_figures(gain_rfout2_db=-8.2)}, shifts)["tt"]
    assert corrected["gain_diff_db"] == pytest.approx(abs(-8.3 - -8.2))
    assert corrected["phase_diff_deg"] == pytest.approx((-10.0 - 165.0) % 360)
    assert corrected["nf_worst_db"] == pytest.approx(8.4)


# search space

def test_knobs_give_the_committed_sizing_back():
    committed = yaml.safe_load(COMMITTED.read_text())
    knobs = space.knobs_of(committed, SPACE, 1.61)
    applied = space.apply(committed, knobs, lambda current: committed["bias"]["loop"]["resistor"]["length_um"])
    expected = dict(committed)
    expected.pop("cd")
    assert applied == space.ordered(expected)


def test_fingers_stay_a_multiple_of_the_source_segments():
    committed = yaml.safe_load(COMMITTED.read_text())
    knobs = space.knobs_of(committed, SPACE, 1.61)
    for segments in SPACE.r1_segments:
        knobs.update(r1_segments=segments, fingers=13)
        sizing = space.apply(committed, knobs, flat_bias)
        assert sizing["m1"]["fingers"] % segments == 0


# search with a stand-in evaluator

class Counting:
    def __init__(self, fail=(), broken=()):
        self.calls = []
        self.fail = set(fail)
        self.broken = set(broken)
        self.lock = threading.Lock()

    def __call__(self, number, knobs, sizing, setting, folder):
        with self.lock:
            self.calls.append(number)
        result = search.Result(number=number, knobs=knobs, sizing=sizing)
        if number in self.fail:
            result.failed = f"run.log: ngspice exited 1 in candidate {number}"
            return result
        result.margins = [search.Margin("gain_rfout1", "tt", 0.0, 0.0, "min", knobs["m1_current_ma"], 0.5)]
        if number in self.broken:
            result.broken = [("supply current 2.6 mA at ff_hot (at most 2.5)", 1.0)]
        return result


@pytest.fixture
def base():
    return yaml.safe_load(COMMITTED.read_text())


@pytest.mark.parametrize("budget, workers", [(1, 2), (7, 2), (7, 3), (10, 1)])
def test_budget_of_n_evaluates_exactly_n(base, tmp_path, budget, workers):
    evaluator = Counting()
    results = search.search(base, SPACE, budget, 1, STAND_IN, tmp_path, flat_bias, workers=workers,
                              evaluator=evaluator, log=lambda text: None)
    assert len(results) == budget and sorted(evaluator.calls) == list(range(1, budget + 1))
    assert [result.number for result in results] == list(range(1, budget + 1))


def test_zero_budget_fails(base, tmp_path):
    with pytest.raises(search.OptimiseError, match="at least one candidate"):
        search.search(base, SPACE, 0, 1, STAND_IN, tmp_path, flat_bias, evaluator=Counting())


def test_failed_run_is_counted_and_reported(base, tmp_path):
    evaluator = Counting(fail={3})
    lines = []
    results = search.search(base, SPACE, 5, 1, STAND_IN, tmp_path, flat_bias, workers=2, evaluator=evaluator,
                              log=lines.append)
    failed = results[2]
    assert len(results) == 5 and failed.failed and failed.score is None and not failed.feasible
    assert any(line.startswith("tpe 3/5: failed (run.log: ngspice exited 1") for line in lines)
    assert failed not in search.best_first(results)
    table = search.candidates_csv(results).splitlines()
    assert table[3].startswith("3,tpe,failed,,") and "ngspice exited 1" in table[3]


def test_same_seed_repeats_the_search(base, tmp_path):
    first = search.search(base, SPACE, 6, 5, STAND_IN, tmp_path / "a", flat_bias, evaluator=Counting(),
                            log=lambda text: None)
    second = search.search(base, SPACE, 6, 5, STAND_IN, tmp_path / "b", flat_bias, evaluator=Counting(),
                             log=lambda text: None)
    assert [result.knobs for result in first] == [result.knobs for result in second]


def test_batch_size_and_not_the_workers_sets_the_search(base, tmp_path):
    runs = [search.search(base, SPACE, 40, 1, STAND_IN, tmp_path / str(workers), flat_bias, workers=workers,
                            evaluator=Plateau(), log=lambda text: None, batch=8) for workers in (1, 3, 8)]
    assert [result.knobs for result in runs[0]] == [result.knobs for result in runs[1]]
    assert [result.knobs for result in runs[0]] == [result.knobs for result in runs[2]]


def test_start_is_the_first_candidate(base, tmp_path):
    start = {"sizing": base, "current_ma": 1.61}
    results = search.search(base, SPACE, 2, 1, STAND_IN, tmp_path, flat_bias, evaluator=Counting(), start=start,
                              log=lambda text: None)
    assert results[0].knobs == space.knobs_of(base, SPACE, 1.61)


def test_further_starts_follow_the_first(base, tmp_path):
    start = {"sizing": base, "current_ma": 1.61}
    other = {"sizing": base, "current_ma": 1.2}
    results = search.search(base, SPACE, 3, 1, STAND_IN, tmp_path, flat_bias, evaluator=Counting(), start=start,
                              also=[other], log=lambda text: None, batch=1)
    assert results[0].knobs == space.knobs_of(base, SPACE, 1.61)
    assert results[1].knobs == space.knobs_of(base, SPACE, 1.2)


def test_random_and_unknown_samplers(base, tmp_path):
    results = search.search(base, SPACE, 3, 1, STAND_IN, tmp_path, flat_bias, sampler="random", evaluator=Counting(),
                              log=lambda text: None)
    assert len(results) == 3
    with pytest.raises(search.OptimiseError, match="unknown sampler"):
        search.search(base, SPACE, 3, 1, STAND_IN, tmp_path, flat_bias, sampler="grid", evaluator=Counting())


# the real evaluator, with ngspice stood in for

def test_ngspice_failure_fails_the_candidate(base, tmp_path, monkeypatch):
    def broken_run(*args, **kwargs):
        raise spice.SimulationError("run.sp: ngspice exited 1; see run.log")

    monkeypatch.setattr(benches, "run", broken_run)
    setting = search.setting({}, block=space.BLOCK)
    knobs = space.knobs_of(base, SPACE, 1.61)
    result = search.evaluate(1, knobs, space.apply(base, knobs, flat_bias), setting, tmp_path)
    assert result.failed == "run.sp: ngspice exited 1; see run.log" and result.score is None


def test_garbled_sizing_fails_the_candidate(base, tmp_path, monkeypatch):
    monkeypatch.setattr(benches, "run", lambda *args, **kwargs: good_figures())
    setting = search.setting({}, block=space.BLOCK)
    knobs = space.knobs_of(base, SPACE, 1.61)
    sizing = space.apply(base, knobs, flat_bias)
    sizing["m1"]["fingers"] = 13.5
    result = search.evaluate(1, knobs, sizing, setting, tmp_path)
    assert "whole number" in result.failed and not result.feasible


def test_trim_balances_the_gains(base, tmp_path, monkeypatch):
    # a stand-in whose RFOUT2 gain falls by 1 dB per pF of drain capacitance
    def run(kind, cells, corner, folder, seed=1, mismatch=False, **settings):
        side = float(re.search(r"XCD drain VSS cap_cmim w=([\d.]+)u", cells).group(1)) if "XCD " in cells else 0.0
        return good_figures(gain_rfout2_db=-7.5 - side * side * 1.5e-3)

    monkeypatch.setattr(benches, "run", run)
    setting = search.setting({}, block=space.BLOCK)
    trimmed = space.trim(space.apply(base, space.knobs_of(base, SPACE, 1.61), flat_bias), setting, tmp_path)
    side = trimmed["cd"]["width_um"]
    assert abs(-7.5 - side * side * 1.5e-3 - -8.0) < 0.05
    assert list(trimmed).index("cd") == list(trimmed).index("cs") + 1


def test_no_trim_when_drain_is_already_lower(base, tmp_path, monkeypatch):
    monkeypatch.setattr(benches, "run", lambda *args, **kwargs: good_figures(gain_rfout2_db=-8.5))
    trimmed = space.trim(space.apply(base, space.knobs_of(base, SPACE, 1.61), flat_bias),
                            search.setting({}, block=space.BLOCK), tmp_path)
    assert "cd" not in trimmed


# a second simulation of the extracted figures

SIM_CONFIG = """include = "signoff/cscd.limits.toml"

[library]
cells = ["cscd"]
layout = "{folder}/gds/{{cell}}.gds"
schematic = "{folder}/cells/{{cell}}.spice"

[[cell]]
name = "cscd"
ports = "RFIN RFOUT1 RFOUT2 VDD VSS"
parasitics = "rc"

[[bench]]
name = "ac"
deck = "benches/ac.sp"
"""


def corner_entry(name):
    """A crossing of signoff/crossings.toml as a [[corner]] entry of another configuration."""
    corner = bias_study.condition(name)
    return (f'\n[[corner]]\nname = "{corner.name}"\nprocess = "{corner.process}"\nvdd = {corner.vdd}\n'
            f'temp = {corner.temp}\nres = "{corner.res}"\ncap = "{corner.cap}"\n')


@pytest.fixture(scope="module")
def committed_layout(tmp_path_factory):
    print("optimize: laying out and extracting the committed sizing")
    folder = tmp_path_factory.mktemp("committed") / "layout"
    extracted, area = space.lay_out(COMMITTED, folder)
    config = folder.parent / "sim.toml"
    config.write_text(SIM_CONFIG.format(folder=folder.resolve()) + corner_entry("ss_cold"))
    return config, extracted, area


def signoff_sim(config, corner, samples, out):
    printed = subprocess.run(["signoff", "sim", str(config), "ac", "--corner", corner, "--samples", str(samples),
                              "-j", "2", "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    return printed.stdout + printed.stderr


def test_extracted_gain_agrees_with_signoff_sim(committed_layout, tmp_path):
    """The optimiser's own extraction and ac run against signoff sim on the same layout at tt."""
    config, extracted, area = committed_layout
    corner = bias_study.condition("tt")
    own = benches.run("ac", extracted, corner, tmp_path / "ac")
    printed = signoff_sim(config, "tt", 0, tmp_path / "signoff")
    line = next((line for line in printed.splitlines() if line.startswith("ac tt: ")), None)
    assert line is not None, printed
    theirs = dict(item.split("=") for item in line[len("ac tt: "):].split(", "))
    print(f"optimize: own {own['gain_rfout1_db']:.3f} / {own['gain_rfout2_db']:.3f} dB, signoff sim "
          f"{theirs['gain_rfout1_db']} / {theirs['gain_rfout2_db']} dB, area {area:.0f} um2")
    for name in ("gain_rfout1_db", "gain_rfout2_db"):
        assert own[name] == pytest.approx(float(theirs[name]), abs=0.02)
    assert own["phase_diff_deg"] == pytest.approx(float(theirs["phase_diff_deg"]), abs=0.2)


def test_mismatch_sigma_agrees_with_signoff_sim(committed_layout, tmp_path):
    """The sigma that the sizer charges, against the spread that signoff sim prints for the same samples."""
    config, extracted, _ = committed_layout
    samples = 8
    setting = search.setting({}, block=space.BLOCK)
    setting.rows = [row for row in setting.rows if row.name == "gain_rfout1"]
    names = [corner.name for corner in setting.conditions]
    figures = {name: good_figures(gain_rfout1_db=-8.9 if name == "ss_cold" else -8.0) for name in names}
    reference = search.Final(name="reference", sizing_path=str(COMMITTED), netlist=extracted, extracted=figures)
    own = search.measure_sigmas(reference, setting, tmp_path / "own", 2, samples, log=print)["gain_rfout1"]
    printed = signoff_sim(config, "ss_cold", samples, tmp_path / "signoff")
    match = re.search(r"^ac ss_cold mismatch: .*?gain_rfout1_db=([-\d.]+)\.\.([-\d.]+)\(sigma ([\d.]+)\)",
                      printed, re.M)
    assert match, printed
    print(f"optimize: own sigma {own.sigma:.4f} dB at {own.condition}, signoff sim {match.group(3)} dB "
          f"over {samples} samples")
    assert own.condition == "ss_cold" and own.samples == samples
    assert own.sigma == pytest.approx(float(match.group(3)), rel=0.05)


# finals and the report

def test_final_whose_layout_fails_is_reported(base, tmp_path, monkeypatch):
    def refused(sizing_path, folder):
        raise search.OptimiseError("DRC of sizing.yaml did not pass; see signoff")

    monkeypatch.setattr(space, "lay_out", refused)
    setting = search.setting({}, block=space.BLOCK)
    final = search.characterise("final 1", COMMITTED, setting, tmp_path, log=lambda text: None)
    assert final.failed.startswith("DRC of sizing.yaml") and final.score is None
    assert search.best_first([final]) == []

    reference = search.Final(name="reference", sizing_path=str(COMMITTED), area_um2=18979.0,
                               extracted=figures_at(LOCKED), schematic=figures_at(LOCKED))
    reference.margins = search.margins(reference.extracted, setting.rows)
    results = [result_with(1, 0.2)]
    results[0].knobs = {"fingers": 16}
    outcome = search.Outcome(budget=1, seed=1, sampler="tpe", workers=2, batch=8, reference_path=str(COMMITTED),
                               results=results, reference=reference, finals=[final], chosen={},
                               chosen_name="candidate 1 (schematic only, no final ran)", p1db=False, samples=0,
                               block=space.BLOCK)
    text = "\n".join(search.report_lines(outcome))
    assert "| final 1 |  | | failed: DRC of sizing.yaml did not pass" in text
    assert "| evaluated | 1 |" in text and "| first feasible | 1 |" in text


def test_report_of_a_block_without_layout_names_no_shifts(base):
    from diabalun_sizer.diffpair import space as diffpair_space

    setting = search.setting({}, block=diffpair_space.BLOCK)
    reference = search.Final(name="reference", sizing_path=str(COMMITTED), extracted=figures_at(LOCKED),
                             schematic=figures_at(LOCKED), laid_out=False)
    reference.margins = search.margins(reference.extracted, setting.rows)
    results = [result_with(1, 0.2)]
    results[0].knobs = {"pair_fingers": 16}
    outcome = search.Outcome(budget=1, seed=1, sampler="tpe", workers=2, batch=8, reference_path=str(COMMITTED),
                             results=results, reference=reference, finals=[], chosen={},
                             chosen_name="candidate 1 (schematic only, no final ran)", p1db=False, samples=0,
                             block=diffpair_space.BLOCK)
    text = "\n".join(search.report_lines(outcome))
    assert "No spread is charged, because the block has no layout." in text
    assert "no schematic-to-extracted shift is added" in text and "### Shifts" not in text
    assert "on the schematic, because the block has no layout" in text


def test_mismatch_statistics():
    stats = search.sample_stats([0.1, 0.3, 0.2])
    assert stats["greatest"] == pytest.approx(0.3) and stats["sigma"] == pytest.approx(0.1)
    assert stats["least"] == pytest.approx(0.1)
    assert search.sample_stats([]) is None


def test_p1db_margin_just_past_the_row():
    found = search.p1db_margins({"tt": -14.99, "ss_hot": -15.01})
    assert [item.margin > 0 for item in found] == [True, False]


def test_mos_capacitor_takes_the_nearest_finger_count(base):
    assert [space.cap_fingers(count) for count in (0.4, 0.6, 1.4, 1.6, 2.4)] == [0, 1, 1, 2, 2]
    knobs = space.knobs_of(base, SPACE, 1.61)
    knobs.update(fingers=12, r1_segments=4, source_cap_per_finger=0.08, drain_cap_per_finger=0.04)
    sizing = space.apply(base, knobs, flat_bias)
    assert sizing["source_cap_fingers"] == 1 and sizing["drain_cap_fingers"] == 0


# mismatch allowance

def sampled(values_by_condition):
    return {("ac", name): [{"gain_rfout1_db": value} for value in values]
            for name, values in values_by_condition.items()}


def test_mismatch_allowance_takes_the_largest_sigma_in_both_orders():
    rows = [row for row in search.spec_rows() if row.name == "gain_rfout1"]
    wide, narrow = [-9.2, -8.8, -9.0], [-9.01, -8.99, -9.0]
    for order in (["ss_cold", "tt"], ["tt", "ss_cold"]):
        values = {"ss_cold": wide, "tt": narrow}
        table = search.sigma_table(sampled({name: values[name] for name in order}), rows, {"gain_rfout1": "tt"})
        assert table["gain_rfout1"].condition == "ss_cold"
        assert table["gain_rfout1"].sigma == pytest.approx(0.2)
        assert table["gain_rfout1"].worst == "tt"
    assert search.largest_sigma([("tt", 0.1), ("ss_cold", 0.3)]) == ("ss_cold", 0.3)
    assert search.largest_sigma([("ss_cold", 0.3), ("tt", 0.1)]) == ("ss_cold", 0.3)


def test_mismatch_allowance_needs_its_samples():
    rows = [row for row in search.spec_rows() if row.name == "gain_rfout1"]
    with pytest.raises(search.OptimiseError, match="at least two samples"):
        search.sigma_table(sampled({"tt": [-9.0]}), rows, {"gain_rfout1": "tt"})
    garbled = {("ac", "tt"): [{"gain_rfout1_db": -9.0}, {"gain_rfout2_db": -9.0}]}
    with pytest.raises(search.OptimiseError, match="sample 2 at tt printed no gain_rfout1_db"):
        search.sigma_table(garbled, rows, {"gain_rfout1": "tt"})
    with pytest.raises(search.OptimiseError, match="no sampled condition"):
        search.sigma_table({("op", "tt"): [{"idd_ma": 1.0}, {"idd_ma": 1.1}]}, rows, {"gain_rfout1": "tt"})


def test_sample_plan_runs_each_bench_where_its_rows_are_worst():
    rows = search.spec_rows()
    figures = figures_at(["tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot"])
    figures["ss_cold"] = good_figures(gain_rfout1_db=-8.9)
    figures["ff_hot"] = good_figures(idd_ma=2.4)
    worst = search.worst_conditions(figures, rows)
    assert worst["gain_rfout1"] == "ss_cold" and worst["supply_current"] == "ff_hot"
    plan = search.sample_plan(rows, worst)
    assert ("ac", "ss_cold") in plan and ("op", "ff_hot") in plan and len(plan) == len(set(plan))


# shift spread between layouts

def record_file(tmp_path, text):
    path = tmp_path / "shifts.yaml"
    path.write_text(text)
    return path


RECORD = """run: made up
shifts:
  reference:
    tt: {gain_rfout1_db: -0.10, gain_rfout2_db: -0.20, phase_rfout1_deg: 1.0, phase_rfout2_deg: 2.0, idd_ma: 0.0}
  final 1:
    tt: {gain_rfout1_db: -0.15, gain_rfout2_db: -0.30, phase_rfout1_deg: 1.5, phase_rfout2_deg: 2.0, idd_ma: -0.02}
  final 2:
    tt: {gain_rfout1_db: -0.30, gain_rfout2_db: -0.25, phase_rfout1_deg: 1.0, phase_rfout2_deg: 0.5, idd_ma: 0.01}
"""


def test_shift_spread_by_hand(tmp_path):
    rows = search.spec_rows()
    spread, where = search.shift_spread(search.read_record(record_file(tmp_path, RECORD)), rows)
    # final 1: gain difference moves by (-0.05) - (-0.10) = +0.05; final 2: (-0.20) - (-0.05) = -0.15
    assert spread["gain_difference"] == pytest.approx(0.15) and where["gain_difference"] == "final 2 at tt"
    assert spread["gain_rfout1"] == pytest.approx(0.20) and spread["gain_rfout2"] == pytest.approx(0.10)
    assert spread["phase_difference"] == pytest.approx(1.5) and spread["supply_current"] == pytest.approx(0.02)
    assert spread["nf_worse_output"] == 0.0 and where["nf_worse_output"] == ""


def test_shift_spread_takes_the_largest_in_both_orders(tmp_path):
    swapped = RECORD.replace("final 1:", "final 0:").replace("final 2:", "final 1:").replace("final 0:", "final 2:")
    for text in (RECORD, swapped):
        spread, _ = search.shift_spread(search.read_record(record_file(tmp_path, text)), search.spec_rows())
        assert spread["gain_difference"] == pytest.approx(0.15)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(search.OptimiseError, match="no record of the last run's shifts"):
        search.read_record(tmp_path / "absent.yaml")
    with pytest.raises(search.OptimiseError, match="not a record of shifts"):
        search.read_record(record_file(tmp_path, RECORD.replace("idd_ma: 0.01", "idd_ma: many")))
    with pytest.raises(search.OptimiseError, match="not a record of shifts"):
        search.read_record(record_file(tmp_path, "shifts: [1, 2]\n"))
    with pytest.raises(search.OptimiseError, match="holds no final"):
        search.read_record(record_file(tmp_path, RECORD.split("  final 1:")[0]))


def test_record_round_trip(tmp_path):
    reference = search.Final(name="reference", sizing_path="designs/cscd.yaml", shifts={"tt": {"idd_ma": 0.01}})
    final = search.Final(name="final 1", sizing_path="x", shifts={"tt": {"idd_ma": -0.02}})
    final.before_trim = search.Final(name="final 1 as searched", sizing_path="y", shifts={"tt": {"idd_ma": 0.0}})
    text = search.record_text(reference, [final], "diabalun-sizer size cscd", "designs/cscd.yaml", "cd" * 32)
    assert text.startswith("# Schematic-to-extracted shifts") and "Generated by `diabalun-sizer size cscd`" in text
    record = search.read_record(record_file(tmp_path, text), "cd" * 32)
    assert set(record["finals"]) == {"final 1", "final 1 as searched"} and record["digest"] == "cd" * 32
    with pytest.raises(search.OptimiseError, match="not at the judged"):
        search.read_record(record_file(tmp_path, text), "ef" * 32)


# every condition for every candidate

def test_candidate_failing_at_one_of_eight_conditions_is_failed(base, tmp_path, monkeypatch):
    def run(kind, cells, corner, folder, seed=1, mismatch=False, **settings):
        if kind == "noise" and corner.name == "ff_cold_wcs":
            raise spice.SimulationError("run.sp: ngspice exited 1; see run.log")
        return good_figures()

    monkeypatch.setattr(benches, "run", run)
    setting = search.setting({}, block=space.BLOCK)
    assert len(setting.conditions) == 8
    knobs = space.knobs_of(base, SPACE, 1.61)
    result = search.evaluate(1, knobs, space.apply(base, knobs, flat_bias), setting, tmp_path)
    assert result.failed.startswith("noise at ff_cold_wcs: run.sp: ngspice exited 1")
    assert result.score is None and not result.feasible and result.margins == []
    assert search.describe(result).startswith("failed (noise at ff_cold_wcs")


def test_candidate_runs_every_bench_at_every_condition(base, tmp_path, monkeypatch):
    seen = []

    def run(kind, cells, corner, folder, seed=1, mismatch=False, **settings):
        seen.append((kind, corner.name))
        return good_figures()

    monkeypatch.setattr(benches, "run", run)
    setting = search.setting({}, block=space.BLOCK)
    knobs = space.knobs_of(base, SPACE, 1.61)
    result = search.evaluate(1, knobs, space.apply(base, knobs, flat_bias), setting, tmp_path)
    conditions = {corner.name for corner in setting.conditions}
    for kind in ("op", "ac", "noise", "line"):
        assert {name for bench, name in seen if bench == kind} == conditions
    assert {item.condition for item in result.margins} == conditions


@pytest.mark.parametrize("rise, caught", [(1.3, True), (0.6, False)])
def test_candidate_whose_r2_fault_passes_is_broken(base, tmp_path, monkeypatch, rise, caught):
    # a stand-in whose RFOUT2 rises by the given dB when R2 has fewer parallel units
    def run(kind, cells, corner, folder, seed=1, mismatch=False, **settings):
        units = len(re.findall(r"(?m)^XR2_", cells))
        return good_figures(gain_rfout2_db=-8.05 + (rise if units < base["r2_segments"] else 0.0))

    monkeypatch.setattr(benches, "run", run)
    setting = search.setting({}, block=space.BLOCK)
    knobs = space.knobs_of(base, SPACE, 1.61)
    result = search.evaluate(1, knobs, space.apply(base, knobs, flat_bias), setting, tmp_path)
    assert result.extra["r2_gain_diff_db"] == pytest.approx(abs(0.05 - rise), abs=1e-6)
    reasons = [reason for reason, _ in result.broken]
    assert caught == (not any(reason.startswith("R2 about 40 percent") for reason in reasons))


def test_candidate_whose_current_follows_the_supply_is_broken(base, tmp_path, monkeypatch):
    def run(kind, cells, corner, folder, seed=1, mismatch=False, **settings):
        return good_figures(im1_change_pct=3.2 if corner.name == "ss_hot_bcs" else 1.0,
                            gain_rfout2_db=-8.05 + (1.3 if len(re.findall(r"(?m)^XR2_", cells)) < base["r2_segments"]
                                                    else 0.0))

    monkeypatch.setattr(benches, "run", run)
    setting = search.setting({}, block=space.BLOCK)
    knobs = space.knobs_of(base, SPACE, 1.61)
    result = search.evaluate(1, knobs, space.apply(base, knobs, flat_bias), setting, tmp_path)
    assert not result.feasible
    assert [reason for reason, _ in result.broken] == [
        "M1 current moves +3.20 % from 1.08 to 1.32 V at ss_hot_bcs (-3 to 3)"]


# finals' own samples and the R2 run

def test_sample_margins_take_the_worst_sample_in_both_orders():
    rows = [row for row in search.spec_rows() if row.name in ("gain_rfout1", "supply_current")]
    low, high = good_figures(gain_rfout1_db=-9.01), good_figures(gain_rfout1_db=-8.7)
    for runs in ([low, high], [high, low]):
        found = search.sample_margins({("ac", "ss_cold"): runs}, rows)
        assert len(found) == 1 and found[0].value == pytest.approx(-9.01) and found[0].margin < 0
        assert found[0].condition == "ss_cold, 2 samples"
    peak = [{"idd_ma": 2.49}, {"idd_ma": 2.501}]
    for runs in (peak, peak[::-1]):
        found = search.sample_margins({("op", "ff_hot"): runs}, rows)
        assert found[0].value == pytest.approx(2.501)


def test_sample_violation_just_past_the_supply_limit():
    assert search.sample_violations({("op", "ff_hot"): [{"idd_ma": 2.499}, {"idd_ma": 2.3}]}, 2.5) == []
    broken = search.sample_violations({("op", "ff_hot"): [{"idd_ma": 2.3}, {"idd_ma": 2.501}]}, 2.5)
    assert len(broken) == 1 and "in 1 of 2 samples at ff_hot" in broken[0][0]


def test_r2_variant_is_near_forty_percent(base):
    variant, ratio = space.r2_variant(base)
    assert base["r2_segments"] == 19 and variant["r2_segments"] == 14 and ratio == pytest.approx(19 / 14)
    assert space.r2_variant({"r2_segments": 7}) == ({"r2_segments": 5}, pytest.approx(1.4))
    assert [space.r2_variant({"r2_segments": units})[1] for units in (2, 3, 5, 10)] == \
        [pytest.approx(2.0), pytest.approx(1.5), pytest.approx(1.25), pytest.approx(10 / 7)]
    with pytest.raises(search.OptimiseError, match="one unit|1 unit"):
        space.r2_variant({"r2_segments": 1})


def test_final_whose_r2_run_fails_is_reported(base, tmp_path, monkeypatch):
    def refused(sizing_path, folder):
        raise search.OptimiseError("LVS of sizing.yaml did not pass; see signoff")

    monkeypatch.setattr(space, "lay_out", refused)
    setting = search.setting({}, block=space.BLOCK)
    final = search.Final(name="final 1", sizing_path=str(COMMITTED), number=7, area_um2=18689.0,
                           extracted=figures_at(LOCKED), schematic=figures_at(LOCKED))
    space.r2_run(final, base, setting, tmp_path, log=lambda text: None)
    assert final.extra["r2_failed"].startswith("LVS of sizing.yaml") and "r2" not in final.extra
    assert any(reason.startswith("R2 run failed: LVS of sizing.yaml") for reason, _ in final.broken)
    assert space._r2_text(final).startswith("failed: LVS of sizing.yaml")


def test_r2_run_that_stays_inside_the_row_breaks_the_final(base, tmp_path, monkeypatch):
    monkeypatch.setattr(space, "lay_out", lambda sizing_path, folder: ("* extracted", 18689.0))
    differences = {"tt": 0.71, "ss_hot": 0.74, "ff_cold": 0.69}
    monkeypatch.setattr(benches, "run", lambda kind, cells, corner, folder, **kwargs:
                        {"gain_diff_db": differences[corner.name]})
    setting = search.setting({}, block=space.BLOCK)
    final = search.Final(name="final 1", sizing_path=str(COMMITTED))
    space.r2_run(final, base, setting, tmp_path, log=lambda text: None)
    assert final.extra["r2"]["units"] == (19, 14) and final.extra["r2"]["gain_diff_db"]["ss_hot"] == pytest.approx(0.74)
    assert len(final.broken) == 1 and "so the fault would pass" in final.broken[0][0]
    differences["ss_hot"] = 1.01
    caught = search.Final(name="final 2", sizing_path=str(COMMITTED))
    space.r2_run(caught, base, setting, tmp_path / "again", log=lambda text: None)
    assert caught.broken == []


def test_workers_are_shared_among_finals():
    assert search.share(8, 3) == [3, 3, 2]
    assert search.share(2, 3) == [1, 1, 1]
    assert sum(search.share(8, 1)) == 8


# local stage

class Plateau(Counting):
    """Scores that stop improving after the first few candidates."""

    def __call__(self, number, knobs, sizing, setting, folder):
        result = super().__call__(number, knobs, sizing, setting, folder)
        result.margins = [search.Margin("gain_rfout1", "tt", 0.0, 0.0, "min",
                                          min(number, 5) * 0.1 - abs(knobs["m1_current_ma"] - 1.4), 0.5)]
        return result


def test_stall_just_past_its_window():
    def results(scores):
        found = []
        for number, score in enumerate(scores, 1):
            result = result_with(number, score)
            found.append(result)
        return found

    budget = 100  # window 20, checked from candidate 50
    assert not search.stalled(results([0.0] * 49), budget)
    assert search.stalled(results([0.0] * 50), budget)
    assert not search.stalled(results([0.0] * 49 + [0.02]), budget)
    assert search.stalled(results([0.0] * 49 + [0.005]), budget)
    assert not search.stalled([result_with(number, -1.0, [("supply current", 1.0)]) for number in range(1, 51)],
                                budget)


def test_stalled_search_hands_the_rest_to_cmaes(base, tmp_path):
    lines = []
    results = search.search(base, SPACE, 40, 1, STAND_IN, tmp_path, flat_bias, workers=4, evaluator=Plateau(),
                              log=lines.append)
    stages = [result.stage for result in results]
    assert len(results) == 40 and stages[0] == "tpe" and stages[-1] == "cmaes"
    start = search.local_start(results)
    assert start is not None and set(stages[start - 1:]) == {"cmaes"}
    assert any(line.startswith("tpe stalled after") for line in lines)
    best = max((result for result in results[:start - 1] if result.feasible), key=lambda result: result.score)
    for result in results[start - 1:]:
        assert all(result.knobs[name] == best.knobs[name] for name in space.FIXED_IN_LOCAL)
    again = search.search(base, SPACE, 40, 1, STAND_IN, tmp_path / "again", flat_bias, workers=4, evaluator=Plateau(),
                            log=lambda text: None)
    assert [result.knobs for result in again] == [result.knobs for result in results]
    plot = search.plot_progress(results, tmp_path / "best_score.png")
    assert plot.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_no_local_stage_keeps_tpe(base, tmp_path):
    results = search.search(base, SPACE, 40, 1, STAND_IN, tmp_path, flat_bias, workers=4, evaluator=Plateau(),
                              log=lambda text: None, local=False)
    assert {result.stage for result in results} == {"tpe"}


# the servo's supply row and the R2 sensitivity

LINE = ("im1_change_pct", -3.0, 3.0)


@pytest.mark.parametrize("value, broken", [(2.99, False), (3.01, True), (-2.99, False), (-3.01, True)])
def test_line_change_just_past_either_bound(value, broken):
    figures = {"tt": {"im1_change_pct": 0.5}, "ss_hot_bcs": {"im1_change_pct": value}}
    found = space.line_violations(figures, LINE)
    assert bool(found) == broken
    if broken:
        assert "ss_hot_bcs" in found[0][0] and found[0][1] == pytest.approx(0.01, abs=1e-9)


def test_line_row_comes_from_the_project_configuration():
    assert space.line_row() == LINE


def test_line_change_without_its_figure_fails():
    with pytest.raises(search.OptimiseError, match="no im1_change_pct at ff_hot"):
        space.line_violations({"tt": {"im1_change_pct": 0.5}, "ff_hot": {"idd_ma": 2.0}}, LINE)


def test_line_row_missing_or_one_sided_fails(tmp_path):
    config = tmp_path / "cscd.toml"
    config.write_text('[[spec]]\nname = "other"\nfigure = "op.idd_ma"\nmax = 2.5\n')
    with pytest.raises(search.OptimiseError, match="no row supply_sensitivity"):
        space.line_row(config)
    config.write_text('[[spec]]\nname = "supply_sensitivity"\nfigure = "line.im1_change_pct"\nmax = 3.0\n')
    with pytest.raises(search.OptimiseError, match="both bounds"):
        space.line_row(config)


@pytest.mark.parametrize("value, broken", [(1.11, False), (1.09, True), (0.2, True)])
def test_r2_sensitivity_just_past_its_margin(value, broken):
    setting = search.setting({}, block=space.BLOCK)
    assert bool(space.r2_violations(value, setting)) == broken


def test_current_ratio_of_both_schemes(base):
    loop = yaml.safe_load((ROOT / "designs" / "study" / "ptat_loop.yaml").read_text())
    assert space.current_ratio(loop) == loop["m1"]["fingers"] / loop["bias"]["replica_fingers"]
    assert space.current_ratio(base) == base["bias"]["reference_segments"] * base["r1_segments"]


@pytest.mark.parametrize("segments", [2, 4, 8])
def test_servo_reference_keeps_its_ratio(base, segments):
    knobs = space.knobs_of(base, SPACE, 1.61)
    knobs.update(r1_segments=segments)
    sizing = space.apply(base, knobs, flat_bias)
    assert space.current_ratio(sizing) == space.REFERENCE_RATIO


def test_servo_loop_current_follows_the_ratio(base):
    seen = []

    def bias(current):
        seen.append(current)
        return 10.0

    knobs = space.knobs_of(base, SPACE, 1.61)
    space.apply(base, knobs, bias)
    loop = base["bias"]["loop"]
    assert seen[0] == pytest.approx(1.61e-3 / 32 * loop["pmos"]["fingers"] / knobs["output_fingers"], rel=1e-9)


def test_candidate_with_one_r2_unit_is_broken(base, tmp_path, monkeypatch):
    monkeypatch.setattr(benches, "run", lambda *args, **kwargs: good_figures())
    setting = search.setting({}, block=space.BLOCK)
    knobs = space.knobs_of(base, SPACE, 1.61)
    sizing = space.apply(base, knobs, flat_bias)
    sizing["r2_segments"] = 1
    result = search.evaluate(1, knobs, sizing, setting, tmp_path)
    assert not result.failed and not result.feasible and "r2_gain_diff_db" not in result.extra
    assert any(reason.startswith("no R2 fault: R2 of 1 unit") for reason, _ in result.broken)
