import pytest

from diabalun_sizer import spice


def test_parse_figures():
    log = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nidd_ma = 1.5e+00\ngain = -6.0\n"
    assert spice.parse(log) == {"idd_ma": 1.5, "gain": -6.0}


def test_parse_rejects_garbled_figure():
    with pytest.raises(spice.SimulationError, match="not a number"):
        spice.parse("gain_diff_db = nan\n")


def test_parse_rejects_error_line():
    with pytest.raises(spice.SimulationError):
        spice.parse("gain = 1.0\nError: no such vector v(rfout3)\n")


def test_title_line_required(tmp_path, typical):
    deck = tmp_path / "deck.sp"
    deck.write_text(".include x.sp\n")
    with pytest.raises(spice.SimulationError):
        spice.compose(deck, "", typical)


def test_failed_run_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("broken deck\nr1 a\n.control\nop\nprint v(a)\n.endc\n.end\n", tmp_path / "run")
