"""Kit resistors and capacitors at a corner."""

import math
from dataclasses import dataclass
from pathlib import Path

from . import kit, spice

UNIT_DECK = """* one resistor at the corner
XUNIT a 0 0 {model} w={width}u l={length}u b=0
vunit a 0 1
.control
op
let unit_ohm = -1 / i(vunit)
print unit_ohm
.endc
.end
"""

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


class PassiveError(ValueError):
    pass


@dataclass
class Plate:
    width_um: float
    length_um: float


def resistance(model, rect, corner, folder):
    """Value of one kit resistor at a corner, from an operating point."""
    deck = spice.header(corner) + UNIT_DECK.format(model=model, width=f"{rect.width_um:g}", length=f"{rect.length_um:g}")
    return spice.run(deck, Path(folder))["unit_ohm"]


def resistor_line(model, corner, width, folder):
    """Resistance of a kit resistor as a + b l (Ohm, Ohm per um) at one width."""
    short = resistance(model, Plate(width, 2.0), corner, Path(folder) / "short")
    long = resistance(model, Plate(width, 20.0), corner, Path(folder) / "long")
    slope = (long - short) / 18.0
    return short - 2.0 * slope, slope


def mim_capacitance(rect, corner, folder, frequency):
    deck = spice.header(corner) + MIM_DECK.format(model=kit.MIM, width=f"{rect.width_um:g}",
                                                  length=f"{rect.length_um:g}", frequency=f"{frequency:g}")
    return spice.run(deck, Path(folder))["cap_f"]


def mim_line(corner, folder, frequency):
    """Square MIM capacitance as a s^2 + b s (F per um^2, F per um) from two sizes."""
    small = mim_capacitance(Plate(10.0, 10.0), corner, Path(folder) / "small", frequency)
    large = mim_capacitance(Plate(50.0, 50.0), corner, Path(folder) / "large", frequency)
    area = (large / 50.0 - small / 10.0) / 40.0
    return area, small / 10.0 - 10.0 * area


def square_for(capacitance, line):
    """Side of a square MIM of the given capacitance, rounded up to 0.1 um."""
    area, edge = line
    side = (-edge + math.sqrt(edge * edge + 4 * area * capacitance)) / (2 * area)
    if side > 200.0:
        raise PassiveError(f"{capacitance * 1e12:.2f} pF needs a MIM above 200 um square")
    return math.ceil(side * 10) / 10
