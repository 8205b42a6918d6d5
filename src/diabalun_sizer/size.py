"""CS/CD balun sizer"""

import copy
import math
import os
import shutil
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import bias_study, cscd, kit, limits, lut, optimize, spice

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "cscd.limits.toml"
START = ROOT / "designs" / "cscd.yaml"

# current kept back for wiring in the hand stage
CURRENT_MARGIN = 0.1e-3
# the hand-stage check tells 2/Vov from 1/Vov only from here up
CHECKED_VOV = 0.2

# narrowest finger the optimiser may choose
LEAST_FINGER_UM = 2.0

MIM_DECK = """* one MIM capacitor at the corner
XCAP a 0 {model} w={width}u l={length}u
vcap a 0 dc 0 ac 1
.control
ac lin 1 {frequency} {frequency}
let cap_f = imag(-i(vcap)) / (2 * pi * {frequency})
print cap_f
.endc
.end
"""


class SizeError(ValueError):
    pass


# hand stage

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
        raise SizeError(f"the drain current must be positive, not {ids:g} A")
    if not vov > 0:
        raise SizeError(f"the overdrive must be positive, not {vov:g} V")
    if v1 is None:
        v1 = centred_v1(vdd, vov)
    v2 = vdd - v1
    if not v1 > 0:
        raise SizeError(f"V1 = {v1:.3f} V leaves no drop across R1 at VDD = {vdd:g} V")
    if v2 - v1 < vov:
        raise SizeError(f"V2 - V1 = {v2 - v1:.3f} V is below Vov = {vov:.3f} V, so M1 leaves saturation")
    vin = v1 + vt + vov
    if vin > vdd:
        raise SizeError(f"VDD = {vdd:g} V is below Vt + Vov plus the source swing "
                        f"({vt:.3f} + {vov:.3f} + {v1:.3f} = {vin:.3f} V)")
    return Hand(vdd=vdd, vov=vov, vt=vt, ids=ids, v1=v1, v2=v2, vin=vin, r1=v1 / ids, r2=(vdd - v2) / ids,
                gmid=2 / vov)


def threshold(table, length, vov, vds, vsb):
    """VT at the hand bias, iterated because VT moves with VGS."""
    vgs = 0.5
    for _ in range(6):
        vt = table.at("VT", length, vgs, vds, vsb)
        vgs = vt + vov
    return vt


# passives at a corner

def resistor_line(model, corner, width, folder):
    """Resistance of a kit resistor as a + b l (Ohm, Ohm per um) at one width."""
    short = bias_study.resistance(model, cscd.Rect(width, 2.0), corner, Path(folder) / "short")
    long = bias_study.resistance(model, cscd.Rect(width, 20.0), corner, Path(folder) / "long")
    slope = (long - short) / 18.0
    return short - 2.0 * slope, slope


def mim_capacitance(rect, corner, folder, frequency):
    deck = spice.header(corner) + MIM_DECK.format(model=kit.MIM, width=f"{rect.width_um:g}",
                                                  length=f"{rect.length_um:g}", frequency=f"{frequency:g}")
    return spice.run(deck, Path(folder))["cap_f"]


def mim_line(corner, folder, frequency):
    """Square MIM capacitance as a s^2 + b s (F per um^2, F per um) from two sizes."""
    small = mim_capacitance(cscd.Rect(10.0, 10.0), corner, Path(folder) / "small", frequency)
    large = mim_capacitance(cscd.Rect(50.0, 50.0), corner, Path(folder) / "large", frequency)
    area = (large / 50.0 - small / 10.0) / 40.0
    return area, small / 10.0 - 10.0 * area


def square_for(capacitance, line):
    """Side of a square MIM of the given capacitance, rounded up to 0.1 um."""
    area, edge = line
    side = (-edge + math.sqrt(edge * edge + 4 * area * capacitance)) / (2 * area)
    if side > 200.0:
        raise SizeError(f"{capacitance * 1e12:.2f} pF needs a MIM above 200 um square")
    return math.ceil(side * 10) / 10


# bias loop

def diode_vgs(table, loop, current):
    """VGS of the diode-connected loop NMOS, whose VDS equals its VGS."""
    vgs = 0.6
    for _ in range(8):
        vgs = table.vgs_for_current(current / loop.nmos.fingers, loop.nmos.length_um, min(vgs, 1.2))
    return vgs


def mirror_vds(loop, vgs1, source, vds, least=0.05):
    """MN2's VDS: held near MN1's by the cascodes, or the given one without them.

    The floor keeps the bisection's far ends, where the drop across RS passes MN1's VGS, inside the tables."""
    return max(vgs1 - source, least) if loop.cascode is not None else vds


def loop_current(table, loop, rs, vds=0.6):
    """Current of the self-biased loop for a given RS, from the NMOS tables."""
    length = loop.nmos.length_um
    fingers = loop.nmos.fingers

    def mismatch(current):
        vgs1 = diode_vgs(table, loop, current)
        vsb = current * rs
        vgs2 = table.vgs_for_current(current / (fingers * loop.ratio), length, mirror_vds(loop, vgs1, vsb, vds), vsb)
        return vgs1 - vgs2 - current * rs

    low, high = 1e-7, min(1e-3, 0.4 / rs)
    if mismatch(low) < 0 or mismatch(high) > 0:
        raise SizeError(f"the loop has no operating point with RS = {rs:.0f} Ohm inside the tables")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if mismatch(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def loop_resistance(table, loop, current, vds=0.6):
    """RS that sets the loop current."""
    length = loop.nmos.length_um
    fingers = loop.nmos.fingers
    vgs1 = diode_vgs(table, loop, current)
    rs = 0.0
    for _ in range(20):
        source = current * rs
        vgs2 = table.vgs_for_current(current / (fingers * loop.ratio), length, mirror_vds(loop, vgs1, source, vds),
                                     source)
        rs = (vgs1 - vgs2) / current
    if rs <= 0:
        raise SizeError("the loop NMOS pair gives no PTAT drop at this current")
    return rs


def loop_bias(library, corner, sizing, folder):
    """Loop resistor length for a loop current, from the tables and the kit's rppd line."""
    loop = cscd._loop(sizing["bias"])
    table = library.table(loop.nmos.finger_width_um)
    offset, slope = resistor_line(kit.RESISTOR, corner, loop.resistor.width_um, folder)

    def length_for(current):
        return (loop_resistance(table, loop, current) - offset) / slope

    return length_for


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


@dataclass
class Search:
    candidates: int = 0
    seed: int = 1
    workers: int = 2
    finals: int = 3
    p1db: bool = True
    samples: int = optimize.MISMATCH_SAMPLES
    reference: str = str(START)
    sampler: str = "tpe"
    spread: str | None = str(optimize.RECORD)
    local: bool = True
    batch: int = optimize.BATCH


SIZED_SCHEMES = ("loop", "servo")


def start_sizing(path=START):
    data = yaml.safe_load(Path(path).read_text())
    if not isinstance(data, dict) or data.get("bias", {}).get("scheme") not in SIZED_SCHEMES:
        raise SizeError(f"{path}: the sizer sizes the {' or '.join(SIZED_SCHEMES)} bias scheme and finds neither here")
    return data


def supply_share(sizing):
    """Supply current per ampere in M1, bias network included.

    The reference branch carries 1/N of M1's current, and each loop branch the reference current times the
    mirror's share; the servo adds its tail and its output stage, taken as saturated copies of the loop PMOS."""
    bias = sizing["bias"]
    loop = bias["loop"]
    reference = 1 / optimize.current_ratio(sizing)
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
        raise SizeError(f"f0 = {f0 / 1e9:.2f} GHz is above a third of fT ({ft / 1e9:.1f} GHz) at this bias, "
                        f"where the tables' quasi-static capacitances no longer describe M1")
    log(f"size: table stage: gm/ID {gmid:.2f} /V at VDS {vds:.3f} V, VSB {vsb:.3f} V gives VGS {vgs:.3f} V, "
        f"{per_finger * 1e6:.1f} uA per {finger_width:g} um finger, fT {ft / 1e9:.1f} GHz")

    # fingers in steps of the R1 segment count, so that RB = N R1 is whole units
    sizing = copy.deepcopy(start)
    segments = sizing["r1_segments"]
    fingers = segments * math.floor(hand_design.ids / per_finger / segments)
    if fingers == 0:
        raise SizeError(f"no design meets the current limit: {hand_design.ids * 1e3:.3f} mA for M1 is below the "
                        f"{segments * per_finger * 1e3:.3f} mA of the fewest fingers ({segments}) at gm/ID "
                        f"{gmid:.2f} /V")
    ids = fingers * per_finger
    r1 = hand_design.v1 / ids
    r2 = (vdd - hand_design.v2) / ids

    # equal loads from one unit length
    unit_width = sizing["resistor_unit"]["width_um"]
    offset, slope = resistor_line(kit.RESISTOR, corner, unit_width, Path(folder) / "rppd_unit")
    unit_length = (r1 * segments - offset) / slope
    if unit_length < 0.5:
        raise SizeError(f"R1 = {r1:.1f} Ohm needs a unit shorter than 0.5 um; use fewer R1 segments")
    sizing["m1"] = {"finger_width_um": finger_width, "length_um": length, "fingers": fingers}
    sizing["resistor_unit"]["length_um"] = round(unit_length, 2)
    sizing["r2_segments"] = segments

    # table stage leaves phase balance to the optimiser
    for key in ("cs", "cd"):
        sizing.pop(key, None)
    sizing["source_cap_fingers"] = 0
    sizing["drain_cap_fingers"] = 0

    # coupling: input at a fifth of the source resistance, outputs at twenty times the load
    load = {"shunt_c_ff": read_load(load_path)["shunt_c_ff"]}
    cin = 1 / (2 * math.pi * f0 * 10.0)
    cout = 20 * load["shunt_c_ff"] * 1e-15
    line = mim_line(corner, Path(folder) / "mim", f0)
    side_in = square_for(cin, line)
    side_out = square_for(cout, line)
    sizing["cin"] = {"width_um": side_in, "length_um": side_in}
    sizing["cout"] = {"width_um": side_out, "length_um": side_out}

    # loop current for the reference, RS from the loop tables
    loop = cscd._loop(sizing["bias"])
    if sizing["bias"]["scheme"] == "servo":
        sizing["bias"]["reference_segments"] = max(1, round(optimize.REFERENCE_RATIO / segments))
    reference_current = ids / optimize.current_ratio(sizing)
    current = reference_current * loop.pmos.fingers / loop.output_fingers
    loop_table = library.table(loop.nmos.finger_width_um)
    rs = loop_resistance(loop_table, loop, current)
    rs_width = loop.resistor.width_um
    offset, slope = resistor_line(kit.RESISTOR, corner, rs_width, Path(folder) / "rppd_rs")
    rs_length = (rs - offset) / slope
    if rs_length < 0.5:
        raise SizeError(f"RS = {rs:.0f} Ohm is too small for the loop resistor")
    sizing["bias"]["loop"]["resistor"]["length_um"] = round(rs_length, 2)
    log(f"size: table stage: {fingers} fingers, {ids * 1e3:.3f} mA, R1 = R2 = {r1:.1f} Ohm "
        f"({segments} units of {unit_width:g} x {unit_length:.2f} um), loop {current * 1e6:.2f} uA, "
        f"RS = {rs:.0f} Ohm ({rs_width:g} x {rs_length:.2f} um)")
    return Design(hand=hand_design, gmid=gmid, vgs=vgs, vin=hand_design.v1 + vgs, fingers=fingers, ids=ids,
                  r1=r1, r2=r2, loop_current=current, rs=rs, sizing=sizing)


# outputs

PROGRESS_PLOT = "best_score.png"
TABLE_STAGE = "Table stage of the sizer: the hand design's gm/ID read from the tables, no phase balance yet."


def sizing_text(sizing, command, stage=TABLE_STAGE, judged=None):
    header = f"# CS/CD balun sizing\n# Generated by `{command}`.\n# {stage}\n"
    data = dict(sizing)
    if judged is not None:
        data["specification"] = judged.record()
    return header + yaml.safe_dump(data, sort_keys=False)


def write_outputs(output, files):
    """Write every file into a staging folder, then move them in together."""
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    staging = output / f".staging-{os.getpid()}"
    if staging.exists():
        shutil.rmtree(staging)
    staging.mkdir()
    try:
        for name, content in files.items():
            if isinstance(content, bytes):
                (staging / name).write_bytes(content)
            else:
                (staging / name).write_text(content)
        for name in files:
            os.replace(staging / name, output / name)
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    return [output / name for name in files]


def tt_corner():
    return limits.load(LIMITS).corner("tt")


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
    from . import predict

    folder = Path(folder)
    vdd = corner.vdd
    unit = bias_study.resistance(kit.RESISTOR, sizing.unit, corner, folder / "unit")
    feed = bias_study.resistance(kit.RESISTOR, sizing.gate, corner, folder / "gate_feed")
    loop = sizing.loop
    if loop is None:
        raise SizeError("predictions need the loop or servo bias scheme")
    rs = bias_study.resistance(kit.RESISTOR, loop.resistor, corner, folder / "rs")
    current = loop_current(library.table(loop.nmos.finger_width_um), loop, rs)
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
        cs += mim_capacitance(sizing.cs, corner, folder / "cs", f0)
    if sizing.cd is not None:
        cd += mim_capacitance(sizing.cd, corner, folder / "cd", f0)
    load = read_load(load_path)
    small = predict.SmallSignal(
        gm=device("GM"), gmb=device("GMB"), gds=device("GDS"), cgs=device("CGS"), cgd=device("CGD"),
        csb=device("CJS"), cdb=device("CJD"), r1=r1, r2=r2, cs=cs, cd=cd,
        cin=mim_capacitance(sizing.cin, corner, folder / "cin", f0),
        cout=mim_capacitance(sizing.cout, corner, folder / "cout", f0),
        r_gate=feed, load_r=load["shunt_r_ohm"], load_c=load["shunt_c_ff"] * 1e-15,
        temp_k=corner.temp + lut.KELVIN, gamma=table.at("GAMMA", length, vgs, vds, vsb),
        load_bias_r=load["gate_resistor_ohm"])
    return Prediction(ids=ids, loop_current=current, v1=v1, v2=v2, vin=v1 + vgs, gm=small.gm, gmb=small.gmb,
                      small=small, gains=predict.gains(small, f0), noise=predict.integrated_noise(small))


def read_load(path):
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"{path}: load description is missing")
    try:
        data = yaml.safe_load(path.read_text())
        equivalent = data["equivalent"]
        load = {key: float(equivalent[key]) for key in ("frequency_hz", "shunt_r_ohm", "shunt_c_ff")}
        load["gate_resistor_ohm"] = float(data["gate_resistor_ohm"])
    except (yaml.YAMLError, KeyError, TypeError, ValueError) as error:
        raise SizeError(f"{path}: not a load description with an equivalent shunt R and C ({error})") from error
    if load["shunt_r_ohm"] <= 0 or load["shunt_c_ff"] < 0 or load["gate_resistor_ohm"] < load["shunt_r_ohm"]:
        raise SizeError(f"{path}: the load's shunt R must be positive, its C not negative and its "
                        f"gate resistor no smaller than the shunt R")
    return load


# the size command

def judged_spec(spec, vdd, f0, idd_max, load_path):
    """The limits file with the command's flags applied, with a load whose equivalent is at f0."""
    try:
        judged = limits.judge(spec, f0=f0, vdd=vdd, idd_max_ma=idd_max * 1e3, load=load_path)
        limits.check_load(judged)
    except limits.SpecError as error:
        raise SizeError(str(error)) from error
    return judged


def size_cscd(vdd, f0, idd_max, load_path, tables="build/lut", output="build/cscd", vov=CHECKED_VOV,
              length=0.13, finger_width=6.0, budget=True, command="diabalun-sizer size cscd", log=print,
              search=None, spec=LIMITS):
    judged = judged_spec(spec, vdd, f0, idd_max, load_path)
    corner = judged.corner("tt")
    read_load(load_path)
    output = Path(output)
    # keep the runs beside the output, so that a failed size leaves nothing in it
    work = output.parent / f"{output.name}_runs"
    if work.exists():
        shutil.rmtree(work)
    library = lut.Library(tables, kit.NMOS, kit.MOS_SECTION[corner.process])
    try:
        table = library.table(finger_width)
    except lut.LutError as error:
        raise SizeError(f"{error}; build the tables with 'make lut' or 'make lut-short'") from error
    start = start_sizing()

    # hand stage
    ids = (idd_max - CURRENT_MARGIN) / supply_share(start)
    if ids <= 0:
        raise SizeError(f"--idd-max {idd_max * 1e3:g} mA leaves no current for M1 after the "
                        f"{CURRENT_MARGIN * 1e3:g} mA margin and the bias network")
    v1 = centred_v1(vdd, vov)
    try:
        vt = threshold(table, length, vov, vdd - 2 * v1, v1)
    except lut.LutError as error:
        raise SizeError(f"VDD = {vdd:g} V puts the hand operating point outside the tables: {error}") from error
    hand_design = hand(vdd, vov, vt, ids)
    log(f"size: hand stage: V1 {hand_design.v1:.3f} V, V2 {hand_design.v2:.3f} V, VIN {hand_design.vin:.3f} V, "
        f"Vt {vt:.3f} V, gm/ID {hand_design.gmid:.2f} /V, R1 = R2 = {hand_design.r1:.1f} Ohm at "
        f"{ids * 1e3:.3f} mA")

    # table stage
    try:
        design = table_stage(hand_design, library, corner, f0, vdd, length, finger_width, start, work, log,
                             load_path)
    except lut.LutError as error:
        raise SizeError(f"the table stage left the tables: {error}") from error

    # optimiser stage
    chosen, stage, outcome = design.sizing, TABLE_STAGE, None
    if search is not None and search.candidates:
        widths = tuple(width for width in library.widths() if LEAST_FINGER_UM <= width <= optimize.WIDEST_FINGER_UM)
        if not widths:
            raise SizeError(f"no table of a finger width from {LEAST_FINGER_UM:g} to {optimize.WIDEST_FINGER_UM:g} um "
                            f"in {tables}")
        space = optimize.Space(finger_widths=widths)
        bias = loop_bias(library, corner, design.sizing, work / "loop_resistor")
        try:
            outcome = optimize.optimise(design.sizing, space, search.candidates, search.seed, work / "optimiser",
                                        bias, design.ids * 1e3, workers=search.workers, finals=search.finals,
                                        p1db=search.p1db, samples=search.samples, reference=search.reference,
                                        sampler=search.sampler, record=search.spread, local=search.local,
                                        batch=search.batch, spec=judged,
                                        log=lambda text: log(f"size: {text}"))
        except optimize.OptimiseError as error:
            raise SizeError(f"optimiser stage: {error}") from error
        chosen = outcome.chosen
        stage = (f"Optimiser stage of the sizer: {outcome.chosen_name} of {outcome.budget}, "
                 f"{outcome.sampler} sampler, seed {outcome.seed}.")
    text = sizing_text(chosen, command, stage, judged)
    check_file = work / "sizing.yaml"
    check_file.parent.mkdir(parents=True, exist_ok=True)
    check_file.write_text(text)
    try:
        sizing = cscd.load(check_file)
    except cscd.SizingError as error:
        raise SizeError(f"the table stage wrote a sizing that does not load: {error}") from error

    # predictions on what is written
    log("size: predictions from the tables and the kit's passives at tt")
    prediction = predict_sizing(sizing, library, corner, f0, work / "predict", load_path)
    sizing.source = str(output / "sizing.yaml")
    netlist = cscd.netlist(sizing, command=command)
    hand_device = {"vov_v": vov, "gmid_per_v": hand_design.gmid, "vgs_v": vt + vov,
                   "vds_v": hand_design.v2 - hand_design.v1, "vsb_v": hand_design.v1,
                   "length_um": length, "finger_width_um": finger_width}
    budget_figures = None
    if budget:
        log("size: noise budget at ss_hot by contributor")
        budget_figures = bias_study.budget(check_file, "ss_hot", work / "budget", corner=judged.corner("ss_hot"),
                                           f0=judged.f0, load=load_path)
    files = {
        "sizing.yaml": text,
        "cscd.spice": netlist,
        "predictions.yaml": predictions_text(sizing, prediction, hand_device, corner, f0),
        "report.md": report_text(hand_design, design, prediction, hand_device, budget_figures, corner, f0, command,
                                 outcome, judged),
    }
    if outcome is not None:
        files["candidates.csv"] = optimize.candidates_csv(outcome.results)
        files["shifts.yaml"] = optimize.record_text(outcome.reference, outcome.finals, command, outcome.reference_path,
                                                    judged.digest())
        plot = work / PROGRESS_PLOT
        optimize.plot_progress(outcome.results, plot)
        files[PROGRESS_PLOT] = plot.read_bytes()
    written = write_outputs(output, files)
    for path in written:
        log(f"size: wrote {path}")
    log(f"size: {len(list(work.rglob('run.sp')))} ngspice runs in {work}")
    return Sized(paths=written, outcome=outcome, judged=judged)


@dataclass
class Sized:
    paths: list
    outcome: object
    judged: object


def _degrees(value):
    return math.degrees(math.atan2(value.imag, value.real))


def _db(value):
    return 20 * math.log10(abs(value))


def predictions_text(sizing, prediction, hand_device, corner, f0):
    a1, a2 = prediction.gains
    noise1, noise2 = prediction.noise["per_node"]
    data = {
        "source": sizing.source,
        "corner": corner.name,
        "vdd_v": corner.vdd,
        "f0_hz": f0,
        "m1": {"fingers": sizing.fingers, "finger_width_um": sizing.finger_width_um, "length_um": sizing.length_um},
        "figures": {
            "gm_s": prediction.gm, "v_source_v": prediction.v1, "v_drain_v": prediction.v2,
            "v_gate_v": prediction.vin,
            "gain_rfout1_db": _db(a1), "phase_rfout1_deg": _degrees(a1),
            "gain_rfout2_db": _db(a2), "phase_rfout2_deg": _degrees(a2),
            "onoise_rfout1_v": noise1, "onoise_rfout2_v": noise2,
        },
        "hand": hand_device,
    }
    return ("# Predictions of the sizer at tt, generated by diabalun-sizer size cscd\n"
            + yaml.safe_dump(_plain(data), sort_keys=False))


def _plain(value):
    if isinstance(value, dict):
        return {key: _plain(item) for key, item in value.items()}
    if isinstance(value, (int, str)):
        return value
    return float(f"{float(value):.6g}")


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
        f"| gain RFOUT1 (dB), phase (deg) | {_db(a1):.2f}, {_degrees(a1):.1f} |",
        f"| gain RFOUT2 (dB), phase (deg) | {_db(a2):.2f}, {_degrees(a2):.1f} |",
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
        lines += optimize.report_lines(outcome, plot=PROGRESS_PLOT)
    return "\n".join(lines)


def predict_only(sizing_path, load_path, tables="build/lut", output="build/predict", vov=CHECKED_VOV,
                 command="diabalun-sizer predict", log=print):
    """Predictions and netlist of an existing sizing, for the check."""
    corner = tt_corner()
    f0 = read_load(load_path)["frequency_hz"]
    sizing = cscd.load(sizing_path)
    output = Path(output)
    library = lut.Library(tables, kit.NMOS, kit.MOS_SECTION[corner.process])
    table = library.table(sizing.finger_width_um)
    log(f"predict: {sizing_path} at tt from the tables in {tables}")
    work = output.parent / f"{output.name}_runs"
    if work.exists():
        shutil.rmtree(work)
    prediction = predict_sizing(sizing, library, corner, f0, work, load_path)

    # the hand device of the check sits at this sizing's own source and drain voltages
    vds, vsb = prediction.v2 - prediction.v1, prediction.v1
    vt = threshold(table, sizing.length_um, vov, vds, vsb)
    hand_device = {"vov_v": vov, "gmid_per_v": hand(corner.vdd, vov, vt, prediction.ids, v1=vsb).gmid,
                   "vgs_v": vt + vov, "vds_v": vds, "vsb_v": vsb,
                   "length_um": sizing.length_um, "finger_width_um": sizing.finger_width_um}
    files = {"cscd.spice": cscd.netlist(sizing, command=command),
             "predictions.yaml": predictions_text(sizing, prediction, hand_device, corner, f0)}
    written = write_outputs(output, files)
    for path in written:
        log(f"predict: wrote {path}")
    return written
