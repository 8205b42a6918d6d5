# Wide-metal spacing check

import bisect
import math
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

NAME = "wide-metal-spacing"

# rule, layer, width, space, parallel run, all in um
RULES = [("M1.e", "Metal1", 0.3, 0.22, 1.0), ("M1.f", "Metal1", 10.0, 0.6, 10.0)]
RULES += [(f"M{level}.e", f"Metal{level}", 0.39, 0.24, 1.0) for level in range(2, 6)]
RULES += [(f"M{level}.f", f"Metal{level}", 10.0, 0.6, 10.0) for level in range(2, 6)]
RULES += [("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0)]
ITEMS = [rule[0] for rule in RULES]


def outward(edge):
    """Unit normal pointing away from the metal, which lies right of a KLayout contour."""
    length = math.hypot(edge.dx(), edge.dy())
    return -edge.dy() / length, edge.dx() / length


def key(normal):
    return round(normal[0], 9), round(normal[1], 9)


def facing(wide, edges, space, run):
    """Pairs of a wide edge and a metal edge facing it across less than space over more than run (dbu).

    Gives (distance, overlap, wide edge, other edge, normal, start, stop) with start and stop along the wide edge."""
    lines = defaultdict(list)
    for edge in edges.each():
        normal = outward(edge)
        lines[key(normal)].append((edge.p1.x * normal[0] + edge.p1.y * normal[1], edge))
    for group in lines.values():
        group.sort(key=lambda entry: entry[0])

    found = []
    for edge in wide.each():
        normal = outward(edge)
        along = normal[1], -normal[0]
        offset = edge.p1.x * normal[0] + edge.p1.y * normal[1]
        low, high = sorted((edge.p1.x * along[0] + edge.p1.y * along[1], edge.p2.x * along[0] + edge.p2.y * along[1]))

        # An edge facing back at offset + d has the offset -(offset + d) along its own normal.
        group = lines.get(key((-normal[0], -normal[1])), [])
        offsets = [entry[0] for entry in group]
        first = bisect.bisect_right(offsets, -(offset + space) + 1e-6)
        last = bisect.bisect_left(offsets, -offset - 1e-6)
        for other_offset, other in group[first:last]:
            distance = -other_offset - offset
            ends = sorted((other.p1.x * along[0] + other.p1.y * along[1], other.p2.x * along[0] + other.p2.y * along[1]))
            start, stop = max(low, ends[0]), min(high, ends[1])
            if 0 < distance < space - 1e-6 and stop - start > run + 1e-6:
                found.append((distance, stop - start, edge, other, normal, start, stop))
    return found


def parent(edge, edges):
    """The whole metal edge that a clipped wide edge lies on."""
    for candidate in edges:
        if candidate.contains(edge.p1) and candidate.contains(edge.p2) and outward(candidate) == outward(edge):
            return candidate
    return edge


def check_rule(shapes, rule, log):
    name, layer, width, space, run = rule
    metal = shapes[layer]
    if layer == "TopMetal2":
        # TM2.bR is not checked within inductor regions.
        lines = metal - shapes["IND.drawing"]
    else:
        lines = metal
    half = shapes.dbu(width / 2)
    wide = lines.sized(-half).sized(half) & metal

    # parts of the metal outline along the wide lines
    outline = metal.edges()
    along_wide = outline & wide
    log(f"{name}: {metal.count()} {layer} shapes, {wide.count()} wider than {width:g} um")
    if along_wide.is_empty():
        return []

    # keep the longer run where both lines of a pair are wide
    whole = list(outline.each())
    pairs = {}
    for distance, overlap, edge, other, normal, start, stop in facing(along_wide, outline, shapes.dbu(space),
                                                                      shapes.dbu(run)):
        pair = frozenset((parent(edge, whole), other))
        if pair not in pairs or overlap > pairs[pair][1]:
            pairs[pair] = (distance, overlap, edge, normal, start, stop)

    violations = []
    for distance, overlap, edge, normal, start, stop in pairs.values():
        offset = edge.p1.x * normal[0] + edge.p1.y * normal[1] + distance / 2
        middle = (start + stop) / 2
        x = offset * normal[0] + middle * normal[1]
        y = offset * normal[1] - middle * normal[0]
        violations.append(common.Violation(
            name, shapes.um(x), shapes.um(y),
            f"{layer} space {shapes.um(distance):.3f} um over a run of {shapes.um(overlap):.3f} um beside a line "
            f"wider than {width:g} um (least {space:g} um over a run of more than {run:g} um)"))
    return sorted(violations, key=lambda violation: (violation.x, violation.y))


def measure(shapes, log):
    violations = []
    for rule in RULES:
        violations += check_rule(shapes, rule, log)
    return violations


common.main(NAME, ITEMS, measure, globals())
