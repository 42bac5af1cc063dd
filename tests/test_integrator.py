"""Tests of the integrator: its sizing, its testbench and its planted fault."""

import dataclasses
import json
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from aardvark_sizer import amplifier as amplifiers, crossings, integrator, netlists, spice

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build/gmid"
SIZES = ROOT / "sizes/ctia.json"
BENCH = ROOT / "benches/ctia_transfer.sp"
CELLS = [ROOT / "build/cells/ctia.spice", ROOT / "build/cells/ota.spice"]
IDEAL = ROOT / "tests/cases/ctia_ideal.spice"
PATCH = ROOT / "tests/faults/ci_halved.patch"
RUNS = ROOT / "build/tests"
CURRENTS = numpy.arange(-8, 9) * 2e-6


def transfer(netlists_, folder):
    deck = crossings.deck(BENCH, netlists_, "tt", 27, None)
    return spice.figures(spice.run(deck, folder, "ctia_transfer"))


@pytest.fixture(scope="module")
def sized():
    print("sizing ctia around sizes/ota.json")
    return integrator.run(ROOT, table_folder=TABLES)


@pytest.fixture(scope="module")
def schematic():
    for path in CELLS:
        assert path.is_file(), "run aardvark-sizer netlists first"
    print("running ctia_transfer on the schematic at tt")
    return transfer(CELLS, RUNS / "ctia_transfer")


# Sizes


def test_written_sizes_are_the_tools_output(sized):
    sizes, _ = sized
    assert json.loads(SIZES.read_text()) == sizes


def test_units_are_the_amplifiers(sized):
    sizes, _ = sized
    amplifier = json.loads((ROOT / "sizes/ota.json").read_text())
    assert sizes["devices"]["capacitor"]["count"] == amplifier["integrator"]["capacitor_units"]


def test_span_by_hand(sized):
    # k x 32 uA x 250 ns over Ci at tt
    sizes, _ = sized
    tt = sizes["predictions"]["tt"]
    assert tt["span_v"] == pytest.approx(tt["charge_fraction"] * 32e-6 * 250e-9 / (tt["capacitor_pf"] * 1e-12), rel=1e-3)


def test_stale_amplifier_fails(monkeypatch):
    # an amplifier sized around another Ci must be sized again first
    amplifier = amplifiers.load_amplifier(ROOT / "sizes/ota.json")
    stale = dataclasses.replace(amplifier, capacitor_units=amplifier.capacitor_units + 4,
                                capacitor_f=amplifier.capacitor_f * (amplifier.capacitor_units + 4) / amplifier.capacitor_units)
    monkeypatch.setattr(amplifiers, "load_amplifier", lambda path, choices=None: stale)
    with pytest.raises(integrator.IntegratorError, match="size ota"):
        integrator.run(ROOT, table_folder=TABLES)


@pytest.mark.parametrize("text", [None, "not json", '{"groups": {}}'])
def test_missing_or_garbled_amplifier_fails(tmp_path, text):
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    (tmp_path / "sizes").mkdir()
    if text is not None:
        (tmp_path / "sizes/ota.json").write_text(text)
    with pytest.raises(integrator.IntegratorError, match="ota.json"):
        integrator.run(tmp_path, table_folder=TABLES)


# Model against simulation


def test_charge_fraction_against_simulation(sized, schematic):
    sizes, _ = sized
    predicted = sizes["predictions"]["tt"]["charge_fraction"]
    print(f"k predicted {predicted:.4f}, simulated {schematic['k']:.4f}")
    assert schematic["k"] == pytest.approx(predicted, rel=0.03)


def test_nonlinearity_against_simulation(sized, schematic):
    # the model bounds the bend of the integration alone, so a factor of 2 either way is a fault
    sizes, _ = sized
    predicted = sizes["predictions"]["tt"]["nonlinearity_pct"]
    print(f"bend predicted {predicted:.4f} %, simulated {schematic['nonlinearity_pct']:.4f} % "
          f"({schematic['release_nonlinearity_pct']:.4f} % since the release)")
    for simulated in (schematic["nonlinearity_pct"], schematic["release_nonlinearity_pct"]):
        assert 0.5 < simulated / predicted < 2


def test_charge_fraction_against_gain(sized, schematic):
    # k from the charge balance of the pixel node against k from the slope and the nominal Ci
    sizes, _ = sized
    capacitor = sizes["predictions"]["tt"]["capacitor_pf"] * 1e-12
    from_gain = -schematic["gain_mv_per_ua"] * 1e3 * capacitor / 250e-9
    assert schematic["k"] == pytest.approx(from_gain, rel=0.03)


def test_schematic_meets_the_row(schematic):
    assert schematic["nonlinearity_pct"] < 0.1
    assert 0.9 < schematic["span_v"] < 1.2


# Testbench measurement


def ideal(tmp_path, square, cube):
    netlist = tmp_path / f"ideal_{square}_{cube}.spice"
    netlist.write_text(IDEAL.read_text().replace(".param square=0 cube=0", f".param square={square} cube={cube}"))
    return transfer([netlist], tmp_path / f"run_{square}_{cube}")


def expected_bend(square, cube):
    voltage = CURRENTS * 250e-9 / 6.8e-12
    finals = 0.9 - (voltage + square * voltage ** 2 + cube * voltage ** 3)
    deviation = finals - numpy.polyval(numpy.polyfit(CURRENTS, finals, 1), CURRENTS)
    return 100 * numpy.max(numpy.abs(deviation)), deviation


@pytest.mark.parametrize("cube", [0.004, -0.004])
def test_bend_of_an_ideal_integrator(tmp_path, cube):
    # the larger deviation lies at +16 uA for one sign of the cube and at -16 uA for the other
    found = ideal(tmp_path, 0.003, cube)
    bend, deviation = expected_bend(0.003, cube)
    assert abs(deviation[0]) != pytest.approx(abs(deviation[-1]), rel=0.1)
    assert found["nonlinearity_pct"] == pytest.approx(bend, rel=0.03)
    assert found["release_nonlinearity_pct"] == pytest.approx(bend, rel=0.03)


def test_straight_ideal_integrator(tmp_path):
    found = ideal(tmp_path, 0, 0)
    assert found["nonlinearity_pct"] < 0.001
    assert found["k"] == pytest.approx(1, abs=1e-3)
    assert found["span_v"] == pytest.approx(32e-6 * 250e-9 / 6.8e-12, rel=0.003)
    assert found["gain_mv_per_ua"] == pytest.approx(-250e-9 / 6.8e-12 * 1e-3, rel=0.003)
    assert abs(found["reset_step_mv"]) < 0.1


def test_reset_step_sense_and_scale(tmp_path):
    # 10 fF from rst into the pixel node takes about 17.5 fC out of it as rst falls after the ideal
    # reset has opened between 1.8 V and 1.7 V, so out steps up by about 17.5 fC / 6.8 pF
    netlist = tmp_path / "feedthrough.spice"
    netlist.write_text(IDEAL.read_text().replace("feedthrough=0", "feedthrough=10f"))
    found = transfer([netlist], tmp_path / "run")
    assert found["reset_step_mv"] == pytest.approx(10e-15 * 1.75 / 6.8e-12 * 1e3, rel=0.03)


def test_bend_just_past_the_row(tmp_path):
    # a cube that bends the ideal transfer a little past 0.1 % is read past it
    found = ideal(tmp_path, 0, 0.0152)
    bend, _ = expected_bend(0, 0.0152)
    assert bend > 0.1
    assert found["nonlinearity_pct"] > 0.1
    assert found["nonlinearity_pct"] == pytest.approx(bend, rel=0.03)


def test_missing_cell_fails(tmp_path):
    netlist = tmp_path / "ota_only.spice"
    shutil.copy(CELLS[1], netlist)
    with pytest.raises(spice.SpiceError):
        transfer([netlist], tmp_path / "run")


# Planted fault


def test_fault_patch_halves_ci(tmp_path):
    text = PATCH.read_text()
    assert text.lower().startswith("deliberate test bug")
    copy = tmp_path / "copy"
    (copy / "sizes").mkdir(parents=True)
    shutil.copy(SIZES, copy / "sizes/ctia.json")
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(PATCH)], cwd=copy, check=True)
    patched = json.loads((copy / "sizes/ctia.json").read_text())
    units = json.loads(SIZES.read_text())["devices"]["capacitor"]["count"]
    assert patched["devices"]["capacitor"]["count"] == units // 2
    rendered = netlists.render("ctia", copy / "sizes/ctia.json", copy)
    assert f"sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m={units // 2}" in rendered
