"""The kit's res_xhigh_po model, read from its files under PDK_ROOT."""

import functools
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import sympy

MODEL = "sky130_fd_pr__res_xhigh_po"
COMBINED = "sky130A/libs.tech/combined"
RESISTANCE_FILES = {"nom": "parameters_res_nom.spice", "low": "parameters_res_low.spice", "high": "parameters_res_high.spice"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
FUNCTIONS = {"max": sympy.Max, "min": sympy.Min, "sqrt": sympy.sqrt, "abs": sympy.Abs, "log": sympy.log, "exp": sympy.exp}
ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|[-+0-9.eE]+)")


class KitError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise KitError(f"{path}: cannot read ({error.strerror})") from None


def logical_lines(text):
    """SPICE lines with their '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def assignments(line):
    return {name: value.strip("{}").strip() for name, value in ASSIGNMENT.findall(line)}


def expression(text, where):
    try:
        return sympy.sympify(text.replace("^", "**"), locals=dict(FUNCTIONS))
    except (sympy.SympifyError, SyntaxError, TypeError) as error:
        raise KitError(f"{where}: cannot read expression {text!r} ({error})") from None


def parameter(path, name, switches):
    """A .param of a kit file, evaluated with the statistical switches given."""
    for line in logical_lines(read(path)):
        if not line.lower().startswith(".param"):
            continue
        found = assignments(line)
        if name in found:
            # the Monte Carlo term stands outside the braces and is left out
            return number(expression(found[name], f"{path}: {name}").subs(switches), f"{path}: {name}")
    raise KitError(f"{path}: no parameter {name}")


def number(value, where):
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise KitError(f"{where}: {value} does not reduce to a number") from None
    if not math.isfinite(result):
        raise KitError(f"{where}: {result} is not finite")
    return result


def subcircuit(path, name):
    """The logical lines of one .subckt, from its header to its .ends."""
    lines = logical_lines(read(path))
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            for end, tail in enumerate(lines[index:], index):
                if tail.lower().startswith(".ends"):
                    return lines[index:end + 1]
            raise KitError(f"{path}: subcircuit {name} has no .ends")
    raise KitError(f"{path}: no subcircuit {name}")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    res: str
    cap: str = None


@dataclass
class Resistor:
    """Body and heads of res_xhigh_po with their temperature terms and matching."""

    expressions: dict
    body_tc: tuple
    head_tc: tuple
    nominal_temp: float
    sheet: dict
    head_factor: dict
    line_width_bias: dict
    mismatch: float
    widths: tuple
    _functions: dict = field(default_factory=dict, repr=False)

    def resistance(self, width, length, corner, body_temperature=True):
        """Resistance at a corner and temperature, without the voltage and substrate terms.

        ngspice leaves out the body's tc1 and tc2, because the body's value is an expression of
        node voltages (body_temperature=False gives what ngspice simulates).
        """
        res = corner.res or "nom"
        if res not in self.sheet:
            raise KitError(f"corner {corner.name}: resistance corner {res!r} is not one of {', '.join(self.sheet)}")
        if corner.process not in self.line_width_bias:
            raise KitError(f"corner {corner.name}: process {corner.process!r} is not one of {', '.join(self.line_width_bias)}")
        values = {
            "w": width,
            "l": length,
            "mult": 1,
            "sw_polycd": self.line_width_bias[corner.process],
            "sw_sky130_fd_pr__res_xhigh_po_rs": self.sheet[res],
            "sw_poly_head_res": self.head_factor[res],
        }
        body = self._value("rbody0", values)
        head = self._value("rhead0", values) * values["sw_poly_head_res"]
        rise = corner.temp - self.nominal_temp
        body_tc1 = self._value("tc1", values)
        body_scale = 1 + body_tc1 * rise + self.body_tc[1] * rise**2 if body_temperature else 1
        head_scale = 1 + self.head_tc[0] * rise + self.head_tc[1] * rise**2
        return body * body_scale + 2 * head * head_scale

    def sigma(self, width, length):
        """Relative standard deviation of one resistor's body from the kit's matching constant."""
        return self.mismatch / math.sqrt(width * length)

    def length_for(self, resistance, width, corner):
        """The drawn length that gives a resistance at a corner, by bisection on the model."""
        low, high = 0.5, 1e4
        if not (self.resistance(width, low, corner) < resistance < self.resistance(width, high, corner)):
            raise KitError(f"{resistance:g} Ohm is out of reach at width {width} um")
        for _ in range(80):
            middle = (low + high) / 2
            if self.resistance(width, middle, corner) < resistance:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def _value(self, name, values):
        """An expression of the model, resolved down to the instance and corner values once, then cached."""
        if name not in self._functions:
            expressions = dict(self.expressions, tc1=self.body_tc[0])
            resolved = expressions[name]
            for _ in range(8):
                known = {
                    symbol: expressions[str(symbol)]
                    for symbol in resolved.free_symbols
                    if str(symbol) in expressions and str(symbol) not in values
                }
                if not known:
                    break
                resolved = resolved.subs(known)
            unknown = sorted(str(symbol) for symbol in resolved.free_symbols if str(symbol) not in values)
            if unknown:
                raise KitError(f"{MODEL}: {name} depends on {', '.join(unknown)}, which the kit does not define")
            names = sorted(values)
            self._functions[name] = (names, sympy.lambdify([sympy.Symbol(key) for key in names], resolved, "math"))
        names, function = self._functions[name]
        try:
            return number(function(*(values[key] for key in names)), f"{MODEL}: {name}")
        except (ValueError, ZeroDivisionError) as error:
            raise KitError(f"{MODEL}: {name} cannot be evaluated ({error})") from None


def load_resistor(root=None):
    root = Path(root) if root else pdk_root()
    combined = root / COMBINED
    continuous = combined / "continuous"
    switches = {"MC_PR_SWITCH": 0, "MC_MM_SWITCH": 0, "process_mc_factor": 1, "corner_factor": 1, "mismatch_factor": 1}

    # sheet and head resistance per corner
    sheet, head_factor = {}, {}
    for res, name in RESISTANCE_FILES.items():
        sheet[res] = parameter(continuous / name, "sw_sky130_fd_pr__res_xhigh_po_rs", switches)
        head_factor[res] = parameter(continuous / name, "sw_poly_head_res", switches)
    line_width_bias = {process: parameter(continuous / f"parameters_fet_{process}.spice", "sw_polycd", switches) for process in PROCESSES}
    mismatch = parameter(continuous / "models_global.spice", f"sw_mm_{MODEL}", switches)

    # geometry equations and temperature terms of the subcircuit
    path = continuous / "models_resistors.spice"
    lines = subcircuit(path, MODEL)
    expressions = {}
    models = {}
    for line in lines:
        if line.lower().startswith(".model"):
            words = line.split()
            models[words[1]] = assignments(line)
        elif line.lower().startswith((".param", ".subckt")):
            for name, text in assignments(line).items():
                expressions[name] = expression(text, f"{path}: {name}")
    for needed in ("rbody0", "rhead0", "leff", "weff"):
        if needed not in expressions:
            raise KitError(f"{path}: {MODEL} has no {needed}")
    for needed in ("resbody", "reshead"):
        if not {"tc1", "tc2", "tnom"} <= set(models.get(needed, {})):
            raise KitError(f"{path}: {MODEL} has no model {needed} with tc1, tc2 and tnom")
    body = models["resbody"]
    head = models["reshead"]
    if body["tnom"] != head["tnom"]:
        raise KitError(f"{path}: body and head have different tnom")
    body_tc = (expression(body["tc1"], "resbody tc1"), number(expression(body["tc2"], "resbody tc2"), "resbody tc2"))
    head_tc = tuple(number(expression(head[key], f"reshead {key}"), f"reshead {key}") for key in ("tc1", "tc2"))

    # widths of the kit's fixed-width devices
    fixed = read(combined / "rescap/sky130_fd_pr__model__res.model.spice")
    widths = tuple(sorted({float(width) for width in re.findall(rf"\b{MODEL}\s+l=l\s+w=([0-9.]+)", fixed)}))
    if not widths:
        raise KitError(f"{combined}/rescap: no fixed-width {MODEL} devices")
    return Resistor(
        expressions=expressions,
        body_tc=body_tc,
        head_tc=head_tc,
        nominal_temp=number(expression(body["tnom"], "resbody tnom"), "resbody tnom"),
        sheet=sheet,
        head_factor=head_factor,
        line_width_bias=line_width_bias,
        mismatch=mismatch,
        widths=widths,
    )


# MIM capacitor

CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
CAPACITANCE_FILES = {"nom": "parameters_cap_nom.spice", "low": "parameters_cap_low.spice", "high": "parameters_cap_high.spice"}


@dataclass(frozen=True)
class Capacitor:
    """cap_mim_m3_1: area capacitance and edge bias per capacitance corner."""

    area_f_per_um2: dict
    edge_bias_um: dict

    def capacitance(self, width, length, cap=None):
        level = cap or "nom"
        if level not in self.area_f_per_um2:
            raise KitError(f"capacitance corner {level!r} is not one of {', '.join(self.area_f_per_um2)}")
        bias = self.edge_bias_um[level]
        return self.area_f_per_um2[level] * (width + bias) * (length + bias)


def load_capacitor(root=None):
    root = Path(root) if root else pdk_root()
    continuous = root / COMBINED / "continuous"
    switches = {"MC_PR_SWITCH": 0, "MC_MM_SWITCH": 0, "process_mc_factor": 1, "corner_factor": 1, "mismatch_factor": 1}

    # the subcircuit must still be area times ca with dw on both sides
    lines = subcircuit(continuous / "models_capacitors.spice", CAPACITOR)
    text = " ".join(lines).replace(" ", "")
    for needed in ("wc={w+sw_cap_mim_dw*1e6}", "lc={l+sw_cap_mim_dw*1e6}", "carea={sw_cap_mim_ca*wc*lc"):
        if needed not in text:
            raise KitError(f"{continuous / 'models_capacitors.spice'}: {CAPACITOR} is not written as {needed}")
    area, bias = {}, {}
    for level, name in CAPACITANCE_FILES.items():
        area[level] = parameter(continuous / name, "sw_cap_mim_ca", switches)
        bias[level] = parameter(continuous / name, "sw_cap_mim_dw", switches) * 1e6
        if not area[level] > 0:
            raise KitError(f"{continuous / name}: sw_cap_mim_ca {area[level]} is not positive")
    return Capacitor(area, bias)


# flicker noise exponent of the transistor bins


def flicker_exponent(model, width, length, root=None):
    """The kit's ef of the bin that holds a finger of width by length um."""
    root = Path(root) if root else pdk_root()
    path = root / COMBINED / "continuous/models_fet.spice"
    found = [exponent for name, limits, exponent in _bins(str(path), model)
             if limits[0] <= length < limits[1] and limits[2] <= width < limits[3]]
    if len(found) != 1:
        raise KitError(f"{path}: {len(found)} bins of {model} hold W = {width:g} um, L = {length:g} um")
    if found[0] is None:
        raise KitError(f"{path}: the bin of {model} for W = {width:g} um, L = {length:g} um has no ef")
    return found[0]


@functools.lru_cache(maxsize=None)
def _bins(path, model):
    """Every bin of a transistor model as (name, (lmin, lmax, wmin, wmax) in um, ef or None), read once a run."""
    bins = []
    for line in subcircuit(Path(path), f"sky130_fd_pr__{model}"):
        if not line.lower().startswith(".model"):
            continue
        values = assignments(line)
        name = line.split()[1]
        try:
            limits = tuple(float(values[key]) * 1e6 for key in ("lmin", "lmax", "wmin", "wmax"))
        except (KeyError, ValueError):
            raise KitError(f"{path}: {name} has no bin limits") from None
        exponent = number(values["ef"], f"{name} ef") if "ef" in values else None
        bins.append((name, limits, exponent))
    return tuple(bins)
