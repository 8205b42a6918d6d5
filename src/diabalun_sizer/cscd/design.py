"""CS/CD balun hand and table stages, predictions and report."""

import copy
import math
from dataclasses import dataclass
from pathlib import Path

import yaml

from .. import circuits, kit, lut, passives, report, search, size
from . import model, netlist, space, study

ROOT = Path(__file__).resolve().parents[3]
LIMITS = ROOT / "signoff" / "cscd.limits.toml"
SIGNOFF = ROOT / "signoff" / "cscd.toml"
CROSSINGS = ROOT / "signoff" / "crossings.toml"
# devices whose first finger the device bench prints
DEVICES = ("m1",)
START = ROOT / "designs" / "cscd.yaml"
RECORD = space.RECORD
REFERENCE = space.REFERENCE

# the hand device of the sizer
LENGTH_UM = 0.13
FINGER_WIDTH_UM = 6.0

# current kept back for wiring in the hand stage
CURRENT_MARGIN = 0.1e-3
# the hand-stage check tells 2/Vov from 1/Vov only from here up
CHECKED_VOV = 0.2

# narrowest finger the optimiser may choose
LEAST_FINGER_UM = 2.0

@dataclass
class Hand:
    vdd: float
    vov: float
    vt: float
    ids: float
    v1: float
    v2: float
    vin: float
    r1: float
    r2: float
    gmid: float


def centred_v1(vdd, vov):
    """Source voltage at the middle of its swing with equal loads."""
    return (vdd - vov) / 4


def hand(vdd, vov, vt, ids, v1=None):
    """Equal-load headroom design of the CS/CD balun paper at any supply, square law."""
    if not ids > 0:
        raise size.SizeError(f"the drain current must be positive, not {ids:g} A")
    if not vov > 0:
        raise size.SizeError(f"the overdrive must be positive, not {vov:g} V")
    if v1 is None:
        v1 = centred_v1(vdd, vov)
    v2 = vdd - v1
    if not v1 > 0:
        raise size.SizeError(f"V1 = {v1:.3f} V leaves no drop across R1 at VDD = {vdd:g} V")
    if v2 - v1 < vov:
        raise size.SizeError(f"V2 - V1 = {v2 - v1:.3f} V is below Vov = {vov:.3f} V, so M1 leaves saturation")
    vin = v1 + vt + vov
    if vin > vdd:
        raise size.SizeError(f"VDD = {vdd:g} V is below Vt + Vov plus the source swing "
                             f"({vt:.3f} + {vov:.3f} + {v1:.3f} = {vin:.3f} V)")
    return Hand(vdd=vdd, vov=vov, vt=vt, ids=ids, v1=v1, v2=v2, vin=vin, r1=v1 / ids, r2=(vdd - v2) / ids,
                gmid=2 / vov)


# table stage

@dataclass
class Design:
    hand: Hand
    gmid: float
    vgs: float
    vin: float
    fingers: int
    ids: float
    r1: float
    r2: float
    loop_current: float
    rs: float
    sizing: dict


SIZED_SCHEMES = ("loop", "servo")


def start_sizing(path=START):
    data = yaml.safe_load(Path(path).read_text())
    if not isinstance(data, dict) or data.get("bias", {}).get("scheme") not in SIZED_SCHEMES:
        raise size.SizeError(f"{path}: the sizer sizes the {' or '.join(SIZED_SCHEMES)} bias scheme "
                             "and finds neither here")
    return data


def supply_share(sizing):
    """Supply current per ampere in M1, bias network included.

    The reference branch carries 1/N of M1's current, and each loop branch the reference current times the
    mirror's share; the servo adds its tail and its output stage, taken as saturated copies of the loop PMOS."""
    bias = sizing["bias"]
    loop = bias["loop"]
    reference = 1 / space.current_ratio(sizing)
    branches = 2.0
    if bias["scheme"] == "servo":
        amplifier = bias["amplifier"]
        pmos = loop["pmos"]["finger_width_um"] * loop["pmos"]["fingers"]
        tail = amplifier["tail"]["finger_width_um"] * amplifier["tail"]["fingers"]
        branches += tail / pmos + amplifier["output_load_fingers"] / loop["pmos"]["fingers"]
    return 1 + reference + branches * reference * loop["pmos"]["fingers"] / loop["output_fingers"]


def table_stage(hand_design, library, corner, f0, vdd, length, finger_width, start, folder, log=print,
                load_path=ROOT / "loads" / "mixer_rf_pair.yaml"):
    """Square law replaced by the tables at the hand operating point."""
    table = library.table(finger_width)
    vds = hand_design.v2 - hand_design.v1
    vsb = hand_design.v1
    gmid = hand_design.gmid
    vgs = table.vgs_for_gmid(gmid, length, vds, vsb)
    per_finger = table.at("ID", length, vgs, vds, vsb)
    ft = table.at("FT", length, vgs, vds, vsb)
    if f0 > ft / 3:
        raise size.SizeError(f"f0 = {f0 / 1e9:.2f} GHz is above a third of fT ({ft / 1e9:.1f} GHz) at this bias, "
                             f"where the tables' quasi-static capacitances no longer describe M1")
    log(f"size: table stage: gm/ID {gmid:.2f} /V at VDS {vds:.3f} V, VSB {vsb:.3f} V gives VGS {vgs:.3f} V, "
        f"{per_finger * 1e6:.1f} uA per {finger_width:g} um finger, fT {ft / 1e9:.1f} GHz")

    # fingers in steps of the R1 segment count, so that RB = N R1 is whole units
    sizing = copy.deepcopy(start)
    segments = sizing["r1_segments"]
    fingers = segments * math.floor(hand_design.ids / per_finger / segments)
    if fingers == 0:
        raise size.SizeError(f"no design meets the current limit: {hand_design.ids * 1e3:.3f} mA for M1 is below the "
                             f"{segments * per_finger * 1e3:.3f} mA of the fewest fingers ({segments}) at gm/ID "
                             f"{gmid:.2f} /V")
    ids = fingers * per_finger
    r1 = hand_design.v1 / ids
    r2 = (vdd - hand_design.v2) / ids

    # equal loads from one unit length
    unit_width = sizing["resistor_unit"]["width_um"]
    offset, slope = passives.resistor_line(kit.RESISTOR, corner, unit_width, Path(folder) / "rppd_unit")
    unit_length = (r1 * segments - offset) / slope
    if unit_length < 0.5:
        raise size.SizeError(f"R1 = {r1:.1f} Ohm needs a unit shorter than 0.5 um; use fewer R1 segments")
    sizing["m1"] = {"finger_width_um": finger_width, "length_um": length, "fingers": fingers}
    sizing["resistor_unit"]["length_um"] = round(unit_length, 2)
    sizing["r2_segments"] = segments

    # table stage leaves phase balance to the optimiser
    for key in ("cs", "cd"):
        sizing.pop(key, None)
    sizing["source_cap_fingers"] = 0
    sizing["drain_cap_fingers"] = 0

    # coupling: input at a fifth of the source resistance, outputs at twenty times the load
    load = {"shunt_c_ff": size.read_load(load_path)["shunt_c_ff"]}
    cin = 1 / (2 * math.pi * f0 * 10.0)
    cout = 20 * load["shunt_c_ff"] * 1e-15
    line = passives.mim_line(corner, Path(folder) / "mim", f0)
    side_in = passives.square_for(cin, line)
    side_out = passives.square_for(cout, line)
    sizing["cin"] = {"width_um": side_in, "length_um": side_in}
    sizing["cout"] = {"width_um": side_out, "length_um": side_out}

    # loop current for the reference, RS from the loop tables
    loop = netlist.load_loop(sizing["bias"])
    if sizing["bias"]["scheme"] == "servo":
        sizing["bias"]["reference_segments"] = max(1, round(space.REFERENCE_RATIO / segments))
    reference_current = ids / space.current_ratio(sizing)
    current = reference_current * loop.pmos.fingers / loop.output_fingers
    loop_table = library.table(loop.nmos.finger_width_um)
    rs = circuits.loop_resistance(loop_table, loop, current)
    rs_width = loop.resistor.width_um
    offset, slope = passives.resistor_line(kit.RESISTOR, corner, rs_width, Path(folder) / "rppd_rs")
    rs_length = (rs - offset) / slope
    if rs_length < 0.5:
        raise size.SizeError(f"RS = {rs:.0f} Ohm is too small for the loop resistor")
    sizing["bias"]["loop"]["resistor"]["length_um"] = round(rs_length, 2)
    log(f"size: table stage: {fingers} fingers, {ids * 1e3:.3f} mA, R1 = R2 = {r1:.1f} Ohm "
        f"({segments} units of {unit_width:g} x {unit_length:.2f} um), loop {current * 1e6:.2f} uA, "
        f"RS = {rs:.0f} Ohm ({rs_width:g} x {rs_length:.2f} um)")
    return Design(hand=hand_design, gmid=gmid, vgs=vgs, vin=hand_design.v1 + vgs, fingers=fingers, ids=ids,
                  r1=r1, r2=r2, loop_current=current, rs=rs, sizing=sizing)


# outputs

TABLE_STAGE = "Table stage of the sizer: the hand design's gm/ID read from the tables, no phase balance yet."


def stages(judged, library, work, idd_max, vov, log=print, load_path=ROOT / "loads" / "mixer_rf_pair.yaml",
           length=LENGTH_UM, finger_width=FINGER_WIDTH_UM):
    """The hand stage at the judged supply and the table stage at tt."""
    corner = judged.corner("tt")
    vdd, f0 = corner.vdd, judged.f0
    table = size.table_of(library, finger_width)
    start = start_sizing()

    # hand stage
    ids = size.current_left(idd_max, CURRENT_MARGIN, supply_share(start), "M1")
    v1 = centred_v1(vdd, vov)
    try:
        vt = size.threshold(table, length, vov, vdd - 2 * v1, v1)
    except lut.LutError as error:
        raise size.SizeError(f"VDD = {vdd:g} V puts the hand operating point outside the tables: {error}") from error
    hand_design = hand(vdd, vov, vt, ids)
    log(f"size: hand stage: V1 {hand_design.v1:.3f} V, V2 {hand_design.v2:.3f} V, VIN {hand_design.vin:.3f} V, "
        f"Vt {vt:.3f} V, gm/ID {hand_design.gmid:.2f} /V, R1 = R2 = {hand_design.r1:.1f} Ohm at "
        f"{ids * 1e3:.3f} mA")

    # table stage
    try:
        design = table_stage(hand_design, library, corner, f0, vdd, length, finger_width, start, work, log,
                             load_path)
    except (lut.LutError, passives.PassiveError) as error:
        raise size.SizeError(f"the table stage left the tables: {error}") from error
    return size.Staged(hand=hand_design, design=design, vov=vov, vt=vt, length=length, finger_width=finger_width)


def search_inputs(staged, library, corner, work, tables):
    """The search space over the tables' widths, the loop resistor for a current, and the start's current."""
    widths = tuple(width for width in library.widths() if LEAST_FINGER_UM <= width <= space.WIDEST_FINGER_UM)
    if not widths:
        raise size.SizeError(f"no table of a finger width from {LEAST_FINGER_UM:g} to {space.WIDEST_FINGER_UM:g} "
                             f"um in {tables}")
    bias = circuits.loop_bias(library, corner, netlist.load_loop(staged.sizing["bias"]), work / "loop_resistor")
    return space.Space(finger_widths=widths), bias, staged.ids * 1e3


def outputs(staged, sizing, library, judged, work, load_path, command, outcome, budget, log=print):
    """Netlist, predictions at tt, the ss_hot noise budget and the report of what is written."""
    corner, f0 = judged.corner("tt"), judged.f0
    log("size: predictions from the tables and the kit's passives at tt")
    prediction = predict_sizing(sizing, library, corner, f0, work / "predict", load_path)
    hand_design = staged.hand
    hand_device = {"vov_v": staged.vov, "gmid_per_v": hand_design.gmid, "vgs_v": staged.vt + staged.vov,
                   "vds_v": hand_design.v2 - hand_design.v1, "vsb_v": hand_design.v1,
                   "length_um": staged.length, "finger_width_um": staged.finger_width}
    budget_figures = None
    if budget:
        log("size: noise budget at ss_hot by contributor")
        budget_figures = study.budget(work / "sizing.yaml", "ss_hot", work / "budget", corner=judged.corner("ss_hot"),
                                      f0=judged.f0, load=load_path)
    return {
        "cscd.spice": netlist.netlist(sizing, command=command),
        "predictions.yaml": predictions_text(sizing, prediction, hand_device, corner, f0),
        "report.md": report_text(hand_design, staged.design, prediction, hand_device, budget_figures, corner, f0,
                                 command, outcome, judged),
    }


# predictions for a sizing

@dataclass
class Prediction:
    ids: float
    loop_current: float
    v1: float
    v2: float
    vin: float
    gm: float
    gmb: float
    small: object
    gains: tuple
    noise: dict


def predict_sizing(sizing, library, corner, f0, folder, load_path):
    """Operating point and small-signal figures of a sizing from the tables and kit passives."""
    folder = Path(folder)
    vdd = corner.vdd
    unit = passives.resistance(kit.RESISTOR, sizing.unit, corner, folder / "unit")
    feed = passives.resistance(kit.RESISTOR, sizing.gate, corner, folder / "gate_feed")
    loop = sizing.loop
    if loop is None:
        raise size.SizeError("predictions need the loop or servo bias scheme")
    rs = passives.resistance(kit.RESISTOR, loop.resistor, corner, folder / "rs")
    current = circuits.loop_current(library.table(loop.nmos.finger_width_um), loop, rs)
    ids = current * loop.output_fingers / loop.pmos.fingers * sizing.ratio

    # M1 bias with ideal mirrors and RB = N R1, or the servo holding the source at IREF RB
    table = library.table(sizing.finger_width_um)
    length = sizing.length_um
    r1, r2 = unit / sizing.r1_segments, unit / sizing.r2_segments
    v1, v2 = ids * r1, vdd - ids * r2
    vds, vsb = v2 - v1, v1
    vgs = table.vgs_for_current(ids / sizing.fingers, length, vds, vsb)

    def device(key):
        return sizing.fingers * table.at(key, length, vgs, vds, vsb)

    # MOS capacitors are fingers of M1 with source and drain tied
    source_cap = [vdd - v1, 0.0, v1]
    cs = sizing.source_cap_fingers * sum(table.at(key, length, *source_cap) for key in ("CGG", "CJS", "CJD"))
    cd = sizing.drain_cap_fingers * table.at("CGG", length, v2, 0.0, 0.0)
    if sizing.cs is not None:
        cs += passives.mim_capacitance(sizing.cs, corner, folder / "cs", f0)
    if sizing.cd is not None:
        cd += passives.mim_capacitance(sizing.cd, corner, folder / "cd", f0)
    load = size.read_load(load_path)
    small = model.SmallSignal(
        gm=device("GM"), gmb=device("GMB"), gds=device("GDS"), cgs=device("CGS"), cgd=device("CGD"),
        csb=device("CJS"), cdb=device("CJD"), r1=r1, r2=r2, cs=cs, cd=cd,
        cin=passives.mim_capacitance(sizing.cin, corner, folder / "cin", f0),
        cout=passives.mim_capacitance(sizing.cout, corner, folder / "cout", f0),
        r_gate=feed, load_r=load["shunt_r_ohm"], load_c=load["shunt_c_ff"] * 1e-15,
        temp_k=corner.temp + lut.KELVIN, gamma=table.at("GAMMA", length, vgs, vds, vsb),
        load_bias_r=load["gate_resistor_ohm"])
    return Prediction(ids=ids, loop_current=current, v1=v1, v2=v2, vin=v1 + vgs, gm=small.gm, gmb=small.gmb,
                      small=small, gains=model.gains(small, f0), noise=model.integrated_noise(small))


def predictions_text(sizing, prediction, hand_device, corner, f0):
    nodes = {"source": prediction.v1, "drain": prediction.v2, "gate": prediction.vin}
    return report.predictions(netlist.NAME, sizing, corner, f0, prediction.gm, nodes, prediction.gains,
                              prediction.noise["per_node"], hand_device)


def report_text(hand_design, design, prediction, hand_device, budget_figures, corner, f0, command, outcome=None,
                judged=None):
    a1, a2 = prediction.gains
    paper1, paper2 = prediction.noise["paper"]
    node1, node2 = prediction.noise["per_node"]
    lines = [
        "# CS/CD balun sizing report", "",
        f"Generated by `{command}` at {corner.vdd:g} V and f0 = {f0 / 1e9:g} GHz. "
        "The predictions are read from the tables and the kit's passives at tt; "
        "`diabalun-sizer check` holds them against ngspice.", "",
    ]
    if judged is not None:
        low, high = judged.line_supplies
        lines += ["## Specification", "", judged.table(),
                  f"The optimiser also holds the project's row supply_sensitivity (signoff/cscd.toml): M1's current "
                  f"moves by at most 3 percent from {low:g} to {high:g} V at every condition.", ""]
    lines += [
        "## Hand stage", "",
        "| Figure | Value |", "|---|---|",
        f"| Vov (V) | {hand_design.vov:.3f} |", f"| Vt at the hand bias (V) | {hand_design.vt:.3f} |",
        f"| V1 (V) | {hand_design.v1:.3f} |", f"| V2 (V) | {hand_design.v2:.3f} |",
        f"| VIN (V) | {hand_design.vin:.3f} |", f"| IDS (mA) | {hand_design.ids * 1e3:.3f} |",
        f"| R1 = R2 (Ohm) | {hand_design.r1:.1f} |", f"| gm/ID = 2/Vov (1/V) | {hand_design.gmid:.2f} |", "",
        "## Table stage", "",
        "| Figure | Value |", "|---|---|",
        f"| gm/ID (1/V) | {design.gmid:.2f} |", f"| VGS (V) | {design.vgs:.3f} |",
        f"| fingers | {design.fingers} |", f"| IDS (mA) | {design.ids * 1e3:.3f} |",
        f"| R1, R2 (Ohm) | {design.r1:.1f}, {design.r2:.1f} |",
        f"| loop current (uA) | {design.loop_current * 1e6:.2f} |", f"| RS (Ohm) | {design.rs:.0f} |", "",
        "## Predictions of the written sizing at tt", "",
        "| Figure | Value |", "|---|---|",
        f"| M1 current (mA) | {prediction.ids * 1e3:.3f} |",
        f"| gm (mS) | {prediction.gm * 1e3:.2f} |", f"| gmb (mS) | {prediction.gmb * 1e3:.2f} |",
        f"| V1 (V) | {prediction.v1:.3f} |", f"| V2 (V) | {prediction.v2:.3f} |",
        f"| VIN (V) | {prediction.vin:.3f} |",
        f"| gain RFOUT1 (dB), phase (deg) | {report.decibels(a1):.2f}, {report.degrees(a1):.1f} |",
        f"| gain RFOUT2 (dB), phase (deg) | {report.decibels(a2):.2f}, {report.degrees(a2):.1f} |",
        f"| output noise RFOUT1, per node (uV rms) | {node1 * 1e6:.1f} |",
        f"| output noise RFOUT1, paper's kT/C (uV rms) | {paper1 * 1e6:.1f} |",
        f"| output noise RFOUT2, per node (uV rms) | {node2 * 1e6:.1f} |",
        f"| output noise RFOUT2, paper's kT/C (uV rms) | {paper2 * 1e6:.1f} |", "",
        "The paper's kT/C bracket leaves out the degeneration by R1, so the check uses the per-node form.", "",
        f"The hand device for the gm/ID check is one {hand_device['finger_width_um']:g} um finger at "
        f"VGS {hand_device['vgs_v']:.3f} V, VDS {hand_device['vds_v']:.3f} V and VSB {hand_device['vsb_v']:.3f} V. "
        f"The check runs at a Vov of at least {CHECKED_VOV:g} V, because below about 0.175 V its 25 percent window "
        "no longer tells 2/Vov from 1/Vov.", "",
    ]
    if budget_figures is None:
        lines += ["## Noise budget at ss_hot", "", "Not run (--no-budget).", ""]
    else:
        total = budget_figures["total_ohm"]
        lines += ["## Noise budget at ss_hot", "",
                  f"RFOUT2 noise figure {budget_figures['nf_db']:.2f} dB, {total:.1f} Ohm of equivalent input "
                  "noise resistance. Each part's share is the drop when it alone is made noiseless.", "",
                  "| Contributor | Ohm | Share (percent) |", "|---|---|---|"]
        for name, value in budget_figures["parts_ohm"].items():
            lines.append(f"| {name} | {value:.1f} | {100 * value / total:.0f} |")
        lines.append("")
    if outcome is None:
        lines += ["## Optimiser stage", "", "Not run (no candidates asked for); the written sizing is the table stage's.",
                  ""]
    else:
        lines += search.report_lines(outcome, plot=size.PROGRESS_PLOT)
    return "\n".join(lines)


def prediction_files(sizing, library, corner, f0, work, load_path, vov, command):
    """Netlist and predictions of an existing sizing; the hand device sits at its own source and drain."""
    prediction = predict_sizing(sizing, library, corner, f0, work, load_path)
    table = library.table(sizing.finger_width_um)
    vds, vsb = prediction.v2 - prediction.v1, prediction.v1
    vt = size.threshold(table, sizing.length_um, vov, vds, vsb)
    hand_device = {"vov_v": vov, "gmid_per_v": hand(corner.vdd, vov, vt, prediction.ids, v1=vsb).gmid,
                   "vgs_v": vt + vov, "vds_v": vds, "vsb_v": vsb,
                   "length_um": sizing.length_um, "finger_width_um": sizing.finger_width_um}
    return {"cscd.spice": netlist.netlist(sizing, command=command),
            "predictions.yaml": predictions_text(sizing, prediction, hand_device, corner, f0)}
