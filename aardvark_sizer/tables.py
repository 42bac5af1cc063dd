"""gm/ID tables of the 1.8 V transistors."""

import re
import subprocess
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq
from spicelib import RawRead

from . import spice

DEVICES = ("nfet_01v8", "pfet_01v8")
CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 85)
LENGTHS = (0.15, 0.25, 0.5, 1, 2, 4)
# dense near saturation, where the sources, sinks and cascodes sit, and up to the pair's 1.5 V
DRAIN_VOLTAGES = (0.1, 0.125, 0.15, 0.175, 0.2, 0.25, 0.3, 0.4, 0.5, 0.7, 0.9, 1.2, 1.5)
WIDTH = 5
GATE_MAX = 1.8
GATE_STEPS = 90
FLICKER_HZ = 1e3
TIMEOUT = 900

# limits of a table
MIN_LENGTH = 0.15
MAX_LENGTH = 100
MAX_LENGTHS = 12
MAX_DRAIN_VOLTAGES = 16
MAX_TEMPERATURES = 6
TEMPERATURE_RANGE = (-55, 150)
GATE_STEP_RANGE = (2, 180)

PARAMETERS = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd")
QUANTITIES = ("id", "gm", "gds", "gmb", "vth", "vdsat", "cgg", "cgs", "cgd", "sid_thermal", "sid_flicker")
COLUMNS = ("device", "temperature", "length", "vds", "vgs") + QUANTITIES
SCALED = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "sid_thermal", "sid_flicker")
PREFIX = {"nfet_01v8": "n", "pfet_01v8": "p"}
CORNER_NAME = re.compile(r"^[a-z0-9_]+$")
WRAPPED = re.compile(r"^[iv]\((.*)\)$")


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Grid:
    lengths: tuple = LENGTHS
    drain_voltages: tuple = DRAIN_VOLTAGES
    temperatures: tuple = TEMPERATURES
    gate_steps: int = GATE_STEPS
    width: float = WIDTH

    @property
    def gate_voltages(self):
        return np.linspace(0, GATE_MAX, self.gate_steps + 1)

    @property
    def shape(self):
        return (len(DEVICES), len(self.temperatures), len(self.lengths), len(self.drain_voltages), self.gate_steps + 1)

    def instances(self):
        """Every (device index, length index, drain index, instance name) of the deck."""
        for device_index, device in enumerate(DEVICES):
            for length_index in range(len(self.lengths)):
                for drain_index in range(len(self.drain_voltages)):
                    yield device_index, length_index, drain_index, f"x{PREFIX[device]}{length_index}_{drain_index}"


def make_grid(lengths=LENGTHS, drain_voltages=DRAIN_VOLTAGES, temperatures=TEMPERATURES, gate_steps=GATE_STEPS):
    """A checked grid, sorted, within the limits above."""
    lengths = sorted(float(length) for length in lengths)
    drain_voltages = sorted(float(vds) for vds in drain_voltages)
    temperatures = sorted(float(temperature) for temperature in temperatures)
    checks = [
        (lengths, "length", MAX_LENGTHS, MIN_LENGTH, MAX_LENGTH, "um"),
        (drain_voltages, "drain voltage", MAX_DRAIN_VOLTAGES, 1e-3, GATE_MAX, "V"),
        (temperatures, "temperature", MAX_TEMPERATURES, *TEMPERATURE_RANGE, "C"),
    ]
    for values, name, count, low, high, unit in checks:
        if not 1 <= len(values) <= count:
            raise TableError(f"{len(values)} values of {name}, a table takes 1 to {count}")
        if len(set(values)) != len(values):
            raise TableError(f"a {name} is given twice")
        for value in values:
            if not low <= value <= high:
                raise TableError(f"{name} {value:g} {unit} is outside {low:g} to {high:g} {unit}")
    if not GATE_STEP_RANGE[0] <= gate_steps <= GATE_STEP_RANGE[1]:
        raise TableError(f"{gate_steps} gate steps, a table takes {GATE_STEP_RANGE[0]} to {GATE_STEP_RANGE[1]}")
    return Grid(tuple(lengths), tuple(drain_voltages), tuple(temperatures), int(gate_steps))


def model_name(device_index, instance):
    return f"m.{instance}.msky130_fd_pr__{DEVICES[device_index]}"


def dc_vectors(grid):
    return [f"@{model_name(device, name)}[{key}]" for device, _, _, name in grid.instances() for key in PARAMETERS]


def noise_vectors(grid):
    return [f"onoise.{model_name(device, name)}.{kind}" for device, _, _, name in grid.instances() for kind in ("id", "1overf")]


def deck(corner, grid, library):
    """One deck per corner: every device, length and drain voltage at once, temperatures stepped inside."""
    lines = [
        f"* gm/ID tables at {corner}",
        f".lib {library} {corner}",
        "vgn gn 0 dc 0 ac 1",
        "egp gp 0 gn 0 -1",
    ]

    # set the drain supplies, pfet drains below ground
    for index, vds in enumerate(grid.drain_voltages):
        lines.append(f"vdn{index} dn{index} 0 {vds:g}")
        lines.append(f"vdp{index} dp{index} 0 {-vds:g}")

    # place the devices, a sense source in each drain
    summed = "0"
    for device_index, length_index, drain_index, name in grid.instances():
        prefix = PREFIX[DEVICES[device_index]]
        tag = name[1:]
        lines += [
            f"vs{tag} d{prefix}{drain_index} d{tag} 0",
            f"{name} d{tag} g{prefix} 0 0 sky130_fd_pr__{DEVICES[device_index]} w={grid.width:g} l={grid.lengths[length_index]:g}",
        ]

        # The drain noise currents are summed into one output through 1 ohm
        # transresistances. Every drain and source is held by a voltage source,
        # so each device's contribution is its short-circuit drain noise.
        lines.append(f"h{tag} sum{tag} {summed} vs{tag} 1")
        summed = f"sum{tag}"

    # save the parameters and the noise contributions
    # The dc plot is written whole, because a write that names every parameter passes
    # ngspice's limit on the arguments of one command.
    lines += [".control", "set filetype=binary", "set appendwrite", "save all"]
    for device_index, _, _, name in grid.instances():
        lines.append("save " + " ".join(f"@{model_name(device_index, name)}[{key}]" for key in PARAMETERS))
    gates = " ".join(f"{vgs:.6g}" for vgs in grid.gate_voltages)
    step = GATE_MAX / grid.gate_steps
    lines.append("echo progress models loaded")

    # step the temperatures, sweep, then noise per gate voltage
    for temperature in grid.temperatures:
        lines += [
            f"option temp={temperature:g}",
            f"dc vgn 0 {GATE_MAX:g} {step:.9g}",
            "write dc.raw",
            f"echo progress {temperature:g} C dc sweep done",
            f"foreach vgs {gates}",
            "  alter vgn dc = $vgs",
            f"  noise v({summed}) vgn lin 1 {FLICKER_HZ:g} {FLICKER_HZ:g} 1",
            "  let gate = $vgs",
            f"  let temperature = {temperature:g}",
            "  write noise.raw gate temperature " + " ".join(noise_vectors(grid)),
            # Plots pile up and slow every later noise run, so drop them once written.
            "  destroy all",
            "end",
            f"echo progress {temperature:g} C noise done",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_plots(path, count):
    """The plots of one binary rawfile as {bare vector name: array}, exactly count of them."""
    if not path.is_file():
        raise TableError(f"{path}: missing, ngspice wrote no rawfile")
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
        plots = []
        for plot in raw.plots:
            plots.append({WRAPPED.sub(r"\1", name): np.array(plot.get_trace(name).get_wave(), dtype=float) for name in plot.get_trace_names()})
    except Exception as error:
        raise TableError(f"{path}: unreadable rawfile ({error})") from None
    if len(plots) != count:
        raise TableError(f"{path}: {len(plots)} plots where the sweep makes {count}")
    return plots


def vector(plot, name, points, path):
    if name not in plot:
        raise TableError(f"{path}: no vector {name}")
    values = plot[name]
    if len(values) != points:
        raise TableError(f"{path}: {name} has {len(values)} points where the sweep makes {points}")
    if not np.all(np.isfinite(values)):
        raise TableError(f"{path}: {name} is not finite")
    return values


def read_run(folder, grid):
    """The table of one corner's run folder, shape grid.shape plus one axis of QUANTITIES."""
    folder = Path(folder)
    values = np.zeros(grid.shape + (len(QUANTITIES),))
    gates = grid.gate_voltages
    points = len(gates)

    # read the dc sweeps, a plot per temperature
    path = folder / "dc.raw"
    for temperature_index, plot in enumerate(read_plots(path, len(grid.temperatures))):
        sweep = vector(plot, "v-sweep", points, path)
        if np.max(np.abs(sweep - gates)) > 1e-6:
            raise TableError(f"{path}: gate sweep differs from 0 to {GATE_MAX:g} V in {grid.gate_steps} steps")
        for device, length, drain, name in grid.instances():
            for key, quantity in zip(PARAMETERS, QUANTITIES):
                found = vector(plot, f"@{model_name(device, name)}[{key}]", points, path)
                values[device, temperature_index, length, drain, :, QUANTITIES.index(quantity)] = np.abs(found)

    # read the noise, a plot per gate voltage
    path = folder / "noise.raw"
    plots = read_plots(path, len(grid.temperatures) * points)
    for number, plot in enumerate(plots):
        temperature_index, gate_index = divmod(number, points)
        gate = vector(plot, "gate", 1, path)[0]
        temperature = vector(plot, "temperature", 1, path)[0]
        frequency = vector(plot, "frequency", 1, path)[0]
        if abs(gate - gates[gate_index]) > 1e-6 or temperature != grid.temperatures[temperature_index]:
            raise TableError(f"{path}: plot {number + 1} is at {gate:g} V and {temperature:g} C, out of the sweep's order")
        if abs(frequency - FLICKER_HZ) > 1e-6 * FLICKER_HZ:
            raise TableError(f"{path}: plot {number + 1} is at {frequency:g} Hz, not {FLICKER_HZ:g} Hz")
        for device, length, drain, name in grid.instances():
            for kind, quantity in (("id", "sid_thermal"), ("1overf", "sid_flicker")):
                density = vector(plot, f"onoise.{model_name(device, name)}.{kind}", 1, path)[0]
                values[device, temperature_index, length, drain, gate_index, QUANTITIES.index(quantity)] = density**2

    check_temperatures(values, grid, folder)
    return values


def check_temperatures(values, grid, where):
    """Fail where two temperatures of a table give the same currents."""
    current = values[..., QUANTITIES.index("id")]
    for first in range(len(grid.temperatures) - 1):
        if np.allclose(current[:, first], current[:, first + 1], rtol=1e-4, atol=0):
            raise TableError(f"{where}: currents at {grid.temperatures[first]:g} C and {grid.temperatures[first + 1]:g} C are the same, temperature took no effect")


def header(corner, grid, command):
    return [
        f"# written by {command}",
        f"# corner={corner} width_um={grid.width:g} flicker_hz={FLICKER_HZ:g} gate_steps={grid.gate_steps}",
        "# units V, A, S, F and A^2/Hz at the width above, length in um, temperature in C",
        "# pfet_01v8 rows hold magnitudes, so vgs is VSG, vds is VSD and id is |ID|",
        ",".join(COLUMNS),
    ]


def write_table(path, corner, grid, values, command):
    lines = header(corner, grid, command)
    for device_index, device in enumerate(DEVICES):
        for temperature_index, temperature in enumerate(grid.temperatures):
            for length_index, length in enumerate(grid.lengths):
                for drain_index, vds in enumerate(grid.drain_voltages):
                    for gate_index, vgs in enumerate(grid.gate_voltages):
                        row = values[device_index, temperature_index, length_index, drain_index, gate_index]
                        numbers = ",".join(f"{value:.6e}" for value in row)
                        lines.append(f"{device},{temperature:g},{length:g},{vds:g},{vgs:.6g},{numbers}")

    # write beside, then rename, so an interrupted write leaves no table
    path = Path(path)
    partial = path.with_suffix(".part")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(path)
    return len(lines) - len(header(corner, grid, command))


def add_arguments(parser):
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), help="kit sections (default: tt ss ff)")
    parser.add_argument("--lengths", nargs="+", type=float, default=list(LENGTHS), help="channel lengths in um")
    parser.add_argument("--vds", nargs="+", type=float, default=list(DRAIN_VOLTAGES), help="drain voltages in V")
    parser.add_argument("--temperatures", nargs="+", type=float, default=list(TEMPERATURES), help="temperatures in C")
    parser.add_argument("--gate-steps", type=int, default=GATE_STEPS, help="steps of the gate sweep from 0 to 1.8 V")
    parser.add_argument("--output", default="build/gmid", help="folder of the tables")
    parser.add_argument("--runs", help="folder of the ngspice run folders (default: the output folder)")


def command_line(arguments):
    """The command in full, for the first line of every table."""
    def numbers(values):
        return " ".join(f"{value:g}" for value in values)

    words = ["aardvark-sizer"]
    if arguments.root != ".":
        words += ["--root", arguments.root]
    words += ["tables", "--corners", *arguments.corners, "--lengths", numbers(arguments.lengths), "--vds", numbers(arguments.vds)]
    words += ["--temperatures", numbers(arguments.temperatures), "--gate-steps", str(arguments.gate_steps), "--output", arguments.output]
    if arguments.runs:
        words += ["--runs", arguments.runs]
    return " ".join(words)


def table_path(folder, corner):
    return Path(folder) / f"gmid_{corner}.csv"


def start(corner, grid, runs, library):
    folder = Path(runs) / f"run_{corner}"
    folder.mkdir(parents=True, exist_ok=True)

    # clear old rawfiles, which ngspice would append to
    for name in ("dc.raw", "noise.raw", "gmid.log"):
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(spice.INIT)
    (folder / "gmid.sp").write_text(deck(corner, grid, library))
    try:
        process = subprocess.Popen(["ngspice", "-b", "gmid.sp"], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise TableError("ngspice is not on PATH") from None
    return folder, process


def follow(corner, process, lines, report):
    for line in process.stdout:
        lines.append(line)
        if line.startswith("progress "):
            report(f"{corner}: {line[len('progress '):].strip()}")


def failure(corner, folder, process, lines):
    errors = [line.strip() for line in lines if line.lower().startswith("error") or "simulation(s) aborted" in line]
    if process.returncode != 0 or errors:
        first = errors[0] if errors else f"exit status {process.returncode}"
        return f"ngspice failed at {corner} ({first}), see {folder / 'gmid.log'}"
    return None


def build(corners, grid, output, runs=None, command="aardvark-sizer tables", report=print, timeout=TIMEOUT):
    """Run every corner at once, one ngspice each, and write gmid_CORNER.csv into output."""
    if not corners:
        raise TableError("no corner given")
    if len(set(corners)) != len(corners):
        raise TableError("a corner is given twice")
    for corner in corners:
        if not CORNER_NAME.match(corner):
            raise TableError(f"corner name {corner!r} is not a kit section name")
    try:
        library = spice.models()
    except spice.SpiceError as error:
        raise TableError(str(error)) from None
    output = Path(output)
    began = time.monotonic()
    report(f"gm/ID tables at {', '.join(corners)}: {len(grid.lengths)} lengths, {len(grid.drain_voltages)} drain voltages, {len(grid.temperatures)} temperatures, {grid.gate_steps + 1} gate points")
    runs = Path(runs) if runs else output
    output.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        table_path(output, corner).unlink(missing_ok=True)

    # start every corner, follow its output
    started = {corner: start(corner, grid, runs, library) for corner in corners}
    outputs = {corner: [] for corner in corners}
    readers = {}
    for corner, (folder, process) in started.items():
        readers[corner] = threading.Thread(target=follow, args=(corner, process, outputs[corner], report), daemon=True)
        readers[corner].start()

    # read each corner as it ends, stop on a failure
    deadline = time.monotonic() + timeout
    waiting = list(corners)
    written = []
    try:
        while waiting:
            for corner in list(waiting):
                folder, process = started[corner]
                if process.poll() is None:
                    continue
                waiting.remove(corner)
                readers[corner].join(timeout=10)
                (folder / "gmid.log").write_text("".join(outputs[corner]))
                problem = failure(corner, folder, process, outputs[corner])
                if problem:
                    raise TableError(problem)
                path = table_path(output, corner)
                rows = write_table(path, corner, grid, read_run(folder, grid), command)
                report(f"{corner}: wrote {path} ({rows} points)")
                written.append(path)
            if waiting and time.monotonic() > deadline:
                raise TableError(f"ngspice did not finish {', '.join(waiting)} within {timeout:g} s")
            time.sleep(0.05)
    finally:
        for corner in waiting:
            folder, process = started[corner]
            process.kill()
            process.wait()
            readers[corner].join(timeout=10)
            (folder / "gmid.log").write_text("".join(outputs[corner]))
    report(f"{len(corners)} corners in {time.monotonic() - began:.1f} s")
    return written


@dataclass(frozen=True)
class Table:
    corner: str
    grid: Grid
    values: np.ndarray
    # drain-voltage curves of each device, temperature and length, built on first use
    drain_curves: dict = field(default_factory=dict, compare=False, repr=False)

    def index(self, device, temperature):
        if device not in DEVICES:
            raise TableError(f"no device {device} in the table, it holds {', '.join(DEVICES)}")
        for index, known in enumerate(self.grid.temperatures):
            if abs(known - temperature) < 1e-9:
                return DEVICES.index(device), index
        listed = ", ".join(f"{known:g}" for known in self.grid.temperatures)
        raise TableError(f"temperature {temperature:g} C is not in the table at {self.corner} ({listed} C)")

    def point(self, device, temperature, length, vds, vgs):
        """The values at one grid point, at the table's width."""
        device_index, temperature_index = self.index(device, temperature)
        found = []
        for name, axis, value in (("length", self.grid.lengths, length), ("vds", self.grid.drain_voltages, vds), ("vgs", self.grid.gate_voltages, vgs)):
            matches = [index for index, known in enumerate(axis) if abs(known - value) < 1e-9]
            if not matches:
                raise TableError(f"{name} {value:g} is not a grid point of the table")
            found.append(matches[0])
        row = self.values[device_index, temperature_index, found[0], found[1], found[2]]
        return dict(zip(QUANTITIES, row))

    def curves(self, device, temperature, length, vds):
        """Every quantity against the gate sweep at one length and drain voltage.

        Positive quantities are interpolated as logarithms, linearly in log L and by a monotone
        cubic in VDS. gds falls by decades just above saturation, where a straight line between
        coarse drain steps read it up to 30 % high.
        """
        device_index, temperature_index = self.index(device, temperature)

        # check both coordinates against the grid
        for name, unit, grid_values, value in (("L", "um", self.grid.lengths, length), ("VDS", "V", self.grid.drain_voltages, vds)):
            low, high = grid_values[0], grid_values[-1]
            if not low - 1e-9 <= value <= high + 1e-9:
                raise TableError(f"{name} = {value:g} {unit} is outside the table's {low:g} to {high:g} {unit} for {device} at {self.corner}")

        # weigh the two lengths around L, linear in log L
        lengths = np.log(self.grid.lengths)
        place = min(max(np.log(length), lengths[0]), lengths[-1])
        upper = int(min(max(np.searchsorted(lengths, place), 1), len(lengths) - 1)) if len(lengths) > 1 else 0
        lower = max(upper - 1, 0)
        weight = (place - lengths[lower]) / (lengths[upper] - lengths[lower]) if upper != lower else 0.0

        # interpolate the drain voltage of each length, monotone between grid values
        drains = self.grid.drain_voltages
        place = min(max(vds, drains[0]), drains[-1])
        found = []
        for length_index in (lower, upper):
            curve, positive = self.drain_curve(device_index, temperature_index, length_index)
            found.append(curve(place))
        data = (1 - weight) * found[0] + weight * found[1]
        return data, positive

    def drain_curve(self, device_index, temperature_index, length_index):
        """Every quantity of one length as a function of VDS, and which quantities are logarithms."""
        key = (device_index, temperature_index, length_index)
        if key not in self.drain_curves:
            data = self.values[device_index, temperature_index]
            positive = np.all(data > 0, axis=(0, 1, 2))
            data = np.where(positive, np.log(np.where(data > 0, data, 1)), data)[length_index]
            if len(self.grid.drain_voltages) > 1:
                curve = PchipInterpolator(np.array(self.grid.drain_voltages), data, axis=0)
            else:
                def curve(_, single=data[0]):
                    return single
            self.drain_curves[key] = (curve, positive)
        return self.drain_curves[key]

    def look_up(self, device, temperature, length, vds, gm_id):
        """VGS and every quantity per um of width where gm/ID meets the target.

        Temperature must be one of the table's, L (um) and VDS (V) within its grid. The
        returned dict holds vgs, gm_id and QUANTITIES, with currents, conductances,
        capacitances and noise densities per um of width.
        """
        data, positive = self.curves(device, temperature, length, vds)
        gates = self.grid.gate_voltages
        actual = np.where(positive, np.exp(data), data)
        ratio = actual[:, QUANTITIES.index("gm")] / actual[:, QUANTITIES.index("id")]

        # check the target from the peak to the sweep end
        peak = int(np.argmax(ratio))
        where = f"{device} at L = {length:g} um, VDS = {vds:g} V, {temperature:g} C, {self.corner}"
        if peak > len(ratio) - 2:
            raise TableError(f"gm/ID does not fall with VGS for {where}")
        low, high = float(np.min(ratio[peak:])), float(ratio[peak])
        if not low <= gm_id <= high:
            raise TableError(f"gm/ID {gm_id:g} /V is outside the table's {low:.4g} to {high:.4g} /V for {where}")

        # The pfet's gm/ID has a hump in moderate inversion at some lengths and
        # temperatures, so a target can be met more than once. Take the crossing
        # at the highest VGS, bracketed by two gate steps.
        crossings = [index for index in range(peak, len(ratio) - 1) if (ratio[index] - gm_id) * (ratio[index + 1] - gm_id) <= 0]
        bracket = crossings[-1]
        curve = PchipInterpolator(gates, ratio)
        vgs = brentq(lambda gate: curve(gate) - gm_id, gates[bracket], gates[bracket + 1], xtol=1e-9)
        found = {"vgs": float(vgs), "gm_id": float(gm_id)}
        values = PchipInterpolator(gates, data, axis=0)(vgs)
        for index, quantity in enumerate(QUANTITIES):
            found[quantity] = float(np.exp(values[index])) if positive[index] else float(values[index])
        found["gm"] = gm_id * found["id"]
        for quantity in SCALED:
            found[quantity] /= self.grid.width
        return found


    def at_gate(self, device, temperature, length, vds, vgs):
        """Every quantity per um of width at one VGS, interpolated along the sweep."""
        data, positive = self.curves(device, temperature, length, vds)
        gates = self.grid.gate_voltages
        if not gates[0] <= vgs <= gates[-1]:
            raise TableError(f"VGS {vgs:g} V is outside the table's {gates[0]:g} to {gates[-1]:g} V")
        found = {"vgs": float(vgs)}
        values = PchipInterpolator(gates, data, axis=0)(vgs)
        for index, quantity in enumerate(QUANTITIES):
            found[quantity] = float(np.exp(values[index])) if positive[index] else float(values[index])
        for quantity in SCALED:
            found[quantity] /= self.grid.width
        found["gm_id"] = found["gm"] / found["id"]
        return found

    def at_current(self, device, temperature, length, vds, id_per_um):
        """Every quantity per um of width where the drain current per um of width meets the target."""
        data, positive = self.curves(device, temperature, length, vds)
        gates = self.grid.gate_voltages
        current = data[:, QUANTITIES.index("id")]
        if not positive[QUANTITIES.index("id")]:
            raise TableError(f"drain current of {device} is not positive over the sweep at {self.corner}")
        target = np.log(id_per_um * self.grid.width) if id_per_um > 0 else None
        where = f"{device} at L = {length:g} um, VDS = {vds:g} V, {temperature:g} C, {self.corner}"
        if target is None or not current[0] <= target <= current[-1]:
            raise TableError(f"{id_per_um:g} A per um is outside the table's sweep for {where}")
        if np.any(np.diff(current) <= 0):
            raise TableError(f"drain current does not rise with VGS for {where}")
        curve = PchipInterpolator(gates, current)
        vgs = brentq(lambda gate: curve(gate) - target, gates[0], gates[-1], xtol=1e-9)
        return self.at_gate(device, temperature, length, vds, float(vgs))


def read_table(path):
    """One table file as written by write_table, checked for a full grid."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("# written by "):
        raise TableError(f"{path}: not a table written by aardvark-sizer tables")
    settings = dict(item.split("=", 1) for item in lines[1][1:].split() if "=" in item)
    try:
        corner = settings["corner"]
        width = float(settings["width_um"])
        gate_steps = int(settings["gate_steps"])
        flicker = float(settings["flicker_hz"])
    except (KeyError, ValueError):
        raise TableError(f"{path}: garbled settings line: {lines[1]}") from None
    if flicker != FLICKER_HZ:
        raise TableError(f"{path}: flicker noise at {flicker:g} Hz, not {FLICKER_HZ:g} Hz")
    if not (np.isfinite(width) and width > 0):
        raise TableError(f"{path}: width {settings['width_um']} um is not a positive number")
    rows = [line for line in lines if not line.startswith("#")]
    if not rows or rows[0] != ",".join(COLUMNS):
        raise TableError(f"{path}: the column line is not {','.join(COLUMNS)}")

    # parse every row
    devices = []
    numbers = []
    for number, line in enumerate(rows[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(COLUMNS) or fields[0] not in DEVICES:
            raise TableError(f"{path}: garbled row {number}: {line}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise TableError(f"{path}: garbled row {number}: {line}") from None
        if not all(np.isfinite(values)):
            raise TableError(f"{path}: value is not finite in row {number}: {line}")
        devices.append(DEVICES.index(fields[0]))
        numbers.append(values)
    if not numbers:
        raise TableError(f"{path}: no rows")
    numbers = np.array(numbers)
    devices = np.array(devices)

    # rebuild the grid, place every row
    try:
        table_grid = make_grid(np.unique(numbers[:, 1]), np.unique(numbers[:, 2]), np.unique(numbers[:, 0]), gate_steps)
    except TableError as error:
        raise TableError(f"{path}: {error}") from None
    table_grid = Grid(table_grid.lengths, table_grid.drain_voltages, table_grid.temperatures, gate_steps, width)
    expected = int(np.prod(table_grid.shape))
    if len(numbers) != expected:
        raise TableError(f"{path}: {len(numbers)} rows where the grid makes {expected}")
    values = np.full(table_grid.shape + (len(QUANTITIES),), np.nan)
    filled = np.zeros(table_grid.shape, dtype=bool)
    axes = (table_grid.temperatures, table_grid.lengths, table_grid.drain_voltages, table_grid.gate_voltages)
    for device, row in zip(devices, numbers):
        place = [device]
        for axis, value in zip(axes, row[:4]):
            matches = np.flatnonzero(np.abs(np.array(axis) - value) < 1e-6)
            if len(matches) != 1:
                raise TableError(f"{path}: row at {value:g} is off the grid")
            place.append(int(matches[0]))
        place = tuple(place)
        if filled[place]:
            raise TableError(f"{path}: a grid point is given twice")
        filled[place] = True
        values[place] = row[4:]
    if not filled.all():
        raise TableError(f"{path}: grid points are missing")
    return Table(corner, table_grid, values)


def load(folder, corner):
    """The table of one corner from a folder that aardvark-sizer tables wrote."""
    path = table_path(folder, corner)
    if not path.is_file():
        raise TableError(f"no table for corner {corner} in {folder}, run aardvark-sizer tables")
    table = read_table(path)
    if table.corner != corner:
        raise TableError(f"{path}: holds corner {table.corner}, not {corner}")
    return table
