"""Small-signal model of the balun."""

import math
from dataclasses import dataclass, fields

import numpy as np

from .. import values

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHM = 50.0

# node order of the admittance matrix
GATE, SOURCE, DRAIN, RFOUT1, RFOUT2 = range(5)
OUTPUTS = (RFOUT1, RFOUT2)

POSITIVE = ("r1", "r2", "r_gate", "load_r", "load_bias_r", "cin", "cout", "temp_k")


PredictionError = values.PredictionError


@dataclass
class SmallSignal:
    """Whole M1 and its surroundings at one operating point, in SI units."""

    gm: float
    gmb: float
    gds: float
    cgs: float
    cgd: float
    csb: float
    cdb: float
    r1: float
    r2: float
    cs: float
    cd: float
    cin: float
    cout: float
    r_gate: float
    load_r: float
    load_c: float
    temp_k: float
    gamma: float
    # Only the load's gate-bias resistor is counted as noisy. The rest of load_r
    # comes from the mixer transistor's input and is taken as noiseless.
    load_bias_r: float = 5000.0

    def __post_init__(self):
        values.check(((field.name, getattr(self, field.name)) for field in fields(self)), POSITIVE)
        if self.load_bias_r < self.load_r:
            raise PredictionError(f"load_bias_r ({self.load_bias_r:g} Ohm) is part of the load's shunt, so it "
                                  f"cannot be below load_r ({self.load_r:g} Ohm)")


def _check_frequency(frequency):
    if isinstance(frequency, bool) or not isinstance(frequency, (int, float, np.floating, np.integer)):
        raise PredictionError(f"frequency must be a number, not {frequency!r}")
    if not (math.isfinite(frequency) and frequency > 0):
        raise PredictionError(f"frequency must be positive and finite, not {frequency!r}")


def _series(first, second):
    return first * second / (first + second)


def admittance(ss, frequency, source_r=0.0):
    """Nodal matrix with RFIN at AC ground behind source_r, so CIN and source_r load the gate."""
    _check_frequency(frequency)
    s = 2j * math.pi * frequency
    matrix = np.zeros((5, 5), dtype=complex)

    def stamp(a, b, value):
        matrix[a, a] += value
        if b is not None:
            matrix[b, b] += value
            matrix[a, b] -= value
            matrix[b, a] -= value

    # stamp the passive branches
    stamp(GATE, None, 1 / (source_r + 1 / (s * ss.cin)) + 1 / ss.r_gate)
    stamp(GATE, SOURCE, s * ss.cgs)
    stamp(GATE, DRAIN, s * ss.cgd)
    stamp(SOURCE, None, 1 / ss.r1 + s * (ss.cs + ss.csb))
    stamp(DRAIN, None, 1 / ss.r2 + s * (ss.cd + ss.cdb))
    stamp(SOURCE, DRAIN, ss.gds)
    stamp(SOURCE, RFOUT1, s * ss.cout)
    stamp(DRAIN, RFOUT2, s * ss.cout)
    for node in OUTPUTS:
        stamp(node, None, 1 / ss.load_r + s * ss.load_c)

    # add the drain current gm vgs + gmb vbs, bulk on AC ground
    matrix[DRAIN, GATE] += ss.gm
    matrix[DRAIN, SOURCE] -= ss.gm + ss.gmb
    matrix[SOURCE, GATE] -= ss.gm
    matrix[SOURCE, SOURCE] += ss.gm + ss.gmb
    return matrix


def gains(ss, frequency):
    """Complex a1 = v(rfout1)/v(rfin) and a2 = v(rfout2)/v(rfin)."""
    drive = np.zeros(5, dtype=complex)
    drive[GATE] = 2j * math.pi * frequency * ss.cin
    voltages = np.linalg.solve(admittance(ss, frequency), drive)
    return complex(voltages[RFOUT1]), complex(voltages[RFOUT2])


def paper_gains(ss):
    """Low-frequency A1 and A2 of Table 2 in "Design of Common-Source/Drain Active Balun Using 90nm CMOS Technology"."""
    degeneration = 1 + (ss.gm + ss.gmb) * ss.r1
    return ss.gm * ss.r1 / degeneration, -ss.gm * ss.r2 / degeneration


def node_capacitances(ss):
    """Total capacitance at the source and at the drain, the load included through COUT."""
    load = _series(ss.cout, ss.load_c)
    c1 = ss.cgs + ss.csb + ss.cs + load
    c2 = ss.cgd + ss.cdb + ss.cd + load
    if c1 <= 0 or c2 <= 0:
        raise PredictionError("the source and the drain need some capacitance for a kT/C figure")
    return c1, c2


def integrated_noise(ss):
    """Output noise in V rms over all frequencies, by the paper's Table 2 bracket and by node.

    The 50 Ohm source has no term, because the noise bench makes it noiseless.
    """
    kt = BOLTZMANN * ss.temp_k
    c1, c2 = node_capacitances(ss)
    gm, gmt = ss.gm, ss.gm + ss.gmb
    degeneration = 1 + gmt * ss.r1

    # C is the node total: Cgs or Cgd, the junction, CS or CD with the MOS capacitors, and the load C behind COUT
    paper = (kt / c1 * (1 + ss.gamma * gmt * ss.r1), kt / c2 * (1 + ss.gamma * gmt * ss.r2))

    # The load's bias resistor sees load_r across COUT plus the load C, because the
    # balun nodes are near AC ground at the frequencies where it is loud.
    load = kt / (ss.cout + ss.load_c) * ss.load_r / ss.load_bias_r
    source = kt / c1 * (1 + ss.gamma * gm * ss.r1) / degeneration
    drain = kt / c2 * (1 + (ss.gamma * gm * ss.r2 + gmt ** 2 * ss.r1 * ss.r2) / degeneration ** 2)
    return {"paper": tuple(math.sqrt(value) for value in paper),
            "per_node": (math.sqrt(source + load), math.sqrt(drain + load))}


def _injections(ss):
    """Noise current PSD and injection vector of every contributor, in A^2/Hz."""
    four_kt = 4 * BOLTZMANN * ss.temp_k

    def vector(*pairs):
        column = np.zeros(5)
        for node, sign in pairs:
            column[node] = sign
        return column

    return {
        "M1 channel": [(four_kt * ss.gamma * ss.gm, vector((SOURCE, 1), (DRAIN, -1)))],
        "R1": [(four_kt / ss.r1, vector((SOURCE, 1)))],
        "R2": [(four_kt / ss.r2, vector((DRAIN, 1)))],
        "RBIAS": [(four_kt / ss.r_gate, vector((GATE, 1)))],
        "load bias resistors": [(four_kt / ss.load_bias_r, vector((node, 1))) for node in OUTPUTS],
    }


def noise_budget(ss, frequency, source_r=SOURCE_OHM):
    """Spot output noise by contributor at each output (V^2/Hz), with the noise figure against source_r at 290 K."""
    if not (math.isfinite(source_r) and source_r > 0):
        raise PredictionError(f"source_r must be positive and finite, not {source_r!r}")
    impedance = np.linalg.inv(admittance(ss, frequency, source_r))

    def outputs(power, column):
        response = impedance @ column
        return np.array([power * abs(response[node]) ** 2 for node in OUTPUTS])

    # sum each contributor over its own sources
    parts = {}
    for name, sources in _injections(ss).items():
        parts[name] = sum(outputs(power, column) for power, column in sources)
    total = sum(parts.values())

    # drive the source resistor's noise through CIN as a Norton current
    branch = 1 / (source_r + 1 / (2j * math.pi * frequency * ss.cin))
    column = np.zeros(5)
    column[GATE] = 1
    source = outputs(4 * BOLTZMANN * T0 * source_r * abs(branch) ** 2, column)

    return {
        "frequency": frequency,
        "parts": {name: tuple(float(value) for value in spectrum) for name, spectrum in parts.items()},
        "total": tuple(float(value) for value in total),
        "source": tuple(float(value) for value in source),
        "nf_db": tuple(float(10 * math.log10(1 + noise / signal)) for noise, signal in zip(total, source)),
    }


def budget_table(budget):
    """Markdown table of a noise budget with each contributor's share of the total."""
    first, second = budget["total"]
    lines = ["| Contributor | RFOUT1 (V^2/Hz) | share | RFOUT2 (V^2/Hz) | share |",
             "|---|---|---|---|---|"]
    for name, (one, two) in budget["parts"].items():
        lines.append(f"| {name} | {one:.3e} | {100 * one / first:.1f} % | {two:.3e} | {100 * two / second:.1f} % |")
    lines.append(f"| total | {first:.3e} | 100 % | {second:.3e} | 100 % |")
    nf1, nf2 = budget["nf_db"]
    lines.append(f"| noise figure | {nf1:.2f} dB | | {nf2:.2f} dB | |")
    return "\n".join(lines)
