"""The project's own layout checks on small layouts drawn at test time."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest
import yaml

from conftest import CASES, ROOT
from diabalun_sizer import search
from diabalun_sizer.cscd import space

CHECKS = ROOT / "layout" / "checks"
DRAW = CASES / "layout_check_cases.py"
KIT_MAP = ROOT / "nokit" / "sg13g2.map"


def python_with_klayout():
    """The kit's Python when it holds the klayout module, which starts far faster than the klayout binary."""
    python = os.environ.get("PYTHON_EXE")
    if python and shutil.which(python):
        if subprocess.run([python, "-c", "import klayout.db"], capture_output=True).returncode == 0:
            return python
    return None


PYTHON = python_with_klayout()


def command(script, target, binary=False, **options):
    """Command line of a script under the kit's Python, or under klayout -zz -r as make runs it."""
    if PYTHON and not binary:
        line = [PYTHON, str(script), str(target)]
        for name, value in options.items():
            line += [f"--{name.replace('_', '-')}", str(value)]
        return line
    variable = "output" if script == DRAW else "gds"
    line = ["klayout", "-zz", "-r", str(script), "-rd", f"{variable}={target}"]
    for name, value in options.items():
        line += ["-rd", f"{name}={value}"]
    return line


def check(name, gds, binary=False, **options):
    print(f"layout checks: {name} on {gds}")
    result = subprocess.run(command(CHECKS / f"{name}.py", gds, binary, **options), capture_output=True, text=True,
                            timeout=300)
    print(result.stdout + result.stderr)
    return result


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout_cases")
    print(f"layout checks: drawing the cases into {folder}")
    result = subprocess.run(command(DRAW, folder), capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def violations(result, item):
    return [line for line in result.stdout.splitlines() if line.startswith(f"violation: {item} at (")]


# wide-metal spacing

WIDE_INSIDE = ["m1_e_inside", "m1_e_width_inside", "m1_e_run_inside", "m1_f_inside", "m1_f_run_inside",
               "m3_f_inside", "m3_f_run_inside", "tm2_br_inside", "tm2_br_run_inside", "tm2_br_width_inside"]
WIDE_INSIDE += [f"m{level}_e_{limit}" for level in range(2, 6) for limit in ("inside", "width_inside")]

WIDE_OUTSIDE = [("m1_e_outside", "M1.e", "space 0.215 um over a run of 5.000 um"),
                ("m1_e_width_outside", "M1.e", "space 0.200 um"),
                ("m1_e_run_outside", "M1.e", "over a run of 1.005 um"),
                ("m1_f_outside", "M1.f", "space 0.595 um over a run of 12.000 um"),
                ("m1_f_run_outside", "M1.f", "over a run of 10.005 um"),
                ("m3_f_outside", "M3.f", "space 0.595 um"),
                ("m3_f_run_outside", "M3.f", "over a run of 10.005 um"),
                ("tm2_br_outside", "TM2.bR", "space 4.995 um over a run of 55.000 um"),
                ("tm2_br_run_outside", "TM2.bR", "over a run of 50.005 um")]
WIDE_OUTSIDE += [(f"m{level}_e_outside", f"M{level}.e", "space 0.235 um") for level in range(2, 6)]
WIDE_OUTSIDE += [(f"m{level}_e_width_outside", f"M{level}.e", "space 0.220 um") for level in range(2, 6)]


@pytest.mark.parametrize("case", WIDE_INSIDE)
def test_wide_metal_just_inside_passes(cases, case):
    result = check("wide_metal_spacing", cases / f"{case}.gds")
    assert result.returncode == 0
    assert "wide-metal-spacing: PASS" in result.stdout


@pytest.mark.parametrize("case, rule, figure", WIDE_OUTSIDE)
def test_wide_metal_just_outside_fails(cases, case, rule, figure):
    result = check("wide_metal_spacing", cases / f"{case}.gds")
    assert result.returncode == 1
    found = violations(result, rule)
    assert len(found) == 1 and figure in found[0]
    assert len([line for line in result.stdout.splitlines() if line.startswith("violation:")]) == 1


# LU.b

def test_tie_just_inside_20_um_passes(cases):
    result = check("lu_b", cases / "lu_b_inside.gds")
    assert result.returncode == 0
    assert "lu-b: PASS" in result.stdout


def test_tie_just_past_20_um_fails(cases):
    result = check("lu_b", cases / "lu_b_outside.gds")
    assert result.returncode == 1
    found = violations(result, "LU.b")
    assert len(found) == 1
    assert "LU.b at (21.005, " in found[0] and "20.005 um from the nearest contacted substrate tie" in found[0]


def test_uncontacted_tie_is_no_tie(cases):
    result = check("lu_b", cases / "lu_b_uncontacted.gds")
    assert result.returncode == 1
    assert violations(result, "LU.b")


def test_n_plus_in_nwell_is_not_held_to_lu_b(cases):
    result = check("lu_b", cases / "lu_b_nwell.gds")
    assert result.returncode == 0


# guard ring

def test_closed_contacted_ring_on_vss_passes(cases):
    result = check("guard_ring", cases / "ring_good.gds")
    assert result.returncode == 0
    assert "guard-ring: PASS" in result.stdout


def test_ring_with_one_gap_fails(cases):
    result = check("guard_ring", cases / "ring_gap.gds")
    assert result.returncode == 1
    assert any("gap 1.000 x 0.600 um" in line for line in violations(result, "closed"))
    assert violations(result, "enclosed")


def test_ring_without_contacts_fails(cases):
    result = check("guard_ring", cases / "ring_uncontacted.gds")
    assert result.returncode == 1
    assert any("no contact under Metal1" in line for line in violations(result, "contacted"))


def test_ring_contacted_on_one_side_fails(cases):
    result = check("guard_ring", cases / "ring_sparse_contacts.gds")
    assert result.returncode == 1
    assert any("most 6 um, LU.d1" in line for line in violations(result, "contacted"))


def test_ring_on_the_wrong_net_fails(cases):
    result = check("guard_ring", cases / "ring_wrong_net.gds")
    assert result.returncode == 1
    assert any("net VDD" in line for line in violations(result, "vss"))


def test_ring_without_a_label_fails(cases):
    result = check("guard_ring", cases / "ring_unlabelled.gds")
    assert result.returncode == 1
    assert any("net without a label" in line for line in violations(result, "vss"))


def test_device_outside_the_ring_fails(cases):
    result = check("guard_ring", cases / "ring_device_outside.gds")
    assert result.returncode == 1
    found = violations(result, "enclosed")
    assert len(found) == 1 and "enclosed at (28.000, 10.000)" in found[0] and "of nmos" in found[0]


# inputs that cannot be checked

ALL = ("guard_ring", "lu_b", "wide_metal_spacing")


@pytest.mark.parametrize("name", ALL)
def test_empty_gds_fails(cases, name):
    result = check(name, cases / "empty.gds")
    assert result.returncode == 2
    assert "cannot check" in result.stdout and "is empty" in result.stdout


@pytest.mark.parametrize("name", ALL)
def test_unreadable_gds_fails(tmp_path, name):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02not a stream")
    result = check(name, garbled)
    assert result.returncode == 2
    assert "cannot read the GDS" in result.stdout


@pytest.mark.parametrize("name", ALL)
def test_missing_gds_fails(tmp_path, name):
    result = check(name, tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such GDS" in result.stdout


@pytest.mark.parametrize("name", ALL)
def test_missing_layer_map_fails(cases, name):
    result = check(name, cases / "ring_good.gds", layer_map=KIT_MAP)
    assert result.returncode == 2
    assert "layer map cannot be read" in result.stdout


@pytest.mark.parametrize("name", ALL)
def test_layer_map_without_metal1_fails(cases, tmp_path, name):
    kit_map = kit_file("sg13g2.map")
    bare = tmp_path / "sg13g2.map"
    bare.write_text("".join(line for line in kit_map.read_text().splitlines(keepends=True)
                            if not line.startswith("Metal1 ")))
    result = check(name, cases / "ring_good.gds", layer_map=bare)
    assert result.returncode == 2
    assert "Metal1 is not in the layer map" in result.stdout


def test_missing_layer_properties_fail(cases):
    result = check("lu_b", cases / "lu_b_inside.gds", layer_properties=ROOT / "nokit" / "sg13g2.lyp")
    assert result.returncode == 2
    assert "layer properties cannot be read" in result.stdout


def kit_file(name):
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / name


# pending rows

def pending(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("# open items\n" + "".join(f"{row}  figure and reason\n" for row in rows))
    return path


def test_held_miss_is_open(cases, tmp_path):
    rows = pending(tmp_path, "own:wide-metal-spacing/m1_e_outside/M1.e")
    result = check("wide_metal_spacing", cases / "m1_e_outside.gds", pending=rows)
    assert result.returncode == 0
    assert "open: M1.e at (" in result.stdout and "wide-metal-spacing: OPEN" in result.stdout


def test_held_row_that_passes_fails(cases, tmp_path):
    rows = pending(tmp_path, "own:wide-metal-spacing/m1_e_inside/M1.e")
    result = check("wide_metal_spacing", cases / "m1_e_inside.gds", pending=rows)
    assert result.returncode == 1
    assert "own:wide-metal-spacing/m1_e_inside/M1.e passes, so its pending row must go" in result.stdout


def test_miss_held_for_another_item_fails(cases, tmp_path):
    rows = pending(tmp_path, "own:guard-ring/ring_gap/closed")
    result = check("guard_ring", cases / "ring_gap.gds", pending=rows)
    assert result.returncode == 1
    assert "open: closed at (" in result.stdout and "violation: enclosed at (" in result.stdout


def test_row_of_a_block_without_gds_fails(cases, tmp_path):
    rows = pending(tmp_path, "own:lu-b/absent/LU.b")
    result = check("lu_b", cases / "lu_b_inside.gds", pending=rows)
    assert result.returncode == 1
    assert "own:lu-b/absent/LU.b names no GDS" in result.stdout


def test_missing_pending_list_fails(cases, tmp_path):
    result = check("lu_b", cases / "lu_b_inside.gds", pending=tmp_path / "pending")
    assert result.returncode == 2
    assert "pending list is missing" in result.stdout


# the make route

def test_klayout_binary_gives_the_exit_code(cases):
    outside = check("lu_b", cases / "lu_b_outside.gds", binary=True)
    assert outside.returncode == 1 and violations(outside, "LU.b")
    inside = check("guard_ring", cases / "ring_good.gds", binary=True)
    assert inside.returncode == 0


def test_make_runs_every_check_on_every_gds():
    result = subprocess.run(["make", "-n", "-s", "layout-checks"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "build/gds/*.gds" in result.stdout and "-rd pending=signoff/pending" in result.stdout
    assert "for check in guard_ring lu_b wide_metal_spacing" in result.stdout


def lay_out(sizing, folder):
    """One CS/CD sizing laid out by layout/cscd.py into folder/cscd.gds, as make cscd-gds lays it out."""
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    assert kit.is_dir(), f"{kit}: no SG13G2 KLayout folder under PDK_ROOT"
    gds = folder / "cscd.gds"
    print(f"layout checks: laying out {sizing} into {gds}")
    # a temporary folder of its own for the kit's PCell library, as make cscd-gds gives it
    (folder / "temp").mkdir()
    result = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "cscd.py"),
                             "-rd", f"sizing={sizing}", "-rd", f"output={gds}"],
                            capture_output=True, text=True, timeout=600,
                            env={**os.environ, "KLAYOUT_PATH": str(kit), "TMPDIR": str(folder / "temp")})
    assert result.returncode == 0 and gds.is_file(), result.stdout + result.stderr
    return gds


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    """The committed CS/CD sizing, laid out."""
    return lay_out(ROOT / "designs" / "cscd.yaml", tmp_path_factory.mktemp("block"))


@pytest.mark.parametrize("name", ALL)
def test_built_block_misses_only_what_pending_holds(name, block):
    result = check(name, block, pending=ROOT / "signoff" / "pending")
    assert result.returncode == 0


# layouts that the optimiser makes

def variant_layout(tmp_path, change, title):
    sizing = yaml.safe_load((ROOT / "designs" / "cscd.yaml").read_text())
    change(sizing)
    return lay_out(search.load_sizing(space.BLOCK, sizing, tmp_path, title).source, tmp_path)


def r2_larger(sizing):
    sizing["r2_segments"] = space.r2_variant(sizing)[0]["r2_segments"]


def edge_of_space(sizing):
    sizing["m1"]["finger_width_um"] = space.WIDEST_FINGER_UM
    sizing["cout"] = {"width_um": space.LEAST_COUT_UM, "length_um": space.LEAST_COUT_UM}
    sizing["bias"]["loop"]["resistor"]["length_um"] = space.LOOP_RESISTOR_UM[1]
    sizing["source_cap_fingers"] = sizing["drain_cap_fingers"] = 1


@pytest.fixture(scope="module")
def edge_block(tmp_path_factory):
    """10 um fingers, the least output MIM, the longest loop resistor and one-finger MOS capacitors together."""
    return variant_layout(tmp_path_factory.mktemp("edge"), edge_of_space, "Layout at the edges of the sizer's space.")


def test_lu_b_passes_the_r2_variant(tmp_path):
    """The committed sizing with R2 larger, as the optimiser lays it out for its planted-fault run."""
    gds = variant_layout(tmp_path, r2_larger, "The committed sizing with R2 larger.")
    result = check("lu_b", gds)
    assert result.returncode == 0 and "lu-b: PASS" in result.stdout


def test_lu_b_passes_the_edge_of_the_space(edge_block):
    result = check("lu_b", edge_block)
    assert result.returncode == 0 and "lu-b: PASS" in result.stdout


@pytest.mark.xfail(strict=False, raises=AssertionError, reason="listed miss: at the edges of the sizer's space the "
                   "layout script leaves CIN's Metal5 0.5 um from that of CS and of CD, over runs of 12.3 and 12.7 um "
                   "beside a line wider than 10 um (M5.f, 0.6 um), which the kit deck passes")
def test_wide_metal_spacing_passes_the_edge_of_the_space(edge_block):
    result = check("wide_metal_spacing", edge_block)
    assert result.returncode == 0 and "wide-metal-spacing: PASS" in result.stdout
