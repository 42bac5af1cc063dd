"""Tests of the amplifier hand calculation."""

import math
import re
from pathlib import Path

import pytest

from aardvark_sizer import hand

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/ota_hand_tt.txt"


def case_text():
    return CASE.read_text()


def test_parse_recorded_case():
    op, simulated, flicker = hand.parse(case_text())
    assert 1e-4 < op["input_minus"]["gm"] < 1e-3
    assert 60 < simulated["dc_gain_db"] < 90
    assert set(flicker) == set(hand.NOISE_DEVICES)


def test_recorded_case_agrees():
    op, simulated, flicker = hand.parse(case_text())
    figures = hand.hand_figures(op, flicker)
    assert hand.ratio_misses(figures, simulated) == []


def test_gain_by_hand_numbers():
    # gm 1 mS into two cascodes of 100 MOhm each gives 50 MOhm, 5e4, 93.98 dB
    op = {
        "input_minus": {"gm": 1e-3, "gds": 1e-6},
        "source_right": {"gds": 1e-6},
        "cascode_p_right": {"gm": 4e-4, "gmbs": 0, "gds": 2e-6},
        "cascode_n_right": {"gm": 2e-4, "gmbs": 0, "gds": 2e-6},
        "sink_right": {"gds": 1e-6},
    }
    assert hand.dc_gain_db(op) == pytest.approx(20 * math.log10(5e4))


def test_white_noise_by_hand_numbers():
    op = {"input_minus": {"gm": 1e-3}, "source_right": {"gm": 0.5e-3}, "sink_right": {"gm": 0.5e-3}}
    expected = 2 * 4 * hand.BOLTZMANN * 300.15 * hand.GAMMA / 1e-3 * 2
    assert hand.white_density(op, 27) == pytest.approx(expected)


def test_flicker_integral_with_slope_one():
    # 1e-14 at 1 kHz falling as 1/f integrates to 1e-11 ln(1000)
    power = hand.flicker_power(1e-14, 1e-17)
    assert power == pytest.approx(1e-11 * math.log(1000))


def test_flicker_integral_with_flat_slope():
    assert hand.flicker_power(1e-16, 1e-16) == pytest.approx(1e-16 * 999e3)


def test_noise_total():
    # 1e-16 white over 999 kHz and no flicker is 10 uV less 0.05 %
    assert hand.input_noise_uvrms(1e-16, {}) == pytest.approx(math.sqrt(1e-16 * 999e3) * 1e6)


def limits(gain_ratio, noise_ratio):
    simulated = {"dc_gain_db": 60.0, "input_noise_uvrms": 30.0}
    figures = {"dc_gain_db": 60 + 20 * math.log10(gain_ratio), "input_noise_uvrms": 30.0 * noise_ratio}
    return [name for name, *_ in hand.ratio_misses(figures, simulated)]


@pytest.mark.parametrize("ratio", [1.29, 0.71])
def test_within_limit(ratio):
    assert limits(ratio, ratio) == []


@pytest.mark.parametrize("ratio", [1.31, 0.69, 2.0, 0.5])
def test_just_past_limit(ratio):
    assert limits(ratio, 1) == ["dc_gain_db"]
    assert limits(1, ratio) == ["input_noise_uvrms"]


def test_missing_figure_fails():
    with pytest.raises(hand.HandError):
        hand.ratio_misses({"dc_gain_db": 60}, {"dc_gain_db": 60, "input_noise_uvrms": 30})


def test_negative_noise_fails():
    with pytest.raises(hand.HandError):
        hand.ratio_misses({"dc_gain_db": 60, "input_noise_uvrms": -30}, {"dc_gain_db": 60, "input_noise_uvrms": 30})


def test_missing_value_fails():
    text = "\n".join(line for line in case_text().splitlines() if not line.startswith("op sink_right gds"))
    with pytest.raises(hand.HandError, match="sink_right.gds"):
        hand.parse(text)


def test_garbled_value_fails():
    text = re.sub(r"^sim dc_gain_db .*$", "sim dc_gain_db 76.8x5", case_text(), flags=re.M)
    with pytest.raises(hand.HandError, match="unparsed"):
        hand.parse(text)


def test_empty_output_fails():
    with pytest.raises(hand.HandError):
        hand.parse("")


def test_hand_against_ngspice():
    assert (ROOT / "build/cells/ota.spice").is_file(), "run aardvark-sizer netlists first"
    _, simulated, _, figures = hand.run(ROOT)
    assert hand.ratio_misses(figures, simulated) == []
