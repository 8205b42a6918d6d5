"""Optimiser over the ngspice loop."""

import copy
import math
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import benches, bias_study, check, cscd, limits, spice

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "cscd.limits.toml"

# wiring allowance kept on every row, by the row's unit
WIRING = {"dB": 0.5, "deg": 3.0, "mA": 0.1}

# hard constraints
BALANCE_AT_TT_DB = 0.15
BALANCE_CORNER = "tt"

# candidate benches
BENCHES = ("op", "ac", "noise")
SCHEMATIC_BENCHES = {"op": "all", "ac": "locked", "noise": "locked"}

# figures that shift with extraction, from which the rows' figures follow
BASE_FIGURES = ("idd_ma", "gain_rfout1_db", "gain_rfout2_db", "phase_rfout1_deg", "phase_rfout2_deg",
                "nf_rfout1_db", "nf_rfout2_db")

# score taken off a candidate that breaks a hard constraint, and again for each wiring allowance of excess
PENALTY = 10.0

MISMATCH_SAMPLES = 40
LEAST_MIM_UM = 4.0

# Layout script limits, found by laying out and checking sizings across the space: fingers wider than
# 6 um break M1.f at the ring tie, an output capacitor narrower than 3 fingers plus 7 um lets the MOS
# capacitors reach the input plates, a loop resistor past 21.5 um meets the damping resistor, and a
# one-finger MOS capacitor has no room for its gate contacts.
WIDEST_FINGER_UM = 6.0
LOOP_RESISTOR_UM = (1.0, 21.5)


def least_cout_um(finger_width):
    return max(3 * finger_width + 7.0, 14.0)


def cap_fingers(count):
    """A MOS capacitor of none or at least two fingers, because one gate leaves no room for its contacts."""
    count = round(count)
    return 2 if count == 1 else count


# drain capacitor trim for the gain balance at tt
TRIM_MIM_UM = 40.0
TRIM_STEPS = 4
TRIM_TOLERANCE_DB = 0.03
AREA_LINE = re.compile(r"block ([\d.]+) x ([\d.]+) um, (\d+) um2")

_PRINTING = threading.Lock()


class OptimiseError(RuntimeError):
    pass


def say(text):
    with _PRINTING:
        print(f"size: {text}", flush=True)


# rows

@dataclass
class Row:
    name: str
    figure: str
    min: float | None
    max: float | None
    unit: str
    where: str

    @property
    def bench(self):
        return self.figure.partition(".")[0]

    @property
    def key(self):
        return self.figure.partition(".")[2]


@dataclass
class Margin:
    row: str
    condition: str
    value: float
    bound: float
    sense: str
    slack: float
    wiring: float

    @property
    def margin(self):
        """Slack left after the wiring allowance, in wiring allowances."""
        return (self.slack - self.wiring) / self.wiring


def spec_rows(path=LIMITS, benches_run=BENCHES):
    """The binding rows that the candidate benches measure."""
    rows = []
    for row in limits.load(path).rows:
        bench = row.figure.partition(".")[0]
        if row.stretch or row.samples or bench not in benches_run:
            continue
        if row.unit not in WIRING:
            raise OptimiseError(f"{path}: row {row.name} has unit {row.unit!r}, which has no wiring allowance")
        rows.append(Row(row.name, row.figure, row.min, row.max, row.unit, SCHEMATIC_BENCHES.get(bench, "locked")))
    return rows


def wrap(value, centre):
    """A phase within 180 deg of centre."""
    return centre + (value - centre + 180.0) % 360.0 - 180.0


def margins(figures, rows, locked, every=None):
    """Every bound of every row at its conditions; a figure that is missing stops the count."""
    every = list(figures) if every is None else every
    found = []
    for row in rows:
        conditions = {"all": every, "locked": locked}.get(row.where, [row.where])
        for condition in conditions:
            if condition not in figures or row.key not in figures[condition]:
                raise OptimiseError(f"{row.name}: no {row.key} at {condition}")
            value = figures[condition][row.key]
            wiring = WIRING[row.unit]
            if row.min is not None:
                found.append(Margin(row.name, condition, value, row.min, "min", value - row.min, wiring))
            if row.max is not None:
                found.append(Margin(row.name, condition, value, row.max, "max", row.max - value, wiring))
    return found


def least(found):
    """The smallest margin; the first of equal ones."""
    if not found:
        raise OptimiseError("no margins to compare")
    return min(found, key=lambda item: item.margin)


def violations(figures, supply_limit_ma, balance_limit_db=BALANCE_AT_TT_DB, balance_corner=BALANCE_CORNER):
    """Hard constraints broken: the gain difference at tt and the supply current everywhere."""
    broken = []
    if balance_corner not in figures or "gain_diff_db" not in figures[balance_corner]:
        raise OptimiseError(f"no gain difference at {balance_corner}")
    value = figures[balance_corner]["gain_diff_db"]
    if value > balance_limit_db:
        broken.append((f"gain difference {value:.3f} dB at {balance_corner} (at most {balance_limit_db:g})",
                       (value - balance_limit_db) / WIRING["dB"]))
    for condition, values in figures.items():
        if "idd_ma" not in values:
            raise OptimiseError(f"no supply current at {condition}")
        if values["idd_ma"] > supply_limit_ma:
            broken.append((f"supply current {values['idd_ma']:.3f} mA at {condition} (at most {supply_limit_ma:g})",
                           (values["idd_ma"] - supply_limit_ma) / WIRING["mA"]))
    return broken


def phase_violations(figures, corner=BALANCE_CORNER):
    """Each output's schematic phase at tt outside the prediction check's window around its ideal."""
    broken = []
    window = check.PHASE_WINDOW_DEG
    for output, ideal in check.OUTPUTS.items():
        key = f"phase_{output}_deg"
        if corner not in figures or key not in figures[corner]:
            raise OptimiseError(f"no {key} at {corner}")
        error = wrap(figures[corner][key], ideal) - ideal
        if abs(error) > window:
            broken.append((f"{output.upper()} phase {error:+.1f} deg from {ideal:g} deg at {corner} "
                           f"(window {window:g})", (abs(error) - window) / WIRING["deg"]))
    return broken


def supply_limit(path=LIMITS):
    for row in limits.load(path).rows:
        if row.figure == "op.idd_ma" and not row.samples and row.max is not None:
            return row.max
    raise OptimiseError(f"{path}: no supply current row")


# shifts from schematic to extracted

def derive(values):
    """The rows' figures from the base figures of one condition."""
    values = dict(values)
    if "gain_rfout1_db" in values and "gain_rfout2_db" in values:
        values["gain_diff_db"] = abs(values["gain_rfout1_db"] - values["gain_rfout2_db"])
    if "phase_rfout1_deg" in values and "phase_rfout2_deg" in values:
        values["phase_diff_deg"] = (values["phase_rfout1_deg"] - values["phase_rfout2_deg"]) % 360.0
    if "nf_rfout1_db" in values and "nf_rfout2_db" in values:
        values["nf_worst_db"] = max(values["nf_rfout1_db"], values["nf_rfout2_db"])
    return values


def measure_shifts(schematic, extracted):
    """Extracted less schematic, for each base figure at each condition that both hold."""
    shifts = {}
    for condition, values in extracted.items():
        if condition not in schematic:
            continue
        shift = {name: values[name] - schematic[condition][name] for name in BASE_FIGURES
                 if name in values and name in schematic[condition]}
        if shift:
            shifts[condition] = shift
    return shifts


def correct(figures, shifts):
    """Schematic figures moved by the shifts, with the rows' figures derived again."""
    corrected = {}
    for condition, values in figures.items():
        moved = dict(values)
        for name, shift in shifts.get(condition, {}).items():
            if name in moved:
                moved[name] += shift
        corrected[condition] = derive(moved)
    return corrected


# search space

@dataclass
class Space:
    finger_widths: tuple
    lengths: tuple = (0.13, 0.15, 0.18)
    fingers: tuple = (8, 48)
    r1_segments: tuple = (2, 4, 8)
    r2_per_r1: tuple = (0.5, 4.0)
    unit_length_um: tuple = (1.0, 12.0)
    cs_side_um: tuple = (0.0, 20.0)
    source_cap_per_finger: tuple = (0.0, 1.5)
    drain_cap_per_finger: tuple = (0.0, 0.25)
    cin_side_um: tuple = (20.0, 45.0)
    cout_side_um: tuple = (10.0, 40.0)
    m1_current_ma: tuple = (1.0, 1.8)
    output_fingers: tuple = (2, 12)


def suggest(trial, space):
    """One candidate's knobs from an optuna trial."""
    return {
        "finger_width_um": trial.suggest_categorical("finger_width_um", list(space.finger_widths)),
        "length_um": trial.suggest_categorical("length_um", list(space.lengths)),
        "fingers": trial.suggest_int("fingers", *space.fingers),
        "r1_segments": trial.suggest_categorical("r1_segments", list(space.r1_segments)),
        "r2_per_r1": trial.suggest_float("r2_per_r1", *space.r2_per_r1, step=0.01),
        "unit_length_um": trial.suggest_float("unit_length_um", *space.unit_length_um, step=0.01),
        "cs_side_um": trial.suggest_float("cs_side_um", *space.cs_side_um, step=0.1),
        "source_cap_per_finger": trial.suggest_float("source_cap_per_finger", *space.source_cap_per_finger, step=0.01),
        "drain_cap_per_finger": trial.suggest_float("drain_cap_per_finger", *space.drain_cap_per_finger, step=0.01),
        "cin_side_um": trial.suggest_float("cin_side_um", *space.cin_side_um, step=0.1),
        "cout_side_um": trial.suggest_float("cout_side_um", *space.cout_side_um, step=0.1),
        "m1_current_ma": trial.suggest_float("m1_current_ma", *space.m1_current_ma, step=0.01),
        "output_fingers": trial.suggest_int("output_fingers", *space.output_fingers),
    }


ORDER = ("cell", "m1", "resistor_unit", "r1_segments", "r2_segments", "cs", "cd", "source_cap_fingers",
         "drain_cap_fingers", "cin", "cout", "decoupling", "bias")


def _square(side):
    return {"width_um": float(side), "length_um": float(side)}


def apply(base, knobs, bias):
    """The base sizing with a candidate's knobs set, in the order of designs/cscd.yaml.

    bias gives the loop resistor's length for a loop current; CD is left to the trim."""
    sizing = copy.deepcopy(base)
    segments = knobs["r1_segments"]
    fingers = max(segments, segments * round(knobs["fingers"] / segments))
    sizing["m1"] = {"finger_width_um": float(knobs["finger_width_um"]), "length_um": float(knobs["length_um"]),
                    "fingers": int(fingers)}
    sizing["resistor_unit"]["length_um"] = round(float(knobs["unit_length_um"]), 2)
    sizing["r1_segments"] = int(segments)
    sizing["r2_segments"] = max(1, round(segments * knobs["r2_per_r1"]))
    if knobs["cs_side_um"] >= LEAST_MIM_UM:
        sizing["cs"] = _square(round(knobs["cs_side_um"], 2))
    else:
        sizing.pop("cs", None)
    sizing.pop("cd", None)
    sizing["source_cap_fingers"] = cap_fingers(fingers * knobs["source_cap_per_finger"])
    sizing["drain_cap_fingers"] = cap_fingers(fingers * knobs["drain_cap_per_finger"])
    sizing["cin"] = _square(round(knobs["cin_side_um"], 2))
    sizing["cout"] = _square(round(max(knobs["cout_side_um"], least_cout_um(knobs["finger_width_um"])), 2))
    loop = sizing["bias"]["loop"]
    loop["output_fingers"] = int(knobs["output_fingers"])
    current = knobs["m1_current_ma"] * 1e-3 * sizing["bias"]["replica_fingers"] / fingers
    current *= loop["pmos"]["fingers"] / loop["output_fingers"]
    length = bias(current)
    loop["resistor"]["length_um"] = round(min(max(length, LOOP_RESISTOR_UM[0]), LOOP_RESISTOR_UM[1]), 2)
    return ordered(sizing)


def ordered(sizing):
    return {key: sizing[key] for key in ORDER if key in sizing}


def knobs_of(sizing, space, current_ma):
    """The knobs that give a sizing back, clipped into the space, with M1's current at tt given."""
    def clip(value, bounds):
        return min(max(value, bounds[0]), bounds[1])

    def side(key, bounds):
        rect = sizing.get(key)
        return clip(round(rect["width_um"], 1), bounds) if rect else 0.0

    def nearest(value, choices):
        return min(choices, key=lambda choice: abs(choice - value))

    loop = sizing["bias"]["loop"]
    fingers = clip(sizing["m1"]["fingers"], space.fingers)
    return {
        "finger_width_um": nearest(sizing["m1"]["finger_width_um"], space.finger_widths),
        "length_um": nearest(sizing["m1"]["length_um"], space.lengths),
        "fingers": fingers,
        "r1_segments": nearest(sizing["r1_segments"], space.r1_segments),
        "r2_per_r1": clip(round(sizing["r2_segments"] / sizing["r1_segments"], 2), space.r2_per_r1),
        "unit_length_um": clip(round(sizing["resistor_unit"]["length_um"], 2), space.unit_length_um),
        "cs_side_um": side("cs", space.cs_side_um),
        "source_cap_per_finger": clip(round(sizing["source_cap_fingers"] / fingers, 2), space.source_cap_per_finger),
        "drain_cap_per_finger": clip(round(sizing["drain_cap_fingers"] / fingers, 2), space.drain_cap_per_finger),
        "cin_side_um": clip(round(sizing["cin"]["width_um"], 1), space.cin_side_um),
        "cout_side_um": clip(round(sizing["cout"]["width_um"], 1), space.cout_side_um),
        "m1_current_ma": clip(round(current_ma, 2), space.m1_current_ma),
        "output_fingers": clip(loop["output_fingers"], space.output_fingers),
    }


def penalised(margin, broken):
    if not broken:
        return margin
    return margin - PENALTY * (1 + sum(excess for _, excess in broken))


def best_first(items):
    """Those that break no hard constraint first, each group by score; equal ones keep their order."""
    return sorted((item for item in items if item.score is not None), key=lambda item: (bool(item.broken), -item.score))


# one candidate on the schematic

@dataclass
class Result:
    number: int
    knobs: dict
    sizing: dict
    raw: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    margins: list = field(default_factory=list)
    broken: list = field(default_factory=list)
    failed: str = ""
    final_sizing: dict | None = None

    @property
    def feasible(self):
        return not self.failed and not self.broken

    @property
    def worst(self):
        return least(self.margins) if self.margins else None

    @property
    def score(self):
        """Least margin, less the penalty when a hard constraint breaks; none when a run failed."""
        if self.failed:
            return None
        return penalised(self.worst.margin, self.broken)


@dataclass
class Setting:
    conditions: list
    locked: list
    rows: list
    shifts: dict
    supply_limit_ma: float


def setting(shifts):
    conditions = bias_study.conditions()
    spec = limits.load(LIMITS)
    return Setting(conditions=conditions, locked=[corner.name for corner in spec.corners], rows=spec_rows(),
                   shifts=shifts, supply_limit_ma=supply_limit())


def sizing_text(sizing, title):
    return f"# CS/CD balun sizing\n# {title}\n" + yaml.safe_dump(sizing, sort_keys=False)


def load_sizing(sizing, folder, title="Candidate of the optimiser."):
    """Write a sizing into its folder and read it back through the schema."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sizing.yaml"
    path.write_text(sizing_text(sizing, title))
    return cscd.load(path)


def schematic_runs(cells, setting, folder, kinds=SCHEMATIC_BENCHES):
    """Bench runs of one netlist: each bench at its conditions, one after the other."""
    figures = {}
    for corner in setting.conditions:
        for kind, where in kinds.items():
            if where == "locked" and corner.name not in setting.locked:
                continue
            figures.setdefault(corner.name, {}).update(
                benches.run(kind, cells, corner, Path(folder) / corner.name / kind))
    return figures


def condition(setting, name):
    for corner in setting.conditions:
        if corner.name == name:
            return corner
    raise OptimiseError(f"no condition {name!r}")


def trim(sizing, setting, folder):
    """The drain MIM that brings RFOUT2's corrected gain at tt down to RFOUT1's.

    CD only lowers RFOUT2, so a candidate whose RFOUT2 is already the lower one keeps none, and one that
    needs more than the largest trim keeps the largest. Regula falsi runs on the MIM's area."""
    corner = condition(setting, BALANCE_CORNER)
    shift = setting.shifts.get(BALANCE_CORNER, {})

    def with_drain(side):
        trial = dict(sizing)
        trial.pop("cd", None)
        if side:
            trial["cd"] = _square(side)
        return ordered(trial)

    def difference(side, step):
        run = Path(folder) / f"trim_{step}"
        parsed = load_sizing(with_drain(side), run)
        figures = benches.run("ac", cscd.netlist(parsed), corner, run / "ac")
        return (figures["gain_rfout1_db"] + shift.get("gain_rfout1_db", 0.0)
                - figures["gain_rfout2_db"] - shift.get("gain_rfout2_db", 0.0))

    # bracket the balance
    low_area, low = 0.0, difference(0.0, 0)
    if low >= -TRIM_TOLERANCE_DB:
        return with_drain(0.0)
    high_area, high = TRIM_MIM_UM ** 2, difference(TRIM_MIM_UM, 1)
    if high <= 0:
        return with_drain(TRIM_MIM_UM)

    # close in on the area
    best_side, best = (0.0, low) if abs(low) < abs(high) else (TRIM_MIM_UM, high)
    for step in range(TRIM_STEPS):
        area = low_area + (high_area - low_area) * -low / (high - low)
        side = max(LEAST_MIM_UM, round(math.sqrt(area), 1))
        value = difference(side, step + 2)
        if abs(value) < abs(best):
            best_side, best = side, value
        if abs(value) < TRIM_TOLERANCE_DB:
            break
        if value < 0:
            low_area, low = side * side, value
        else:
            high_area, high = side * side, value
    return with_drain(best_side)


def evaluate(number, knobs, sizing, setting, folder):
    """One candidate trimmed, then its schematic figures corrected and held to the rows and hard constraints."""
    result = Result(number=number, knobs=knobs, sizing=sizing)
    try:
        result.sizing = sizing = trim(sizing, setting, folder)
        parsed = load_sizing(sizing, folder)
        result.raw = schematic_runs(cscd.netlist(parsed), setting, folder)
    except (cscd.SizingError, spice.SimulationError) as error:
        result.failed = str(error)
        return result
    result.figures = correct(result.raw, setting.shifts)
    result.margins = margins(result.figures, setting.rows, setting.locked)
    result.broken = violations(result.figures, setting.supply_limit_ma)
    return result


# search

def sampler_for(kind, seed, budget):
    import optuna

    if kind == "random":
        return optuna.samplers.RandomSampler(seed=seed)
    if kind == "tpe":
        return optuna.samplers.TPESampler(seed=seed, multivariate=True, n_startup_trials=max(4, min(20, budget // 4)))
    raise OptimiseError(f"unknown sampler {kind!r}; known: tpe, random")


def describe(result):
    if result.failed:
        return f"failed ({result.failed.splitlines()[0][:120]})"
    worst = result.worst
    text = f"least margin {worst.margin:+.2f} ({worst.row} at {worst.condition})"
    if result.broken:
        text += "; breaks " + "; ".join(reason for reason, _ in result.broken)
    return text


def search(base, space, budget, seed, setting, folder, bias, workers=2, sampler="tpe", start=None,
           evaluator=evaluate, log=say):
    """Exactly budget candidates, asked in batches of workers and told in order, so a seed repeats the run."""
    import optuna

    if budget < 1:
        raise OptimiseError(f"the budget must be at least one candidate, not {budget}")
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(direction="maximize", sampler=sampler_for(sampler, seed, budget))
    if start is not None:
        study.enqueue_trial(knobs_of(start["sizing"], space, start["current_ma"]))
    folder = Path(folder)
    results = []
    best = None
    with ThreadPoolExecutor(workers) as pool:
        while len(results) < budget:
            trials = [study.ask() for _ in range(min(workers, budget - len(results)))]
            jobs = []
            for trial in trials:
                number = len(results) + len(jobs) + 1
                knobs = suggest(trial, space)
                jobs.append(pool.submit(evaluator, number, knobs, apply(base, knobs, bias), setting,
                                        folder / f"candidate_{number:04d}"))
            for trial, job in zip(trials, jobs):
                result = job.result()
                if result.failed:
                    study.tell(trial, state=optuna.trial.TrialState.FAIL)
                else:
                    study.tell(trial, result.score)
                results.append(result)
                if result.feasible and (best is None or result.score > best.score):
                    best = result
                lead = f"best {best.score:+.2f} at {best.number}" if best else "none feasible yet"
                log(f"{sampler} {result.number}/{budget}: {describe(result)}; {lead}")
    if len(results) != budget:
        raise OptimiseError(f"{len(results)} candidates evaluated against a budget of {budget}")
    return results


def ranked(results):
    """Feasible candidates, best first; equal scores keep their order."""
    return [result for result in best_first(results) if result.feasible]


def first_feasible(results):
    return next((result.number for result in results if result.feasible), None)


# layout, extraction and final runs

EXTRACT_CONFIG = """kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["cscd"]
layout = "{layout}"
schematic = "{schematic}"

[[cell]]
name = "cscd"
ports = "RFIN RFOUT1 RFOUT2 VDD VSS"
parasitics = "rc"
"""


def _command(command, what, cwd=ROOT):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise OptimiseError(f"{what}: {command[0]} is not on PATH") from error
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise OptimiseError(f"{what} failed (exit {result.returncode}): {' / '.join(tail)}")
    return result.stdout


def lay_out(sizing_path, folder):
    """GDS and extracted netlist of one sizing; gives the extracted text and the block area."""
    folder = Path(folder).resolve()
    gds = folder / "gds" / "cscd.gds"
    schematic = folder / "cells" / "cscd.spice"
    for path in (gds, schematic):
        path.parent.mkdir(parents=True, exist_ok=True)
    sizing = cscd.load(sizing_path)
    schematic.write_text(cscd.netlist(sizing))
    printed = _command(["make", "-s", "cscd-gds", f"CSCD_SIZING={Path(sizing_path).resolve()}", f"CSCD_GDS={gds}"],
                       f"layout of {sizing_path}")
    match = AREA_LINE.search(printed)
    if not match:
        raise OptimiseError(f"layout of {sizing_path}: the script printed no block size")
    config = folder / "extract.toml"
    config.write_text(EXTRACT_CONFIG.format(layout=gds.parent / "{cell}.gds", schematic=schematic.parent / "{cell}.spice"))
    printed = _command(["signoff", "run", str(config), "--only", "drc,lvs", "-j", "1", "--out", str(folder / "signoff")],
                       f"DRC and LVS of {sizing_path}")
    for check_name in ("drc", "lvs"):
        if not re.search(rf"(?m)^PASS\s+{check_name}\b", printed):
            raise OptimiseError(f"{check_name.upper()} of {sizing_path} did not pass; see {folder / 'signoff'}")
    _command(["signoff", "extract", str(config), "cscd", "--to", str(folder / "extracted")],
             f"extraction of {sizing_path}")
    extracted = folder / "extracted" / "cscd.spice"
    if not extracted.is_file():
        raise OptimiseError(f"extraction of {sizing_path}: no {extracted}")
    return extracted.read_text(), float(match.group(3))


@dataclass
class Final:
    name: str
    sizing_path: str
    number: int | None = None
    area_um2: float | None = None
    schematic: dict = field(default_factory=dict)
    extracted: dict = field(default_factory=dict)
    shifts: dict = field(default_factory=dict)
    p1db: dict = field(default_factory=dict)
    mismatch: list = field(default_factory=list)
    margins: list = field(default_factory=list)
    locked_margins: list = field(default_factory=list)
    broken: list = field(default_factory=list)
    ideal: list = field(default_factory=list)
    failed: str = ""
    before_trim: object = None

    @property
    def worst(self):
        return least(self.margins) if self.margins else None

    @property
    def locked_worst(self):
        return least(self.locked_margins) if self.locked_margins else None

    @property
    def score(self):
        if self.failed or not self.margins:
            return None
        return penalised(self.worst.margin, self.broken)


def _run_all(tasks, workers):
    """Bench runs in parallel, one thread and one folder each, in the order given."""
    def one(task):
        kind, cells, corner, folder, seed, mismatch = task
        return benches.run(kind, cells, corner, folder, seed=seed, mismatch=mismatch)

    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(one, tasks))


def characterise(name, sizing_path, setting, folder, workers=2, p1db=True, samples=MISMATCH_SAMPLES, log=say):
    """A sizing laid out and extracted, with every bench at every condition on both netlists."""
    final = Final(name=name, sizing_path=str(sizing_path))
    folder = Path(folder)
    try:
        sizing = cscd.load(sizing_path)
        extracted_text, final.area_um2 = lay_out(sizing_path, folder / "layout")
        log(f"{name}: laid out and extracted, {final.area_um2:.0f} um2")
        netlists = {"schematic": cscd.netlist(sizing), "extracted": extracted_text}
        tasks, keys = [], []
        for view, cells in netlists.items():
            for corner in setting.conditions:
                for kind in BENCHES:
                    tasks.append((kind, cells, corner, folder / view / corner.name / kind, 1, False))
                    keys.append((view, corner.name))
        if p1db:
            for corner in setting.conditions:
                if corner.name in setting.locked:
                    tasks.append(("p1db", extracted_text, corner, folder / "extracted" / corner.name / "p1db", 1, False))
                    keys.append(("p1db", corner.name))
        tt = next(corner for corner in setting.conditions if corner.name == BALANCE_CORNER)
        for seed in range(1, samples + 1):
            tasks.append(("ac", extracted_text, tt, folder / "mismatch" / f"sample_{seed}", seed, True))
            keys.append(("mismatch", seed))
        for (view, key), figures in zip(keys, _run_all(tasks, workers)):
            if view == "p1db":
                final.p1db[key] = figures["ip1db_dbm"]
            elif view == "mismatch":
                final.mismatch.append(figures["gain_diff_db"])
            else:
                getattr(final, view).setdefault(key, {}).update(figures)
    except (cscd.SizingError, spice.SimulationError, OptimiseError) as error:
        final.failed = str(error)
        log(f"{name}: failed: {final.failed}")
        return final
    final.shifts = measure_shifts(final.schematic, final.extracted)
    every = [corner.name for corner in setting.conditions]
    final.margins = margins(final.extracted, [_everywhere(row) for row in setting.rows], setting.locked, every)
    final.margins += p1db_margins(final.p1db)
    final.locked_margins = [item for item in final.margins if item.condition in setting.locked]
    final.broken = violations(final.extracted, setting.supply_limit_ma)
    final.ideal = [reason for reason, _ in phase_violations(final.schematic)]
    worst = final.worst
    log(f"{name}: after extraction least margin {worst.margin:+.2f} ({worst.row} at {worst.condition})"
        + (f"; breaks {'; '.join(reason for reason, _ in final.broken)}" if final.broken else ""))
    return final


def _everywhere(row):
    """A row of the locked corners held at the crossings as well."""
    where = "all" if row.where == "locked" else row.where
    return Row(row.name, row.figure, row.min, row.max, row.unit, where)


def p1db_margins(values, path=LIMITS):
    rows = [row for row in limits.load(path).rows if row.figure == "p1db.ip1db_dbm" and not row.samples]
    found = []
    for row in rows:
        for condition, value in values.items():
            if row.min is not None:
                found.append(Margin(row.name, condition, value, row.min, "min", value - row.min, WIRING["dB"]))
    return found


def spread(values):
    if not values:
        return None
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / max(1, len(values) - 1))
    return {"samples": len(values), "greatest": max(values), "mean": mean, "sigma": sigma}


def distinct(results):
    """The first of each set of candidates with the same sizing."""
    seen, kept = set(), []
    for result in results:
        key = yaml.safe_dump(result.sizing, sort_keys=True)
        if key not in seen:
            seen.add(key)
            kept.append(result)
    return kept


# the stage

REFERENCE = ROOT / "designs" / "cscd.yaml"


@dataclass
class Outcome:
    budget: int
    seed: int
    sampler: str
    workers: int
    reference_path: str
    results: list
    reference: Final
    finals: list
    chosen: dict
    chosen_name: str
    p1db: bool
    samples: int


def optimise(base, space, budget, seed, folder, bias, start_current_ma, workers=2, finals=3, p1db=True,
             samples=MISMATCH_SAMPLES, reference=REFERENCE, sampler="tpe", log=say):
    """Shifts from the reference layout, the search on corrected schematic figures, then the finals extracted."""
    folder = Path(folder)

    # measure the shifts on the last layout
    log(f"optimiser: schematic-to-extracted shifts from the layout of {reference}")
    measured = characterise("reference", reference, setting({}), folder / "reference", workers, p1db, 0, log)
    if measured.failed:
        raise OptimiseError(f"the reference {reference} could not be laid out and run: {measured.failed}")
    chosen_setting = setting(measured.shifts)

    # search from the table stage
    log(f"optimiser: {budget} candidates, {sampler} sampler, seed {seed}, {workers} at a time")
    start = {"sizing": base, "current_ma": start_current_ma}
    results = search(base, space, budget, seed, chosen_setting, folder, bias, workers, sampler, start=start, log=log)

    # lay out the best few and rank them after extraction
    ran = best_first(results)
    picks = distinct(ran)[:finals]
    done = []
    for index, result in enumerate(picks, 1):
        path = folder / f"final_{index}"
        load_sizing(result.sizing, path / "first", f"Candidate {result.number} of the optimiser, final {index}.")
        log(f"optimiser: final {index} is candidate {result.number} ({describe(result)})")
        first = characterise(f"final {index} as searched", path / "first" / "sizing.yaml", chosen_setting,
                             path / "first" / "runs", workers, False, 0, log)
        first.number = result.number
        final = first
        if not first.failed:
            # trim CD again with this layout's own shifts, then lay out and run the trimmed sizing
            try:
                trimmed = trim(result.sizing, setting(first.shifts), path / "trim")
            except spice.SimulationError as error:
                first.failed = f"trim on its own shifts: {error}"
            else:
                result.final_sizing = trimmed
                load_sizing(trimmed, path, f"Candidate {result.number} of the optimiser, final {index}, "
                                           "CD trimmed on its own layout's shifts.")
                final = characterise(f"final {index}", path / "sizing.yaml", chosen_setting, path / "runs", workers,
                                     p1db, samples, log)
                final.before_trim = first
        final.number = result.number
        done.append(final)
    order = best_first(done)
    feasible = [final for final in order if not final.broken]
    if feasible or order:
        best = (feasible or order)[0]
        chosen = next(result.final_sizing or result.sizing for result in picks if result.number == best.number)
        name = f"{best.name}, candidate {best.number}"
    elif ran:
        chosen, name = ran[0].sizing, f"candidate {ran[0].number} (schematic only, no final ran)"
    else:
        raise OptimiseError(f"every one of the {budget} candidates failed to run")
    return Outcome(budget=budget, seed=seed, sampler=sampler, workers=workers, reference_path=str(reference),
                   results=results, reference=measured, finals=done, chosen=chosen, chosen_name=name,
                   p1db=p1db, samples=samples)


# report

def _margin_text(item):
    return f"{item.margin:+.2f} ({item.row} at {item.condition})" if item else "none"


def report_lines(outcome):
    results = outcome.results
    failed = [result for result in results if result.failed]
    feasible = [result for result in results if result.feasible]
    first = first_feasible(results)
    best = ranked(results)[0] if feasible else None
    lines = [
        "## Optimiser stage", "",
        f"The {outcome.sampler} sampler of optuna (seed {outcome.seed}) proposed exactly {outcome.budget} candidates, "
        f"{outcome.workers} at a time, starting from the table stage. Each ran op, ac and noise at the locked corners "
        "and op at the crossings on the schematic, moved by the shifts below. A margin is the slack to a binding row "
        "less the wiring allowance (0.5 dB, 3 deg, 0.1 mA), counted in wiring allowances, and the score is the least "
        f"of them. The hard constraints are the gain difference at tt (at most {BALANCE_AT_TT_DB:g} dB) and the supply "
        f"current at every condition. The drain MIM of each candidate is trimmed first for equal gains at tt.",
        "",
        "| Candidates | Count |", "|---|---|",
        f"| evaluated | {len(results)} |", f"| feasible | {len(feasible)} |",
        f"| infeasible | {len(results) - len(feasible) - len(failed)} |", f"| failed to run | {len(failed)} |",
        f"| first feasible | {first if first is not None else 'none'} |",
        f"| best schematic score | {f'{best.score:+.2f} (candidate {best.number})' if best else 'none'} |", "",
    ]
    if failed:
        lines += ["Candidates that failed to run:", ""]
        lines += [f"- candidate {result.number}: {result.failed.splitlines()[0]}" for result in failed]
        lines.append("")
    lines += [f"### Shifts measured on the layout of {outcome.reference_path}", "",
              "Extracted less schematic, added to every candidate's schematic figures.", "",
              "| Condition | " + " | ".join(BASE_FIGURES) + " |", "|---|" + "---|" * len(BASE_FIGURES)]
    for condition, shift in outcome.reference.shifts.items():
        lines.append(f"| {condition} | " + " | ".join(
            f"{shift[name]:+.3f}" if name in shift else "" for name in BASE_FIGURES) + " |")
    stretch = {row.name: row for row in limits.load(LIMITS).rows if row.stretch}
    lines += ["", "### Finals after extraction", "",
              "Every bench at every condition on sign-off's extraction of each layout. The least margin covers the "
              "crossings too; the locked column covers tt, ss_hot and ff_cold only. Each final is laid out as searched, "
              "its drain MIM is trimmed again with the shifts of that layout, and the trimmed sizing is laid out and "
              "ranked. The stretch rows are "
              f"{stretch['area'].max:g} um2 of area and {stretch['gain_difference_mc'].max:g} dB of gain difference "
              "for every mismatch sample at tt.", "",
              "| Layout | Candidate | Area (um2) | Least margin | Locked corners | Input P1dB worst (dBm) | "
              "Gain difference over mismatch at tt (dB) | Broken | Outside the ideal-phase window |",
              "|---|---|---|---|---|---|---|---|---|"]
    shown = [outcome.reference]
    for final in outcome.finals:
        shown += [final.before_trim, final] if final.before_trim is not None else [final]
    for final in shown:
        if final.failed:
            lines.append(f"| {final.name} | {final.number or ''} | | failed: {final.failed.splitlines()[0]} | | | | | |")
            continue
        p1db_text = f"{min(final.p1db.values()):.2f}" if final.p1db else "not run"
        mismatch = spread(final.mismatch)
        mismatch_text = (f"greatest {mismatch['greatest']:.3f}, sigma {mismatch['sigma']:.3f} "
                         f"({mismatch['samples']} samples)") if mismatch else "not run"
        broken = "; ".join(reason for reason, _ in final.broken) or "none"
        lines.append(f"| {final.name} | {final.number or 'committed'} | {final.area_um2:.0f} | "
                     f"{_margin_text(final.worst)} | {_margin_text(final.locked_worst)} | {p1db_text} | "
                     f"{mismatch_text} | {broken} | {'; '.join(final.ideal) or 'none'} |")
    lines += ["", "### Shifts re-measured on each final", "",
              "Extracted less schematic at the locked corners, on each final's own layout.", "",
              "| Layout | Condition | " + " | ".join(BASE_FIGURES) + " |", "|---|---|" + "---|" * len(BASE_FIGURES)]
    for final in outcome.finals:
        for condition, shift in final.shifts.items():
            if condition in outcome.reference.shifts and condition in locked_names():
                lines.append(f"| {final.name} | {condition} | " + " | ".join(
                    f"{shift[name]:+.3f}" if name in shift else "" for name in BASE_FIGURES) + " |")
    lines += ["", f"Chosen: {outcome.chosen_name}.", ""]
    return lines


def locked_names():
    return [corner.name for corner in limits.load(LIMITS).corners]


def candidates_csv(results):
    names = list(results[0].knobs) if results else []
    lines = [",".join(["candidate", "state", "score", "least_row", "least_condition"] + names + ["reason"])]
    for result in results:
        state = "failed" if result.failed else "feasible" if result.feasible else "infeasible"
        worst = result.worst
        reason = result.failed.splitlines()[0] if result.failed else "; ".join(text for text, _ in result.broken)
        lines.append(",".join([str(result.number), state, "" if result.score is None else f"{result.score:.4f}",
                               worst.row if worst else "", worst.condition if worst else ""]
                              + [f"{result.knobs[name]:g}" for name in names] + ['"' + reason.replace('"', "'") + '"']))
    return "\n".join(lines) + "\n"
