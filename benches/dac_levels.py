"""Static levels and saturation margin of dac7"""

import math
import os
import sys
from pathlib import Path

USAGE = "usage: dac_levels.py [LEVELS_FILE [SATURATION_FILE]]"
FILE_NAME = "dac_levels.txt"
SATURATION_FILE_NAME = "dac_saturation.txt"
SATURATION_HEADER = "* vout code device id vds vdsat"
HELD = 0.9
EDGES = (0.85, 0.95)
END_CODES = (0, 63, 64, 127)
CODES = 128
HALF = 64
NOMINAL_LSB = 16e-6 / 63
# the deck echoes 6 significant digits, so a held voltage is matched to well within that
VOLTAGE_TOLERANCE = 1e-6
SIGNED_CODES = {0: "-0", 63: "-63", 64: "+0", 127: "+63"}

# the deck's devices in its saturation file, the sizer's CHECKED at unit_series and bias_series of 3
DEVICES = (
    "xreference_2", "xreference_cascode", "xunit_pull_2", "xunit_pull_cascode", "xzero_cancel_2", "xzero_out", "xzero_in",
    "xmirror_input", "xmirror_cascode", "xmirror_output", "xsink_switch", "xsource_switch", "xsource_follower",
    "xsource_follower_sink",
    "xreference_units_2", "xreference_switch", "xmatrix_0_units_2", "xmatrix_14_units_2", "xbinary_one_units_2",
    "xstanding_units_2", "xmatrix_0_sum", "xmatrix_0_dump", "xmatrix_14_sum", "xstanding_sum",
    "xsource_input", "xsource_input_cascode", "xsource_output", "xsource_output_cascode",
)
# a switch that is off, or a device that carries no current, is left out as the sizer does
CONDUCTING_A = 1e-9


class LevelsError(Exception):
    pass


# Reading


def held_voltage(value):
    """The bench's held voltage that value stands for, or None."""
    for voltage in (HELD, *EDGES):
        if abs(value - voltage) <= VOLTAGE_TOLERANCE:
            return voltage
    return None


def value_of(text, name, where):
    try:
        value = float(text)
    except ValueError:
        raise LevelsError(f"{where}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise LevelsError(f"{where}: {name} {text} is not finite")
    return value


def held_of(text, where):
    voltage = held_voltage(value_of(text, "VOUT", where))
    if voltage is None:
        raise LevelsError(f"{where}: VOUT {text} is none of 0.9, 0.85 and 0.95 V")
    return voltage


def code_of(text, where):
    try:
        return int(text)
    except ValueError:
        raise LevelsError(f"{where}: CODE {text!r} is not an integer") from None


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise LevelsError(f"{path}: cannot read ({error.strerror or error})") from None


def read_points(path):
    """Currents of the levels file by held voltage and code, with every point the bench must write."""
    path = Path(path)
    text = read_text(path)

    points = {HELD: {}, **{voltage: {} for voltage in EDGES}}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        where = f"{path}: line {number}"
        if len(words) != 3:
            raise LevelsError(f"{where}: {len(words)} fields, not VOUT CODE CURRENT")

        # voltage, code and current, each in turn
        voltage = held_of(words[0], where)
        code = code_of(words[1], where)
        if not 0 <= code < CODES:
            raise LevelsError(f"{where}: CODE {code} is outside 0..127")
        if voltage != HELD and code not in END_CODES:
            raise LevelsError(f"{where}: CODE {code} at {voltage} V is not one of codes 0, 63, 64 and 127")
        current = value_of(words[2], "CURRENT", where)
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


def read_saturation(path):
    """Current, VDS and vdsat of every device by held voltage and code, with every point the bench must write."""
    path = Path(path)
    text = read_text(path)

    lines = text.splitlines()
    if not lines or lines[0].strip() != SATURATION_HEADER:
        raise LevelsError(f"{path}: line 1 is not the header {SATURATION_HEADER!r}")
    points = {(voltage, code): {} for voltage in (HELD, *EDGES) for code in END_CODES}
    for index, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        where = f"{path}: line {index}"
        if len(words) != 6:
            raise LevelsError(f"{where}: {len(words)} fields, not VOUT CODE DEVICE ID VDS VDSAT")

        # voltage, code and device, then the three values
        voltage = held_of(words[0], where)
        code = code_of(words[1], where)
        if code not in END_CODES:
            raise LevelsError(f"{where}: CODE {code} is not one of codes 0, 63, 64 and 127")
        device = words[2]
        if device not in DEVICES:
            raise LevelsError(f"{where}: DEVICE {device} is not one of the checked devices")
        values = tuple(value_of(text, name, where) for text, name in zip(words[3:], ("ID", "VDS", "VDSAT")))
        if device in points[(voltage, code)]:
            raise LevelsError(f"{where}: {device} at code {code} and {voltage} V appears twice")
        points[(voltage, code)][device] = values

    # every device at every end code and held voltage
    for (voltage, code), devices in points.items():
        missing = [device for device in DEVICES if device not in devices]
        if missing:
            shown = " ".join(missing[:4]) + (" ..." if len(missing) > 4 else "")
            raise LevelsError(f"{path}: {len(missing)} devices missing at code {code} and {voltage} V ({shown})")
    return points


def least_margin(points):
    """The least |VDS| - |vdsat| over the conducting devices, with its voltage, code and device."""
    margins = [(abs(vds) - abs(vdsat), voltage, code, device)
               for (voltage, code), devices in points.items()
               for device, (current, vds, vdsat) in devices.items() if abs(current) >= CONDUCTING_A]
    if not margins:
        raise LevelsError(f"no checked device conducts {CONDUCTING_A:g} A or more")
    return min(margins, key=lambda margin: margin[0])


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


def paths(arguments):
    """The levels file and the saturation file, by default in the same folder."""
    if len(arguments) > 2:
        raise LevelsError(USAGE)
    if arguments:
        levels = Path(arguments[0])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise LevelsError(f"SIGNOFF_DIR is not set and no levels file is given ({USAGE})")
        levels = Path(folder) / FILE_NAME
    saturation = Path(arguments[1]) if len(arguments) == 2 else levels.parent / SATURATION_FILE_NAME
    return levels, saturation


def main(arguments):
    path, saturation_path = paths(arguments)
    points = read_points(path)
    try:
        found = figures(points)
    except LevelsError as error:
        raise LevelsError(f"{path}: {error}") from None
    saturation = read_saturation(saturation_path)
    try:
        margin, voltage, code, device = least_margin(saturation)
    except LevelsError as error:
        raise LevelsError(f"{saturation_path}: {error}") from None

    # every figure, then where the least margin lies, which is no figure
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    print(f"saturation_margin_v = {margin:.6f}")
    print(f"least margin above saturation: {device} at code {code} ({SIGNED_CODES[code]}) with out at {voltage:g} V")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except LevelsError as error:
        print(f"dac_levels: {error}", file=sys.stderr)
        sys.exit(1)
