import numpy as np
import pytest

from kedrin import pump

VD = np.linspace(-0.25, 0.25, 5)
IDLE = np.full((5, 2), 0.5e-6)


def held(up, down):
    """Source currents into (vcnt, vcntb) with the up or down switch held, over an idle offset."""
    return IDLE + np.column_stack([up, -up]), IDLE + np.column_stack([-down, down])


def test_currents_known():
    up, down = held(np.full(5, 35e-6), np.full(5, 35e-6))
    vd, i_up, i_down, mismatch = pump.line_currents(VD, IDLE, up, down, 0.25)
    assert i_up == pytest.approx(np.full((5, 2), 35e-6))
    assert i_down == pytest.approx(np.full((5, 2), 35e-6))
    assert mismatch == pytest.approx(np.zeros((5, 2)), abs=1e-9)


def test_mismatch_worst_point_either_order():
    down = np.full(5, 35e-6)
    for where in (0, 4):
        up = np.full(5, 35e-6)
        up[where] = 36e-6
        _, _, _, mismatch = pump.line_currents(VD, IDLE, *held(up, down), 0.25)
        assert mismatch.max() == pytest.approx(100 * 1e-6 / 35.5e-6)
        assert np.argmax(mismatch.max(axis=1)) == where


def test_swapped_sign_fails():
    up, down = held(np.full(5, 35e-6), np.full(5, 35e-6))
    with pytest.raises(ValueError):
        pump.line_currents(VD, IDLE, down, up, 0.25)


def test_short_or_garbled_table_fails():
    up, down = held(np.full(5, 35e-6), np.full(5, 35e-6))
    with pytest.raises(ValueError):
        pump.line_currents(VD[:4], IDLE[:4], up[:4], down[:4], 0.25)
    with pytest.raises(ValueError):
        pump.line_currents(VD * 0.5, IDLE, up, down, 0.25)
    garbled = up.copy()
    garbled[2, 1] = np.nan
    with pytest.raises(ValueError):
        pump.line_currents(VD, IDLE, garbled, down, 0.25)
    with pytest.raises(ValueError):
        pump.line_currents(VD, IDLE, up[:, :1], down, 0.25)


def test_leak_known_and_signed():
    current = np.array([-200e-9, -100e-9, 0.0, 100e-9, 300e-9])
    held = np.column_stack([current, -current])
    assert pump.leak(VD, held, 0.25) == pytest.approx(current)
    assert pump.leak(VD, held[:, ::-1], 0.25) == pytest.approx(-current)


def test_leak_with_held_common_mode_fails():
    held = np.column_stack([np.full(5, 1.1e-6), np.full(5, -0.9e-6)])
    with pytest.raises(ValueError):
        pump.leak(VD, held, 0.25)


def test_leak_garbled_fails():
    held = np.column_stack([np.full(5, 1e-7), np.full(5, -1e-7)])
    with pytest.raises(ValueError):
        pump.leak(VD[:4], held[:4], 0.25)
    garbled = held.copy()
    garbled[3, 0] = np.nan
    with pytest.raises(ValueError):
        pump.leak(VD, garbled, 0.25)
    with pytest.raises(ValueError):
        pump.leak(VD * 0.5, held, 0.25)


def test_mismatch_error_known():
    # 350 nA over 5 ns on 35 uA is 50 ps
    leak = np.full(5, 350e-9)
    current = np.full((5, 2), 35e-6)
    assert pump.mismatch_error(leak, current, current, 5e-9, 300e-12) == pytest.approx(np.full(5, 50e-12))
    assert pump.mismatch_error(-leak, current, current, 5e-9, 300e-12) == pytest.approx(np.full(5, 50e-12))

    # 1 uA of up/down mismatch over a 300 ps reset adds 0.3 fC; the mean current is 35.25 uA
    up = current.copy()
    up[:, 0] = 36e-6
    expected = (350e-9 * 5e-9 + 1e-6 * 300e-12) / 35.25e-6
    assert pump.mismatch_error(leak, up, current, 5e-9, 300e-12) == pytest.approx(np.full(5, expected))


def test_mismatch_error_takes_the_worse_line_either_order():
    leak = np.zeros(5)
    down = np.full((5, 2), 35e-6)
    up = np.column_stack([np.full(5, 36e-6), np.full(5, 35.5e-6)])
    first = pump.mismatch_error(leak, up, down, 5e-9, 300e-12)
    second = pump.mismatch_error(leak, up[:, ::-1], down, 5e-9, 300e-12)
    assert first == pytest.approx(second)
    assert first == pytest.approx(np.full(5, 1e-6 * 300e-12 / 35.375e-6))


def test_mismatch_error_garbled_fails():
    leak = np.zeros(5)
    current = np.full((5, 2), 35e-6)
    with pytest.raises(ValueError):
        pump.mismatch_error(leak[:4], current, current, 5e-9, 300e-12)
    with pytest.raises(ValueError):
        pump.mismatch_error(leak, current[:, :1], current, 5e-9, 300e-12)
    garbled = current.copy()
    garbled[2, 1] = np.nan
    with pytest.raises(ValueError):
        pump.mismatch_error(leak, garbled, current, 5e-9, 300e-12)
    with pytest.raises(ValueError):
        pump.mismatch_error(leak, -current, current, 5e-9, 300e-12)
    with pytest.raises(ValueError):
        pump.mismatch_error(leak, current, current, 0, 300e-12)


def test_charge_per_cycle_known():
    period = 4e-9
    time = np.linspace(0, 40e-9, 40001)
    current = np.where((time % period) < 200e-12, 35e-6, 0.0)
    assert pump.charge_per_cycle(time, current, 8e-9, 32e-9, period) == pytest.approx(7e-15, rel=0.01)
    assert pump.charge_per_cycle(time, -current, 8e-9, 32e-9, period) == pytest.approx(-7e-15, rel=0.01)


def test_charge_needs_whole_cycles():
    time = np.linspace(0, 40e-9, 401)
    with pytest.raises(ValueError):
        pump.charge_per_cycle(time, np.zeros_like(time), 8e-9, 30e-9, 4e-9)
    with pytest.raises(ValueError):
        pump.charge_per_cycle(time, np.zeros_like(time), 8e-9, 48e-9, 4e-9)


def test_trips_known():
    time = np.linspace(0, 2, 2001)
    vd = np.where(time < 1, time * 0.5, 1 - time * 0.5)
    output = np.where(time < 1, vd > 0.26, vd > 0.24) * 1.8
    rise, fall = pump.trips(time, vd, output, 0.9)
    assert rise[0] == pytest.approx(0.26, abs=1e-3)
    assert fall[0] == pytest.approx(0.24, abs=1e-3)


def test_trips_missing_edge_fails():
    time = np.linspace(0, 1, 101)
    with pytest.raises(ValueError):
        pump.trips(time, time, np.zeros_like(time), 0.9)
    with pytest.raises(ValueError):
        pump.trips(time, time[:-1], np.zeros_like(time), 0.9)


def test_inner_picks_toward_zero():
    assert pump.inner([0.26, 0.24], "fast") == 0.24
    assert pump.inner([0.24, 0.26], "fast") == 0.24
    assert pump.inner([-0.26, -0.24], "slow") == -0.24
    assert pump.inner([-0.24, -0.26], "slow") == -0.24
    with pytest.raises(ValueError):
        pump.inner([], "fast")
    with pytest.raises(ValueError):
        pump.inner([0.25], "middle")


def test_settling_known():
    time = np.linspace(0, 100e-9, 10001)
    value = 0.2 - 1.0 * np.exp(-time / 4e-9)
    # |error| = exp(-t/4 ns) falls under 10 mV at 4 ns * ln(100) = 18.4 ns
    assert pump.settling(time, value, 0, 100e-9, 0.2, 0.01) == pytest.approx(18.42e-9, abs=0.02e-9)
    assert pump.settling(time, np.full_like(time, 0.2), 0, 100e-9, 0.2, 0.01) == 0


def test_settling_never_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(ValueError):
        pump.settling(time, np.zeros_like(time), 0, 100e-9, 0.2, 0.01)
    with pytest.raises(ValueError):
        pump.settling(time, np.zeros_like(time), 200e-9, 300e-9, 0, 0.01)


def power_up(fast_fall, slow_fall, stop=1.5e-6):
    """A 2 ns supply ramp to 1.8 V, both comparators low while the supply is low, then high from 40 ns until each falls."""
    time = np.linspace(0, stop, 15001)
    supply = np.minimum(time / 2e-9, 1) * 1.8
    fast = np.where((time > 40e-9) & (time < fast_fall), 1.8, 0.0)
    slow = np.where((time > 40e-9) & (time < slow_fall), 1.8, 0.0)
    return time, fast, slow, supply


def test_power_up_known():
    time, fast, slow, supply = power_up(316e-9, 250e-9)
    # the steps fall between samples 100 ps apart, read at half the supply
    assert pump.power_up_settling(time, fast, slow, supply, 2e-9) == pytest.approx(314e-9, abs=0.1e-9)


def test_power_up_takes_the_later_output_either_order():
    for fast_fall, slow_fall in ((316e-9, 250e-9), (250e-9, 316e-9)):
        time, fast, slow, supply = power_up(fast_fall, slow_fall)
        assert pump.power_up_settling(time, fast, slow, supply, 2e-9) == pytest.approx(314e-9, abs=0.1e-9)


def test_power_up_reads_the_last_wrong_pulse():
    time, fast, slow, supply = power_up(316e-9, 250e-9)
    slow[(time > 400e-9) & (time < 420e-9)] = 1.8
    assert pump.power_up_settling(time, fast, slow, supply, 2e-9) == pytest.approx(418e-9, abs=0.1e-9)


def test_power_up_low_from_the_ramp_is_zero():
    time, fast, slow, supply = power_up(0, 0)
    assert pump.power_up_settling(time, fast, slow, supply, 2e-9) == 0
    # a level during the ramp, below half of the final supply but above half of the present one, is not read
    fast[time < 1e-9] = 0.5
    assert pump.power_up_settling(time, fast, slow, supply, 2e-9) == 0


def test_power_up_still_high_or_too_late_fails():
    time, fast, slow, supply = power_up(2e-6, 250e-9)
    with pytest.raises(ValueError):
        pump.power_up_settling(time, fast, slow, supply, 2e-9)
    time, fast, slow, supply = power_up(316e-9, 800e-9)
    with pytest.raises(ValueError):
        pump.power_up_settling(time, fast, slow, supply, 2e-9)


def test_power_up_garbled_fails():
    time, fast, slow, supply = power_up(316e-9, 250e-9)
    with pytest.raises(ValueError):
        pump.power_up_settling(time, fast[:-1], slow, supply, 2e-9)
    garbled = slow.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        pump.power_up_settling(time, fast, garbled, supply, 2e-9)
    with pytest.raises(ValueError):
        pump.power_up_settling(time, fast, slow, supply, 2e-6)
