"""diabalun-sizer command line."""

import argparse
import shlex
import sys
from pathlib import Path

from . import blocks, check, crossings, datasheet, kit, limits, lut, search, size, spice, symbol, values, verify


def _si(text):
    """A number with an optional SI suffix (2.5m, 5.8G)."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "M": 1e6, "G": 1e9}
    try:
        if text and text[-1] in scale:
            return float(text[:-1]) * scale[text[-1]]
        return float(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from error


DEFAULT_CANDIDATES = 300


def netlist_command(args):
    block = blocks.for_sizing(args.sizing)
    sizing = block.load(args.sizing)
    output = Path(args.output or f"cells/{block.NAME}.spice")
    command = f"diabalun-sizer netlist {args.sizing}"
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(block.netlist(sizing, command=command))
    print(f"netlist: wrote {output} from {sizing.source} (sha256 {sizing.digest[:12]})")
    return 0


def crossings_command(args):
    benches = tuple(name for name in args.benches.split(",") if name)
    if not benches:
        raise crossings.CrossingError("--benches names no bench")
    command = f"diabalun-sizer crossings {args.config} -o {args.output}"
    if benches != crossings.BENCHES:
        command += f" --benches {','.join(benches)}"
    if args.sizing:
        command += f" --sizing {args.sizing}"
    if args.runs != crossings.RUNS:
        command += f" --runs {args.runs}"
    crossings.run(args.config, args.output, runs=args.runs, timeout=args.timeout, benches=benches, sizing=args.sizing,
                  command=command)
    return 0


def lut_command(args):
    lut.run(args)
    return 0


def check_command(args):
    command = f"diabalun-sizer check {args.build_dir}" + (f" --runs {args.runs}" if args.runs else "")
    if (args.pending is None) != (args.name is None):
        raise check.CheckError("--pending and --name go together")
    return check.run(args.build_dir, runs=args.runs, command=command, pending=args.pending, name=args.name)


def size_command(args):
    block = blocks.get(args.block)
    design = block.design
    spec = args.spec or str(design.LIMITS.relative_to(size.ROOT))
    reference = args.reference or (str(design.REFERENCE.relative_to(size.ROOT)) if design.REFERENCE else "none")
    spread = args.spread or (str(design.RECORD.relative_to(size.ROOT)) if design.RECORD else "none")
    output = args.output or f"build/{block.NAME}"
    command = (f"diabalun-sizer size {block.NAME} --spec {spec} --vdd {args.vdd:g} --f0 {args.f0:g} "
               f"--idd-max {args.idd_max:g} "
               f"--load {args.load} --lut {args.lut} "
               f"--vov {args.vov if args.vov is not None else design.CHECKED_VOV:g} "
               f"--candidates {args.candidates} "
               f"--seed {args.seed} --sampler {args.sampler} --batch {args.batch} --workers {args.workers} "
               f"--finals {args.finals} "
               f"--samples {args.samples} --reference {reference} --spread {spread}"
               + (" --no-p1db" if args.no_p1db else "") + (" --no-local" if args.no_local else "")
               + f" -o {output}")
    if args.candidates < 0 or args.finals < 0 or args.workers < 1 or args.samples < 0 or args.batch < 1:
        raise size.SizeError("--candidates, --finals and --samples must not be negative, and --workers and --batch "
                             "at least 1")
    if args.candidates and args.samples < 2:
        raise size.SizeError("the optimiser takes each row's mismatch sigma from --samples, which must be at least 2")
    search_options = size.Search(candidates=args.candidates, seed=args.seed, workers=args.workers,
                                 finals=args.finals, p1db=not args.no_p1db, samples=args.samples,
                                 reference=None if reference == "none" else reference, sampler=args.sampler,
                                 spread=None if spread == "none" else spread, local=not args.no_local,
                                 batch=args.batch)
    size.run(block, args.vdd, args.f0, args.idd_max, args.load, tables=args.lut, output=output, vov=args.vov,
             budget=not args.no_budget, command=command, search=search_options, spec=spec)
    return 0


def recorded_command(args):
    record = limits.require_locked(args.sizing) if args.locked else limits.recorded(args.sizing)
    print(f"recorded: {args.sizing} was sized for {limits.describe_record(record)}"
          + (", the locked specification" if args.locked else ""))
    return 0


def predict_command(args):
    command = f"diabalun-sizer predict {args.sizing} --lut {args.lut} -o {args.output}"
    block = blocks.for_sizing(args.sizing)
    size.predict(block, args.sizing, args.load, tables=args.lut, output=args.output, command=command)
    return 0


def verify_command(args):
    command = (f"diabalun-sizer verify {args.target} --corners {args.corners} --mc {args.mc} --seed {args.seed}"
               + (" --no-p1db" if args.no_p1db else "") + (f" -o {args.output}" if args.output else "")
               + (f" --lut {args.lut}" if args.lut != "build/lut" else ""))
    return verify.run(args.target, corners=args.corners, samples=args.mc, seed=args.seed, p1db=not args.no_p1db,
                      output=args.output, tables=args.lut, jobs=args.jobs, command=command)


def symbol_command(args):
    symbol.write(args.block, args.output or f"symbols/{args.block}.sym")
    return 0


def datasheet_command(args):
    # every argument that shapes the page, so that its first line reruns it
    command = (f"diabalun-sizer datasheet {args.run} --config {args.config} --lef {args.lef}"
               + (f" --run-command {shlex.quote(args.run_command)}" if args.run_command else "")
               + (f" --verify {args.verify}" if args.verify else "")
               + (f" --crossings {args.crossings}" if args.crossings else "")
               + (f" --crossings-config {args.crossings_config}" if args.crossings_config != crossings.CONFIG else "")
               + (f" --crossings-command {shlex.quote(args.crossings_command)}" if args.crossings_command else "")
               + f" -o {args.output}")
    datasheet.write(args.run, args.config, args.lef, args.output, verify=args.verify, crossings=args.crossings,
                    crossings_config=args.crossings_config, run_command=args.run_command,
                    crossings_command=args.crossings_command, command=command)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="diabalun-sizer", description="Active balun sizer for SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="write the schematic netlist of a sizing")
    netlist.add_argument("sizing")
    netlist.add_argument("-o", "--output", help="cells/BLOCK.spice by default, BLOCK being the sizing's cell")
    netlist.set_defaults(handler=netlist_command)

    crossing = commands.add_parser("crossings", help="run the benches at the crossings and write their table")
    crossing.add_argument("config", nargs="?", default=crossings.CONFIG)
    crossing.add_argument("-o", "--output", default=crossings.OUTPUT)
    crossing.add_argument("--timeout", type=float, default=spice.DEFAULT_TIMEOUT, help="seconds for each run")
    crossing.add_argument("--benches", default=",".join(crossings.BENCHES), help="comma-separated benches to run")
    crossing.add_argument("--sizing", help="sizing file that the page names, in place of make cscd-sizing's")
    crossing.add_argument("--runs", default=crossings.RUNS, help="folder of the runs")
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

    prediction = commands.add_parser("check", help="simulate a sizing's predictions and hold them to their windows")
    prediction.add_argument("build_dir")
    prediction.add_argument("--runs", help="folder of the ngspice runs, BUILD_DIR/check_runs by default")
    prediction.add_argument("--pending", help="pending list whose own:prediction-check/NAME/ROW rows stay open")
    prediction.add_argument("--name", help="NAME of this build in the pending list")
    prediction.set_defaults(handler=check_command)

    sizer = commands.add_parser("size", help="size a block from the specification and the tables")
    sizer.add_argument("block", help="a block package: " + ", ".join(blocks.names()))
    sizer.add_argument("--spec", help="limits file that the sizer judges, with the flags below applied; "
                                      "signoff/BLOCK.limits.toml by default")
    sizer.add_argument("--vdd", type=float, default=1.2,
                       help="nominal supply; every condition keeps its share of the limits file's nominal")
    sizer.add_argument("--f0", type=_si, default=5.8e9, help="frequency of every ac, noise and p1db run")
    sizer.add_argument("--idd-max", type=_si, default=2.5e-3,
                       help="limit of every supply-current row, e.g. 2.5m")
    sizer.add_argument("--load", default="loads/mixer_rf_pair.yaml",
                       help="load description, with its equivalent shunt R and C within 1 percent of f0")
    sizer.add_argument("--lut", default="build/lut", help="folder of the tables")
    sizer.add_argument("--vov", type=float, help="overdrive of the hand stage in V; the block's own by default")
    sizer.add_argument("--no-budget", action="store_true", help="leave out the ss_hot noise budget")
    sizer.add_argument("--candidates", type=int, default=DEFAULT_CANDIDATES,
                       help="the optimiser's budget, a count of candidates; 0 stops at the table stage")
    sizer.add_argument("--seed", type=int, default=1, help="seed of the optimiser's sampler")
    sizer.add_argument("--sampler", choices=("tpe", "random"), default="tpe",
                       help="optuna's TPE sampler, or random search for comparison")
    sizer.add_argument("--workers", type=int, default=2, help="ngspice runs at once, one thread each")
    sizer.add_argument("--batch", type=int, default=search.BATCH,
                       help="candidates asked of the sampler at once; the search depends on it, not on --workers")
    sizer.add_argument("--finals", type=int, default=3, help="best candidates laid out, extracted and ranked")
    sizer.add_argument("--samples", type=int, default=search.MISMATCH_SAMPLES,
                       help="mismatch samples of each bench and condition, for the reference's sigmas and each final")
    sizer.add_argument("--spread", help="the last run's shifts, whose spread between layouts is charged on the "
                                        "schematic stage, the block's own record by default; none charges no spread")
    sizer.add_argument("--no-local", action="store_true", help="no CMA-ES stage when the TPE search stalls")
    sizer.add_argument("--no-p1db", action="store_true",
                       help="leave the p1db bench out of the reference and the finals")
    sizer.add_argument("--reference", help="sizing whose layout (or schematic, for a block without layout) gives the "
                                           "shifts and the mismatch sigmas; the block's committed design by default")
    sizer.add_argument("-o", "--output", help="build/BLOCK by default")
    sizer.set_defaults(handler=size_command)

    forecast = commands.add_parser("predict", help="write the predictions and netlist of an existing sizing")
    forecast.add_argument("sizing")
    forecast.add_argument("--load", default="loads/mixer_rf_pair.yaml")
    forecast.add_argument("--lut", default="build/lut", help="folder of the tables")
    forecast.add_argument("-o", "--output", default="build/predict")
    forecast.set_defaults(handler=predict_command)

    record = commands.add_parser("recorded", help="print the specification that a sizing was sized for")
    record.add_argument("sizing")
    record.add_argument("--locked", action="store_true", help="fail unless it is the locked specification")
    record.set_defaults(handler=recorded_command)

    checker = commands.add_parser("verify", help="run the benches of a sized design over corners and mismatch")
    checker.add_argument("target", help="a build folder of size, or a sizing file")
    checker.add_argument("--corners", default="tt,ss,ff",
                         help="tt, ss and ff (the locked tt, ss_hot and ff_cold), a corner's own name, or crossings")
    checker.add_argument("--mc", type=int, default=40, help="mismatch samples; 0 runs none")
    checker.add_argument("--seed", type=int, default=1, help="seed of the mismatch samples")
    checker.add_argument("--no-p1db", action="store_true", help="leave out the p1db bench")
    checker.add_argument("-o", "--output", help="build folder for a sizing file, build/verify-NAME by default")
    checker.add_argument("--lut", default="build/lut", help="folder of the tables, for a sizing file's predictions")
    checker.add_argument("--jobs", type=int, default=verify.PARALLEL, help="signoff sim runs at once, one core each")
    checker.set_defaults(handler=verify_command)

    drawing = commands.add_parser("symbol", help="write the xschem symbol of a block from its ports")
    drawing.add_argument("block", help="a block package: " + ", ".join(blocks.names()))
    drawing.add_argument("-o", "--output", help="symbols/BLOCK.sym by default")
    drawing.set_defaults(handler=symbol_command)

    sheet = commands.add_parser("datasheet", help="write a block's datasheet from sign-off's run after extraction")
    sheet.add_argument("run", help="the --out folder of signoff run, build/signoff/NAME by default")
    sheet.add_argument("--config", default="signoff/cscd.toml", help="the run's configuration")
    sheet.add_argument("--run-command", help="the sign-off command that the page names, signoff run CONFIG by default")
    sheet.add_argument("--lef", default="lef/cscd.lef", help="the block's LEF, for its ports")
    sheet.add_argument("--verify", help="build folder of a verify run, whose plots the page shows")
    sheet.add_argument("--crossings", help="the --out folder of signoff run on the crossings' configuration")
    sheet.add_argument("--crossings-config", default=crossings.CONFIG, help="the crossings' configuration")
    sheet.add_argument("--crossings-command", help="the crossings' sign-off command, signoff run CONFIG by default")
    sheet.add_argument("-o", "--output", default="build/doc/cscd_datasheet.md")
    sheet.set_defaults(handler=datasheet_command)

    args = parser.parse_args(argv)
    reported = (blocks.BlockError, crossings.CrossingError, lut.LutError, kit.KitError, spice.SimulationError,
                size.SizeError, check.CheckError, search.OptimiseError, limits.SpecError, values.PredictionError,
                verify.VerifyError, symbol.SymbolError, datasheet.DatasheetError,
                OSError) + blocks.errors()
    try:
        return args.handler(args)
    except reported as error:
        print(f"diabalun-sizer: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
