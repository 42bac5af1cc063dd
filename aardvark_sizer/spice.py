"""ngspice runs on the kit's models."""

import math
import os
import re
import subprocess
from pathlib import Path

INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)")


class SpiceError(Exception):
    pass


def models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(pdk) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise SpiceError(f"{path}: missing")
    return path


def run(deck, folder, name="run"):
    """Run one deck in its own folder with one thread, and return ngspice's output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(INIT)
    (folder / f"{name}.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice did not finish {folder / name}.sp") from None
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.startswith("Error")]
    if result.returncode != 0 or errors:
        first = errors[0] if errors else f"exit status {result.returncode}"
        raise SpiceError(f"ngspice failed ({first}), see {folder / name}.log")
    return result.stdout


def figures(text):
    """Every 'name = value' line of ngspice's output, as numbers."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if not math.isfinite(value):
            raise SpiceError(f"value is not finite in line: {line.strip()}")
        found[match.group(1)] = value
    return found


def bench_deck(bench, netlist, corner="tt", temperature=27, vdd=1.8):
    """A signoff bench made runnable: models, temperature, supply and cells after its title line."""
    lines = Path(bench).read_text().splitlines()
    header = [
        f".lib {models()} {corner}",
        f".temp {temperature}",
        f".param vdd={vdd}",
        f".include {Path(netlist).resolve()}",
    ]
    return "\n".join(lines[:1] + header + lines[1:]) + "\n"


def corner_header(process, res=None, cap=None):
    """Model lines for a process corner with its own resistor and capacitor corners."""
    continuous = models().parent / "continuous"
    levels = {None: "nom", "low": "low", "high": "high"}
    if process not in ("tt", "ss", "ff", "sf", "fs") or res not in levels or cap not in levels:
        raise SpiceError(f"no models for process {process!r}, res {res!r}, cap {cap!r}")
    lines = [f".param {name}={value}" for name, value in (
        ("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1), ("mismatch_factor", 1)
    )]
    names = [f"parameters_fet_{process}", f"parameters_res_{levels[res]}", f"parameters_cap_{levels[cap]}"]
    names += ["models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"]
    lines += [f".include {continuous / name}.spice" for name in names]
    return "\n".join(lines) + "\n"
