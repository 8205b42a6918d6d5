"""Differential balun hand and table stages, predictions and report."""

import copy
import math
from dataclasses import dataclass
from pathlib import Path

import yaml

from .. import circuits, kit, lut, passives, report, search, size
from . import model, netlist, space

ROOT = Path(__file__).resolve().parents[3]
LIMITS = ROOT / "signoff" / "diffpair.limits.toml"
SIGNOFF = ROOT / "signoff" / "diffpair.toml"
CROSSINGS = ROOT / "signoff" / "diffpair-crossings.toml"
# devices whose first finger the device bench prints
DEVICES = ("m1", "m2", "m3")
START = ROOT / "designs" / "diffpair.yaml"
RECORD = None
REFERENCE = space.REFERENCE
LOAD = ROOT / "loads" / "mixer_rf_pair.yaml"

# pair and tail devices of the table stage
PAIR_LENGTH_UM = 0.13
PAIR_FINGER_UM = 6.0
TAIL_LENGTH_UM = 0.25
TAIL_FINGER_UM = 1.0
LOAD_WIDTH_UM = 2.0
LADDER_WIDTH_UM = 2.0

# current kept back for wiring in the hand stage
CURRENT_MARGIN = 0.1e-3
# the hand-stage check tells 2/Vov from 1/Vov only from here up
CHECKED_VOV = 0.2
# output pole at this multiple of f0, which sets the largest output capacitance for the dynamic range
POLE_FACTOR = 2.0
# channel noise factor of the hand stage, before the tables give one
HAND_GAMMA = 1.0
VOLTAGE_TOLERANCE = 1e-9

TABLE_STAGE = ("Table stage of the sizer: the hand design's gm/ID read from the tables, equal loads, "
               "no balance trim yet.")


@dataclass
class Hand:
    vdd: float
    vov: float
    vt: float
    itail: float
    ids: float
    v_source: float
    v_drain: float
    v_gate: float
    drop: float
    pair_vds: float
    r: float
    gmid: float
    gm: float
    gain: float
    c: float
    noise_v: float
    dr_db: float


def hand(vdd, vov, vt, itail, f0, temp_k=300.0, gamma=HAND_GAMMA, pole_factor=POLE_FACTOR):
    """Headroom split of the differential pair at any supply, square law, and the dynamic range of each side.

    The tail sits at Vov, and the rest of VDD is shared equally by the load drop and the pair's VDS, so each
    of the three is at least Vov once VDD reaches 3 Vov. R is the largest load that drop allows at the current,
    and C the largest output capacitance whose pole stays at pole_factor times f0; the noise kT/C (1 + gamma gm R)
    then gives the dynamic range VDD^2/8 over it."""
    if not vov > 0:
        raise size.SizeError(f"the overdrive must be positive, not {vov:g} V")
    if not itail > 0:
        raise size.SizeError(f"the tail current must be positive, not {itail:g} A: no current is left for the pair")
    if vdd < 3 * vov - VOLTAGE_TOLERANCE:
        raise size.SizeError(f"VDD = {vdd:g} V is below three Vov ({3 * vov:.3f} V): the load, the pair and the "
                             "tail each need at least Vov")
    if not f0 > 0:
        raise size.SizeError(f"f0 must be positive, not {f0:g} Hz")
    v_source = vov
    drop = (vdd - vov) / 2
    pair_vds = drop
    ids = itail / 2
    r = drop / ids
    gmid = 2 / vov
    gm = gmid * ids
    c = 1 / (2 * math.pi * r * pole_factor * f0)
    noise = model.BOLTZMANN * temp_k / c * (1 + gamma * gm * r)
    return Hand(vdd=vdd, vov=vov, vt=vt, itail=itail, ids=ids, v_source=v_source, v_drain=vdd - drop,
                v_gate=v_source + vt + vov, drop=drop, pair_vds=pair_vds, r=r, gmid=gmid, gm=gm,
                gain=gm * r / 2, c=c, noise_v=math.sqrt(noise), dr_db=model.dynamic_range_db(vdd, math.sqrt(noise)))


def diode_vgs(table, current, length):
    """VGS of a diode-connected finger, whose VDS equals its VGS."""
    vgs = 0.6
    for _ in range(8):
        vgs = table.vgs_for_current(current, length, vgs)
    return vgs


def start_sizing(path=START):
    data = yaml.safe_load(Path(path).read_text())
    if not isinstance(data, dict) or data.get("cell") != netlist.NAME:
        raise size.SizeError(f"{path}: not a {netlist.NAME} sizing to start from")
    return data


def supply_share(sizing):
    """Supply current per ampere in the tail, bias network included: the reference, and the loop's two
    branches at the reference current times the mirror's share."""
    loop = sizing["bias"]["loop"]
    reference = sizing["reference_fingers"] / sizing["tail"]["fingers"]
    return 1 + reference + 2 * reference * loop["pmos"]["fingers"] / loop["output_fingers"]


# table stage

@dataclass
class Design:
    hand: Hand
    gmid: float
    vgs: float
    pair_fingers: int
    tail_fingers: int
    ids: float
    r: float
    c_shunt: float
    loop_current: float
    rs: float
    ladder: float
    sizing: dict


def _length(offset, slope, resistance, name):
    length = (resistance - offset) / slope
    if length < 0.5:
        raise size.SizeError(f"{name} = {resistance:.1f} Ohm needs an rppd shorter than 0.5 um")
    return round(length, 2)


def _square(capacitance, line):
    side = passives.square_for(capacitance, line)
    return {"width_um": side, "length_um": side}


def table_stage(hand_design, library, corner, f0, start, folder, log=print, load_path=LOAD):
    """Square law replaced by the tables at the hand operating point."""
    folder = Path(folder)
    pair_table = library.table(PAIR_FINGER_UM)
    vds, vsb = hand_design.pair_vds, hand_design.v_source
    gmid = hand_design.gmid
    vgs = pair_table.vgs_for_gmid(gmid, PAIR_LENGTH_UM, vds, vsb)
    per_finger = pair_table.at("ID", PAIR_LENGTH_UM, vgs, vds, vsb)
    ft = pair_table.at("FT", PAIR_LENGTH_UM, vgs, vds, vsb)
    if f0 > ft / 3:
        raise size.SizeError(f"f0 = {f0 / 1e9:.2f} GHz is above a third of fT ({ft / 1e9:.1f} GHz) at this bias")
    pair_fingers = math.floor(hand_design.ids / per_finger)
    if pair_fingers == 0:
        raise size.SizeError(f"no design meets the current limit: {hand_design.ids * 1e3:.3f} mA in each pair device "
                             f"is below one {PAIR_FINGER_UM:g} um finger's {per_finger * 1e3:.3f} mA at gm/ID "
                             f"{gmid:.2f} /V")
    ids = pair_fingers * per_finger
    itail = 2 * ids
    log(f"size: table stage: pair gm/ID {gmid:.2f} /V at VDS {vds:.3f} V, VSB {vsb:.3f} V gives VGS {vgs:.3f} V, "
        f"{pair_fingers} fingers of {PAIR_FINGER_UM:g} um each, fT {ft / 1e9:.1f} GHz")

    # tail at the same overdrive on its Vov of VDS, in whole multiples of the reference
    sizing = copy.deepcopy(start)
    tail_table = library.table(TAIL_FINGER_UM)
    tail_vgs = tail_table.vgs_for_gmid(gmid, TAIL_LENGTH_UM, hand_design.v_source)
    tail_finger = tail_table.at("ID", TAIL_LENGTH_UM, tail_vgs, hand_design.v_source)
    reference_fingers = sizing["reference_fingers"]
    tail_fingers = reference_fingers * max(1, round(itail / tail_finger / reference_fingers))

    # equal loads from the hand drop at the table current
    r = hand_design.drop / ids
    offset, slope = passives.resistor_line(kit.RESISTOR, corner, LOAD_WIDTH_UM, folder / "rppd_load")
    load = {"width_um": LOAD_WIDTH_UM, "length_um": _length(offset, slope, r, "the load")}

    # output capacitance for the dynamic range, less what the node holds already
    coupled = size.read_load(load_path)["shunt_c_ff"] * 1e-15
    own = pair_fingers * (pair_table.at("CJD", PAIR_LENGTH_UM, vgs, vds, vsb)
                          + pair_table.at("CGD", PAIR_LENGTH_UM, vgs, vds, vsb)) + coupled
    shunt = 1 / (2 * math.pi * r * POLE_FACTOR * f0) - own
    line = passives.mim_line(corner, folder / "mim", f0)
    sizing["pair"] = {"finger_width_um": PAIR_FINGER_UM, "length_um": PAIR_LENGTH_UM, "fingers": pair_fingers}
    sizing["tail"] = {"finger_width_um": TAIL_FINGER_UM, "length_um": TAIL_LENGTH_UM, "fingers": tail_fingers}
    sizing["loads"] = {"rfout1": dict(load), "rfout2": dict(load)}
    least_mim = passives.square_for(1e-18, line)
    sizing["shunts"] = {side: _square(shunt, line) if shunt > 0 and passives.square_for(shunt, line) > least_mim
                        else None for side in ("rfout1", "rfout2")}
    sizing["feedback"] = None

    # coupling: input at a fifth of the source resistance, outputs at twenty times the load
    sizing["cin"] = _square(1 / (2 * math.pi * f0 * 10.0), line)
    sizing["cground"] = _square(1 / (2 * math.pi * f0 * 2.0), line)
    sizing["cout"] = _square(20 * coupled, line)

    # reference current, the ladder above M4 and the loop's RS
    iref = itail * reference_fingers / tail_fingers
    reference_vgs = diode_vgs(tail_table, iref / reference_fingers, TAIL_LENGTH_UM)
    ladder = (hand_design.v_source + vgs - reference_vgs) / iref
    if ladder <= 0:
        raise size.SizeError(f"the pair's gate bias ({hand_design.v_source + vgs:.3f} V) is below M4's VGS "
                             f"({reference_vgs:.3f} V), so the ladder has no drop")
    offset, slope = passives.resistor_line(kit.RESISTOR, corner, LADDER_WIDTH_UM, folder / "rppd_ladder")
    sizing["bias"]["ladder"] = {"width_um": LADDER_WIDTH_UM, "length_um": _length(offset, slope, ladder, "RB")}
    loop = circuits.load_loop(sizing["bias"])
    output = space.output_fingers(iref, loop.pmos.fingers)
    sizing["bias"]["loop"]["output_fingers"] = output
    current = iref * loop.pmos.fingers / output
    rs = circuits.loop_resistance(library.table(loop.nmos.finger_width_um), loop, current)
    offset, slope = passives.resistor_line(kit.RESISTOR, corner, loop.resistor.width_um, folder / "rppd_rs")
    sizing["bias"]["loop"]["resistor"]["length_um"] = _length(offset, slope, rs, "RS")
    log(f"size: table stage: tail {tail_fingers} fingers for {itail * 1e3:.3f} mA, R1 = R2 = {r:.1f} Ohm, "
        f"output shunt {max(shunt, 0) * 1e15:.1f} fF, loop {current * 1e6:.2f} uA, RS = {rs:.0f} Ohm, "
        f"RB = {ladder:.0f} Ohm")
    return Design(hand=hand_design, gmid=gmid, vgs=vgs, pair_fingers=pair_fingers, tail_fingers=tail_fingers,
                  ids=ids, r=r, c_shunt=max(shunt, 0.0), loop_current=current, rs=rs, ladder=ladder, sizing=sizing)


def stages(judged, library, work, idd_max, vov, log=print, load_path=LOAD):
    """The hand stage at the judged supply and the table stage at tt."""
    corner = judged.corner("tt")
    vdd, f0 = corner.vdd, judged.f0
    table = size.table_of(library, PAIR_FINGER_UM)
    start = start_sizing()

    # hand stage
    itail = size.current_left(idd_max, CURRENT_MARGIN, supply_share(start), "the tail")
    if vdd < 3 * vov - VOLTAGE_TOLERANCE:
        hand(vdd, vov, 0.0, itail, f0)
    try:
        vt = size.threshold(table, PAIR_LENGTH_UM, vov, (vdd - vov) / 2, vov)
    except lut.LutError as error:
        raise size.SizeError(f"VDD = {vdd:g} V puts the hand operating point outside the tables: {error}") from error
    hand_design = hand(vdd, vov, vt, itail, f0, temp_k=corner.temp + lut.KELVIN)
    log(f"size: hand stage: tail {itail * 1e3:.3f} mA, source {hand_design.v_source:.3f} V, drains "
        f"{hand_design.v_drain:.3f} V, gates {hand_design.v_gate:.3f} V, R = {hand_design.r:.1f} Ohm, gain "
        f"{hand_design.gain:.2f}, C = {hand_design.c * 1e15:.1f} fF, DR {hand_design.dr_db:.1f} dB")

    # table stage
    try:
        design = table_stage(hand_design, library, corner, f0, start, work, log, load_path)
    except (lut.LutError, passives.PassiveError) as error:
        raise size.SizeError(f"the table stage left the tables: {error}") from error
    return size.Staged(hand=hand_design, design=design, vov=vov, vt=vt)


def search_inputs(staged, library, corner, work, tables):
    """The search space, the loop resistor for a reference current, and the start's tail current."""
    widths = tuple(width for width in library.widths() if 2.0 <= width <= PAIR_FINGER_UM)
    if not widths:
        raise size.SizeError(f"no table of a finger width from 2 to {PAIR_FINGER_UM:g} um in {tables}")
    loop = circuits.load_loop(staged.sizing["bias"])
    bias = circuits.loop_bias(library, corner, loop, work / "loop_resistor")

    # the committed sizing is the second start, at its own tail current
    also = []
    if REFERENCE.is_file():
        reference = netlist.load(REFERENCE)
        rs = passives.resistance(kit.RESISTOR, reference.loop.resistor, corner, work / "reference_rs")
        current = circuits.loop_current(library.table(reference.loop.nmos.finger_width_um), reference.loop, rs)
        itail = current * reference.loop.output_fingers / reference.loop.pmos.fingers * reference.ratio
        also.append({"sizing": yaml.safe_load(REFERENCE.read_text()), "current_ma": itail * 1e3})
    return space.Space(finger_widths=widths), bias, 2 * staged.ids * 1e3, also


# predictions for a sizing

@dataclass
class Prediction:
    itail: float
    iref: float
    loop_current: float
    v_source: float
    v_drain: float
    v_drain2: float
    v_gate: float
    small: object
    gains: tuple
    noise: tuple
    paper: tuple


# table quantities of a pair device
TRANSISTOR = {"gm": "GM", "gmb": "GMB", "gds": "GDS", "cgs": "CGS", "cgd": "CGD", "csb": "CJS", "cdb": "CJD"}
OUTER_STEPS = 5
BISECTION_STEPS = 50


def _drain_current(table, pair, count, vgs, vdd, load, v_source):
    """Current of one pair device of count fingers whose drain hangs on its load, with VDS held at or above 0."""
    low, high = 0.0, (vdd - v_source) / load
    for _ in range(BISECTION_STEPS):
        middle = 0.5 * (low + high)
        vds = max(vdd - middle * load - v_source, 0.0)
        if count * table.at("ID", pair.length_um, vgs, vds, v_source) > middle:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def operating_point(table, pair, v_gate, vdd, loads, itail, counts=None):
    """Common source voltage at which M1 and M2, on loads (R2, R1) and of counts fingers (the pair's by default),
    together carry the tail current."""
    counts = counts or (pair.fingers, pair.fingers)

    def currents(v_source):
        return [_drain_current(table, pair, count, v_gate - v_source, vdd, load, v_source)
                for count, load in zip(counts, loads)]

    low, high = 0.0, v_gate - 0.05
    for _ in range(BISECTION_STEPS):
        middle = 0.5 * (low + high)
        if sum(currents(middle)) > itail:
            low = middle
        else:
            high = middle
    v_source = 0.5 * (low + high)
    return v_source, currents(v_source)


def predict_sizing(sizing, library, corner, f0, folder, load_path=LOAD):
    """Operating point and small-signal figures of a sizing from the tables and kit passives."""
    folder = Path(folder)
    vdd = corner.vdd

    def ohms(name, rect):
        return passives.resistance(kit.RESISTOR, rect, corner, folder / name)

    def farads(name, rect):
        return 0.0 if rect is None else passives.mim_capacitance(rect, corner, folder / name, f0)

    # loop, reference and tail with ideal mirrors
    loop = sizing.loop
    current = circuits.loop_current(library.table(loop.nmos.finger_width_um), loop, ohms("rs", loop.resistor))
    iref = current * loop.output_fingers / loop.pmos.fingers
    tail, pair = sizing.tail, sizing.pair
    tail_table = library.table(tail.finger_width_um)
    reference_vgs = diode_vgs(tail_table, iref / sizing.reference_fingers, tail.length_um)
    v_gate = reference_vgs + iref * ohms("ladder", sizing.ladder)

    # pair source and the split of the tail current between the unequal loads
    r1, r2 = ohms("load1", sizing.load1), ohms("load2", sizing.load2)
    pair_table = library.table(pair.finger_width_um)
    itail = iref * sizing.ratio
    for _ in range(OUTER_STEPS):
        v_source, currents = operating_point(pair_table, pair, v_gate, vdd, (r2, r1), itail,
                                             (pair.fingers, sizing.m2_fingers))
        itail = tail.fingers * tail_table.at("ID", tail.length_um, reference_vgs, v_source)
    v_drain, v_drain2 = (vdd - flow * load for flow, load in zip(currents, (r2, r1)))

    def device(v_drain_k, count):
        bias = (v_gate - v_source, v_drain_k - v_source, v_source)
        return model.Transistor(**{name: count * pair_table.at(key, pair.length_um, *bias)
                                   for name, key in TRANSISTOR.items()})

    def tail_at(key):
        return tail.fingers * tail_table.at(key, tail.length_um, reference_vgs, v_source)

    load = size.read_load(load_path)
    small = model.SmallSignal(
        m1=device(v_drain, pair.fingers), m2=device(v_drain2, sizing.m2_fingers),
        tail_gm=tail_at("GM"), tail_gds=tail_at("GDS"), tail_c=tail_at("CJD") + tail_at("CGD"),
        r1=r1, r2=r2, c1=farads("c1", sizing.shunt1), c2=farads("c2", sizing.shunt2),
        cf=farads("cf", sizing.feedback),
        cin=farads("cin", sizing.cin), cground=farads("cground", sizing.cground), cout=farads("cout", sizing.cout),
        r_gate=ohms("gate", sizing.gate), load_r=load["shunt_r_ohm"], load_c=load["shunt_c_ff"] * 1e-15,
        temp_k=corner.temp + lut.KELVIN,
        gamma=pair_table.at("GAMMA", pair.length_um, v_gate - v_source, v_drain - v_source, v_source),
        tail_gamma=tail_table.at("GAMMA", tail.length_um, reference_vgs, v_source),
        load_bias_r=load["gate_resistor_ohm"])
    return Prediction(itail=itail, iref=iref, loop_current=current, v_source=v_source, v_drain=v_drain,
                      v_drain2=v_drain2, v_gate=v_gate, small=small, gains=model.gains(small, f0),
                      noise=model.integrated_noise(small), paper=model.paper_noise(small))


def predictions_text(sizing, prediction, hand_device, corner, f0):
    nodes = {"source": prediction.v_source, "drain": prediction.v_drain, "drain2": prediction.v_drain2,
             "gate": prediction.v_gate}
    return report.predictions(netlist.NAME, sizing, corner, f0, prediction.small.m1.gm, nodes, prediction.gains,
                              prediction.noise, hand_device)


def hand_device_of(hand_design, vt, vds, vsb, pair):
    """One pair finger at the hand design's overdrive and gm/ID, at the given drain and source."""
    return {"vov_v": hand_design.vov, "gmid_per_v": hand_design.gmid, "vgs_v": vt + hand_design.vov, "vds_v": vds,
            "vsb_v": vsb, "length_um": pair.length_um, "finger_width_um": pair.finger_width_um}


def report_text(staged, prediction, hand_device, corner, f0, command, outcome=None, judged=None):
    hand_design, design = staged.hand, staged.design
    a1, a2 = prediction.gains
    noise1, noise2 = prediction.noise
    paper1, paper2 = prediction.paper
    lines = [
        "# Differential balun sizing report", "",
        f"Generated by `{command}` at {corner.vdd:g} V and f0 = {f0 / 1e9:g} GHz. The predictions are read from the "
        "tables and the kit's passives at tt; `diabalun-sizer check` holds them against ngspice. The block has no "
        "layout, so every figure is the schematic's.", "",
    ]
    if judged is not None:
        lines += ["## Specification", "", judged.table(), ""]
    lines += [
        "## Hand stage", "",
        "| Figure | Value |", "|---|---|",
        f"| Vov (V) | {hand_design.vov:.3f} |", f"| Vt at the hand bias (V) | {hand_design.vt:.3f} |",
        f"| tail current (mA) | {hand_design.itail * 1e3:.3f} |",
        f"| source, tail VDS (V) | {hand_design.v_source:.3f} |", f"| pair VDS (V) | {hand_design.pair_vds:.3f} |",
        f"| load drop (V) | {hand_design.drop:.3f} |", f"| gates (V) | {hand_design.v_gate:.3f} |",
        f"| R (Ohm) | {hand_design.r:.1f} |", f"| gm/ID = 2/Vov (1/V) | {hand_design.gmid:.2f} |",
        f"| gm of each device (mS) | {hand_design.gm * 1e3:.2f} |", f"| gain gm R/2 | {hand_design.gain:.2f} |",
        f"| output capacitance, pole at {POLE_FACTOR:g} f0 (fF) | {hand_design.c * 1e15:.1f} |",
        f"| output noise kT/C (1 + gamma gm R) (uV rms) | {hand_design.noise_v * 1e6:.1f} |",
        f"| dynamic range (dB) | {hand_design.dr_db:.1f} |", "",
        "## Table stage", "",
        "| Figure | Value |", "|---|---|",
        f"| gm/ID (1/V) | {design.gmid:.2f} |", f"| pair VGS (V) | {design.vgs:.3f} |",
        f"| pair fingers, each side | {design.pair_fingers} |", f"| tail fingers | {design.tail_fingers} |",
        f"| current of each pair device (mA) | {design.ids * 1e3:.3f} |", f"| R1 = R2 (Ohm) | {design.r:.1f} |",
        f"| output shunt (fF) | {design.c_shunt * 1e15:.1f} |",
        f"| loop current (uA) | {design.loop_current * 1e6:.2f} |", f"| RS (Ohm) | {design.rs:.0f} |",
        f"| RB (Ohm) | {design.ladder:.0f} |", "",
        "## Predictions of the written sizing at tt", "",
        "| Figure | Value |", "|---|---|",
        f"| tail current (mA) | {prediction.itail * 1e3:.3f} |",
        f"| gm of M1, M2 (mS) | {prediction.small.m1.gm * 1e3:.2f}, {prediction.small.m2.gm * 1e3:.2f} |",
        f"| source, M1 drain, M2 drain, gates (V) | {prediction.v_source:.3f}, {prediction.v_drain:.3f}, "
        f"{prediction.v_drain2:.3f}, {prediction.v_gate:.3f} |",
        f"| gain RFOUT1 (dB), phase (deg) | {report.decibels(a1):.2f}, {report.degrees(a1):.1f} |",
        f"| gain RFOUT2 (dB), phase (deg) | {report.decibels(a2):.2f}, {report.degrees(a2):.1f} |",
        f"| output noise RFOUT1, 1 MHz to 1 THz (uV rms) | {noise1 * 1e6:.1f} |",
        f"| output noise RFOUT2, 1 MHz to 1 THz (uV rms) | {noise2 * 1e6:.1f} |",
        f"| paper's kT/C noise RFOUT1, RFOUT2 (uV rms) | {paper1 * 1e6:.1f}, {paper2 * 1e6:.1f} |",
        f"| dynamic range of the noisier output (dB) | "
        f"{model.dynamic_range_db(corner.vdd, max(noise1, noise2)):.1f} |", "",
        "The tail's capacitance at the common source takes part of M1's signal current, so RFOUT1 falls behind "
        "RFOUT2 in gain and phase; the model carries it as tail_c.", "",
        f"The hand device for the gm/ID check is one {hand_device['finger_width_um']:g} um pair finger at "
        f"VGS {hand_device['vgs_v']:.3f} V, VDS {hand_device['vds_v']:.3f} V and VSB {hand_device['vsb_v']:.3f} V.",
        "",
    ]
    if outcome is None:
        lines += ["## Optimiser stage", "", "Not run (no candidates asked for); the written sizing is the table "
                  "stage's.", ""]
    else:
        lines += search.report_lines(outcome, plot=size.PROGRESS_PLOT)
    return "\n".join(lines)


def outputs(staged, sizing, library, judged, work, load_path, command, outcome, budget, log=print):
    """Netlist, predictions at tt and the report."""
    corner, f0 = judged.corner("tt"), judged.f0
    log("size: predictions from the tables and the kit's passives at tt")
    prediction = predict_sizing(sizing, library, corner, f0, work / "predict", load_path)
    hand_device = hand_device_of(staged.hand, staged.vt, staged.hand.pair_vds, staged.hand.v_source, sizing.pair)
    return {
        f"{netlist.NAME}.spice": netlist.netlist(sizing, command=command),
        "predictions.yaml": predictions_text(sizing, prediction, hand_device, corner, f0),
        "report.md": report_text(staged, prediction, hand_device, corner, f0, command, outcome, judged),
    }


def prediction_files(sizing, library, corner, f0, work, load_path, vov, command):
    """Netlist and predictions of an existing sizing; the hand device sits at M1's own source and drain."""
    prediction = predict_sizing(sizing, library, corner, f0, work, load_path)
    vds, vsb = prediction.v_drain - prediction.v_source, prediction.v_source
    vt = size.threshold(library.table(sizing.pair.finger_width_um), sizing.pair.length_um, vov, vds, vsb)
    hand_design = hand(corner.vdd, vov, vt, prediction.itail, f0, temp_k=corner.temp + lut.KELVIN)
    return {f"{netlist.NAME}.spice": netlist.netlist(sizing, command=command),
            "predictions.yaml": predictions_text(sizing, prediction, hand_device_of(hand_design, vt, vds, vsb,
                                                                                    sizing.pair), corner, f0)}
