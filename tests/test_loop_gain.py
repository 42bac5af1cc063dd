"""Tests of the loop-gain probe that breaks a loop at the gates of a net."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from aardvark_sizer import spice

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches/loop_gain.py"
CASES = ROOT / "tests/cases"
SURROUNDINGS = CASES / "loop_surroundings.sp"
HEADER = CASES / "loop_header.spice"
TWO_POLE = CASES / "loop_two_pole.spice"
RUNS = ROOT / "build/tests/loop_gain"

# the planted cell and its surroundings, as drawn in the two case files
GM1 = 100e-6 * 10 * (0.9 - 0.5)
R1, C1 = 10e3, 0.1e-12
GM2, R2, C2 = 1e-3, 1e6, 1e-12
CI, C_GATE = 4e-12, 1e-12
C_PIXEL, R_HOLD, C_LOAD = 2e-12, 1e12, 1e-12


def load_script():
    specification = importlib.util.spec_from_file_location("loop_gain", SCRIPT)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def run_script(folder, netlist, deck=SURROUNDINGS, header=HEADER, arguments=("xdut", "in"), unset=None):
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder / "run"))
    if unset:
        del environment[unset]
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(deck), *arguments], env=environment, capture_output=True, text=True, timeout=600
    )


def kit_header(folder):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* tt\n.lib {spice.models()} tt\n.temp 27\n.param vdd=1.8\n")
    return header


def hand_margin(gains, frequencies):
    """Crossover and phase margin at the last fall of |T| through 1."""
    magnitude = numpy.abs(gains)
    index = numpy.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0][-1]
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gains)))
    return frequencies[index], 180 + phase[index]


def hand_loop_gains(frequencies):
    """Loop gain at the gate by hand, and the voltage injection's figure, for the planted two-pole cell.

    The gate's 1 pF belongs to the pixel node, so T = gm1 Z1 gm2 Zout Ci / (Ci + C_pixel + C_gate).
    The voltage injection instead draws the gate's current from the pixel node, which lifts its margin.
    """
    s = 2j * numpy.pi * frequencies
    first = GM1 / (1 / R1 + s * C1)
    pixel = 1 / R_HOLD + s * C_PIXEL
    feedback = s * CI
    output = 1 / R2 + s * (C2 + C_LOAD)

    # return ratio with the gate's capacitance on the pixel node
    loaded = pixel + s * C_GATE
    through = output + feedback * loaded / (feedback + loaded)
    gains = first * GM2 / through * feedback / (feedback + loaded)

    # voltage injection: solve the pixel and out nodes for a unit gate voltage
    voltage_gains = numpy.empty_like(gains)
    for index in range(len(s)):
        matrix = numpy.array([[pixel[index] + feedback[index], -feedback[index]], [-feedback[index], output[index] + feedback[index]]])
        sources = numpy.array([-s[index] * C_GATE, -first[index] * GM2])
        pixel_voltage, _ = numpy.linalg.solve(matrix, sources)
        voltage_gains[index] = -pixel_voltage
    return gains, voltage_gains


@pytest.fixture(scope="module")
def by_hand():
    frequencies = numpy.logspace(3, 9, 120001)
    gains, voltage_gains = hand_loop_gains(frequencies)
    return frequencies, gains, voltage_gains


@pytest.fixture(scope="module")
def kit_ota_loop():
    netlist = ROOT / "build/cells/ota.spice"
    assert netlist.is_file(), "run aardvark-sizer netlists first"
    print("running ota_loop on the schematic at tt")
    deck = spice.bench_deck(ROOT / "benches/ota_loop.sp", netlist)
    return spice.figures(spice.run(deck, RUNS / "ota_loop", "ota_loop"))


# Planted cells


@pytest.mark.parametrize("case", ["loop_two_pole", "loop_two_pole_nested"])
def test_planted_margin_by_hand(tmp_path, by_hand, case):
    frequencies, gains, voltage_gains = by_hand
    crossover, margin = hand_margin(gains, frequencies)
    voltage_crossover, voltage_margin = hand_margin(voltage_gains, frequencies)
    print(f"{case}: by hand {margin:.3f} deg at {crossover:.4g} Hz, voltage injection {voltage_margin:.3f} deg")
    result = run_script(tmp_path, CASES / f"{case}.spice")
    assert result.returncode == 0, result.stderr
    assert "moved 1 MOS gate from net in of ctia" in result.stdout
    found = spice.figures(result.stdout)
    assert found["phase_margin_deg"] == pytest.approx(margin, abs=0.05)
    assert found["crossover_hz"] == pytest.approx(crossover, rel=2e-3)
    index = numpy.argmin(numpy.abs(frequencies - 1e6))
    assert found["loop_gain_at_1meg_db"] == pytest.approx(20 * numpy.log10(abs(gains[index])), abs=0.02)
    assert found["voltage_phase_margin_deg"] == pytest.approx(voltage_margin, abs=0.05)
    assert found["voltage_crossover_hz"] == pytest.approx(voltage_crossover, rel=2e-3)


def test_voltage_injection_alone_misses_the_gate(by_hand):
    # the planted gate is a third of its node, as the amplifier's pair is in ctia
    frequencies, gains, voltage_gains = by_hand
    assert hand_margin(voltage_gains, frequencies)[1] - hand_margin(gains, frequencies)[1] > 5


def test_passive_break_has_no_loop_gain():
    # a break between two admittances with nothing across it returns nothing, whatever the two are
    module = load_script()
    voltage, current = [], []
    sides = ((1e-3 + 2e-3j, 5e-4 - 1e-4j), (3e-6j, 2e-3 + 7e-5j))
    for frequency, (gate_side, outer_side) in zip((1e3, 1e6), sides):
        total = gate_side + outer_side
        gate, outer = outer_side / total, -gate_side / total
        voltage.append((frequency, [gate, outer, -gate_side * gate]))
        current.append((frequency, [1 / total, 1 / total, -gate_side / total]))
    _, voltage_gains, gains = module.loop_gains(voltage, current)
    assert all(abs(gain) < 1e-12 for gain in gains)
    # the voltage half alone reads the ratio of the two sides
    for gain, (gate_side, outer_side) in zip(voltage_gains, sides):
        assert gain == pytest.approx(gate_side / outer_side)


# Kit cells


def test_probe_matches_ota_loop(tmp_path, kit_ota_loop):
    # benches/ota_loop.sp injects a voltage and a current at the same break in the testbench, with
    # its own arithmetic, so both halves and the whole loop gain are a second simulation of the probe.
    text = (ROOT / "benches/ota_loop.sp").read_text()
    surroundings = text.replace("vtest inn pixel dc 0 ac 1\n", "").replace("itest 0 pixel dc 0 ac 0\n", "").replace("xdut inp inn out", "xdut inp pixel out")
    surroundings = surroundings[: surroundings.index(".control")] + ".end\n"
    assert "vtest" not in surroundings and "itest" not in surroundings and "xdut inp pixel out" in surroundings
    deck = tmp_path / "ota_loop_closed.sp"
    deck.write_text(surroundings)
    result = run_script(tmp_path, ROOT / "build/cells/ota.spice", deck, kit_header(tmp_path), ("xdut", "inn"))
    assert result.returncode == 0, result.stderr
    found = spice.figures(result.stdout)
    print(f"ota_loop {kit_ota_loop['phase_margin_deg']:.3f} deg (voltage half {kit_ota_loop['voltage_phase_margin_deg']:.3f} deg), "
          f"probe {found['phase_margin_deg']:.3f} deg (voltage half {found['voltage_phase_margin_deg']:.3f} deg)")
    assert found["phase_margin_deg"] == pytest.approx(kit_ota_loop["phase_margin_deg"], abs=0.05)
    assert found["crossover_hz"] == pytest.approx(kit_ota_loop["crossover_hz"], rel=5e-3)
    assert found["voltage_phase_margin_deg"] == pytest.approx(kit_ota_loop["voltage_phase_margin_deg"], abs=0.05)
    assert found["voltage_crossover_hz"] == pytest.approx(kit_ota_loop["voltage_crossover_hz"], rel=5e-3)
    assert found["phase_margin_deg"] < found["voltage_phase_margin_deg"] - 5


def test_schematic_ctia_breaks_inside_the_amplifier(tmp_path):
    cells = [ROOT / "build/cells/ctia.spice", ROOT / "build/cells/ota.spice"]
    for path in cells:
        assert path.is_file(), "run aardvark-sizer netlists first"
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(path.read_text() for path in cells))
    result = run_script(tmp_path, netlist, ROOT / "benches/ctia_loop.sp", kit_header(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "moved 1 MOS gate from net in of ctia" in result.stdout
    found = spice.figures(result.stdout)
    assert 40 < found["phase_margin_deg"] < 80
    assert 1e7 < found["crossover_hz"] < 2e8


# Failures


def assert_fails(result, reason):
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("loop_gain:"), result.stderr
    assert reason in lines[0]
    assert "phase_margin_deg" not in result.stdout


def test_no_gate_on_the_net_fails(tmp_path):
    assert_fails(run_script(tmp_path, CASES / "loop_no_gate.spice"), "no MOS gate on net in of ctia")


@pytest.mark.parametrize(
    "old, new, reason",
    [
        (".ends ctia\n", "", "has no .ends"),
        ("ci out in 4p\n", "ci out in 4p\n.ends ctia\n", ".ends without .subckt"),
        ("m1 first in vss vss square w=10u l=1u", "m1 first in vss square w=10u l=1u", "MOS m1 has 3 nodes"),
        ("m1 first in vss vss square w=10u l=1u", "m1", "no nodes or no model"),
        ("* Ci\n", "* Ci\n.subckt inner a\n", "inside .subckt ctia"),
    ],
)
def test_garbled_netlist_fails(tmp_path, old, new, reason):
    text = TWO_POLE.read_text()
    assert old in text
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(text.replace(old, new, 1))
    assert_fails(run_script(tmp_path, netlist), reason)


def test_continuation_first_fails(tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text("+ w=1\n" + TWO_POLE.read_text())
    assert_fails(run_script(tmp_path, netlist), "continues no line")


def test_failed_simulation_fails(tmp_path):
    netlist = tmp_path / "nokit.spice"
    netlist.write_text(TWO_POLE.read_text().replace("vss square w=10u", "vss nokit w=10u"))
    assert_fails(run_script(tmp_path, netlist), "ngspice failed")


def test_loop_without_crossover_fails(tmp_path):
    netlist = tmp_path / "weak.spice"
    netlist.write_text(TWO_POLE.read_text().replace("first vref 1m", "first vref 1n"))
    assert_fails(run_script(tmp_path, netlist), "does not fall through 0 dB")


@pytest.mark.parametrize(
    "arguments, reason",
    [(("xnone", "in"), "0 instances named xnone"), (("xdut", "nopin"), "ctia has no port nopin"), (("xdut",), "usage")],
)
def test_bad_arguments_fail(tmp_path, arguments, reason):
    assert_fails(run_script(tmp_path, TWO_POLE, arguments=arguments), reason)


def test_missing_netlist_fails(tmp_path):
    assert_fails(run_script(tmp_path, tmp_path / "none.spice"), "cannot read")


def test_unset_header_fails(tmp_path):
    assert_fails(run_script(tmp_path, TWO_POLE, unset="SIGNOFF_HEADER"), "SIGNOFF_HEADER is not set")


def test_deck_with_its_own_control_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(SURROUNDINGS.read_text().replace(".end\n", ".control\nop\n.endc\n.end\n"))
    assert_fails(run_script(tmp_path, TWO_POLE, deck), "has its own .control block")
