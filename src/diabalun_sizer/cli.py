"""diabalun-sizer command line."""

import argparse
import sys
from pathlib import Path

from . import crossings, cscd, kit, lut, spice


def netlist_command(args):
    sizing = cscd.load(args.sizing)
    output = Path(args.output)
    command = f"diabalun-sizer netlist {args.sizing}"
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(cscd.netlist(sizing, command=command))
    print(f"netlist: wrote {output} from {sizing.source} (sha256 {sizing.digest[:12]})")
    return 0


def crossings_command(args):
    crossings.run(args.config, args.output, timeout=args.timeout)
    return 0


def lut_command(args):
    lut.run(args)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="diabalun-sizer", description="Active balun sizer for SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="write the schematic netlist of a sizing")
    netlist.add_argument("sizing")
    netlist.add_argument("-o", "--output", default="cells/cscd.spice")
    netlist.set_defaults(handler=netlist_command)

    crossing = commands.add_parser("crossings", help="run the benches at the crossings and write their table")
    crossing.add_argument("config", nargs="?", default=crossings.CONFIG)
    crossing.add_argument("-o", "--output", default=crossings.OUTPUT)
    crossing.add_argument("--timeout", type=float, default=spice.DEFAULT_TIMEOUT, help="seconds for each run")
    crossing.set_defaults(handler=crossings_command)

    table = commands.add_parser("lut", help="build gm/ID tables of a device at process corners")
    table.add_argument("device")
    table.add_argument("--corners", default="mos_tt", help="comma-separated sections of cornerMOSlv.lib")
    table.add_argument("--temp", type=float, default=27.0, help="temperature in C")
    table.add_argument("--grid", choices=sorted(lut.GRIDS), default="default")
    table.add_argument("--widths", help="comma-separated finger widths in um, in place of the grid's")
    table.add_argument("--output", default="build/lut")
    table.add_argument("--jobs", type=int, help="corners run at once, one thread each")
    table.add_argument("--kit", default=kit.KIT)
    table.set_defaults(handler=lut_command)

    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except (cscd.SizingError, crossings.CrossingError, lut.LutError, kit.KitError, spice.SimulationError,
            OSError) as error:
        print(f"diabalun-sizer: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
