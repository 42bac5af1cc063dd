"""Tests of the amplifier sizing from the gm/ID tables."""

import json
import math
import shutil
from pathlib import Path

import pytest

from aardvark_sizer import amplifier as amplifiers, budget, kit, tables

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build/gmid"
SIZES = ROOT / "sizes/ota.json"


@pytest.fixture(scope="module")
def tables_():
    assert (TABLES / "gmid_tt.csv").is_file(), "run aardvark-sizer tables first"
    return amplifiers.Tables(TABLES)


@pytest.fixture(scope="module")
def sized():
    print("sizing ota from the tables")
    return amplifiers.run(ROOT, table_folder=TABLES)


@pytest.fixture(scope="module")
def amplifier():
    return amplifiers.load_amplifier(SIZES)


# Written sizes


def test_written_sizes_are_the_tools_output(sized):
    # the committed sizes must be what the command writes today
    amplifier, _, predictions, _, _, _, _ = sized
    written = json.loads(SIZES.read_text())
    assert written["written_by"].startswith("aardvark-sizer size ota")
    groups = {name: {"model": group.model, "w": group.w, "l": group.l, "fingers": group.fingers} for name, group in amplifier.groups.items()}
    assert written["groups"] == groups
    assert written["devices"] == amplifier.devices
    assert written["integrator"]["capacitor_units"] == amplifier.capacitor_units


def test_sizing_meets_its_targets(sized):
    _, _, predictions, margins, _, _, _ = sized
    assert amplifiers.checked(predictions, margins) == []


def test_loop_gain_over_need_at_every_corner(sized):
    _, needs, predictions, _, _, _, _ = sized
    choices = amplifiers.Choices()
    for corner, figures in predictions.items():
        assert 10 ** (figures["loop_gain_db"] / 20) >= choices.loop_margin * figures["loop_need"] * 0.999, corner


def test_capacitor_spans_the_swing_at_tt(sized):
    # 16 uA for 250 ns on Ci with share k must come to half of the 1.0 V swing within one unit
    amplifier, _, predictions, _, _, _, _ = sized
    fraction = predictions["tt"]["charge_fraction"]
    half = 16e-6 * fraction * 250e-9 / amplifier.capacitor_f
    unit = amplifier.capacitor_f / amplifier.capacitor_units
    assert abs(half - 0.5) <= 0.5 * unit / amplifier.capacitor_f + 0.02


# Targets


def figures(gain=75.0, noise=20.0, loop=10.0, need=5.0):
    return {"dc_gain_db": gain, "input_noise_uvrms": noise, "loop_gain_db": 20 * math.log10(loop), "loop_need": need}


MARGINS = {"pair": 0.5, "tail": 0.1, "source": 0.05, "cascode_p": 0.05, "cascode_n": 0.05, "sink": 0.05}


@pytest.mark.parametrize("gain, missed", [(70.01, False), (69.99, True)])
def test_gain_target(gain, missed):
    assert bool(amplifiers.checked({"tt": figures(gain=gain)}, {"tt": MARGINS})) == missed


@pytest.mark.parametrize("noise, missed", [(39.99, False), (40.01, True)])
def test_noise_target(noise, missed):
    assert bool(amplifiers.checked({"tt": figures(noise=noise)}, {"tt": MARGINS})) == missed


@pytest.mark.parametrize("loop, missed", [(5.51, False), (5.49, True)])
def test_loop_margin_target(loop, missed):
    # 1.1 times a need of 5
    assert bool(amplifiers.checked({"tt": figures(loop=loop)}, {"tt": MARGINS})) == missed


@pytest.mark.parametrize("margin, missed", [(0.001, False), (-0.001, True)])
def test_saturation_target(margin, missed):
    assert bool(amplifiers.checked({"tt": figures()}, {"tt": dict(MARGINS, sink=margin)})) == missed


def test_target_misses_name_their_corner():
    found = amplifiers.checked({"tt": figures(), "ff_hot": figures(gain=50)}, {"tt": MARGINS, "ff_hot": MARGINS})
    assert len(found) == 1 and found[0].startswith("ff_hot")
    found = amplifiers.checked({"ff_hot": figures(gain=50), "tt": figures()}, {"tt": MARGINS, "ff_hot": MARGINS})
    assert len(found) == 1 and found[0].startswith("ff_hot")


# Fingers


def test_fingers_split_a_width():
    role = amplifiers.Role("nfet_01v8", 1.0, 20.0, 12.5)
    assert amplifiers.fingers_for(100, role) == (8, 12.5)
    assert amplifiers.fingers_for(100.1, role) == (9, 11.12)
    assert amplifiers.fingers_for(100, role, step=4, minimum=4) == (8, 12.5)
    assert amplifiers.fingers_for(30, role, step=4, minimum=4) == (4, 7.5)


def test_too_narrow_a_device_fails():
    role = amplifiers.Role("nfet_01v8", 1.0, 20.0, 12.5)
    with pytest.raises(amplifiers.SizingError, match="narrower"):
        amplifiers.group_for(role, 2.0, amplifiers.Choices())


# Operating point and predictions


def test_operating_point_carries_the_design_currents(amplifier, tables_):
    nodes, devices = amplifiers.operating_point(amplifier, tables_, "tt", 27, amplifiers.Choices())
    pair = amplifier.tail_units * 10e-6 / 2
    assert devices["pair"]["id"] == pytest.approx(pair, rel=0.1)
    assert devices["source"]["id"] == pytest.approx(amplifier.source_units * 10e-6, rel=0.1)
    assert 0.1 < nodes["tail"] < 0.4
    assert 1.5 < nodes["fold"] < 1.75
    assert 0.1 < nodes["sink"] < 0.3


def test_transconductance_by_hand():
    devices = {
        "pair": {"gm": 1e-3, "gds": 1e-5},
        "source": {"gds": 4e-5},
        "cascode_p": {"gm": 4e-4, "gmb": 1e-4},
    }
    assert amplifiers.transconductance(devices) == pytest.approx(1e-3 * 5e-4 / 5.5e-4)


def test_gain_by_hand():
    # 1 mS, no fold loss to speak of, two stacks of 100 MOhm in parallel: 5e4
    devices = {
        "pair": {"gm": 1e-3, "gds": 0.5e-9},
        "source": {"gds": 0.5e-9},
        "cascode_p": {"gm": 1e-4, "gmb": 0, "gds": 1e-6},
        "cascode_n": {"gm": 1e-4, "gmb": 0, "gds": 1e-6},
        "sink": {"gds": 1e-6},
    }
    # upper: 100 x 1 GOhm = 1e11; lower: 100 x 1 MOhm = 1e8
    upper, lower = 1e11, 1e8
    expected = 1e-3 * 1e-4 / (1e-4 + 1e-9) * upper * lower / (upper + lower)
    assert amplifiers.dc_gain_db(devices) == pytest.approx(20 * math.log10(expected))


def test_noise_by_hand():
    # white 1e-24 A^2/Hz per device into 1 mS over 999 kHz, flicker 1e-22 at 1 kHz falling as 1/f
    devices = {name: {"gm": 1e-3, "sid_thermal": 1e-24, "sid_flicker": 1e-22} for name in ("pair", "source", "sink")}
    exponents = {"pair": 1.0, "source": 1.0, "sink": 1.0}
    white = 3 * 2 * 1e-24 / 1e-6 * 999e3
    flicker = 3 * 2 * 1e-22 / 1e-6 * 1e3 * math.log(1000)
    assert amplifiers.noise_uvrms(devices, exponents) == pytest.approx(math.sqrt(white + flicker) * 1e6)


def test_noise_with_a_flicker_slope_under_one():
    devices = {name: {"gm": 1e-3, "sid_thermal": 0.0, "sid_flicker": 1e-22} for name in ("pair", "source", "sink")}
    slope = 0.84
    one = 2 * 1e-22 / 1e-6 * 1e3**slope / (1 - slope) * (1e6 ** (1 - slope) - 1e3 ** (1 - slope))
    found = amplifiers.noise_uvrms(devices, {"pair": slope, "source": slope, "sink": slope})
    assert found == pytest.approx(math.sqrt(3 * one) * 1e6)


def test_loop_gain_by_hand():
    assert amplifiers.loop_gain(1e-3, 5e3, 8e-12, 1e-12) == pytest.approx(1e-3 * 5e3 * 8 / 9)


def test_two_stage_crossover_by_hand(amplifier, tables_):
    # T = 8 with R/2 = 5 kOhm, Ci and 2 pF crosses over at 8 / (2 pi R/2 (Ci + 2 pF))
    rows = amplifiers.two_stage_study(amplifier, tables_, amplifiers.Choices(), budget.Channel(), 8.0, 5e3, 2e-12, 1e-3)
    expected = 8 / (2 * math.pi * 5e3 * (amplifier.capacitor_f + 2e-12))
    for row in rows:
        assert row["crossover_mhz"] == pytest.approx(expected / 1e6)
        assert row["gm1_us"] == pytest.approx(8 * row["miller_pf"] * 1e-12 / (5e3 * amplifier.capacitor_f) * 1e6)
        assert row["total_ua"] == pytest.approx(row["first_ua"] + row["second_ua"])


# Inputs that must fail


def test_missing_tables_fail(tmp_path):
    with pytest.raises(amplifiers.SizingError, match="no table"):
        amplifiers.Tables(tmp_path)


def test_missing_sizes_fail(tmp_path):
    with pytest.raises(amplifiers.SizingError, match="cannot read"):
        amplifiers.load_amplifier(tmp_path / "ota.json")


def test_garbled_sizes_fail(tmp_path):
    path = tmp_path / "ota.json"
    path.write_text("{ not json")
    with pytest.raises(amplifiers.SizingError, match="not JSON"):
        amplifiers.load_amplifier(path)
    path.write_text(json.dumps({"groups": {}, "devices": {}}))
    with pytest.raises(amplifiers.SizingError, match="not a sizing"):
        amplifiers.load_amplifier(path)


def test_current_outside_the_table_fails(tables_):
    role = amplifiers.Choices().roles["pair"]
    with pytest.raises(amplifiers.SizingError, match="outside"):
        tables_.at_current("tt", 27, role, 0.9, 1.0, 1.0)


def test_unknown_process_fails(tables_):
    with pytest.raises(amplifiers.SizingError, match="no tables"):
        tables_.table("nokit", "nfet_01v8")


def test_size_command_without_tables_fails(tmp_path):
    import subprocess
    import sys

    done = subprocess.run([sys.executable, "-m", "aardvark_sizer.cli", "size", "ota", "--tables", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "no table" in done.stderr


# Kit readers


def test_capacitor_unit_by_hand():
    capacitor = kit.load_capacitor()
    # 2 fF/um^2 on 10.15 um by 10.15 um at the nominal corner
    assert capacitor.capacitance(10, 10) == pytest.approx(2e-15 * 10.15**2, rel=1e-3)
    assert capacitor.capacitance(10, 10, "low") < capacitor.capacitance(10, 10) < capacitor.capacitance(10, 10, "high")


def test_capacitor_corner_unknown_fails():
    with pytest.raises(kit.KitError, match="capacitance corner"):
        kit.load_capacitor().capacitance(10, 10, "nokit")


def test_capacitor_missing_kit_fails(tmp_path):
    with pytest.raises(kit.KitError, match="cannot read"):
        kit.load_capacitor(tmp_path)


def test_flicker_exponents_of_the_bins():
    # the hand calculation of the first release found 0.84 and 1.0 from the noise analysis
    assert kit.flicker_exponent("nfet_01v8", 12.5, 1) == pytest.approx(0.84)
    assert kit.flicker_exponent("pfet_01v8", 12.5, 1) == pytest.approx(1.0)


def test_flicker_exponent_off_every_bin_fails():
    with pytest.raises(kit.KitError, match="0 bins"):
        kit.flicker_exponent("nfet_01v8", 12.5, 1e6)


def test_flicker_exponent_without_kit_fails(tmp_path):
    with pytest.raises(kit.KitError, match="cannot read"):
        kit.flicker_exponent("nfet_01v8", 12.5, 1, tmp_path)


def test_flicker_exponent_reads_the_model_file_once(monkeypatch):
    # every prediction asks for three exponents, so a parse per call made size ota take 25 s
    reads = []
    original = kit.subcircuit
    monkeypatch.setattr(kit, "subcircuit", lambda path, name: reads.append(name) or original(path, name))
    kit._bins.cache_clear()
    for width, length in ((12.5, 1), (6.27, 2), (9.34, 1), (12.5, 1)):
        kit.flicker_exponent("nfet_01v8", width, length)
        kit.flicker_exponent("pfet_01v8", width, length)
    kit._bins.cache_clear()
    assert sorted(reads) == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"]


# Table look-ups by current and by gate


def test_at_current_inverts_at_gate(tables_):
    table = tables.load(TABLES, "tt")
    found = table.at_gate("nfet_01v8", 27, 1, 0.9, 0.6)
    back = table.at_current("nfet_01v8", 27, 1, 0.9, found["id"])
    assert back["vgs"] == pytest.approx(0.6, abs=1e-6)
    assert back["gm_id"] == pytest.approx(found["gm_id"], rel=1e-6)


def test_at_gate_outside_the_sweep_fails():
    table = tables.load(TABLES, "tt")
    with pytest.raises(tables.TableError, match="outside"):
        table.at_gate("nfet_01v8", 27, 1, 0.9, 1.9)


def test_at_current_of_zero_fails():
    table = tables.load(TABLES, "tt")
    with pytest.raises(tables.TableError, match="outside"):
        table.at_current("nfet_01v8", 27, 1, 0.9, 0.0)


def test_operating_point_against_ngspice(amplifier, tables_):
    # node voltages and the saturation margins of the folding source and the mirror sink at tt, out at vref
    from aardvark_sizer import spice

    netlist = ROOT / "build/cells/ota.spice"
    assert netlist.is_file(), "run aardvark-sizer netlists first"
    probes = []
    for device, model in (("source_right", "pfet_01v8"), ("sink_right", "nfet_01v8")):
        for key in ("vds", "vdsat"):
            probes.append(f"let {device}_{key} = abs(@m.xdut.x{device}.msky130_fd_pr__{model}[{key}])\nprint {device}_{key}")
    bench = (ROOT / "benches/ota_ac.sp").read_text().replace(".control\nop\n", ".control\nop\n" + "\n".join(probes) + "\n", 1)
    folder = ROOT / "build/tests/sizing_op"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ota_ac_op.sp").write_text(bench)
    simulated = spice.figures(spice.run(spice.bench_deck(folder / "ota_ac_op.sp", netlist), folder, "ota_ac_op"))

    nodes, devices = amplifiers.operating_point(amplifier, tables_, "tt", 27, amplifiers.Choices())
    print(f"fold {nodes['fold']:.4f} V against {simulated['fold_right_v']:.4f} V, sink {nodes['sink']:.4f} V against {simulated['sink_right_v']:.4f} V")
    assert nodes["fold"] == pytest.approx(simulated["fold_right_v"], abs=0.025)
    assert nodes["sink"] == pytest.approx(simulated["sink_right_v"], abs=0.025)
    assert nodes["tail"] == pytest.approx(simulated["tail_v"], abs=0.025)
    for name, device in (("source", "source_right"), ("sink", "sink_right")):
        predicted = devices[name]["vds"] - devices[name]["vdsat"]
        margin = simulated[f"{device}_vds"] - simulated[f"{device}_vdsat"]
        print(f"{name}: VDS - vdsat {predicted:.4f} V predicted, {margin:.4f} V simulated")
        assert predicted == pytest.approx(margin, abs=0.02)
