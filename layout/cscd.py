# cscd balun layout

import itertools
import math
import os
import sys
from pathlib import Path

import klayout.db as db

# Read the sizing with the project's own loader, so that RB and the checks match the netlist writer.
# Bytecode is kept out of src/ because KLayout runs this from the working tree.
sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "src"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from diabalun_sizer import cscd as design  # noqa: E402
from sg13g2 import METALS, RING, Canvas, LayoutError, box, geometry, mirror, slotted, snap, um  # noqa: E402

# wiring, in um
BUS = 2.0
STRAP = 0.8
SIDE = 1.0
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
GATE_TAB = 0.9
PART_GAP = 0.6
TRACK = 0.5
TRACK_PITCH = 1.0
LINE = 2.5
LINE_WIDTH = 0.3
LINE_PITCH = 0.6
METAL_SPACE = 0.21
WIDE_TIE = 9.9
SLOT = 0.6
PLATE_CLEAR = 1.2
LANDING_SPACE = 0.3


def fail(message):
    print(f"cscd layout: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


class Part:
    """One transistor group, drawn as a single multi-finger PCell."""

    def __init__(self, cell, drain, gate, source, diode=False, source_up=False):
        self.cell, self.drain, self.gate, self.source = cell, drain, gate, source
        self.diode, self.source_up = diode, source_up
        activ = geometry(cell, "Activ")[0]
        self.width = activ.width() + GATE_TAB
        self.height = activ.height()

    def place(self, canvas, x, y):
        activ = geometry(self.cell, "Activ")[0]
        dx = snap(x - activ.left)
        dy = snap(y - activ.top)
        canvas.place(self.cell, dx, dy)
        self.activ = activ.moved(dx, dy)
        self.centres = [snap(item.center().x + dx) for item in geometry(self.cell, "Metal1")]
        self.gates = [item.moved(dx, dy) for item in geometry(self.cell, "GatPoly")]


class Tap:
    """NWell tap column standing among the PMOS groups, spaced from them like a group."""

    width = 1.0 + GATE_TAB
    height = 0.0

    def place(self, canvas, x, y):
        self.activ = box(x, y, x + 1.0, y)


class Row:
    """Groups under a stack of Metal3 tracks, one track a net, each reached by Metal2 stubs."""

    def __init__(self, canvas, nets, top):
        self.canvas = canvas
        self.tracks = {}
        for index, net in enumerate(nets):
            ceiling = snap(top - index * TRACK_PITCH)
            self.tracks[net] = (ceiling - TRACK, ceiling)
        self.spans = {net: [] for net in nets}
        self.activ_top = snap(top - (len(nets) - 1) * TRACK_PITCH - TRACK - 1.25)

    def stub(self, net, low, high, start):
        bottom, ceiling = self.tracks[net]
        self.canvas.rect("Metal2", box(low, min(start, bottom), high, max(start, ceiling)))
        self.canvas.vias(2, box(low, bottom, high, ceiling))
        self.spans[net] += [low, high]

    def run(self, net, ceiling):
        """A Metal3 level for one more net among the groups, where Metal3 is otherwise free."""
        self.tracks[net] = (snap(ceiling - TRACK), snap(ceiling))
        self.spans[net] = []

    def reach(self, net, low, high):
        self.spans[net] += [low, high]

    def lay(self):
        for net, (bottom, ceiling) in self.tracks.items():
            if self.spans[net]:
                self.canvas.rect("Metal3", box(min(self.spans[net]), bottom, max(self.spans[net]), ceiling))

    def draw(self, part, strap_bottom):
        """Gate strap, drains and sources of one placed group; gives the strips that go down to the supply."""
        canvas = self.canvas
        activ = part.activ
        low, high = part.gates[0].left, part.gates[-1].right
        if high - low < 0.3:
            middle = (low + high) / 2
            low, high = snap(middle - 0.15), snap(middle + 0.15)

        # strap the gates, tab at the right
        canvas.rect("GatPoly", box(low, activ.top + 0.12, high, activ.top + 0.56))
        canvas.contacts(box(low, activ.top + 0.30, high, activ.top + 0.46), 0.07, 0.0)
        tab = snap(part.centres[-1] + 0.395)
        strap = canvas.rect("Metal1", box(part.centres[0] - 0.13, activ.top + 0.25, tab + 0.4, activ.top + 0.75))
        canvas.vias(1, box(tab, strap.bottom, tab + 0.4, strap.top))
        self.stub(part.gate, tab, tab + 0.4, strap.bottom)

        # take drains up to their tracks, diode drains onto the gate strap, sources down
        downs = []
        for number, centre in enumerate(part.centres):
            drain = number % 2 == 1
            metal = canvas.rect("Metal1", box(centre - 0.13, activ.bottom, centre + 0.13, activ.top))
            # lengthen the strips of a narrow device for M1.d
            if activ.height() < 0.4:
                canvas.rect("Metal1", box(metal.left, activ.top - 0.4, metal.right, metal.top))
            if drain and part.diode:
                canvas.rect("Metal1", box(metal.left, activ.top - 0.1, metal.right, strap.bottom + 0.1))
                continue
            canvas.vias(1, metal, 0.035, 0.05)
            if drain or part.source_up:
                self.stub(part.drain if drain else part.source, centre - 0.145, centre + 0.145, activ.bottom)
            else:
                canvas.rect("Metal2", box(centre - 0.145, strap_bottom, centre + 0.145, activ.top))
                downs.append(centre)
        return downs


class Balun:
    def __init__(self, values):
        self.values = values
        self.canvas = Canvas.create("cscd")
        self.layout, self.top = self.canvas.layout, self.canvas.cell
        self.rail_drops = []
        self.island_drops = []
        self.damping = None

    def pcell(self, name, **parameters):
        return self.canvas.pcell(name, **parameters)

    def mim(self, rect):
        return self.pcell("cmim", w=um(rect.width_um), l=um(rect.length_um))

    def transistor(self, kind, finger_width, length, fingers):
        # The kit's PCells leave out the contacts of a finger under 0.3 um that is off the 10 nm grid.
        if finger_width < 0.3 and abs(finger_width * 100 - round(finger_width * 100)) > 1e-6:
            fail(f"{kind} finger of {finger_width} um is under 0.3 um and off the 10 nm grid")
        return self.pcell(kind, w=um(fingers * finger_width), l=um(length), ng=str(fingers))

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
        right = box(self.x_edge + 0.6, bottom, self.x_edge + 0.6 + width, bottom + length)
        self.cout = [mirror(right), right]
        for plate in self.cout:
            canvas.place(cout, plate.left, plate.bottom)

        # Run source left and drain right onto the bottom plates. Both landings span both buses and reach
        # well under the plates, so that the two outputs see the same via farm.
        self.reach = reach = self.x_edge + 0.6 + PLATE_REACH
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
        self.order = (["dummy"] + ["rb"] * values.rb_series + ["r1"] * values.r1_segments
                      + ["r2"] * values.r2_segments + ["dummy"])
        self.array_cell = self.pcell("rppd", w=um(values.unit.width_um), l=um(values.unit.length_um), b="0",
                                     NumberOfSegments=len(self.order), SegmentConnection="None",
                                     SegmentSpacing=um(self.pitch))

        # put the gap between R1 and R2 on the axis, under M1, with RB on the far side of R1
        first = 1 + values.rb_series + values.r1_segments
        self.array_x = snap(RES_GAP / 2 - first * self.pitch)
        self.array_left = self.array_x - 0.8
        self.array_right = self.array_x + (len(self.order) - 1) * self.pitch + values.unit.width_um + 0.8
        self.split_left = self.array_x + (first - 1) * self.pitch + values.unit.width_um
        self.split_right = self.array_x + first * self.pitch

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

        # The bias loop runs below on Metal1 to Metal3, so the bottom straps go down to the band on Metal4. Metal5
        # would come within 0.1 um of the output plates.
        for bottom in (self.vss_strap, self.vdd_strap):
            canvas.stack(2, 4, bottom)
        self.rail_drops.append((4, self.vss_strap))
        self.island_drops.append((4, self.vdd_strap))

        # chain RB in series from its bottom end beside R1 to the dummy on the outer side
        def other(side):
            return "bottom" if side == "top" else "top"

        rb = indices["rb"]
        side = "top"
        for index in reversed(rb):
            a, b = heads[(index - 1, side)], heads[(index, side)]
            canvas.rect("Metal1", box(a.left, a.bottom, b.right, a.top))
            side = other(side)
        head = heads[(rb[-1], "bottom")]
        self.reference_landing = box(head.left, head.top - RES_STRAP, head.right, head.top)
        canvas.rect("Metal1", self.reference_landing)
        canvas.rect("Metal2", self.reference_landing)
        canvas.vias(1, self.reference_landing, 0.05, 0.055)

        # short each dummy around its outer side
        self.dummy_legs = []
        for index, sign in ((0, -1), (len(self.order) - 1, 1)):
            low, high = heads[(index, "bottom")], heads[(index, "top")]
            edge = segments[index].left - 0.3 if sign < 0 else segments[index].right + 0.3
            for head in (low, high):
                canvas.rect("Metal1", box(edge, head.bottom, head.center().x, head.top))
            self.dummy_legs.append(canvas.rect("Metal1", box(edge, low.bottom, edge + sign * 0.5, high.top)))
        self.array_bottom = min(self.vss_strap.bottom, self.vdd_strap.bottom)

    def plan_loop(self):
        values = self.values
        loop, amplifier = values.loop, values.amplifier
        nmos, pmos, cascode, startup = loop.nmos, loop.pmos, loop.cascode, loop.startup

        def group(kind, device, fingers, *nets, **options):
            return Part(self.transistor(kind, device.finger_width_um, device.length_um, fingers), *nets, **options)

        # list the groups left to right, NMOS first and the PMOS in one NWell after them
        self.rbias = self.pcell("rppd", w=um(values.gate.width_um), l=um(values.gate.length_um), b="0")
        self.loop_resistor = self.pcell("rppd", w=um(loop.resistor.width_um), l=um(loop.resistor.length_um), b="0")
        self.sense_resistor = self.pcell("rppd", w=um(amplifier.sense.width_um), l=um(amplifier.sense.length_um),
                                         b="0")
        switch, pullup = startup.switch, startup.pullup
        self.mirror = group("nmos", nmos, nmos.fingers * loop.ratio, "nm", "nx", "ns")
        self.nmos_parts = [group("nmos", nmos, nmos.fingers, "nx", "nx", "VSS", diode=True), self.mirror,
                           group("nmos", cascode, loop.cascode_branch_fingers, "ny", "nc", "nm", source_up=True),
                           group("nmos", cascode, cascode.fingers, "nc", "nc", "nx", diode=True, source_up=True),
                           group("nmos", nmos, startup.sense_fingers, "nsu", "nx", "VSS"),
                           Part(self.transistor("nmos", switch.width_um, switch.length_um, 1), "ny", "nsu", "nc",
                                source_up=True)]

        self.pullup = self.transistor("pmos", pullup.width_um, pullup.length_um, 1)
        self.pmos_parts = [group("pmos", pmos, pmos.fingers, "nc", "ny", "VDD"),
                           group("pmos", pmos, pmos.fingers, "ny", "ny", "VDD", diode=True),
                           group("pmos", pmos, loop.output_fingers, "reference", "ny", "VDD")]
        self.track_nets = ["sense", "reference", "nx", "nc", "nm", "ny", "nsu"]
        self.crossing_nets = ["sense", "reference", "bias", "comp", "ny"]
        self.corridor = len(self.crossing_nets) * LINE_PITCH - 0.6

        # widths of the NMOS side (RBIAS, the NMOS groups, RS under MN2) and of the NWell
        x = geometry(self.rbias, "Metal1")[0].width() + 0.6 + PART_GAP
        for part in self.nmos_parts:
            if part is self.mirror:
                rs_right = x + self.loop_resistor.dbbox().height()
            x += part.width + PART_GAP
        self.nmos_width = max(x - PART_GAP, rs_right)
        standing = 1.9 + geometry(self.pullup, "Activ")[0].height()
        self.pmos_width = standing + sum(part.width + PART_GAP for part in self.pmos_parts) - PART_GAP + 1.2 + 0.4

    def draw_nwell(self, left, start, end, activ_top, activ_bottom, columns=()):
        """NWell from left to past end, tapped below, above, at the right end and in the given columns."""
        canvas = self.canvas
        right = end + 1.2
        ntap = box(start, activ_bottom - 1.45, right, activ_bottom - 0.45)
        above = box(start, activ_top + 1.0, right, activ_top + 2.0)
        nwell = canvas.rect("NWell", box(left, ntap.bottom - 0.4, right + 0.4, activ_top + 2.4))
        for tap in (ntap, above):
            canvas.rect("Activ", tap)
            canvas.rect("Metal1", tap)
            canvas.contacts(tap, 0.1, 0.2)
        for column in list(columns) + [right - 1.0]:
            bar = box(column, ntap.bottom, column + 1.0, above.top)
            canvas.rect("Activ", bar)
            canvas.rect("Metal1", bar)
            canvas.contacts(box(column, ntap.top + 0.3, column + 1.0, above.bottom - 0.3), 0.1, 0.2)
        return nwell, ntap

    def draw_upper_tie(self, parts, downs, left, right, activ_top):
        """Substrate tie over the NMOS groups of a row, reached by their VSS source strips.

        The groups hang from the top of the row, which is as deep as its tallest device, so the top of a short group
        can lie more than 20 um from the tie below the row. LU.b holds every part of an N+ area within 20 um."""
        canvas = self.canvas
        tie = box(left, activ_top + 1.0, right, activ_top + 2.0)
        canvas.ptap(tie)
        for part in parts:
            if part.source != "VSS":
                continue
            for centre in downs[part]:
                canvas.rect("Metal2", box(centre - 0.145, part.activ.top, centre + 0.145, tie.top))
                canvas.vias(1, box(centre - 0.145, tie.bottom, centre + 0.145, tie.top))

    def draw_sense(self, row):
        """RSENSE along the sense track, fed from the R1 strap through the gap between R1 and R2."""
        canvas = self.canvas
        bottom, ceiling = row.tracks["sense"]
        gap = (self.split_left + self.split_right) / 2
        turn = db.DTrans(3, False, 0, 0)
        heads = sorted((item.transformed(turn) for item in geometry(self.sense_resistor, "Metal1")),
                       key=lambda item: item.left)
        dx, dy = snap(gap - heads[0].center().x), snap((bottom + ceiling) / 2 - heads[0].center().y)
        trans = canvas.place(self.sense_resistor, dx, dy, rotation=3)
        feed, tap = sorted((item.transformed(trans) for item in geometry(self.sense_resistor, "Metal1")),
                           key=lambda item: item.left)

        # feed from the R1 strap down the gap
        strap = self.r1_strap
        half = LINE_WIDTH / 2
        canvas.rect("Metal2", box(strap.right - 0.1, strap.bottom, gap + half, strap.top))
        line = canvas.rect("Metal2", box(gap - half, feed.bottom, gap + half, strap.top))
        canvas.vias(1, feed)
        canvas.vias(1, tap)
        row.stub("sense", tap.left - 0.1, tap.right + 0.1, (bottom + ceiling) / 2)
        return line

    def draw_pullup(self, row, left, bottom, strap_bottom, ptap):
        """The start-up pull-up stood on end; gives its active area and the x of its VDD strip."""
        canvas = self.canvas
        activ = geometry(self.pullup, "Activ")[0].transformed(db.DTrans(1, False, 0, 0))
        trans = canvas.place(self.pullup, left - activ.left, bottom - activ.bottom, rotation=1)
        activ = geometry(self.pullup, "Activ")[0].transformed(trans)
        gate = geometry(self.pullup, "GatPoly")[0].transformed(trans)
        centre = snap((activ.left + activ.right) / 2)
        low, high = activ.bottom, activ.top

        # VDD end down, nsu end up
        canvas.rect("Metal1", box(activ.left, low - 0.45, activ.right, low + 0.23))
        canvas.vias(1, box(activ.left, low - 0.45, activ.right, low - 0.1))
        canvas.rect("Metal2", box(centre - 0.145, strap_bottom, centre + 0.145, low - 0.1))
        canvas.rect("Metal1", box(activ.left, high - 0.23, activ.right, high + 0.45))
        canvas.vias(1, box(activ.left, high + 0.1, activ.right, high + 0.45))
        row.stub("nsu", centre - 0.145, centre + 0.145, high + 0.1)

        # tie the gate to the substrate tie
        canvas.rect("GatPoly", box(activ.left - 0.58, gate.bottom, gate.left, gate.bottom + 0.3))
        contact = canvas.rect("Cont", box(activ.left - 0.51, gate.bottom + 0.07, activ.left - 0.35, gate.bottom + 0.23))
        canvas.rect("Metal1", box(ptap.right - 0.3, contact.bottom - 0.05, contact.right + 0.05, contact.top + 0.05))
        canvas.rect("Metal1", box(ptap.right - 0.3, ptap.bottom, ptap.right, contact.top + 0.05))
        return activ, centre

    def draw_loop(self, left, top):
        """Bias loop row below the array; returns the top of the supply band."""
        canvas = self.canvas
        row = self.loop_row = Row(canvas, self.track_nets, top)
        parts = self.nmos_parts + self.pmos_parts
        activ_top = row.activ_top

        pullup = geometry(self.pullup, "Activ")[0]
        activ_bottom = snap(activ_top - max([part.height for part in parts] + [pullup.width()]))

        # Bias and comp join only a few points, so they run on Metal3 among the groups instead of taking tracks.
        row.run("bias", activ_top - 0.5)
        row.run("comp", activ_top - 1.5)
        strap_bottom, strap_top = activ_bottom - 2.8, activ_bottom - 1.8
        self.feed = self.draw_sense(row)

        # stand RBIAS at the left end, bias end up to its track, gate end down to a foot on Metal4
        ends = sorted(geometry(self.rbias, "Metal1"), key=lambda item: item.bottom)
        x = snap(left + LINE + 0.6)
        dx, dy = snap(x + 0.3 - ends[0].left), snap(activ_top + 0.75 - ends[-1].top)
        canvas.place(self.rbias, dx, dy)
        foot, head = ends[0].moved(dx, dy), ends[-1].moved(dx, dy)
        canvas.vias(1, head)
        row.stub("bias", head.left, head.right, head.top)
        self.rbias_foot = box(foot.left - 0.3, foot.bottom - 0.7, foot.right + 0.3, foot.top)
        canvas.rect("Metal1", self.rbias_foot)
        canvas.stack(1, 4, self.rbias_foot)

        # place the NMOS groups
        x = self.rbias_foot.right + PART_GAP
        downs = {}
        for part in self.nmos_parts:
            part.place(canvas, x, activ_top)
            x = part.activ.left + part.width + PART_GAP
        rs_left = self.mirror.activ.left
        rs_box = self.loop_resistor.dbbox().transformed(db.DTrans(1, False, 0, 0))
        nmos_end = max(x - PART_GAP, rs_left + rs_box.width())
        nwell_left = snap(max(nmos_end + self.corridor, self.split_right))
        ptap = box(self.nmos_parts[0].activ.left - 0.2, activ_bottom - 1.1, nwell_left - 0.5, activ_bottom - 0.5)
        for part in self.nmos_parts:
            downs[part] = row.draw(part, strap_bottom)

        # place the pull-up and the PMOS groups in one NWell
        pullup, supply = self.draw_pullup(row, nwell_left + 1.0, activ_bottom, strap_bottom, ptap)
        x = pullup.right + 0.9
        for part in self.pmos_parts:
            part.place(canvas, x, activ_top)
            x = part.activ.left + part.width + PART_GAP
            downs[part] = row.draw(part, strap_bottom)

        # Tap the NWell below, above and at the right end of the PMOS groups, since LU.a holds every P+ area
        # within 20 um of a tap and the fingers can be that long.
        taps = self.pmos_parts
        nwell, ntap = self.draw_nwell(nwell_left, taps[0].activ.left, x - PART_GAP, activ_top, activ_bottom)

        # tie the substrate under and over the NMOS groups
        canvas.ptap(ptap)
        for part, centres in downs.items():
            tap = ptap if part.source == "VSS" else ntap if part in taps else None
            for centre in centres if tap is not None else ():
                canvas.vias(1, box(centre - 0.145, tap.bottom, centre + 0.145, tap.top))
        self.draw_upper_tie(self.nmos_parts, downs, ptap.left, ptap.right, activ_top)

        # strap the sources: VSS to the rail, VDD to an island, ns over RS
        vdd = [supply] + [centre for part in self.pmos_parts for centre in downs[part]]
        supply = canvas.rect("Metal2", box(min(vdd) - 0.145, strap_bottom, max(vdd) + 0.145, strap_top))
        self.island_drops.append((2, supply))
        # A VSS strip under R2 keeps to the substrate tie, because the VDD island takes Metal2 below it.
        for part in self.nmos_parts:
            if downs[part] and part.source == "VSS":
                strip = canvas.rect("Metal2", box(downs[part][0] - 0.145, strap_bottom, downs[part][-1] + 0.145, strap_top))
                if strip.right < self.vdd_strap.left - 1.0:
                    self.rail_drops.append((2, strip))

        # lay RS along x under MN2, ns end to MN2's sources and the other end down to the rail
        trans = canvas.place(self.loop_resistor, rs_left - rs_box.left, strap_bottom - 0.3 - rs_box.top, rotation=1)
        ends = sorted((item.transformed(trans) for item in geometry(self.loop_resistor, "Metal1")),
                      key=lambda item: item.left)
        riser = canvas.rect("Metal1", box(ends[0].left - 0.2, ends[0].bottom, ends[0].right, strap_top))
        canvas.vias(1, box(riser.left, strap_bottom, riser.right, strap_top))
        centres = downs[self.mirror]
        canvas.rect("Metal2", box(min(riser.left, centres[0] - 0.145), strap_bottom, centres[-1] + 0.145, strap_top))
        column = canvas.rect("Metal1", box(ends[-1].left, ends[-1].bottom, ends[-1].right + 0.2, ends[-1].top))
        self.rail_drops.append((1, column))

        # take the reference track up to RB's free end
        landing = self.reference_landing
        row.stub("reference", landing.center().x - 0.5, landing.center().x + 0.5, landing.bottom + 0.1)
        stub = box(landing.center().x - 0.5, row.tracks["reference"][0], landing.center().x + 0.5, landing.bottom + 0.1)

        # drop the amplifier's nets down the corridor
        half = LINE_WIDTH / 2
        pad_top = snap(activ_bottom - 1.4)

        # Take the first order of the nets, from the planned one on, whose lines keep Mn.b from the source feed
        # and the reference stub. Both cross the upper tracks on Metal2, where a line would short to them or crowd
        # their Via2 cuts.
        def clear(index, net):
            centre = snap(nmos_end + 0.45 + index * LINE_PITCH)
            line = box(centre - half, pad_top - 0.5, centre + half, row.tracks[net][1])
            grown = line.enlarged(METAL_SPACE, METAL_SPACE).to_itype(self.layout.dbu)
            return not any(grown.overlaps(item.to_itype(self.layout.dbu)) for item in (self.feed, stub))

        for nets in itertools.permutations(self.crossing_nets):
            if all(clear(index, net) for index, net in enumerate(nets)):
                break
        else:
            fail("the amplifier's nets find no order in the corridor clear of the source feed and the reference stub")
        self.crossings = []
        for index, net in enumerate(nets):
            centre = snap(nmos_end + 0.45 + index * LINE_PITCH)
            bottom, ceiling = row.tracks[net]
            canvas.rect("Metal2", box(centre - half, pad_top - 0.5, centre + half, ceiling))
            canvas.vias(2, box(centre - half, bottom, centre + half, ceiling))
            canvas.vias(1, canvas.rect("Metal1", box(centre - half, pad_top - 0.5, centre + half, pad_top)))
            row.reach(net, centre - half, centre + half)
            self.crossings.append((net, centre))
        self.crossing_bottom = pad_top - 0.5

        # Keep CC's Metal4 lines clear of R1's VSS drop, which is wide enough for the 0.6 um of M4.f.
        pad_right = snap(self.vss_strap.left - 1.0)
        self.cc_pad = (pad_right - 2.0, pad_right)
        self.cc_right = pad_right - 2.6
        row.reach("bias", pad_right - 0.6, pad_right)
        row.reach("comp", self.cc_right - 0.6, self.cc_right)
        row.lay()
        lowest = min(self.loop_resistor.dbbox().transformed(trans).bottom, self.rbias_foot.bottom, nwell.bottom)
        return snap(lowest - 0.4)

    def draw_compensation(self, band):
        """CC over the NMOS side of the loop row, low enough to keep clear of the output plates."""
        values, canvas = self.values, self.canvas
        rect = values.amplifier.compensation
        width, length = rect.width_um, rect.length_um
        cell = self.mim(rect)
        x, y = snap(self.cc_right - 0.6 - width), snap(band + 1.5)
        canvas.place(cell, x, y)
        plate = box(x - 0.6, y - 0.6, x + width + 0.6, y + length + 0.6)
        top_plate = geometry(cell, "TopMetal1")[0].moved(x, y)
        for cout in self.cout:
            if plate.right > cout.left - 0.6 and plate.left < cout.right + 0.6 and (
                    plate.top > cout.bottom - 1.2 or top_plate.top > cout.bottom + self.cout_inset - TM1_SPACE):
                fail("CC does not fit in the loop row under the output plates")

        # bottom plate (comp) up to its run
        row = self.loop_row
        bottom, ceiling = row.tracks["comp"]
        line = canvas.rect("Metal4", box(plate.right - 0.6, plate.bottom + 0.6, plate.right, ceiling))
        canvas.vias(4, box(line.left, plate.bottom + 0.6, line.right, plate.bottom + 2.6))
        canvas.vias(3, box(line.left, bottom, line.right, ceiling))

        # top plate (bias) out to a pad and up
        left, right = self.cc_pad
        pad = box(left, y + 1.0, right, y + 3.0)
        canvas.rect("TopMetal1", box(top_plate.right - 1.0, pad.bottom, right, pad.top))
        canvas.stack(4, 5, pad)
        canvas.vias(5, pad, 0.42, 0.42)
        bottom, ceiling = row.tracks["bias"]
        line = canvas.rect("Metal4", box(right - 0.6, pad.bottom, right, ceiling))
        canvas.vias(3, box(line.left, bottom, line.right, ceiling))

    def plan_amplifier(self):
        values = self.values
        amplifier, loop = values.amplifier, values.loop

        def group(kind, device, fingers, *nets, **options):
            return Part(self.transistor(kind, device.finger_width_um, device.length_um, fingers), *nets, **options)

        # Tap columns flank MPA and MPB at the spacing between the two, to give the pair alike surroundings.
        pair, tail, mirror, output = amplifier.pair, amplifier.tail, amplifier.mirror, amplifier.output
        self.amplifier_pmos = [Tap(),
                               group("pmos", pair, pair.fingers, "mirror", "sense", "tail", source_up=True),
                               group("pmos", pair, pair.fingers, "error", "reference", "tail", source_up=True),
                               Tap(),
                               group("pmos", tail, tail.fingers, "tail", "ny", "VDD"),
                               group("pmos", loop.pmos, amplifier.output_load_fingers, "bias", "ny", "VDD")]
        self.amplifier_nmos = [group("nmos", mirror, mirror.fingers, "mirror", "mirror", "VSS", diode=True),
                               group("nmos", mirror, mirror.fingers, "error", "mirror", "VSS"),
                               group("nmos", output, output.fingers, "bias", "error", "VSS")]
        self.amplifier_nets = ["comp", "error", "mirror", "tail", "bias", "sense", "reference", "ny"]
        self.zero = self.pcell("rppd", w=um(amplifier.zero.width_um), l=um(amplifier.zero.length_um), b="0")
        self.zero_pitch = snap(self.zero.dbbox().width() + PART_GAP)

    def draw_amplifier(self, left, top, supply):
        """Amplifier row under the decoupling, its VDD column rising to a pad in the band above."""
        values, canvas = self.values, self.canvas
        row = self.amplifier_row = Row(canvas, self.amplifier_nets, top)
        activ_top = row.activ_top
        ends = sorted(geometry(self.zero, "Metal1"), key=lambda item: item.bottom)
        zero_span = ends[-1].top - ends[0].bottom
        tallest = max(part.height for part in self.amplifier_pmos + self.amplifier_nmos)
        activ_bottom = snap(min(activ_top - tallest, activ_top + 0.75 - zero_span + 1.0))
        strap_bottom, strap_top = activ_bottom - 2.8, activ_bottom - 1.8

        # place the PMOS groups and taps
        nwell_left = snap(left + 1.0 + PART_GAP)
        x = nwell_left + 0.5
        downs, columns = {}, []
        for part in self.amplifier_pmos:
            part.place(canvas, x, activ_top)
            x = part.activ.left + part.width + PART_GAP
            if isinstance(part, Tap):
                columns.append(part.activ.left)
            else:
                downs[part] = row.draw(part, strap_bottom)
        nwell, ntap = self.draw_nwell(nwell_left, columns[0], x - PART_GAP, activ_top, activ_bottom, columns)

        # place the NMOS groups
        x = snap(nwell.right + 1.0)
        for part in self.amplifier_nmos:
            part.place(canvas, x, activ_top)
            x = part.activ.left + part.width + PART_GAP
        ptap = box(nwell.right + 0.5, activ_bottom - 1.1, x - PART_GAP, activ_bottom - 0.5)
        for part in self.amplifier_nmos:
            downs[part] = row.draw(part, strap_bottom)
        canvas.ptap(ptap)
        for part, centres in downs.items():
            tap = ptap if part.source == "VSS" else ntap
            for centre in centres:
                canvas.vias(1, box(centre - 0.145, tap.bottom, centre + 0.145, tap.top))
        self.draw_upper_tie(self.amplifier_nmos, downs, ptap.left, ptap.right, activ_top)

        # strap the sources
        vdd = [centre for part in self.amplifier_pmos if isinstance(part, Part) for centre in downs[part]]
        vss = [centre for part in self.amplifier_nmos for centre in downs[part]]
        canvas.rect("Metal2", box(left, strap_bottom, max(vdd) + 0.145, strap_top))
        canvas.rect("Metal2", box(left, strap_bottom, left + 1.0, supply.top))
        canvas.stack(2, 5, supply)
        canvas.vias(5, supply, 0.1, 0.1)
        self.amplifier_vss = canvas.rect("Metal2", box(min(vss) - 0.145, strap_bottom, max(vss) + 0.145, strap_top))

        # chain RZ from comp to error
        count = values.amplifier.zero_segments
        start = x - self.zero.dbbox().left
        heads = []
        for index in range(count):
            dx, dy = snap(start + index * self.zero_pitch), snap(activ_top + 0.75 - ends[-1].top)
            canvas.place(self.zero, dx, dy)
            heads.append({"bottom": ends[0].moved(dx, dy), "top": ends[-1].moved(dx, dy)})
        entry = heads[0]["top"]
        canvas.vias(1, entry)
        row.stub("comp", entry.left, entry.right, entry.bottom)
        side = "bottom"
        for index in range(1, count):
            a, b = heads[index - 1][side], heads[index][side]
            canvas.rect("Metal1", box(a.left, a.bottom, b.right, a.top))
            side = "top" if side == "bottom" else "bottom"
        exit = heads[-1][side]
        canvas.vias(1, exit)
        row.stub("error", exit.left, exit.right, exit.bottom)
        self.amplifier_right = heads[-1]["top"].right

    def draw_crossings(self):
        """The amplifier's nets from the loop row down to the amplifier, past the damping resistor's landings."""
        canvas = self.canvas
        half = LINE_WIDTH / 2
        upper, lower = self.landings
        first = self.crossings[0][1]
        target = max(max(upper.right, lower.right) + 0.6 + half, self.amplifier_right + 1.0 + half)
        shift = snap(max(0.0, target - first))
        if self.crossings[-1][1] + shift + half > self.decap_box.right - 1.0:
            fail("the amplifier and its nets do not fit under the decoupling")
        if self.crossing_bottom - 0.8 - len(self.crossings) * LINE_PITCH < self.vss_rail.bottom + 0.3:
            fail("no room under the loop row to step the amplifier's nets aside")
        row = self.amplifier_row
        for net, centre in self.crossings:
            row.reach(net, centre + shift - half, centre + shift + half)
        row.lay()

        # step aside under the rail, rightmost first
        top = self.crossing_bottom
        for index, (net, centre) in enumerate(self.crossings):
            turn = snap(top - 0.8 - (len(self.crossings) - 1 - index) * LINE_PITCH)
            bottom, ceiling = row.tracks[net]
            canvas.rect("Metal1", box(centre - half, turn - half, centre + half, top))
            canvas.rect("Metal1", box(centre - half, turn - half, centre + shift + half, turn + half))
            canvas.rect("Metal1", box(centre + shift - half, bottom, centre + shift + half, turn + half))
            pad = canvas.rect("Metal2", box(centre + shift - half, bottom, centre + shift + half, ceiling))
            canvas.vias(1, pad)
            canvas.vias(2, pad)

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

    def draw_mos_cap(self, sign, half):
        """MOS capacitor under one output plate; sign -1 is the source side, +1 the drain side."""
        canvas = self.canvas
        cell = self.caps[sign]
        activ = geometry(cell, "Activ")[0]
        near = self.reach + 1.0
        dx = snap(-near - activ.right if sign < 0 else near - activ.left)
        dy = snap(self.drain_y + 0.3 + STRAP + 0.25 - activ.bottom)
        canvas.place(cell, dx, dy)
        activ = activ.moved(dx, dy)
        centres = [snap(item.center().x + dx) for item in geometry(cell, "Metal1")]
        gates = [item.moved(dx, dy) for item in geometry(cell, "GatPoly")]
        outer = abs(activ.left if sign < 0 else activ.right) + 0.5
        if half - outer < LINE:
            fail("the MOS capacitor does not fit beside its output land")

        # The source side bar is the VDD line's end at the block edge. The drain side bar stays beside its
        # capacitor, so that the drain carries no more metal than it needs.
        low, high = (half - LINE, half) if sign < 0 else (outer, outer + SIDE)
        side = box(sign * low, activ.bottom - 0.25 - STRAP, sign * high, activ.top + 0.25 + STRAP)

        # join the gates at both ends, at least 0.3 um wide for a contact, and frame them on Metal1 from the
        # outer side bar
        inner = centres[-1] + 0.43 if sign < 0 else centres[0] - 0.43
        low, high = gates[0].left, gates[-1].right
        if high - low < 0.3:
            middle = (low + high) / 2
            low, high = snap(middle - 0.15), snap(middle + 0.15)
        for edge, direction in ((activ.top, 1), (activ.bottom, -1)):
            canvas.rect("GatPoly", box(low, edge + direction * 0.12, high, edge + direction * 0.56))
            canvas.contacts(box(low, edge + direction * 0.30, high, edge + direction * 0.46), 0.07, 0.0)
            canvas.rect("Metal1", box(side.left if sign < 0 else side.right, edge + direction * 0.25, inner,
                                      edge + direction * (0.25 + STRAP)))
        canvas.rect("Metal1", side)
        for centre in centres:
            metal = canvas.rect("Metal1", box(centre - 0.13, activ.bottom, centre + 0.13, activ.top))
            canvas.vias(1, metal, 0.035, 0.05)
        sheet = box(centres[0] - 0.145, activ.bottom, centres[-1] + 0.145, activ.top)
        return side, sheet

    def join_plate(self, metal, cout):
        """Fill Metal5 between a MOS capacitor on its output's net and that output's bottom plate.

        Under a small output MIM the capacitor's Metal5 starts just above the plate, which the PCell draws
        0.6 um outside its MIM, and a gap under M5.f's 0.6 um would be a notch or a space fault."""
        plate = cout.enlarged(0.6, 0.6)
        left, right = max(metal.left, plate.left), min(metal.right, plate.right)
        if right - left >= 0.3 and plate.top < metal.bottom < plate.top + 0.6:
            self.canvas.rect("Metal5", box(left, plate.top - 0.1, right, metal.bottom + 0.1))

    def draw_mos_caps(self, half, band):
        canvas = self.canvas
        self.caps_top = None

        # stack the source capacitor into COUT1's bottom plate and feed its gate from a VDD line at the left edge
        if -1 in self.caps:
            side, sheet = self.draw_mos_cap(-1, half)
            self.caps_top = max(side.top, sheet.top)
            canvas.stack(2, 5, sheet)
            self.join_plate(sheet, self.cout[0])
            canvas.stack(1, 4, side)
            line = box(side.left, band, side.left + LINE, side.top)
            for level in (3, 4):
                canvas.rect(METALS[level], line)
                self.island_drops.append((level, line))

        # gate the drain capacitor from COUT2's bottom plate and drop its sources onto the ring tie
        if 1 in self.caps:
            side, sheet = self.draw_mos_cap(1, half)
            self.caps_top = max(self.caps_top or side.top, side.top, sheet.top)
            canvas.stack(1, 5, side)
            self.join_plate(side, self.cout[1])
            plate = self.cout[1].right + 0.6
            if side.left > plate - 1.0:
                canvas.rect("Metal5", box(plate - 1.0, side.bottom, side.left + 0.1, side.top))
            tie = box(sheet.left, self.drain_y - 0.8, sheet.right, self.drain_y)
            canvas.rect("Metal2", box(sheet.left, tie.bottom, sheet.right, sheet.top))
            canvas.vias(1, tie)

    def draw_supplies(self, half, top):
        canvas = self.canvas

        # lay the VSS rail on Metal2 to Metal5 and the VDD rail on TopMetal1 above the decoupling
        bottom = snap(top - 0.4 - ISLAND - 0.7 - RAIL)
        self.vss_rail = box(-half, bottom, half, bottom + RAIL)
        canvas.stack(2, 5, self.vss_rail)
        self.vdd_rail = canvas.rect("TopMetal1", box(-half, bottom, half, top))

        # The rail carries its own via arrays, so a drop into it adds only Via1 and keeps the cuts on one grid.
        # A Metal1 drop above the damping resistor's upper landing, which meets the rail's lower edge, stops
        # M1.e's 0.22 um above it.
        landing = self.damping_half_width() + LANDING_SPACE
        for low, column in self.rail_drops:
            foot = 0.1
            if low == 1 and column.right > -landing and column.left < landing:
                foot = LANDING_SPACE
            area = box(column.left, self.vss_rail.bottom + foot, column.right, self.vss_rail.top - 0.1)
            for piece in slotted(box(column.left, area.bottom, column.right, column.bottom + 0.1)):
                canvas.rect(METALS[low], piece)
            if low == 1:
                canvas.vias(1, area)

        # Keep the VDD islands 0.7 um off the VSS rail, since M5.f asks for 0.6 um beside wide Metal5. Drops
        # that overlap share one island, so that no two via arrays overlap.
        island_bottom = self.vss_rail.top + 0.7
        groups = []
        for low, column in sorted(self.island_drops, key=lambda item: item[1].left):
            for piece in slotted(box(column.left, island_bottom, column.right, column.bottom + 0.1)):
                canvas.rect(METALS[low], piece)
            if groups and column.left < groups[-1][2] + 1.0:
                groups[-1] = [min(low, groups[-1][0]), groups[-1][1], max(column.right, groups[-1][2])]
            else:
                groups.append([low, column.left, column.right])
        for low, left, right in groups:
            area = box(left, island_bottom, right, island_bottom + ISLAND)
            canvas.stack(low, 5, area)
            canvas.vias(5, area, 0.1, 0.1)
        return bottom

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

    def damping_cell(self):
        if self.damping is None:
            damping = self.values.damping
            self.damping = self.pcell("rsil", w=um(damping.width_um), l=um(damping.length_um))
        return self.damping

    def damping_half_width(self):
        """Half the width of the damping resistor's landings, which are centred on the axis."""
        ends = geometry(self.damping_cell(), "Metal1")
        return max(item.width() for item in ends) / 2 + FLANK

    def draw_damping(self, top):
        canvas = self.canvas
        cell = self.damping_cell()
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
        self.landings = (upper, lower)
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

    def draw_inputs(self):
        values, canvas = self.values, self.canvas
        cout_top = self.cout[0].top
        plate_top = cout_top - self.cout_inset
        cin, cin_cell = values.cin, self.mim(values.cin)

        # Under a small output MIM the MOS capacitors reach above it. The input plates then keep M5.f's 0.6 um
        # from their Metal5, which the PCell draws 0.6 um outside its MIM.
        clear = -math.inf if self.caps_top is None else self.caps_top + PLATE_CLEAR

        # place CIN above M1 and bring the gate up to its top plate
        bottom = snap(max(cout_top + 1.5, plate_top + TM1_SPACE - self.inset(cin_cell, cin), self.gate_pad.top + 0.9,
                          clear))
        self.cin = box(-cin.width_um / 2, bottom, -cin.width_um / 2 + cin.width_um, bottom + cin.length_um)
        canvas.place(cin_cell, self.cin.left, self.cin.bottom)
        canvas.rect("TopMetal1", box(self.gate_pad.left, self.gate_pad.bottom, self.gate_pad.right, bottom + 1.2))

        # place CS over COUT1 and CD over COUT2 as mirror images, each tied to its output's bottom plate
        self.cs = self.cd = None
        if values.cs is None and values.cd is None:
            return
        link = snap(max(plate_top + TM1_SPACE, cout_top + 0.6))
        bottom = snap(max(link + 2.7, clear))
        low, high = 0.0, math.inf
        for rect, sign in ((values.cs, -1), (values.cd, 1)):
            if rect is None:
                continue
            width, length = rect.width_um, rect.length_um
            outer = max(self.cout[1].right, self.cin.right + 1.7 + width)
            cap = box(sign * outer, bottom, sign * (outer - width), bottom + length)
            canvas.place(self.mim(rect), cap.left, cap.bottom)
            if sign < 0:
                self.cs = cap
            else:
                self.cd = cap
            low = max(low, outer - width + 0.4, self.cout[1].left + 0.4)
            high = min(high, outer - 0.4, self.cout[1].right - 0.4)
        if high - low < 2.0:
            fail("CS and CD do not overlap their outputs enough for the plate ties")
        centre, reach = (low + high) / 2, min(1.5, (high - low) / 2)
        for sign in (-1, 1):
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
        columns = (box(outer.left, floor.top + 0.2, sides["left"].right + COLUMN, outer.top),
                   box(sides["right"].left - COLUMN, floor.top + 0.2, outer.right, outer.top))
        for column in columns:
            canvas.stack(1, 5, column)
            for level in range(1, 6):
                canvas.rect(METALS[level], box(column.left, floor.top - 0.1, column.right, column.top))

        # tie the dummies sideways to the ring columns
        for leg, column in zip(self.dummy_legs, columns):
            if leg.left < 0:
                canvas.rect("Metal1", box(column.right - 0.1, leg.bottom, leg.left + 0.1, leg.top))
            else:
                canvas.rect("Metal1", box(leg.right - 0.1, leg.bottom, column.left + 0.1, leg.top))

        # tie the amplifier's VSS strap to the right column
        strap = self.amplifier_vss
        canvas.rect("Metal2", box(strap.right - 0.1, strap.bottom, columns[1].left + 0.1, strap.top))

        # tie CS to the left side of the ring and CD to the right side
        if self.cs is not None:
            canvas.rect("Metal5", box(sides["left"].left, self.cs.bottom, self.cs.left, self.cs.top))
        if self.cd is not None:
            canvas.rect("Metal5", box(self.cd.right, self.cd.bottom, sides["right"].right, self.cd.top))

        # Tie the inner ring to the outer one under both outputs, as wide as the inner ring's sides allow. A tie
        # of 10 um or more is slotted across, because M1.f would then hold the core ring and the MOS capacitor
        # frames 0.6 um away.
        reach = self.drain_y
        spans = [(-reach, reach)] if 2 * reach < WIDE_TIE else [(-reach, -SLOT / 2), (SLOT / 2, reach)]
        for low, high in spans:
            canvas.rect("Metal1", box(sides["left"].right - 0.1, low, self.core_ring.left + RING / 2, high))
            canvas.rect("Metal1", box(self.core_ring.right - RING / 2, low, sides["right"].left + 0.1, high))

        # Run a substrate tie between the rings along the top of each join. The MOS capacitors stand just above,
        # and the middle of a long one lies more than LU.b's 20 um from either ring. The tie stays 0.3 um clear of
        # both rings, because joined to them it would become part of the ring, leaving the plates above it in no
        # ring's interior.
        bottom, top = snap(reach - 0.9), snap(reach - 0.2)
        for left, right in ((sides["left"].right, self.core_ring.left), (self.core_ring.right, sides["right"].left)):
            strip = box(left + 0.3, bottom, right - 0.3, top)
            canvas.rect("Activ", strip)
            canvas.rect("pSD", box(left, bottom - 0.1, right, top + 0.1))
            canvas.contacts(strip, 0.1, 0.2)

        # bring the ports to the edges
        for plate, edge in ((self.cout[0], outer.left), (self.cout[1], outer.right)):
            inside = plate.left + 1.2 if edge < 0 else plate.right - 1.2
            canvas.rect("TopMetal1", box(edge, -STUB / 2, inside, STUB / 2))
        port = box(outer.right - STUB, -STUB / 2, outer.right, STUB / 2)
        canvas.pin(6, "RFOUT1", mirror(port))
        canvas.pin(6, "RFOUT2", port)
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
        self.plan_loop()
        self.plan_amplifier()

        # size the rows to the widest of them
        cout_half = self.cout[1].right + 0.6
        row = max(-self.array_left, self.array_right, self.split_right + self.pmos_width,
                  (LINE + 0.6 + self.nmos_width + self.corridor + self.pmos_width) / 2)
        self.caps = {}
        for fingers, sign in ((values.source_cap_fingers, -1), (values.drain_cap_fingers, 1)):
            if fingers:
                self.caps[sign] = cell = self.transistor("nmos", values.finger_width_um, values.length_um, fingers)
                row = max(row, self.reach + 1.0 + geometry(cell, "Activ")[0].width() + 0.5 + LINE)
        height = values.cin.length_um + values.cout.length_um + 45.0
        grid = self.plan_decap(max(2 * cout_half, 2 * row), height)
        half = snap(max(cout_half, values.cin.width_um / 2 + 0.6, row, grid / 2))
        top = snap(min(self.source_bus.bottom, self.source_land.bottom) - 0.5)

        print("  placing the resistor array, the bias loop and CC")
        self.draw_array(top)
        band = self.draw_loop(-half, self.array_bottom - 0.8)
        band = snap(min(band, self.cout[0].bottom + self.cout_inset - TM1_SPACE))
        self.connect_array()
        self.draw_compensation(band)

        print("  placing the MOS capacitors")
        self.draw_mos_caps(half, band)

        print("  placing the supply band, the damping resistor and the decoupling")
        rail = self.draw_supplies(half, band)
        plane = self.draw_damping(rail)
        self.draw_decap(plane - 0.65)

        print("  placing the amplifier under the decoupling")
        left = self.decap_box.left + 0.5
        self.draw_amplifier(left, plane - 1.0, box(left, plane + 1.0, left + 2.0, plane + 3.0))
        self.draw_crossings()

        print("  placing CIN, CS and CD")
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
    if values.scheme != "servo":
        fail(f"{path}: bias scheme {values.scheme} has no layout; only the servo scheme is drawn")
    print(f"cscd layout: sizing {path}")
    print(f"  M1 {values.fingers} x {values.finger_width_um} um, R1 {values.r1_segments}, R2 {values.r2_segments},"
          f" RB {values.rb_series}, {values.decoupling_units} decoupling units,"
          f" RDAMP {values.damping.width_um} x {values.damping.length_um} um")
    print(f"  MOS capacitors {values.source_cap_fingers} on source, {values.drain_cap_fingers} on drain,"
          f" loop ratio {values.loop.ratio}, {values.loop.output_fingers} output fingers,"
          f" CC {values.amplifier.compensation.width_um} um, RZ {values.amplifier.zero_segments} units")
    balun = Balun(values)
    try:
        balun.build()
    except LayoutError as error:
        fail(str(error))
    output = Path(globals().get("output") or "build/gds/cscd.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    balun.layout.write(str(output))
    print(f"cscd layout: wrote {output}")


main()
