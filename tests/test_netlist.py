import pytest

from kedrin import netlist

TEXT = """
.subckt inv a y vdd vss
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xn y a vss vss sky130_fd_pr__special_nfet_01v8 w=0.5 l=0.15
Cw y vss 1f
.ends inv
.subckt pair a y vdd vss
X1 a m vdd vss inv
X2 m y vdd vss inv
Xr m vss sky130_fd_pr__res_high_po_0p35 l=2 $ bias resistor, two squares
.ends pair
"""


def test_counts_expand_hierarchy():
    counts = netlist.count(TEXT, ["x1 a y vdd 0 pair", "x2 a z vdd 0 inv"])
    assert counts == {"mos": 6, "passive": 1, "wire": 3}


def test_repeated_instances_add():
    assert netlist.count(TEXT, ["x1 a y vdd 0 pair"] * 3)["mos"] == 12


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        netlist.count(TEXT, ["x1 a y vdd 0 nothing"])


def test_nested_subcircuit_is_found():
    nested = ".subckt outer a vss\n.subckt inner a vss\nXn a a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends inner\nX1 a vss inner\nX2 a vss inner\n.ends outer\n"
    assert netlist.count(nested, ["x1 a 0 outer"])["mos"] == 2


def test_garbled_netlist_fails():
    with pytest.raises(ValueError):
        netlist.subcircuits(".subckt a x\nR1 x 0 1k\n")
    with pytest.raises(ValueError):
        netlist.count(".subckt loop a\nX1 a loop\n.ends\n", ["x1 a loop"])
