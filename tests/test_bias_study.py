"""Bias study measurements."""

import math

import pytest

from diabalun_sizer import cscd, kit, passives, spice
from diabalun_sizer.cscd import study as bias_study
from diabalun_sizer.cscd.study import StudyError
from conftest import CASES, ROOT


def hand_rppd_ohm(width_um, length_um):
    # The subcircuit widens the body by 0.006 um and the r3_cmc model's xw by another 0.006 um.
    return 260 * length_um / (width_um + 0.012) + 2 * 35 / width_um


def committed_netlist():
    sizing = cscd.load(ROOT / "designs" / "cscd.yaml")
    return sizing, cscd.netlist(sizing)


# probe netlist

def test_probe_every_m1_finger():
    print("probe netlist on the committed sizing")
    sizing, text = committed_netlist()
    probed = bias_study.probe_netlist(text)

    fingers = [line for line in text.splitlines() if line.startswith("XM1_")]
    assert len(fingers) == sizing.fingers
    assert [line for line in probed.splitlines() if line.startswith("XM1_")] == [
        line.replace(" drain ", " drain_m1 ", 1) for line in fingers]

    # check the source sits just above the end of the cell and nothing else moved
    lines = probed.splitlines()
    assert lines[lines.index(".ends cscd") - 1] == "vm1 drain drain_m1 0"
    assert sum("drain_m1" in line for line in lines) == sizing.fingers + 1
    kept = [line for line in lines if not line.startswith(("XM1_", "vm1 "))]
    assert kept == [line for line in text.splitlines() if not line.startswith("XM1_")]


def test_probe_without_m1_fails():
    print("probe netlist on a cell with no M1 finger")
    with pytest.raises(StudyError, match="no M1 finger"):
        bias_study.probe_netlist((CASES / "divider.spice").read_text())


# bias bench

def run_bias(cells, corner, run_dir):
    task = ("bias", cells, corner, str(run_dir), 1, False, bias_study.bias_deck("resistor_feed"))
    return bias_study._run(task)


def test_bias_bench_known_cell(typical, run_dir):
    print("bias bench on one M1 finger between ideal resistors")
    cells = bias_study.probe_netlist((CASES / "bias_point_cell.spice").read_text())
    figures = run_bias(cells, typical, run_dir)
    print(f"  v_drain {figures['v_drain']:.6f} V, v_source {figures['v_source']:.6f} V, "
          f"v_bias {figures['v_bias']:.6f} V")

    # check the divider against the hand values
    assert figures["v_bias"] == pytest.approx(0.9, abs=1e-4)
    assert figures["v_gate"] == pytest.approx(0.9, abs=1e-4)
    assert figures["feed_drop_v"] == pytest.approx(0.3, abs=1e-4)

    # check the currents against the printed node voltages
    drain_ma = (typical.vdd - figures["v_drain"]) / 300 * 1000
    divider_ma = (typical.vdd - figures["v_bias"]) / 3000 * 1000
    assert drain_ma > 0.1
    assert figures["im1_ma"] == pytest.approx(drain_ma, rel=1e-3)
    assert figures["im1_ma"] == pytest.approx(figures["v_source"] / 100 * 1000, rel=1e-3)
    assert figures["ibias_ma"] == pytest.approx(divider_ma, rel=1e-3)
    assert figures["ibias_ma"] == pytest.approx(0.1, rel=1e-3)
    assert figures["idd_ma"] == pytest.approx(drain_ma + divider_ma, rel=1e-3)

    # check the headroom of M1
    assert figures["m1_drop_v"] == pytest.approx(figures["v_drain"] - figures["v_source"], abs=1e-5)
    assert 0 < figures["m1_vdsat_v"] < figures["m1_drop_v"]
    assert figures["m1_margin_v"] == pytest.approx(figures["m1_drop_v"] - figures["m1_vdsat_v"], abs=1e-5)
    assert not any(name.startswith("mp") or name.startswith("mn") for name in figures)


def test_bias_bench_without_probe_fails(typical, run_dir):
    print("bias bench on a cell without the M1 probe")
    with pytest.raises(spice.SimulationError):
        run_bias((CASES / "bias_point_cell.spice").read_text(), typical, run_dir)


# summaries

@pytest.mark.parametrize("values", [[1.5, 4.0, 2.5], [2.5, 4.0, 1.5], [4.0, 1.5]])
def test_summarise(values):
    print(f"summarise {values}")
    summary = bias_study.summarise(values)
    assert summary["samples"] == len(values)
    assert summary["least"] == 1.5
    assert summary["greatest"] == 4.0
    assert summary["mean"] == pytest.approx(sum(values) / len(values))


def test_summarise_empty_fails():
    print("summarise no samples")
    with pytest.raises(StudyError):
        bias_study.summarise([])


@pytest.mark.parametrize("figures, peak", [({"tt": {"idd_ma": 1.9}, "ff_cold": {"idd_ma": 2.1}}, "ff_cold"),
                                           ({"tt": {"idd_ma": 2.1}, "ff_cold": {"idd_ma": 1.9}}, "tt")])
def test_peak_condition(figures, peak):
    print(f"peak condition, expecting {peak}")
    assert bias_study.peak_condition(figures) == peak


def test_peak_condition_empty_fails():
    print("peak condition of no conditions")
    with pytest.raises(StudyError):
        bias_study.peak_condition({})


def test_equivalent_ohm():
    print("equivalent noise resistance at 3.01 dB and 0 dB")
    assert bias_study.equivalent_ohm(10 * math.log10(2)) == pytest.approx(50.0, abs=1e-9)
    assert bias_study.equivalent_ohm(0) == 0


# report

def condition(idd_ma):
    figures = {key: 1.0 for _, key, _ in bias_study.FIGURE_ROWS}
    figures.update(idd_ma=idd_ma, feed_drop_v=0.3, m1_drop_v=0.5, m1_vdsat_v=0.2, m1_margin_v=0.3)
    return figures


def record(tt_ma, ss_hot_ma):
    return {"sizing": "designs/cscd.yaml", "figures": {"tt": condition(tt_ma), "ss_hot": condition(ss_hot_ma)}}


@pytest.mark.parametrize("tt_ma, ss_hot_ma, peak, ratio", [(3.0, 2.0, "tt", "1.50"), (2.0, 3.0, "ss_hot", "1.00")])
def test_report_names_peak(tt_ma, ss_hot_ma, peak, ratio):
    print(f"report with the peak at {peak}")
    text = bias_study.report([record(tt_ma, ss_hot_ma)])
    assert f"Peak supply current 3.000 mA at {peak}, {ratio} times its value at ss_hot." in text
    assert f"| supply current (mA) | {tt_ma:.3f} | {ss_hot_ma:.3f} |" in text


def test_report_without_ss_hot_fails():
    print("report on records without ss_hot figures")
    partial = record(2.0, 3.0)
    del partial["figures"]["ss_hot"]
    with pytest.raises(StudyError, match="ss_hot"):
        bias_study.report([partial])
    with pytest.raises(StudyError, match="ss_hot"):
        bias_study.report([{"sizing": "designs/cscd.yaml"}])


@pytest.mark.parametrize("figure", ["im1_ma", "feed_drop_v", "m1_vdsat_v"])
def test_report_missing_figure_fails(figure):
    print(f"report on a record without {figure} at ss_hot")
    partial = record(2.0, 3.0)
    del partial["figures"]["ss_hot"][figure]
    with pytest.raises(StudyError, match=figure):
        bias_study.report([partial])


# noise budget

def test_replace_every_segment():
    print("replace every R1 segment of the committed netlist")
    sizing, text = committed_netlist()
    line = "rquiet1 source VSS 100 noisy=0"
    replaced = bias_study._replace(text, "XR1_", line).splitlines()
    assert sum(entry.startswith("XR1_") for entry in text.splitlines()) == sizing.r1_segments
    assert not any(entry.startswith("XR1_") for entry in replaced)
    assert replaced.count(line) == 1
    assert replaced[replaced.index(".ends cscd") - 1] == line
    assert [entry for entry in replaced if entry != line] == [
        entry for entry in text.splitlines() if not entry.startswith("XR1_")]


def test_replace_absent_prefix_fails():
    print("replace a prefix that is not in the netlist")
    _, text = committed_netlist()
    with pytest.raises(StudyError, match="XRNONE"):
        bias_study._replace(text, "XRNONE", "rquiet source VSS 100 noisy=0")


def test_budget_known_cell(typical, run_dir, monkeypatch):
    print("noise budget on a resistive cell with known shares")
    cell = (CASES / "budget_cell.spice").read_text()

    # Stand the known-answer cell in for the schematic writer. The sizing then
    # supplies only the resistor sizes that the budget reads back from the kit.
    monkeypatch.setattr(bias_study.netlist, "netlist", lambda sizing, command="": cell)
    result = bias_study.budget(CASES / "budget_sizing.yaml", typical.name, run_dir)
    parts = result["parts_ohm"]
    print("  " + ", ".join(f"{name} {value:.3f}" for name, value in parts.items()) + " Ohm")

    # compare each share with the hand values
    scale = (typical.temp + 273.15) / 290
    hand = {"R1": 100 ** 2 / hand_rppd_ohm(2.0, 5.06) * scale,
            "bias network": 100 ** 2 / hand_rppd_ohm(0.5, 11.0) * scale,
            "M1, MOS capacitors and the rest": 50 * scale}
    for name, value in hand.items():
        assert parts[name] == pytest.approx(value, rel=0.01), name
    for name in ("R2", "supply decoupling", "load"):
        assert abs(parts[name]) < 0.01, name
    total = sum(hand.values())
    assert result["total_ohm"] == pytest.approx(total, rel=0.01)
    assert result["nf_db"] == pytest.approx(10 * math.log10(1 + total / 50), abs=0.01)


# kit resistors

def test_rppd_unit_resistance(typical, run_dir):
    print("one rppd unit of 2 x 5.06 um at tt")
    value = passives.resistance(kit.RESISTOR, cscd.Rect(2.0, 5.06), typical, run_dir)
    print(f"  {value:.2f} Ohm against {hand_rppd_ohm(2.0, 5.06):.2f} Ohm by hand")
    assert value == pytest.approx(hand_rppd_ohm(2.0, 5.06), rel=0.02)


def test_resistance_unknown_model_fails(typical, run_dir):
    print("resistance of a model the kit does not have")
    with pytest.raises(spice.SimulationError):
        passives.resistance("nokit", cscd.Rect(2.0, 5.06), typical, run_dir)


def test_unknown_condition_fails():
    print("condition lookup with a name that is no corner or crossing")
    assert bias_study.condition("ss_hot").temp == 85
    with pytest.raises(bias_study.StudyError, match="no condition 'nokit_corner'"):
        bias_study.condition("nokit_corner")


@pytest.mark.parametrize("first, second", [(1.2, 2.4), (2.4, 1.2)])
def test_current_ratio_in_both_orders(first, second):
    print(f"M1 current ratio of {first} and {second} mA")
    figures = {"tt": {"im1_ma": first}, "ff_hot": {"im1_ma": second}}
    ratio, greatest, least = bias_study.current_ratio(figures)
    assert ratio == pytest.approx(2.0)
    assert figures[greatest]["im1_ma"] == 2.4 and figures[least]["im1_ma"] == 1.2


def test_current_ratio_without_current_fails():
    print("M1 current ratio with no current at one condition")
    with pytest.raises(StudyError, match="not positive at ss_cold"):
        bias_study.current_ratio({"tt": {"im1_ma": 1.6}, "ss_cold": {"im1_ma": 0.0}})


def test_report_gives_the_current_ratio():
    print("report with M1 currents of 1.5 and 1.0 mA")
    entry = record(2.0, 3.0)
    entry["figures"]["tt"]["im1_ma"] = 1.5
    text = bias_study.report([entry])
    assert "M1's current runs from 1.000 mA at ss_hot to 1.500 mA at tt, a ratio of 1.50." in text


def test_servo_headroom_probes_every_device():
    print("headroom probes of the servo scheme against its netlist")
    sizing = cscd.load(ROOT / "designs" / "cscd.yaml")
    text = cscd.netlist(sizing)
    devices = {line.split()[0].lower() for line in text.splitlines() if line.startswith("XM")}
    probed = {instance for _, instance, _, _ in bias_study.HEADROOM["servo"]}
    # M1, its MOS capacitors and the start-up devices are held elsewhere
    expected = {device for device in devices if device.endswith("_1")
                and not device.startswith(("xm1_", "xmcs_", "xmcd_", "xmsp", "xmsn", "xmst"))}
    assert probed == expected
