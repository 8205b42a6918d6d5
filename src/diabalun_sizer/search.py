"""Optimiser over the ngspice loop, for any block that describes itself to it."""

import statistics
import subprocess
import threading
import warnings
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import benches, check, limits, spice

ROOT = Path(__file__).resolve().parents[2]

# Margins of rows in different units are compared in these steps. They are the first sizer's wiring
# allowances, kept as a common scale only: nothing is charged by them.
SCALE = {"dB": 0.5, "deg": 3.0, "mA": 0.1, "%": 1.0}

# mismatch allowance, in sigmas of each row's figure
SIGMAS = 3.0

# hard constraints
BALANCE_AT_TT_DB = 0.15
BALANCE_CORNER = "tt"

# candidate benches of a block without benches of its own, each at every condition
BENCHES = ("op", "ac", "noise")

# figures that shift with extraction, from which the rows' figures follow
BASE_FIGURES = ("idd_ma", "gain_rfout1_db", "gain_rfout2_db", "phase_rfout1_deg", "phase_rfout2_deg",
                "nf_rfout1_db", "nf_rfout2_db")

# score taken off a candidate that breaks a hard constraint, and again for each scale step of excess
PENALTY = 10.0

MISMATCH_SAMPLES = 40
# candidates asked of the sampler at once, whatever the count of workers
BATCH = 8

# local stage after a stalled TPE search
STALL_SHARE = 5
IMPROVEMENT = 0.01
LOCAL_SIGMA = 0.1
_PRINTING = threading.Lock()


class OptimiseError(RuntimeError):
    pass


def say(text):
    with _PRINTING:
        print(f"size: {text}", flush=True)


# what the search asks of a block

class Block:
    """The knobs, netlist, checks and layout of one block; each block package gives one."""
    name = ""
    title = ""
    bench_dir = benches.BENCH_DIR
    laid_out = True
    benches = BENCHES
    fixed_in_local = ()
    final_samples = (("ac", "tt"), ("ac", "ss_cold"), ("op", "ff_hot"))
    reference = None
    record = None
    prepare_note = ""
    candidate_note = ""
    final_note = ""

    def suggest(self, trial, space, fixed=None):
        raise NotImplementedError

    def apply(self, base, knobs, bias):
        raise NotImplementedError

    def knobs_of(self, sizing, space, current_ma):
        raise NotImplementedError

    def load(self, path):
        raise NotImplementedError

    def netlist(self, parsed):
        raise NotImplementedError

    def sizing_text(self, sizing, title):
        return f"# {self.title} sizing\n# {title}\n" + yaml.safe_dump(sizing, sort_keys=False)

    def prepare(self, sizing, setting, folder):
        """The candidate as it is run, after any trim of the block's own."""
        return sizing

    def candidate_checks(self, result, sizing, setting, folder):
        """Hard constraints of the block's own on a candidate."""
        return []

    def final_checks(self, final, setting):
        """Hard constraints of the block's own on a final's figures."""
        return []

    def lay_out(self, sizing_path, folder):
        """Extracted netlist and area of a layout, or None for a block that has no layout."""
        return None

    def final_runs(self, final, sizing, setting, folder, log=say):
        """Runs of the block's own on a final, such as a planted fault's variant."""

    def final_columns(self):
        """Extra columns of the finals table, as (title, text of a final)."""
        return []


# rows

@dataclass
class Row:
    name: str
    figure: str
    min: float | None
    max: float | None
    unit: str

    @property
    def bench(self):
        return self.figure.partition(".")[0]

    @property
    def key(self):
        return self.figure.partition(".")[2]

    @property
    def scale(self):
        return SCALE[self.unit]


@dataclass
class Margin:
    row: str
    condition: str
    value: float
    bound: float
    sense: str
    slack: float
    scale: float
    allowance: float = 0.0
    mismatch: float = 0.0

    @property
    def margin(self):
        """Slack left after the shift spread and the mismatch allowance, in scale steps of the row's unit."""
        return (self.slack - self.allowance - self.mismatch) / self.scale


def spec_rows(path=None, benches_run=BENCHES, spec=None):
    """The binding rows that the candidate benches measure, of a limits file or a judged specification."""
    rows = []
    for row in (spec.rows if spec is not None else limits.load(path or limits.LOCKED).rows):
        bench = row.figure.partition(".")[0]
        if row.stretch or row.samples or bench not in benches_run:
            continue
        if row.unit not in SCALE:
            raise OptimiseError(f"{path}: row {row.name} has unit {row.unit!r}, which has no scale step")
        rows.append(Row(row.name, row.figure, row.min, row.max, row.unit))
    return rows


def wrap(value, centre):
    """A phase within 180 deg of centre."""
    return centre + (value - centre + 180.0) % 360.0 - 180.0


def bounds(row, value):
    """Slack to each bound of a row: (sense, bound, slack)."""
    found = []
    if row.min is not None:
        found.append(("min", row.min, value - row.min))
    if row.max is not None:
        found.append(("max", row.max, row.max - value))
    return found


def margins(figures, rows, spread=None, sigmas=None, conditions=None):
    """Every bound of every row at every condition, less the row's spread and mismatch allowance.

    A figure that is missing stops the count."""
    conditions = list(figures) if conditions is None else conditions
    spread = spread or {}
    sigmas = sigmas or {}
    found = []
    for row in rows:
        allowance = spread.get(row.name, 0.0)
        mismatch = SIGMAS * sigmas[row.name].sigma if row.name in sigmas else 0.0
        for condition in conditions:
            if condition not in figures or row.key not in figures[condition]:
                raise OptimiseError(f"{row.name}: no {row.key} at {condition}")
            value = figures[condition][row.key]
            for sense, bound, slack in bounds(row, value):
                found.append(Margin(row.name, condition, value, bound, sense, slack, row.scale, allowance, mismatch))
    return found


def least(found):
    """The smallest margin; the first of equal ones."""
    if not found:
        raise OptimiseError("no margins to compare")
    return min(found, key=lambda item: item.margin)


def violations(figures, supply_limit_ma, balance_limit_db=BALANCE_AT_TT_DB, balance_corner=BALANCE_CORNER,
               supply_allowance_ma=0.0):
    """Hard constraints broken: the gain difference at tt, and the supply current with its allowance everywhere."""
    broken = []
    if balance_corner not in figures or "gain_diff_db" not in figures[balance_corner]:
        raise OptimiseError(f"no gain difference at {balance_corner}")
    value = figures[balance_corner]["gain_diff_db"]
    if value > balance_limit_db:
        broken.append((f"gain difference {value:.3f} dB at {balance_corner} (at most {balance_limit_db:g})",
                       (value - balance_limit_db) / SCALE["dB"]))
    for condition, values in figures.items():
        if "idd_ma" not in values:
            raise OptimiseError(f"no supply current at {condition}")
        current = values["idd_ma"] + supply_allowance_ma
        if current > supply_limit_ma:
            held = f" with {supply_allowance_ma:.3f} mA of allowance" if supply_allowance_ma else ""
            broken.append((f"supply current {values['idd_ma']:.3f} mA{held} at {condition} "
                           f"(at most {supply_limit_ma:g})", (current - supply_limit_ma) / SCALE["mA"]))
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
                           f"(window {window:g})", (abs(error) - window) / SCALE["deg"]))
    return broken


def supply_row(path=None, spec=None):
    for row in (spec.rows if spec is not None else limits.load(path or limits.LOCKED).rows):
        if row.figure == "op.idd_ma" and not row.samples and row.max is not None:
            return row
    raise OptimiseError(f"{path if spec is None else spec.limits}: no supply current row")


def supply_limit(path=None, spec=None):
    return supply_row(path, spec).max


def supply_allowance(setting):
    """Shift spread and mismatch allowance of the supply-current row, in mA."""
    name = supply_row(spec=setting.spec).name
    sigma = setting.sigmas.get(name)
    return setting.spread.get(name, 0.0) + (SIGMAS * sigma.sigma if sigma else 0.0)


# mismatch allowance

@dataclass
class Sigma:
    row: str
    worst: str
    sigma: float
    condition: str
    samples: int


def worst_conditions(figures, rows):
    """The condition of each row's least slack, in scale steps; the first of equal ones."""
    return {row.name: least(margins(figures, [row])).condition for row in rows}


def sample_plan(rows, worst):
    """Bench and condition pairs to sample: each row's bench at its worst condition."""
    plan = []
    for row in rows:
        pair = (row.bench, worst[row.name])
        if pair not in plan:
            plan.append(pair)
    return plan


def sample_sigma(values):
    if len(values) < 2:
        raise OptimiseError(f"a sigma needs at least two samples, not {len(values)}")
    return statistics.stdev(values)


def largest_sigma(candidates):
    """The largest of (condition, sigma) pairs; the first of equal ones."""
    if not candidates:
        raise OptimiseError("no sampled condition to take a sigma from")
    return max(candidates, key=lambda item: item[1])


def sigma_table(samples, rows, worst):
    """Each row's sigma: the largest of its figure's sigmas over the conditions sampled for its bench.

    samples maps (bench, condition) to the figures of each sample."""
    table = {}
    for row in rows:
        found = []
        for (bench, condition), runs in samples.items():
            if bench != row.bench:
                continue
            values = []
            for number, figures in enumerate(runs, 1):
                if row.key not in figures:
                    raise OptimiseError(f"{row.name}: sample {number} at {condition} printed no {row.key}")
                values.append(figures[row.key])
            found.append((condition, sample_sigma(values)))
        condition, sigma = largest_sigma(found)
        table[row.name] = Sigma(row.name, worst[row.name], sigma, condition, len(samples[(row.bench, condition)]))
    return table


def measure_sigmas(reference, setting, folder, workers, samples, log=say):
    """Mismatch sigma of every row's figure on the reference's extraction, sampled where the row is worst."""
    worst = worst_conditions(reference.extracted, setting.rows)
    plan = sample_plan(setting.rows, worst)
    log(f"mismatch: {samples} samples of {', '.join(f'{bench} at {name}' for bench, name in plan)} "
        "on the reference's extraction")
    tasks = []
    for bench, name in plan:
        corner = condition(setting, name)
        for seed in range(1, samples + 1):
            tasks.append((bench, reference.netlist, corner, Path(folder) / f"{bench}_{name}" / f"sample_{seed}",
                          seed, True))
    runs = _run_all(tasks, workers, setting)
    found = {pair: runs[index * samples:(index + 1) * samples] for index, pair in enumerate(plan)}
    return sigma_table(found, setting.rows, worst)


# shift spread between layouts

ROW_SHIFTS = {
    "idd_ma": lambda delta: delta["idd_ma"],
    "gain_rfout1_db": lambda delta: delta["gain_rfout1_db"],
    "gain_rfout2_db": lambda delta: delta["gain_rfout2_db"],
    "gain_diff_db": lambda delta: delta["gain_rfout1_db"] - delta["gain_rfout2_db"],
    "phase_diff_deg": lambda delta: delta["phase_rfout1_deg"] - delta["phase_rfout2_deg"],
    "nf_worst_db": lambda delta: max(abs(delta["nf_rfout1_db"]), abs(delta["nf_rfout2_db"])),
}


def read_record(path, digest=None):
    """The shifts of the last size run: the reference's and each final's, by condition.

    A record made for another specification is refused, because its shifts belong to that f0 and those supplies."""
    path = Path(path)
    if not path.is_file():
        raise OptimiseError(f"{path}: no record of the last run's shifts; give another with --spread, "
                            "or --spread none to charge no spread")
    try:
        data = yaml.safe_load(path.read_text())
        reference = data["shifts"]["reference"]
        finals = {name: shifts for name, shifts in data["shifts"].items() if name != "reference"}
        for shifts in [reference, *finals.values()]:
            for values in shifts.values():
                for name, value in values.items():
                    if name not in BASE_FIGURES or not isinstance(value, (int, float)):
                        raise ValueError(f"{name}: {value!r}")
    except (yaml.YAMLError, KeyError, TypeError, AttributeError, ValueError) as error:
        raise OptimiseError(f"{path}: not a record of shifts ({error})") from error
    if not finals:
        raise OptimiseError(f"{path}: the record holds no final's shifts")
    recorded = data.get("specification_digest")
    if digest is not None and recorded != digest:
        made = f"specification {recorded[:16]}" if isinstance(recorded, str) else "no recorded specification"
        raise OptimiseError(f"{path}: the record was made at {made}, not at the judged {digest[:16]}; give a record "
                            "of this specification with --spread, or --spread none to charge no spread")
    return {"reference": reference, "finals": finals, "source": str(path), "run": data.get("run", ""),
            "digest": recorded}


def shift_spread(record, rows):
    """Largest change of each row's shift from the reference's layout to a final's, over finals and conditions.

    Gives the spread and, for the report, the layout and condition where it was found."""
    spread, where = {}, {}
    for row in rows:
        spread[row.name], where[row.name] = 0.0, ""
        for name, shifts in record["finals"].items():
            for condition, values in shifts.items():
                base = record["reference"].get(condition)
                if base is None:
                    continue
                delta = {key: values[key] - base[key] for key in BASE_FIGURES if key in values and key in base}
                try:
                    value = abs(ROW_SHIFTS[row.key](delta))
                except KeyError:
                    continue
                if value > spread[row.name]:
                    spread[row.name], where[row.name] = value, f"{name} at {condition}"
    return spread, where


def record_text(reference, finals, command, reference_path, digest):
    """The shifts of this run, for the next run's spread."""
    def rounded(values):
        return {condition_name: {name: round(value, 6) for name, value in figures.items()}
                for condition_name, figures in values.items()}

    shifts = {"reference": rounded(reference.shifts)}
    for final in finals:
        for layout in (final.before_trim, final):
            if layout is not None and not layout.failed and layout.shifts:
                shifts[layout.name] = rounded(layout.shifts)
    data = {"run": command, "reference": str(reference_path), "specification_digest": digest, "shifts": shifts}
    return ("# Schematic-to-extracted shifts of the last size run, extracted less schematic\n"
            f"# Generated by `{command}`.\n" + yaml.safe_dump(data, sort_keys=False))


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
    stage: str = ""
    extra: dict = field(default_factory=dict)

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
    spread: dict = field(default_factory=dict)
    sigmas: dict = field(default_factory=dict)
    spec: object = None
    block: Block = None

    @property
    def f0(self):
        return self.spec.f0

    def run(self, kind, cells, corner, folder, seed=1, mismatch=False):
        """One of the block's benches at the judged f0, and the line bench at the judged supplies."""
        params = {}
        if kind == "line":
            params = dict(zip(("vdd_low", "vdd_high"), self.spec.line_supplies))
        deck = benches.deck_path(kind, self.block.bench_dir if self.block else benches.BENCH_DIR)
        f0 = self.f0 if benches.takes_f0(deck) else None
        return benches.run(kind, cells, corner, folder, seed=seed, mismatch=mismatch, f0=f0, params=params,
                           deck=deck)


def setting(shifts, spread=None, sigmas=None, spec=None, block=None):
    spec = spec or limits.locked()
    return Setting(conditions=spec.conditions, locked=spec.locked_names, rows=spec_rows(spec=spec),
                   shifts=shifts, supply_limit_ma=supply_limit(spec=spec), spread=dict(spread or {}),
                   sigmas=dict(sigmas or {}), spec=spec, block=block)


def load_sizing(block, sizing, folder, title="Candidate of the optimiser."):
    """Write a sizing into its folder and read it back through the block's schema."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sizing.yaml"
    path.write_text(block.sizing_text(sizing, title))
    return block.load(path)


def schematic_runs(cells, setting, folder, kinds=None):
    """Every bench at every condition, one after the other; a failed run names its bench and condition."""
    figures = {}
    for corner in setting.conditions:
        for kind in kinds or setting.block.benches:
            try:
                found = setting.run(kind, cells, corner, Path(folder) / corner.name / kind)
            except spice.SimulationError as error:
                raise spice.SimulationError(f"{kind} at {corner.name}: {error}") from error
            figures.setdefault(corner.name, {}).update(found)
    return figures


def condition(setting, name):
    for corner in setting.conditions:
        if corner.name == name:
            return corner
    raise OptimiseError(f"no condition {name!r}")


def evaluate(number, knobs, sizing, setting, folder):
    """One candidate prepared by its block, run at every condition, corrected by the shifts and held to the rows."""
    block = setting.block
    result = Result(number=number, knobs=knobs, sizing=sizing)
    try:
        result.sizing = sizing = block.prepare(sizing, setting, folder)
        parsed = load_sizing(block, sizing, folder)
        result.raw = schematic_runs(block.netlist(parsed), setting, folder)
    except (ValueError, spice.SimulationError) as error:
        result.failed = str(error)
        return result
    result.figures = correct(result.raw, setting.shifts)
    result.margins = margins(result.figures, setting.rows, setting.spread, setting.sigmas)
    result.broken = violations(result.figures, setting.supply_limit_ma, supply_allowance_ma=supply_allowance(setting))
    try:
        result.broken += block.candidate_checks(result, sizing, setting, folder)
    except (ValueError, spice.SimulationError) as error:
        result.failed = str(error)
    return result


def startup_count(budget):
    """Random candidates with which TPE starts."""
    return max(4, min(20, budget // 4))


def sampler_for(kind, seed, budget):
    import optuna

    if kind == "random":
        return optuna.samplers.RandomSampler(seed=seed)
    if kind == "tpe":
        return optuna.samplers.TPESampler(seed=seed, multivariate=True, n_startup_trials=startup_count(budget))
    raise OptimiseError(f"unknown sampler {kind!r}; known: tpe, random")


def describe(result):
    if result.failed:
        return f"failed ({result.failed.splitlines()[0][:160]})"
    worst = result.worst
    text = f"least margin {worst.margin:+.2f} ({worst.row} at {worst.condition})"
    if result.broken:
        text += "; breaks " + "; ".join(reason for reason, _ in result.broken)
    return text


def best_score(results):
    feasible = [result.score for result in results if result.feasible]
    return max(feasible) if feasible else None


def stalled(results, budget):
    """No better feasible score over the last fifth of the budget, once half of it and TPE's start have run."""
    window = max(1, budget // STALL_SHARE)
    if len(results) < max(budget // 2, startup_count(budget) + window):
        return False
    before, now = best_score(results[:-window]), best_score(results)
    return before is not None and now - before <= IMPROVEMENT


def _told(study, trial, result):
    import optuna

    if result.failed:
        study.tell(trial, state=optuna.trial.TrialState.FAIL)
    else:
        study.tell(trial, result.score)


def _batches(study, space, base, budget, results, setting, folder, bias, pool, batch, sampler, evaluator, log,
             fixed=None, stop=None):
    """Candidates asked in batches and told in order, until the budget or stop."""
    while len(results) < budget and not (stop and stop(results)):
        trials = [study.ask() for _ in range(min(batch, budget - len(results)))]
        jobs = []
        for trial in trials:
            number = len(results) + len(jobs) + 1
            knobs = setting.block.suggest(trial, space, fixed)
            jobs.append(pool.submit(evaluator, number, knobs, setting.block.apply(base, knobs, bias), setting,
                                    Path(folder) / f"candidate_{number:04d}"))
        for trial, job in zip(trials, jobs):
            result = job.result()
            result.stage = sampler
            _told(study, trial, result)
            results.append(result)
            best = max((item for item in results if item.feasible), key=lambda item: item.score, default=None)
            lead = f"best {best.score:+.2f} at {best.number}" if best else "none feasible yet"
            log(f"{sampler} {result.number}/{budget}: {describe(result)}; {lead}")


def local_trials(study, results, fixed):
    """The feasible candidates of the same fixed knobs, best first, as trials over the other knobs."""
    import optuna

    trials = {trial.number: trial for trial in study.trials}
    kept = []
    for result in ranked(results):
        if any(result.knobs[name] != value for name, value in fixed.items()):
            continue
        trial = trials[result.number - 1]
        names = [name for name in trial.params if name not in fixed]
        kept.append(optuna.trial.create_trial(
            params={name: trial.params[name] for name in names},
            distributions={name: trial.distributions[name] for name in names}, value=result.score))
    return kept


def local_study(study, results, seed, fixed, count):
    """A CMA-ES study centred on the best feasible candidate, the best count of the feasible ones told as run.

    The told trials give the sampler its search space from the first batch on. optuna 5 marks x0 and sigma0
    as deprecated, and its warm start from earlier trials needs ten of them, which a short search may lack."""
    import optuna

    source = local_trials(study, results, fixed)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", FutureWarning)
        sampler = optuna.samplers.CmaEsSampler(x0=source[0].params, sigma0=LOCAL_SIGMA, seed=seed,
                                               n_startup_trials=0)
    local = optuna.create_study(direction="maximize", sampler=sampler)
    for trial in source[:count]:
        local.add_trial(trial)
    return local, min(count, len(source))


def search(base, space, budget, seed, setting, folder, bias, workers=2, sampler="tpe", start=None,
           evaluator=evaluate, log=say, local=True, batch=None, also=()):
    """Exactly budget candidates, asked in batches and told in order, so a seed and batch size repeat the run.

    A batch size given apart from the workers makes the search the same on any number of cores.

    The start and then each of also (sizing and current) are the first candidates. A TPE search that stalls
    hands the rest of the budget to a CMA-ES stage around its best feasible candidate."""
    import optuna

    if budget < 1:
        raise OptimiseError(f"the budget must be at least one candidate, not {budget}")
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(direction="maximize", sampler=sampler_for(sampler, seed, budget))
    for first in ([start] if start is not None else []) + list(also):
        study.enqueue_trial(setting.block.knobs_of(first["sizing"], space, first["current_ma"]))
    results = []
    batch = batch or workers
    stop = (lambda done: stalled(done, budget)) if local and sampler == "tpe" else None
    with ThreadPoolExecutor(workers) as pool:
        _batches(study, space, base, budget, results, setting, folder, bias, pool, batch, sampler, evaluator,
                 log, stop=stop)
        if len(results) < budget:
            best = max((result for result in results if result.feasible), key=lambda result: result.score)
            fixed = {name: best.knobs[name] for name in setting.block.fixed_in_local}
            local, sources = local_study(study, results, seed, fixed, batch)
            held = ", ".join(f"{name} {value:g}" for name, value in fixed.items())
            log(f"tpe stalled after {len(results)} candidates (best {best.score:+.2f} at {best.number}); cmaes around "
                f"it with {held} held, {sources} feasible candidates told, {budget - len(results)} candidates left")
            with warnings.catch_warnings():
                warnings.simplefilter("ignore", FutureWarning)
                _batches(local, space, base, budget, results, setting, folder, bias, pool, batch, "cmaes",
                         evaluator, log, fixed=fixed)
    if len(results) != budget:
        raise OptimiseError(f"{len(results)} candidates evaluated against a budget of {budget}")
    return results


def ranked(results):
    """Feasible candidates, best first; equal scores keep their order."""
    return [result for result in best_first(results) if result.feasible]


def first_feasible(results):
    return next((result.number for result in results if result.feasible), None)


def local_start(results):
    return next((result.number for result in results if result.stage == "cmaes"), None)


# layout, extraction and final runs

def _command(command, what, cwd=ROOT):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise OptimiseError(f"{what}: {command[0]} is not on PATH") from error
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise OptimiseError(f"{what} failed (exit {result.returncode}): {' / '.join(tail)}")
    return result.stdout


@dataclass
class Final:
    name: str
    sizing_path: str
    number: int | None = None
    area_um2: float | None = None
    netlist: str = field(default="", repr=False)
    schematic: dict = field(default_factory=dict)
    extracted: dict = field(default_factory=dict)
    shifts: dict = field(default_factory=dict)
    p1db: dict = field(default_factory=dict)
    mismatch: dict = field(default_factory=dict)
    margins: list = field(default_factory=list)
    locked_margins: list = field(default_factory=list)
    broken: list = field(default_factory=list)
    ideal: list = field(default_factory=list)
    failed: str = ""
    before_trim: object = None
    extra: dict = field(default_factory=dict)
    laid_out: bool = True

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


def _run_all(tasks, workers, setting):
    """Bench runs in parallel, one thread and one folder each, in the order given."""
    def one(task):
        kind, cells, corner, folder, seed, mismatch = task
        return setting.run(kind, cells, corner, folder, seed=seed, mismatch=mismatch)

    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(one, tasks))


def characterise(name, sizing_path, setting, folder, workers=2, p1db=True, samples=MISMATCH_SAMPLES, log=say,
                 plan=None):
    """A sizing laid out and extracted, with every bench at every condition on both netlists.

    samples mismatch runs of each bench and condition of plan go on the extraction as well. A block with no
    layout is judged on its schematic, which then stands in for the extraction with no shift."""
    block = setting.block
    plan = block.final_samples if plan is None else plan
    final = Final(name=name, sizing_path=str(sizing_path))
    folder = Path(folder)
    try:
        sizing = block.load(sizing_path)
        schematic = block.netlist(sizing)
        laid = block.lay_out(sizing_path, folder / "layout")
        if laid is None:
            final.netlist, final.laid_out = schematic, False
            netlists = {"schematic": schematic}
            log(f"{name}: no layout, judged on the schematic")
        else:
            final.netlist, final.area_um2 = laid
            netlists = {"schematic": schematic, "extracted": final.netlist}
            log(f"{name}: laid out and extracted, {final.area_um2:.0f} um2")
        tasks, keys = [], []
        for view, cells in netlists.items():
            for corner in setting.conditions:
                for kind in block.benches:
                    tasks.append((kind, cells, corner, folder / view / corner.name / kind, 1, False))
                    keys.append((view, corner.name))
        if p1db:
            for corner in setting.conditions:
                if corner.name in setting.locked:
                    tasks.append(("p1db", final.netlist, corner, folder / "extracted" / corner.name / "p1db", 1,
                              False))
                    keys.append(("p1db", corner.name))
        for bench, where in (plan if samples else ()):
            corner = condition(setting, where)
            for seed in range(1, samples + 1):
                tasks.append((bench, final.netlist, corner, folder / "mismatch" / f"{bench}_{where}" / f"sample_{seed}",
                              seed, True))
                keys.append(("mismatch", (bench, where)))
        for (view, key), figures in zip(keys, _run_all(tasks, workers, setting)):
            if view == "p1db":
                final.p1db[key] = figures["ip1db_dbm"]
            elif view == "mismatch":
                final.mismatch.setdefault(key, []).append(derive(figures))
            else:
                getattr(final, view).setdefault(key, {}).update(figures)
    except (ValueError, spice.SimulationError, OptimiseError) as error:
        final.failed = str(error)
        log(f"{name}: failed: {final.failed}")
        return final
    if not final.laid_out:
        final.extracted = final.schematic
    final.shifts = measure_shifts(final.schematic, final.extracted)
    judge(final, setting)
    worst = final.worst
    view = "after extraction" if final.laid_out else "on the schematic"
    log(f"{name}: {view} least margin {worst.margin:+.2f} ({worst.row} at {worst.condition})"
        + (f"; breaks {'; '.join(reason for reason, _ in final.broken)}" if final.broken else ""))
    return final


def judge(final, setting):
    """Margins and broken constraints of a laid-out sizing on its own extraction: no spread, three sigmas."""
    final.margins = margins(final.extracted, setting.rows, sigmas=setting.sigmas)
    final.margins += p1db_margins(final.p1db, spec=setting.spec)
    final.margins += sample_margins(final.mismatch, setting.rows)
    final.locked_margins = [item for item in final.margins if item.condition in setting.locked]
    final.broken = violations(final.extracted, setting.supply_limit_ma, supply_allowance_ma=supply_allowance(setting))
    final.broken += setting.block.final_checks(final, setting)
    final.broken += sample_violations(final.mismatch, setting.supply_limit_ma)
    final.ideal = [reason for reason, _ in phase_violations(final.schematic)]


def sample_margins(mismatch, rows):
    """Each bound of each row against its worst sample, with no further mismatch allowance."""
    found = []
    for (bench, where), runs in mismatch.items():
        label = f"{where}, {len(runs)} samples"
        for row in rows:
            if row.bench != bench:
                continue
            values = [figures[row.key] for figures in runs if row.key in figures]
            if len(values) != len(runs):
                raise OptimiseError(f"{row.name}: a sample at {where} printed no {row.key}")
            for sense, bound, _ in bounds(row, values[0]):
                value = min(values) if sense == "min" else max(values)
                slack = value - bound if sense == "min" else bound - value
                found.append(Margin(row.name, label, value, bound, sense, slack, row.scale))
    return found


def sample_violations(mismatch, supply_limit_ma):
    """The supply-current hard constraint on every sample of the op bench."""
    broken = []
    for (bench, where), runs in mismatch.items():
        if bench != "op":
            continue
        peak = max(figures["idd_ma"] for figures in runs)
        if peak > supply_limit_ma:
            count = sum(figures["idd_ma"] > supply_limit_ma for figures in runs)
            broken.append((f"supply current {peak:.3f} mA in {count} of {len(runs)} samples at {where} "
                           f"(at most {supply_limit_ma:g})", (peak - supply_limit_ma) / SCALE["mA"]))
    return broken


def p1db_margins(values, path=None, spec=None):
    rows = [row for row in (spec.rows if spec is not None else limits.load(path or limits.LOCKED).rows)
            if row.figure == "p1db.ip1db_dbm" and not row.samples]
    found = []
    for row in rows:
        for condition_name, value in values.items():
            if row.min is not None:
                found.append(Margin(row.name, condition_name, value, row.min, "min", value - row.min, SCALE["dB"]))
    return found


def sample_stats(values):
    if not values:
        return None
    return {"samples": len(values), "least": min(values), "greatest": max(values),
            "mean": statistics.fmean(values), "sigma": sample_sigma(values)}


def distinct(results):
    """The first of each set of candidates with the same sizing."""
    seen, kept = set(), []
    for result in results:
        key = yaml.safe_dump(result.sizing, sort_keys=True)
        if key not in seen:
            seen.add(key)
            kept.append(result)
    return kept


# the finals

def run_final(index, result, setting, folder, workers, p1db, samples, log=say):
    """One final: laid out as searched, prepared again on its own shifts, laid out again, sampled and run by its
    block. A block without layout runs its final once, on the schematic."""
    block = setting.block
    path = Path(folder) / f"final_{index}"
    log(f"final {index} is candidate {result.number} ({describe(result)})")
    if not block.laid_out:
        load_sizing(block, result.sizing, path, f"Candidate {result.number} of the optimiser, final {index}.")
        final = characterise(f"final {index}", path / "sizing.yaml", setting, path / "runs", workers, p1db, samples,
                             log)
        final.number = result.number
        if not final.failed:
            block.final_runs(final, result.sizing, setting, path / "extra", log)
        return final, result.sizing
    load_sizing(block, result.sizing, path / "first", f"Candidate {result.number} of the optimiser, final {index}.")
    first = characterise(f"final {index} as searched", path / "first" / "sizing.yaml", setting,
                         path / "first" / "runs", workers, False, 0, log)
    first.number = result.number
    if first.failed:
        return first, None
    try:
        prepared = block.prepare(result.sizing, Setting(**{**setting.__dict__, "shifts": first.shifts}), path / "trim")
    except (ValueError, spice.SimulationError) as error:
        first.failed = f"{block.prepare_note or 'preparation'} on its own shifts: {error}"
        log(f"final {index}: failed: {first.failed}")
        return first, None
    load_sizing(block, prepared, path, f"Candidate {result.number} of the optimiser, final {index}, "
                                       "prepared again on its own layout's shifts.")
    final = characterise(f"final {index}", path / "sizing.yaml", setting, path / "runs", workers, p1db, samples, log)
    final.before_trim = first
    final.number = result.number
    if not final.failed:
        block.final_runs(final, prepared, setting, path / "extra", log)
    return final, prepared


def share(workers, count):
    """Workers split among count jobs run at once, the first ones taking the remainder."""
    return [workers // count + (1 if index < workers % count else 0) or 1 for index in range(count)]


# the stage

@dataclass
class Outcome:
    budget: int
    seed: int
    sampler: str
    workers: int
    batch: int
    reference_path: str
    results: list
    reference: Final
    finals: list
    chosen: dict
    chosen_name: str
    p1db: bool
    samples: int
    spread: dict = field(default_factory=dict)
    spread_where: dict = field(default_factory=dict)
    spread_source: str = ""
    sigmas: dict = field(default_factory=dict)
    spec: object = None
    block: Block = None


BLOCK_RECORD = "block"


def optimise(block, base, space, budget, seed, folder, bias, start_current_ma, workers=2, finals=3, p1db=True,
             samples=MISMATCH_SAMPLES, reference=None, sampler="tpe", log=say, record=BLOCK_RECORD, local=True,
             batch=BATCH, spec=None, also=()):
    """Shifts and sigmas from the reference layout, the search on corrected schematic figures, then the finals.

    record is the last run's shifts file, the block's own by default, or None to charge no spread; spec is the
    judged specification, the locked one by default."""
    folder = Path(folder)
    spec = spec or limits.locked()
    rows = spec_rows(spec=spec)
    reference = reference or block.reference
    if record == BLOCK_RECORD:
        record = block.record

    # spread of the shifts between the last run's layouts
    if record is None:
        spread, where, source = {}, {}, "none (--spread none)"
    else:
        last = read_record(record, spec.digest())
        spread, where = shift_spread(last, rows)
        source = str(record)
    log(f"optimiser: shift spread from {source}: "
        + ", ".join(f"{name} {value:.3f}" for name, value in spread.items()))

    # shifts and mismatch sigmas on the reference layout
    log(f"optimiser: schematic-to-extracted shifts from the layout of {reference}")
    measured = characterise("reference", reference, setting({}, spec=spec, block=block), folder / "reference", workers,
                            p1db, 0, log)
    if measured.failed:
        raise OptimiseError(f"the reference {reference} could not be laid out and run: {measured.failed}")
    try:
        sigmas = measure_sigmas(measured, setting({}, spec=spec, block=block), folder / "reference" / "mismatch",
                                workers, samples, log)
    except spice.SimulationError as error:
        raise OptimiseError(f"mismatch samples of the reference: {error}") from error
    for item in sigmas.values():
        log(f"optimiser: {item.row} worst at {item.worst}, sigma {item.sigma:.4f} at {item.condition}")
    chosen_setting = setting(measured.shifts, spread, sigmas, spec, block)
    final_setting = setting(measured.shifts, {}, sigmas, spec, block)
    judge(measured, final_setting)

    # search from the table stage
    log(f"optimiser: {budget} candidates, {sampler} sampler, seed {seed}, batches of {batch} on {workers} workers")
    start = {"sizing": base, "current_ma": start_current_ma}
    results = search(base, space, budget, seed, chosen_setting, folder, bias, workers, sampler, start=start, log=log,
                     local=local, batch=batch, also=also)

    # lay out the best few at once and rank them after extraction
    ran = best_first(results)
    picks = distinct(ran)[:finals]
    done, trimmed = [], {}
    if picks:
        shares = share(workers, len(picks))
        with ThreadPoolExecutor(len(picks)) as pool:
            jobs = [pool.submit(run_final, index, result, final_setting, folder, shares[index - 1], p1db, samples,
                                log) for index, result in enumerate(picks, 1)]
            for result, job in zip(picks, jobs):
                final, sizing = job.result()
                final.number = result.number
                trimmed[result.number] = sizing
                done.append(final)
    order = best_first(done)
    feasible = [final for final in order if not final.broken]
    if feasible or order:
        best = (feasible or order)[0]
        chosen = trimmed.get(best.number) or next(result.sizing for result in picks if result.number == best.number)
        name = f"{best.name}, candidate {best.number}"
    elif ran:
        chosen, name = ran[0].sizing, f"candidate {ran[0].number} (schematic only, no final ran)"
    else:
        raise OptimiseError(f"every one of the {budget} candidates failed to run")
    return Outcome(budget=budget, seed=seed, sampler=sampler, workers=workers, batch=batch,
                   reference_path=str(reference),
                   results=results, reference=measured, finals=done, chosen=chosen, chosen_name=name,
                   p1db=p1db, samples=samples, spread=spread, spread_where=where, spread_source=source, sigmas=sigmas,
                   spec=spec, block=block)


# report

def _margin_text(item):
    return f"{item.margin:+.2f} ({item.row} at {item.condition})" if item else "none"


def _samples_text(final, bench, where, key, pick):
    runs = final.mismatch.get((bench, where))
    if not runs:
        return "not run"
    stats = sample_stats([figures[key] for figures in runs])
    value = stats["least"] if pick == "least" else stats["greatest"]
    return f"{pick} {value:.3f}, sigma {stats['sigma']:.3f}"


def report_lines(outcome, plot=None):
    results = outcome.results
    failed = [result for result in results if result.failed]
    feasible = [result for result in results if result.feasible]
    first = first_feasible(results)
    best = ranked(results)[0] if feasible else None
    local = local_start(results)
    spec = outcome.spec or limits.locked()
    rows = spec_rows(spec=spec)
    lines = [
        "## Optimiser stage", "",
        f"The {outcome.sampler} sampler of optuna (seed {outcome.seed}) and any local stage after it proposed exactly "
        f"{outcome.budget} candidates in batches of {outcome.batch}, starting from the table stage. Each ran op, ac "
        "and noise at all eight conditions on the schematic, moved by the reference's shifts below. A margin is the "
        "slack to a binding row less the spread of the shifts between layouts and less three mismatch sigmas, "
        "counted in steps of 0.5 dB, 3 deg and 0.1 mA, and the score is the least of them. The hard constraints are "
        f"the gain difference at tt (at most {BALANCE_AT_TT_DB:g} dB) and the supply current with its allowance at "
        "every condition" + (f", with the block's own: {outcome.block.candidate_note}" if outcome.block.candidate_note
                             else "") + ". " + outcome.block.prepare_note, "",
        "| Candidates | Count |", "|---|---|",
        f"| evaluated | {len(results)} |", f"| feasible | {len(feasible)} |",
        f"| infeasible | {len(results) - len(feasible) - len(failed)} |", f"| failed to run | {len(failed)} |",
        f"| first feasible | {first if first is not None else 'none'} |",
        f"| best schematic score | {f'{best.score:+.2f} (candidate {best.number})' if best else 'none'} |",
        "| local stage | " + (f"CMA-ES, candidates {local} to {len(results)}" if local
                              else "not started (TPE did not stall)") + " |",
        "",
    ]
    if plot:
        lines += [f"![Best feasible score against the candidate count]({plot})", ""]
    if failed:
        lines += ["Candidates that failed to run:", ""]
        lines += [f"- candidate {result.number}: {result.failed.splitlines()[0]}" for result in failed]
        lines.append("")
    block = outcome.block
    spread_text = (f"The spread is the largest change of a row's shift between the reference's layout and a final's "
                   f"own layout in the last run ({outcome.spread_source}). It is charged on the schematic stage only, "
                   "because the finals are judged on their own extraction." if block.laid_out else
                   "No spread is charged, because the block has no layout.")
    lines += ["### Allowances", "",
              f"{spread_text} The mismatch sigma of each row is measured with {outcome.samples} samples on the "
              f"reference's {'extraction' if block.laid_out else 'schematic'}, at the row's worst condition, and the "
              "largest sigma of the row's figure over the conditions sampled for its bench is taken.", "",
              "| Row | Spread | Spread found at | Worst condition | Sigma | Sigma at | Three sigmas |",
              "|---|---|---|---|---|---|---|"]
    for row in rows:
        sigma = outcome.sigmas.get(row.name)
        lines.append(f"| {row.name} ({row.unit}) | {outcome.spread.get(row.name, 0.0):.3f} | "
                     f"{outcome.spread_where.get(row.name) or 'none'} | {sigma.worst if sigma else ''} | "
                     f"{f'{sigma.sigma:.4f}' if sigma else 'not measured'} | {sigma.condition if sigma else ''} | "
                     f"{f'{SIGMAS * sigma.sigma:.3f}' if sigma else ''} |")
    if block.laid_out:
        lines += ["", f"### Shifts measured on the layout of {outcome.reference_path}", "",
                  "Extracted less schematic, added to every candidate's schematic figures.", "",
                  "| Condition | " + " | ".join(BASE_FIGURES) + " |", "|---|" + "---|" * len(BASE_FIGURES)]
        for condition_name, shift in outcome.reference.shifts.items():
            lines.append(f"| {condition_name} | " + " | ".join(
                f"{shift[name]:+.3f}" if name in shift else "" for name in BASE_FIGURES) + " |")
    else:
        lines += ["", "The block has no layout, so no schematic-to-extracted shift is added to the candidates."]
    stretch = {row.name: row for row in spec.rows if row.stretch}
    columns = block.final_columns()
    where = "sign-off's extraction of each layout" if block.laid_out else "the schematic, because the block has no layout"
    stretch_text = " and ".join(f"{row.name} ({_limit_text(row)})" for row in stretch.values())
    lines += ["", "### Finals", "",
              f"Every bench at every condition on {where}, with no spread charged and the reference's three sigmas "
              "kept. The least margin covers the crossings and the finals' own mismatch samples too; the locked column "
              f"covers {', '.join(spec.locked_names)} only. The finals run at once. {block.final_note} "
              f"The stretch rows are {stretch_text}.", "",
              "| Layout | Candidate | Area (um2) | Least margin | Locked corners | Input P1dB worst (dBm) | "
              "Gain difference over samples at tt (dB) | RFOUT1 gain over samples at ss_cold (dB) | "
              "Supply current over samples at ff_hot (mA) | "
              + "".join(f"{title} | " for title, _ in columns) + "Broken | Outside the ideal-phase window |",
              "|---|---|---|---|---|---|---|---|---|" + "---|" * len(columns) + "---|---|"]
    shown = [outcome.reference]
    for final in outcome.finals:
        shown += [final.before_trim, final] if final.before_trim is not None else [final]
    for final in shown:
        if final.failed:
            lines.append(f"| {final.name} | {final.number or ''} | | failed: {final.failed.splitlines()[0]} "
                         "|" + " |" * (8 + len(columns)))
            continue
        p1db_text = f"{min(final.p1db.values()):.2f}" if final.p1db else "not run"
        broken = "; ".join(reason for reason, _ in final.broken) or "none"
        area = f"{final.area_um2:.0f}" if final.area_um2 is not None else "no layout"
        lines.append(f"| {final.name} | {final.number or 'committed'} | {area} | "
                     f"{_margin_text(final.worst)} | {_margin_text(final.locked_worst)} | {p1db_text} | "
                     f"{_samples_text(final, 'ac', 'tt', 'gain_diff_db', 'greatest')} | "
                     f"{_samples_text(final, 'ac', 'ss_cold', 'gain_rfout1_db', 'least')} | "
                     f"{_samples_text(final, 'op', 'ff_hot', 'idd_ma', 'greatest')} | "
                     + "".join(f"{text(final)} | " for _, text in columns)
                     + f"{broken} | {'; '.join(final.ideal) or 'none'} |")
    if block.laid_out:
        lines += ["", "### Shifts re-measured on each final", "",
                  "Extracted less schematic at the locked corners, on each final's own layout.", "",
                  "| Layout | Condition | " + " | ".join(BASE_FIGURES) + " |",
                  "|---|---|" + "---|" * len(BASE_FIGURES)]
        for final in outcome.finals:
            for condition_name, shift in final.shifts.items():
                if condition_name in outcome.reference.shifts and condition_name in spec.locked_names:
                    lines.append(f"| {final.name} | {condition_name} | " + " | ".join(
                        f"{shift[name]:+.3f}" if name in shift else "" for name in BASE_FIGURES) + " |")
    lines += ["", f"Chosen: {outcome.chosen_name}.", ""]
    return lines


def _limit_text(row):
    if row.min is not None and row.max is not None:
        return f"{row.min:g} to {row.max:g} {row.unit}"
    if row.max is not None:
        return f"at most {row.max:g} {row.unit}"
    if row.min is not None:
        return f"at least {row.min:g} {row.unit}"
    return "measured only"


def candidates_csv(results):
    names = list(results[0].knobs) if results else []
    extras = sorted({name for result in results for name in result.extra})
    lines = [",".join(["candidate", "sampler", "state", "score", "least_row", "least_condition"] + names
                      + extras + ["reason"])]
    for result in results:
        state = "failed" if result.failed else "feasible" if result.feasible else "infeasible"
        worst = result.worst
        reason = result.failed.splitlines()[0] if result.failed else "; ".join(text for text, _ in result.broken)
        lines.append(",".join([str(result.number), result.stage, state,
                               "" if result.score is None else f"{result.score:.4f}",
                               worst.row if worst else "", worst.condition if worst else ""]
                              + [f"{result.knobs[name]:g}" for name in names]
                              + [f"{result.extra[name]:.4f}" if name in result.extra else "" for name in extras]
                              + ['"' + reason.replace('"', "'") + '"']))
    return "\n".join(lines) + "\n"


def plot_progress(results, path):
    """Best feasible score against the candidate count, with the local stage marked."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    counts, best, running = [], [], None
    for result in results:
        if result.feasible and (running is None or result.score > running):
            running = result.score
        if running is not None:
            counts.append(result.number)
            best.append(running)
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    scores = [(result.number, result.score) for result in results if result.feasible]
    if scores:
        axes.plot(*zip(*scores), ".", color="0.7", label="feasible candidate")
    if counts:
        axes.step(counts, best, where="post", color="C0", label="best feasible")
    start = local_start(results)
    if start:
        axes.axvline(start - 0.5, color="C1", linestyle="--", label="CMA-ES stage")
    if best:
        axes.set_ylim(min(best) - 1.0, max(best) + 0.5)
    axes.set_xlabel("candidate")
    axes.set_ylabel("score (scale steps)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path
