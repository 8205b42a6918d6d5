import hashlib
import shutil
import subprocess

import pytest

from conftest import ROOT


@pytest.fixture
def project(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    shutil.copy(ROOT / "pyproject.toml", tmp_path / "pyproject.toml")
    shutil.copytree(ROOT / "designs", tmp_path / "designs")
    return tmp_path


def make(project, *targets):
    return subprocess.run(["make", "-s", *targets], cwd=project, capture_output=True, text=True)


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def test_committed_sizing_without_build(project):
    print("make picks designs/cscd.yaml when nothing is sized")
    result = make(project, "cscd-sizing")
    assert result.returncode == 0, result.stderr
    assert f"designs/cscd.yaml sha256 {digest(project / 'designs' / 'cscd.yaml')}" in result.stdout
    dry = make(project, "-n", "cscd-gds")
    assert "-rd sizing=designs/cscd.yaml" in dry.stdout


def test_fresh_sizing_wins(project):
    print("make picks build/cscd/sizing.yaml after a sizing run")
    fresh = project / "build" / "cscd" / "sizing.yaml"
    fresh.parent.mkdir(parents=True)
    fresh.write_text((project / "designs" / "cscd.yaml").read_text().replace("fingers: 24", "fingers: 30"))
    result = make(project, "cscd-sizing")
    assert result.returncode == 0, result.stderr
    assert f"build/cscd/sizing.yaml sha256 {digest(fresh)}" in result.stdout
    dry = make(project, "-n", "cscd-gds")
    assert "-rd sizing=build/cscd/sizing.yaml" in dry.stdout
    netlist = make(project, "-n", "netlist")
    assert "netlist build/cscd/sizing.yaml" in netlist.stdout


def test_missing_sizing_fails(project):
    (project / "designs" / "cscd.yaml").unlink()
    result = make(project, "cscd-sizing")
    assert result.returncode != 0
    assert "missing" in result.stdout


def test_fault_command_checks_the_committed_sizing_alone(project):
    print("the gm/ID fault's target predicts and checks designs/cscd.yaml and sizes nothing")
    dry = make(project, "-n", "prediction-check-committed")
    assert dry.returncode == 0, dry.stderr
    assert "predict designs/cscd.yaml" in dry.stdout and "check build/size-check-committed" in dry.stdout
    assert "size cscd" not in dry.stdout
    config = (ROOT / "signoff" / "cscd.toml").read_text()
    assert 'command = "make -s prediction-check-committed"' in config


def test_short_form_uses_every_core_and_a_fixed_batch(project):
    dry = make(project, "-n", "size-check", "WORKERS=5")
    assert "--workers 5" in dry.stdout and "--candidates 60" in dry.stdout
    assert "--batch" not in dry.stdout or "--batch 8" in dry.stdout
    full = make(project, "-n", "size-cscd", "WORKERS=3")
    assert "--workers 3" in full.stdout and "cp build/cscd/shifts.yaml designs/cscd_shifts.yaml" in full.stdout
