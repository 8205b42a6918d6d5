"""Verilog-A model of the CS/CD balun."""

import argparse
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
VA = ROOT / "veriloga" / "cscd.va"
WRAPPER = ROOT / "veriloga" / "cscd.spice"
REFERENCE = ROOT / "tests" / "cases" / "veriloga_extracted_tt.txt"
BLOCK_CONFIG = "signoff/cscd.toml"
MODEL_CONFIG = "signoff/cscd-veriloga.toml"
FIT_BENCH = "benches/veriloga_fit.sp"
GENERATOR = "python -m diabalun_sizer.veriloga fit"

MODULE = "cscd_va"
OUTPUTS = ("rfout1", "rfout2")
CORNER = "tt"
F0 = 5.8e9
FIT_FREQUENCIES = tuple(sorted({1e9 + 0.5e9 * step for step in range(19)} | {F0}))
CHECK_FREQUENCIES = tuple(sorted({1e9 * step for step in range(1, 11)} | {F0}))
CHECK_BENCHES = ("ac", "noise")

# agreement at f0
GAIN_LIMIT_DB = 0.5
PHASE_LIMIT_DEG = 3.0
NF_LIMIT_DB = 0.5

# Poles and zeros of each output, with s in units of 2 pi 1 GHz. A fit to the band alone leaves the response
# flat far above it, which would carry the voltage noise to 1 THz, so a fixed pole at ROLL_OFF_HZ is divided out
# of the data before the fit and added back after it. F0 weighs F0_WEIGHT times any other point.
FIT_ORDER = 4
ROLL_OFF_HZ = 30e9
STATES = FIT_ORDER + 1
TIME_CONSTANT = 1.0 / (2.0 * math.pi * 1e9)
FIT_ITERATIONS = 40
F0_WEIGHT = 5.0

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHM = 50.0

# test levels of the noise fit
UNIT_VOLTAGE_NOISE = 1e-9
UNIT_CURRENT_NOISE = 1e-10
NOISE_STEPS = 1000


class VerilogAError(RuntimeError):
    pass


def say(message):
    print(f"veriloga: {message}", flush=True)


# signoff sim's printed figures

PRINTED = re.compile(r"^(\w+) (\w+)(?: \S+=\S+)*: (.*)$")
PAIR = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")


def read_printed(text, benches, frequencies, where="signoff sim output"):
    """Figures of each bench at each frequency, keyed by the bench's own f0_hz, from the lines signoff sim prints.

    Every bench must have printed at every frequency, every figure must be a finite number, and no frequency
    may appear twice."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if not match or match.group(1) not in benches:
            continue
        bench, corner, rest = match.groups()
        if corner != CORNER:
            raise VerilogAError(f"{where}: {bench} ran at {corner}, not {CORNER}")
        figures = {}
        for part in rest.split(", "):
            pair = PAIR.match(part.strip())
            if not pair:
                raise VerilogAError(f"{where}: {bench} printed no figures: {line.strip()}")
            try:
                value = float(pair.group(2))
            except ValueError:
                raise VerilogAError(f"{where}: {bench} figure {pair.group(1)} is not a number: {pair.group(2)}") \
                    from None
            if not math.isfinite(value):
                raise VerilogAError(f"{where}: {bench} figure {pair.group(1)} is {pair.group(2)}")
            figures[pair.group(1)] = value
        if "f0_hz" not in figures:
            raise VerilogAError(f"{where}: {bench} printed no f0_hz: {line.strip()}")
        frequency = _nearest(figures["f0_hz"], frequencies)
        if frequency is None:
            raise VerilogAError(f"{where}: {bench} ran at {figures['f0_hz']:g} Hz, which was not asked for")
        if (bench, frequency) in found:
            raise VerilogAError(f"{where}: {bench} printed twice at {frequency:g} Hz")
        found[(bench, frequency)] = figures
    missing = [f"{bench} at {frequency:g} Hz" for bench in benches for frequency in frequencies
               if (bench, frequency) not in found]
    if missing:
        raise VerilogAError(f"{where}: no figures for {', '.join(missing[:4])}"
                            + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    return found


def _nearest(value, frequencies):
    for frequency in frequencies:
        if abs(value - frequency) <= 1e-4 * frequency:
            return frequency
    return None


def read_printed_file(path, benches, frequencies):
    path = Path(path)
    if not path.is_file():
        raise VerilogAError(f"{path}: signoff sim's output is missing")
    return read_printed(path.read_text(), benches, frequencies, where=str(path))


def simulate(config, benches, frequencies, out, schematic=False, defines=None, jobs=2):
    """One signoff sim of the benches over the frequencies at tt; its printed lines are kept as out/printed.txt.

    signoff sim exits 1 when a row of the specification misses, which away from f0 is expected here, so only
    the figures decide."""
    out = Path(out)
    command = ["signoff", "sim", str(config), *benches, "--corner", CORNER, "--samples", "0",
               "--at", "f0=" + ",".join(f"{frequency:.6g}" for frequency in frequencies),
               "-j", str(jobs), "--out", str(out)]
    if schematic:
        command.append("--schematic")
    for name, value in (defines or {}).items():
        command += ["-D", f"{name}={value}"]
    say(" ".join(command))
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise VerilogAError("signoff is not on PATH") from error
    text = result.stdout + result.stderr
    out.mkdir(parents=True, exist_ok=True)
    (out / "printed.txt").write_text(text)
    if result.returncode not in (0, 1):
        tail = (text.strip().splitlines() or ["no output"])[-1]
        raise VerilogAError(f"signoff sim exited {result.returncode}: {tail} (see {out / 'printed.txt'})")
    return read_printed(text, benches, frequencies, where=str(out / "printed.txt"))


def compile_model(source, target):
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.unlink(missing_ok=True)
    try:
        result = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True)
    except FileNotFoundError as error:
        raise VerilogAError("openvaf is not on PATH") from error
    if result.returncode != 0 or not target.is_file():
        raise VerilogAError(f"openvaf could not compile {source}: {(result.stdout + result.stderr).strip()}")
    return target


# comparison

@dataclass
class Point:
    frequency: float
    output: str
    gain_db: tuple
    phase_deg: tuple
    nf_db: tuple

    @property
    def gain_error_db(self):
        return self.gain_db[1] - self.gain_db[0]

    @property
    def phase_error_deg(self):
        return wrap(self.phase_deg[1] - self.phase_deg[0])

    @property
    def nf_error_db(self):
        return self.nf_db[1] - self.nf_db[0]

    def misses(self):
        """What lies outside the limits; held at f0 alone."""
        if self.frequency != F0:
            return []
        found = []
        if not abs(self.gain_error_db) <= GAIN_LIMIT_DB:
            found.append(f"{self.output} gain differs by {self.gain_error_db:+.3f} dB (limit {GAIN_LIMIT_DB} dB)")
        if not abs(self.phase_error_deg) <= PHASE_LIMIT_DEG:
            found.append(f"{self.output} phase differs by {self.phase_error_deg:+.2f} deg "
                         f"(limit {PHASE_LIMIT_DEG} deg)")
        if not abs(self.nf_error_db) <= NF_LIMIT_DB:
            found.append(f"{self.output} noise figure differs by {self.nf_error_db:+.3f} dB "
                         f"(limit {NF_LIMIT_DB} dB)")
        return found


def wrap(degrees):
    """An angle in the range -180 to 180 deg."""
    return (degrees + 180.0) % 360.0 - 180.0


def _figure(figures, name, where):
    if name not in figures:
        raise VerilogAError(f"{where}: no figure {name}")
    return figures[name]


def compare(extracted, model):
    """Each output's gain, phase and noise figure on both netlists at every frequency that both ran."""
    frequencies = sorted({frequency for _, frequency in extracted})
    if sorted({frequency for _, frequency in model}) != frequencies:
        raise VerilogAError("the model and the extracted netlist ran at different frequencies")
    if F0 not in frequencies:
        raise VerilogAError(f"neither run holds {F0:g} Hz")
    points = []
    for frequency in frequencies:
        for output in OUTPUTS:
            values = {}
            for bench, name in (("ac", f"gain_{output}_db"), ("ac", f"phase_{output}_deg"),
                                ("noise", f"nf_{output}_db")):
                pair = []
                for label, run in (("extracted", extracted), ("model", model)):
                    if (bench, frequency) not in run:
                        raise VerilogAError(f"{label}: no {bench} figures at {frequency:g} Hz")
                    pair.append(_figure(run[(bench, frequency)], name, f"{label} {bench} at {frequency:g} Hz"))
                values[name] = tuple(pair)
            points.append(Point(frequency, output, values[f"gain_{output}_db"], values[f"phase_{output}_deg"],
                                values[f"nf_{output}_db"]))
    return points


def misses(points):
    return [miss for point in points for miss in point.misses()]


def table(points):
    lines = ["| Frequency (GHz) | Output | Gain, extracted (dB) | Gain, model (dB) | Phase, extracted (deg) "
             "| Phase, model (deg) | NF, extracted (dB) | NF, model (dB) |",
             "|---|---|---|---|---|---|---|---|"]
    for point in points:
        lines.append(f"| {point.frequency / 1e9:g} | {point.output.upper()} "
                     f"| {point.gain_db[0]:.2f} | {point.gain_db[1]:.2f} "
                     f"| {wrap(point.phase_deg[0]):.1f} | {wrap(point.phase_deg[1]):.1f} "
                     f"| {point.nf_db[0]:.2f} | {point.nf_db[1]:.2f} |")
    return "\n".join(lines) + "\n"


def summary(points):
    """The differences at f0 and the largest of each over the sweep."""
    lines = []
    for output in OUTPUTS:
        own = [point for point in points if point.output == output]
        at_f0 = next(point for point in own if point.frequency == F0)
        lines.append(f"{output.upper()} at {F0 / 1e9:g} GHz: gain {at_f0.gain_error_db:+.3f} dB, "
                     f"phase {at_f0.phase_error_deg:+.2f} deg, noise figure {at_f0.nf_error_db:+.3f} dB; "
                     f"largest over the sweep {max(abs(p.gain_error_db) for p in own):.3f} dB, "
                     f"{max(abs(p.phase_error_deg) for p in own):.2f} deg, "
                     f"{max(abs(p.nf_error_db) for p in own):.3f} dB")
    return lines


def judge(extracted, model, report=None):
    """True when the model agrees at f0; the table goes to REPORT."""
    points = compare(extracted, model)
    for line in summary(points):
        say(line)
    if report:
        Path(report).parent.mkdir(parents=True, exist_ok=True)
        Path(report).write_text(table(points))
        say(f"table in {report}")
    found = misses(points)
    for miss in found:
        say(f"FAIL {miss}")
    return not found


# fit

def rational_fit(frequencies, response, order=FIT_ORDER, weights=None, iterations=FIT_ITERATIONS):
    """Numerator and denominator coefficients (ascending powers of s times the time constant, the denominator's
    first one being 1) by Sanathanan-Koerner iteration."""
    s = 2j * math.pi * np.asarray(frequencies) * TIME_CONSTANT
    response = np.asarray(response)
    weights = np.ones(len(s)) if weights is None else np.asarray(weights, dtype=float)
    powers = np.stack([s ** power for power in range(order + 1)], axis=1)
    denominator = np.ones_like(s)
    for _ in range(iterations):
        weight = weights / np.abs(denominator)
        matrix = np.hstack([powers, -response[:, None] * powers[:, 1:]]) * weight[:, None]
        target = response * weight
        solution = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                   np.concatenate([target.real, target.imag]), rcond=None)[0]
        numerator = solution[:order + 1]
        denominator_coefficients = np.concatenate([[1.0], solution[order + 1:]])
        denominator = powers @ denominator_coefficients
    return numerator, denominator_coefficients


def roll_off(frequencies):
    return 1.0 + 1j * np.asarray(frequencies) / ROLL_OFF_HZ


def rolled_off(numerator, denominator):
    """The fit with the roll-off pole put back: one more state, and no term of the top power above."""
    pole = np.array([1.0, 1.0 / (2.0 * math.pi * ROLL_OFF_HZ * TIME_CONSTANT)])
    return np.concatenate([numerator, [0.0]]), np.convolve(denominator, pole)


def evaluate(numerator, denominator, frequencies):
    s = 2j * math.pi * np.asarray(frequencies) * TIME_CONSTANT
    return np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s)


def roots_hz(coefficients):
    """Roots of a polynomial in s times the time constant, in Hz of s / (2 pi)."""
    return np.roots(coefficients[::-1]) / (2.0 * math.pi * TIME_CONSTANT)


def admittance(real_ohm, imag_ohm, frequency):
    """Conductance and capacitance of 1/Z at one frequency."""
    value = 1.0 / complex(real_ohm, imag_ohm)
    return value.real, value.imag / (2.0 * math.pi * frequency)


def response_of(figures, output):
    gain = figures[f"gain_{output}_db"]
    phase = figures[f"phase_{output}_deg"]
    return 10.0 ** (gain / 20.0) * complex(math.cos(math.radians(phase)), math.sin(math.radians(phase)))


def input_noise(nf_db):
    """Input-referred noise power density, in V^2/Hz, behind a noise figure."""
    return (10.0 ** (nf_db / 10.0) - 1.0) * 4.0 * BOLTZMANN * T0 * SOURCE_OHM


def split_noise(target, voltage, current, frequencies):
    """Shares of the voltage and current noise (their unit responses given) that meet the target exactly at f0
    and come nearest to it in dB elsewhere."""
    index = list(frequencies).index(F0)
    if target[index] <= 0:
        raise VerilogAError("the model's load alone is noisier at f0 than the extracted netlist")
    best = None
    for step in range(NOISE_STEPS + 1):
        share = step / NOISE_STEPS
        alpha = share * target[index] / voltage[index]
        beta = (1.0 - share) * target[index] / current[index]
        fitted = alpha * np.asarray(voltage) + beta * np.asarray(current)
        with np.errstate(divide="ignore", invalid="ignore"):
            error = np.nansum((10.0 * np.log10(np.maximum(fitted, 1e-30) / np.maximum(target, 1e-30))) ** 2)
        if best is None or error < best[0]:
            best = (error, alpha, beta)
    return best[1], best[2]


@dataclass
class Output:
    numerator: np.ndarray
    denominator: np.ndarray
    output_conductance: float
    output_capacitance: float
    load_conductance: float
    load_capacitance: float
    voltage_noise: float = 0.0
    current_noise: float = 0.0


@dataclass
class Model:
    input_conductance: float
    input_capacitance: float
    supply_current: float
    outputs: dict
    source: str = ""
    fitted: dict = None


def fit_small_signal(block, idd_ma, source):
    at_f0 = block[("veriloga_fit", F0)]
    input_conductance, input_capacitance = admittance(at_f0["zin_re_ohm"], at_f0["zin_im_ohm"], F0)
    outputs = {}
    fitted = {}
    for number, output in enumerate(OUTPUTS, 1):
        response = [response_of(block[("ac", frequency)], output) for frequency in FIT_FREQUENCIES]
        numerator, denominator = rolled_off(*rational_fit(
            FIT_FREQUENCIES, np.asarray(response) * roll_off(FIT_FREQUENCIES),
            weights=[F0_WEIGHT if frequency == F0 else 1.0 for frequency in FIT_FREQUENCIES]))
        poles = roots_hz(denominator)
        if not all(pole.real < 0 for pole in poles):
            raise VerilogAError(f"{output}: the fit has a pole in the right half plane: {poles}")
        error = evaluate(numerator, denominator, FIT_FREQUENCIES) / np.asarray(response)
        fitted[output] = (float(np.max(np.abs(20 * np.log10(np.abs(error))))),
                          float(np.max(np.abs(np.degrees(np.angle(error))))))
        say(f"{output}: poles {', '.join(_ghz(pole) for pole in poles)} GHz; largest fit error "
            f"{fitted[output][0]:.3f} dB, {fitted[output][1]:.2f} deg")
        output_conductance, output_capacitance = admittance(at_f0[f"zout{number}_re_ohm"],
                                                            at_f0[f"zout{number}_im_ohm"], F0)
        load_conductance, load_capacitance = admittance(at_f0[f"zload{number}_re_ohm"],
                                                        at_f0[f"zload{number}_im_ohm"], F0)
        outputs[output] = Output(numerator, denominator, output_conductance, output_capacitance,
                                 load_conductance, load_capacitance)
    return Model(input_conductance, input_capacitance, idd_ma * 1e-3, outputs, source, fitted)


def _ghz(value):
    value = complex(value) / 1e9
    if abs(value.imag) < 1e-9:
        return f"{value.real:.3f}"
    return f"{value.real:.3f}{value.imag:+.3f}j"


def render(model):
    """The Verilog-A text of the model."""
    lines = [f"// cscd: Verilog-A model of the CS/CD balun",
             f"// Generated by `{GENERATOR}` from {model.source}; do not edit.",
             "// Fitted at tt to the extracted netlist, 1 to 10 GHz, in the ac, noise and port benches with the",
             "// mixer RF-pair load. Each output is H(s) of V(RFIN) into its own output admittance.",
             ]
    for output, part in model.outputs.items():
        lines.append(f"// {output}: poles {', '.join(_ghz(p) for p in roots_hz(part.denominator))} GHz, "
                     f"zeros {', '.join(_ghz(z) for z in roots_hz(part.numerator))} GHz")
    lines += ["", '`include "disciplines.vams"', "",
              f"module {MODULE}(rfin, rfout1, rfout2, vdd, vss);",
              "    inout rfin, rfout1, rfout2, vdd, vss;",
              "    electrical rfin, rfout1, rfout2, vdd, vss;"]
    for number in (1, 2):
        states = ", ".join(f"state{number}_{index}" for index in range(STATES))
        lines.append(f"    electrical {states}, drive{number};")
    lines += ["",
              f"    parameter real time_constant = {TIME_CONSTANT:.12e};",
              f"    parameter real input_conductance = {model.input_conductance:.12e};",
              f"    parameter real input_capacitance = {model.input_capacitance:.12e};",
              f"    parameter real supply_current = {model.supply_current:.12e};"]
    for number, part in enumerate(model.outputs.values(), 1):
        lines.append("")
        for index, value in enumerate(part.numerator):
            lines.append(f"    parameter real numerator{number}_{index} = {value:.12e};")
        for index, value in enumerate(part.denominator[1:], 1):
            lines.append(f"    parameter real denominator{number}_{index} = {value:.12e};")
        for name in ("output_conductance", "output_capacitance", "load_conductance", "load_capacitance",
                     "voltage_noise", "current_noise"):
            lines.append(f"    parameter real {name}{number} = {getattr(part, name):.12e};")
    # Every ddt takes a bare voltage, because with ddt(C * V(drive)) the compiled model drove each output as if
    # that capacitance were zero, which small probes of the same form did not show.
    lines += ["", "    analog begin",
              "        // input admittance and supply current",
              "        I(rfin, vss) <+ input_conductance * V(rfin, vss) + input_capacitance * ddt(V(rfin, vss));",
              "        I(vdd, vss) <+ supply_current;"]
    for number, output in enumerate(OUTPUTS, 1):
        last = f"state{number}_{STATES - 1}"
        feedback = " + ".join(f"denominator{number}_{index} * V(state{number}_{index}, vss)"
                              for index in range(1, STATES))
        lines += ["",
                  f"        // {output}: transfer function in controllable form, each state the time derivative of the",
                  "        // one before it times the time constant, with the voltage noise at its input"]
        for index in range(1, STATES):
            lines.append(f"        I(state{number}_{index}, vss) <+ V(state{number}_{index}, vss)"
                         f" - time_constant * ddt(V(state{number}_{index - 1}, vss));")
        lines += [f"        I(state{number}_0, vss) <+ V(state{number}_0, vss) + {feedback}",
                  f"            + denominator{number}_{STATES} * time_constant * ddt(V({last}, vss))"
                  " - V(rfin, vss);",
                  f"        I(state{number}_0, vss) <+ white_noise(voltage_noise{number} * voltage_noise{number},"
                  f" \"{output}_voltage\");"]
        terms = " + ".join(f"numerator{number}_{index} * V(state{number}_{index}, vss)" for index in range(STATES))
        lines += [f"        I(drive{number}, vss) <+ V(drive{number}, vss) - ({terms}",
                  f"            + numerator{number}_{STATES} * time_constant * ddt(V({last}, vss)));",
                  "",
                  f"        // {output}: the drive through its own and the load's admittance, so that the load at f0",
                  "        // sees the fitted response",
                  f"        I({output}, vss) <+ output_conductance{number} * V({output}, vss)"
                  f" + output_capacitance{number} * ddt(V({output}, vss));",
                  f"        I({output}, vss) <+ -(output_conductance{number} + load_conductance{number})"
                  f" * V(drive{number}, vss)",
                  f"            - (output_capacitance{number} + load_capacitance{number}) * ddt(V(drive{number}, vss));",
                  f"        I({output}, vss) <+ white_noise(current_noise{number} * current_noise{number},"
                  f" \"{output}_current\");"]
    lines += ["    end", "endmodule", ""]
    return "\n".join(lines)


def wrapper(overrides=None):
    """The subcircuit cscd around the compiled module, with model parameters overridden where given."""
    extra = "".join(f" {name}={value:.6e}" for name, value in (overrides or {}).items())
    return "\n".join([
        "* cscd: Verilog-A model of the CS/CD balun",
        f"* Generated by `{GENERATOR}`; do not edit. Needs the compiled veriloga/cscd.va in [spice] osdi.",
        ".subckt cscd RFIN RFOUT1 RFOUT2 VDD VSS",
        "nbalun RFIN RFOUT1 RFOUT2 VDD VSS cscd_model",
        f".model cscd_model {MODULE}{extra}",
        ".ends cscd", ""])


def block_config(out):
    """The block's own configuration with the port bench added, so that it runs on sign-off's extraction."""
    path = Path(out) / "block.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"# Generated by {GENERATOR}; not a sign-off configuration.\n"
                    f'include = "{BLOCK_CONFIG}"\nname = "cscd-veriloga-fit"\n\n'
                    f'[[bench]]\nname = "veriloga_fit"\ndeck = "{FIT_BENCH}"\n')
    return path


def revision():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                                text=True)
    except FileNotFoundError:
        return "an unknown commit"
    return f"commit {result.stdout.strip()}" if result.returncode == 0 else "an unknown commit"


def fit(out, jobs=2):
    out = Path(out)
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    config = block_config(out)
    source = (f"signoff sim of {BLOCK_CONFIG} with {FIT_BENCH} added, benches ac noise veriloga_fit at tt, "
              f"{FIT_FREQUENCIES[0] / 1e9:g} to {FIT_FREQUENCIES[-1] / 1e9:g} GHz in 0.5 GHz steps and "
              f"{F0 / 1e9:g} GHz, on {revision()}")

    # the extracted netlist
    say("extracted netlist over the fit frequencies")
    block = simulate(config, ("ac", "noise", "veriloga_fit"), FIT_FREQUENCIES, out / "extracted", jobs=jobs)
    idd_ma = block[("veriloga_fit", F0)]["idd_ma"]
    model = fit_small_signal(block, idd_ma, source)

    # noise: the model without noise, then with unit voltage and unit current noise
    draft = out / "draft.va"
    draft.write_text(render(model))
    osdi = compile_model(draft, out / "draft.osdi")
    runs = {}
    for name, overrides in (("quiet", {}),
                            ("voltage", {f"voltage_noise{n}": UNIT_VOLTAGE_NOISE for n in (1, 2)}),
                            ("current", {f"current_noise{n}": UNIT_CURRENT_NOISE for n in (1, 2)})):
        netlist = out / f"{name}.spice"
        netlist.write_text(wrapper(overrides))
        say(f"model with {name} noise")
        runs[name] = simulate(MODEL_CONFIG, ("noise",), FIT_FREQUENCIES, out / name, schematic=True,
                              defines={"model": netlist, "osdi": osdi}, jobs=jobs)
    for output, part in model.outputs.items():
        def density(run):
            return np.array([input_noise(run[("noise", frequency)][f"nf_{output}_db"])
                             for frequency in FIT_FREQUENCIES])
        quiet = density(runs["quiet"])
        target = density(block) - quiet
        voltage = (density(runs["voltage"]) - quiet) / UNIT_VOLTAGE_NOISE ** 2
        current = (density(runs["current"]) - quiet) / UNIT_CURRENT_NOISE ** 2
        alpha, beta = split_noise(target, voltage, current, FIT_FREQUENCIES)
        part.voltage_noise, part.current_noise = math.sqrt(alpha), math.sqrt(beta)
        say(f"{output}: voltage noise {part.voltage_noise * 1e9:.4f} nV/rtHz at the filter input, "
            f"current noise {part.current_noise * 1e12:.3f} pA/rtHz at the output")

    # committed files and the test reference
    VA.parent.mkdir(parents=True, exist_ok=True)
    VA.write_text(render(model))
    WRAPPER.write_text(wrapper())
    say(f"wrote {VA.relative_to(ROOT)} and {WRAPPER.relative_to(ROOT)}")
    reference = [line for line in (out / "extracted" / "printed.txt").read_text().splitlines()
                 if _is_reference_line(line)]
    REFERENCE.write_text(f"# Generated by {GENERATOR}: the ac, noise and port lines of {source}\n"
                         + "\n".join(reference) + "\n")
    say(f"wrote {REFERENCE.relative_to(ROOT)}")
    return model


def _is_reference_line(line):
    """The ac and noise lines at the check frequencies, and the port bench's at f0."""
    match = PRINTED.match(line.strip())
    figure = re.search(r"\bf0_hz=(\S+?),", line)
    if not match or not figure:
        return False
    if match.group(1) == "veriloga_fit":
        return _nearest(float(figure.group(1)), (F0,)) is not None
    return match.group(1) in CHECK_BENCHES and _nearest(float(figure.group(1)), CHECK_FREQUENCIES) is not None


def check(out, osdi, model=WRAPPER, jobs=2, extracted_text=None):
    """The ac and noise benches on the extracted netlist and on the model at tt, compared; True when they agree."""
    out = Path(out)
    if extracted_text is None:
        say("extracted netlist over the check frequencies")
        extracted = simulate(BLOCK_CONFIG, CHECK_BENCHES, CHECK_FREQUENCIES, out / "extracted", jobs=jobs)
    else:
        extracted = read_printed_file(extracted_text, CHECK_BENCHES, CHECK_FREQUENCIES)
    say(f"model {model} over the check frequencies")
    modelled = simulate(MODEL_CONFIG, CHECK_BENCHES, CHECK_FREQUENCIES, out / "model", schematic=True,
                        defines={"model": model, "osdi": osdi}, jobs=jobs)
    return judge(extracted, modelled, report=out / "compare.md")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m diabalun_sizer.veriloga")
    commands = parser.add_subparsers(dest="command", required=True)
    fitter = commands.add_parser("fit", help="fit the model to the extracted netlist and write veriloga/cscd.va")
    fitter.add_argument("-o", "--out", default="build/veriloga/fit")
    fitter.add_argument("-j", "--jobs", type=int, default=2)
    checker = commands.add_parser("check", help="run the benches on the model and the extracted netlist")
    checker.add_argument("--osdi", default="build/veriloga/cscd.osdi")
    checker.add_argument("--model", default=str(WRAPPER.relative_to(ROOT)))
    checker.add_argument("--extracted", help="signoff sim output of the extracted netlist, in place of a run")
    checker.add_argument("-o", "--out", default="build/veriloga/check")
    checker.add_argument("-j", "--jobs", type=int, default=2)
    comparer = commands.add_parser("compare", help="compare two signoff sim outputs")
    comparer.add_argument("extracted")
    comparer.add_argument("model")
    comparer.add_argument("--report")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "fit":
            fit(ROOT / arguments.out, arguments.jobs)
            return 0
        if arguments.command == "check":
            osdi = Path(arguments.osdi).resolve()
            if not osdi.is_file():
                raise VerilogAError(f"{osdi}: the compiled model is missing; run make veriloga")
            agreed = check(Path(arguments.out).resolve(), osdi, Path(arguments.model).resolve(), arguments.jobs,
                           arguments.extracted)
        else:
            agreed = judge(read_printed_file(arguments.extracted, CHECK_BENCHES, CHECK_FREQUENCIES),
                           read_printed_file(arguments.model, CHECK_BENCHES, CHECK_FREQUENCIES), arguments.report)
    except VerilogAError as error:
        say(f"FAIL {error}")
        return 1
    say("the model agrees with the extracted netlist at f0" if agreed else "FAIL the model does not agree at f0")
    return 0 if agreed else 1


if __name__ == "__main__":
    sys.exit(main())
