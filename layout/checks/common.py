# Layout check machinery

import argparse
import math
import os
import re
import sys
import traceback
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# Metals, vias and their labels come from the kit's layer map. The map holds no front-end layer, so Activ,
# pSD, NWell and the rest come from the kit's layer properties.
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
MAPPED = METALS + VIAS


class CheckError(RuntimeError):
    pass


@dataclass
class Violation:
    item: str
    x: float
    y: float
    text: str

    def line(self):
        return f"{self.item} at ({self.x:.3f}, {self.y:.3f}) um: {self.text}"


def say(name, text):
    print(f"{name}: {text}", flush=True)


# options

def kit_file(name):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError(f"PDK_ROOT is not set, so the kit's {name} cannot be found")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / name


def options(variables):
    """Options from klayout -rd NAME=VALUE, or from the command line under a Python with the klayout module."""
    if "gds" in variables:
        found = {name: variables.get(name) for name in ("gds", "layer_map", "layer_properties", "pending")}
    elif len(sys.argv) < 2:
        raise CheckError("give the GDS with -rd gds=FILE, or as the first argument")
    else:
        parser = argparse.ArgumentParser()
        parser.add_argument("gds")
        parser.add_argument("--layer-map")
        parser.add_argument("--layer-properties")
        parser.add_argument("--pending")
        found = vars(parser.parse_args())
    found["layer_map"] = Path(found["layer_map"] or kit_file("sg13g2.map"))
    found["layer_properties"] = Path(found["layer_properties"] or kit_file("sg13g2.lyp"))
    return found


# kit layers

def _read(path, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: {what} cannot be read: {error}") from error


def read_map(path):
    """Drawing and label layers of the layer map, as Metal1 and Metal1.label."""
    layers = {}
    for line in _read(path, "layer map").splitlines():
        fields = line.split()
        if line.startswith("#") or len(fields) != 4 or not (fields[2].isdigit() and fields[3].isdigit()):
            continue
        name, purposes, pair = fields[0], fields[1].split(","), (int(fields[2]), int(fields[3]))
        if name == "NAME":
            layers.setdefault(f"{fields[1].split('/')[0]}.label", pair)
        elif "NET" in purposes or "VIA" in purposes:
            layers.setdefault(name, pair)
    if not layers:
        raise CheckError(f"{path}: no layer in the layer map")
    return layers


def read_properties(path):
    """Layers of the KLayout layer properties, as Activ.drawing."""
    try:
        root = ElementTree.fromstring(_read(path, "layer properties"))
    except ElementTree.ParseError as error:
        raise CheckError(f"{path}: layer properties are not XML: {error}") from error
    layers = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source") or ""
        match = re.match(r"\s*(\d+)/(\d+)", source)
        if name and match:
            layers.setdefault(name.strip(), (int(match.group(1)), int(match.group(2))))
    if not layers:
        raise CheckError(f"{path}: no layer in the layer properties")
    return layers


class Kit:
    def __init__(self, layer_map, layer_properties):
        self.map_path, self.properties_path = layer_map, layer_properties
        self.mapped = read_map(layer_map)
        self.properties = read_properties(layer_properties)

    def layer(self, name):
        """GDS layer and datatype of Metal1, Metal1.label or Activ.drawing."""
        if name.split(".")[0] in MAPPED:
            if name not in self.mapped:
                raise CheckError(f"{self.map_path}: {name} is not in the layer map")
            return self.mapped[name]
        if name not in self.properties:
            raise CheckError(f"{self.properties_path}: {name} is not in the layer properties")
        return self.properties[name]


# layout

def load(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot read the GDS: {error}") from error
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path}: the GDS holds no cell")
    if len(tops) > 1:
        raise CheckError(f"{path}: the GDS holds {len(tops)} top cells ({', '.join(cell.name for cell in tops)})")
    if tops[0].bbox().empty():
        raise CheckError(f"{path}: top cell {tops[0].name} is empty")
    return layout, tops[0]


class Shapes:
    """Flattened, merged regions of one layout's layers, by kit name."""

    def __init__(self, layout, top, kit):
        self.layout, self.top, self.kit = layout, top, kit
        self.cache = {}

    def __getitem__(self, name):
        if name not in self.cache:
            index = self.layout.find_layer(*self.kit.layer(name))
            region = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            self.cache[name] = region.merged()
        return self.cache[name]

    def extent(self):
        return db.Region(self.top.bbox().enlarged(1000, 1000))

    def pwell(self):
        """Substrate outside NWell and outside a PWell block, as the kit deck derives it."""
        return self.extent() - self["NWell.drawing"] - self["PWell.block"]

    def texts(self, name):
        """Labels drawn in the top cell on one layer, as (text, point in dbu)."""
        index = self.layout.find_layer(*self.kit.layer(name))
        if index is None:
            return []
        return [(shape.text.string, shape.text.trans.disp) for shape in self.top.shapes(index).each()
                if shape.is_text()]

    def um(self, value):
        return value * self.layout.dbu

    def dbu(self, value):
        return int(round(value / self.layout.dbu))


def reach(region, distance):
    """Everything within distance (dbu) of region, on a circle of enough sides to stay within 1 dbu of it.

    The polygon is inscribed, so the reach is never overstated, and it has a vertex on each axis, so the
    reach across a straight edge is exact."""
    if region.is_empty():
        return db.Region()
    sides = 4 * max(8, math.ceil(math.pi / math.acos(1 - 1 / max(distance, 1)) / 4))
    circle = db.Polygon([db.Point(round(distance * math.cos(2 * math.pi * index / sides)),
                                  round(distance * math.sin(2 * math.pi * index / sides)))
                         for index in range(sides)])
    return region.minkowski_sum(circle).merged()


def distance_to(point, polygons):
    """Least distance in dbu from a point to any of the polygons, 0 inside one."""
    least = math.inf
    for polygon in polygons:
        if polygon.inside(point):
            return 0.0
        for edge in polygon.each_edge():
            least = min(least, edge_distance(edge, point))
    return least


def edge_distance(edge, point):
    dx, dy = edge.dx(), edge.dy()
    length = dx * dx + dy * dy
    share = 0.0 if length == 0 else max(0.0, min(1.0, ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length))
    return math.hypot(point.x - (edge.p1.x + share * dx), point.y - (edge.p1.y + share * dy))


def farthest(piece, polygons, step):
    """The point of piece farthest from every polygon, on a grid of at most step (dbu), and its distance."""
    box = piece.bbox()
    columns = max(1, math.ceil(box.width() / step))
    rows = max(1, math.ceil(box.height() / step))
    best = (-1.0, box.center())
    for column in range(columns + 1):
        for row in range(rows + 1):
            point = db.Point(box.left + round(column * box.width() / columns),
                             box.bottom + round(row * box.height() / rows))
            if piece.inside(point):
                best = max(best, (distance_to(point, polygons), point), key=lambda entry: entry[0])
    return best


def centre(shapes, box):
    return shapes.um(box.center().x), shapes.um(box.center().y)


# pending rows and result

def pending_key(name, block, item):
    return f"own:{name}/{block}/{item}"


def held_rows(pending, name):
    """Rows own:NAME/BLOCK/ITEM of the pending list, as (block, item)."""
    path = Path(pending)
    if not path.is_file():
        raise CheckError(f"{path}: pending list is missing")
    prefix = f"own:{name}/"
    rows = set()
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#") or not line.split()[0].startswith(prefix):
            continue
        block, _, item = line.split()[0][len(prefix):].partition("/")
        rows.add((block, item))
    return rows


def settle(name, gds, violations, items, pending):
    """Print every violation and the result; a miss is allowed only where the pending list holds its item."""
    gds = Path(gds)
    block = gds.stem
    held, stale = set(), []
    if pending is not None:
        for row_block, item in sorted(held_rows(pending, name)):
            if row_block == block:
                held.add(item)
            elif not (gds.parent / f"{row_block}.gds").is_file():
                stale.append(f"pending: {pending_key(name, row_block, item)} names no GDS in {gds.parent}")

    # every violation, held or not
    missed = {violation.item for violation in violations}
    for violation in violations:
        state = "open" if violation.item in held else "violation"
        print(f"{state}: {violation.line()}", flush=True)

    # a held item must still miss
    for item in sorted(held - missed):
        reason = "passes, so its pending row must go" if item in items else "is no item of the check"
        stale.append(f"pending: {pending_key(name, block, item)} {reason}")
    for line in stale:
        print(line, flush=True)

    unheld = missed - held
    count = f"{len(violations)} violation{'s' if len(violations) != 1 else ''}"
    if unheld or stale:
        say(name, f"FAIL on {gds}, {count}" + (f" ({', '.join(sorted(unheld))} not held)" if held else ""))
        return 1
    if missed:
        say(name, f"OPEN on {gds}, {count}, every item held in {pending}")
        return 0
    say(name, f"PASS on {gds}")
    return 0


def main(name, items, measure, variables):
    """Run one check on one GDS and exit 0 on a pass, 1 on a violation and 2 when it cannot check."""
    try:
        found = options(variables)
        kit = Kit(found["layer_map"], found["layer_properties"])
        say(name, f"reading {found['gds']} with layers of {kit.map_path} and {kit.properties_path}")
        layout, top = load(found["gds"])
        violations = measure(Shapes(layout, top, kit), lambda text: say(name, text))
        code = settle(name, found["gds"], violations, items, found["pending"])
    except CheckError as error:
        say(name, f"FAIL, cannot check: {error}")
        sys.exit(2)
    except Exception:
        traceback.print_exc()
        say(name, "FAIL, the check crashed")
        sys.exit(2)
    sys.exit(code)
