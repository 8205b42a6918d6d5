# Guard ring check

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

NAME = "guard-ring"
ITEMS = ["closed", "contacted", "vss", "enclosed"]
NET = "VSS"
DEVICE_LAYERS = ("Activ.drawing", "GatPoly.drawing", "NWell.drawing", "MIM.drawing")

# The ring is held to the kit's LU.d1, which lets a substrate tie's Activ reach at most 6 um beyond a contact.
CONTACT_REACH_UM = 6.0

# An open ring is found by closing gaps of up to twice this.
GAP_SEARCH_UM = 2.5


def nets(shapes):
    """Metal and via connectivity of the layout, with the top cell's labels on each net."""
    layout, top = shapes.layout, shapes.top
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name in common.METALS + common.VIAS:
        index = layout.find_layer(*shapes.kit.layer(name))
        layers[name] = netlist.make_layer(index if index is not None else layout.insert_layer(
            db.LayerInfo(*shapes.kit.layer(name))), name)
    stack = [common.METALS[0]]
    for via, metal in zip(common.VIAS, common.METALS[1:]):
        stack += [via, metal]
    for name in stack:
        netlist.connect(layers[name])
    for lower, upper in zip(stack, stack[1:]):
        netlist.connect(layers[lower], layers[upper])
    netlist.extract_netlist()

    # names of every net that a top-cell label lies on
    labels = {}
    for metal in common.METALS:
        for text, point in shapes.texts(f"{metal}.label"):
            net = netlist.probe_net(layers[metal], point)
            if net is not None:
                labels.setdefault(identity(net), set()).add(text)
    return netlist, layers, labels


def identity(net):
    return net.circuit().name, net.cluster_id


def holes(polygon):
    region = db.Region()
    for index in range(polygon.holes()):
        region.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return region


def describe(shapes, region):
    box = region.bbox()
    return f"{shapes.um(box.width()):.3f} x {shapes.um(box.height()):.3f} um"


def check_ring(shapes, ring, contacts, connectivity, log):
    """Faults of one closed ring: its contacts and its net."""
    region = db.Region(ring)
    corner = ring.bbox().p1
    x, y = shapes.um(corner.x), shapes.um(corner.y)
    on_ring = contacts.inside(region)
    if on_ring.is_empty():
        return [common.Violation("contacted", x, y, f"closed ptap ring {describe(shapes, region)} has no contact "
                                                    f"under Metal1")]

    # every part of the ring within reach of a contact
    faults = []
    bare = region - common.reach(on_ring, shapes.dbu(CONTACT_REACH_UM))
    polygons = list(on_ring.each())
    for piece in bare.each():
        distance, point = common.farthest(piece, polygons, shapes.dbu(0.05))
        faults.append(common.Violation(
            "contacted", shapes.um(point.x), shapes.um(point.y),
            f"ring Activ {shapes.um(distance):.3f} um from the nearest contact under Metal1 "
            f"(most {CONTACT_REACH_UM:g} um, LU.d1)"))

    # every Metal1 piece on the ring's contacts on the VSS net alone
    netlist, layers, labels = connectivity
    for piece in shapes["Metal1"].interacting(on_ring).each():
        contact = next(on_ring.inside(db.Region(piece)).each()).bbox().center()
        net = netlist.probe_net(layers["Metal1"], contact)
        names = sorted(labels.get(identity(net), ())) if net is not None else []
        if names != [NET]:
            found = f"net {', '.join(names)}" if names else "a net without a label"
            faults.append(common.Violation("vss", shapes.um(contact.x), shapes.um(contact.y),
                                           f"ring Metal1 is on {found}, not on {NET} alone"))
    log(f"ring {describe(shapes, region)} at ({x:.3f}, {y:.3f}) um: {on_ring.count()} contacts, "
        f"{len(faults)} faults")
    return faults


def gaps(shapes, tie, outside):
    """Gaps of the ptap pieces that would close into a ring around devices left outside."""
    found = []
    search = shapes.dbu(GAP_SEARCH_UM)
    open_pieces = db.Region([polygon for polygon in tie.each() if not polygon.holes()])
    for closed in open_pieces.sized(search).sized(-search).each():
        if not closed.holes() or not (holes(closed) & outside).count():
            continue
        for gap in (db.Region(closed) - tie).each():
            x, y = common.centre(shapes, gap.bbox())
            found.append(common.Violation("closed", x, y, f"ptap ring open, gap {describe(shapes, db.Region(gap))}"))
    return found


def measure(shapes, log):
    # rings, contacts and devices
    pwell = shapes.pwell()
    tie = shapes["Activ.drawing"] & shapes["pSD.drawing"] & pwell
    contacts = shapes["Cont.drawing"].inside(shapes["Metal1"])
    rings = [polygon for polygon in tie.each() if polygon.holes()]
    devices = (shapes["Activ.drawing"] - tie).merged()
    for name in DEVICE_LAYERS[1:]:
        devices += shapes[name]
    devices.merge()
    log(f"{len(rings)} closed ptap rings, {devices.count()} device areas")
    if devices.is_empty():
        raise common.CheckError("no device (Activ, GatPoly, NWell or MIM) in the layout")

    # faults of each ring; the good ones enclose
    connectivity = nets(shapes)
    violations = []
    enclosing = db.Region()
    for ring in rings:
        faults = check_ring(shapes, ring, contacts, connectivity, log)
        violations += faults
        if not faults:
            enclosing += holes(ring)

    # devices outside every good ring
    outside = devices - enclosing
    if not rings:
        box = tie.bbox() if not tie.is_empty() else shapes.top.bbox()
        x, y = common.centre(shapes, box)
        violations.append(common.Violation("closed", x, y, "no closed ptap ring in the layout"))
    violations += gaps(shapes, tie, outside)
    for piece in outside.each():
        x, y = common.centre(shapes, piece.bbox())
        owners = sorted({instance.cell.name for instance in shapes.top.each_inst()
                         if instance.bbox().overlaps(piece.bbox())}) or [f"top cell {shapes.top.name}"]
        violations.append(common.Violation(
            "enclosed", x, y, f"device area {describe(shapes, db.Region(piece))} of {', '.join(owners)} lies "
                              f"outside every closed, contacted ptap ring on {NET}"))
    return violations


common.main(NAME, ITEMS, measure, globals())
