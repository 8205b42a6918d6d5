"""Crossing runs on the signed-off netlist."""

import csv
import hashlib
import io
import itertools
import os
import re
import shlex
import subprocess
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from datetime import date
from pathlib import Path

from . import blocks, limits, spice

CONFIG = "signoff/crossings.toml"
OUTPUT = "doc/crossings.md"
RUNS = "build/crossings"
BENCHES = ("op", "ac", "noise", "zin", "line")
GENERATOR = "src/diabalun_sizer/crossings.py"

# each signoff sim runs one single-threaded ngspice
PARALLEL = 3

SUMMARY_ITEM = re.compile(r"[A-Za-z_]\w*=[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
SIZING_LINE = re.compile(r"cscd-sizing: (\S+) sha256 ([0-9a-f]{64})")

_PRINTING = threading.Lock()


class CrossingError(RuntimeError):
    pass


def say(text):
    with _PRINTING:
        print(f"crossings: {text}", flush=True)


@dataclass
class Plan:
    corners: list
    crossings: list
    rows: list
    benches: tuple
    elsewhere: list
    mismatch: list
    sampled: list = field(default_factory=list)


@dataclass
class Sampled:
    """A mismatch row that names crossings of its own, run there with its samples."""
    row: object
    crossings: list

    @property
    def bench(self):
        return self.row.figure.partition(".")[0]


@dataclass
class Origin:
    command: str
    commit: str
    dirty: bool
    sizing: str
    digest: str
    day: str


def _read(path):
    try:
        with Path(path).open("rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: {error}") from error


def tables(path):
    """Corners, rows and benches of a configuration, those of its included files first, and its library."""
    data = _read(path)
    found = {"corner": [], "spec": [], "bench": [], "library": {}}
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        for key, entries in tables(name).items():
            found[key] = {**found[key], **entries} if key == "library" else found[key] + entries
    for key in found:
        if key == "library":
            found[key] = {**found[key], **data.get(key, {})}
        else:
            found[key] += data.get(key, [])
    return found


@dataclass
class Subject:
    """What the page names: the block's title, and whether sign-off runs its extraction or its schematic."""
    title: str
    laid_out: bool

    @property
    def netlist(self):
        return "the extracted netlist" if self.laid_out else "the schematic"


def subject(config=CONFIG):
    library = tables(config)["library"]
    cells = library.get("cells") or []
    title = "Block"
    if cells:
        try:
            title = blocks.get(cells[0]).TITLE
        except blocks.BlockError:
            title = cells[0]
    return Subject(title=title, laid_out=library.get("layout", None) != "")


def plan(config=CONFIG, benches=BENCHES):
    """The configuration's own corners, and every row that these benches measure without samples."""
    found = tables(config)
    registered = [entry["name"] for entry in found["bench"]]
    if missing := [name for name in benches if name not in registered]:
        need = f"the bench{'es' * (len(missing) > 1)} {_words(missing)}"
        raise CrossingError(f"{config}: the crossings need {need}, which neither it nor the files it includes "
                            f"register (they register {_words(registered)})")

    # run the configuration's own corners, not those it includes
    own = [entry["name"] for entry in _read(config).get("corner", [])]
    if not own:
        raise CrossingError(f"{config}: no [[corner]] of its own to run")
    corners = [entry["name"] for entry in found["corner"] if entry["name"] not in own]
    crossings = [limits.read_corner(entry) for entry in found["corner"] if entry["name"] in own]

    rows, elsewhere, mismatch, sampled = [], [], [], []
    names = [crossing.name for crossing in crossings]
    for entry in found["spec"]:
        row = limits.read_row(entry)
        at = [name for name in entry.get("corners", []) if name in names]
        if row.figure.partition(".")[0] not in benches:
            elsewhere.append(row)
        elif row.samples and at:
            sampled.append(Sampled(row, at))
        elif row.samples:
            mismatch.append(row)
        else:
            rows.append(row)
    return Plan(corners, crossings, rows, tuple(benches), elsewhere, mismatch, sampled)


def check_exit(returncode, output, bench, crossing):
    """signoff sim also exits 1 for a missed row, which is a result here, not a failed run."""
    head = f"{bench} {crossing}: "
    summary = next((line[len(head):].strip() for line in output.splitlines() if line.startswith(head)), None)
    clean = summary is not None and all(SUMMARY_ITEM.fullmatch(item) for item in summary.split(", "))
    missed = re.search(r"(?m)^row \S+, missed( on the schematic)?:", output)
    if clean and (returncode == 0 or returncode == 1 and missed):
        return
    lines = output.strip().splitlines()
    reason = summary if summary is not None and not clean else lines[-1] if lines else "no output"
    raise CrossingError(f"{bench} at {crossing}: {reason} (signoff sim exited {returncode})")


def signoff_sim(config, bench, crossing, samples, out, timeout, what):
    """One signoff sim run into its own folder; a missed row is a result, anything else that fails is raised."""
    command = ["signoff", "sim", str(config), bench, "--corner", crossing,
               "--samples", str(samples), "-j", "1", "--out", str(out)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise CrossingError("signoff is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise CrossingError(f"{what}: signoff sim timed out after {timeout:g} s") from error
    check_exit(result.returncode, result.stdout + result.stderr, bench, crossing)


def simulate(config, bench, crossing, runs=RUNS, timeout=spice.DEFAULT_TIMEOUT):
    out = Path(runs) / crossing / bench
    signoff_sim(config, bench, crossing, 0, out, timeout, f"{bench} at {crossing}")

    # Read the figures from the run's own log, because the summary line rounds them to five digits.
    log = out / "spec" / bench / crossing / "run.log"
    if not log.is_file():
        raise CrossingError(f"{bench} at {crossing}: signoff sim left no log at {log}")
    try:
        return spice.parse(log.read_text(), source=str(log))
    except spice.SimulationError as error:
        raise CrossingError(f"{bench} at {crossing}: {error}") from error


def sample_values(text, rows, crossing, count, source="values.csv"):
    """Each row's value at every sample of one crossing, from sign-off's values.csv."""
    try:
        records = list(csv.DictReader(io.StringIO(text)))
    except csv.Error as error:
        raise CrossingError(f"{source}: {error}") from error
    if not records or not {"row", "where", "value"} <= set(records[0]):
        raise CrossingError(f"{source}: no row, where and value columns")
    found = {}
    for row in rows:
        values = []
        for record in records:
            where = record["where"] or ""
            if record["row"] != row.name or not where.startswith(f"{crossing} sample "):
                continue
            try:
                values.append(float(record["value"]))
            except (TypeError, ValueError) as error:
                raise CrossingError(f"{source}: {row.name} at {where} is not a number: {record['value']}") from error
        if len(values) != count:
            raise CrossingError(f"{source}: {row.name} has {len(values)} samples at {crossing}, not {count}")
        found[row.name] = values
    return found


def simulate_samples(config, bench, crossing, rows, count, runs=RUNS, timeout=spice.DEFAULT_TIMEOUT):
    """Mismatch samples of one bench at one crossing, with the values of the given rows."""
    out = Path(runs) / crossing / f"{bench}_samples"
    signoff_sim(config, bench, crossing, count, out, timeout, f"{bench} samples at {crossing}")
    table = out / "spec" / "values.csv"
    if not table.is_file():
        raise CrossingError(f"{bench} samples at {crossing}: signoff sim left no {table}")
    return sample_values(table.read_text(), rows, crossing, count, source=str(table))


def sample_jobs(plan):
    """One sampled run for each bench, crossing and sample count, with the rows it serves."""
    jobs = {}
    for item in plan.sampled:
        for crossing in item.crossings:
            jobs.setdefault((crossing, item.bench, item.row.samples), []).append(item.row)
    return jobs


def run_all(config, plan, runs=RUNS, timeout=spice.DEFAULT_TIMEOUT, parallel=PARALLEL):
    """Figures by (crossing, bench), and sampled values by (crossing, row); the first failure cancels the runs
    not yet started."""
    jobs = [(crossing.name, bench) for crossing in plan.crossings for bench in plan.benches]
    sampled = sample_jobs(plan)
    jobs += [(crossing, (bench, count)) for crossing, bench, count in sampled]
    finished = itertools.count(1)

    def attempt(crossing, bench):
        start = time.monotonic()
        if isinstance(bench, tuple):
            name, count = bench
            say(f"{name} with {count} samples at {crossing} started")
            found = simulate_samples(config, name, crossing, sampled[crossing, name, count], count, runs, timeout)
            label = f"{name} with {count} samples"
        else:
            say(f"{bench} at {crossing} started")
            found = simulate(config, bench, crossing, runs, timeout)
            label = bench
        say(f"{label} at {crossing} done in {time.monotonic() - start:.0f} s ({next(finished)} of {len(jobs)})")
        return found

    figures, failures = {}, []
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        futures = {pool.submit(attempt, crossing, bench): (crossing, bench) for crossing, bench in jobs}
        for future in as_completed(futures):
            crossing, bench = futures[future]
            if future.cancelled():
                continue
            try:
                found = future.result()
                if isinstance(bench, tuple):
                    for name, values in found.items():
                        figures[crossing, name] = values
                else:
                    figures[crossing, bench] = found
            except CrossingError as error:
                failures.append(str(error))
                say(f"FAIL {error}")
                for other in futures:
                    other.cancel()
    if failures:
        raise CrossingError("; ".join(failures))
    return figures


def values(plan, figures):
    """Each row's figure at each crossing, by row name and crossing name."""
    table = {}
    for row in plan.rows:
        bench, _, name = row.figure.partition(".")
        table[row.name] = {}
        for crossing in plan.crossings:
            found = figures[crossing.name, bench]
            if name not in found:
                raise CrossingError(f"{bench} at {crossing.name}: no figure {name}, which row {row.name} needs")
            table[row.name][crossing.name] = found[name]
    return table


def bounded(row):
    return row.min is not None or row.max is not None


def margin(row, value):
    """Distance inside the nearer limit, negative outside it."""
    margins = []
    if row.min is not None:
        margins.append(value - row.min)
    if row.max is not None:
        margins.append(row.max - value)
    return min(margins, default=0.0)


def judge(row, value):
    """True when met, False when missed, None for a row with no limit."""
    return margin(row, value) >= 0 if bounded(row) else None


def worst(row, by_crossing):
    """The crossing with the least margin, or None for a row with no limit."""
    if not bounded(row):
        return None
    return min(by_crossing, key=lambda name: margin(row, by_crossing[name]))


def origin(command, sizing_path=None):
    def output(*words):
        try:
            result = subprocess.run(list(words), capture_output=True, text=True, timeout=120)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise CrossingError(f"{' '.join(words)}: {error}") from error
        if result.returncode != 0:
            raise CrossingError(f"{' '.join(words)} exited {result.returncode}: {result.stderr.strip()}")
        return result.stdout

    commit = output("git", "rev-parse", "--short", "HEAD").strip()
    dirty = bool(output("git", "status", "--porcelain").strip())
    if sizing_path is not None:
        path = Path(sizing_path)
        if not path.is_file():
            raise CrossingError(f"{path}: sizing file is missing")
        return Origin(command, commit, dirty, str(sizing_path), hashlib.sha256(path.read_bytes()).hexdigest(),
                      date.today().isoformat())
    sizing = SIZING_LINE.search(output("make", "-s", "--no-print-directory", "cscd-sizing"))
    if not sizing:
        raise CrossingError("make cscd-sizing printed no sizing file and sha256")
    return Origin(command, commit, dirty, sizing[1], sizing[2], date.today().isoformat())


def _words(names):
    names = list(names)
    return ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else "".join(names)


def _number(value):
    return f"{value:.4g}"


def _limit(row):
    if row.min is not None and row.max is not None:
        return f"{row.min:g} to {row.max:g}"
    if row.min is not None:
        return f"at least {row.min:g}"
    if row.max is not None:
        return f"at most {row.max:g}"
    return "none"


def _cell(row, value):
    verdict = judge(row, value)
    return _number(value) if verdict is None else f"{_number(value)} {'met' if verdict else 'missed'}"


def missed_at(row, by_crossing):
    return [name for name, value in by_crossing.items() if judge(row, value) is False]


def _status(row, by_crossing):
    missed = missed_at(row, by_crossing)
    word = "measured" if not bounded(row) else f"missed at {', '.join(missed)}" if missed else "met"
    return word + " (stretch)" * row.stretch


def render(plan, table, origin, config=CONFIG, runs=RUNS, samples=None, about=None):
    names = [crossing.name for crossing in plan.crossings]
    about = about or subject(config)

    # list the crossings
    lines = [
        f"<!-- Generated by `diabalun-sizer crossings` ({GENERATOR}); do not edit, run `make crossings`. -->",
        f"# {about.title} at the crossings",
        "",
        f"The specification holds the balun at {_words(plan.corners)}. The crossings combine the same process, "
        "supply, temperature and passive corners in the other ways that can set a row's worst case. They are "
        "run outside CI, and a row that is missed at a crossing must become a row of the specification or an "
        "item in signoff/pending before the corners count as closed.",
        "",
        "| Crossing | Process | VDD (V) | Temperature (C) | Resistors | Capacitors |",
        "|---|---|---|---|---|---|",
    ]
    lines += [f"| {c.name} | {c.process} | {c.vdd:g} | {c.temp:g} | {c.res} | {c.cap} |" for c in plan.crossings]

    # judge every row at every crossing
    lines += [
        "",
        "## Results",
        "",
        f"Every figure is simulated by sign-off on {about.netlist}, in one nominal run for each bench and "
        "crossing, without mismatch. The worst crossing of a row is the one with the least margin to its limit.",
        "",
        "| Row | Limit | " + " | ".join(names) + " | Worst | Status |",
        "|---" * (len(names) + 4) + "|",
    ]
    for row in plan.rows:
        by_crossing = table[row.name]
        label = f"{row.name} ({row.unit})" if row.unit else row.name
        limit = _limit(row) + " (stretch)" * row.stretch
        place = worst(row, by_crossing)
        worst_cell = "" if place is None else f"{_number(by_crossing[place])} at {place}"
        cells = [_cell(row, by_crossing[name]) for name in names]
        lines.append("| " + " | ".join([label, limit, *cells, worst_cell, _status(row, by_crossing)]) + " |")

    # judge every sample of the sampled rows
    if plan.sampled:
        lines += [
            "",
            "## Mismatch at the crossings",
            "",
            f"These rows are run with their fixed-seed mismatch samples on {about.netlist} at the crossings "
            "that they name, and every sample must hold.",
            "",
            "| Row | Limit | Crossing | Samples | Least | Mean | Greatest | Status |",
            "|---|---|---|---|---|---|---|---|",
        ]
        for item in plan.sampled:
            row = item.row
            label = f"{row.name} ({row.unit})" if row.unit else row.name
            for crossing in item.crossings:
                found = samples[crossing, row.name]
                missed = [value for value in found if judge(row, value) is False]
                status = f"missed by {len(missed)} of {len(found)}" if missed else "met"
                lines.append(f"| {label} | {_limit(row)} | {crossing} | {len(found)} | {_number(min(found))} | "
                             f"{_number(sum(found) / len(found))} | {_number(max(found))} | {status} |")

    # name the rows left out and the run
    left = []
    if plan.elsewhere:
        left.append(f"The rows measured by other benches or on the layout "
                    f"({', '.join(row.name for row in plan.elsewhere)})")
    if plan.mismatch:
        left.append(f"the other mismatch rows ({', '.join(row.name for row in plan.mismatch)})"
                    if plan.sampled else f"the mismatch rows ({', '.join(row.name for row in plan.mismatch)})")
    if left:
        lines += ["", " and ".join(left) + " are not run at the crossings."]

    state = "with uncommitted changes" if origin.dirty else "with a clean tree"
    lines += [
        "",
        f"These figures were made by `{origin.command}` on {origin.day}, on commit {origin.commit} {state}, "
        f"on the {'layout' if about.laid_out else 'schematic'} of the sizing {origin.sizing} (sha256 {origin.digest}).",
    ]

    # tell how to rerun
    lines += [
        "",
        "## Rerunning the crossings",
        "",
        "You rerun every crossing and rewrite this page with",
        "",
        "    make crossings",
        "",
        ("The target builds the schematic, the load and the layout (`make netlist load cscd-gds`)" if about.laid_out
         else "The target builds the schematic and the load (`make netlist load`)") + " and then runs "
        f"`diabalun-sizer crossings {config}`. That command runs the {_words(plan.benches)} benches at each "
        f"crossing, at most {PARALLEL} at a time, as",
        "",
        f"    signoff sim {config} BENCH --corner CROSSING --samples 0 -j 1 --out {runs}/CROSSING/BENCH",
        "",
        f"and each sampled row with `--samples N` into {runs}/CROSSING/BENCH_samples, whose values.csv gives "
        f"every sample. It leaves each run's deck and log under {runs}/CROSSING/BENCH/spec. The page is rewritten "
        "only when "
        "every run has finished and printed every figure that a row needs, so an ngspice error, a figure that "
        "is not a number, a missing bench or a time-out leaves the previous page as it was. You add a crossing "
        f"as a [[corner]] in {config}.",
    ]
    return "\n".join(lines) + "\n"


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    os.replace(partial, path)


def run(config=CONFIG, output=OUTPUT, runs=RUNS, timeout=spice.DEFAULT_TIMEOUT, benches=BENCHES, command=None,
        sizing=None):
    # find the crossings, rows and sizing before any run
    work = plan(config, benches)
    made = origin(command or shlex.join(["diabalun-sizer", "crossings", str(config), "-o", str(output)]), sizing)
    say(f"{len(work.crossings)} crossings and {len(work.benches)} benches from {config}, "
        f"sizing {made.sizing} sha256 {made.digest[:12]}")

    # run, judge and write the page only when every figure is in
    figures = run_all(config, work, runs, timeout)
    table = values(work, figures)
    samples = {key: value for key, value in figures.items() if key[1] not in work.benches}
    write(output, render(work, table, made, config, runs, samples))

    missed = [row.name for row in work.rows if not row.stretch and missed_at(row, table[row.name])]
    missed += [f"{item.row.name} at {crossing}" for item in work.sampled for crossing in item.crossings
               if any(judge(item.row, value) is False for value in samples[crossing, item.row.name])]
    say(f"wrote {output}; " + (f"missed {', '.join(missed)}" if missed else "every binding row met"))
    return table
