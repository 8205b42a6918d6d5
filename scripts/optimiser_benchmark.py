"""Optimiser against random search with the same count and seed."""

import argparse
import csv
import os
import subprocess
import sys
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def size(sampler, candidates, seed, tables, output):
    command = [sys.executable, "-m", "diabalun_sizer.cli", "size", "cscd", "--lut", tables, "--candidates",
               str(candidates), "--seed", str(seed), "--sampler", sampler, "--finals", "0", "--no-p1db", "--no-budget",
               "-o", str(output)]
    print(f"benchmark: {' '.join(command[2:])}", flush=True)
    subprocess.run(command, cwd=ROOT, check=True, env={**os.environ, "PYTHONPATH": str(ROOT / "src")})


def summary(path):
    with Path(path).open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path}: no candidates")
    feasible = [row for row in rows if row["state"] == "feasible"]
    best = max(feasible, key=lambda row: float(row["score"])) if feasible else None
    return {
        "candidates": len(rows),
        "feasible": len(feasible),
        "failed": sum(row["state"] == "failed" for row in rows),
        "first": int(feasible[0]["candidate"]) if feasible else None,
        "best": float(best["score"]) if best else None,
        "best_at": int(best["candidate"]) if best else None,
        "best_row": f"{best['least_row']} at {best['least_condition']}" if best else "",
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--candidates", type=int, default=60)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--lut", default="build/lut")
    parser.add_argument("-o", "--output", default="build/benchmark")
    args = parser.parse_args()

    found = {}
    for sampler in ("tpe", "random"):
        output = Path(args.output) / sampler
        size(sampler, args.candidates, args.seed, args.lut, output)
        found[sampler] = summary(output / "candidates.csv")

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    print(f"\nscripts/optimiser_benchmark.py --candidates {args.candidates} --seed {args.seed}, "
          f"{date.today().isoformat()} at {commit}\n")
    print("| Search | Candidates | Feasible | Failed | First feasible | Best margin | Least row of the best |")
    print("|---|---|---|---|---|---|---|")
    for sampler, item in found.items():
        first = item["first"] if item["first"] is not None else "none"
        best = f"{item['best']:+.2f} (candidate {item['best_at']})" if item["best"] is not None else "none"
        print(f"| {sampler} | {item['candidates']} | {item['feasible']} | {item['failed']} | {first} | {best} | "
              f"{item['best_row']} |")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
