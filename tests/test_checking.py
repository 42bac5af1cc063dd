"""Tests of the check of sizing predictions against ngspice."""

import json
import math
import shutil
from pathlib import Path

import pytest

from aardvark_sizer import amplifier, checking, tables

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build/gmid"
NETLIST = ROOT / "build/cells/ota.spice"
CIRCUIT = {"capacitor_f": 7e-12, "resistance": 11e3, "pixel_f": 2e-12, "load_f": 1e-12, "bias_a": 10e-6}


def agrees(value, reference, tolerance=0.05):
    return abs(value / reference - 1) <= tolerance


@pytest.fixture(scope="module")
def predictions():
    assert (TABLES / "gmid_tt.csv").is_file(), "run aardvark-sizer tables first"
    found, _ = amplifier.check_predictions(ROOT, TABLES)
    return found


# Comparison


@pytest.mark.parametrize("ratio, missed", [(1.249, False), (1.251, True), (0.751, False), (0.749, True)])
def test_miss_bound(ratio, missed):
    simulated = {"tt": {"input_noise_uvrms": 20.0}}
    predicted = {"tt": {"input_noise_uvrms": 20.0 * ratio}}
    rows = checking.compare(predicted, simulated)
    assert rows[0][4] == pytest.approx(ratio)
    assert bool(checking.misses(rows)) == missed


@pytest.mark.parametrize("ratio, missed", [(1.249, False), (1.251, True), (0.751, False), (0.749, True)])
def test_miss_bound_in_db(ratio, missed):
    simulated = {"ss": {"dc_gain_db": 74.0}}
    predicted = {"ss": {"dc_gain_db": 74.0 + 20 * math.log10(ratio)}}
    rows = checking.compare(predicted, simulated)
    assert rows[0][4] == pytest.approx(ratio)
    assert bool(checking.misses(rows)) == missed


def test_compare_keeps_order():
    simulated = {corner: {"gm_input_us": 1500.0, "charge_fraction": 0.85} for corner in ("tt", "ss", "ff")}
    rows = checking.compare(simulated, simulated)
    assert [(row[0], row[1]) for row in rows] == [(corner, name) for corner in ("tt", "ss", "ff") for name in ("gm_input_us", "charge_fraction")]
    assert checking.misses(rows) == []


@pytest.mark.parametrize("predicted, simulated", [
    ({"tt": {"dc_gain_db": 70.0}}, {"tt": {}}),
    ({"tt": {}}, {"tt": {"dc_gain_db": 70.0}}),
    ({"tt": {"dc_gain_db": 70.0}}, {"ss": {"dc_gain_db": 70.0}}),
    ({"tt": {"input_noise_uvrms": 13.0}}, {"tt": {"input_noise_uvrms": 0.0}}),
    ({"tt": {"input_noise_uvrms": math.nan}}, {"tt": {"input_noise_uvrms": 13.0}}),
])
def test_compare_refuses_missing_or_bad_values(predicted, simulated):
    with pytest.raises(checking.CheckError):
        checking.compare(predicted, simulated)


# ngspice output


def test_parse_reads_print_and_measure_lines():
    text = "Doing analysis\ndc_gain_db          =  7.482e+01\nloop_gain_at_1meg_db=  1.504421e+01\nvdd = x\n"
    assert checking.parse(text, ["dc_gain_db", "loop_gain_at_1meg_db"]) == {"dc_gain_db": 74.82, "loop_gain_at_1meg_db": 15.04421}


@pytest.mark.parametrize("line, message", [
    ("dc_gain_db = 7.48x1", "unparsed"),
    ("dc_gain_db = failed", "unparsed"),
    ("dc_gain_db =", "no value"),
    ("dc_gain_db = nan", "not finite"),
    ("dc_gain_db = -inf", "not finite"),
    ("dc_gain = 74.8", "no value for dc_gain_db"),
    ("dc_gain_db = 74.8\ndc_gain_db = 74.9", "twice"),
])
def test_parse_refuses_garbled_output(line, message):
    with pytest.raises(checking.CheckError, match=message):
        checking.parse(f"Doing analysis\n{line}\n", ["dc_gain_db"])


def test_parse_refuses_empty_output():
    with pytest.raises(checking.CheckError):
        checking.parse("", ["gm_input_us"])


# Decks


def test_loop_deck_takes_circuit_values():
    bench = (ROOT / "benches/ota_loop.sp").read_text()
    deck = checking.loop_deck(ROOT, NETLIST, "ss", CIRCUIT)
    lines = deck.splitlines()
    for line in ("ci out pixel 7e-12", "cpixel pixel 0 2e-12", "rreference vdd pixel 11000", "rbolometer pixel 0 11000",
                 "cload out 0 1e-12", "ibias vdd ibias dc 1e-05"):
        assert line in lines
    assert " ss" in lines[1]
    assert (ROOT / "benches/ota_loop.sp").read_text() == bench


def test_loop_deck_needs_each_element_once():
    with pytest.raises(checking.CheckError, match="cpixel"):
        checking.replace_value("* bench\nci out pixel 8p\n.end\n", "cpixel", 2e-12)


def test_ac_deck_prints_pair_gm_at_first_op():
    lines = checking.ac_deck(ROOT, NETLIST, "tt").splitlines()
    first = lines.index("op")
    assert lines[first + 1] == f"let gm_input_us = {checking.PAIR_GM} * 1e6"
    assert lines[first + 2] == "print gm_input_us"


# Failures of the command


def test_missing_tables_fail(tmp_path, capsys):
    assert checking.command(ROOT, tmp_path) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "no table for corner" in error[0]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(checking.CheckError, match="ota.spice: missing"):
        checking.simulate(tmp_path, CIRCUIT)


def test_command_without_netlist_fails(tmp_path, capsys):
    (tmp_path / "sizes").mkdir()
    shutil.copy(ROOT / "sizes/ota.json", tmp_path / "sizes/ota.json")
    assert checking.command(tmp_path, TABLES) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "ota.spice: missing" in error[0]


# Predictions by hand


def test_pair_gm_by_hand(predictions):
    sizes = json.loads((ROOT / "sizes/ota.json").read_text())
    pair = sizes["groups"]["input"]
    width = pair["w"] * pair["fingers"]
    current = sizes["devices"]["tail"]["count"] * 10e-6 / 2
    found = tables.load(TABLES, "tt").at_current("nfet_01v8", 27, pair["l"], 1.2, current / width)
    by_hand = found["gm_id"] * current / width * width * 1e6
    predicted = predictions["tt"]["gm_input_us"]
    assert agrees(predicted, by_hand)
    assert not agrees(predicted, 2 * by_hand)
    assert not agrees(2 * predicted, by_hand)


# Whole check


def test_check_against_ngspice(capsys):
    assert NETLIST.is_file(), "run aardvark-sizer netlists first"
    assert checking.command(ROOT, TABLES) == 0
    output = capsys.readouterr().out.splitlines()
    rows = [line.split() for line in output if line.split()[:1] and line.split()[0] in checking.CORNERS and len(line.split()) == 5]
    assert [(row[0], row[1]) for row in rows] == [(corner, name) for corner in checking.CORNERS for name in checking.FIGURES]
    for row in rows:
        assert all(math.isfinite(float(value)) for value in row[2:])
    for line in output:
        if line.startswith("miss: "):
            assert line.endswith("% off)")
    count = sum(line.startswith("miss: ") for line in output)
    assert f"{count} of {len(rows)} predictions more than 25 % off" in output
    for corner in checking.CORNERS:
        for bench in checking.BENCHES:
            assert (ROOT / f"build/check/ota/{corner}_{bench}/ota_{bench}.log").is_file()
