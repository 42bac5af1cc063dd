"""Tests of the DAC settling testbench, on DACs of ideal poles and a transistor-level stand-in."""

import math
import re
from pathlib import Path

import pytest

from aardvark_sizer import spice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/dac_settling.sp"
POLES = ROOT / "tests/cases/dac7_poles.spice"
MIRRORS = ROOT / "tests/cases/dac7_mirrors.spice"
RUNS = ROOT / "build/tests"
TIMES = [f"{side}{bit}" for side in ("source", "sink") for bit in range(6)] + ["fall"]

# each step as (sign, magnitude) before and after, sign 1 sourcing
STEPS = {
    "minus0_to_plus1": ((0, 0), (1, 1)),
    "minus0_to_minus1": ((0, 0), (0, 1)),
    "plus1_to_minus1": ((1, 1), (0, 1)),
    "plus3_to_plus4": ((1, 3), (1, 4)),
    "minus3_to_minus4": ((0, 3), (0, 4)),
    "minus0_to_plus0": ((0, 0), (1, 0)),
    "minus0_to_plus63": ((0, 0), (1, 63)),
    "minus0_to_minus63": ((0, 0), (0, 63)),
    "plus63_to_minus63": ((1, 63), (0, 63)),
}


def settling(netlist, folder, label, bench=BENCH):
    print(f"running dac_settling on {label}")
    found = spice.figures(spice.run(spice.bench_deck(bench, netlist), folder, "dac_settling"))
    print(f"  settling_error_lsb = {found.get('settling_error_lsb')}")
    return found


def poles(folder, times):
    # every other time constant stays at the stub's 40 ns
    text = POLES.read_text()
    for name, seconds in times.items():
        text, count = re.subn(rf"\b{name}=40n\b", f"{name}={seconds * 1e9:g}n", text)
        assert count == 1, name
    netlist = folder / "dac7_poles.spice"
    netlist.write_text(text)
    return netlist


def by_hand(step_lsb, tau):
    # charge of a single pole in the window, against the final current, in LSB x 250 ns
    # The bench's 1 ns edge delays the step by about 0.5 ns, which adds 1.3 % at 40 ns.
    return step_lsb * tau * (math.exp(-250e-9 / tau) - math.exp(-500e-9 / tau)) / 250e-9


def poles_by_hand(step, times):
    # bits that turn on rise on the pole of the new sign's side, bits that turn off fall on fall,
    # and the sign itself switches at once
    (_, first), (sign, second) = STEPS[step]
    side = "source" if sign else "sink"
    late = 0.0
    for bit in range(6):
        was, now = first >> bit & 1, second >> bit & 1
        if now and not was:
            late -= by_hand(1 << bit, times.get(f"{side}{bit}", 40e-9))
        elif was and not now:
            late += by_hand(1 << bit, times.get("fall", 40e-9))
    return abs(late)


def check_steps(found, times):
    for step in STEPS:
        assert found[f"settling_{step}_lsb"] == pytest.approx(poles_by_hand(step, times), rel=0.03, abs=1e-5), step
    assert found["settling_error_lsb"] == max(found[f"settling_{step}_lsb"] for step in STEPS)


@pytest.mark.parametrize("tau, passes", [(32e-9, True), (40e-9, False), (80e-9, False)])
def test_single_pole_by_hand(tmp_path, tau, passes):
    times = {name: tau for name in TIMES}
    found = settling(poles(tmp_path, times), tmp_path, f"poles of {tau * 1e9:g} ns")
    check_steps(found, times)
    for step in ("minus0_to_plus1", "minus0_to_minus1", "plus3_to_plus4", "minus3_to_minus4"):
        assert found[f"settling_{step}_lsb"] == pytest.approx(by_hand(1, tau), rel=0.03)
    for step in ("plus1_to_minus1", "minus0_to_plus0", "plus63_to_minus63"):
        assert found[f"settling_{step}_lsb"] < 1e-5
    assert found["settling_error_lsb"] == pytest.approx(by_hand(63, tau), rel=0.03)
    assert (found["settling_error_lsb"] <= 0.005) == passes


@pytest.mark.parametrize("slow, worst", [
    ("fall", {"plus3_to_plus4", "minus3_to_minus4"}),
    ("source5", {"minus0_to_plus63"}),
    ("sink0", {"minus0_to_minus1", "minus0_to_minus63"}),
])
def test_worst_step_is_picked(tmp_path, slow, worst):
    # one pole of 80 ns, every other time constant 5 ns
    times = {name: 5e-9 for name in TIMES} | {slow: 80e-9}
    found = settling(poles(tmp_path, times), tmp_path, f"poles with a slow {slow}")
    check_steps(found, times)
    for step in STEPS:
        if step in worst:
            assert found[f"settling_{step}_lsb"] > 1e-3
            assert found["settling_error_lsb"] == pytest.approx(found[f"settling_{step}_lsb"], rel=1e-3)
        else:
            assert found[f"settling_{step}_lsb"] < 1e-5


def test_zeros_decode_apart(tmp_path):
    # the bench's own sources and decoder, read at operating points, first code -0 and second +0,
    # then a second code of +37 for the magnitude bits
    text = BENCH.read_text()
    control = """.control
alter vfirst_sign dc = 0
alter vfirst_magnitude dc = 0
alter vsecond_sign dc = 1
alter vsecond_magnitude dc = 0
alter vedge dc = 0
op
let first_code6 = v(code6)
let first_magnitude = v(code5) * 32 + v(code4) * 16 + v(code3) * 8 + v(code2) * 4 + v(code1) * 2 + v(code0)
print first_code6 first_magnitude
alter vedge dc = 1
op
let second_code6 = v(code6)
let second_magnitude = v(code5) * 32 + v(code4) * 16 + v(code3) * 8 + v(code2) * 4 + v(code1) * 2 + v(code0)
print second_code6 second_magnitude
alter vsecond_magnitude dc = 37
op
let bits_37 = v(code5) * 32 + v(code4) * 16 + v(code3) * 8 + v(code2) * 4 + v(code1) * 2 + v(code0)
print bits_37
.endc
.end
"""
    bench = tmp_path / "dac_settling.sp"
    bench.write_text(text[: text.index(".control")] + control)
    found = settling(POLES, tmp_path, "the decoder at -0 and +0", bench)
    assert found["first_code6"] == pytest.approx(0, abs=1e-9)
    assert found["second_code6"] == pytest.approx(1.8)
    assert found["first_magnitude"] == pytest.approx(0, abs=1e-9)
    assert found["second_magnitude"] == pytest.approx(0, abs=1e-9)
    assert found["bits_37"] == pytest.approx(37 * 1.8)


def test_halved_step_moves_no_figure(tmp_path):
    # on the stand-in, halving the step moved no figure by more than 2e-5, well inside the 1e-4 checked
    text = BENCH.read_text()
    halved = text.replace("tran 0.5n 505n 0 0.5n", "tran 0.25n 505n 0 0.25n")
    assert halved != text
    (tmp_path / "dac_settling.sp").write_text(halved)
    plain = settling(MIRRORS, RUNS / "dac_settling", "the stand-in, 0.5 ns steps")
    fine = settling(MIRRORS, tmp_path, "the stand-in, 0.25 ns steps", tmp_path / "dac_settling.sp")
    assert plain["settling_error_lsb"] > 0.005
    for step in STEPS:
        assert fine[f"settling_{step}_lsb"] == pytest.approx(plain[f"settling_{step}_lsb"], abs=1e-4)


@pytest.mark.parametrize("case", ["missing", "garbled"])
def test_bad_cell_fails(tmp_path, case):
    # a netlist without dac7, or one whose dac7 lacks the iref pin
    netlist = tmp_path / "cells.spice"
    if case == "missing":
        netlist.write_text((ROOT / "tests/cases/ctia_ideal.spice").read_text())
    else:
        text = POLES.read_text().replace(" out iref vdd vss", " out vdd vss")
        assert text != POLES.read_text()
        netlist.write_text(text)
    with pytest.raises(spice.SpiceError):
        settling(netlist, tmp_path, f"a {case} dac7")
