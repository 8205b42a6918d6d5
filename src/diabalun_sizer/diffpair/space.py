"""Differential balun search space."""

import copy
from dataclasses import dataclass
from pathlib import Path

from .. import search
from . import netlist

ROOT = Path(__file__).resolve().parents[3]
REFERENCE = ROOT / "designs" / "diffpair.yaml"

# a MIM below this side is left out
LEAST_MIM_UM = 2.0
# loop current that sets MP3's finger count for a reference current
LOOP_CURRENT_A = 15e-6
OUTPUT_FINGERS = (1, 16)
LOOP_RESISTOR_UM = (1.0, 40.0)

FIXED_IN_LOCAL = ("pair_finger_width_um", "reference_fingers")

# shunt trim for the gain balance at tt
TRIM_MIM_UM = 12.0
TRIM_STEPS = 5
TRIM_TOLERANCE_DB = 0.03


@dataclass
class Space:
    finger_widths: tuple = (2.0, 6.0)
    pair_fingers: tuple = (10, 60)
    m2_share: tuple = (0.7, 1.1)
    tail_length_um: tuple = (0.25, 1.0)
    reference_fingers: tuple = (1, 4)
    tail_ratio: tuple = (8, 30)
    tail_current_ma: tuple = (1.4, 2.4)
    load1_length_um: tuple = (0.8, 8.0)
    load2_length_um: tuple = (0.8, 8.0)
    shunt1_side_um: tuple = (0.0, 10.0)
    shunt2_side_um: tuple = (0.0, 10.0)
    feedback_side_um: tuple = (0.0, 5.0)
    ladder_length_um: tuple = (1.0, 25.0)
    cin_side_um: tuple = (20.0, 60.0)


KNOBS = ("pair_finger_width_um", "pair_fingers", "m2_share", "tail_length_um", "reference_fingers", "tail_ratio",
         "tail_current_ma", "load1_length_um", "load2_length_um", "shunt1_side_um", "shunt2_side_um",
         "feedback_side_um", "ladder_length_um", "cin_side_um")
WHOLE = ("pair_fingers", "reference_fingers", "tail_ratio")


def suggest(trial, space, fixed=None):
    """One candidate's knobs from an optuna trial; knobs in fixed keep their given values."""
    fixed = fixed or {}
    knobs = {}
    for name in KNOBS:
        if name in fixed:
            knobs[name] = fixed[name]
        elif name == "pair_finger_width_um":
            knobs[name] = trial.suggest_categorical(name, list(space.finger_widths))
        elif name in WHOLE:
            knobs[name] = trial.suggest_int(name, *getattr(space, name))
        else:
            knobs[name] = trial.suggest_float(name, *getattr(space, name), step=0.01)
    return knobs


ORDER = ("cell", "pair", "m2_fingers", "tail", "reference_fingers", "loads", "shunts", "feedback", "cin", "cground", "cout",
         "decoupling", "bias")


def ordered(sizing):
    return {key: sizing[key] for key in ORDER if key in sizing}


def _square(side):
    return {"width_um": round(float(side), 2), "length_um": round(float(side), 2)}


def _optional(side):
    return _square(side) if side >= LEAST_MIM_UM else None


def _clip(value, bounds):
    return min(max(value, bounds[0]), bounds[1])


def output_fingers(reference_current, pmos_fingers):
    """MP3's fingers that keep the loop nearest its own current for a reference current."""
    return int(_clip(round(reference_current * pmos_fingers / LOOP_CURRENT_A), OUTPUT_FINGERS))


def apply(base, knobs, bias):
    """The base sizing with a candidate's knobs set; bias gives the loop resistor's length for a loop current."""
    sizing = copy.deepcopy(base)
    sizing["pair"] = {**sizing["pair"], "finger_width_um": float(knobs["pair_finger_width_um"]),
                      "fingers": int(knobs["pair_fingers"])}
    sizing["m2_fingers"] = max(1, round(int(knobs["pair_fingers"]) * knobs["m2_share"]))
    reference = int(knobs["reference_fingers"])
    sizing["reference_fingers"] = reference
    sizing["tail"] = {**sizing["tail"], "length_um": round(float(knobs["tail_length_um"]), 2),
                      "fingers": reference * int(knobs["tail_ratio"])}
    for side, key in (("rfout1", "load1_length_um"), ("rfout2", "load2_length_um")):
        sizing["loads"][side] = {**sizing["loads"][side], "length_um": round(float(knobs[key]), 2)}
    sizing["shunts"] = {"rfout1": _optional(knobs["shunt1_side_um"]), "rfout2": _optional(knobs["shunt2_side_um"])}
    sizing["feedback"] = _optional(knobs["feedback_side_um"])
    sizing["cin"] = _square(knobs["cin_side_um"])
    sizing["bias"]["ladder"] = {**sizing["bias"]["ladder"], "length_um": round(float(knobs["ladder_length_um"]), 2)}

    # MP3's fingers keep the loop near its own current; RS then sets the reference
    loop = sizing["bias"]["loop"]
    reference_current = knobs["tail_current_ma"] * 1e-3 / int(knobs["tail_ratio"])
    output = output_fingers(reference_current, loop["pmos"]["fingers"])
    loop["output_fingers"] = output
    length = bias(reference_current * loop["pmos"]["fingers"] / output)
    loop["resistor"]["length_um"] = round(_clip(length, LOOP_RESISTOR_UM), 2)
    return ordered(sizing)


def knobs_of(sizing, space, current_ma):
    """The knobs that give a sizing back, clipped into the space, with the tail current at tt given."""
    def side(rect, bounds):
        return _clip(round(rect["width_um"], 2), bounds) if rect else 0.0

    shunts = sizing.get("shunts") or {}
    reference = sizing["reference_fingers"]
    return {
        "pair_finger_width_um": min(space.finger_widths, key=lambda width: abs(width - sizing["pair"]["finger_width_um"])),
        "pair_fingers": _clip(sizing["pair"]["fingers"], space.pair_fingers),
        "m2_share": _clip(round(sizing.get("m2_fingers", sizing["pair"]["fingers"]) / sizing["pair"]["fingers"], 2),
                          space.m2_share),
        "tail_length_um": _clip(round(sizing["tail"]["length_um"], 2), space.tail_length_um),
        "reference_fingers": _clip(reference, space.reference_fingers),
        "tail_ratio": _clip(sizing["tail"]["fingers"] // reference, space.tail_ratio),
        "tail_current_ma": _clip(round(current_ma, 2), space.tail_current_ma),
        "load1_length_um": _clip(round(sizing["loads"]["rfout1"]["length_um"], 2), space.load1_length_um),
        "load2_length_um": _clip(round(sizing["loads"]["rfout2"]["length_um"], 2), space.load2_length_um),
        "shunt1_side_um": side(shunts.get("rfout1"), space.shunt1_side_um),
        "shunt2_side_um": side(shunts.get("rfout2"), space.shunt2_side_um),
        "feedback_side_um": side(sizing.get("feedback"), space.feedback_side_um),
        "ladder_length_um": _clip(round(sizing["bias"]["ladder"]["length_um"], 2), space.ladder_length_um),
        "cin_side_um": side(sizing["cin"], space.cin_side_um),
    }


def trim(sizing, setting, folder):
    """The shunt on the stronger output that brings the gains at tt together.

    A shunt only lowers its own output, so the side whose corrected gain at tt is higher gets its shunt widened,
    by false position on the shunt's area between its present size and the largest trim; one that needs more keeps
    the largest."""
    corner = search.condition(setting, search.BALANCE_CORNER)
    shift = setting.shifts.get(search.BALANCE_CORNER, {})
    runs = iter(range(TRIM_STEPS + 2))

    def with_shunt(side, area):
        trial = copy.deepcopy(sizing)
        trial["shunts"] = {**trial["shunts"], side: _optional(area ** 0.5)}
        return ordered(trial)

    def excess(trial):
        run = Path(folder) / f"trim_{next(runs)}"
        parsed = search.load_sizing(BLOCK, trial, run)
        figures = setting.run("ac", netlist.netlist(parsed), corner, run / "ac")
        return (figures["gain_rfout1_db"] + shift.get("gain_rfout1_db", 0.0)
                - figures["gain_rfout2_db"] - shift.get("gain_rfout2_db", 0.0))

    # pick the stronger side
    found = excess(sizing)
    if abs(found) <= TRIM_TOLERANCE_DB:
        return sizing
    side, sign = ("rfout1", 1.0) if found > 0 else ("rfout2", -1.0)
    present = (sizing.get("shunts") or {}).get(side)
    low_area, low = (present["width_um"] * present["length_um"] if present else 0.0), sign * found
    high_area = TRIM_MIM_UM ** 2
    if low_area >= high_area:
        return sizing
    widest = with_shunt(side, high_area)
    high = sign * excess(widest)
    if high >= 0:
        return widest

    # close in on the area
    best, best_excess = (sizing, low) if low < -high else (widest, -high)
    for _ in range(TRIM_STEPS):
        area = low_area + (high_area - low_area) * low / (low - high)
        trial = with_shunt(side, area)
        value = sign * excess(trial)
        if abs(value) < best_excess:
            best, best_excess = trial, abs(value)
        if abs(value) <= TRIM_TOLERANCE_DB:
            break
        if value > 0:
            low_area, low = area, value
        else:
            high_area, high = area, value
    return best


class DiffPair(search.Block):
    """The differential balun as the search sees it: no layout, so its finals are ranked on the schematic."""
    name = netlist.NAME
    title = "Differential balun"
    bench_dir = ROOT / "benches" / "diffpair"
    laid_out = False
    benches = ("op", "ac", "noise")
    fixed_in_local = FIXED_IN_LOCAL
    final_samples = (("ac", "tt"), ("ac", "ss_cold"), ("op", "ff_hot"))
    reference = REFERENCE
    record = None
    prepare_note = "The shunt on the stronger output of each candidate is trimmed first for equal gains at tt."
    final_note = "The block has no layout, so each final is run once on its schematic."

    def prepare(self, sizing, setting, folder):
        return trim(sizing, setting, folder)

    # the search calls these with the block's own arguments
    suggest = staticmethod(suggest)
    apply = staticmethod(apply)
    knobs_of = staticmethod(knobs_of)
    load = staticmethod(netlist.load)
    netlist = staticmethod(netlist.netlist)


BLOCK = DiffPair()
