"""CS/CD balun block"""

from . import design, model, space, study
from .netlist import (NAME, PORTS, SCHEMES, Amplifier, Device, Loop, Rect, Sizing, SizingError, Startup, check, load,
                      load_loop, netlist)

TITLE = "CS/CD balun"

# kind of each port, in PORTS order, for the LEF and the symbol
DIRECTIONS = {"RFIN": "input", "RFOUT1": "output", "RFOUT2": "output", "VDD": "power", "VSS": "ground"}

# what a row's figure means for this block beyond the limits file's description, printed under the datasheet's table
ROW_NOTES = {
    "input_p1db": "input_p1db is measured 1.7 to 3.4 ns into a tone, before the bias servo responds. Under a continuous "
                  "tone the servo lowers M1's gate, and the block compresses 1 dB at a lower input power than this "
                  "figure.",
}
