"""Tests of the gm/ID tables and their look-up."""

import math
import shutil
import struct
from pathlib import Path

import numpy as np
import pytest
from spicelib import RawRead

from aardvark_sizer import cli, spice, tables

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


# grid limits

@pytest.mark.parametrize("lengths", [[0.15], [100], [0.15 + 0.1 * index for index in range(12)]])
def test_lengths_within_limits_are_taken(lengths):
    assert len(tables.make_grid(lengths=lengths).lengths) == len(lengths)


@pytest.mark.parametrize("lengths", [[0.14], [101], [0.15 + 0.1 * index for index in range(13)], [], [1, 1]])
def test_lengths_past_limits_fail(lengths):
    with pytest.raises(tables.TableError):
        tables.make_grid(lengths=lengths)


@pytest.mark.parametrize("drain_voltages", [[0], [1.81], [0.1 * (index + 1) for index in range(13)]])
def test_drain_voltages_past_limits_fail(drain_voltages):
    with pytest.raises(tables.TableError):
        tables.make_grid(drain_voltages=drain_voltages)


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
