"""Differential balun block"""

from . import design, model, space
from .netlist import NAME, PORTS, Sizing, SizingError, check, load, netlist

TITLE = "Differential balun"

# kind of each port, in PORTS order, for the LEF and the symbol
DIRECTIONS = {"RFIN": "input", "RFOUT1": "output", "RFOUT2": "output", "VDD": "power", "VSS": "ground"}
