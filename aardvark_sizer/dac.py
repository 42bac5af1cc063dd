"""DAC sizing from the residual budget and the kit's mismatch."""

import json
import math
import re
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

import numpy as np

from . import netlists, spice
from .specification import Specification, SpecificationError

NOMINAL_LSB_A = 16e-6 / 63
TOP_CODE = 63
RATIO = 10
MATRIX_CELLS = 15
SEED = 1222
# units switched by each magnitude step, lower two bits 0 to 3 and the carry into the matrix
SWITCHED = (1, 3, 1, 7)
DRAWS = 20000
# the template's bias copies that take switching charge run at this many times their quiet branch
RAIL_COPIES = 8
LINE = re.compile(r"^(\S+)\s*=\s*(\S+)$")


class DacError(Exception):
    pass


@dataclass(frozen=True)
class Geometry:
    model: str
    w: float
    l: float


@dataclass(frozen=True)
class Choices:
    """The designer's choices; counts, areas and the allowance follow from these and ngspice."""

    iref_a: float = 10e-6
    # mean LSB over the nominal one, 2 to 3 % below it (design review, DR-6)
    mean_step: tuple = (0.97, 0.98)
    reference_units_max: int = 4
    standing_units: tuple = (6, 40)
    bias_units_max: int = 60
    cancel_units_max: int = 40
    # unit: a stack of pfets, each part 20 um long, the stack at W/L = 1
    unit_length: float = 20.0
    unit_ratio: float = 1.0
    unit_series: tuple = (1, 2, 3)
    # iref mirror units: a stack of nfets
    bias_series: int = 3
    # output mirror units at W/L = 2, for vdsat under the cascode at full scale and ff_hot; source mirror units of four pfets a side
    mirror_ratio: float = 2.0
    mirror_lengths: tuple = (8.0, 10.0, 12.0, 14.0, 17.0, 20.0)
    source_lengths: tuple = (8.0, 12.0, 16.0, 20.0)
    source_ratio: float = 1.4
    source_units: int = 4
    # the follower that drives the source mirror's gates, its bias branch, and the damping of its loop:
    # the input node's capacitance is the gates' times the mirror's gm over the follower's, times this
    follower_a: float = 40e-6
    follower_diode_a: float = 10e-6
    damping: float = 2.0
    area_max_um2: float = 400000.0
    cascode_feed_a: float = 4e-6
    switch_low_units: int = 5
    # single-pole time constant of either mirror at code 0, tt, for 0.005 LSB of charge after 250 ns
    settling_tau_s: float = 45e-9
    # statistics of the residual budget (design review, DR-22)
    step_sigmas: float = 3.5
    gain_sigmas: float = 3.0
    allowance_min_lsb: float = 0.0005
    # full-scale drift over the corners, checked against the tool's own corner runs
    corner_gain: float = 0.001
    out_range: tuple = (0.85, 0.95)
    saturation_margin_v: float = 0.03
    operating_point_tries: int = 6
    mismatch_samples: int = 200
    fixed: dict = field(default_factory=lambda: {
        "switch": Geometry("pfet_01v8", 4.0, 0.5),
        "bias_unit": Geometry("nfet_01v8", 4.0, 20.0),
        "bias_cascode": Geometry("nfet_01v8", 2.0, 1.0),
        "switch_low_diode": Geometry("pfet_01v8", 2.0, 20.0),
        "cascode_n_diode": Geometry("nfet_01v8", 2.5, 20.0),
        "cascode_p_diode": Geometry("pfet_01v8", 2.5, 20.0),
        "mirror_cascode": Geometry("nfet_01v8", 40.0, 1.0),
        "source_cascode": Geometry("pfet_01v8", 24.0, 1.0),
        "follower_diode": Geometry("nfet_01v8", 10.0, 4.0),
        "follower": Geometry("nfet_01v8", 800.0, 0.5),
        "cascode_reference_diode": Geometry("nfet_01v8", 2.0, 10.0),
        "logic_n": Geometry("nfet_01v8", 1.0, 0.15),
        "logic_p": Geometry("pfet_01v8", 2.0, 0.15),
    })


@dataclass(frozen=True)
class Counts:
    """Count ratios of the iref mirror: iref on `reference` units, `pull` copies into `unit_reference` pfet units."""

    reference: int
    pull: int
    unit_reference: int
    cancel: int
    standing: int

    def unit_a(self, iref):
        return iref * self.pull / (self.reference * self.unit_reference)

    def mean_step(self, iref):
        return self.unit_a(iref) / RATIO / NOMINAL_LSB_A


# Counts


def count_choices(choices=Choices()):
    """Exact count ratios: the mean LSB in its range and the zero cancel equal to the standing current."""
    low, high = choices.mean_step
    best = {}
    for reference_units in range(1, choices.reference_units_max + 1):
        for reference in range(1, choices.bias_units_max + 1):
            for pull in range(1, choices.bias_units_max + 1):
                counts = Counts(reference, pull, reference_units, 0, 0)
                if not low <= counts.mean_step(choices.iref_a) <= high:
                    continue

                # cancel x iref / reference = standing units x unit / 10
                for standing in range(choices.standing_units[0], choices.standing_units[1] + 1):
                    numerator = standing * pull
                    if numerator % (RATIO * reference_units):
                        continue
                    cancel = numerator // (RATIO * reference_units)
                    if not 1 <= cancel <= choices.cancel_units_max:
                        continue
                    found = Counts(reference, pull, reference_units, cancel, standing)
                    key = (reference_units, standing, round(found.mean_step(choices.iref_a), 3))
                    size = reference + pull + cancel
                    if key not in best or size < best[key][0]:
                        best[key] = (size, found)
    return [found for _, found in sorted(best.values(), key=lambda item: (item[1].unit_reference, item[1].standing, item[0]))]


# Characterisation runs


def _stack_lines(prefix, bottom, gate, top, geometry, series, body):
    lines = []
    for part in range(series):
        drain = bottom if part == series - 1 else f"{prefix}_{part + 1}"
        source = top if part == 0 else f"{prefix}_{part}"
        lines.append(f"x{prefix}_{part} {drain} {gate} {source} {body} sky130_fd_pr__{geometry.model} w={geometry.w:g} l={geometry.l:g}")
    return lines


def unit_part(choices, series):
    """One part of a unit stack: the stack keeps W/L at the unit ratio."""
    return Geometry("pfet_01v8", choices.unit_ratio * series * choices.unit_length, choices.unit_length)


def mirror_geometry(choices, length):
    return Geometry("nfet_01v8", round(choices.mirror_ratio * length, 2), length)


def mismatch_sets(choices, counts):
    """Device sets of the mismatch run: kind, geometry, parts in series and current."""
    unit_a = counts.unit_a(choices.iref_a)
    length = choices.unit_length
    sets = [("unit", Geometry("pfet_01v8", choices.unit_ratio * length / 2, length / 2), 1, unit_a),
            ("unit", Geometry("pfet_01v8", choices.unit_ratio * length, length), 1, unit_a),
            ("unit", unit_part(choices, 2), 2, unit_a)]
    full_scale = (TOP_CODE + counts.standing) * unit_a / RATIO
    lengths = choices.mirror_lengths
    for length in (lengths[0], lengths[len(lengths) // 2], lengths[-1]):
        sets.append(("mirror", mirror_geometry(choices, length), 1, full_scale))
    source_a = (counts.standing + TOP_CODE) * unit_a / RATIO / choices.source_units
    lengths = choices.source_lengths
    for length in (lengths[0], lengths[len(lengths) // 2], lengths[-1]):
        sets.append(("source", Geometry("pfet_01v8", round(choices.source_ratio * length, 2), length), 1, source_a))
    sets.append(("bias", choices.fixed["bias_unit"], choices.bias_series, choices.iref_a / counts.reference))
    return sets


def mismatch_deck(choices, sets):
    lines = [f"* dac7 mismatch of single devices, {choices.mismatch_samples} of each set", f".option seed={SEED}",
             "vdd vdd 0 1.8", "vpdrain pdrain 0 1.3", "vndrain ndrain 0 0.5"]
    prints = []
    for index, (kind, geometry, series, current) in enumerate(sets):
        pfet = geometry.model.startswith("pfet")
        gate = f"gate_{index}"
        rail, drain = ("vdd", "pdrain") if pfet else ("0", "ndrain")
        lines += _stack_lines(f"diode_{index}", gate, gate, rail, geometry, series, rail)
        lines.append(f"idiode_{index} {gate} 0 dc {current:.6e}" if pfet else f"idiode_{index} vdd {gate} dc {current:.6e}")
        device = geometry.model
        prints.append(f"@m.xdiode_{index}_{series - 1}.msky130_fd_pr__{device}[gm]")
        for sample in range(choices.mismatch_samples):
            lines += _stack_lines(f"set_{index}_{sample}", drain, gate, rail, geometry, series, rail)
            prints.append(f"@m.xset_{index}_{sample}_{series - 1}.msky130_fd_pr__{device}[id]")
    lines.append(".control")
    lines.append("op")
    for start in range(0, len(prints), 8):
        lines.append("print " + " ".join(prints[start:start + 8]))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_values(text, where):
    values = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise DacError(f"{where}: unparsed value in line: {line.strip()}") from None
        if not math.isfinite(value):
            raise DacError(f"{where}: value is not finite in line: {line.strip()}")
        values[match.group(1).lower()] = value
    return values


def fit_mismatch(sets, values, samples):
    """Relative current sigma of each set, and per kind the area constant and the threshold constant."""
    found = {}
    for index, (kind, geometry, series, current) in enumerate(sets):
        device = geometry.model
        currents = []
        for sample in range(samples):
            name = f"@m.xset_{index}_{sample}_{series - 1}.msky130_fd_pr__{device}[id]"
            if name not in values:
                raise DacError(f"mismatch run: no value for {name}")
            currents.append(abs(values[name]))
        gm_name = f"@m.xdiode_{index}_{series - 1}.msky130_fd_pr__{device}[gm]"
        if gm_name not in values:
            raise DacError(f"mismatch run: no value for {gm_name}")
        currents = np.array(currents)
        if np.any(currents <= 0):
            raise DacError(f"mismatch run: a device of set {index} ({kind}) carries no current")
        sigma = float(np.std(currents, ddof=1) / np.mean(currents))
        area = geometry.w * geometry.l * series
        # a stack's gm is its drain-side part's, so only single devices give the threshold constant
        gm_id = values[gm_name] / current if series == 1 else None
        found.setdefault(kind, []).append({"area_um2": area, "sigma": sigma, "gm_id": gm_id})

    # least squares of sigma against 1/sqrt(WL) through the origin
    fits = {}
    for kind, points in found.items():
        x = np.array([1 / math.sqrt(point["area_um2"]) for point in points])
        y = np.array([point["sigma"] for point in points])
        constant = float(np.dot(x, y) / np.dot(x, x))
        singles = [point["sigma"] * math.sqrt(point["area_um2"]) / point["gm_id"] for point in points if point["gm_id"]]
        threshold = float(np.mean(singles)) * 1e3 if singles else None
        fits[kind] = {"points": points, "current_um": constant, "threshold_mv_um": threshold}
    return fits


def sweep_deck(choices):
    """Nominal gm and gate capacitance of the mirror units over their range of current, one op per point."""
    unit_a = RATIO * NOMINAL_LSB_A * choices.mean_step[0]
    low = choices.standing_units[0] * unit_a / RATIO * 0.8
    high = (TOP_CODE + choices.standing_units[1]) * unit_a / RATIO * 1.25
    source_low, source_high = low / choices.source_units, high / choices.source_units
    points = 16
    lines = ["* dac7 mirror units against current", "vdd vdd 0 1.8"]
    devices = []
    for length in choices.mirror_lengths:
        name = _curve_name("mirror", length)
        geometry = mirror_geometry(choices, length)
        lines.append(f"x{name} {name} {name} 0 0 sky130_fd_pr__nfet_01v8 w={geometry.w:g} l={geometry.l:g}")
        lines.append(f"i{name} vdd {name} dc 1u")
        devices.append((name, "nfet_01v8", low, high))
    for length in choices.source_lengths:
        name = _curve_name("source", length)
        width = round(choices.source_ratio * length, 2)
        lines.append(f"x{name} {name} {name} vdd vdd sky130_fd_pr__pfet_01v8 w={width:g} l={length:g}")
        lines.append(f"i{name} {name} 0 dc 1u")
        devices.append((name, "pfet_01v8", source_low, source_high))
    lines.append("xcapacitor vdd capacitor_gate 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10")
    lines.append("vcapacitor_gate capacitor_gate 0 1.1")
    follower = choices.fixed["follower"]
    lines.append(f"xfollower vdd follower_gate follower 0 sky130_fd_pr__nfet_01v8 w={follower.w:g} l={follower.l:g}")
    lines.append("vfollower_gate follower_gate 0 1.1")
    lines.append(f"ifollower follower 0 dc {choices.follower_a:.6e}")
    lines.append(".control")
    for step in range(points):
        for name, model, start, stop in devices:
            current = start * (stop / start) ** (step / (points - 1))
            lines.append(f"alter i{name} dc = {current:.6e}")
        lines.append("op")
        for name, model, start, stop in devices:
            current = start * (stop / start) ** (step / (points - 1))
            lines.append(f"echo point {step} {name} {current:.6e}")
            lines.append(f"print @m.x{name}.msky130_fd_pr__{model}[gm] @m.x{name}.msky130_fd_pr__{model}[cgg]")
        if step == 0:
            lines.append("echo follower")
            lines.append("print @m.xfollower.msky130_fd_pr__nfet_01v8[gm] @m.xcapacitor.msky130_fd_pr__nfet_01v8[cgg]")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _curve_name(kind, size):
    return f"{kind}_{size:g}".replace(".", "p")


def read_sweep(text):
    """Curves of gm/ID and cgg against current, the follower's gm, and a MOS capacitor's F per um2."""
    curves, follower_gm, capacitance, current = {}, None, None, None
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 4 and parts[0] == "point":
            current = (parts[2], float(parts[3]))
            continue
        if parts == ["follower"]:
            current = ("follower", None)
            continue
        match = LINE.match(line.strip())
        if not match or current is None:
            continue
        name, value = match.group(1).lower(), float(match.group(2))
        device, amps = current
        if device == "follower":
            if "xcapacitor" in name:
                capacitance = abs(value) / 100
            else:
                follower_gm = value
            continue
        entry = curves.setdefault(device, {"current": [], "gm": [], "cgg": []})
        if name.endswith("[gm]"):
            entry["current"].append(amps)
            entry["gm"].append(value)
        elif name.endswith("[cgg]"):
            entry["cgg"].append(abs(value))
    for device, entry in curves.items():
        if not (len(entry["current"]) == len(entry["gm"]) == len(entry["cgg"])) or len(entry["current"]) < 2:
            raise DacError(f"mirror sweep: incomplete curve of {device}")
    if follower_gm is None or capacitance is None:
        raise DacError("mirror sweep: no gm of the follower or capacitance of the MOS capacitor")
    return Sweep({device: Curve(entry) for device, entry in curves.items()}, follower_gm, capacitance)


@dataclass(frozen=True)
class Sweep:
    curves: dict
    follower_gm: float
    capacitance_per_um2: float


class Curve:
    """gm/ID and gate capacitance of one device, log-log between the swept currents."""

    def __init__(self, entry):
        self.current = np.log(np.array(entry["current"]))
        self.gm_id = np.log(np.array(entry["gm"]) / np.array(entry["current"]))
        self.cgg = np.log(np.array(entry["cgg"]))

    def _at(self, values, current):
        place = math.log(current)
        if not self.current[0] - 1e-9 <= place <= self.current[-1] + 1e-9:
            raise DacError(f"current {current:.3e} A is outside the swept {math.exp(self.current[0]):.3e} to {math.exp(self.current[-1]):.3e} A")
        return float(np.exp(np.interp(place, self.current, values)))

    def gm_id_at(self, current):
        return self._at(self.gm_id, current)

    def cgg_at(self, current):
        return self._at(self.cgg, current)


# Budget


@dataclass
class Candidate:
    counts: Counts
    series: int
    mirror_length: float
    source_length: float
    terms: dict = field(default_factory=dict)


def source_current(candidate, choices, code, sourcing):
    """Current of one source mirror unit: the zero cancel when sinking, the output unit when sourcing."""
    unit_a = candidate.counts.unit_a(choices.iref_a)
    standing = candidate.counts.standing * unit_a / RATIO
    return (standing + code * unit_a / RATIO if sourcing else standing) / choices.source_units


def evaluate(candidate, choices, fits, sweep):
    """Every term of the residual budget's sum for one candidate, in nominal LSB."""
    counts = candidate.counts
    unit_a = counts.unit_a(choices.iref_a)
    part = unit_part(choices, candidate.series)
    unit_area = part.w * part.l * candidate.series
    unit_sigma = fits["unit"]["current_um"] / math.sqrt(unit_area)
    bias_sigma = fits["bias"]["points"][0]["sigma"]

    # threshold sigma of the output unit against the mean of its inputs, and of the source sides
    mirror = mirror_geometry(choices, candidate.mirror_length)
    mirror_area = mirror.w * mirror.l
    mirror_threshold = fits["mirror"]["threshold_mv_um"] * 1e-3 * math.sqrt(1 + 1 / RATIO) / math.sqrt(mirror_area)
    source_area = choices.source_ratio * candidate.source_length ** 2
    source_threshold = fits["source"]["threshold_mv_um"] * 1e-3 * math.sqrt(2 / choices.source_units) / math.sqrt(source_area)
    mirror_curve = sweep.curves[_curve_name("mirror", candidate.mirror_length)]
    source_curve = sweep.curves[_curve_name("source", candidate.source_length)]

    # step error at each code, the mirror's threshold times gm/ID added (design review, DR-23)
    worst = {"sink": (0.0, 0), "source": (0.0, 0)}
    for code in range(TOP_CODE):
        mirror_current = (counts.standing + code + 1) * unit_a / RATIO
        mirror_term = mirror_threshold * mirror_curve.gm_id_at(mirror_current)
        sink = math.sqrt(SWITCHED[code % 4] * unit_sigma ** 2 + mirror_term ** 2)
        source_term = source_threshold * source_curve.gm_id_at(source_current(candidate, choices, code + 1, True))
        source = math.sqrt(sink ** 2 + source_term ** 2)
        for side, value in (("sink", sink), ("source", source)):
            if value > worst[side][0]:
                worst[side] = (value, code)

    # gain of each side against the mean LSB
    reference_sigma = math.sqrt(bias_sigma ** 2 * (1 / counts.reference + 1 / counts.pull)
                                + unit_sigma ** 2 * (1 / counts.unit_reference + 1 / TOP_CODE))
    full_scale_mirror = (counts.standing + TOP_CODE) * unit_a / RATIO
    sink_gain = math.hypot(reference_sigma, mirror_threshold * mirror_curve.gm_id_at(full_scale_mirror))
    source_gain = math.hypot(sink_gain, source_threshold * source_curve.gm_id_at(source_current(candidate, choices, TOP_CODE, True)))

    # offset of every level: the standing current's image through the source mirror, and the zero cancel
    # against the standing units
    zero_a = counts.standing * unit_a / RATIO
    image = source_threshold * source_curve.gm_id_at(source_current(candidate, choices, 0, False))
    offset_a = math.sqrt((zero_a * image) ** 2 + (zero_a * bias_sigma / math.sqrt(counts.cancel)) ** 2
                         + (zero_a * mirror_threshold * mirror_curve.gm_id_at(zero_a)) ** 2)

    # the sum: mean step + gain spread + 3.5 sigma of the step error + 4 d = 1 nominal LSB
    mean = counts.mean_step(choices.iref_a)
    gain_spread = mean * (choices.gain_sigmas * max(sink_gain, source_gain) + choices.corner_gain)
    step_error = mean * choices.step_sigmas * max(worst["sink"][0], worst["source"][0])
    allowance = (1 - mean - gain_spread - step_error) / 4

    # lowest full scale: the corner drift, and three sigma of gain and offset together
    full_scale = TOP_CODE * unit_a / RATIO
    spread = math.hypot(full_scale * max(sink_gain, source_gain), offset_a)
    lowest = full_scale * (1 - choices.corner_gain) - choices.gain_sigmas * spread

    # settling of the output mirror's gates at code 0; the source mirror's loop through the follower settles at
    # its input node's pole, damping x gates / follower gm, once that node carries damping x gates x gm / follower gm
    mirror_tau = (RATIO + 1) * mirror_curve.cgg_at(zero_a) / (RATIO * mirror_curve.gm_id_at(zero_a) * zero_a)
    source_unit_a = source_current(candidate, choices, 0, False)
    gates_f = 2 * choices.source_units * source_curve.cgg_at(source_unit_a)
    source_gm = choices.source_units * source_unit_a * source_curve.gm_id_at(source_unit_a)
    source_tau = choices.damping * gates_f / sweep.follower_gm
    compensation_f = choices.damping * gates_f * source_gm / sweep.follower_gm

    # area of the precision devices
    bias = choices.fixed["bias_unit"]
    area = ((TOP_CODE + counts.standing + counts.unit_reference) * unit_area + (RATIO + 1) * mirror_area
            + 2 * choices.source_units * source_area
            + (counts.reference + counts.pull + counts.cancel) * bias.w * bias.l * choices.bias_series)
    worst_side = "source" if worst["source"][0] >= worst["sink"][0] else "sink"
    candidate.terms = {
        "mean_step_lsb": mean, "gain_spread_lsb": gain_spread, "step_error_lsb": step_error, "allowance_lsb": allowance,
        "unit_sigma": unit_sigma, "bias_sigma": bias_sigma, "reference_sigma": reference_sigma,
        "mirror_threshold_v": mirror_threshold, "source_threshold_v": source_threshold,
        "sink_gain_sigma": sink_gain, "source_gain_sigma": source_gain,
        "worst_step_sigma": worst[worst_side][0], "worst_step_code": worst[worst_side][1], "worst_step_side": worst_side,
        "offset_sigma_a": offset_a, "lowest_full_scale_a": lowest, "mirror_tau_s": mirror_tau, "source_tau_s": source_tau,
        "compensation_f": compensation_f, "compensation_um2": round(compensation_f / sweep.capacitance_per_um2, 3),
        "area_um2": area,
    }
    return candidate


def feasible(candidate, choices, full_scale_min):
    terms = candidate.terms
    return (terms["allowance_lsb"] >= choices.allowance_min_lsb and terms["lowest_full_scale_a"] >= full_scale_min
            and terms["mirror_tau_s"] <= choices.settling_tau_s and terms["source_tau_s"] <= choices.settling_tau_s
            and terms["area_um2"] <= choices.area_max_um2)


def ranked(candidates, choices, full_scale_min):
    """Candidates that keep the full scale, settling and area, largest allowance first; ties by the smaller area."""
    passing = [candidate for candidate in candidates if feasible(candidate, choices, full_scale_min)]
    if not passing:
        best = max(candidates, key=lambda candidate: candidate.terms["allowance_lsb"])
        terms = best.terms
        raise DacError(f"no sizing meets the budget: the best allowance is {terms['allowance_lsb']:.4f} LSB "
                       f"against {choices.allowance_min_lsb:g}, lowest full scale {terms['lowest_full_scale_a'] * 1e6:.3f} uA "
                       f"against {full_scale_min * 1e6:g}, settling {terms['mirror_tau_s'] * 1e9:.0f} and {terms['source_tau_s'] * 1e9:.0f} ns "
                       f"against {choices.settling_tau_s * 1e9:g}, area {terms['area_um2']:.0f} um2")
    return sorted(passing, key=lambda candidate: (-round(candidate.terms["allowance_lsb"], 5), candidate.terms["area_um2"]))


# Largest step by draws


def largest_steps(candidate, choices, curves, draws=DRAWS, seed=SEED):
    """Mean and sigma of each side's largest step and of the level-0 INL over draws of every unit and both mirrors."""
    counts = candidate.counts
    terms = candidate.terms
    unit_a = counts.unit_a(choices.iref_a)
    random = np.random.default_rng(seed)
    mirror_curve = curves[_curve_name("mirror", candidate.mirror_length)]
    source_curve = curves[_curve_name("source", candidate.source_length)]

    # units in the order the magnitude turns them on: one, two, then the matrix cells
    units = unit_a * (1 + terms["unit_sigma"] * random.standard_normal((draws, TOP_CODE)))
    one, two, matrix = units[:, :1].sum(axis=1), units[:, 1:3].sum(axis=1), units[:, 3:].reshape(draws, MATRIX_CELLS, 4).sum(axis=2)
    matrix_sum = np.concatenate([np.zeros((draws, 1)), np.cumsum(matrix, axis=1)], axis=1)
    codes = np.arange(TOP_CODE + 1)
    core = matrix_sum[:, codes // 4] + np.where(codes % 4 % 2 == 1, 1, 0) * one[:, None] + np.where(codes % 4 >= 2, 1, 0) * two[:, None]

    # output unit and source side: current times one plus threshold times gm/ID at that current
    gain = 1 + terms["reference_sigma"] * random.standard_normal((draws, 1))
    mirror_shift = terms["mirror_threshold_v"] * random.standard_normal((draws, 1))
    source_shift = terms["source_threshold_v"] * random.standard_normal((draws, 1))
    standing_core = counts.standing * unit_a
    mirror_in = (standing_core + core) * gain / RATIO
    gm_id = np.vectorize(mirror_curve.gm_id_at)(mirror_in)
    sink = mirror_in * (1 + mirror_shift * gm_id)
    source_in = sink
    source_gm_id = np.vectorize(source_curve.gm_id_at)(source_in / choices.source_units)
    source = source_in * (1 + source_shift * source_gm_id)

    # each side from its own zero, in nominal LSB
    sink_steps = np.diff(sink, axis=1) / NOMINAL_LSB_A
    source_steps = np.diff(source, axis=1) / NOMINAL_LSB_A
    sink_largest, source_largest = sink_steps.max(axis=1), source_steps.max(axis=1)

    # level-0 INL: 31.5 times the difference of the two gains, in average LSB
    average = (source[:, -1] - source[:, 0] + sink[:, -1] - sink[:, 0]) / (2 * TOP_CODE)
    level_zero = -(source[:, -1] - source[:, 0] - (sink[:, -1] - sink[:, 0])) / 2 / average
    return {
        "largest_step_source_lsb": {"mean": float(source_largest.mean()), "sigma": float(source_largest.std())},
        "largest_step_sink_lsb": {"mean": float(sink_largest.mean()), "sigma": float(sink_largest.std())},
        "level_zero_inl_lsb": {"mean": float(level_zero.mean()), "sigma": float(level_zero.std())},
    }


# Sizes


def _group(geometry):
    return {"model": geometry.model, "w": round(geometry.w, 2), "l": round(geometry.l, 2), "fingers": 1}


def compensation_geometry(area_um2):
    """A square nfet capacitor up to 20 um long, then wider."""
    side = max(math.ceil(math.sqrt(area_um2) * 10) / 10, 1.0)
    if side <= 20:
        return Geometry("nfet_01v8", side, side)
    return Geometry("nfet_01v8", math.ceil(area_um2 / 20 * 10) / 10, 20.0)


def sizes_for(candidate, choices):
    """The sizes file's groups, devices and array for one candidate."""
    counts = candidate.counts
    fixed = choices.fixed
    groups = {name: _group(geometry) for name, geometry in fixed.items()}
    groups["unit"] = _group(unit_part(choices, candidate.series))
    groups["mirror_unit"] = _group(mirror_geometry(choices, candidate.mirror_length))
    groups["source_unit"] = _group(Geometry("pfet_01v8", choices.source_ratio * candidate.source_length, candidate.source_length))

    # bias branches in units of iref / reference
    bias_a = choices.iref_a / counts.reference
    switch_low_a = choices.switch_low_units * bias_a
    follower_feed = max(1, round(choices.follower_diode_a / switch_low_a))
    cascode_feed = max(1, round(choices.cascode_feed_a / switch_low_a))
    follower_sinks = max(1, round(choices.follower_a / choices.follower_diode_a))
    groups["source_compensation"] = _group(compensation_geometry(candidate.terms["compensation_um2"]))

    def device(group, count=1):
        return {"group": group, "count": count}

    devices = {
        "reference": device("bias_unit", counts.reference), "reference_cascode": device("bias_cascode", counts.reference),
        "switch_low_pull": device("bias_unit", choices.switch_low_units), "switch_low_diode": device("switch_low_diode"),
        "cascode_p_pull": device("bias_unit", choices.switch_low_units), "cascode_p_diode": device("cascode_p_diode"),
        "cascode_n_feed": device("switch_low_diode", cascode_feed), "cascode_n_diode": device("cascode_n_diode"),
        "cascode_reference_feed": device("switch_low_diode", cascode_feed), "cascode_reference_diode": device("cascode_reference_diode"),
        "unit_pull": device("bias_unit", counts.pull), "unit_pull_cascode": device("bias_cascode", counts.pull),
        "reference_unit": device("unit", counts.unit_reference), "reference_switch": device("switch", counts.unit_reference),
        "unit": device("unit", TOP_CODE), "matrix_switch": device("switch", 4),
        "binary_two_switch": device("switch", 2), "binary_one_switch": device("switch", 1),
        "standing_unit": device("unit", counts.standing), "standing_switch": device("switch", counts.standing),
        "mirror_input": device("mirror_unit", RATIO), "mirror_cascode": device("mirror_cascode", RATIO),
        "mirror_output": device("mirror_unit"), "sink_switch": device("mirror_cascode"), "source_switch": device("mirror_cascode"),
        "zero_cancel": device("bias_unit", counts.cancel), "zero_switch": device("bias_cascode", counts.cancel),
        "follower_feed": device("switch_low_diode", follower_feed), "follower_diode": device("follower_diode"),
        "source_follower": device("follower"), "source_follower_sink": device("follower_diode", follower_sinks),
        "source_compensation": device("source_compensation"),
        "source_input": device("source_unit", choices.source_units), "source_output": device("source_unit", choices.source_units),
        "source_cascode": device("source_cascode", choices.source_units),
        "logic_n": device("logic_n"), "logic_p": device("logic_p"),
    }
    return groups, devices, {"unit_series": candidate.series, "bias_series": choices.bias_series}


# Saturation


# devices checked and their roles; a stack is checked at its drain-side part, a switch only while it conducts
CHECKED = (
    ("xreference_{bias}", "bias"), ("xreference_cascode", "cascode"), ("xunit_pull_{bias}", "bias"),
    ("xunit_pull_cascode", "cascode"), ("xzero_cancel_{bias}", "bias"), ("xzero_out", "switch"), ("xzero_in", "switch"),
    ("xreference_units_{last}", "unit"), ("xreference_switch", "switch"),
    ("xmatrix_0_units_{last}", "unit"), ("xmatrix_14_units_{last}", "unit"), ("xbinary_one_units_{last}", "unit"),
    ("xstanding_units_{last}", "unit"), ("xmatrix_0_sum", "switch"), ("xmatrix_0_dump", "switch"),
    ("xmatrix_14_sum", "switch"), ("xstanding_sum", "switch"),
    ("xmirror_input", "mirror"), ("xmirror_cascode", "cascode"), ("xmirror_output", "mirror"),
    ("xsink_switch", "switch"), ("xsource_switch", "switch"),
    ("xsource_follower", "follower"), ("xsource_follower_sink", "follower"),
    ("xsource_input", "mirror"), ("xsource_input_cascode", "cascode"), ("xsource_output", "mirror"),
    ("xsource_output_cascode", "cascode"),
)
SATURATION_CODES = (0, 64, 1, 65, 63, 127)
SATURATION_CORNERS = (("tt", 27), ("ss", -40), ("ff", 85))


def _model(devices_file_text, instance):
    match = re.search(rf"^{re.escape(instance)} .* sky130_fd_pr__(\w+) ", devices_file_text, re.M)
    if not match:
        raise DacError(f"saturation check: no instance {instance} in the netlist")
    return match.group(1)


def saturation_deck(netlist_path, netlist_text, process, temperature, series, bias_series, out_levels):
    lines = ["* dac7 saturation and full scale", f".lib {spice.models()} {process}", f".temp {temperature}",
             f".include {netlist_path}", "vdd vdd 0 1.8", "vss vss 0 0", "iiref vdd iref dc 10u", "vout out 0 dc 0.9"]
    lines += [f"vcode{bit} code{bit} 0 dc 0" for bit in range(7)]
    lines.append("xdut code6 code5 code4 code3 code2 code1 code0 out iref vdd vss dac7")
    lines.append(".control")
    for level in out_levels:
        for code in SATURATION_CODES:
            lines.append(f"alter vout dc = {level}")
            lines += [f"alter vcode{bit} dc = {1.8 if code >> bit & 1 else 0}" for bit in range(7)]
            lines.append("op")
            lines.append(f"echo case {level} {code}")
            lines.append("print i(vout) i(vdd)")
            for template, _ in CHECKED:
                instance = template.format(last=series - 1, bias=bias_series - 1)
                model = _model(netlist_text, instance)
                name = f"@m.xdut.{instance}.msky130_fd_pr__{model}"
                lines.append(f"print {name}[id] {name}[vds] {name}[vdsat]")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_cases(text, where):
    """Printed values of a run by its "case LEVEL CODE" lines."""
    cases = {}
    case = None
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0] == "case":
            try:
                case = (float(parts[1]), int(parts[2]))
            except ValueError:
                raise DacError(f"{where}: unparsed case line: {line.strip()}") from None
            cases[case] = {}
            continue
        match = LINE.match(line.strip())
        if match and case is not None:
            try:
                cases[case][match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise DacError(f"{where}: unparsed value in line: {line.strip()}") from None
    return cases


def saturation_misses(cases, series, bias_series, margin, corner):
    """Every conducting checked device whose |VDS| is below |vdsat| + margin."""
    misses = []
    for (level, code), values in cases.items():
        for template, role in CHECKED:
            instance = template.format(last=series - 1, bias=bias_series - 1)
            keys = [key for key in values if key.startswith(f"@m.xdut.{instance}.")]
            found = {key.rsplit("[", 1)[1].rstrip("]"): values[key] for key in keys}
            if set(found) != {"id", "vds", "vdsat"}:
                raise DacError(f"saturation check at {corner}: no id, vds and vdsat of {instance}")
            if abs(found["id"]) < 1e-9:
                continue
            if abs(found["vds"]) < abs(found["vdsat"]) + margin:
                misses.append(f"{instance} ({role}) at {corner}, code {code}, out {level:g} V: "
                              f"|VDS| {abs(found['vds']):.3f} V against vdsat {abs(found['vdsat']):.3f} V + {margin:g}")
    return misses


# codes of the supply runs: -0, where every sinking code draws the same, and +63, the full-scale source
SUPPLY_CODES = (0, 127)


def supply_deck(netlist_path, process, temperatures):
    """Current into vdd at -0 and +63 with out at 0.9 V, each temperature in turn; iref comes from a source of its own."""
    lines = ["* dac7 supply current", f".lib {_models()} {process}", f".temp {temperatures[0]:g}", f".include {netlist_path}",
             "vdd vdd 0 1.8", "vss vss 0 0", "viref iref_supply 0 1.8", "iiref iref_supply iref dc 10u", "vout out 0 dc 0.9"]
    lines += [f"vcode{bit} code{bit} 0 dc 0" for bit in range(7)]
    lines.append("xdut code6 code5 code4 code3 code2 code1 code0 out iref vdd vss dac7")
    lines.append(".control")
    for temperature in temperatures:
        lines.append(f"option temp={temperature:g}")
        for code in SUPPLY_CODES:
            lines += [f"alter vcode{bit} dc = {1.8 if code >> bit & 1 else 0}" for bit in range(7)]
            lines += ["op", f"echo case {temperature:g} {code}", "print i(vdd) i(vout)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_supply(text, temperatures, where):
    """The vdd current, as a positive number, and the output current at each temperature and code of a supply run."""
    found = read_cases(text, where)
    currents = {}
    for temperature in temperatures:
        for code in SUPPLY_CODES:
            values = found.get((float(temperature), code), {})
            if set(values) != {"i(vdd)", "i(vout)"}:
                raise DacError(f"{where}: no vdd and output current at {temperature:g} C, code {code}")
            if not all(math.isfinite(value) for value in values.values()) or values["i(vdd)"] >= 0:
                raise DacError(f"{where}: vdd current at {temperature:g} C, code {code} is {values['i(vdd)']}, not a current drawn from vdd")
            currents[(float(temperature), code)] = (-values["i(vdd)"], values["i(vout)"])
    return currents


def corner_supplies(netlist_path, corners, folder):
    """The vdd current of the rendered cell at -0 and +63 at every corner of the specification, one run per process."""
    processes = {}
    for corner in corners:
        processes.setdefault(corner.process, []).append(corner.temp)
    with ThreadPoolExecutor(2) as pool:
        jobs = {process: pool.submit(_run, supply_deck(netlist_path, process, temperatures), folder / f"supply_{process}", "supply")
                for process, temperatures in processes.items()}
        found = {process: read_supply(job.result(), processes[process], f"supply run {process}") for process, job in jobs.items()}
    supplies = {}
    for corner in corners:
        zero, _ = found[corner.process][(corner.temp, 0)]
        full, source = found[corner.process][(corner.temp, 127)]
        supplies[corner.name] = {"process": corner.process, "temp": corner.temp, "vdd_ua": round(zero * 1e6, 2),
                                 "full_source_vdd_ua": round(full * 1e6, 2), "full_scale_source_ua": round(source * 1e6, 4)}
    return supplies


def full_scales(cases, level=0.9):
    source = cases[(level, 127)]["i(vout)"]
    sink = -cases[(level, 63)]["i(vout)"]
    return source, sink, -cases[(level, 0)]["i(vdd)"]


# Run


def _run(deck, folder, name):
    try:
        return spice.run(deck, folder, name)
    except spice.SpiceError as error:
        raise DacError(str(error)) from None


def characterise(choices, counts, folder):
    """The mismatch run and the mirror sweep, in parallel, one model load each."""
    sets = mismatch_sets(choices, counts)
    with ThreadPoolExecutor(2) as pool:
        mismatch_job = pool.submit(_run, _with_models(mismatch_deck(choices, sets), "tt_mm"), folder / "mismatch", "mismatch")
        sweep_job = pool.submit(_run, _with_models(sweep_deck(choices), "tt"), folder / "sweep", "sweep")
        fits = fit_mismatch(sets, read_values(mismatch_job.result(), "mismatch run"), choices.mismatch_samples)
        sweep = read_sweep(sweep_job.result())
    return fits, sweep


def candidates_for(options, choices, fits, sweep):
    found = []
    for counts in options:
        for series in choices.unit_series:
            for mirror in choices.mirror_lengths:
                for length in choices.source_lengths:
                    candidate = Candidate(counts, series, mirror, length)
                    try:
                        found.append(evaluate(candidate, choices, fits, sweep))
                    except DacError:
                        continue
    if not found:
        raise DacError("no candidate lies within the swept currents of the mirror units")
    return found


def operating_points(root, sizes, choices, folder):
    """Saturation misses and full scales of the rendered cell at tt, ss_cold and ff_hot over the out range."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist_path = folder / "dac7.spice"
    sizes_path = folder / "dac7.json"
    sizes_path.write_text(json.dumps(sizes))
    try:
        text = netlists.render("dac7", sizes_path, root)
    except netlists.SizesError as error:
        raise DacError(str(error)) from None
    netlist_path.write_text(text)
    series, bias_series = sizes["array"]["unit_series"], sizes["array"]["bias_series"]
    levels = (choices.out_range[0], 0.9, choices.out_range[1])
    with ThreadPoolExecutor(len(SATURATION_CORNERS)) as pool:
        jobs = {f"{process}{temperature:+d}": pool.submit(_run, saturation_deck(netlist_path, text, process, temperature, series, bias_series, levels),
                                                         folder / f"saturation_{process}", "saturation")
                for process, temperature in SATURATION_CORNERS}
        cases = {name: read_cases(job.result(), f"saturation run {name}") for name, job in jobs.items()}
    misses = []
    for name, found in cases.items():
        if name != "tt+27":
            misses += saturation_misses(found, series, bias_series, choices.saturation_margin_v, name)
    scales = {name: full_scales(found) for name, found in cases.items()}
    return misses, scales


def run(root, choices=Choices(), runs=None):
    """Size dac7; returns the sizes to write and the report's lines. Writes nothing."""
    root = Path(root)
    try:
        specification = Specification(root)
        full_scale_min = max(specification.bound("dac_full_scale_source", "min"), specification.bound("dac_full_scale_sink", "min")) * 1e-6
    except SpecificationError as error:
        raise DacError(str(error)) from None
    options = count_choices(choices)
    if not options:
        raise DacError(f"no count ratios give a mean step of {choices.mean_step[0]:g} to {choices.mean_step[1]:g} with an exact zero cancel")
    folder = (Path(runs) if runs else Path(tempfile.mkdtemp(prefix="dac7_"))).resolve()

    # mismatch of single devices and the mirror units' gm/ID, then every candidate through the sum
    fits, sweep = characterise(choices, options[0], folder)
    candidates = candidates_for(options, choices, fits, sweep)

    # operating points of the rendered cell, down the ranking until one keeps every device in saturation
    rejected = []
    for chosen in ranked(candidates, choices, full_scale_min)[:choices.operating_point_tries]:
        groups, devices, array = sizes_for(chosen, choices)
        sizes = {"cell": "dac7", "groups": groups, "devices": devices, "array": array}
        place = folder / f"candidate_{len(rejected)}"
        misses, scales = operating_points(root, sizes, choices, place)
        if not misses:
            break
        rejected.append((chosen, misses))
    else:
        chosen, misses = rejected[0]
        raise DacError(f"none of the {len(rejected)} best candidates keeps every device in saturation; the first misses:\n" + "\n".join(misses[:10]))
    typical_source, typical_sink, _ = scales["tt+27"]
    drift = max(abs(value / reference - 1) for name, values in scales.items()
                for value, reference in zip(values[:2], (typical_source, typical_sink)))
    if drift > choices.corner_gain:
        raise DacError(f"full scale moves {drift * 100:.3f} % over the corners, more than the budget's {choices.corner_gain * 100:g} %")

    # supply of the chosen cell at every corner of the specification
    supplies = corner_supplies(place / "dac7.spice", specification.corners, place)

    steps = largest_steps(chosen, choices, sweep.curves)
    counts = chosen.counts
    unit_a = counts.unit_a(choices.iref_a)
    terms = chosen.terms
    sizes["written_by"] = "aardvark-sizer size dac7 (aardvark_sizer/dac.py); do not edit, run the command"
    sizes["inputs"] = {
        "iref_ua": choices.iref_a * 1e6, "counts": asdict(counts), "mismatch_samples": choices.mismatch_samples, "seed": SEED,
        "step_sigmas": choices.step_sigmas, "gain_sigmas": choices.gain_sigmas, "corner_gain": choices.corner_gain,
        "settling_tau_ns": choices.settling_tau_s * 1e9, "allowance_min_lsb": choices.allowance_min_lsb,
        "chosen": {"unit_series": chosen.series, "mirror_length_um": chosen.mirror_length, "source_length_um": chosen.source_length,
                   "compensation_um2": terms["compensation_um2"], "rank": len(rejected)},
    }
    sizes["mismatch"] = {kind: {"current_pct_um": round(fit["current_um"] * 100, 4),
                                "threshold_mv_um": None if fit["threshold_mv_um"] is None else round(fit["threshold_mv_um"], 4),
                                "points": [{key: None if value is None else round(value, 6) for key, value in point.items()} for point in fit["points"]]}
                         for kind, fit in fits.items()}
    sizes["budget"] = {
        "mean_step_lsb": round(terms["mean_step_lsb"], 5), "gain_spread_lsb": round(terms["gain_spread_lsb"], 5),
        "step_error_lsb": round(terms["step_error_lsb"], 5), "four_allowances_lsb": round(4 * terms["allowance_lsb"], 5),
        "allowance_lsb": round(terms["allowance_lsb"], 5), "allowance_na": round(terms["allowance_lsb"] * NOMINAL_LSB_A * 1e9, 4),
        "largest_step_bound_lsb": round(1 - 4 * terms["allowance_lsb"], 5),
    }
    sizes["predictions"] = {
        "unit_sigma_pct": round(terms["unit_sigma"] * 100, 4),
        "worst_step_sigma_pct": round(terms["worst_step_sigma"] * 100, 4),
        "sink_gain_sigma_pct": round(terms["sink_gain_sigma"] * 100, 4),
        "source_gain_sigma_pct": round(terms["source_gain_sigma"] * 100, 4),
        **{name: {key: round(value, 5) for key, value in figure.items()} for name, figure in steps.items()},
        "full_scale_ua": {process: round(TOP_CODE * unit_a / RATIO * 1e6, 4) for process in ("tt", "ss", "ff")},
        "offset_sigma_na": round(terms["offset_sigma_a"] * 1e9, 3),
        "standing_ua": {"output_mirror": round(counts.standing * unit_a * 1e6, 3), "output": round(counts.standing * unit_a / RATIO * 1e6, 4)},
        "compensation_pf": round(terms["compensation_f"] * 1e12, 4),
        "capacitance_ff_um2": round(sweep.capacitance_per_um2 * 1e15, 4),
        "supply_ua": round(supply_a(chosen, choices) * 1e6, 2),
        "mirror_tau_ns": round(terms["mirror_tau_s"] * 1e9, 2), "source_tau_ns": round(terms["source_tau_s"] * 1e9, 2),
        "area_um2": round(terms["area_um2"]),
    }
    sizes["operating_points"] = {name: {"full_scale_source_ua": round(values[0] * 1e6, 4), "full_scale_sink_ua": round(values[1] * 1e6, 4),
                                        "supply_ua": round(values[2] * 1e6, 2)} for name, values in scales.items()}
    sizes["supply"] = {"codes": {"vdd_ua": 0, "full_source_vdd_ua": 127}, "out_v": 0.9, "iref_ua": choices.iref_a * 1e6, "corners": supplies}
    ordered = {key: sizes[key] for key in ("cell", "written_by", "inputs", "groups", "devices", "array", "mismatch", "budget", "predictions",
                                           "operating_points", "supply")}
    return ordered, report(ordered, chosen, len(candidates), rejected)


def _with_models(deck, section):
    title, rest = deck.split("\n", 1)
    return f"{title}\n.lib {_models()} {section}\n.temp 27\n{rest}"


def _models():
    try:
        return spice.models()
    except spice.SpiceError as error:
        raise DacError(str(error)) from None


def supply_a(candidate, choices):
    """Supply current of every branch, at any code: the units are steered, never turned off."""
    counts = candidate.counts
    unit_a = counts.unit_a(choices.iref_a)
    bias_a = choices.iref_a / counts.reference
    switch_low_a = choices.switch_low_units * bias_a
    follower_feed = max(1, round(choices.follower_diode_a / switch_low_a))
    cascode_feed = max(1, round(choices.cascode_feed_a / switch_low_a))
    follower = max(1, round(choices.follower_a / choices.follower_diode_a)) * choices.follower_diode_a
    core = (TOP_CODE + counts.standing + counts.unit_reference) * unit_a
    # the quiet feed branch, switch_low at eight times it, and the sign rails at eight times the cascode feeds
    quiet = 2 * switch_low_a + RAIL_COPIES * switch_low_a + 2 * RAIL_COPIES * cascode_feed * switch_low_a
    diodes = quiet + (follower_feed + 2 * cascode_feed) * switch_low_a + choices.switch_low_units * bias_a
    # the source mirror carries the standing current at code 0, on both sides
    source = 2 * counts.standing * unit_a / RATIO
    return choices.iref_a + core + diodes + follower + source


def report(sizes, chosen, evaluated, rejected=()):
    budget = sizes["budget"]
    predictions = sizes["predictions"]
    counts = sizes["inputs"]["counts"]
    lines = [f"dac7 sized from the residual budget, {evaluated} candidates"]
    for candidate, misses in rejected:
        lines.append(f"rejected: allowance {candidate.terms['allowance_lsb']:.4f} LSB, {len(misses)} devices out of saturation, first {misses[0]}")
    lines.append(f"counts: iref on {counts['reference']} units, {counts['pull']} copies into {counts['unit_reference']} unit references, "
                 f"zero cancel {counts['cancel']} units for {counts['standing']} standing units")
    unit = sizes["groups"]["unit"]
    lines.append(f"unit: {sizes['array']['unit_series']} x pfet_01v8 {unit['w']:g}/{unit['l']:g} um in series, sigma {predictions['unit_sigma_pct']:.4f} %")
    for name in ("mirror_unit", "source_unit"):
        group = sizes["groups"][name]
        lines.append(f"{name}: {group['model']} {group['w']:g}/{group['l']:g} um")
    lines.append("")
    lines.append("mismatch fits, sigma of the current = constant / sqrt(WL):")
    for kind, fit in sizes["mismatch"].items():
        points = ", ".join(f"{point['area_um2']:g} um2 {point['sigma'] * 100:.3f} %" for point in fit["points"])
        threshold = "-" if fit["threshold_mv_um"] is None else f"{fit['threshold_mv_um']:.3f} mV um"
        lines.append(f"  {kind:<8} {fit['current_pct_um']:.3f} % um, threshold {threshold} ({points})")
    lines.append("")
    lines.append("residual budget, nominal LSB:")
    lines.append(f"  mean step                  {budget['mean_step_lsb']:.5f}")
    lines.append(f"  gain spread of either side {budget['gain_spread_lsb']:.5f}")
    lines.append(f"  3.5 sigma of the step error {budget['step_error_lsb']:.5f}")
    lines.append(f"  4 d                        {budget['four_allowances_lsb']:.5f}")
    lines.append(f"  d = {budget['allowance_lsb']:.5f} LSB ({budget['allowance_na']:.3f} nA), largest step bound {budget['largest_step_bound_lsb']:.5f}")
    lines.append("")
    lines.append("predictions:")
    for side in ("source", "sink"):
        figure = predictions[f"largest_step_{side}_lsb"]
        lines.append(f"  largest step, {side}: mean {figure['mean']:.5f}, sigma {figure['sigma']:.5f} LSB")
    lines.append(f"  level-0 INL sigma {predictions['level_zero_inl_lsb']['sigma']:.4f} LSB, offset sigma {predictions['offset_sigma_na']:.2f} nA")
    lines.append(f"  full scale {predictions['full_scale_ua']['tt']:.4f} uA, supply {predictions['supply_ua']:.1f} uA, "
                 f"settling tau {predictions['mirror_tau_ns']:.1f} and {predictions['source_tau_ns']:.1f} ns, area {predictions['area_um2']} um2")
    for name, values in sizes["operating_points"].items():
        lines.append(f"  operating point {name}: source {values['full_scale_source_ua']:.4f} uA, sink {values['full_scale_sink_ua']:.4f} uA, supply {values['supply_ua']:.1f} uA")
    lines.append("  vdd current without iref at -0 and +63 (uA): "
                 + ", ".join(f"{name} {values['vdd_ua']:.1f}/{values['full_source_vdd_ua']:.1f}" for name, values in sizes["supply"]["corners"].items()))
    return "\n".join(lines)


def write(path, sizes):
    Path(path).write_text(json.dumps(sizes, indent=2) + "\n")
