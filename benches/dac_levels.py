"""Static levels of dac7"""

import math
import os
import sys
from pathlib import Path

USAGE = "usage: dac_levels.py [LEVELS_FILE]"
FILE_NAME = "dac_levels.txt"
HELD = 0.9
EDGES = (0.85, 0.95)
END_CODES = (0, 63, 64, 127)
CODES = 128
HALF = 64
NOMINAL_LSB = 16e-6 / 63
# the deck echoes 6 significant digits, so a held voltage is matched to well within that
VOLTAGE_TOLERANCE = 1e-6


class LevelsError(Exception):
    pass


# Reading


def held_voltage(value):
    """The bench's held voltage that value stands for, or None."""
    for voltage in (HELD, *EDGES):
        if abs(value - voltage) <= VOLTAGE_TOLERANCE:
            return voltage
    return None


def read_points(path):
    """Currents of the levels file by held voltage and code, with every point the bench must write."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LevelsError(f"{path}: cannot read ({error.strerror or error})") from None

    points = {HELD: {}, **{voltage: {} for voltage in EDGES}}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        where = f"{path}: line {number}"
        if len(words) != 3:
            raise LevelsError(f"{where}: {len(words)} fields, not VOUT CODE CURRENT")

        # voltage, code and current, each in turn
        try:
            value = float(words[0])
        except ValueError:
            raise LevelsError(f"{where}: VOUT {words[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise LevelsError(f"{where}: VOUT {words[0]} is not finite")
        voltage = held_voltage(value)
        if voltage is None:
            raise LevelsError(f"{where}: VOUT {words[0]} is none of 0.9, 0.85 and 0.95 V")
        try:
            code = int(words[1])
        except ValueError:
            raise LevelsError(f"{where}: CODE {words[1]!r} is not an integer") from None
        if not 0 <= code < CODES:
            raise LevelsError(f"{where}: CODE {code} is outside 0..127")
        if voltage != HELD and code not in END_CODES:
            raise LevelsError(f"{where}: CODE {code} at {voltage} V is not one of codes 0, 63, 64 and 127")
        try:
            current = float(words[2])
        except ValueError:
            raise LevelsError(f"{where}: CURRENT {words[2]!r} is not a number") from None
        if not math.isfinite(current):
            raise LevelsError(f"{where}: CURRENT {words[2]} is not finite")
        if code in points[voltage]:
            raise LevelsError(f"{where}: CODE {code} at {voltage} V appears twice")
        points[voltage][code] = current

    # every code at 0.9 V, and the end codes at the other two
    missing = [code for code in range(CODES) if code not in points[HELD]]
    if missing:
        shown = " ".join(str(code) for code in missing[:8]) + (" ..." if len(missing) > 8 else "")
        raise LevelsError(f"{path}: {len(missing)} codes missing at {HELD} V ({shown})")
    for voltage in EDGES:
        missing = [code for code in END_CODES if code not in points[voltage]]
        if missing:
            raise LevelsError(f"{path}: no point at {voltage} V for code {' '.join(str(code) for code in missing)}")
    return points


# Arithmetic


def signed_levels(currents):
    """The 127 signed levels from -63 to +63, with level 0 the mean of both zeros."""
    if len(currents) != CODES:
        raise LevelsError(f"{len(currents)} currents, not {CODES}")
    sink = [currents[magnitude] for magnitude in range(HALF - 1, 0, -1)]
    source = [currents[HALF + magnitude] for magnitude in range(1, HALF)]
    return sink + [level_zero(currents)] + source


def level_zero(currents):
    return (currents[0] + currents[HALF]) / 2


def average_lsb(levels):
    average = (levels[-1] - levels[0]) / (len(levels) - 1)
    if average == 0:
        raise LevelsError("the average LSB is zero, since level -63 equals level +63")
    return average


def dnl(levels):
    """Each step between neighbouring levels less one average LSB, in average LSB."""
    average = average_lsb(levels)
    return [(upper - lower) / average - 1 for lower, upper in zip(levels, levels[1:])]


def inl(levels):
    """Distance of each level from the line through both ends, in average LSB."""
    average = average_lsb(levels)
    return [(level - levels[0]) / average - index for index, level in enumerate(levels)]


def largest_steps(currents):
    """Largest step up on the source side from code 64 and largest step down on the sink side from code 0, in A."""
    source = max(currents[HALF + magnitude + 1] - currents[HALF + magnitude] for magnitude in range(HALF - 1))
    sink = max(currents[magnitude] - currents[magnitude + 1] for magnitude in range(HALF - 1))
    return source, sink


def relative_change(changed, reference, name):
    if reference == 0:
        raise LevelsError(f"{name} is zero at {HELD} V, so its change has no percentage")
    return 100 * (changed - reference) / reference


def figures(points):
    """Every figure of the bench, by name, from the points of read_points."""
    currents = [points[HELD][code] for code in range(CODES)]
    levels = signed_levels(currents)
    source_step, sink_step = largest_steps(currents)
    zero = level_zero(currents)
    found = {
        "dnl_lsb": max(abs(value) for value in dnl(levels)),
        "inl_lsb": max(abs(value) for value in inl(levels)),
        "full_scale_source_ua": currents[CODES - 1] * 1e6,
        "full_scale_sink_ua": -currents[HALF - 1] * 1e6,
        "largest_step_source_lsb": source_step / NOMINAL_LSB,
        "largest_step_sink_lsb": sink_step / NOMINAL_LSB,
        "largest_step_lsb": max(source_step, sink_step) / NOMINAL_LSB,
        "level_zero_na": zero * 1e9,
        "zero_split_lsb": (currents[HALF] - currents[0]) / NOMINAL_LSB,
    }

    # full scale and level 0 with out moved from 0.9 V
    for voltage in EDGES:
        edge = points[voltage]
        suffix = f"{round(voltage * 100):03d}"
        found[f"source_change_{suffix}_pct"] = relative_change(edge[CODES - 1], currents[CODES - 1], "full scale of code 127")
        found[f"sink_change_{suffix}_pct"] = relative_change(edge[HALF - 1], currents[HALF - 1], "full scale of code 63")
        found[f"level_zero_change_{suffix}_na"] = (level_zero(edge) - zero) * 1e9
    return found


# Main


def levels_path(arguments):
    if len(arguments) > 1:
        raise LevelsError(USAGE)
    if arguments:
        return Path(arguments[0])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise LevelsError(f"SIGNOFF_DIR is not set and no levels file is given ({USAGE})")
    return Path(folder) / FILE_NAME


def main(arguments):
    path = levels_path(arguments)
    points = read_points(path)
    try:
        found = figures(points)
    except LevelsError as error:
        raise LevelsError(f"{path}: {error}") from None
    for name, value in found.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except LevelsError as error:
        print(f"dac_levels: {error}", file=sys.stderr)
        sys.exit(1)
