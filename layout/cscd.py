# cscd balun layout

import math
import os
import sys
from pathlib import Path

import klayout.db as db

# Read the sizing with the project's own loader, so that RB and the checks match the netlist writer.
# Bytecode is kept out of src/ because KLayout runs this from the working tree.
sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "src"))
from diabalun_sizer import cscd as design  # noqa: E402

GRID = 0.005
LIBRARY = "SG13_dev"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1"}

# cut, size, space, space inside a large array, enclosure
CUTS = {
    1: ("Via1", 0.19, 0.22, 0.29, 0.05),
    2: ("Via2", 0.19, 0.22, 0.29, 0.05),
    3: ("Via3", 0.19, 0.22, 0.29, 0.05),
    4: ("Via4", 0.19, 0.22, 0.29, 0.05),
    5: ("TopVia1", 0.42, 0.42, 0.42, 0.42),
}

# wiring, in um
BUS = 2.0
STRAP = 0.8
SIDE = 1.0
RING = 0.6
PAD = 2.6
RES_STRAP = 1.5
RES_GAP = 0.9
MIM_GAP = 1.3
MARGIN = 1.0
STUB = 3.0
TM1_SPACE = 1.7
LANDING = 5.0
FLANK = 2.0
PLATE_REACH = 4.0
COLUMN = 2.5
RAIL = 2.5
ISLAND = 2.0


def snap(value):
    return round(value / GRID) * GRID


def snap_down(value):
    return math.floor(value / GRID + 1e-6) * GRID


def fail(message):
    print(f"cscd layout: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def box(x1, y1, x2, y2):
    return db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


def um(value):
    return f"{value:.6g}u"


def geometry(cell, name):
    """Merged shapes of one layer in a PCell, as boxes sorted left to right."""
    layout = cell.layout()
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))
    region.merge()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda b: (b.left, b.bottom))


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def rect(self, name, area):
        self.cell.shapes(self.layer(name)).insert(area)
        return area

    def array(self, name, area, size, space, wide_space, limit):
        def count(span, gap):
            return int(math.floor((span - size) / (size + gap) + 1e-6)) + 1

        # Arrays with more than limit rows and columns need the wider space (Cnt.b1, V1.b1).
        columns, rows = count(area.width(), space), count(area.height(), space)
        if columns > limit and rows > limit:
            space = wide_space
            columns, rows = count(area.width(), space), count(area.height(), space)
        if columns < 1 or rows < 1:
            fail(f"no {name} fits in {area}")
        x0 = area.left + snap_down((area.width() - columns * size - (columns - 1) * space) / 2)
        y0 = area.bottom + snap_down((area.height() - rows * size - (rows - 1) * space) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = snap(x0 + column * (size + space)), snap(y0 + row * (size + space))
                self.rect(name, db.DBox(x, y, x + size, y + size))

    def vias(self, level, area, enclosure_x=None, enclosure_y=None):
        name, size, space, wide, enclosure = CUTS[level]
        inner = area.enlarged(-(enclosure if enclosure_x is None else enclosure_x),
                              -(enclosure if enclosure_y is None else enclosure_y))
        self.array(name, inner, size, space, wide, 3)

    def contacts(self, area, enclosure_x, enclosure_y):
        self.array("Cont", area.enlarged(-enclosure_x, -enclosure_y), 0.16, 0.18, 0.2, 4)

    def stack(self, low, high, area):
        for level in range(low, high + 1):
            self.rect(METALS[level], area)
        for level in range(low, high):
            self.vias(level, area)

    def pin(self, level, text, area):
        number = LAYERS[METALS[level]][0]
        self.cell.shapes(self.layout.layer(number, 2)).insert(area)
        centre = area.center()
        self.cell.shapes(self.layout.layer(number, 25)).insert(db.DText(text, centre.x, centre.y))

    def place(self, child, x, y, rotation=0):
        trans = db.DTrans(rotation, False, snap(x), snap(y))
        self.cell.insert(db.DCellInstArray(child.cell_index(), trans))
        return trans

    def ring(self, inner):
        """Contacted ptap ring just outside inner; returns its outer edge and its four sides."""
        outer = inner.enlarged(RING, RING)
        sides = {
            "top": box(outer.left, inner.top, outer.right, outer.top),
            "bottom": box(outer.left, outer.bottom, outer.right, inner.bottom),
            "left": box(outer.left, inner.bottom, inner.left, inner.top),
            "right": box(inner.right, inner.bottom, outer.right, inner.top),
        }
        for name, side in sides.items():
            self.rect("Activ", side)
            self.rect("Metal1", side)
            if name in ("top", "bottom"):
                self.contacts(side, 0.1, 0.22)
            else:
                self.contacts(side.enlarged(0, -0.2), 0.22, 0.1)
        dbu = self.layout.dbu
        implant = db.Region(outer.enlarged(0.1, 0.1).to_itype(dbu)) - db.Region(inner.enlarged(-0.1, -0.1).to_itype(dbu))
        self.cell.shapes(self.layer("pSD")).insert(implant)
        return outer, sides


class Balun:
    def __init__(self, values):
        self.values = values
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("cscd")
        self.canvas = Canvas(self.layout, self.top)

    def pcell(self, name, **parameters):
        cell = self.layout.create_cell(name, LIBRARY, parameters)
        if cell is None:
            fail(f"no PCell {LIBRARY}.{name}; KLAYOUT_PATH must name the kit's klayout folder")
        return cell

    def mim(self, rect):
        return self.pcell("cmim", w=um(rect.width_um), l=um(rect.length_um))

    @staticmethod
    def inset(cell, rect):
        """How far the PCell's top plate sits inside its MIM, which varies with the size."""
        plate = geometry(cell, "TopMetal1")[0]
        return min(plate.left, plate.bottom, rect.width_um - plate.right, rect.length_um - plate.top)

    def draw_core(self):
        values, canvas = self.values, self.canvas
        device = self.pcell("nmos", w=um(values.fingers * values.finger_width_um), l=um(values.length_um),
                            ng=str(values.fingers))
        activ = geometry(device, "Activ")[0]
        dx, dy = snap(-activ.center().x), snap(-activ.center().y)
        canvas.place(device, dx, dy)
        activ = activ.moved(dx, dy)
        strips = [item.moved(dx, dy) for item in geometry(device, "Metal1")]
        gates = [item.moved(dx, dy) for item in geometry(device, "GatPoly")]
        half = activ.top
        self.drain_y = drain_y = snap(half + 0.25 + STRAP + 0.3)

        # widen the strips and drop sources down, drains up on Metal2
        for number, strip in enumerate(strips):
            centre = strip.center().x
            metal = box(centre - 0.13, activ.bottom, centre + 0.13, activ.top)
            canvas.rect("Metal1", metal)
            canvas.vias(1, metal, 0.035, 0.05)
            if number % 2 == 0:
                canvas.rect("Metal2", box(centre - 0.145, -drain_y - 0.1, centre + 0.145, activ.top))
            else:
                canvas.rect("Metal2", box(centre - 0.145, activ.bottom, centre + 0.145, drain_y + 0.1))
        sources = [strip.center().x for strip in strips[0::2]]
        drains = [strip.center().x for strip in strips[1::2]]

        # join the gates at both ends and frame them on Metal1
        low, high = gates[0].left, gates[-1].right
        for sign in (1, -1):
            canvas.rect("GatPoly", box(low, sign * (half + 0.12), high, sign * (half + 0.56)))
            canvas.contacts(box(low, sign * (half + 0.30), high, sign * (half + 0.46)), 0.07, 0.0)
        inner_left = snap(strips[0].center().x - 0.43)
        inner_right = snap(strips[-1].center().x + 0.43)
        frame = box(inner_left - SIDE, -(half + 0.25 + STRAP), inner_right + SIDE, half + 0.25 + STRAP)
        canvas.rect("Metal1", box(frame.left, half + 0.25, frame.right, frame.top))
        canvas.rect("Metal1", box(frame.left, frame.bottom, frame.right, -(half + 0.25)))
        canvas.rect("Metal1", box(frame.left, frame.bottom, inner_left, frame.top))
        canvas.rect("Metal1", box(inner_right, frame.bottom, frame.right, frame.top))

        # keep the bus ends for the outputs
        self.source_bus = box(sources[0] - 0.145, -drain_y - BUS, sources[-1] + 0.145, -drain_y)
        self.drain_left = drains[0] - 0.145

        # raise the gate on the left side bar and bridge it to a landing on the axis
        self.gate_pad = box(-PAD / 2, drain_y + BUS + 0.3, PAD / 2, drain_y + BUS + 0.3 + PAD)
        riser = box(frame.left, frame.bottom, inner_left, self.gate_pad.top)
        canvas.rect("Metal2", riser)
        canvas.rect("Metal3", riser)
        canvas.vias(1, box(frame.left, frame.bottom, inner_left, frame.top))
        canvas.vias(2, box(frame.left, frame.bottom, inner_left, self.gate_pad.bottom - 0.3))
        bridge = box(frame.left, self.gate_pad.bottom, self.gate_pad.right, self.gate_pad.top)
        canvas.stack(2, 4, box(frame.left, bridge.bottom, inner_left, bridge.top))
        canvas.rect("Metal4", bridge)
        canvas.stack(4, 6, self.gate_pad)
        self.gate_foot = box(frame.left, frame.bottom, inner_left, frame.bottom + 1.0)
        canvas.rect("Metal4", self.gate_foot)
        canvas.vias(3, self.gate_foot)

        # surround M1 with its own tap ring
        self.core_ring, _ = canvas.ring(frame.enlarged(0.3, 0.3))
        self.core_half = max(-self.core_ring.left, self.core_ring.right, -self.gate_pad.left) + 0.1

    def draw_outputs(self):
        values, canvas = self.values, self.canvas
        cout = self.mim(values.cout)
        width, length = values.cout.width_um, values.cout.length_um
        self.x_edge = snap(self.core_half + 1.2)
        self.cout_inset = self.inset(cout, values.cout)
        bottom = snap(-length / 2)

        # place COUT1 and COUT2 mirrored about the vertical axis
        self.cout = [box(-self.x_edge - 0.6 - width, bottom, -self.x_edge - 0.6, bottom + length),
                     box(self.x_edge + 0.6, bottom, self.x_edge + 0.6 + width, bottom + length)]
        for plate in self.cout:
            canvas.place(cout, plate.left, plate.bottom)

        # Run source left and drain right onto the bottom plates. Both landings span both buses and reach
        # well under the plates, so that the two outputs see the same via farm.
        reach = self.x_edge + 0.6 + PLATE_REACH
        span = self.drain_y + BUS
        self.source_land = box(-reach, -span, -self.x_edge - 0.3, span)
        self.drain_land = box(self.x_edge + 0.3, -span, reach, span)
        self.source_bus = box(-reach, self.source_bus.bottom, self.source_bus.right, self.source_bus.top)
        self.drain_bus = box(self.drain_left, self.drain_y, reach, self.drain_y + BUS)
        for bus, land in ((self.source_bus, self.source_land), (self.drain_bus, self.drain_land)):
            canvas.rect("Metal2", bus)
            canvas.rect("Metal3", bus)
            if land.left < 0:
                canvas.vias(2, box(land.right + 0.3, bus.bottom, bus.right, bus.top))
            else:
                canvas.vias(2, box(bus.left, bus.bottom, land.left - 0.3, bus.top))
            canvas.stack(2, 5, land)

    def plan_array(self):
        values = self.values
        self.pitch = round(values.unit.width_um + RES_GAP, 2)
        self.order = (["dummy"] + ["r1"] * values.r1_segments + ["r2"] * values.r2_segments
                      + ["rb"] * values.rb_series + ["dummy"])
        self.array_cell = self.pcell("rppd", w=um(values.unit.width_um), l=um(values.unit.length_um), b="0",
                                     NumberOfSegments=len(self.order), SegmentConnection="None",
                                     SegmentSpacing=um(self.pitch))

        # put the gap between R1 and R2 on the axis, under M1
        self.array_x = snap(RES_GAP / 2 - (1 + values.r1_segments) * self.pitch)
        self.array_right = self.array_x + (len(self.order) - 1) * self.pitch + values.unit.width_um + 0.8
        self.replica = self.pcell("nmos", w=um(values.replica_fingers * values.finger_width_um),
                                  l=um(values.length_um), ng=str(values.replica_fingers))
        self.feed = self.pcell("rppd", w=um(values.feed.width_um), l=um(values.feed.length_um), b="0")
        self.rbias = self.pcell("rppd", w=um(values.gate.width_um), l=um(values.gate.length_um), b="0")
        longest = max(values.feed.length_um, values.gate.length_um)
        self.bias_width = geometry(self.replica, "Activ")[0].width() + longest + 3.6

    def draw_array(self, top):
        values, canvas = self.values, self.canvas
        unit, pitch = values.unit, self.pitch
        x0 = self.array_x
        y0 = snap(top - RES_STRAP - unit.length_um - 0.13)
        canvas.place(self.array_cell, x0, y0)
        heads = {}
        for item in geometry(self.array_cell, "Metal1"):
            item = item.moved(x0, y0)
            heads[(int(round((item.left - x0) / pitch)), "top" if item.bottom > y0 else "bottom")] = item
        segments = [box(x0 + index * pitch, y0, x0 + index * pitch + unit.width_um, y0 + unit.length_um)
                    for index in range(len(self.order))]
        indices = {kind: [index for index, name in enumerate(self.order) if name == kind] for kind in ("rb", "r1", "r2")}

        def strap(first, last, side):
            a, b = heads[(first, side)], heads[(last, side)]
            if side == "top":
                metal = box(a.left, a.bottom, b.right, a.bottom + RES_STRAP)
            else:
                metal = box(a.left, a.top - RES_STRAP, b.right, a.top)
            return canvas.rect("Metal2", metal)

        # strap R1 and R2 tops to source and drain, bottoms to VSS and VDD
        self.r1_strap = strap(indices["r1"][0], indices["r1"][-1], "top")
        self.r2_strap = strap(indices["r2"][0], indices["r2"][-1], "top")
        self.vss_strap = strap(indices["r1"][0], indices["r1"][-1], "bottom")
        self.vdd_strap = strap(indices["r2"][0], indices["r2"][-1], "bottom")

        # stretch the R1 and R2 heads across their straps for more Via1 cuts
        for index in indices["r1"] + indices["r2"]:
            for side in ("top", "bottom"):
                head = heads[(index, side)]
                if side == "top":
                    head = box(head.left, head.bottom, head.right, head.bottom + RES_STRAP)
                else:
                    head = box(head.left, head.top - RES_STRAP, head.right, head.top)
                canvas.rect("Metal1", head)
                canvas.vias(1, head, 0.05, 0.055)

        # chain RB in series from a bottom replica end to the dummy beside it
        def other(side):
            return "bottom" if side == "top" else "top"

        rb = indices["rb"]
        side = "top" if len(rb) % 2 else "bottom"
        a, b = heads[(rb[-1], side)], heads[(rb[-1] + 1, side)]
        canvas.rect("Metal1", box(a.left, a.bottom, b.right, a.top))
        side = other(side)
        for index in reversed(rb[1:]):
            a, b = heads[(index - 1, side)], heads[(index, side)]
            canvas.rect("Metal1", box(a.left, a.bottom, b.right, a.top))
            side = other(side)
        self.replica_head = heads[(rb[0], side)]

        # short each dummy around its outer side
        self.dummy_legs = []
        for index, sign in ((0, -1), (len(self.order) - 1, 1)):
            low, high = heads[(index, "bottom")], heads[(index, "top")]
            edge = segments[index].left - 0.3 if sign < 0 else segments[index].right + 0.3
            for head in (low, high):
                canvas.rect("Metal1", box(edge, head.bottom, head.center().x, head.top))
            self.dummy_legs.append(canvas.rect("Metal1", box(edge, low.bottom, edge + sign * 0.5, high.top)))
        self.array_bottom = min(self.vss_strap.bottom, self.vdd_strap.bottom)

    def draw_bias(self, left, top):
        values, canvas = self.values, self.canvas

        # place MB with its gate strap at the row top
        activ = geometry(self.replica, "Activ")[0]
        dx = snap(left + 0.5 - activ.left)
        dy = snap(top - 1.05 - activ.top)
        canvas.place(self.replica, dx, dy)
        activ = activ.moved(dx, dy)
        strips = [item.moved(dx, dy) for item in geometry(self.replica, "Metal1")]
        gates = [item.moved(dx, dy) for item in geometry(self.replica, "GatPoly")]
        canvas.rect("GatPoly", box(gates[0].left, activ.top + 0.12, gates[-1].right, activ.top + 0.56))
        canvas.contacts(box(gates[0].left, activ.top + 0.30, gates[-1].right, activ.top + 0.46), 0.07, 0.0)
        bar_x = snap(activ.right + 0.45)
        gate_strap = canvas.rect("Metal1", box(strips[0].left, activ.top + 0.25, bar_x + 0.5, activ.top + 0.75))
        source_strap = canvas.rect("Metal1", box(strips[0].left, activ.bottom - 0.75, strips[-1].right, activ.bottom - 0.25))

        # tie drains to the gate strap and sources to the replica strap
        for number, strip in enumerate(strips):
            if number % 2:
                canvas.rect("Metal1", box(strip.left, strip.top - 0.1, strip.right, gate_strap.bottom + 0.1))
            else:
                canvas.rect("Metal1", box(strip.left, source_strap.top - 0.1, strip.right, strip.bottom + 0.1))

        # lay RBIAS and RFEED along x, bias ends towards MB
        def lay(cell, length, width, top_edge):
            x = snap(bar_x + 1.23 + length)
            y = snap(top_edge - 0.2 - width)
            trans = canvas.place(cell, x, y, rotation=1)
            ends = sorted((item.transformed(trans) for item in geometry(cell, "Metal1")), key=lambda b: b.left)
            return ends, cell.dbbox().transformed(trans)

        rbias_ends, rbias_box = lay(self.rbias, values.gate.length_um, values.gate.width_um, top - 0.3)
        feed_ends, feed_box = lay(self.feed, values.feed.length_um, values.feed.width_um, rbias_box.bottom - 1.0)
        bar = canvas.rect("Metal1", box(bar_x, min(feed_ends[0].bottom, gate_strap.bottom),
                                        bar_x + 0.5, max(rbias_ends[0].top, gate_strap.top)))
        for end in (feed_ends[0], rbias_ends[0]):
            canvas.rect("Metal1", box(bar.left, end.bottom, end.right, end.top))

        # take the replica source to the first RB segment on Metal3
        route_y = snap(min(source_strap.bottom, feed_box.bottom - 0.3) - 0.5)
        route = box(source_strap.left, route_y, self.replica_head.left + 1.0, route_y + 0.5)
        canvas.stack(1, 3, source_strap)
        canvas.rect("Metal3", box(source_strap.left, route.bottom, source_strap.right, source_strap.top))
        head = self.replica_head
        landing = box(head.left, head.bottom - 0.05, head.left + 1.0, head.top + 0.05)
        canvas.stack(1, 3, landing)
        canvas.rect("Metal3", box(landing.left, min(landing.bottom, route.bottom), landing.right,
                                  max(landing.top, route.top)))
        canvas.rect("Metal3", route)

        # lift the gate end of RBIAS to Metal4
        far = rbias_ends[-1]
        self.rbias_foot = box(far.left, far.bottom - 0.25, far.left + 1.0, far.top + 0.25)
        canvas.rect("Metal1", box(far.left, far.bottom, self.rbias_foot.right, far.top))
        canvas.stack(1, 4, self.rbias_foot)

        feed_vdd = feed_ends[-1]
        self.feed_leg = canvas.rect("Metal1", box(feed_vdd.left, feed_vdd.bottom, feed_vdd.left + 1.0, feed_vdd.top))
        self.bias_bottom = min(route.bottom, feed_box.bottom)

    def connect_array(self):
        canvas = self.canvas

        # drop source from its bus onto the R1 strap
        left = max(self.r1_strap.left, self.source_bus.left)
        right = min(self.r1_strap.right, self.source_bus.right)
        if right - left < 1.0:
            fail("the R1 segments do not lie under the source bus")
        drop = box(left, self.r1_strap.bottom, right, self.source_bus.top)
        canvas.rect("Metal2", drop)
        canvas.rect("Metal3", drop)
        canvas.vias(2, box(left, drop.bottom, right, self.source_bus.bottom - 0.3))

        # drop drain under COUT2 on Metal3 to Metal5 and jog to the R2 strap
        land = self.drain_land
        jog = box(min(land.left, self.r2_strap.left), self.r2_strap.bottom,
                  max(land.right, self.r2_strap.right), self.r2_strap.top)
        if jog.left < drop.right + 0.5:
            fail("the drain jog would cross the source drop")
        for level in range(3, 6):
            canvas.rect(METALS[level], box(land.left, jog.bottom, land.right, land.bottom))
        canvas.stack(3, 5, jog)
        canvas.vias(2, self.r2_strap)

        # run the gate from RBIAS to the foot of the gate riser on Metal4
        foot, start = self.gate_foot, self.rbias_foot
        level = self.r1_strap.center().y
        canvas.rect("Metal4", box(start.left, start.bottom, start.left + 0.6, level + 0.3))
        canvas.rect("Metal4", box(min(start.left, foot.left), level - 0.3, max(start.left + 0.6, foot.left + 0.6), level + 0.3))
        canvas.rect("Metal4", box(foot.left, level - 0.3, foot.left + 0.6, foot.top))

    def plan_decap(self, width, height):
        values = self.values
        unit, count = values.decoupling, values.decoupling_units
        best = None
        for columns in range(1, count + 1):
            rows = -(-count // columns)
            grid_width = columns * unit.width_um + (columns - 1) * MIM_GAP + 1.3
            grid_height = rows * unit.length_um + (rows - 1) * MIM_GAP + 1.3
            area = max(width, grid_width) * (height + grid_height)
            if best is None or area < best[0]:
                best = (area, columns, grid_width)
        _, self.decap_columns, grid_width = best
        return grid_width

    def draw_damping(self, top):
        values, canvas = self.values, self.canvas
        damping = values.damping
        cell = self.pcell("rsil", w=um(damping.width_um), l=um(damping.length_um))
        ends = sorted(geometry(cell, "Metal1"), key=lambda item: item.bottom)
        low, high = ends[0], ends[-1]

        # Stack both ends to Metal5 over a tall, flanked landing each. Via1 to Via4 are 9 Ohm a cut,
        # so the landings are sized to keep the wiring near a tenth of the rsil.
        dx = snap(-(low.left + low.right) / 2)
        dy = snap(top - LANDING - high.top)
        canvas.place(cell, dx, dy)
        low, high = low.moved(dx, dy), high.moved(dx, dy)
        upper = box(high.left - FLANK, high.top, high.right + FLANK, top)
        lower = box(low.left - FLANK, low.bottom - LANDING, low.right + FLANK, low.bottom)
        canvas.stack(1, 5, upper)
        canvas.stack(1, 5, lower)
        canvas.rect("Metal1", box(high.left, high.bottom, high.right, upper.top))
        canvas.rect("Metal1", box(low.left, lower.bottom, low.right, low.top))

        # join the upper landing to the VSS rail and the lower one to the decap plane
        canvas.rect("Metal5", box(upper.left, upper.bottom, upper.right, top + 0.5))
        canvas.rect("Metal5", box(lower.left, lower.bottom - 0.3, lower.right, lower.top))
        return lower.bottom

    def draw_decap(self, top):
        values, canvas = self.values, self.canvas
        unit, count, columns = values.decoupling, values.decoupling_units, self.decap_columns
        cell = self.mim(unit)
        plates = []
        for index in range(count):
            row, column = divmod(index, columns)
            in_row = min(columns, count - row * columns)
            row_width = in_row * unit.width_um + (in_row - 1) * MIM_GAP
            x = snap(-row_width / 2 + column * (unit.width_um + MIM_GAP))
            y = snap(top - unit.length_um - row * (unit.length_um + MIM_GAP))
            canvas.place(cell, x, y)
            plate = box(x, y, x + unit.width_um, y + unit.length_um)
            canvas.rect("Metal5", plate.enlarged(0.65, 0.65))
            canvas.rect("TopMetal1", plate.enlarged(0.65, 0.65))
            plates.append(plate)
        self.decap_box = box(min(p.left for p in plates) - 0.65, min(p.bottom for p in plates) - 0.65,
                             max(p.right for p in plates) + 0.65, top + 0.65)

        # bridge the top plates over the damping resistor to the VDD rail
        canvas.rect("TopMetal1", box(self.decap_box.left, top, self.decap_box.right, self.vdd_rail.bottom + 0.65))

    def draw_supplies(self, half, top):
        canvas = self.canvas

        # lay the VSS rail on Metal2 to Metal5 and the VDD rail on TopMetal1 above the decoupling
        bottom = snap(top - 0.4 - ISLAND - 0.7 - RAIL)
        self.vss_rail = box(-half, bottom, half, bottom + RAIL)
        canvas.stack(2, 5, self.vss_rail)
        self.vdd_rail = canvas.rect("TopMetal1", box(-half, bottom, half, top))

        # Keep the VDD islands 0.7 um off the VSS rail, since M5.f asks for 0.6 um beside wide Metal5.
        island = box(0, self.vss_rail.top + 0.7, 1, self.vss_rail.top + 0.7 + ISLAND)

        # The rail carries its own via arrays, so a drop into it adds only Via1 and keeps the cuts on one grid.
        def to_rail(low, column):
            area = box(column.left, self.vss_rail.bottom + 0.1, column.right, self.vss_rail.top - 0.1)
            canvas.rect(METALS[low], box(column.left, area.bottom, column.right, column.bottom + 0.1))
            if low == 1:
                canvas.vias(1, area)

        def to_island(low, column):
            area = box(column.left, island.bottom, column.right, island.top)
            canvas.rect(METALS[low], box(column.left, area.bottom, column.right, column.bottom + 0.1))
            canvas.stack(low, 5, area)
            canvas.vias(5, area, 0.1, 0.1)

        # drop the array straps, dummies and RFEED into the band
        to_rail(2, self.vss_strap)
        to_island(2, self.vdd_strap)
        for leg in self.dummy_legs:
            to_rail(1, leg)
        to_island(1, self.feed_leg)
        return bottom

    def draw_inputs(self):
        values, canvas = self.values, self.canvas
        cout_top = self.cout[0].top
        plate_top = cout_top - self.cout_inset
        cin, cin_cell = values.cin, self.mim(values.cin)

        # place CIN above M1 and bring the gate up to its top plate
        bottom = snap(max(cout_top + 1.5, plate_top + TM1_SPACE - self.inset(cin_cell, cin), self.gate_pad.top + 0.9))
        self.cin = box(-cin.width_um / 2, bottom, -cin.width_um / 2 + cin.width_um, bottom + cin.length_um)
        canvas.place(cin_cell, self.cin.left, self.cin.bottom)
        canvas.rect("TopMetal1", box(self.gate_pad.left, self.gate_pad.bottom, self.gate_pad.right, bottom + 1.2))

        # place CS over COUT1 and tie its top plate to the source plate, mirrored by a drain tie on COUT2
        self.cs = None
        if values.cs is None:
            return
        width, length = values.cs.width_um, values.cs.length_um
        left = min(self.cout[0].left, self.cin.left - 1.7 - width)
        link = snap(max(plate_top + TM1_SPACE, cout_top + 0.6))
        bottom = snap(link + 2.7)
        self.cs = box(left, bottom, left + width, bottom + length)
        canvas.place(self.mim(values.cs), self.cs.left, self.cs.bottom)
        low = max(self.cs.left, self.cout[0].left) + 0.4
        high = min(self.cs.right, self.cout[0].right) - 0.4
        if high - low < 2.0:
            fail("CS does not overlap COUT1 enough for its source tie")
        centre, reach = (low + high) / 2, min(1.5, (high - low) / 2)
        for sign in (1, -1):
            low, high = sorted((snap(sign * (centre - reach)), snap(sign * (centre + reach))))
            canvas.rect("Metal5", box(low, cout_top + 0.5, high, link + 1.8))
            canvas.rect("TopMetal1", box(low, link, high, bottom + 1.2))
            canvas.vias(5, box(low, link, high, link + 1.8))

    def draw_ring(self):
        canvas = self.canvas
        content = self.top.dbbox()
        inner = box(content.left - MARGIN - COLUMN, content.bottom - MARGIN,
                    content.right + MARGIN + COLUMN, content.top + MARGIN)
        half = max(-inner.left, inner.right)
        inner = box(-half, inner.bottom, half, inner.top)
        self.outer, self.sides = canvas.ring(inner)
        outer, sides = self.outer, self.sides

        # Strap the bottom and both sides of the ring on Metal1 to Metal5 and join them to the VSS rail. The bare
        # ring would leave some ohms between the pin on the rail and CS or the far side of the decap plane.
        vss = self.vss_rail
        for level in range(2, 6):
            canvas.rect(METALS[level], box(sides["left"].left, vss.bottom, sides["right"].right, vss.top))
        floor = box(outer.left, outer.bottom, outer.right, sides["bottom"].top + RING / 2)
        canvas.stack(1, 5, floor)
        for column in (box(outer.left, floor.top + 0.2, sides["left"].right + COLUMN, outer.top),
                       box(sides["right"].left - COLUMN, floor.top + 0.2, outer.right, outer.top)):
            canvas.stack(1, 5, column)
            for level in range(1, 6):
                canvas.rect(METALS[level], box(column.left, floor.top - 0.1, column.right, column.top))

        # tie CS to the left side of the ring
        if self.cs is not None:
            low, high = self.cs.bottom, self.cs.top
            canvas.rect("Metal5", box(sides["left"].left, low, self.cs.left, high))

        # tie the inner ring to the outer one under both outputs, as wide as the inner ring's sides allow
        reach = self.drain_y
        canvas.rect("Metal1", box(sides["left"].right - 0.1, -reach, self.core_ring.left + RING / 2, reach))
        canvas.rect("Metal1", box(self.core_ring.right - RING / 2, -reach, sides["right"].left + 0.1, reach))

        # bring the ports to the edges
        for plate, edge in ((self.cout[0], outer.left), (self.cout[1], outer.right)):
            inside = plate.left + 1.2 if edge < 0 else plate.right - 1.2
            canvas.rect("TopMetal1", box(edge, -STUB / 2, inside, STUB / 2))
        canvas.pin(6, "RFOUT1", box(outer.left, -STUB / 2, outer.left + STUB, STUB / 2))
        canvas.pin(6, "RFOUT2", box(outer.right - STUB, -STUB / 2, outer.right, STUB / 2))
        tab = canvas.rect("Metal5", box(-STUB / 2, self.cin.top + 0.5, STUB / 2, outer.top))
        canvas.pin(5, "RFIN", box(tab.left, outer.top - STUB, tab.right, outer.top))
        rail = self.vdd_rail
        canvas.rect("TopMetal1", box(outer.left, rail.bottom, outer.right, rail.top))
        canvas.pin(6, "VDD", box(outer.left, rail.bottom, outer.left + STUB, rail.top))
        canvas.pin(5, "VSS", box(outer.left, vss.bottom, outer.left + STUB, vss.top))

    def build(self):
        values = self.values
        print("  placing M1, COUT1 and COUT2")
        self.draw_core()
        self.draw_outputs()
        self.plan_array()

        # size the rows to the widest of them
        cout_half = self.cout[1].right + 0.6
        row = max(self.bias_width + 1.6 + 0.8 - self.array_x, self.array_right)
        height = values.cin.length_um + values.cout.length_um + 20.0
        grid = self.plan_decap(max(2 * cout_half, 2 * row), height)
        half = snap(max(cout_half, values.cin.width_um / 2 + 0.6, row, grid / 2))
        top = snap(min(self.source_bus.bottom, self.source_land.bottom) - 0.5)

        print("  placing the resistor array and the replica bias")
        self.draw_array(top)

        # MB goes at the left edge of the contents, so that the outer ring is within the 20 um of LU.b.
        self.draw_bias(-half, top)
        self.connect_array()

        print("  placing the supply band, the damping resistor and the decoupling")
        band = snap(min(self.array_bottom - 0.3, self.bias_bottom - 0.3, self.cout[0].bottom + self.cout_inset - TM1_SPACE))
        rail = self.draw_supplies(half, band)
        plane = self.draw_damping(rail)
        self.draw_decap(plane - 0.65)

        print("  placing CIN and CS")
        self.draw_inputs()

        print("  drawing the guard ring and the ports")
        self.draw_ring()
        extent = self.top.dbbox()
        print(f"  block {extent.width():.2f} x {extent.height():.2f} um, {extent.area():.0f} um2")


def main():
    path = globals().get("sizing") or os.environ.get("SIZING")
    if not path:
        fail("give the sizing with -rd sizing=FILE")
    try:
        values = design.load(path)
    except design.SizingError as error:
        fail(str(error))
    print(f"cscd layout: sizing {path}")
    print(f"  M1 {values.fingers} x {values.finger_width_um} um, R1 {values.r1_segments}, R2 {values.r2_segments},"
          f" RB {values.rb_series}, MB {values.replica_fingers}, {values.decoupling_units} decoupling units,"
          f" RDAMP {values.damping.width_um} x {values.damping.length_um} um")
    balun = Balun(values)
    balun.build()
    output = Path(globals().get("output") or "build/gds/cscd.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    balun.layout.write(str(output))
    print(f"cscd layout: wrote {output}")


main()
