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


CELL = """
.subckt buf A VGND VPWR X
X0 VGND a_27_47# X VGND sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
X1 a_27_47# A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
.ends
.subckt block in out vdd vss
Xb in vss vdd mid buf
C1 mid vss 2f $ wire
Xn out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends block
"""


def test_flatten_maps_ports_and_prefixes_the_rest():
    lines = netlist.flatten(CELL, "xu a y vdd 0 block", "u")
    assert lines == ["xu_b a 0 vdd u_mid buf", "cu_1 u_mid 0 2f", "xu_n y u_mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15"]


def test_flatten_goes_deeper_into_inlined_cells():
    lines = netlist.flatten(CELL, "xu a y vdd vss block", "u", inline=["buf"])
    assert lines[0] == "xu_b_0 vss u_b_a_27_47h u_mid vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15"
    assert lines[1].split()[:5] == ["xu_b_1", "u_b_a_27_47h", "a", "vdd", "vdd"]
    assert len(lines) == 4


def test_flatten_refuses_a_wrong_port_count_or_an_unknown_cell():
    with pytest.raises(ValueError):
        netlist.flatten(CELL, "xu a y vdd block", "u")
    with pytest.raises(ValueError):
        netlist.flatten(CELL, "xu a y vdd vss nothing", "u")
