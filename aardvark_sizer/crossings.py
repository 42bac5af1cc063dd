"""A bench at the crossings of process and temperature."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import spice

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 85)
WORKERS = 4


class CrossingError(Exception):
    pass


def cases(processes=PROCESSES, temperatures=TEMPERATURES):
    """Every process at every temperature of the specification's range, named as the corners are."""
    names = {-40: "cold", 27: None, 85: "hot"}
    found = []
    for process in processes:
        for temperature in temperatures:
            suffix = names.get(temperature, f"{temperature:g}c")
            found.append((f"{process}_{suffix}" if suffix else process, process, temperature))
    return found


def run(bench, netlist, folder, report=print, workers=WORKERS):
    """Run a bench at every crossing, each in its own folder with one thread, and return the figures in order."""
    bench, netlist, folder = Path(bench), Path(netlist), Path(folder)
    if not bench.is_file():
        raise CrossingError(f"{bench}: missing")
    if not netlist.is_file():
        raise CrossingError(f"{netlist}: missing, run aardvark-sizer netlists first")

    def one(case):
        name, process, temperature = case
        try:
            text = spice.run(spice.bench_deck(bench, netlist, process, temperature), folder / name, bench.stem)
            found = spice.figures(text)
        except spice.SpiceError as error:
            raise CrossingError(f"{name}: {error}") from None
        if not found:
            raise CrossingError(f"{name}: ngspice printed no figures, see {folder / name}")
        report(f"{name} done")
        return name, found

    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(one, cases()))

    # every crossing must print the same figures
    names = list(results[0][1])
    for name, found in results:
        if list(found) != names:
            raise CrossingError(f"{name}: printed {', '.join(found)}, not {', '.join(names)}")
    return results


def table(results, corners):
    names = list(results[0][1])
    lines = [f"{'crossing':<10} {'corner':>6}" + "".join(f" {name:>18}" for name in names)]
    for crossing, found in results:
        mark = "yes" if crossing in corners else "no"
        lines.append(f"{crossing:<10} {mark:>6}" + "".join(f" {found[name]:>18.5g}" for name in names))
    return "\n".join(lines)


def command(root, bench, netlist, corners):
    root = Path(root)
    try:
        results = run(root / bench, root / netlist, root / "build/crossings" / Path(bench).stem, report=lambda line: print(line, file=sys.stderr))
    except CrossingError as error:
        print(f"aardvark-sizer: {error}", file=sys.stderr)
        return 1
    print(f"{bench} on {netlist} at 1.8 V, every process at -40, 27 and 85 C (corner: a corner of the specification)")
    print(table(results, corners))
    return 0
