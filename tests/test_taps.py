import numpy as np
import pytest

from kedrin import taps

PERIOD = 4e-9


def square(time, rise, duty=0.45, edge=100e-12, vdd=1.8):
    """A periodic trapezoid that crosses vdd/2 rising at rise + n * PERIOD."""
    phase = np.mod(time - rise + PERIOD / 4, PERIOD) - PERIOD / 4
    up = np.clip(phase / edge + 0.5, 0, 1)
    down = np.clip((phase - duty * PERIOD) / edge + 0.5, 0, 1)
    return vdd * (up - down)


def line_run(spacings, cycles=8, start=1e-9, drift=0.0):
    """ph0 to ph8 at the given spacings, repeated every PERIOD; drift moves ph8 later by that much each cycle."""
    time = np.linspace(0, cycles * PERIOD, cycles * 8000 + 1)
    rises = start + np.concatenate([[0], np.cumsum(spacings)])
    waves = {}
    for k, rise in enumerate(rises):
        late = drift * time / PERIOD if k == 8 else 0.0
        waves[f"v(ph{k})"] = square(time - late, rise)
    return time, waves


def test_rise_delay_known():
    time, waves = line_run([480e-12] * 8)
    assert taps.rise_delay(time, waves, 0.9) == pytest.approx(3.84e-9, abs=0.5e-12)
    assert taps.rise_delay(time, waves, 0.9, "v(ph0)", "v(ph2)") == pytest.approx(0.96e-9, abs=0.5e-12)


def test_rise_delay_missing_edge():
    time, waves = line_run([500e-12] * 8)
    waves["v(ph8)"] = np.zeros_like(time)
    with pytest.raises(ValueError):
        taps.rise_delay(time, waves, 0.9)
    del waves["v(ph8)"]
    with pytest.raises(KeyError):
        taps.rise_delay(time, waves, 0.9)


def test_lock_edges_spacings_and_order():
    spacings = [440e-12, 510e-12, 505e-12, 500e-12, 495e-12, 520e-12, 515e-12, 530e-12]
    time, waves = line_run(spacings)
    edges = taps.lock_edges(time, waves, 0.9, PERIOD)
    assert np.diff(edges) == pytest.approx(spacings, abs=0.5e-12)
    assert edges[-1] - edges[0] == pytest.approx(sum(spacings), abs=0.5e-12)
    assert edges[0] > 5 * PERIOD


def test_lock_edges_unsettled_or_missing():
    time, waves = line_run([500e-12] * 8, drift=5e-12)
    with pytest.raises(ValueError):
        taps.lock_edges(time, waves, 0.9, PERIOD)
    time, waves = line_run([500e-12] * 8, cycles=1)
    with pytest.raises(ValueError):
        taps.lock_edges(time, waves, 0.9, PERIOD)


def test_quiet_time_in_the_longest_gap():
    time = np.linspace(0, 4 * PERIOD, 40001)
    waves = {"v(a)": square(time, 1.0e-9, duty=0.5), "v(b)": square(time, 1.3e-9, duty=0.4)}
    # edges at 1.0, 1.3, 2.9 and 3.0 ns of every cycle: the longer flat stretch is centred on 0 ns
    for start in (4.5e-9, 6.9e-9):
        when = taps.quiet_time(time, waves, ["v(a)", "v(b)"], start, PERIOD, 0.9, 0.01)
        assert when == pytest.approx(8e-9, abs=5e-12)


def test_quiet_time_with_no_flat_stretch():
    # two sines a quarter period apart are both farthest from the middle at 1/8 and 5/8 of the period
    time = np.linspace(0, 2 * PERIOD, 20001)
    waves = {"v(a)": 0.9 + 0.9 * np.sin(2 * np.pi * time / PERIOD),
             "v(b)": 0.9 + 0.9 * np.cos(2 * np.pi * time / PERIOD)}
    when = taps.quiet_time(time, waves, ["v(a)", "v(b)"], 0.0, PERIOD, 0.9, 1e-4)
    assert np.mod(when, PERIOD / 2) == pytest.approx(PERIOD / 8, abs=5e-12)
    with pytest.raises(ValueError):
        taps.quiet_time(time, waves, [], 0.0, PERIOD, 0.9, 1e-4)
    with pytest.raises(KeyError):
        taps.quiet_time(time, waves, ["v(c)"], 0.0, PERIOD, 0.9, 1e-4)


def test_simplify_keeps_corners_drops_flats():
    x = np.linspace(0, 4e-9, 4001)
    y = np.interp(x, [0, 1e-9, 1.1e-9, 3e-9, 3.2e-9, 4e-9], [0, 0, 1.8, 1.8, 0, 0])
    keep = taps.simplify(x, y, 1e-3)
    assert x[keep] == pytest.approx([0, 1e-9, 1.1e-9, 3e-9, 3.2e-9, 4e-9], abs=1.5e-12)
    assert np.max(np.abs(np.interp(x, x[keep], y[keep]) - y)) <= 1e-3
    with pytest.raises(ValueError):
        taps.simplify(x[::-1], y, 1e-3)


def test_periodic_and_settled_near():
    x = np.array([-1e-9, 0.0, 0.1e-9, 1.8e-9, 1.9e-9, 3e-9])
    y = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    assert taps.periodic(x, y, 4e-9 + 1e-9) == pytest.approx(1.8)
    assert taps.periodic(x, y, -4e-9 + 2.5e-9) == pytest.approx(0.0)
    assert taps.periodic(x, y, 8.04e-9) == pytest.approx(0.72)
    # below mid-rail on the rise: back to where it left the low rail within 5 %
    assert taps.settled_near(x, y, 8.04e-9, 1.8, 0.09) == pytest.approx(8.005e-9, abs=2e-12)
    # past mid-rail on the rise: on to the top rail
    assert taps.settled_near(x, y, 8.06e-9, 1.8, 0.09) == pytest.approx(8.095e-9, abs=2e-12)
    # the same either side of the fall
    assert taps.settled_near(x, y, 9.84e-9, 1.8, 0.09) == pytest.approx(9.805e-9, abs=2e-12)
    assert taps.settled_near(x, y, 9.86e-9, 1.8, 0.09) == pytest.approx(9.895e-9, abs=2e-12)
    assert taps.settled_near(x, y, 9e-9, 1.8, 0.09) == pytest.approx(9e-9)
    with pytest.raises(ValueError):
        taps.settled_near(x, np.full_like(y, 0.9), 9e-9, 1.8, 0.09)


def test_one_period_window():
    time = np.linspace(0, 10e-9, 1001)
    x, y = taps.one_period(time, time * 2, 1.005e-9, PERIOD)
    assert x[0] == pytest.approx(1.005e-9) and x[-1] == pytest.approx(5.005e-9)
    assert y[-1] == pytest.approx(10.01e-9)
    with pytest.raises(ValueError):
        taps.one_period(time, time, 7e-9, PERIOD)


def test_next_vd_direction_and_secant():
    # delay = 4 ns * exp(-gain * vd): too slow must raise vd, too fast must lower it
    gain = 1.0
    assert taps.next_vd([(0.0, 4.1e-9)], PERIOD, gain) == pytest.approx(np.log(4.1 / 4.0))
    assert taps.next_vd([(0.0, 3.9e-9)], PERIOD, gain) == pytest.approx(np.log(3.9 / 4.0))
    # two tries on a curve of gain 0.5 give the exact answer whatever the first guess of the gain
    curve = [(vd, 4.2e-9 * np.exp(-0.5 * vd)) for vd in (0.0, 0.1)]
    assert taps.next_vd(curve, PERIOD, gain) == pytest.approx(2 * np.log(4.2 / 4.0), rel=1e-6)
    with pytest.raises(ValueError):
        taps.next_vd([], PERIOD, gain)
    with pytest.raises(ValueError):
        taps.next_vd([(0.0, 4e-9)], PERIOD, 0.0)
