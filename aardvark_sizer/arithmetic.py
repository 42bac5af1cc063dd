"""Front-end arithmetic of the readout channel."""

import math
import numbers

import sympy

rows, columns, frame_rate, pixel_rate = sympy.symbols("rows columns frame_rate pixel_rate", positive=True)
clock_rate, integration_time = sympy.symbols("clock_rate integration_time", positive=True)
heating_slope, heating_current = sympy.symbols("heating_slope heating_current", positive=True)
charge, capacitor, swing, current = sympy.symbols("charge capacitor swing current", positive=True)
span, levels, step, residual = sympy.symbols("span levels step residual", positive=True)

# Equations of the readout
PIXEL_RATE = sympy.Eq(pixel_rate, rows * columns * frame_rate)
INTEGRATION = sympy.Eq(integration_time, 1 / clock_rate / 2)
SELF_HEATING = sympy.Eq(heating_current, heating_slope * integration_time)
CHARGE = sympy.Eq(capacitor * swing, current * integration_time)
STEP = sympy.Eq(step, span / levels)
RESIDUAL = sympy.Eq(residual, step / 2)


class InputError(ValueError):
    pass


def solve(equation, unknown, **known):
    """Solve one equation for one unknown, with every other symbol given as a positive number."""
    values = {}
    for symbol in equation.free_symbols - {unknown}:
        if known.get(symbol.name) is None:
            raise InputError(f"{symbol.name} is missing")
        values[symbol] = _check_positive(symbol.name, known[symbol.name])
    extra = set(known) - {symbol.name for symbol in equation.free_symbols}
    if extra:
        raise InputError(f"not used by this equation: {', '.join(sorted(extra))}")
    solutions = sympy.solve(equation.subs(values), unknown)
    if len(solutions) != 1:
        raise InputError(f"{unknown.name} has {len(solutions)} solutions")
    return float(solutions[0])


def pixel_rate_hz(rows_, columns_, frame_rate_hz):
    rows_, columns_ = _check_count("rows", rows_), _check_count("columns", columns_)
    return solve(PIXEL_RATE, pixel_rate, rows=rows_, columns=columns_, frame_rate=frame_rate_hz)


def clock_rate_hz(pixel_rate_, grid_hz=1e6):
    """The clock runs at a round rate at or above the pixel rate, so a frame fits in its period."""
    _check_positive("pixel_rate", pixel_rate_)
    _check_positive("grid", grid_hz)
    return math.ceil(pixel_rate_ / grid_hz - 1e-9) * grid_hz


def integration_time_s(clock_rate_):
    return solve(INTEGRATION, integration_time, clock_rate=clock_rate_)


def self_heating_current_a(slope_a_per_s, time_s):
    return solve(SELF_HEATING, heating_current, heating_slope=slope_a_per_s, integration_time=time_s)


def integrating_capacitor_f(current_a, time_s, swing_v):
    return solve(CHARGE, capacitor, current=current_a, integration_time=time_s, swing=swing_v)


def paper_residual_a(span_a, bits):
    """Half an LSB in the paper's count: 2^bits steps over twice the span."""
    bits = _check_count("bits", bits)
    _check_positive("span", span_a)
    full_step = solve(STEP, step, span=2 * span_a, levels=2**bits)
    return solve(RESIDUAL, residual, step=full_step)


def channel_lsb_a(full_scale_a, top_code):
    """The channel's LSB: the current at the top magnitude code over that code."""
    top_code = _check_count("top code", top_code)
    return solve(STEP, step, span=full_scale_a, levels=top_code)


def channel_residual_a(full_scale_a, top_code):
    return solve(RESIDUAL, residual, step=channel_lsb_a(full_scale_a, top_code))


def _check_positive(name, value):
    """A positive finite real, Python's or numpy's, as a float; a truth value is no number."""
    if value is None or isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise InputError(f"{name} = {value!r} is not a number")
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise InputError(f"{name} = {value!r} must be positive")
    return value


def _check_count(name, value):
    """A positive whole count, such as rows, columns or bits, as an int."""
    number = _check_positive(name, value)
    if not number.is_integer():
        raise InputError(f"{name} = {value!r} must be a whole number")
    return int(number)
