"""Differential balun block"""

from . import design, model, space
from .netlist import NAME, PORTS, Sizing, SizingError, check, load, netlist

TITLE = "Differential balun"
