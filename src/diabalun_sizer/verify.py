"""Verify a sized design over corners and mismatch."""

import csv
import hashlib
import io
import itertools
import math
import re
import shutil
import statistics
import subprocess
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import blocks, check, kit, limits, size, spice

ROOT = Path(__file__).resolve().parents[2]
GENERATOR = "src/diabalun_sizer/verify.py"
LOAD = ROOT / "loads" / "mixer_rf_pair.yaml"
FOLDER = "verify"
REPORT = "verify.md"
TABLE = "verify.csv"
PLOTS = "plots"

# short names of the locked corners
SHORT = {"tt": "tt", "ss": "ss_hot", "ff": "ff_cold"}
CROSSINGS = "crossings"
F0 = limits.DEFAULT_F0
TYPICAL = "tt"
NOISE_CORNER = "ss_hot"

NOMINAL = ("op", "ac", "noise", "p1db", "device", "sweep")
SAMPLED = ("op", "ac", "noise")
PARALLEL = 3

# sign-off's words for a row that it judged
STATUS = {"met on the schematic": "met", "missed on the schematic": "missed",
          "measured on the schematic": "measured"}
STRETCH = " (stretch)"
TABLE_COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")

# the sweep at f0 against the ac bench's own run
SWEEP_GAIN_DB = 0.01
SWEEP_PHASE_DEG = 0.1
SWEEP_COLUMNS = ("frequency", "gain_rfout1_db", "phase_rfout1_deg", "gain_rfout2_db", "phase_rfout2_deg")
OUTPUTS = ("rfout1", "rfout2")
HISTOGRAMS = ("ac.gain_diff_db", "ac.phase_diff_deg")
LABELS = {"ac.gain_diff_db": "gain difference (dB)", "ac.phase_diff_deg": "phase difference (deg)"}
DEVICE_FIGURES = ("id_a", "gm_s", "gds_s", "vth_v", "vdsat_v", "vds_v", "vgs_v")

_PRINTING = threading.Lock()


class VerifyError(RuntimeError):
    pass


def say(text):
    with _PRINTING:
        print(f"verify: {text}", flush=True)


# inputs

@dataclass
class Target:
    block: object
    sizing: Path
    build: Path
    netlist: Path


def _block_of(sizing):
    try:
        block = blocks.for_sizing(sizing)
    except blocks.BlockError as error:
        raise VerifyError(str(error)) from error
    try:
        block.load(sizing)
    except (block.SizingError, OSError, ValueError, KeyError, TypeError) as error:
        raise VerifyError(f"{sizing}: not a sizing of the {block.NAME} block: {error}") from error
    return block


def _held_to_locked(block, sizing):
    """A sizing that records another supply or f0 than its block's locked limits cannot be held to them."""
    try:
        data = yaml.safe_load(Path(sizing).read_text())
    except (OSError, yaml.YAMLError) as error:
        raise VerifyError(f"{sizing}: cannot read the sizing: {error}") from error
    record = data.get("specification") if isinstance(data, dict) else None
    if not isinstance(record, dict):
        return
    typical = limits.load(block.design.LIMITS).corner(TYPICAL)
    try:
        vdd, f0 = float(record["vdd_v"]), float(record["f0_hz"])
    except (KeyError, TypeError, ValueError) as error:
        raise VerifyError(f"{sizing}: the recorded specification has no VDD and f0: {error}") from error
    if not math.isclose(vdd, typical.vdd, rel_tol=1e-9) or not math.isclose(f0, F0, rel_tol=1e-9):
        raise VerifyError(f"{sizing} was sized for VDD {vdd:g} V at {f0 / 1e9:g} GHz, but verify holds a design to "
                          f"its block's locked limits ({typical.vdd:g} V at {F0 / 1e9:g} GHz); size it "
                          f"for those first")


def sizing_of(path):
    """The sizing file of a build folder, or the file itself."""
    path = Path(path)
    if path.is_dir():
        sizing = path / "sizing.yaml"
        if not sizing.is_file():
            raise VerifyError(f"{path}: no sizing.yaml; give a build folder of `diabalun-sizer size` or a sizing file")
        return sizing
    if not path.is_file():
        raise VerifyError(f"{path}: no such build folder or sizing file")
    return path


def resolve(path, output=None, tables="build/lut", log=say):
    """A build folder of `size`, or a sizing file whose netlist and predictions are written into OUTPUT first."""
    path = Path(path)
    sizing = sizing_of(path)
    if path.is_dir():
        if output is not None and Path(output).resolve() != path.resolve():
            raise VerifyError(f"{path}: a build folder is verified in place, so -o does not apply")
        block = _block_of(sizing)
        _held_to_locked(block, sizing)
        build = path
    else:
        block = _block_of(path)
        _held_to_locked(block, path)
        build = Path(output or f"build/verify-{path.stem}")
        try:
            size.predict(block, path, LOAD, tables=tables, output=build,
                         command=f"diabalun-sizer predict {path} --lut {tables} -o {build}",
                         log=lambda text: log(text))
        except (size.SizeError, block.SizingError, spice.SimulationError, kit.KitError) as error:
            raise VerifyError(f"{path}: the predictions cannot be made: {error}") from error
    netlist = build / check.netlist_name(block.NAME)
    try:
        check.inputs(build)
    except check.CheckError as error:
        raise VerifyError(f"{build}: {error}") from error
    return Target(block=block, sizing=sizing, build=build, netlist=netlist)


def crossing_corners(block):
    path = block.design.CROSSINGS
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise VerifyError(f"{path}: cannot read the crossings: {error}") from error
    return data.get("corner", [])


def corner_names(text, block):
    """Locked corners by short or own name, and the crossings by name or all at once, in the order given."""
    locked = [corner.name for corner in limits.load(block.design.LIMITS).corners]
    crossings = [entry["name"] for entry in crossing_corners(block)]
    names = []
    for word in (part.strip() for part in str(text).split(",")):
        if not word:
            continue
        if word == CROSSINGS:
            found = crossings
        elif word in SHORT:
            found = [SHORT[word]]
        elif word in locked or word in crossings:
            found = [word]
        else:
            raise VerifyError(f"no corner {word!r}; corners are tt, ss, ff, {', '.join(locked + crossings)} "
                              f"and {CROSSINGS}")
        names += [name for name in found if name not in names]
    if not names:
        raise VerifyError("--corners names no corner")
    return names


# configuration

def _toml(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(_toml(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {_toml(item)}" for key, item in value.items()) + "}"
    raise VerifyError(f"cannot write {value!r} into the configuration")


def _table(name, entry):
    return f"[[{name}]]\n" + "".join(f"{key} = {_toml(value)}\n" for key, value in entry.items()) + "\n"


@dataclass
class Row:
    name: str
    figure: str
    about: str
    samples: bool
    corners: list | None
    entry: dict
    twin: bool = False

    @property
    def bench(self):
        return self.figure.split(".")[0]


@dataclass
class Config:
    text: str
    rows: list
    benches: dict
    crossings: list


def _read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise VerifyError(f"{path}: cannot read the configuration: {error}") from error


def configuration(block, netlist, with_crossings, p1db=True, samples=40):
    """The block's own sign-off configuration on BUILD's schematic, with the device and sweep benches, the
    crossings asked for, and a sampled copy of each binding row that has none with its limits."""
    source_path = block.design.SIGNOFF
    source = _read_toml(source_path)
    include = source.get("include")
    locked = _read_toml(ROOT / include) if include else {}
    cells = source.get("cell", [])
    if len(cells) != 1:
        raise VerifyError(f"{source_path}: expected one [[cell]]")
    folder = Path(block.space.BLOCK.bench_dir)
    wanted = [name for name in NOMINAL if p1db or name != "p1db"]
    benches = {entry["name"]: entry["deck"] for entry in source.get("bench", []) if entry["name"] in wanted}
    for name in ("device", "sweep"):
        benches[name] = str((folder / f"{name}.sp").resolve().relative_to(ROOT))
    missing = [name for name in wanted if name not in benches]
    if missing:
        raise VerifyError(f"{source_path}: no bench {', '.join(missing)}")

    # rows of these benches, locked and the project's own
    rows = []
    for entry in locked.get("spec", []) + source.get("spec", []):
        row = Row(entry["name"], entry["figure"], entry.get("about", entry["name"]), bool(entry.get("samples")),
                  entry.get("corners"), entry)
        if row.bench in benches:
            rows.append(row)
    added = []
    for row in rows:
        binding = not row.entry.get("stretch") and ("min" in row.entry or "max" in row.entry)
        if row.samples or not binding or row.bench not in SAMPLED:
            continue
        twin = any(other.samples and other.figure == row.figure and other.entry.get("min") == row.entry.get("min")
                   and other.entry.get("max") == row.entry.get("max") for other in rows)
        if not twin:
            entry = {key: row.entry[key] for key in ("figure", "min", "max", "unit") if key in row.entry}
            entry = {"name": f"{row.name}_samples", **entry, "samples": max(2, samples),
                     "about": f"every mismatch sample: {row.about}"}
            added.append(Row(entry["name"], row.figure, entry["about"], True, row.corners, entry, twin=True))
    rows += added
    abouts = [row.about for row in rows]
    repeated = sorted({about for about in abouts if abouts.count(about) > 1})
    if repeated:
        raise VerifyError(f"{source_path}: rows share the words {repeated[0]!r}, so sign-off's table cannot name them")

    # write it
    crossings = crossing_corners(block) if with_crossings else []
    lines = [f"# Generated by {GENERATOR} for verify; not a sign-off configuration.\n"]
    if include:
        lines.append(f"include = {_toml(include)}\n\n")
    lines.append(_table("library", {}).replace("[[library]]", "[library]").rstrip("\n") + "\n")
    lines.append(f"cells = {_toml([cells[0]['name']])}\nlayout = \"\"\nschematic = {_toml(str(netlist.resolve()))}\n\n")
    lines.append(_table("cell", {"name": cells[0]["name"], "ports": cells[0]["ports"]}))
    for name, deck in benches.items():
        lines.append(_table("bench", {"name": name, "deck": deck}))
    for entry in crossings:
        lines.append(_table("corner", entry))
    for entry in source.get("spec", []):
        if Row(entry["name"], entry["figure"], "", False, None, entry).bench in benches:
            lines.append(_table("spec", entry))
    for row in added:
        lines.append(_table("spec", row.entry))
    return Config("".join(lines), rows, benches, [entry["name"] for entry in crossings])


# runs

@dataclass
class Run:
    name: str
    benches: tuple
    corner: str
    samples: int
    folder: Path = None
    log: Path = None
    seconds: float = 0.0
    command: list = field(default_factory=list)


def command_of(run, config, seed):
    return (["signoff", "sim", str(config), *run.benches, "--corner", run.corner, "--schematic",
             "--samples", str(run.samples), "--seed", str(seed), "-j", "1", "--out", str(run.folder)])


def plan(corners, samples, p1db=True):
    """The nominal runs and the sampled ac at every corner, then the sampled noise at ss_hot."""
    benches = tuple(name for name in NOMINAL if p1db or name != "p1db")
    runs = [Run(f"{corner}", benches, corner, 0) for corner in corners]
    if samples:
        runs += [Run(f"{corner}-ac-samples", ("ac",), corner, samples) for corner in corners]
        runs.append(Run(f"{NOISE_CORNER}-noise-samples", ("noise",), NOISE_CORNER, samples))
    return runs


def peak_corner(currents):
    """The corner of the highest nominal supply current; the first of equal ones."""
    if not currents:
        raise VerifyError("no supply current was measured, so the peak-current corner is unknown")
    return max(currents, key=lambda name: (currents[name], -list(currents).index(name)))


def run_all(runs, config, seed, root, jobs=PARALLEL, log=say, total=None, done=None):
    """Each run in its own folder under ROOT/signoff; the first failure cancels the runs not yet started."""
    done = done if done is not None else itertools.count(1)
    total = total or len(runs)

    def attempt(run):
        run.folder = root / "signoff" / run.name
        run.log = root / "logs" / f"{run.name}.txt"
        run.log.parent.mkdir(parents=True, exist_ok=True)
        run.command = command_of(run, config, seed)
        log(f"{run.name} started: {' '.join(run.benches)} at {run.corner}"
            + (f", {run.samples} samples" if run.samples else ""))
        start = time.monotonic()
        try:
            result = subprocess.run(run.command, cwd=ROOT, capture_output=True, text=True)
        except FileNotFoundError as error:
            raise VerifyError("signoff is not on PATH") from error
        run.seconds = time.monotonic() - start
        run.log.write_text(result.stdout + result.stderr)
        accept(run, result.returncode, result.stdout + result.stderr)
        log(f"{run.name} done in {run.seconds:.1f} s ({next(done)} of {total})")
        return run

    failures = []
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(attempt, run): run for run in runs}
        for future in as_completed(futures):
            if future.cancelled():
                continue
            try:
                future.result()
            except (VerifyError, OSError) as error:
                failures.append(str(error))
                log(f"FAIL {futures[future].name}: {error}")
                for other in futures:
                    other.cancel()
    if failures:
        raise VerifyError("; ".join(failures))
    return runs


BENCH_LINE = re.compile(r"^(\w+) (\S+?)(?: mismatch)?: (.*)$")
FIGURES_LINE = re.compile(r"^[A-Za-z_][\w.]*=")


def accept(run, returncode, output):
    """signoff sim exits 0, or 1 when a row misses; a bench line without figures or a row not measured fails."""
    lines = output.splitlines()
    failed = [line for line in lines if line.startswith("row ") and ", not measured" in line]
    for line in lines:
        match = BENCH_LINE.match(line)
        if match and match.group(1) in run.benches and not FIGURES_LINE.match(match.group(3)):
            failed.insert(0, line)
    missed = any(line.startswith("row ") and ", missed on the schematic" in line for line in lines)
    if returncode not in (0, 1) or failed or (returncode == 1 and not missed):
        detail = (failed or lines[-1:] or ["no output"])[0].strip()
        raise VerifyError(f"{run.name}: signoff sim exited {returncode}: {detail} (see {run.log})")


# sign-off's files

@dataclass
class Judged:
    status: str
    stretch: bool
    limit: str
    unit: str


def read_table(path, rows):
    """Sign-off's status of each row in a table.md, by the row's words."""
    path = Path(path)
    if not path.is_file():
        raise VerifyError(f"{path}: sign-off's table is missing")
    by_about = {row.about: row.name for row in rows}
    found = {}
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or [cell.strip() for cell in lines[0].strip().strip("|").split("|")] != list(TABLE_COLUMNS):
        raise VerifyError(f"{path}: not sign-off's table (expected the columns {', '.join(TABLE_COLUMNS)})")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(TABLE_COLUMNS):
            raise VerifyError(f"{path}: cannot read the line {line!r}")
        about, limit, unit, status = cells[0], cells[1], cells[3], cells[7]
        if about not in by_about:
            raise VerifyError(f"{path}: the row {about!r} is no row of the configuration")
        stretch = status.endswith(STRETCH)
        base = status[:-len(STRETCH)] if stretch else status
        if base not in STATUS:
            raise VerifyError(f"{path}: row {by_about[about]} is {status!r}, not measured on the schematic")
        found[by_about[about]] = Judged(STATUS[base], stretch, limit, unit)
    return found


def read_values(path):
    """Sign-off's values as (row, where) to value."""
    path = Path(path)
    if not path.is_file():
        raise VerifyError(f"{path}: sign-off's values are missing")
    values = {}
    reader = csv.DictReader(io.StringIO(path.read_text()))
    if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
        raise VerifyError(f"{path}: not sign-off's values (expected the columns row, where, value, unit)")
    for line in reader:
        try:
            value = float(line["value"])
        except (TypeError, ValueError) as error:
            raise VerifyError(f"{path}: row {line.get('row')} at {line.get('where')} has no number: "
                              f"{line.get('value')!r}") from error
        if not math.isfinite(value):
            raise VerifyError(f"{path}: row {line['row']} at {line['where']} is {value}")
        values[(line["row"], line["where"])] = value
    return values


def figures_of(path):
    """The figures that one bench run printed."""
    path = Path(path)
    if not path.is_file():
        raise VerifyError(f"{path}: the run's log is missing")
    try:
        return spice.parse(path.read_text(), source=str(path))
    except spice.SimulationError as error:
        raise VerifyError(str(error)) from error


def _figure(figures, name, source):
    if name not in figures:
        raise VerifyError(f"{source}: printed no {name}")
    return figures[name]


# own figures

@dataclass
class Spread:
    count: int
    mean: float
    sigma: float
    least: float
    greatest: float


def spread(values):
    """Mean, sample sigma (n - 1), least and greatest of at least two values."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise VerifyError(f"a mismatch spread needs at least two samples, not {len(values)}")
    if not all(math.isfinite(value) for value in values):
        raise VerifyError("a mismatch sample is not a finite number")
    return Spread(len(values), statistics.fmean(values), statistics.stdev(values), min(values), max(values))


def wrap(degrees):
    """Phase in (-180, 180]."""
    return degrees - 360.0 * math.ceil((degrees - 180.0) / 360.0)


def read_sweep(path):
    """The sweep's columns by name, every line a row of five numbers."""
    path = Path(path)
    if not path.is_file():
        raise VerifyError(f"{path}: the sweep's data is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0]) != SWEEP_COLUMNS:
        raise VerifyError(f"{path}: expected the columns {' '.join(SWEEP_COLUMNS)}")
    columns = {name: [] for name in SWEEP_COLUMNS}
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(value) for value in line]
        except ValueError as error:
            raise VerifyError(f"{path}: line {number} is not numbers: {' '.join(line)}") from error
        if len(values) != len(SWEEP_COLUMNS) or not all(math.isfinite(value) for value in values):
            raise VerifyError(f"{path}: line {number} does not hold {len(SWEEP_COLUMNS)} finite numbers")
        for name, value in zip(SWEEP_COLUMNS, values):
            columns[name].append(value)
    if len(columns["frequency"]) < 2:
        raise VerifyError(f"{path}: fewer than two frequencies")
    return columns


@dataclass
class Agreement:
    output: str
    sweep_gain_db: float
    ac_gain_db: float
    sweep_phase_deg: float
    ac_phase_deg: float

    @property
    def gain_error_db(self):
        return self.sweep_gain_db - self.ac_gain_db

    @property
    def phase_error_deg(self):
        return wrap(self.sweep_phase_deg - self.ac_phase_deg)

    @property
    def held(self):
        return abs(self.gain_error_db) <= SWEEP_GAIN_DB and abs(self.phase_error_deg) <= SWEEP_PHASE_DEG


def at_f0(sweep, f0, ac, where):
    """Gain and phase of each output at f0, a point of the sweep's grid, beside the ac bench's own figures."""
    frequencies = sweep["frequency"]
    index = min(range(len(frequencies)), key=lambda number: abs(frequencies[number] - f0))
    if abs(frequencies[index] - f0) > 1e-6 * f0:
        raise VerifyError(f"{where}: {f0:g} Hz is not a point of the sweep")
    found = []
    for output in OUTPUTS:
        found.append(Agreement(output, sweep[f"gain_{output}_db"][index], _figure(ac, f"gain_{output}_db", where),
                               sweep[f"phase_{output}_deg"][index], _figure(ac, f"phase_{output}_deg", where)))
    failed = [item for item in found if not item.held]
    if failed:
        item = failed[0]
        raise VerifyError(f"{where}: the sweep gives {item.output} {item.sweep_gain_db:.4f} dB, "
                          f"{wrap(item.sweep_phase_deg):.2f} deg at f0, the ac bench {item.ac_gain_db:.4f} dB, "
                          f"{wrap(item.ac_phase_deg):.2f} deg (windows {SWEEP_GAIN_DB} dB, {SWEEP_PHASE_DEG} deg)")
    return found


def finger_count(netlist, device):
    count = sum(1 for line in Path(netlist).read_text().splitlines()
                if line.upper().startswith(f"X{device.upper()}_") and line.split()[0][len(device) + 2:].isdigit())
    if not count:
        raise VerifyError(f"{netlist}: no X{device.upper()}_ instances")
    return count


@dataclass
class Device:
    name: str
    fingers: int
    figures: dict

    @property
    def id_a(self):
        return self.fingers * self.figures["id_a"]

    @property
    def gm_s(self):
        return self.fingers * self.figures["gm_s"]

    @property
    def gds_s(self):
        return self.fingers * self.figures["gds_s"]

    @property
    def gm_id(self):
        if self.figures["id_a"] <= 0:
            raise VerifyError(f"{self.name} carries no drain current")
        return self.figures["gm_s"] / self.figures["id_a"]

    @property
    def headroom_v(self):
        return self.figures["vds_v"] - self.figures["vdsat_v"]


def devices_of(figures, names, netlist, where):
    return [Device(name.upper(), finger_count(netlist, name),
                   {figure: _figure(figures, f"{name}_{figure}", where) for figure in DEVICE_FIGURES})
            for name in names]


# results

@dataclass
class Results:
    corners: list
    samples: int
    seed: int
    nominal: dict = field(default_factory=dict)
    sampled: dict = field(default_factory=dict)
    devices: dict = field(default_factory=dict)
    sweeps: dict = field(default_factory=dict)
    agreement: dict = field(default_factory=dict)
    peak: str = ""
    runs: list = field(default_factory=list)
    predictions: list = field(default_factory=list)


def collect(results, runs, rows, netlist, devices, f0):
    """Status and values of each run's rows, the sweep held to the ac bench, and the device figures."""
    for run in runs:
        spec = run.folder / "spec"
        expected = [row for row in rows if row.bench in run.benches and row.samples == bool(run.samples)]
        judged = read_table(spec / "table.md", rows)
        values = read_values(spec / "values.csv")
        for row in expected:
            if row.name not in judged:
                raise VerifyError(f"{spec / 'table.md'}: row {row.name} is missing")
            if run.samples:
                prefix = f"{run.corner} sample "
                found = [value for (name, where), value in values.items()
                         if name == row.name and where.startswith(prefix)]
                if len(found) != run.samples:
                    raise VerifyError(f"{spec / 'values.csv'}: row {row.name} has {len(found)} of {run.samples} "
                                      f"samples at {run.corner}")
                results.sampled[(row.name, run.corner)] = (judged[row.name], spread(found), found)
            else:
                if (row.name, run.corner) not in values:
                    raise VerifyError(f"{spec / 'values.csv'}: row {row.name} has no value at {run.corner}")
                results.nominal[(row.name, run.corner)] = (judged[row.name], values[(row.name, run.corner)])
        if not run.samples:
            ac = figures_of(spec / "ac" / run.corner / "run.log")
            sweep = read_sweep(spec / "sweep" / run.corner / "sweep.txt")
            results.sweeps[run.corner] = sweep
            results.agreement[run.corner] = at_f0(sweep, f0, ac, f"sweep at {run.corner}")
            results.devices[run.corner] = devices_of(figures_of(spec / "device" / run.corner / "run.log"), devices,
                                                     netlist, f"device at {run.corner}")
    return results


def supply_currents(runs, corners):
    currents = {}
    for run in runs:
        if run.samples == 0:
            figures = figures_of(run.folder / "spec" / "op" / run.corner / "run.log")
            currents[run.corner] = _figure(figures, "idd_ma", f"op at {run.corner}")
    return {corner: currents[corner] for corner in corners if corner in currents}


# report

def _number(value, unit):
    digits = {"dB": 3, "deg": 2, "mA": 3, "dBm": 2, "%": 2, "V": 3}.get(unit, 4)
    return f"{value:.{digits}f}"


def _stamp(judged):
    return judged.status + (" (stretch)" if judged.stretch else "")


def row_corners(row, corners, crossings):
    """The corners at which the specification holds the row: its own, tt for a sampled row, or all of them; a sampled
    twin holds its row's."""
    if row.corners:
        return set(row.corners)
    if row.samples and not row.twin:
        return {TYPICAL}
    return set(corners) | set(crossings)


def render(target, results, rows, crossings, command, digests):
    corners = results.corners
    lines = [
        f"<!-- Generated by `{command}` ({GENERATOR}); do not edit. -->",
        f"# Verification of {target.sizing}",
        "",
        f"The benches of the {target.block.TITLE} were run on the schematic netlist below through `signoff sim`, "
        f"at {', '.join(corners)}" + (f", with {results.samples} mismatch samples of seed {results.seed}"
                                      if results.samples else ", without mismatch samples") + ". "
        "Every status is sign-off's, read from the table that `signoff sim` left. This is not a sign-off, which "
        "runs on the extracted netlist.",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| Command | `{command}` |",
        f"| Sizing | {target.sizing} (sha256 {digests['sizing'][:16]}) |",
        f"| Netlist | {target.netlist} (sha256 {digests['netlist'][:16]}) |",
        f"| Corners | {', '.join(corners)} |",
        f"| Samples | {results.samples}, seed {results.seed} |",
        f"| Peak-current corner | {results.peak or 'none (no samples)'} |",
        f"| Runs | {len(results.runs)}, in {target.build / FOLDER / 'signoff'} |",
        "",
        "## Rows at each corner",
        "",
        "Each cell gives the value and sign-off's status at that corner. A mark (*) shows a corner that the "
        "specification does not hold the row to, where the value is shown for information.",
        "",
        "| Row | Limit | Unit | " + " | ".join(corners) + " |",
        "|---|---|---|" + "---|" * len(corners),
    ]
    for row in rows:
        if row.samples:
            continue
        cells, limit, unit = [], "", ""
        for corner in corners:
            entry = results.nominal.get((row.name, corner))
            if entry is None:
                cells.append("not run")
                continue
            judged, value = entry
            limit, unit = judged.limit, judged.unit
            mark = "" if corner in row_corners(row, corners, crossings) else " *"
            cells.append(f"{_number(value, unit)} {_stamp(judged)}{mark}")
        if any(cell != "not run" for cell in cells):
            lines.append(f"| {row.name} | {limit} | {unit} | " + " | ".join(cells) + " |")

    lines += ["", "## Mismatch", ""]
    if not results.sampled:
        lines.append("No mismatch samples were run.")
    else:
        lines += [f"Sigma is the sample standard deviation. The ac bench ran its samples at every corner, the op "
                  f"bench at the peak-current corner ({results.peak}) and the noise bench at {NOISE_CORNER}.", "",
                  "| Row | Corner | Samples | Mean | Sigma | Least | Greatest | Limit | Unit | Status |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        for row in rows:
            for corner in dict.fromkeys(corners + [NOISE_CORNER]):
                entry = results.sampled.get((row.name, corner))
                if entry is None:
                    continue
                judged, found, _ = entry
                unit = judged.unit
                mark = "" if corner in row_corners(row, corners, crossings) else " *"
                lines.append(f"| {row.name} | {corner} | {found.count} | {_number(found.mean, unit)} | "
                             f"{found.sigma:.4f} | {_number(found.least, unit)} | {_number(found.greatest, unit)} | "
                             f"{judged.limit} | {unit} | {_stamp(judged)}{mark} |")

    lines += ["", "## Devices", "",
              "Each device's figures are read from the first finger, at the operating point of the nominal run; the "
              "current, gm and gds are summed over the fingers.", "",
              "| Device | Corner | Fingers | ID (mA) | gm (mS) | gm/ID (1/V) | gds (mS) | VTH (V) | VGS (V) | "
              "VDS (V) | VDSAT (V) | VDS - VDSAT (V) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        for device in results.devices.get(corner, []):
            figures = device.figures
            lines.append(f"| {device.name} | {corner} | {device.fingers} | {device.id_a * 1e3:.3f} | "
                         f"{device.gm_s * 1e3:.2f} | {device.gm_id:.2f} | {device.gds_s * 1e3:.3f} | "
                         f"{figures['vth_v']:.3f} | {figures['vgs_v']:.3f} | {figures['vds_v']:.3f} | "
                         f"{figures['vdsat_v']:.3f} | {device.headroom_v:.3f} |")

    lines += ["", "## Frequency sweep", "",
              f"Gain and phase of both outputs from 1 to 12 GHz are plotted in {PLOTS}/sweep_CORNER.png. At f0 the "
              f"sweep is held to the ac bench's own run within {SWEEP_GAIN_DB} dB and {SWEEP_PHASE_DEG} deg.", "",
              "| Corner | Output | Sweep gain (dB) | ac gain (dB) | Sweep phase (deg) | ac phase (deg) |",
              "|---|---|---|---|---|---|"]
    for corner in corners:
        for item in results.agreement.get(corner, []):
            lines.append(f"| {corner} | {item.output.upper()} | {item.sweep_gain_db:.4f} | {item.ac_gain_db:.4f} | "
                         f"{wrap(item.sweep_phase_deg):.3f} | {wrap(item.ac_phase_deg):.3f} |")
    if results.sampled:
        lines += ["", f"Histograms of the gain and phase difference over the samples are in "
                      f"{PLOTS}/samples_CORNER.png."]

    lines += ["", "## Prediction check at tt", "",
              "The sizer's predictions against the schematic at tt, with the windows of the prediction check.", "",
              "| Row | Predicted | Simulated | Error | Window | Result |", "|---|---|---|---|---|---|"]
    for row in results.predictions:
        lines.append(f"| {row.name} | {check.number(row, row.predicted)} | {check.number(row, row.simulated)} | "
                     f"{check.deviation(row)} | {check.window(row)} | {'pass' if row.passed else 'FAIL'} |")

    lines += ["", "## Runs", "", "| Run | Benches | Corner | Samples | Time (s) |", "|---|---|---|---|---|"]
    for run in results.runs:
        lines.append(f"| {run.name} | {' '.join(run.benches)} | {run.corner} | {run.samples} | {run.seconds:.1f} |")
    return "\n".join(lines) + "\n"


def table_text(results, rows):
    """One line per row, corner and statistic."""
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(("row", "corner", "statistic", "value", "unit", "limit", "status"))
    for row in rows:
        for corner in results.corners:
            entry = results.nominal.get((row.name, corner))
            if entry:
                judged, value = entry
                writer.writerow((row.name, corner, "nominal", f"{value:.6g}", judged.unit, judged.limit,
                                 _stamp(judged)))
        for corner in dict.fromkeys(results.corners + [NOISE_CORNER]):
            entry = results.sampled.get((row.name, corner))
            if entry:
                judged, found, _ = entry
                for statistic in ("mean", "sigma", "least", "greatest"):
                    writer.writerow((row.name, corner, statistic, f"{getattr(found, statistic):.6g}", judged.unit,
                                     judged.limit, _stamp(judged)))
    return buffer.getvalue()


def plots(results, rows, work, f0=None):
    """Sweep and histogram figures as PNG bytes by file name."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    drawn = {}
    for corner, sweep in results.sweeps.items():
        figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.6))
        frequency = [value / 1e9 for value in sweep["frequency"]]
        for output in OUTPUTS:
            gain.plot(frequency, sweep[f"gain_{output}_db"], label=output.upper())
            phase.plot(frequency, sweep[f"phase_{output}_deg"], label=output.upper())
        if f0:
            for axes in (gain, phase):
                axes.axvline(f0 / 1e9, color="0.5", linestyle="--", linewidth=0.8)
        gain.set_ylabel("gain (dB)")
        phase.set_ylabel("phase (deg)")
        phase.set_xlabel("frequency (GHz)")
        gain.set_title(f"gain and phase at {corner}")
        for axes in (gain, phase):
            axes.grid(True, alpha=0.3)
            axes.legend()
        drawn[f"{PLOTS}/sweep_{corner}.png"] = _png(figure, work / f"sweep_{corner}.png", plt)

    # the first sampled row of each figure gives its histogram
    for corner in results.corners:
        panels = []
        for figure_name in HISTOGRAMS:
            row = next((row for row in rows if row.samples and row.figure == figure_name
                        and (row.name, corner) in results.sampled), None)
            if row is not None:
                panels.append((figure_name, results.sampled[(row.name, corner)][2]))
        if not panels:
            continue
        figure, axes = plt.subplots(1, len(panels), figsize=(4.0 * len(panels), 3.4), squeeze=False)
        for panel, (name, values) in zip(axes[0], panels):
            panel.hist(values, bins=min(20, max(5, len(values) // 2)))
            panel.set_xlabel(LABELS[name])
            panel.set_ylabel("samples")
        figure.suptitle(f"mismatch at {corner}")
        drawn[f"{PLOTS}/samples_{corner}.png"] = _png(figure, work / f"samples_{corner}.png", plt)
    return drawn


def _png(figure, path, plt):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path.read_bytes()


def _digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# the command

def outputs_of(build):
    return [build / REPORT, build / TABLE, build / PLOTS]


def clear(build):
    for path in outputs_of(build):
        if path.is_dir():
            shutil.rmtree(path)
        else:
            path.unlink(missing_ok=True)


def run(path, corners="tt,ss,ff", samples=40, seed=1, p1db=True, output=None, tables="build/lut", jobs=PARALLEL,
        command=None, log=say):
    """Every bench of a sized design over the corners and the samples; 0 once the report is written."""
    if samples < 0:
        raise VerifyError(f"--mc must not be negative, not {samples}")
    if samples == 1:
        raise VerifyError("--mc must be 0 or at least 2, because a sigma needs two samples")
    if jobs < 1:
        raise VerifyError("--jobs must be at least 1")
    command = command or f"diabalun-sizer verify {path}"

    # read the corners before anything is written
    names = corner_names(corners, _block_of(sizing_of(path)))
    target = resolve(path, output, tables, log)
    block = target.block
    with_crossings = any(name in [entry["name"] for entry in crossing_corners(block)] for name in names)

    # start clean, so that a verify which fails leaves no report behind
    build = target.build
    work = build / FOLDER
    clear(build)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    try:
        config = configuration(block, target.netlist, with_crossings, p1db, samples)
        config_path = work / "verify.toml"
        config_path.write_text(config.text)
        results = Results(corners=names, samples=samples, seed=seed)
        log(f"{target.sizing} ({block.NAME}) on {target.netlist}, corners {', '.join(names)}, "
            f"{samples} samples of seed {seed}, runs in {work / 'signoff'}")

        # nominal runs, sampled ac and noise, then sampled op at the peak-current corner
        first = plan(names, samples, p1db)
        total = len(first) + (1 if samples else 0)
        done = itertools.count(1)
        results.runs = run_all(first, config_path, seed, work, jobs, log, total, done)
        if samples:
            results.peak = peak_corner(supply_currents(results.runs, names))
            log(f"peak supply current at {results.peak}")
            results.runs += run_all([Run(f"{results.peak}-op-samples", ("op",), results.peak, samples)],
                                    config_path, seed, work, jobs, log, total, done)
        collect(results, results.runs, config.rows, target.netlist, block.design.DEVICES, F0)

        # prediction check at tt
        log("prediction check at tt")
        try:
            predictions, cells, _, corner = check.inputs(build)
            measured = check._simulate(predictions, cells, corner, work / "check_runs",
                                       lambda text: log(f"prediction check: {text}"))
            results.predictions = check.compare(predictions, measured)
        except check.CheckError as error:
            raise VerifyError(f"prediction check: {error}") from error

        # write everything at once
        digests = {"sizing": _digest(target.sizing), "netlist": _digest(target.netlist)}
        files = {REPORT: render(target, results, config.rows, config.crossings, command, digests),
                 TABLE: table_text(results, config.rows)}
        files.update(plots(results, config.rows, work / "plots", F0))
    except Exception:
        clear(build)
        raise
    for written in size.write_outputs(build, files):
        if written.suffix != ".png":
            log(f"wrote {written}")
    log(f"wrote {len([name for name in files if name.endswith('.png')])} plots in {build / PLOTS}")
    missed = sorted({name for (name, _), (judged, *_) in list(results.nominal.items()) + list(results.sampled.items())
                     if judged.status == "missed" and not judged.stretch})
    log(f"sign-off's status on the schematic: {'every binding row met' if not missed else 'missed ' + ', '.join(missed)}")
    return 0
