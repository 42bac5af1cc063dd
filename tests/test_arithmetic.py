"""Tests of the front-end arithmetic with the paper's and the channel's numbers."""

import numpy
import pytest
import sympy

from aardvark_sizer import arithmetic


# Paper's numbers, equations (1) and (2)


def test_paper_pixel_rate():
    assert arithmetic.pixel_rate_hz(256, 256, 30) == pytest.approx(1.966e6, rel=1e-3)


def test_paper_clock_and_integration_time():
    clock = arithmetic.clock_rate_hz(arithmetic.pixel_rate_hz(256, 256, 30))
    assert clock == 2e6
    assert arithmetic.integration_time_s(clock) == pytest.approx(250e-9)


def test_paper_self_heating():
    assert arithmetic.self_heating_current_a(0.463e-6 / 1e-6, 250e-9) == pytest.approx(0.116e-6, rel=3e-3)


def test_paper_integrating_capacitor():
    assert arithmetic.integrating_capacitor_f(41.6e-6, 250e-9, 1.0) == pytest.approx(10.4e-12)


def test_paper_residual():
    assert arithmetic.paper_residual_a(41.6e-6, 7) == pytest.approx(0.325e-6)


# Channel's own values


def test_channel_lsb_and_residual():
    assert arithmetic.channel_lsb_a(16e-6, 63) == pytest.approx(0.254e-6, rel=1e-3)
    assert arithmetic.channel_residual_a(16e-6, 63) == pytest.approx(0.127e-6, rel=1e-3)


def test_channel_integrating_capacitor():
    # 16 uA for 250 ns over half of the 1.0 V swing
    assert arithmetic.integrating_capacitor_f(16e-6, 250e-9, 0.5) == pytest.approx(8e-12)


def test_charge_equation_solved_for_current():
    current = arithmetic.solve(arithmetic.CHARGE, arithmetic.current, capacitor=10.4e-12, swing=1.0, integration_time=250e-9)
    assert current == pytest.approx(41.6e-6)


def test_frame_equation_solved_for_frame_rate():
    rate = arithmetic.solve(arithmetic.PIXEL_RATE, arithmetic.frame_rate, rows=256, columns=256, pixel_rate=1966080.0)
    assert rate == pytest.approx(30)


def test_clock_steps_up_just_past_the_grid():
    assert arithmetic.clock_rate_hz(2.0e6) == 2e6
    assert arithmetic.clock_rate_hz(2.001e6) == 3e6


def test_equations_are_readable():
    assert str(arithmetic.CHARGE) == "Eq(capacitor*swing, current*integration_time)"
    assert isinstance(arithmetic.RESIDUAL, sympy.Eq)


# Bad inputs


@pytest.mark.parametrize("value", [0, -1e-6, None, float("nan"), "41.6u", True])
def test_bad_capacitor_input_fails(value):
    with pytest.raises(arithmetic.InputError):
        arithmetic.integrating_capacitor_f(value, 250e-9, 1.0)


@pytest.mark.parametrize(
    "call",
    [
        lambda: arithmetic.pixel_rate_hz(0, 256, 30),
        lambda: arithmetic.pixel_rate_hz(256, 256, -30),
        lambda: arithmetic.clock_rate_hz(0),
        lambda: arithmetic.clock_rate_hz(None),
        lambda: arithmetic.integration_time_s(-2e6),
        lambda: arithmetic.self_heating_current_a(0.463, 0),
        lambda: arithmetic.paper_residual_a(41.6e-6, 0),
        lambda: arithmetic.paper_residual_a(-41.6e-6, 7),
        lambda: arithmetic.paper_residual_a(41.6e-6, 7.5),
        lambda: arithmetic.channel_lsb_a(16e-6, 0),
        lambda: arithmetic.channel_residual_a(0, 63),
    ],
)
def test_zero_or_negative_input_fails(call):
    with pytest.raises(arithmetic.InputError):
        call()


def test_missing_input_fails():
    with pytest.raises(arithmetic.InputError, match="swing is missing"):
        arithmetic.solve(arithmetic.CHARGE, arithmetic.capacitor, current=1e-6, integration_time=1e-7)


def test_unused_input_fails():
    with pytest.raises(arithmetic.InputError, match="not used"):
        arithmetic.solve(arithmetic.STEP, arithmetic.step, span=1e-6, levels=63, swing=1.0)


# numpy numbers and whole counts


def test_numpy_numbers_are_taken():
    assert arithmetic.pixel_rate_hz(numpy.int64(128), numpy.int32(256), numpy.float64(30)) == pytest.approx(983040)
    assert arithmetic.integrating_capacitor_f(numpy.float32(16e-6), 250e-9, numpy.float64(0.5)) == pytest.approx(8e-12, rel=1e-6)
    assert arithmetic.paper_residual_a(41.6e-6, numpy.int64(7)) == pytest.approx(0.325e-6)
    assert arithmetic.channel_lsb_a(16e-6, numpy.int16(63)) == pytest.approx(0.254e-6, rel=1e-3)


def test_whole_float_counts_are_taken():
    assert arithmetic.pixel_rate_hz(128.0, 256, 30) == pytest.approx(983040)


@pytest.mark.parametrize(
    "call, field",
    [
        (lambda: arithmetic.pixel_rate_hz(128.5, 256, 30), "rows"),
        (lambda: arithmetic.pixel_rate_hz(128, 255.5, 30), "columns"),
        (lambda: arithmetic.paper_residual_a(41.6e-6, 7.25), "bits"),
        (lambda: arithmetic.channel_lsb_a(16e-6, 62.5), "top code"),
    ],
)
def test_fractional_count_fails(call, field):
    with pytest.raises(arithmetic.InputError, match=f"^{field} = .* must be a whole number"):
        call()


def test_numpy_truth_value_is_no_number():
    with pytest.raises(arithmetic.InputError, match="rows = .* is not a number"):
        arithmetic.pixel_rate_hz(numpy.bool_(True), 256, 30)
