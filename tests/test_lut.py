"""lut command and look-up"""

import math
import pickle

import numpy as np
import pytest

from conftest import CASES
from diabalun_sizer import cli, kit, lut

DEVICE = "sg13_lv_nmos"
SHORT = lut.GRIDS["short"]


def synthetic(gmid_of_vgs=None, width=6.0):
    """Small table with known values: ID exponential in VGS, CGG linear."""
    lengths, vgs, vds, vsb = [0.13, 0.5], np.linspace(0, 1.2, 13), [0.0, 0.6, 1.2], [0.0, 0.2]
    shape = (len(lengths), len(vgs), len(vds), len(vsb))
    grid_vgs = np.broadcast_to(vgs[None, :, None, None], shape)
    data = {key: np.ones(shape) for key in lut.QUANTITIES}
    data["ID"] = 1e-6 * np.exp(10 * grid_vgs)
    data["CGG"] = 1e-15 * (1 + grid_vgs)
    if gmid_of_vgs is not None:
        data["GM"] = data["ID"] * gmid_of_vgs(grid_vgs)
    data.update({"L": np.array(lengths), "VGS": vgs, "VDS": np.array(vds), "VSB": np.array(vsb),
                 "W": width, "NFING": 1, "TEMP": 300.15, "CORNER": "mos_tt", "INFO": "synthetic"})
    return data


def write(path, data):
    with open(path, "wb") as handle:
        pickle.dump(data, handle)
    return path


@pytest.fixture(scope="module")
def short_table(tmp_path_factory):
    folder = tmp_path_factory.mktemp("short")
    print("building the short-form table at mos_tt")
    lut.build(DEVICE, ["mos_tt"], SHORT, output=folder, command="tests/test_lut.py")
    return folder / lut.table_name(DEVICE, "mos_tt", 6.0)


def fake_kit(root, corner_library=None, spiceinit=True, models=True):
    """A PDK_ROOT whose ngspice folder links to the real kit, with parts left out or replaced."""
    real = kit.ngspice_dir()
    ngspice = root / kit.KIT / "libs.tech" / "ngspice"
    (ngspice / "models").mkdir(parents=True)
    (ngspice / "osdi").symlink_to(real / "osdi")
    if spiceinit:
        (ngspice / ".spiceinit").write_text((real / ".spiceinit").read_text())
    if models:
        for path in (real / "models").iterdir():
            (ngspice / "models" / path.name).symlink_to(path)
    if corner_library is not None:
        target = ngspice / "models" / "cornerMOSlv.lib"
        target.unlink()
        target.write_text(corner_library)
    return root


# building

def test_short_table_layout(short_table):
    data = pickle.loads(short_table.read_bytes())
    shape = (len(SHORT.lengths), 25, 25, len(SHORT.vsb))
    for key in lut.QUANTITIES:
        assert data[key].shape == shape, key
    assert data["W"] == 6.0 and data["NFING"] == 1 and data["CORNER"] == "mos_tt"
    assert data["TEMP"] == pytest.approx(300.15)
    assert list(data["L"]) == list(SHORT.lengths)
    assert data["VGS"][1] == pytest.approx(0.05) and data["VDS"][-1] == pytest.approx(1.2)
    assert "cornerMOSlv.lib" in data["INFO"]


def test_short_grid_runs_within_count():
    print(f"short grid: {SHORT.runs()} ngspice runs in one process")
    assert SHORT.runs() <= 200


def test_default_grid_meets_the_request():
    grid = lut.GRIDS["default"]
    assert {0.13, 0.18, 0.25, 0.5, 1.0} <= set(grid.lengths)
    assert grid.vgs_step <= 0.025 and grid.vds_step <= 0.025
    assert grid.vgs()[-1] == pytest.approx(1.2) and grid.vds()[0] == 0.0
    assert max(np.diff(grid.vsb)) <= 0.1 + 1e-12 and grid.vsb[0] == 0.0 and grid.vsb[-1] >= 0.4
    assert {1.0, 2.0, 4.0, 6.0, 10.0} <= set(grid.widths)


def test_pygmid_reads_the_table(short_table):
    from pygmid import Lookup

    theirs = Lookup(str(short_table))
    ours = lut.Table.load(short_table)
    bias = dict(L=0.18, VGS=0.65, VDS=0.6, VSB=0.1)
    on_grid = theirs.look_up("ID", **bias)
    print(f"ID at a grid point: pygmid {on_grid:.6e} A, own {ours.at('ID', 0.18, 0.65, 0.6, 0.1):.6e} A")
    assert ours.at("ID", 0.18, 0.65, 0.6, 0.1) == pytest.approx(float(on_grid), rel=1e-12)

    # compare off the grid with the same linear interpolation
    between = dict(L=0.2, VGS=0.725, VDS=0.625, VSB=0.05)
    assert ours.at("ID", 0.2, 0.725, 0.625, 0.05, linear=True) == pytest.approx(
        float(theirs.look_up("ID", **between)), rel=1e-9)
    assert ours.at("GAMMA", 0.18, 0.65, 0.6, 0.1) == pytest.approx(float(theirs.gamma(**bias)), rel=1e-9)


def test_finger_width_changes_current_density(tt_tables):
    library = lut.Library(tt_tables, DEVICE, "mos_tt")
    narrow = library.table(2.0).at("ID_W", 0.13, 0.5, 0.7)
    wide = library.table(6.0).at("ID_W", 0.13, 0.5, 0.7)
    print(f"ID/W at VGS 0.5 V, VDS 0.7 V, L 0.13 um: 2 um finger {narrow * 1e6:.2f} uA/um, "
          f"6 um finger {wide * 1e6:.2f} uA/um")
    assert 0.2 < 1 - narrow / wide < 0.35


def test_every_width_and_corner_written(tmp_path):
    grid = lut.Grid("test", (0.13, 0.5), 0.1, 0.1, (0.0, 0.2), (2.0, 6.0))
    written = lut.build(DEVICE, ["mos_tt", "mos_ff"], grid, output=tmp_path, command="test")
    names = sorted(path.name for path in written)
    assert names == sorted(lut.table_name(DEVICE, corner, width)
                           for corner in ("mos_tt", "mos_ff") for width in (2.0, 6.0))
    assert not list(tmp_path.glob(".staging-*"))
    tt = lut.Table.load(tmp_path / lut.table_name(DEVICE, "mos_tt", 6.0))
    ff = lut.Table.load(tmp_path / lut.table_name(DEVICE, "mos_ff", 6.0))
    assert ff.at("ID", 0.13, 0.6, 0.6) > tt.at("ID", 0.13, 0.6, 0.6)


def test_temperature_option(tmp_path):
    grid = lut.Grid("test", (0.13, 0.5), 0.1, 0.1, (0.0, 0.2), (6.0,))
    path = lut.build(DEVICE, ["mos_tt"], grid, temp=85.0, output=tmp_path, command="test")[0]
    assert lut.Table.load(path).temp == pytest.approx(358.15)


# bad input

def run_cli(*args):
    return cli.main(["lut", DEVICE, *args])


def test_unknown_device(tmp_path, capsys):
    assert cli.main(["lut", "sg13_lv_nfet", "--output", str(tmp_path / "out")]) == 1
    assert "unknown device 'sg13_lv_nfet'" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_unknown_corner_lists_sections(tmp_path, capsys):
    assert run_cli("--corners", "mos_tt,mos_xx", "--output", str(tmp_path / "out")) == 1
    message = capsys.readouterr().err
    assert "unknown corner mos_xx" in message
    for section in ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"):
        assert section in message
    assert not (tmp_path / "out").exists()


def test_no_corner(tmp_path, capsys):
    assert run_cli("--corners", ",", "--output", str(tmp_path / "out")) == 1
    assert "no corner" in capsys.readouterr().err


def test_other_kit(tmp_path, capsys):
    assert run_cli("--kit", "nokit", "--output", str(tmp_path / "out")) == 1
    assert "kit 'nokit' is not supported" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_missing_spiceinit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "pdk", spiceinit=False)))
    assert run_cli("--grid", "short", "--output", str(tmp_path / "out")) == 1
    assert ".spiceinit" in capsys.readouterr().err


def test_missing_model_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "pdk", models=False)))
    assert run_cli("--grid", "short", "--output", str(tmp_path / "out")) == 1
    err = capsys.readouterr().err
    assert "missing" in err and "cornerMOSlv.lib" in err


def test_ngspice_error_writes_nothing(tmp_path, monkeypatch, capsys):
    real = kit.mos_library().read_text()
    broken = real.replace(".ENDL mos_ss\n", (CASES / "lut_broken_line.spice").read_text() + ".ENDL mos_ss\n")
    assert broken != real
    output = tmp_path / "out"
    output.mkdir()
    kept = output / lut.table_name(DEVICE, "mos_tt", 6.0)
    kept.write_bytes(b"earlier table")
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "pdk", corner_library=broken)))

    # mos_tt runs clean and mos_ss fails, so neither corner's table may land
    assert run_cli("--corners", "mos_tt,mos_ss", "--grid", "short", "--output", str(output)) == 1
    err = capsys.readouterr().err
    assert "ngspice exited" in err and "mos_ss" in err
    assert sorted(path.name for path in output.glob("*.pkl")) == [kept.name]
    assert kept.read_bytes() == b"earlier table"
    assert not list(output.glob(".staging-*"))


def test_bad_width_option(tmp_path, capsys):
    assert run_cli("--widths", "6,-1", "--output", str(tmp_path / "out")) == 1
    assert "positive" in capsys.readouterr().err


@pytest.mark.parametrize("name,message", [
    ("lut_missing.pkl", "no such table"),
    ("lut_truncated.pkl", "unreadable table"),
    ("lut_garbled.pkl", "unreadable table"),
    ("lut_foreign.pkl", "not allowed"),
])
def test_bad_table_files(name, message):
    with pytest.raises(lut.LutError, match=message):
        lut.Table.load(CASES / name)


@pytest.mark.parametrize("change,message", [
    (lambda data: data.pop("STH"), "missing STH"),
    (lambda data: data.update(GM=data["GM"][:, :-1]), "shape"),
    (lambda data: data.update(VGS=data["VGS"][::-1]), "increasing"),
    (lambda data: data["ID"].__setitem__((0, 3, 1, 0), np.nan), "not finite"),
    (lambda data: data.update(W=0.0), "out of range"),
])
def test_damaged_tables(tmp_path, change, message):
    data = synthetic()
    change(data)
    with pytest.raises(lut.LutError, match=message):
        lut.Table.load(write(tmp_path / "table.pkl", data))


def test_truncated_copy_of_a_built_table(short_table, tmp_path):
    blob = short_table.read_bytes()
    path = tmp_path / "cut.pkl"
    path.write_bytes(blob[: len(blob) - 100])
    with pytest.raises(lut.LutError, match="unreadable"):
        lut.Table.load(path)


# raw reader

def raw_bytes(names, rows, points=None, flags="real", cut=0):
    head = ["Title: test", "Plotname: DC transfer characteristic", f"Flags: {flags}",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    head += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    blob = ("\n".join(head) + "\nBinary:\n").encode() + np.array(rows, dtype="<f8").tobytes()
    return blob[: len(blob) - cut]


def test_raw_reader(tmp_path):
    path = tmp_path / "good.raw"
    path.write_bytes(raw_bytes(["v(v-sweep)", "v(g)"], [[0.0, 0.1], [0.5, 0.2]]))
    vectors = lut.read_raw(path)
    assert list(vectors["v(g)"]) == [0.1, 0.2]


@pytest.mark.parametrize("kwargs,message", [
    (dict(cut=8), "data bytes"),
    (dict(points=3), "data bytes"),
    (dict(flags="complex"), "complex"),
])
def test_raw_reader_rejects(tmp_path, kwargs, message):
    path = tmp_path / "bad.raw"
    path.write_bytes(raw_bytes(["v(v-sweep)", "v(g)"], [[0.0, 0.1], [0.5, 0.2]], **kwargs))
    with pytest.raises(lut.LutError, match=message):
        lut.read_raw(path)


def test_raw_reader_rejects_text_and_absence(tmp_path):
    path = tmp_path / "text.raw"
    path.write_text("Title: x\nValues:\n 0 1\n")
    with pytest.raises(lut.LutError, match="not a binary"):
        lut.read_raw(path)
    with pytest.raises(lut.LutError, match="no raw file"):
        lut.read_raw(tmp_path / "absent.raw")


def test_swapped_sweep_axes_are_caught(tmp_path):
    grid = lut.Grid("tiny", (0.13,), 0.6, 0.6, (0.0,), (6.0,))
    vgs, vds = grid.vgs(), grid.vds()
    gate = np.repeat(vgs, len(vds))
    drain = np.tile(vds, len(vgs))
    names = ["v(g)", "v(d)", "v(b)"] + [f"@n.{lut.instance(0, 0)}.n{DEVICE}[{value}]" for value in lut.SAVED]
    zeros = np.ones(len(gate))
    for first, second, ok in ((gate, drain, True), (drain, gate, False)):
        rows = np.column_stack([first, second, zeros * 0] + [zeros] * len(lut.SAVED))
        (tmp_path / "sweep0.raw").write_bytes(raw_bytes(names, rows))
        if ok:
            assert lut.collect(tmp_path, DEVICE, grid)[0]["ID"].shape == (1, 3, 3, 1)
        else:
            with pytest.raises(lut.LutError, match="VGS"):
                lut.collect(tmp_path, DEVICE, grid)


# look-up

def test_log_interpolation_is_exact_for_an_exponential(tmp_path):
    table = lut.Table.load(write(tmp_path / "t.pkl", synthetic()))
    assert table.at("ID", 0.13, 0.45, 0.6) == pytest.approx(1e-6 * math.exp(4.5), rel=1e-12)
    assert table.at("ID", 0.13, 0.45, 0.6, linear=True) > 1.1 * 1e-6 * math.exp(4.5)
    assert table.at("CGG", 0.3, 0.45, 0.9, 0.1) == pytest.approx(1.45e-15, rel=1e-12)


@pytest.mark.parametrize("point", [
    (0.13 - 1e-6, 0.5, 0.6, 0.0), (0.5 + 1e-6, 0.5, 0.6, 0.0),
    (0.13, -1e-6, 0.6, 0.0), (0.13, 1.2 + 1e-6, 0.6, 0.0),
    (0.13, 0.5, -1e-6, 0.0), (0.13, 0.5, 1.2 + 1e-6, 0.0),
    (0.13, 0.5, 0.6, -1e-6), (0.13, 0.5, 0.6, 0.2 + 1e-6),
    (0.13, math.nan, 0.6, 0.0),
])
def test_outside_the_grid_raises(tmp_path, point):
    table = lut.Table.load(write(tmp_path / "t.pkl", synthetic()))
    with pytest.raises(lut.LutError, match="outside the grid"):
        table.at("ID", *point)


def test_edges_of_the_grid_are_inside(tmp_path):
    table = lut.Table.load(write(tmp_path / "t.pkl", synthetic()))
    assert table.at("ID", 0.5, 1.2, 1.2, 0.2) == pytest.approx(1e-6 * math.exp(12))
    assert table.at("ID", 0.13, 0.0, 0.0, 0.0) == pytest.approx(1e-6)


def test_unknown_figure(tmp_path):
    table = lut.Table.load(write(tmp_path / "t.pkl", synthetic()))
    with pytest.raises(lut.LutError, match="unknown figure"):
        table.at("GM_VT", 0.13, 0.5, 0.6)


def test_derived_figures(tmp_path):
    table = lut.Table.load(write(tmp_path / "t.pkl", synthetic(width=4.0)))
    current = 1e-6 * math.exp(6)
    assert table.at("GM_ID", 0.13, 0.6, 0.6) == pytest.approx(1 / current)
    assert table.at("ID_W", 0.13, 0.6, 0.6) == pytest.approx(current / 4.0)
    assert table.at("FT", 0.13, 0.6, 0.6) == pytest.approx(1 / (2 * math.pi * 1.6e-15))
    assert table.at("GAMMA", 0.13, 0.6, 0.6) == pytest.approx(1 / (4 * lut.BOLTZMANN * 300.15))


@pytest.mark.parametrize("shape", ["falling", "peaked"])
def test_gmid_inverse_takes_the_strong_inversion_side(tmp_path, shape):
    # a peak inside the grid and a peak at its first point
    curves = {"falling": lambda v: 30 - 20 * v, "peaked": lambda v: 25 - 40 * (v - 0.3) ** 2}
    curve = curves[shape]
    table = lut.Table.load(write(tmp_path / "t.pkl", synthetic(curve)))
    peak = 0.0 if shape == "falling" else 0.3
    target = curve(0.75)
    vgs = table.vgs_for_gmid(target, 0.13, 0.6)
    assert vgs > peak
    assert table.at("GM_ID", 0.13, vgs, 0.6) == pytest.approx(target, rel=1e-9)
    assert abs(vgs - 0.75) < 0.02


def test_gmid_above_the_largest_raises(tmp_path):
    table = lut.Table.load(write(tmp_path / "t.pkl", synthetic(lambda v: 25 - 40 * (v - 0.3) ** 2)))
    table.vgs_for_gmid(25 - 1e-6, 0.13, 0.6)
    with pytest.raises(lut.LutError, match="above the largest"):
        table.vgs_for_gmid(25 + 1e-3, 0.13, 0.6)
    with pytest.raises(lut.LutError, match="below the smallest"):
        table.vgs_for_gmid(25 - 40 * 0.81 - 1e-3, 0.13, 0.6)


def test_gmid_at_zero_current_raises(tmp_path):
    data = synthetic()
    data["ID"][:, :, 0, :] = 0.0
    table = lut.Table.load(write(tmp_path / "t.pkl", data))
    with pytest.raises(lut.LutError, match="undefined"):
        table.vgs_for_gmid(10, 0.13, 0.0)


def test_real_table_gmid_round_trip(short_table):
    table = lut.Table.load(short_table)
    vgs = table.vgs_for_gmid(10.0, 0.13, 0.6)
    print(f"gm/ID 10 /V at L 0.13 um, VDS 0.6 V: VGS {vgs:.4f} V, "
          f"fT {table.by_gmid('FT', 10.0, 0.13, 0.6) / 1e9:.1f} GHz")
    assert 0.45 < vgs < 0.75
    assert table.at("GM_ID", 0.13, vgs, 0.6) == pytest.approx(10.0, rel=1e-6)
    with pytest.raises(lut.LutError, match="above the largest"):
        table.vgs_for_gmid(40.0, 0.13, 0.6)


def test_missing_finger_width(tmp_path):
    write(tmp_path / lut.table_name(DEVICE, "mos_tt", 6.0), synthetic())
    write(tmp_path / lut.table_name(DEVICE, "mos_tt", 1.5), synthetic(width=1.5))
    library = lut.Library(tmp_path, DEVICE, "mos_tt")
    assert library.widths() == [1.5, 6.0]
    assert library.table(1.5).width == 1.5
    with pytest.raises(lut.LutError, match="no table for a finger width of 4 um.*1.5, 6"):
        library.table(4.0)
    with pytest.raises(lut.LutError, match="widths built: none"):
        lut.Library(tmp_path, DEVICE, "mos_ss").table(6.0)


def test_table_names():
    assert lut.table_name(DEVICE, "mos_tt", 6.0) == "sg13_lv_nmos_mos_tt_w6.pkl"
    assert lut.table_name(DEVICE, "mos_ff", 0.5) == "sg13_lv_nmos_mos_ff_w0p5.pkl"
    assert lut.table_name(DEVICE, "mos_ss", 10) == "sg13_lv_nmos_mos_ss_w10.pkl"


def test_info_records_the_command(tmp_path):
    assert cli.main(["lut", DEVICE, "--corners", "mos_tt", "--grid", "short", "--output", str(tmp_path)]) == 0
    table = lut.Table.load(tmp_path / lut.table_name(DEVICE, "mos_tt", 6.0))
    assert "'diabalun-sizer lut sg13_lv_nmos --corners mos_tt --grid short --temp 27'" in table.info
    assert table.grid == "short" and table.device == DEVICE
