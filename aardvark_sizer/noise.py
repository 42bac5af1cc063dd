"""Testbench noise sources of a decision."""

import json
import math
import sys
from pathlib import Path

import numpy as np

from . import spice

BOLTZMANN = 1.380649e-23
STEP = 250e-9
COUNT_LIMIT = 1024
CELSIUS = 27.0
TOP_FREQUENCY = 100e6
FIT_TOP = 2e6
SEARCH_DECISIONS = 4
SHARE = 0.5
SIGMAS = 2.0
SEED = 1222
CALIBRATION_STEPS = 2 ** 14
REPORTED_COUNTS = (16, 32, 64, 128, 256, 512, 1024)
WRITTEN_BY = "aardvark-sizer noise (aardvark_sizer/noise.py); do not edit, run the command"


class NoiseError(Exception):
    pass


def kelvin(celsius=CELSIUS):
    return celsius + 273.15


def read_inputs(root):
    """Allowance of the decision and the integrator's capacitor."""
    root = Path(root)
    allowance = lookup(root / "sizes/dac7.json", ("budget", "allowance_na"))
    capacitor = lookup(root / "sizes/ctia.json", ("predictions", "tt", "capacitor_pf"))
    return allowance * 1e-9, capacitor * 1e-12


def lookup(path, keys):
    if not path.is_file():
        raise NoiseError(f"{path}: missing, run the sizing that writes it")
    try:
        value = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise NoiseError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise NoiseError(f"{path}: {'.'.join(keys)} is missing")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise NoiseError(f"{path}: {'.'.join(keys)} must be a positive number, not {value!r}")
    return float(value)


def read_spectrum(path):
    """Frequencies and densities written by ngspice's wrdata, checked line by line."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: the .noise result is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(row) != 2 or not all(math.isfinite(value) for value in row) or row[0] <= 0 or row[1] < 0:
            raise NoiseError(f"{path}:{number}: expected a positive frequency and a density, got {line.strip()!r}")
        rows.append(row)
    if len(rows) < 2:
        raise NoiseError(f"{path}: fewer than two points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise NoiseError(f"{path}: frequencies do not rise")
    return data[:, 0], data[:, 1]


def channel_deck(cells, corner="tt", celsius=CELSIUS, dac=True):
    """Pixel node with the integrator's reset open, an inductor holding its dc, and a unit current in."""
    lines = [
        "* noise_channel: input-referred current noise of the pixel node",
        f".lib {spice.models()} {corner}",
        f".temp {celsius}",
        f".include {Path(cells, 'ota.spice').resolve()}",
        f".include {Path(cells, 'ctia.spice').resolve()}",
    ]
    if dac:
        lines.append(f".include {Path(cells, 'dac7.spice').resolve()}")
    lines += [
        "vdd vdd 0 1.8",
        "vss vss 0 0",
        "vref vref 0 dc 0.9",
        "vrst rst 0 0",
        "vrst_b rst_b 0 1.8",
        "ibias vdd ibias dc 10u",
        "xdut pixel vref out rst rst_b ibias vdd vss ctia",
    ]
    if dac:
        lines += [
            "* DAC at code +0",
            "iref vdd iref dc 10u",
            "xdac code6 code5 code4 code3 code2 code1 code0 pixel iref vdd vss dac7",
            "vcode6 code6 0 1.8",
        ]
        lines += [f"vcode{bit} code{bit} 0 0" for bit in range(6)]
    lines += [
        "vreference vdd reference_top dc 0",
        "xreference reference_top pixel vss sky130_fd_pr__res_xhigh_po w=5.73 l=31.2",
        "xbolometer pixel bolometer_bottom vss sky130_fd_pr__res_xhigh_po w=5.73 l=31.2",
        "vbolometer bolometer_bottom 0 dc 0",
        "lhold out pixel 1e6",
        "iin 0 pixel dc 0 ac 1",
        ".control",
        "op",
        "let r_reference = (v(vdd) - v(pixel)) / i(vreference)",
        "let r_bolometer = v(pixel) / i(vbolometer)",
        "print r_reference r_bolometer",
        "noise v(out) iin dec 20 100 100meg",
        "setplot noise1",
        "let density = inoise_spectrum * inoise_spectrum",
        "wrdata spectrum.txt density",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_channel(cells, folder, dac=True):
    """Pixel density from .noise, and both resistors from the same run's operating point."""
    output = spice.run(channel_deck(cells, dac=dac), folder, "channel")
    found = spice.figures(output)
    for name in ("r_reference", "r_bolometer"):
        if name not in found or found[name] <= 0:
            raise NoiseError(f"{folder}: {name} missing from the operating point")
    frequency, density = read_spectrum(Path(folder) / "spectrum.txt")
    return frequency, density, found["r_reference"], found["r_bolometer"]


def resistor_density(resistances, celsius=CELSIUS):
    """Thermal noise 4kT/R of every resistor, added by hand because the kit's body is noiseless in .noise."""
    return sum(4 * BOLTZMANN * kelvin(celsius) / resistance for resistance in resistances)


def low_edge(count):
    """Slower noise than a pixel's search of four decisions is cancelled with the offset."""
    return 1 / (SEARCH_DECISIONS * count * STEP)


def interpolate(frequency, density, points):
    return np.exp(np.interp(np.log(points), np.log(frequency), np.log(np.maximum(density, 1e-300))))


def spectrum_variance(frequency, density, count):
    """Variance of the mean current over count steps, from low_edge to TOP_FREQUENCY."""
    time = count * STEP
    low = low_edge(count)
    if low >= TOP_FREQUENCY:
        return 0.0
    corner = min(50 / time, TOP_FREQUENCY)
    dense = np.linspace(low, corner, max(int((corner - low) * 40 * time), 2) + 1)
    variance = np.trapezoid(interpolate(frequency, density, dense) * np.sinc(dense * time) ** 2, dense)
    if corner < TOP_FREQUENCY:
        # average the lobes of sinc^2 above 50/T
        sparse = np.geomspace(corner, TOP_FREQUENCY, 400)
        variance += np.trapezoid(interpolate(frequency, density, sparse) / (2 * (math.pi * sparse * time) ** 2), sparse)
    return float(variance)


def decision_sigma(frequency, density, resistors, count):
    """Noise of a decision of count steps as a current in A."""
    return math.sqrt(spectrum_variance(frequency, density, count) + resistors / (2 * count * STEP))


def least_count(sigma, allowance, limit=COUNT_LIMIT):
    """Least count whose noise at SIGMAS stays within its share of the allowance, or None."""
    for count in range(1, limit + 1):
        if SIGMAS * sigma(count) <= SHARE * allowance:
            return count
    return None


def fit(frequency, density, low, high=FIT_TOP):
    """White plus amplitude / f^alpha, least relative error over [low, high]."""
    chosen = (frequency >= low) & (frequency <= high)
    if chosen.sum() < 4:
        raise NoiseError(f"fewer than four .noise points between {low:.3g} and {high:.3g} Hz")
    points, values = frequency[chosen], density[chosen]
    best = None
    for alpha in np.arange(0.01, 2.0, 0.01):
        basis = np.column_stack([np.ones_like(points), points ** -alpha]) / values[:, None]
        coefficients, *_ = np.linalg.lstsq(basis, np.ones_like(points), rcond=None)
        if np.any(coefficients < 0):
            continue
        error = float(np.max(np.abs(basis @ coefficients - 1)))
        if best is None or error < best[3]:
            best = (float(coefficients[0]), float(coefficients[1]), float(alpha), error)
    if best is None:
        raise NoiseError("no white plus 1/f^alpha fit with positive parts")
    return best


def calibration_deck(alpha, amplitude=1.0, seed=SEED, steps=CALIBRATION_STEPS):
    return "\n".join([
        "* trnoise_scale: a lone 1/f^alpha trnoise source",
        f".option seed={seed}",
        f"itrn 0 node trnoise(0 {STEP:g} {alpha:g} {amplitude:g})",
        "rload node 0 1",
        ".control",
        f"tran {STEP:g} {steps * STEP:g}",
        "linearize v(node)",
        "wrdata series.txt v(node)",
        ".endc",
        ".end",
    ]) + "\n"


def read_series(path):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: the transient result is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise NoiseError(f"{path}: not a table of numbers ({error})") from None
    if data.shape[1] != 2 or len(data) < 16 or not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: expected two finite columns")
    return data[:, 0], data[:, 1]


def trnoise_scale(alpha, folder, amplitude=1.0, seed=SEED):
    """Density times f^alpha of trnoise's 1/f part, from one transient's periodogram.

    ngspice draws trnoise afresh in every run whatever the seed option, so the scale moves by about 2 %.
    """
    spice.run(calibration_deck(alpha, amplitude, seed), folder, "scale")
    _, values = read_series(Path(folder) / "series.txt")
    values = values[1:] - np.mean(values[1:])
    frequency = np.fft.rfftfreq(len(values), STEP)
    density = 2 * STEP / len(values) * np.abs(np.fft.rfft(values)) ** 2
    chosen = (frequency >= 16 / (len(values) * STEP)) & (frequency <= 1 / (8 * STEP))
    return float(np.mean(density[chosen] * frequency[chosen] ** alpha))


def white_amplitude(white, step=STEP):
    """Sample rms whose linear interpolation gives a charge variance of white * T / 2."""
    return math.sqrt(white / (2 * step))


def comparator_noise(cells, folder):
    """Sampled noise of the comparator's first stage in auto-zero, or None with the reason."""
    netlist = Path(cells, "comparator.spice")
    if not netlist.is_file():
        return None, f"{netlist} does not exist yet"
    deck = "\n".join([
        "* noise_comparator: first stage in auto-zero",
        f".lib {spice.models()} tt",
        f".temp {CELSIUS}",
        f".include {netlist.resolve()}",
        "vdd vdd 0 1.8",
        "vss vss 0 0",
        "vin in 0 dc 0.9 ac 1",
        "vpixel pixel 0 dc 0.9",
        "vupper upper 0 dc 0.9",
        "vlower lower 0 dc 0.9",
        "vsample sample 0 dc 1.8",
        "vclk clk 0 dc 0",
        "iref vdd iref dc 10u",
        "xdut in pixel upper lower sample clk above below iref vdd vss comparator",
        ".control",
        "noise v(xdut.first_out) vin dec 20 10 10g",
        "setplot noise2",
        "let first_out_rms = onoise_total",
        "print first_out_rms",
        ".endc",
        ".end",
    ]) + "\n"
    found = spice.figures(spice.run(deck, folder, "comparator"))
    if "first_out_rms" not in found:
        raise NoiseError(f"{folder}: first_out_rms missing from the comparator's .noise")
    return found["first_out_rms"] * math.sqrt(2), None


def run(root, folder=None):
    """Every source of the decision, as the dict that sizes/noise.json holds."""
    root = Path(root)
    folder = Path(folder) if folder else root / "build/noise"
    allowance, capacitor = read_inputs(root)
    cells = root / "build/cells"
    for name in ("ota", "ctia", "dac7"):
        if not (cells / f"{name}.spice").is_file():
            raise NoiseError(f"{cells / name}.spice: missing, run make netlists")

    # channel
    frequency, density, r_reference, r_bolometer = run_channel(cells, folder / "channel")
    resistors = resistor_density((r_reference, r_bolometer))

    # count of the decision
    def sigma(count):
        return decision_sigma(frequency, density, resistors, count)

    needed = least_count(sigma, allowance)
    count = needed or COUNT_LIMIT

    # pixel source
    low = low_edge(count)
    white, amplitude, alpha, error = fit(frequency, density + resistors, low)
    scale = trnoise_scale(alpha, folder / "scale")
    pixel = {
        "density_a2_per_hz": {label: float(interpolate(frequency, density, np.array([value]))[0])
                              for label, value in (("1k", 1e3), ("10k", 1e4), ("100k", 1e5), ("1meg", 1e6), ("10meg", 1e7))},
        "r_reference_ohm": round(r_reference, 1),
        "r_bolometer_ohm": round(r_bolometer, 1),
        "resistors_a2_per_hz": resistors,
        "fit": {"low_hz": low, "high_hz": FIT_TOP, "white_a2_per_hz": white, "flicker_a2": amplitude,
                "alpha": round(alpha, 2), "largest_error": round(error, 3)},
        "trnoise_scale": scale,
        "trnoise": {"na": white_amplitude(white), "nt_ns": STEP * 1e9, "nalpha": round(alpha, 2),
                    "namp": float(f"{math.sqrt(amplitude / scale):.3g}")},
    }

    # reset and comparator
    reset = math.sqrt(BOLTZMANN * kelvin() / capacitor)
    comparator, reason = comparator_noise(cells, folder / "comparator")

    # predictions for the bench
    # Give the parts of the fitted source, which the trnoise parameters reproduce, and the total of the spectrum itself.
    predictions = {}
    for reported in REPORTED_COUNTS:
        total = sigma(reported)
        flicker_part = math.sqrt(spectrum_variance(frequency, amplitude * frequency ** -alpha, reported))
        white_part = math.sqrt(white / (2 * reported * STEP))
        predictions[str(reported)] = {"white_na": round(white_part * 1e9, 4), "flicker_na": round(flicker_part * 1e9, 4),
                                      "total_na": round(total * 1e9, 4)}

    floor = sigma(SEARCH_DECISIONS * COUNT_LIMIT)
    return {
        "cell": "channel",
        "written_by": WRITTEN_BY,
        "inputs": {
            "step_ns": STEP * 1e9, "count_limit": COUNT_LIMIT, "celsius": CELSIUS, "corner": "tt",
            "low_edge_rule": f"noise below 1/({SEARCH_DECISIONS} T) is cancelled with the pixel offset by the search",
            "top_hz": TOP_FREQUENCY, "allowance_na": allowance * 1e9, "share": SHARE, "sigmas": SIGMAS,
            "capacitor_pf": capacitor * 1e12, "seed": SEED,
        },
        "decision": {
            "allowance_met": needed is not None, "count_needed": needed, "count": count,
            "sigma_na": round(sigma(count) * 1e9, 4), "limit_na": round(SHARE * allowance / SIGMAS * 1e9, 4),
            "floor_na": round(floor * 1e9, 4), "floor_count": SEARCH_DECISIONS * COUNT_LIMIT,
        },
        "pixel": pixel,
        "reset": {"rms_uv": round(reset * 1e6, 3), "trnoise": {"na": reset, "nt_ns": STEP * 1e9}},
        "comparator": None if comparator is None else {"rms_uv": round(comparator * 1e6, 3)},
        "comparator_reason": reason,
        "predictions": predictions,
    }


def report(result):
    decision, pixel = result["decision"], result["pixel"]
    lines = [f"decision noise sigma_I (nA) at tt, {result['inputs']['celsius']:g} C"]
    lines.append(f"{'N':>6} {'white':>8} {'flicker':>8} {'total':>8}")
    for count, row in result["predictions"].items():
        lines.append(f"{count:>6} {row['white_na']:8.3f} {row['flicker_na']:8.3f} {row['total_na']:8.3f}")
    limit = decision["limit_na"]
    if decision["allowance_met"]:
        lines.append(f"N = {decision['count']}: sigma {decision['sigma_na']:.3f} nA within {limit:.3f} nA")
    else:
        lines.append(f"no count up to {result['inputs']['count_limit']} meets the allowance: sigma {decision['sigma_na']:.3f} nA "
                     f"at N = {decision['count']} against {limit:.3f} nA, short by {decision['sigma_na'] - limit:.3f} nA; "
                     f"floor {decision['floor_na']:.3f} nA at N = {decision['floor_count']}")
    trnoise = pixel["trnoise"]
    lines.append(f"pixel trnoise({trnoise['na']:.4g} {trnoise['nt_ns']:g}n {trnoise['nalpha']:g} {trnoise['namp']:.4g})")
    lines.append(f"reset kT/C {result['reset']['rms_uv']:.2f} uV rms")
    if result["comparator"] is None:
        lines.append(f"comparator not sized: {result['comparator_reason']}")
    else:
        lines.append(f"comparator sampled noise {result['comparator']['rms_uv']:.2f} uV rms")
    return "\n".join(lines)


def write(path, result):
    Path(path).write_text(json.dumps(result, indent=2) + "\n")


def command(root):
    try:
        result = run(root)
    except (NoiseError, spice.SpiceError) as error:
        print(f"aardvark-sizer: {error}", file=sys.stderr)
        return 1
    print(report(result))
    output = Path(root) / "sizes/noise.json"
    write(output, result)
    print(f"wrote {output}")
    return 0
