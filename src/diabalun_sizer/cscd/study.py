"""Bias study: each candidate's bias point, gains and noise at the corners and crossings."""

import json
import re
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import yaml

from .. import benches, kit, limits, passives, spice
from . import netlist

ROOT = Path(__file__).resolve().parents[3]
LIMITS = ROOT / "signoff" / "cscd.limits.toml"
CROSSINGS = ROOT / "signoff" / "crossings.toml"

# device probes for the headroom table, by scheme
HEADROOM = {
    "loop": [
        ("mp3", "xmp3_1", "sg13_lv_pmos", "v(vdd) - v(xdut.bias)"),
        ("mp1", "xmp1_1", "sg13_lv_pmos", "v(vdd) - v(xdut.nx)"),
        ("mn2", "xmn2_1", "sg13_lv_nmos", "v(xdut.ny) - v(xdut.ns)"),
    ],
    "resistor_feed": [],
    "servo": [
        ("mn1", "xmn1_1", "sg13_lv_nmos", "v(xdut.nx)"),
        ("mnc1", "xmnc1_1", "sg13_lv_nmos", "v(xdut.nc) - v(xdut.nx)"),
        ("mn2", "xmn2_1", "sg13_lv_nmos", "v(xdut.nm) - v(xdut.ns)"),
        ("mnc2", "xmnc2_1", "sg13_lv_nmos", "v(xdut.ny) - v(xdut.nm)"),
        ("mp1", "xmp1_1", "sg13_lv_pmos", "v(vdd) - v(xdut.nc)"),
        ("mp2", "xmp2_1", "sg13_lv_pmos", "v(vdd) - v(xdut.ny)"),
        ("mp3", "xmp3_1", "sg13_lv_pmos", "v(vdd) - v(xdut.reference)"),
        ("mpt", "xmpt_1", "sg13_lv_pmos", "v(vdd) - v(xdut.tail)"),
        ("mpa", "xmpa_1", "sg13_lv_pmos", "v(xdut.tail) - v(xdut.mirror)"),
        ("mpb", "xmpb_1", "sg13_lv_pmos", "v(xdut.tail) - v(xdut.error)"),
        ("mnla", "xmnla_1", "sg13_lv_nmos", "v(xdut.mirror)"),
        ("mnlb", "xmnlb_1", "sg13_lv_nmos", "v(xdut.error)"),
        ("mz", "xmz_1", "sg13_lv_nmos", "v(xdut.bias)"),
        ("mpl", "xmpl_1", "sg13_lv_pmos", "v(vdd) - v(xdut.bias)"),
    ],
}
M1_HEADROOM = ("m1", "xm1_1", "sg13_lv_nmos", "v(xdut.drain) - v(xdut.source)")


class StudyError(RuntimeError):
    pass


def conditions():
    """The locked corners, then the crossings."""
    corners = list(limits.load(LIMITS).corners)
    with CROSSINGS.open("rb") as handle:
        extra = tomllib.load(handle).get("corner", [])
    if not extra:
        raise StudyError(f"{CROSSINGS}: no crossings")
    return corners + [limits.read_corner(entry) for entry in extra]


def condition(name):
    for corner in conditions():
        if corner.name == name:
            return corner
    raise StudyError(f"no condition {name!r}; known: {', '.join(corner.name for corner in conditions())}")


def probe_netlist(text):
    """The schematic with a 0 V source in series with M1's drain."""
    probed, count = re.subn(r"^(XM1_\d+) drain ", r"\1 drain_m1 ", text, flags=re.M)
    if count == 0:
        raise StudyError("no M1 finger in the netlist")
    return probed.replace(".ends cscd", "vm1 drain drain_m1 0\n.ends cscd")


def bias_deck(scheme):
    """benches/bias.sp with the headroom probes of the scheme added."""
    text = benches.deck_path("bias").read_text()
    lines = []
    for name, instance, model, drop in HEADROOM[scheme] + [M1_HEADROOM]:
        lines += [f"let {name}_drop_v = {drop}",
                  f"let {name}_vdsat_v = @n.xdut.{instance}.n{model}[vdss]",
                  f"let {name}_margin_v = {name}_drop_v - {name}_vdsat_v",
                  f"print {name}_drop_v {name}_vdsat_v {name}_margin_v"]
    return text.replace(".endc", "\n".join(lines) + "\n.endc")


def _write_deck(folder, name, text):
    """A changed bench deck with the load it includes beside it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "mixer_rf_pair.sp").write_text((benches.BENCH_DIR / "mixer_rf_pair.sp").read_text())
    path = folder / name
    path.write_text(text)
    return path


def _run(task):
    kind, cells, corner, folder, seed, mismatch, deck = task
    if kind == "bias":
        path = _write_deck(folder, "bias.sp", deck)
        return spice.run(spice.compose(path, cells, corner, seed=seed, mismatch=mismatch), Path(folder) / "run")
    return benches.run(kind, cells, corner, folder, seed=seed, mismatch=mismatch)


KINDS = ("bias", "ac", "noise", "line", "startup")


def characterise(sizing_path, work, workers=4):
    """Bias point, ac and noise figures, supply sensitivity and start-up of one candidate at every condition."""
    sizing = netlist.load(sizing_path)
    cells = probe_netlist(netlist.netlist(sizing))
    deck = bias_deck(sizing.scheme)
    tasks, keys = [], []
    for corner in conditions():
        for kind in KINDS:
            tasks.append((kind, cells, corner, str(Path(work) / corner.name / kind), 1, False, deck))
            keys.append(corner.name)
    results = {}
    with ProcessPoolExecutor(workers) as pool:
        for key, figures in zip(keys, pool.map(_run, tasks)):
            results.setdefault(key, {}).update(figures)
            print(f"  {Path(sizing_path).stem}: {key} done", flush=True)
    return results


def spread(sizing_path, corner_name, kind, figure, samples, work, workers=4):
    """One figure over mismatch samples with fixed seeds 1 to samples."""
    sizing = netlist.load(sizing_path)
    cells = probe_netlist(netlist.netlist(sizing))
    corner = condition(corner_name)
    deck = bias_deck(sizing.scheme)
    tasks = [(kind, cells, corner, str(Path(work) / f"{corner_name}_{kind}_{seed}"), seed, True, deck)
             for seed in range(1, samples + 1)]
    with ProcessPoolExecutor(workers) as pool:
        values = [figures[figure] for figures in pool.map(_run, tasks)]
    return {"corner": corner_name, "figure": figure, **summarise(values)}


BREAK = """* loop broken at the sense resistor for the loop-gain bench
lbreak sense_r sense 1e9
vbreak drive VSS dc 0 ac 1
cbreak drive sense 1
"""


def broken_loop(text):
    """The schematic with its sense resistor ending on sense_r, a large inductor closing the loop for DC and a
    large capacitor driving sense."""
    opened, count = re.subn(r"^(\S+ source )sense( )", r"\1sense_r\2", text, flags=re.M)
    if count != 1:
        raise StudyError(f"the netlist has {count} elements from source to sense, not one")
    return opened.replace(".ends cscd", BREAK + ".ends cscd")


def loop_gain(cells, corner, folder):
    """DC gain, unity-gain frequency and phase margin of the servo loop."""
    figures = benches.run("loop_gain", broken_loop(cells), corner, folder)
    if abs(figures["dc_phase_deg"]) > 45:
        raise StudyError(f"the loop gain has {figures['dc_phase_deg']:.0f} deg at 1 Hz, so the feedback is not "
                         f"negative at {corner.name}")
    return figures


def summarise(values):
    if not values:
        raise StudyError("no samples to summarise")
    return {"samples": len(values), "least": min(values), "greatest": max(values), "mean": sum(values) / len(values)}


def peak_condition(figures):
    """The condition of the highest supply current."""
    if not figures:
        raise StudyError("no conditions in the record")
    return max(figures, key=lambda name: figures[name]["idd_ma"])


def equivalent_ohm(nf_db):
    """Equivalent input noise resistance at 290 K of a noise figure with a 50 Ohm source."""
    return (10 ** (nf_db / 10) - 1) * 50


def _replace(text, prefix, line):
    kept = [entry for entry in text.splitlines() if not entry.startswith(prefix)]
    if len(kept) == len(text.splitlines()):
        raise StudyError(f"no {prefix} in the netlist")
    return "\n".join(kept).replace(".ends cscd", line + "\n.ends cscd") + "\n"


def budget(sizing_path, corner_name, work, corner=None, f0=None, load=None):
    """Noise of the drain output by contributor, each silenced in turn.

    A resistor is replaced by a noiseless one of its value at the corner, the gate feed and what drives it
    by a noiseless resistor from a source at the bias voltage, and the load by its noiseless shunt
    equivalent at f0. M1, the MOS capacitors and everything not listed form the remainder.
    """
    sizing = netlist.load(sizing_path)
    corner = corner or condition(corner_name)
    work = Path(work)
    cells = netlist.netlist(sizing)
    unit = passives.resistance(kit.RESISTOR, sizing.unit, corner, work / "unit")
    damping = passives.resistance(kit.LOW_RESISTOR, sizing.damping, corner, work / "damping")
    feed = passives.resistance(kit.RESISTOR, sizing.gate, corner, work / "gate_feed")
    operating = _run(("bias", probe_netlist(cells), corner, str(work / "op"), 1, False, bias_deck(sizing.scheme)))
    variants = {
        "total": cells,
        "R1": _replace(cells, "XR1_", f"rquiet1 source VSS {unit / sizing.r1_segments:.6g} noisy=0"),
        "R2": _replace(cells, "XR2_", f"rquiet2 VDD drain {unit / sizing.r2_segments:.6g} noisy=0"),
        "bias network": _replace(cells, "XRBIAS", f"rquietb quiet gate {feed:.6g} noisy=0\n"
                                                  f"vquietb quiet VSS {operating['v_bias']:.6g}"),
        "supply decoupling": _replace(cells, "XRDAMP", f"rquietd decap VSS {damping:.6g} noisy=0"),
    }
    shunt = yaml.safe_load(Path(load or ROOT / "loads" / "mixer_rf_pair.yaml").read_text())["equivalent"]
    quiet_load = (f"rquietl1 rfout1 0 {shunt['shunt_r_ohm']:g} noisy=0\ncquietl1 rfout1 0 {shunt['shunt_c_ff']:g}f\n"
                  f"rquietl2 rfout2 0 {shunt['shunt_r_ohm']:g} noisy=0\ncquietl2 rfout2 0 {shunt['shunt_c_ff']:g}f")
    deck = benches.deck_path("noise").read_text()
    if "xload rfout1 rfout2 mixer_rf_pair" not in deck:
        raise StudyError("the noise bench has no load line")
    folder = work / "quiet_load"
    quiet_deck = _write_deck(folder, "noise.sp", deck.replace("xload rfout1 rfout2 mixer_rf_pair", quiet_load))
    figures = {}
    for name, text in variants.items():
        figures[name] = benches.run("noise", text, corner, work / name.replace(" ", "_"), f0=f0)["nf_rfout2_db"]
    figures["load"] = benches.run("noise", cells, corner, folder / "run", f0=f0, deck=quiet_deck)["nf_rfout2_db"]

    # each part's share is the drop in equivalent noise resistance when it is silenced
    total = equivalent_ohm(figures["total"])
    parts = {name: total - equivalent_ohm(value) for name, value in figures.items() if name != "total"}
    parts["M1, MOS capacitors and the rest"] = total - sum(parts.values())
    return {"corner": corner_name, "nf_db": figures["total"], "total_ohm": total, "parts_ohm": parts}


FIGURE_ROWS = [
    ("M1 current (mA)", "im1_ma", "{:.3f}"), ("supply current (mA)", "idd_ma", "{:.3f}"),
    ("bias network current (mA)", "ibias_ma", "{:.3f}"),
    ("noise figure RFOUT1 (dB)", "nf_rfout1_db", "{:.2f}"), ("noise figure RFOUT2 (dB)", "nf_rfout2_db", "{:.2f}"),
    ("gain RFOUT1 (dB)", "gain_rfout1_db", "{:.2f}"), ("gain RFOUT2 (dB)", "gain_rfout2_db", "{:.2f}"),
    ("phase difference (deg)", "phase_diff_deg", "{:.1f}"), ("source voltage (V)", "v_source", "{:.3f}"),
    ("gate voltage (V)", "v_gate", "{:.3f}"),
    ("M1 current change from 1.08 to 1.32 V (%)", "im1_change_pct", "{:+.2f}"),
    ("start-up error (%)", "startup_error_pct", "{:.3f}"),
]


def current_ratio(figures, key="im1_ma"):
    """Greatest over least of a current across the conditions, with where each lies."""
    greatest = max(figures, key=lambda name: figures[name][key])
    least = min(figures, key=lambda name: figures[name][key])
    if figures[least][key] <= 0:
        raise StudyError(f"{key} is not positive at {least}")
    return figures[greatest][key] / figures[least][key], greatest, least


def report(records):
    """Markdown tables of the study records, one set for each candidate."""
    lines = []
    for record in records:
        figures = record.get("figures")
        if not isinstance(figures, dict) or "ss_hot" not in figures:
            raise StudyError(f"{record.get('sizing', 'a record')}: no figures at ss_hot")
        missing = sorted({key for _, key, _ in FIGURE_ROWS} - set.intersection(*(set(f) for f in figures.values())))
        if missing:
            raise StudyError(f"{record.get('sizing', 'a record')}: figures missing: {', '.join(missing)}")
        names = list(figures)
        lines += [f"#### {Path(record['sizing']).stem}", "",
                  "| Figure | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
        for title, key, form in FIGURE_ROWS:
            lines.append(f"| {title} | " + " | ".join(form.format(figures[name][key]) for name in names) + " |")
        lines.append("| gain RFOUT1 less RFOUT2 (dB) | " + " | ".join(
            f"{figures[name]['gain_rfout1_db'] - figures[name]['gain_rfout2_db']:+.2f}" for name in names) + " |")
        peak = peak_condition(figures)
        ratio, greatest, least = current_ratio(figures)
        lines += ["", f"Peak supply current {figures[peak]['idd_ma']:.3f} mA at {peak}, "
                  f"{figures[peak]['idd_ma'] / figures['ss_hot']['idd_ma']:.2f} times its value at ss_hot. "
                  f"M1's current runs from {figures[least]['im1_ma']:.3f} mA at {least} to "
                  f"{figures[greatest]['im1_ma']:.3f} mA at {greatest}, a ratio of {ratio:.2f}.", ""]
        supplies = {corner.name: corner.vdd for corner in conditions()}
        unknown = sorted(set(names) - set(supplies))
        if unknown:
            raise StudyError(f"{record.get('sizing', 'a record')}: unknown conditions: {', '.join(unknown)}")
        low = [name for name in names if abs(supplies[name] - 1.08) < 1e-9]
        devices = sorted({key[:-len("_margin_v")] for name in names for key in figures[name] if key.endswith("_margin_v")})
        needed = {"feed_drop_v"} | {device + suffix for device in devices for suffix in ("_drop_v", "_vdsat_v", "_margin_v")}
        for name in low:
            missing = sorted(needed - set(figures[name]))
            if missing:
                raise StudyError(f"{record.get('sizing', 'a record')}: figures missing at {name}: {', '.join(missing)}")
        lines += ["| Device at 1.08 V | " + " | ".join(low) + " |", "|---|" + "---|" * len(low)]
        for device in devices:
            lines.append(f"| {device} drop / saturation / margin (V) | " + " | ".join(
                f"{figures[name][device + '_drop_v']:.3f} / {figures[name][device + '_vdsat_v']:.3f} / "
                f"{figures[name][device + '_margin_v']:.3f}" for name in low) + " |")
        lines.append("| drop from VDD to the bias node (V) | " + " | ".join(
            f"{figures[name]['feed_drop_v']:.3f}" for name in low) + " |")
        for key, title in (("idd_spread", "supply current (mA)"), ("nf_spread", "worse noise figure (dB)")):
            if key in record:
                item = record[key]
                lines.append(f"\n{item['samples']} mismatch samples at {item['corner']}, {title}: least "
                             f"{item['least']:.3f}, mean {item['mean']:.3f}, greatest {item['greatest']:.3f}.")
        if "budget" in record:
            item = record["budget"]
            lines += ["", f"Noise of RFOUT2 at {item['corner']} by contributor ({item['nf_db']:.2f} dB, "
                      f"{item['total_ohm']:.0f} Ohm of equivalent noise resistance at 290 K):", "",
                      "| Contributor | Ohm | Share |", "|---|---|---|"]
            for name, value in sorted(item["parts_ohm"].items(), key=lambda entry: -entry[1]):
                lines.append(f"| {name} | {value:.1f} | {100 * value / item['total_ohm']:.0f} % |")
        lines.append("")
    return "\n".join(lines) + "\n"


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="python -m diabalun_sizer.cscd.study")
    parser.add_argument("sizings", nargs="+")
    parser.add_argument("--report", action="store_true", help="print the tables of records already written")
    parser.add_argument("-o", "--output", default="build/study")
    parser.add_argument("--workers", type=int, default=4, help="parallel ngspice runs, one thread each")
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples for the spreads")
    parser.add_argument("--peak", default="", help="condition of the supply current spread")
    parser.add_argument("--budget", action="store_true", help="noise budget by contributor at ss_hot")
    args = parser.parse_args(argv)
    output = Path(args.output)
    if args.report:
        records = []
        for path in args.sizings:
            record_path = output / f"{Path(path).stem}.json"
            if not record_path.is_file():
                raise StudyError(f"{record_path}: no record; run the study first")
            records.append(json.loads(record_path.read_text()))
        print(report(records), end="")
        return 0
    for path in args.sizings:
        name = Path(path).stem
        print(f"bias study: {name}", flush=True)
        record = {"sizing": path, "figures": characterise(path, output / name, args.workers)}
        if args.samples:
            peak = args.peak or peak_condition(record["figures"])
            record["idd_spread"] = spread(path, peak, "bias", "idd_ma", args.samples, output / name / "mc",
                                          args.workers)
            record["nf_spread"] = spread(path, "ss_hot", "noise", "nf_worst_db", args.samples,
                                         output / name / "mc", args.workers)
        if args.budget:
            record["budget"] = budget(path, "ss_hot", output / name / "budget")
        (output / f"{name}.json").write_text(json.dumps(record, indent=1))
        print(f"bias study: wrote {output / f'{name}.json'}", flush=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
