import itertools
import re
from pathlib import Path

import numpy as np
import pytest

from kedrin import trim

PERIOD = 4e-9
EIGHTH = PERIOD / 8


def square(rises, stop, points=40000, level=1.8, edge=40e-12):
    """A waveform that rises at each time in rises and falls a quarter period later, with straight edges."""
    time = np.linspace(0, stop, points)
    value = np.zeros_like(time)
    for rise in rises:
        value += level * (np.clip((time - rise) / edge, 0, 1) - np.clip((time - rise - PERIOD / 4) / edge, 0, 1))
    return time, value


def outputs(delays, cycles=3):
    """Eight outputs, output k rising at (k - 1) T/8 + delays[k - 1] in every cycle, on one time base."""
    stop = (cycles + 1) * PERIOD
    waves = {}
    for k, delay in enumerate(delays):
        time, waves[f"v(out{k + 1})"] = square([c * PERIOD + k * EIGHTH + delay for c in range(cycles)], stop)
    return time, waves


def test_offset_known_and_signed():
    time, early = square([1e-9, 5e-9], 10e-9)
    _, late = square([1.03e-9, 5.03e-9], 10e-9)
    mean, each = trim.nearest_offset(time, early, late, 0.9, 0)
    assert mean == pytest.approx(30e-12, abs=0.2e-12)
    assert each.size == 2
    mean, _ = trim.nearest_offset(time, late, early, 0.9, 0)
    assert mean == pytest.approx(-30e-12, abs=0.2e-12)
    mean, each = trim.nearest_offset(time, early, late, 0.9, 3e-9, 7e-9)
    assert each.size == 1


def test_offset_without_edges_fails():
    time, early = square([1e-9], 4e-9)
    with pytest.raises(ValueError):
        trim.nearest_offset(time, early, np.zeros_like(time), 0.9, 0)
    with pytest.raises(ValueError):
        trim.nearest_offset(time, early, early, 0.9, 2e-9)


def test_spacing_of_a_known_ring():
    # output 3 late by 10 ps, and output 8 past the next cycle's start (an 0.8 ns delay lands after ph1)
    delays = [800e-12] * 8
    delays[2] += 10e-12
    time, waves = outputs(delays)
    names = [f"v(out{k})" for k in range(1, 9)]
    edges = trim.cycle_edges(time, waves, names, 0.9, PERIOD)
    assert edges.size == 9
    assert edges[0] == pytest.approx(PERIOD + 820e-12, abs=0.2e-12)  # half way up a 40 ps edge
    assert edges[-1] - edges[0] == pytest.approx(PERIOD, abs=0.2e-12)
    errors = trim.spacing_errors(edges, PERIOD)
    assert errors[1] == pytest.approx(10e-12, abs=0.2e-12)
    assert errors[2] == pytest.approx(-10e-12, abs=0.2e-12)
    assert np.abs(np.delete(errors, [1, 2])).max() < 0.2e-12
    worst, index = trim.worst(errors)
    assert worst == pytest.approx(10e-12, abs=0.2e-12) and index in (1, 2)


def test_edges_missing_or_garbled_fail():
    time, waves = outputs([800e-12] * 8, cycles=1)
    names = [f"v(out{k})" for k in range(1, 9)]
    with pytest.raises(ValueError):
        trim.cycle_edges(time, waves, names[:-1] + ["v(none)"], 0.9, 0)
    with pytest.raises(ValueError):
        trim.cycle_edges(time, waves, names, 0.9, 0)  # no second edge of output 1 to close the ring
    with pytest.raises(ValueError):
        trim.spacing_errors(np.arange(8) * EIGHTH, PERIOD)
    with pytest.raises(ValueError):
        trim.spacing_errors(np.arange(9)[::-1] * EIGHTH, PERIOD)
    with pytest.raises(ValueError):
        trim.spacing_errors(np.arange(9) * EIGHTH, 0)


def test_worst_either_order():
    assert trim.worst([3e-12, -5e-12]) == (pytest.approx(5e-12), 1)
    assert trim.worst([-5e-12, 3e-12]) == (pytest.approx(5e-12), 0)
    with pytest.raises(ValueError):
        trim.worst([])
    with pytest.raises(ValueError):
        trim.worst([1e-12, np.nan])


def test_dnl_known():
    lsb = PERIOD / 256
    delays = np.cumsum([0, lsb, 2 * lsb, 0.5 * lsb])
    assert trim.dnl(delays, lsb) == pytest.approx([0.0, 1.0, -0.5])
    assert trim.dnl(delays[::-1], lsb) == pytest.approx([-1.5, -3.0, -2.0])
    with pytest.raises(ValueError):
        trim.dnl([1e-9], lsb)
    with pytest.raises(ValueError):
        trim.dnl([1e-9, np.nan], lsb)
    with pytest.raises(ValueError):
        trim.dnl([1e-9, 2e-9], 0)


def ring(offsets, step=15e-12, columns=9):
    """times[k, j]: output k at column j, with output k off its place by offsets[k] at the middle column."""
    middle = columns // 2
    return np.array([[k * EIGHTH + offsets[k] + (j - middle) * step for j in range(columns)] for k in range(8)])


def test_pair_errors_wrap():
    errors = trim.pair_errors(ring([0.0] * 8), PERIOD)
    assert errors.shape == (8, 9, 9)
    assert errors[:, 4, 4] == pytest.approx(np.zeros(8), abs=1e-18)
    assert errors[7, 4, 5] == pytest.approx(15e-12)
    assert errors[0, 5, 4] == pytest.approx(-15e-12)


def test_choice_cancels_known_offsets():
    step = 15e-12
    shifts = [2, -3, 0, 1, -4, 3, -1, 2]
    times = ring([-shift * step for shift in shifts], step)
    codes = np.tile(np.arange(12, 21), (8, 1))
    chosen, picks, worst = trim.choose(times, codes, PERIOD)
    assert list(picks) == [4 + shift for shift in shifts]
    assert list(chosen) == [16 + shift for shift in shifts]
    assert worst == pytest.approx(0, abs=1e-15)


def brute(times, codes, clamp):
    errors = np.abs(trim.pair_errors(times, PERIOD))
    best = np.inf
    for picks in itertools.product(range(times.shape[1]), repeat=8):
        chosen = codes[np.arange(8), picks]
        if any(abs(chosen[k] - chosen[k + 4]) > clamp for k in range(4)):
            continue
        best = min(best, max(errors[k, picks[k], picks[(k + 1) % 8]] for k in range(8)))
    return best


def test_choice_is_exact_under_the_clamp():
    rng = np.random.default_rng(7)
    for _ in range(3):
        times = ring(rng.normal(0, 12e-12, 8), columns=3) + rng.normal(0, 2e-12, (8, 3))
        codes = np.tile(np.arange(15, 18), (8, 1))
        codes[2] += 3
        chosen, _, worst = trim.choose(times, codes, PERIOD, clamp=2)
        assert worst == pytest.approx(brute(times, codes, 2), abs=1e-16)
        assert all(abs(chosen[k] - chosen[k + 4]) <= 2 for k in range(4))


def test_clamp_binds_in_either_direction():
    # output 1 wants CLAMP / 2 + 1 codes up and output 5 as many down: two codes past the clamp, so the clamp must
    # cost one step, and a clamp two codes wider costs nothing
    step, want = 15e-12, trim.CLAMP // 2 + 1
    for sign in (1, -1):
        offsets = [0.0] * 8
        offsets[0], offsets[4] = -want * sign * step, want * sign * step
        codes = np.tile(np.arange(16 - 6, 16 + 7), (8, 1))
        times = ring(offsets, step, columns=13)
        chosen, _, worst = trim.choose(times, codes, PERIOD)
        assert abs(chosen[0] - chosen[4]) <= trim.CLAMP
        assert worst == pytest.approx(step, rel=1e-6)
        free, _, unclamped = trim.choose(times, codes, PERIOD, clamp=trim.CLAMP + 2)
        assert unclamped == pytest.approx(0, abs=1e-15) and free[0] - free[4] == 2 * want * sign


def test_choice_garbled_fails():
    times = ring([0.0] * 8)
    codes = np.tile(np.arange(12, 21), (8, 1))
    with pytest.raises(ValueError):
        trim.choose(times[:, :5], codes, PERIOD)
    with pytest.raises(ValueError):
        trim.choose(times, codes.astype(float), PERIOD)
    bad = times.copy()
    bad[3, 2] = np.nan
    with pytest.raises(ValueError):
        trim.choose(bad, codes, PERIOD)
    far = codes.copy()
    far[4] += 20
    with pytest.raises(ValueError):
        trim.choose(times, far, PERIOD)


def test_targets_move_outputs_onto_the_ring():
    step = 14e-12
    late = np.array([2, 0, -1, 0, 3, 0, 0, -4]) * step
    edges = np.append(np.arange(8) * EIGHTH, PERIOD) + 1e-9
    edges[:8] += late
    edges[8] += late[0]
    assert list(trim.targets(edges, PERIOD, step, 16, 4)) == [14, 16, 17, 16, 13, 16, 16, 20]
    assert list(trim.targets(edges, PERIOD, 2 * step, 16, 4)) == [15, 16, 16, 16, 14, 16, 16, 18]


def test_targets_keep_the_clamp_and_the_range_in_either_order():
    step = 14e-12
    for sign in (1, -1):
        late = np.zeros(8)
        late[1], late[5] = (trim.CLAMP + 2) * sign * step, -(trim.CLAMP + 2) * sign * step
        edges = np.append(np.arange(8) * EIGHTH, PERIOD) + 1e-9
        edges[:8] += late
        aims = trim.targets(edges, PERIOD, step, 16, 4)
        assert abs(aims[1] - aims[5]) == trim.CLAMP and aims[1] + aims[5] == 32
        assert (aims[1] < aims[5]) == (sign > 0)
        far = edges.copy()
        far[:8] += np.where(np.arange(8) == 2, 20 * sign * step, 0)
        assert set(trim.targets(far, PERIOD, step, 16, 4)) <= set(range(4, 28))


def test_targets_garbled_fail():
    edges = np.append(np.arange(8) * EIGHTH, PERIOD)
    with pytest.raises(ValueError):
        trim.targets(edges[:8], PERIOD, 14e-12, 16, 4)
    with pytest.raises(ValueError):
        trim.targets(np.where(np.arange(9) == 3, np.nan, edges), PERIOD, 14e-12, 16, 4)
    with pytest.raises(ValueError):
        trim.targets(edges, PERIOD, 0, 16, 4)


def test_carry_offsets_known_and_signed():
    # 14 ps steps, the carry into 8 one picosecond long and the carry into 24 two short
    step = np.full(31, 14.0)
    step[7] += 1.0
    step[23] -= 2.0
    delays = np.concatenate([[800.0], 800.0 + np.cumsum(step)])
    found = trim.carry_offsets(delays)
    assert found.shape == (3, 2)
    assert found[0] == pytest.approx([1.0, 1.0])
    assert found[1] == pytest.approx([0.0, 0.0])
    assert found[2] == pytest.approx([-2.0, -2.0])
    sloped = delays + 0.05 * np.arange(32) ** 2
    assert trim.carry_offsets(sloped)[1] == pytest.approx([0.1, -0.1])


def test_carry_offsets_short_or_garbled_fail():
    delays = np.arange(32) * 14.0
    with pytest.raises(ValueError):
        trim.carry_offsets(delays[:25])
    with pytest.raises(ValueError):
        trim.carry_offsets(np.where(np.arange(32) == 9, np.nan, delays))
    with pytest.raises(ValueError):
        trim.carry_offsets(delays.reshape(4, 8))


def test_last_delays_known():
    time, tap = square([1e-9, 5e-9, 9e-9], 12e-9)
    _, out = square([1.8e-9, 5.81e-9, 9.83e-9], 12e-9)
    found = trim.last_delays(time, tap, out, 0.9)
    assert found * 1e12 == pytest.approx([810, 830], abs=0.2)
    assert trim.last_delays(time, tap, out, 0.9, count=3)[0] == pytest.approx(800e-12, abs=0.2e-12)


def test_last_delays_missing_edges_fail():
    time, tap = square([1e-9, 5e-9, 9e-9], 12e-9)
    _, early = square([0.5e-9, 4.5e-9], 12e-9)
    with pytest.raises(ValueError):
        trim.last_delays(time, tap, early, 0.9)
    _, skipped = square([1.8e-9, 9.8e-9], 12e-9)
    with pytest.raises(ValueError):
        trim.last_delays(time, tap, skipped, 0.9)
    with pytest.raises(ValueError):
        trim.last_delays(time, tap, tap, 0.9, count=4)


def test_one_clamp_in_the_controller_the_trim_and_the_logic_harness():
    root = Path(__file__).resolve().parent.parent
    rtl = re.search(r"localparam int CLAMP = (\d+);", (root / "rtl" / "kedrin_ctrl.sv").read_text())
    harness = re.search(r"(?m)^CLAMP = (\d+)$", (root / "logic" / "harness.py").read_text())
    assert rtl and harness, "the RTL or the logic harness no longer states its clamp"
    assert int(rtl[1]) == trim.CLAMP == int(harness[1])
