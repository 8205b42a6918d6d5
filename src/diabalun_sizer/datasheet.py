"""Datasheet of a signed-off block"""

import csv
import hashlib
import io
import json
import re
import shutil
import statistics
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import blocks

ROOT = Path(__file__).resolve().parents[2]
GENERATOR = "src/diabalun_sizer/datasheet.py"
REPORT = "report.json"
VALUES = "values.csv"
TABLE = "table.md"
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

# the only netlist that a datasheet figure may come from
EXTRACTED = "layout"
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")

# views of the block and the checks that hold them
VIEWS = [
    ("schematic netlist", "cells/{cell}.spice", "rebuilt and lvs in this run"),
    ("layout", "build/gds/{cell}.gds", "drc and lvs in this run, built from the committed sizing"),
    ("LEF", "lef/{cell}.lef", "lef and rebuilt in this run"),
    ("xschem symbol", "symbols/{cell}.sym", "the unit tests, where xschem netlists a testbench with it for ngspice, "
                                            "outside sign-off"),
    ("Verilog-A model", "veriloga/{cell}.va", "its own tests, outside sign-off"),
]


class DatasheetError(RuntimeError):
    pass


@dataclass
class Row:
    name: str
    about: str
    unit: str
    samples: int = 0


@dataclass
class Judged:
    limit: str
    worst: str
    unit: str
    where: str
    least: str
    greatest: str
    status: str


def _read(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: {what} is missing")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: {what} cannot be read: {error}") from error


def _find(run, name):
    """A file of the run, at its top or in its spec folder."""
    for path in (Path(run) / name, Path(run) / "spec" / name):
        if path.is_file():
            return path
    raise DatasheetError(f"{run}: sign-off's {name} is missing; run `signoff run` first")


# configuration

def configuration(path):
    """Cell, corners and rows of a sign-off configuration with its includes."""
    path = Path(path)
    try:
        data = tomllib.loads(_read(path, "configuration"))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not TOML: {error}") from error
    merged = {"corner": [], "spec": [], "cell": []}
    for include in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        included = configuration(ROOT / include if not Path(include).is_absolute() else include)
        for key in merged:
            merged[key] += included.get(key, [])
    for key in merged:
        merged[key] += data.get(key, [])
    for key, value in data.items():
        merged.setdefault(key, value)
    return merged


def rows_of(config):
    rows = []
    for entry in config["spec"]:
        rows.append(Row(entry["name"], entry.get("about", entry["name"]), entry.get("unit", ""),
                        int(entry.get("samples", 0))))
    return rows


# sign-off's files

def read_report(path):
    try:
        report = json.loads(_read(path, "report"))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON: {error}") from error
    if not isinstance(report, dict) or "checks" not in report or "verdict" not in report:
        raise DatasheetError(f"{path}: no verdict or checks; not a report of signoff run")
    if "spec" not in report["checks"]:
        raise DatasheetError(f"{path}: the run left out the spec check, so it has no table")
    return report


def read_values(path):
    """Every figure of values.csv as {row: {where: value}}, refused unless each was simulated after extraction."""
    text = _read(path, "values table")
    reader = csv.reader(io.StringIO(text))
    header = next(reader, None)
    if header != VALUE_COLUMNS:
        raise DatasheetError(f"{path}: columns {header}, expected {VALUE_COLUMNS}")
    values = {}
    for number, line in enumerate(reader, start=2):
        if not line:
            continue
        if len(line) != len(VALUE_COLUMNS):
            raise DatasheetError(f"{path}: line {number} has {len(line)} fields: {line}")
        row, where, value, unit, netlist = line
        if netlist != EXTRACTED:
            raise DatasheetError(f"{path}: line {number}: {row} at {where} was simulated on the {netlist} netlist; "
                                 f"a datasheet takes only figures of the extracted netlist")
        try:
            figure = float(value)
        except ValueError as error:
            raise DatasheetError(f"{path}: line {number}: {row} at {where} is not a number: {value!r}") from error
        values.setdefault(row, {})[where] = (figure, unit)
    if not values:
        raise DatasheetError(f"{path}: no figure")
    return values


def read_table(path, rows):
    """sign-off's judgement of each row, by row name, matched through the row's description."""
    text = _read(path, "row table")
    by_about = {}
    for row in rows:
        if row.about in by_about:
            raise DatasheetError(f"rows {by_about[row.about].name} and {row.name} share one description")
        by_about[row.about] = row
    judged, header = {}, None
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("|"):
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if header is None:
            header = cells
            if header != TABLE_COLUMNS:
                raise DatasheetError(f"{path}: columns {header}, expected {TABLE_COLUMNS}")
            continue
        if set(line.replace("|", "").strip()) <= set("-: "):
            continue
        if len(cells) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{path}: line {number} has {len(cells)} cells")
        if "schematic" in cells[-1]:
            raise DatasheetError(f"{path}: line {number}: '{cells[-1]}' is a judgement of the schematic netlist")
        row = by_about.get(cells[0])
        if row is None:
            raise DatasheetError(f"{path}: line {number}: no row of the configuration is described as {cells[0]!r}")
        judged[row.name] = Judged(*cells[1:])
    if header is None:
        raise DatasheetError(f"{path}: no table")
    missing = [row.name for row in rows if row.name not in judged]
    if missing:
        raise DatasheetError(f"{path}: no line for {', '.join(missing)}")
    return judged


# run naming

def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True)
    except FileNotFoundError as error:
        raise DatasheetError("git is not on PATH, so the run's commit cannot be named") from error
    if head.returncode != 0 or not head.stdout.strip():
        raise DatasheetError(f"the run's commit cannot be read: {head.stderr.strip()}")
    return head.stdout.strip() + (" with uncommitted changes" if changes.stdout.strip() else "")


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]


def verify_command(folder):
    """The command named in a verify report's header."""
    report = Path(folder) / "verify.md"
    match = re.search(r"Generated by `([^`]+)`", _read(report, "verify report"))
    if not match:
        raise DatasheetError(f"{report}: no command in its header")
    return match.group(1)


# formatting

def number(value):
    return f"{value:.4g}"


def nominal(values, row, corner):
    found = values.get(row, {}).get(corner)
    return number(found[0]) if found else ""


def samples(values, row):
    """Sampled figures of a row by corner."""
    by_corner = {}
    for where, (value, _) in values.get(row, {}).items():
        match = SAMPLE.match(where)
        if match:
            by_corner.setdefault(match.group(1), []).append(value)
    return by_corner


def sample_lines(sampled, values, judged, corners=None):
    """One line for each sampled row at each corner where it was sampled, or only at the given corners."""
    lines = []
    for row in sampled:
        verdict = judged[row.name]
        found = {corner: figures for corner, figures in samples(values, row.name).items()
                 if corners is None or corner in corners}
        if not found and corners is None:
            lines.append(f"| {row.name} | | 0 | {verdict.limit} | | | | | {verdict.status} |")
        for corner, figures in found.items():
            sigma = number(statistics.stdev(figures)) if len(figures) > 1 else ""
            lines.append(f"| {row.name} ({row.unit}) | {corner} | {len(figures)} | {verdict.limit} | "
                         f"{number(statistics.fmean(figures))} | {sigma} | {number(min(figures))} | "
                         f"{number(max(figures))} | {verdict.status} |")
    return lines


def ports_of(lef, directions):
    """Layer and pin box of each port, from the LEF, in its own coordinates."""
    text = _read(lef, "LEF")
    origin = re.search(r"^\s*ORIGIN (\S+) (\S+) ;", text, re.M)
    shift = (float(origin.group(1)), float(origin.group(2))) if origin else (0.0, 0.0)
    found = {}
    for port in directions:
        block = re.search(rf"^\s*PIN {re.escape(port)}\n(.*?)^\s*END {re.escape(port)}", text, re.M | re.S)
        if not block:
            raise DatasheetError(f"{lef}: no PIN {port}")
        layer = re.search(r"LAYER (\S+) ;", block.group(1))
        rect = re.search(r"RECT (\S+) (\S+) (\S+) (\S+) ;", block.group(1))
        if not layer or not rect:
            raise DatasheetError(f"{lef}: PIN {port} has no LAYER and RECT")
        x1, y1, x2, y2 = (float(value) for value in rect.groups())
        found[port] = (layer.group(1), (x1 + shift[0], y1 + shift[1], x2 + shift[0], y2 + shift[1]))
    size = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", text, re.M)
    if not size:
        raise DatasheetError(f"{lef}: no SIZE")
    return found, (float(size.group(1)), float(size.group(2)))


def conditions(config):
    """Source, supply wiring and load of the ac bench, as its deck and the load's description give them."""
    decks = [entry["deck"] for entry in config.get("bench", []) if entry.get("name") == "ac"]
    if not decks:
        raise DatasheetError("the configuration has no ac bench, whose source and load the sheet states")
    deck = _read(ROOT / decks[0], "ac bench")
    found = {}
    for name, pattern in (("source", r"^rsource\s+\S+\s+\S+\s+(\S+)"), ("wiring", r"^lsupply\s+\S+\s+\S+\s+(\S+)"),
                          ("load", r"^xload\s+\S+\s+\S+\s+(\S+)")):
        match = re.search(pattern, deck, re.M | re.I)
        if not match:
            raise DatasheetError(f"{decks[0]}: no {name} line")
        found[name] = match.group(1)

    # 0.3n reads 0.3 nH
    found["wiring"] = re.sub(r"^([0-9.eE+-]+)([a-zA-Z]?)$", r"\1 \2", found["wiring"])
    description = ROOT / "loads" / f"{found['load']}.yaml"
    try:
        equivalent = yaml.safe_load(_read(description, "load description"))["equivalent"]
        found["shunt"] = (float(equivalent["shunt_r_ohm"]), float(equivalent["shunt_c_ff"]),
                          float(equivalent["frequency_hz"]))
    except (yaml.YAMLError, KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{description}: no equivalent shunt R and C: {error}") from error
    return found


def side(box, size):
    x1, y1, x2, y2 = box
    width, height = size
    gaps = {"left": x1, "right": width - x2, "bottom": y1, "top": height - y2}
    return min(gaps, key=gaps.get)


# the page

def render(block, cell, config, report, values, judged, rows, run, lef, verify, crossings, command):
    corners = config["corner"]
    corner_names = [corner["name"] for corner in corners]
    directions = block.DIRECTIONS
    ports, size = ports_of(lef, directions)
    checks = report["checks"]
    lines = [
        f"<!-- Generated by `{command}` ({GENERATOR}) from sign-off's {REPORT}, {VALUES} and {TABLE}; "
        "do not edit. -->",
        f"# {block.TITLE} datasheet",
        "",
        f"The {block.TITLE} (cell {cell}) is an active balun on IHP SG13G2. It takes one single-ended RF input and "
        "gives two outputs of equal gain and opposite phase, which drive the mixer's RF pair. Every figure of this "
        "sheet comes from sign-off's run on the netlist extracted from the layout, and those of the crossings from a "
        "second sign-off run on the same inputs, except the plots, which come from verify on the schematic and are "
        "marked so.",
        "",
        "| Sign-off run | |",
        "|---|---|",
        f"| Command | `{run['command']}` |",
        f"| Commit | {run['commit']} |",
        f"| signoff | {report.get('version', 'unknown')}, verdict {report['verdict']} |",
        f"| {REPORT} sha256 | {run['digest']} |",
        "",
        "## Ports",
        "",
        f"The block is {size[0]:g} um wide and {size[1]:g} um high. Pin boxes are given from its lower-left corner, "
        "as the LEF places them.",
        "",
        "| Port | Kind | Side | Layer | Pin box (um) |",
        "|---|---|---|---|---|",
    ]
    for port, (layer, box) in ports.items():
        corners_text = f"({box[0]:.2f}, {box[1]:.2f}) to ({box[2]:.2f}, {box[3]:.2f})"
        lines.append(f"| {port} | {directions[port]} | {side(box, size)} | {layer} | {corners_text} |")

    # integration conditions
    bench = conditions(config)
    resistance, capacitance, frequency = bench["shunt"]
    lines += ["", "## Integration conditions", "",
              "The benches drive the block as the receiver will. The supply reaches VDD through an inductance "
              "that stands for its wiring, and each output drives one side of the mixer's RF pair.", "",
              "| Condition | Value |", "|---|---|",
              f"| RF source at RFIN | {bench['source']} Ohm |",
              f"| supply wiring | {bench['wiring']}H |",
              f"| load on each output | {bench['load']}, equivalent to {resistance:g} Ohm in parallel with "
              f"{capacitance:g} fF at {frequency / 1e9:g} GHz |",
              "", "Sign-off runs the block at these corners, each at its own supply.", "",
              "| Corner | Process | VDD (V) | Temperature (C) | Resistors | Capacitors |", "|---|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | "
                     f"{corner.get('res', 'typ')} | {corner.get('cap', 'typ')} |")

    # nominal rows
    nominal_rows = [row for row in rows if not row.samples]
    lines += ["", "## Specification after extraction", "",
              "Each row is given at every corner where the run simulated it, with sign-off's limit, worst case and "
              "status. A stretch row gates nothing.", "",
              "| Row | Limit | " + " | ".join(corner_names) + " | Worst | Status |",
              "|---|---|" + "---|" * len(corner_names) + "---|---|"]
    for row in nominal_rows:
        verdict = judged[row.name]
        unit = f" ({row.unit})" if row.unit else ""
        cells = [nominal(values, row.name, corner) for corner in corner_names]
        lines.append(f"| {row.name}{unit} | {verdict.limit} | " + " | ".join(cells) +
                     f" | {verdict.worst} at {verdict.where} | {verdict.status} |")
    lines += ["", "| Row | Description |", "|---|---|"]
    lines += [f"| {row.name} | {row.about} |" for row in nominal_rows]
    notes = getattr(block, "ROW_NOTES", {})
    for row in nominal_rows:
        if row.name in notes:
            lines += ["", notes[row.name]]

    # sampled rows
    sampled = [row for row in rows if row.samples]
    lines += ["", "## Mismatch", "",
              "Sampled rows hold every mismatch sample to the limit. Sigma is the sample standard deviation.", "",
              "| Row | Corner | Samples | Limit | Mean | Sigma | Least | Greatest | Status |",
              "|---|---|---|---|---|---|---|---|---|"]
    lines += sample_lines(sampled, values, judged)

    # crossings
    lines += ["", "## Crossings", ""]
    if crossings:
        lines += crossings
    else:
        lines.append("The crossings were not part of this run, so this sheet gives no figure for them. "
                     "`make crossings` runs them outside CI.")

    # area and views
    area = report.get("figures", {}).get(f"{cell}.area_um2")
    wiring = report.get("figures", {}).get(f"{cell}.wiring_fF")
    lines += ["", "## Area and views", ""]
    if area is None:
        raise DatasheetError(f"the run gives no {cell}.area_um2")
    lines.append(f"The layout's area is {area:.0f} um2 as sign-off's lvs measures it. The LEF's outline is "
                 f"{size[0]:g} by {size[1]:g} um.")
    if wiring is not None:
        lines.append(f"The extracted wiring adds {wiring:.1f} fF.")
    lines += ["", "| View | File | Held by |", "|---|---|---|"]
    for name, path, held in VIEWS:
        path = path.format(cell=cell)
        present = path if (ROOT / path).is_file() else f"{path} (not built)"
        lines.append(f"| {name} | {present} | {held} |")
    lines += ["", "| Check | Status | Items |", "|---|---|---|"]
    for name, check in checks.items():
        items = check.get("items", [])
        passed = sum(1 for item in items if item.get("status") == "pass")
        lines.append(f"| {name} | {check.get('status', 'unknown')} | {passed} of {len(items)} passed |")
    if report.get("not_run"):
        lines.append("")
        lines.append(f"Not run: {', '.join(report['not_run'])}.")

    # plots
    lines += ["", "## Plots", ""]
    if verify:
        lines.append(f"These plots are of the schematic, not the extracted netlist, from `{verify['command']}`. "
                     "The sweeps mark f0 with a dashed line.")
        for name in verify["plots"]:
            lines += ["", f"![{Path(name).stem}]({name})"]
    else:
        lines.append("No verify plots were given.")
    return "\n".join(lines) + "\n"


def crossing_lines(folder, config_path, inputs, run_command=None):
    """The crossings' rows from their own sign-off run, held to the same rules as the block's."""
    config = configuration(config_path)
    rows = rows_of(config)
    run_command = run_command or f"signoff run {config_path}"
    report = read_report(_find(folder, REPORT))

    # both runs must have read the same files
    theirs = report.get("inputs", {})
    shared = sorted(set(inputs) & set(theirs))
    if not shared:
        raise DatasheetError(f"{folder}: the crossings' run and the block's share no recorded input")
    differ = [name for name in shared if inputs[name] != theirs[name]]
    if differ:
        raise DatasheetError(f"{folder}: the crossings' run read other {', '.join(differ)} than the block's run")
    values = read_values(_find(folder, VALUES))
    judged = read_table(_find(folder, TABLE), rows)
    locked = {corner["name"] for corner in configuration(ROOT / config["include"])["corner"]} \
        if isinstance(config.get("include"), str) else set()
    names = [corner["name"] for corner in config["corner"] if corner["name"] not in locked]
    if not names:
        raise DatasheetError(f"{config_path}: no corner beyond its included configuration's")
    lines = [f"These figures come from a second sign-off run, `{run_command}` on the same {len(shared)} inputs "
             f"({REPORT} sha256 {digest(_find(folder, REPORT))}), at the crossings of the corners. Its worst case "
             "and status cover the locked corners too.", "",
             "| Row | Limit | " + " | ".join(names) + " | Worst | Status |",
             "|---|---|" + "---|" * len(names) + "---|---|"]
    for row in rows:
        if row.samples:
            continue
        verdict = judged[row.name]
        unit = f" ({row.unit})" if row.unit else ""
        cells = [nominal(values, row.name, name) for name in names]
        lines.append(f"| {row.name}{unit} | {verdict.limit} | " + " | ".join(cells) +
                     f" | {verdict.worst} at {verdict.where} | {verdict.status} |")
    sampled = sample_lines([row for row in rows if row.samples], values, judged, corners=set(names))
    if sampled:
        lines += ["", "The crossings' run holds these mismatch samples at the crossings.", "",
                  "| Row | Corner | Samples | Limit | Mean | Sigma | Least | Greatest | Status |",
                  "|---|---|---|---|---|---|---|---|---|"] + sampled
    return lines


def write(run, config_path, lef, output, verify=None, crossings=None, crossings_config=None,
          run_command=None, crossings_command=None, command=None):
    """The datasheet of one sign-off run, with the verify plots copied beside it."""
    config = configuration(config_path)
    cells = [entry["name"] for entry in config["cell"]]
    if len(cells) != 1:
        raise DatasheetError(f"{config_path}: {len(cells)} cells, a datasheet describes one")
    cell = cells[0]
    block = blocks.get(cell)
    rows = rows_of(config)
    report_path = _find(run, REPORT)
    report = read_report(report_path)
    values = read_values(_find(run, VALUES))
    judged = read_table(_find(run, TABLE), rows)
    naming = {"command": run_command or f"signoff run {config_path}", "commit": commit(),
              "digest": digest(report_path)}

    # copy the plots beside the page
    output = Path(output)
    plots = None
    if verify:
        source = Path(verify) / "plots"
        order = {corner["name"]: index for index, corner in enumerate(config["corner"])}

        def place(path):
            kind, _, corner = path.stem.partition("_")
            return order.get(corner, len(order)), kind

        found = sorted(source.glob("*.png"), key=place)
        if not found:
            raise DatasheetError(f"{source}: no plot")
        folder = output.parent / output.stem
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        for path in found:
            shutil.copyfile(path, folder / path.name)
        plots = {"command": verify_command(verify), "plots": [f"{folder.name}/{path.name}" for path in found]}

    crossing = crossing_lines(crossings, crossings_config, report.get("inputs", {}), crossings_command) \
        if crossings else None
    command = command or f"diabalun-sizer datasheet {run} -o {output}"
    text = render(block, cell, config, report, values, judged, rows, naming, lef, plots, crossing, command)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"datasheet: {len(rows)} rows from {run}, wrote {output}")
    return output
