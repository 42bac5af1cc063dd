"""Cell netlists from templates and sizes files."""

import json
from pathlib import Path

import jinja2

PACKAGE = Path(__file__).resolve().parent
TEMPLATES = PACKAGE / "templates"
MODELS = {"nfet_01v8", "pfet_01v8", "cap_mim_m3_1"}
CAPACITORS = {"cap_mim_m3_1"}
GROUP_KEYS = {"model", "w", "l", "fingers"}
# sizes files of testbench sources, with no netlist of their own
NOT_CELLS = ("noise",)


class SizesError(Exception):
    pass


def load_sizes(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizesError(f"{path}: cannot read ({error.strerror})") from None
    try:
        sizes = json.loads(text)
    except json.JSONDecodeError as error:
        raise SizesError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(sizes, dict):
        raise SizesError(f"{path}: not a JSON object")

    # check groups
    groups = sizes.get("groups")
    devices = sizes.get("devices")
    if not isinstance(groups, dict) or not groups:
        raise SizesError(f"{path}: no groups")
    if not isinstance(devices, dict) or not devices:
        raise SizesError(f"{path}: no devices")
    for name, group in groups.items():
        if not isinstance(group, dict) or set(group) != GROUP_KEYS:
            raise SizesError(f"{path}: group {name} needs exactly {', '.join(sorted(GROUP_KEYS))}")
        if group["model"] not in MODELS:
            raise SizesError(f"{path}: group {name} has model {group['model']!r}, not one of {', '.join(sorted(MODELS))}")
        for key in ("w", "l"):
            if not _positive(group[key]):
                raise SizesError(f"{path}: group {name} has {key} = {group[key]!r}, not a positive number")
        if not _count(group["fingers"]):
            raise SizesError(f"{path}: group {name} has fingers = {group['fingers']!r}, not a positive whole number")

        # the layout draws one MIM unit for each count, so fingers must not multiply it here
        if group["model"] in CAPACITORS and group["fingers"] != 1:
            raise SizesError(f"{path}: group {name} has fingers = {group['fingers']!r}, but a {group['model']} unit has no fingers, so it needs 1")

    # check devices
    for name, device in devices.items():
        if not isinstance(device, dict) or set(device) != {"group", "count"}:
            raise SizesError(f"{path}: device {name} needs exactly group and count")
        if device["group"] not in groups:
            raise SizesError(f"{path}: device {name} names group {device['group']!r}, which is not defined")
        if not _count(device["count"]):
            raise SizesError(f"{path}: device {name} has count = {device['count']!r}, not a positive whole number")
    return sizes


def _positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0


def _count(value):
    return isinstance(value, int) and not isinstance(value, bool) and value > 0


def device_line(sizes, name, mult=False):
    device = sizes["devices"][name]
    group = sizes["groups"][device["group"]]
    multiplier = group["fingers"] * device["count"]
    line = f"sky130_fd_pr__{group['model']} w={_number(group['w'])} l={_number(group['l'])} m={multiplier}"
    return f"{line} mult={multiplier}" if mult else line


def _number(value):
    return f"{value:g}"


def render(cell, sizes_path, root):
    root = Path(root)
    sizes_path = Path(sizes_path)
    sizes = load_sizes(sizes_path)
    template_path = TEMPLATES / f"{cell}.spice.j2"
    if not template_path.is_file():
        raise SizesError(f"{cell}: no template {template_path.name}")
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    used = []

    def device(name):
        if name not in sizes["devices"]:
            raise SizesError(f"{sizes_path}: template {template_path.name} needs device {name}, which is missing")
        used.append(name)
        return device_line(sizes, name)

    # a device drawn as separate instances, so that each draws its own mismatch
    def each(name):
        line = device(name)
        group = sizes["groups"][sizes["devices"][name]["group"]]
        return line.rsplit(" m=", 1)[0] + f" m={group['fingers']}"

    # units that always switch together, as one instance: mult scales the kit's mismatch with m,
    # so the instance draws the mismatch of their sum, where m alone would draw one unit's
    def wide(name, units):
        device(name)
        group = sizes["groups"][sizes["devices"][name]["group"]]
        if not _count(units):
            raise SizesError(f"{sizes_path}: template {template_path.name} asks for {units!r} units of {name}")
        multiplier = group["fingers"] * units
        return f"sky130_fd_pr__{group['model']} w={_number(group['w'])} l={_number(group['l'])} m={multiplier} mult={multiplier}"

    # a device whose fingers and copies draw the mismatch of their sum, as in the layout, where each
    # finger is a device of its own: the kit scales mismatch by mult, which m does not set
    def whole(name):
        device(name)
        return device_line(sizes, name, mult=True)

    def count(name):
        device(name)
        return sizes["devices"][name]["count"]

    text = environment.get_template(template_path.name).render(
        device=device,
        each=each,
        wide=wide,
        whole=whole,
        count=count,
        array=sizes.get("array", {}),
        template=f"{PACKAGE.name}/{TEMPLATES.name}/{template_path.name}",
        sizes=_relative(sizes_path, root),
    )

    # every sized device must be drawn
    unused = sorted(set(sizes["devices"]) - set(used))
    if unused:
        raise SizesError(f"{sizes_path}: devices not in template {template_path.name}: {', '.join(unused)}")
    return text


def _relative(path, root):
    try:
        return str(Path(path).resolve().relative_to(Path(root).resolve()))
    except ValueError:
        return str(path)


def render_all(root, output):
    root = Path(root)
    sizes_files = sorted(path for path in (root / "sizes").glob("*.json") if path.stem not in NOT_CELLS)
    if not sizes_files:
        raise SizesError(f"{root / 'sizes'}: no sizes files")

    # render every cell before writing any
    rendered = {}
    for sizes_path in sizes_files:
        cell = sizes_path.stem
        rendered[cell] = render(cell, sizes_path, root)
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    written = []
    for cell, text in rendered.items():
        target = output / f"{cell}.spice"
        target.write_text(text)
        written.append(target)
    return written
