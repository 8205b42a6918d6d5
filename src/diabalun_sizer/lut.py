"""gm/ID lookup tables"""

import io
import math
import os
import pickle
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, spice

DEVICES = (kit.NMOS,)
QUANTITIES = ("ID", "GM", "GMB", "GDS", "CGG", "CGS", "CGD", "CJS", "CJD", "VT", "STH")
AXES = ("L", "VGS", "VDS", "VSB")
DERIVED = ("GM_ID", "ID_W", "FT", "GM_GDS", "GMB_GM", "GAMMA")
BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# operating-point values of the PSP instance saved for each device
SAVED = ("ids", "gm", "gmb", "gds", "cgg", "cgs", "cgd", "cgsol", "cgdol", "cjs", "cjd", "vth", "sid")

# quantities that are positive over the whole table and change exponentially with VGS
LOGARITHMIC = {"ID", "GM", "GMB", "GDS", "STH"}

# tolerance on a coordinate at the edge of the grid, in volts or micrometres
EDGE = 1e-9


class LutError(RuntimeError):
    pass


@dataclass(frozen=True)
class Grid:
    name: str
    lengths: tuple
    vgs_step: float
    vds_step: float
    vsb: tuple
    widths: tuple
    vmax: float = 1.2

    def vgs(self):
        return _steps(self.vmax, self.vgs_step)

    def vds(self):
        return _steps(self.vmax, self.vds_step)

    def runs(self):
        """dc sweeps in one corner's ngspice process"""
        return len(self.vsb)


def _steps(stop, step):
    count = int(round(stop / step))
    if not math.isclose(count * step, stop, abs_tol=1e-9):
        raise LutError(f"step {step} V does not divide {stop} V")
    return np.round(np.linspace(0.0, stop, count + 1), 9)


GRIDS = {
    "default": Grid("default", (0.13, 0.15, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 2.0), 0.025, 0.025,
                    (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6), (1.0, 2.0, 4.0, 6.0, 10.0)),
    "short": Grid("short", (0.13, 0.18, 0.25, 0.5, 1.0), 0.05, 0.05, (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6),
                  (1.0, 2.0, 4.0, 6.0, 10.0)),
}


def width_label(width):
    return f"w{width:g}".replace(".", "p")


def table_name(device, corner, width):
    return f"{device}_{corner}_{width_label(width)}.pkl"


# sweep deck

def instance(length_index, width_index):
    return f"xm_{length_index}_{width_index}"


def deck(device, corner, grid, temp):
    """One model load holding every length, finger width and source-bulk voltage."""
    library = kit.mos_library()
    lines = [f"* {device} characterisation at {corner}, {temp} C",
             f".lib {library} {corner}",
             f".temp {temp}",
             "vg g 0 0", "vd d 0 0", "vb b 0 0"]
    saves = ["v(g)", "v(d)", "v(b)"]
    for i, length in enumerate(grid.lengths):
        for j, width in enumerate(grid.widths):
            name = instance(i, j)
            lines.append(f"{name} d g 0 b {device} w={width:g}u l={length:g}u ng=1")
            saves += [f"@n.{name}.n{device}[{value}]" for value in SAVED]
    lines += [".control", "set filetype=binary"]
    for start in range(0, len(saves), 40):
        lines.append("save " + " ".join(saves[start:start + 40]))
    step_vgs, step_vds = grid.vgs_step, grid.vds_step
    for k, vsb in enumerate(grid.vsb):
        lines += [f"alter vb dc={-vsb:g}",
                  f"dc vd 0 {grid.vmax:g} {step_vds:g} vg 0 {grid.vmax:g} {step_vgs:g}",
                  f"write sweep{k}.raw", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# binary raw files

def read_raw(path):
    """Vectors of a real, single-plot binary raw file, by name."""
    path = Path(path)
    if not path.is_file():
        raise LutError(f"{path}: ngspice wrote no raw file")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise LutError(f"{path}: not a binary raw file")
    head = blob[:marker].decode("latin-1").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in head:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise LutError(f"{path}: unparsed variable line {line!r}")
            names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
            continue
        fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise LutError(f"{path}: header without variable and point counts") from error
    if "complex" in fields.get("Flags", ""):
        raise LutError(f"{path}: complex data in a dc sweep")
    if len(names) != count:
        raise LutError(f"{path}: {len(names)} variables listed against {count} declared")
    data = blob[marker + len("Binary:\n"):]
    if len(data) != 8 * count * points:
        raise LutError(f"{path}: {len(data)} data bytes, expected {8 * count * points}")
    values = np.frombuffer(data, dtype="<f8").reshape(points, count)
    return {name: values[:, index].copy() for index, name in enumerate(names)}


def _vector(vectors, name, source):
    for key in (name, f"v({name})", f"i({name})"):
        if key in vectors:
            return vectors[key]
    raise LutError(f"{source}: no vector {name}")


def _check_axis(values, expected, label, source):
    if values.shape != expected.shape or not np.allclose(values, expected, atol=1e-6):
        raise LutError(f"{source}: swept {label} does not match the grid")


def collect(run_dir, device, grid):
    """Arrays of shape (L, VGS, VDS, VSB) for each finger width, from the raw files of one run."""
    vgs, vds = grid.vgs(), grid.vds()
    shape = (len(grid.lengths), len(vgs), len(vds), len(grid.vsb))
    arrays = {j: {key: np.empty(shape) for key in QUANTITIES} for j in range(len(grid.widths))}
    for k, vsb in enumerate(grid.vsb):
        source = Path(run_dir) / f"sweep{k}.raw"
        vectors = read_raw(source)
        plane = (len(vgs), len(vds))
        _check_axis(_vector(vectors, "g", source), np.repeat(vgs, len(vds)), "VGS", source)
        _check_axis(_vector(vectors, "d", source), np.tile(vds, len(vgs)), "VDS", source)
        _check_axis(_vector(vectors, "b", source), np.full(len(vgs) * len(vds), -vsb), "VSB", source)
        for i in range(len(grid.lengths)):
            for j in range(len(grid.widths)):
                prefix = f"@n.{instance(i, j)}.n{device}"

                def value(name):
                    return _vector(vectors, f"{prefix}[{name}]", source).reshape(plane)

                table = arrays[j]
                table["ID"][i, :, :, k] = value("ids")
                table["GM"][i, :, :, k] = value("gm")
                table["GMB"][i, :, :, k] = value("gmb")
                table["GDS"][i, :, :, k] = value("gds")
                table["CGG"][i, :, :, k] = value("cgg") + value("cgsol") + value("cgdol")
                table["CGS"][i, :, :, k] = value("cgs") + value("cgsol")
                table["CGD"][i, :, :, k] = value("cgd") + value("cgdol")
                table["CJS"][i, :, :, k] = value("cjs")
                table["CJD"][i, :, :, k] = value("cjd")
                table["VT"][i, :, :, k] = value("vth")
                table["STH"][i, :, :, k] = value("sid")
    for table in arrays.values():
        for key, array in table.items():
            if not np.all(np.isfinite(array)):
                raise LutError(f"{run_dir}: {key} holds values that are not finite")
    return arrays


def table_data(arrays, device, corner, grid, width, temp, command):
    data = {key: array for key, array in arrays.items()}
    data.update({
        "L": np.array(grid.lengths, dtype=float),
        "VGS": grid.vgs(),
        "VDS": grid.vds(),
        "VSB": np.array(grid.vsb, dtype=float),
        "W": np.float64(width),
        "NFING": np.int64(1),
        "TEMP": np.float64(temp + KELVIN),
        "CORNER": corner,
        "DEVICE": device,
        "GRID": grid.name,
        "INFO": (f"{device}, one finger of {width:g} um, section {corner} of cornerMOSlv.lib of {kit.KIT}, "
                 f"{temp:g} C; written by '{command}'. ID, GM, GMB and GDS in A and S, capacitances in F "
                 f"(gate ones with overlap, CJS and CJD the source and drain junctions), STH in A^2/Hz, L and W in um, TEMP in K."),
    })
    return data


# building

def check_request(device, corners, kit_name):
    kit.check_kit(kit_name)
    if device not in DEVICES:
        raise LutError(f"unknown device {device!r}; tables can be built for {', '.join(DEVICES)}")
    kit.spiceinit()
    sections = kit.mos_sections()
    unknown = [corner for corner in corners if corner not in sections]
    if unknown:
        raise LutError(f"unknown corner {', '.join(unknown)}; {kit.mos_library()} holds {', '.join(sections)}")
    if not corners:
        raise LutError("no corner given")


def sweep_corner(device, corner, grid, temp, run_dir, log=print):
    """Run one corner's ngspice process and return its arrays by finger width."""
    log(f"lut: {corner}: 1 ngspice process, {grid.runs()} dc sweeps of "
        f"{len(grid.lengths) * len(grid.widths)} devices")
    spice.run(deck(device, corner, grid, temp), run_dir)
    arrays = collect(run_dir, device, grid)
    for raw in Path(run_dir).glob("sweep*.raw"):
        raw.unlink()
    log(f"lut: {corner}: sweeps read")
    return arrays


def build(device, corners, grid, temp=27.0, output="build/lut", kit_name=kit.KIT, jobs=None,
          command=None, log=print):
    """Write one table per corner and finger width; nothing is written unless every corner succeeds."""
    check_request(device, corners, kit_name)
    output = Path(output)
    runs = output / "runs"
    command = command or f"diabalun-sizer lut {device} --corners {','.join(corners)}"
    log(f"lut: {device} at {', '.join(corners)}, {grid.name} grid, {temp:g} C, "
        f"finger widths {', '.join(f'{w:g}' for w in grid.widths)} um")
    processes = "1 ngspice process" if len(corners) == 1 else f"{len(corners)} ngspice processes"
    log(f"lut: {processes}, {grid.runs() * len(corners)} ngspice runs in all")

    def one(corner):
        return corner, sweep_corner(device, corner, grid, temp, runs / corner, log)

    jobs = jobs or min(len(corners), os.cpu_count() or 1)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(pool.map(one, corners))

    # stage every table, then move them in
    output.mkdir(parents=True, exist_ok=True)
    staging = output / f".staging-{os.getpid()}"
    if staging.exists():
        shutil.rmtree(staging)
    staging.mkdir()
    written = []
    try:
        for corner in corners:
            for j, width in enumerate(grid.widths):
                data = table_data(results[corner][j], device, corner, grid, width, temp, command)
                name = table_name(device, corner, width)
                with open(staging / name, "wb") as handle:
                    pickle.dump(data, handle, protocol=4)
                written.append(name)
        for name in written:
            os.replace(staging / name, output / name)
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    for name in written:
        log(f"lut: wrote {output / name}")
    return [output / name for name in written]


# reading

class _NumpyOnly(pickle.Unpickler):
    ALLOWED = {("numpy", "ndarray"), ("numpy", "dtype"), ("numpy.core.multiarray", "_reconstruct"),
               ("numpy._core.multiarray", "_reconstruct"), ("numpy.core.multiarray", "scalar"),
               ("numpy._core.multiarray", "scalar")}

    def find_class(self, module, name):
        if (module, name) not in self.ALLOWED:
            raise pickle.UnpicklingError(f"{module}.{name} is not allowed in a table")
        return super().find_class(module, name)


def _axis(data, key, source):
    values = np.asarray(data[key], dtype=float)
    if values.ndim != 1 or len(values) < 2 or np.any(np.diff(values) <= 0):
        raise LutError(f"{source}: axis {key} is not an increasing list")
    return values


class Table:
    """Interpolated look-up in one table, inside its grid only."""

    def __init__(self, data, source="table"):
        if not isinstance(data, dict):
            raise LutError(f"{source}: not a table")
        missing = [key for key in QUANTITIES + AXES + ("W", "NFING", "TEMP", "CORNER", "INFO") if key not in data]
        if missing:
            raise LutError(f"{source}: missing {', '.join(missing)}")
        self.source = source
        self.axes = [_axis(data, key, source) for key in AXES]
        shape = tuple(len(axis) for axis in self.axes)
        self.data = {}
        for key in QUANTITIES:
            array = np.asarray(data[key], dtype=float)
            if array.shape != shape:
                raise LutError(f"{source}: {key} has shape {array.shape}, the axes give {shape}")
            if not np.all(np.isfinite(array)):
                raise LutError(f"{source}: {key} holds values that are not finite")
            self.data[key] = array
        self.width = float(data["W"])
        self.fingers = int(data["NFING"])
        self.temp = float(data["TEMP"])
        self.corner = str(data["CORNER"])
        self.info = str(data["INFO"])
        self.device = str(data.get("DEVICE", ""))
        self.grid = str(data.get("GRID", ""))
        if self.width <= 0 or self.fingers < 1 or self.temp <= 0:
            raise LutError(f"{source}: W, NFING or TEMP out of range")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise LutError(f"{path}: no such table; build it with 'diabalun-sizer lut'")
        try:
            data = _NumpyOnly(io.BytesIO(path.read_bytes())).load()
        except Exception as error:
            raise LutError(f"{path}: unreadable table ({error.__class__.__name__}: {error})") from error
        return cls(data, source=str(path))

    def _cell(self, point):
        """Lower indices and fractions along each axis."""
        cell = []
        for key, axis, value in zip(AXES, self.axes, point):
            if not np.isfinite(value) or value < axis[0] - EDGE or value > axis[-1] + EDGE:
                raise LutError(f"{self.source}: {key} = {value:g} is outside the grid "
                               f"{axis[0]:g} to {axis[-1]:g}")
            index = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
            fraction = (value - axis[index]) / (axis[index + 1] - axis[index])
            cell.append((index, min(max(fraction, 0.0), 1.0)))
        return cell

    def quantity(self, key, l, vgs, vds, vsb=0.0, linear=False):
        if key not in self.data:
            raise LutError(f"unknown quantity {key}; tables hold {', '.join(QUANTITIES)}")
        cell = self._cell((l, vgs, vds, vsb))
        block = self.data[key][tuple(slice(index, index + 2) for index, _ in cell)]
        logarithmic = not linear and key in LOGARITHMIC and np.all(block > 0)
        if logarithmic:
            # currents and conductances follow 1/L more closely than L
            index = cell[0][0]
            short, long = self.axes[0][index], self.axes[0][index + 1]
            cell[0] = (index, min(max((1 / short - 1 / l) / (1 / short - 1 / long), 0.0), 1.0))
        if logarithmic:
            block = np.log(block)
        for _, fraction in cell:
            block = block[0] * (1 - fraction) + block[1] * fraction
        return float(np.exp(block)) if logarithmic else float(block)

    def at(self, key, l, vgs, vds, vsb=0.0, linear=False):
        """A table quantity or a derived figure at one bias."""
        if key in self.data:
            return self.quantity(key, l, vgs, vds, vsb, linear)

        def q(name):
            return self.quantity(name, l, vgs, vds, vsb, linear)

        if key == "GM_ID":
            return q("GM") / _positive(q("ID"), "ID", self.source)
        if key == "ID_W":
            return q("ID") / self.width
        if key == "FT":
            return q("GM") / (2 * math.pi * _positive(q("CGG"), "CGG", self.source))
        if key == "GM_GDS":
            return q("GM") / _positive(q("GDS"), "GDS", self.source)
        if key == "GMB_GM":
            return q("GMB") / _positive(q("GM"), "GM", self.source)
        if key == "GAMMA":
            return q("STH") / (4 * BOLTZMANN * self.temp * _positive(q("GM"), "GM", self.source))
        raise LutError(f"unknown figure {key}; use one of {', '.join(QUANTITIES + DERIVED)}")

    def vgs_for_gmid(self, gmid, l, vds, vsb=0.0):
        """VGS on the strong-inversion side of the gm/ID peak at which gm/ID equals gmid."""
        grid = self.axes[1]
        curve = np.array([self.at("GM_ID", l, v, vds, vsb) for v in grid])
        peak = int(np.argmax(curve))
        if gmid > curve[peak]:
            raise LutError(f"{self.source}: gm/ID = {gmid:g} /V is above the largest reached, "
                           f"{curve[peak]:.2f} /V at L = {l:g} um, VDS = {vds:g} V, VSB = {vsb:g} V")
        if gmid < curve[-1]:
            raise LutError(f"{self.source}: gm/ID = {gmid:g} /V is below the smallest in the grid, "
                           f"{curve[-1]:.2f} /V at VGS = {grid[-1]:g} V")
        k = peak
        while k + 2 < len(grid) and curve[k + 1] > gmid:
            k += 1
        if curve[k] == gmid:
            return float(grid[k])
        low, high = grid[k], grid[k + 1]
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.at("GM_ID", l, middle, vds, vsb) > gmid:
                low = middle
            else:
                high = middle
        return float(0.5 * (low + high))

    def vgs_for_current(self, current, l, vds, vsb=0.0):
        """VGS at which one finger carries the given drain current."""
        grid = self.axes[1]
        low, high = float(grid[0]), float(grid[-1])
        least, most = self.at("ID", l, low, vds, vsb), self.at("ID", l, high, vds, vsb)
        if not least <= current <= most:
            raise LutError(f"{self.source}: {current:g} A is outside the {least:g} to {most:g} A that one finger "
                           f"carries at L = {l:g} um, VDS = {vds:g} V, VSB = {vsb:g} V")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.at("ID", l, middle, vds, vsb) < current:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def by_gmid(self, key, gmid, l, vds, vsb=0.0):
        return self.at(key, l, self.vgs_for_gmid(gmid, l, vds, vsb), vds, vsb)


def _positive(value, name, source):
    if value <= 0:
        raise LutError(f"{source}: {name} is {value:g} at this bias, so the ratio is undefined")
    return value


class Library:
    """Tables of one device and corner, by finger width."""

    def __init__(self, folder, device, corner):
        self.folder = Path(folder)
        self.device = device
        self.corner = corner
        self.tables = {}

    def widths(self):
        prefix = f"{self.device}_{self.corner}_w"
        found = []
        for path in sorted(self.folder.glob(f"{prefix}*.pkl")):
            label = path.stem[len(prefix):].replace("p", ".")
            try:
                found.append(float(label))
            except ValueError:
                continue
        return sorted(found)

    def table(self, width):
        if width not in self.tables:
            path = self.folder / table_name(self.device, self.corner, width)
            if not path.is_file():
                have = ", ".join(f"{w:g}" for w in self.widths()) or "none"
                raise LutError(f"no table for a finger width of {width:g} um at {self.corner} in {self.folder} "
                               f"(widths built: {have}); finger width is not scaled from another table")
            self.tables[width] = Table.load(path)
        return self.tables[width]


def run(options, log=print):
    """Entry point of the lut subcommand."""
    grid = GRIDS[options.grid]
    if options.widths:
        widths = tuple(float(value) for value in options.widths.split(","))
        if any(width <= 0 for width in widths):
            raise LutError("finger widths must be positive")
        grid = Grid(grid.name, grid.lengths, grid.vgs_step, grid.vds_step, grid.vsb, widths, grid.vmax)
    corners = [corner for corner in options.corners.split(",") if corner]
    command = (f"diabalun-sizer lut {options.device} --corners {','.join(corners)} --grid {grid.name} "
               f"--temp {options.temp:g}" + (f" --widths {options.widths}" if options.widths else ""))
    return build(options.device, corners, grid, temp=options.temp, output=options.output,
                 kit_name=options.kit, jobs=options.jobs, command=command, log=log)
