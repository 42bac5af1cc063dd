"""Amplifier sizing from the gm/ID tables."""

import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import budget, hand, kit, tables
from .specification import Specification, SpecificationError

BAND_HZ = (1e3, 1e6)
NOMINAL_TEMP = 27
VDD = 1.8
# the table of each device type at each process corner
PROCESS_TABLES = {
    "tt": {"nfet_01v8": "tt", "pfet_01v8": "tt"},
    "ss": {"nfet_01v8": "ss", "pfet_01v8": "ss"},
    "ff": {"nfet_01v8": "ff", "pfet_01v8": "ff"},
    "sf": {"nfet_01v8": "ss", "pfet_01v8": "ff"},
    "fs": {"nfet_01v8": "ff", "pfet_01v8": "ss"},
}
# first guess of each device's VDS, refined from the node voltages
FIRST_VDS = 0.6


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Role:
    """One kind of device of the amplifier: its model, length and inversion level."""

    model: str
    length_um: float
    gm_id: float = 0.0
    max_finger_um: float = 10.0


@dataclass(frozen=True)
class Choices:
    """The designer's choices; every figure of the amplifier follows from these and the tables."""

    # current into ibias, the unit of every mirror ratio
    unit_a: float = 10e-6
    # gm of the pair over the budget's least gm, at every corner
    # The loop's crossover rises with gm as well, and 1.3 left the integrator under 60 degrees.
    loop_margin: float = 1.1
    # current of each cascode branch at rest: the output must carry k x 16 uA into Ci and the load's ramp
    cascode_a: float = 30e-6
    # ends of the output swing (design review, DR-1) and the saturation margin there
    swing_v: tuple = (0.33, 1.47)
    margin_v: float = 0.04
    # targets with margin on the specification's rows
    gain_target_db: float = 70.0
    noise_target_uvrms: float = 40.0
    # one unit of Ci, cap_mim_m3_1 drawn as a square
    capacitor_unit_um: float = 10.0
    # layout: fewest fingers of the pair, and the narrowest finger the routing takes
    pair_fingers_step: int = 4
    min_finger_um: float = 2.5
    roles: dict = field(default_factory=lambda: {
        "pair": Role("nfet_01v8", 1.0, 20.0, 12.5),
        "unit_n": Role("nfet_01v8", 2.0, 12.0, 8.0),
        "source_p": Role("pfet_01v8", 1.0, 14.0, 12.5),
        "cascode_p": Role("pfet_01v8", 1.0, 15.0, 12.5),
        "cascode_n": Role("nfet_01v8", 1.0, 18.0, 8.0),
        "sink_n": Role("nfet_01v8", 1.0, 14.0, 8.0),
        "bias_cascode_p": Role("pfet_01v8", 2.0, 0.0, 12.5),
        "bias_cascode_n": Role("nfet_01v8", 4.0, 0.0, 8.0),
    })


# Tables


class Tables:
    """The gm/ID tables of tt, ss and ff, looked up per device type at a process corner."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.loaded = {}
        for corner in ("tt", "ss", "ff"):
            try:
                self.loaded[corner] = tables.load(self.folder, corner)
            except tables.TableError as error:
                raise SizingError(str(error)) from None

    def table(self, process, model):
        if process not in PROCESS_TABLES:
            raise SizingError(f"no tables for process {process!r}")
        return self.loaded[PROCESS_TABLES[process][model]]

    def at_current(self, process, temperature, role, vds, current_a, width_um):
        try:
            found = self.table(process, role.model).at_current(role.model, temperature, role.length_um, _clip(vds), current_a / width_um)
        except tables.TableError as error:
            raise SizingError(str(error)) from None
        return _scaled(found, width_um)

    def at_gm_id(self, process, temperature, role, vds):
        try:
            return self.table(process, role.model).look_up(role.model, temperature, role.length_um, _clip(vds), role.gm_id)
        except tables.TableError as error:
            raise SizingError(str(error)) from None

    def at_gate(self, process, temperature, role, vds, vgs):
        try:
            return self.table(process, role.model).at_gate(role.model, temperature, role.length_um, _clip(vds), vgs)
        except tables.TableError as error:
            raise SizingError(str(error)) from None


def _clip(vds):
    """VDS within the tables' grid."""
    return min(max(vds, tables.DRAIN_VOLTAGES[0]), tables.DRAIN_VOLTAGES[-1])


def _scaled(found, width_um):
    scaled = dict(found)
    for key in tables.SCALED:
        scaled[key] = found[key] * width_um
    scaled["width_um"] = width_um
    return scaled


# Geometry


def fingers_for(width_um, role, step=1, minimum=1):
    """Fingers of at most the role's finger width, a multiple of step, and the finger width on a 0.01 um grid."""
    count = max(minimum, math.ceil(width_um / role.max_finger_um - 1e-9))
    count = step * math.ceil(count / step)
    finger = round(width_um / count, 2)
    return count, finger


@dataclass
class Group:
    model: str
    w: float
    l: float
    fingers: int

    @property
    def width(self):
        return self.w * self.fingers


@dataclass
class Amplifier:
    """A sized amplifier: groups, device counts, currents and the integrator around it."""

    groups: dict
    devices: dict
    tail_units: int
    source_units: int
    capacitor_units: int
    capacitor_f: float
    resistance: float


DEVICE_GROUPS = {
    "bias_diode": "bias_n",
    "tail": "bias_n",
    "bias_sink_p": "bias_n",
    "bias_sink_c": "bias_n",
    "bias_source_p": "source_p",
    "bias_source_n": "source_p",
    "bias_cascode_p": "cascode_bias_p",
    "bias_cascode_n": "cascode_bias_n",
    "input_plus": "input",
    "input_minus": "input",
    "source_left": "source_p",
    "source_right": "source_p",
    "cascode_p_left": "cascode_p",
    "cascode_p_right": "cascode_p",
    "cascode_n_left": "cascode_n",
    "cascode_n_right": "cascode_n",
    "sink_left": "sink_n",
    "sink_right": "sink_n",
}


# Operating point from the tables


def operating_point(amplifier, tables_, process, temperature, choices, out_v=None, vdd=1.8, vref=0.9):
    """Node voltages, branch currents and every device's small-signal values at one corner, from the tables.

    Each copy of a diode runs at the diode's VGS and its own VDS, so the mirror ratios carry the
    drain's effect. The tables hold no body effect, so each source above its body raises VGS by
    gmb / gm times VSB, to first order.
    """
    groups = amplifier.groups
    roles = choices.roles
    out_v = vref if out_v is None else out_v
    unit = choices.unit_a
    width = {name: group.width for name, group in groups.items()}

    def look(role, vds, current, group):
        return tables_.at_current(process, temperature, roles[role], vds, current, width[group])

    def copy(role, group, vgs, vds, count=1):
        found = tables_.at_gate(process, temperature, roles[role], _clip(vds), vgs)
        return count * found["id"] * width[group]

    def diode(role, group, current):
        found = look(role, FIRST_VDS, current, group)
        for _ in range(3):
            found = look(role, found["vgs"], current, group)
        found["vds"] = found["vgs"]
        return found

    # bias branches, each a copy of the unit diode or of the PMOS source diode
    bias_diode = diode("unit_n", "bias_n", unit)
    gate_n = bias_diode["vgs"]
    source_current = unit
    for _ in range(3):
        bias_source = diode("source_p", "source_p", source_current)
        source_current = copy("unit_n", "bias_n", gate_n, vdd - bias_source["vgs"])
    gate_p = bias_source["vgs"]
    cascode_p_current = unit
    cascode_n_current = unit
    for _ in range(3):
        bias_cascode_p = diode("bias_cascode_p", "cascode_bias_p", cascode_p_current)
        bias_cascode_n = diode("bias_cascode_n", "cascode_bias_n", cascode_n_current)
        cascode_p_current = copy("unit_n", "bias_n", gate_n, vdd - bias_cascode_p["vgs"])
        cascode_n_current = copy("source_p", "source_p", gate_p, vdd - bias_cascode_n["vgs"])

    # main branches with the body effect of the pair and both cascodes
    nodes = {"tail": 0.3, "fold": vdd - 0.2, "sink": 0.2, "out": out_v}
    for _ in range(6):
        tail_a = copy("unit_n", "bias_n", gate_n, nodes["tail"], amplifier.tail_units)
        source_a = copy("source_p", "source_p", gate_p, vdd - nodes["fold"], amplifier.source_units)
        pair_a = tail_a / 2
        cascode_a = source_a - pair_a
        if cascode_a <= 0:
            raise SizingError(f"the pair takes all of the folding current at {process}, {temperature:g} C")
        vds = {
            "pair": nodes["fold"] - nodes["tail"],
            "tail": nodes["tail"],
            "source": vdd - nodes["fold"],
            "cascode_p": nodes["fold"] - out_v,
            "cascode_n": out_v - nodes["sink"],
            "sink": nodes["sink"],
        }
        devices = {
            "pair": look("pair", vds["pair"], pair_a, "input"),
            "tail": _scaled_group(look("unit_n", vds["tail"], tail_a / amplifier.tail_units, "bias_n"), amplifier.tail_units),
            "source": _scaled_group(look("source_p", vds["source"], source_a / amplifier.source_units, "source_p"), amplifier.source_units),
            "cascode_p": look("cascode_p", vds["cascode_p"], cascode_a, "cascode_p"),
            "cascode_n": look("cascode_n", vds["cascode_n"], cascode_a, "cascode_n"),
            "sink": look("sink_n", vds["sink"], cascode_a, "sink_n"),
        }
        body = {name: devices[name]["gmb"] / devices[name]["gm"] for name in ("pair", "cascode_p", "cascode_n")}
        nodes = {
            "tail": (vref - devices["pair"]["vgs"]) / (1 + body["pair"]),
            "fold": vdd - (bias_cascode_p["vgs"] - devices["cascode_p"]["vgs"]) / (1 + body["cascode_p"]),
            "sink": (bias_cascode_n["vgs"] - devices["cascode_n"]["vgs"]) / (1 + body["cascode_n"]),
            "out": out_v,
        }
    devices.update({"bias_diode": bias_diode, "bias_source": bias_source, "bias_cascode_p": bias_cascode_p, "bias_cascode_n": bias_cascode_n})
    for name, value in vds.items():
        devices[name]["vds"] = value
    nodes["supply_a"] = 2 * source_a + cascode_p_current + source_current + cascode_n_current
    return nodes, devices


def _scaled_group(found, count):
    scaled = dict(found)
    for key in tables.SCALED:
        scaled[key] = found[key] * count
    scaled["width_um"] = found["width_um"] * count
    return scaled


def saturation(amplifier, tables_, process, temperature, choices):
    """The least VDS - vdsat of each current-carrying device over both ends of the swing."""
    least = {}
    for out_v in choices.swing_v:
        _, devices = operating_point(amplifier, tables_, process, temperature, choices, out_v)
        for name in ("pair", "tail", "source", "cascode_p", "cascode_n", "sink"):
            margin = devices[name]["vds"] - devices[name]["vdsat"]
            least[name] = min(margin, least.get(name, margin))
    return least


# Predicted figures


def transconductance(devices):
    """gm of the pair less the share of its current lost in the folding node's conductance."""
    pair, source, cascode_p = (devices[name] for name in ("pair", "source", "cascode_p"))
    cascode = cascode_p["gm"] + cascode_p["gmb"]
    return pair["gm"] * cascode / (cascode + source["gds"] + pair["gds"])


def dc_gain_db(devices):
    """Folded cascode with a cascoded mirror: its transconductance times the two cascoded output resistances in parallel."""
    pair, source, cascode_p, cascode_n, sink = (devices[name] for name in ("pair", "source", "cascode_p", "cascode_n", "sink"))
    upper = (cascode_p["gm"] + cascode_p["gmb"]) / cascode_p["gds"] / (source["gds"] + pair["gds"])
    lower = (cascode_n["gm"] + cascode_n["gmb"]) / cascode_n["gds"] / sink["gds"]
    return 20 * math.log10(transconductance(devices) * upper * lower / (upper + lower))


def noise_uvrms(devices, exponents, band=BAND_HZ):
    """Input noise over the band: the pair, the folding sources and the mirror sinks of both sides."""
    start, stop = band
    gm = devices["pair"]["gm"]
    power = 0.0
    for name in ("pair", "source", "sink"):
        device = devices[name]
        power += 2 * device["sid_thermal"] / gm**2 * (stop - start)
        # flicker density at 1 kHz from the table, falling as f^-ef of the kit's bin
        density = 2 * device["sid_flicker"] / gm**2
        slope = exponents[name]
        at = tables.FLICKER_HZ
        power += hand.flicker_power(density * (at / start) ** slope, density * (at / stop) ** slope, band)
    return math.sqrt(power) * 1e6


def loop_gain(gm, resistance_half, capacitor_f, load_f):
    return gm * resistance_half * capacitor_f / (capacitor_f + load_f)


def supply_a(amplifier, choices):
    """Current from vdd by design: both folding sources and the three bias branches."""
    unit = choices.unit_a
    return 2 * amplifier.source_units * unit + 3 * unit


def predict(amplifier, tables_, corner, choices, channel, capacitor_f=None, resistance=None, values=None):
    """gm of the pair, DC gain, input noise, and loop gain and k in the integrator at one corner.

    With the budget's design values it also gives the integrator's bend: the tanh pair's bound at
    the amplifier's transconductance plus the bend of the gain at the end of the swing.
    """
    _, devices = operating_point(amplifier, tables_, corner.process, corner.temp, choices)
    exponents = {name: kit.flicker_exponent(amplifier.groups[group].model, amplifier.groups[group].w, amplifier.groups[group].l)
                 for name, group in (("pair", "input"), ("source", "source_p"), ("sink", "sink_n"))}
    capacitor_f = capacitor_f or amplifier.capacitor_f
    resistance = resistance or amplifier.resistance
    gain = loop_gain(transconductance(devices), resistance / 2, capacitor_f, channel.comparator_load_f)
    found = {
        "gm_input_us": devices["pair"]["gm"] * 1e6,
        "dc_gain_db": dc_gain_db(devices),
        "input_noise_uvrms": noise_uvrms(devices, exponents),
        "loop_gain_db": 20 * math.log10(gain),
        "charge_fraction": gain / (1 + gain),
    }
    if values is not None:
        found["nonlinearity_pct"] = bend_pct(amplifier, tables_, corner, choices, channel, values, devices, capacitor_f, resistance)
    return found


def bend_pct(amplifier, tables_, corner, choices, channel, values, devices, capacitor_f, resistance):
    """The integrator's bend: the tanh pair's bound plus the gain drop at the end of the swing."""
    transconductance_ = transconductance(devices)
    slope_voltage = channel.slope_factor * budget.thermal_voltage(corner.temp)
    currents = list(channel.transfer_currents_a)
    outputs = budget.integrator_outputs(transconductance_, slope_voltage, resistance / 2, capacitor_f, channel, values)
    pair = budget.nonlinearity_pct(currents, outputs, channel.swing_v)
    end = max(abs(output) for output in outputs)
    gains = []
    for out_v in (channel.vref - end, channel.vref + end):
        _, held = operating_point(amplifier, tables_, corner.process, corner.temp, choices, out_v)
        gains.append(10 ** (dc_gain_db(held) / 20))
    return pair + budget.gain_bend_pct(min(gains), end, resistance / 2, capacitor_f, channel, values)


# Sizing


def group_for(role, width_um, choices, step=1):
    fingers, finger = fingers_for(width_um, role, step)
    if finger < choices.min_finger_um:
        fingers = max(step, step * math.floor(width_um / choices.min_finger_um / step))
        finger = round(width_um / fingers, 2)
    if finger < choices.min_finger_um:
        raise SizingError(f"{role.model} of {width_um:.2f} um total is narrower than one finger of {choices.min_finger_um} um")
    return Group(role.model, finger, role.length_um, fingers)


def build(tail_units, capacitor_f, resistance, tables_, choices):
    """Every group of the amplifier for a tail of so many units and a Ci."""
    roles = choices.roles
    unit = choices.unit_a
    groups = {}

    # unit device of the NMOS mirrors and of the PMOS sources, at their inversion levels
    unit_n = tables_.at_gm_id("tt", NOMINAL_TEMP, roles["unit_n"], 0.3)
    groups["bias_n"] = group_for(roles["unit_n"], unit / unit_n["id"], choices)
    source = tables_.at_gm_id("tt", NOMINAL_TEMP, roles["source_p"], 0.2)
    groups["source_p"] = group_for(roles["source_p"], unit / source["id"], choices)

    # the pair at its inversion level, in whole steps of fingers for the layout's segments
    pair_a = tail_units * unit / 2
    pair_density = tables_.at_gm_id("tt", NOMINAL_TEMP, roles["pair"], 1.0)["id"]
    fingers, finger = fingers_for(pair_a / pair_density, roles["pair"], choices.pair_fingers_step, choices.pair_fingers_step)
    groups["input"] = Group(roles["pair"].model, finger, roles["pair"].length_um, fingers)

    # folding sources carry the pair's current and the cascode branch
    source_units = math.ceil((pair_a + choices.cascode_a) / unit - 1e-9)
    cascode_a = source_units * unit - pair_a

    # cascodes and the mirror at their inversion levels
    for name, vds in (("cascode_p", 0.5), ("cascode_n", 0.5), ("sink_n", 0.2)):
        found = tables_.at_gm_id("tt", NOMINAL_TEMP, roles[name], vds)
        groups[name] = group_for(roles[name], cascode_a / found["id"], choices)

    # cascode bias diodes: each splits the headroom at its end of the swing evenly above the two vdsat
    for cascode_role, lower_role, lower_group, lower_a, diode_role, diode_group, headroom in (
        ("cascode_p", "source_p", "source_p", unit, "bias_cascode_p", "cascode_bias_p", VDD - choices.swing_v[1]),
        ("cascode_n", "sink_n", "sink_n", cascode_a, "bias_cascode_n", "cascode_bias_n", choices.swing_v[0]),
    ):
        lower = tables_.at_current("tt", NOMINAL_TEMP, roles[lower_role], 0.2, lower_a, groups[lower_group].width)
        cascode = tables_.at_current("tt", NOMINAL_TEMP, roles[cascode_role], 0.4, cascode_a, groups[cascode_role].width)
        spare = (headroom - lower["vdsat"] - cascode["vdsat"]) / 2
        if spare < choices.margin_v:
            raise SizingError(f"{cascode_role} and {lower_role} leave {spare * 1e3:.0f} mV each at the end of the swing, less than {choices.margin_v * 1e3:.0f} mV")
        below = lower["vdsat"] + spare
        gate = cascode["vgs"] + below * (1 + cascode["gmb"] / cascode["gm"])
        diode = tables_.at_gate("tt", NOMINAL_TEMP, roles[diode_role], gate, gate)
        groups[diode_group] = group_for(roles[diode_role], unit / diode["id"], choices)

    counts = {"tail": tail_units, "source_left": source_units, "source_right": source_units}
    devices = {name: {"group": group, "count": counts.get(name, 1)} for name, group in DEVICE_GROUPS.items()}
    return Amplifier(groups, devices, tail_units, source_units, 0, capacitor_f, resistance)


def size(budget_result, tables_, corners, choices=Choices(), channel=budget.Channel()):
    """Size the amplifier for the integrator; returns the amplifier and the loop needs it was sized for.

    The tail grows in steps of two units until the pair's gm, from the finished amplifier's own
    operating point, is the margin over the budget's least gm at every corner. Ci is then sized in
    whole units for the full swing at tt with the current that reaches it, and the two repeat until
    the unit count settles.
    """
    values = budget_result.values
    resistances = {row.corner.name: row.resistance for row in budget_result.rows}
    unit_f = kit.load_capacitor().capacitance(choices.capacitor_unit_um, choices.capacitor_unit_um)
    capacitor_units = max(1, round(values.integrating_capacitor_f / unit_f))
    seen = []
    for _ in range(20):
        capacitor = capacitor_units * unit_f
        needs = {corner.name: budget.loop_need(corner, resistances[corner.name], capacitor, channel, values) for corner in corners}
        amplifier = None
        for tail_units in range(2, 200, 2):
            candidate = build(tail_units, capacitor, resistances["tt"], tables_, choices)
            if all(_transconductance(candidate, tables_, corner, choices) >= choices.loop_margin * needs[corner.name].gm for corner in corners):
                amplifier = candidate
                break
        if amplifier is None:
            raise SizingError("no tail current up to 2 mA gives the pair the gm that the loop needs")

        # Ci for the full swing at tt with the current that reaches it
        gm_tt = _transconductance(amplifier, tables_, next(corner for corner in corners if corner.name == "tt"), choices)
        units = capacitor_units_for(gm_tt, capacitor, resistances["tt"], unit_f, channel, values)
        if units == capacitor_units:
            amplifier.capacitor_units = units
            return amplifier, needs
        seen.append(capacitor_units)
        if units in seen:
            # a rounding step can swing between two counts; the larger keeps the swing within 1.0 V
            cycle = seen[seen.index(units):]
            if max(cycle) != capacitor_units:
                capacitor_units = max(cycle)
                continue
            amplifier.capacitor_units = capacitor_units
            return amplifier, needs
        capacitor_units = units
    raise SizingError("Ci and the tail current do not settle")


def capacitor_units_for(gm, capacitor, resistance, unit_f, channel, values):
    """Whole Ci units for the full swing at tt, from the output that a Ci of the given value reaches."""
    slope_voltage = channel.slope_factor * budget.thermal_voltage(NOMINAL_TEMP)
    outputs = budget.integrator_outputs(gm, slope_voltage, resistance / 2, capacitor, channel, values)
    wanted = capacitor * 2 * max(abs(output) for output in outputs) / channel.swing_v
    return max(1, round(wanted / unit_f))


def _transconductance(amplifier, tables_, corner, choices):
    _, devices = operating_point(amplifier, tables_, corner.process, corner.temp, choices)
    return transconductance(devices)


# Two-stage study


def two_stage_study(amplifier, tables_, choices, channel, loop_target, resistance_half, pixel_f, single_gm):
    """The current of a Miller two-stage amplifier that gives the same flat loop gain.

    The flat loop gain is gm1 x R/2 x Ci / Cc, so the loop crosses over at T x f_p, where f_p is the pole
    of R/2 with Ci and the pixel capacitance. The second stage's pole, gm2 over its load, must lie at
    2.5 times that crossover for about 60 degrees, with the load the comparator, Ci in series with the
    pixel node, and the first stage's output loading it through Cc.
    """
    capacitor = amplifier.capacitor_f
    rows = []
    for ratio in (2, 4, 8):
        miller = capacitor / ratio
        gm1 = loop_target * miller / (resistance_half * capacitor)
        crossover = loop_target / (2 * math.pi * resistance_half * (capacitor + pixel_f))
        load = channel.comparator_load_f + capacitor * pixel_f / (capacitor + pixel_f)
        first_node = 0.3e-12
        effective = load + first_node + first_node * load / miller
        gm2 = 2.5 * 2 * math.pi * crossover * effective
        pair = tables_.at_gm_id("tt", NOMINAL_TEMP, choices.roles["pair"], 1.0)
        second = tables_.at_gm_id("tt", NOMINAL_TEMP, choices.roles["source_p"], 0.9)
        # the second stage carries the output current, so one unit in each cascode branch is enough
        first_a = 2 * gm1 / pair["gm_id"] + 2 * choices.unit_a + 3 * choices.unit_a
        second_a = gm2 / second["gm_id"] + choices.unit_a
        rows.append({"miller_pf": miller * 1e12, "gm1_us": gm1 * 1e6, "crossover_mhz": crossover / 1e6,
                     "white_noise_ratio": math.sqrt(single_gm / gm1),
                     "gm2_us": gm2 * 1e6, "first_ua": first_a * 1e6, "second_ua": second_a * 1e6,
                     "total_ua": (first_a + second_a) * 1e6})
    return rows


# Command


def write_sizes(path, amplifier, inputs, predictions, study):
    groups = {name: {"model": group.model, "w": group.w, "l": group.l, "fingers": group.fingers} for name, group in amplifier.groups.items()}
    data = {
        "cell": "ota",
        "written_by": "aardvark-sizer size ota (aardvark_sizer/amplifier.py); do not edit, run the command",
        "inputs": inputs,
        "bias_current_ua": inputs["unit_ua"],
        "groups": groups,
        "devices": amplifier.devices,
        "integrator": {
            "capacitor_units": amplifier.capacitor_units,
            "capacitor_unit_um": inputs["capacitor_unit_um"],
            "capacitor_pf": round(amplifier.capacitor_f * 1e12, 4),
            "resistance_kohm": round(amplifier.resistance / 1e3, 4),
        },
        "predictions": predictions,
        "two_stage_study": study,
    }
    Path(path).write_text(json.dumps(data, indent=2) + "\n")


def run(root, output=None, table_folder=None, choices=Choices(), channel=budget.Channel()):
    root = Path(root)
    try:
        specification = Specification(root)
        result = budget.run(root, channel, with_supply=False)
    except (budget.BudgetError, kit.KitError, SpecificationError) as error:
        raise SizingError(str(error)) from None
    folder = Path(table_folder) if table_folder else root / "build/gmid"
    tables_ = Tables(folder)
    corners = specification.corners
    try:
        amplifier, needs = size(result, tables_, corners, choices, channel)
    except kit.KitError as error:
        raise SizingError(str(error)) from None

    # predictions at every corner, with the integrator's own Ci and R/2
    resistances = {row.corner.name: row.resistance for row in result.rows}
    predictions = {}
    margins = {}
    unit_um = choices.capacitor_unit_um
    capacitor_kit = kit.load_capacitor()
    for corner in corners:
        capacitor_f = amplifier.capacitor_units * capacitor_kit.capacitance(unit_um, unit_um, corner.cap)
        figures = predict(amplifier, tables_, corner, choices, channel, capacitor_f, resistances[corner.name], result.values)
        figures["loop_need"] = needs[corner.name].loop_gain
        predictions[corner.name] = {key: round(value, 4) for key, value in figures.items()}
        margins[corner.name] = saturation(amplifier, tables_, corner.process, corner.temp, choices)
    study = two_stage_study(amplifier, tables_, choices, channel, 10 ** (predictions["tt"]["loop_gain_db"] / 20),
                            resistances["tt"] / 2, channel.pixel_capacitance_f, predictions["tt"]["gm_input_us"] * 1e-6)
    inputs = {
        "tables": str(_relative(folder, root)),
        "budget": "aardvark-sizer budget",
        "unit_ua": choices.unit_a * 1e6,
        "loop_margin": choices.loop_margin,
        "cascode_ua": choices.cascode_a * 1e6,
        "swing_v": list(choices.swing_v),
        "capacitor_unit_um": choices.capacitor_unit_um,
        "pixel_pf": channel.pixel_capacitance_f * 1e12,
        "load_pf": channel.comparator_load_f * 1e12,
        "roles": {name: asdict(role) for name, role in choices.roles.items()},
    }
    output = Path(output) if output else root / "sizes/ota.json"
    return amplifier, needs, predictions, margins, study, inputs, output


def _relative(path, root):
    try:
        return Path(path).resolve().relative_to(Path(root).resolve())
    except ValueError:
        return path


def report(amplifier, needs, predictions, margins, study, choices=Choices()):
    lines = ["ota sized for the integrator from the gm/ID tables (single folded-cascode stage)"]
    lines.append(f"tail {amplifier.tail_units} x {choices.unit_a * 1e6:g} uA, each folding source {amplifier.source_units} x {choices.unit_a * 1e6:g} uA, "
                 f"supply {supply_a(amplifier, choices) * 1e6:.0f} uA at design")
    lines.append(f"Ci {amplifier.capacitor_units} units of cap_mim_m3_1 {choices.capacitor_unit_um:g} x {choices.capacitor_unit_um:g} um, "
                 f"{amplifier.capacitor_f * 1e12:.3f} pF; R {amplifier.resistance / 1e3:.3f} kOhm at tt")
    lines.append(f"{'group':<16} {'model':<10} {'W/finger':>8} {'L':>5} {'fingers':>7} {'W total':>8}")
    for name, group in amplifier.groups.items():
        lines.append(f"{name:<16} {group.model:<10} {group.w:>8.2f} {group.l:>5g} {group.fingers:>7d} {group.width:>8.2f}")
    lines += ["", "predictions (tables), the integrator with Ci and R/2 at each corner's capacitance and resistance:"]
    lines.append(f"{'corner':<8} {'gm uS':>8} {'gain dB':>8} {'noise uV':>9} {'T':>6} {'T need':>7} {'k':>6} {'bend %':>7}")
    for name, figures in predictions.items():
        lines.append(f"{name:<8} {figures['gm_input_us']:>8.1f} {figures['dc_gain_db']:>8.2f} {figures['input_noise_uvrms']:>9.2f} "
                     f"{10 ** (figures['loop_gain_db'] / 20):>6.2f} {figures['loop_need']:>7.2f} {figures['charge_fraction']:>6.3f} "
                     f"{figures['nonlinearity_pct']:>7.4f}")
    lines += ["", f"least VDS - vdsat over the swing {choices.swing_v[0]:g} V to {choices.swing_v[1]:g} V (V):"]
    names = list(next(iter(margins.values())))
    lines.append(f"{'corner':<8}" + "".join(f" {name:>9}" for name in names))
    for corner, least in margins.items():
        lines.append(f"{corner:<8}" + "".join(f" {least[name]:>9.3f}" for name in names))
    lines += ["", "two-stage study: a Miller second stage with the same flat loop gain at tt"]
    lines.append(f"{'Cc pF':>6} {'gm1 uS':>7} {'crossover MHz':>14} {'gm2 uS':>7} {'stage 1 uA':>11} {'stage 2 uA':>11} {'total uA':>9} {'white noise':>12}")
    for row in study:
        lines.append(f"{row['miller_pf']:>6.2f} {row['gm1_us']:>7.0f} {row['crossover_mhz']:>14.1f} {row['gm2_us']:>7.0f} "
                     f"{row['first_ua']:>11.0f} {row['second_ua']:>11.0f} {row['total_ua']:>9.0f} {row['white_noise_ratio']:>11.2f}x")
    return "\n".join(lines)


def checked(predictions, margins, choices=Choices()):
    """Targets the sizing must meet; each miss is a line."""
    misses = []
    for corner, figures in predictions.items():
        if figures["dc_gain_db"] < choices.gain_target_db:
            misses.append(f"{corner}: DC gain {figures['dc_gain_db']:.2f} dB under the target {choices.gain_target_db:g} dB")
        if figures["input_noise_uvrms"] > choices.noise_target_uvrms:
            misses.append(f"{corner}: noise {figures['input_noise_uvrms']:.2f} uV over the target {choices.noise_target_uvrms:g} uV")
        if 10 ** (figures["loop_gain_db"] / 20) < figures["loop_need"] * choices.loop_margin * 0.999:
            misses.append(f"{corner}: loop gain under {choices.loop_margin:g} times the need")
        for name, margin in margins[corner].items():
            if margin < 0:
                misses.append(f"{corner}: {name} leaves saturation at the swing ends ({margin:.3f} V)")
    return misses


# Predictions of a written sizing, for aardvark-sizer check

CHECK_CORNERS = ("tt", "ss", "ff")


def load_amplifier(path, choices=Choices()):
    """An Amplifier from a sizes file that aardvark-sizer size wrote."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise SizingError(f"{path}: cannot read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise SizingError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    try:
        groups = {name: Group(group["model"], group["w"], group["l"], group["fingers"]) for name, group in data["groups"].items()}
        devices = data["devices"]
        integrator = data["integrator"]
        unit_f = kit.load_capacitor().capacitance(integrator["capacitor_unit_um"], integrator["capacitor_unit_um"])
        return Amplifier(
            groups=groups,
            devices=devices,
            tail_units=devices["tail"]["count"],
            source_units=devices["source_right"]["count"],
            capacitor_units=integrator["capacitor_units"],
            capacitor_f=integrator["capacitor_units"] * unit_f,
            resistance=integrator["resistance_kohm"] * 1e3,
        )
    except (KeyError, TypeError, AttributeError) as error:
        raise SizingError(f"{path}: not a sizing written by aardvark-sizer size ({error!r} is missing)") from None


def check_predictions(root, table_folder=None, choices=Choices(), channel=budget.Channel()):
    """Predicted figures of the written sizing at tt, ss and ff at 27 C, and the circuit they assume.

    The integrator around the amplifier is ideal here: Ci of its nominal value, both resistors of
    the budget's value at tt, the pixel capacitance and the comparator load.
    """
    root = Path(root)
    amplifier = load_amplifier(root / "sizes/ota.json", choices)
    tables_ = Tables(Path(table_folder) if table_folder else root / "build/gmid")
    circuit = {
        "capacitor_f": amplifier.capacitor_f,
        "resistance": amplifier.resistance,
        "pixel_f": channel.pixel_capacitance_f,
        "load_f": channel.comparator_load_f,
        "bias_a": choices.unit_a,
    }
    predictions = {}
    for process in CHECK_CORNERS:
        corner = kit.Corner(process, process, NOMINAL_TEMP, None)
        try:
            predictions[process] = predict(amplifier, tables_, corner, choices, channel)
        except kit.KitError as error:
            raise SizingError(str(error)) from None
    return predictions, circuit
