"""Tests of the hand-written netlists."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from netlist import PARAMETERS, long_instances, parameter_nodes  # noqa: E402


def test_no_supply_named_like_a_parameter_in_second_place():
    for path in [*ROOT.glob("spice/*.sp"), *ROOT.glob("offchip/*.sp")]:
        lines = path.read_text().replace("\n+", " ").split("\n")
        assert parameter_nodes(lines, PARAMETERS) == [], path.name


def test_no_long_call_names_a_parameter():
    for path in [*ROOT.glob("spice/*.sp"), *ROOT.glob("offchip/*.sp")]:
        lines = path.read_text().replace("\n+", " ").split("\n")
        assert long_instances(lines, PARAMETERS) == [], path.name


def test_the_long_call_check_sees_a_clash():
    call = "xdq " + " ".join(f"n{index}" for index in range(80)) + " vddq 0 dq_slice"
    assert long_instances([call], PARAMETERS) == ["xdq"]
    assert long_instances([call.replace(" vddq ", " vddq_io ")], PARAMETERS) == []


def test_the_check_sees_a_clash():
    assert parameter_nodes(["cesd dq vddq {cap_scale * 100f}", "r1 vddq pad 40"], PARAMETERS) == ["cesd"]
    assert parameter_nodes(["c1 a b 1f", "* c2 a vdd 1f"], PARAMETERS) == []
