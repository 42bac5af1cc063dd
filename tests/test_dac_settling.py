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
STEPS = ["zero_to_plus1", "zero_to_minus1", "plus1_to_minus1", "plus3_to_plus4", "minus3_to_minus4"]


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


@pytest.mark.parametrize("tau, passes", [(40e-9, True), (80e-9, False)])
def test_single_pole_by_hand(tmp_path, tau, passes):
    found = settling(poles(tmp_path, {name: tau for name in TIMES}), tmp_path, f"poles of {tau * 1e9:g} ns")
    for step in ("zero_to_plus1", "zero_to_minus1", "plus3_to_plus4", "minus3_to_minus4"):
        assert found[f"settling_{step}_lsb"] == pytest.approx(by_hand(1, tau), rel=0.03)
    assert found["settling_plus1_to_minus1_lsb"] < 1e-5
    assert found["settling_error_lsb"] == pytest.approx(by_hand(1, tau), rel=0.03)
    assert (found["settling_error_lsb"] <= 0.005) == passes


@pytest.mark.parametrize("slow, step, weight", [("sink0", "zero_to_minus1", 1), ("source2", "plus3_to_plus4", 4)])
def test_worst_step_is_picked(tmp_path, slow, step, weight):
    # one rise of 80 ns, every other time constant 5 ns
    times = {name: 5e-9 for name in TIMES} | {slow: 80e-9}
    found = settling(poles(tmp_path, times), tmp_path, f"poles with a slow rise of {slow}")
    assert found[f"settling_{step}_lsb"] == pytest.approx(by_hand(weight, 80e-9), rel=0.03)
    assert found["settling_error_lsb"] == found[f"settling_{step}_lsb"]
    for other in STEPS:
        if other != step:
            assert found[f"settling_{other}_lsb"] < 1e-5


def test_halved_step_moves_no_figure(tmp_path):
    text = BENCH.read_text()
    halved = text.replace("tran 0.25n 505n 0 0.25n", "tran 0.125n 505n 0 0.125n")
    assert halved != text
    (tmp_path / "dac_settling.sp").write_text(halved)
    plain = settling(MIRRORS, RUNS / "dac_settling", "the stand-in, 0.25 ns steps")
    fine = settling(MIRRORS, tmp_path, "the stand-in, 0.125 ns steps", tmp_path / "dac_settling.sp")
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
