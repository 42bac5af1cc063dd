"""Tests of the crossing runs."""

import sys
from pathlib import Path

import pytest

from aardvark_sizer import crossings, kit

ROOT = Path(__file__).resolve().parents[1]


def test_every_process_at_every_temperature():
    found = crossings.cases()
    assert len(found) == 15
    names = [name for name, _, _, _ in found]
    for name in ("ss_cold", "ff_hot", "sf_cold", "sf_hot", "fs_cold", "fs_hot", "tt", "sf"):
        assert name in names
    assert ("sf_hot", "sf", 85, None) in found


def test_passives_cross_every_process_and_temperature():
    found = crossings.cases(passives=crossings.PASSIVES)
    assert len(found) == 45
    assert ("ss_cold_rc_low", "ss", -40, "low") in found
    assert ("ff_hot_rc_high", "ff", 85, "high") in found


def test_crossing_equals_its_corner_only_with_its_passives():
    corners = [kit.Corner("ss_hot", "ss", 85.0, "high", "high"), kit.Corner("tt", "tt", 27.0, None, None)]
    assert crossings.corner_name(("ss_hot_rc_high", "ss", 85, "high"), corners) == "ss_hot"
    assert crossings.corner_name(("ss_hot_rc_low", "ss", 85, "low"), corners) is None
    assert crossings.corner_name(("ss_hot", "ss", 85, None), corners) is None
    assert crossings.corner_name(("tt", "tt", 27, None), corners) == "tt"


def test_deck_takes_every_netlist_and_the_passive_level(tmp_path):
    first, second = tmp_path / "ctia.spice", tmp_path / "ota.spice"
    first.write_text("* ctia\n")
    second.write_text("* ota\n")
    text = crossings.deck(ROOT / "benches/ctia_transfer.sp", [first, second], "ss", -40, "low")
    assert text.splitlines()[0].startswith("* ctia_transfer")
    assert "parameters_res_low" in text and "parameters_cap_low" in text and "parameters_fet_ss" in text
    assert f".include {first.resolve()}" in text and f".include {second.resolve()}" in text
    assert ".temp -40" in text


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="missing"):
        crossings.run(ROOT / "benches/ota_ac.sp", tmp_path / "ota.spice", tmp_path)


def test_broken_netlist_fails(tmp_path):
    netlist = tmp_path / "ota.spice"
    netlist.write_text("* not an amplifier\n.subckt ota inp inn out ibias vdd vss\nxone a b nosuchcell\n.ends\n")
    with pytest.raises(crossings.CrossingError, match="ngspice failed"):
        crossings.run(ROOT / "benches/ota_ac.sp", netlist, tmp_path / "runs", report=lambda line: None)


def test_table_marks_the_corners():
    results = [("tt", {"gain": 80.0}), ("sf_hot", {"gain": 79.0})]
    text = crossings.table(results, {"tt": "tt", "sf_hot": None})
    lines = text.splitlines()
    assert lines[1].split()[:2] == ["tt", "tt"] and lines[2].split()[:2] == ["sf_hot", "-"]


def test_figure_not_printed_fails():
    results = [("tt", {"nonlinearity_pct": 0.04})]
    crossings.chosen(results, ["nonlinearity_pct"], "ctia_transfer")
    crossings.chosen(results, None, "ctia_transfer")
    with pytest.raises(crossings.CrossingError, match="printed no span_v"):
        crossings.chosen(results, ["nonlinearity_pct", "span_v"], "ctia_transfer")


# command benches


def cells(tmp_path):
    first, second = tmp_path / "ctia.spice", tmp_path / "ota.spice"
    first.write_text(".subckt ctia in out\n.ends\n")
    second.write_text(".subckt ota inp inn out\n.ends\n")
    return [first, second]


def test_script_gets_each_crossings_header_and_cells(tmp_path):
    script = f"{sys.executable} tests/cases/crossing_script.py"
    results = crossings.run(ROOT / "benches/ctia_loop.sp", cells(tmp_path), tmp_path / "runs", report=lambda line: None,
                            passives=crossings.PASSIVES, script=script, root=ROOT)
    found = dict(results)
    assert len(found) == 45
    assert found["ss_cold_rc_high"] == {"temperature_c": -40, "high_resistance": 1, "cell_count": 2, "temperature_line": 1}
    assert found["ff_hot_rc_low"]["temperature_c"] == 85 and found["ff_hot_rc_low"]["high_resistance"] == 0


def test_failed_script_names_its_crossing(tmp_path):
    with pytest.raises(crossings.CrossingError, match=r"^\w+: crossing_script: simulation failed$"):
        crossings.run(ROOT / "benches/ctia_loop.sp", cells(tmp_path), tmp_path / "runs", report=lambda line: None,
                      script=f"{sys.executable} tests/cases/crossing_script.py fail", root=ROOT)


def test_silent_script_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="the script printed no figures"):
        crossings.run(ROOT / "benches/ctia_loop.sp", cells(tmp_path), tmp_path / "runs", report=lambda line: None,
                      script=f"{sys.executable} tests/cases/crossing_script.py silent", root=ROOT)


def test_missing_script_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="cannot run"):
        crossings.run(ROOT / "benches/ctia_loop.sp", cells(tmp_path), tmp_path / "runs", report=lambda line: None,
                      script="nokit_no_such_command", root=ROOT)


def test_post_script_reads_each_crossings_levels(tmp_path):
    # the dac_static deck on the behavioural stub, then its post script in each run folder
    results = crossings.run(ROOT / "benches/dac_static.sp", [ROOT / "tests/cases/dac7_stub.spice"], tmp_path / "runs",
                            report=lambda line: None, post=f"{sys.executable} benches/dac_levels.py", root=ROOT)
    found = dict(results)
    assert len(found) == 15
    assert all("dnl_lsb" in figures and "largest_step_lsb" in figures for figures in found.values())
    assert (tmp_path / "runs/tt/post.log").is_file()


def test_failed_post_script_names_its_crossing(tmp_path):
    with pytest.raises(crossings.CrossingError, match=r"^\w+: dac_levels: .*dac_levels.txt"):
        crossings.run(ROOT / "benches/ota_noise.sp", [ROOT / "build/cells/ota.spice"], tmp_path / "runs",
                      report=lambda line: None, post=f"{sys.executable} benches/dac_levels.py", root=ROOT)
