"""Tests of the channel budget: the kit's resistor, the headroom sum, the loop gain and the supply."""

import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from aardvark_sizer import budget, kit, netlists, spice
from aardvark_sizer.specification import Specification

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build/tests"
KIT_FILES = [
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_res_low.spice",
    "continuous/parameters_res_high.spice",
    "continuous/models_global.spice",
    "continuous/models_resistors.spice",
    "rescap/sky130_fd_pr__model__res.model.spice",
] + [f"continuous/parameters_fet_{process}.spice" for process in kit.PROCESSES]


@pytest.fixture(scope="module")
def resistor():
    return kit.load_resistor()


@pytest.fixture(scope="module")
def result(resistor):
    return budget.run(ROOT, resistor=resistor)


@pytest.fixture(scope="module")
def specification():
    return Specification(ROOT)


def kit_copy(folder):
    """The resistor's kit files copied into a folder laid out as PDK_ROOT."""
    source = kit.pdk_root() / kit.COMBINED
    for name in KIT_FILES:
        target = folder / kit.COMBINED / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source / name, target)
    return folder


def row(name, total_ua):
    corner = kit.Corner(name, "tt", 27, None)
    return budget.Headroom(corner, 10e3, 90e-6, total_ua * 1e-6, 0, 0, 0)


# Kit's resistor


def test_kit_corners_order(resistor):
    assert resistor.sheet["low"] < resistor.sheet["nom"] < resistor.sheet["high"]
    assert resistor.head_factor["low"] < 1 < resistor.head_factor["high"]
    assert resistor.widths[0] < resistor.widths[-1]


def test_ff_hot_is_three_quarters_of_tt(resistor, specification):
    # the low corner and -2.3e-3 per K put res_xhigh_po near 0.745 of its tt value
    tt, ff_hot = specification.corner("tt"), specification.corner("ff_hot")
    ratio = resistor.resistance(5.73, 30, ff_hot) / resistor.resistance(5.73, 30, tt)
    assert ratio == pytest.approx(0.745, abs=0.005)


def test_length_for_resistance(resistor, specification):
    tt = specification.corner("tt")
    length = resistor.length_for(10e3, 2.85, tt)
    assert resistor.resistance(2.85, length, tt) == pytest.approx(10e3, rel=1e-9)


def test_pair_sigma_of_one_um_resistor(resistor):
    # about 3 % for the pair of a 1 um wide, 5 square resistor
    assert math.sqrt(2) * resistor.sigma(1, 5) == pytest.approx(0.029, abs=0.001)


def test_missing_kit_file_fails(tmp_path):
    root = kit_copy(tmp_path)
    (root / kit.COMBINED / "continuous/parameters_res_low.spice").unlink()
    with pytest.raises(kit.KitError, match="parameters_res_low"):
        kit.load_resistor(root)


@pytest.mark.parametrize(
    "name, old, new, message",
    [
        ("continuous/parameters_res_high.spice", "xhigh_po_rs = {2000.0", "xhigh_po_rs = {2000.0*(", "sw_sky130_fd_pr__res_xhigh_po_rs"),
        ("continuous/models_resistors.spice", ".model resbody r tc1", ".model resbody r tcone", "resbody"),
        ("continuous/models_global.spice", "sw_mm_sky130_fd_pr__res_xhigh_po ", "sw_mm_nokit_res ", "sw_mm_sky130_fd_pr__res_xhigh_po"),
        ("continuous/models_resistors.spice", "+ rbody0 =", "+ rbodyzero =", "rbody0"),
    ],
)
def test_garbled_kit_file_fails(tmp_path, name, old, new, message):
    root = kit_copy(tmp_path)
    path = root / kit.COMBINED / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(kit.KitError, match=message):
        kit.load_resistor(root)


def test_resistor_at_ff_hot_against_ngspice(resistor, specification):
    # ngspice drops the body's tc1 and tc2 (an r expression of node voltages), so it is compared
    # with the model without them, and the difference must be exactly that temperature term
    corner = specification.corner("ff_hot")
    width, length = 5.73, 31.2
    deck = "\n".join([
        "* one res_xhigh_po at ff_hot",
        spice.corner_header(corner.process, corner.res, "low"),
        f".temp {corner.temp:g}",
        "vtop top 0 0.9",
        f"xr top 0 0 sky130_fd_pr__res_xhigh_po w={width} l={length}",
        ".control",
        "op",
        "let resistance = -0.9 / i(vtop)",
        "print resistance",
        ".endc",
        ".end",
    ]) + "\n"
    simulated = spice.figures(spice.run(deck, RUNS / "resistor_ff_hot", "resistor"))["resistance"]
    assert resistor.resistance(width, length, corner, body_temperature=False) == pytest.approx(simulated, rel=2e-3)
    with_temperature = resistor.resistance(width, length, corner)
    assert with_temperature / simulated == pytest.approx(0.8705, abs=0.002)
    swapped = kit.Corner("swapped", corner.process, corner.temp, "high")
    assert resistor.resistance(width, length, swapped, body_temperature=False) / simulated > 1.3


# Headroom sum


def test_headroom_at_ff_hot_by_hand(result, resistor, specification):
    ff_hot = next(entry for entry in result.rows if entry.corner.name == "ff_hot")
    resistance = resistor.resistance(result.width, result.length, specification.corner("ff_hot"))
    current = 0.9 / resistance
    sigma = 0.0464 / math.sqrt(result.width * result.length)
    by_hand = current / 9 + 2 * 6e-3 / resistance + 3 * math.sqrt(2) * sigma * current + 0.127e-6
    assert ff_hot.total_a == pytest.approx(by_hand, rel=2e-3)
    assert ff_hot.total_a <= 15.52e-6


def test_ff_hot_limits(result):
    assert budget.limiting(result.rows).corner.name == "ff_hot"


def test_just_past_limit_fails():
    assert budget.holds([row("tt", 15.519)], 15.52e-6)
    assert not budget.holds([row("tt", 15.521)], 15.52e-6)


def test_one_grid_step_more_bias_fails(result, resistor, specification):
    values = budget.design(specification)
    more = result.bias_a + budget.Channel().bias_grid_a
    _, rows = budget.headroom(resistor, specification.corners, specification.corner("tt"), more, result.width, budget.Channel(), values)
    assert not budget.holds(rows, values.headroom_limit_a)
    assert budget.limiting(rows).corner.name == "ff_hot"


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_limiting_corner_in_either_order(order):
    rows = {"a": row("a", 12.0), "b": row("b", 14.5)}
    assert budget.limiting([rows[name] for name in order]).corner.name == "b"


@pytest.mark.parametrize("offsets", [(-0.10, 0.10), (0.10, -0.10)])
def test_largest_offset_is_the_low_resistor(offsets):
    assert budget.largest_offset(offsets) == pytest.approx(1 / 9)


def test_no_corners_fails():
    with pytest.raises(budget.BudgetError):
        budget.limiting([])


def test_bad_offset_fails():
    with pytest.raises(budget.BudgetError):
        budget.largest_offset([-1.0])


def test_row_in_another_unit_fails(tmp_path):
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    limits = tmp_path / "signoff/frontend.limits.toml"
    limits.write_text(limits.read_text().replace('unit = "uA"\ncell = "dac7"\nabout = "current sourced', 'unit = "mA"\ncell = "dac7"\nabout = "current sourced'))
    with pytest.raises(budget.BudgetError, match="mA"):
        budget.design(Specification(tmp_path))


# Integrator loop gain


def test_loop_need_is_least(result, specification):
    values = budget.design(specification)
    channel = budget.Channel()
    need = next(entry for entry in result.needs if entry.corner.name == "tt")
    slope = channel.slope_factor * budget.thermal_voltage(27)
    target = values.nonlinearity_limit_pct * channel.pair_share

    def bend(gm):
        outputs = budget.integrator_outputs(gm, slope, need.resistance_half, result.capacitor, channel, values)
        return budget.nonlinearity_pct(channel.transfer_currents_a, outputs)

    assert bend(need.gm) <= target < bend(need.gm * 0.98)
    assert need.fraction == pytest.approx(need.loop_gain / (1 + need.loop_gain))


def test_straight_transfer_has_no_bend():
    assert budget.nonlinearity_pct([-1, 0, 1, 2], [2, 0, -2, -4]) == pytest.approx(0, abs=1e-12)


def test_bend_of_a_known_cubic():
    # x - x^3 / 10 over 21 points from -1 to 1: the line takes sum(x^4) / sum(x^2) of the cubic
    points = [step / 10 for step in range(-10, 11)]
    outputs = [x - x**3 / 10 for x in points]
    share = sum(x**4 for x in points) / sum(x**2 for x in points)
    assert budget.nonlinearity_pct(points, outputs) == pytest.approx(100 * 0.1 * (1 - share))


def test_garbled_transfer_fails():
    with pytest.raises(budget.BudgetError):
        budget.nonlinearity_pct([0, 1, 2], [0, float("nan"), 2])
    with pytest.raises(budget.BudgetError):
        budget.nonlinearity_pct([0, 1], [0, 1])


def tanh_integrator(gm, half, capacitor, end_gain, end_voltage, folder):
    """Output changes of a tanh transconductor integrator in ngspice, with the gain falling as the square of the output."""
    channel = budget.Channel()
    values = budget.design(Specification(ROOT))
    slope = channel.slope_factor * budget.thermal_voltage(27)
    conductance = gm / end_gain / end_voltage**2
    currents = " ".join(f"{current:g}" for current in channel.transfer_currents_a)
    deck = "\n".join([
        "* tanh pair integrator",
        "vref reference 0 0.9",
        "iin 0 pixel dc 0",
        f"rhalf pixel reference {half:g}",
        f"cpixel pixel 0 {channel.pixel_capacitance_f:g}",
        f"ci pixel out {capacitor:g}",
        f"cload out 0 {channel.comparator_load_f:g}",
        f"bpair out 0 i = {gm * 2 * slope:g} * tanh((v(pixel) - 0.9) / {2 * slope:g}) + {conductance:g} * (v(out) - 0.9)^3",
        ".ic v(out)=0.9 v(pixel)=0.9",
        ".control",
        f"foreach current {currents}",
        "  alter iin dc = $current",
        f"  tran 0.1n {values.integration_time_s:g} uic",
        "  let change = v(out)[length(v(out)) - 1] - 0.9",
        "  echo out $current $&change",
        "  destroy all",
        "end",
        ".endc",
        ".end",
    ]) + "\n"
    text = spice.run(deck, folder, "tanh")
    return [-float(line.split()[2]) for line in text.splitlines() if line.startswith("out ")]


def test_tanh_integrator_against_ngspice(specification):
    values = budget.design(specification)
    channel = budget.Channel()
    gm, half, capacitor = 500e-6, 5e3, values.integrating_capacitor_f
    slope = channel.slope_factor * budget.thermal_voltage(27)
    predicted = budget.integrator_outputs(gm, slope, half, capacitor, channel, values)
    simulated = tanh_integrator(gm, half, capacitor, 1e12, 0.5, RUNS / "tanh_integrator")
    assert len(simulated) == len(predicted)
    for model, simulation in zip(predicted, simulated):
        assert model == pytest.approx(simulation, rel=0.02, abs=1e-4)
    bend_model = budget.nonlinearity_pct(channel.transfer_currents_a, predicted)
    bend_simulated = budget.nonlinearity_pct(channel.transfer_currents_a, simulated)
    assert bend_model == pytest.approx(bend_simulated, rel=0.15)


def test_gain_drop_against_ngspice(specification):
    # a high loop gain leaves the bend to an end gain of 60 dB
    values = budget.design(specification)
    channel = budget.Channel()
    gm, half, capacitor, end_gain = 3e-3, 5e3, 6.4e-12, 1000
    slope = channel.slope_factor * budget.thermal_voltage(27)
    outputs = budget.integrator_outputs(gm, slope, half, capacitor, channel, values)
    end_voltage = max(abs(output) for output in outputs)
    pair = budget.nonlinearity_pct(channel.transfer_currents_a, outputs)
    predicted = pair + budget.gain_bend_pct(end_gain, end_voltage, half, capacitor, channel, values)
    simulated = tanh_integrator(gm, half, capacitor, end_gain, end_voltage, RUNS / "gain_drop_integrator")
    bend_simulated = budget.nonlinearity_pct(channel.transfer_currents_a, simulated)
    assert pair < bend_simulated / 3
    assert predicted == pytest.approx(bend_simulated, rel=0.15)


def test_end_gain_need_meets_its_share(result, specification):
    values = budget.design(specification)
    channel = budget.Channel()
    for need in result.needs:
        bend = budget.gain_bend_pct(need.end_gain, need.end_voltage, need.resistance_half, result.capacitor, channel, values)
        assert bend == pytest.approx(values.nonlinearity_limit_pct * (1 - channel.pair_share))


def test_capacitor_gives_full_swing_at_tt(result):
    tt = next(need for need in result.needs if need.corner.name == "tt")
    assert 2 * tt.end_voltage == pytest.approx(1.0, rel=1e-3)


def test_end_gain_just_past_need_fails(result, specification):
    values = budget.design(specification)
    channel = budget.Channel()
    need = result.needs[0]
    limit = values.nonlinearity_limit_pct * (1 - channel.pair_share)
    assert budget.gain_bend_pct(need.end_gain * 1.01, need.end_voltage, need.resistance_half, result.capacitor, channel, values) < limit
    assert budget.gain_bend_pct(need.end_gain * 0.99, need.end_voltage, need.resistance_half, result.capacitor, channel, values) > limit


# Supply and command


def sizes_copy(folder, change=None):
    """A copy of the DAC's sizes file, changed by a function of its parsed text."""
    sizes = json.loads((ROOT / budget.DAC_SIZES).read_text())
    if change:
        change(sizes)
    path = folder / budget.DAC_SIZES
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(sizes))
    return path


def test_supply_takes_the_dac_from_the_sizes_file(result):
    sizes = json.loads((ROOT / budget.DAC_SIZES).read_text())
    assert set(result.supplies) == {entry.corner.name for entry in result.rows}
    for entry in result.rows:
        branches = result.supplies[entry.corner.name]
        found = sizes["supply"]["corners"][entry.corner.name]
        assert list(branches) == ["amplifier", "reference resistor", "DAC at -0", "DAC sourcing", "comparator"]
        assert branches["DAC at -0"] == pytest.approx(found["vdd_ua"] * 1e-6, rel=1e-12)

        # the -10 % pixel sources a ninth of the bias, and the rise to +63 scales with it
        rise = (found["full_source_vdd_ua"] - found["vdd_ua"]) / found["full_scale_source_ua"]
        assert branches["DAC sourcing"] == pytest.approx(rise * entry.bias_a / 9, rel=1e-9)
    assert result.supplies["tt"]["reference resistor"] == pytest.approx(result.bias_a, rel=1e-6)


def test_only_low_pixels_source(result):
    tt = next(entry for entry in result.rows if entry.corner.name == "tt")
    currents = dict(zip(budget.Channel().planted_offsets, budget.cancelled(tt, budget.Channel())))
    assert currents[-0.10] == pytest.approx(tt.bias_a / 9)
    assert currents[0.10] == pytest.approx(-tt.bias_a / 11)
    assert currents[0.0] == 0


# codes of the supply run: code6 is the sign, high for the source side; +37 sources about what the -10 % pixel needs
SUPPLY_CODES = {"+0": 64, "+63": 127, "-63": 63, "+37": 101}


@pytest.fixture(scope="module")
def dac_currents():
    """vdd and output current of the schematic dac7 at tt at each supply code, in one run."""
    netlist = ROOT / "build/cells/dac7.spice"
    assert netlist.is_file(), "run aardvark-sizer netlists first"
    lines = ["* dac7 vdd current at four codes", f".lib {spice.models()} tt", ".temp 27", f".include {netlist}",
             "vdd vdd 0 1.8", "vss vss 0 0", "viref iref_supply 0 1.8", "iiref iref_supply iref dc 10u", "vout out 0 dc 0.9"]
    lines += [f"vcode{bit} code{bit} 0 dc 0" for bit in range(7)]
    lines += ["xdut code6 code5 code4 code3 code2 code1 code0 out iref vdd vss dac7", ".control"]
    for name, code in SUPPLY_CODES.items():
        lines += [f"alter vcode{bit} dc = {1.8 if code >> bit & 1 else 0}" for bit in range(7)]
        lines += ["op", f"echo code {name}", "print i(vdd) i(vout)"]
    lines += [".endc", ".end"]
    print("dac7 at tt, codes " + ", ".join(SUPPLY_CODES))
    text = spice.run("\n".join(lines) + "\n", RUNS / "dac_supply", "dac_supply")

    found, code = {}, None
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 2 and parts[0] == "code":
            code = parts[1]
            found[code] = {}
        elif code is not None and line.startswith("i(") and " = " in line:
            key, value = line.split(" = ")
            found[code][key.strip()] = float(value)
    assert sorted(found) == sorted(SUPPLY_CODES)
    assert all(set(values) == {"i(vdd)", "i(vout)"} for values in found.values())

    # the output current tells the codes apart, so a swapped sign or magnitude fails here
    assert found["+0"]["i(vout)"] == pytest.approx(0, abs=0.1e-6)
    assert found["+63"]["i(vout)"] == pytest.approx(15.6e-6, rel=0.01)
    assert found["-63"]["i(vout)"] == pytest.approx(-15.6e-6, rel=0.01)
    assert found["+37"]["i(vout)"] == pytest.approx(37 / 63 * 15.6e-6, rel=0.01)
    return {name: (-values["i(vdd)"], values["i(vout)"]) for name, values in found.items()}


@pytest.mark.parametrize("code", list(SUPPLY_CODES))
def test_dac_supply_against_ngspice(result, dac_currents, code):
    # the budget's DAC at the output current of each code: -0 and the sourcing rise
    dac = result.dacs["tt"]
    vdd, out = dac_currents[code]
    figure = dac.zero_a + dac.sourcing_a(max(out, 0.0))
    print(f"code {code}: {vdd * 1e6:.2f} uA simulated against the budget's {figure * 1e6:.2f} uA")
    assert vdd == pytest.approx(figure, rel=0.05)


@pytest.mark.parametrize("code", [
    "+0", "-63",
    pytest.param("+63", marks=pytest.mark.xfail(strict=True, reason="listed miss: the source mirror's two sides draw about twice the sourced "
                                                                    "current from vdd, so the DAC at +63 is 8 % above its figure at -0")),
])
def test_dac_zero_figure_at_every_code(result, dac_currents, code):
    vdd, _ = dac_currents[code]
    print(f"code {code}: {vdd * 1e6:.2f} uA simulated against {result.dacs['tt'].zero_a * 1e6:.2f} uA at -0")
    assert vdd == pytest.approx(result.dacs["tt"].zero_a, rel=0.05)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_largest_supply_in_either_order(order):
    supplies = {"a": {"DAC at -0": 380e-6, "amplifier": 219e-6}, "b": {"DAC at -0": 382e-6, "amplifier": 219e-6}}
    assert budget.largest_supply({name: supplies[name] for name in order}) == "b"


def test_largest_supply_of_nothing_fails():
    with pytest.raises(budget.BudgetError):
        budget.largest_supply({})


def test_stretch_line_just_past_the_row():
    assert budget.stretch_line(150.1e-6, 150e-6) == "stretch row: over by 0.1 uA"
    assert budget.stretch_line(149.9e-6, 150e-6) == "stretch row: met with 0.1 uA"


def set_field(keys, value):
    def change(sizes):
        place = sizes
        for key in keys[:-1]:
            place = place[key]
        place[keys[-1]] = value
    return change


def drop_field(keys):
    def change(sizes):
        place = sizes
        for key in keys[:-1]:
            place = place[key]
        del place[keys[-1]]
    return change


@pytest.mark.parametrize("change, message", [
    (drop_field(["supply"]), "no supply.corners"),
    (drop_field(["supply", "corners", "ff_hot"]), "no supply.corners.ff_hot,"),
    (drop_field(["supply", "corners", "tt", "vdd_ua"]), "supply.corners.tt.vdd_ua is None"),
    (set_field(["supply", "corners", "tt", "vdd_ua"], "381.9 uA"), "supply.corners.tt.vdd_ua is '381.9 uA'"),
    (set_field(["supply", "corners", "sf", "full_source_vdd_ua"], float("nan")), "supply.corners.sf.full_source_vdd_ua is nan"),
    (set_field(["supply", "corners", "fs", "full_scale_source_ua"], 0), "supply.corners.fs.full_scale_source_ua is 0"),
    (set_field(["supply", "corners", "ss_hot", "temp"], 84.9), "supply.corners.ss_hot was run at 'ss' and 84.9 C"),
    (set_field(["supply", "corners", "ss_cold", "process"], "ff"), "supply.corners.ss_cold was run at 'ff'"),
], ids=["no_supply", "no_corner", "no_current", "garbled", "nan", "zero", "temperature_just_off", "process"])
def test_bad_dac_supply_fails(tmp_path, specification, change, message):
    path = sizes_copy(tmp_path, change)
    with pytest.raises(budget.BudgetError, match=re.escape(message)):
        budget.dac_supplies(path, specification.corners)


def test_good_dac_supply_copy_passes(tmp_path, specification):
    # the same copy unchanged, and a temperature written as an integer
    assert budget.dac_supplies(sizes_copy(tmp_path), specification.corners)["tt"].zero_a == pytest.approx(381.85e-6)
    path = sizes_copy(tmp_path, set_field(["supply", "corners", "ss_hot", "temp"], 85))
    assert "ss_hot" in budget.dac_supplies(path, specification.corners)


def test_missing_or_garbled_sizes_file_fails(tmp_path, specification):
    with pytest.raises(budget.BudgetError, match="sizes/dac7.json: cannot read"):
        budget.dac_supplies(tmp_path / "none.json", specification.corners)
    garbled = tmp_path / "dac7.json"
    garbled.write_text('{"supply": ')
    with pytest.raises(budget.BudgetError, match="sizes/dac7.json: not JSON"):
        budget.dac_supplies(garbled, specification.corners)


def test_sizers_budget_needs_no_dac(tmp_path, resistor):
    # size ota and size ctia take the bias and the loop gain without a sized DAC
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    assert budget.run(tmp_path, resistor=resistor, with_supply=False).supplies == {}
    with pytest.raises(budget.BudgetError, match="sizes/dac7.json: cannot read"):
        budget.run(tmp_path, resistor=resistor)


def test_budget_command_stops_on_a_garbled_dac_supply(tmp_path):
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    sizes_copy(tmp_path, set_field(["supply", "corners", "ff_hot", "vdd_ua"], "garbled"))
    done = subprocess.run([sys.executable, "-m", "aardvark_sizer.cli", "--root", str(tmp_path), "budget"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
    error = done.stderr.strip().splitlines()
    assert len(error) == 1 and "supply.corners.ff_hot.vdd_ua" in error[0]


def test_budget_command_prints_limiting_corner():
    done = subprocess.run([sys.executable, "-m", "aardvark_sizer.cli", "budget"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "limiting corner: ff_hot" in done.stdout
    assert "chosen bias:" in done.stdout
    assert "DAC core" not in done.stdout and "standing" not in done.stdout
    assert "largest total:" in done.stdout


def test_budget_command_without_kit_fails(tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "PDK_ROOT": str(tmp_path / "nokit")}
    done = subprocess.run([sys.executable, "-m", "aardvark_sizer.cli", "budget"], cwd=ROOT, capture_output=True, text=True, env=environment)
    assert done.returncode == 1
    assert "nokit" in done.stderr


def test_landed_amplifier_inside_the_pair_bound(specification):
    # the hand-sized ota of the first release as an integrator at tt with ideal Ci, resistors and reset
    folder = RUNS / "integrator_bend"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "ota_hand.spice"
    netlist.write_text(netlists.render("ota", ROOT / "tests/cases/ota_hand_sizes.json", ROOT))
    deck = spice.bench_deck(ROOT / "tests/cases/integrator_bend.sp", netlist)
    text = spice.run(deck, folder, "integrator_bend")
    gm = spice.figures(text)["gm_input"]
    steps = [line.split() for line in text.splitlines() if line.startswith("step ")]
    currents = [float(step[1].replace("u", "e-6")) for step in steps]
    outputs = [-float(step[2]) for step in steps]
    assert currents == pytest.approx(list(budget.Channel().transfer_currents_a))
    simulated = budget.nonlinearity_pct(currents, outputs)

    values = budget.design(specification)
    channel = budget.Channel()
    slope = channel.slope_factor * budget.thermal_voltage(27)
    bound = budget.nonlinearity_pct(currents, budget.integrator_outputs(gm, slope, 5e3, 8e-12, channel, values))
    assert bound / 3 < simulated <= bound

    # share of the current reaching Ci, from the slope over the 248 ns after the reset opens
    fraction = budget.numpy.polyfit(currents, outputs, 1)[0] * 8e-12 / 248e-9
    gain = budget.loop_gain(gm, 5e3, 8e-12, channel)
    assert fraction == pytest.approx(gain / (1 + gain), rel=0.05)


def test_no_width_holds_fails(resistor):
    # a 200 uA grid step is past the headroom at every width
    with pytest.raises(budget.BudgetError, match="no resistor width"):
        budget.run(ROOT, channel=budget.Channel(bias_grid_a=200e-6), resistor=resistor)


@pytest.mark.xfail(strict=True, reason="listed miss, design review DR-17: at the sized amplifier's loop gain the pair bound alone does not cover the simulated bend")
def test_sized_amplifier_inside_the_pair_bound(specification):
    # the tool-sized ota in the same integrator
    netlist = ROOT / "build/cells/ota.spice"
    assert netlist.is_file(), "run aardvark-sizer netlists first"
    deck = spice.bench_deck(ROOT / "tests/cases/integrator_bend.sp", netlist)
    text = spice.run(deck, RUNS / "integrator_bend_sized", "integrator_bend")
    gm = spice.figures(text)["gm_input"]
    steps = [line.split() for line in text.splitlines() if line.startswith("step ")]
    currents = [float(step[1].replace("u", "e-6")) for step in steps]
    outputs = [-float(step[2]) for step in steps]
    simulated = budget.nonlinearity_pct(currents, outputs)

    values = budget.design(specification)
    channel = budget.Channel()
    slope = channel.slope_factor * budget.thermal_voltage(27)
    bound = budget.nonlinearity_pct(currents, budget.integrator_outputs(gm, slope, 5e3, 8e-12, channel, values))
    print(f"sized ota: bend {simulated:.4f} % against a bound of {bound:.4f} %")
    assert simulated < values.nonlinearity_limit_pct / 2
    assert simulated <= bound


def test_sized_amplifier_inside_the_whole_bound(specification):
    # the pair's bound plus the gain drop at the swing ends, with the gain that ota_ac holds at 0.4 V and 1.4 V
    netlist = ROOT / "build/cells/ota.spice"
    assert netlist.is_file(), "run aardvark-sizer netlists first"
    text = spice.run(spice.bench_deck(ROOT / "tests/cases/integrator_bend.sp", netlist), RUNS / "integrator_bend_whole", "integrator_bend")
    gm = spice.figures(text)["gm_input"]
    steps = [line.split() for line in text.splitlines() if line.startswith("step ")]
    currents = [float(step[1].replace("u", "e-6")) for step in steps]
    outputs = [-float(step[2]) for step in steps]
    simulated = budget.nonlinearity_pct(currents, outputs)
    held = spice.figures(spice.run(spice.bench_deck(ROOT / "benches/ota_ac.sp", netlist), RUNS / "integrator_bend_whole_ac", "ota_ac"))
    end_gain = 10 ** (min(held["gain_at_0v4_db"], held["gain_at_1v4_db"]) / 20)

    values = budget.design(specification)
    channel = budget.Channel()
    slope = channel.slope_factor * budget.thermal_voltage(27)
    modelled = budget.integrator_outputs(gm, slope, 5e3, 8e-12, channel, values)
    end = max(abs(output) for output in modelled)
    bound = budget.nonlinearity_pct(currents, modelled) + budget.gain_bend_pct(end_gain, end, 5e3, 8e-12, channel, values)
    print(f"sized ota: bend {simulated:.4f} % against a whole bound of {bound:.4f} %")
    assert bound / 3 < simulated <= bound
