"""diabalun-sizer command line."""

import argparse
import sys
from pathlib import Path

from . import cscd


def netlist_command(args):
    sizing = cscd.load(args.sizing)
    output = Path(args.output)
    command = f"diabalun-sizer netlist {args.sizing}"
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(cscd.netlist(sizing, command=command))
    print(f"netlist: wrote {output} from {sizing.source} (sha256 {sizing.digest[:12]})")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="diabalun-sizer", description="Active balun sizer for SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="write the schematic netlist of a sizing")
    netlist.add_argument("sizing")
    netlist.add_argument("-o", "--output", default="cells/cscd.spice")
    netlist.set_defaults(handler=netlist_command)

    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except (cscd.SizingError, OSError) as error:
        print(f"diabalun-sizer: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
