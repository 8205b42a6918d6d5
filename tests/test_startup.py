import shutil
import subprocess
import sys

import pytest

from diabalun_sizer import benches, cscd
from conftest import ROOT

FAULTS = ROOT / "tests" / "faults"
PATCHES = {"startup_disabled": ("XMSP", "XMSN", "XMST", "* start-up"), "startup_switch_removed": ("XMST",)}

# the row supply_startup and the floor below which the loop sits in its zero-current state
ERROR_PCT = 2.0
FLOOR_MA = 1.0


def settled(figures):
    return figures["startup_error_pct"] <= ERROR_PCT and figures["idd_op_ma"] >= FLOOR_MA


@pytest.fixture(scope="module")
def committed():
    return cscd.netlist(cscd.load(ROOT / "designs" / "cscd.yaml"))


def patched_netlist(tmp_path, fault):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "src", copy / "src", ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    shutil.copytree(ROOT / "designs", copy / "designs")
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULTS / f"{fault}.patch")], cwd=copy, capture_output=True,
                             text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    script = "from diabalun_sizer import cscd; print(cscd.netlist(cscd.load('designs/cscd.yaml')), end='')"
    result = subprocess.run([sys.executable, "-c", script], cwd=copy, capture_output=True, text=True,
                            env={"PYTHONPATH": str(copy / "src"), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_committed_design_starts(committed, typical, run_dir):
    print("start-up bench on the committed design at tt")
    figures = benches.run("startup", committed, typical, run_dir)
    print(f"error {figures['startup_error_pct']:.3f} %, operating point {figures['idd_op_ma']:.3f} mA")
    assert settled(figures)


@pytest.mark.parametrize("fault", sorted(PATCHES))
def test_patch_removes_only_the_startup(committed, tmp_path, fault):
    text = patched_netlist(tmp_path, fault)
    def devices(netlist):
        return {line for line in netlist.splitlines() if not line.startswith("* Generated")}
    removed = devices(committed) - devices(text)
    assert removed and all(line.startswith(PATCHES[fault]) for line in removed)
    assert devices(text) <= devices(committed)


@pytest.mark.parametrize("fault, name", [("startup_disabled", "tt"), ("startup_disabled", "ff_cold"),
                                         ("startup_switch_removed", "ss_hot")])
def test_startup_fault_fails(tmp_path, specification, fault, name):
    print(f"start-up bench at {name} on a copy with {fault}")
    figures = benches.run("startup", patched_netlist(tmp_path, fault), specification.corner(name), tmp_path / "run")
    print(f"error {figures['startup_error_pct']:.3f} %, operating point {figures['idd_op_ma']:.3f} mA")
    assert not settled(figures)
