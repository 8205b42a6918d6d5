"""Physical checks of the gm/ID tables"""

import math
from dataclasses import dataclass, replace

import pytest

from diabalun_sizer import kit, lut, spice

CORNER = "mos_tt"
TEMP = 27.0
STEP = 1e-3
FREQUENCY = 1e8
NOISE_FREQUENCY = 1e9

# gm/ID range of each inversion level, in 1/V
LEVELS = {"weak": (25.0, 40.0), "moderate": (13.0, 17.0), "strong": (6.0, 8.0)}


@dataclass(frozen=True)
class Device:
    name: str
    width: float
    length: float
    vgs: float
    vds: float
    vsb: float
    fingers: int = 1

    def lines(self, sense=False):
        n = self.name
        drain = f"s_{n}" if sense else f"d_{n}"
        lines = [f"vg_{n} g_{n} 0 dc {self.vgs:.9g} ac 1",
                 f"vd_{n} d_{n} 0 {self.vds:.9g}",
                 f"vb_{n} b_{n} 0 {-self.vsb:.9g}",
                 f"xm_{n} {drain} g_{n} 0 b_{n} {kit.NMOS} w={self.width * self.fingers:g}u "
                 f"l={self.length:g}u ng={self.fingers}"]
        if sense:
            lines += [f"vs_{n} {drain} d_{n} 0", f"hs_{n} sense_{n} 0 vs_{n} 1"]
        return lines

    def prints(self, keys):
        n = self.name
        parameter = f"@n.xm_{n}.n{kit.NMOS}"
        lines = [f"let id_{n} = -i(vd_{n})"]
        for key in keys:
            if key == "cgg":
                lines.append(f"let cgg_{n} = {parameter}[cgg] + {parameter}[cgsol] + {parameter}[cgdol]")
            else:
                lines.append(f"let {key}_{n} = {parameter}[{key}]")
        names = " ".join(f"{key}_{n}" for key in ("id",) + tuple(keys))
        return lines + [f"print {names}"]


@pytest.fixture(scope="module")
def library(tt_tables):
    return lut.Library(tt_tables, kit.NMOS, CORNER)


# decks and runs

def header(title):
    return [f"* {title}", f".lib {kit.mos_library()} {CORNER}", f".temp {TEMP:g}"]


def op_deck(devices, keys, analyses=()):
    lines = header(f"{kit.NMOS} operating points")
    for device in devices:
        lines += device.lines()
    lines += [".control", "set numdgt=12", "op"]
    for device in devices:
        lines += device.prints(keys)
    lines += list(analyses) + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(devices, keys, run_dir, analyses=()):
    figures = spice.run(op_deck(devices, keys, analyses), run_dir)
    print(f"  ngspice: {len(devices)} devices in {run_dir.name}")
    return figures


def figure(figures, name):
    if name not in figures:
        pytest.fail(f"ngspice printed no {name}")
    return figures[name]


# comparisons

def compare(label, table_value, simulated):
    error = table_value / simulated - 1
    print(f"  {label}: table {table_value:.5e}, simulated {simulated:.5e}, {100 * error:+.2f} %")
    return error


def check(label, table_value, simulated, tolerance):
    error = compare(label, table_value, simulated)
    assert abs(error) <= tolerance, f"{label} is off by {100 * error:+.2f} %, limit {100 * tolerance:g} %"
    return error


def check_all(pairs, tolerance):
    """Print every pair before judging the worst one."""
    errors = {label: compare(label, table_value, simulated) for label, table_value, simulated in pairs}
    worst = max(errors, key=lambda label: abs(errors[label]))
    assert abs(errors[worst]) <= tolerance, \
        f"{worst} is off by {100 * errors[worst]:+.2f} %, limit {100 * tolerance:g} %"


def check_slope(label, table_value, low, high, tolerance=0.05):
    """Compare a table conductance with the central difference of the drain current over 2 STEP."""
    return check(label, table_value, (high - low) / (2 * STEP), tolerance)


def check_interpolation(label, log_value, linear_value, simulated):
    check(f"{label}, log", log_value, simulated, 0.02)
    error = linear_value / simulated - 1
    print(f"  {label}, linear: table {linear_value:.5e}, simulated {simulated:.5e}, {100 * error:+.2f} %")
    assert abs(error) > 0.03, f"{label}: linear interpolation is only {100 * error:+.2f} % off"
    return error


def noise_gamma(density, gm):
    return density / (4 * lut.BOLTZMANN * (TEMP + lut.KELVIN) * gm)


def check_level(table, level, length, vgs, vds, vsb):
    gmid = table.at("GM_ID", length, vgs, vds, vsb)
    low, high = LEVELS[level]
    print(f"  {level}: L = {length:g} um, VGS = {vgs:g} V, VDS = {vds:g} V, VSB = {vsb:g} V, "
          f"gm/ID = {gmid:.2f} /V")
    assert low <= gmid <= high, f"gm/ID = {gmid:.2f} /V is outside the {level} range"


def on_grid(table, length, vgs, vds, vsb):
    for axis, value in zip(table.axes, (length, vgs, vds, vsb)):
        assert min(abs(axis - value)) < 1e-9, f"{value:g} is not a grid point"


# finite differences at grid points

SLOPE_VDS = 0.6
SLOPE_VSB = 0.2
SLOPE_POINTS = [(6.0, "weak", 0.13, 0.300), (6.0, "moderate", 0.13, 0.500), (6.0, "strong", 0.13, 0.700),
                (6.0, "weak", 0.5, 0.225), (6.0, "moderate", 0.5, 0.350), (6.0, "strong", 0.5, 0.550),
                (1.0, "weak", 0.13, 0.300), (1.0, "moderate", 0.13, 0.525), (1.0, "strong", 0.13, 0.725),
                (1.0, "weak", 0.5, 0.225), (1.0, "moderate", 0.5, 0.375), (1.0, "strong", 0.5, 0.575)]


@pytest.mark.parametrize("width, level, length, vgs", SLOPE_POINTS)
def test_conductances_match_finite_differences(library, tmp_path, width, level, length, vgs):
    print(f"finite differences, {width:g} um finger")
    table = library.table(width)
    vds, vsb = SLOPE_VDS, SLOPE_VSB
    on_grid(table, length, vgs, vds, vsb)
    check_level(table, level, length, vgs, vds, vsb)

    # run the centre device and one copy either side of it on each terminal
    centre = Device("c", width, length, vgs, vds, vsb)
    devices = [centre,
               replace(centre, name="gl", vgs=vgs - STEP), replace(centre, name="gh", vgs=vgs + STEP),
               replace(centre, name="dl", vds=vds - STEP), replace(centre, name="dh", vds=vds + STEP),
               replace(centre, name="bl", vsb=vsb + STEP), replace(centre, name="bh", vsb=vsb - STEP)]
    figures = simulate(devices, (), tmp_path / "slopes")

    def current(name):
        return figure(figures, f"id_{name}")

    # compare each conductance with its central difference, gmb over the bulk voltage
    check_slope("GM", table.at("GM", length, vgs, vds, vsb), current("gl"), current("gh"))
    check_slope("GMB", table.at("GMB", length, vgs, vds, vsb), current("bl"), current("bh"))
    check_slope("GDS", table.at("GDS", length, vgs, vds, vsb), current("dl"), current("dh"))


# off-grid look-up

WIDTHS = (1.0, 2.0, 4.0, 6.0, 10.0)
FINGERS = 4
OFF_VDS = 0.6125
OFF_VSB = 0.15
OFF_POINTS = {"weak": ("weak", 0.13, 0.3125), "moderate": ("moderate", 0.13, 0.4875),
              "strong": ("strong", 0.13, 0.7125), "between lengths": ("moderate", 0.16, 0.4875)}
TOLERANCES = {"ID": 0.02, "GM": 0.02, "CGG": 0.05}
OPERATING_POINT = {"ID": "ids", "GM": "gm", "CGG": "cgg"}


def miss(reason):
    return pytest.mark.xfail(strict=False, raises=AssertionError, reason=f"listed miss: {reason}")


FRINGE = ("the kit sets cfrw = 2e-16/ng, so 4 fingers carry less outer fringe than 4 single fingers "
          "and CGG x 4 is {} high")
OFF_CASES = [
    pytest.param("weak", FINGERS, "ID"), pytest.param("weak", FINGERS, "GM"),
    pytest.param("weak", FINGERS, "CGG", marks=miss(FRINGE.format("29.9 to 30.6 %"))),
    pytest.param("weak", 1, "CGG"),
    pytest.param("moderate", FINGERS, "ID"), pytest.param("moderate", FINGERS, "GM"),
    pytest.param("moderate", FINGERS, "CGG", marks=miss(FRINGE.format("25.2 to 26.1 %"))),
    pytest.param("moderate", 1, "CGG"),
    pytest.param("strong", FINGERS, "ID"), pytest.param("strong", FINGERS, "GM"),
    pytest.param("strong", FINGERS, "CGG", marks=miss(FRINGE.format("21.6 to 21.7 %"))),
    pytest.param("strong", 1, "CGG"),
    pytest.param("between lengths", FINGERS, "ID"), pytest.param("between lengths", FINGERS, "GM"),
    pytest.param("between lengths", FINGERS, "CGG", marks=miss(FRINGE.format("21.2 to 22.1 %"))),
    pytest.param("between lengths", 1, "CGG"),
]


@pytest.fixture(scope="module")
def off_grid_runs(tmp_path_factory):
    """One deck per bias point with every finger width, both one finger and four."""
    runs = {}

    def run(point):
        if point not in runs:
            _, length, vgs = OFF_POINTS[point]
            devices = [Device(f"f{fingers}w{index}", width, length, vgs, OFF_VDS, OFF_VSB, fingers)
                       for index, width in enumerate(WIDTHS) for fingers in (1, FINGERS)]
            folder = tmp_path_factory.mktemp("offgrid")
            runs[point] = simulate(devices, ("ids", "gm", "cgg"), folder / "run")
        return runs[point]

    return run


@pytest.mark.parametrize("point, fingers, key", OFF_CASES)
def test_off_grid_lookup_matches_operating_point(library, off_grid_runs, point, fingers, key):
    level, length, vgs = OFF_POINTS[point]
    print(f"off-grid {key}, {point}, ng = {fingers}")
    check_level(library.table(6.0), level, length, vgs, OFF_VDS, OFF_VSB)
    figures = off_grid_runs(point)

    # scale the one-finger table by the finger count
    pairs = []
    for index, width in enumerate(WIDTHS):
        looked_up = fingers * library.table(width).at(key, length, vgs, OFF_VDS, OFF_VSB)
        simulated = figure(figures, f"{OPERATING_POINT[key]}_f{fingers}w{index}")
        pairs.append((f"{key}, {width:g} um finger", looked_up, simulated))
    check_all(pairs, TOLERANCES[key])


# weak-inversion interpolation

def test_log_interpolation_in_weak_inversion(library, tmp_path):
    print("ID between grid points in weak inversion, 6 um finger")
    table = library.table(6.0)
    length, vgs, vds, vsb = 0.13, 0.2625, 0.6125, 0.0
    check_level(table, "weak", length, vgs, vds, vsb)
    figures = simulate([Device("c", 6.0, length, vgs, vds, vsb)], ("ids",), tmp_path / "weak")

    # compare both interpolations with the same operating point
    check_interpolation("ID", table.at("ID", length, vgs, vds, vsb),
                        table.at("ID", length, vgs, vds, vsb, linear=True), figure(figures, "ids_c"))


# derived figures against a second simulation

DERIVED_POINTS = [("weak", 0.300), ("moderate", 0.475), ("strong", 0.675)]
DERIVED_LENGTH = 0.13
DERIVED_VDS = 0.6


def test_ft_matches_fug(library, tmp_path):
    print("FT against the PSP unity-gain frequency, 6 um finger")
    table = library.table(6.0)
    length, vgs, vds, vsb = DERIVED_LENGTH, 0.475, DERIVED_VDS, 0.0
    on_grid(table, length, vgs, vds, vsb)
    check_level(table, "moderate", length, vgs, vds, vsb)
    figures = simulate([Device("c", 6.0, length, vgs, vds, vsb)], ("fug",), tmp_path / "fug")

    # compare with the PSP figure
    check("FT", table.at("FT", length, vgs, vds, vsb), figure(figures, "fug_c"), 0.01)


def test_cgg_matches_ac_gate_current(library, tmp_path):
    print(f"CGG against the gate current at {FREQUENCY:g} Hz, 6 um finger")
    table = library.table(6.0)
    devices = [Device(level, 6.0, DERIVED_LENGTH, vgs, DERIVED_VDS, 0.0) for level, vgs in DERIVED_POINTS]
    analyses = [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for device in devices:
        analyses += [f"let cac_{device.name} = imag(-i(vg_{device.name})) / (2 * pi * {FREQUENCY:g})",
                     f"print cac_{device.name}"]
    figures = simulate(devices, (), tmp_path / "ac", analyses)

    # compare at each level
    pairs = []
    for device in devices:
        point = (device.length, device.vgs, device.vds, device.vsb)
        on_grid(table, *point)
        check_level(table, device.name, *point)
        pairs.append((f"CGG, {device.name}", table.at("CGG", *point), figure(figures, f"cac_{device.name}")))
    check_all(pairs, 0.05)


@pytest.mark.parametrize("level, vgs", DERIVED_POINTS)
def test_gamma_matches_noise_analysis(library, tmp_path, level, vgs):
    print(f"GAMMA against the drain noise at {NOISE_FREQUENCY:g} Hz, 6 um finger")
    table = library.table(6.0)
    length, vds, vsb = DERIVED_LENGTH, DERIVED_VDS, 0.0
    on_grid(table, length, vgs, vds, vsb)
    check_level(table, level, length, vgs, vds, vsb)

    # sense the drain current through a 0 V source and a unit transresistance, because
    # ngspice takes only a voltage as the noise output
    lines = header(f"{kit.NMOS} drain noise") + Device("c", 6.0, length, vgs, vds, vsb).lines(sense=True)
    lines += [".control", "set numdgt=12", "op", f"let gm_c = @n.xm_c.n{kit.NMOS}[gm]", "print gm_c",
              f"noise v(sense_c) vg_c lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g}",
              "setplot noise1", "let density_c = onoise_spectrum^2", "print density_c",
              ".endc", ".end"]
    figures = spice.run("\n".join(lines) + "\n", tmp_path / "noise")
    print("  ngspice: 1 device in noise")
    simulated = noise_gamma(figure(figures, "density_c"), figure(figures, "gm_c"))

    # The output adds the gate-resistance and flicker noise to STH, about 7 % of it in strong
    # inversion at 1 GHz, so 10 % is allowed.
    check("GAMMA", table.at("GAMMA", length, vgs, vds, vsb), simulated, 0.10)


# each comparison fails on a wrong value

def test_slope_check_fails_on_wrong_value(library):
    print("finite-difference comparison fed a doubled and a reversed difference")
    table = library.table(6.0)
    point = (0.13, 0.500, SLOPE_VDS, SLOPE_VSB)
    current, gm = table.at("ID", *point), table.at("GM", *point)
    low, high = current - gm * STEP, current + gm * STEP
    check_slope("GM", gm, low, high)
    with pytest.raises(AssertionError):
        check_slope("GM doubled", 2 * gm, low, high)
    with pytest.raises(AssertionError):
        check_slope("GM reversed", gm, high, low)


@pytest.mark.parametrize("key", ["ID", "GM", "CGG"])
def test_lookup_check_fails_on_wrong_value(library, key):
    print(f"look-up comparison fed one doubled {key}")
    values = [FINGERS * library.table(width).at(key, 0.13, 0.4875, OFF_VDS, OFF_VSB) for width in WIDTHS]
    pairs = [(f"{key}, {width:g} um finger", value, value) for width, value in zip(WIDTHS, values)]
    check_all(pairs, TOLERANCES[key])
    label, value, _ = pairs[-1]
    with pytest.raises(AssertionError):
        check_all(pairs[:-1] + [(f"{label} doubled", 2 * value, value)], TOLERANCES[key])


def test_interpolation_check_fails_when_swapped(library):
    print("interpolation comparison fed the linear value as the log one")
    table = library.table(6.0)
    point = (0.13, 0.2625, 0.6125, 0.0)
    log_value, linear_value = table.at("ID", *point), table.at("ID", *point, linear=True)
    check_interpolation("ID", log_value, linear_value, log_value)
    with pytest.raises(AssertionError):
        check_interpolation("ID swapped", linear_value, log_value, log_value)


@pytest.mark.parametrize("key, tolerance", [("FT", 0.01), ("CGG", 0.05), ("GAMMA", 0.10)])
def test_derived_check_fails_on_wrong_value(library, key, tolerance):
    print(f"{key} comparison fed a doubled value")
    value = library.table(6.0).at(key, DERIVED_LENGTH, 0.475, DERIVED_VDS, 0.0)
    check(key, value, value, tolerance)
    with pytest.raises(AssertionError):
        check(f"{key} doubled", 2 * value, value, tolerance)


def test_noise_gamma_fails_on_amplitude():
    print("GAMMA from a noise amplitude instead of a density")
    gm, gamma = 1e-3, 0.8
    density = 4 * lut.BOLTZMANN * (TEMP + lut.KELVIN) * gamma * gm
    check("GAMMA", gamma, noise_gamma(density, gm), 0.10)
    with pytest.raises(AssertionError):
        check("GAMMA from amplitude", gamma, noise_gamma(math.sqrt(density), gm), 0.10)
