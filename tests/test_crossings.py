"""Tests of the crossing runs."""

from pathlib import Path

import pytest

from aardvark_sizer import crossings

ROOT = Path(__file__).resolve().parents[1]


def test_every_process_at_every_temperature():
    found = crossings.cases()
    assert len(found) == 15
    names = [name for name, _, _ in found]
    for name in ("ss_cold", "ff_hot", "sf_cold", "sf_hot", "fs_cold", "fs_hot", "tt", "sf"):
        assert name in names
    assert ("sf_hot", "sf", 85) in found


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
    text = crossings.table(results, ["tt"])
    assert "tt" in text and "yes" in text.splitlines()[1] and "no" in text.splitlines()[2]
