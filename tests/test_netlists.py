"""Tests of netlist rendering."""

import json
import re
import shutil
import tomllib
from fnmatch import fnmatch
from importlib import resources
from pathlib import Path

import pytest

from aardvark_sizer import cli, netlists

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def project(tmp_path):
    (tmp_path / "sizes").mkdir()
    shutil.copy(ROOT / "sizes/ota.json", tmp_path / "sizes/ota.json")
    return tmp_path


def render_ota(project):
    return netlists.render("ota", project / "sizes/ota.json", project)


def test_title_names_template_and_sizes(project):
    first = render_ota(project).splitlines()[0]
    assert first == "* ota: aardvark_sizer/templates/ota.spice.j2 with sizes/ota.json"


def test_every_sized_device_is_present(project):
    text = render_ota(project)
    sizes = json.loads((project / "sizes/ota.json").read_text())
    for name, device in sizes["devices"].items():
        group = sizes["groups"][device["group"]]
        match = re.search(rf"^x{name} \S+ \S+ \S+ \S+ sky130_fd_pr__(\S+) w=(\S+) l=(\S+) m=(\d+) mult=(\d+)$", text, re.M)
        assert match, name
        assert match.group(1) == group["model"]
        assert float(match.group(2)) == group["w"]
        assert float(match.group(3)) == group["l"]
        assert int(match.group(4)) == group["fingers"] * device["count"]
        assert match.group(5) == match.group(4)


def test_templates_are_package_data():
    # setuptools warns about a data folder that is not a listed package
    setuptools = tomllib.loads((ROOT / "pyproject.toml").read_text())["tool"]["setuptools"]
    assert "aardvark_sizer.templates" in setuptools["packages"]
    patterns = setuptools["package-data"]["aardvark_sizer.templates"]
    installed = resources.files("aardvark_sizer.templates")
    templates = [path for path in netlists.TEMPLATES.iterdir() if path.is_file()]
    assert templates
    for template in templates:
        assert any(fnmatch(template.name, pattern) for pattern in patterns), template.name
        assert installed.joinpath(template.name).is_file(), template.name


def test_ports(project):
    assert ".subckt ota inp inn out ibias vdd vss" in render_ota(project)


def run_cli(project, capsys):
    code = cli.main(["--root", str(project), "netlists"])
    captured = capsys.readouterr()
    return code, captured.err.strip().splitlines()


def test_command_writes_netlist(project, capsys):
    code, errors = run_cli(project, capsys)
    assert code == 0 and errors == []
    assert (project / "build/cells/ota.spice").is_file()


def test_missing_sizes_file_fails(project, capsys):
    (project / "sizes/ota.json").unlink()
    code, errors = run_cli(project, capsys)
    assert code != 0 and len(errors) == 1
    assert not (project / "build").exists()


def test_garbled_sizes_file_fails(project, capsys):
    (project / "sizes/ota.json").write_text('{"groups": {"input": ')
    code, errors = run_cli(project, capsys)
    assert code != 0 and len(errors) == 1 and "not JSON" in errors[0]
    assert not (project / "build").exists()


def edit_sizes(project, change):
    path = project / "sizes/ota.json"
    sizes = json.loads(path.read_text())
    change(sizes)
    path.write_text(json.dumps(sizes))


@pytest.mark.parametrize("change, words", [
    (lambda s: s["devices"].pop("tail"), "needs device tail"),
    (lambda s: s["devices"].update(spare={"group": "input", "count": 1}), "not in template"),
    (lambda s: s["devices"]["tail"].update(group="nogroup"), "not defined"),
    (lambda s: s["groups"]["input"].update(w=-1), "not a positive number"),
    (lambda s: s["groups"]["input"].update(w="12"), "not a positive number"),
    (lambda s: s["groups"]["input"].update(fingers=2.5), "not a positive whole number"),
    (lambda s: s["devices"]["tail"].update(count=0), "not a positive whole number"),
    (lambda s: s["groups"]["input"].update(model="nfet_01v8_lvt"), "not one of"),
    (lambda s: s["groups"]["input"].pop("l"), "needs exactly"),
])
def test_bad_sizes_fail_with_one_line(project, capsys, change, words):
    edit_sizes(project, change)
    code, errors = run_cli(project, capsys)
    assert code != 0 and len(errors) == 1 and words in errors[0]
    assert not (project / "build").exists()


def test_nothing_written_when_one_cell_fails(project, capsys):
    (project / "sizes/second.json").write_text("[]")
    code, errors = run_cli(project, capsys)
    assert code != 0 and len(errors) == 1
    assert not (project / "build").exists()


@pytest.fixture
def integrator(project):
    shutil.copy(ROOT / "sizes/ctia.json", project / "sizes/ctia.json")
    return project


def test_capacitor_units_set_the_multiplier(integrator):
    text = netlists.render("ctia", integrator / "sizes/ctia.json", integrator)
    count = json.loads((integrator / "sizes/ctia.json").read_text())["devices"]["capacitor"]["count"]
    assert re.search(rf"^xcapacitor in out sky130_fd_pr__cap_mim_m3_1 w=\S+ l=\S+ m={count} mult={count}$", text, re.M)


def kit_lines(text):
    return [line for line in text.splitlines() if line.startswith("x") and " sky130_fd_pr__" in line]


def test_every_kit_device_of_the_integrator_carries_mult(integrator):
    # the kit scales mismatch by mult, which ngspice's m does not set
    for cell in ("ota", "ctia"):
        lines = kit_lines(netlists.render(cell, integrator / f"sizes/{cell}.json", integrator))
        assert lines, cell
        for line in lines:
            match = re.search(r" m=(\d+) mult=(\d+)$", line)
            assert match and match.group(1) == match.group(2), line


def test_device_writes_m_alone():
    # the comparator's template draws with device and each, whose lines keep m alone
    sizes = json.loads((ROOT / "sizes/ota.json").read_text())
    tail = sizes["devices"]["tail"]
    multiplier = sizes["groups"][tail["group"]]["fingers"] * tail["count"]
    assert multiplier > 1
    assert netlists.device_line(sizes, "tail").endswith(f" m={multiplier}")
    assert netlists.device_line(sizes, "tail", mult=True).endswith(f" m={multiplier} mult={multiplier}")


def test_every_kit_device_of_the_dac_carries_mult(tmp_path):
    (tmp_path / "sizes").mkdir()
    shutil.copy(ROOT / "sizes/dac7.json", tmp_path / "sizes/dac7.json")
    lines = kit_lines(netlists.render("dac7", tmp_path / "sizes/dac7.json", tmp_path))
    assert lines
    for line in lines:
        assert re.search(r" m=(\d+) mult=\1$", line), line


@pytest.mark.parametrize("fingers", [2, 3])
def test_capacitor_fingers_other_than_one_fail(integrator, capsys, fingers):
    # the layout draws one unit for each count, so fingers would give the schematic more units
    path = integrator / "sizes/ctia.json"
    sizes = json.loads(path.read_text())
    sizes["groups"]["capacitor"]["fingers"] = fingers
    path.write_text(json.dumps(sizes))
    code, errors = run_cli(integrator, capsys)
    assert code != 0 and len(errors) == 1
    assert f"group capacitor has fingers = {fingers}" in errors[0] and "needs 1" in errors[0]
    assert not (integrator / "build").exists()
