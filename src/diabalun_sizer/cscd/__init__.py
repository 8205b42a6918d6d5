"""CS/CD balun block"""

from . import design, model, space, study
from .netlist import (NAME, PORTS, SCHEMES, Amplifier, Device, Loop, Rect, Sizing, SizingError, Startup, check, load,
                      load_loop, netlist)

TITLE = "CS/CD balun"
