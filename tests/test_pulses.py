import numpy as np
import pytest

from kedrin import pulses


def train(highs, period=4e-9, level=1.8, edge=20e-12, points=4000):
    """Square pulses of the given high times, one per period, with straight edges."""
    time = np.linspace(0, period * (len(highs) + 1), points * (len(highs) + 1))
    value = np.zeros_like(time)
    for index, high in enumerate(highs):
        start = (index + 0.25) * period
        rise = np.clip((time - start) / edge, 0, 1)
        fall = np.clip((time - start - high) / edge, 0, 1)
        value += level * (rise - fall)
    return time, value


def test_widths_known():
    time, value = train([2.0e-9, 1.8e-9, 2.2e-9])
    found = pulses.pulses(time, value, 0.9)
    assert len(found) == 3
    assert [round(width * 1e12) for _, width in found] == [2000, 1800, 2200]
    assert found[0][0] == pytest.approx(1e-9 + 10e-12, abs=2e-12)


def test_shortest_either_order():
    assert pulses.shortest_pct([2.0e-9, 1.8e-9], 4e-9) == pytest.approx(45.0)
    assert pulses.shortest_pct([1.8e-9, 2.0e-9], 4e-9) == pytest.approx(45.0)


def test_shortest_rejects_empty_and_garbled():
    with pytest.raises(ValueError):
        pulses.shortest_pct([], 4e-9)
    with pytest.raises(ValueError):
        pulses.shortest_pct([np.nan, 2e-9], 4e-9)
    with pytest.raises(ValueError):
        pulses.shortest_pct([2e-9], 0)


def test_runt_found_and_whole_pulse_not():
    time, value = train([2.0e-9, 2.0e-9])
    runt = (time > 4.0e-9) & (time < 4.2e-9)
    value = value + np.where(runt, 0.6, 0.0)
    assert pulses.runts(time, value, 0.36, 1.44) == [pytest.approx(4.0e-9, abs=1e-11)]
    clean = train([2.0e-9, 2.0e-9])
    assert pulses.runts(*clean, 0.36, 1.44) == []
    with pytest.raises(ValueError):
        pulses.runts(*clean, 1.44, 0.36)


def test_steps_sign_and_count():
    step, bad = pulses.steps([0.0, 15.0, 31.0, 30.0, 46.0])
    assert list(step) == [15.0, 16.0, -1.0, 16.0]
    assert bad == 1
    step, bad = pulses.steps([46.0, 30.0, 31.0])
    assert bad == 1 and step[0] == -16.0
    with pytest.raises(ValueError):
        pulses.steps([1.0])
    with pytest.raises(ValueError):
        pulses.steps([1.0, np.nan])


def test_gray():
    assert [pulses.gray(code) for code in (7, 8, 15, 16, 23, 24)] == [4, 12, 8, 24, 28, 20]
    for code in range(31):
        assert bin(pulses.gray(code) ^ pulses.gray(code + 1)).count("1") == 1
    with pytest.raises(ValueError):
        pulses.gray(-1)
