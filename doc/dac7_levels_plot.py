"""DNL and INL plot of dac7"""

import importlib.util
import shlex
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
from matplotlib.figure import Figure

ROOT = Path(__file__).resolve().parents[1]
USAGE = "usage: dac7_levels_plot.py OUTPUT.png [LABEL=]LEVELS_FILE [[LABEL=]LEVELS_FILE]"
SIZE_INCHES = (8, 5)
DPI = 100


def load_levels():
    specification = importlib.util.spec_from_file_location("dac_levels", ROOT / "benches/dac_levels.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


dac_levels = load_levels()


class PlotError(Exception):
    pass


def series(argument):
    """Label, DNL and INL of one levels file, given as PATH or LABEL=PATH."""
    label, separator, path = argument.partition("=")
    if not separator:
        label, path = "", argument
    path = Path(path)
    if not label:
        label = path.parent.name or path.stem
    try:
        points = dac_levels.read_points(path)
        levels = dac_levels.signed_levels([points[dac_levels.HELD][code] for code in range(dac_levels.CODES)])
        return label, dac_levels.dnl(levels), dac_levels.inl(levels)
    except dac_levels.LevelsError as error:
        message = str(error)
        raise PlotError(message if message.startswith(str(path)) else f"{path}: {message}") from None


def draw(drawn, command):
    figure = Figure(figsize=SIZE_INCHES, dpi=DPI)
    upper, lower = figure.subplots(2, 1, sharex=True)
    half = dac_levels.HALF - 1
    for label, steps, distances in drawn:
        # each step is drawn at the level it climbs to
        upper.plot(range(-half + 1, half + 1), steps, marker=".", markersize=3, linewidth=0.8, label=label)
        lower.plot(range(-half, half + 1), distances, marker=".", markersize=3, linewidth=0.8, label=label)
    upper.set_ylabel("DNL (LSB)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("signed level")
    for axes in (upper, lower):
        axes.axhline(0, color="grey", linewidth=0.5)
        axes.grid(True, linewidth=0.3)
    upper.legend(fontsize=8)
    upper.set_title("dac7 DNL and end-point INL, in average LSB, out at 0.9 V", fontsize=10)
    figure.text(0.01, 0.01, "\n".join(textwrap.wrap(f"drawn by: {command}", 160)), fontsize=6, color="dimgrey")
    figure.subplots_adjust(left=0.09, right=0.98, top=0.93, bottom=0.15, hspace=0.12)
    return figure


def main(arguments, command):
    if len(arguments) not in (2, 3):
        raise PlotError(USAGE)
    output = Path(arguments[0])
    if output.suffix.lower() != ".png":
        raise PlotError(f"{output}: output is not a .png file")
    if not output.parent.is_dir():
        raise PlotError(f"{output}: folder {output.parent} does not exist")
    drawn = [series(argument) for argument in arguments[1:]]
    print(f"dac7_levels_plot: drawing {len(drawn)} levels file{'s' if len(drawn) > 1 else ''} into {output}", flush=True)

    # write beside, then rename, so a failed draw leaves no PNG
    figure = draw(drawn, command)
    partial = output.with_name(output.name + ".part")
    try:
        figure.savefig(partial, format="png", dpi=DPI, metadata={"Title": "dac7 DNL and INL", "Description": command})
        partial.replace(output)
    finally:
        partial.unlink(missing_ok=True)


if __name__ == "__main__":
    try:
        main(sys.argv[1:], shlex.join(sys.orig_argv))
    except PlotError as error:
        print(f"dac7_levels_plot: {error}", file=sys.stderr)
        sys.exit(1)
