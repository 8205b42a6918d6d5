import math

import pytest

from diabalun_sizer import benches, spice
from conftest import CASES

BOLTZMANN = 1.380649e-23


def run_case(name, bench, corner, run_dir):
    cells = (CASES / name).read_text()
    return benches.run(bench, cells, corner, run_dir)


def test_op_divider(typical, run_dir):
    print("op bench on a resistor ladder")
    figures = run_case("divider.spice", "op", typical, run_dir)
    assert figures["idd_ma"] == pytest.approx(1.0, abs=1e-4)
    assert figures["v_drain"] == pytest.approx(0.6, abs=1e-4)
    assert figures["v_gate"] == pytest.approx(0.4, abs=1e-4)
    assert figures["v_source"] == pytest.approx(0.2, abs=1e-4)


def test_op_prints_no_device_vector():
    deck = benches.deck_path("op").read_text()
    assert "@" not in deck


def test_ac_rc_network(typical, run_dir):
    print("ac bench on the RC network")
    figures = run_case("rc_network.spice", "ac", typical, run_dir)
    assert figures["gain_rfout1_db"] == pytest.approx(20 * math.log10(math.cos(math.radians(30))), abs=0.01)
    assert figures["gain_rfout2_db"] == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert figures["gain_diff_db"] == pytest.approx(4.771, abs=0.01)
    assert figures["phase_diff_deg"] == pytest.approx(150.0, abs=0.1)


def test_ac_swapped_outputs(typical, run_dir):
    print("ac bench with the outputs swapped")
    figures = run_case("rc_network_swapped.spice", "ac", typical, run_dir)
    assert figures["gain_rfout1_db"] == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert figures["gain_rfout2_db"] == pytest.approx(20 * math.log10(math.cos(math.radians(30))), abs=0.01)
    assert figures["gain_diff_db"] == pytest.approx(4.771, abs=0.01)
    assert figures["phase_diff_deg"] == pytest.approx(210.0, abs=0.1)


def hand_noise_figure(resistance, kelvin):
    return 10 * math.log10(1 + resistance * kelvin / (50 * 290))


@pytest.mark.parametrize("case, worse", [("noise_network.spice", "nf_rfout2_db"),
                                         ("noise_network_swapped.spice", "nf_rfout1_db")])
def test_noise_figure(case, worse, typical, run_dir):
    print(f"noise bench on {case}")
    figures = run_case(case, "noise", typical, run_dir)
    kelvin = typical.temp + 273.15
    one_db, two_db = sorted((figures["nf_rfout1_db"], figures["nf_rfout2_db"]))
    assert hand_noise_figure(12.5085, kelvin) == pytest.approx(1.0, abs=1e-3)
    assert one_db == pytest.approx(1.0, abs=0.05)
    assert two_db == pytest.approx(2.0, abs=0.05)
    assert figures["nf_worst_db"] == pytest.approx(figures[worse], abs=1e-4)


@pytest.mark.parametrize("case, resistances", [("noise_network.spice", (12.5085, 28.263)),
                                               ("noise_network_swapped.spice", (28.263, 12.5085))])
def test_dynamic_range(case, resistances, typical, run_dir):
    print(f"noise bench integrated noise and dynamic range on {case}")
    figures = run_case(case, "noise", typical, run_dir)
    kelvin = typical.temp + 273.15
    bandwidth = 1e12 - 1e6
    for name, resistance in zip(("onoise_rfout1_v", "onoise_rfout2_v"), resistances):
        expected = math.sqrt(4 * BOLTZMANN * kelvin * resistance * bandwidth)
        assert figures[name] == pytest.approx(expected, rel=0.02)
    noisier = math.sqrt(4 * BOLTZMANN * kelvin * 28.263 * bandwidth)
    expected_dr = 10 * math.log10(typical.vdd ** 2 / 8 / noisier ** 2)
    assert figures["dr_db"] == pytest.approx(expected_dr, abs=0.1)


def hand_p1db_dbm(a1, a3):
    amplitude = math.sqrt(4 / 3 * (1 - 10 ** (-1 / 20)) * a1 / a3)
    return 10 * math.log10(amplitude ** 2 / (8 * 50) / 1e-3)


@pytest.mark.parametrize("case", ["cubic_stage.spice", "cubic_stage_swapped.spice"])
def test_p1db_cubic(case, typical, run_dir):
    print(f"p1db bench on {case}")
    figures = run_case(case, "p1db", typical, run_dir)
    assert hand_p1db_dbm(0.5, 2) == pytest.approx(-10.42, abs=0.01)
    assert figures["ip1db_dbm"] == pytest.approx(hand_p1db_dbm(0.5, 2), abs=0.1)


def test_p1db_void_without_compression(typical, run_dir):
    print("p1db bench on a linear stage")
    with pytest.raises(spice.SimulationError, match="no 1 dB compression"):
        run_case("linear_stage.spice", "p1db", typical, run_dir)


@pytest.mark.parametrize("bench", ["op", "ac", "noise"])
def test_garbled_cell_fails(bench, typical, run_dir):
    print(f"{bench} bench on a garbled cell")
    with pytest.raises(spice.SimulationError):
        run_case("garbled_cell.spice", bench, typical, run_dir)


def test_missing_deck_fails(typical, run_dir, tmp_path):
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.compose(tmp_path / "absent.sp", "", typical)


def test_missing_include_fails(typical, tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("bench with a lost include\n.include nowhere.sp\n.end\n")
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.compose(deck, "", typical)


def test_startup_settled_cell(typical, run_dir):
    print("startup bench on a resistor ladder")
    figures = run_case("divider.spice", "startup", typical, run_dir)
    assert figures["idd_op_ma"] == pytest.approx(1.0, abs=1e-4)
    assert figures["startup_error_pct"] == pytest.approx(0.0, abs=0.01)


def test_startup_unsettled_cell(typical, run_dir):
    print("startup bench on a cell that has not settled")
    figures = run_case("slow_supply_cell.spice", "startup", typical, run_dir)
    assert figures["idd_op_ma"] == pytest.approx(1.2, abs=1e-4)
    assert 95 < figures["startup_error_pct"] < 100.5


def test_startup_slow_ramp_worse(typical, run_dir):
    print("startup bench on a cell that the slow ramp leaves further from settled")
    figures = run_case("rc_supply_cell.spice", "startup", typical, run_dir)
    window = [3.5 + index * 0.5 / 10000 for index in range(10000)]
    fast = 100 * sum(math.exp(-time) for time in window) / len(window)
    slow = 100 * (1 - math.exp(-1)) * sum(math.exp(-(time - 1)) for time in window) / len(window)
    assert figures["fast_pct"] == pytest.approx(fast, abs=0.02)
    assert figures["slow_pct"] == pytest.approx(slow, abs=0.02)
    assert figures["startup_error_pct"] == pytest.approx(slow, abs=0.02)


def test_startup_fast_ramp_worse(typical, run_dir):
    print("startup bench on a cell that rings after the fast ramp")
    figures = run_case("ringing_supply_cell.spice", "startup", typical, run_dir)
    assert figures["fast_pct"] > 2 * figures["slow_pct"]
    assert figures["startup_error_pct"] == pytest.approx(figures["fast_pct"], rel=1e-4)


def test_startup_held_state_kept(typical, run_dir):
    print("startup bench on a cell that keeps the held state")
    figures = run_case("held_supply_cell.spice", "startup", typical, run_dir)
    assert figures["idd_op_ma"] == pytest.approx(1.2, abs=1e-3)
    assert figures["slow_pct"] < 0.1 and figures["fast_pct"] < 0.1
    assert figures["held_start_v"] == pytest.approx(typical.vdd, abs=1e-3)
    assert figures["held_pct"] == pytest.approx(100.0, abs=0.1)
    assert figures["startup_error_pct"] == pytest.approx(figures["held_pct"], rel=1e-6)


def test_startup_without_held_node_fails(typical, run_dir):
    print("startup bench on a cell that has no held node")
    with pytest.raises(spice.SimulationError):
        run_case("unheld_cell.spice", "startup", typical, run_dir)


# the carrier frequency as a run parameter

def rc_figures(frequency, resistance=100.0, capacitance=158.4e-15):
    """RFOUT1's gain and phase and the phase difference of the RC network, by hand."""
    turn = 2 * math.pi * frequency * resistance * capacitance
    gain = -10 * math.log10(1 + turn * turn)
    phase = -math.degrees(math.atan(turn))
    return gain, phase, (phase - 180.0) % 360.0


@pytest.mark.parametrize("frequency", [5.8e9, 2.4e9])
def test_ac_rc_network_at_two_frequencies(typical, run_dir, frequency):
    print(f"ac bench on the RC network at {frequency / 1e9:g} GHz")
    cells = (CASES / "rc_network.spice").read_text()
    figures = benches.run("ac", cells, typical, run_dir, f0=frequency)
    gain, phase, difference = rc_figures(frequency)
    assert figures["f0_hz"] == pytest.approx(frequency, rel=1e-12)
    assert figures["gain_rfout1_db"] == pytest.approx(gain, abs=0.01)
    assert figures["phase_rfout1_deg"] == pytest.approx(phase, abs=0.1)
    assert figures["phase_diff_deg"] == pytest.approx(difference, abs=0.1)


def test_default_f0_is_the_locked_one(typical, run_dir):
    figures = benches.run("ac", (CASES / "rc_network.spice").read_text(), typical, run_dir)
    assert figures["f0_hz"] == benches.DEFAULT_F0 == 5.8e9


def test_run_at_another_f0_than_asked_is_void(typical, tmp_path):
    print("ac bench whose deck prints the locked f0 whatever it runs at")
    text = benches.deck_path("ac").read_text()
    assert "let f0_hz = f0" in text
    deck = tmp_path / "ac.sp"
    deck.write_text(text.replace("let f0_hz = f0", "let f0_hz = 5.8e9"))
    (tmp_path / "mixer_rf_pair.sp").write_text((benches.BENCH_DIR / "mixer_rf_pair.sp").read_text())
    cells = (CASES / "rc_network.spice").read_text()
    with pytest.raises(spice.SimulationError, match="ran at 5.8e\\+09 Hz, not the 2.4e\\+09 Hz asked for"):
        benches.run("ac", cells, typical, tmp_path / "run", f0=2.4e9, deck=deck)


def test_parameters_written_before_the_body_lose(typical, tmp_path):
    print("a deck with its run parameter ahead of the bench's own default runs at the default")
    cells = (CASES / "rc_network.spice").read_text()
    text = spice.compose(benches.deck_path("ac"), cells, typical, params={"f0": 2.4e9})
    body, _, tail = text.rpartition("* run parameters\n")
    early = body.replace(".param f0 = 5.8e9", ".param f0=2.4e9\n.param f0 = 5.8e9") + tail.replace(".param f0=2.4e+09\n", "").replace(".param f0=2400000000\n", "")
    figures = spice.run(early, tmp_path / "run")
    assert figures["f0_hz"] == pytest.approx(5.8e9)
    with pytest.raises(spice.SimulationError, match="not the 2.4e\\+09 Hz asked for"):
        benches.check_f0(figures, 2.4e9, "ac at tt")


@pytest.mark.parametrize("name", ["op", "line", "zin"])
def test_bench_without_f0_refuses_one(typical, run_dir, name):
    with pytest.raises(spice.SimulationError, match="takes no f0"):
        benches.run(name, (CASES / "divider.spice").read_text(), typical, run_dir, f0=2.4e9)


@pytest.mark.parametrize("name", ["ac", "noise", "p1db", "supply"])
def test_every_f0_bench_prints_it(name):
    text = benches.deck_path(name).read_text()
    assert benches.takes_f0(benches.deck_path(name)) and "print f0_hz" in text
    assert "5.8e9" not in text.split(".param f0 = 5.8e9", 1)[1]
