"""Tests of the kit's threshold mismatch against m and mult."""

import math
import re
import statistics

import pytest
import sympy

from aardvark_sizer import kit, spice

SAMPLES = 40
SEED = 11
WIDTH = 7
LENGTH = 8
MODEL = "sky130_fd_pr__nfet_01v8"
# pass name: m and mult of every sample
PASSES = {"single": (1, 1), "whole": (10, 10), "m_alone": (10, 1)}
VALUE = re.compile(r"^@m\.xsample_(\d+)\.m" + MODEL + r"\[vth\]\s*=\s*(\S+)$", re.IGNORECASE)
MARKER = re.compile(r"^threshold pass (\w+)$")
DRAIN = re.compile(r"^drain\s*=\s*(\S+)$")
MISMATCH_TERM = f"sw_mm_vth0_{MODEL}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"


class MismatchError(Exception):
    pass


def threshold_deck():
    lines = [f"* threshold of {SAMPLES} {MODEL} samples at three settings of m and mult",
             f".lib {spice.models()} tt_mm", ".temp 27", f".option seed={SEED}", ".param copies=1 share=1",
             "vgate gate 0 0.9", "vdrain drain 0 0.9"]
    lines += [f"xsample_{index} drain gate 0 0 {MODEL} w={WIDTH} l={LENGTH} m={{copies}} mult={{share}}" for index in range(SAMPLES)]
    lines.append(".control")

    # each pass redraws with the same seed, so the three passes share their draws
    for number, (name, (copies, share)) in enumerate(PASSES.items()):
        if number:
            lines += [f"alterparam copies={copies}", f"alterparam share={share}", f"setseed {SEED}", "reset"]
        lines += ["op", f"echo threshold pass {name}", "let drain = -i(vdrain)", "print drain"]
        lines += [f"print @m.xsample_{index}.m{MODEL}[vth]" for index in range(SAMPLES)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_thresholds(text):
    """Every sample's threshold and the drain current of all samples in each pass, or an error for a
    missing, repeated or garbled value."""
    found = {}
    drains = {}
    current = None
    for line in text.splitlines():
        line = line.strip()
        marker = MARKER.match(line)
        if marker:
            pass_name = marker.group(1)
            current = found.setdefault(pass_name, {})
            continue
        drain = DRAIN.match(line)
        if drain and current is not None:
            if pass_name in drains:
                raise MismatchError(f"pass {pass_name}: drain current printed twice")
            drains[pass_name] = _value(drain.group(1), line)
            continue
        if not line.lower().startswith("@m.xsample_"):
            continue
        match = VALUE.match(line)
        if not match or current is None:
            raise MismatchError(f"unparsed line: {line}")
        index = int(match.group(1))
        if index in current:
            raise MismatchError(f"sample {index} printed twice in one pass")
        current[index] = _value(match.group(2), line)
    for name in PASSES:
        values = found.get(name, {})
        missing = sorted(set(range(SAMPLES)) - set(values))
        if missing:
            raise MismatchError(f"pass {name}: no threshold for {len(missing)} samples, the first {missing[0]}")
        if name not in drains:
            raise MismatchError(f"pass {name}: no drain current")
    thresholds = {name: [found[name][index] for index in range(SAMPLES)] for name in PASSES}
    return thresholds, drains


def _value(text, line):
    try:
        value = float(text)
    except ValueError:
        raise MismatchError(f"unparsed value in line: {line}") from None
    if not math.isfinite(value):
        raise MismatchError(f"value is not finite in line: {line}")
    return value


def kit_slope():
    """The kit's threshold mismatch constant in V um, as the library that the project loads writes it."""
    root = kit.pdk_root() / "sky130A/libs.tech"
    combined = kit.parameter(root / "combined/continuous/models_global.spice", f"sw_mm_vth0_{MODEL}", {})
    named = kit.parameter(root / "ngspice/parameters/invariant.spice", f"{MODEL}__vth0_slope", {})
    if combined != named:
        raise MismatchError(f"sw_mm_vth0 {combined} and vth0_slope {named} differ")
    return combined


def geometry_factor():
    """The kit's size factor on the threshold shift, which is exactly 1 at 7 x 8 um."""
    path = kit.pdk_root() / "sky130A/libs.tech/combined/continuous/models_fet.spice"
    lines = kit.subcircuit(path, MODEL)
    parameters = {}
    for line in lines:
        parameters.update(kit.assignments(line))
    if MISMATCH_TERM not in parameters.get("swx_vth", "").replace(" ", ""):
        raise MismatchError(f"{path}: {MODEL} no longer writes its mismatch as {MISMATCH_TERM}")
    shift = kit.expression(parameters["delvto"], f"{MODEL} delvto")
    symbols = {sympy.Symbol("swx_vth"): 1, sympy.Symbol("w"): WIDTH, sympy.Symbol("l"): LENGTH}
    return kit.number(shift.subs(symbols), f"{MODEL} delvto")


def hand_sigma(mult):
    return kit_slope() * geometry_factor() / math.sqrt(LENGTH * WIDTH * mult)


@pytest.fixture(scope="module")
def thresholds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("threshold")
    print(f"ngspice: {SAMPLES} samples of {MODEL} {WIDTH}/{LENGTH} in {folder}")
    return read_thresholds(spice.run(threshold_deck(), folder, "threshold"))


def sigmas(thresholds):
    return {name: statistics.stdev(values) for name, values in thresholds[0].items()}


def test_m_sets_the_current(thresholds):
    drains = thresholds[1]
    for name, (copies, share) in PASSES.items():
        assert drains[name] == pytest.approx(copies * drains["single"], rel=0.01), name


def test_geometry_factor_is_one():
    assert geometry_factor() == pytest.approx(1, abs=1e-9)


def test_sigma_follows_the_kit_formula(thresholds):
    found = sigmas(thresholds)
    for name, (copies, share) in PASSES.items():
        hand = hand_sigma(share)
        print(f"{name}: m {copies}, mult {share}, sigma {found[name] * 1e3:.4f} mV, by hand {hand * 1e3:.4f} mV")
        # the sigma of 40 normal draws is itself spread by 1/sqrt(2 x 39) = 11 %, so 35 % is three of those
        assert found[name] == pytest.approx(hand, rel=0.35), name


def test_mult_scales_the_sigma(thresholds):
    found = sigmas(thresholds)
    ratio = found["single"] / found["whole"]
    print(f"sigma at m = mult = 1 over sigma at m = mult = 10: {ratio:.4f}")
    assert ratio == pytest.approx(math.sqrt(10), rel=0.25)


def test_m_alone_leaves_the_sigma(thresholds):
    found = sigmas(thresholds)
    assert found["m_alone"] == pytest.approx(found["single"], rel=0.25)


def good_text():
    lines = []
    for name in PASSES:
        lines += [f"threshold pass {name}", "drain = 1.0e-05"]
        lines += [f"@m.xsample_{index}.m{MODEL}[vth] = {0.5 + index * 1e-5:e}" for index in range(SAMPLES)]
    return "\n".join(lines)


def test_planted_text_reads():
    thresholds, drains = read_thresholds(good_text())
    assert thresholds["whole"][3] == pytest.approx(0.50003)
    assert drains["m_alone"] == pytest.approx(1e-5)


@pytest.mark.parametrize("change, words", [
    (lambda text: "", "no threshold"),
    (lambda text: text.replace(f"@m.xsample_5.m{MODEL}[vth] = 5.000500e-01\n", "", 1), "the first 5"),
    (lambda text: text.replace("= 5.000500e-01", "= garbled", 1), "unparsed value"),
    (lambda text: text.replace("= 5.000500e-01", "= nan", 1), "not finite"),
    (lambda text: text.replace("threshold pass m_alone", "threshold pass whole"), "printed twice"),
    (lambda text: text.replace("drain = 1.0e-05\n", "", 1), "no drain current"),
    (lambda text: text.replace("drain = 1.0e-05", "drain = garbled", 1), "unparsed value"),
    (lambda text: text.replace(f"@m.xsample_7.m{MODEL}[vth]", f"@m.xsample_7.m{MODEL}[vth", 1), "unparsed line"),
])
def test_missing_or_garbled_result_fails(change, words):
    with pytest.raises(MismatchError, match=words):
        read_thresholds(change(good_text()))
