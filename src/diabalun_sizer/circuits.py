"""Shared circuit pieces"""

import hashlib
import math
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import kit, passives, size


class SizingError(ValueError):
    pass


@dataclass
class Rect:
    width_um: float
    length_um: float


@dataclass
class Device:
    finger_width_um: float
    length_um: float
    fingers: int


@dataclass
class Startup:
    pullup: Rect
    sense_fingers: int
    switch: Rect


@dataclass
class Loop:
    nmos: Device
    ratio: int
    pmos: Device
    output_fingers: int
    resistor: Rect
    startup: Startup | None
    cascode: Device | None = None
    cascode_branch_fingers: int = 0


# sizing entries

def read_sizing(path, cell):
    """The mapping of a sizing file and its bytes; the file must name the cell."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: sizing file is missing")
    raw = path.read_bytes()
    try:
        data = yaml.safe_load(raw)
    except yaml.YAMLError as error:
        raise SizingError(f"{path}: not YAML: {error}") from error
    if not isinstance(data, dict) or data.get("cell") != cell:
        raise SizingError(f"{path}: not a {cell} sizing")
    return data, raw


def stamp(sizing, path, raw):
    """The sizing with the file it came from and that file's sha256."""
    sizing.source = str(path)
    sizing.digest = hashlib.sha256(raw).hexdigest()
    return sizing


def rect(data, key, allow_none=False):
    entry = data.get(key)
    if entry is None:
        if allow_none:
            return None
        raise SizingError(f"missing {key}")
    try:
        found = Rect(float(entry["width_um"]), float(entry["length_um"]))
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{key}: needs width_um and length_um") from error
    if found.width_um <= 0 or found.length_um <= 0:
        raise SizingError(f"{key}: sizes must be positive")
    return found


def count(value, name, least=1):
    if not isinstance(value, int) or isinstance(value, bool) or value < least:
        raise SizingError(f"{name} must be a whole number of at least {least}, not {value!r}")
    return value


def device(data, key):
    entry = data.get(key)
    if not isinstance(entry, dict):
        raise SizingError(f"missing {key}")
    try:
        found = Device(float(entry["finger_width_um"]), float(entry["length_um"]),
                       count(entry["fingers"], f"{key}.fingers"))
    except SizingError:
        raise
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{key}: needs finger_width_um, length_um and fingers") from error
    if found.finger_width_um < 0.15 or found.length_um < 0.13:
        raise SizingError(f"{key}: below the kit's 0.15 um width or 0.13 um length")
    return found


def load_loop(bias):
    data = bias.get("loop")
    if not isinstance(data, dict):
        raise SizingError("bias.loop is missing")
    startup = None
    if data.get("startup") is not None:
        entry = data["startup"]
        startup = Startup(pullup=rect(entry, "pullup"),
                          sense_fingers=count(entry.get("sense_fingers"), "loop.startup.sense_fingers"),
                          switch=rect(entry, "switch"))
    cascode, branch = None, 0
    if data.get("cascode") is not None:
        cascode = device(data, "cascode")
        branch = count(data["cascode"].get("branch_fingers"), "loop.cascode.branch_fingers")
    return Loop(nmos=device(data, "nmos"), ratio=count(data.get("ratio"), "loop.ratio", least=2),
                pmos=device(data, "pmos"), output_fingers=count(data.get("output_fingers"), "loop.output_fingers"),
                resistor=rect(data, "resistor"), startup=startup, cascode=cascode, cascode_branch_fingers=branch)


# netlist lines

def um(value):
    return f"{value:g}u"


def mim(name, plus, minus, plate):
    return f"{name} {plus} {minus} {kit.MIM} w={um(plate.width_um)} l={um(plate.length_um)}"


def rppd(name, a, b, plate):
    return f"{name} {a} {b} VSS {kit.RESISTOR} w={um(plate.width_um)} l={um(plate.length_um)} b=0"


def fingers(name, number, drain, gate, source, bulk, model, size):
    text = f"w={um(size.finger_width_um)} l={um(size.length_um)} ng=1"
    return [f"{name}_{index} {drain} {gate} {source} {bulk} {model} {text}" for index in range(1, number + 1)]


def loop_lines(loop, output="bias"):
    """The self-biased PTAT loop, with MP3 driving its current into the output node."""
    lines = ["* self-biased loop: the current sets the PTAT drop across RS"]
    top, drain = "nx", "ny"
    if loop.cascode is not None:
        # The cascodes hold MN2's drain still, whose weak-inversion current otherwise follows VDD.
        top, drain = "nc", "nm"
        lines += fingers("XMNC1", loop.cascode.fingers, "nc", "nc", "nx", "VSS", kit.NMOS, loop.cascode)
        lines += fingers("XMNC2", loop.cascode_branch_fingers, "ny", "nc", "nm", "VSS", kit.NMOS, loop.cascode)
    lines += fingers("XMN1", loop.nmos.fingers, "nx", "nx", "VSS", "VSS", kit.NMOS, loop.nmos)
    lines += fingers("XMN2", loop.nmos.fingers * loop.ratio, drain, "nx", "ns", "VSS", kit.NMOS, loop.nmos)
    lines.append(rppd("XRS", "ns", "VSS", loop.resistor))
    lines += fingers("XMP1", loop.pmos.fingers, top, "ny", "VDD", "VDD", kit.PMOS, loop.pmos)
    lines += fingers("XMP2", loop.pmos.fingers, "ny", "ny", "VDD", "VDD", kit.PMOS, loop.pmos)
    lines += fingers("XMP3", loop.output_fingers, output, "ny", "VDD", "VDD", kit.PMOS, loop.pmos)
    startup = loop.startup
    if startup is not None:
        # The switch pulls the PMOS gates down while the loop is off. Once the
        # loop runs, the sense device holds its gate near VSS.
        lines.append("* start-up")
        pullup, switch = startup.pullup, startup.switch
        lines.append(f"XMSP nsu VSS VDD VDD {kit.PMOS} w={um(pullup.width_um)} l={um(pullup.length_um)} ng=1")
        lines += fingers("XMSN", startup.sense_fingers, "nsu", "nx", "VSS", "VSS", kit.NMOS, loop.nmos)
        lines.append(f"XMST ny nsu {top} VSS {kit.NMOS} w={um(switch.width_um)} l={um(switch.length_um)} ng=1")
    return lines


# loop operating point from the tables

class LoopError(size.SizeError):
    pass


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
    number = loop.nmos.fingers

    def mismatch(current):
        vgs1 = diode_vgs(table, loop, current)
        vsb = current * rs
        vgs2 = table.vgs_for_current(current / (number * loop.ratio), length, mirror_vds(loop, vgs1, vsb, vds), vsb)
        return vgs1 - vgs2 - current * rs

    low, high = 1e-7, min(1e-3, 0.4 / rs)
    if mismatch(low) < 0 or mismatch(high) > 0:
        raise LoopError(f"the loop has no operating point with RS = {rs:.0f} Ohm inside the tables")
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
    number = loop.nmos.fingers
    vgs1 = diode_vgs(table, loop, current)
    rs = 0.0
    for _ in range(20):
        source = current * rs
        vgs2 = table.vgs_for_current(current / (number * loop.ratio), length, mirror_vds(loop, vgs1, source, vds),
                                     source)
        rs = (vgs1 - vgs2) / current
    if rs <= 0:
        raise LoopError("the loop NMOS pair gives no PTAT drop at this current")
    return rs


def loop_bias(library, corner, loop, folder):
    """Loop resistor length for a loop current, from the tables and the kit's rppd line."""
    table = library.table(loop.nmos.finger_width_um)
    offset, slope = passives.resistor_line(kit.RESISTOR, corner, loop.resistor.width_um, folder)

    def length_for(current):
        return (loop_resistance(table, loop, current) - offset) / slope

    return length_for
