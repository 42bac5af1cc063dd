"""Hand calculation of the amplifier's gain and noise."""

import math
import re
from pathlib import Path

from . import netlists, spice

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
# The kit's holistic thermal noise model (tnoimod = 1) gives about 1.5 here, not the long-channel 2/3.
GAMMA = 1.5
COMPARED = ("dc_gain_db", "input_noise_uvrms")
NOISE_DEVICES = ("input_plus", "input_minus", "source_left", "source_right", "sink_left", "sink_right")
OP_DEVICES = ("input_minus", "source_right", "cascode_p_right", "cascode_n_right", "sink_right")
OP_KEYS = ("gm", "gds", "gmbs", "id")
BAND_HZ = (1e3, 1e6)


class HandError(Exception):
    pass


def parallel(*resistances):
    return 1 / sum(1 / r for r in resistances)


def dc_gain_db(op):
    """Folded cascode with a cascoded mirror: gm1 times the two cascoded output resistances in parallel."""
    pair = op["input_minus"]
    source = op["source_right"]
    cascode_p = op["cascode_p_right"]
    cascode_n = op["cascode_n_right"]
    sink = op["sink_right"]
    fold = parallel(1 / source["gds"], 1 / pair["gds"])
    upper = (cascode_p["gm"] + cascode_p["gmbs"]) / cascode_p["gds"] * fold
    lower = (cascode_n["gm"] + cascode_n["gmbs"]) / cascode_n["gds"] / sink["gds"]
    gain = pair["gm"] * parallel(upper, lower)
    return 20 * math.log10(gain)


def white_density(op, temperature_c):
    """Input-referred thermal noise density in V^2/Hz: the pair, the folding sources and the mirror sinks."""
    temperature = temperature_c + KELVIN
    gm_pair = op["input_minus"]["gm"]
    load = 1 + op["source_right"]["gm"] / gm_pair + op["sink_right"]["gm"] / gm_pair
    return 2 * 4 * BOLTZMANN * temperature * GAMMA / gm_pair * load


def flicker_power(at_start, at_stop, band=BAND_HZ):
    """Integral of a power law through the flicker densities at the band's ends, in V^2."""
    start, stop = band
    if at_start <= 0 or at_stop <= 0:
        raise HandError("flicker densities must be positive")
    slope = math.log(at_start / at_stop) / math.log(stop / start)
    if abs(slope - 1) < 1e-9:
        return at_start * start * math.log(stop / start)
    return at_start * start / (1 - slope) * ((stop / start) ** (1 - slope) - 1)


def input_noise_uvrms(white, flicker, band=BAND_HZ):
    """Integrate the white floor and each device's flicker term over the band, in uV rms."""
    start, stop = band
    power = white * (stop - start) + sum(flicker_power(low, high, band) for low, high in flicker.values())
    return math.sqrt(power) * 1e6


def deck(netlist, library, device_models, temperature_c, vdd=1.8):
    lines = [
        "* ota hand-calculation operating point",
        f".lib {library} tt",
        f".include {netlist}",
        f".temp {temperature_c}",
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vref inp 0 dc 0.9 ac 1",
        "ibias vdd ibias dc 10u",
        "xdut inp inn out ibias vdd vss ota",
        "lhold out inn 1e9",
        "chold inn 0 1",
        "cload out 0 1p",
        ".control",
        "op",
    ]

    # print small-signal parameters
    for name in OP_DEVICES:
        device = f"@m.xdut.x{name}.msky130_fd_pr__{device_models[name]}"
        for key in OP_KEYS:
            lines.append(f"echo op {name} {key} $&{device}[{key}]")

    # print gain and flicker densities at the band's start
    lines += [
        "ac dec 10 10 100",
        "let gain_10 = vdb(out)[0]",
        "echo sim dc_gain_db $&gain_10",
        f"noise v(out) vref dec 50 {BAND_HZ[0]:g} {BAND_HZ[1]:g} 1",
        "setplot noise1",
        "let last = length(inoise_spectrum) - 1",
        "let refer_start = (inoise_spectrum[0] / onoise_spectrum[0])^2",
        "let refer_stop = (inoise_spectrum[last] / onoise_spectrum[last])^2",
        "let white_end = inoise_spectrum[last]^2",
        "echo sim white_density $&white_end",
    ]
    for name in NOISE_DEVICES:
        vector = f"onoise.m.xdut.x{name}.msky130_fd_pr__{device_models[name]}.1overf"
        lines += [
            f"let start_{name} = {vector}[0]^2 * refer_start",
            f"let stop_{name} = {vector}[last]^2 * refer_stop",
            f"echo flicker {name} $&start_{name} $&stop_{name}",
        ]
    lines += [
        "setplot noise2",
        "let total_uv = inoise_total * 1e6",
        "echo sim input_noise_uvrms $&total_uv",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


LINE = re.compile(r"^(op|sim|flicker) (\S+) (\S+)(?: (\S+))?$")


def parse(text):
    op = {name: {} for name in OP_DEVICES}
    simulated = {}
    flicker = {}
    for raw in text.splitlines():
        match = LINE.match(raw.strip())
        if not match:
            continue
        kind, name, first, second = match.groups()
        values = [first] if second is None else [first, second]
        if kind == "op":
            key, values = values[0], values[1:]
        numbers = []
        for value in values:
            try:
                number = float(value)
            except ValueError:
                raise HandError(f"unparsed value in line: {raw.strip()}") from None
            if not math.isfinite(number):
                raise HandError(f"value is not finite in line: {raw.strip()}")
            numbers.append(number)
        if kind == "op":
            if name not in op or len(numbers) != 1:
                raise HandError(f"unexpected line: {raw.strip()}")
            op[name][key] = abs(numbers[0])
        elif kind == "sim":
            if len(numbers) != 1:
                raise HandError(f"unexpected line: {raw.strip()}")
            simulated[name] = numbers[0]
        else:
            if len(numbers) != 2:
                raise HandError(f"unexpected line: {raw.strip()}")
            flicker[name] = tuple(numbers)

    # every value must be there
    missing = [f"{name}.{key}" for name in OP_DEVICES for key in OP_KEYS if key not in op[name]]
    missing += [name for name in ("dc_gain_db", "white_density", "input_noise_uvrms") if name not in simulated]
    missing += [f"flicker {name}" for name in NOISE_DEVICES if name not in flicker]
    if missing:
        raise HandError(f"ngspice printed no value for {', '.join(missing)}")
    return op, simulated, flicker


def hand_figures(op, flicker, temperature_c=27):
    white = white_density(op, temperature_c)
    return {
        "dc_gain_db": dc_gain_db(op),
        "white_density": white,
        "input_noise_uvrms": input_noise_uvrms(white, flicker),
    }


def ratio_misses(hand, simulated, tolerance=0.3):
    """Figures whose hand value lies outside 1 +- tolerance of the simulated one (gain compared in V/V)."""
    misses = []
    for name in COMPARED:
        if name not in hand or name not in simulated:
            raise HandError(f"{name}: no value to compare")
        a, b = hand[name], simulated[name]
        if name.endswith("_db"):
            a, b = 10 ** (a / 20), 10 ** (b / 20)
        if b <= 0 or a <= 0:
            raise HandError(f"{name}: hand {a:g} and simulated {b:g} must both be positive")
        ratio = a / b
        if not (1 - tolerance <= ratio <= 1 + tolerance):
            misses.append((name, hand[name], simulated[name], ratio))
    return misses


def run(root, temperature_c=27):
    root = Path(root)
    netlist = root / "build/cells/ota.spice"
    if not netlist.is_file():
        raise HandError(f"{netlist}: missing, run aardvark-sizer netlists first")
    try:
        sizes = netlists.load_sizes(root / "sizes/ota.json")
    except netlists.SizesError as error:
        raise HandError(str(error)) from None
    device_models = {name: sizes["groups"][device["group"]]["model"] for name, device in sizes["devices"].items()}
    missing = [name for name in OP_DEVICES + NOISE_DEVICES if name not in device_models]
    if missing:
        raise HandError(f"sizes/ota.json has no device {', '.join(missing)}")
    try:
        text = deck(netlist.resolve(), spice.models(), device_models, temperature_c)
        output = spice.run(text, root / "build/hand/ota", "hand")
    except spice.SpiceError as error:
        raise HandError(str(error)) from None
    op, simulated, flicker = parse(output)
    return op, simulated, flicker, hand_figures(op, flicker, temperature_c)
