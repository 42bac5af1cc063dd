"""Tests of the dac7 static levels bench, its post script and its plot."""

import importlib.util
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy
import pytest

from aardvark_sizer import dac, spice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/dac_static.sp"
SCRIPT = ROOT / "benches/dac_levels.py"
PLOT = ROOT / "doc/dac7_levels_plot.py"
STUB = ROOT / "tests/cases/dac7_stub.spice"
SIZES = ROOT / "sizes/dac7.json"
NETLIST = ROOT / "build/cells/dac7.spice"
RUNS = ROOT / "build/tests/dac_static"
UNIT = 16e-6 / 63
END_CODES = (0, 63, 64, 127)

# the stub's planted weights, gains, slopes, zero split and leak, as drawn in its case file
STUB_SOURCE_WEIGHTS = (1, 2, 4, 8, 16, 31.6)
STUB_SINK_WEIGHTS = (1, 2, 4, 8.25, 16, 32)
STUB_GAIN_SOURCE, STUB_GAIN_SINK = 1.01, 0.99
STUB_SLOPE_SOURCE, STUB_SLOPE_SINK = 0.4, 0.2
STUB_ZERO_SPLIT, STUB_LEAK, STUB_LEAK_SLOPE = 30e-9, 5e-9, 100e-9


def load_script():
    specification = importlib.util.spec_from_file_location("dac_levels", SCRIPT)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


levels = load_script()


# Planted lists


def ideal():
    return [(code - 64) * UNIT if code >= 64 else -code * UNIT for code in range(128)]


def bumped(bumps):
    """The ideal list with some codes moved by a number of LSB."""
    currents = ideal()
    for code, shift in bumps.items():
        currents[code] += shift * UNIT
    return currents


def scattered(seed=7):
    rng = numpy.random.default_rng(seed)
    currents = numpy.array(ideal()) * (1 + rng.normal(0, 0.01, 128)) + rng.normal(0, 2e-9, 128)
    return [float(value) for value in currents]


def edges_of(currents, source_scale=(1.02, 0.98), sink_scale=(0.99, 1.01), zero_shift=(3e-9, -3e-9)):
    """End codes at 0.85 V and 0.95 V: full scales scaled and both zeros moved."""
    edges = {}
    for index, voltage in enumerate((0.85, 0.95)):
        edges[voltage] = {
            0: currents[0] + zero_shift[index],
            63: currents[63] * sink_scale[index],
            64: currents[64] + zero_shift[index],
            127: currents[127] * source_scale[index],
        }
    return edges


def lines_of(currents, edges):
    lines = [f"0.9 {code} {current:.17g}" for code, current in enumerate(currents)]
    for voltage, points in edges.items():
        lines += [f"{voltage} {code} {current:.17g}" for code, current in points.items()]
    return lines


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def saturation_lines(changes=None, vds=0.5, vdsat=0.2, current=1e-6):
    """A saturation file with every device at every point, some of them changed to (id, vds, vdsat)."""
    changes = changes or {}
    lines = [levels.SATURATION_HEADER]
    for voltage in (0.9, 0.85, 0.95):
        for code in END_CODES:
            for device in levels.DEVICES:
                values = changes.get((voltage, code, device), (current, vds, vdsat))
                lines.append(f"{voltage} {code} {device} " + " ".join(f"{value:.9g}" for value in values))
    return lines


def write_run(folder, currents, saturation=None):
    """A levels file and its saturation file in one folder, as the deck leaves them."""
    write(folder / "dac_saturation.txt", saturation if saturation is not None else saturation_lines())
    return write(folder / "levels.txt", lines_of(currents, edges_of(currents)))


def points_of(currents, edges):
    return {0.9: dict(enumerate(currents)), **edges}


def by_numpy(currents, edges):
    """Every figure, computed apart from the post script."""
    current = numpy.asarray(currents, dtype=float)
    zero = (current[0] + current[64]) / 2
    signed = numpy.concatenate([current[63:0:-1], [zero], current[65:]])
    average = (signed[-1] - signed[0]) / 126
    line = numpy.linspace(signed[0], signed[-1], 127)
    found = {
        "dnl_lsb": numpy.max(numpy.abs(numpy.diff(signed) / average - 1)),
        "inl_lsb": numpy.max(numpy.abs((signed - line) / average)),
        "full_scale_source_ua": current[127] * 1e6,
        "full_scale_sink_ua": -current[63] * 1e6,
        "largest_step_source_lsb": numpy.max(numpy.diff(current[64:])) / UNIT,
        "largest_step_sink_lsb": numpy.max(-numpy.diff(current[:64])) / UNIT,
        "largest_step_lsb": max(numpy.max(numpy.diff(current[64:])), numpy.max(-numpy.diff(current[:64]))) / UNIT,
        "level_zero_na": zero * 1e9,
        "zero_split_lsb": (current[64] - current[0]) / UNIT,
    }
    for voltage, suffix in ((0.85, "085"), (0.95, "095")):
        edge = edges[voltage]
        found[f"source_change_{suffix}_pct"] = 100 * (edge[127] / current[127] - 1)
        found[f"sink_change_{suffix}_pct"] = 100 * (edge[63] / current[63] - 1)
        found[f"level_zero_change_{suffix}_na"] = ((edge[0] + edge[64]) / 2 - zero) * 1e9
    return found


def run_post(*arguments, folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def assert_figures_match(found, expected, tolerance):
    assert list(found) == list(expected)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=tolerance), name


# Arithmetic


def test_scattered_list_matches_numpy():
    currents = scattered()
    edges = edges_of(currents)
    assert_figures_match(levels.figures(points_of(currents, edges)), by_numpy(currents, edges), 1e-9)


def test_script_prints_the_same_figures(tmp_path):
    currents = scattered(11)
    edges = edges_of(currents)
    result = run_post(write_run(tmp_path, currents))
    assert result.returncode == 0, result.stderr
    expected = by_numpy(currents, edges) | {"saturation_margin_v": 0.3}
    assert_figures_match(spice.figures(result.stdout), expected, 1e-4)


def test_ideal_list_by_hand():
    # 63 units of 16 uA / 63 on each side make 16 uA, with every step one unit
    currents = ideal()
    found = levels.figures(points_of(currents, edges_of(currents)))
    assert found["full_scale_source_ua"] == pytest.approx(16.0)
    assert found["full_scale_sink_ua"] == pytest.approx(16.0)
    assert found["largest_step_source_lsb"] == pytest.approx(1.0)
    assert found["largest_step_sink_lsb"] == pytest.approx(1.0)
    for name in ("dnl_lsb", "inl_lsb", "level_zero_na", "zero_split_lsb"):
        assert found[name] == pytest.approx(0, abs=1e-9), name


def test_edge_changes_by_hand():
    currents = ideal()
    found = levels.figures(points_of(currents, edges_of(currents)))
    assert found["source_change_085_pct"] == pytest.approx(2.0)
    assert found["source_change_095_pct"] == pytest.approx(-2.0)
    assert found["sink_change_085_pct"] == pytest.approx(-1.0)
    assert found["sink_change_095_pct"] == pytest.approx(1.0)
    assert found["level_zero_change_085_na"] == pytest.approx(3.0)
    assert found["level_zero_change_095_na"] == pytest.approx(-3.0)


def test_zero_split_by_hand():
    currents = ideal()
    currents[0] -= 20e-9
    currents[64] += 40e-9
    found = levels.figures(points_of(currents, edges_of(currents)))
    assert found["level_zero_na"] == pytest.approx(10.0)
    assert found["zero_split_lsb"] == pytest.approx(60e-9 / UNIT)


# a level moved by d LSB makes steps of 1 + d and 1 - d and an INL of d, with both ends and the average LSB kept
WORSTS = {
    "dnl_source_worse": ({64 + 30: 0.5, 20: 0.3}, 0.5, 0.5, 1.5, 1.3),
    "dnl_sink_worse": ({64 + 30: 0.3, 20: 0.5}, 0.5, 0.5, 1.3, 1.5),
    "inl_positive_worse": ({64 + 10: 0.6, 64 + 40: -0.4}, 0.6, 0.6, 1.6, 1.0),
    "inl_negative_worse": ({64 + 10: 0.4, 64 + 40: -0.6}, 0.6, 0.6, 1.6, 1.0),
    "inl_sink_negative_worse": ({10: 0.7, 40: -0.2}, 0.7, 0.7, 1.0, 1.7),
    "inl_sink_positive_worse": ({10: 0.2, 40: -0.7}, 0.7, 0.7, 1.0, 1.7),
}


@pytest.mark.parametrize("bumps, dnl, inl, source_step, sink_step", WORSTS.values(), ids=WORSTS.keys())
def test_worst_values_by_hand(bumps, dnl, inl, source_step, sink_step):
    currents = bumped(bumps)
    edges = edges_of(currents)
    found = levels.figures(points_of(currents, edges))
    assert found["dnl_lsb"] == pytest.approx(dnl)
    assert found["inl_lsb"] == pytest.approx(inl)
    assert found["largest_step_source_lsb"] == pytest.approx(source_step)
    assert found["largest_step_sink_lsb"] == pytest.approx(sink_step)
    assert found["largest_step_lsb"] == pytest.approx(max(source_step, sink_step))
    assert_figures_match(found, by_numpy(currents, edges), 1e-9)


@pytest.mark.parametrize("shift", [-0.8, 0.8], ids=["short_step_worse", "long_step_worse"])
def test_worst_dnl_of_either_sign(shift):
    # one step of 1 + shift between levels +30 and +31, and the average LSB grows by shift / 126
    currents = ideal()
    for code in range(64 + 31, 128):
        currents[code] += shift * UNIT
    edges = edges_of(currents)
    found = levels.figures(points_of(currents, edges))
    assert found["dnl_lsb"] == pytest.approx(abs((1 + shift) * 126 / (126 + shift) - 1))
    assert_figures_match(found, by_numpy(currents, edges), 1e-9)


def test_inl_sign_follows_the_level():
    # the sink side's level -m is I(m), so a current raised at code 10 raises level -10
    distances = levels.inl(levels.signed_levels(bumped({64 + 10: 0.6, 10: 0.4, 64 + 40: -0.3})))
    assert distances[63 + 10] == pytest.approx(0.6)
    assert distances[63 - 10] == pytest.approx(0.4)
    assert distances[63 + 40] == pytest.approx(-0.3)


def test_steps_count_from_each_zero():
    # a step from code 64 to 65 and from code 0 to 1 counts, one across the two zeros never does
    currents = ideal()
    currents[0] = 5 * UNIT
    currents[65] += 0.8 * UNIT
    currents[1] -= 0.6 * UNIT
    source, sink = levels.largest_steps(currents)
    assert source / UNIT == pytest.approx(1.8)
    assert sink / UNIT == pytest.approx(6.6)


# Bad input


def drop(code, voltage="0.9"):
    return lambda lines: [line for line in lines if not line.startswith(f"{voltage} {code} ")]


def replace(index, text):
    return lambda lines: lines[:index] + [text] + lines[index + 1 :]


BAD = {
    "one_code_short": (drop(17), "1 codes missing at 0.9 V (17)"),
    "duplicated_code": (lambda lines: lines + ["0.9 5 1e-6"], "line 137: CODE 5 at 0.9 V appears twice"),
    "garbled_current": (replace(9, "0.9 9 abc"), "line 10: CURRENT 'abc' is not a number"),
    "garbled_voltage": (replace(9, "v 9 1e-6"), "line 10: VOUT 'v' is not a number"),
    "fraction_code": (replace(9, "0.9 9.5 1e-6"), "line 10: CODE '9.5' is not an integer"),
    "two_fields": (replace(9, "0.9 9"), "line 10: 2 fields"),
    "nan_current": (replace(9, "0.9 9 nan"), "line 10: CURRENT nan is not finite"),
    "code_above": (replace(9, "0.9 128 1e-6"), "line 10: CODE 128 is outside 0..127"),
    "code_below": (replace(9, "0.9 -1 1e-6"), "line 10: CODE -1 is outside 0..127"),
    "voltage_just_off": (replace(9, "0.9000011 9 1e-6"), "line 10: VOUT 0.9000011 is none of"),
    "missing_085": (drop(63, "0.85"), "no point at 0.85 V for code 63"),
    "missing_095": (drop(0, "0.95"), "no point at 0.95 V for code 0"),
    "other_code_at_095": (lambda lines: lines + ["0.95 12 1e-6"], "CODE 12 at 0.95 V is not one of"),
    "zero_average": (replace(127, "0.9 127 -1.6e-05"), "the average LSB is zero"),
}


@pytest.mark.parametrize("edit, reason", BAD.values(), ids=BAD.keys())
def test_bad_file_fails(tmp_path, edit, reason):
    currents = ideal()
    currents[63] = -16e-6
    path = write(tmp_path / "levels.txt", edit(lines_of(currents, edges_of(currents))))
    result = run_post(path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.count("\n") == 1
    assert str(path) in result.stderr
    assert reason in result.stderr


def test_voltage_within_tolerance_passes(tmp_path):
    currents = ideal()
    lines = lines_of(currents, edges_of(currents))
    lines[9] = f"0.9000009 9 {currents[9]:.17g}"
    write(tmp_path / "dac_saturation.txt", saturation_lines())
    assert run_post(write(tmp_path / "levels.txt", lines)).returncode == 0


def test_missing_file_fails(tmp_path):
    result = run_post(folder=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip() == f"dac_levels: {tmp_path / 'dac_levels.txt'}: cannot read (No such file or directory)"


def test_no_folder_and_no_file_fails():
    result = run_post()
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_three_files_fail(tmp_path):
    result = run_post(tmp_path / "a.txt", tmp_path / "b.txt", tmp_path / "c.txt")
    assert result.returncode != 0
    assert "usage" in result.stderr


# Saturation margin


def least_of(changes, **defaults):
    points = {(voltage, code): {} for voltage in (0.9, 0.85, 0.95) for code in END_CODES}
    for line in saturation_lines(changes, **defaults)[1:]:
        voltage, code, device, *values = line.split()
        points[(float(voltage), int(code))][device] = tuple(float(value) for value in values)
    return levels.least_margin(points)


@pytest.mark.parametrize("first, second", [(0.05, 0.04), (0.04, 0.05)], ids=["second_less", "first_less"])
def test_least_margin_in_either_order(first, second):
    # two devices lowered at different points, each taken when it is the lower
    changes = {(0.85, 127, "xsource_output_cascode"): (-8e-6, -(0.2 + first), -0.2),
               (0.95, 63, "xmirror_output"): (4e-6, 0.2 + second, 0.2)}
    margin, voltage, code, device = least_of(changes)
    assert margin == pytest.approx(min(first, second))
    expected = (0.85, 127, "xsource_output_cascode") if first < second else (0.95, 63, "xmirror_output")
    assert (voltage, code, device) == expected


def test_least_margin_takes_magnitudes():
    # a pfet prints negative vds and vdsat, and a device whose drain passes its source counts by magnitude
    margin, _, _, device = least_of({(0.9, 0, "xstanding_sum"): (-3e-5, -0.31, -0.25)}, vds=-0.6, vdsat=-0.2)
    assert margin == pytest.approx(0.06)
    assert device == "xstanding_sum"


def test_device_off_is_left_out():
    # a switch at 0.9 nA with no margin is off; at 1 nA it counts
    off = {(0.9, 0, "xsource_switch"): (0.9e-9, 0.1, 0.2)}
    assert least_of(off)[0] == pytest.approx(0.3)
    on = {(0.9, 0, "xsource_switch"): (-1e-9, 0.1, 0.2)}
    assert least_of(on)[0] == pytest.approx(-0.1)


def run_margin(tmp_path, changes=None, **defaults):
    path = write_run(tmp_path, ideal(), saturation_lines(changes, **defaults))
    return run_post(path)


@pytest.mark.parametrize("vds, below", [(0.22999, True), (0.23001, False)], ids=["just_below", "just_above"])
def test_margin_just_past_the_rows_bound(tmp_path, vds, below):
    # 10 uV either side of the row's 30 mV, as printed for signoff to judge
    result = run_margin(tmp_path, {(0.95, 127, "xsource_output_cascode"): (-8e-6, -vds, -0.2)})
    assert result.returncode == 0, result.stderr
    margin = spice.figures(result.stdout)["saturation_margin_v"]
    assert margin == pytest.approx(vds - 0.2, abs=1e-6)
    assert (margin < dac.Choices().saturation_margin_v) == below
    assert "least margin above saturation: xsource_output_cascode at code 127 (+63) with out at 0.95 V" in result.stdout


def no_current(lines):
    return [lines[0]] + [" ".join(line.split()[:3] + ["1e-12", "0.5", "0.2"]) for line in lines[1:]]


BAD_SATURATION = {
    "device_missing": (lambda lines: [line for line in lines if not line.startswith("0.85 63 xsource_input ")],
                       "1 devices missing at code 63 and 0.85 V (xsource_input)"),
    "device_missing_everywhere": (lambda lines: [line for line in lines if " xzero_in " not in line],
                                  "1 devices missing at code 0 and 0.9 V (xzero_in)"),
    "garbled_vdsat": (lambda lines: lines[:5] + [lines[5].rsplit(" ", 1)[0] + " 0.2V"] + lines[6:], "line 6: VDSAT '0.2V' is not a number"),
    "nan_vds": (lambda lines: lines[:5] + [" ".join(lines[5].split()[:4] + ["nan", "0.2"])] + lines[6:], "line 6: VDS nan is not finite"),
    "five_fields": (lambda lines: lines[:5] + [lines[5].rsplit(" ", 1)[0]] + lines[6:], "line 6: 5 fields"),
    "unknown_device": (lambda lines: lines + ["0.9 0 xno_such 1e-6 0.5 0.2"], "DEVICE xno_such is not one of"),
    "duplicated_device": (lambda lines: lines + [lines[3]], "appears twice"),
    "other_code": (lambda lines: lines + ["0.9 12 xzero_in 1e-6 0.5 0.2"], "CODE 12 is not one of"),
    "other_voltage": (lambda lines: lines + ["0.8 0 xzero_in 1e-6 0.5 0.2"], "VOUT 0.8 is none of"),
    "no_header": (lambda lines: lines[1:], "line 1 is not the header"),
    "empty": (lambda lines: [], "line 1 is not the header"),
    "nothing_conducts": (no_current, "no checked device conducts"),
}


@pytest.mark.parametrize("edit, reason", BAD_SATURATION.values(), ids=BAD_SATURATION.keys())
def test_bad_saturation_file_fails(tmp_path, edit, reason):
    path = write_run(tmp_path, ideal(), edit(saturation_lines()))
    result = run_post(path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.count("\n") == 1
    assert str(tmp_path / "dac_saturation.txt") in result.stderr
    assert reason in result.stderr


def test_missing_saturation_file_fails(tmp_path):
    currents = ideal()
    result = run_post(write(tmp_path / "levels.txt", lines_of(currents, edges_of(currents))))
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip() == f"dac_levels: {tmp_path / 'dac_saturation.txt'}: cannot read (No such file or directory)"


def test_saturation_file_given_apart(tmp_path):
    currents = ideal()
    levels_path = write(tmp_path / "levels.txt", lines_of(currents, edges_of(currents)))
    other = write(tmp_path / "elsewhere.txt", saturation_lines(vds=0.45))
    result = run_post(levels_path, other)
    assert result.returncode == 0, result.stderr
    assert spice.figures(result.stdout)["saturation_margin_v"] == pytest.approx(0.25)


def deck_devices():
    """The deck's devices by model, from its two foreach lists and their continuation lines."""
    found = {}
    lines = BENCH.read_text().splitlines()
    for index, line in enumerate(lines):
        if not line.strip().startswith("foreach device "):
            continue
        names = line.split()[2:]
        following = index + 1
        while lines[following].strip().startswith("+"):
            names += lines[following].split()[1:]
            following += 1
        model = re.search(r"@m\.xdut\.\{\$device\}\.msky130_fd_pr__(\w+)\[id\]", lines[following]).group(1)
        found[model] = names
    return found


def test_deck_devices_are_the_sizers_checked_devices():
    sizes = json.loads(SIZES.read_text())
    series, bias_series = sizes["array"]["unit_series"], sizes["array"]["bias_series"]
    checked = [template.format(last=series - 1, bias=bias_series - 1) for template, _ in dac.CHECKED]
    found = deck_devices()
    assert sorted(found) == ["nfet_01v8", "pfet_01v8"]
    listed = found["nfet_01v8"] + found["pfet_01v8"]
    assert len(listed) == len(set(listed))
    assert sorted(listed) == sorted(checked)
    assert sorted(levels.DEVICES) == sorted(checked)

    # each list holds only devices of its own model in the rendered netlist
    assert NETLIST.is_file(), "run aardvark-sizer netlists first"
    text = NETLIST.read_text()
    for model, names in found.items():
        for name in names:
            assert re.search(rf"^{name} .* sky130_fd_pr__{model} ", text, re.M), name


# Deck on the stub


def stub_current(code, held):
    """The stub's output current, from its case file's expressions."""
    bits = [(code >> bit) & 1 for bit in range(6)]
    moved = held - 0.9
    if code >= 64:
        magnitude = sum(weight * bit for weight, bit in zip(STUB_SOURCE_WEIGHTS, bits))
        current = UNIT * STUB_GAIN_SOURCE * magnitude * (1 - STUB_SLOPE_SOURCE * moved) + STUB_ZERO_SPLIT
    else:
        magnitude = sum(weight * bit for weight, bit in zip(STUB_SINK_WEIGHTS, bits))
        current = -UNIT * STUB_GAIN_SINK * magnitude * (1 + STUB_SLOPE_SINK * moved) - STUB_ZERO_SPLIT
    return current + STUB_LEAK - STUB_LEAK_SLOPE * moved


@pytest.fixture(scope="module")
def stub_run():
    folder = RUNS / "stub"
    (folder / "dac_levels.txt").unlink(missing_ok=True)
    deck = spice.bench_deck(BENCH, STUB)
    started = time.monotonic()
    spice.run(deck, folder, "dac_static")
    print(f"dac_static on the stub at tt: {time.monotonic() - started:.1f} s", flush=True)
    return folder


def test_deck_writes_every_point(stub_run):
    points = levels.read_points(stub_run / "dac_levels.txt")
    assert sum(len(points[voltage]) for voltage in points) == 136
    for voltage, codes in points.items():
        for code, current in codes.items():
            assert current == pytest.approx(stub_current(code, voltage), rel=1e-5, abs=1e-12), (voltage, code)


def test_deck_writes_every_saturation_point(stub_run):
    points = levels.read_saturation(stub_run / "dac_saturation.txt")
    assert all(sorted(devices) == sorted(levels.DEVICES) for devices in points.values())

    # the stub's switch drain follows its code and out, so each line belongs to its own operating point
    for (voltage, code), devices in points.items():
        drain = 0.1 + 0.4 * (code >= 64) + 0.05 * (code % 2) + 0.2 * (voltage - 0.9)
        assert devices["xsource_switch"][1] == pytest.approx(drain, abs=1e-3), (voltage, code)
        assert abs(devices["xzero_in"][0]) < levels.CONDUCTING_A


def test_deck_figures_match_stub(stub_run):
    result = run_post(folder=stub_run)
    assert result.returncode == 0, result.stderr
    currents = [stub_current(code, 0.9) for code in range(128)]
    edges = {voltage: {code: stub_current(code, voltage) for code in END_CODES} for voltage in (0.85, 0.95)}

    # the off device would be the least if it counted, and the stub's switch at code 0 and 0.85 V is
    points = levels.read_saturation(stub_run / "dac_saturation.txt")
    switch = points[(0.85, 0)]["xsource_switch"]
    expected = by_numpy(currents, edges) | {"saturation_margin_v": abs(switch[1]) - abs(switch[2])}
    assert_figures_match(spice.figures(result.stdout), expected, 2e-3)
    assert "least margin above saturation: xsource_switch at code 0 (-0) with out at 0.85 V" in result.stdout


# Plot


def run_plot(*arguments):
    return subprocess.run([sys.executable, str(PLOT), *map(str, arguments)], cwd=ROOT, capture_output=True,
                          text=True, timeout=120)


def test_plot_writes_png(tmp_path):
    from PIL import Image

    first, second = scattered(3), scattered(5)
    one = write(tmp_path / "tt.txt", lines_of(first, edges_of(first)))
    two = write(tmp_path / "mc.txt", lines_of(second, edges_of(second)))
    output = tmp_path / "levels.png"
    result = run_plot(output, f"tt={one}", two)
    assert result.returncode == 0, result.stderr
    with Image.open(output) as image:
        assert image.size == (800, 500)
        assert "dac7_levels_plot.py" in image.info["Description"]
        assert f"tt={one}" in image.info["Description"]


def test_plot_of_garbled_file_fails(tmp_path):
    currents = ideal()
    garbled = write(tmp_path / "garbled.txt", replace(9, "0.9 9 abc")(lines_of(currents, edges_of(currents))))
    output = tmp_path / "levels.png"
    result = run_plot(output, garbled)
    assert result.returncode != 0
    assert result.stderr.count("\n") == 1
    assert f"{garbled}: line 10" in result.stderr
    assert list(tmp_path.iterdir()) == [garbled]


def test_plot_to_other_format_fails(tmp_path):
    currents = ideal()
    planted = write(tmp_path / "levels.txt", lines_of(currents, edges_of(currents)))
    result = run_plot(tmp_path / "levels.svg", planted)
    assert result.returncode != 0
    assert "not a .png file" in result.stderr
    assert list(tmp_path.iterdir()) == [planted]
