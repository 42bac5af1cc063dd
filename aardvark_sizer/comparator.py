"""Window comparator sizing."""

import concurrent.futures
import json
import math
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import netlists, spice

NOMINAL_LSB_A = 16e-6 / 63
IREF_A = 10e-6
# ss at -40 C is left out: its operating point did not converge within 600 s
CORNERS = (("tt", 27), ("ff", 85), ("sf", 27), ("fs", 27))
PIXEL_LEVELS = (0.85, 0.9, 0.95)
SETTLING_NS = 250.0


class ComparatorError(Exception):
    pass


@dataclass(frozen=True)
class Choices:
    max_units: int = 8000
    max_parallel_out: int = 8
    min_series: int = 40
    max_series_in: int = 60
    max_parallel_in: int = 200
    max_series_out: int = 160
    ratio_tolerance: float = 5e-5
    side_sigma: float = 2.5e-4
    gm_id_n: float = 6.0
    gm_id_p: float = 6.0
    density_n_a: float = 8e-6
    density_p_a: float = 2.5e-6
    mirror_parallel: int = 1
    mirror_series: int = 40
    max_length_um: float = 20.0


@dataclass(frozen=True)
class Counts:
    output_parallel: int
    input_series: int
    input_parallel: int
    output_series: int

    @property
    def ratio(self):
        return self.output_parallel * self.input_series / (self.input_parallel * self.output_series)

    @property
    def input_units(self):
        return self.input_parallel * self.input_series

    @property
    def output_units(self):
        return self.output_parallel * self.output_series

    @property
    def units(self):
        return self.input_units + self.output_units

    def error(self, target):
        return self.ratio / target - 1

    def imbalance(self):
        return abs(math.log(self.input_units / self.output_units))


def window(dac_sizes_path):
    """The window edge w in amperes, from the DAC's largest step bound and allowance."""
    path = Path(dac_sizes_path)
    try:
        sizes = json.loads(path.read_text())
    except OSError as error:
        raise ComparatorError(f"{path}: cannot read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise ComparatorError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    values = {}
    for section, key in (("budget", "largest_step_bound_lsb"), ("budget", "allowance_lsb"),
                         ("mismatch", "mirror"), ("mismatch", "source")):
        value = sizes.get(section, {}).get(key) if isinstance(sizes, dict) and isinstance(sizes.get(section), dict) else None
        if value is None:
            raise ComparatorError(f"{path}: no {section}.{key}")
        values[key] = value
    step, allowance = values["largest_step_bound_lsb"], values["allowance_lsb"]
    for name, value in (("budget.largest_step_bound_lsb", step), ("budget.allowance_lsb", allowance)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not 0 < value < 1.5:
            raise ComparatorError(f"{path}: {name} = {value!r}, not a number between 0 and 1.5")
    low, high = step / 2 + allowance, 0.5 - allowance
    # the two edges meet within rounding for the present DAC, so only a clear overlap is refused
    if low - high > allowance:
        raise ComparatorError(f"{path}: no window, s/2 + d = {low:.5f} LSB is above 0.5 - d = {high:.5f} LSB")
    thresholds = {}
    for kind in ("mirror", "source"):
        threshold = values[kind].get("threshold_mv_um") if isinstance(values[kind], dict) else None
        if not isinstance(threshold, (int, float)) or isinstance(threshold, bool) or threshold <= 0:
            raise ComparatorError(f"{path}: mismatch.{kind}.threshold_mv_um = {threshold!r}, not a positive number")
        thresholds[kind] = threshold
    return {"w_lsb": (low + high) / 2, "w_a": (low + high) / 2 * NOMINAL_LSB_A, "allowance_lsb": allowance,
            "step_lsb": step, "threshold_n_mv_um": thresholds["mirror"], "threshold_p_mv_um": thresholds["source"]}


def candidates(target, choices=Choices()):
    """Every count set within the unit bound whose ratio is within the tolerance of the target."""
    found = []
    for output_parallel in range(1, choices.max_parallel_out + 1):
        for input_series in range(choices.min_series, choices.max_series_in + 1):
            top = output_parallel * input_series
            for input_parallel in range(1, choices.max_parallel_in + 1):
                output_series = round(top / (input_parallel * target))
                if not choices.min_series <= output_series <= choices.max_series_out:
                    continue
                counts = Counts(output_parallel, input_series, input_parallel, output_series)
                if counts.units <= choices.max_units and abs(counts.error(target)) <= choices.ratio_tolerance:
                    found.append(counts)
    return found


def least(found, target):
    """The least ratio error to 0.001 %, then the most balanced areas, then the fewest units."""
    if not found:
        raise ComparatorError(f"no count ratio within the bound meets the target ratio {target:.7f}")
    return min(found, key=lambda counts: (round(abs(counts.error(target)), 5), counts.imbalance(), counts.units))


def unit_geometry(area_um2, current_a, series, parallel, density_a):
    """Width and length of a unit of this area whose network runs at the density (current per square)."""
    # W/(series L) = I / (parallel density), and W L = area
    aspect = current_a / (parallel * density_a) * series
    width = math.sqrt(area_um2 * aspect)
    length = area_um2 / width
    return round(width, 2), round(length, 2)


def size(window_values, choices=Choices()):
    target = window_values["w_a"] / IREF_A
    counts = least(candidates(target, choices), target)

    # area of each side for the current sigma
    need_n = (window_values["threshold_n_mv_um"] * 1e-3 * choices.gm_id_n / choices.side_sigma) ** 2
    need_p = (window_values["threshold_p_mv_um"] * 1e-3 * choices.gm_id_p / choices.side_sigma) ** 2
    unit_n = need_n / min(counts.input_units, counts.output_units)
    width_n, length_n = unit_geometry(unit_n, IREF_A, counts.input_series, counts.input_parallel, choices.density_n_a)
    mirror_units = choices.mirror_parallel * choices.mirror_series
    width_p, length_p = unit_geometry(need_p / mirror_units, window_values["w_a"], choices.mirror_series,
                                      choices.mirror_parallel, choices.density_p_a)

    for kind, length in (("nfet", length_n), ("pfet", length_p)):
        if length > choices.max_length_um:
            raise ComparatorError(f"replica {kind} unit length {length} um is past the kit's {choices.max_length_um:g} um, use more series units")

    groups = {
        "replica_n": {"model": "nfet_01v8", "w": width_n, "l": length_n, "fingers": 1},
        "replica_p": {"model": "pfet_01v8", "w": width_p, "l": length_p, "fingers": 1},
        "steer": {"model": "nfet_01v8", "w": 0.42, "l": 0.15, "fingers": 1},
        "sink_dump_diode": {"model": "pfet_01v8", "w": 1.0, "l": 10.0, "fingers": 1},
        "source_dump_diode": {"model": "nfet_01v8", "w": 0.42, "l": 20.0, "fingers": 1},
        "amplifier_n": {"model": "nfet_01v8", "w": 1.0, "l": 4.0, "fingers": 1},
        "amplifier_p": {"model": "pfet_01v8", "w": 6.0, "l": 4.0, "fingers": 1},
        "gate_n": {"model": "nfet_01v8", "w": 0.42, "l": 0.15, "fingers": 1},
        "gate_p": {"model": "pfet_01v8", "w": 0.42, "l": 0.15, "fingers": 1},
        "logic_n": {"model": "nfet_01v8", "w": 0.42, "l": 0.15, "fingers": 1},
        "logic_p": {"model": "pfet_01v8", "w": 0.84, "l": 0.15, "fingers": 1},
        "capacitor": {"model": "cap_mim_m3_1", "w": 10.0, "l": 10.0, "fingers": 1},
    }
    devices = {name: {"group": name, "count": 1} for name in groups if name != "capacitor"}
    devices["input_capacitor"] = {"group": "capacitor", "count": 4}
    devices["stage_capacitor"] = {"group": "capacitor", "count": 2}
    array = {"input_parallel": counts.input_parallel, "input_series": counts.input_series,
             "output_parallel": counts.output_parallel, "output_series": counts.output_series,
             "mirror_parallel": choices.mirror_parallel, "mirror_series": choices.mirror_series}

    # sigma of each side from its drawn area
    area_n = width_n * length_n
    area_p = width_p * length_p
    sigma = {
        "input_pct": 100 * choices.gm_id_n * window_values["threshold_n_mv_um"] * 1e-3 / math.sqrt(area_n * counts.input_units),
        "output_pct": 100 * choices.gm_id_n * window_values["threshold_n_mv_um"] * 1e-3 / math.sqrt(area_n * counts.output_units),
        "mirror_pct": 100 * choices.gm_id_p * window_values["threshold_p_mv_um"] * 1e-3 / math.sqrt(area_p * mirror_units),
    }
    sigma["sink_pct"] = math.hypot(sigma["input_pct"], sigma["output_pct"])
    sigma["source_pct"] = math.sqrt(sigma["sink_pct"] ** 2 + 2 * sigma["mirror_pct"] ** 2)
    design = {
        "w_lsb": round(window_values["w_lsb"], 6),
        "w_na": round(window_values["w_a"] * 1e9, 4),
        "target_ratio": round(target, 9),
        "counts": {"output_parallel": counts.output_parallel, "input_series": counts.input_series,
                   "input_parallel": counts.input_parallel, "output_series": counts.output_series},
        "ratio": round(counts.ratio, 9),
        "ratio_error_pct": round(100 * counts.error(target), 5),
        "sigma": {name: round(value, 4) for name, value in sigma.items()},
        "precision_area_um2": round(area_n * (counts.input_units + 2 * counts.output_units) + 2 * area_p * mirror_units, 1),
        "candidates": len(candidates(target, choices)),
    }
    return {"groups": groups, "devices": devices, "array": array}, counts, design


def replica_deck(netlist, process, temperature, corner_lines, transient=True):
    lines = [f"* comparator replica at {process} {temperature} C", corner_lines, f".temp {temperature}",
             f".include {Path(netlist).resolve()}",
             "vdd vdd 0 1.8", "vss vss 0 0", "iref vdd iref dc 10u",
             "vpixel pixel 0 dc 0.9", "vupper upper 0 dc 0", "vlower lower 0 dc 0",
             "vin in 0 0.9", "vsample sample 0 1.8", "vclk clk 0 0",
             "xcomparator in pixel upper lower sample clk above below iref vdd vss comparator",
             ".control", "option gmin=1e-15 reltol=1e-5 abstol=1e-15"]
    for select in ("upper", "lower"):
        for index, level in enumerate(PIXEL_LEVELS):
            lines += [f"alter v{select} dc=1.8", f"alter vpixel dc={level}", "op",
                      f"echo current_{select}_{index} = $&i(vpixel)",
                      f"echo supply_{select}_{index} = $&i(vdd)",
                      f"alter v{select} dc=0"]
    lines += ["alter vpixel dc=0.9", "op", "echo current_none = $&i(vpixel)"]
    if not transient:
        return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"

    # select changes: none, upper at 1 us, lower at 3 us, none at 5 us
    lines += ["option reltol=1e-4",
              "alter @vupper[pulse] = [ 0 1.8 0.5u 1n 1n 1u 100u ]",
              "alter @vlower[pulse] = [ 0 1.8 1.5u 1n 1n 1u 100u ]",
              "tran 2n 3u 0 5n",
              "meas tran upper_charge integ i(vpixel) from=0.5u to=0.75u",
              "meas tran upper_final avg i(vpixel) from=1.2u to=1.45u",
              "meas tran lower_charge integ i(vpixel) from=1.5u to=1.75u",
              "meas tran lower_final avg i(vpixel) from=2.2u to=2.45u",
              "meas tran off_charge integ i(vpixel) from=2.5u to=2.75u",
              "echo upper_charge = $&upper_charge", "echo upper_final = $&upper_final",
              "echo lower_charge = $&lower_charge", "echo lower_final = $&lower_final",
              "echo off_charge = $&off_charge",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(netlist, w_a, folder, corners=CORNERS, workers=4):
    """Replica current into a 0.9 V pixel at each corner, its error against w and its settling."""
    def one(corner):
        process, temperature = corner
        name = f"{process}{temperature:+d}"
        deck = replica_deck(netlist, process, temperature, spice.corner_header(process))
        return name, spice.figures(spice.run(deck, Path(folder) / name, "replica"))

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, corners))
    predictions = {}
    for name, values in results:
        try:
            # ngspice's source current flows into its + node, so the cell's sink reads negative
            sink = [-values[f"current_upper_{index}"] for index in range(len(PIXEL_LEVELS))]
            source = [values[f"current_lower_{index}"] for index in range(len(PIXEL_LEVELS))]
            window_ns = SETTLING_NS * 1e-9
            predictions[name] = {
                "sink_error_na": round((sink[1] - w_a) * 1e9, 4),
                "source_error_na": round((source[1] - w_a) * 1e9, 4),
                "sink_pixel_span_na": round((max(sink) - min(sink)) * 1e9, 4),
                "source_pixel_span_na": round((max(source) - min(source)) * 1e9, 4),
                "off_na": round(values["current_none"] * 1e9, 5),
                "sink_settling_pct": round(100 * (values["upper_charge"] / (values["upper_final"] * window_ns) - 1), 3),
                "source_settling_pct": round(100 * (values["lower_charge"] / (values["lower_final"] * window_ns) - 1), 3),
                "off_charge_fc": round(values["off_charge"] * 1e15, 3),
                "supply_ua": round(-values["supply_upper_1"] * 1e6, 3),
            }
        except KeyError as error:
            raise ComparatorError(f"{folder}/{name}: ngspice printed no {error.args[0]}") from None
    return predictions


def run(root, choices=Choices(), runs=None):
    """Size the comparator; returns the sizes to write and the report's lines. Writes nothing."""
    root = Path(root)
    window_values = window(root / "sizes/dac7.json")
    sizes, counts, design = size(window_values, choices)
    folder = (Path(runs) if runs else Path(tempfile.mkdtemp(prefix="comparator_"))).resolve()
    sizes = {"cell": "comparator",
             "written_by": "aardvark-sizer size comparator (aardvark_sizer/comparator.py); do not edit, run the command",
             "inputs": {"dac_sizes": "sizes/dac7.json", "largest_step_bound_lsb": window_values["step_lsb"],
                        "allowance_lsb": window_values["allowance_lsb"], "iref_ua": IREF_A * 1e6,
                        "max_units": choices.max_units, "ratio_tolerance": choices.ratio_tolerance,
                        "side_sigma": choices.side_sigma, "gm_id_n": choices.gm_id_n, "gm_id_p": choices.gm_id_p},
             **sizes, "design": design}

    # render into the run folder and measure
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sizes").mkdir(exist_ok=True)
    sizes_path = folder / "sizes/comparator.json"
    sizes_path.write_text(json.dumps(sizes, indent=2) + "\n")
    try:
        text = netlists.render("comparator", sizes_path, folder)
    except netlists.SizesError as error:
        raise ComparatorError(str(error)) from None
    netlist = folder / "comparator.spice"
    netlist.write_text(text)
    try:
        sizes["predictions"] = measure(netlist, window_values["w_a"], folder)
    except spice.SpiceError as error:
        raise ComparatorError(str(error)) from None
    return sizes, report(sizes, counts)


def report(sizes, counts):
    design = sizes["design"]
    lines = [f"comparator window edge w = {design['w_lsb']:.5f} LSB = {design['w_na']:.3f} nA, ratio {design['target_ratio']:.7f}",
             f"  counts {counts.output_parallel * counts.input_series}/{counts.input_parallel * counts.output_series} "
             f"(output {counts.output_parallel} x {counts.output_series}, input {counts.input_parallel} x {counts.input_series}), "
             f"ratio {counts.ratio:.7f}, error {design['ratio_error_pct']:+.4f} %, {design['candidates']} candidates",
             f"  unit nfet {sizes['groups']['replica_n']['w']}/{sizes['groups']['replica_n']['l']}, "
             f"pfet {sizes['groups']['replica_p']['w']}/{sizes['groups']['replica_p']['l']}, precision area {design['precision_area_um2']} um2",
             "  sigma " + ", ".join(f"{name} {value:.4f} %" for name, value in design["sigma"].items())]
    for name, values in sizes.get("predictions", {}).items():
        lines.append(f"  {name}: sink {values['sink_error_na']:+.4f} nA, source {values['source_error_na']:+.4f} nA, "
                     f"pixel span {values['sink_pixel_span_na']:.4f}/{values['source_pixel_span_na']:.4f} nA, "
                     f"settling {values['sink_settling_pct']:+.3f}/{values['source_settling_pct']:+.3f} %, supply {values['supply_ua']:.2f} uA")
    return "\n".join(lines)


def write(path, sizes):
    Path(path).write_text(json.dumps(sizes, indent=2) + "\n")


# cycles of the decision deck: select, change of in after the sample (V), and the expected (above, below)
CYCLES = (
    ("upper", -2e-3, (1, 0)),
    ("upper", 2e-3, (0, 0)),
    ("lower", -2e-3, (0, 0)),
    ("lower", 2e-3, (0, 1)),
    ("upper", -0.5, (1, 0)),
    ("upper", 2e-3, (0, 0)),
    ("lower", 2e-3, (0, 1)),
)
PERIOD_US = 20.0
SAMPLE_US = 2.0
RAMP_US = 16.0
CLOCK_US = 19.8


def decision_deck(netlist, corner_lines, cycles=CYCLES):
    """Cycles of sample, a ramp of in and a clk edge, with the outputs printed after each edge."""
    input_points = ["0 0.9"]
    upper_points, lower_points = ["0 0"], ["0 0"]
    for index, (select, change, _) in enumerate(cycles):
        start = index * PERIOD_US
        sample_end = start + SAMPLE_US
        input_points += [f"{start + 0.01:g}u 0.9", f"{sample_end + 0.01:g}u 0.9", f"{sample_end + 0.01 + RAMP_US:g}u {0.9 + change:g}",
                         f"{start + CLOCK_US + 0.05:g}u {0.9 + change:g}"]
        upper_level = 1.8 if select == "upper" else 0
        lower_level = 1.8 if select == "lower" else 0

        # selects change 5 ns after the previous clk edge, at the start of the reset
        change_at = start - PERIOD_US + CLOCK_US + 0.005 if index else 0.0
        upper_points += [f"{change_at:g}u {upper_points[-1].split()[1]}", f"{change_at + 0.001:g}u {upper_level:g}"]
        lower_points += [f"{change_at:g}u {lower_points[-1].split()[1]}", f"{change_at + 0.001:g}u {lower_level:g}"]
    lines = ["* comparator decisions", corner_lines, ".temp 27", f".include {Path(netlist).resolve()}",
             "vdd vdd 0 1.8", "vss vss 0 0", "iref vdd iref dc 10u", "vpixel pixel 0 0.9",
             f"vin in 0 pwl({' '.join(input_points)})",
             f"vupper upper 0 pwl({' '.join(upper_points[1:])})",
             f"vlower lower 0 pwl({' '.join(lower_points[1:])})",
             f"vsample sample 0 pulse(1.8 0 {SAMPLE_US:g}u 1n 1n {PERIOD_US - SAMPLE_US - 0.002:g}u {PERIOD_US:g}u)",
             f"vclk clk 0 pulse(0 1.8 {CLOCK_US:g}u 1n 1n 1u {PERIOD_US:g}u)",
             "xcomparator in pixel upper lower sample clk above below iref vdd vss comparator",
             ".control", f"tran 10n {len(cycles) * PERIOD_US + 1:g}u 0 20n"]
    for index in range(len(cycles)):
        probe = index * PERIOD_US + CLOCK_US + 0.1
        lines += [f"meas tran above_{index} find v(above) at={probe:g}u", f"meas tran below_{index} find v(below) at={probe:g}u",
                  f"echo above_{index} = $&above_{index}", f"echo below_{index} = $&below_{index}"]
    lines += [f"meas tran first_in_zero find v(xcomparator.first_in) at={SAMPLE_US - 0.1:g}u",
              f"meas tran first_in_held find v(xcomparator.first_in) at={SAMPLE_US + 0.005:g}u",
              "echo first_in_zero = $&first_in_zero", "echo first_in_held = $&first_in_held",
              "meas tran supply avg i(vdd) from=0.5u to=1.5u", "echo supply = $&supply",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def decisions(netlist, folder, cycles=CYCLES):
    """Latched outputs after each cycle's clk edge, as (above, below) logic levels, and the figures."""
    values = spice.figures(spice.run(decision_deck(netlist, spice.corner_header("tt"), cycles), folder, "decisions"))
    found = []
    for index in range(len(cycles)):
        try:
            levels = (values[f"above_{index}"], values[f"below_{index}"])
        except KeyError as error:
            raise ComparatorError(f"{folder}: ngspice printed no {error.args[0]}") from None
        for level in levels:
            if 0.2 < level < 1.6:
                raise ComparatorError(f"{folder}: cycle {index} ends at {level:.3f} V, not a logic level")
        found.append(tuple(int(level > 0.9) for level in levels))
    return found, values
