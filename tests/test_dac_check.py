"""Tests of the DAC sizing's comparison with a sign-off run, on planted runs."""

import json
import shutil
from pathlib import Path

import numpy
import pytest

from aardvark_sizer import cli, dac_check

ROOT = Path(__file__).resolve().parents[1]
LSB = 16e-6 / 63
PREDICTIONS = {
    "full_scale_ua": {"tt": 15.64, "ss": 15.64, "ff": 15.64},
    "largest_step_source_lsb": {"mean": 0.98, "sigma": 0.0015},
    "largest_step_sink_lsb": {"mean": 0.98, "sigma": 0.0015},
    "level_zero_inl_lsb": {"mean": 0.0, "sigma": 0.02},
}


def write_run(folder, step=0.24825e-6, bumps=None):
    currents = {code: -(code * step) for code in range(64)}
    currents.update({64 + code: code * step for code in range(64)})
    for code, extra in (bumps or {}).items():
        currents[code] += extra
    folder.mkdir(parents=True)
    lines = [f"0.9 {code} {currents[code]:.9e}" for code in range(128)]
    lines += [f"{voltage} {code} {currents[code]:.9e}" for voltage in (0.85, 0.95) for code in (0, 63, 64, 127)]
    (folder / "dac_levels.txt").write_text("\n".join(lines) + "\n")


def planted(tmp_path, source_spread=0.0015, sink_spread=0.0015, samples=40):
    runs = tmp_path / "dac_static"
    for corner in ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs"):
        write_run(runs / corner)
    random = numpy.random.default_rng(5)
    for sample in range(1, samples + 1):
        # one larger step a side, at a carry, drawn with the given spread in nominal LSB
        source = random.normal(0, source_spread) * LSB
        sink = random.normal(0, sink_spread) * LSB
        bumps = {64 + code: 0.0 for code in range(64)}
        for code in range(64 + 4, 128):
            bumps[code] = 0.01 * LSB + source
        for code in range(4, 64):
            bumps[code] = -(0.01 * LSB + sink)
        write_run(runs / f"tt_sample_{sample}", bumps=bumps)
    return runs


def test_planted_runs_match(tmp_path):
    rows = dac_check.compare(PREDICTIONS, dac_check.read_runs(".", planted(tmp_path)))
    found = {(name, where): value for name, where, _, value, _ in rows}
    assert found[("full_scale_source_ua", "tt")] == pytest.approx(63 * 0.24825, rel=1e-6)
    assert found[("largest_step_source_lsb mean", "40 samples")] == pytest.approx((0.24825e-6 + 0.01 * LSB) / LSB, abs=0.002)
    # the planted runs have equal gains on both sides, so only the level-0 INL's spread is off
    assert [row[0] for row in dac_check.misses(rows)] == ["level_zero_inl_lsb sigma"]


@pytest.mark.parametrize("source, sink, side", [(0.004, 0.0015, "source"), (0.0015, 0.004, "sink")])
def test_a_spread_off_on_either_side_is_a_miss(tmp_path, source, sink, side):
    rows = dac_check.compare(PREDICTIONS, dac_check.read_runs(".", planted(tmp_path, source, sink)))
    names = [row[0] for row in dac_check.sigma_misses(rows)]
    assert names == [f"largest_step_{side}_lsb sigma"]


def test_tolerance_just_past_and_inside():
    inside = [("f", "tt", 1.249, 1.0, 1.249)]
    past = [("f", "tt", 1.251, 1.0, 1.251)]
    assert dac_check.misses(inside) == []
    assert dac_check.misses(past) == past


def test_a_missing_corner_fails(tmp_path):
    runs = planted(tmp_path)
    for path in (runs / "ss_cold").iterdir():
        path.unlink()
    (runs / "ss_cold").rmdir()
    with pytest.raises(dac_check.DacCheckError, match="no dac_static run at ss_cold"):
        dac_check.compare(PREDICTIONS, dac_check.read_runs(".", runs))


def test_a_garbled_levels_file_fails(tmp_path):
    runs = planted(tmp_path)
    (runs / "tt_sample_3/dac_levels.txt").write_text("0.9 0 garbled\n")
    with pytest.raises(dac_check.DacCheckError, match="tt_sample_3"):
        dac_check.read_runs(".", runs)


def test_command_without_runs_fails(tmp_path, capsys):
    (tmp_path / "benches").mkdir()
    shutil.copy(ROOT / "benches/dac_levels.py", tmp_path / "benches")
    (tmp_path / "sizes").mkdir()
    (tmp_path / "sizes/dac7.json").write_text(json.dumps({"predictions": PREDICTIONS}))
    assert cli.main(["--root", str(tmp_path), "check", "dac7"]) == 1
    assert "no dac_static runs" in capsys.readouterr().out
