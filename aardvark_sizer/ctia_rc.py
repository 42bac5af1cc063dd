"""Wire resistance cross-check of ctia_transfer."""

import argparse
import functools
import json
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .specification import Specification, SpecificationError

CONFIGURATION = "signoff/frontend.toml"
BENCH = "ctia_transfer"
CELL = "ctia"
VARIABLE = "ctia_parasitics"
ROW = "integrator_nonlinearity"
EXTRACTIONS = ("c", "rc")
FIGURES = ("nonlinearity_pct", "release_nonlinearity_pct", "gain_mv_per_ua", "k", "span_v", "reset_step_mv")
FOLDER = "build/ctia_rc"
OUTPUT = "doc/ctia_rc.md"
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
RESISTOR = re.compile(r"^r\S*\s", re.IGNORECASE | re.MULTILINE)


class RcError(Exception):
    pass


def sim_command(extraction, corner, folder):
    """The signoff run of one corner, in its own output folder, with one core."""
    return ["signoff", "sim", CONFIGURATION, BENCH, "--corner", corner, "-j", "1",
            "-D", f"{VARIABLE}={extraction}", "--out", str(Path(folder) / "signoff")]


def run_folder(folder, extraction, corner):
    return Path(folder) / f"{extraction}_{corner}"


def _text_of(command, root):
    try:
        result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise RcError(f"{command[0]} is not on PATH") from None
    if result.returncode != 0:
        last = result.stderr.strip().splitlines()[-1:] or [f"exit {result.returncode}"]
        raise RcError(f"{' '.join(command)} failed: {last[0]}")
    return result.stdout.strip()


def _write(path, text):
    # write beside, then rename, so an interrupted run leaves no file
    path = Path(path)
    partial = path.with_name(path.name + ".part")
    partial.write_text(text)
    partial.replace(path)


# Runs


def naming(root, command, jobs, corners):
    """The command, commit, changed files and date that name a run."""
    return {
        "command": command,
        "commit": _text_of(["git", "rev-parse", "HEAD"], root),
        "changes": _text_of(["git", "diff", "--name-only", "HEAD"], root).splitlines(),
        "started": _text_of(["date"], root),
        "jobs": jobs,
        "corners": list(corners),
    }


def run(root, folder, corners, jobs, command, report=functools.partial(print, flush=True)):
    """Run the bench at every corner with both extractions, JOBS signoff processes at a time."""
    root, folder = Path(root), Path(folder)
    if jobs < 1:
        raise RcError(f"jobs: {jobs} is not a positive count")
    known = [corner.name for corner in Specification(root).corners]
    if unknown := [corner for corner in corners if corner not in known]:
        raise RcError(f"corners: {', '.join(unknown)} not in the specification ({', '.join(known)})")

    named = naming(root, command, jobs, corners)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    def one(case):
        extraction, corner = case
        place = run_folder(folder, extraction, corner)
        place.mkdir()
        argv = sim_command(extraction, corner, place)
        started = time.monotonic()
        with open(place / "sim.out", "w") as output:
            try:
                code = subprocess.run(argv, cwd=root, stdout=output, stderr=subprocess.STDOUT).returncode
            except FileNotFoundError:
                output.write("signoff is not on PATH\n")
                code = 127
        seconds = time.monotonic() - started
        _write(place / "status.json", json.dumps({"command": argv, "exit": code, "seconds": round(seconds, 1)}) + "\n")
        report(f"{extraction} {corner}: exit {code} after {seconds / 60:.1f} min")

    # the long rc runs go first, so the short ones fill the gaps at the end
    cases = [(extraction, corner) for extraction in reversed(EXTRACTIONS) for corner in corners]
    report(f"ctia_transfer at {', '.join(corners)} with {' and '.join(EXTRACTIONS)} extraction of {CELL}, {jobs} at a time, in {folder}")
    with ThreadPoolExecutor(jobs) as pool:
        list(pool.map(one, cases))
    named["finished"] = _text_of(["date"], root)
    _write(folder / "run.json", json.dumps(named, indent=1) + "\n")


# Figures


def figures(text, corner, bench=BENCH):
    """The figures of the line that signoff sim prints for one bench at one corner."""
    label = f"{bench} {corner}: "
    lines = [line for line in text.splitlines() if line.startswith(label)]
    if not lines:
        raise RcError(f"{corner}: signoff sim printed no line for {bench}")
    line = lines[-1][len(label):]
    if "runs failed" in line or "=" not in line:
        raise RcError(f"{corner}: the run failed: {line.strip()}")
    found = {}
    for pair in line.split(", "):
        name, equals, value = pair.partition("=")
        if name in FIGURES:
            if not equals or not NUMBER.fullmatch(value.strip()):
                raise RcError(f"{corner}: {name} is garbled: {pair.strip()!r}")
            found[name] = float(value)
    for name in FIGURES:
        if name not in found:
            raise RcError(f"{corner}: printed no {name}")
    return found


def _row_missed(text):
    return re.search(rf"(?m)^row {ROW}, missed: ", text) is not None


def wiring_resistors(path):
    try:
        return len(RESISTOR.findall(Path(path).read_text()))
    except OSError:
        return None


def outcome(folder, extraction, corner):
    """One corner's figures, its minutes and the wiring resistors of its extracted cell."""
    place = run_folder(folder, extraction, corner)
    name = f"{extraction} {corner}"
    try:
        status = json.loads((place / "status.json").read_text())
        text = (place / "sim.out").read_text()
    except OSError:
        raise RcError(f"{name}: no finished run in {place}") from None
    except ValueError:
        raise RcError(f"{name}: {place / 'status.json'} is garbled") from None
    exit_code, seconds = status.get("exit"), status.get("seconds")
    if not isinstance(exit_code, int) or not isinstance(seconds, (int, float)):
        raise RcError(f"{name}: {place / 'status.json'} has no exit or seconds")

    # a bend over the row makes signoff sim exit 1, and is a figure like any other
    if exit_code not in (0, 1) or exit_code == 1 and not _row_missed(text):
        last = text.strip().splitlines()[-1:] or ["no output"]
        raise RcError(f"{name}: signoff sim exited {exit_code}: {last[0].strip()}")
    try:
        found = figures(text, corner)
    except RcError as error:
        raise RcError(f"{extraction} {error}") from None

    # the extraction asked for must be the one simulated
    resistors = wiring_resistors(place / f"signoff/netlists/{CELL}.spice")
    if resistors is None:
        raise RcError(f"{name}: no extracted netlist of {CELL} in {place / 'signoff/netlists'}")
    if (resistors > 0) != (extraction == "rc"):
        raise RcError(f"{name}: the extracted {CELL} holds {resistors} wiring resistors")
    return {"figures": found, "minutes": seconds / 60, "resistors": resistors}


def collect(folder, corners):
    return {corner: {extraction: outcome(folder, extraction, corner) for extraction in EXTRACTIONS} for corner in corners}


def worst(results):
    """The corner of the largest rc bend and the corner of the largest change from c to rc."""
    def bend(corner):
        return results[corner]["rc"]["figures"]["nonlinearity_pct"]

    def change(corner):
        return abs(bend(corner) - results[corner]["c"]["figures"]["nonlinearity_pct"])

    return max(results, key=bend), max(results, key=change)


# Table


def signed(value, digits, plus="+"):
    """A number as the documents write it, with a true minus sign."""
    return f"{value:.{digits}f}".replace("-", "−") if value < 0 else f"{plus}{value:.{digits}f}"


def table(results, named, limit, every_corner):
    """The generated document, with the run that made it."""
    lines = [
        "<!-- generated by aardvark_sizer/ctia_rc.py in make ctia-rc, not edited by hand -->",
        "# ctia: wire resistance cross-check",
        "",
        f"`{BENCH}` runs on `{CELL}` extracted twice, with capacitance only (c, as the sign-off extracts it) and with wire resistance too (rc). "
        "Bend is the row's figure `nonlinearity_pct` and since release is `release_nonlinearity_pct`, both in % of 1.0 V.",
        "",
        f"Made by `{named['command']}` on commit {named['commit']}"
        + (f" with uncommitted changes to {', '.join(f'`{path}`' for path in named['changes'])}" if named["changes"] else "")
        + f", from {named['started']} to {named['finished']}, {named['jobs']} runs at a time. "
        "Each corner with each extraction is one run of the command below, and its time is the command's, extraction included.",
        "",
        "```",
        " ".join(sim_command("EXTRACTION", "CORNER", run_folder(FOLDER, "EXTRACTION", "CORNER"))),
        "```",
        "",
        "| corner | bend c (%) | bend rc (%) | rc − c (%) | since release c (%) | since release rc (%) | run c (min) | run rc (min) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, both in results.items():
        c, rc = both["c"]["figures"], both["rc"]["figures"]
        lines.append(f"| {corner} | {c['nonlinearity_pct']:.4f} | {rc['nonlinearity_pct']:.4f} | {signed(rc['nonlinearity_pct'] - c['nonlinearity_pct'], 4)} | "
                     f"{c['release_nonlinearity_pct']:.4f} | {rc['release_nonlinearity_pct']:.4f} | {both['c']['minutes']:.1f} | {both['rc']['minutes']:.1f} |")

    lines += [
        "",
        "| corner | gain c (mV/uA) | gain rc (mV/uA) | k c | k rc | span c (V) | span rc (V) | reset step c (mV) | reset step rc (mV) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, both in results.items():
        c, rc = both["c"]["figures"], both["rc"]["figures"]
        lines.append(f"| {corner} | {signed(c['gain_mv_per_ua'], 2, '')} | {signed(rc['gain_mv_per_ua'], 2, '')} | {c['k']:.3f} | {rc['k']:.3f} | "
                     f"{c['span_v']:.3f} | {rc['span_v']:.3f} | {signed(c['reset_step_mv'], 2, '')} | {signed(rc['reset_step_mv'], 2, '')} |")

    # summary
    largest, changed = worst(results)
    bend = results[largest]["rc"]["figures"]["nonlinearity_pct"]
    change = results[changed]["rc"]["figures"]["nonlinearity_pct"] - results[changed]["c"]["figures"]["nonlinearity_pct"]
    resistors = sorted({both["rc"]["resistors"] for both in results.values()})
    lines += [
        "",
        f"The rc extraction of `{CELL}` holds {' to '.join(f'{count:,}' for count in resistors)} wiring resistors. "
        f"The largest bend with rc is {bend:.4f} % at {largest}, "
        + (f"within the row's {limit:g} %." if bend <= limit else f"over the row's {limit:g} %.")
        + f" The largest change from c to rc is {signed(change, 4)} % of 1.0 V at {changed}.",
    ]
    if left_out := [corner for corner in every_corner if corner not in results]:
        lines += ["", f"Not run at {', '.join(left_out)}, so this is no cross-check of every corner."]
    return "\n".join(lines) + "\n"


def write_table(root, folder, output):
    root, folder = Path(root), Path(folder)
    try:
        named = json.loads((folder / "run.json").read_text())
    except OSError:
        raise RcError(f"{folder / 'run.json'}: missing, the runs did not finish") from None
    except ValueError:
        raise RcError(f"{folder / 'run.json'}: garbled") from None
    if missing := [key for key in ("command", "commit", "changes", "started", "finished", "jobs", "corners") if key not in named]:
        raise RcError(f"{folder / 'run.json'}: no {', '.join(missing)}")
    specification = Specification(root)
    results = collect(folder, named["corners"])
    text = table(results, named, specification.bound(ROW, "max"), [corner.name for corner in specification.corners])
    _write(output, text)
    return results


# Command line


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aardvark_sizer.ctia_rc", description="ctia_transfer with c and rc extraction of ctia")
    parser.add_argument("--root", default=".", help="project folder (default: the current one)")
    parser.add_argument("--folder", default=FOLDER, help=f"folder of the runs (default: {FOLDER})")
    steps = parser.add_subparsers(dest="step", required=True)
    runner = steps.add_parser("run", help="run every corner with both extractions")
    runner.add_argument("--jobs", type=int, default=2, help="signoff processes at a time (default: 2)")
    runner.add_argument("--corners", help="comma-separated corners (default: every corner of the specification)")
    runner.add_argument("--command", default="python -m aardvark_sizer.ctia_rc run", help="the command to name in the table")
    writer = steps.add_parser("table", help="write the table from the runs")
    writer.add_argument("--output", default=OUTPUT, help=f"generated document (default: {OUTPUT})")
    arguments = parser.parse_args(argv)

    root = Path(arguments.root)
    folder = root / arguments.folder
    try:
        if arguments.step == "run":
            corners = arguments.corners.split(",") if arguments.corners else [corner.name for corner in Specification(root).corners]
            run(root, folder, corners, arguments.jobs, arguments.command)
        else:
            results = write_table(root, folder, root / arguments.output)
            for corner, both in results.items():
                print(f"{corner}: bend c {both['c']['figures']['nonlinearity_pct']:.4f} %, rc {both['rc']['figures']['nonlinearity_pct']:.4f} %")
            print(f"wrote {root / arguments.output}")
    except (RcError, SpecificationError) as error:
        print(f"ctia-rc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
