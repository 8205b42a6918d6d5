# SG13G2 layout helpers

import math

import klayout.db as db

GRID = 0.005
LIBRARY = "SG13_dev"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
PIN, LABEL = 2, 25
METALS = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1"}

# cut, size, space, space inside a large array, enclosure
CUTS = {
    1: ("Via1", 0.19, 0.22, 0.29, 0.05),
    2: ("Via2", 0.19, 0.22, 0.29, 0.05),
    3: ("Via3", 0.19, 0.22, 0.29, 0.05),
    4: ("Via4", 0.19, 0.22, 0.29, 0.05),
    5: ("TopVia1", 0.42, 0.42, 0.42, 0.42),
}

# guard ring width, in um
RING = 0.6


def snap(value):
    return round(value / GRID) * GRID


def snap_down(value):
    return math.floor(value / GRID + 1e-6) * GRID


class LayoutError(RuntimeError):
    pass


def box(x1, y1, x2, y2):
    return db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


def slotted(area, limit=25.0, gap=1.0):
    """Pieces of a wide sheet, split along x, so that none reaches the 30 um of the kit's slit rules."""
    if area.width() <= limit or area.height() <= limit:
        return [area]
    count = math.ceil((area.width() + gap) / (limit / 2 + gap))
    piece = (area.width() - (count - 1) * gap) / count
    return [box(area.left + index * (piece + gap), area.bottom, area.left + index * (piece + gap) + piece, area.top)
            for index in range(count)]


def mirror(area):
    """The box reflected about the block's vertical axis, for routes that must match on both sides."""
    return box(-area.right, area.bottom, -area.left, area.top)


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

    @classmethod
    def create(cls, name):
        """A new SG13G2 layout of one top cell, on a 1 nm database unit."""
        layout = db.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        return cls(layout, layout.create_cell(name))

    def pcell(self, name, **parameters):
        """A variant of one of the kit's device PCells, with every parameter given as a string."""
        cell = self.layout.create_cell(name, LIBRARY, parameters)
        if cell is None:
            raise LayoutError(f"no PCell {LIBRARY}.{name}; KLAYOUT_PATH must name the kit's klayout folder")
        return cell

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
            raise LayoutError(f"no {name} fits in {area}")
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

    def ptap(self, area):
        """Contacted substrate tie, covered by Metal1 and pSD."""
        self.rect("Activ", area)
        self.rect("Metal1", area)
        self.contacts(area, 0.1, 0.2)
        self.rect("pSD", area.enlarged(0.1, 0.1))

    def stack(self, low, high, area):
        for level in range(low, high + 1):
            self.rect(METALS[level], area)
        for level in range(low, high):
            self.vias(level, area)

    def mirrored(self, name, area):
        """One shape and its mirror image about the vertical axis."""
        return self.rect(name, area), self.rect(name, mirror(area))

    def pin(self, level, text, area):
        """A port on metal: its pin box and its label, in the top cell."""
        number = LAYERS[METALS[level]][0]
        self.cell.shapes(self.layout.layer(number, PIN)).insert(area)
        centre = area.center()
        self.cell.shapes(self.layout.layer(number, LABEL)).insert(db.DText(text, centre.x, centre.y))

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


