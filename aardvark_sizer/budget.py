"""Channel budget: bias headroom, the integrator's loop gain and the supply current."""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy
from scipy.optimize import brentq

from . import arithmetic, kit
from .specification import Specification, SpecificationError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15


@dataclass(frozen=True)
class Paper:
    """Inputs of A CMOS Readout Circuit for Uncooled Micro-Bolometer Arrays, Sections II.1 and III.2."""

    rows: int = 256
    columns: int = 256
    frame_rate_hz: float = 30.0
    heating_slope_a_per_s: float = 0.463e-6 / 1e-6
    span_a: float = 41.6e-6
    swing_v: float = 1.0
    bits: int = 7


@dataclass(frozen=True)
class Channel:
    """Design inputs of the channel that the specification does not give."""

    rows: int = 256
    columns: int = 256
    frame_rate_hz: float = 30.0
    clock_grid_hz: float = 1e6
    vdd: float = 1.8
    vref: float = 0.9
    swing_v: float = 1.0
    top_code: int = 63
    planted_offsets: tuple = (-0.10, -0.075, -0.05, -0.025, 0.0, 0.025, 0.05, 0.075, 0.10)
    transfer_currents_a: tuple = tuple(step * 2e-6 for step in range(-8, 9))
    pixel_capacitance_f: float = 2e-12
    comparator_load_f: float = 1e-12
    # weak-inversion slope factor of the input pair, at or below what the gm/ID tables give
    slope_factor: float = 1.4
    # share of the nonlinearity row for the pair's bend, the rest for the gain drop over the swing
    pair_share: float = 0.5
    bias_grid_a: float = 1e-6
    # ota_ac supply_ua at tt on the extracted ota (signoff run of the tool-sized amplifier)
    amplifier_supply_a: float = 219e-6
    # allowance until the comparator is sized
    comparator_supply_a: float = 10e-6


class BudgetError(Exception):
    pass


@dataclass
class Design:
    """Channel design values that follow from the arithmetic and the specification."""

    pixel_rate_hz: float
    clock_rate_hz: float
    integration_time_s: float
    self_heating_a: float
    full_scale_a: float
    lsb_a: float
    residual_a: float
    integrating_capacitor_f: float
    headroom_limit_a: float
    amplifier_offset_v: float
    nonlinearity_limit_pct: float
    supply_limit_a: float


def paper_figures(paper=Paper()):
    pixel_rate = arithmetic.pixel_rate_hz(paper.rows, paper.columns, paper.frame_rate_hz)
    clock = arithmetic.clock_rate_hz(pixel_rate)
    time = arithmetic.integration_time_s(clock)
    return {
        "pixel_rate_hz": pixel_rate,
        "clock_rate_hz": clock,
        "integration_time_s": time,
        "self_heating_a": arithmetic.self_heating_current_a(paper.heating_slope_a_per_s, time),
        "integrating_capacitor_f": arithmetic.integrating_capacitor_f(paper.span_a, time, paper.swing_v),
        "residual_a": arithmetic.paper_residual_a(paper.span_a, paper.bits),
    }


def design(specification, channel=Channel(), paper=Paper()):
    pixel_rate = arithmetic.pixel_rate_hz(channel.rows, channel.columns, channel.frame_rate_hz)
    clock = arithmetic.clock_rate_hz(pixel_rate, channel.clock_grid_hz)
    time = arithmetic.integration_time_s(clock)

    # full scale and limits from the rows
    lowest = [_bound(specification, row, "min", "uA") for row in ("dac_full_scale_source", "dac_full_scale_sink")]
    highest = [_bound(specification, row, "max", "uA") for row in ("dac_full_scale_source", "dac_full_scale_sink")]
    full_scale = (min(lowest) + max(highest)) / 2 * 1e-6
    return Design(
        pixel_rate_hz=pixel_rate,
        clock_rate_hz=clock,
        integration_time_s=time,
        self_heating_a=arithmetic.self_heating_current_a(paper.heating_slope_a_per_s, time),
        full_scale_a=full_scale,
        lsb_a=arithmetic.channel_lsb_a(full_scale, channel.top_code),
        residual_a=arithmetic.channel_residual_a(full_scale, channel.top_code),
        integrating_capacitor_f=arithmetic.integrating_capacitor_f(full_scale, time, channel.swing_v / 2),
        headroom_limit_a=min(lowest) * 1e-6,
        amplifier_offset_v=_bound(specification, "amplifier_offset_mismatch", "max", "mV") * 1e-3,
        nonlinearity_limit_pct=_bound(specification, "integrator_nonlinearity", "max", "% of 1.0 V"),
        supply_limit_a=_bound(specification, "supply_current", "max", "uA") * 1e-6,
    )


def _bound(specification, row, side, unit):
    try:
        value = specification.bound(row, side)
    except SpecificationError as error:
        raise BudgetError(str(error)) from None
    if specification.rows[row].get("unit") != unit:
        raise BudgetError(f"row {row} is in {specification.rows[row].get('unit')!r}, not {unit!r}")
    return value


# Bias headroom


@dataclass
class Headroom:
    corner: kit.Corner
    resistance: float
    bias_a: float
    planted_a: float
    amplifier_a: float
    mismatch_a: float
    half_lsb_a: float
    total_a: float = field(init=False)

    def __post_init__(self):
        self.total_a = self.planted_a + self.amplifier_a + self.mismatch_a + self.half_lsb_a


def largest_offset(offsets):
    """The largest offset current, as a fraction of the bias, of a bolometer drawn off by each fraction."""
    if not offsets:
        raise BudgetError("no planted offsets")
    fractions = []
    for offset in offsets:
        if not -1 < offset < 1:
            raise BudgetError(f"planted offset {offset} is not a fraction of the resistance")
        fractions.append(abs(1 / (1 + offset) - 1))
    return max(fractions)


def headroom(resistor, corners, nominal, bias_a, width, channel, values):
    """The headroom sum at every corner for a bias current chosen at the nominal corner."""
    if not bias_a > 0:
        raise BudgetError(f"bias current {bias_a!r} must be positive")
    length = resistor.length_for(channel.vref / bias_a, width, nominal)
    sigma_pair = math.sqrt(2) * resistor.sigma(width, length)
    offset = largest_offset(channel.planted_offsets)
    rows = []
    for corner in corners:
        resistance = resistor.resistance(width, length, corner)
        current = channel.vref / resistance
        rows.append(
            Headroom(
                corner=corner,
                resistance=resistance,
                bias_a=current,
                planted_a=offset * current,
                amplifier_a=values.amplifier_offset_v * 2 / resistance,
                mismatch_a=3 * sigma_pair * current,
                half_lsb_a=values.residual_a,
            )
        )
    return length, rows


def limiting(rows):
    """The row with the least headroom."""
    if not rows:
        raise BudgetError("no corners to judge")
    return max(rows, key=lambda row: row.total_a)


def holds(rows, limit_a):
    return limiting(rows).total_a <= limit_a


def choose_bias(resistor, corners, nominal, width, channel, values):
    """The largest bias on the grid whose headroom sum holds at every corner."""
    limit = values.headroom_limit_a
    step = channel.bias_grid_a
    count = 1
    if not holds(headroom(resistor, corners, nominal, step, width, channel, values)[1], limit):
        raise BudgetError(f"no bias current of {step * 1e6:g} uA or more holds the headroom sum at width {width} um")
    high = 2
    while holds(headroom(resistor, corners, nominal, high * step, width, channel, values)[1], limit):
        count, high = high, high * 2
        if high > 1e4:
            raise BudgetError("the headroom sum holds at every bias, so it cannot be right")
    while high - count > 1:
        middle = (count + high) // 2
        if holds(headroom(resistor, corners, nominal, middle * step, width, channel, values)[1], limit):
            count = middle
        else:
            high = middle
    return count * step


# Integrator loop gain


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def integrator_outputs(gm, slope_voltage, resistance_half, capacitor, channel, values):
    """Output change after the integration for each input current, with a tanh input pair.

    The sign is taken so that a current into the pixel node gives a positive change. A pair in weak
    inversion bends most for its gm, so this bounds the bend of a real pair.
    """
    tail = gm * 2 * slope_voltage
    share = capacitor / (capacitor + channel.comparator_load_f)
    outputs = []
    for current in channel.transfer_currents_a:

        def balance(voltage):
            return voltage / resistance_half + tail * share * math.tanh(voltage / (2 * slope_voltage)) - current

        span = abs(current) * resistance_half + 1e-9
        voltage = brentq(balance, -span, span, xtol=1e-15)
        charge = (current - voltage / resistance_half) * values.integration_time_s - channel.pixel_capacitance_f * voltage
        outputs.append(charge / capacitor - voltage)
    return outputs


def nonlinearity_pct(currents, outputs, swing_v=1.0):
    """Largest deviation from the least-squares line, in percent of the swing."""
    if len(currents) != len(outputs) or len(currents) < 3:
        raise BudgetError("a transfer needs three or more points")
    currents = numpy.asarray(currents, dtype=float)
    outputs = numpy.asarray(outputs, dtype=float)
    if not numpy.all(numpy.isfinite(outputs)):
        raise BudgetError("a transfer output is not finite")
    slope, offset = numpy.polyfit(currents, outputs, 1)
    return float(numpy.max(numpy.abs(outputs - (slope * currents + offset)))) / swing_v * 100


def loop_gain(gm, resistance_half, capacitor, channel):
    return gm * resistance_half * capacitor / (capacitor + channel.comparator_load_f)


def cubic_bend_pct(currents):
    """Bend of x^3 over the transfer's currents, scaled to 1 at the largest current."""
    largest = max(abs(current) for current in currents)
    points = [current / largest for current in currents]
    return nonlinearity_pct(points, [point**3 for point in points])


def gain_bend_pct(end_gain, end_voltage, resistance_half, capacitor, channel, values):
    """Bend from an amplifier gain that falls with the square of the output excursion to end_gain at end_voltage.

    The input error out / A(out) grows as the cube of the output. Over a linear ramp it leaves the
    pixel node's charge short by its time average (a quarter of the final error) through R/2, by its
    final value on the pixel capacitance, and it adds to the output once more.
    """
    if not end_gain > 0:
        raise BudgetError(f"end gain {end_gain!r} must be positive")
    factor = 1 + channel.pixel_capacitance_f / capacitor + values.integration_time_s / (4 * resistance_half * capacitor)
    return factor * end_voltage / end_gain * cubic_bend_pct(channel.transfer_currents_a)


@dataclass
class LoopNeed:
    corner: kit.Corner
    resistance_half: float
    gm: float
    loop_gain: float
    fraction: float
    nonlinearity_pct: float
    end_voltage: float
    end_gain: float


def loop_need(corner, resistance, capacitor, channel, values):
    """The least gm and end-of-swing gain that keep their shares of the nonlinearity row."""
    half = resistance / 2
    slope_voltage = channel.slope_factor * thermal_voltage(corner.temp)
    target = values.nonlinearity_limit_pct * channel.pair_share

    def bend(gm):
        outputs = integrator_outputs(gm, slope_voltage, half, capacitor, channel, values)
        return nonlinearity_pct(channel.transfer_currents_a, outputs, channel.swing_v)

    low, high = 1e-6, 1e-1
    if bend(high) > target:
        raise BudgetError(f"corner {corner.name}: no gm up to {high} S keeps the bend under {target} %")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if bend(middle) > target:
            low = middle
        else:
            high = middle
    gain = loop_gain(high, half, capacitor, channel)

    # least gain at the ends of the swing, where the bend is linear in 1 / A
    end_voltage = max(abs(output) for output in integrator_outputs(high, slope_voltage, half, capacitor, channel, values))
    share = values.nonlinearity_limit_pct * (1 - channel.pair_share)
    end_gain = gain_bend_pct(1.0, end_voltage, half, capacitor, channel, values) / share
    return LoopNeed(corner, half, high, gain, gain / (1 + gain), bend(high), end_voltage, end_gain)


def integrator_capacitor(rows, channel, values):
    """Ci that gives the full swing at tt for the current that reaches it, with the least gm found there."""
    tt = next((row for row in rows if row.corner.name == "tt"), None)
    if tt is None:
        raise BudgetError("no tt corner to size Ci at")
    capacitor = values.integrating_capacitor_f
    for _ in range(20):
        need = loop_need(tt.corner, tt.resistance, capacitor, channel, values)
        scaled = capacitor * 2 * need.end_voltage / channel.swing_v
        if abs(scaled - capacitor) < 1e-4 * capacitor:
            return scaled
        capacitor = scaled
    raise BudgetError("Ci does not settle for the full swing")


# Supply current


DAC_SIZES = "sizes/dac7.json"
DAC_FIELDS = ("vdd_ua", "full_source_vdd_ua", "full_scale_source_ua")


@dataclass(frozen=True)
class DacSupply:
    """The DAC's vdd current at -0 and at +63, where it sources its full scale."""

    zero_a: float
    full_source_a: float
    full_scale_a: float

    def sourcing_a(self, current):
        """Extra vdd current while sourcing a current: the source mirror's two sides grow with it."""
        return (self.full_source_a - self.zero_a) * current / self.full_scale_a


def dac_supplies(path, corners, shown=DAC_SIZES):
    """The DAC's vdd current at each corner, from the operating points that size dac7 writes."""
    try:
        sizes = json.loads(Path(path).read_text())
    except OSError as error:
        raise BudgetError(f"{shown}: cannot read ({error.strerror}), run aardvark-sizer size dac7") from None
    except json.JSONDecodeError as error:
        raise BudgetError(f"{shown}: not JSON ({error})") from None
    supply = sizes.get("supply") if isinstance(sizes, dict) else None
    found = supply.get("corners") if isinstance(supply, dict) else None
    if not isinstance(found, dict):
        raise BudgetError(f"{shown}: no supply.corners, run aardvark-sizer size dac7")
    supplies = {}
    for corner in corners:
        field_name = f"supply.corners.{corner.name}"
        entry = found.get(corner.name)
        if not isinstance(entry, dict):
            raise BudgetError(f"{shown}: no {field_name}, run aardvark-sizer size dac7")

        # the operating points must be at the specification's process and temperature
        temp = entry.get("temp")
        if entry.get("process") != corner.process or isinstance(temp, bool) or not isinstance(temp, (int, float)) or temp != corner.temp:
            raise BudgetError(f"{shown}: {field_name} was run at {entry.get('process')!r} and {temp!r} C, "
                              f"not at {corner.process} and {corner.temp:g} C as the specification gives")
        values = []
        for key in DAC_FIELDS:
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise BudgetError(f"{shown}: {field_name}.{key} is {value!r}, not a positive current")
            values.append(value * 1e-6)
        supplies[corner.name] = DacSupply(*values)
    return supplies


def cancelled(row, channel):
    """Output current of the DAC that cancels each planted offset at one corner, positive when it sources.

    A bolometer low in resistance draws more than the reference resistor gives, so the DAC sources the rest.
    """
    return [(1 / (1 + offset) - 1) * row.bias_a for offset in channel.planted_offsets]


def supply(row, channel, dac):
    """Branches of the channel's vdd current at one corner, for the pixel whose DAC code draws the most."""
    sourced = max(0.0, *cancelled(row, channel))
    return {
        "amplifier": channel.amplifier_supply_a,
        "reference resistor": (channel.vdd - channel.vref) / row.resistance,
        "DAC at -0": dac.zero_a,
        "DAC sourcing": dac.sourcing_a(sourced),
        "comparator": channel.comparator_supply_a,
    }


def largest_supply(supplies):
    """The corner whose branches add up to the most current."""
    if not supplies:
        raise BudgetError("no corners to add the supply at")
    return max(supplies, key=lambda name: sum(supplies[name].values()))


def stretch_line(total_a, limit_a):
    over = total_a - limit_a
    return f"stretch row: {'over by' if over > 0 else 'met with'} {abs(over) * 1e6:.1f} uA"


# Whole budget


@dataclass
class Budget:
    values: Design
    paper: dict
    width: float
    length: float
    bias_a: float
    rows: list
    widths: list
    capacitor: float
    needs: list
    supplies: dict
    dacs: dict


def run(root, channel=Channel(), paper=Paper(), resistor=None, with_supply=True, dac_sizes=None):
    """The whole budget; the sizers of the amplifier and the integrator leave out the supply, which needs the sized DAC."""
    specification = Specification(root)
    dac = dac_supplies(dac_sizes or Path(root) / DAC_SIZES, specification.corners) if with_supply else {}
    values = design(specification, channel, paper)
    resistor = resistor or kit.load_resistor()
    nominal = specification.corner("tt")

    # bias at each of the kit's widths, widest wins
    widths = []
    for width in resistor.widths:
        try:
            bias = choose_bias(resistor, specification.corners, nominal, width, channel, values)
        except BudgetError:
            widths.append((width, None, None))
            continue
        length, rows = headroom(resistor, specification.corners, nominal, bias, width, channel, values)
        widths.append((width, length, bias))
    held = [entry for entry in widths if entry[2] is not None]
    if not held:
        raise BudgetError("no resistor width holds the headroom sum")
    width, length, bias = max(held, key=lambda entry: (entry[2], -entry[0]))
    length, rows = headroom(resistor, specification.corners, nominal, bias, width, channel, values)

    capacitor = integrator_capacitor(rows, channel, values)
    needs = [loop_need(row.corner, row.resistance, capacitor, channel, values) for row in rows]
    supplies = {row.corner.name: supply(row, channel, dac[row.corner.name]) for row in rows} if with_supply else {}
    return Budget(values, paper_figures(paper), width, length, bias, rows, widths, capacitor, needs, supplies, dac)


def report(budget, channel=Channel()):
    values = budget.values
    paper = budget.paper
    lines = ["Front-end arithmetic (A CMOS Readout Circuit for Uncooled Micro-Bolometer Arrays, equations (1) and (2))"]
    lines.append(f"{'quantity':<36} {'paper':>12} {'channel':>12}")
    pairs = [
        ("pixel rate (MHz)", paper["pixel_rate_hz"] / 1e6, values.pixel_rate_hz / 1e6, "{:.4f}"),
        ("clock rate (MHz)", paper["clock_rate_hz"] / 1e6, values.clock_rate_hz / 1e6, "{:.3f}"),
        ("integration time (ns)", paper["integration_time_s"] * 1e9, values.integration_time_s * 1e9, "{:.1f}"),
        ("self-heating current (uA)", paper["self_heating_a"] * 1e6, values.self_heating_a * 1e6, "{:.4f}"),
        ("integrating capacitor (pF)", paper["integrating_capacitor_f"] * 1e12, values.integrating_capacitor_f * 1e12, "{:.2f}"),
        ("residual after calibration (uA)", paper["residual_a"] * 1e6, values.residual_a * 1e6, "{:.4f}"),
    ]
    for name, left, right, form in pairs:
        lines.append(f"{name:<36} {form.format(left):>12} {form.format(right):>12}")
    lines.append(f"channel full scale {values.full_scale_a * 1e6:.2f} uA at code {channel.top_code}, LSB {values.lsb_a * 1e6:.4f} uA")

    # headroom
    lines += ["", f"Bias headroom sum, limit {values.headroom_limit_a * 1e6:.2f} uA (res_xhigh_po {budget.width} um wide, {budget.length:.2f} um long)"]
    lines.append(f"{'corner':<8} {'temp':>5} {'R kOhm':>8} {'bias uA':>8} {'planted':>8} {'ampl':>6} {'3 sigma':>8} {'half LSB':>8} {'sum uA':>8} {'margin':>7}")
    worst = limiting(budget.rows)
    for row in budget.rows:
        mark = "  limits" if row is worst else ""
        lines.append(
            f"{row.corner.name:<8} {row.corner.temp:>5.0f} {row.resistance / 1e3:>8.3f} {row.bias_a * 1e6:>8.2f} "
            f"{row.planted_a * 1e6:>8.3f} {row.amplifier_a * 1e6:>6.3f} {row.mismatch_a * 1e6:>8.3f} {row.half_lsb_a * 1e6:>8.3f} "
            f"{row.total_a * 1e6:>8.3f} {(values.headroom_limit_a - row.total_a) * 1e6:>7.3f}{mark}"
        )
    lines.append(f"limiting corner: {worst.corner.name}")
    lines.append(f"chosen bias: {budget.bias_a * 1e6:.1f} uA at tt, R = {channel.vref / budget.bias_a / 1e3:.3f} kOhm")
    lines.append("width  length  largest bias")
    for width, length, bias in budget.widths:
        if bias is None:
            lines.append(f"{width:5.2f} {'':>7} {'none':>9} holds the sum")
        else:
            lines.append(f"{width:5.2f} {length:7.2f} {bias * 1e6:9.1f} uA")

    # loop gain
    pair = values.nonlinearity_limit_pct * channel.pair_share
    lines += ["", f"Integrator: loop gain for a pair bend of at most {pair:g} %, gain at the swing ends for the other {values.nonlinearity_limit_pct - pair:g} %",
              f"(Ci {budget.capacitor * 1e12:.2f} pF for {channel.swing_v:g} V at tt, load {channel.comparator_load_f * 1e12:g} pF, tanh pair with n = {channel.slope_factor})"]
    lines.append(f"{'corner':<8} {'R/2 kOhm':>9} {'gm uS':>8} {'loop gain':>10} {'k':>6} {'end V':>6} {'end gain dB':>12}")
    for need in budget.needs:
        lines.append(
            f"{need.corner.name:<8} {need.resistance_half / 1e3:>9.3f} {need.gm * 1e6:>8.1f} {need.loop_gain:>10.2f} "
            f"{need.fraction:>6.3f} {need.end_voltage:>6.3f} {20 * math.log10(need.end_gain):>12.1f}"
        )

    # supply
    names = list(budget.supplies)
    lines += ["", f"Supply current from vdd against the stretch row of {values.supply_limit_a * 1e6:g} uA",
              f"(DAC from the operating points of size dac7 in {DAC_SIZES}, comparator an allowance)"]
    lines.append(f"{'branch':<20}" + "".join(f" {name:>8}" for name in names))
    for branch in budget.supplies[names[0]]:
        lines.append(f"{branch:<20}" + "".join(f" {budget.supplies[name][branch] * 1e6:>8.1f}" for name in names))
    totals = {name: sum(budget.supplies[name].values()) for name in names}
    lines.append(f"{'total':<20}" + "".join(f" {totals[name] * 1e6:>8.1f}" for name in names))
    worst = largest_supply(budget.supplies)
    lines.append(f"largest total: {worst}")
    tt = next(row for row in budget.rows if row.corner.name == "tt")
    dac = budget.dacs["tt"]
    lines.append(f"DAC sourcing: the largest planted offset's cancel current times {(dac.full_source_a - dac.zero_a) / dac.full_scale_a:.3f} at tt, "
                 "from the DAC's vdd current at +63")
    lines.append("DAC at tt for each planted offset (uA out of the DAC, positive when sourcing, and uA from vdd):")
    lines.append("  " + ", ".join(f"{offset * 100:+.1f} %: {current * 1e6:+.2f}/{(dac.zero_a + dac.sourcing_a(max(current, 0))) * 1e6:.1f}"
                                  for offset, current in zip(channel.planted_offsets, cancelled(tt, channel))))
    lines.append(stretch_line(totals[worst], values.supply_limit_a))
    return "\n".join(lines)
