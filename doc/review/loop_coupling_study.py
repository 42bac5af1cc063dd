"""Loop margin of ctia against the in net's coupling."""

# Run from the project folder after signoff run signoff/frontend.toml:
#   .venv/bin/python doc/review/loop_coupling_study.py
# It takes the extracted netlists and the corner headers of that run, edits the wiring capacitors
# of the extracted ctia and runs benches/loop_gain.py on each copy in build/study/loop_coupling.

import cmath
import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RUN = ROOT / "build/signoff/frontend"
FOLDER = ROOT / "build/study/loop_coupling"
CORNERS = ("tt", "ss_cold")
AMPLIFIER = "xamplifier_"
JUNCTIONS = re.compile(r"\s+(ad|as|pd|ps)=\S+")


def load_loop_gain():
    specification = importlib.util.spec_from_file_location("loop_gain", ROOT / "benches/loop_gain.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def couplings(text, net):
    """Wiring capacitance from one net to each other net, summed over the net's pieces."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) != 4 or not words[0].startswith("Cw"):
            continue
        first, second = (word.split("__")[0] for word in words[1:3])
        if first == second or net not in (first, second):
            continue
        other = second if first == net else first
        found[other] = found.get(other, 0.0) + float(words[3])
    return found


def edited(text, change):
    """The netlist with each wiring capacitor kept, resized or dropped by change(first, second, farads)."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0].startswith("Cw"):
            value = change(words[1], words[2], float(words[3]))
            if value is None:
                continue
            line = f"{words[0]} {words[1]} {words[2]} {value:g}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def run(name, corner, netlist_text):
    folder = FOLDER / f"{corner}_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(netlist_text)
    environment = dict(os.environ, SIGNOFF_HEADER=str(RUN / f"spec/ctia_loop/{corner}/header.spice"),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder / "run"))
    result = subprocess.run([sys.executable, str(ROOT / "benches/loop_gain.py"), str(ROOT / "benches/ctia_loop.sp"), "xdut", "in"],
                            env=environment, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"loop_coupling_study: {corner} {name}: {result.stderr.strip()}")
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return float(figures["phase_margin_deg"]), float(figures["crossover_hz"]), folder / "run"


def admittances(module, folder, frequency):
    """Gate and outer node capacitance of the break, from both sweeps at one frequency."""
    voltage = module.read_columns(folder / "voltage.txt", 3)
    current = module.read_columns(folder / "current.txt", 3)
    index = min(range(len(voltage)), key=lambda k: abs(math.log(voltage[k][0] / frequency)))
    (gate_1, outer_1, branch_1), (gate_2, outer_2, branch_2) = voltage[index][1], current[index][1]

    # currents into each side: the gates take -branch, the outer node the rest of the injection
    into_gate = (-branch_1, -branch_2)
    into_outer = (branch_1, 1 + branch_2)
    determinant = gate_1 * outer_2 - gate_2 * outer_1
    gate_self = (into_gate[0] * outer_2 - into_gate[1] * outer_1) / determinant
    outer_self = (gate_1 * into_outer[1] - gate_2 * into_outer[0]) / determinant
    omega = 2 * math.pi * voltage[index][0]
    return (gate_self / (1j * omega)).real, (outer_self / (1j * omega)).real, cmath.phase(gate_self)


def main():
    ctia_path, ota_path = RUN / "netlists/ctia.spice", RUN / "netlists/ota.spice"
    for path in [ctia_path, ota_path] + [RUN / f"spec/ctia_loop/{corner}/header.spice" for corner in CORNERS]:
        if not path.is_file():
            sys.exit(f"loop_coupling_study: {path} missing, run signoff run signoff/frontend.toml first")
    ctia, ota = ctia_path.read_text(), ota_path.read_text()

    # compare the in net's coupling with the amplifier's own from inn
    inside = couplings(ctia, "in")
    alone = couplings(ota, "inn")
    print("coupling to the amplifier's nodes (fF): in of ctia, inn of ota alone")
    for node in ("fold_right", "tail", "fold_left"):
        print(f"  {node:<11} {inside.get(AMPLIFIER + node, 0) * 1e15:7.2f} {alone.get(node, 0) * 1e15:7.2f}")

    # copies of the extracted ctia
    def own(first, second, value):
        other = second if first == "in" else first if second == "in" else None
        if other and other.startswith(AMPLIFIER) and other[len(AMPLIFIER):] in alone:
            return alone[other[len(AMPLIFIER):]]
        return value

    def without_pair(first, second, value):
        pair = {first, second}
        return None if pair in ({"in", AMPLIFIER + "fold_right"}, {"in", AMPLIFIER + "tail"}) else value

    bare = edited(ctia, lambda first, second, value: None)
    variants = [
        ("as extracted", ctia),
        ("in coupling as in ota alone", edited(ctia, own)),
        ("in to fold_right and tail removed", edited(ctia, without_pair)),
        ("every wiring capacitor removed", bare),
        ("and no drain or source areas", JUNCTIONS.sub("", bare)),
    ]
    module = load_loop_gain()
    print(f"\n{'ctia_loop on the extracted ctia':<36} {'corner':<8} {'margin deg':>10} {'crossover MHz':>14}")
    for corner in CORNERS:
        for name, text in variants:
            margin, crossover, folder = run(name.replace(" ", "_"), corner, text)
            print(f"{name:<36} {corner:<8} {margin:>10.2f} {crossover / 1e6:>14.2f}")
            if corner == "tt" and name == "as extracted":
                gate, outer, phase = admittances(module, folder, 1e6)

    print(f"\nat 1 MHz and tt: gate side {gate * 1e12:.2f} pF (phase {math.degrees(phase):.1f} deg), in side {outer * 1e12:.2f} pF")


if __name__ == "__main__":
    main()
