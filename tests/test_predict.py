"""Small-signal model against hand figures and ngspice"""

import cmath
import math
from dataclasses import replace

import pytest

from diabalun_sizer import benches, cscd, kit, spice
from diabalun_sizer.cscd import model as predict
from diabalun_sizer.cscd.model import PredictionError, SmallSignal
from conftest import ROOT, ideal_load_and_ac

F0 = 5.8e9

# round values near the committed design at tt
DESIGN = SmallSignal(gm=21.5e-3, gmb=1.9e-3, gds=1.1e-3, cgs=161e-15, cgd=112e-15, csb=70e-15, cdb=56e-15,
                     r1=152.0, r2=50.6, cs=677e-15, cd=198e-15, cin=2.67e-12, cout=1.02e-12, r_gate=3030.0,
                     load_r=4830.0, load_c=32.5e-15, temp_k=300.15, gamma=0.9, load_bias_r=5000.0)


def db(value):
    return 20 * math.log10(abs(value))


def degrees(value):
    return math.degrees(cmath.phase(value))


def wrap(angle):
    return (angle + 180.0) % 360.0 - 180.0


# paper limit

def test_paper_gains_at_low_frequency():
    print("nodal gains against the paper's A1 and A2 with parasitics removed")
    bare = replace(DESIGN, gds=0.0, cgs=0.0, cgd=0.0, csb=0.0, cdb=0.0, cs=0.0, cd=0.0, load_c=0.0,
                   cin=1e-3, cout=1e-3, load_r=1e12, load_bias_r=1e12)
    a1, a2 = predict.gains(bare, 1e6)
    paper1, paper2 = predict.paper_gains(bare)
    print(f"  nodal {a1:.6f}, {a2:.6f}; paper {paper1:.6f}, {paper2:.6f}")
    assert a1 == pytest.approx(paper1, rel=1e-6)
    assert a2 == pytest.approx(paper2, rel=1e-6)
    assert paper1 > 0 > paper2


# hand figures

def hand_case(**changes):
    values = dict(gm=10e-3, gmb=0.0, gds=0.0, cgs=0.0, cgd=0.0, csb=0.0, cdb=0.0, r1=100.0, r2=100.0,
                  cs=1e-12, cd=1e-12, cin=1e-9, cout=1e-12, r_gate=1e6, load_r=5000.0, load_c=0.0,
                  temp_k=300.0, gamma=1.0, load_bias_r=5000.0)
    values.update(changes)
    return SmallSignal(**values)


def test_integrated_noise_by_hand():
    print("per-node and paper noise of a 1 pF, 100 Ohm, 10 mS case")
    noise = predict.integrated_noise(hand_case())

    # kT = 4.141947e-21 J at 300 K, every C is 1 pF, gm R = 1 and gamma = 1
    # source bracket (1 + 1) / (1 + 1) = 1, drain bracket 1 + (1 + 1) / 4 = 1.5, load term kT/C
    # paper brackets 1 + 1 = 2 at each node
    source, drain = 9.10159e-5, 1.01759e-4
    paper = 9.10159e-5
    print(f"  per node {noise['per_node'][0]:.6e}, {noise['per_node'][1]:.6e} V; paper {noise['paper'][0]:.6e} V")
    assert noise["per_node"][0] == pytest.approx(source, rel=0.01)
    assert noise["per_node"][1] == pytest.approx(drain, rel=0.01)
    assert noise["paper"] == pytest.approx((paper, paper), rel=0.01)


def test_spot_noise_by_hand():
    print("spot noise of R2 at the corner of R2 and CD")
    case = hand_case(cout=1e-9, load_r=1e9, load_bias_r=1e9)
    corner = 1 / (2 * math.pi * 100.0 * 1e-12)
    budget = predict.noise_budget(case, corner)

    # half of 4 kT R2 at the corner, 4 x 4.141947e-21 x 100 / 2
    hand = 8.283894e-19
    print(f"  R2 at RFOUT2 {budget['parts']['R2'][1]:.6e} V^2/Hz, hand {hand:.6e}")
    assert budget["parts"]["R2"][1] == pytest.approx(hand, rel=0.01)
    assert budget["total"][1] == pytest.approx(sum(part[1] for part in budget["parts"].values()), rel=1e-12)


# ideal elements in ngspice

def ideal_deck(ss):
    lines = [
        "Ideal small-signal balun",
        f".temp {ss.temp_k - 273.15:.6g}",
        "vin emf 0 dc 0 ac 1",
        "rsource emf rfin 50 noisy=0",
        f"cin rfin gate {ss.cin:.9g}",
        f"rbias gate 0 {ss.r_gate:.9g}",
        f"cgs gate source {ss.cgs:.9g}",
        f"cgd gate drain {ss.cgd:.9g}",
        f"gm drain source gate source {ss.gm:.9g}",
        f"gmb drain source 0 source {ss.gmb:.9g}",
        f"rds drain source {1 / ss.gds:.9g} noisy=0",
        "* channel noise, the noise voltage of rchannel turned into a current of 4 k T gamma gm",
        f"rchannel channel 0 {1 / (ss.gamma * ss.gm):.9g}",
        f"gchannel drain source channel 0 {ss.gamma * ss.gm:.9g}",
        f"r1 source 0 {ss.r1:.9g}",
        f"csource source 0 {ss.cs + ss.csb:.9g}",
        f"r2 drain 0 {ss.r2:.9g}",
        f"cdrain drain 0 {ss.cd + ss.cdb:.9g}",
        f"cout1 source rfout1 {ss.cout:.9g}",
        f"cout2 drain rfout2 {ss.cout:.9g}",
    ]
    lines += ideal_load_and_ac(ss, F0)
    for side in ("1", "2"):
        lines += [
            f"noise v(rfout{side}) vin lin 1 {F0:g} {F0:g} 1",
            f"let channel{side} = onoise_rchannel^2",
            f"let r2_{side} = onoise_r2^2",
            f"let total{side} = onoise_spectrum^2",
            f"let nf{side}_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))",
            f"print channel{side} r2_{side} total{side} nf{side}_db",
        ]
    for side in ("1", "2"):
        lines += [f"noise v(rfout{side}) vin dec 20 1e6 1e12",
                  f"let integrated{side} = onoise_total",
                  f"print integrated{side}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    print("ideal-element deck of the design values in ngspice")
    return spice.run(ideal_deck(DESIGN), tmp_path_factory.mktemp("ideal") / "run")


def test_gains_against_ideal_deck(ideal):
    a1, a2 = predict.gains(DESIGN, F0)
    print(f"  RFOUT1 {db(a1):.3f} dB {degrees(a1):.2f} deg, ngspice {ideal['gain1_db']:.3f} dB "
          f"{ideal['phase1_deg']:.2f} deg")
    print(f"  RFOUT2 {db(a2):.3f} dB {degrees(a2):.2f} deg, ngspice {ideal['gain2_db']:.3f} dB "
          f"{ideal['phase2_deg']:.2f} deg")
    assert db(a1) == pytest.approx(ideal["gain1_db"], abs=0.1)
    assert db(a2) == pytest.approx(ideal["gain2_db"], abs=0.1)
    assert abs(wrap(degrees(a1) - ideal["phase1_deg"])) < 1.0
    assert abs(wrap(degrees(a2) - ideal["phase2_deg"])) < 1.0


def test_spot_noise_against_ideal_deck(ideal):
    budget = predict.noise_budget(DESIGN, F0)
    print(predict.budget_table(budget))
    pairs = [("M1 channel at RFOUT2", budget["parts"]["M1 channel"][1], ideal["channel2"]),
             ("R2 at RFOUT2", budget["parts"]["R2"][1], ideal["r2_2"]),
             ("total at RFOUT1", budget["total"][0], ideal["total1"]),
             ("total at RFOUT2", budget["total"][1], ideal["total2"])]
    for name, model, simulated in pairs:
        print(f"  {name}: model {model:.4e}, ngspice {simulated:.4e} V^2/Hz ({100 * (model / simulated - 1):+.2f} %)")
    for name, model, simulated in pairs:
        assert model == pytest.approx(simulated, rel=0.02), name

    # noise figure the way the noise bench computes it
    print(f"  noise figure {budget['nf_db'][0]:.3f}, {budget['nf_db'][1]:.3f} dB; "
          f"ngspice {ideal['nf1_db']:.3f}, {ideal['nf2_db']:.3f} dB")
    assert budget["nf_db"][0] == pytest.approx(ideal["nf1_db"], abs=0.05)
    assert budget["nf_db"][1] == pytest.approx(ideal["nf2_db"], abs=0.05)


# The per-node form leaves out RBIAS and the drain-source coupling, and ngspice
# integrates from 1 MHz to 1 THz, so it is held to 10 percent only.
@pytest.mark.parametrize("side", [1, 2])
def test_integrated_noise_against_ideal_deck(ideal, side):
    noise = predict.integrated_noise(DESIGN)
    model, simulated = noise["per_node"][side - 1], ideal[f"integrated{side}"]
    error = model / simulated - 1
    print(f"  RFOUT{side}: per node {model:.4e} V, paper {noise['paper'][side - 1]:.4e} V, "
          f"ngspice {simulated:.4e} V over 1 MHz to 1 THz (per node {100 * error:+.1f} %)")
    assert abs(error) < 0.10


# sense of the figures

def figures(ss):
    a1, a2 = predict.gains(ss, F0)
    return {"gains": (abs(a1), abs(a2)), "paper_gains": tuple(abs(a) for a in predict.paper_gains(ss)),
            "noise": predict.integrated_noise(ss), "nf_db": predict.noise_budget(ss, F0)["nf_db"]}


def test_doubled_gm_raises_gains():
    print("design values against twice the gm")
    base, doubled = figures(DESIGN), figures(replace(DESIGN, gm=2 * DESIGN.gm))
    print(f"  gains {base['gains']} to {doubled['gains']}, noise figure {base['nf_db']} to {doubled['nf_db']} dB")
    for side in (0, 1):
        assert doubled["gains"][side] > base["gains"][side]
        assert doubled["paper_gains"][side] > base["paper_gains"][side]
        assert doubled["nf_db"][side] < base["nf_db"][side]
        assert doubled["noise"]["paper"][side] > base["noise"]["paper"][side]


def test_swapped_loads_swap_gain_balance():
    print("design values against R1 and R2 swapped")
    base, swapped = figures(DESIGN), figures(replace(DESIGN, r1=DESIGN.r2, r2=DESIGN.r1))
    print(f"  gains {base['gains']} to {swapped['gains']}, noise figure {base['nf_db']} to {swapped['nf_db']} dB")
    assert swapped["gains"][0] < base["gains"][0]
    assert swapped["gains"][1] > base["gains"][1]
    assert base["paper_gains"][0] > base["paper_gains"][1]
    assert swapped["paper_gains"][1] > swapped["paper_gains"][0]
    assert swapped["nf_db"][0] > base["nf_db"][0]
    assert swapped["nf_db"][1] < base["nf_db"][1]
    for form in ("paper", "per_node"):
        assert swapped["noise"][form][1] > base["noise"][form][1]


# bad input

@pytest.mark.parametrize("changes, message", [
    ({"r1": -152.0}, "r1 must be positive"),
    ({"r_gate": 0.0}, "r_gate must be positive"),
    ({"cin": 0.0}, "cin must be positive"),
    ({"cout": 0.0}, "cout must be positive"),
    ({"gm": math.nan}, "gm must be finite"),
    ({"cgs": math.inf}, "cgs must be finite"),
    ({"gds": -1e-3}, "gds must not be negative"),
    ({"gamma": "0.9"}, "gamma must be a number"),
    ({"load_bias_r": 4000.0}, "cannot be below load_r"),
])
def test_bad_values_raise(changes, message):
    print(f"small-signal values with {changes}")
    with pytest.raises(PredictionError, match=message):
        replace(DESIGN, **changes)


@pytest.mark.parametrize("frequency", [0.0, -F0, math.nan, math.inf])
def test_bad_frequency_raises(frequency):
    print(f"gains and noise at {frequency} Hz")
    with pytest.raises(PredictionError, match="frequency must be positive"):
        predict.gains(DESIGN, frequency)
    with pytest.raises(PredictionError, match="frequency must be positive"):
        predict.noise_budget(DESIGN, frequency)


def test_node_without_capacitance_raises():
    print("kT/C of a source node with no capacitance")
    bare = replace(DESIGN, cgs=0.0, csb=0.0, cs=0.0, load_c=0.0)
    with pytest.raises(PredictionError, match="need some capacitance"):
        predict.integrated_noise(bare)
    assert issubclass(PredictionError, ValueError)


# committed design against the benches

QUANTITIES = ("gm", "gmb", "gds", "cgs", "cgd", "cgsol", "cgdol", "cjs", "cjd", "sid")


def device_deck(cells, corner):
    """The op bench with the values of M1's first finger printed as well."""
    deck = spice.compose(benches.deck_path("op"), cells, corner)
    lets = [f"let m1_{name} = @n.xdut.xm1_1.n{kit.NMOS}[{name}]" for name in QUANTITIES]
    lets.append("print " + " ".join(f"m1_{name}" for name in QUANTITIES))
    return deck.replace("\n.endc", "\n" + "\n".join(lets) + "\n.endc")


def passives_deck(sizing, corner, op):
    """One of each passive and MOS-capacitor finger, each at its node's bias, probed at f0."""
    def size(rect):
        return f"w={rect.width_um:g}u l={rect.length_um:g}u"

    finger = f"w={sizing.finger_width_um:g}u l={sizing.length_um:g}u ng=1"
    vdd, source, drain, gate = corner.vdd, op["v_source"], op["v_drain"], op["v_gate"]
    parts = {
        "r1": (f"xr1 p_r1 0 0 {kit.RESISTOR} {size(sizing.unit)} b=0", source),
        "r2": (f"xr2 top_r2 p_r2 0 {kit.RESISTOR} {size(sizing.unit)} b=0\nvtop_r2 top_r2 0 {vdd:g}", drain),
        "rbias": (f"xrbias top_rbias p_rbias 0 {kit.RESISTOR} {size(sizing.gate)} b=0\n"
                  f"vtop_rbias top_rbias 0 {gate:.6g}", gate),
        "cs": (f"xcs p_cs 0 {kit.MIM} {size(sizing.cs)}", source),
        "cd": (f"xcd p_cd 0 {kit.MIM} {size(sizing.cd)}", drain),
        "cin": (f"xcin p_cin 0 {kit.MIM} {size(sizing.cin)}", 0.0),
        "cout": (f"xcout p_cout 0 {kit.MIM} {size(sizing.cout)}", 0.0),
        "mcs": (f"xmcs p_mcs top_mcs p_mcs 0 {kit.NMOS} {finger}\nvtop_mcs top_mcs 0 {vdd:g}", source),
        "mcd": (f"xmcd 0 p_mcd 0 0 {kit.NMOS} {finger}", drain),
    }
    lines = ["Balun passives at f0", spice.header(corner).rstrip()]
    for name, (text, bias) in parts.items():
        lines += [text, f"v_{name} p_{name} 0 dc {bias:.6g} ac 1"]
    lines += [".control", f"ac lin 1 {F0:g} {F0:g}"]
    for name in parts:
        lines += [f"let g_{name} = real(-i(v_{name}))", f"let c_{name} = imag(-i(v_{name})) / (2 * pi * {F0:g})",
                  f"print g_{name} c_{name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def committed_small_signal(sizing, corner, device, passive):
    """Whole-M1 values from one finger, resistors from their conductance and caps from their susceptance at f0."""
    fingers = sizing.fingers
    temp_k = corner.temp + 273.15

    def m1(name):
        return fingers * device[f"m1_{name}"]

    # Resistor bodies and MOS capacitors add to the MIM at each node.
    cs = passive["c_cs"] + sizing.source_cap_fingers * passive["c_mcs"] + sizing.r1_segments * passive["c_r1"]
    cd = passive["c_cd"] + sizing.drain_cap_fingers * passive["c_mcd"] + sizing.r2_segments * passive["c_r2"]
    return SmallSignal(
        gm=m1("gm"), gmb=m1("gmb"), gds=m1("gds"), cgs=m1("cgs") + m1("cgsol"), cgd=m1("cgd") + m1("cgdol"),
        csb=m1("cjs"), cdb=m1("cjd"),
        r1=1 / (sizing.r1_segments * passive["g_r1"]), r2=1 / (sizing.r2_segments * passive["g_r2"]),
        cs=cs, cd=cd, cin=passive["c_cin"], cout=passive["c_cout"], r_gate=1 / passive["g_rbias"],
        load_r=4830.0, load_c=32.5e-15, temp_k=temp_k,
        gamma=device["m1_sid"] / (4 * predict.BOLTZMANN * temp_k * device["m1_gm"]), load_bias_r=5000.0)


@pytest.fixture(scope="module")
def committed(typical, tmp_path_factory):
    print("benches, M1 and passives of the committed design at tt")
    work = tmp_path_factory.mktemp("committed")
    sizing = cscd.load(ROOT / "designs" / "cscd.yaml")
    cells = cscd.netlist(sizing)
    measured = {name: benches.run(name, cells, typical, work / name) for name in ("op", "ac", "noise")}
    device = spice.run(device_deck(cells, typical), work / "device")
    passive = spice.run(passives_deck(sizing, typical, measured["op"]), work / "passives")
    return committed_small_signal(sizing, typical, device, passive), measured


def test_committed_design_against_benches(committed):
    ss, measured = committed
    print(f"  gm {ss.gm * 1e3:.2f} mS, gmb {ss.gmb * 1e3:.2f} mS, gds {ss.gds * 1e3:.3f} mS, gamma {ss.gamma:.3f}, "
          f"R1 {ss.r1:.1f} Ohm, R2 {ss.r2:.1f} Ohm, RBIAS {ss.r_gate:.0f} Ohm")
    print(f"  Cgs {ss.cgs * 1e15:.1f} fF, Cgd {ss.cgd * 1e15:.1f} fF, Csb {ss.csb * 1e15:.1f} fF, "
          f"Cdb {ss.cdb * 1e15:.1f} fF, CS {ss.cs * 1e15:.1f} fF, CD {ss.cd * 1e15:.1f} fF, "
          f"CIN {ss.cin * 1e12:.3f} pF, COUT {ss.cout * 1e12:.3f} pF")
    ac, noise = measured["ac"], measured["noise"]
    predicted = predict.gains(ss, F0)
    integrated = predict.integrated_noise(ss)
    budget = predict.noise_budget(ss, F0)
    print(predict.budget_table(budget))

    # gains and phases
    for side, gain in zip((1, 2), predicted):
        simulated_db, simulated_deg = ac[f"gain_rfout{side}_db"], ac[f"phase_rfout{side}_deg"]
        print(f"  RFOUT{side}: {db(gain):.2f} dB {degrees(gain):.1f} deg, bench {simulated_db:.2f} dB "
              f"{simulated_deg:.1f} deg, error {db(gain) - simulated_db:+.2f} dB "
              f"{wrap(degrees(gain) - simulated_deg):+.1f} deg")
        print(f"  RFOUT{side}: noise figure {budget['nf_db'][side - 1]:.2f} dB, bench {noise[f'nf_rfout{side}_db']:.2f} dB")

    # integrated output noise
    for side in (1, 2):
        simulated = noise[f"onoise_rfout{side}_v"]
        for form in ("per_node", "paper"):
            model = integrated[form][side - 1]
            print(f"  RFOUT{side} {form}: {model * 1e6:.1f} uV, bench {simulated * 1e6:.1f} uV, "
                  f"error {100 * (model / simulated - 1):+.1f} %")

    # project windows
    for side, gain in zip((1, 2), predicted):
        assert abs(db(gain) - ac[f"gain_rfout{side}_db"]) <= 3.0
        assert abs(wrap(degrees(gain) - ac[f"phase_rfout{side}_deg"])) <= 30.0


@pytest.mark.parametrize("side", [
    pytest.param(1, marks=pytest.mark.xfail(strict=False, reason="listed miss: the servo bias adds noise at RFOUT1 "
                                            "between about 3 and 100 MHz, which the per-node form leaves out, so the "
                                            "committed design's RFOUT1 noise is 45 percent above the prediction")),
    2,
])
def test_committed_integrated_noise(committed, side):
    ss, measured = committed
    model = predict.integrated_noise(ss)["per_node"][side - 1]
    simulated = measured["noise"][f"onoise_rfout{side}_v"]
    print(f"  RFOUT{side}: per node {model * 1e6:.1f} uV, bench {simulated * 1e6:.1f} uV")
    assert model == pytest.approx(simulated, rel=0.35)


@pytest.mark.parametrize("side, ideal", [
    pytest.param(1, 0.0, marks=pytest.mark.xfail(strict=False, reason="listed miss: the adopted design's RFOUT1 "
                                                 "lags 0 deg by more than 30 deg at tt, on the bench as predicted")),
    (2, 180.0),
])
def test_committed_phase_near_ideal(committed, side, ideal):
    ss, measured = committed
    phase = degrees(predict.gains(ss, F0)[side - 1])
    print(f"  RFOUT{side}: predicted {phase:.1f} deg, bench {measured['ac'][f'phase_rfout{side}_deg']:.1f} deg, "
          f"ideal {ideal:g} deg")
    assert abs(wrap(phase - ideal)) <= 30.0
