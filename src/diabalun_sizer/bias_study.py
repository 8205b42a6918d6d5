"""Bias study: each candidate's bias point, gains and noise at the corners and crossings."""

import json
import re
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import benches, cscd, limits, spice

ROOT = Path(__file__).resolve().parents[2]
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


def _run(task):
    kind, cells, corner, folder, seed, mismatch, deck = task
    if kind == "bias":
        path = Path(folder) / "bias.sp"
        path.parent.mkdir(parents=True, exist_ok=True)
        (path.parent / "mixer_rf_pair.sp").write_text((benches.BENCH_DIR / "mixer_rf_pair.sp").read_text())
        path.write_text(deck)
        text = spice.compose(path, cells, corner, seed=seed, mismatch=mismatch)
        return spice.run(text, Path(folder) / "run")
    return benches.run(kind, cells, corner, folder, seed=seed, mismatch=mismatch)


def characterise(sizing_path, work, workers=4):
    """Bias point, ac and noise figures of one candidate at every condition."""
    sizing = cscd.load(sizing_path)
    cells = probe_netlist(cscd.netlist(sizing))
    deck = bias_deck(sizing.scheme)
    tasks, keys = [], []
    for corner in conditions():
        for kind in ("bias", "ac", "noise"):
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
    sizing = cscd.load(sizing_path)
    cells = probe_netlist(cscd.netlist(sizing))
    corner = next(corner for corner in conditions() if corner.name == corner_name)
    deck = bias_deck(sizing.scheme)
    tasks = [(kind, cells, corner, str(Path(work) / f"{corner_name}_{kind}_{seed}"), seed, True, deck)
             for seed in range(1, samples + 1)]
    with ProcessPoolExecutor(workers) as pool:
        values = [figures[figure] for figures in pool.map(_run, tasks)]
    return {"corner": corner_name, "figure": figure, "samples": samples, "least": min(values),
            "greatest": max(values), "mean": sum(values) / len(values)}


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="python -m diabalun_sizer.bias_study")
    parser.add_argument("sizings", nargs="+")
    parser.add_argument("-o", "--output", default="build/study")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples for the spreads")
    parser.add_argument("--peak", default="", help="condition of the supply current spread")
    args = parser.parse_args(argv)
    output = Path(args.output)
    for path in args.sizings:
        name = Path(path).stem
        print(f"bias study: {name}", flush=True)
        record = {"sizing": path, "figures": characterise(path, output / name, args.workers)}
        if args.samples:
            peak = args.peak or max(record["figures"], key=lambda key: record["figures"][key]["idd_ma"])
            record["idd_spread"] = spread(path, peak, "bias", "idd_ma", args.samples, output / name / "mc",
                                          args.workers)
            record["nf_spread"] = spread(path, "ss_hot", "noise", "nf_worst_db", args.samples,
                                         output / name / "mc", args.workers)
        (output / f"{name}.json").write_text(json.dumps(record, indent=1))
        print(f"bias study: wrote {output / f'{name}.json'}", flush=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
