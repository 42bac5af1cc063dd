"""Tests of the DAC sizing: counts, mismatch fits, the residual budget, the sizes file and the cell."""

import dataclasses
import importlib.util
import json
import math
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy
import pytest

from aardvark_sizer import cli, dac, netlists, spice

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "sizes/dac7.json"
NETLIST = ROOT / "build/cells/dac7.spice"
PATCH = ROOT / "tests/faults/mirror_unit_deleted.patch"
SATURATION_PATCH = ROOT / "tests/faults/source_cascode_halved.patch"
RUNS = ROOT / "build/tests/dac7"
CHOICES = dac.Choices()


@pytest.fixture(scope="module")
def sizes():
    return json.loads(SIZES.read_text())


def counts_of(sizes):
    return dac.Counts(**sizes["inputs"]["counts"])


# Counts


def test_counts_are_exact_and_in_range():
    options = dac.count_choices()
    assert options
    for counts in options:
        # zero cancel x iref / reference equals the standing units' current after the mirror
        assert counts.cancel * dac.RATIO * counts.unit_reference == counts.standing * counts.pull
        assert CHOICES.mean_step[0] <= counts.mean_step(CHOICES.iref_a) <= CHOICES.mean_step[1]


def test_sized_counts_by_hand(sizes):
    counts = counts_of(sizes)
    unit = 10e-6 * counts.pull / (counts.reference * counts.unit_reference)
    assert counts.unit_a(10e-6) == pytest.approx(unit)
    assert counts.mean_step(10e-6) == pytest.approx(unit / 10 / (16e-6 / 63))
    # 2 to 3 % below the nominal LSB
    assert 0.97 <= counts.mean_step(10e-6) <= 0.98


def test_no_counts_for_an_impossible_step():
    # one iref unit against one copy: a mean step of 1 / c x 0.25 uA, which is never 2 to 3 % low
    choices = dataclasses.replace(CHOICES, bias_units_max=1)
    assert dac.count_choices(choices) == []
    with pytest.raises(dac.DacError, match="no count ratios"):
        dac.run(ROOT, choices, runs=RUNS / "impossible")


# Mismatch fits


def planted_values(sets, sigmas, samples, seed=3):
    random = numpy.random.default_rng(seed)
    values = {}
    for index, (kind, geometry, series, current) in enumerate(sets):
        draws = current * (1 + sigmas[index] * random.standard_normal(samples))
        for sample, value in enumerate(draws):
            values[f"@m.xset_{index}_{sample}_{series - 1}.msky130_fd_pr__{geometry.model}[id]"] = float(value)
        values[f"@m.xdiode_{index}_{series - 1}.msky130_fd_pr__{geometry.model}[gm]"] = 5.0 * current
    return values


def test_fit_against_numpy():
    counts = dac.count_choices()[0]
    sets = dac.mismatch_sets(CHOICES, counts)
    constant = 0.04
    sigmas = [constant / math.sqrt(geometry.w * geometry.l * series) for _, geometry, series, _ in sets]
    values = planted_values(sets, sigmas, 400)
    fits = dac.fit_mismatch(sets, values, 400)

    # through the origin, against 1/sqrt(WL), by numpy
    units = [(index, geometry, series) for index, (kind, geometry, series, _) in enumerate(sets) if kind == "unit"]
    measured = []
    for index, geometry, series in units:
        draws = numpy.array([values[f"@m.xset_{index}_{sample}_{series - 1}.msky130_fd_pr__pfet_01v8[id]"] for sample in range(400)])
        measured.append(numpy.std(draws, ddof=1) / numpy.mean(draws))
    x = numpy.array([1 / math.sqrt(geometry.w * geometry.l * series) for _, geometry, series in units])
    assert fits["unit"]["current_um"] == pytest.approx(numpy.dot(x, measured) / numpy.dot(x, x), rel=1e-9)
    assert fits["unit"]["current_um"] == pytest.approx(constant, rel=0.1)

    # threshold constant from single devices only: sigma x sqrt(WL) / (gm/ID)
    assert fits["mirror"]["threshold_mv_um"] == pytest.approx(constant / 5.0 * 1e3, rel=0.1)
    assert fits["bias"]["threshold_mv_um"] is None


def test_fit_fails_on_a_missing_sample():
    counts = dac.count_choices()[0]
    sets = dac.mismatch_sets(CHOICES, counts)
    values = planted_values(sets, [0.001] * len(sets), 10)
    del values["@m.xset_0_3_0.msky130_fd_pr__pfet_01v8[id]"]
    with pytest.raises(dac.DacError, match="no value for @m.xset_0_3_0"):
        dac.fit_mismatch(sets, values, 10)


@pytest.mark.parametrize("line", ["@m.xset_0_0_0.msky130_fd_pr__pfet_01v8[id] = garbled", "@m.xset_0_0_0.msky130_fd_pr__pfet_01v8[id] = nan"])
def test_read_values_fails_on_a_garbled_line(line):
    with pytest.raises(dac.DacError, match="mismatch run"):
        dac.read_values(line, "mismatch run")


# Budget, on planted fits and flat curves


class Flat:
    def __init__(self, gm_id, cgg=1e-13):
        self.value, self.cgg = gm_id, cgg

    def gm_id_at(self, current):
        return self.value

    def cgg_at(self, current):
        return self.cgg


def planted_fits(unit=0.04, threshold=3.0, bias_sigma=0.002):
    point = {"area_um2": 400.0, "sigma": 0.001, "gm_id": 5.0}
    return {
        "unit": {"current_um": unit, "threshold_mv_um": threshold, "points": [point]},
        "mirror": {"current_um": 0.02, "threshold_mv_um": threshold, "points": [point]},
        "source": {"current_um": 0.03, "threshold_mv_um": threshold, "points": [point]},
        "bias": {"current_um": 0.03, "threshold_mv_um": None, "points": [dict(point, sigma=bias_sigma)]},
    }


def planted_candidate(series=3, mirror=14.0, source=16.0, gm_id=8.0):
    counts = dac.Counts(51, 38, 3, 38, 30)
    curves = {dac._curve_name("mirror", mirror): Flat(gm_id), dac._curve_name("source", source): Flat(gm_id)}
    candidate = dac.Candidate(counts, series, mirror, source)
    return dac.evaluate(candidate, CHOICES, planted_fits(), dac.Sweep(curves, 1e-3, 8e-15))


def test_sum_by_hand():
    candidate = planted_candidate()
    terms = candidate.terms
    mean = candidate.counts.mean_step(10e-6)
    part = dac.unit_part(CHOICES, 3)
    unit = 0.04 / math.sqrt(part.w * part.l * 3)
    assert terms["unit_sigma"] == pytest.approx(unit)

    # worst step: the carry (seven units) with both mirrors' threshold times gm/ID
    mirror = dac.mirror_geometry(CHOICES, 14.0)
    mirror_term = 3e-3 * math.sqrt(1.1) / math.sqrt(mirror.w * mirror.l) * 8.0
    source_term = 3e-3 * math.sqrt(2 / 4) / math.sqrt(CHOICES.source_ratio * 16.0 ** 2) * 8.0
    worst = math.sqrt(7 * unit ** 2 + mirror_term ** 2 + source_term ** 2)
    assert terms["worst_step_sigma"] == pytest.approx(worst)
    assert terms["worst_step_code"] % 4 == 3
    assert terms["worst_step_side"] == "source"

    # mean + gain spread + 3.5 sigma of the step error + 4 d = 1
    assert terms["step_error_lsb"] == pytest.approx(mean * 3.5 * worst)
    total = terms["mean_step_lsb"] + terms["gain_spread_lsb"] + terms["step_error_lsb"] + 4 * terms["allowance_lsb"]
    assert total == pytest.approx(1.0, abs=1e-12)


def test_source_loop_damping_by_hand():
    terms = planted_candidate().terms
    gates = 2 * 4 * 1e-13
    gm = 30 * dac.Counts(51, 38, 3, 38, 30).unit_a(10e-6) / 10 * 8.0
    assert terms["source_tau_s"] == pytest.approx(2.0 * gates / 1e-3)
    assert terms["compensation_f"] == pytest.approx(2.0 * gates * gm / 1e-3)
    assert terms["compensation_um2"] == pytest.approx(terms["compensation_f"] / 8e-15, abs=1e-3)


def test_larger_unit_gives_the_larger_allowance():
    assert planted_candidate(series=3).terms["allowance_lsb"] > planted_candidate(series=2).terms["allowance_lsb"]


def ranked_names(candidates, full_scale_min=15.52e-6):
    return [candidate.series for candidate in dac.ranked(candidates, CHOICES, full_scale_min)]


@pytest.mark.parametrize("order", [(2, 3), (3, 2)], ids=["smaller_first", "larger_first"])
def test_ranking_puts_the_larger_allowance_first_in_either_order(order):
    candidates = [planted_candidate(series=series) for series in order]
    assert ranked_names(candidates)[0] == 3


@pytest.mark.parametrize("key, past, inside", [
    ("lowest_full_scale_a", 15.5199e-6, 15.5201e-6),
    ("mirror_tau_s", 45.01e-9, 44.99e-9),
    ("source_tau_s", 45.01e-9, 44.99e-9),
    ("area_um2", 400001.0, 399999.0),
    ("allowance_lsb", 0.00049, 0.00051),
])
def test_a_limit_just_past_drops_the_candidate(key, past, inside):
    candidate = planted_candidate()
    candidate.terms.update({"lowest_full_scale_a": 15.6e-6, "mirror_tau_s": 40e-9, "source_tau_s": 40e-9, "area_um2": 3e5, "allowance_lsb": 0.002})
    candidate.terms[key] = inside
    assert dac.feasible(candidate, CHOICES, 15.52e-6)
    candidate.terms[key] = past
    assert not dac.feasible(candidate, CHOICES, 15.52e-6)
    with pytest.raises(dac.DacError, match="no sizing meets the budget"):
        dac.ranked([candidate], CHOICES, 15.52e-6)


# Saturation


def planted_cases(vds, vdsat, current=1e-6, skip=None):
    values = {"i(vout)": 1e-6, "i(vdd)": -3e-4}
    for template, _ in dac.CHECKED:
        instance = template.format(last=2, bias=2)
        if instance == skip:
            continue
        name = f"@m.xdut.{instance}.msky130_fd_pr__nfet_01v8"
        values.update({f"{name}[id]": current, f"{name}[vds]": vds, f"{name}[vdsat]": vdsat})
    return {(0.9, 0): values}


def test_saturation_margin_just_past_and_inside():
    assert dac.saturation_misses(planted_cases(0.2301, 0.2), 3, 3, 0.03, "ss-40") == []
    misses = dac.saturation_misses(planted_cases(0.2299, 0.2), 3, 3, 0.03, "ss-40")
    assert len(misses) == len(dac.CHECKED)


def test_saturation_takes_magnitudes_and_skips_devices_off():
    # a pfet prints negative vds and vdsat
    assert dac.saturation_misses(planted_cases(-0.3, -0.2), 3, 3, 0.03, "ff+85") == []
    assert dac.saturation_misses(planted_cases(0.01, 0.2, current=1e-12), 3, 3, 0.03, "ff+85") == []


def test_saturation_fails_on_a_missing_device():
    with pytest.raises(dac.DacError, match="no id, vds and vdsat of xmirror_output"):
        dac.saturation_misses(planted_cases(0.3, 0.2, skip="xmirror_output"), 3, 3, 0.03, "tt+27")


# Sizes file


def test_sizes_file_is_written_by_the_tool(sizes):
    assert sizes["written_by"].startswith("aardvark-sizer size dac7")
    chosen = sizes["inputs"]["chosen"]
    candidate = dac.Candidate(counts_of(sizes), chosen["unit_series"], chosen["mirror_length_um"], chosen["source_length_um"])
    candidate.terms["compensation_um2"] = chosen["compensation_um2"]
    groups, devices, array = dac.sizes_for(candidate, CHOICES)
    assert (sizes["groups"], sizes["devices"], sizes["array"]) == (groups, devices, array)


def test_budget_sum_of_the_sizes_file(sizes):
    budget = sizes["budget"]
    total = budget["mean_step_lsb"] + budget["gain_spread_lsb"] + budget["step_error_lsb"] + budget["four_allowances_lsb"]
    assert total == pytest.approx(1.0, abs=5e-5)
    assert budget["largest_step_bound_lsb"] == pytest.approx(1 - budget["four_allowances_lsb"], abs=5e-5)


def test_largest_step_rows_hold_the_sizings_bound(sizes):
    configuration = tomllib.loads((ROOT / "signoff/frontend.toml").read_text())
    rows = {row["name"]: row for row in configuration["spec"]}
    bound = math.floor(sizes["budget"]["largest_step_bound_lsb"] * 1000) / 1000
    for name in ("dac_largest_step", "dac_largest_step_mismatch"):
        assert rows[name]["max"] == pytest.approx(bound)
        assert rows[name]["figure"] == "dac_static.largest_step_lsb"


def test_saturation_row_holds_the_sizers_margin():
    configuration = tomllib.loads((ROOT / "signoff/frontend.toml").read_text())
    row = next(row for row in configuration["spec"] if row["name"] == "dac_saturation_margin")
    assert row["min"] == pytest.approx(CHOICES.saturation_margin_v)
    assert "max" not in row
    assert (row["figure"], row["unit"], row["cell"]) == ("dac_static.saturation_margin_v", "V", "dac7")
    # every corner, and no samples
    assert "samples" not in row and "corners" not in row


def test_full_scale_against_the_unit_current_by_hand(sizes):
    counts = counts_of(sizes)
    unit = 10e-6 * counts.pull / (counts.reference * counts.unit_reference)
    assert sizes["predictions"]["full_scale_ua"]["tt"] == pytest.approx(63 * unit / 10 * 1e6, abs=1e-4)
    # the tool's own operating points at tt, ss_cold and ff_hot, within 0.3 %
    for values in sizes["operating_points"].values():
        for side in ("full_scale_source_ua", "full_scale_sink_ua"):
            assert values[side] == pytest.approx(63 * unit / 10 * 1e6, rel=3e-3)


def test_sizing_is_the_committed_one(sizes):
    # adding the supply at every corner must leave every count, group and device as it was
    case = json.loads((ROOT / "tests/cases/dac7_sizing.json").read_text())
    for key in ("inputs", "groups", "devices", "array"):
        assert sizes[key] == case[key], key


def test_supply_at_every_corner_of_the_specification(sizes):
    configuration = tomllib.loads((ROOT / "signoff/frontend.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in configuration["corner"]}
    found = sizes["supply"]["corners"]
    assert set(found) == set(corners)
    for name, corner in corners.items():
        assert (found[name]["process"], found[name]["temp"]) == (corner["process"], corner["temp"])

    # the saturation runs draw iref from vdd, the supply runs from a source of their own
    for name, point in (("tt", "tt+27"), ("ss_cold", "ss-40"), ("ff_hot", "ff+85")):
        with_iref = sizes["operating_points"][point]["supply_ua"]
        assert found[name]["vdd_ua"] == pytest.approx(with_iref - sizes["supply"]["iref_ua"], abs=0.02)
        assert found[name]["full_scale_source_ua"] == sizes["operating_points"][point]["full_scale_source_ua"]


def test_supply_deck_sets_each_temperature_and_code():
    deck = dac.supply_deck(Path("dac7.spice"), "ss", [85.0, -40.0])
    assert deck.index("option temp=85") < deck.index("echo case 85 127") < deck.index("option temp=-40") < deck.index("echo case -40 0")
    assert "iiref iref_supply iref dc 10u" in deck and "vdd iref" not in deck


def supply_output(drop=None, garble=None, vdd=-3.8e-4):
    """ngspice's printout of a supply run at 85 and -40 C, less one case or with one value garbled."""
    lines = []
    for temperature in (85, -40):
        for code in (0, 127):
            lines.append(f"case {temperature} {code}")
            if (temperature, code) == drop:
                continue
            lines.append(f"i(vdd) = {garble if garble and (temperature, code) == (85, 0) else vdd}")
            lines.append(f"i(vout) = {15.6e-6 if code else 0.0}")
    return "\n".join(lines) + "\n"


def test_read_supply_takes_each_temperature_and_code():
    found = dac.read_supply(supply_output(), [85.0, -40.0], "supply run ss")
    assert found[(-40.0, 127)] == pytest.approx((3.8e-4, 15.6e-6))
    assert sorted(found) == [(-40.0, 0), (-40.0, 127), (85.0, 0), (85.0, 127)]


@pytest.mark.parametrize("text, message", [
    (supply_output(drop=(-40, 127)), "no vdd and output current at -40 C, code 127"),
    (supply_output(garble="garbled"), "unparsed value"),
    (supply_output(vdd=1e-9), "not a current drawn from vdd"),
    (supply_output().replace("case -40 127", "case cold 127"), "unparsed case line"),
], ids=["missing", "garbled", "wrong_sign", "garbled_case"])
def test_read_supply_fails_on_bad_output(text, message):
    with pytest.raises(dac.DacError, match=message):
        dac.read_supply(text, [85.0, -40.0], "supply run ss")


def test_bad_spec_stops_the_sizer(tmp_path, capsys):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/frontend.toml").write_text("not = [toml")
    assert cli.main(["--root", str(tmp_path), "size", "dac7"]) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "not TOML" in error[0]
    assert not (tmp_path / "sizes/dac7.json").exists()


# The cell


def op_deck(netlist, codes, prints, process="tt", temperature=27):
    lines = ["* dac7 operating points", f".lib {spice.models()} {process}", f".temp {temperature}", f".include {netlist}",
             "vdd vdd 0 1.8", "vss vss 0 0", "iiref vdd iref dc 10u", "vout out 0 dc 0.9"]
    lines += [f"vcode{bit} code{bit} 0 dc 0" for bit in range(7)]
    lines += ["xdut code6 code5 code4 code3 code2 code1 code0 out iref vdd vss dac7", ".control"]
    for code in codes:
        lines += [f"alter vcode{bit} dc = {1.8 if code >> bit & 1 else 0}" for bit in range(7)]
        lines += ["op", f"echo case {code}", "print " + " ".join(prints)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def cases_of(text):
    found, case = {}, None
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 2 and parts[0] == "case":
            case = int(parts[1])
            found[case] = {}
        elif case is not None and line.startswith("v(") and " = " in line:
            name, value = line.split(" = ")
            found[case][name.strip()] = float(value)
    return found


def test_decoder_truth_table_over_the_upper_codes():
    assert NETLIST.is_file(), "run aardvark-sizer netlists first"
    prints = [f"v(xdut.matrix_{index}_sum_gate)" for index in range(15)]
    print("operating points of all 16 upper codes")
    cases = cases_of(spice.run(op_deck(NETLIST, [upper * 4 for upper in range(16)], prints), RUNS / "decoder", "decoder"))
    assert sorted(cases) == [upper * 4 for upper in range(16)]
    for code, values in cases.items():
        # a cell steers to the sum node while its switch gate sits low
        on = [values[f"v(xdut.matrix_{index}_sum_gate)"] < 0.9 for index in range(15)]
        assert on == [index < code // 4 for index in range(15)], f"upper code {code // 4}"


def test_fault_patch_moves_the_sink_full_scale_out_of_its_row(tmp_path):
    text = PATCH.read_text()
    assert text.lower().startswith("deliberate test bug")
    copy = tmp_path / "copy"
    (copy / "sizes").mkdir(parents=True)
    shutil.copy(SIZES, copy / "sizes/dac7.json")
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(PATCH)], cwd=copy, check=True)
    patched = json.loads((copy / "sizes/dac7.json").read_text())
    assert patched["devices"]["mirror_input"]["count"] == 9
    netlist = copy / "dac7.spice"
    netlist.write_text(netlists.render("dac7", copy / "sizes/dac7.json", copy))
    assert "m=9 mult=9" in netlist.read_text()

    # dac_static on the patched schematic at tt
    print("dac_static on the patched copy at tt")
    folder = RUNS / "mirror_unit_deleted"
    spice.run(spice.bench_deck(ROOT / "benches/dac_static.sp", netlist), folder, "dac_static")
    result = subprocess.run([sys.executable, str(ROOT / "benches/dac_levels.py"), str(folder / "dac_levels.txt")],
                            capture_output=True, text=True, check=True)
    found = spice.figures(result.stdout)
    limits = tomllib.loads((ROOT / "signoff/frontend.limits.toml").read_text())
    row = next(row for row in limits["spec"] if row["name"] == "dac_full_scale_sink")
    assert not row["min"] <= found["full_scale_sink_ua"] <= row["max"]
    # nine inputs: the output unit carries code and standing units over 9, the zero cancel still gives back a tenth
    counts = counts_of(patched)
    expected = counts.unit_a(10e-6) * ((63 + counts.standing) / 9 - counts.standing / 10)
    assert found["full_scale_sink_ua"] == pytest.approx(expected * 1e6, rel=0.01)


# Saturation margin at ss_cold, with the source cascodes halved and as sized


def load_levels():
    specification = importlib.util.spec_from_file_location("dac_levels", ROOT / "benches/dac_levels.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def patched_netlist(folder, patch):
    """The cell rendered from a copy of the sizes file with a planted fault applied."""
    (folder / "sizes").mkdir(parents=True)
    shutil.copy(SIZES, folder / "sizes/dac7.json")
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=folder, check=True)
    netlist = folder / "dac7.spice"
    netlist.write_text(netlists.render("dac7", folder / "sizes/dac7.json", folder))
    return netlist


def static_at_ss_cold(netlist, folder):
    """dac_static and its post script at ss, -40 C and 1.8 V; the cell has no resistor or capacitor to cross."""
    spice.run(spice.bench_deck(ROOT / "benches/dac_static.sp", netlist, "ss", -40, 1.8), folder, "dac_static")
    result = subprocess.run([sys.executable, str(ROOT / "benches/dac_levels.py"), str(folder / "dac_levels.txt")],
                            capture_output=True, text=True, check=True)
    return result.stdout


def sizers_run_at_ss_cold(netlist, folder):
    text = netlist.read_text()
    deck = dac.saturation_deck(netlist, text, "ss", -40, 3, 3, (0.85, 0.9, 0.95))
    return dac.read_cases(spice.run(deck, folder, "saturation"), "saturation run ss-40")


@pytest.fixture(scope="module")
def ss_cold_runs(tmp_path_factory):
    assert NETLIST.is_file(), "run aardvark-sizer netlists first"
    folder = tmp_path_factory.mktemp("source_cascode_halved")
    patched = patched_netlist(folder, SATURATION_PATCH)
    print("dac_static at ss_cold on the patched copy and on the cell, two at a time, then the sizer's saturation deck")

    def cell():
        stdout = static_at_ss_cold(NETLIST, RUNS / "saturation_cell")
        return stdout, sizers_run_at_ss_cold(NETLIST, RUNS / "saturation_sizer")

    with ThreadPoolExecutor(2) as pool:
        patched_job = pool.submit(static_at_ss_cold, patched, RUNS / "source_cascode_halved")
        cell_job = pool.submit(cell)
        cell_stdout, sizer_cases = cell_job.result()
        return {"patched": patched_job.result(), "cell": cell_stdout, "sizer": sizer_cases}


def test_fault_patch_halves_the_source_cascodes(tmp_path):
    assert SATURATION_PATCH.read_text().lower().startswith("deliberate test bug")
    text = patched_netlist(tmp_path, SATURATION_PATCH).read_text()
    for name in ("xsource_input_cascode", "xsource_output_cascode"):
        assert re.search(rf"^{name} .* w=24 l=1 m=2 mult=2$", text, re.M), name
    # the sizer's deck below renders its devices at these series
    assert json.loads(SIZES.read_text())["array"] == {"unit_series": 3, "bias_series": 3}


def test_source_cascodes_halved_fail_the_saturation_row(ss_cold_runs):
    configuration = tomllib.loads((ROOT / "signoff/frontend.toml").read_text())
    row = next(row for row in configuration["spec"] if row["name"] == "dac_saturation_margin")
    patched = spice.figures(ss_cold_runs["patched"])["saturation_margin_v"]
    cell = spice.figures(ss_cold_runs["cell"])["saturation_margin_v"]
    print(f"saturation_margin_v at ss_cold: {cell:.4f} V as sized, {patched:.4f} V with the source cascodes halved")
    assert patched < row["min"] <= cell


def test_margin_agrees_with_the_sizers_saturation_run(ss_cold_runs):
    # the same devices at the same corner, so each margin agrees to well within a millivolt
    levels = load_levels()
    points = levels.read_saturation(RUNS / "saturation_cell/dac_saturation.txt")
    sizer = ss_cold_runs["sizer"]
    least = levels.least_margin(points)
    for (voltage, code), devices in points.items():
        values = sizer[(voltage, code)]
        for device, (current, vds, vdsat) in devices.items():
            name = next(key.rsplit("[", 1)[0] for key in values if key.startswith(f"@m.xdut.{device}."))
            assert (abs(values[f"{name}[id]"]) >= 1e-9) == (abs(current) >= levels.CONDUCTING_A), (voltage, code, device)
            found = abs(values[f"{name}[vds]"]) - abs(values[f"{name}[vdsat]"])
            assert found == pytest.approx(abs(vds) - abs(vdsat), abs=1e-3), (voltage, code, device)
    assert spice.figures(ss_cold_runs["cell"])["saturation_margin_v"] == pytest.approx(least[0], abs=1e-6)
    misses = dac.saturation_misses({key: sizer[key] for key in points}, 3, 3, CHOICES.saturation_margin_v, "ss-40")
    assert (misses == []) == (least[0] >= CHOICES.saturation_margin_v)
