"""CS/CD balun search space and the block's own constraints."""

import copy
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import search, spice
from . import netlist

ROOT = Path(__file__).resolve().parents[3]
MISMATCH_SAMPLES = search.MISMATCH_SAMPLES

LEAST_MIM_UM = 4.0

# mismatch samples of each final: the ac bench where the balance and RFOUT1 are set, op at the peak current
FINAL_SAMPLES = (("ac", "tt"), ("ac", "ss_cold"), ("op", "ff_hot"))

# the planted fault r2_plus_40pct, which every final must let the gain-difference row catch; candidates
# are held to it at tt on the corrected schematic, with a margin for the final's own extraction
R2_FACTOR = 1.4
R2_MARGIN_DB = 0.1

# M1's current over the servo's reference current, so that RB is N R1 with N = 32 whatever R1's segments
REFERENCE_RATIO = 32

FIXED_IN_LOCAL = ("finger_width_um", "length_um", "r1_segments")

# Layout script limits, found by laying out and checking sizings at and past each edge: 12 um fingers
# break M5.b beside the source plate and leave the source capacitor unjoined, an output capacitor of 8 um
# leaves it unjoined with 10 um fingers and one of 6 um is refused with 2 um fingers, and the script refuses
# a loop resistor of 170 um, which no longer fits under the decoupling.
WIDEST_FINGER_UM = 10.0
LEAST_COUT_UM = 10.0
LOOP_RESISTOR_UM = (1.0, 165.0)


def cap_fingers(count):
    """The nearest whole number of fingers of a MOS capacitor; one finger is drawn with its gate contacts."""
    return round(count)


# drain capacitor trim for the gain balance at tt
TRIM_MIM_UM = 40.0
TRIM_STEPS = 4
TRIM_TOLERANCE_DB = 0.03
AREA_LINE = re.compile(r"block ([\d.]+) x ([\d.]+) um, (\d+) um2")

PROJECT = ROOT / "signoff" / "cscd.toml"
LINE_ROW = "supply_sensitivity"


def line_row(path=PROJECT, name=LINE_ROW):
    """The project's row on the change of M1's current with the supply, as (figure key, least, greatest)."""
    with Path(path).open("rb") as handle:
        entries = tomllib.load(handle).get("spec", [])
    for entry in entries:
        if entry.get("name") == name:
            if entry.get("min") is None or entry.get("max") is None:
                raise search.OptimiseError(f"{path}: row {name} needs both bounds")
            return entry["figure"].partition(".")[2], float(entry["min"]), float(entry["max"])
    raise search.OptimiseError(f"{path}: no row {name}")


def line_violations(figures, row=None, supplies=(1.08, 1.32)):
    """The change of M1's current with the supply outside the project's row, at any condition."""
    key, low, high = row or line_row()
    broken = []
    for condition, values in figures.items():
        if key not in values:
            raise search.OptimiseError(f"no {key} at {condition}")
        value = values[key]
        if value < low or value > high:
            excess = low - value if value < low else value - high
            broken.append((f"M1 current moves {value:+.2f} % from {supplies[0]:g} to {supplies[1]:g} V at {condition} "
                           f"({low:g} to {high:g})", excess / search.SCALE["%"]))
    return broken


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


def suggest(trial, space, fixed=None):
    """One candidate's knobs from an optuna trial; knobs in fixed keep their given values."""
    fixed = fixed or {}

    def pick(name, draw):
        return fixed[name] if name in fixed else draw(name)

    return {
        "finger_width_um": pick("finger_width_um",
                                lambda name: trial.suggest_categorical(name, list(space.finger_widths))),
        "length_um": pick("length_um", lambda name: trial.suggest_categorical(name, list(space.lengths))),
        "fingers": pick("fingers", lambda name: trial.suggest_int(name, *space.fingers)),
        "r1_segments": pick("r1_segments", lambda name: trial.suggest_categorical(name, list(space.r1_segments))),
        "r2_per_r1": pick("r2_per_r1", lambda name: trial.suggest_float(name, *space.r2_per_r1, step=0.01)),
        "unit_length_um": pick("unit_length_um",
                               lambda name: trial.suggest_float(name, *space.unit_length_um, step=0.01)),
        "cs_side_um": pick("cs_side_um", lambda name: trial.suggest_float(name, *space.cs_side_um, step=0.1)),
        "source_cap_per_finger": pick("source_cap_per_finger",
                                      lambda name: trial.suggest_float(name, *space.source_cap_per_finger, step=0.01)),
        "drain_cap_per_finger": pick("drain_cap_per_finger",
                                     lambda name: trial.suggest_float(name, *space.drain_cap_per_finger, step=0.01)),
        "cin_side_um": pick("cin_side_um", lambda name: trial.suggest_float(name, *space.cin_side_um, step=0.1)),
        "cout_side_um": pick("cout_side_um", lambda name: trial.suggest_float(name, *space.cout_side_um, step=0.1)),
        "m1_current_ma": pick("m1_current_ma",
                              lambda name: trial.suggest_float(name, *space.m1_current_ma, step=0.01)),
        "output_fingers": pick("output_fingers", lambda name: trial.suggest_int(name, *space.output_fingers)),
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
    sizing["cout"] = _square(round(max(knobs["cout_side_um"], LEAST_COUT_UM), 2))
    loop = sizing["bias"]["loop"]
    loop["output_fingers"] = int(knobs["output_fingers"])
    if sizing["bias"]["scheme"] == "servo":
        sizing["bias"]["reference_segments"] = max(1, round(REFERENCE_RATIO / segments))
    current = knobs["m1_current_ma"] * 1e-3 / current_ratio(sizing)
    current *= loop["pmos"]["fingers"] / loop["output_fingers"]
    length = bias(current)
    loop["resistor"]["length_um"] = round(min(max(length, LOOP_RESISTOR_UM[0]), LOOP_RESISTOR_UM[1]), 2)
    return ordered(sizing)


def current_ratio(sizing):
    """M1's current over the reference current of a sizing in the schema of designs/cscd.yaml."""
    bias = sizing["bias"]
    if bias["scheme"] == "servo":
        return bias["reference_segments"] * sizing["r1_segments"]
    return sizing["m1"]["fingers"] / bias["replica_fingers"]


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


def trim(sizing, setting, folder):
    """The drain MIM that brings RFOUT2's corrected gain at tt down to RFOUT1's.

    CD only lowers RFOUT2, so a candidate whose RFOUT2 is already the lower one keeps none, and one that
    needs more than the largest trim keeps the largest. Regula falsi runs on the MIM's area."""
    corner = search.condition(setting, search.BALANCE_CORNER)
    shift = setting.shifts.get(search.BALANCE_CORNER, {})

    def with_drain(side):
        trial = dict(sizing)
        trial.pop("cd", None)
        if side:
            trial["cd"] = _square(side)
        return ordered(trial)

    def difference(side, step):
        run = Path(folder) / f"trim_{step}"
        parsed = search.load_sizing(BLOCK, with_drain(side), run)
        figures = setting.run("ac", netlist.netlist(parsed), corner, run / "ac")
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


def r2_sensitivity(sizing, setting, folder):
    """Corrected gain difference at tt of the candidate with R2 about 40 percent larger."""
    variant, _ = r2_variant(sizing)
    parsed = search.load_sizing(BLOCK, variant, folder, "Candidate with R2 larger.")
    figures = setting.run("ac", netlist.netlist(parsed), search.condition(setting, search.BALANCE_CORNER), Path(folder) / "ac")
    return search.derive(search.correct({search.BALANCE_CORNER: figures}, setting.shifts)[search.BALANCE_CORNER])["gain_diff_db"]


def r2_violations(value, setting):
    """R2 40 percent larger must break the gain-difference row at tt, where the balance is held within 0.15 dB."""
    row = next(row for row in setting.rows if row.key == "gain_diff_db")
    if value > row.max + R2_MARGIN_DB:
        return []
    return [(f"R2 about 40 percent larger gives {value:.3f} dB of gain difference at {search.BALANCE_CORNER} "
             f"(must exceed {row.max + R2_MARGIN_DB:g})", (row.max + R2_MARGIN_DB - value) / search.SCALE["dB"] + 0.01)]


# search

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


def lay_out(sizing_path, folder):
    """GDS and extracted netlist of one sizing; gives the extracted text and the block area."""
    folder = Path(folder).resolve()
    gds = folder / "gds" / "cscd.gds"
    schematic = folder / "cells" / "cscd.spice"
    for path in (gds, schematic):
        path.parent.mkdir(parents=True, exist_ok=True)
    sizing = netlist.load(sizing_path)
    schematic.write_text(netlist.netlist(sizing))
    printed = search._command(["make", "-s", "cscd-gds", f"CSCD_SIZING={Path(sizing_path).resolve()}", f"CSCD_GDS={gds}"],
                       f"layout of {sizing_path}")
    match = AREA_LINE.search(printed)
    if not match:
        raise search.OptimiseError(f"layout of {sizing_path}: the script printed no block size")
    config = folder / "extract.toml"
    config.write_text(EXTRACT_CONFIG.format(layout=gds.parent / "{cell}.gds", schematic=schematic.parent / "{cell}.spice"))
    printed = search._command(["signoff", "run", str(config), "--only", "drc,lvs", "-j", "1", "--out", str(folder / "signoff")],
                       f"DRC and LVS of {sizing_path}")
    for check_name in ("drc", "lvs"):
        if not re.search(rf"(?m)^PASS\s+{check_name}\b", printed):
            raise search.OptimiseError(f"{check_name.upper()} of {sizing_path} did not pass; see {folder / 'signoff'}")
    # each extraction keeps its own log folder, because finals are extracted at once
    search._command(["signoff", "extract", str(config), "cscd", "-j", "1", "--to", str(folder / "extracted"),
              "--out", str(folder / "signoff_extract")], f"extraction of {sizing_path}")
    extracted = folder / "extracted" / "cscd.spice"
    if not extracted.is_file():
        raise search.OptimiseError(f"extraction of {sizing_path}: no {extracted}")
    return extracted.read_text(), float(match.group(3))


def r2_variant(sizing):
    """The sizing with R2 made larger by fewer parallel units, the count whose ratio lies nearest 1.4.

    Gives the sizing and the ratio; R2 of one unit cannot be made larger this way."""
    units = sizing["r2_segments"]
    if units < 2:
        raise search.OptimiseError(f"R2 of {units} unit cannot be made larger by fewer units")
    fewer = min(range(1, units), key=lambda count: abs(units / count - R2_FACTOR))
    variant = copy.deepcopy(sizing)
    variant["r2_segments"] = fewer
    return variant, units / fewer


def r2_run(final, sizing, setting, folder, log=search.say):
    """The final laid out again with R2 larger, and its gain difference after extraction at the locked corners."""
    row = next(row for row in setting.rows if row.key == "gain_diff_db")
    try:
        variant, ratio = r2_variant(sizing)
        search.load_sizing(BLOCK, variant, folder, f"{final.name} with R2 {ratio:.2f} times larger.")
        extracted, _ = lay_out(Path(folder) / "sizing.yaml", Path(folder) / "layout")
        found = {}
        for name in setting.locked:
            found[name] = setting.run("ac", extracted, search.condition(setting, name), Path(folder) / name)["gain_diff_db"]
    except (netlist.SizingError, spice.SimulationError, search.OptimiseError) as error:
        final.extra["r2_failed"] = str(error)
        final.broken.append((f"R2 run failed: {str(error).splitlines()[0]}", 1.0))
        log(f"{final.name}: R2 run failed: {error}")
        return
    final.extra["r2"] = {"units": (sizing["r2_segments"], variant["r2_segments"]), "ratio": ratio,
                         "gain_diff_db": found}
    greatest = max(found.values())
    log(f"{final.name}: R2 {ratio:.2f} times larger gives a gain difference of "
        + ", ".join(f"{value:.3f} dB at {name}" for name, value in found.items()))
    if greatest <= row.max:
        final.broken.append((f"R2 {ratio:.2f} times larger leaves the gain difference at {greatest:.3f} dB at most "
                             f"(row {row.max:g} dB), so the fault would pass", (row.max - greatest) / row.scale + 0.01))


REFERENCE = ROOT / "designs" / "cscd.yaml"
RECORD = ROOT / "designs" / "cscd_shifts.yaml"


def _r2_text(final):
    if final.extra.get("r2_failed"):
        return f"failed: {final.extra['r2_failed'].splitlines()[0]}"
    r2 = final.extra.get("r2")
    if not r2:
        return "not run"
    units = r2["units"]
    return (f"{units[0]} to {units[1]} units ({r2['ratio']:.2f} times): "
            + ", ".join(f"{value:.2f}" for value in r2["gain_diff_db"].values()))




class CsCd(search.Block):
    """The CS/CD balun as the search sees it."""
    name = "cscd"
    title = "CS/CD balun"
    bench_dir = ROOT / "benches"
    benches = ("op", "ac", "noise", "line")
    fixed_in_local = FIXED_IN_LOCAL
    final_samples = FINAL_SAMPLES
    reference = REFERENCE
    record = RECORD
    prepare_note = "The drain MIM of each candidate is trimmed first for equal gains at tt."
    candidate_note = ("the supply-sensitivity row at every condition, and R2 about 40 percent larger breaking the "
                      "gain-difference row at tt")
    final_note = ("Each is laid out as searched, its drain MIM is trimmed again with the shifts of that layout, and "
                  "the trimmed sizing is laid out, run, sampled and ranked. It is then laid out once more with R2 "
                  "about 40 percent larger, and the gain difference of that layout at the locked corners must exceed "
                  "the row somewhere, so that the planted fault would be caught.")

    def suggest(self, trial, space, fixed=None):
        return suggest(trial, space, fixed)

    def apply(self, base, knobs, bias):
        return apply(base, knobs, bias)

    def knobs_of(self, sizing, space, current_ma):
        return knobs_of(sizing, space, current_ma)

    def load(self, path):
        return netlist.load(path)

    def netlist(self, parsed):
        return netlist.netlist(parsed)

    def prepare(self, sizing, setting, folder):
        return trim(sizing, setting, folder)

    def candidate_checks(self, result, sizing, setting, folder):
        broken = line_violations(result.figures, supplies=setting.spec.line_supplies)
        try:
            value = r2_sensitivity(sizing, setting, Path(folder) / "r2")
        except search.OptimiseError as error:
            return broken + [(f"no R2 fault: {error}", 1.0)]
        result.extra["r2_gain_diff_db"] = value
        return broken + r2_violations(value, setting)

    def final_checks(self, final, setting):
        return line_violations(final.extracted, supplies=setting.spec.line_supplies)

    def lay_out(self, sizing_path, folder):
        return lay_out(sizing_path, folder)

    def final_runs(self, final, sizing, setting, folder, log=search.say):
        r2_run(final, sizing, setting, folder, log)

    def final_columns(self):
        return [("Gain difference with R2 larger, at the locked corners (dB)", _r2_text)]


BLOCK = CsCd()
