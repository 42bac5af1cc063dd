"""Tests of the wire resistance cross-check's parsing and table, on planted runs."""

import json
import shutil
import subprocess
from pathlib import Path

import pytest

from aardvark_sizer import ctia_rc

ROOT = Path(__file__).resolve().parents[1]
PLANTED = ROOT / "tests/cases/ctia_rc"


@pytest.fixture
def runs(tmp_path):
    folder = tmp_path / "runs"
    shutil.copytree(PLANTED, folder)
    return folder


def edit(folder, extraction, corner, old, new):
    path = ctia_rc.run_folder(folder, extraction, corner) / "sim.out"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def set_bend(folder, extraction, corner, value):
    path = ctia_rc.run_folder(folder, extraction, corner) / "sim.out"
    lines = path.read_text().splitlines()
    words = lines[0].split(", ")
    words = [f"nonlinearity_pct={value}" if word.startswith("nonlinearity_pct=") else word for word in words]
    path.write_text("\n".join([", ".join(words)] + lines[1:]) + "\n")


def set_exit(folder, extraction, corner, code):
    path = ctia_rc.run_folder(folder, extraction, corner) / "status.json"
    status = json.loads(path.read_text())
    path.write_text(json.dumps(status | {"exit": code}))


# Parsing


def test_planted_runs_read():
    print("reading the planted runs at tt and ff_cold")
    results = ctia_rc.collect(PLANTED, ["tt", "ff_cold"])
    assert results["tt"]["c"]["figures"]["nonlinearity_pct"] == pytest.approx(0.042119)
    assert results["ff_cold"]["rc"]["figures"]["nonlinearity_pct"] == pytest.approx(0.048804)
    assert results["tt"]["rc"]["figures"]["gain_mv_per_ua"] == pytest.approx(-30.473)
    assert results["tt"]["rc"]["minutes"] == pytest.approx(801.8 / 60)
    assert results["tt"]["rc"]["resistors"] == 3 and results["tt"]["c"]["resistors"] == 0


def test_ranges_of_other_figures_are_left():
    text = "ctia_transfer tt: out_final=0.41..1.38, " + ", ".join(f"{name}=0.5" for name in ctia_rc.FIGURES)
    assert ctia_rc.figures(text, "tt") == {name: 0.5 for name in ctia_rc.FIGURES}


def test_missing_figure_fails(runs):
    edit(runs, "rc", "ff_cold", "nonlinearity_pct=0.048804, ", "")
    with pytest.raises(ctia_rc.RcError, match="^rc ff_cold: printed no nonlinearity_pct$"):
        ctia_rc.collect(runs, ["tt", "ff_cold"])


def test_garbled_figure_fails(runs):
    edit(runs, "c", "tt", "nonlinearity_pct=0.042119", "nonlinearity_pct=0.04x119")
    with pytest.raises(ctia_rc.RcError, match="^c tt: nonlinearity_pct is garbled"):
        ctia_rc.collect(runs, ["tt", "ff_cold"])


def test_garbled_line_fails(runs):
    path = ctia_rc.run_folder(runs, "rc", "tt") / "sim.out"
    path.write_text(path.read_text().replace("ctia_transfer tt: ", "ctia_transfer tt ", 1))
    with pytest.raises(ctia_rc.RcError, match="^rc tt: signoff sim printed no line for ctia_transfer$"):
        ctia_rc.collect(runs, ["tt", "ff_cold"])


def test_failed_run_fails(runs):
    path = ctia_rc.run_folder(runs, "rc", "ff_cold") / "sim.out"
    path.write_text("ctia_transfer ff_cold: ngspice stopped: timestep too small; see build/ctia_rc/rc_ff_cold/signoff/spec/ctia_transfer/ff_cold/run.log\n"
                    "row integrator_nonlinearity, not measured: ngspice stopped\n")
    set_exit(runs, "rc", "ff_cold", 1)
    with pytest.raises(ctia_rc.RcError, match="^rc ff_cold: signoff sim exited 1"):
        ctia_rc.collect(runs, ["tt", "ff_cold"])


def test_refused_run_fails(runs):
    path = ctia_rc.run_folder(runs, "c", "ff_cold") / "sim.out"
    path.write_text("SIGNOFF ERROR: there is no corner nokit; there are tt, ss_hot, ss_cold, ff_hot, ff_cold, sf, fs\n")
    set_exit(runs, "c", "ff_cold", 2)
    with pytest.raises(ctia_rc.RcError, match="^c ff_cold: signoff sim exited 2: SIGNOFF ERROR: there is no corner nokit"):
        ctia_rc.collect(runs, ["tt", "ff_cold"])


def test_unfinished_run_fails(runs):
    (ctia_rc.run_folder(runs, "rc", "tt") / "status.json").unlink()
    with pytest.raises(ctia_rc.RcError, match="^rc tt: no finished run"):
        ctia_rc.collect(runs, ["tt", "ff_cold"])


def test_rc_run_without_resistors_fails(runs):
    netlist = ctia_rc.run_folder(runs, "rc", "tt") / "signoff/netlists/ctia.spice"
    shutil.copy(ctia_rc.run_folder(runs, "c", "tt") / "signoff/netlists/ctia.spice", netlist)
    with pytest.raises(ctia_rc.RcError, match="^rc tt: the extracted ctia holds 0 wiring resistors$"):
        ctia_rc.collect(runs, ["tt", "ff_cold"])


def test_bend_over_the_row_is_a_figure(runs):
    set_bend(runs, "rc", "tt", 0.1001)
    edit(runs, "rc", "tt", "row integrator_nonlinearity, met: 0.04168784 % of 1.0 V (at most 0.1)",
         "row integrator_nonlinearity, missed: 0.1001 % of 1.0 V (at most 0.1)")
    set_exit(runs, "rc", "tt", 1)
    results = ctia_rc.collect(runs, ["tt", "ff_cold"])
    assert results["tt"]["rc"]["figures"]["nonlinearity_pct"] == 0.1001


# Worst corner


@pytest.mark.parametrize("bends, largest", [((0.045, 0.060), "ff_cold"), ((0.060, 0.045), "tt")])
def test_largest_rc_bend_in_both_orders(runs, bends, largest):
    set_bend(runs, "rc", "tt", bends[0])
    set_bend(runs, "rc", "ff_cold", bends[1])
    assert ctia_rc.worst(ctia_rc.collect(runs, ["tt", "ff_cold"]))[0] == largest
    assert ctia_rc.worst(ctia_rc.collect(runs, ["ff_cold", "tt"]))[0] == largest


@pytest.mark.parametrize("bends, changed", [((0.050, 0.051), "tt"), ((0.043, 0.040), "ff_cold")])
def test_largest_change_in_both_orders(runs, bends, changed):
    # c reads 0.042119 at tt and 0.052094 at ff_cold, so the sign of each change differs
    set_bend(runs, "rc", "tt", bends[0])
    set_bend(runs, "rc", "ff_cold", bends[1])
    assert ctia_rc.worst(ctia_rc.collect(runs, ["tt", "ff_cold"]))[1] == changed
    assert ctia_rc.worst(ctia_rc.collect(runs, ["ff_cold", "tt"]))[1] == changed


# Table


def test_table_names_its_generator_and_run(tmp_path):
    output = tmp_path / "ctia_rc.md"
    ctia_rc.write_table(ROOT, PLANTED, output)
    lines = output.read_text().splitlines()
    assert lines[0].startswith("<!-- generated by aardvark_sizer/ctia_rc.py in make ctia-rc")
    text = "\n".join(lines)
    assert "`make ctia-rc JOBS=2 CORNERS=tt,ff_cold` on commit c3c0e069328dd813b4a27b7743999ae50533f1be" in text
    assert "with uncommitted changes to `signoff/frontend.toml`" in text
    assert "from Tue Dec 22 01:14:04 UTC 2026 to Tue Dec 22 01:28:00 UTC 2026" in text
    assert "| tt | 0.0421 | 0.0417 | −0.0004 | 0.0227 | 0.0225 | 0.3 | 13.4 |" in text
    assert "| ff_cold | 0.0521 | 0.0488 | −0.0033 |" in text
    assert "largest bend with rc is 0.0488 % at ff_cold, within the row's 0.1 %" in text
    assert "largest change from c to rc is −0.0033 % of 1.0 V at ff_cold" in text
    assert "Not run at ss_hot, ss_cold, ff_hot, sf, fs" in text
    assert not list(tmp_path.glob("*.part"))


@pytest.mark.parametrize("bend, words", [(0.1, "within the row's 0.1 %"), (0.1001, "over the row's 0.1 %")])
def test_table_just_past_the_row(runs, tmp_path, bend, words):
    set_bend(runs, "rc", "tt", bend)
    if bend > 0.1:
        edit(runs, "rc", "tt", "row integrator_nonlinearity, met:", "row integrator_nonlinearity, missed:")
        set_exit(runs, "rc", "tt", 1)
    output = tmp_path / "ctia_rc.md"
    ctia_rc.write_table(ROOT, runs, output)
    assert f"largest bend with rc is {bend:.4f} % at tt, {words}" in output.read_text()


def test_failed_corner_writes_nothing(runs, tmp_path):
    output = tmp_path / "ctia_rc.md"
    output.write_text("earlier table\n")
    edit(runs, "rc", "tt", "nonlinearity_pct=0.041688, ", "")
    with pytest.raises(ctia_rc.RcError, match="^rc tt: printed no nonlinearity_pct$"):
        ctia_rc.write_table(ROOT, runs, output)
    assert output.read_text() == "earlier table\n"
    assert not list(tmp_path.glob("*.part"))


def test_command_line_fails_in_one_line(runs, tmp_path, capsys):
    edit(runs, "c", "ff_cold", "nonlinearity_pct=0.052094, ", "")
    code = ctia_rc.main(["--root", str(ROOT), "--folder", str(runs), "table", "--output", str(tmp_path / "ctia_rc.md")])
    assert code == 1
    assert capsys.readouterr().err == "ctia-rc: c ff_cold: printed no nonlinearity_pct\n"
    assert not (tmp_path / "ctia_rc.md").exists()


def test_missing_run_record_fails(runs, tmp_path):
    (runs / "run.json").unlink()
    with pytest.raises(ctia_rc.RcError, match="run.json: missing"):
        ctia_rc.write_table(ROOT, runs, tmp_path / "ctia_rc.md")


def test_unknown_corner_is_refused(tmp_path):
    with pytest.raises(ctia_rc.RcError, match="^corners: nokit not in the specification"):
        ctia_rc.run(ROOT, tmp_path / "runs", ["tt", "nokit"], 2, "make ctia-rc")
    assert not (tmp_path / "runs").exists()


def test_run_is_named_by_commit_and_changes(tmp_path):
    def git(*words):
        return subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@example.com", *words],
                              cwd=tmp_path, check=True, capture_output=True, text=True).stdout.strip()

    git("init", "-q")
    (tmp_path / "kept.txt").write_text("one\n")
    (tmp_path / "edited.txt").write_text("one\n")
    git("add", ".")
    git("commit", "-qm", "planted")
    named = ctia_rc.naming(tmp_path, "make ctia-rc JOBS=2", 2, ["tt"])
    assert named["commit"] == git("rev-parse", "HEAD") and named["changes"] == []
    (tmp_path / "edited.txt").write_text("two\n")
    (tmp_path / "new.txt").write_text("untracked\n")
    named = ctia_rc.naming(tmp_path, "make ctia-rc JOBS=2", 2, ["tt"])
    assert named["changes"] == ["edited.txt"]
    assert named["started"] and named["command"] == "make ctia-rc JOBS=2"


def test_run_outside_a_checkout_fails(tmp_path):
    with pytest.raises(ctia_rc.RcError, match="^git rev-parse HEAD failed"):
        ctia_rc.naming(tmp_path, "make ctia-rc", 2, ["tt"])
