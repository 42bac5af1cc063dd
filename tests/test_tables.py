"""Tests of the gm/ID tables and their look-up."""

import math
import shutil
import struct
from pathlib import Path

import numpy as np
import pytest
from spicelib import RawRead

from aardvark_sizer import budget, cli, spice, tables

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/gmid_small"
CASE_TABLE = CASE / "gmid_tt.csv"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
NFET = "nfet_01v8"
PFET = "pfet_01v8"


@pytest.fixture(scope="module")
def case():
    return tables.read_table(CASE_TABLE)


def case_lines():
    return CASE_TABLE.read_text().splitlines()


def write_lines(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def with_field(lines, row, column, value):
    fields = lines[row].split(",")
    fields[tables.COLUMNS.index(column)] = value
    lines[row] = ",".join(fields)
    return lines


def shaped_table(ratio, temperatures=(27,)):
    """A table of one length and drain voltage whose gm/ID follows ratio over the gate sweep."""
    grid = tables.Grid((1.0,), (0.9,), tuple(float(temperature) for temperature in temperatures), len(ratio) - 1)
    values = np.ones(grid.shape + (len(tables.QUANTITIES),))
    current = 1e-9 * np.exp(np.linspace(0, 12, len(ratio)))
    values[..., tables.QUANTITIES.index("id")] = current
    values[..., tables.QUANTITIES.index("gm")] = np.array(ratio, dtype=float) * current
    return tables.Table("tt", grid, values)


# recorded case

def test_case_names_the_command_that_wrote_it():
    first = case_lines()[0]
    assert first.startswith("# written by aardvark-sizer tables --corners tt ")
    assert "--output tests/cases/gmid_small" in first


def test_case_parses_to_a_full_grid(case):
    assert case.corner == "tt"
    assert case.grid.lengths == (0.5, 1.0)
    assert case.grid.drain_voltages == (0.6, 0.9)
    assert case.grid.temperatures == (27.0, 85.0)
    assert case.grid.width == tables.WIDTH
    assert case.values.shape == (2, 2, 2, 2, 19, len(tables.QUANTITIES))
    assert np.all(np.isfinite(case.values))
    assert np.all(case.values[..., tables.QUANTITIES.index("id")] > 0)


def test_case_currents_rise_with_gate_and_temperature_in_weak_inversion(case):
    current = case.values[..., tables.QUANTITIES.index("id")]
    assert np.all(np.diff(current, axis=-1) > 0)
    assert np.all(current[:, 1, ..., 3] > current[:, 0, ..., 3])


# look-up

def test_look_up_at_a_grid_point_returns_its_values_per_um(case):
    point = case.point(NFET, 27, 1, 0.9, 0.8)
    found = case.look_up(NFET, 27, 1, 0.9, point["gm"] / point["id"])
    assert found["vgs"] == pytest.approx(0.8, abs=1e-6)
    for quantity in tables.SCALED:
        assert found[quantity] == pytest.approx(point[quantity] / tables.WIDTH, rel=1e-5), quantity
    assert found["vth"] == pytest.approx(point["vth"], rel=1e-5)


@pytest.mark.parametrize("device", [NFET, PFET])
@pytest.mark.parametrize("target", [5, 10, 15, 20])
def test_look_up_meets_the_target(case, device, target):
    found = case.look_up(device, 27, 1, 0.9, target)
    assert found["gm"] / found["id"] == pytest.approx(target)
    assert 0 < found["vgs"] < tables.GATE_MAX
    assert found["gds"] > 0 and found["cgg"] > 0 and found["sid_thermal"] > 0 and found["sid_flicker"] > 0


def test_look_up_needs_more_gate_for_lower_gm_id(case):
    gates = [case.look_up(NFET, 27, 1, 0.9, target)["vgs"] for target in (25, 20, 15, 10, 5)]
    assert gates == sorted(gates)


def test_look_up_between_lengths_lies_between_them(case):
    short, middle, long = (case.look_up(NFET, 27, length, 0.9, 15) for length in (0.5, 0.7, 1))
    assert long["id"] < middle["id"] < short["id"]
    assert long["vgs"] < middle["vgs"] < short["vgs"]


def test_look_up_between_drain_voltages_lies_between_them(case):
    low, middle, high = (case.look_up(NFET, 27, 1, vds, 15) for vds in (0.6, 0.75, 0.9))
    assert low["gds"] > middle["gds"] > high["gds"]


def test_look_up_takes_the_table_temperature(case):
    cold = case.look_up(NFET, 27, 1, 0.9, 10)
    hot = case.look_up(NFET, 85, 1, 0.9, 10)
    assert hot["vgs"] < cold["vgs"]


def gm_id_range(case, device, temperature, length, vds):
    data, positive = case.curves(device, temperature, length, vds)
    actual = np.where(positive, np.exp(data), data)
    ratio = actual[:, 1] / actual[:, 0]
    peak = int(np.argmax(ratio))
    return float(np.min(ratio[peak:])), float(ratio[peak])


@pytest.mark.parametrize("device", [NFET, PFET])
def test_look_up_at_the_ends_of_the_range(case, device):
    low, high = gm_id_range(case, device, 27, 1, 0.9)
    assert case.look_up(device, 27, 1, 0.9, low)["vgs"] == pytest.approx(tables.GATE_MAX, abs=1e-6)
    assert case.look_up(device, 27, 1, 0.9, high)["gm_id"] == high


@pytest.mark.parametrize("device", [NFET, PFET])
@pytest.mark.parametrize("end", ["low", "high"])
def test_gm_id_just_past_the_range_fails(case, device, end):
    low, high = gm_id_range(case, device, 27, 1, 0.9)
    target = low * 0.999 if end == "low" else high * 1.001
    with pytest.raises(tables.TableError, match="outside the table's"):
        case.look_up(device, 27, 1, 0.9, target)


@pytest.mark.parametrize("length", [0.5, 1.0])
def test_length_at_the_grid_ends_is_taken(case, length):
    assert case.look_up(NFET, 27, length, 0.9, 15)["vgs"] > 0


@pytest.mark.parametrize("length", [0.49, 1.01, 4])
def test_length_outside_the_grid_fails(case, length):
    with pytest.raises(tables.TableError, match="L = "):
        case.look_up(NFET, 27, length, 0.9, 15)


@pytest.mark.parametrize("vds", [0.59, 0.91])
def test_drain_voltage_outside_the_grid_fails(case, vds):
    with pytest.raises(tables.TableError, match="VDS = "):
        case.look_up(NFET, 27, 1, vds, 15)


def test_temperature_not_in_the_table_fails(case):
    with pytest.raises(tables.TableError, match="temperature 30 C"):
        case.look_up(NFET, 30, 1, 0.9, 15)


def test_unknown_device_fails(case):
    with pytest.raises(tables.TableError, match="no device"):
        case.look_up("nfet_03v3", 27, 1, 0.9, 15)


def test_off_grid_point_fails(case):
    with pytest.raises(tables.TableError, match="vgs 0.85"):
        case.point(NFET, 27, 1, 0.9, 0.85)


@pytest.mark.parametrize("vds", [0.6, 0.9])
def test_drain_voltage_at_the_grid_ends_is_taken(case, vds):
    assert case.look_up(NFET, 27, 1, vds, 15)["vgs"] > 0


@pytest.mark.parametrize("length", [0.5 - 1e-10, 1 + 1e-10])
def test_length_within_the_rounding_of_a_grid_end_is_taken(case, length):
    assert case.look_up(NFET, 27, length, 0.9, 15)["vgs"] > 0


@pytest.mark.parametrize("length", [0.5 - 1e-6, 1 + 1e-6])
def test_length_just_past_the_rounding_of_a_grid_end_fails(case, length):
    with pytest.raises(tables.TableError, match="L = "):
        case.look_up(NFET, 27, length, 0.9, 15)


@pytest.mark.parametrize("temperature", [26.99, 27.01, 84.99, 85.01])
def test_temperature_just_off_a_table_temperature_fails(case, temperature):
    with pytest.raises(tables.TableError, match="is not in the table"):
        case.look_up(NFET, temperature, 1, 0.9, 15)


@pytest.mark.parametrize("name", ["temperature", "length", "vds", "gm_id"])
def test_look_up_with_a_nan_input_fails(case, name):
    inputs = {"temperature": 27, "length": 1, "vds": 0.9, "gm_id": 15}
    inputs[name] = math.nan
    with pytest.raises(tables.TableError):
        case.look_up(NFET, **inputs)


# gm/ID peaks at the first gate point or further up the sweep
PEAKS = {
    "first": [30, 26, 22, 18, 14, 10, 8, 6, 5, 4.5, 4, 3.5, 3],
    "later": [10, 14, 18, 22, 26, 30, 26, 22, 18, 14, 10, 6, 3],
}


@pytest.mark.parametrize("shape", PEAKS)
def test_gm_id_range_tops_out_at_the_peak_wherever_it_lies(shape):
    table = shaped_table(PEAKS[shape])
    _, high = gm_id_range(table, NFET, 27, 1, 0.9)
    assert high == pytest.approx(30)
    found = table.look_up(NFET, 27, 1, 0.9, high)
    assert found["vgs"] == pytest.approx(table.grid.gate_voltages[PEAKS[shape].index(30)], abs=1e-6)
    with pytest.raises(tables.TableError, match="outside the table's"):
        table.look_up(NFET, 27, 1, 0.9, 30.01)


def test_gm_id_below_the_peak_is_met_after_the_peak():
    table = shaped_table(PEAKS["later"])
    found = table.look_up(NFET, 27, 1, 0.9, 12)
    assert found["vgs"] > table.grid.gate_voltages[5]
    assert found["gm"] / found["id"] == pytest.approx(12)


# least gm/ID after the peak at the sweep end, before it, and below the start
BOTTOMS = {
    "at the end": ([30, 25, 20, 15, 10, 6, 4, 3.5, 3.2, 3], 3),
    "before the end": ([30, 25, 20, 15, 10, 6, 4, 3, 4, 5], 3),
    "above the start": ([4, 10, 20, 30, 20, 10, 6, 5], 5),
}


@pytest.mark.parametrize("shape", BOTTOMS)
def test_gm_id_range_bottoms_out_at_the_least_after_the_peak(shape):
    ratio, least = BOTTOMS[shape]
    table = shaped_table(ratio)
    low, _ = gm_id_range(table, NFET, 27, 1, 0.9)
    assert low == pytest.approx(least)
    found = table.look_up(NFET, 27, 1, 0.9, low)
    assert found["gm"] / found["id"] == pytest.approx(least)
    with pytest.raises(tables.TableError, match="outside the table's"):
        table.look_up(NFET, 27, 1, 0.9, least * 0.999)


# a hump after the first fall meets 13 /V three times, 20 /V once
HUMP = [30, 24, 18, 12, 14, 16, 14, 10, 6, 4, 3]


@pytest.mark.parametrize("target, bracket", [(13, 6), (20, 1)])
def test_look_up_takes_the_crossing_at_the_highest_gate_voltage(target, bracket):
    table = shaped_table(HUMP)
    gates = table.grid.gate_voltages
    found = table.look_up(NFET, 27, 1, 0.9, target)
    assert gates[bracket] < found["vgs"] < gates[bracket + 1]
    assert found["gm"] / found["id"] == pytest.approx(target)


def test_gm_id_peak_one_step_before_the_sweep_end_is_taken():
    table = shaped_table([5, 10, 15, 20, 25, 30, 29])
    assert table.look_up(NFET, 27, 1, 0.9, 29.5)["vgs"] > table.grid.gate_voltages[5]


def test_gm_id_peak_at_the_sweep_end_fails():
    table = shaped_table([5, 10, 15, 20, 25, 29, 30])
    with pytest.raises(tables.TableError, match="does not fall"):
        table.look_up(NFET, 27, 1, 0.9, 29.5)


# table file

def test_table_file_reads_back_exactly(case, tmp_path):
    command = case_lines()[0][len("# written by "):]
    path = tmp_path / "gmid_tt.csv"
    tables.write_table(path, "tt", case.grid, case.values, command)
    assert path.read_text() == CASE_TABLE.read_text()


def test_load_finds_the_corner_in_a_folder():
    assert tables.load(CASE, "tt").corner == "tt"


def test_missing_corner_fails():
    with pytest.raises(tables.TableError, match="no table for corner ss"):
        tables.load(CASE, "ss")


def test_garbled_value_fails(tmp_path):
    lines = case_lines()
    lines[10] = lines[10].replace("e-", "x-", 1)
    with pytest.raises(tables.TableError, match="garbled row"):
        tables.read_table(write_lines(tmp_path / "gmid_tt.csv", lines))


def test_nan_value_fails(tmp_path):
    lines = case_lines()
    fields = lines[12].split(",")
    fields[7] = "nan"
    lines[12] = ",".join(fields)
    with pytest.raises(tables.TableError, match="not finite"):
        tables.read_table(write_lines(tmp_path / "gmid_tt.csv", lines))


def test_missing_row_fails(tmp_path):
    lines = case_lines()
    del lines[40]
    with pytest.raises(tables.TableError, match="rows where the grid makes"):
        tables.read_table(write_lines(tmp_path / "gmid_tt.csv", lines))


def test_row_given_twice_fails(tmp_path):
    lines = case_lines()
    lines[41] = lines[40]
    with pytest.raises(tables.TableError, match="twice"):
        tables.read_table(write_lines(tmp_path / "gmid_tt.csv", lines))


def test_truncated_table_fails(tmp_path):
    text = CASE_TABLE.read_text()
    path = tmp_path / "gmid_tt.csv"
    path.write_text(text[: len(text) // 2])
    with pytest.raises(tables.TableError):
        tables.read_table(path)


def test_empty_table_fails(tmp_path):
    path = tmp_path / "gmid_tt.csv"
    path.write_text("")
    with pytest.raises(tables.TableError):
        tables.read_table(path)


def test_table_with_header_only_fails(tmp_path):
    with pytest.raises(tables.TableError, match="no rows"):
        tables.read_table(write_lines(tmp_path / "gmid_tt.csv", case_lines()[:5]))


def test_wrong_columns_fail(tmp_path):
    lines = case_lines()
    lines[4] = lines[4].replace("sid_flicker", "flicker")
    with pytest.raises(tables.TableError, match="column line"):
        tables.read_table(write_lines(tmp_path / "gmid_tt.csv", lines))


def test_same_currents_at_two_temperatures_fail(case):
    values = case.values.copy()
    values[:, 1] = values[:, 0]
    with pytest.raises(tables.TableError, match="temperature took no effect"):
        tables.check_temperatures(values, case.grid, "case")


def three_temperatures(case, order):
    """The case's values at 27, 50 and 85 C, with the currents of two given temperatures alike."""
    first, second = case.values[:, 0], case.values[:, 1]
    layers = {"first pair alike": (first, first, second), "last pair alike": (first, second, second), "all differ": (first, second, 1.1 * second)}
    grid = tables.Grid(case.grid.lengths, case.grid.drain_voltages, (27.0, 50.0, 85.0), case.grid.gate_steps)
    return np.stack(layers[order], axis=1), grid


@pytest.mark.parametrize("order", ["first pair alike", "last pair alike"])
def test_same_currents_at_either_pair_of_three_temperatures_fail(case, order):
    values, grid = three_temperatures(case, order)
    with pytest.raises(tables.TableError, match="temperature took no effect"):
        tables.check_temperatures(values, grid, "case")


def test_different_currents_at_three_temperatures_pass(case):
    values, grid = three_temperatures(case, "all differ")
    tables.check_temperatures(values, grid, "case")


def test_rows_in_reverse_order_read_to_the_same_table(case, tmp_path):
    lines = case_lines()
    table = tables.read_table(write_lines(tmp_path / "gmid_tt.csv", lines[:5] + lines[:4:-1]))
    assert table.grid == case.grid
    assert np.array_equal(table.values, case.values)


def test_extra_row_fails(tmp_path):
    lines = case_lines()
    lines.append(lines[40])
    with pytest.raises(tables.TableError, match="rows where the grid makes"):
        tables.read_table(write_lines(tmp_path / "gmid_tt.csv", lines))


@pytest.mark.parametrize("column", ["temperature", "length", "vds", "vgs"])
def test_garbled_grid_value_fails(tmp_path, column):
    lines = with_field(case_lines(), 10, column, "0.5x")
    with pytest.raises(tables.TableError, match="garbled row 7"):
        tables.read_table(write_lines(tmp_path / "gmid_tt.csv", lines))


@pytest.mark.parametrize("change", ["field missing", "field added", "unknown device"])
def test_row_of_the_wrong_shape_fails(tmp_path, change):
    lines = case_lines()
    edits = {"field missing": lines[10].rsplit(",", 1)[0], "field added": lines[10] + ",0", "unknown device": lines[10].replace(NFET, "nfet_03v3")}
    lines[10] = edits[change]
    with pytest.raises(tables.TableError, match="garbled row 7"):
        tables.read_table(write_lines(tmp_path / "gmid_tt.csv", lines))


def test_table_with_a_column_removed_fails(tmp_path):
    column = tables.COLUMNS.index("gds")
    lines = case_lines()
    for number in range(4, len(lines)):
        fields = lines[number].split(",")
        del fields[column]
        lines[number] = ",".join(fields)
    with pytest.raises(tables.TableError, match="column line"):
        tables.read_table(write_lines(tmp_path / "gmid_tt.csv", lines))


@pytest.mark.parametrize("line, message", [(0, "not a table written by"), (1, "garbled settings line"), (4, "column line")])
def test_table_with_a_header_line_gone_fails(tmp_path, line, message):
    lines = case_lines()
    del lines[line]
    with pytest.raises(tables.TableError, match=message):
        tables.read_table(write_lines(tmp_path / "gmid_tt.csv", lines))


@pytest.mark.parametrize("setting, value", [("width_um", "five"), ("gate_steps", "18.5"), ("corner", None), ("gate_steps", None)])
def test_garbled_or_missing_setting_fails(tmp_path, setting, value):
    lines = case_lines()
    current = next(item for item in lines[1].split() if item.startswith(setting + "="))
    lines[1] = lines[1].replace(current, f"{setting}={value}" if value is not None else "")
    with pytest.raises(tables.TableError, match="garbled settings line"):
        tables.read_table(write_lines(tmp_path / "gmid_tt.csv", lines))


@pytest.mark.parametrize("width", ["0", "-5", "nan", "inf"])
def test_width_that_is_no_positive_number_fails(tmp_path, width):
    # Every per-um value of a look-up divides by this width.
    lines = case_lines()
    lines[1] = lines[1].replace("width_um=5", f"width_um={width}")
    with pytest.raises(tables.TableError):
        tables.read_table(write_lines(tmp_path / "gmid_tt.csv", lines))


@pytest.mark.parametrize("flicker, taken", [("1000", True), ("1e3", True), ("1001", False), ("999", False)])
def test_flicker_frequency_other_than_1_khz_fails(tmp_path, flicker, taken):
    lines = case_lines()
    lines[1] = lines[1].replace("flicker_hz=1000", f"flicker_hz={flicker}")
    path = write_lines(tmp_path / "gmid_tt.csv", lines)
    if taken:
        assert tables.read_table(path).corner == "tt"
    else:
        with pytest.raises(tables.TableError, match="flicker noise at"):
            tables.read_table(path)


@pytest.mark.parametrize("vgs, taken", [("0.1000005", True), ("0.100002", False), ("0.15", False)])
def test_gate_voltage_off_the_sweep_fails(tmp_path, vgs, taken):
    lines = with_field(case_lines(), 6, "vgs", vgs)
    path = write_lines(tmp_path / "gmid_tt.csv", lines)
    if taken:
        assert np.array_equal(tables.read_table(path).values, tables.read_table(CASE_TABLE).values)
    else:
        with pytest.raises(tables.TableError, match="off the grid"):
            tables.read_table(path)


def test_table_of_another_corner_under_a_corner_name_fails(tmp_path):
    shutil.copy(CASE_TABLE, tmp_path / "gmid_ss.csv")
    with pytest.raises(tables.TableError, match="corner"):
        tables.load(tmp_path, "ss")


# grid limits

@pytest.mark.parametrize("lengths", [[0.15], [100], [0.15 + 0.1 * index for index in range(12)]])
def test_lengths_within_limits_are_taken(lengths):
    assert len(tables.make_grid(lengths=lengths).lengths) == len(lengths)


@pytest.mark.parametrize("lengths", [[0.14], [101], [0.15 + 0.1 * index for index in range(13)], [], [1, 1]])
def test_lengths_past_limits_fail(lengths):
    with pytest.raises(tables.TableError):
        tables.make_grid(lengths=lengths)


@pytest.mark.parametrize("drain_voltages", [[0], [1.81], [0.1 * (index + 1) for index in range(17)]])
def test_drain_voltages_past_limits_fail(drain_voltages):
    with pytest.raises(tables.TableError):
        tables.make_grid(drain_voltages=drain_voltages)


def test_sixteen_drain_voltages_are_taken():
    grid = tables.make_grid(drain_voltages=[0.1 * (index + 1) for index in range(16)])
    assert len(grid.drain_voltages) == 16


@pytest.mark.parametrize("temperatures", [[-56], [151], list(range(7))])
def test_temperatures_past_limits_fail(temperatures):
    with pytest.raises(tables.TableError):
        tables.make_grid(temperatures=temperatures)


@pytest.mark.parametrize("steps", [2, 180])
def test_gate_steps_within_limits_are_taken(steps):
    assert len(tables.make_grid(gate_steps=steps).gate_voltages) == steps + 1


@pytest.mark.parametrize("steps", [1, 181])
def test_gate_steps_past_limits_fail(steps):
    with pytest.raises(tables.TableError, match="gate steps"):
        tables.make_grid(gate_steps=steps)


def test_corner_name_that_is_no_section_name_fails(tmp_path):
    with pytest.raises(tables.TableError, match="not a kit section name"):
        tables.build(["tt; rm"], tables.make_grid(), tmp_path)


def test_cli_refuses_a_grid_past_limits_with_one_line(tmp_path, capsys):
    assert cli.main(["--root", str(tmp_path), "tables", "--gate-steps", "181"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("aardvark-sizer: 181 gate steps")
    assert len(error.strip().splitlines()) == 1


@pytest.mark.parametrize("order", [1, -1])
def test_grid_is_sorted_whatever_the_order_given(order):
    grid = tables.make_grid(lengths=[0.5, 2][::order], drain_voltages=[0.3, 0.9][::order], temperatures=[-40, 85][::order])
    assert grid.lengths == (0.5, 2)
    assert grid.drain_voltages == (0.3, 0.9)
    assert grid.temperatures == (-40, 85)


@pytest.mark.parametrize("lengths", [[0.14, 1], [1, 0.14], [1, 101], [101, 1]])
def test_length_past_a_limit_fails_first_or_last(lengths):
    with pytest.raises(tables.TableError, match="outside 0.15 to 100 um"):
        tables.make_grid(lengths=lengths)


@pytest.mark.parametrize("drain_voltages", [[1e-3], [1.8], [0.1 * (index + 1) for index in range(12)]])
def test_drain_voltages_within_limits_are_taken(drain_voltages):
    assert len(tables.make_grid(drain_voltages=drain_voltages).drain_voltages) == len(drain_voltages)


@pytest.mark.parametrize("drain_voltages", [[0.9e-3], [1.801], [], [0.9, 0.9]])
def test_drain_voltages_just_past_limits_fail(drain_voltages):
    with pytest.raises(tables.TableError, match="drain voltage"):
        tables.make_grid(drain_voltages=drain_voltages)


@pytest.mark.parametrize("temperatures", [[-55], [150], list(range(6))])
def test_temperatures_within_limits_are_taken(temperatures):
    assert len(tables.make_grid(temperatures=temperatures).temperatures) == len(temperatures)


@pytest.mark.parametrize("temperatures", [[-55.1], [150.1], [], [27, 27]])
def test_temperatures_just_past_limits_fail(temperatures):
    with pytest.raises(tables.TableError, match="temperature"):
        tables.make_grid(temperatures=temperatures)


@pytest.mark.parametrize("corners, message", [([], "no corner given"), (["tt", "ss", "tt"], "a corner is given twice")])
def test_corner_list_empty_or_repeated_fails(tmp_path, corners, message):
    with pytest.raises(tables.TableError, match=message):
        tables.build(corners, tables.make_grid(), tmp_path)
    assert not list(tmp_path.iterdir())


def test_missing_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tables.TableError, match="PDK_ROOT is not set"):
        tables.build(["tt"], tables.make_grid(), tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(tables.TableError, match="ngspice is not on PATH"):
        tables.build(["tt"], tables.make_grid(), tmp_path)
    assert not tables.table_path(tmp_path, "tt").exists()


# deck

def test_deck_loads_the_models_once_and_steps_every_temperature():
    grid = tables.make_grid(lengths=(0.5, 1), drain_voltages=(0.3, 0.9))
    text = tables.deck("ss", grid, "MODELS")
    assert [line for line in text.splitlines() if line.startswith(".lib")] == [".lib MODELS ss"]
    assert [line for line in text.splitlines() if line.startswith("option temp=")] == ["option temp=-40", "option temp=27", "option temp=85"]
    devices = [line for line in text.splitlines() if line.startswith(("xn", "xp"))]
    assert len(devices) == 2 * 2 * 2
    assert all(" w=5 " in line for line in devices)
    assert text.count("\ndc vgn ") == 3
    assert text.count("  noise v(") == 3


# ngspice runs

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gmid")
    grid = tables.make_grid(lengths=(1, 4), drain_voltages=(0.9,), temperatures=(-40, 27, 85), gate_steps=90)
    print(f"building a tt table in {folder}")
    tables.build(["tt"], grid, folder)
    return folder, grid


def run_copy(built, tmp_path):
    folder, grid = built
    copy = tmp_path / "run_tt"
    shutil.copytree(folder / "run_tt", copy)
    return copy, grid


def test_rawfiles_give_the_written_table(built):
    folder, grid = built
    values = tables.read_run(folder / "run_tt", grid)
    table = tables.load(folder, "tt")
    assert np.allclose(table.values, values, rtol=1e-5, atol=0)


def test_table_holds_exactly_the_swept_points(built):
    folder, grid = built
    rows = [line for line in tables.table_path(folder, "tt").read_text().splitlines() if not line.startswith("#")]
    assert len(rows) - 1 == 2 * 3 * 2 * 1 * 91


@pytest.mark.parametrize("name", ["dc.raw", "noise.raw"])
def test_truncated_rawfile_fails(built, tmp_path, name):
    copy, grid = run_copy(built, tmp_path)
    data = (copy / name).read_bytes()
    (copy / name).write_bytes(data[: len(data) - 100])
    with pytest.raises(tables.TableError, match=name):
        tables.read_run(copy, grid)


@pytest.mark.parametrize("name", ["dc.raw", "noise.raw"])
def test_missing_rawfile_fails(built, tmp_path, name):
    copy, grid = run_copy(built, tmp_path)
    (copy / name).unlink()
    with pytest.raises(tables.TableError, match="missing"):
        tables.read_run(copy, grid)


def test_rawfile_with_fewer_points_fails(built, tmp_path):
    copy, grid = run_copy(built, tmp_path)
    data = (copy / "dc.raw").read_bytes()
    assert b"No. Points: 91\n" in data
    (copy / "dc.raw").write_bytes(data.replace(b"No. Points: 91\n", b"No. Points: 90\n", 1))
    with pytest.raises(tables.TableError):
        tables.read_run(copy, grid)


def test_garbled_rawfile_fails(built, tmp_path):
    copy, grid = run_copy(built, tmp_path)
    data = bytearray((copy / "noise.raw").read_bytes())
    data[:64] = b"\x00\xff" * 32
    (copy / "noise.raw").write_bytes(bytes(data))
    with pytest.raises(tables.TableError, match="noise.raw"):
        tables.read_run(copy, grid)


def test_rawfile_with_nan_fails(built, tmp_path):
    copy, grid = run_copy(built, tmp_path)
    data = bytearray((copy / "dc.raw").read_bytes())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    data[start + 8 : start + 16] = struct.pack("<d", math.nan)
    (copy / "dc.raw").write_bytes(bytes(data))
    with pytest.raises(tables.TableError, match="not finite"):
        tables.read_run(copy, grid)


def test_rawfile_without_a_vector_fails(built, tmp_path):
    copy, grid = run_copy(built, tmp_path)
    data = (copy / "dc.raw").read_bytes()
    name = b"@m.xn0_0.msky130_fd_pr__nfet_01v8[gm]\t"
    assert name in data
    (copy / "dc.raw").write_bytes(data.replace(name, name.replace(b"[gm]", b"[gq]"), 1))
    with pytest.raises(tables.TableError, match=r"no vector @m.xn0_0.msky130_fd_pr__nfet_01v8\[gm\]"):
        tables.read_run(copy, grid)


def test_run_with_the_wrong_grid_fails(built):
    folder, grid = built
    other = tables.make_grid(lengths=grid.lengths, drain_voltages=grid.drain_voltages, temperatures=grid.temperatures, gate_steps=45)
    with pytest.raises(tables.TableError):
        tables.read_run(folder / "run_tt", other)


def test_ngspice_error_fails_with_one_line_and_leaves_no_table(tmp_path, capsys):
    stale = tmp_path / "gmid_nokit.csv"
    stale.write_text("an old table\n")
    arguments = ["--root", str(tmp_path), "tables", "--corners", "nokit", "--lengths", "1", "--vds", "0.9", "--temperatures", "27", "--gate-steps", "2", "--output", "."]
    assert cli.main(arguments) == 1
    error = capsys.readouterr().err
    assert error.startswith("aardvark-sizer: ngspice failed at nokit")
    assert len(error.strip().splitlines()) == 1
    assert not stale.exists()


def test_timeout_fails(tmp_path):
    grid = tables.make_grid(lengths=(1,), drain_voltages=(0.9,), temperatures=(27,), gate_steps=2)
    with pytest.raises(tables.TableError, match="did not finish tt"):
        tables.build(["tt"], grid, tmp_path, timeout=0.5)
    assert not tables.table_path(tmp_path, "tt").exists()


def second_simulation(folder, vgs, vds):
    """One nfet_01v8 of the table's size in a fresh deck: op, then noise through a drain resistor."""
    deck = "\n".join([
        "* one nfet_01v8 against the table",
        f".lib {spice.models()} tt",
        ".temp 27",
        f"vg g 0 dc {vgs} ac 1",
        f"vd supply 0 {vds}",
        "rd supply d 1",
        f"xdut d g 0 0 sky130_fd_pr__nfet_01v8 w={tables.WIDTH} l=1",
        ".control",
        "set filetype=binary",
        "op",
        "let gm = @m.xdut.msky130_fd_pr__nfet_01v8[gm]",
        "let gds = @m.xdut.msky130_fd_pr__nfet_01v8[gds]",
        "let id = @m.xdut.msky130_fd_pr__nfet_01v8[id]",
        f"noise v(d) vg lin 1 {tables.FLICKER_HZ:g} {tables.FLICKER_HZ:g} 1",
        "let transfer = 1 / (1 + op1.gds)",
        "let thermal = (onoise.m.xdut.msky130_fd_pr__nfet_01v8.id / transfer)^2",
        "let flicker = (onoise.m.xdut.msky130_fd_pr__nfet_01v8.1overf / transfer)^2",
        "let gm = op1.gm",
        "let gds = op1.gds",
        "let id = op1.id",
        "write second.raw gm gds id thermal flicker",
        ".endc",
        ".end",
    ]) + "\n"
    spice.run(deck, folder, "second")
    raw = RawRead(folder / "second.raw", traces_to_read="*", dialect="ngspice", verbose=False)
    plot = raw.plots[0]
    return {name: float(plot.get_trace(name).get_wave()[0]) for name in ("gm", "gds", "id", "thermal", "flicker")}


def test_table_point_matches_a_second_simulation(built, tmp_path):
    folder, _ = built
    point = tables.load(folder, "tt").point(NFET, 27, 1, 0.9, 0.7)
    second = second_simulation(tmp_path, 0.7, 0.9)
    print(f"table gm {point['gm']:.5g} gds {point['gds']:.5g} id {point['id']:.5g} thermal {point['sid_thermal']:.5g} flicker {point['sid_flicker']:.5g}")
    print(f"op    gm {second['gm']:.5g} gds {second['gds']:.5g} id {second['id']:.5g} thermal {second['thermal']:.5g} flicker {second['flicker']:.5g}")
    for name, other in (("gm", "gm"), ("gds", "gds"), ("id", "id"), ("sid_thermal", "thermal"), ("sid_flicker", "flicker")):
        assert point[name] == pytest.approx(second[other], rel=0.02), name


@pytest.mark.parametrize("temperature", [-40, 27, 85])
def test_weak_inversion_gm_id_is_one_over_n_ut(built, temperature):
    # n from the body effect, 1 + gmb/gm, at the peak of gm/ID
    folder, _ = built
    table = tables.load(folder, "tt")
    data, _ = table.curves(NFET, temperature, 1, 0.9)
    current, gm, gmb = (np.exp(data[:, tables.QUANTITIES.index(name)]) for name in ("id", "gm", "gmb"))
    peak = int(np.argmax(gm / current))
    thermal_voltage = BOLTZMANN * (temperature + 273.15) / CHARGE
    slope = 1 + gmb[peak] / gm[peak]
    implied = 1 / (gm[peak] / current[peak] * thermal_voltage)
    print(f"{temperature} C: gm/ID {gm[peak] / current[peak]:.2f} /V, n implied {implied:.3f}, 1 + gmb/gm {slope:.3f}")
    assert 1.2 < implied < 1.5
    assert 1.2 < slope < 1.5
    assert gm[peak] / current[peak] == pytest.approx(1 / (slope * thermal_voltage), rel=0.1)


def test_weak_inversion_n_holds_across_temperature(built):
    # A swapped temperature moves the implied n by the ratio of the two UT, 19 % here.
    folder, _ = built
    table = tables.load(folder, "tt")
    implied = []
    for temperature in (27, 85):
        data, _ = table.curves(NFET, temperature, 1, 0.9)
        ratio = np.exp(data[:, tables.QUANTITIES.index("gm")] - data[:, tables.QUANTITIES.index("id")])
        implied.append(CHARGE / (np.max(ratio) * BOLTZMANN * (temperature + 273.15)))
    assert implied[0] == pytest.approx(implied[1], rel=0.03)


# budget

def test_budget_slope_factor_is_at_most_the_n_of_the_tables(case):
    # A lower n bends the tanh pair sooner, so the budget's n must not exceed the least the nfet_01v8 gives.
    # The peak is taken over every drain and gate voltage at each length and temperature.
    ratio = case.values[0, ..., tables.QUANTITIES.index("gm")] / case.values[0, ..., tables.QUANTITIES.index("id")]
    slopes = []
    for temperature_index, temperature in enumerate(case.grid.temperatures):
        thermal_voltage = BOLTZMANN * (temperature + 273.15) / CHARGE
        for length_index, length in enumerate(case.grid.lengths):
            peak = float(np.max(ratio[temperature_index, length_index]))
            slopes.append(1 / (thermal_voltage * peak))
            print(f"{temperature:g} C, L = {length:g} um: peak gm/ID {peak:.2f} /V, n {slopes[-1]:.4f}")
    slope_factor = budget.Channel().slope_factor
    print(f"budget n {slope_factor:g}, least n of the table {min(slopes):.4f}")
    assert slope_factor <= min(slopes)


# look-up between the drain steps of the built tables

BUILT = ROOT / "build/gmid"
OFF_GRID_VDS = (0.1625, 0.45, 0.8)
OFF_GRID_LENGTH = {NFET: 2, PFET: 1}


def operating_points(folder, corner, points):
    """gds and gm of each (device, VGS, VDS) in one deck at one corner, devices of the table's width."""
    lines = [f"* off-grid points at {corner}", f".lib {spice.models()} {corner}", ".temp 27"]
    for index, (device, vgs, vds) in enumerate(points):
        sign = 1 if device == NFET else -1
        lines += [
            f"vg{index} g{index} 0 {sign * vgs:.6f}",
            f"vd{index} d{index} 0 {sign * vds:.6f}",
            f"x{index} d{index} g{index} 0 0 sky130_fd_pr__{device} w={tables.WIDTH} l={OFF_GRID_LENGTH[device]}",
        ]
    lines += [".control", "op"]
    for index, (device, _, _) in enumerate(points):
        lines.append(f"let gds{index} = @m.x{index}.msky130_fd_pr__{device}[gds]")
        lines.append(f"let gm{index} = @m.x{index}.msky130_fd_pr__{device}[gm]")
        lines.append(f"print gds{index} gm{index}")
    lines += [".endc", ".end"]
    found = spice.figures(spice.run("\n".join(lines) + "\n", folder, "points"))
    return [(found[f"gds{index}"], found[f"gm{index}"]) for index in range(len(points))]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_look_up_between_drain_steps_matches_an_operating_point(corner, tmp_path):
    # Off-grid drain voltages where the sources, sinks, cascodes and the old 0.3 to 0.6 V gap lie.
    # A straight line in log gds between the drain steps of the first tables read gds 5 to 30 % high here.
    assert (BUILT / f"gmid_{corner}.csv").is_file(), "run aardvark-sizer tables first"
    table = tables.load(BUILT, corner)
    points, looked = [], []
    for device in (NFET, PFET):
        for vds in OFF_GRID_VDS:
            assert min(abs(vds - grid) for grid in table.grid.drain_voltages) > 0.01
            found = table.look_up(device, 27, OFF_GRID_LENGTH[device], vds, 12)
            points.append((device, found["vgs"], vds))
            looked.append(found)
    print(f"simulating {len(points)} operating points at {corner}")
    simulated = operating_points(tmp_path, corner, points)
    for (device, vgs, vds), found, (gds, gm) in zip(points, looked, simulated):
        print(f"{corner} {device} VDS {vds:g} V VGS {vgs:.4f} V: gds table {found['gds'] * tables.WIDTH:.4g} op {gds:.4g}, gm table {found['gm'] * tables.WIDTH:.4g} op {gm:.4g}")
        assert found["gds"] * tables.WIDTH == pytest.approx(gds, rel=0.05), f"gds of {device} at {vds:g} V"
        assert found["gm"] * tables.WIDTH == pytest.approx(gm, rel=0.02), f"gm of {device} at {vds:g} V"
