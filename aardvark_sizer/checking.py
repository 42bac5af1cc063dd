"""Sizing predictions against ngspice."""

import math
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import amplifier, kit, spice

CORNERS = ("tt", "ss", "ff")
TEMPERATURE = 27
BENCHES = ("ac", "noise", "loop")
WORKERS = 4
TOLERANCE = 0.25
PAIR_GM = "@m.xdut.xinput_minus.msky130_fd_pr__nfet_01v8[gm]"
# map each predicted figure to its bench and the name ngspice prints
FIGURES = {
    "gm_input_us": ("ac", "gm_input_us"),
    "dc_gain_db": ("ac", "dc_gain_db"),
    "input_noise_uvrms": ("noise", "input_noise_uvrms"),
    "loop_gain_db": ("loop", "loop_gain_at_1meg_db"),
    "charge_fraction": ("loop", "charge_fraction_at_1meg"),
}
LINE = re.compile(r"^(\w+)\s*=\s*(.*)$")


class CheckError(Exception):
    pass


# Decks


def ac_deck(root, netlist, corner):
    """The open-loop bench with the pair's gm printed at the first operating point."""
    text = spice.bench_deck(root / "benches/ota_ac.sp", netlist, corner, TEMPERATURE)
    lines = text.splitlines()
    try:
        start = lines.index(".control")
        op = lines.index("op", start)
    except ValueError:
        raise CheckError("benches/ota_ac.sp: no op in its .control block") from None
    lines[op + 1:op + 1] = [f"let gm_input_us = {PAIR_GM} * 1e6", "print gm_input_us"]
    return "\n".join(lines) + "\n"


def noise_deck(root, netlist, corner):
    return spice.bench_deck(root / "benches/ota_noise.sp", netlist, corner, TEMPERATURE)


def loop_deck(root, netlist, corner, circuit):
    """The loop bench with the integrator and bias that the predictions assume."""
    text = spice.bench_deck(root / "benches/ota_loop.sp", netlist, corner, TEMPERATURE)
    values = {
        "ci": circuit["capacitor_f"],
        "cpixel": circuit["pixel_f"],
        "rreference": circuit["resistance"],
        "rbolometer": circuit["resistance"],
        "cload": circuit["load_f"],
        "ibias": circuit["bias_a"],
    }
    for element, value in values.items():
        text = replace_value(text, element, value)
    return text


def replace_value(text, element, value):
    """Put a new value in the last field of an element's line; the element must appear exactly once."""
    pattern = re.compile(rf"^({re.escape(element)}\s.*\s)\S+$", re.M | re.I)
    text, count = pattern.subn(lambda match: f"{match.group(1)}{value:.6g}", text)
    if count != 1:
        raise CheckError(f"benches/ota_loop.sp: {count} lines of element {element}, expected one")
    return text


# ngspice output


def parse(text, names):
    """The named figures of ngspice's output; each must be printed once with a finite number."""
    found = {}
    for raw in text.splitlines():
        match = LINE.match(raw.strip())
        if not match or match.group(1) not in names:
            continue
        name, rest = match.groups()
        fields = rest.split()
        if not fields:
            raise CheckError(f"no value in line: {raw.strip()}")
        try:
            value = float(fields[0])
        except ValueError:
            raise CheckError(f"unparsed value in line: {raw.strip()}") from None
        if not math.isfinite(value):
            raise CheckError(f"value is not finite in line: {raw.strip()}")
        if name in found:
            raise CheckError(f"{name} is printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CheckError(f"ngspice printed no value for {', '.join(missing)}")
    return found


# Simulation


def simulate(root, circuit, corners=CORNERS, report=print):
    """Simulated figures at each corner, under the prediction names; runs at most WORKERS decks at once."""
    root = Path(root)
    netlist = root / "build/cells/ota.spice"
    if not netlist.is_file():
        raise CheckError(f"{netlist}: missing, run aardvark-sizer netlists first")

    # write every deck before the first run, so that a bad bench stops the check at once
    jobs = []
    try:
        for corner in corners:
            decks = {
                "ac": ac_deck(root, netlist, corner),
                "noise": noise_deck(root, netlist, corner),
                "loop": loop_deck(root, netlist, corner, circuit),
            }
            for bench in BENCHES:
                jobs.append((corner, bench, decks[bench]))
    except OSError as error:
        raise CheckError(f"{error.filename}: cannot read ({error.strerror})") from None
    except spice.SpiceError as error:
        raise CheckError(str(error)) from None

    lock = threading.Lock()

    def run(job):
        corner, bench, deck = job
        folder = root / "build/check/ota" / f"{corner}_{bench}"
        output = spice.run(deck, folder, f"ota_{bench}")
        with lock:
            report(f"{corner} {bench} done")
        return output

    # run the decks, keeping the results in job order
    executor = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        outputs = list(executor.map(run, jobs))
    except (spice.SpiceError, OSError) as error:
        executor.shutdown(cancel_futures=True)
        raise CheckError(str(error)) from None
    executor.shutdown()

    # gather each corner's figures
    simulated = {corner: {} for corner in corners}
    for (corner, bench, _), output in zip(jobs, outputs):
        wanted = {figure: printed for figure, (source, printed) in FIGURES.items() if source == bench}
        try:
            values = parse(output, list(wanted.values()))
        except CheckError as error:
            raise CheckError(f"{corner} {bench}: {error}") from None
        for figure, printed in wanted.items():
            simulated[corner][figure] = values[printed]
    return simulated


# Comparison


def linear(name, value):
    return 10 ** (value / 20) if name.endswith("_db") else value


def compare(predictions, simulated):
    """One row (corner, figure, predicted, simulated, ratio, off) per figure, dB figures taken in V/V."""
    rows = []
    for corner in list(predictions) + [corner for corner in simulated if corner not in predictions]:
        predicted_figures = predictions.get(corner, {})
        simulated_figures = simulated.get(corner, {})
        for name in list(predicted_figures) + [name for name in simulated_figures if name not in predicted_figures]:
            if name not in predicted_figures:
                raise CheckError(f"{corner} {name}: no prediction to compare")
            if name not in simulated_figures:
                raise CheckError(f"{corner} {name}: no simulated value to compare")
            predicted, value = predicted_figures[name], simulated_figures[name]
            if not (math.isfinite(predicted) and math.isfinite(value)):
                raise CheckError(f"{corner} {name}: predicted {predicted} and simulated {value} must both be finite")
            a, b = linear(name, predicted), linear(name, value)
            if b == 0:
                raise CheckError(f"{corner} {name}: simulated value is zero")
            rows.append((corner, name, predicted, value, a / b, abs(a - b) / abs(b)))
    return rows


def misses(rows, tolerance=TOLERANCE):
    return [row for row in rows if row[5] > tolerance]


def table(rows):
    lines = [f"{'corner':<7} {'figure':<18} {'predicted':>10} {'simulated':>10} {'ratio':>7}"]
    for corner, name, predicted, simulated, ratio, _ in rows:
        lines.append(f"{corner:<7} {name:<18} {predicted:>10.4g} {simulated:>10.4g} {ratio:>7.3f}")
    lines.append("ratio is predicted over simulated, in V/V for the dB figures")
    return "\n".join(lines)


# Command


def command(root, tables_folder):
    root = Path(root)
    print(f"ota predictions from the gm/ID tables against ngspice, schematic at {', '.join(CORNERS)} and {TEMPERATURE} C")
    try:
        predictions, circuit = amplifier.check_predictions(root, tables_folder)
        simulated = simulate(root, circuit)
        rows = compare(predictions, simulated)
    except (amplifier.SizingError, kit.KitError, CheckError) as error:
        print(f"aardvark-sizer: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    found = misses(rows)
    for corner, name, predicted, value, _, off in found:
        print(f"miss: {corner} {name} predicted {predicted:.4g} simulated {value:.4g} ({off * 100:.1f} % off)")
    print(f"{len(found)} of {len(rows)} predictions more than {TOLERANCE * 100:g} % off")
    return 0
