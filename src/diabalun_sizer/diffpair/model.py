"""Small-signal model of the differential balun."""

import math
from dataclasses import field, make_dataclass

import numpy as np

from .. import values

BOLTZMANN = 1.380649e-23
SOURCE_OHM = 50.0

# nodes of the admittance matrix
RFIN, GATE, GATE2, SOURCE, DRAIN, DRAIN2, RFOUT1, RFOUT2 = range(8)
NODES = 8

# the bench's noise integral, 20 points a decade
NOISE_BAND_HZ = (1e6, 1e12)
POINTS_PER_DECADE = 20

POSITIVE = ("r1", "r2", "r_gate", "load_r", "load_bias_r", "cin", "cground", "cout", "temp_k")

PredictionError = values.PredictionError

# one pair device, all its fingers, at its own operating point
DEVICE = ("gm", "gmb", "gds", "cgs", "cgd", "csb", "cdb")
Transistor = make_dataclass("Transistor", [(name, float) for name in DEVICE])

# M1, M2, the tail and the passives in SI units; r1 and c1 load M2's drain (RFOUT1), r2 and c2 M1's drain
# (RFOUT2). Only the load's gate-bias resistor is noisy, and the rest of load_r is the mixer device's input.
SURROUNDINGS = ("tail_gm", "tail_gds", "tail_c", "r1", "r2", "c1", "c2", "cf", "cin", "cground", "cout", "r_gate",
                "load_r", "load_c", "temp_k", "gamma", "tail_gamma")


def _checked(self):
    named = [(f"{device}.{name}", getattr(getattr(self, device), name)) for device in ("m1", "m2") for name in DEVICE]
    values.check(named + [(name, getattr(self, name)) for name in (*SURROUNDINGS, "load_bias_r")], POSITIVE)
    if self.load_bias_r < self.load_r:
        raise PredictionError(f"load_bias_r ({self.load_bias_r:g} Ohm) cannot be below load_r ({self.load_r:g} Ohm)")


SmallSignal = make_dataclass(
    "SmallSignal", [("m1", Transistor), ("m2", Transistor), *((name, float) for name in SURROUNDINGS),
                    ("load_bias_r", float, field(default=5000.0))],
    namespace={"__post_init__": _checked})


def _branch(matrix, first, second, value):
    """A two-terminal admittance; None is AC ground."""
    for node, other in ((first, second), (second, first)):
        if node is None:
            continue
        matrix[node, node] += value
        if other is not None:
            matrix[node, other] -= value


def _device(matrix, device, drain, gate, s):
    """One pair device with its bulk on AC ground; the channel current flows from drain to source."""
    for row, sign in ((drain, 1), (s, -1)):
        matrix[row, gate] += sign * device.gm
        matrix[row, s] -= sign * (device.gm + device.gmb + device.gds)
        matrix[row, drain] += sign * device.gds


def admittance(ss, frequency):
    """Nodal matrix with RFIN behind the 50 Ohm source."""
    if not (isinstance(frequency, (int, float)) and math.isfinite(frequency) and frequency > 0):
        raise PredictionError(f"frequency must be positive and finite, not {frequency!r}")
    s = 2j * math.pi * frequency
    matrix = np.zeros((NODES, NODES), dtype=complex)
    _branch(matrix, RFIN, None, 1 / SOURCE_OHM)
    _branch(matrix, RFIN, GATE, s * ss.cin)
    _branch(matrix, GATE, None, 1 / ss.r_gate)
    _branch(matrix, GATE2, None, 1 / ss.r_gate + s * ss.cground)
    _branch(matrix, GATE, DRAIN, s * ss.cf)

    # pair and tail
    for device, drain, gate in ((ss.m1, DRAIN, GATE), (ss.m2, DRAIN2, GATE2)):
        _device(matrix, device, drain, gate, SOURCE)
        _branch(matrix, gate, SOURCE, s * device.cgs)
        _branch(matrix, gate, drain, s * device.cgd)
        _branch(matrix, SOURCE, None, s * device.csb)
        _branch(matrix, drain, None, s * device.cdb)
    _branch(matrix, SOURCE, None, ss.tail_gds + s * ss.tail_c)

    # loads, coupling and the mixer's inputs
    _branch(matrix, DRAIN2, None, 1 / ss.r1 + s * ss.c1)
    _branch(matrix, DRAIN, None, 1 / ss.r2 + s * ss.c2)
    _branch(matrix, DRAIN2, RFOUT1, s * ss.cout)
    _branch(matrix, DRAIN, RFOUT2, s * ss.cout)
    for node in (RFOUT1, RFOUT2):
        _branch(matrix, node, None, 1 / ss.load_r + s * ss.load_c)
    return matrix


def gains(ss, frequency):
    """RFOUT1 and RFOUT2 over RFIN, as the ac bench divides them."""
    drive = np.zeros(NODES, dtype=complex)
    drive[RFIN] = 1 / SOURCE_OHM
    voltages = np.linalg.solve(admittance(ss, frequency), drive)
    return voltages[RFOUT1] / voltages[RFIN], voltages[RFOUT2] / voltages[RFIN]


def noise_sources(ss):
    """Current noise densities (A^2/Hz) as (name, node, other node, density); the 50 Ohm source is noiseless,
    as in the noise bench."""
    four_kt = 4 * BOLTZMANN * ss.temp_k
    return [
        ("M1", DRAIN, SOURCE, four_kt * ss.gamma * ss.m1.gm),
        ("M2", DRAIN2, SOURCE, four_kt * ss.gamma * ss.m2.gm),
        ("M3", SOURCE, None, four_kt * ss.tail_gamma * ss.tail_gm),
        ("RL1", DRAIN2, None, four_kt / ss.r1),
        ("RL2", DRAIN, None, four_kt / ss.r2),
        ("RG1", GATE, None, four_kt / ss.r_gate),
        ("RG2", GATE2, None, four_kt / ss.r_gate),
        ("load1", RFOUT1, None, four_kt / ss.load_bias_r),
        ("load2", RFOUT2, None, four_kt / ss.load_bias_r),
    ]


def output_noise(ss, frequency):
    """Noise density (V^2/Hz) at RFOUT1 and RFOUT2 at one frequency, by contributor."""
    inverse = np.linalg.inv(admittance(ss, frequency))
    found = {}
    for name, node, other, density in noise_sources(ss):
        # transfer from a unit current injected into node and out of other
        column = inverse[:, node] - (inverse[:, other] if other is not None else 0)
        found[name] = (density * abs(column[RFOUT1]) ** 2, density * abs(column[RFOUT2]) ** 2)
    return found


def integrated_noise(ss, band=NOISE_BAND_HZ, per_decade=POINTS_PER_DECADE):
    """RMS output noise of RFOUT1 and RFOUT2 over the bench's band, by the trapezoid rule on its grid."""
    decades = math.log10(band[1] / band[0])
    grid = np.logspace(math.log10(band[0]), math.log10(band[1]), int(round(decades * per_decade)) + 1)
    densities = np.array([[sum(item[side] for item in output_noise(ss, float(f)).values()) for side in (0, 1)]
                          for f in grid])
    power = np.trapezoid(densities, grid, axis=0)
    return float(math.sqrt(power[0])), float(math.sqrt(power[1]))


def paper_noise(ss):
    """The dynamic range paper's output noise of each side, kT/C (1 + gamma gm R), with C the output node's
    capacitance (the shunt, the drain junction and the coupled load) and gm of the device on that side."""
    kt = BOLTZMANN * ss.temp_k
    load = ss.cout * ss.load_c / (ss.cout + ss.load_c)
    sides = []
    for resistance, shunt, device in ((ss.r1, ss.c1, ss.m2), (ss.r2, ss.c2, ss.m1)):
        capacitance = shunt + device.cdb + device.cgd + load
        sides.append(kt / capacitance * (1 + ss.gamma * device.gm * resistance))
    return tuple(math.sqrt(value) for value in sides)


def dynamic_range_db(vdd, noise_v):
    """Full swing of VDD peak to peak, VDD^2/8, over the output noise power."""
    if not noise_v > 0:
        raise PredictionError(f"output noise must be positive, not {noise_v!r}")
    return 10 * math.log10(vdd * vdd / 8 / (noise_v * noise_v))
