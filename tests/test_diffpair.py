"""Differential balun: hand stage, netlist and small-signal model"""

import cmath
import math
import re
import subprocess
import sys

import pytest
import yaml

from diabalun_sizer import benches, blocks, check, kit, limits, lut, search, size, spice
from diabalun_sizer import diffpair
from diabalun_sizer.diffpair import design, model, space
from conftest import ROOT, ideal_load_and_ac

COMMITTED = ROOT / "designs" / "diffpair.yaml"
F0 = 5.8e9
BOLTZMANN = 1.380649e-23


# hand stage

def test_hand_case_worked_by_hand():
    print("hand stage: 1.2 V, Vov 0.2 V, Vt 0.45 V, 2 mA tail, 300 K, gamma 1")
    found = design.hand(1.2, 0.2, 0.45, 2e-3, F0, temp_k=300.0, gamma=1.0)

    # tail at Vov, the rest shared by the load and the pair: (1.2 - 0.2)/2 = 0.5 V each
    assert found.v_source == pytest.approx(0.2)
    assert found.drop == pytest.approx(0.5) and found.pair_vds == pytest.approx(0.5)
    assert found.v_drain == pytest.approx(0.7) and found.v_gate == pytest.approx(0.85)

    # 1 mA each: R = 0.5 V / 1 mA, gm = 10/V x 1 mA, gain gm R / 2
    assert found.ids == pytest.approx(1e-3) and found.r == pytest.approx(500.0)
    assert found.gmid == pytest.approx(10.0) and found.gm == pytest.approx(0.01)
    assert found.gain == pytest.approx(2.5)

    # pole at 11.6 GHz: C = 1/(2 pi 500 11.6e9) = 27.44 fF; kT/C (1 + 5) = 0.9057e-6 V^2; DR 10 log(0.18/0.9057e-6)
    assert found.c == pytest.approx(27.44e-15, rel=1e-3)
    assert found.noise_v ** 2 == pytest.approx(0.9057e-6, rel=1e-3)
    assert found.dr_db == pytest.approx(52.98, abs=0.01)
    print(f"  R {found.r:.1f} Ohm, C {found.c * 1e15:.2f} fF, noise {found.noise_v * 1e6:.1f} uV, "
          f"DR {found.dr_db:.2f} dB")


def test_hand_at_exactly_three_vov_leaves_vov_everywhere():
    found = design.hand(0.6, 0.2, 0.4, 1e-3, F0)
    assert found.v_source == pytest.approx(0.2) and found.drop == pytest.approx(0.2)
    assert found.pair_vds == pytest.approx(0.2)


def test_hand_supply_just_below_three_vov_fails():
    print("hand stage: VDD 0.599 V against three Vov of 0.6 V")
    with pytest.raises(size.SizeError, match=r"below three Vov \(0.600 V\)"):
        design.hand(0.599, 0.2, 0.4, 1e-3, F0)


@pytest.mark.parametrize("itail", [0.0, -1e-3])
def test_hand_without_current_fails(itail):
    with pytest.raises(size.SizeError, match="tail current must be positive"):
        design.hand(1.2, 0.2, 0.45, itail, F0)


def test_hand_without_overdrive_fails():
    with pytest.raises(size.SizeError, match="overdrive must be positive"):
        design.hand(1.2, 0.0, 0.45, 1e-3, F0)


def test_larger_load_lowers_dynamic_range():
    print("dynamic range against the load: the same drop over less current gives a larger R")
    low = design.hand(1.2, 0.2, 0.45, 2e-3, F0)
    high = design.hand(1.2, 0.2, 0.45, 1e-3, F0)
    assert high.r == pytest.approx(2 * low.r)
    assert high.dr_db < low.dr_db


def test_supply_share_counts_the_bias():
    start = yaml.safe_load(COMMITTED.read_text())
    share = design.supply_share(start)
    loop = start["bias"]["loop"]
    reference = start["reference_fingers"] / start["tail"]["fingers"]
    assert share == pytest.approx(1 + reference * (1 + 2 * loop["pmos"]["fingers"] / loop["output_fingers"]))
    assert share > 1


# netlist

def committed():
    return diffpair.load(COMMITTED)


def test_netlist_one_instance_per_finger():
    sizing = committed()
    text = diffpair.netlist(sizing)
    assert f".subckt diffpair {' '.join(diffpair.PORTS)}" in text
    counts = {name: len(re.findall(rf"(?m)^{name}_\d+ ", text)) for name in ("XM1", "XM2", "XM3", "XM4")}
    assert counts == {"XM1": sizing.pair.fingers, "XM2": sizing.m2_fingers, "XM3": sizing.tail.fingers,
                      "XM4": sizing.reference_fingers}
    assert not re.search(r"(?i)\bm\s*=", text)


def test_netlist_has_no_ideal_element():
    body = diffpair.netlist(committed()).split(".subckt", 1)[1].splitlines()[1:-1]
    elements = [line.split()[0] for line in body if line.strip() and not line.startswith("*")]
    print(f"  {len(elements)} instances, first letters {sorted(set(name[0] for name in elements))}")
    assert elements and all(name.upper().startswith("X") for name in elements)


def test_netlist_outputs_on_the_right_drains():
    text = diffpair.netlist(committed())
    assert re.search(r"(?m)^XM1_1 drain gate source ", text) and re.search(r"(?m)^XM2_1 drain2 gate2 source ", text)
    assert re.search(r"(?m)^XCOUT1 RFOUT1 drain2 cap_cmim", text)
    assert re.search(r"(?m)^XCOUT2 RFOUT2 drain cap_cmim", text)
    assert re.search(r"(?m)^XCIN gate RFIN cap_cmim", text) and re.search(r"(?m)^XCG gate2 VSS cap_cmim", text)


@pytest.mark.parametrize("change, message", [
    (lambda data: data.update(cell="cscd"), "not a diffpair sizing"),
    (lambda data: data.pop("tail"), "missing tail"),
    (lambda data: data.update(reference_fingers=3, tail={**data["tail"], "fingers": 10}), "multiple of the reference"),
    (lambda data: data["bias"]["gate"].update(length_um=1.0), "7 squares"),
    (lambda data: data.pop("loads"), "missing loads"),
    (lambda data: data["pair"].update(fingers=0), "at least 1"),
], ids=["cell", "tail", "ratio", "gate-feed", "loads", "fingers"])
def test_bad_sizing_refused(tmp_path, change, message):
    data = yaml.safe_load(COMMITTED.read_text())
    change(data)
    path = tmp_path / "bad.yaml"
    path.write_text(yaml.safe_dump(data))
    with pytest.raises(diffpair.SizingError, match=message):
        diffpair.load(path)


def test_garbled_and_missing_sizing(tmp_path):
    path = tmp_path / "bad.yaml"
    path.write_text("cell: [diffpair\n")
    with pytest.raises(diffpair.SizingError, match="not YAML"):
        diffpair.load(path)
    with pytest.raises(diffpair.SizingError, match="missing"):
        diffpair.load(tmp_path / "absent.yaml")


def test_both_blocks_are_found():
    assert blocks.names() == ["cscd", "diffpair"]
    assert blocks.get("diffpair") is diffpair


def test_size_with_unknown_block_names_both(tmp_path):
    result = subprocess.run([sys.executable, "-m", "diabalun_sizer.cli", "size", "nokit", "-o", str(tmp_path / "x")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "cscd" in result.stderr and "diffpair" in result.stderr
    assert not (tmp_path / "x").exists()


# search space

def flat_bias(current):
    return 9.0


def test_knobs_round_trip():
    base = yaml.safe_load(COMMITTED.read_text())
    limits = space.Space()
    knobs = space.knobs_of(base, limits, 2.0)
    again = space.knobs_of(space.apply(base, knobs, flat_bias), limits, 2.0)
    assert again == knobs


def test_apply_keeps_the_tail_a_multiple_of_the_reference():
    base = yaml.safe_load(COMMITTED.read_text())
    knobs = space.knobs_of(base, space.Space(), 2.0)
    knobs.update(reference_fingers=3, tail_ratio=11, shunt1_side_um=1.0, feedback_side_um=3.0)
    sizing = space.apply(base, knobs, flat_bias)
    assert sizing["tail"]["fingers"] == 33 and sizing["reference_fingers"] == 3
    assert sizing["shunts"]["rfout1"] is None and sizing["feedback"]["width_um"] == 3.0


@pytest.mark.parametrize("current, fingers", [(200e-6, 13), (15e-6, 1), (1e-6, 1), (1e-3, 16)])
def test_output_fingers_hold_the_loop_current(current, fingers):
    assert space.output_fingers(current, 1) == fingers


# small-signal model

DEVICE = dict(gm=0.02, gmb=0.003, gds=0.0015, cgs=60e-15, cgd=20e-15, csb=30e-15, cdb=25e-15)


def small(m1=None, m2=None, **changes):
    """Model values of an unbalanced pair: M2 a little weaker, as on its lower drain."""
    values = dict(tail_gm=0.012, tail_gds=0.0004, tail_c=80e-15, r1=600.0, r2=200.0, c1=10e-15, c2=60e-15,
                  cf=15e-15, cin=3e-12, cground=5e-12, cout=2e-12, r_gate=5000.0, load_r=4830.0,
                  load_c=32.5e-15, temp_k=300.15, gamma=1.1, tail_gamma=0.9, load_bias_r=5000.0)
    values.update(changes)
    first = model.Transistor(**{**DEVICE, **(m1 or {})})
    second = model.Transistor(**{**DEVICE, "gm": 0.017, "gds": 0.003, **(m2 or {})})
    return model.SmallSignal(m1=first, m2=second, **values)


IDEAL_DEVICE = dict(gm=0.02, gmb=0.0, gds=0.0, cgs=0.0, cgd=0.0, csb=0.0, cdb=0.0)
IDEAL_LOW = dict(m1=IDEAL_DEVICE, m2=IDEAL_DEVICE, tail_gds=0.0, tail_c=0.0, r1=500.0, r2=500.0, c1=0.0, c2=0.0,
                 cf=0.0, cin=1.0, cground=1.0, cout=1.0, r_gate=1e12, load_r=1e12, load_c=0.0, load_bias_r=1e12)


def test_gains_of_an_ideal_pair_by_hand():
    print("model: ideal pair at 1 Hz, gm 20 mS, R 500 Ohm: each output gm R / 2 = 5, opposite in sign")
    a1, a2 = model.gains(small(**IDEAL_LOW), 1.0)
    assert a1 == pytest.approx(5.0, rel=1e-6) and a2 == pytest.approx(-5.0, rel=1e-6)


def test_tail_capacitance_lets_rfout1_fall_behind():
    print("model: tail capacitance takes part of M1's current, so RFOUT1 falls in gain and lags")
    ideal = small(**IDEAL_LOW)
    lossy = small(**{**IDEAL_LOW, "tail_c": 200e-15})
    a1, a2 = model.gains(lossy, F0)
    b1, b2 = model.gains(ideal, F0)
    assert abs(a1) < abs(b1) and abs(a2) == pytest.approx(abs(b2), rel=0.05)
    assert math.degrees(cmath.phase(a1)) < -5.0


def test_swapped_loads_swap_the_gains():
    first = model.gains(small(r1=600.0, r2=200.0, c1=0.0, c2=0.0, cf=0.0), F0)
    second = model.gains(small(r1=200.0, r2=600.0, c1=0.0, c2=0.0, cf=0.0), F0)
    assert abs(first[0]) > abs(first[1]) and abs(second[0]) < abs(second[1])


@pytest.mark.parametrize("changes, message", [
    ({"r1": 0.0}, "r1 must be positive"), ({"m1": {"gm": -1e-3}}, "m1.gm must not be negative"),
    ({"cout": float("nan")}, "cout must be finite"), ({"m2": {"gm": "big"}}, "m2.gm must be a number"),
    ({"load_bias_r": 100.0}, "cannot be below load_r"),
])
def test_bad_values_raise(changes, message):
    with pytest.raises(model.PredictionError, match=message):
        small(**changes)


@pytest.mark.parametrize("frequency", [0.0, -1.0, float("inf")])
def test_bad_frequency_raises(frequency):
    with pytest.raises(model.PredictionError, match="frequency"):
        model.gains(small(), frequency)


def test_dynamic_range_by_hand():
    # 1.2 V: 0.18 V^2 over (1 mV)^2 is 52.55 dB
    assert model.dynamic_range_db(1.2, 1e-3) == pytest.approx(52.553, abs=1e-3)
    with pytest.raises(model.PredictionError):
        model.dynamic_range_db(1.2, 0.0)


def test_paper_noise_of_one_side_by_hand():
    device = {"gm": 0.01, "cdb": 0.0, "cgd": 0.0}
    found = small(m1=device, m2=device, gamma=1.0, r1=500.0, r2=500.0, c1=20e-15, c2=20e-15, cout=1.0,
                  load_c=10e-15, temp_k=300.0)
    # C = 20 + 10 fF; kT/C (1 + 5)
    expected = math.sqrt(BOLTZMANN * 300.0 / 30e-15 * 6)
    assert found and model.paper_noise(found) == pytest.approx((expected, expected), rel=1e-3)


# the same small-signal circuit in ngspice

def ideal_deck(ss):
    lines = [
        "Ideal small-signal differential balun",
        f".temp {ss.temp_k - 273.15:.6g}",
        "vin emf 0 dc 0 ac 1",
        "rsource emf rfin 50 noisy=0",
        f"cin rfin gate {ss.cin:.9g}",
        f"rg1 gate 0 {ss.r_gate:.9g}",
        f"rg2 gate2 0 {ss.r_gate:.9g}",
        f"cground gate2 0 {ss.cground:.9g}",
        f"cf gate drain {ss.cf:.9g}",
    ]
    for index, (device, drain, gate) in enumerate(((ss.m1, "drain", "gate"), (ss.m2, "drain2", "gate2")), 1):
        lines += [
            f"gm{index} {drain} source {gate} source {device.gm:.9g}",
            f"gmb{index} {drain} source 0 source {device.gmb:.9g}",
            f"rds{index} {drain} source {1 / device.gds:.9g} noisy=0",
            f"cgs{index} {gate} source {device.cgs:.9g}",
            f"cgd{index} {gate} {drain} {device.cgd:.9g}",
            f"csb{index} source 0 {device.csb:.9g}",
            f"cdb{index} {drain} 0 {device.cdb:.9g}",
            # channel noise: the noise of a resistor turned into a current by a noiseless source
            f"rchannel{index} channel{index} 0 {1 / (ss.gamma * device.gm):.9g}",
            f"gchannel{index} {drain} source channel{index} 0 {ss.gamma * device.gm:.9g}",
        ]
    lines += [
        f"rtail source 0 {1 / ss.tail_gds:.9g} noisy=0",
        f"ctail source 0 {ss.tail_c:.9g}",
        f"rtailnoise tailnoise 0 {1 / (ss.tail_gamma * ss.tail_gm):.9g}",
        f"gtailnoise source 0 tailnoise 0 {ss.tail_gamma * ss.tail_gm:.9g}",
        f"rl1 drain2 0 {ss.r1:.9g}", f"c1 drain2 0 {ss.c1:.9g}",
        f"rl2 drain 0 {ss.r2:.9g}", f"c2 drain 0 {ss.c2:.9g}",
        f"cout1 drain2 rfout1 {ss.cout:.9g}", f"cout2 drain rfout2 {ss.cout:.9g}",
    ]
    lines += ideal_load_and_ac(ss, F0)
    for side in ("1", "2"):
        lines += [f"noise v(rfout{side}) vin lin 1 {F0:g} {F0:g}",
                  f"let spot{side} = onoise_spectrum^2",
                  f"print spot{side}",
                  f"noise v(rfout{side}) vin dec 20 1e6 1e12",
                  f"let integrated{side} = onoise_total",
                  f"print integrated{side}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    print("ideal-element deck of the model's values in ngspice")
    return spice.run(ideal_deck(small()), tmp_path_factory.mktemp("ideal") / "run")


def test_gains_against_ideal_deck(ideal):
    a1, a2 = model.gains(small(), F0)
    found = [(20 * math.log10(abs(a)), math.degrees(cmath.phase(a))) for a in (a1, a2)]
    print(f"  model {found}, ngspice {ideal['gain1_db']:.3f} {ideal['phase1_deg']:.2f}, "
          f"{ideal['gain2_db']:.3f} {ideal['phase2_deg']:.2f}")
    assert found[0][0] == pytest.approx(ideal["gain1_db"], abs=0.01)
    assert found[1][0] == pytest.approx(ideal["gain2_db"], abs=0.01)
    assert found[0][1] == pytest.approx(ideal["phase1_deg"], abs=0.1)
    assert found[1][1] == pytest.approx(ideal["phase2_deg"], abs=0.1)


def test_spot_noise_against_ideal_deck(ideal):
    parts = model.output_noise(small(), F0)
    for side in (0, 1):
        total = sum(item[side] for item in parts.values())
        print(f"  RFOUT{side + 1}: model {total:.4e}, ngspice {ideal[f'spot{side + 1}']:.4e} V^2/Hz")
        assert total == pytest.approx(ideal[f"spot{side + 1}"], rel=0.01)


def test_integrated_noise_against_ideal_deck(ideal):
    found = model.integrated_noise(small())
    for side in (0, 1):
        print(f"  RFOUT{side + 1}: model {found[side]:.4e} V, ngspice {ideal[f'integrated{side + 1}']:.4e} V")
        assert found[side] == pytest.approx(ideal[f"integrated{side + 1}"], rel=0.02)


# operating point and the sizer's limits

def pair_device():
    from diabalun_sizer.circuits import Device
    return Device(6.0, 0.13, 30)


def test_equal_loads_split_the_tail_equally(tt_tables):
    table = lut.Library(tt_tables, kit.NMOS, "mos_tt").table(6.0)
    v_source, currents = design.operating_point(table, pair_device(), 0.96, 1.2, (300.0, 300.0), 2.2e-3)
    print(f"  source {v_source:.3f} V, {currents[0] * 1e3:.4f} and {currents[1] * 1e3:.4f} mA")
    assert currents[0] == pytest.approx(currents[1], rel=1e-6)
    assert sum(currents) == pytest.approx(2.2e-3, rel=1e-3)


@pytest.mark.parametrize("loads", [(170.0, 675.0), (675.0, 170.0)])
def test_the_larger_load_takes_less_current(tt_tables, loads):
    table = lut.Library(tt_tables, kit.NMOS, "mos_tt").table(6.0)
    _, currents = design.operating_point(table, pair_device(), 0.96, 1.2, loads, 2.2e-3)
    larger = loads.index(max(loads))
    print(f"  loads {loads}: {currents[0] * 1e3:.4f} and {currents[1] * 1e3:.4f} mA")
    assert currents[larger] < currents[1 - larger]
    assert sum(currents) == pytest.approx(2.2e-3, rel=1e-3)


def size_into(tmp_path, tables, **settings):
    output = tmp_path / "build" / "diffpair"
    arguments = dict(vdd=1.2, f0=5.8e9, idd_max=2.5e-3, load_path=ROOT / "loads" / "mixer_rf_pair.yaml",
                     tables=tables, output=output, command="tests/test_diffpair.py", log=print)
    arguments.update(settings)
    return output, arguments


def test_size_without_search_writes_the_build(tmp_path, tt_tables):
    output, arguments = size_into(tmp_path, tt_tables)
    size.run(diffpair, **arguments)
    assert sorted(path.name for path in output.iterdir()) == ["diffpair.spice", "predictions.yaml", "report.md",
                                                              "sizing.yaml"]
    sizing = diffpair.load(output / "sizing.yaml")
    assert sizing.tail.fingers % sizing.reference_fingers == 0
    predictions = yaml.safe_load((output / "predictions.yaml").read_text())
    assert predictions["block"] == "diffpair" and "v_drain2_v" in predictions["figures"]
    assert "## Hand stage" in (output / "report.md").read_text()


@pytest.mark.parametrize("settings, message", [
    ({"idd_max": 0.1e-3}, "leaves no current for the tail"),
    ({"vdd": 0.5}, "below three Vov"),
], ids=["no-current", "low-supply"])
def test_size_past_its_limits_writes_nothing(tmp_path, tt_tables, settings, message):
    output, arguments = size_into(tmp_path, tt_tables, **settings)
    with pytest.raises(size.SizeError, match=message):
        size.run(diffpair, **arguments)
    assert not output.exists()


def test_check_holds_a_sized_build(tmp_path, tt_tables, capsys):
    print("check of a table-stage build: every row but the two ideal phases within its window")
    output, arguments = size_into(tmp_path, tt_tables)
    size.run(diffpair, **arguments)
    assert check.run(output, command="tests/test_diffpair.py") == 1
    text = capsys.readouterr().out
    missed = sorted(line.split()[1] for line in text.splitlines() if line.startswith("missed: "))
    print(f"  missed: {missed}")
    assert "| v_drain2_v |" in (output / "check.md").read_text()
    assert missed == ["phase_rfout1_ideal_deg", "phase_rfout2_ideal_deg"]


# shunt trim for the balance at tt

def stand_in_gains(first, second, slope):
    """An ac bench whose RFOUT1 and RFOUT2 gains fall by slope dB per um2 of their own shunt."""
    def run(kind, cells, corner, folder, **settings):
        areas = {}
        for name in ("XC1", "XC2"):
            found = re.search(rf"(?m)^{name} \S+ \S+ cap_cmim w=([\d.]+)u l=([\d.]+)u", cells)
            areas[name] = float(found[1]) * float(found[2]) if found else 0.0
        return {"gain_rfout1_db": first - slope * areas["XC1"], "gain_rfout2_db": second - slope * areas["XC2"]}
    return run


def trim_setting():
    return search.setting({}, spec=limits.judge(ROOT / "signoff" / "diffpair.limits.toml"), block=space.BLOCK)


def unshunted():
    base = yaml.safe_load(COMMITTED.read_text())
    base["shunts"] = {"rfout1": None, "rfout2": None}
    return base


@pytest.mark.parametrize("first, second, side", [(-3.8, -4.2, "rfout1"), (-4.2, -3.8, "rfout2")])
def test_trim_widens_the_stronger_side(tmp_path, monkeypatch, first, second, side):
    print(f"trim: RFOUT1 {first} dB, RFOUT2 {second} dB, 0.004 dB per um2 of shunt")
    monkeypatch.setattr(benches, "run", stand_in_gains(first, second, 0.004))
    trimmed = space.trim(unshunted(), trim_setting(), tmp_path)
    other = "rfout2" if side == "rfout1" else "rfout1"
    assert trimmed["shunts"][other] is None
    area = trimmed["shunts"][side]["width_um"] ** 2
    print(f"  {side} shunt {trimmed['shunts'][side]['width_um']} um, left {abs(0.4 - 0.004 * area):.3f} dB")
    assert abs(0.4 - 0.004 * area) <= 0.05


def test_trim_leaves_a_balanced_block(tmp_path, monkeypatch):
    monkeypatch.setattr(benches, "run", stand_in_gains(-4.0, -4.02, 0.004))
    base = unshunted()
    assert space.trim(base, trim_setting(), tmp_path) == base


def test_trim_short_of_balance_keeps_the_widest(tmp_path, monkeypatch):
    monkeypatch.setattr(benches, "run", stand_in_gains(-2.0, -4.0, 0.001))
    trimmed = space.trim(unshunted(), trim_setting(), tmp_path)
    assert trimmed["shunts"]["rfout1"]["width_um"] == space.TRIM_MIM_UM
