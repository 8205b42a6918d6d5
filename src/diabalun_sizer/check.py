"""Prediction check of a sized balun."""

import hashlib
import itertools
import math
import re
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import benches, blocks, kit, limits, spice

GENERATOR = "src/diabalun_sizer/check.py"
PREDICTIONS = "predictions.yaml"
REPORT = "check.md"
RUNS = "check_runs"
CORNER = "tt"
PARALLEL = 3

# benches whose spot figures run at the recorded f0
AT_F0 = ("ac", "noise")

M1 = ("fingers", "finger_width_um", "length_um")
# every block's figures; each block adds the node voltages that its op bench prints, as v_NODE_v
FIGURES = ("gm_s", "gain_rfout1_db", "phase_rfout1_deg", "gain_rfout2_db", "phase_rfout2_deg", "onoise_rfout1_v",
           "onoise_rfout2_v")
VOLTAGE = re.compile(r"^v_(\w+)_v$")
HAND = ("vov_v", "gmid_per_v", "vgs_v", "vds_v", "vsb_v", "length_um", "finger_width_um")
OUTPUTS = {"rfout1": 0.0, "rfout2": 180.0}

# windows, relative ones as a fraction of the simulated value
GM_WINDOW = 0.20
VOLTAGE_WINDOW_V = 0.060
GAIN_WINDOW_DB = 3.0
PHASE_WINDOW_DEG = 30.0
NOISE_WINDOW = 0.35
GMID_WINDOW = 0.25

# The square law overstates gm/ID as Vov falls toward moderate inversion. Below
# about 0.175 V a correct 2/Vov already misses the gm/ID window while 1/Vov
# comes close to it, so the hand check is refused under 0.2 V.
LEAST_VOV_V = 0.2

FINGER = re.compile(r"^\s*(XM1_\d+)\s+(.*)$", re.IGNORECASE)
SIZE = re.compile(r"\b([wl])\s*=\s*(\S+)", re.IGNORECASE)

_PRINTING = threading.Lock()


class CheckError(RuntimeError):
    pass


def say(text):
    with _PRINTING:
        print(f"check: {text}", flush=True)


@dataclass
class Row:
    name: str
    predicted: float
    simulated: float
    error: float
    window: float
    passed: bool
    unit: str = ""
    relative: bool = False
    label: str = "predicted"
    note: str = ""


# predictions

def _mapping(data, key, source):
    entry = data.get(key) if isinstance(data, dict) else None
    if not isinstance(entry, dict):
        raise CheckError(f"{source}: {key} is missing or not a mapping")
    return entry


def _hint(value):
    """PyYAML reads 1e-4 as a string, because YAML 1.1 floats need a decimal point."""
    try:
        float(value)
    except (TypeError, ValueError):
        return ""
    return " (write a YAML float with a decimal point, as 1.0e-4)" if isinstance(value, str) else ""


def _number(entry, key, where, source):
    label = f"{where}.{key}" if where else key
    if key not in entry:
        raise CheckError(f"{source}: {label} is missing")
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CheckError(f"{source}: {label} is not a number: {value!r}{_hint(value)}")
    if not math.isfinite(value):
        raise CheckError(f"{source}: {label} is not finite: {value!r}")
    return float(value)


def section(data, key, names, source="predictions"):
    entry = _mapping(data, key, source)
    return {name: _number(entry, name, key, source) for name in names}


def voltages(figures):
    """The node-voltage figures among a predictions file's figures, v_NODE_v, in their order."""
    return tuple(name for name in figures if VOLTAGE.match(str(name)))


def block_of(data, path):
    """The block package that the predictions name."""
    name = data.get("block")
    if not isinstance(name, str) or not name.strip():
        raise CheckError(f"{path}: block is missing or not a name")
    try:
        return blocks.get(name)
    except blocks.BlockError as error:
        raise CheckError(f"{path}: {error}") from error


def read_predictions(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: predictions file is missing")
    try:
        data = yaml.safe_load(path.read_text())
    except (yaml.YAMLError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: not YAML: {error}") from error
    if not isinstance(data, dict):
        raise CheckError(f"{path}: not a mapping of predictions")

    # read every entry
    for key in ("source", "corner"):
        if not isinstance(data.get(key), str) or not data[key].strip():
            raise CheckError(f"{path}: {key} is missing or not a name")
    block = block_of(data, path)
    nodes = voltages(_mapping(data, "figures", path))
    if not nodes:
        raise CheckError(f"{path}: figures hold no node voltage (v_NODE_v)")
    predictions = {
        "block": block.NAME,
        "source": data["source"],
        "corner": data["corner"],
        "vdd_v": _number(data, "vdd_v", "", path),
        "f0_hz": _number(data, "f0_hz", "", path),
        "m1": section(data, "m1", M1, path),
        "figures": section(data, "figures", FIGURES + nodes, path),
        "hand": section(data, "hand", HAND, path),
    }

    # hold them to what the benches run
    fingers = data["m1"]["fingers"]
    if not isinstance(fingers, int) or fingers < 1:
        raise CheckError(f"{path}: m1.fingers must be a whole number of at least 1, not {fingers!r}")
    predictions["m1"]["fingers"] = fingers
    for where, names in (("m1", ("finger_width_um", "length_um")), ("hand", ("finger_width_um", "length_um"))):
        for name in names:
            if predictions[where][name] <= 0:
                raise CheckError(f"{path}: {where}.{name} must be positive")
    if predictions["corner"] != CORNER:
        raise CheckError(f"{path}: predictions are for corner {predictions['corner']!r}, "
                         f"but the check runs at {CORNER} only")
    if not predictions["f0_hz"] > 0 or not predictions["vdd_v"] > 0:
        raise CheckError(f"{path}: f0_hz and vdd_v must be positive")
    return predictions


def netlist_name(block_name):
    return f"{block_name}.spice"


def subckt_line(block):
    return f".subckt {block.NAME} {' '.join(block.PORTS)}"


def bench_dir(block_name):
    return blocks.get(block_name).space.BLOCK.bench_dir


# netlist

def _micrometres(text, name, source):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(u?)", text)
    if not match:
        raise CheckError(f"{source}: cannot read {name}={text}")
    value = float(match.group(1))
    return value if match.group(2) else value * 1e6


def read_netlist(path, m1, block):
    """Netlist text, with the block's cell line and M1's finger count and size held to the predictions."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: netlist is missing")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise CheckError(f"{path}: not a text netlist: {error}") from error
    lines = text.splitlines()
    wanted = subckt_line(block).lower().split()
    if not any(line.lower().split() == wanted for line in lines):
        raise CheckError(f"{path}: no `{subckt_line(block)}` line")

    # count M1's fingers and read their size
    found = [FINGER.match(line) for line in lines]
    fingers = [match for match in found if match]
    if len(fingers) != m1["fingers"]:
        raise CheckError(f"{path}: {len(fingers)} XM1_ instances, but predictions.yaml has "
                         f"m1.fingers = {m1['fingers']}")
    for match in fingers:
        sizes = {key.lower(): value for key, value in SIZE.findall(match.group(2))}
        for key, name in (("w", "finger_width_um"), ("l", "length_um")):
            if key not in sizes:
                raise CheckError(f"{path}: {match.group(1)} has no {key}=")
            if not math.isclose(_micrometres(sizes[key], key, path), m1[name], rel_tol=1e-6):
                raise CheckError(f"{path}: {match.group(1)} has {key}={sizes[key]}, but predictions.yaml "
                                 f"has m1.{name} = {m1[name]:g}")
    return text


# decks

def finger_vector(quantity):
    return f"@n.xdut.xm1_1.n{kit.NMOS}[{quantity}]"


def gm_deck(cells, corner, folder=benches.BENCH_DIR):
    """The op bench with the gm of M1's first finger printed as well."""
    deck = spice.compose(benches.deck_path("op", folder), cells, corner)
    if deck.count("\n.endc") != 1:
        raise CheckError(f"{benches.deck_path('op', folder)}: expected exactly one .endc")
    extra = f"\nlet finger_gm_s = {finger_vector('gm')}\nprint finger_gm_s\n.endc"
    return deck.replace("\n.endc", extra)


def hand_deck(hand, corner):
    """One finger of sg13_lv_nmos at the hand design's bias, source grounded."""
    size = f"w={hand['finger_width_um']:g}u l={hand['length_um']:g}u ng=1"
    vector = f"@n.xhand.n{kit.NMOS}"
    lines = [
        "Hand design device operating point",
        spice.header(corner).rstrip(),
        f"xhand drain gate 0 bulk {kit.NMOS} {size}",
        f"vgs gate 0 {hand['vgs_v']:g}",
        f"vds drain 0 {hand['vds_v']:g}",
        f"vbs bulk 0 {-hand['vsb_v']:g}",
        ".control",
        "op",
        f"let hand_ids_a = {vector}[ids]",
        f"let hand_gm_s = {vector}[gm]",
        "print hand_ids_a hand_gm_s",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def typical_corner(block_name):
    path = blocks.get(block_name).design.LIMITS
    try:
        return limits.load(path).corner(CORNER)
    except (OSError, ValueError, KeyError) as error:
        raise CheckError(f"{path}: {error}") from error


def decks(predictions, cells, corner):
    """The check's decks at the recorded supply, with the spot runs at the recorded f0."""
    folder = bench_dir(predictions["block"])
    try:
        found = {name: spice.compose(benches.deck_path(name, folder), cells, corner,
                                     params={"f0": predictions["f0_hz"]} if name in AT_F0 else None)
                 for name in ("op", "ac", "noise")}
        found["gm"] = gm_deck(cells, corner, folder)
        found["hand"] = hand_deck(predictions["hand"], corner)
    except (spice.SimulationError, kit.KitError) as error:
        raise CheckError(str(error)) from error
    return found


# runs

def run_decks(found, run_root, log=say):
    """Figures by deck name; the first failure cancels the runs not yet started."""
    finished = itertools.count(1)

    def attempt(name, deck):
        start = time.monotonic()
        log(f"{name} started")

        # Run without a time limit, so that a slow machine cannot turn a long run into a failure.
        figures = spice.run(deck, Path(run_root) / name, timeout=None)
        log(f"{name} done in {time.monotonic() - start:.1f} s ({next(finished)} of {len(found)})")
        return figures

    figures, failures = {}, []
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {pool.submit(attempt, name, deck): name for name, deck in found.items()}
        for future in as_completed(futures):
            name = futures[future]
            if future.cancelled():
                continue
            try:
                figures[name] = future.result()
            except (spice.SimulationError, kit.KitError, OSError) as error:
                failures.append(f"{name} bench: {error}")
                log(f"FAIL {name} bench: {error}")
                for other in futures:
                    other.cancel()
    if failures:
        raise CheckError("; ".join(failures))
    return figures


def _figure(figures, bench, name):
    if name not in figures[bench]:
        raise CheckError(f"{bench} bench printed no {name}")
    return figures[bench][name]


def measure(figures, fingers, nodes):
    """Measured figures under the prediction keys; the op bench prints each node voltage v_NODE_v as v_NODE."""
    measured = {"gm_s": fingers * _figure(figures, "gm", "finger_gm_s")}
    for name in nodes:
        measured[name] = _figure(figures, "op", name[:-2])
    for output in OUTPUTS:
        for name in (f"gain_{output}_db", f"phase_{output}_deg"):
            measured[name] = _figure(figures, "ac", name)
        measured[f"onoise_{output}_v"] = _figure(figures, "noise", f"onoise_{output}_v")

    ids = _figure(figures, "hand", "hand_ids_a")
    if ids <= 0:
        raise CheckError(f"hand bench: the device carries no drain current ({ids:g} A)")
    measured["hand_gmid_per_v"] = _figure(figures, "hand", "hand_gm_s") / ids
    return measured


def inputs(build_dir):
    """Predictions, netlist text and its sha256, and the corner, each checked before any run."""
    build_dir = Path(build_dir)
    predictions = read_predictions(build_dir / PREDICTIONS)
    block = blocks.get(predictions["block"])
    netlist = build_dir / netlist_name(block.NAME)
    cells = read_netlist(netlist, predictions["m1"], block)
    typical = typical_corner(block.NAME)
    # run tt at the supply that the sizing was sized for
    corner = limits.Corner(typical.name, typical.process, predictions["vdd_v"], typical.temp, typical.res,
                           typical.cap)
    digest = hashlib.sha256(netlist.read_bytes()).hexdigest()
    return predictions, cells, digest, corner


def _simulate(predictions, cells, corner, run_root, log=say):
    found = decks(predictions, cells, corner)
    figures = run_decks(found, run_root, log)
    for name in AT_F0:
        try:
            benches.check_f0(figures.get(name, {}), predictions["f0_hz"], f"{name} bench")
        except spice.SimulationError as error:
            raise CheckError(str(error)) from error
    return measure(figures, predictions["m1"]["fingers"], voltages(predictions["figures"]))


def simulate(build_dir, run_root, log=say):
    predictions, cells, _, corner = inputs(build_dir)
    return _simulate(predictions, cells, corner, run_root, log)


# comparison

def wrap(degrees):
    """Phase in (-180, 180]."""
    return degrees - 360.0 * math.ceil((degrees - 180.0) / 360.0)


def _relative(name, predicted, simulated, window, unit=""):
    error = (predicted - simulated) / abs(simulated) if simulated else math.inf
    return Row(name, predicted, simulated, error, window, abs(error) <= window, unit, relative=True)


def _absolute(name, predicted, simulated, window, unit, error=None):
    error = predicted - simulated if error is None else error
    return Row(name, predicted, simulated, error, window, abs(error) <= window, unit)


def compare(predicted, measured):
    nodes = voltages(_mapping(predicted, "figures", "predictions"))
    figures = section(predicted, "figures", FIGURES + nodes)
    hand = section(predicted, "hand", HAND)
    if not isinstance(measured, dict):
        raise CheckError("measured figures are not a mapping")
    measured = {name: _number(measured, name, "measured", "simulation")
                for name in FIGURES + nodes + ("hand_gmid_per_v",)}

    rows = [_relative("gm_s", figures["gm_s"], measured["gm_s"], GM_WINDOW, "S")]
    for name in nodes:
        rows.append(_absolute(name, figures[name], measured[name], VOLTAGE_WINDOW_V, "V"))

    # compare gain and phase of each output
    for output, ideal in OUTPUTS.items():
        gain, phase = f"gain_{output}_db", f"phase_{output}_deg"
        rows.append(_absolute(gain, figures[gain], measured[gain], GAIN_WINDOW_DB, "dB"))
        simulated = wrap(measured[phase])
        rows.append(_absolute(phase, wrap(figures[phase]), simulated, PHASE_WINDOW_DEG, "deg",
                              error=wrap(figures[phase] - simulated)))
        row = _absolute(f"{phase[:-4]}_ideal_deg", ideal, simulated, PHASE_WINDOW_DEG, "deg",
                        error=wrap(simulated - ideal))
        row.label = "ideal"
        rows.append(row)

    for output in OUTPUTS:
        name = f"onoise_{output}_v"
        rows.append(_relative(name, figures[name], measured[name], NOISE_WINDOW, "V"))

    # check the hand design device, refused below the least Vov
    row = _relative("hand_gmid_per_v", hand["gmid_per_v"], measured["hand_gmid_per_v"], GMID_WINDOW, "1/V")
    if hand["vov_v"] < LEAST_VOV_V:
        row.passed = False
        row.note = (f"the hand-stage check runs only at a Vov of at least {LEAST_VOV_V:g} V, "
                    f"and this hand design has {hand['vov_v']:g} V")
    rows.append(row)
    return rows


# report

def _plain(value, digits):
    return round(value, digits) + 0.0


def number(row, value):
    if row.relative:
        return f"{value:#.3g}".rstrip(".")
    digits = {"V": 3, "dB": 2, "deg": 1}.get(row.unit, 3)
    return f"{_plain(value, digits):.{digits}f}"


def deviation(row):
    if row.relative:
        return f"{_plain(row.error * 100, 0):+.0f} percent"
    if row.unit == "V":
        return f"{_plain(row.error * 1000, 0):+.0f} mV"
    return f"{_plain(row.error, 1):+.1f} {row.unit}"


def window(row):
    if row.relative:
        return f"{row.window * 100:g} percent"
    if row.unit == "V":
        return f"{row.window * 1000:g} mV"
    return f"{row.window:g} {row.unit}"


def missed_line(row):
    line = (f"missed: {row.name} {row.label} {number(row, row.predicted)} simulated {number(row, row.simulated)} "
            f"({deviation(row)}, window {window(row)})")
    return f"{line}: {row.note}" if row.note else line


def table_line(row):
    verdict = "pass" if row.passed else "FAIL"
    return (f"{row.name:<24} {number(row, row.predicted):>10} {number(row, row.simulated):>10} "
            f"{deviation(row):>14} {window(row):>12}  {verdict}")


def render(rows, predictions, netlist, digest, command):
    passed = all(row.passed for row in rows)
    lines = [
        f"<!-- Generated by `{command}` ({GENERATOR}); do not edit. -->",
        "# Prediction check",
        "",
        f"The sizer's predictions for {predictions['source']} were simulated at {predictions['corner']} on "
        f"the netlist below, and the check {'passes' if passed else 'fails'}.",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| Command | `{command}` |",
        f"| Netlist | {netlist} |",
        f"| Netlist sha256 | {digest} |",
        f"| Result | {'PASS' if passed else 'FAIL'} |",
        "",
        "The error is the predicted value less the simulated one, relative to the simulated value for gm, "
        "noise and gm/ID. The ideal phase rows hold the simulated phase of each output to 0 deg and 180 deg.",
        "",
        "| Row | Predicted | Simulated | Error | Window | Result |",
        "|---|---|---|---|---|---|",
    ]
    for row in rows:
        predicted = number(row, row.predicted) + (" (ideal)" if row.label == "ideal" else "")
        lines.append(f"| {row.name} | {predicted} | {number(row, row.simulated)} | {deviation(row)} | "
                     f"{window(row)} | {'pass' if row.passed else 'FAIL'} |")
    notes = [f"{row.name}: {row.note}." for row in rows if row.note]
    if notes:
        lines += [""] + notes
    return "\n".join(lines) + "\n"


def held_key(name, row):
    """The pending-list key that holds row ROW of build NAME open."""
    return f"own:prediction-check/{name}/{row}"


def open_rows(pending, name):
    """Rows of this build that the pending list holds open, keyed own:prediction-check/NAME/ROW.

    The prediction check is one of the project's own checks, built and run by make, so a row of it that
    misses is held under own rather than brief."""
    path = Path(pending)
    if not path.is_file():
        raise CheckError(f"{path}: pending list is missing")
    prefix = held_key(name, "")
    return {line.split()[0][len(prefix):] for line in path.read_text().splitlines()
            if line.strip() and not line.startswith("#") and line.split()[0].startswith(prefix)}


def run(build_dir, runs=None, command=None, log=say, pending=None, name=None):
    build_dir = Path(build_dir)
    held = open_rows(pending, name) if pending is not None else set()
    runs = Path(runs) if runs is not None else build_dir / RUNS
    command = command or f"diabalun-sizer check {build_dir}"

    # Remove the last report first, so that a check which cannot run leaves no stale result behind.
    report = build_dir / REPORT
    report.unlink(missing_ok=True)

    # read and simulate
    predictions, cells, digest, corner = inputs(build_dir)
    netlist = build_dir / netlist_name(predictions["block"])
    log(f"{predictions['source']} at {CORNER}, netlist {netlist}, runs in {runs}")
    measured = _simulate(predictions, cells, corner, runs, log)

    # compare and print the table
    rows = compare(predictions, measured)
    log(f"{'row':<24} {'predicted':>10} {'simulated':>10} {'error':>14} {'window':>12}")
    for row in rows:
        log(table_line(row))

    report.write_text(render(rows, predictions, netlist, digest, command))
    log(f"wrote {report}")

    # a row held open must exist and still miss
    names = {row.name for row in rows}
    stale = sorted(held - {row.name for row in rows if not row.passed})
    missed = [row for row in rows if not row.passed and row.name not in held]
    for row in rows:
        if not row.passed and row.name in held:
            print(f"open: {missed_line(row)[len('missed: '):]} (held in {pending})", flush=True)
    if missed or stale:
        print("prediction check: FAIL", flush=True)
        for row in missed:
            print(missed_line(row), flush=True)
        for key in stale:
            reason = "passes, so its pending row must go" if key in names else "is no row of the check"
            print(f"pending: {held_key(name, key)} {reason}", flush=True)
        return 1
    print("prediction check: OPEN" if held else "prediction check: PASS", flush=True)
    return 0
