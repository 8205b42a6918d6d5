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
