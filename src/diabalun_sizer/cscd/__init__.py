"""CS/CD balun block"""

from . import design, model, space, study
from .netlist import (NAME, PORTS, SCHEMES, Amplifier, Device, Loop, Rect, Sizing, SizingError, Startup, check, load,
                      load_loop, netlist)

TITLE = "CS/CD balun"

# kind of each port, in PORTS order, for the LEF and the symbol
DIRECTIONS = {"RFIN": "input", "RFOUT1": "output", "RFOUT2": "output", "VDD": "power", "VSS": "ground"}
