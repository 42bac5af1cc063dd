"""Comparator rows against the DAC's decision allowance."""

import json
import math
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def edge_bound(sizes):
    return math.floor(sizes["budget"]["allowance_na"] / 2 * 100) / 100


def test_edge_error_rows_hold_half_the_allowance():
    sizes = json.loads((ROOT / "sizes/dac7.json").read_text())
    configuration = tomllib.loads((ROOT / "signoff/frontend.toml").read_text())
    rows = {row["name"]: row for row in configuration["spec"]}
    for name in ("comparator_edge_error", "comparator_edge_error_mismatch"):
        assert rows[name]["max"] == pytest.approx(edge_bound(sizes))
        assert rows[name]["figure"] == "comparator_decision.edge_error_na"
        assert rows[name]["cell"] == "comparator"
    assert rows["comparator_edge_error_mismatch"]["samples"] == 40


def test_edge_bound_rounds_down():
    # just under and just past a hundredth of a nA
    assert edge_bound({"budget": {"allowance_na": 0.4614}}) == pytest.approx(0.23)
    assert edge_bound({"budget": {"allowance_na": 0.4598}}) == pytest.approx(0.22)
    assert edge_bound({"budget": {"allowance_na": 0.4600}}) == pytest.approx(0.23)
