"""Integrator study of the sized ota with ideal Ci, resistors and reset."""

# Run from the project folder after aardvark-sizer netlists:
#   .venv/bin/python doc/review/integrator_study.py
# Each corner runs tests/cases/integrator_bend.sp with Ci of the sizing at that corner's
# capacitance and both resistors at the budget's value for that corner, in its own folder
# under build/study/integrator.

import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from aardvark_sizer import budget, kit, spice  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
RELEASED_S = 252e-9
FINAL_S = 500e-9


def one(corner, resistance, capacitor, netlist, folder):
    # set the deck's resistors and Ci
    text = (ROOT / "tests/cases/integrator_bend.sp").read_text()
    text = text.replace("rreference vdd pixel 10k", f"rreference vdd pixel {resistance:.1f}")
    text = text.replace("rbolometer pixel 0 10k", f"rbolometer pixel 0 {resistance:.1f}")
    text = text.replace("ci pixel out 8p", f"ci pixel out {capacitor:.6g}")
    deck = folder / f"integrator_{corner.name}.sp"
    folder.mkdir(parents=True, exist_ok=True)
    deck.write_text(text)

    # integrate every current, read the bend and k
    output = spice.run(spice.bench_deck(deck, netlist, corner.process, corner.temp), folder / corner.name, "integrator")
    steps = [line.split() for line in output.splitlines() if line.startswith("step ")]
    if len(steps) != len(budget.Channel().transfer_currents_a):
        raise SystemExit(f"{corner.name}: {len(steps)} steps printed")
    currents = [float(step[1].replace("u", "e-6")) for step in steps]
    outputs = [-float(step[2]) for step in steps]
    slope = numpy.polyfit(currents, outputs, 1)[0]
    fraction = slope * capacitor / (FINAL_S - RELEASED_S)
    return corner.name, budget.nonlinearity_pct(currents, outputs), fraction, max(outputs) - min(outputs)


def main():
    sizes = json.loads((ROOT / "sizes/ota.json").read_text())
    result = budget.run(ROOT)
    capacitors = kit.load_capacitor()
    unit = sizes["integrator"]["capacitor_unit_um"]
    count = sizes["integrator"]["capacitor_units"]
    rows = {row.corner.name: row for row in result.rows}
    netlist = ROOT / "build/cells/ota.spice"
    folder = ROOT / "build/study/integrator"

    # run the corners, four at once
    jobs = []
    for name in CORNERS:
        row = rows[name]
        capacitor = count * capacitors.capacitance(unit, unit, row.corner.cap)
        jobs.append((row.corner, row.resistance, capacitor))
    print(f"ota as an integrator, {count} units of Ci, ideal resistors and reset")
    print(f"{'corner':<8} {'R kOhm':>7} {'Ci pF':>6} {'bend %':>7} {'k':>6} {'span V':>7}")
    with ThreadPoolExecutor(4) as pool:
        found = list(pool.map(lambda job: one(*job, netlist, folder), jobs))
    for (corner, resistance, capacitor), (name, bend, fraction, span) in zip(jobs, found):
        print(f"{name:<8} {resistance / 1e3:>7.3f} {capacitor * 1e12:>6.3f} {bend:>7.4f} {fraction:>6.3f} {span:>7.3f}")


if __name__ == "__main__":
    main()
