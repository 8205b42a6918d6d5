"""Second extraction with klayout-pex, held against sign-off's"""

import argparse
import csv
import importlib
import math
import re
import shlex
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

# limits of the net comparison: 20 percent of sign-off's figure or 5 fF, whichever is larger
RELATIVE = 0.20
ABSOLUTE_FF = 5.0

# a MIM's extracted plate capacitance against the kit's area and perimeter figures
PLATE_TOLERANCE = 0.10

ENGINE = ["--pdk", kit.KIT, "--2.5D", "--mode", "CC"]

# element letter that the kit's KLayout LVS deck reads for each model
ELEMENT = {kit.NMOS: "M", kit.PMOS: "M", kit.RESISTOR: "R", kit.LOW_RESISTOR: "R", "rhigh": "R", kit.MIM: "C"}

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
PARAMETER = re.compile(r"[A-Za-z_]\w*=\S+")


class ExtractionError(RuntimeError):
    pass


def say(text):
    print(f"extraction: {text}", flush=True)


def spice_value(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ExtractionError(f"not a SPICE number: {text!r}")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


@dataclass
class Element:
    name: str
    nodes: tuple
    model: str = None
    value: float = None
    params: dict = field(default_factory=dict)


@dataclass
class Netlist:
    cell: str
    ports: tuple
    devices: list
    capacitors: list
    resistors: list


def logical_lines(text):
    """Lines joined over '+' continuations, with comments and blank lines dropped, each with its number."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise ExtractionError(f"line {number}: continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:].strip())
        else:
            joined.append((number, stripped))
    return joined


def parse_element(number, words):
    name = words[0]
    letter = name[0].upper()
    nodes = [word.replace("\\", "") for word in words[1:]]
    if letter in "CR":
        if len(words) != 4:
            raise ExtractionError(f"line {number}: {name} is not NAME NODE NODE VALUE")
        try:
            value = spice_value(words[3])
        except ExtractionError as error:
            raise ExtractionError(f"line {number}: {error}") from None
        return Element(name, tuple(nodes[:2]), value=value)
    if letter == "X":
        first = next((index for index, word in enumerate(words) if "=" in word), len(words))
        if first < 3:
            raise ExtractionError(f"line {number}: {name} has no nodes and model")
        params = {}
        for word in words[first:]:
            if not PARAMETER.fullmatch(word):
                raise ExtractionError(f"line {number}: {word!r} is no parameter of {name}")
            key, value = word.split("=", 1)
            params[key.lower()] = value
        return Element(name, tuple(nodes[:first - 2]), model=words[first - 1].lower(), params=params)
    raise ExtractionError(f"line {number}: element {name} is of no kind that an extracted netlist holds")


def read_netlist(path, cell):
    """The subcircuit CELL of a flat extracted netlist: devices, capacitors and resistors."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: netlist is missing")
    definitions, current = [], None
    for number, line in logical_lines(path.read_text(errors="replace")):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise ExtractionError(f"{path}:{number}: unexpected .subckt")
            current = Netlist(words[1], tuple(words[2:]), [], [], [])
        elif keyword == ".ends":
            if current is None:
                raise ExtractionError(f"{path}:{number}: .ends outside a subcircuit")
            definitions.append(current)
            current = None
        elif keyword == ".end":
            break
        elif keyword.startswith("."):
            raise ExtractionError(f"{path}:{number}: {words[0]} has no place in an extracted netlist")
        elif current is None:
            raise ExtractionError(f"{path}:{number}: element outside a subcircuit")
        else:
            try:
                element = parse_element(number, words)
            except ExtractionError as error:
                raise ExtractionError(f"{path}: {error}") from None
            {"C": current.capacitors, "R": current.resistors, "X": current.devices}[element.name[0].upper()].append(
                element)
    if current is not None:
        raise ExtractionError(f"{path}: subcircuit {current.cell} has no .ends")

    # klayout-pex 0.6.12 repeats the cell as an empty definition after the netlist, so empty ones are dropped
    named = [netlist for netlist in definitions if netlist.cell.lower() == cell.lower()]
    filled = [netlist for netlist in named if netlist.devices or netlist.capacitors or netlist.resistors]
    if not filled:
        raise ExtractionError(f"{path}: no subcircuit {cell} with elements")
    if len(filled) > 1:
        raise ExtractionError(f"{path}: {len(filled)} subcircuits named {cell}")
    if any(netlist.ports != filled[0].ports for netlist in named):
        raise ExtractionError(f"{path}: the definitions of {cell} differ in their ports")
    return filled[0]


def magic_net(node):
    """The schematic net of one piece of a net in Magic's resistance extraction (NET__piece)."""
    return node.split("__", 1)[0]


def net_capacitance(netlist, naming=None):
    """Wiring capacitance on each net in fF: every capacitor to another net, none within one net."""
    naming = naming or (lambda node: node)
    totals = {}
    for capacitor in netlist.capacitors:
        first, second = (naming(node) for node in capacitor.nodes)
        if first == second:
            continue
        if not math.isfinite(capacitor.value) or capacitor.value < 0:
            raise ExtractionError(f"{capacitor.name}: capacitance {capacitor.value!r} is no figure")
        for net in (first, second):
            totals[net] = totals.get(net, 0.0) + capacitor.value * 1e15
    return totals


@dataclass
class Row:
    net: str
    signoff_ff: float
    second_ff: float

    @property
    def difference_ff(self):
        return abs(self.second_ff - self.signoff_ff)

    @property
    def limit_ff(self):
        return max(RELATIVE * self.signoff_ff, ABSOLUTE_FF)

    @property
    def passed(self):
        return self.difference_ff <= self.limit_ff

    @property
    def share(self):
        return self.difference_ff / self.limit_ff


def compare(signoff, second, nets):
    """One row for each net, sign-off's figure against the second extraction's; a missing net fails."""
    if not nets:
        raise ExtractionError("no nets to compare")
    rows = []
    for net in nets:
        for name, totals in (("sign-off's", signoff), ("the second", second)):
            if net not in totals:
                raise ExtractionError(f"net {net} is missing from {name} extraction")
        rows.append(Row(net, signoff[net], second[net]))
    return rows


def worst(rows):
    """The row whose difference takes the largest share of its limit."""
    if not rows:
        raise ExtractionError("no rows")
    return max(rows, key=lambda row: row.share)


# schematic side

def kit_schematic(text):
    """The schematic with each kit device as the element that the kit's KLayout LVS deck reads.

    The deck takes devices by their element letter (M, R, C) and flattens X calls of the kit's models
    away, which left the schematic side of the comparison with no device."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and not line.startswith("+"):
            models = [word.lower() for word in words[1:] if "=" not in word]
            letter = ELEMENT.get(models[-1]) if models else None
            if letter:
                line = letter + line.lstrip()[1:]
        lines.append(line)
    return "\n".join(lines) + "\n"


def read_schematic(path, cell):
    netlist = read_netlist(path, cell)
    for device in netlist.devices:
        if device.model not in ELEMENT:
            raise ExtractionError(f"{path}: {device.name} is a {device.model}, no kit device")
    return netlist


def schematic_nets(schematic):
    nets = set(schematic.ports)
    for device in schematic.devices:
        nets.update(device.nodes)
    return nets


def mim_plates(schematic, area_f_per_um2, perimeter_f_per_um):
    """The kit's capacitance in fF of the MIM devices on each net."""
    plates = {}
    for device in schematic.devices:
        if device.model != kit.MIM:
            continue
        width, length = (spice_value(device.params[key]) * 1e6 for key in ("w", "l"))
        value = (width * length * area_f_per_um2 + 2 * (width + length) * perimeter_f_per_um) * 1e15
        for net in set(device.nodes):
            plates[net] = plates.get(net, 0.0) + value
    return plates


# layout side, in klayout-pex's environment

def flatten(source, target):
    """The top cell flattened, with each layer merged.

    The kit deck's MIM extractor skips a capacitor whose bottom plate is more than one polygon, which the
    hierarchical GDS gives where a route on Metal5 meets the PCell's plate."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(source))
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise ExtractionError(f"{source}: {len(tops)} top cells")
    top = layout.cell(tops[0])
    top.flatten(-1, True)
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        texts = [shape.text for shape in shapes.each(db.Shapes.STexts)]
        region = db.Region(shapes)
        region.merge()
        shapes.clear()
        shapes.insert(region)
        for text in texts:
            shapes.insert(text)
    layout.write(str(target))
    return top.name


def check_pairs(net_pairs, device_pairs):
    """Every net paired with a schematic net; an unpaired device only a layout dummy shorted on one net.

    net_pairs holds (layout, schematic) names, device_pairs (layout name, model, its nets, schematic name) of
    every device that LVS did not match."""
    unpaired = [pair for pair in net_pairs if pair[0] is None or pair[1] is None]
    if unpaired:
        text = ", ".join(f"{layout or '-'}/{schematic or '-'}" for layout, schematic in unpaired)
        raise ExtractionError(f"LVS left nets unpaired (layout/schematic): {text}")
    dummies = []
    for layout, model, nets, schematic in device_pairs:
        if layout is not None and schematic is not None:
            raise ExtractionError(f"LVS paired device {layout} ({model}) with {schematic}, but they differ")
        if layout is None or len(set(nets)) != 1:
            raise ExtractionError(f"LVS left device {layout or schematic} ({model}) unpaired")
        dummies.append(layout)
    return dummies


def read_lvsdb(path):
    """Net pairs and unpaired devices of klayout-pex's LVS database."""
    import klayout.db as db

    lvs = db.LayoutVsSchematic()
    lvs.read(str(path))
    xref = lvs.xref()
    net_pairs, device_pairs = [], []
    circuits = list(xref.each_circuit_pair())
    if len(circuits) != 1:
        raise ExtractionError(f"{path}: {len(circuits)} circuits, expected the flat cell alone")
    for pair in xref.each_net_pair(circuits[0]):
        first, second = pair.first(), pair.second()
        net_pairs.append((first.expanded_name() if first else None, second.expanded_name() if second else None))
    for pair in xref.each_device_pair(circuits[0]):
        first, second = pair.first(), pair.second()
        if pair.status() in (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning):
            continue
        device = first or second
        nets = []
        for terminal in device.device_class().terminal_definitions():
            net = device.net_for_terminal(terminal.id())
            nets.append(net.expanded_name() if net else None)
        device_pairs.append((first.expanded_name() if first else None, device.device_class().name, tuple(nets),
                             second.expanded_name() if second else None))
    return net_pairs, device_pairs


def spelling(net_pairs, schematic):
    """Layout net to the schematic's own spelling; the deck reads the schematic in upper case."""
    spelled = {net.upper(): net for net in schematic_nets(schematic)}
    mapping = {}
    for layout, name in net_pairs:
        if name.upper() not in spelled:
            raise ExtractionError(f"LVS net {name} is no net of the schematic")
        mapping[layout] = spelled[name.upper()]
    return mapping


def device_counts(devices, naming, skip_shorted):
    counts = {}
    for device in devices:
        if skip_shorted and len({naming(node) for node in device.nodes}) == 1:
            continue
        counts[device.model] = counts.get(device.model, 0) + 1
    return counts


def renamed(raw, mapping, schematic, mims):
    """The raw netlist on schematic nets, ports in the schematic's order, its devices held to the schematic's.

    With mims false the MIM capacitors are expected as wiring between their plates, not as devices."""
    def naming(node):
        if node not in mapping:
            raise ExtractionError(f"node {node} is on no net that LVS paired")
        return mapping[node]

    ports = tuple(naming(port) for port in raw.ports)
    if sorted(ports) != sorted(schematic.ports):
        raise ExtractionError(f"ports {' '.join(ports)} differ from the schematic's {' '.join(schematic.ports)}")
    if raw.resistors:
        raise ExtractionError(f"{len(raw.resistors)} wiring resistors in a capacitance-only extraction")
    extracted = device_counts(raw.devices, naming, skip_shorted=True)
    expected = device_counts(schematic.devices, lambda node: node, skip_shorted=False)
    if not mims:
        expected.pop(kit.MIM, None)
    if extracted != expected:
        raise ExtractionError(f"devices {sorted(extracted.items())} differ from the schematic's "
                              f"{sorted(expected.items())}")
    devices = [Element(device.name, tuple(naming(node) for node in device.nodes), device.model,
                       params=device.params) for device in raw.devices]
    capacitors = [Element(capacitor.name, tuple(naming(node) for node in capacitor.nodes), value=capacitor.value)
                  for capacitor in raw.capacitors]
    return Netlist(schematic.cell, schematic.ports, devices, capacitors, [])


def spice_text(netlist, title):
    """The netlist in a fixed order, because klayout-pex numbers the MIM devices differently from run to run."""
    lines = [f"* {line}" for line in title] + [f".subckt {netlist.cell} {' '.join(netlist.ports)}"]
    devices = sorted(netlist.devices, key=lambda device: (device.model, device.nodes, sorted(device.params.items())))
    for index, device in enumerate(devices, 1):
        params = " ".join(f"{key}={value}" for key, value in device.params.items())
        lines.append(f"X{index} {' '.join(device.nodes)} {device.model} {params}".rstrip())
    capacitors = sorted(netlist.capacitors, key=lambda capacitor: (capacitor.nodes, capacitor.value))
    for index, capacitor in enumerate(capacitors, 1):
        lines.append(f"Cw{index} {' '.join(capacitor.nodes)} {capacitor.value * 1e15:.6g}f")
    lines.append(f".ends {netlist.cell}")
    return "\n".join(lines) + "\n"


def kpex_version(program):
    result = subprocess.run([program, "--version"], capture_output=True, text=True)
    words = result.stdout.split()
    if result.returncode != 0 or not words:
        raise ExtractionError(f"{program} --version failed: {result.stderr.strip()}")
    return words[-1]


def run_kpex(program, gds, schematic, folder, blackbox, threads):
    line = [program, "extract", *ENGINE, "--blackbox", "true" if blackbox else "false", "--gds", str(gds),
            "--schematic", str(schematic), "--out-dir", str(folder), "--threads", str(threads)]
    say(" ".join(shlex.quote(word) for word in line))
    with open(Path(folder).with_suffix(".log"), "w") as log:
        result = subprocess.run(line, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ExtractionError(f"kpex exited with {result.returncode}; see {Path(folder).with_suffix('.log')}")
    found = {}
    for name, pattern in (("netlist", "*/*_k25d_pex_netlist.spice"), ("lvsdb", "*/*.lvsdb.gz")):
        paths = sorted(Path(folder).glob(pattern))
        if len(paths) != 1:
            raise ExtractionError(f"{folder}: {len(paths)} files match {pattern}")
        found[name] = paths[0]
    return found


def extract(gds, schematic_path, cell, output, program, threads, command):
    """klayout-pex on the flattened GDS, once with the MIMs as devices and once as wiring."""
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    version = kpex_version(program)
    say(f"klayout-pex {version} on {gds}")

    # inputs that the kit deck reads
    flat = output / f"{cell}_flat.gds"
    top = flatten(gds, flat)
    if top != cell:
        raise ExtractionError(f"{gds}: top cell {top}, expected {cell}")
    schematic = read_schematic(schematic_path, cell)
    lvs_schematic = output / f"{cell}_lvs.spice"
    lvs_schematic.write_text(kit_schematic(Path(schematic_path).read_text()))

    # two runs, then each netlist on the schematic's nets
    written = {}
    for mode, blackbox in (("devices", True), ("wiring", False)):
        files = run_kpex(program, flat, lvs_schematic, output / mode, blackbox, threads)
        net_pairs, device_pairs = read_lvsdb(files["lvsdb"])
        dummies = check_pairs(net_pairs, device_pairs)
        say(f"{mode}: LVS paired {len(net_pairs)} nets; shorted dummies {' '.join(dummies) or 'none'}")
        netlist = renamed(read_netlist(files["netlist"], cell), spelling(net_pairs, schematic), schematic,
                          mims=blackbox)
        how = "MIM capacitors as devices" if blackbox else "MIM capacitors as wiring between their plates"
        title = [f"{cell}, extracted by klayout-pex {version} ({' '.join(ENGINE[2:])}, {how})",
                 f"Generated by `{command}` from {gds}; do not edit."]
        path = output / (f"{cell}.spice" if blackbox else f"{cell}_{mode}.spice")
        path.write_text(spice_text(netlist, title))
        written[mode] = path
        say(f"wrote {path}: {len(netlist.devices)} devices, {len(netlist.capacitors)} capacitors")
    (output / "version.txt").write_text(version + "\n")
    return written


# comparison, in the project's environment

def held_key(check, item):
    return f"own:{check}/{item}"


def held(pending, check):
    path = Path(pending)
    if not path.is_file():
        raise ExtractionError(f"{path}: pending list is missing")
    prefix = held_key(check, "")
    return {line.split()[0][len(prefix):] for line in path.read_text().splitlines()
            if line.strip() and not line.startswith("#") and line.split()[0].startswith(prefix)}


def judge(missed, items, open_items, check, pending):
    """Exit status: a miss not held open fails, and so does a held item that passes or is no item."""
    status = 0
    for item in missed:
        if item in open_items:
            print(f"open: {held_key(check, item)} (held in {pending})", flush=True)
        else:
            print(f"missed: {held_key(check, item)} is not held in {pending}", flush=True)
            status = 1
    for item in sorted(open_items - set(missed)):
        reason = "passes, so its pending row must go" if item in items else "is no item of the check"
        print(f"pending: {held_key(check, item)} {reason}", flush=True)
        status = 1
    return status


def verdict(status, missed):
    if status:
        return "FAIL"
    return "OPEN" if missed else "PASS"


def block_nets(block):
    module = importlib.import_module(f"diabalun_sizer.{block}.extraction")
    return module.RF_NETS


def plate_rows(schematic, devices, wiring, nets):
    """On each net with a MIM plate, what the wiring run adds to the net's capacitance, against the kit's
    figures for the plates, so that device capacitance is known to be kept out of the comparison."""
    expected = mim_plates(schematic, kit.MIM_AREA_F_PER_UM2, kit.MIM_PERIMETER_F_PER_UM)
    with_devices, as_wiring = net_capacitance(devices), net_capacitance(wiring)
    rows = []
    for net in nets:
        if net not in expected:
            continue
        extracted = as_wiring.get(net, 0.0) - with_devices.get(net, 0.0)
        hand = expected[net]
        rows.append((net, hand, extracted, abs(extracted - hand) <= PLATE_TOLERANCE * hand))
    return rows


def report(rows, plates, signoff_path, second_path, version, command):
    lines = [f"Net capacitance of `{second_path}` (klayout-pex {version}) against sign-off's `{signoff_path}` "
             f"(Magic), wiring only. Made by `{command}`.", "",
             "| Net | Sign-off (fF) | klayout-pex (fF) | Difference (fF) | Limit (fF) | Result |",
             "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.net} | {row.signoff_ff:.2f} | {row.second_ff:.2f} | {row.difference_ff:.2f} | "
                     f"{row.limit_ff:.2f} | {'pass' if row.passed else 'MISS'} |")
    lines += ["", "| Net | MIM plates by the kit's figures (fF) | Wiring run less device run (fF) | Result |",
              "|---|---|---|---|"]
    for nets, hand, extracted, passed in plates:
        lines.append(f"| {nets} | {hand:.1f} | {extracted:.1f} | {'pass' if passed else 'FAIL'} |")
    return "\n".join(lines) + "\n"


def run_compare(args, command):
    schematic = read_schematic(args.schematic, args.cell)
    signoff = net_capacitance(read_netlist(args.signoff, args.cell), magic_net)
    devices = read_netlist(Path(args.kpex) / f"{args.cell}.spice", args.cell)
    wiring = read_netlist(Path(args.kpex) / f"{args.cell}_wiring.spice", args.cell)
    version = (Path(args.kpex) / "version.txt").read_text().strip()
    nets = block_nets(args.block)
    for net in nets:
        if net not in schematic_nets(schematic):
            raise ExtractionError(f"net {net} of block {args.block} is not in {args.schematic}")

    # net capacitance, wiring only
    rows = compare(signoff, net_capacitance(devices), nets)
    say(f"{'net':<8} {'sign-off':>10} {'kpex':>10} {'diff':>8} {'limit':>8}")
    for row in rows:
        say(f"{row.net:<8} {row.signoff_ff:>10.2f} {row.second_ff:>10.2f} {row.difference_ff:>8.2f} "
            f"{row.limit_ff:>8.2f} {'pass' if row.passed else 'MISS'}")
    far = worst(rows)
    say(f"worst: {far.net}, {far.difference_ff:.2f} fF against {far.limit_ff:.2f} fF")

    # device capacitance kept apart, held against the kit's figures
    plates = plate_rows(schematic, devices, wiring, nets)
    for net, hand, extracted, passed in plates:
        say(f"MIM plates on {net}: kit {hand:.1f} fF, wiring run less device run {extracted:.1f} fF "
            f"{'pass' if passed else 'FAIL'}")
    second = Path(args.kpex) / f"{args.cell}.spice"
    Path(args.output).write_text(report(rows, plates, args.signoff, second, version, command))
    say(f"wrote {args.output}")
    if not plates or not all(passed for *_, passed in plates):
        print("extraction compare: FAIL, a MIM's plate capacitance is not what the kit gives", flush=True)
        return 1

    missed = [row.net for row in rows if not row.passed]
    status = judge(missed, {row.net for row in rows}, held(args.pending, "extraction"), "extraction", args.pending)
    print(f"extraction compare: {verdict(status, missed)}", flush=True)
    return status


# binding rows on both extractions

def config_rows(path, seen=()):
    """Every [[spec]] row and corner name of a sign-off configuration and of the files that it includes."""
    # imported here, because klayout-pex's environment, which runs the extract step, has no yaml
    from .limits import read_row

    path = Path(path)
    if path in seen:
        raise ExtractionError(f"{path} includes itself")
    with path.open("rb") as handle:
        data = tomllib.load(handle)
    rows, corners = [], []
    if "include" in data:
        rows, corners = config_rows(Path(data["include"]), seen + (path,))
    for entry in data.get("spec", []):
        if "statistic" in entry:
            raise ExtractionError(f"{path}: row {entry['name']} holds a statistic, which the table cannot show")
        rows.append(read_row(entry))
    corners += [entry["name"] for entry in data.get("corner", [])]
    return rows, corners


def spec_values(folder):
    """Figures of one sign-off run by row and corner; a sample's figure counts for its corner."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise ExtractionError(f"{path}: sign-off's values are missing")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ExtractionError(f"{path}: no row, where and value columns")
        for number, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ExtractionError(f"{path}:{number}: value {record['value']!r} is no number") from None
            if not math.isfinite(value):
                raise ExtractionError(f"{path}:{number}: value {record['value']!r} is no figure")
            corner = (record["where"] or "").split(" sample ")[0]
            if not corner:
                raise ExtractionError(f"{path}:{number}: no corner")
            values.setdefault((record["row"], corner), []).append(value)
    if not values:
        raise ExtractionError(f"{path}: no figures")
    return values


def margin(row, value):
    """Distance inside the nearer limit, negative outside."""
    sides = []
    if row.min is not None:
        sides.append(value - row.min)
    if row.max is not None:
        sides.append(row.max - value)
    if not sides:
        raise ExtractionError(f"row {row.name} has no limit")
    return min(sides)


def worst_value(row, values):
    """The figure nearest to or farthest past a limit."""
    if not values:
        raise ExtractionError(f"row {row.name}: no figures")
    return min(values, key=lambda value: margin(row, value))


def verdicts(folder, config):
    """Sign-off's status of each row on the second extraction and the corner of its worst figure, read from the
    run's table.md; the project never judges a row itself."""
    # imported here, because klayout-pex's environment, which runs the extract step, has no yaml
    from . import datasheet

    try:
        path = datasheet._find(folder, datasheet.TABLE)
        judged = datasheet.read_table(path, datasheet.rows_of(datasheet.configuration(config)))
    except datasheet.DatasheetError as error:
        raise ExtractionError(str(error)) from error
    return {name: (verdict.status, verdict.where.split(" sample ")[0]) for name, verdict in judged.items()}


@dataclass
class Figure:
    row: object
    corner: str
    first: float
    second: float
    # sign-off's status of the row on the second extraction, and the corner of its worst figure
    status: str = "met"
    worst_corner: str = ""

    @property
    def missed(self):
        """Sign-off missed the row on the second extraction, and its worst figure lies at this corner."""
        return self.status.startswith("missed") and self.corner == self.worst_corner

    @property
    def key(self):
        return f"{self.row.name}/{self.corner}"


def both_runs(rows, first, second, order=()):
    """Each binding row at each corner with its worst figure on both extractions, corners in the given order."""
    figures = []
    for row in rows:
        if row.stretch:
            continue
        found = {corner for name, corner in first if name == row.name} | {corner for name, corner in second
                                                                          if name == row.name}
        corners = [corner for corner in order if corner in found] + sorted(found - set(order))
        if not corners:
            raise ExtractionError(f"row {row.name} has no figure on either extraction")
        for corner in corners:
            for label, values in (("sign-off's", first), ("the second", second)):
                if (row.name, corner) not in values:
                    raise ExtractionError(f"row {row.name} at {corner} is missing from {label} extraction")
            figures.append(Figure(row, corner, worst_value(row, first[row.name, corner]),
                                  worst_value(row, second[row.name, corner])))
    return figures


def limit_text(row):
    if row.min is not None and row.max is not None:
        return f"{row.min:g} to {row.max:g}"
    return f"at least {row.min:g}" if row.min is not None else f"at most {row.max:g}"


def run_rows(args, command):
    rows, corners = config_rows(args.config)
    figures = both_runs(rows, spec_values(args.first), spec_values(args.second), corners)

    # the status of each row on the second netlist is sign-off's own, from its table
    judged = verdicts(args.second, args.config)
    for figure in figures:
        if figure.row.name not in judged:
            raise ExtractionError(f"{args.second}: sign-off's table has no status for {figure.row.name}")
        figure.status, figure.worst_corner = judged[figure.row.name]

    lines = [f"Binding rows on sign-off's extraction (`{args.first}`) and on klayout-pex's (`{args.second}`), "
             f"the worst figure at each corner, with sign-off's status of the row on klayout-pex's netlist, which "
             f"names the corner of its worst figure. Made by `{command}`.", "",
             "| Row | Corner | Limit | Magic | klayout-pex | Sign-off on klayout-pex |", "|---|---|---|---|---|---|"]
    for figure in figures:
        unit = f" {figure.row.unit}" if figure.row.unit else ""
        status = figure.status if figure.corner == figure.worst_corner else ""
        lines.append(f"| {figure.row.name} | {figure.corner} | {limit_text(figure.row)}{unit} | "
                     f"{figure.first:.5g} | {figure.second:.5g} | {status} |")
        if figure.missed:
            say(f"missed on klayout-pex's extraction: {figure.key} {figure.second:.5g}{unit} "
                f"(limit {limit_text(figure.row)}; Magic {figure.first:.5g})")
    Path(args.output).write_text("\n".join(lines) + "\n")
    say(f"{len(figures)} figures of {len({figure.row.name for figure in figures})} binding rows; wrote {args.output}")
    missed = [figure.key for figure in figures if figure.missed]
    status = judge(missed, {figure.key for figure in figures}, held(args.pending, "kpex"), "kpex", args.pending)
    print(f"extraction rows: {verdict(status, missed)}", flush=True)
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m diabalun_sizer.extraction")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("extract", help="klayout-pex on a GDS, netlists on the schematic's nets")
    run.add_argument("gds")
    run.add_argument("schematic")
    run.add_argument("--cell", required=True)
    run.add_argument("--kpex", default="kpex")
    run.add_argument("--threads", type=int, default=1)
    run.add_argument("-o", "--output", required=True)

    held_against = commands.add_parser("compare", help="each RF net's capacitance against sign-off's")
    held_against.add_argument("--block", required=True)
    held_against.add_argument("--cell", required=True)
    held_against.add_argument("--schematic", required=True)
    held_against.add_argument("--signoff", required=True, help="sign-off's extracted netlist")
    held_against.add_argument("--kpex", required=True, help="folder of make kpex")
    held_against.add_argument("--pending", required=True)
    held_against.add_argument("-o", "--output", required=True)

    rows = commands.add_parser("rows", help="every binding row on both extractions")
    rows.add_argument("first", help="sign-off's output folder on its own extraction")
    rows.add_argument("second", help="sign-off's output folder on klayout-pex's netlist")
    rows.add_argument("--config", required=True, help="the configuration of the second run")
    rows.add_argument("--pending", required=True)
    rows.add_argument("-o", "--output", required=True)

    args = parser.parse_args(argv)
    command = "python -m diabalun_sizer.extraction " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        if args.command == "extract":
            extract(args.gds, args.schematic, args.cell, args.output, args.kpex, args.threads, command)
            return 0
        if args.command == "compare":
            return run_compare(args, command)
        return run_rows(args, command)
    except (ExtractionError, OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"extraction {args.command}: FAIL, {error}", flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(main())
