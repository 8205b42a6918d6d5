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
    # each layout run has a temporary folder of its own, which the kit's PCell library writes into
    assert "temp=$(mktemp -d); TMPDIR=$temp KLAYOUT_PATH=" in dry.stdout


def test_fresh_sizing_wins(sized):
    print("make picks build/cscd/sizing.yaml after a sizing run for the locked specification")
    fresh = sizing_for(sized)
    result = make(sized, "cscd-sizing", f"BIN={BIN}")
    assert result.returncode == 0, result.stderr
    assert f"build/cscd/sizing.yaml sha256 {digest(fresh)}" in result.stdout
    dry = make(sized, "-n", "cscd-gds", f"BIN={BIN}")
    assert "-rd sizing=build/cscd/sizing.yaml" in dry.stdout
    netlist = make(sized, "-n", "netlist", f"BIN={BIN}")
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


# a sizing is taken only when it was sized for the locked specification

BIN = ROOT / ".venv" / "bin"


@pytest.fixture
def sized(project):
    for name in ("src", "signoff", "loads"):
        shutil.copytree(ROOT / name, project / name, ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    # Mark the copy's environment as installed, because the setup target would otherwise reinstall the
    # package through BIN, which names this checkout's environment.
    (project / ".venv").mkdir()
    (project / ".venv" / ".installed").touch()
    return project


def sizing_for(project, **changes):
    """designs/cscd.yaml with the record of a specification, the locked one unless changed."""
    import sys
    sys.path.insert(0, str(ROOT / "src"))
    import yaml
    from diabalun_sizer import limits

    record = limits.locked().record()
    record.update(changes)
    data = yaml.safe_load((project / "designs" / "cscd.yaml").read_text())
    data["specification"] = record
    path = project / "build" / "cscd" / "sizing.yaml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def test_sizing_of_the_locked_specification_is_taken(sized):
    print("make takes build/cscd/sizing.yaml sized for the locked specification")
    sizing_for(sized)
    result = make(sized, "cscd-sizing", f"BIN={BIN}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "the locked specification" in result.stdout and "build/cscd/sizing.yaml sha256" in result.stdout


@pytest.mark.parametrize("changes", [{"f0_hz": 2.4e9, "digest": "93417c42" * 8}, {"digest": "ab" * 32}])
def test_sizing_of_another_specification_stops(sized, changes):
    print(f"make stops on a sizing recorded with {changes}")
    sizing_for(sized, **changes)
    for target in ("cscd-sizing", "adopt-cscd"):
        result = make(sized, target, f"BIN={BIN}")
        output = result.stdout + result.stderr
        assert result.returncode != 0, output
        assert "not for the locked specification" in output and "stopped" in output
    assert not (sized / "build" / "gds").exists()
    assert (sized / "designs" / "cscd.yaml").read_text() == (ROOT / "designs" / "cscd.yaml").read_text()


def test_sizing_without_a_record_stops(sized):
    fresh = sized / "build" / "cscd" / "sizing.yaml"
    fresh.parent.mkdir(parents=True)
    shutil.copy(sized / "designs" / "cscd.yaml", fresh)
    result = make(sized, "cscd-sizing", f"BIN={BIN}")
    assert result.returncode != 0
    assert "records no specification" in result.stdout + result.stderr
