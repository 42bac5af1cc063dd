"""Tests of the decision's noise sources."""

import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from aardvark_sizer import cli, kit, netlists, noise, spice

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "build/cells"
RUNS = ROOT / "build/tests/noise"
CASES = ROOT / "tests/cases"
WINDOW = 64
WINDOWS = 1024


def case_deck(name):
    text = (CASES / name).read_text()
    return text.replace("MODELS", str(spice.models())).replace("CELLS", str(CELLS.resolve()))


@pytest.fixture(scope="module")
def sized():
    print("running aardvark-sizer noise on the schematic")
    return noise.run(ROOT, RUNS / "tool")


# kit resistor in .noise
def test_kit_resistor_body_is_noiseless_in_noise():
    found = spice.figures(spice.run(case_deck("noise_kit_resistor.sp"), RUNS / "kit_resistor", "kit_resistor"))
    thermal = 4 * noise.BOLTZMANN * noise.kelvin() * 2 / 11029.75
    print(f"kit {found['kit_density']:.3g}, ideal {found['ideal_density']:.3g}, 4kT*2/R {thermal:.3g} A^2/Hz")
    assert found["ideal_density"] == pytest.approx(thermal, rel=0.01, abs=0)
    # When this fails, ngspice has given the body its noise: drop resistor_density from the sizing.
    assert found["kit_density"] < 0.05 * thermal


# sizing against .noise
def test_pixel_density_matches_an_independent_run(sized):
    found = spice.figures(spice.run(case_deck("noise_transfer.sp"), RUNS / "transfer", "transfer"))
    density = sized["pixel"]["density_a2_per_hz"]
    print(f"1 kHz {density['1k']:.4g} against {found['density_1k']:.4g}, 1 MHz {density['1meg']:.4g} against {found['density_1meg']:.4g}")
    assert density["1k"] == pytest.approx(found["density_1k"], rel=0.05, abs=0)
    assert density["1meg"] == pytest.approx(found["density_1meg"], rel=0.05, abs=0)


def test_resistor_term_matches_the_hand_figure(sized):
    corner = kit.Corner("tt", "tt", noise.CELSIUS, None)
    resistance = kit.load_resistor().resistance(5.73, 31.2, corner, body_temperature=False)
    hand = 4 * noise.BOLTZMANN * noise.kelvin() * 2 / resistance
    print(f"resistors {sized['pixel']['resistors_a2_per_hz']:.4g} against {hand:.4g} A^2/Hz")
    assert sized["pixel"]["resistors_a2_per_hz"] == pytest.approx(hand, rel=0.01, abs=0)


def test_written_sizes_come_from_the_command(sized):
    written = json.loads((ROOT / "sizes/noise.json").read_text())
    assert written["written_by"] == noise.WRITTEN_BY
    assert written["decision"] == sized["decision"]
    assert written["predictions"] == sized["predictions"]


# two samples of a window against .noise (DR-13)
def sample_spread(amplitude, step, folder):
    """Rms of the charge change over windows of WINDOW steps of 250 ns, and the white prediction."""
    deck = "\n".join([
        "* noise_samples: pixel trnoise into an ideal testbench capacitor",
        f".option seed={noise.SEED}",
        f"itrn 0 node trnoise({amplitude:g} {step:g} 0 0)",
        "chold node 0 10f",
        "rleak node 0 1e15",
        ".control",
        f"tran {noise.STEP:g} {WINDOW * WINDOWS * noise.STEP:g} uic",
        "linearize v(node)",
        "wrdata samples.txt v(node)",
        ".endc",
        ".end",
    ]) + "\n"
    spice.run(deck, folder, "samples")
    _, voltage = noise.read_series(Path(folder) / "samples.txt")
    charge = 10e-15 * voltage[::WINDOW]
    return float(np.sqrt(np.mean(np.diff(charge) ** 2)))


def test_sample_difference_matches_the_prediction(sized):
    trnoise = sized["pixel"]["trnoise"]
    white = sized["pixel"]["fit"]["white_a2_per_hz"]
    predicted = math.sqrt(white * WINDOW * noise.STEP / 2)
    measured = sample_spread(trnoise["na"], trnoise["nt_ns"] * 1e-9, RUNS / "samples_250n")
    print(f"charge rms {measured:.4g} C against {predicted:.4g} C, ratio {measured / predicted:.3f}")
    assert measured == pytest.approx(predicted, rel=0.15, abs=0)


def test_a_step_of_500_ns_misses_the_prediction(sized):
    trnoise = sized["pixel"]["trnoise"]
    white = sized["pixel"]["fit"]["white_a2_per_hz"]
    predicted = math.sqrt(white * WINDOW * noise.STEP / 2)
    measured = sample_spread(trnoise["na"], 500e-9, RUNS / "samples_500n")
    print(f"charge rms with a 500 ns step {measured:.4g} C against {predicted:.4g} C, ratio {measured / predicted:.3f}")
    assert measured != pytest.approx(predicted, rel=0.15, abs=0)


def test_white_amplitude_gives_the_charge_variance():
    random = np.random.default_rng(noise.SEED)
    white = 1e-23
    samples = random.normal(0, noise.white_amplitude(white), (4000, WINDOW + 1))
    charge = noise.STEP * (samples[:, 1:-1].sum(axis=1) + (samples[:, 0] + samples[:, -1]) / 2)
    predicted = white * WINDOW * noise.STEP / 2
    print(f"charge variance {np.var(charge):.4g} against {predicted:.4g} C^2")
    assert np.var(charge) == pytest.approx(predicted, rel=0.06, abs=0)


def test_sized_flicker_amplitude_gives_the_fit(sized):
    trnoise, fitted = sized["pixel"]["trnoise"], sized["pixel"]["fit"]
    generated = noise.trnoise_scale(trnoise["nalpha"], RUNS / "flicker", trnoise["namp"], noise.SEED + 1)
    print(f"1/f amplitude {generated:.4g} against the fit's {fitted['flicker_a2']:.4g}")
    assert generated == pytest.approx(fitted["flicker_a2"], rel=0.2, abs=0)


# bad inputs
def test_missing_noise_result_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="missing"):
        noise.read_spectrum(tmp_path / "spectrum.txt")


def test_non_number_line_fails(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text(" 1.0e+02  6.5e-21\n 1.1e+02  density\n")
    with pytest.raises(noise.NoiseError, match="not a number"):
        noise.read_spectrum(path)


def test_nan_line_fails(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text(" 1.0e+02  6.5e-21\n 1.1e+02  nan\n 1.2e+02  6.1e-21\n")
    with pytest.raises(noise.NoiseError, match=":2:"):
        noise.read_spectrum(path)


def copy_sizes(tmp_path):
    (tmp_path / "sizes").mkdir()
    for name in ("dac7.json", "ctia.json"):
        shutil.copy(ROOT / "sizes" / name, tmp_path / "sizes" / name)


def test_missing_sizes_file_fails_with_one_line(tmp_path, capsys):
    copy_sizes(tmp_path)
    (tmp_path / "sizes/ctia.json").unlink()
    assert cli.main(["--root", str(tmp_path), "noise"]) == 1
    error = capsys.readouterr().err
    print(error)
    assert len(error.strip().splitlines()) == 1 and "ctia.json: missing" in error
    assert not (tmp_path / "sizes/noise.json").exists()


def test_missing_key_fails_with_one_line(tmp_path, capsys):
    copy_sizes(tmp_path)
    sizes = json.loads((tmp_path / "sizes/dac7.json").read_text())
    del sizes["budget"]["allowance_na"]
    (tmp_path / "sizes/dac7.json").write_text(json.dumps(sizes))
    assert cli.main(["--root", str(tmp_path), "noise"]) == 1
    error = capsys.readouterr().err
    print(error)
    assert len(error.strip().splitlines()) == 1 and "budget.allowance_na is missing" in error


# count of the decision
def white_sigma(density):
    frequency = np.array([1.0, 1e9])
    return lambda count: noise.decision_sigma(frequency, np.zeros(2), density, count)


def test_count_just_inside_the_allowance():
    sigma = white_sigma(1e-23)
    allowance = 2 * noise.SIGMAS * sigma(300) * (1 + 1e-9)
    assert noise.least_count(sigma, allowance) == 300


def test_count_just_past_the_allowance():
    sigma = white_sigma(1e-23)
    allowance = 2 * noise.SIGMAS * sigma(300) * (1 - 1e-9)
    assert noise.least_count(sigma, allowance) == 301


def test_no_count_past_the_limit():
    sigma = white_sigma(1e-23)
    allowance = 2 * noise.SIGMAS * sigma(noise.COUNT_LIMIT) * (1 - 1e-9)
    assert noise.least_count(sigma, allowance) is None
    allowance = 2 * noise.SIGMAS * sigma(noise.COUNT_LIMIT) * (1 + 1e-9)
    assert noise.least_count(sigma, allowance) == noise.COUNT_LIMIT


@pytest.mark.parametrize("values, least", [((3.0, 1.0, 2.0, 0.5), 2), ((3.0, 2.0, 1.0, 0.5), 3)])
def test_least_count_of_unequal_values(values, least):
    assert noise.least_count(lambda count: values[count - 1], 2 * noise.SIGMAS * 1.0, limit=len(values)) == least


def test_netlists_skip_the_noise_sizes(tmp_path):
    shutil.copytree(ROOT / "sizes", tmp_path / "sizes")
    (tmp_path / "sizes/noise.json").write_text(json.dumps({"cell": "channel"}))
    written = netlists.render_all(tmp_path, tmp_path / "cells")
    assert sorted(path.name for path in written) == ["ctia.spice", "dac7.spice", "ota.spice"]
