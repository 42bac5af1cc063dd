"""Tests of the layout generators' checks on their sizes files."""

import json
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def copy_project(folder):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy2(ROOT / "Makefile", folder / "Makefile")
    shutil.copytree(ROOT / "layout", folder / "layout")
    shutil.copytree(ROOT / "sizes", folder / "sizes")
    return folder


def make(project, target):
    print(f"make {target} in {project}")
    return subprocess.run(["make", "-s", target], cwd=project, capture_output=True, text=True, timeout=300)


def edit(project, cell, change):
    path = project / f"sizes/{cell}.json"
    sizes = json.loads(path.read_text())
    change(sizes)
    path.write_text(json.dumps(sizes, indent=2))


def stops_with(project, cell, words):
    result = make(project, f"build/gds/{cell}.gds")
    errors = [line for line in result.stdout.splitlines() if line.startswith(f"{cell}: error: ")]
    assert result.returncode != 0, result.stdout
    assert len(errors) == 1, result.stdout + result.stderr
    assert f"sizes/{cell}.json" in errors[0] and words in errors[0], errors[0]
    assert not (project / f"build/gds/{cell}.gds").exists()


@pytest.fixture
def project(tmp_path):
    return copy_project(tmp_path / "project")


@pytest.fixture(scope="module")
def with_ota(tmp_path_factory):
    # one drawn amplifier for the integrator's cases, which stop before they read it
    base = copy_project(tmp_path_factory.mktemp("base") / "project")
    result = make(base, "build/gds/ota.gds")
    assert result.returncode == 0, result.stdout + result.stderr
    return base


def set_device(name, key, value):
    return lambda sizes: sizes["devices"][name].update({key: value})


def set_group(name, key, value):
    return lambda sizes: sizes["groups"][name].update({key: value})


def review_mutation(sizes):
    sizes["devices"]["tail"]["count"] = 1
    sizes["devices"]["sink_right"]["count"] = 18


@pytest.mark.parametrize("change, words", [
    (review_mutation, "devices.tail.count = 1: the tail is drawn in two halves"),
    (set_device("sink_right", "count", 18), "devices.sink_right.count = 18:"),
    (set_group("input", "fingers", 21), "groups.input.fingers = 21:"),
    (set_device("source_left", "count", 2.5), "devices.source_left.count = 2.5: not a whole number"),
    (set_device("tail", "count", 0), "devices.tail.count = 0: not a whole number"),
    (lambda sizes: sizes["groups"]["cascode_p"].pop("l"), "groups.cascode_p.l is missing"),
    (lambda sizes: sizes["devices"].pop("sink_left"), "devices.sink_left is missing"),
    (set_device("cascode_n_right", "group", "sink_n"), "devices.cascode_n_right.group = sink_n:"),
    (set_group("cascode_n", "model", "pfet_01v8"), "groups.cascode_n.model = pfet_01v8: cascode_n_left is drawn as nfet_01v8"),
    (set_group("sink_n", "model", "pfet_01v8"), "groups.sink_n.model = pfet_01v8:"),
    (set_group("sink_n", "w", 2.49), "groups.sink_n.w = 2.49:"),
    (set_group("source_p", "w", 1.49), "groups.source_p.w = 1.49:"),
    (set_group("input", "w", 1.99), "groups.input.w = 1.99:"),
    (set_group("input", "l", 0.14), "groups.input.l = 0.14:"),
    (set_device("tail", "count", "18"), '"count" is "18"'),
])
def test_amplifier_stops_with_one_line(project, change, words):
    edit(project, "ota", change)
    stops_with(project, "ota", words)


def test_amplifier_garbled_sizes_stop(project):
    (project / "sizes/ota.json").write_text('{"groups": {"input": ')
    stops_with(project, "ota", "not a JSON object")


def test_amplifier_draws_at_every_width_limit_and_odd_counts(project):
    def change(sizes):
        for group, w in (("sink_n", 2.5), ("cascode_n", 2.5), ("cascode_p", 2.5), ("source_p", 1.5), ("input", 2.0)):
            sizes["groups"][group]["w"] = w
        sizes["groups"]["bias_n"]["w"] = 1.0
        sizes["groups"]["sink_n"]["fingers"] = 1
        sizes["devices"]["source_left"]["count"] = 11
        sizes["devices"]["source_right"]["count"] = 11
        sizes["devices"]["tail"]["count"] = 3

    edit(project, "ota", change)
    result = make(project, "build/gds/ota.gds")
    assert result.returncode == 0, result.stdout + result.stderr
    assert (project / "build/gds/ota.gds").stat().st_size > 0
    log = (project / "build/magic/ota/magic.log").read_text()
    assert "ota: source_left and source_right centroids" in log


@pytest.mark.parametrize("change, words", [
    (set_group("capacitor", "fingers", 2), "groups.capacitor.fingers = 2:"),
    (set_device("capacitor", "count", 0), "devices.capacitor.count = 0:"),
    (set_group("capacitor", "w", 1.5), "groups.capacitor.w = 1.5:"),
    (set_device("reset_n", "count", 2), "devices.reset_n.count = 2:"),
    (set_group("reset_p", "fingers", 2), "groups.reset_p.fingers = 2:"),
    (lambda sizes: sizes["array"].update(dummy_ring=0), "array.dummy_ring = 0:"),
    (lambda sizes: sizes.pop("array"), "array is missing"),
])
def test_integrator_stops_with_one_line(with_ota, tmp_path, change, words):
    project = tmp_path / "project"
    shutil.copytree(with_ota, project)
    edit(project, "ctia", change)
    stops_with(project, "ctia", words)
