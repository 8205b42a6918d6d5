"""CS/CD balun sizing schema and schematic netlist."""

from dataclasses import dataclass

from .. import kit
from ..circuits import (Device, Loop, Rect, SizingError, Startup, count, device, fingers, load_loop, loop_lines, mim,
                        read_sizing, rect, rppd, stamp, um)

NAME = "cscd"
PORTS = ("RFIN", "RFOUT1", "RFOUT2", "VDD", "VSS")
SCHEMES = ("resistor_feed", "loop", "servo")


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


def _amplifier(bias):
    data = bias.get("amplifier")
    if not isinstance(data, dict):
        raise SizingError("bias.amplifier is missing")
    zero = data.get("zero")
    if not isinstance(zero, dict):
        raise SizingError("missing zero")
    return Amplifier(tail=device(data, "tail"), pair=device(data, "pair"), mirror=device(data, "mirror"),
                     output=device(data, "output"),
                     output_load_fingers=count(data.get("output_load_fingers"), "amplifier.output_load_fingers"),
                     compensation=rect(data, "compensation"), zero=rect(data, "zero"),
                     zero_segments=count(zero.get("segments"), "amplifier.zero.segments"),
                     sense=rect(data, "sense"))


def load(path):
    data, raw = read_sizing(path, "cscd")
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
            fingers=count(m1["fingers"], "m1.fingers"),
            unit=rect(data, "resistor_unit"),
            r1_segments=count(data["r1_segments"], "r1_segments"),
            r2_segments=count(data["r2_segments"], "r2_segments"),
            cs=rect(data, "cs", allow_none=True),
            cd=rect(data, "cd", allow_none=True),
            source_cap_fingers=count(data.get("source_cap_fingers", 0), "source_cap_fingers", least=0),
            drain_cap_fingers=count(data.get("drain_cap_fingers", 0), "drain_cap_fingers", least=0),
            cin=rect(data, "cin"),
            cout=rect(data, "cout"),
            decoupling=rect(data, "decoupling"),
            decoupling_units=count(data["decoupling"].get("units"), "decoupling.units"),
            damping=rect(data["decoupling"], "damping"),
            scheme=scheme,
            replica_fingers=0 if servo else count(bias["replica_fingers"], "bias.replica_fingers"),
            gate=rect(bias, "gate"),
            feed=rect(bias, "feed") if scheme == "resistor_feed" else None,
            loop=load_loop(bias) if scheme in ("loop", "servo") else None,
            amplifier=_amplifier(bias) if servo else None,
            reference_segments=count(bias.get("reference_segments"), "bias.reference_segments") if servo else 0,
        )
    except (KeyError, TypeError) as error:
        raise SizingError(f"{path}: missing or malformed entry {error}") from error
    check(sizing)
    return stamp(sizing, path, raw)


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


def _resistor_feed(sizing):
    return [rppd("XRFEED", "VDD", "bias", sizing.feed)]


def _servo_lines(sizing):
    """Two-stage amplifier that holds M1's source at the reference voltage."""
    amplifier, loop = sizing.amplifier, sizing.loop
    lines = ["* servo: M1's source held at the reference, IREF times RB, through the gate feed"]
    lines.append(rppd("XRSENSE", "source", "sense", amplifier.sense))
    lines += fingers("XMPT", amplifier.tail.fingers, "tail", "ny", "VDD", "VDD", kit.PMOS, amplifier.tail)
    lines += fingers("XMPA", amplifier.pair.fingers, "mirror", "sense", "tail", "VDD", kit.PMOS, amplifier.pair)
    lines += fingers("XMPB", amplifier.pair.fingers, "error", "reference", "tail", "VDD", kit.PMOS, amplifier.pair)
    lines += fingers("XMNLA", amplifier.mirror.fingers, "mirror", "mirror", "VSS", "VSS", kit.NMOS, amplifier.mirror)
    lines += fingers("XMNLB", amplifier.mirror.fingers, "error", "mirror", "VSS", "VSS", kit.NMOS, amplifier.mirror)
    lines += fingers("XMZ", amplifier.output.fingers, "bias", "error", "VSS", "VSS", kit.NMOS, amplifier.output)
    lines += fingers("XMPL", amplifier.output_load_fingers, "bias", "ny", "VDD", "VDD", kit.PMOS, loop.pmos)

    # Miller capacitor with its nulling resistor in series pieces
    lines.append(mim("XCC", "bias", "comp", amplifier.compensation))
    nodes = ["comp"] + [f"comp{index}" for index in range(1, amplifier.zero_segments)] + ["error"]
    for index in range(amplifier.zero_segments):
        lines.append(rppd(f"XRZ_{index + 1}", nodes[index], nodes[index + 1], amplifier.zero))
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
    lines += fingers("XM1", sizing.fingers, "drain", "gate", "source", "VSS", kit.NMOS, m1)

    lines.append("* source and drain loads")
    for index in range(1, sizing.r1_segments + 1):
        lines.append(rppd(f"XR1_{index}", "source", "VSS", sizing.unit))
    for index in range(1, sizing.r2_segments + 1):
        lines.append(rppd(f"XR2_{index}", "VDD", "drain", sizing.unit))

    lines.append("* source and drain capacitors and coupling")
    if sizing.cs is not None:
        lines.append(mim("XCS", "source", "VSS", sizing.cs))
    if sizing.cd is not None:
        lines.append(mim("XCD", "drain", "VSS", sizing.cd))

    # MOS capacitors of M1's finger track its gate capacitance over process, which the MIM plates do not.
    lines += fingers("XMCS", sizing.source_cap_fingers, "source", "VDD", "source", "VSS", kit.NMOS, m1)
    lines += fingers("XMCD", sizing.drain_cap_fingers, "VSS", "drain", "VSS", "VSS", kit.NMOS, m1)
    lines.append(mim("XCIN", "gate", "RFIN", sizing.cin))
    lines.append(mim("XCOUT1", "RFOUT1", "source", sizing.cout))
    lines.append(mim("XCOUT2", "RFOUT2", "drain", sizing.cout))

    # The series resistor damps the decoupling against the supply wiring, which
    # would otherwise resonate with it near 5.8 GHz for some tens of pH.
    lines.append("* damped supply decoupling")
    for index in range(1, sizing.decoupling_units + 1):
        lines.append(mim(f"XCDEC_{index}", "VDD", "decap", sizing.decoupling))
    damping = sizing.damping
    lines.append(f"XRDAMP decap VSS VSS {kit.LOW_RESISTOR} w={um(damping.width_um)} l={um(damping.length_um)} b=0")

    series = sizing.rb_series
    if sizing.scheme == "servo":
        lines.append("* reference: the loop current into RB, N R1")
        lines += loop_lines(sizing.loop, output="reference")
        lines += _servo_lines(sizing)
        top = "reference"
    else:
        lines.append("* replica bias")
        if sizing.scheme == "loop":
            lines += loop_lines(sizing.loop)
        else:
            lines += _resistor_feed(sizing)
        lines += fingers("XMB", sizing.replica_fingers, "bias", "bias", "replica", "VSS", kit.NMOS, m1)
        top = "replica"
    nodes = [top] + [f"rb{index}" for index in range(1, series)] + ["VSS"]
    for index in range(series):
        lines.append(rppd(f"XRB_{index + 1}", nodes[index], nodes[index + 1], sizing.unit))
    lines.append(rppd("XRBIAS", "bias", "gate", sizing.gate))
    lines.append(".ends cscd")
    return "\n".join(lines) + "\n"
