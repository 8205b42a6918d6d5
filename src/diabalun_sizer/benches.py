"""Bench runs on a given cell netlist at one corner."""

from pathlib import Path

from . import spice

ROOT = Path(__file__).resolve().parents[2]
BENCH_DIR = ROOT / "benches"
NAMES = ("op", "ac", "noise", "p1db")

# the benches' own carrier frequency, which sign-off's runs keep
DEFAULT_F0 = 5.8e9
F0_MARK = ".csparam f0"


def deck_path(name, folder=BENCH_DIR):
    """A bench deck in a block's bench folder."""
    return Path(folder) / f"{name}.sp"


def takes_f0(path):
    return F0_MARK in Path(path).read_text()


def run(name, cells, corner, run_dir, seed=1, mismatch=False, f0=None, params=None, deck=None):
    """One bench at one corner; a bench that takes f0 runs at the one asked for, and is void if it prints another."""
    path = Path(deck) if deck else deck_path(name)
    values = dict(params or {})
    wanted = None
    if path.is_file() and takes_f0(path):
        wanted = DEFAULT_F0 if f0 is None else float(f0)
        values["f0"] = wanted
    elif f0 is not None:
        raise spice.SimulationError(f"{path}: the {name} bench takes no f0, so it cannot run at {f0:g} Hz")
    text = spice.compose(path, cells, corner, seed=seed, mismatch=mismatch, params=values)
    figures = spice.run(text, Path(run_dir))
    if wanted is not None:
        check_f0(figures, wanted, f"{name} at {corner.name}")
    return figures


def check_f0(figures, wanted, what, tolerance=1e-9):
    """The printed f0 against the one asked for; a run without one, or at another, is void."""
    if "f0_hz" not in figures:
        raise spice.SimulationError(f"{what}: the run printed no f0_hz")
    if abs(figures["f0_hz"] - wanted) > tolerance * wanted:
        raise spice.SimulationError(f"{what}: ran at {figures['f0_hz']:g} Hz, not the {wanted:g} Hz asked for")
