import numpy as np
import pytest

from kedrin import capacitance


def test_current_of_known_capacitor():
    current = 2 * np.pi * 1e6 * 1e-12
    assert capacitance.from_current(current, 1e6) == pytest.approx(1e-12, rel=1e-9)
    assert capacitance.from_current(current, 1e6, drive=0.5) == pytest.approx(2e-12, rel=1e-9)
    assert capacitance.from_current(-current, 1e6) == pytest.approx(-1e-12, rel=1e-9)


def test_bad_current_or_frequency_fails():
    with pytest.raises(ValueError):
        capacitance.from_current([1e-6, np.nan], 1e6)
    with pytest.raises(ValueError):
        capacitance.from_current(1e-6, 0)


def test_linearity_of_known_curve_in_both_orders():
    rising = [1.0, 1.05, 1.1]
    assert capacitance.linearity(rising) == pytest.approx(100 * 0.1 / (2 * 1.05))
    assert capacitance.linearity(rising[::-1]) == pytest.approx(capacitance.linearity(rising))
    assert capacitance.linearity([1.2, 1.0, 1.1]) == pytest.approx(100 * 0.2 / (2 * 1.1))


def test_linearity_rejects_garbled_curve():
    for bad in ([1.0], [1.0, np.nan], [1.0, -1.0], []):
        with pytest.raises(ValueError):
            capacitance.linearity(bad)


def test_window_needs_both_edges():
    vd = np.linspace(-0.5, 0.5, 41)
    values = np.arange(vd.size, dtype=float)
    kept = capacitance.inside(vd, values, -0.25, 0.25)
    assert kept.size == 21 and kept[0] == 10 and kept[-1] == 30
    with pytest.raises(ValueError):
        capacitance.inside(vd, values, -0.25, 0.6)


def test_pair_cancels_a_slope_but_not_a_bend():
    vd = np.linspace(-0.25, 0.25, 11)
    assert capacitance.linearity(capacitance.pair(vd, 1 + 0.4 * vd)) == pytest.approx(0, abs=1e-9)
    bent = capacitance.pair(vd, 1 + vd ** 2)
    assert bent[5] == pytest.approx(2) and bent[0] == pytest.approx(2 + 2 * 0.0625)
    with pytest.raises(ValueError):
        capacitance.pair(np.linspace(-0.2, 0.3, 11), vd)


def test_flank_found_on_its_own_side():
    vd = np.linspace(-1.2, 1.2, 97)
    inversion = 1 + 4 / (1 + np.exp(-(vd - 0.3) / 0.05))
    assert capacitance.transitions(vd, inversion) == pytest.approx([0.3], abs=0.013)
    accumulation = 1 + 4 / (1 + np.exp((vd + 0.4) / 0.05))
    assert capacitance.transitions(vd, accumulation) == pytest.approx([-0.4], abs=0.013)
    both = capacitance.transitions(vd, inversion + accumulation)
    assert both == pytest.approx([-0.4, 0.3], abs=0.013)


def test_flat_or_broken_curve_has_no_flank():
    vd = np.linspace(-1, 1, 41)
    assert capacitance.transitions(vd, np.full(vd.size, 2.0)).size == 0
    assert capacitance.transitions(vd, 2 + 0.1 * vd).size == 0
    with pytest.raises(ValueError):
        capacitance.transitions(vd, np.where(vd > 0, np.nan, 1.0))
    with pytest.raises(ValueError):
        capacitance.transitions(vd[::-1], np.ones(vd.size))


def test_listing_is_read(tmp_path):
    listing = tmp_path / "cv.txt"
    listing.write_text("                constants\n"
                       "Index   vd              gg0             \n"
                       "--------------------------------------\n"
                       "0\t-2.50000e-01\t-6.28319e-06\t\n"
                       "1\t0.00000e+00\t-6.50000e-06\t\n")
    found = capacitance.read_print(listing)
    assert found["vd"] == pytest.approx([-0.25, 0])
    assert found["gg0"] == pytest.approx([-6.28319e-06, -6.5e-06])


def test_missing_or_garbled_listing_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        capacitance.read_print(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("Index   vd   gg0\n0\t-2.5e-01\tnan?\n")
    with pytest.raises(ValueError):
        capacitance.read_print(garbled)
    empty = tmp_path / "empty.txt"
    empty.write_text("no simulation ran\n")
    with pytest.raises(ValueError):
        capacitance.read_print(empty)


def test_gate_area_counts_multipliers(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\nX1 a a a a sky130_fd_pr__nfet_01v8 w=100 l=100\n.ends other\n"
                       ".subckt bigcap vcnt vcntb vdd vss\n"
                       "XnA vcntb vcnt vcntb vcntb sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 m=130\n"
                       "Xp vcnt vcntb vcnt vcnt sky130_fd_pr__pfet_01v8 w=2 l=0.5\n"
                       "Xc vss vcnt sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n.ends bigcap\n")
    assert capacitance.gate_area(netlist, "bigcap") == pytest.approx(5 * 0.15 * 130 + 2 * 0.5)


def test_gate_area_without_gates_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bigcap vcnt vcntb vdd vss\nC1 vcnt vcntb 1p\n.ends bigcap\n")
    with pytest.raises(ValueError):
        capacitance.gate_area(netlist, "bigcap")
    with pytest.raises(ValueError):
        capacitance.gate_area(netlist, "missing")
