import pytest

from diabalun_sizer import limits
from conftest import ROOT


def test_locked_corners(specification):
    assert [corner.name for corner in specification.corners] == ["tt", "ss_hot", "ff_cold"]
    slow = specification.corner("ss_hot")
    assert (slow.process, slow.vdd, slow.temp, slow.res, slow.cap) == ("ss", 1.08, 85, "wcs", "wcs")


def test_unknown_corner(specification):
    with pytest.raises(KeyError):
        specification.corner("nokit_corner")


def test_rows_read(specification):
    rows = {row.name: row for row in specification.rows}
    assert rows["supply_current"].max == 2.5
    assert rows["gain_difference_mc"].samples == 40


def test_file_without_corners_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\n[[spec]]\nname = "x"\nfigure = "a.b"\n')
    with pytest.raises(ValueError):
        limits.load(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]\nname = \n")
    with pytest.raises(Exception):
        limits.load(path)
