"""Capacitance terms of one MIM unit in Magic's extraction."""

# Run from the project folder:
#   .venv/bin/python doc/review/mim_unit_terms.py [--netlist build/extracted/ctia.spice]
# Magic runs doc/review/mim_unit_extraction.tcl in build/review/mim_unit. The netlist, from
# signoff extract signoff/frontend.toml ctia, adds the consequence for the whole Ci.

import argparse
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from aardvark_sizer import kit  # noqa: E402

SCRIPT = ROOT / "doc/review/mim_unit_extraction.tcl"
FOLDER = ROOT / "build/review/mim_unit"
TECH = "sky130A/libs.tech/magic/sky130A.tech"
MAGIC_RC = "sky130A/libs.tech/magic/sky130A.magicrc"
CASES = {
    "as_drawn": "the kit generator's unit",
    "no_capm": "capm and its contact erased",
    "bare": "the same metal drawn without capm",
    "bars": "pad and strap alone, no metal3",
    "footprint": "pad over metal3 of its own footprint",
}
SHAPES = ("cell", "capm", "pad", "strap", "via3", "metal3")
RULES = {
    "overlap": ("defaultoverlap", "allm4", "metal4", "allm3", "metal3"),
    "fringe": ("defaultsideoverlap", "allm4", "metal4", "allm3", "metal3"),
    "sidewall": ("defaultsidewall", "allm4", "metal4"),
}
CAPM_TYPES = {"mimcap", "*mimcap", "mim", "capm", "mimcc", "*mimcc", "mimcapc", "capmc", "mimcapcontact"}
CAPACITANCE_KEYWORDS = ("areacap", "perimc", "overlap", "sideoverlap", "sidewall", "defaultareacap", "defaultperimeter",
                        "defaultoverlap", "defaultsideoverlap", "defaultsidewall")
SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# Magic's fringe model: a share (2/pi) atan(0.02 x overlap x d) of an edge's sideoverlap
# capacitance lands on the lower metal within d of the edge, d no more than the side halo.
FRINGE_SHARE = 0.6366
FRINGE_MULT = 0.02


class TermError(Exception):
    pass


def value(text, where):
    """A SPICE number with an optional scale suffix, in farads."""
    scale = 1.0
    if text and text[-1].lower() in SUFFIXES:
        scale = SUFFIXES[text[-1].lower()]
        text = text[:-1]
    try:
        number = float(text)
    except ValueError:
        raise TermError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(number) or number < 0:
        raise TermError(f"{where}: {text!r} is not a capacitance")
    return number * scale


def capacitances(path):
    """Every capacitor of an ext2spice netlist, summed by pair of nets."""
    path = Path(path)
    if not path.is_file():
        raise TermError(f"{path}: missing, Magic did not extract this case")
    found = {}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("**")[0].strip()
        where = f"{path}:{number}"
        if not line or line.startswith(("*", ".", "X", "x")):
            continue
        fields = line.split()
        if not line.startswith(("C", "c")) or len(fields) != 4:
            raise TermError(f"{where}: not a capacitor line: {raw.strip()!r}")
        pair = tuple(sorted(fields[1:3]))
        found[pair] = found.get(pair, 0.0) + value(fields[3], where)
    return found


def between(found, first, second, path):
    pair = tuple(sorted((first, second)))
    if pair not in found:
        raise TermError(f"{path}: no capacitance between {first} and {second}")
    return found[pair]


def case(folder, name):
    """Plate-to-plate and substrate capacitance of one extracted case, in farads."""
    path = Path(folder) / f"{name}.spice"
    found = capacitances(path)
    return {
        "plates": between(found, "top", "bottom", path),
        "top": between(found, "top", "VSUBS", path),
        "bottom": between(found, "bottom", "VSUBS", path),
    }


def shapes(path):
    """The unit's boxes in um, as the Magic script measured them."""
    path = Path(path)
    if not path.is_file():
        raise TermError(f"{path}: missing, Magic did not measure the unit")
    boxes = {}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        try:
            box = tuple(float(field) for field in fields[1:])
        except ValueError:
            box = ()
        if len(box) != 4 or box[2] <= box[0] or box[3] <= box[1]:
            raise TermError(f"{path}:{number}: not a box: {line!r}")
        boxes[fields[0]] = box
    for name in SHAPES:
        if name not in boxes:
            raise TermError(f"{path}: no {name} box")
    return boxes


def technology(path):
    """The nominal extraction's metal4 to metal3 rules, with their line numbers, from Magic's tech file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TermError(f"{path}: cannot read ({error.strerror})") from None
    rules = {key: [] for key in RULES}
    order, halo, capm_rules = {}, [], []
    section, variants = None, "*"
    for number, raw in enumerate(lines, 1):
        fields = raw.split("#")[0].split()
        if not fields:
            continue
        if section is None:
            section = fields[0] if len(fields) == 1 and fields[0] != "end" else None
            continue
        if fields == ["end"]:
            section = None
            continue
        if section != "extract":
            continue
        try:
            if fields[0] == "style":
                variants = "*"
            elif fields[0] == "variants":
                variants = fields[1]
            elif fields[0] == "planeorder":
                order[fields[1]] = int(fields[2])
            elif fields[0] == "sidehalo":
                halo.append(float(fields[1]))
            if variants != "*" and "()" not in variants.split(","):
                continue
            for key, head in RULES.items():
                if tuple(fields[:len(head)]) == head:
                    rules[key].append((number, [float(field) for field in fields[len(head):]]))
        except (ValueError, IndexError):
            raise TermError(f"{path}:{number}: cannot read {raw.strip()!r}") from None
        if fields[0] in CAPACITANCE_KEYWORDS:
            types = {name for field in fields[1:] for name in field.split(",")}
            if types & CAPM_TYPES:
                capm_rules.append(number)
    for key, found in rules.items():
        if len(found) != 1:
            raise TermError(f"{path}: {len(found)} lines of {' '.join(RULES[key])} in the nominal extraction, not 1")
    for plane in ("metal3", "metal4", "cap1"):
        if plane not in order:
            raise TermError(f"{path}: no planeorder for {plane}")
    if len(halo) != 1:
        raise TermError(f"{path}: {len(halo)} sidehalo lines, not 1")
    return {
        "overlap": rules["overlap"][0],
        "fringe": rules["fringe"][0],
        "sidewall": rules["sidewall"][0],
        "halo_um": halo[0],
        "order": order,
        "capm_rules": capm_rules,
    }


def fringe_share(multiplier, near, far, halo):
    """Magic's share of an edge's fringe that lands between near and far um from the edge."""
    far, near = min(far, halo), min(near, halo)
    return FRINGE_SHARE * (math.atan(multiplier * far) - math.atan(multiplier * near))


def hand_terms(boxes, tech):
    """The three plate-to-plate terms of the unit by hand from the tech file's rules, in farads."""
    pad, strap, plate, capm = boxes["pad"], boxes["strap"], boxes["metal3"], boxes["capm"]
    overlap = tech["overlap"][1][0] * 1e-18
    fringe = tech["fringe"][1][0] * 1e-18
    sidewall, offset = tech["sidewall"][1][0] * 1e-18, tech["sidewall"][1][1]
    multiplier = FRINGE_MULT * tech["overlap"][1][0]
    width, height = pad[2] - pad[0], pad[3] - pad[1]

    # Find how far metal3 and capm reach past each pad edge, metal3 cut on the right by the strap
    edges = [
        (height, pad[0] - plate[0], pad[0] - capm[0]),
        (height, min(plate[2], strap[0]) - pad[2], capm[2] - pad[2]),
        (width, pad[1] - plate[1], pad[1] - capm[1]),
        (width, plate[3] - pad[3], capm[3] - pad[3]),
    ]
    halo = tech["halo_um"]
    facing = min(pad[3], strap[3]) - max(pad[1], strap[1])
    return {
        "area": overlap * width * height,
        "fringe": sum(fringe * length * fringe_share(multiplier, 0.0, reach, halo) for length, reach, _ in edges),
        "fringe_past_capm": sum(fringe * length * fringe_share(multiplier, inside, reach, halo) for length, reach, inside in edges),
        "sidewall": sidewall * facing / (strap[0] - pad[2] + offset),
    }


def measured_terms(cases):
    """The three plate-to-plate terms from the extracted cases, in farads."""
    return {
        "area": cases["footprint"]["plates"],
        "fringe": cases["bare"]["plates"] - cases["footprint"]["plates"] - cases["bars"]["plates"],
        "sidewall": cases["bars"]["plates"],
    }


def wiring(path, units):
    """Capacitance between in and out of an extracted ctia, and its count of active units."""
    path = Path(path)
    found = capacitances(path)
    active = 0
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Xx" and "sky130_fd_pr__cap_mim_m3_1" in fields and fields[1:3] == ["in", "out"]:
            active += 1
    if active != units:
        raise TermError(f"{path}: {active} MIM units between in and out, sizes/ctia.json has {units}")
    return between(found, "in", "out", path)


def extract(folder, root):
    """Run the Magic script in an emptied folder."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    with open(folder / "magic.log", "w") as log:
        try:
            subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(root / MAGIC_RC), str(SCRIPT)],
                           cwd=folder, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT, check=False)
        except OSError as error:
            raise TermError(f"magic: cannot run ({error.strerror})") from None


def report(folder, root, netlist=None):
    tech_path = root / TECH
    tech = technology(tech_path)
    boxes = shapes(Path(folder) / "shapes.txt")
    cases = {name: case(folder, name) for name in CASES}
    hand = hand_terms(boxes, tech)
    measured = measured_terms(cases)
    sizes = json.loads((ROOT / "sizes/ctia.json").read_text())
    group = sizes["groups"]["capacitor"]
    units = sizes["devices"]["capacitor"]["count"]
    capacitor = kit.load_capacitor(root)
    unit = capacitor.capacitance(group["w"], group["l"])
    lines = []

    # List the cases
    lines.append(f"{'case':<10} {'top-bottom fF':>13} {'top-sub fF':>10} {'bottom-sub fF':>13}   drawn")
    for name, about in CASES.items():
        found = cases[name]
        lines.append(f"{name:<10} {found['plates'] * 1e15:>13.4f} {found['top'] * 1e15:>10.4f} {found['bottom'] * 1e15:>13.4f}   {about}")
    lines.append("")

    # Compare each term with its rule
    rule = {key: f"{' '.join(RULES[key])} {' '.join(f'{v:g}' for v in tech[key][1])} (line {tech[key][0]})" for key in RULES}
    rows = (("area", "footprint", "overlap"), ("fringe", "bare - footprint - bars", "fringe"), ("sidewall", "bars", "sidewall"))
    lines.append(f"{'term (cases)':<34} {'Magic fF':>8} {'hand fF':>8} {'ratio':>6}   rule in {TECH}")
    for key, about, source in rows:
        lines.append(f"{key + ' (' + about + ')':<34} {measured[key] * 1e15:>8.4f} {hand[key] * 1e15:>8.4f} {measured[key] / hand[key]:>6.3f}   {rule[source]}")
    total = sum(measured.values())
    lines.append(f"{'sum of the three':<34} {total * 1e15:>8.4f} {sum(hand[key] for key in measured) * 1e15:>8.4f} "
                 f"{total / cases['as_drawn']['plates']:>6.3f}   against as_drawn {cases['as_drawn']['plates'] * 1e15:.4f} fF")
    lines.append("")

    # Show what capm shields
    order = tech["order"]
    lines.append(f"capm's plane cap1 is {order['cap1']} in planeorder, metal3 {order['metal3']}, metal4 {order['metal4']}; "
                 f"capacitance rules naming capm: {len(tech['capm_rules'])}")
    lines.append(f"as_drawn over no_capm: {cases['as_drawn']['plates'] / cases['no_capm']['plates']:.5f}")
    pad, capm = boxes["pad"], boxes["capm"]
    lines.append(f"pad {pad[2] - pad[0]:.3f} x {pad[3] - pad[1]:.3f} um inside capm {capm[2] - capm[0]:.3f} x {capm[3] - capm[1]:.3f} um; "
                 f"fringe landing past capm's edge by Magic's model {hand['fringe_past_capm'] * 1e15:.4f} fF")
    edge = capacitor.area_f_per_um2["nom"] * capacitor.edge_bias_um["nom"] * (group["w"] + group["l"])
    lines.append(f"kit unit {group['w']:g} x {group['l']:g} um: {unit * 1e15:.3f} fF, of it the edge term ca x dw x (w + l) {edge * 1e15:.3f} fF "
                 f"({edge * 1e15 / (2 * (group['w'] + group['l'])):.3f} fF per um of perimeter)")
    lines.append("")

    # Carry the terms over to Ci
    schematic = units * unit
    extra = cases["as_drawn"]["plates"]
    kept_low = measured["sidewall"]
    kept_high = measured["sidewall"] + hand["fringe_past_capm"]
    lines.append(f"schematic Ci {units} x {unit * 1e15:.3f} fF = {schematic * 1e12:.4f} pF")
    lines.append(f"Magic between the plates, {units} units: {units * extra * 1e15:.1f} fF; of it real, sidewall only "
                 f"{units * kept_low * 1e15:.1f} fF, with the fringe past capm's edge {units * kept_high * 1e15:.1f} fF")
    if netlist is not None:
        total = wiring(netlist, units)
        rest = total - units * extra
        extracted = schematic + total
        low = schematic + rest + units * kept_low
        high = schematic + rest + units * kept_high
        lines.append(f"{netlist}: {total * 1e15:.1f} fF between in and out besides Ci, {rest * 1e15:.1f} fF of it beyond the units")
        lines.append(f"extracted Ci over schematic: {100 * (extracted / schematic - 1):+.2f} %; without the doubled terms "
                     f"{100 * (low / schematic - 1):+.2f} % (sidewall only) to {100 * (high / schematic - 1):+.2f} % (with the fringe past capm)")
        lines.append(f"extracted Ci over silicon: {100 * (extracted / high - 1):+.2f} % to {100 * (extracted / low - 1):+.2f} %")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Capacitance terms of one MIM unit in Magic's extraction")
    parser.add_argument("--netlist", type=Path, help="extracted ctia netlist, for the consequence on Ci")
    arguments = parser.parse_args(argv)
    try:
        root = kit.pdk_root()
        print(f"mim_unit_terms: running {SCRIPT.relative_to(ROOT)} in {FOLDER.relative_to(ROOT)}", flush=True)
        extract(FOLDER, root)
        print("mim_unit_terms: reading the cases", flush=True)
        lines = report(FOLDER, root, arguments.netlist)
    except (TermError, kit.KitError) as error:
        print(f"mim_unit_terms: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
