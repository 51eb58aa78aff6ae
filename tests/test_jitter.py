import math

import numpy as np
import pytest

from kedrin import jitter

PERIOD = 4e-9
# uneven offsets over one period
OFFSETS = np.array([-1.9e-9, -1.0e-9, -0.2e-9, 0.0, 0.15e-9, 0.4e-9, 1.2e-9, 1.95e-9])


def test_periodic_integral_of_a_constant_is_its_period():
    assert jitter.periodic_integral(OFFSETS, np.full(OFFSETS.size, 2.0), PERIOD) == pytest.approx(2 * PERIOD)


def test_periodic_integral_closes_round_the_period():
    # a value only at the last offset spreads over the gaps on both sides of it, the later one wrapping round
    values = np.zeros(OFFSETS.size)
    values[-1] = 1.0
    gaps = (OFFSETS[-1] - OFFSETS[-2]) + (OFFSETS[0] + PERIOD - OFFSETS[-1])
    assert jitter.periodic_integral(OFFSETS, values, PERIOD) == pytest.approx(gaps / 2)


def test_thermal_variance_has_its_half_from_the_one_sided_density():
    gamma, density = 3e3, 1e-24   # s/C, A^2/Hz
    variance = jitter.thermal_variance(OFFSETS, np.full(OFFSETS.size, gamma), np.full(OFFSETS.size, density), PERIOD)
    assert variance == pytest.approx(gamma ** 2 * density * PERIOD / 2)


def test_flicker_adds_coherently_over_the_cycle():
    gamma = np.zeros(OFFSETS.size)
    gamma[3] = 2e3
    gamma[4] = 2e3
    density = np.full((OFFSETS.size, 2), 4e-22)
    found = jitter.flicker_density(OFFSETS, gamma, density, PERIOD)
    # a sensitivity of 2e3 s/C between offsets 0 and 0.15 ns, with its ramps either side
    area = 2e3 * ((OFFSETS[3] - OFFSETS[2]) / 2 + (OFFSETS[4] - OFFSETS[3]) + (OFFSETS[5] - OFFSETS[4]) / 2)
    assert found == pytest.approx([area ** 2 * 4e-22] * 2)
    # opposite signs cancel, as a slow current does that pushes an edge one way and then the other
    gamma[4] = -2e3
    assert np.all(jitter.flicker_density(OFFSETS, gamma, density, PERIOD) < 0.3 * found)


def test_band_power_of_flat_and_one_over_f_densities():
    frequency = np.array([1e4, 1e5, 1e6, 1e7, 1e8, 2e8])
    assert jitter.band_power(frequency, np.full(6, 2.0), 1e4, 1.25e8) == pytest.approx(2.0 * (1.25e8 - 1e4))
    assert jitter.band_power(frequency, 1e4 / frequency, 1e4, 1e8) == pytest.approx(1e4 * math.log(1e4))
    assert jitter.band_power(frequency, frequency ** -2.0, 1e5, 1e6) == pytest.approx(1e-5 - 1e-6)


def test_band_power_refuses_a_band_outside_its_points():
    frequency = np.array([1e4, 1e6, 1e8])
    with pytest.raises(ValueError):
        jitter.band_power(frequency, np.ones(3), 1e3, 1e8)
    with pytest.raises(ValueError):
        jitter.band_power(frequency, np.ones(3), 1e4, 2e8)
    with pytest.raises(ValueError):
        jitter.band_power(frequency[::-1], np.ones(3), 1e4, 1e8)


def test_white_band_takes_its_share_of_half_the_reference():
    assert jitter.white_band(1.0, 250e6, 1e4, 125e6) == pytest.approx(1 - 1e4 / 125e6)
    assert jitter.white_band(1.0, 250e6, 0, 62.5e6) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        jitter.white_band(1.0, 250e6, 1e4, 200e6)


def test_loop_gain_at_dc_and_half_the_reference():
    beta = 0.12
    assert jitter.loop_gain(beta, 250e6, [0.0])[0] == pytest.approx(1 / beta ** 2)
    assert jitter.loop_gain(beta, 250e6, [125e6])[0] == pytest.approx(1 / (2 - beta) ** 2)
    assert jitter.closed_loop(beta, 250e6, [0.0])[0] == pytest.approx(1.0)
    with pytest.raises(ValueError):
        jitter.loop_gain(2.5, 250e6, [0.0])


def test_control_density_below_the_bandwidth_is_the_standing_error_of_the_current():
    # A steady current i needs a standing detector error i T / G, G = beta C / (k T) the detector's gain, and the
    # line's output moves by that error times delay / T, so i delay / G in all.
    fref, beta, capacitance, gain, delay = 250e6, 0.12, 2e-12, 5.0, 4.5e-9
    detector_gain = beta * capacitance * fref / gain
    found = jitter.control_density([1e-24], beta, fref, capacitance, gain, delay, [1.0])[0]
    assert found == pytest.approx(1e-24 * (delay / detector_gain) ** 2, rel=1e-6)
    # far above the bandwidth the loop no longer holds it: the density falls
    assert jitter.control_density([1e-24], beta, fref, capacitance, gain, delay, [50e6])[0] < found / 10


def test_referred_current_divides_by_the_node_impedance():
    # |Z| = 1e5 ohm: a device giving 2e-7 V/rtHz at the output injects 2e-12 A/rtHz
    found = jitter.referred([2e-7], [1e-6], [1e-11])
    assert found == pytest.approx([4e-24])
    with pytest.raises(ValueError):
        jitter.referred([2e-7], [0.0], [1e-11])


def test_garbled_samples_fail():
    with pytest.raises(ValueError):
        jitter.periodic_integral(OFFSETS[::-1], np.ones(OFFSETS.size), PERIOD)
    with pytest.raises(ValueError):
        jitter.periodic_integral(OFFSETS * 3, np.ones(OFFSETS.size), PERIOD)
    with pytest.raises(ValueError):
        jitter.thermal_variance(OFFSETS, np.ones(OFFSETS.size), -np.ones(OFFSETS.size), PERIOD)
    values = np.ones(OFFSETS.size)
    values[2] = np.nan
    with pytest.raises(ValueError):
        jitter.periodic_integral(OFFSETS, values, PERIOD)
    with pytest.raises(ValueError):
        jitter.sensitivity([1e-12, np.nan], 1e-15)
    with pytest.raises(ValueError):
        jitter.sensitivity([1e-12], 0.0)


NODES = ["a", "b", "c", "d", "e", "f", "g"]


def test_members_and_their_observers():
    assert jitter.members(NODES, 1, 3) == ["b", "e"]
    assert jitter.observer(NODES, "b", 3, 2) == "d"
    # the last member of a group is read at the path's end
    assert jitter.observer(NODES, "e", 3, 2) == "g"
    with pytest.raises(ValueError):
        jitter.observer(NODES, "b", 3, 3)
    with pytest.raises(ValueError):
        jitter.members(NODES, 3, 3)


def test_sensitivities_take_each_member_less_the_one_before():
    # group 0 kicks a, d and g; shifts read at c (after a), f (after d) and g
    slots = [("reference", None, None), ("group", 0, 0), ("group", 0, 1), ("single", 0, 1),
             ("group", 1, 0), ("group", 1, 1), ("group", 2, 0), ("group", 2, 1)]
    shifts = {node: np.zeros(len(slots)) for node in NODES}
    shifts["c"][1:4] = [1e-12, 3e-12, 2e-12]
    shifts["f"][1:4] = [4e-12, 2e-12, 2e-12]
    shifts["g"][1:4] = [9e-12, 2e-12, 1.9e-12]
    charge = 0.5e-15
    gamma, ratios = jitter.sensitivities(NODES, [(slots, shifts)], 2, charge, 3, 2)
    assert gamma["a"] == pytest.approx([1e-12 / charge, 3e-12 / charge])
    assert gamma["d"] == pytest.approx([3e-12 / charge, -1e-12 / charge])
    assert gamma["g"] == pytest.approx([5e-12 / charge, 0.0])
    assert ratios["a"] == pytest.approx(0.95)
    assert gamma["b"] == pytest.approx([0.0, 0.0])


def test_sensitivities_fail_where_a_kick_index_is_missing():
    slots = [("group", 0, 0)]
    shifts = {node: np.ones(1) * 1e-12 for node in NODES}
    with pytest.raises(ValueError):
        jitter.sensitivities(NODES, [(slots, shifts)], 2, 0.5e-15, 3, 2)
    with pytest.raises(ValueError):
        jitter.sensitivities(NODES, [([("stray", 0, 0)], shifts)], 1, 0.5e-15, 3, 2)


STAGES = """xn1 x in sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xs1 sn vcnt vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3
xp1 x in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn2 y x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp2 y x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xc2 vdd y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
cw y vss 2f""".splitlines()


def test_owners_follow_channels_to_private_nets():
    found = jitter.owners(STAGES, ["x", "y"], ["vdd", "vss", "vcnt", "in"])
    assert sorted(name for name, _ in found["x"]) == ["xn1", "xp1", "xs1"]
    # the gate capacitor's channel sits on vdd alone, so its noise reaches no node
    assert sorted(name for name, _ in found["y"]) == ["xn2", "xp2"]


def test_owners_refuse_a_channel_between_two_path_nodes():
    with pytest.raises(ValueError):
        jitter.owners(STAGES + ["xt x vdd y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15"], ["x", "y"], ["vdd", "vss", "vcnt", "in"])
