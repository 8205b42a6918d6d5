import cmath
import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from diabalun_sizer import veriloga
from conftest import ROOT, CASES

F0 = veriloga.F0
FAULTS = ROOT / "tests" / "faults"
REFERENCE = CASES / "veriloga_extracted_tt.txt"

# figures of the extracted netlist at tt, rounded
TYPICAL = {"gain_rfout1_db": -7.88, "gain_rfout2_db": -7.86, "phase_rfout1_deg": -35.8, "phase_rfout2_deg": 140.5,
           "nf_rfout1_db": 5.75, "nf_rfout2_db": 9.26}
NAMES = {"gain": "gain_{}_db", "phase": "phase_{}_deg", "nf": "nf_{}_db"}
LIMITS = {"gain": veriloga.GAIN_LIMIT_DB, "phase": veriloga.PHASE_LIMIT_DEG, "nf": veriloga.NF_LIMIT_DB}


def run_of(figures=TYPICAL, frequencies=veriloga.CHECK_FREQUENCIES, offsets=None):
    """Both benches at every frequency, with OFFSETS {(frequency, name): change} applied."""
    offsets = offsets or {}
    run = {}
    for frequency in frequencies:
        values = {name: value + offsets.get((frequency, name), 0.0) for name, value in figures.items()}
        run[("ac", frequency)] = {"f0_hz": frequency, **{k: v for k, v in values.items() if not k.startswith("nf")}}
        run[("noise", frequency)] = {"f0_hz": frequency, **{k: v for k, v in values.items() if k.startswith("nf")}}
    return run


def agrees(extracted, model):
    return not veriloga.misses(veriloga.compare(extracted, model))


def printed(run):
    """The run as signoff sim prints it."""
    lines = []
    for (bench, frequency), figures in run.items():
        pairs = ", ".join(f"{name}={value:.5g}" for name, value in figures.items())
        lines.append(f"{bench} tt f0={frequency:.1f}: {pairs}")
    return "\n".join(lines) + "\n"


# comparison

def test_equal_runs_agree():
    print("the same figures on both sides")
    assert agrees(run_of(), run_of())


@pytest.mark.parametrize("output", veriloga.OUTPUTS)
@pytest.mark.parametrize("kind", sorted(LIMITS))
@pytest.mark.parametrize("sign", [1, -1])
def test_limits_at_f0(kind, output, sign):
    name = NAMES[kind].format(output)
    limit = LIMITS[kind]
    print(f"{name} off by {sign * 0.99 * limit:+g} and {sign * 1.01 * limit:+g} at f0")
    assert agrees(run_of(), run_of(offsets={(F0, name): sign * 0.99 * limit}))
    assert not agrees(run_of(), run_of(offsets={(F0, name): sign * 1.01 * limit}))


def test_limits_hold_at_f0_only():
    offsets = {(frequency, "gain_rfout1_db"): 2.0 for frequency in veriloga.CHECK_FREQUENCIES if frequency != F0}
    points = veriloga.compare(run_of(), run_of(offsets=offsets))
    assert not veriloga.misses(points)
    print(veriloga.table(points).splitlines()[2])
    assert "| 1 | RFOUT1 | -7.88 | -5.88 |" in veriloga.table(points)


def test_phase_difference_wraps():
    extracted = run_of({**TYPICAL, "phase_rfout2_deg": 179.0})
    assert agrees(extracted, run_of({**TYPICAL, "phase_rfout2_deg": -179.5}))
    assert not agrees(extracted, run_of({**TYPICAL, "phase_rfout2_deg": -177.5}))


def test_swapped_outputs_fail_in_figures():
    swapped = {name.replace("rfout1", "x").replace("rfout2", "rfout1").replace("x", "rfout2"): value
               for name, value in TYPICAL.items()}
    found = veriloga.misses(veriloga.compare(run_of(), run_of(swapped)))
    print("\n".join(found))
    assert any("rfout1 phase" in miss for miss in found) and any("rfout2 phase" in miss for miss in found)


def test_doubled_gain_fails_in_figures():
    doubled = {name: value + 20 * math.log10(2) if name.startswith("gain") else value
               for name, value in TYPICAL.items()}
    found = veriloga.misses(veriloga.compare(run_of(), run_of(doubled)))
    assert [miss.split(" differs")[0] for miss in found] == ["rfout1 gain", "rfout2 gain"]


def test_missing_f0_fails():
    frequencies = [frequency for frequency in veriloga.CHECK_FREQUENCIES if frequency != F0]
    with pytest.raises(veriloga.VerilogAError, match="5.8e"):
        veriloga.compare(run_of(frequencies=frequencies), run_of(frequencies=frequencies))


def test_unequal_frequencies_fail():
    with pytest.raises(veriloga.VerilogAError, match="different frequencies"):
        veriloga.compare(run_of(), run_of(frequencies=(1e9, F0)))


def test_missing_figure_fails():
    model = run_of()
    del model[("noise", F0)]["nf_rfout2_db"]
    with pytest.raises(veriloga.VerilogAError, match="nf_rfout2_db"):
        veriloga.compare(run_of(), model)


# signoff sim's lines

def test_printed_lines_are_read():
    text = printed(run_of()) + "row gain_difference, missed: 6.15 dB (at most 1)\n"
    found = veriloga.read_printed(text, veriloga.CHECK_BENCHES, veriloga.CHECK_FREQUENCIES)
    assert found[("ac", F0)]["phase_rfout2_deg"] == 140.5
    assert len(found) == 2 * len(veriloga.CHECK_FREQUENCIES)


@pytest.mark.parametrize("change, words", [
    (("gain_rfout1_db=-7.88", "gain_rfout1_db=-7.8.8"), "not a number"),
    (("gain_rfout1_db=-7.88", "gain_rfout1_db=nan"), "is nan"),
    (("f0=5800000000.0: f0_hz=5.8e+09, gain_rfout1_db=-7.88, gain_rfout2_db=-7.86, phase_rfout1_deg=-35.8, "
      "phase_rfout2_deg=140.5", "f0=5800000000.0: ngspice: vector gain_rfout1_db is not available; see run.log"),
     "printed no figures"),
    (("ac tt f0=5800000000.0", "ac ss_hot f0=5800000000.0"), "not tt"),
])
def test_garbled_lines_fail(change, words):
    text = printed(run_of())
    assert change[0] in text
    with pytest.raises(veriloga.VerilogAError, match=words):
        veriloga.read_printed(text.replace(change[0], change[1], 1), veriloga.CHECK_BENCHES,
                              veriloga.CHECK_FREQUENCIES)


def test_missing_and_repeated_lines_fail():
    lines = printed(run_of()).splitlines()
    with pytest.raises(veriloga.VerilogAError, match="no figures for noise at 1e\\+10 Hz"):
        veriloga.read_printed("\n".join(lines[:-1]), veriloga.CHECK_BENCHES, veriloga.CHECK_FREQUENCIES)
    with pytest.raises(veriloga.VerilogAError, match="twice"):
        veriloga.read_printed("\n".join(lines + lines[:1]), veriloga.CHECK_BENCHES, veriloga.CHECK_FREQUENCIES)
    with pytest.raises(veriloga.VerilogAError, match="not asked for"):
        veriloga.read_printed("\n".join(lines), veriloga.CHECK_BENCHES, (F0,))


def test_compare_command_fails_on_missing_and_empty_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(printed(run_of()))
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    assert veriloga.main(["compare", str(good), str(good)]) == 0
    assert veriloga.main(["compare", str(good), str(tmp_path / "none.txt")]) == 1
    assert veriloga.main(["compare", str(empty), str(good)]) == 1


# fit

def test_rational_fit_recovers_a_known_response():
    frequencies = np.linspace(1e9, 10e9, 19)
    s = 2j * math.pi * frequencies * veriloga.TIME_CONSTANT
    known = 0.6 * (1 + s / 3.0) / ((1 + s / 2.0) * (1 + s / 7.0) * (1 + s / 11.0) * (1 + s / 40.0))
    numerator, denominator = veriloga.rational_fit(frequencies, known)
    error = veriloga.evaluate(numerator, denominator, frequencies) / known
    print(f"largest error {np.max(np.abs(20 * np.log10(np.abs(error)))):.2e} dB")
    assert np.max(np.abs(error - 1)) < 1e-6
    poles = sorted(-veriloga.roots_hz(denominator).real / 1e9)
    assert poles == pytest.approx([2, 7, 11, 40], rel=1e-4)


def test_roll_off_is_put_back():
    frequencies = np.array([1e9, F0, 10e9])
    numerator, denominator = np.array([0.5, 0.1]), np.array([1.0, 0.4])
    rolled = veriloga.rolled_off(numerator, denominator)
    expected = veriloga.evaluate(numerator, denominator, frequencies) / veriloga.roll_off(frequencies)
    assert np.allclose(veriloga.evaluate(*rolled, frequencies), expected)
    assert min(abs(veriloga.roots_hz(rolled[1]) + veriloga.ROLL_OFF_HZ)) < 1.0


def test_admittance_of_r_parallel_c():
    resistance, capacitance, frequency = 2000.0, 0.2e-12, 5.8e9
    impedance = 1 / (1 / resistance + 2j * math.pi * frequency * capacitance)
    conductance, found = veriloga.admittance(impedance.real, impedance.imag, frequency)
    assert conductance == pytest.approx(1 / resistance) and found == pytest.approx(capacitance)


def test_noise_split_recovers_known_shares():
    frequencies = veriloga.FIT_FREQUENCIES
    voltage = np.array([1.0 + frequency / 1e10 for frequency in frequencies])
    current = np.array([(1e9 / frequency) ** 2 for frequency in frequencies])
    target = 0.3 * voltage + 0.7 * current
    alpha, beta = veriloga.split_noise(target, voltage, current, frequencies)
    assert alpha == pytest.approx(0.3, abs=2e-3) and beta == pytest.approx(0.7, abs=2e-3)
    with pytest.raises(veriloga.VerilogAError, match="noisier"):
        veriloga.split_noise(-target, voltage, current, frequencies)


# the committed model

def parameters():
    text = veriloga.VA.read_text()
    return {name: float(value) for name, value in re.findall(r"parameter real (\w+) = (\S+);", text)}


def polynomials(values, number):
    numerator = np.array([values[f"numerator{number}_{index}"] for index in range(veriloga.STATES + 1)])
    denominator = np.array([1.0] + [values[f"denominator{number}_{index}"]
                                    for index in range(1, veriloga.STATES + 1)])
    return numerator, denominator


def test_committed_files_say_they_are_generated():
    for path in (veriloga.VA, veriloga.WRAPPER, REFERENCE):
        assert veriloga.GENERATOR in path.read_text().splitlines()[1 if path != REFERENCE else 0]


def test_committed_poles_are_stable():
    values = parameters()
    for number in (1, 2):
        poles = veriloga.roots_hz(polynomials(values, number)[1])
        print(f"output {number}: poles {', '.join(veriloga._ghz(pole) for pole in poles)} GHz")
        assert all(pole.real < 0 for pole in poles)


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    return veriloga.compile_model(veriloga.VA, tmp_path_factory.mktemp("osdi") / "cscd.osdi")


def test_model_against_hand_calculation(compiled, tmp_path):
    """An ideal source on RFIN and each output on a load equal to the fitted one, so each output must give the
    fitted H(s); the input current and the supply current follow from the parameters."""
    values = parameters()
    frequencies = (1e9, F0, 10e9)
    loads = "".join(f"rload{n} out{n} 0 {1 / values[f'load_conductance{n}']:.9e}\n"
                    f"cload{n} out{n} 0 {values[f'load_capacitance{n}']:.9e}\n" for n in (1, 2))
    sweeps = "".join(f"ac lin 1 {frequency:g} {frequency:g}\n"
                     f"let out1_re_{index} = real(v(out1))\nlet out1_im_{index} = imag(v(out1))\n"
                     f"let out2_re_{index} = real(v(out2))\nlet out2_im_{index} = imag(v(out2))\n"
                     f"let yin_re_{index} = real(-i(vin))\nlet yin_im_{index} = imag(-i(vin))\n"
                     f"print out1_re_{index} out1_im_{index} out2_re_{index} out2_im_{index} yin_re_{index} "
                     f"yin_im_{index}\n" for index, frequency in enumerate(frequencies))
    deck = (f"model against its parameters\n.include {veriloga.WRAPPER}\nvin in 0 dc 0 ac 1\n"
            f"vsupply vdd 0 1.2\nxdut in out1 out2 vdd 0 cscd\n{loads}.control\npre_osdi {compiled}\n"
            f"op\nlet idd = -i(vsupply)\nprint idd\n{sweeps}.endc\n.end\n")
    (tmp_path / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and "rror" not in log, log
    found = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}

    print(f"supply current {found['idd'] * 1e3:.4f} mA against {values['supply_current'] * 1e3:.4f} mA")
    assert found["idd"] == pytest.approx(values["supply_current"], rel=1e-6)
    for index, frequency in enumerate(frequencies):
        def pair(name):
            return complex(found[f"{name}_re_{index}"], found[f"{name}_im_{index}"])
        expected_input = values["input_conductance"] + 2j * math.pi * frequency * values["input_capacitance"]
        assert pair("yin") == pytest.approx(expected_input, rel=1e-6)
        for number in (1, 2):
            output = pair(f"out{number}")
            expected = veriloga.evaluate(*polynomials(values, number), [frequency])[0]
            print(f"{frequency / 1e9:g} GHz output {number}: {20 * math.log10(abs(output)):.4f} dB "
                  f"{math.degrees(cmath.phase(output)):.3f} deg, fit {20 * math.log10(abs(expected)):.4f} dB "
                  f"{math.degrees(cmath.phase(expected)):.3f} deg")
            assert output == pytest.approx(expected, rel=1e-4)


def simulate_model(tmp_path, osdi, model, benches=veriloga.CHECK_BENCHES, frequencies=veriloga.CHECK_FREQUENCIES):
    return veriloga.simulate(veriloga.MODEL_CONFIG, benches, frequencies, tmp_path / "model", schematic=True,
                             defines={"model": model, "osdi": osdi}, jobs=2)


@pytest.fixture(scope="module")
def reference():
    return veriloga.read_printed_file(REFERENCE, veriloga.CHECK_BENCHES, veriloga.CHECK_FREQUENCIES)


def test_committed_model_agrees_with_the_extracted_run(compiled, reference, tmp_path):
    print("committed model against the extracted netlist's recorded run")
    points = veriloga.compare(reference, simulate_model(tmp_path, compiled, veriloga.WRAPPER))
    print("\n".join(veriloga.summary(points)))
    assert not veriloga.misses(points)


def test_model_ports_match_the_extracted_run(compiled, tmp_path):
    extracted = veriloga.read_printed_file(REFERENCE, ("veriloga_fit",), (F0,))[("veriloga_fit", F0)]
    model = simulate_model(tmp_path, compiled, veriloga.WRAPPER, ("veriloga_fit",), (F0,))[("veriloga_fit", F0)]
    for name in ("zin", "zout1", "zout2"):
        found = complex(model[f"{name}_re_ohm"], model[f"{name}_im_ohm"])
        expected = complex(extracted[f"{name}_re_ohm"], extracted[f"{name}_im_ohm"])
        print(f"{name}: model {found:.3f} Ohm, extracted {expected:.3f} Ohm")
        assert found == pytest.approx(expected, rel=1e-3)
    assert model["idd_ma"] == pytest.approx(extracted["idd_ma"], rel=1e-3)


def planted(tmp_path, fault):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "veriloga", copy / "veriloga")
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULTS / f"{fault}.patch")], cwd=copy, capture_output=True,
                             text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return copy / "veriloga"


@pytest.mark.parametrize("fault, missed", [
    ("veriloga_outputs_swapped", ["rfout1 phase", "rfout2 phase"]),
    ("veriloga_gain_doubled", ["rfout1 gain", "rfout2 gain"]),
])
def test_planted_model_fails(fault, missed, compiled, reference, tmp_path):
    print(f"model with {fault} against the extracted netlist's recorded run")
    folder = planted(tmp_path, fault)
    osdi = compiled if fault == "veriloga_outputs_swapped" else veriloga.compile_model(folder / "cscd.va",
                                                                                        tmp_path / "cscd.osdi")
    found = veriloga.misses(veriloga.compare(reference, simulate_model(tmp_path, osdi, folder / "cscd.spice")))
    print("\n".join(found))
    assert all(any(miss.startswith(words) for miss in found) for words in missed)


def test_garbled_model_does_not_compile(tmp_path):
    source = tmp_path / "cscd.va"
    source.write_text(veriloga.VA.read_text().replace("endmodule", ""))
    with pytest.raises(veriloga.VerilogAError, match="could not compile"):
        veriloga.compile_model(source, tmp_path / "cscd.osdi")


def test_missing_compiled_model_fails(tmp_path):
    assert veriloga.main(["check", "--osdi", str(tmp_path / "none.osdi"), "--extracted", str(REFERENCE),
                          "-o", str(tmp_path / "check")]) == 1
