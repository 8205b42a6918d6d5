"""CS/CD balun: sizing and schematic netlist."""

import hashlib
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import kit

PORTS = ("RFIN", "RFOUT1", "RFOUT2", "VDD", "VSS")
SCHEMES = ("resistor_feed", "loop", "servo")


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


@dataclass
class Amplifier:
    tail: Device
    pair: Device
    mirror: Device
    output: Device
    output_load_fingers: int
    compensation: Rect
    zero: Rect
    zero_segments: int
    sense: Rect


@dataclass
class Sizing:
    finger_width_um: float
    length_um: float
    fingers: int
    unit: Rect
    r1_segments: int
    r2_segments: int
    cs: Rect | None
    cd: Rect | None
    source_cap_fingers: int
    drain_cap_fingers: int
    cin: Rect
    cout: Rect
    decoupling: Rect
    decoupling_units: int
    damping: Rect
    scheme: str
    replica_fingers: int
    gate: Rect
    feed: Rect | None
    loop: Loop | None
    amplifier: Amplifier | None = None
    reference_segments: int = 0
    source: str = ""
    digest: str = ""

    @property
    def ratio(self):
        """M1's current over the reference current."""
        if self.scheme == "servo":
            return self.reference_segments * self.r1_segments
        return self.fingers // self.replica_fingers

    @property
    def rb_series(self):
        """Unit segments in series in RB, which is N R1 for the current ratio N."""
        if self.scheme == "servo":
            return self.reference_segments
        return self.ratio // self.r1_segments


def _rect(data, key, allow_none=False):
    entry = data.get(key)
    if entry is None:
        if allow_none:
            return None
        raise SizingError(f"missing {key}")
    try:
        rect = Rect(float(entry["width_um"]), float(entry["length_um"]))
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{key}: needs width_um and length_um") from error
    if rect.width_um <= 0 or rect.length_um <= 0:
        raise SizingError(f"{key}: sizes must be positive")
    return rect


def _count(value, name, least=1):
    if not isinstance(value, int) or isinstance(value, bool) or value < least:
        raise SizingError(f"{name} must be a whole number of at least {least}, not {value!r}")
    return value


def _device(data, key):
    entry = data.get(key)
    if not isinstance(entry, dict):
        raise SizingError(f"missing {key}")
    try:
        device = Device(float(entry["finger_width_um"]), float(entry["length_um"]),
                        _count(entry["fingers"], f"{key}.fingers"))
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{key}: needs finger_width_um, length_um and fingers") from error
    if device.finger_width_um < 0.15 or device.length_um < 0.13:
        raise SizingError(f"{key}: below the kit's 0.15 um width or 0.13 um length")
    return device


def _loop(bias):
    data = bias.get("loop")
    if not isinstance(data, dict):
        raise SizingError("bias.loop is missing")
    startup = None
    if data.get("startup") is not None:
        entry = data["startup"]
        startup = Startup(pullup=_rect(entry, "pullup"),
                          sense_fingers=_count(entry.get("sense_fingers"), "loop.startup.sense_fingers"),
                          switch=_rect(entry, "switch"))
    cascode, branch = None, 0
    if data.get("cascode") is not None:
        cascode = _device(data, "cascode")
        branch = _count(data["cascode"].get("branch_fingers"), "loop.cascode.branch_fingers")
    return Loop(nmos=_device(data, "nmos"), ratio=_count(data.get("ratio"), "loop.ratio", least=2),
                pmos=_device(data, "pmos"), output_fingers=_count(data.get("output_fingers"), "loop.output_fingers"),
                resistor=_rect(data, "resistor"), startup=startup, cascode=cascode, cascode_branch_fingers=branch)


def _amplifier(bias):
    data = bias.get("amplifier")
    if not isinstance(data, dict):
        raise SizingError("bias.amplifier is missing")
    zero = data.get("zero")
    if not isinstance(zero, dict):
        raise SizingError("missing zero")
    return Amplifier(tail=_device(data, "tail"), pair=_device(data, "pair"), mirror=_device(data, "mirror"),
                     output=_device(data, "output"),
                     output_load_fingers=_count(data.get("output_load_fingers"), "amplifier.output_load_fingers"),
                     compensation=_rect(data, "compensation"), zero=_rect(data, "zero"),
                     zero_segments=_count(zero.get("segments"), "amplifier.zero.segments"),
                     sense=_rect(data, "sense"))


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: sizing file is missing")
    raw = path.read_bytes()
    try:
        data = yaml.safe_load(raw)
    except yaml.YAMLError as error:
        raise SizingError(f"{path}: not YAML: {error}") from error
    if not isinstance(data, dict) or data.get("cell") != "cscd":
        raise SizingError(f"{path}: not a cscd sizing")
    try:
        m1 = data["m1"]
        bias = data["bias"]
        scheme = bias.get("scheme", "resistor_feed")
        if scheme not in SCHEMES:
            raise SizingError(f"{path}: unknown bias scheme {scheme!r}; known: {', '.join(SCHEMES)}")
        servo = scheme == "servo"
        if servo and (bias["loop"].get("cascode") is None or bias["loop"].get("startup") is None):
            raise SizingError(f"{path}: the servo scheme needs the loop's cascode and start-up")
        sizing = Sizing(
            finger_width_um=float(m1["finger_width_um"]),
            length_um=float(m1["length_um"]),
            fingers=_count(m1["fingers"], "m1.fingers"),
            unit=_rect(data, "resistor_unit"),
            r1_segments=_count(data["r1_segments"], "r1_segments"),
            r2_segments=_count(data["r2_segments"], "r2_segments"),
            cs=_rect(data, "cs", allow_none=True),
            cd=_rect(data, "cd", allow_none=True),
            source_cap_fingers=_count(data.get("source_cap_fingers", 0), "source_cap_fingers", least=0),
            drain_cap_fingers=_count(data.get("drain_cap_fingers", 0), "drain_cap_fingers", least=0),
            cin=_rect(data, "cin"),
            cout=_rect(data, "cout"),
            decoupling=_rect(data, "decoupling"),
            decoupling_units=_count(data["decoupling"].get("units"), "decoupling.units"),
            damping=_rect(data["decoupling"], "damping"),
            scheme=scheme,
            replica_fingers=0 if servo else _count(bias["replica_fingers"], "bias.replica_fingers"),
            gate=_rect(bias, "gate"),
            feed=_rect(bias, "feed") if scheme == "resistor_feed" else None,
            loop=_loop(bias) if scheme in ("loop", "servo") else None,
            amplifier=_amplifier(bias) if servo else None,
            reference_segments=_count(bias.get("reference_segments"), "bias.reference_segments") if servo else 0,
        )
    except (KeyError, TypeError) as error:
        raise SizingError(f"{path}: missing or malformed entry {error}") from error
    check(sizing)
    sizing.source = str(path)
    sizing.digest = hashlib.sha256(raw).hexdigest()
    return sizing


def check(sizing):
    if sizing.finger_width_um < 0.15:
        raise SizingError("M1 finger narrower than the kit's 0.15 um")
    if sizing.length_um < 0.13:
        raise SizingError("M1 shorter than the kit's 0.13 um")
    if sizing.scheme != "servo":
        if sizing.fingers % sizing.replica_fingers:
            raise SizingError("M1 fingers must be a multiple of the replica's")
        if sizing.ratio % sizing.r1_segments:
            raise SizingError("the mirror ratio must be a multiple of the R1 segment count")
    if sizing.gate.length_um / sizing.gate.width_um < 7:
        raise SizingError("the gate feed resistor must be at least about 2 kOhm (7 squares)")


def _um(value):
    return f"{value:g}u"


def _mim(name, plus, minus, rect):
    return f"{name} {plus} {minus} {kit.MIM} w={_um(rect.width_um)} l={_um(rect.length_um)}"


def _rppd(name, a, b, rect):
    return f"{name} {a} {b} VSS {kit.RESISTOR} w={_um(rect.width_um)} l={_um(rect.length_um)} b=0"


def _fingers(name, count, drain, gate, source, bulk, model, device):
    size = f"w={_um(device.finger_width_um)} l={_um(device.length_um)} ng=1"
    return [f"{name}_{index} {drain} {gate} {source} {bulk} {model} {size}" for index in range(1, count + 1)]


def _resistor_feed(sizing):
    return [_rppd("XRFEED", "VDD", "bias", sizing.feed)]


def _loop_lines(loop, output="bias"):
    lines = ["* self-biased loop: the current sets the PTAT drop across RS"]
    top, drain = "nx", "ny"
    if loop.cascode is not None:
        # The cascodes hold MN2's drain still, whose weak-inversion current otherwise follows VDD.
        top, drain = "nc", "nm"
        lines += _fingers("XMNC1", loop.cascode.fingers, "nc", "nc", "nx", "VSS", kit.NMOS, loop.cascode)
        lines += _fingers("XMNC2", loop.cascode_branch_fingers, "ny", "nc", "nm", "VSS", kit.NMOS, loop.cascode)
    lines += _fingers("XMN1", loop.nmos.fingers, "nx", "nx", "VSS", "VSS", kit.NMOS, loop.nmos)
    lines += _fingers("XMN2", loop.nmos.fingers * loop.ratio, drain, "nx", "ns", "VSS", kit.NMOS, loop.nmos)
    lines.append(_rppd("XRS", "ns", "VSS", loop.resistor))
    lines += _fingers("XMP1", loop.pmos.fingers, top, "ny", "VDD", "VDD", kit.PMOS, loop.pmos)
    lines += _fingers("XMP2", loop.pmos.fingers, "ny", "ny", "VDD", "VDD", kit.PMOS, loop.pmos)
    lines += _fingers("XMP3", loop.output_fingers, output, "ny", "VDD", "VDD", kit.PMOS, loop.pmos)
    startup = loop.startup
    if startup is not None:
        # The switch pulls the PMOS gates down while the loop is off. Once the
        # loop runs, the sense device holds its gate near VSS.
        lines.append("* start-up")
        pullup, switch = startup.pullup, startup.switch
        lines.append(f"XMSP nsu VSS VDD VDD {kit.PMOS} w={_um(pullup.width_um)} l={_um(pullup.length_um)} ng=1")
        lines += _fingers("XMSN", startup.sense_fingers, "nsu", "nx", "VSS", "VSS", kit.NMOS, loop.nmos)
        lines.append(f"XMST ny nsu {top} VSS {kit.NMOS} w={_um(switch.width_um)} l={_um(switch.length_um)} ng=1")
    return lines


def _servo_lines(sizing):
    """Two-stage amplifier that holds M1's source at the reference voltage."""
    amplifier, loop = sizing.amplifier, sizing.loop
    lines = ["* servo: M1's source held at the reference, IREF times RB, through the gate feed"]
    lines.append(_rppd("XRSENSE", "source", "sense", amplifier.sense))
    lines += _fingers("XMPT", amplifier.tail.fingers, "tail", "ny", "VDD", "VDD", kit.PMOS, amplifier.tail)
    lines += _fingers("XMPA", amplifier.pair.fingers, "mirror", "sense", "tail", "VDD", kit.PMOS, amplifier.pair)
    lines += _fingers("XMPB", amplifier.pair.fingers, "error", "reference", "tail", "VDD", kit.PMOS, amplifier.pair)
    lines += _fingers("XMNLA", amplifier.mirror.fingers, "mirror", "mirror", "VSS", "VSS", kit.NMOS, amplifier.mirror)
    lines += _fingers("XMNLB", amplifier.mirror.fingers, "error", "mirror", "VSS", "VSS", kit.NMOS, amplifier.mirror)
    lines += _fingers("XMZ", amplifier.output.fingers, "bias", "error", "VSS", "VSS", kit.NMOS, amplifier.output)
    lines += _fingers("XMPL", amplifier.output_load_fingers, "bias", "ny", "VDD", "VDD", kit.PMOS, loop.pmos)

    # Miller capacitor with its nulling resistor in series pieces
    lines.append(_mim("XCC", "bias", "comp", amplifier.compensation))
    nodes = ["comp"] + [f"comp{index}" for index in range(1, amplifier.zero_segments)] + ["error"]
    for index in range(amplifier.zero_segments):
        lines.append(_rppd(f"XRZ_{index + 1}", nodes[index], nodes[index + 1], amplifier.zero))
    return lines


def netlist(sizing, command=""):
    """Schematic subcircuit; every device written as its own instance, with no m=."""
    lines = [
        "* cscd: common-source/drain balun",
        f"* Generated by `{command}` from {sizing.source}; do not edit." if command
        else f"* Generated from {sizing.source}; do not edit.",
        f"* sizing sha256 {sizing.digest}",
        ".subckt cscd " + " ".join(PORTS),
    ]
    m1 = Device(sizing.finger_width_um, sizing.length_um, sizing.fingers)

    lines.append("* balun transistor, one instance per finger")
    lines += _fingers("XM1", sizing.fingers, "drain", "gate", "source", "VSS", kit.NMOS, m1)

    lines.append("* source and drain loads")
    for index in range(1, sizing.r1_segments + 1):
        lines.append(_rppd(f"XR1_{index}", "source", "VSS", sizing.unit))
    for index in range(1, sizing.r2_segments + 1):
        lines.append(_rppd(f"XR2_{index}", "VDD", "drain", sizing.unit))

    lines.append("* source and drain capacitors and coupling")
    if sizing.cs is not None:
        lines.append(_mim("XCS", "source", "VSS", sizing.cs))
    if sizing.cd is not None:
        lines.append(_mim("XCD", "drain", "VSS", sizing.cd))

    # MOS capacitors of M1's finger track its gate capacitance over process, which the MIM plates do not.
    lines += _fingers("XMCS", sizing.source_cap_fingers, "source", "VDD", "source", "VSS", kit.NMOS, m1)
    lines += _fingers("XMCD", sizing.drain_cap_fingers, "VSS", "drain", "VSS", "VSS", kit.NMOS, m1)
    lines.append(_mim("XCIN", "gate", "RFIN", sizing.cin))
    lines.append(_mim("XCOUT1", "RFOUT1", "source", sizing.cout))
    lines.append(_mim("XCOUT2", "RFOUT2", "drain", sizing.cout))

    # The series resistor damps the decoupling against the supply wiring, which
    # would otherwise resonate with it near 5.8 GHz for some tens of pH.
    lines.append("* damped supply decoupling")
    for index in range(1, sizing.decoupling_units + 1):
        lines.append(_mim(f"XCDEC_{index}", "VDD", "decap", sizing.decoupling))
    damping = sizing.damping
    lines.append(f"XRDAMP decap VSS VSS {kit.LOW_RESISTOR} w={_um(damping.width_um)} l={_um(damping.length_um)} b=0")

    series = sizing.rb_series
    if sizing.scheme == "servo":
        lines.append("* reference: the loop current into RB, N R1")
        lines += _loop_lines(sizing.loop, output="reference")
        lines += _servo_lines(sizing)
        top = "reference"
    else:
        lines.append("* replica bias")
        if sizing.scheme == "loop":
            lines += _loop_lines(sizing.loop)
        else:
            lines += _resistor_feed(sizing)
        lines += _fingers("XMB", sizing.replica_fingers, "bias", "bias", "replica", "VSS", kit.NMOS, m1)
        top = "replica"
    nodes = [top] + [f"rb{index}" for index in range(1, series)] + ["VSS"]
    for index in range(series):
        lines.append(_rppd(f"XRB_{index + 1}", nodes[index], nodes[index + 1], sizing.unit))
    lines.append(_rppd("XRBIAS", "bias", "gate", sizing.gate))
    lines.append(".ends cscd")
    return "\n".join(lines) + "\n"
