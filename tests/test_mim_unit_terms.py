"""Tests of the MIM unit's extraction terms."""

import importlib.util
import json
import shutil
from pathlib import Path

import pytest

from aardvark_sizer import kit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/mim_unit"

spec = importlib.util.spec_from_file_location("mim_unit_terms", ROOT / "doc/review/mim_unit_terms.py")
terms = importlib.util.module_from_spec(spec)
spec.loader.exec_module(terms)


@pytest.fixture
def planted(tmp_path):
    folder = tmp_path / "mim_unit"
    shutil.copytree(CASES, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_planted_terms_match_the_tech_file():
    tech = terms.technology(kit.pdk_root() / terms.TECH)
    cases = {name: terms.case(CASES, name) for name in terms.CASES}
    hand = terms.hand_terms(terms.shapes(CASES / "shapes.txt"), tech)
    measured = terms.measured_terms(cases)
    for key in ("area", "fringe", "sidewall"):
        assert measured[key] == pytest.approx(hand[key], rel=1e-3)
    assert sum(measured.values()) == pytest.approx(cases["as_drawn"]["plates"], rel=1e-9)
    assert cases["as_drawn"]["plates"] == pytest.approx(9.48727e-15, rel=1e-9)
    assert tech["overlap"][1] == [84.03] and tech["fringe"][1] == [70.52] and tech["sidewall"][1] == [94.0, 0.57]
    assert tech["capm_rules"] == []


def test_report_prints_every_case():
    lines = terms.report(CASES, kit.pdk_root())
    for name in terms.CASES:
        assert any(line.startswith(name + " ") for line in lines)
    units = json.loads((ROOT / "sizes/ctia.json").read_text())["devices"]["capacitor"]["count"]
    assert any(line.startswith(f"schematic Ci {units} x 206.045 fF") for line in lines)


def test_pair_reads_in_either_order(planted):
    # bars.spice gives the pair as bottom top, the others as top bottom
    forward = terms.case(planted, "bars")["plates"]
    edit(planted / "bars.spice", "C0 bottom top", "C0 top bottom")
    assert terms.case(planted, "bars")["plates"] == forward == pytest.approx(0.46927e-15)


def test_missing_case_fails(planted):
    (planted / "bars.spice").unlink()
    with pytest.raises(terms.TermError, match="bars.spice: missing"):
        terms.report(planted, kit.pdk_root())


def test_garbled_value_fails(planted):
    edit(planted / "as_drawn.spice", "9.48727f", "9.48x27f")
    with pytest.raises(terms.TermError, match="as_drawn.spice:5: '9.48x27' is not a number"):
        terms.report(planted, kit.pdk_root())


def test_garbled_line_fails(planted):
    edit(planted / "footprint.spice", "C0 top bottom 7.76035f", "C0 top bottom")
    with pytest.raises(terms.TermError, match="footprint.spice:4: not a capacitor line"):
        terms.report(planted, kit.pdk_root())


def test_missing_pair_fails(planted):
    edit(planted / "no_capm.spice", "C0 top bottom 9.48727f\n", "")
    with pytest.raises(terms.TermError, match="no_capm.spice: no capacitance between top and bottom"):
        terms.report(planted, kit.pdk_root())


def test_garbled_shapes_fail(planted):
    edit(planted / "shapes.txt", "pad 0.395 0.395 10.005 10.005", "pad 0.395 0.395 10.005")
    with pytest.raises(terms.TermError, match="shapes.txt:4: not a box"):
        terms.report(planted, kit.pdk_root())
    edit(planted / "shapes.txt", "pad 0.395 0.395 10.005\n", "")
    with pytest.raises(terms.TermError, match="shapes.txt: no pad box"):
        terms.report(planted, kit.pdk_root())


def test_missing_rule_fails(tmp_path):
    tech = tmp_path / "sky130A.tech"
    tech.write_text((kit.pdk_root() / terms.TECH).read_text().replace(" defaultoverlap     allm4 metal4 allm3 metal3 84.03", ""))
    with pytest.raises(terms.TermError, match="0 lines of defaultoverlap allm4 metal4 allm3 metal3 in the nominal extraction"):
        terms.technology(tech)


def test_netlist_must_hold_every_unit(tmp_path):
    netlist = tmp_path / "ctia.spice"
    netlist.write_text("* ctia\n.subckt ctia in out\nX0 in out sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n"
                       "X1 in out sky130_fd_pr__cap_mim_m3_1 l=10 w=10\nCw0 in out 3.0e-13\nCw1 out in 2f\n.ends ctia\n")
    assert terms.wiring(netlist, 2) == pytest.approx(302e-15)
    with pytest.raises(terms.TermError, match="2 MIM units between in and out, sizes/ctia.json has 3"):
        terms.wiring(netlist, 3)


def test_magic_counts_capm_as_no_shield(tmp_path):
    terms.extract(tmp_path, kit.pdk_root())
    tech = terms.technology(kit.pdk_root() / terms.TECH)
    cases = {name: terms.case(tmp_path, name) for name in terms.CASES}
    hand = terms.hand_terms(terms.shapes(tmp_path / "shapes.txt"), tech)
    measured = terms.measured_terms(cases)
    for key in ("area", "fringe", "sidewall"):
        assert measured[key] == pytest.approx(hand[key], rel=1e-3)
    assert cases["as_drawn"]["plates"] == pytest.approx(cases["no_capm"]["plates"], rel=1e-6)


def test_garbled_rule_fails(tmp_path):
    tech = tmp_path / "sky130A.tech"
    tech.write_text((kit.pdk_root() / terms.TECH).read_text().replace("allm4 metal4 allm3 metal3 84.03", "allm4 metal4 allm3 metal3 84.o3"))
    with pytest.raises(terms.TermError, match=r"sky130A.tech:\d+: cannot read .*84.o3"):
        terms.technology(tech)
