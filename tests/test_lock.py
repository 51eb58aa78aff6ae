import numpy as np
import pytest

from kedrin import lock

PERIOD = 4e-9


def edges(count=200, offset=0.0):
    return np.arange(count) * PERIOD + offset


def test_late_feedback_is_positive():
    _, errors = lock.phase_errors(edges(), edges(offset=30e-12)[1:-1])
    assert errors == pytest.approx(30e-12)


def test_early_feedback_is_negative():
    _, errors = lock.phase_errors(edges(), edges(offset=-45e-12)[1:-1])
    assert errors == pytest.approx(-45e-12)


def test_nearest_edge_is_taken_either_side():
    _, errors = lock.phase_errors(edges(), np.array([PERIOD * 10 + 1.9e-9, PERIOD * 10 + 2.1e-9]))
    assert errors == pytest.approx([1.9e-9, -1.9e-9])


def test_settled_and_not():
    decay = 300e-12 * 0.95 ** np.arange(200)
    assert lock.settled(decay)
    assert not lock.settled(decay[:40])
    ramp = np.arange(30) * 2e-12
    assert not lock.settled(ramp)
    assert not lock.settled(ramp[::-1])


def test_ripple_is_not_drift():
    alternating = -33e-12 + 0.6e-12 * (-1.0) ** np.arange(40)
    assert lock.settled(alternating)
    assert not lock.settled(alternating + np.arange(40) * 1.5e-12)
    assert not lock.settled(alternating - np.arange(40) * 1.5e-12)
    assert lock.settled(alternating + np.arange(40) * 0.5e-12)


def test_ripple_in_both_orders():
    assert lock.ripple([1e-12, 5e-12, 2e-12]) == pytest.approx(4e-12)
    assert lock.ripple([5e-12, 1e-12, 2e-12]) == pytest.approx(4e-12)


def dll_step(tau, sign=1.0):
    """A locked error of -30 ps, one 250 ps spike at the step, then a decay back with time constant tau."""
    times = np.arange(300) * PERIOD
    errors = np.full(times.shape, -30e-12)
    step = 100
    errors[step] += sign * 250e-12
    errors[step + 1:] += sign * 40e-12 * np.exp(-(times[step + 1:] - times[step + 1]) / tau)
    return times, errors, times[step] - 1e-12


def test_time_constant_of_known_decay():
    tau = 50e-9
    times, errors, start = dll_step(tau)
    assert lock.time_constant(times, errors, start, -30e-12) == pytest.approx(tau, rel=0.02)
    times, errors, start = dll_step(2 * tau, sign=-1.0)
    assert lock.time_constant(times, errors, start, -30e-12) == pytest.approx(2 * tau, rel=0.02)


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        lock.phase_errors([1e-9], [1e-9])
    with pytest.raises(ValueError):
        lock.settled([0.0] * 5)
    with pytest.raises(ValueError):
        lock.settled([float("nan")] * 30)
    with pytest.raises(ValueError):
        lock.ripple([1.0])
    growing = np.arange(100) * 1e-12
    with pytest.raises(ValueError):
        lock.time_constant(np.arange(100) * PERIOD, growing, 0, 0.0)


def stepped(ratio, sign=1.0, tail=0.0, cycles=120):
    """A locked error of -30 ps with a 0.6 ps two-cycle ripple, a T/16 spike, then a decay by ratio a cycle.

    tail adds a slow drift that is still moving when the record ends."""
    count = np.arange(cycles)
    errors = -30e-12 + 0.6e-12 * (-1.0) ** count
    step = 40
    errors[step] -= sign * 250e-12
    after = count[step + 1:] - (step + 1)
    errors[step + 1:] += sign * 30e-12 * ratio ** after + tail * after
    return count * PERIOD, errors, (step - 0.5) * PERIOD


def test_decay_ratio_recovers_known_decay():
    # a drift that has not settled, and a record that ends before the decay has
    for ratio, tail, cycles in ((0.78, 0.05e-12, 120), (0.91, 0.0, 60)):
        for sign in (1.0, -1.0):
            times, errors, step = stepped(ratio, sign, tail=sign * tail, cycles=cycles)
            found, first, pairs = lock.decay_ratio(times, errors, step)
            assert found == pytest.approx(ratio, rel=0.02)
            assert 1 - found == pytest.approx(1 - ratio, rel=0.10)
            assert first == pytest.approx(sign * 30e-12, rel=0.05)
            assert pairs >= 2


def test_decay_ratio_catches_a_halved_beta():
    times, errors, step = stepped(0.78)
    found, _, _ = lock.decay_ratio(times, errors, step)
    assert abs((1 - found) - 0.11) > 0.05


def test_decay_ratio_needs_a_decay():
    times, errors, step = stepped(0.78)
    with pytest.raises(ValueError):
        lock.decay_ratio(times, errors, times[5])
    flat = -30e-12 + 0.6e-12 * (-1.0) ** np.arange(120)
    with pytest.raises(ValueError):
        lock.decay_ratio(times, flat, step)
    with pytest.raises(ValueError):
        lock.decay_ratio(times, np.full(120, np.nan), step)
    with pytest.raises(ValueError):
        lock.decay_ratio(times[:-1], errors, step)


def settling_step(ratio, sign=1.0, lock_point=-0.105, residue=0.0, ripple=0.0, cycles=80, step=40):
    """vd of a first-order loop: a residue of its settling from the start still decaying at `ratio` a cycle, a
    two-cycle ripple, a jump at the step, then the step's own decay at the same ratio."""
    count = np.arange(cycles, dtype=float)
    values = lock_point + residue * ratio ** count + ripple * (-1.0) ** count
    values[step:] += sign * 4e-3 * ratio ** (count[step:] - step)
    return count * PERIOD, values, (step - 0.5) * PERIOD


def test_increment_ratio_recovers_known_decay():
    # the lock point and a residue of the settling before the step must not enter
    for ratio in (0.78, 0.905):
        for sign in (1.0, -1.0):
            for residue in (0.0, 3e-3, -6e-3):
                times, values, step = settling_step(ratio, sign, residue=residue, ripple=2e-6)
                found, first, pairs = lock.increment_ratio(times, values, step)
                assert found == pytest.approx(ratio, rel=0.01)
                assert 1 - found == pytest.approx(1 - ratio, rel=0.05)
                assert pairs >= 2
                # the first increment after the step's own is A (r - 1), against the step's sign
                if residue == 0.0:
                    assert first == pytest.approx(sign * 4e-3 * (ratio - 1), rel=0.05)


def test_increment_ratio_catches_a_halved_beta():
    times, values, step = settling_step(0.78)
    found, _, _ = lock.increment_ratio(times, values, step)
    assert abs((1 - found) - 0.11) > 0.05


def test_increment_ratio_pre_step_mean_does_not_matter():
    # two lock points, in both orders: the same ratio
    first = lock.increment_ratio(*settling_step(0.9, lock_point=-0.08))[0]
    second = lock.increment_ratio(*settling_step(0.9, lock_point=0.02))[0]
    assert first == pytest.approx(second, rel=1e-6)


def test_increment_ratio_needs_a_decay():
    times, values, step = settling_step(0.8)
    with pytest.raises(ValueError):
        lock.increment_ratio(times, values, times[5])
    with pytest.raises(ValueError):
        lock.increment_ratio(times, np.full(times.size, -0.1), step)
    with pytest.raises(ValueError):
        lock.increment_ratio(times, np.full(times.size, np.nan), step)
    with pytest.raises(ValueError):
        lock.increment_ratio(times[:-1], values, step)
    with pytest.raises(ValueError):
        lock.increment_ratio(times, values, times[-3])
    growing = values.copy()
    growing[40:] = -0.105 + 1e-3 * 1.1 ** np.arange(40)
    with pytest.raises(ValueError):
        lock.increment_ratio(times, growing, step)


# lock judged after the flag
def judge(rise, count=200, errors=None, vd=None, held=True):
    times = edges(count, offset=1e-9)
    errors = np.full(count, 5e-12) if errors is None else errors
    vd = np.zeros(count) if vd is None else vd
    return lock.judge(times, errors, vd, 0.1, [] if rise is None else [rise], lambda start, stop: held, 650e-9, 20)


def test_late_flag_is_judged_after_it_rises():
    figures, window = judge(572e-9)
    assert figures["locked"] == 1
    assert figures["window_start_ns"] == pytest.approx(573.0)
    assert window.size == 20


def test_flag_too_late_for_the_window_fails():
    with pytest.raises(ValueError, match="lock needs 20"):
        judge(580e-9)


def test_flag_that_never_rose_fails():
    with pytest.raises(ValueError, match="never rose"):
        judge(None)


def test_flag_after_the_stop_fails():
    with pytest.raises(ValueError, match="never rose"):
        judge(700e-9)


def test_window_ignores_settling_before_the_flag():
    errors = np.where(edges(200, 1e-9) < 540e-9, np.linspace(200e-12, 0, 200), 5e-12)
    assert judge(541e-9, errors=errors)[0]["locked"] == 1


def test_drift_inside_the_window_is_not_locked():
    errors = np.linspace(400e-12, 0, 200)
    figures, _ = judge(541e-9, errors=errors)
    assert figures["settled"] == 0 and figures["locked"] == 0


def test_vd_outside_the_window_is_not_locked():
    vd = np.full(200, 0.2)
    assert judge(541e-9, vd=vd)[0]["locked"] == 0


def test_flag_dropping_inside_the_window_is_not_locked():
    assert judge(541e-9, held=False)[0]["locked"] == 0


# detector buffer skew
def skewed(port_error, buffered_error, lag=120e-12, count=60):
    times = edges(count, offset=1e-9)
    return (times, np.full(count, port_error)), (times + lag, np.full(count, buffered_error))


def test_buffer_skew_is_signed():
    port, buffered = skewed(8.82e-12, 8.68e-12)
    assert lock.buffer_skew(port, buffered, 150e-9, 16, PERIOD) == pytest.approx(-0.14e-12)
    port, buffered = skewed(-8.82e-12, -8.68e-12)
    assert lock.buffer_skew(port, buffered, 150e-9, 16, PERIOD) == pytest.approx(0.14e-12)


def test_buffer_skew_uses_the_held_comparisons():
    port, buffered = skewed(0.0, 0.0)
    buffered[1][edges(60, 1e-9) + 120e-12 > 150e-9] = 3e-12
    assert lock.buffer_skew(port, buffered, 150e-9, 16, PERIOD) == pytest.approx(0.0)
    buffered[1][30:] = 3e-12
    assert lock.buffer_skew(port, buffered, 150e-9, 16, PERIOD) > 0


def test_buffer_skew_needs_enough_comparisons():
    port, buffered = skewed(0.0, 1e-12)
    with pytest.raises(ValueError, match="fewer than 16"):
        lock.buffer_skew(port, buffered, 40e-9, 16, PERIOD)


def test_buffer_skew_refuses_unpaired_edges():
    port, buffered = skewed(0.0, 1e-12, lag=2.5e-9)
    with pytest.raises(ValueError, match="half a period"):
        lock.buffer_skew(port, buffered, 150e-9, 16, PERIOD)
    port, buffered = skewed(0.0, 1e-12)
    with pytest.raises(ValueError, match="no buffered edge"):
        lock.buffer_skew(port, (buffered[0][:20], buffered[1][:20]), 150e-9, 16, PERIOD)


def test_buffer_skew_refuses_nan():
    port, buffered = skewed(0.0, np.nan)
    with pytest.raises(ValueError, match="nan"):
        lock.buffer_skew(port, buffered, 150e-9, 16, PERIOD)


def test_period_counts_one_edge_a_period_at_any_phase():
    reference = edges(11)
    for phase in (0.0, 1e-12, -1e-12, PERIOD / 2 - 1e-12, 0.3 * PERIOD):
        assert list(lock.period_counts(reference, edges(13, phase - PERIOD), PERIOD)) == [1] * 11


def test_period_counts_catch_a_double_and_a_missing_pulse():
    reference = edges(11)
    double = np.sort(np.append(edges(11, 5e-12), 5 * PERIOD + 1.5e-9))
    missing = np.delete(edges(11, 5e-12), 7)
    assert list(lock.period_counts(reference, double, PERIOD)) == [1] * 5 + [2] + [1] * 5
    assert list(lock.period_counts(reference, missing, PERIOD)) == [1] * 7 + [0] + [1] * 3


def test_period_counts_of_a_silent_output_are_zero():
    assert list(lock.period_counts(edges(4), [], PERIOD)) == [0] * 4


def test_period_counts_garbled_inputs_fail():
    with pytest.raises(ValueError):
        lock.period_counts([], edges(4), PERIOD)
    with pytest.raises(ValueError):
        lock.period_counts(edges(4), [np.nan], PERIOD)
    with pytest.raises(ValueError):
        lock.period_counts(edges(4), edges(4), 0.0)


def test_increment_ratio_with_an_unstepped_comparison_after_the_step_time():
    # Where the step time falls less than the replica stage's delay before a reference edge (235 to 245 MHz in the
    # loop bench), the last comparison before the step is read after it: the fit skips it with the step's own.
    times, values, step = settling_step(0.9, ripple=2e-6)
    assert lock.increment_ratio(times, values, step - PERIOD) == pytest.approx(lock.increment_ratio(times, values, step))
