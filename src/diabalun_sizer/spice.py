"""Batch ngspice runs, one folder and one thread each."""

import re
import shutil
import subprocess
from pathlib import Path

from . import kit

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
FATAL = re.compile(
    r"^\s*(Error|ERROR)\b|\berror\b.*:|could not find|not a valid .* line|is not available or has zero length"
    r"|no such vector|unknown subckt|simulation\(s\) aborted|doAnalyses|Timestep too small|meas(ure)? .* failed",
    re.IGNORECASE)
# ngspice prints these on a healthy run
BENIGN = ("Note: No compatibility mode selected", "Warning: Model issue")

DEFAULT_TIMEOUT = 1800


class SimulationError(RuntimeError):
    pass


def inline_includes(text, base):
    """Replace each .include of the deck by the file's text, relative to the deck's folder."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\s*\.include\s+['\"]?([^'\"\s]+)['\"]?\s*$", line, re.IGNORECASE)
        if match and not Path(match.group(1)).is_absolute():
            path = Path(base) / match.group(1)
            if not path.is_file():
                raise SimulationError(f"{path}: included file is missing")
            lines.extend(inline_includes(path.read_text(), path.parent).splitlines())
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def header(corner, seed=1, mismatch=False, supply=True):
    lines = [f"* run at {corner.name}, {corner.vdd} V, {corner.temp} C"]
    lines += kit.model_lines(corner.process, corner.res, corner.cap, mismatch=mismatch)
    lines += [f".option seed={seed}", f".temp {corner.temp}"]
    if supply:
        lines.append(f".param vdd={corner.vdd}")
    return "\n".join(lines) + "\n"


END = re.compile(r"^\s*\.end\s*$", re.IGNORECASE | re.MULTILINE)


def compose(deck_path, cells_text, corner, seed=1, mismatch=False, params=None):
    """A runnable deck: corner header, cells, the bench body without its title line, then the run parameters.

    The parameters go after the body, because ngspice keeps the last .param of a name without a warning,
    so a bench's own default would otherwise win."""
    deck_path = Path(deck_path)
    if not deck_path.is_file():
        raise SimulationError(f"{deck_path}: bench deck is missing")
    body = inline_includes(deck_path.read_text(), deck_path.parent)
    title, _, rest = body.partition("\n")
    if not title.strip() or title.lstrip().startswith("."):
        raise SimulationError(f"{deck_path}: the first line must be a title")
    ends = list(END.finditer(rest))
    if not ends:
        raise SimulationError(f"{deck_path}: no .end line")
    values = {"vdd": corner.vdd, **(params or {})}
    run_lines = "* run parameters\n" + "".join(f".param {name}={value:.12g}\n" for name, value in values.items())
    cut = ends[-1].start()
    return header(corner, seed, mismatch, supply=False) + cells_text.rstrip() + "\n" + rest[:cut] + run_lines + rest[cut:]


def prepare_folder(run_dir):
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    init = kit.spiceinit().read_text()
    (run_dir / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    return run_dir


def run(deck_text, run_dir, timeout=DEFAULT_TIMEOUT):
    """Run one deck in its own folder and return the figures it printed."""
    run_dir = prepare_folder(run_dir)
    deck = run_dir / "run.sp"
    deck.write_text(deck_text)
    try:
        result = subprocess.run(
            ["ngspice", "-b", "run.sp"], cwd=run_dir, env=kit.run_environment(),
            capture_output=True, text=True, timeout=timeout,
        )
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck}: ngspice timed out after {timeout} s") from error
    log = result.stdout + result.stderr
    (run_dir / "run.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited {result.returncode}; see {run_dir / 'run.log'}")
    return parse(log, source=str(run_dir / "run.log"))


def parse(log, source="log"):
    figures = {}
    for line in log.splitlines():
        if any(line.startswith(prefix) for prefix in BENIGN):
            continue
        if FATAL.search(line):
            raise SimulationError(f"{source}: {line.strip()}")
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if not NUMBER.match(value):
            raise SimulationError(f"{source}: figure {name} is not a number: {value}")
        figures[name] = float(value)
    return figures
