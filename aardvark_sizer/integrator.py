"""Integrator sizing around the sized amplifier."""

import json
from dataclasses import asdict, dataclass
from pathlib import Path

from . import amplifier as amplifiers, budget, kit
from .specification import Specification, SpecificationError

INTEGRATION_S = 250e-9


class IntegratorError(Exception):
    pass


@dataclass(frozen=True)
class ResetChoices:
    """The reset gate across Ci: a transmission gate of one nfet and one pfet at the shortest length."""

    # the gate sits near vref, where both devices see about 0.9 V of gate drive less their body effect,
    # so at ss_cold it must be wide enough that its own resistance does not bend the reset level
    nfet_w: float = 16.0
    pfet_w: float = 32.0
    length: float = 0.15
    # one ring of dummy units around the Ci array
    dummy_ring: int = 1


def capacitor_units(amplifier, tables_, corner, choices, channel, values):
    """Whole Ci units for the full swing at tt, as the amplifier's sizing counts them, and k there."""
    unit_f = kit.load_capacitor().capacitance(choices.capacitor_unit_um, choices.capacitor_unit_um)
    gm = amplifiers._transconductance(amplifier, tables_, corner, choices)
    units = amplifiers.capacitor_units_for(gm, amplifier.capacitor_f, amplifier.resistance, unit_f, channel, values)
    found = amplifiers.predict(amplifier, tables_, corner, choices, channel)
    return units, found["charge_fraction"]


def span_v(fraction, capacitor_f, channel):
    """Output span of the transfer currents for a charge fraction k."""
    return fraction * (max(channel.transfer_currents_a) - min(channel.transfer_currents_a)) * INTEGRATION_S / capacitor_f


def predictions(amplifier, tables_, corners, resistances, choices, channel, values):
    """k, the output span and the bend of the integrator at each corner's Ci and R."""
    capacitor_kit = kit.load_capacitor()
    unit_um = choices.capacitor_unit_um
    found = {}
    for corner in corners:
        capacitor_f = amplifier.capacitor_units * capacitor_kit.capacitance(unit_um, unit_um, corner.cap)
        figures = amplifiers.predict(amplifier, tables_, corner, choices, channel, capacitor_f, resistances[corner.name], values)
        found[corner.name] = {
            "capacitor_pf": round(capacitor_f * 1e12, 4),
            "resistance_kohm": round(resistances[corner.name] / 1e3, 4),
            "charge_fraction": round(figures["charge_fraction"], 4),
            "span_v": round(span_v(figures["charge_fraction"], capacitor_f, channel), 4),
            "nonlinearity_pct": round(figures["nonlinearity_pct"], 4),
        }
    return found


def run(root, table_folder=None, choices=amplifiers.Choices(), reset=ResetChoices(), channel=budget.Channel()):
    """Size ctia around sizes/ota.json; returns the sizes to write and the report's lines."""
    root = Path(root)
    try:
        specification = Specification(root)
        result = budget.run(root, channel, with_supply=False)
        amplifier = amplifiers.load_amplifier(root / "sizes/ota.json", choices)
    except (budget.BudgetError, kit.KitError, SpecificationError, amplifiers.SizingError) as error:
        raise IntegratorError(str(error)) from None
    folder = Path(table_folder) if table_folder else root / "build/gmid"
    tables_ = amplifiers.Tables(folder)
    corners = specification.corners
    resistances = {row.corner.name: row.resistance for row in result.rows}

    # Ci from the amplifier's k at tt, which the amplifier was sized around
    typical = next(corner for corner in corners if corner.name == "tt")
    try:
        units, fraction = capacitor_units(amplifier, tables_, typical, choices, channel, result.values)
        found = predictions(amplifier, tables_, corners, resistances, choices, channel, result.values)
    except kit.KitError as error:
        raise IntegratorError(str(error)) from None
    if units != amplifier.capacitor_units:
        raise IntegratorError(f"sizes/ota.json was sized around {amplifier.capacitor_units} units of Ci, "
                              f"but its k of {fraction:.4f} at tt asks for {units}: run aardvark-sizer size ota")

    unit_um = choices.capacitor_unit_um
    sizes = {
        "cell": "ctia",
        "written_by": "aardvark-sizer size ctia (aardvark_sizer/integrator.py); do not edit, run the command",
        "inputs": {
            "amplifier": "sizes/ota.json",
            "tables": str(amplifiers._relative(folder, root)),
            "transfer_ua": [round(current * 1e6, 3) for current in channel.transfer_currents_a],
            "integration_ns": INTEGRATION_S * 1e9,
            "swing_v": channel.swing_v,
            "reset": asdict(reset),
        },
        "groups": {
            "capacitor": {"model": "cap_mim_m3_1", "w": unit_um, "l": unit_um, "fingers": 1},
            "reset_n": {"model": "nfet_01v8", "w": reset.nfet_w, "l": reset.length, "fingers": 1},
            "reset_p": {"model": "pfet_01v8", "w": reset.pfet_w, "l": reset.length, "fingers": 1},
        },
        "devices": {
            "capacitor": {"group": "capacitor", "count": units},
            "reset_n": {"group": "reset_n", "count": 1},
            "reset_p": {"group": "reset_p", "count": 1},
        },
        "array": {"dummy_ring": reset.dummy_ring},
        "predictions": found,
    }
    return sizes, report(sizes, fraction)


def report(sizes, fraction):
    units = sizes["devices"]["capacitor"]["count"]
    unit = sizes["groups"]["capacitor"]
    lines = ["ctia sized around the sized amplifier"]
    lines.append(f"Ci {units} units of cap_mim_m3_1 {unit['w']:g} x {unit['l']:g} um for a {sizes['inputs']['swing_v']:g} V span at tt with k {fraction:.4f}")
    for name in ("reset_n", "reset_p"):
        group = sizes["groups"][name]
        lines.append(f"{name} {group['model']} {group['w']:g} / {group['l']:g} um")
    lines += ["", "predictions (tables), each corner's Ci and R:"]
    lines.append(f"{'corner':<8} {'Ci pF':>7} {'R kOhm':>7} {'k':>7} {'span V':>7} {'bend %':>7}")
    for name, figures in sizes["predictions"].items():
        lines.append(f"{name:<8} {figures['capacitor_pf']:>7.3f} {figures['resistance_kohm']:>7.3f} {figures['charge_fraction']:>7.4f} "
                     f"{figures['span_v']:>7.3f} {figures['nonlinearity_pct']:>7.4f}")
    return "\n".join(lines)


def write(path, sizes):
    Path(path).write_text(json.dumps(sizes, indent=2) + "\n")
