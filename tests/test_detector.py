import numpy as np
import pytest

from kedrin import detector

STEP = 1e-12
VDD = 1.8


def train(pulses, stop=20e-9, edge=20e-12):
    """Pulses of (rise, width) with linear edges, sampled every STEP."""
    time = np.arange(0, stop, STEP)
    value = np.zeros_like(time)
    for rise, width in pulses:
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - rise - width) / edge + 0.5, 0, 1)
        value = np.maximum(value, up - down)
    return time, VDD * value


def test_pulse_widths_are_measured_at_mid_supply():
    time, value = train([(2e-9, 200e-12), (6e-9, 450e-12)])
    rises, widths = detector.pulses(time, value, VDD / 2)
    assert rises == pytest.approx([2e-9, 6e-9], abs=2e-12)
    assert widths == pytest.approx([200e-12, 450e-12], abs=2e-12)


def test_pulse_still_high_at_the_end_is_dropped():
    time, value = train([(2e-9, 200e-12), (19.9e-9, 1e-9)])
    assert detector.pulses(time, value, VDD / 2)[1].size == 1


def test_comparisons_group_up_and_dn_by_their_common_end():
    # ph8 first by 600 ps, then the reference first by 300 ps
    reset = 210e-12
    time, up = train([(4.6e-9, reset), (8.0e-9, 300e-12 + reset)])
    _, dn = train([(4.0e-9, 600e-12 + reset), (8.3e-9, reset)])
    found = detector.comparisons(time, up, dn, VDD / 2)
    assert len(found) == 2
    first, second = found
    assert first[0] == pytest.approx(4.0e-9, abs=2e-12)
    assert first[1] - first[2] == pytest.approx(-600e-12, abs=3e-12)
    assert second[1] - second[2] == pytest.approx(300e-12, abs=3e-12)
    assert [detector.correction(up, dn) for _, up, dn in found] == [detector.LOWER, detector.RAISE]


def test_lone_pulse_is_a_comparison_against_nothing():
    time, up = train([(4e-9, 800e-12)])
    _, dn = train([])
    found = detector.comparisons(time, up, dn, VDD / 2)
    assert len(found) == 1
    assert found[0][2] == 0.0
    assert detector.correction(found[0][1], found[0][2]) == detector.RAISE


def test_comparisons_before_start_are_left_out():
    time, up = train([(2e-9, 500e-12), (6e-9, 200e-12)])
    _, dn = train([(2.3e-9, 200e-12), (6e-9, 200e-12)])
    assert len(detector.comparisons(time, up, dn, VDD / 2, start=5e-9)) == 1


def test_expected_sign_follows_the_line_delay():
    assert detector.expected(1.3 * 4e-9, 4e-9) == detector.RAISE
    assert detector.expected(0.7 * 4e-9, 4e-9) == detector.LOWER
    with pytest.raises(ValueError):
        detector.expected(4e-9, 4e-9)


def test_sign_errors_count_wrong_and_missing_comparisons():
    right = [(0, 1e-9, 2e-10)] * 3
    assert detector.sign_errors(right, 1.3, 1.0) == 0
    assert detector.sign_errors(right, 0.7, 1.0) == 3
    mixed = [(0, 1e-9, 2e-10), (0, 2e-10, 1e-9), (0, 1e-9, 2e-10)]
    assert detector.sign_errors(mixed, 1.3, 1.0) == 1
    assert detector.sign_errors(right[:1], 1.3, 1.0) == 2
    tie = [(0, 2e-10, 2e-10)] * 3
    assert detector.sign_errors(tie, 1.3, 1.0) == 3


def test_transitions_of_a_known_edge():
    time, value = train([(2e-9, 2e-9)], edge=100e-12)
    assert detector.transitions(time, value, VDD, "rise") == pytest.approx([60e-12], abs=2e-12)
    assert detector.transitions(time, value, VDD, "fall") == pytest.approx([60e-12], abs=2e-12)
    with pytest.raises(ValueError):
        detector.transitions(time, value, VDD, "both")
    with pytest.raises(ValueError):
        detector.transitions(time, value, VDD, "rise", start=10e-9)


def test_spread_picks_both_ends_in_either_order():
    assert detector.spread({"a": 3.0, "b": 1.0, "c": 2.0}) == (2.0, "a", "b")
    assert detector.spread({"a": 1.0, "b": 3.0, "c": 2.0}) == (2.0, "b", "a")


def test_spread_rejects_garbled_input():
    with pytest.raises(ValueError):
        detector.spread({"a": 1.0})
    with pytest.raises(ValueError):
        detector.spread({"a": 1.0, "b": float("nan")})


def test_garbled_waveform_fails():
    time, value = train([(2e-9, 200e-12)])
    value[100] = np.nan
    with pytest.raises(ValueError):
        detector.pulses(time, value, VDD / 2)
    with pytest.raises(ValueError):
        detector.pulses(time[:1], value[:1], VDD / 2)
