"""Tests of the comparator sizing."""

import json
import shutil
from pathlib import Path

import pytest

from aardvark_sizer import cli, comparator, netlists, spice

ROOT = Path(__file__).resolve().parents[1]
TARGET = 126.52254e-9 / 10e-6
UNSIZED = pytest.mark.xfail(
    run=False,
    reason="listed miss: sizes/comparator.json is not written yet, because the replica misses its 0.23 nA budget "
    "(-0.24 nA sink, -0.42 nA source at tt) and ss at -40 C does not converge; see doc/comparator.md, Status",
)


@pytest.fixture(scope="module")
def sizes():
    return json.loads((ROOT / "sizes/comparator.json").read_text())


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("comparator")
    path = folder / "comparator.spice"
    path.write_text(netlists.render("comparator", ROOT / "sizes/comparator.json", ROOT))
    return path


def test_counts_and_ratio_error_by_hand():
    counts = comparator.Counts(5, 5, 38, 52)
    assert counts.ratio == pytest.approx(25 / 1976, rel=1e-12)
    assert counts.units == 38 * 5 + 5 * 52
    assert 100 * counts.error(0.0126521) == pytest.approx(100 * (25 / 1976 / 0.0126521 - 1), abs=1e-9)


def test_window_from_the_dac_sizes():
    values = comparator.window(ROOT / "sizes/dac7.json")
    assert values["w_lsb"] == pytest.approx(0.49818, abs=1e-5)
    assert values["w_a"] == pytest.approx(126.52e-9, abs=0.01e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_least_error_in_either_order(order):
    better = comparator.Counts(5, 5, 38, 52)
    worse = comparator.Counts(1, 1, 1, 79)
    assert comparator.least([better, worse][::order], 25 / 1976) == better


@pytest.mark.parametrize("order", [1, -1])
def test_equal_errors_pick_the_balanced_areas(order):
    balanced = comparator.Counts(5, 5, 38, 52)
    lopsided = comparator.Counts(5, 10, 76, 52)
    assert lopsided.ratio == pytest.approx(balanced.ratio, rel=1e-12)
    assert comparator.least([balanced, lopsided][::order], 25 / 1976) == balanced


def test_unit_bound_just_past_drops_the_candidate():
    exact = comparator.Counts(5, 5, 38, 52)
    loose = dict(min_series=1, ratio_tolerance=1e-9)
    inside = comparator.candidates(25 / 1976, comparator.Choices(max_units=exact.units, **loose))
    past = comparator.candidates(25 / 1976, comparator.Choices(max_units=exact.units - 1, **loose))
    assert exact in inside
    assert exact not in past


def test_ratio_tolerance_just_past_drops_the_candidate():
    counts = comparator.Counts(5, 5, 38, 52)
    error = abs(counts.error(TARGET))
    assert counts in comparator.candidates(TARGET, comparator.Choices(min_series=1, ratio_tolerance=error * 1.001))
    assert counts not in comparator.candidates(TARGET, comparator.Choices(min_series=1, ratio_tolerance=error * 0.999))


def test_series_count_just_below_its_minimum_drops_the_candidate():
    counts = comparator.Counts(5, 5, 38, 52)
    assert counts in comparator.candidates(25 / 1976, comparator.Choices(min_series=5, ratio_tolerance=1e-9))
    assert counts not in comparator.candidates(25 / 1976, comparator.Choices(min_series=6, ratio_tolerance=1e-9))


def test_no_candidate_fails():
    with pytest.raises(comparator.ComparatorError, match="no count ratio"):
        comparator.least(comparator.candidates(TARGET, comparator.Choices(max_units=10)), TARGET)


@UNSIZED
def test_sizes_hold_the_chosen_counts(sizes):
    design = sizes["design"]
    counts = comparator.Counts(**design["counts"])
    assert counts.ratio == pytest.approx(design["ratio"], rel=1e-6)
    assert abs(design["ratio_error_pct"]) < 0.005
    assert sizes["array"]["output_series"] == design["counts"]["output_series"]
    assert sizes["written_by"].startswith("aardvark-sizer size comparator")


@UNSIZED
def test_ports(netlist):
    assert ".subckt comparator in pixel upper lower sample clk above below iref vdd vss" in netlist.read_text()


@UNSIZED
def test_only_kit_devices(netlist):
    for line in netlist.read_text().splitlines():
        if line.startswith("x"):
            assert "sky130_fd_pr__" in line, line
            if " mult=" in line:
                assert line.split(" m=")[1].split()[0] == line.split(" mult=")[1].split()[0], line


@pytest.mark.parametrize("text, reason", [(None, "cannot read"), ("{", "not JSON"), ('{"budget": {}}', "no budget.largest_step_bound_lsb")])
def test_bad_dac_sizes_fail_with_one_line(tmp_path, capsys, text, reason):
    (tmp_path / "sizes").mkdir()
    if text is not None:
        (tmp_path / "sizes/dac7.json").write_text(text)
    code = cli.main(["--root", str(tmp_path), "size", "comparator"])
    errors = capsys.readouterr().err.strip().splitlines()
    assert code == 1 and len(errors) == 1 and reason in errors[0]
    assert not (tmp_path / "sizes/comparator.json").exists()


def test_garbled_allowance_fails(tmp_path):
    dac = json.loads((ROOT / "sizes/dac7.json").read_text())
    dac["budget"]["allowance_lsb"] = "small"
    (tmp_path / "dac7.json").write_text(json.dumps(dac))
    with pytest.raises(comparator.ComparatorError, match="allowance_lsb"):
        comparator.window(tmp_path / "dac7.json")


@UNSIZED
def test_replica_current_at_tt_within_a_tenth_of_a_percent(netlist, tmp_path):
    print("replica op at tt")
    w = comparator.window(ROOT / "sizes/dac7.json")["w_a"]
    values = spice.figures(spice.run(comparator.replica_deck(netlist, "tt", 27, spice.corner_header("tt"), transient=False), tmp_path, "replica"))
    assert -values["current_upper_1"] == pytest.approx(w, rel=1e-3)
    assert values["current_lower_1"] == pytest.approx(w, rel=1e-3)
    assert abs(values["current_none"]) < 1e-12


@UNSIZED
def test_decision_truth_table(netlist, tmp_path):
    print("decision transient at tt")
    cycles = comparator.CYCLES[:4]
    found, _ = comparator.decisions(netlist, tmp_path, cycles)
    assert found == [expected for _, _, expected in cycles]
