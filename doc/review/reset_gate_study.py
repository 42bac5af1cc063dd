"""Reset gate width study of ctia on the schematic."""

# Run from the project folder after aardvark-sizer netlists:
#   .venv/bin/python doc/review/reset_gate_study.py
# Each width runs benches/ctia_transfer.sp at tt, ss_cold and ff_cold with that corner's R and C,
# in its own folder under build/study/reset_gate.

import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from aardvark_sizer import crossings, netlists, spice  # noqa: E402

WIDTHS = ((4, 8), (8, 16), (12, 24), (16, 32), (32, 64))
CORNERS = (("tt", "tt", 27, None), ("ss_cold", "ss", -40, "high"), ("ff_cold", "ff", -40, "low"))
FOLDER = ROOT / "build/study/reset_gate"


def one(widths, corner):
    name, process, temperature, passive = corner
    folder = FOLDER / f"{widths[0]}_{widths[1]}_{name}"
    folder.mkdir(parents=True, exist_ok=True)

    # render ctia with this gate
    sizes = json.loads((ROOT / "sizes/ctia.json").read_text())
    sizes["groups"]["reset_n"]["w"], sizes["groups"]["reset_p"]["w"] = widths
    (folder / "ctia.json").write_text(json.dumps(sizes))
    (folder / "ctia.spice").write_text(netlists.render("ctia", folder / "ctia.json", ROOT))

    # run the transfer
    deck = crossings.deck(ROOT / "benches/ctia_transfer.sp", [folder / "ctia.spice", ROOT / "build/cells/ota.spice"], process, temperature, passive)
    found = spice.figures(spice.run(deck, folder, "ctia_transfer"))
    return widths, name, found


def main():
    jobs = [(widths, corner) for widths in WIDTHS for corner in CORNERS]
    print("ctia_transfer on the schematic against the reset gate's widths (nfet / pfet, L 0.15 um)")
    print(f"{'gate um':<8} {'corner':<8} {'bend %':>7} {'since release %':>16} {'k':>6} {'span V':>7} {'step mV':>8}")
    with ThreadPoolExecutor(4) as pool:
        for widths, name, found in pool.map(lambda job: one(*job), jobs):
            print(f"{widths[0]:>3}/{widths[1]:<4} {name:<8} {found['nonlinearity_pct']:>7.4f} {found['release_nonlinearity_pct']:>16.4f} "
                  f"{found['k']:>6.3f} {found['span_v']:>7.3f} {found['reset_step_mv']:>8.3f}")


if __name__ == "__main__":
    main()
