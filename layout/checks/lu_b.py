# Latch-up tie distance check (LU.b)

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

NAME = "lu-b"
ITEMS = ["LU.b"]
LIMIT_UM = 20.0


def measure(shapes, log):
    # N+ active and contacted ptap outside NWell, as the kit deck derives them
    activ, psd, pwell = shapes["Activ.drawing"], shapes["pSD.drawing"], shapes.pwell()
    n_plus = (activ - (psd + shapes["nSD.block"])) & pwell
    contacts = shapes["Cont.drawing"].inside(shapes["Metal1"])
    ties = (activ & psd & pwell).interacting(contacts)
    log(f"{n_plus.count()} N+ areas outside NWell, {ties.count()} contacted substrate ties")

    # The kit deck flags an N+ area only when none of it comes within reach of a tie. Every part is held here.
    far = n_plus - common.reach(ties, shapes.dbu(LIMIT_UM))
    polygons = list(ties.each())
    violations = []
    for piece in far.each():
        if not polygons:
            x, y = common.centre(shapes, piece.bbox())
            violations.append(common.Violation("LU.b", x, y, f"N+ outside NWell and no contacted substrate tie "
                                                             f"in the layout (most {LIMIT_UM:g} um)"))
            continue
        distance, point = common.farthest(piece, polygons, max(shapes.dbu(0.05), max(piece.bbox().width(),
                                                                                    piece.bbox().height()) / 100))
        violations.append(common.Violation(
            "LU.b", shapes.um(point.x), shapes.um(point.y),
            f"N+ outside NWell {shapes.um(distance):.3f} um from the nearest contacted substrate tie, in a part "
            f"{shapes.um(piece.bbox().width()):.3f} x {shapes.um(piece.bbox().height()):.3f} um beyond "
            f"{LIMIT_UM:g} um (most {LIMIT_UM:g} um)"))
    return sorted(violations, key=lambda violation: (violation.x, violation.y))


common.main(NAME, ITEMS, measure, globals())
