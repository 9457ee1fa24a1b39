"""Tests of the hand-written netlists."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from netlist import PARAMETERS, long_instances, parameter_nodes, with_wire_loads  # noqa: E402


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


def leaf_text(cell, ports, devices):
    return "\n".join([f"** {cell}", f".subckt {cell} {' '.join(ports)}",
                      "*.PININFO " + " ".join(f"{port}:{'I' if port == 'd' else 'B'}" for port in ports),
                      *devices, ".ends", ""])


def test_wire_loads_count_each_leg_a_gate_net_passes():
    print("wire loads of a pre-driver with one group of eight legs")
    text = leaf_text("pod_predriver", ["d", "pu_b[3]", "vdd", "vss"],
                     ["N1 dleg d vdd vdd pmos_lvt l=20n nfin=2", "N2 pu_b[3] dleg vss vss nmos_lvt l=20n nfin=2",
                      "N3 inner dleg vss vss nmos_lvt l=20n nfin=2"])
    cards = {line.split()[1]: line.split()[-2] for line in with_wire_loads("pod_predriver", text).splitlines()
             if line.startswith("Cw")}
    assert cards == {"dleg": "2.25f", "pu_b[3]": "1.2f", "inner": "0.15f"}


def test_wire_loads_of_another_cell_stay_local():
    text = leaf_text("tx_mux4", ["d", "dleg", "vdd", "vss"],
                     ["N1 dleg d vdd vdd pmos_lvt l=20n nfin=2", "N2 clk_local dleg vss vss nmos_lvt l=20n nfin=2"])
    cards = {line.split()[1]: line.split()[-2] for line in with_wire_loads("tx_mux4", text).splitlines()
             if line.startswith("Cw")}
    assert cards == {"dleg": "0.15f", "clk_local": "1f"}
