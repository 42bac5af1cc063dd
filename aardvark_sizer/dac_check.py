"""The DAC sizing's predictions against the figures of a sign-off run."""

import importlib.util
import json
import math
import re
from pathlib import Path

import numpy

TOLERANCE = 0.25
# the issue's bound on the largest step's sigma against the samples
SIGMA_TOLERANCE = 0.30
SAMPLE = re.compile(r"^tt_sample_(\d+)$")
PROCESSES = {"tt": ("tt",), "ss": ("ss_hot", "ss_cold"), "ff": ("ff_hot", "ff_cold")}


class DacCheckError(Exception):
    pass


def _levels_module(root):
    path = Path(root) / "benches/dac_levels.py"
    if not path.is_file():
        raise DacCheckError(f"{path}: missing")
    spec = importlib.util.spec_from_file_location("dac_levels", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read_runs(root, folder):
    """Figures of every dac_static run under folder, by run name (tt, ss_cold, tt_sample_1, ...)."""
    levels = _levels_module(root)
    folder = Path(folder)
    if not folder.is_dir():
        raise DacCheckError(f"{folder}: no dac_static runs (run signoff first)")
    found = {}
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        path = run / "dac_levels.txt"
        if not path.is_file():
            raise DacCheckError(f"{path}: missing")
        try:
            points = levels.read_points(path)
        except levels.LevelsError as error:
            raise DacCheckError(str(error)) from None
        found[run.name] = levels.figures(points)
        found[run.name]["level_zero_inl_lsb"] = level_zero_inl(levels, points)
    if not found:
        raise DacCheckError(f"{folder}: no dac_static runs")
    return found


def level_zero_inl(levels, points):
    currents = [points[levels.HELD][code] for code in range(levels.CODES)]
    signed = levels.signed_levels(currents)
    return levels.inl(signed)[len(signed) // 2]


def compare(predictions, runs):
    """Rows of (figure, where, predicted, found, ratio); raises when a needed run is missing."""
    rows = []
    samples = {name: figures for name, figures in runs.items() if SAMPLE.match(name)}
    if len(samples) < 2:
        raise DacCheckError(f"{len(samples)} mismatch samples found, at least 2 needed")
    for process, corners in PROCESSES.items():
        for corner in corners:
            if corner not in runs:
                raise DacCheckError(f"no dac_static run at {corner}")
            for side in ("source", "sink"):
                rows.append((f"full_scale_{side}_ua", corner, predictions["full_scale_ua"][process], runs[corner][f"full_scale_{side}_ua"]))
    for side in ("source", "sink"):
        name = f"largest_step_{side}_lsb"
        values = numpy.array([figures[name] for figures in samples.values()])
        rows.append((f"{name} mean", f"{len(values)} samples", predictions[name]["mean"], float(values.mean())))
        rows.append((f"{name} sigma", f"{len(values)} samples", predictions[name]["sigma"], float(values.std(ddof=1))))
    values = numpy.array([figures["level_zero_inl_lsb"] for figures in samples.values()])
    rows.append(("level_zero_inl_lsb sigma", f"{len(values)} samples", predictions["level_zero_inl_lsb"]["sigma"], float(values.std(ddof=1))))
    return [(name, where, predicted, found, predicted / found if found else math.inf) for name, where, predicted, found in rows]


def misses(rows, tolerance=TOLERANCE):
    return [row for row in rows if not 1 - tolerance <= row[4] <= 1 + tolerance]


def sigma_misses(rows, tolerance=SIGMA_TOLERANCE):
    return [row for row in rows if row[0].startswith("largest_step") and row[0].endswith("sigma") and not 1 - tolerance <= row[4] <= 1 + tolerance]


def command(root, folder):
    root = Path(root)
    try:
        sizes = json.loads((root / "sizes/dac7.json").read_text())
        predictions = sizes["predictions"]
    except (OSError, json.JSONDecodeError, KeyError) as error:
        print(f"aardvark-sizer: sizes/dac7.json: no predictions ({error})")
        return 1
    try:
        rows = compare(predictions, read_runs(root, folder))
    except DacCheckError as error:
        print(f"aardvark-sizer: {error}")
        return 1
    print(f"size dac7 predictions against the sign-off runs in {folder}")
    print(f"{'figure':<34} {'where':<12} {'predicted':>10} {'signoff':>10} {'ratio':>6}")
    for name, where, predicted, found, ratio in rows:
        print(f"{name:<34} {where:<12} {predicted:>10.5g} {found:>10.5g} {ratio:>6.2f}")
    for name, where, predicted, found, ratio in misses(rows):
        print(f"miss: {name} at {where}: predicted {predicted:.5g} against {found:.5g} (ratio {ratio:.2f})")
    for name, where, predicted, found, ratio in sigma_misses(rows):
        print(f"miss: {name} more than {SIGMA_TOLERANCE:.0%} from the samples' spread")
    return 0
