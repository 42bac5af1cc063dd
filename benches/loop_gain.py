"""Loop gain at the gates of a net inside a cell"""

import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

USAGE = "usage: loop_gain.py DECK INSTANCE PIN"
PROBE = "loop_gate"
SUFFIX = "_loop_break"
START_HZ = 1e3
STOP_HZ = 1e9
POINTS_PER_DECADE = 100
MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)


class LoopError(Exception):
    pass


def report(text):
    print(f"loop_gain: {text}", flush=True)


# Netlist reading


def logical_lines(text, where):
    """SPICE lines with '+' continuations joined, comments dropped and '=' closed up."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].split("$ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise LoopError(f"{where}: line {number} continues no line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def instance(tokens, where):
    """Nodes, model and parameters of an X or M line."""
    positional = [token for token in tokens[1:] if "=" not in token]
    if any("=" in token for token in tokens[1 : len(positional) + 1]):
        raise LoopError(f"{where}: parameter before the model in {' '.join(tokens)}")
    if len(positional) < 2:
        raise LoopError(f"{where}: no nodes or no model in {' '.join(tokens)}")
    return positional[:-1], positional[-1], tokens[len(positional) + 1 :]


def subcircuits(text, where):
    """Every .subckt of a netlist, by lower-case name, as its ports and its lines."""
    found = {}
    current = None
    for line in logical_lines(text, where):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise LoopError(f"{where}: .subckt {words[1] if len(words) > 1 else ''} inside .subckt {current}")
            ports = [word.lower() for word in words[2:] if "=" not in word]
            if len(words) < 2 or not ports:
                raise LoopError(f"{where}: .subckt without a name or ports")
            current = words[1].lower()
            if current in found:
                raise LoopError(f"{where}: .subckt {current} defined twice")
            found[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise LoopError(f"{where}: .ends without .subckt")
            current = None
        elif current is not None:
            found[current][1].append(line)
    if current is not None:
        raise LoopError(f"{where}: .subckt {current} has no .ends")
    return found


# Breaking the loop


def split(cells, name, net, where, made):
    """Copy a subcircuit with every MOS gate on net moved to a new last port, and count the gates moved."""
    ports, lines = cells[name]
    if PROBE in ports or any(PROBE in line.lower().split() for line in lines):
        raise LoopError(f"{where}: {name} already has a node {PROBE}")
    moved = 0
    body = []
    for line in lines:
        tokens = line.split()
        kind = tokens[0][0].lower()
        if kind == "m":
            nodes, model, parameters = instance(tokens, where)
            if len(nodes) < 4:
                raise LoopError(f"{where}: MOS {tokens[0]} has {len(nodes)} nodes")
            if nodes[1].lower() == net:
                nodes[1] = PROBE
                moved += 1
            line = " ".join([tokens[0], *nodes, model, *parameters])
        elif kind == "x":
            nodes, model, parameters = instance(tokens, where)
            child = model.lower()
            lowered = [node.lower() for node in nodes]
            if child in cells and net in lowered:
                child_ports = cells[child][0]
                if len(child_ports) != len(nodes):
                    raise LoopError(f"{where}: {tokens[0]} has {len(nodes)} nodes for the {len(child_ports)} ports of {child}")
                pins = {child_ports[index] for index, node in enumerate(lowered) if node == net}
                if len(pins) > 1:
                    raise LoopError(f"{where}: {tokens[0]} joins ports {', '.join(sorted(pins))} of {child} on {net}")
                copy, inner = split(cells, child, pins.pop(), where, made)
                if inner:
                    nodes, model = nodes + [PROBE], copy
                    moved += inner
            elif child not in cells and MOS_MODEL.match(model):
                if len(nodes) != 4:
                    raise LoopError(f"{where}: MOS {tokens[0]} has {len(nodes)} nodes")
                if lowered[1] == net:
                    nodes[1] = PROBE
                    moved += 1
            line = " ".join([tokens[0], *nodes, model, *parameters])
        body.append(line)
    copy = f"{name}{SUFFIX}_{net}"
    if moved and copy not in made:
        made[copy] = f".subckt {copy} {' '.join(ports)} {PROBE}\n" + "\n".join(body) + f"\n.ends {copy}\n"
    return copy, moved


def deck_body(path, name, pin, cells):
    """The deck's lines after its title with the instance broken, the broken cell and the outer node of the pin."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LoopError(f"{path}: cannot read ({error.strerror})") from None
    raw = text.splitlines()
    if not raw or not raw[0].startswith("*"):
        raise LoopError(f"{path}: no title line")
    lines = logical_lines("\n".join(raw[1:]), path)
    if any(line.lower().startswith(".control") for line in lines):
        raise LoopError(f"{path}: has its own .control block")
    matches = [index for index, line in enumerate(lines) if line.split()[0].lower() == name.lower()]
    if len(matches) != 1:
        raise LoopError(f"{path}: {len(matches)} instances named {name}")
    index = matches[0]
    nodes, cell, parameters = instance(lines[index].split(), path)
    cell = cell.lower()
    if cell not in cells:
        raise LoopError(f"{path}: {name} is a {cell}, which the netlist does not define")
    ports = cells[cell][0]
    if len(ports) != len(nodes):
        raise LoopError(f"{path}: {name} has {len(nodes)} nodes for the {len(ports)} ports of {cell}")
    if pin.lower() not in ports:
        raise LoopError(f"{path}: {cell} has no port {pin}")
    outer = nodes[ports.index(pin.lower())]
    if any(PROBE in line.lower().split() for line in lines):
        raise LoopError(f"{path}: already has a node {PROBE}")
    if any(line.split()[0].lower() in ("vprobe", "iprobe") for line in lines):
        raise LoopError(f"{path}: already has an element vprobe or iprobe")
    return lines, index, nodes, parameters, cell, outer


# Simulation


def control(outer):
    """Two AC runs, one with the probe's voltage and one with its current."""
    sweep = f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}"
    return "\n".join([
        ".control",
        sweep,
        f"wrdata voltage.txt v({PROBE}) v({outer}) i(vprobe)",
        "alter @vprobe[acmag] = 0",
        "alter @iprobe[acmag] = 1",
        sweep,
        f"wrdata current.txt v({PROBE}) v({outer}) i(vprobe)",
        ".endc",
    ])


def read_columns(path, count):
    """Frequency and complex columns of an ngspice wrdata file."""
    try:
        text = path.read_text()
    except OSError:
        raise LoopError(f"{path}: not written by ngspice") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise LoopError(f"{path}: line {number} is not numbers") from None
        if len(values) != 3 * count or not all(math.isfinite(value) for value in values):
            raise LoopError(f"{path}: line {number} has {len(values)} values, not {3 * count} finite ones")
        rows.append((values[0], [complex(values[3 * k + 1], values[3 * k + 2]) for k in range(count)]))
    if len(rows) < 2:
        raise LoopError(f"{path}: no sweep")
    return rows


def simulate(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    for name in ("voltage.txt", "current.txt"):
        (folder / name).unlink(missing_ok=True)
    (folder / "loop.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    except FileNotFoundError:
        raise LoopError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise LoopError(f"ngspice did not finish {folder / 'loop.sp'}") from None
    output = result.stdout + result.stderr
    (folder / "loop.log").write_text(output)
    errors = [line for line in output.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        first = errors[0] if errors else f"exit status {result.returncode}"
        raise LoopError(f"ngspice failed ({first}), see {folder / 'loop.log'}")

    voltage = read_columns(folder / "voltage.txt", 3)
    current = read_columns(folder / "current.txt", 3)
    if [row[0] for row in voltage] != [row[0] for row in current]:
        raise LoopError(f"{folder}: the two sweeps have different frequencies")
    return voltage, current


# Loop gain


def loop_gains(voltage, current):
    """Voltage loop gain and the loop gain with the current half, at every frequency.

    The probe's voltage source runs from the outer node to the gates and its
    current source feeds the outer node. T = (Tv Ti - 1) / (Tv + Ti + 2).
    """
    frequencies, voltage_gains, gains = [], [], []
    for (frequency, (gate, outer, _)), (_, (_, _, branch)) in zip(voltage, current):
        if gate == 0 or branch == 0:
            raise LoopError(f"the probe carries no signal at {frequency:g} Hz")
        returned = -outer / gate
        # branch is the current from the gates into the source, so -branch flows into the gates
        current_ratio = -(1 + branch) / branch
        denominator = returned + current_ratio + 2
        if denominator == 0:
            raise LoopError(f"the loop gain is not defined at {frequency:g} Hz")
        frequencies.append(frequency)
        voltage_gains.append(returned)
        gains.append((returned * current_ratio - 1) / denominator)
    return frequencies, voltage_gains, gains


def unwrapped_phase(values):
    """Phase in degrees, continuous from the first point."""
    phases = []
    for value in values:
        phase = math.degrees(cmath.phase(value))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    return phases


def crossing(frequencies, values):
    """Crossover frequency and phase margin at the last fall of |T| through 0 dB."""
    decibels = [20 * math.log10(abs(value)) if value != 0 else -math.inf for value in values]
    phases = unwrapped_phase(values)
    falls = [index for index in range(len(values) - 1) if decibels[index] >= 0 > decibels[index + 1]]
    if not falls:
        raise LoopError(f"the loop gain does not fall through 0 dB between {START_HZ:g} and {STOP_HZ:g} Hz")
    index = falls[-1]
    if math.isinf(decibels[index + 1]):
        raise LoopError(f"the loop gain vanishes at {frequencies[index + 1]:g} Hz")
    fraction = decibels[index] / (decibels[index] - decibels[index + 1])
    low, high = math.log10(frequencies[index]), math.log10(frequencies[index + 1])
    crossover = 10 ** (low + fraction * (high - low))
    phase = phases[index] + fraction * (phases[index + 1] - phases[index])
    return crossover, 180 + phase


def at_frequency(frequencies, values, target):
    """|T| in dB at a frequency of the sweep, interpolated in log frequency."""
    for index in range(len(frequencies) - 1):
        if frequencies[index] <= target <= frequencies[index + 1]:
            low, high = (20 * math.log10(abs(values[k])) for k in (index, index + 1))
            fraction = math.log10(target / frequencies[index]) / math.log10(frequencies[index + 1] / frequencies[index])
            return low + fraction * (high - low)
    raise LoopError(f"{target:g} Hz lies outside the sweep")


# Main


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise LoopError(f"{name} is not set")
    return value


def main(arguments):
    if len(arguments) != 3:
        raise LoopError(USAGE)
    deck_path, name, pin = arguments
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    folder = Path(environment("SIGNOFF_DIR"))
    if not header.is_file():
        raise LoopError(f"{header}: missing")
    try:
        netlist_text = netlist.read_text()
    except OSError as error:
        raise LoopError(f"{netlist}: cannot read ({error.strerror})") from None

    # break the pin's net at its gates
    cells = subcircuits(netlist_text, netlist)
    lines, index, nodes, parameters, cell, outer = deck_body(deck_path, name, pin, cells)
    made = {}
    broken, moved = split(cells, cell, pin.lower(), netlist, made)
    if not moved:
        raise LoopError(f"{netlist}: no MOS gate on net {pin} of {cell}")
    report(f"moved {moved} MOS gate{'s' if moved != 1 else ''} from net {pin} of {cell} to the probe")

    # write the broken cells and the deck with the probe between the net and its gates
    broken_netlist = folder / "broken.spice"
    folder.mkdir(parents=True, exist_ok=True)
    broken_netlist.write_text(netlist_text.rstrip("\n") + "\n\n* cells broken by loop_gain.py\n" + "".join(made.values()))
    lines[index] = " ".join([lines[index].split()[0], *nodes, PROBE, broken, *parameters])
    deck = "\n".join([
        f"* loop gain of {name} at the gates of {pin}",
        f".include {header.resolve()}",
        f".include {broken_netlist.resolve()}",
        *[line for line in lines if line.lower() != ".end"],
        f"vprobe {PROBE} {outer} dc 0 ac 1",
        f"iprobe 0 {outer} dc 0 ac 0",
        control(outer),
        ".end",
        "",
    ])
    report(f"running two AC sweeps in {folder}")
    voltage, current = simulate(folder, deck)

    frequencies, voltage_gains, gains = loop_gains(voltage, current)
    crossover, margin = crossing(frequencies, gains)
    voltage_crossover, voltage_margin = crossing(frequencies, voltage_gains)
    print(f"phase_margin_deg = {margin:.4f}")
    print(f"crossover_hz = {crossover:.6e}")
    print(f"loop_gain_at_1meg_db = {at_frequency(frequencies, gains, 1e6):.4f}")
    print(f"voltage_phase_margin_deg = {voltage_margin:.4f}")
    print(f"voltage_crossover_hz = {voltage_crossover:.6e}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except LoopError as error:
        print(f"loop_gain: {error}", file=sys.stderr)
        sys.exit(1)
