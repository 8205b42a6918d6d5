"""Bench runs on a given cell netlist at one corner."""

from pathlib import Path

from . import spice

ROOT = Path(__file__).resolve().parents[2]
BENCH_DIR = ROOT / "benches"
NAMES = ("op", "ac", "noise", "p1db")


def deck_path(name):
    return BENCH_DIR / f"{name}.sp"


def run(name, cells_text, corner, run_dir, seed=1, mismatch=False):
    deck = spice.compose(deck_path(name), cells_text, corner, seed=seed, mismatch=mismatch)
    return spice.run(deck, Path(run_dir))
