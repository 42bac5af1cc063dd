"""Loop margin study of ctia on the schematic."""

# Run from the project folder after aardvark-sizer tables:
#   .venv/bin/python doc/review/loop_margin_study.py
# Each variant of the amplifier's choices is sized in its own folder under build/study/loop_margin,
# with ctia sized around it, and benches/ctia_loop.sp runs through benches/loop_gain.py on the
# rendered schematic at tt and ss_cold.

import dataclasses
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from aardvark_sizer import amplifier as amplifiers, budget, crossings, integrator, netlists  # noqa: E402
from aardvark_sizer.specification import Specification  # noqa: E402

FOLDER = ROOT / "build/study/loop_margin"
TABLES = ROOT / "build/gmid"
CORNERS = ("tt", "ss_cold")
# name, changes to the choices, changes to the roles, extra load on out in pF
VARIANTS = (
    ("loop margin 1.3, the first tool sizing", {"loop_margin": 1.3}, {}, 0),
    ("loop margin 1.3, cascode branch 45 uA", {"loop_margin": 1.3, "cascode_a": 45e-6}, {}, 0),
    ("loop margin 1.3, cascode branch 60 uA", {"loop_margin": 1.3, "cascode_a": 60e-6}, {}, 0),
    ("loop margin 1.3, mirror sinks 0.5 um long", {"loop_margin": 1.3}, {"sink_n": {"length_um": 0.5}}, 0),
    ("loop margin 1.3, 45 uA and 0.5 um sinks", {"loop_margin": 1.3, "cascode_a": 45e-6}, {"sink_n": {"length_um": 0.5}}, 0),
    ("loop margin 1.3, 1 pF more on out", {"loop_margin": 1.3}, {}, 1),
    ("loop margin 1.15", {"loop_margin": 1.15}, {}, 0),
    ("loop margin 1.1, the chosen sizing", {"loop_margin": 1.1}, {}, 0),
)


def size(number, changes, role_changes, extra_pf):
    """Size ota and ctia for one variant in its own folder, and render both."""
    folder = FOLDER / f"variant_{number}"
    (folder / "sizes").mkdir(parents=True, exist_ok=True)
    if not (folder / "signoff").exists():
        (folder / "signoff").symlink_to(ROOT / "signoff")
    roles = dict(amplifiers.Choices().roles)
    for name, role in role_changes.items():
        roles[name] = dataclasses.replace(roles[name], **role)
    choices = dataclasses.replace(amplifiers.Choices(), roles=roles, **changes)
    channel = budget.Channel()
    channel = dataclasses.replace(channel, comparator_load_f=channel.comparator_load_f + extra_pf * 1e-12)

    amplifier, _, predictions, margins, study, inputs, output = amplifiers.run(folder, folder / "sizes/ota.json", TABLES, choices, channel)
    amplifiers.write_sizes(output, amplifier, inputs, predictions, study)
    sizes, _ = integrator.run(folder, TABLES, choices, channel=channel)
    integrator.write(folder / "sizes/ctia.json", sizes)
    cells = "".join(netlists.render(cell, folder / f"sizes/{cell}.json", folder) for cell in ("ota", "ctia"))
    (folder / "cells.spice").write_text(cells)

    # the bench with the variant's load on out
    deck = (ROOT / "benches/ctia_loop.sp").read_text()
    deck, count = re.subn(r"^cload out 0 1p$", f"cload out 0 {1 + extra_pf:g}p", deck, flags=re.M)
    if count != 1:
        raise SystemExit("benches/ctia_loop.sp: no line 'cload out 0 1p'")
    (folder / "ctia_loop.sp").write_text(deck)
    misses = amplifiers.checked(predictions, margins, choices)
    summary = {
        "tail": amplifier.tail_units,
        "supply_ua": amplifiers.supply_a(amplifier, choices) * 1e6,
        "units": amplifier.capacitor_units,
        "noise_uv": max(figures["input_noise_uvrms"] for figures in predictions.values()),
        "bend_pct": max(figures["nonlinearity_pct"] for figures in predictions.values()),
        "misses": len(misses),
    }
    return folder, summary


def loop(folder, corner):
    """The loop bench at one corner with its process, temperature, R and C, as signoff runs it."""
    script = f"{sys.executable} {ROOT / 'benches/loop_gain.py'} {folder / 'ctia_loop.sp'} xdut in"
    case = (corner.name, corner.process, corner.temp, corner.res)
    try:
        found = crossings.scripted(script, [folder / "cells.spice"], folder / corner.name, case, ROOT)
    except crossings.CrossingError as error:
        raise SystemExit(f"{folder}: {error}") from None
    return found["phase_margin_deg"], found["crossover_hz"]


def main():
    specification = Specification(ROOT)
    corners = [specification.corner(name) for name in CORNERS]
    print("ctia_loop on the schematic against the amplifier's choices")
    print(f"{'variant':<44} {'tail':>4} {'supply uA':>9} {'Ci units':>8} {'noise uV':>8} {'bend %':>7} {'misses':>6}"
          + "".join(f" {name + ' deg':>12} {'MHz':>6}" for name in CORNERS))
    for number, (name, changes, role_changes, extra_pf) in enumerate(VARIANTS):
        print(f"sizing {name}", flush=True)
        folder, summary = size(number, changes, role_changes, extra_pf)
        with ThreadPoolExecutor(len(corners)) as pool:
            margins = list(pool.map(lambda corner: loop(folder, corner), corners))
        print(f"{name:<44} {summary['tail']:>4} {summary['supply_ua']:>9.0f} {summary['units']:>8} {summary['noise_uv']:>8.1f} "
              f"{summary['bend_pct']:>7.4f} {summary['misses']:>6}" + "".join(f" {margin:>12.2f} {crossover / 1e6:>6.1f}" for margin, crossover in margins),
              flush=True)


if __name__ == "__main__":
    main()
