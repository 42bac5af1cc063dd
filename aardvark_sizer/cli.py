"""Command line of aardvark-sizer."""

import argparse
import sys
from pathlib import Path

from . import amplifier, budget, checking, comparator, crossings, dac, dac_check, hand, integrator, kit, netlists, noise, tables
from .specification import Specification, SpecificationError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="aardvark-sizer", description="Sizes the readout front end on SKY130.")
    parser.add_argument("--root", default=".", help="project folder (default: the current one)")
    commands = parser.add_subparsers(dest="command", required=True)
    render = commands.add_parser("netlists", help="render build/cells/*.spice from the templates and sizes/*.json")
    render.add_argument("--output", default="build/cells", help="folder of the rendered netlists")
    compare = commands.add_parser("hand", help="compare the hand calculation of a cell with ngspice at tt")
    compare.add_argument("cell", choices=["ota"])
    commands.add_parser("budget", help="print the front-end arithmetic, the bias headroom, the loop gain and the supply current")
    sizer = commands.add_parser("size", help="size a cell from the gm/ID tables and write sizes/CELL.json")
    sizer.add_argument("cell", choices=["ota", "ctia", "dac7", "comparator"])
    sizer.add_argument("--tables", default="build/gmid", help="folder of the gm/ID tables")
    checker = commands.add_parser("check", help="compare a sized cell's predictions with ngspice (ota) or with the last sign-off run (dac7)")
    checker.add_argument("cell", choices=["ota", "dac7"])
    checker.add_argument("--tables", default="build/gmid", help="folder of the gm/ID tables")
    checker.add_argument("--runs", default="build/signoff/frontend/spec/dac_static", help="dac7: the sign-off run's dac_static folders")
    crossing = commands.add_parser("crossings", help="run a bench at every process at -40, 27 and 85 C")
    crossing.add_argument("bench", help="bench deck, such as benches/ota_ac.sp")
    crossing.add_argument("--netlist", action="append", help="cell netlist the bench includes, once for each (default: build/cells/ota.spice)")
    crossing.add_argument("--passives", action="store_true", help="also cross R and C, both low and both high")
    crossing.add_argument("--figures", help="comma-separated figures to print (default: all)")
    crossing.add_argument("--script", help="command of a command bench, run at each crossing with the header and cells signoff would give it")
    crossing.add_argument("--post", help="the bench's post script, run in each crossing's folder after the deck, as signoff runs it")
    commands.add_parser("noise", help="size the testbench noise sources of a decision from .noise and write sizes/noise.json")
    tables.add_arguments(commands.add_parser("tables", help="simulate the gm/ID tables of nfet_01v8 and pfet_01v8, one ngspice run per corner"))
    arguments = parser.parse_args(argv)

    root = Path(arguments.root)
    if arguments.command == "netlists":
        output = Path(arguments.output)
        if not output.is_absolute():
            output = root / output
        try:
            written = netlists.render_all(root, output)
        except netlists.SizesError as error:
            print(f"aardvark-sizer: {error}", file=sys.stderr)
            return 1
        for path in written:
            print(f"wrote {path}")
    elif arguments.command == "hand":
        return hand_command(root)
    elif arguments.command == "budget":
        return budget_command(root)
    elif arguments.command == "tables":
        return tables_command(root, arguments)
    elif arguments.command == "size":
        return size_command(root, arguments)
    elif arguments.command == "crossings":
        try:
            corners = Specification(root).corners
        except SpecificationError as error:
            print(f"aardvark-sizer: {error}", file=sys.stderr)
            return 1
        netlists_ = arguments.netlist or ["build/cells/ota.spice"]
        figures = arguments.figures.split(",") if arguments.figures else None
        return crossings.command(root, arguments.bench, netlists_, corners, arguments.passives, figures, arguments.script, arguments.post)
    elif arguments.command == "noise":
        return noise.command(root)
    elif arguments.command == "check":
        if arguments.cell == "dac7":
            return dac_check.command(root, root / arguments.runs)
        return checking.command(root, root / arguments.tables)
    return 0


def budget_command(root):
    try:
        result = budget.run(root)
    except (budget.BudgetError, kit.KitError, SpecificationError) as error:
        print(f"aardvark-sizer: {error}", file=sys.stderr)
        return 1
    print(budget.report(result))
    return 0


def hand_command(root):
    print("hand calculation of ota against ngspice, schematic at tt, 27 C")
    try:
        _, simulated, _, figures = hand.run(root)
        misses = hand.ratio_misses(figures, simulated)
    except hand.HandError as error:
        print(f"aardvark-sizer: {error}", file=sys.stderr)
        return 1
    print(f"{'figure':<20} {'hand':>12} {'ngspice':>12}")
    for name in hand.COMPARED:
        print(f"{name:<20} {figures[name]:>12.4g} {simulated[name]:>12.4g}")
    print(f"{'white density V2/Hz':<20} {figures['white_density']:>12.4g} {simulated['white_density']:>12.4g} (ngspice at 1 MHz, with flicker)")
    for name, hand_value, simulated_value, ratio in misses:
        print(f"miss: {name} hand {hand_value:.4g} against ngspice {simulated_value:.4g} (ratio {ratio:.2f})")
    return 1 if misses else 0


def size_command(root, arguments):
    if arguments.cell == "ctia":
        return size_integrator(root, arguments)
    if arguments.cell == "dac7":
        return size_dac(root)
    if arguments.cell == "comparator":
        return size_comparator(root)
    try:
        sized, needs, predictions, margins, study, inputs, output = amplifier.run(root, table_folder=root / arguments.tables)
    except amplifier.SizingError as error:
        print(f"aardvark-sizer: {error}", file=sys.stderr)
        return 1
    print(amplifier.report(sized, needs, predictions, margins, study))
    misses = amplifier.checked(predictions, margins)
    for miss in misses:
        print(f"aardvark-sizer: {miss}", file=sys.stderr)
    if misses:
        print("aardvark-sizer: the sizing misses its targets, sizes not written", file=sys.stderr)
        return 1
    amplifier.write_sizes(output, sized, inputs, predictions, study)
    print(f"wrote {output}")
    return 0


def size_integrator(root, arguments):
    try:
        sizes, lines = integrator.run(root, table_folder=root / arguments.tables)
    except integrator.IntegratorError as error:
        print(f"aardvark-sizer: {error}", file=sys.stderr)
        return 1
    print(lines)
    output = root / "sizes/ctia.json"
    integrator.write(output, sizes)
    print(f"wrote {output}")
    return 0


def size_dac(root):
    try:
        sizes, lines = dac.run(root, runs=root / "build/dac7_sizing")
    except dac.DacError as error:
        print(f"aardvark-sizer: {error}", file=sys.stderr)
        return 1
    print(lines)
    output = root / "sizes/dac7.json"
    dac.write(output, sizes)
    print(f"wrote {output}")
    return 0


def size_comparator(root):
    try:
        sizes, lines = comparator.run(root, runs=root / "build/comparator_sizing")
    except comparator.ComparatorError as error:
        print(f"aardvark-sizer: {error}", file=sys.stderr)
        return 1
    print(lines)
    output = root / "sizes/comparator.json"
    comparator.write(output, sizes)
    print(f"wrote {output}")
    return 0


def tables_command(root, arguments):
    try:
        grid = tables.make_grid(arguments.lengths, arguments.vds, arguments.temperatures, arguments.gate_steps)
        runs = root / arguments.runs if arguments.runs else None
        tables.build(arguments.corners, grid, root / arguments.output, runs, tables.command_line(arguments))
    except tables.TableError as error:
        print(f"aardvark-sizer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
