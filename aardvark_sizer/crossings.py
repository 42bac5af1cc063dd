"""A bench at the crossings of process, temperature and passives."""

import os
import shlex
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import spice

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 85)
# resistors and capacitors together, as the specification's corners take them
PASSIVES = (None, "low", "high")
WORKERS = 4


class CrossingError(Exception):
    pass


def cases(processes=PROCESSES, temperatures=TEMPERATURES, passives=(None,)):
    """Every process at every temperature, and with passives every level of R and C, named as the corners are."""
    names = {-40: "cold", 27: None, 85: "hot"}
    found = []
    for process in processes:
        for temperature in temperatures:
            for passive in passives:
                suffix = names.get(temperature, f"{temperature:g}c")
                name = f"{process}_{suffix}" if suffix else process
                if passive:
                    name += f"_rc_{passive}"
                found.append((name, process, temperature, passive))
    return found


def deck(bench, netlists, process, temperature, passive, vdd=1.8):
    """A bench made runnable at one crossing: models with their R and C level, temperature, supply and cells."""
    lines = Path(bench).read_text().splitlines()
    included = [f".include {Path(netlist).resolve()}" for netlist in netlists]
    return "\n".join(lines[:1] + [header(process, temperature, passive, vdd).rstrip("\n")] + included + lines[1:]) + "\n"


def header(process, temperature, passive, vdd=1.8):
    """Models with their R and C level, temperature and supply, as signoff hands them to a script."""
    return spice.corner_header(process, passive, passive) + f".temp {temperature}\n.param vdd={vdd}\n"


def scripted(script, netlists, folder, case, root):
    """One crossing of a command bench: its header and cells in the folder, figures from its output."""
    name, process, temperature, passive = case
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(process, temperature, passive))
    (folder / "cells.spice").write_text("".join(Path(netlist).read_text() for netlist in netlists))
    environment = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                       SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=name, SIGNOFF_PROCESS=process, SIGNOFF_TEMP=f"{temperature:g}",
                       SIGNOFF_VDD="1.8")
    try:
        done = subprocess.run(shlex.split(script), cwd=root, env=environment, capture_output=True, text=True, timeout=1800)
    except (OSError, ValueError) as error:
        raise CrossingError(f"{name}: cannot run {script!r} ({error})") from None
    except subprocess.TimeoutExpired:
        raise CrossingError(f"{name}: {script!r} did not finish") from None
    (folder / "script.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        lines = done.stderr.strip().splitlines() or [f"exit status {done.returncode}"]
        raise CrossingError(f"{name}: {lines[-1]}")
    return spice.figures(done.stdout)


def posted(post, folder, name, root):
    """Run a bench's post script in its run folder, as signoff does, and return what it prints."""
    environment = dict(os.environ, SIGNOFF_DIR=str(Path(folder).resolve()))
    try:
        done = subprocess.run(shlex.split(post), cwd=root, env=environment, capture_output=True, text=True, timeout=600)
    except (OSError, ValueError) as error:
        raise CrossingError(f"{name}: cannot run {post!r} ({error})") from None
    except subprocess.TimeoutExpired:
        raise CrossingError(f"{name}: {post!r} did not finish") from None
    (Path(folder) / "post.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        lines = done.stderr.strip().splitlines() or [f"exit status {done.returncode}"]
        raise CrossingError(f"{name}: {lines[-1]}")
    return done.stdout


def run(bench, netlists, folder, report=print, workers=WORKERS, passives=(None,), script=None, root=".", post=None):
    """Run a bench at every crossing, each in its own folder with one thread, and return the figures in order.

    With a script, the bench is a command bench: the script runs at each crossing with the header and
    cells that signoff would give it, and prints the figures.
    """
    bench, folder = Path(bench), Path(folder)
    netlists = [Path(netlist) for netlist in ([netlists] if isinstance(netlists, (str, Path)) else netlists)]
    if not bench.is_file():
        raise CrossingError(f"{bench}: missing")
    if not netlists:
        raise CrossingError("no netlist given")
    for netlist in netlists:
        if not netlist.is_file():
            raise CrossingError(f"{netlist}: missing, run aardvark-sizer netlists first")

    def one(case):
        name, process, temperature, passive = case
        try:
            if script:
                found = scripted(script, netlists, folder / name, case, root)
            else:
                text = spice.run(deck(bench, netlists, process, temperature, passive), folder / name, bench.stem)
                if post:
                    text += posted(post, folder / name, name, root)
                found = spice.figures(text)
        except spice.SpiceError as error:
            raise CrossingError(f"{name}: {error}") from None
        if not found:
            raise CrossingError(f"{name}: {'the script' if script else 'ngspice'} printed no figures, see {folder / name}")
        report(f"{name} done")
        return name, found

    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(one, cases(passives=passives)))

    # every crossing must print the same figures
    names = list(results[0][1])
    for name, found in results:
        if list(found) != names:
            raise CrossingError(f"{name}: printed {', '.join(found)}, not {', '.join(names)}")
    return results


def corner_name(case, corners):
    """The specification's corner that a crossing equals, or None."""
    _, process, temperature, passive = case
    for corner in corners:
        if (corner.process, corner.temp, corner.res, corner.cap) == (process, temperature, passive, passive):
            return corner.name
    return None


def chosen(results, figures, bench):
    """Refuse figures that the bench did not print."""
    missing = [name for name in figures or () if name not in results[0][1]]
    if missing:
        raise CrossingError(f"{bench} printed no {', '.join(missing)}")


def table(results, marks, figures=None):
    names = figures or list(results[0][1])
    lines = [f"{'crossing':<16} {'corner':>8}" + "".join(f" {name:>18}" for name in names)]
    for crossing, found in results:
        mark = marks.get(crossing) or "-"
        lines.append(f"{crossing:<16} {mark:>8}" + "".join(f" {found[name]:>18.5g}" for name in names))
    return "\n".join(lines)


def command(root, bench, netlists, corners, passives=False, figures=None, script=None, post=None):
    root = Path(root)
    levels = PASSIVES if passives else (None,)
    try:
        results = run(root / bench, [root / netlist for netlist in netlists], root / "build/crossings" / Path(bench).stem,
                      report=lambda line: print(line, file=sys.stderr), passives=levels, script=script, root=root, post=post)
        chosen(results, figures, bench)
    except CrossingError as error:
        print(f"aardvark-sizer: {error}", file=sys.stderr)
        return 1
    marks = {case[0]: corner_name(case, corners) for case in cases(passives=levels)}
    span = "every process at -40, 27 and 85 C" + (", with R and C nominal, low and high" if passives else "")
    through = f" through {script}" if script else f", then {post}" if post else ""
    print(f"{bench}{through} on {', '.join(netlists)} at 1.8 V, {span} (corner: the specification's corner it equals)")
    print(table(results, marks, figures))
    return 0
