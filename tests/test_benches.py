"""Tests of the amplifier testbenches, run on the schematic at tt."""

import json
import math
from pathlib import Path

import pytest

from aardvark_sizer import hand, spice

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/cells/ota.spice"
RUNS = ROOT / "build/tests"


def run_bench(name):
    assert NETLIST.is_file(), "run aardvark-sizer netlists first"
    deck = spice.bench_deck(ROOT / f"benches/{name}.sp", NETLIST)
    return spice.figures(spice.run(deck, RUNS / name, name))


@pytest.fixture(scope="module")
def ac():
    return run_bench("ota_ac")


@pytest.fixture(scope="module")
def noise():
    return run_bench("ota_noise")


@pytest.fixture(scope="module")
def loop():
    return run_bench("ota_loop")


@pytest.fixture(scope="module")
def second():
    op, simulated, flicker, figures = hand.run(ROOT)
    return op, simulated


@pytest.mark.parametrize("name, level", [("0v33", 0.33), ("0v4", 0.4), ("1v4", 1.4), ("1v47", 1.47)])
def test_swing_levels(ac, name, level):
    assert ac[f"held_out_{name}_v"] == pytest.approx(level, abs=0.005)
    assert ac[f"gain_at_{name}_db"] < ac["dc_gain_db"]


def test_gain_matches_second_simulation(ac, second):
    _, simulated = second
    assert ac["dc_gain_db"] == pytest.approx(simulated["dc_gain_db"], abs=0.5)


def test_supply_current_near_design(ac):
    # both folding sources and the three bias branches, in units of the bias current
    sizes = json.loads((ROOT / "sizes/ota.json").read_text())
    unit = sizes["bias_current_ua"]
    design = 2 * sizes["devices"]["source_right"]["count"] * unit + 3 * unit
    assert ac["supply_ua"] == pytest.approx(design, rel=0.1)


def test_nodes_near_rails(ac):
    assert ac["fold_right_v"] > 1.4
    assert ac["sink_right_v"] < 0.4
    assert 0.15 < ac["tail_v"] < 0.45


def test_noise_matches_second_simulation(noise, second):
    _, simulated = second
    assert noise["input_noise_uvrms"] == pytest.approx(simulated["input_noise_uvrms"], rel=0.01)
    assert noise["density_1k"] > noise["density_1meg"]


def test_loop_gain_by_hand(loop, second):
    # gm of the pair, less its share lost in the folding node, times R/2 times Ci over Ci plus the 1 pF load
    op, _ = second
    cascode = op["cascode_p_right"]["gm"] + op["cascode_p_right"]["gmbs"]
    share = cascode / (cascode + op["source_right"]["gds"] + op["input_minus"]["gds"])
    by_hand = op["input_minus"]["gm"] * share * 5e3 * 8 / 9
    assert loop["loop_gain_at_1meg_db"] == pytest.approx(20 * math.log10(by_hand), abs=1.5)


def test_charge_fraction_follows_loop_gain(loop):
    gain = 10 ** (loop["loop_gain_at_1meg_db"] / 20)
    assert loop["charge_fraction_at_1meg"] == pytest.approx(gain / (1 + gain), rel=0.05)


def test_phase_margin(loop):
    assert loop["phase_margin_deg"] == pytest.approx(180 + loop["phase_at_crossover_deg"])
    assert 1e6 < loop["crossover_hz"] < 1e8


def test_broken_deck_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run("* broken\nxone a b nosuchcell\n.end\n", tmp_path)


def test_missing_bench_fails():
    with pytest.raises(OSError):
        spice.bench_deck(ROOT / "benches/nosuchbench.sp", NETLIST)


def test_figures_reads_names_and_values():
    assert spice.figures("dc_gain_db = 7.5e+01\nDoing analysis\nx = y\n") == {"dc_gain_db": 75.0}


def test_figures_refuses_nan():
    with pytest.raises(spice.SpiceError):
        spice.figures("input_noise_uvrms = nan")


def test_offset_sense_and_scale(tmp_path):
    # 1 mV in series with the inverting input moves the follower's output 1 mV down
    bench = ROOT / "benches/ota_offset.sp"
    plain = spice.figures(spice.run(spice.bench_deck(bench, NETLIST), RUNS / "ota_offset", "ota_offset"))
    planted_bench = tmp_path / "ota_offset.sp"
    text = bench.read_text().replace("xdut inp out out ibias", "vplanted planted out dc 1m\nxdut inp planted out ibias")
    assert text != bench.read_text()
    planted_bench.write_text(text)
    planted = spice.figures(spice.run(spice.bench_deck(planted_bench, NETLIST), tmp_path, "planted"))
    assert abs(plain["offset_mv"]) < 0.5
    assert planted["offset_mv"] - plain["offset_mv"] == pytest.approx(-1.0, abs=0.01)
