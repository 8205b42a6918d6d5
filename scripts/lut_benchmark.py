#!/usr/bin/env python3
"""Table build against single operating points"""

import argparse
import os
import shlex
import subprocess
import sys
import time
from datetime import datetime, timezone
from pathlib import Path

from diabalun_sizer import kit, lut, spice

DEVICE = kit.NMOS
CORNER = "mos_tt"
TEMP = 27.0
POINTS = 30

# largest relative difference in ID between an op and the table at the same bias
ID_TOLERANCE = 1e-3


def sample(grid):
    """Fixed biases spread over the grid: length, finger width, VGS, VDS, VSB."""
    vgs, vds = grid.vgs(), grid.vds()
    points = []
    for k in range(POINTS):
        points.append((
            grid.lengths[k % len(grid.lengths)],
            grid.widths[k % len(grid.widths)],
            float(vgs[(13 * k + 4) % len(vgs)]),
            # start VDS at 50 mV, because ID is about zero at VDS = 0
            float(vds[2 + (17 * k + 9) % (len(vds) - 2)]),
            grid.vsb[(3 * k) % len(grid.vsb)],
        ))
    return points


def op_deck(length, width, vgs, vds, vsb):
    return "\n".join([
        f"* {DEVICE} op at L {length:g} um, W {width:g} um, VGS {vgs:g} V, VDS {vds:g} V, VSB {vsb:g} V",
        f".lib {kit.mos_library()} {CORNER}",
        f".temp {TEMP:g}",
        f"vg g 0 {vgs:g}",
        f"vd d 0 {vds:g}",
        f"vb b 0 {-vsb:g}",
        f"xm d g 0 b {DEVICE} w={width:g}u l={length:g}u ng=1",
        ".control",
        "op",
        f"let id = @n.xm.n{DEVICE}[ids]",
        "print id",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def git(*args):
    result = subprocess.run(["git", *args], capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time a one-corner table build against one ngspice run per bias.")
    parser.add_argument("--output", default="build/lut_benchmark", help="folder for the table and the run folders")
    args = parser.parse_args(argv)
    output = Path(args.output)
    grid = lut.GRIDS["default"]
    biases = len(grid.lengths) * len(grid.widths) * len(grid.vgs()) * len(grid.vds()) * len(grid.vsb)
    python = os.path.relpath(sys.executable)
    python = sys.executable if python.startswith("..") else python
    command = " ".join(shlex.quote(word) for word in [python, *sys.argv])
    started = datetime.now(timezone.utc)
    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--", "src")

    # build the table of one corner in one ngspice process
    print(f"lut_benchmark: building {CORNER}, {grid.name} grid, {biases} device biases, one ngspice process")
    start = time.perf_counter()
    lut.build(DEVICE, [CORNER], grid, temp=TEMP, output=output / "table", jobs=1,
              command=f"{command} (table step)", log=lambda line: print(f"lut_benchmark: {line}"))
    table_wall = time.perf_counter() - start
    print(f"lut_benchmark: table built in {table_wall:.2f} s")

    # run one op per bias, one after the other
    library = lut.Library(output / "table", DEVICE, CORNER)
    points = sample(grid)
    rows = []
    op_wall = 0.0
    for index, (length, width, vgs, vds, vsb) in enumerate(points):
        start = time.perf_counter()
        figures = spice.run(op_deck(length, width, vgs, vds, vsb), output / "points" / f"p{index:02d}", timeout=None)
        elapsed = time.perf_counter() - start
        op_wall += elapsed
        if "id" not in figures:
            print(f"lut_benchmark: point {index}: ngspice printed no ID", file=sys.stderr)
            return 1
        table_id = library.table(width).at("ID", length, vgs, vds, vsb)
        difference = abs(figures["id"] - table_id) / abs(table_id)
        rows.append((length, width, vgs, vds, vsb, figures["id"], table_id, difference))
        print(f"lut_benchmark: point {index + 1}/{len(points)}: L {length:g} um, W {width:g} um, VGS {vgs:g} V, "
              f"VDS {vds:g} V, VSB {vsb:g} V: ID {figures['id']:.4e} A, table {table_id:.4e} A, {elapsed:.3f} s")

    # report
    table_each = table_wall / biases
    op_each = op_wall / len(points)
    worst = max(rows, key=lambda row: row[-1])
    lines = [
        f"Command: `{command}`, started {started:%Y-%m-%d %H:%M} UTC on commit {commit}"
        + (" with uncommitted changes under src/" if changed else "") + ".",
        "",
        "| Way | ngspice processes | Device biases | Wall time (s) | Time per bias (ms) |",
        "|---|---|---|---|---|",
        f"| table build, {CORNER} | 1 | {biases} | {table_wall:.2f} | {1e3 * table_each:.4f} |",
        f"| one op per bias | {len(points)} | {len(points)} | {op_wall:.2f} | {1e3 * op_each:.1f} |",
        "",
        f"An op costs {op_each / table_each:.0f} times the time per bias of the table build. "
        f"The largest ID difference between an op and the table is {100 * worst[-1]:.2g} percent "
        f"(L {worst[0]:g} um, W {worst[1]:g} um, VGS {worst[2]:g} V, VDS {worst[3]:g} V, VSB {worst[4]:g} V).",
    ]
    report = "\n".join(lines) + "\n"
    (output / "result.md").write_text(report)
    print()
    print(report, end="")
    print(f"lut_benchmark: wrote {output / 'result.md'}")
    if worst[-1] > ID_TOLERANCE:
        print(f"lut_benchmark: ID differs by more than {100 * ID_TOLERANCE:g} percent", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
