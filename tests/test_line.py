import numpy as np
import pytest

from kedrin import line

VD = np.linspace(-0.25, 0.25, 11)


def ramp_waves(rise_delays, fall_delays, start=1e-9, width=10e-9, edge=50e-12):
    """Ideal trapezoids: in rises at start, falls at start + width, each tap follows by its own delays."""
    time = np.linspace(0, 30e-9, 30001)

    def pulse(rise_at, fall_at):
        up = np.clip((time - rise_at) / edge + 0.5, 0, 1)
        down = np.clip((time - fall_at) / edge + 0.5, 0, 1)
        return 1.8 * (up - down)

    waves = {"v(in)": pulse(start, start + width)}
    for k, tap in enumerate(line.TAPS):
        waves[f"v({tap})"] = pulse(start + rise_delays[k], start + width + fall_delays[k])
    return time, waves


def test_edge_delays_known():
    rise = [0.5e-9 * (k + 1) for k in range(8)]
    fall = [0.45e-9 * (k + 1) for k in range(8)]
    delays = line.edge_delays(*ramp_waves(rise, fall), 0.9)
    assert delays["rise"] == pytest.approx(rise, abs=2e-12)
    assert delays["fall"] == pytest.approx(fall, abs=2e-12)


def test_edge_delays_missing_tap():
    time, waves = ramp_waves([0.5e-9 * (k + 1) for k in range(8)], [0.5e-9 * (k + 1) for k in range(8)])
    waves["v(ph5)"] = np.zeros_like(time)
    with pytest.raises(ValueError):
        line.edge_delays(time, waves, 0.9)
    del waves["v(ph5)"]
    with pytest.raises(KeyError):
        line.edge_delays(time, waves, 0.9)


def rising_run(rise_delays, stop):
    """ramp_waves cut at stop, as a run that ends once ph8 has risen: the input has not fallen yet."""
    time, waves = ramp_waves(rise_delays, rise_delays)
    kept = time <= stop
    return time[kept], {name: wave[kept] for name, wave in waves.items()}


def test_rise_delays_known():
    rise = [0.3e-9 * (k + 1) + 0.02e-9 * k * k for k in range(8)]
    time, waves = rising_run(rise, 1e-9 + rise[-1] + 0.1e-9)
    delays = line.rise_delays(time, waves, 0.9)
    assert list(delays) == ["rise"]
    assert delays["rise"] == pytest.approx(rise, abs=2e-12)
    full = line.edge_delays(*ramp_waves(rise, rise), 0.9)
    assert delays["rise"] == pytest.approx(full["rise"], abs=1e-15)
    with pytest.raises(ValueError):
        line.edge_delays(time, waves, 0.9)


def test_rise_delays_from_another_reference():
    rise = [0.5e-9 * (k + 1) for k in range(8)]
    time, waves = rising_run(rise, 5e-9)
    shift = 200
    waves["v(ph0)"] = np.concatenate([np.zeros(shift), waves["v(in)"][:-shift]])
    assert line.rise_delays(time, waves, 0.9, "v(ph0)")["rise"] == pytest.approx(np.array(rise) - 0.2e-9, abs=2e-12)


def test_rise_delays_fail_on_a_cut_or_broken_run():
    rise = [0.5e-9 * (k + 1) for k in range(8)]
    with pytest.raises(ValueError, match="ph8 has no rise"):
        line.rise_delays(*rising_run(rise, 1e-9 + rise[6] + 0.1e-9), 0.9)
    with pytest.raises(ValueError, match=r"v\(in\) has no rise"):
        line.rise_delays(*rising_run(rise, 0.9e-9), 0.9)
    swapped = rise[:3] + [rise[4], rise[3]] + rise[5:]
    with pytest.raises(ValueError, match="out of order"):
        line.rise_delays(*rising_run(swapped, 5e-9), 0.9)
    time, waves = rising_run(rise, 5e-9)
    del waves["v(ph2)"]
    with pytest.raises(KeyError):
        line.rise_delays(time, waves, 0.9)


def test_band_range_uses_inner_window():
    delay = 4e-9 * np.exp(-0.9 * VD)
    low, high = line.band_range(VD, delay, 0.2)
    assert low == pytest.approx(1 / (4e-9 * np.exp(0.18)), rel=1e-3)
    assert high == pytest.approx(1 / (4e-9 * np.exp(-0.18)), rel=1e-3)


def test_band_ratio_and_gain():
    delay = 4e-9 * np.exp(-0.9 * VD)
    assert line.band_ratio(VD, delay, 0.25) == pytest.approx(np.exp(0.45), rel=1e-6)
    gain = line.delay_gain(VD, delay, 0.25)
    assert gain == pytest.approx(np.full(VD.size, 0.9), rel=1e-6)
    assert np.all(line.delay_gain(VD, delay[::-1], 0.25) < 0)


def test_overlap_definition_both_orders():
    wide, narrow = (200e6, 300e6), (280e6, 330e6)
    assert line.overlap_pct(wide, narrow) == pytest.approx(40.0)
    assert line.overlap_pct(narrow, wide) == pytest.approx(40.0)
    assert line.overlap_pct((200e6, 250e6), (260e6, 300e6)) == pytest.approx(-25.0)


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        line.band_range(VD, np.full(VD.size, np.nan), 0.2)
    with pytest.raises(ValueError):
        line.band_range(VD[::-1], np.ones(VD.size), 0.2)
    with pytest.raises(ValueError):
        line.band_ratio(VD, np.ones(VD.size), 0.3)
    with pytest.raises(ValueError):
        line.overlap_pct((300e6, 200e6), (200e6, 250e6))


def band_edge_delays():
    """Straight lines through known delays at +-0.2 V, sampled at the band-edge mode's four points."""
    vd = np.array([-0.25, -0.2, 0.2, 0.25])
    ends = {0: (3.0e-9, 2.0e-9), 1: (4.0e-9, 2.5e-9), 2: (5.0e-9, 3.5e-9), 3: (6.0e-9, 4.0e-9)}
    return vd, {band: (slow + fast) / 2 + (fast - slow) / 0.4 * vd for band, (slow, fast) in ends.items()}


def test_range_figures_known():
    vd, delays = band_edge_delays()
    found = line.range_figures(vd, delays, 0.2, 0.25)
    assert found["ranges"][0] == pytest.approx((1 / 3.0e-9, 1 / 2.0e-9))
    assert found["ranges"][3] == pytest.approx((1 / 6.0e-9, 1 / 4.0e-9))
    assert found["fmin"] == pytest.approx(1 / 6.0e-9)
    assert found["fmax"] == pytest.approx(1 / 2.0e-9)
    assert found["overlaps"] == pytest.approx([400 / 9, 125 / 3, 60.0])
    assert found["overlap_min"] == pytest.approx(125 / 3)
    assert found["ratios"][1] == pytest.approx(4.1875 / 2.3125)
    assert found["ratio_max"] == pytest.approx(4.1875 / 2.3125)

    # the same figures from bands handed over in any order
    assert line.range_figures(vd, dict(reversed(list(delays.items()))), 0.2, 0.25)["overlaps"] == found["overlaps"]


def test_range_figures_garbled():
    vd, delays = band_edge_delays()
    with pytest.raises(ValueError):
        line.range_figures(vd, {band: delays[band] for band in (0, 1, 3)}, 0.2, 0.25)
    with pytest.raises(ValueError):
        line.range_figures(vd, {0: delays[0]}, 0.2, 0.25)
    with pytest.raises(ValueError):
        line.range_figures(vd, {**delays, "2": delays[2]}, 0.2, 0.25)
    with pytest.raises(ValueError):
        line.range_figures(vd, {**delays, 2: np.array([5e-9, np.nan, 3.5e-9, 3.3e-9])}, 0.2, 0.25)
    with pytest.raises(ValueError):
        line.range_figures(vd, delays, 0.2, 0.3)


def test_duty():
    assert line.duty_pct(4e-9, 3.8e-9, 4e-9) == pytest.approx(45.0)
    assert line.duty_pct(3.8e-9, 4e-9, 4e-9) == pytest.approx(55.0)
    with pytest.raises(ValueError):
        line.duty_pct(4e-9, 4e-9, 0)


def periodic(offsets, period=4e-9, cycles=6, edge=50e-12):
    time = np.linspace(0, cycles * period, cycles * 4000 + 1)

    def clock(shift):
        phase = np.mod(time - shift, period)
        return np.where(phase < period / 2, 1.8, 0.0) if edge == 0 else 1.8 * (
            np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1))

    waves = {"v(in)": clock(0.5e-9)}
    for k, tap in enumerate(line.TAPS):
        waves[f"v({tap})"] = clock(0.5e-9 + offsets[k])
    return time, waves


def test_spacing_error_finds_worst():
    ideal = [0.5e-9 * (k + 1) for k in range(8)]
    error, delay, spacings = line.spacing_error(*periodic(ideal), 0.9, 4e-9)
    assert spacings == pytest.approx(np.full(8, 0.5e-9), abs=2e-12)
    assert error == pytest.approx(0, abs=2e-12)
    assert delay == pytest.approx(4e-9, abs=2e-12)
    late = list(ideal)
    late[2] += 30e-12
    assert line.spacing_error(*periodic(late), 0.9, 4e-9)[0] == pytest.approx(30e-12, abs=2e-12)
    early = list(ideal)
    early[6] -= 20e-12
    early[2] += 10e-12
    assert line.spacing_error(*periodic(early), 0.9, 4e-9)[0] == pytest.approx(20e-12, abs=2e-12)


def test_spacing_error_needs_cycles():
    time, waves = periodic([0.5e-9 * (k + 1) for k in range(8)], cycles=1)
    with pytest.raises(ValueError):
        line.spacing_error(time, waves, 0.9, 4e-9)


def test_lock_point_takes_the_band_nearest_its_middle():
    vd = np.linspace(-0.25, 0.25, 11)
    slow = 4.4e-9 * np.exp(-vd)
    fast = 3.9e-9 * np.exp(-vd)
    band, where = line.lock_point(vd, {0: fast, 1: slow}, 4e-9, 0.2)
    assert band == 0 and where == pytest.approx(np.log(3.9 / 4.0), abs=0.005)
    band, where = line.lock_point(vd, {0: slow, 1: fast}, 4e-9, 0.2)
    assert band == 1 and where == pytest.approx(np.log(3.9 / 4.0), abs=0.005)


def test_lock_point_outside_every_band_fails():
    vd = np.linspace(-0.25, 0.25, 11)
    with pytest.raises(ValueError):
        line.lock_point(vd, {0: 3e-9 * np.exp(-vd)}, 5e-9, 0.2)


def test_edge_delays_from_another_reference():
    rise = [0.5e-9 * (k + 1) for k in range(8)]
    time, waves = ramp_waves(rise, rise)
    shift = 200
    waves["v(ph0)"] = np.concatenate([np.zeros(shift), waves["v(in)"][:-shift]])
    delays = line.edge_delays(time, waves, 0.9, reference="v(ph0)")
    assert delays["rise"] == pytest.approx(np.array(rise) - 0.2e-9, abs=2e-12)
    with pytest.raises(KeyError):
        line.edge_delays(time, waves, 0.9, reference="v(ph9)")


def test_spacing_error_from_another_reference():
    ideal = [0.5e-9 * (k + 1) for k in range(8)]
    time, waves = periodic(ideal)
    waves["v(ph0)"] = waves["v(ph8)"]
    error, delay, spacings = line.spacing_error(time, waves, 0.9, 4e-9, reference="v(ph0)")
    assert error == pytest.approx(0, abs=2e-12)
    assert delay == pytest.approx(4e-9, abs=2e-12)


def periodic_waves(stage_rise, stage_fall, period=4e-9, cycles=8, edge=50e-12):
    """A periodic input and nine stages (ph0 first) with their own rising and falling delays."""
    time = np.arange(0, cycles * period, 1e-12)
    starts = 0.5e-9 + period * np.arange(cycles + 2)

    def wave(rise_shift, fall_shift):
        level = np.zeros_like(time)
        for start in starts:
            up = np.clip((time - start - rise_shift) / edge + 0.5, 0, 1)
            down = np.clip((time - start - period / 2 - fall_shift) / edge + 0.5, 0, 1)
            level = np.maximum(level, up - down)
        return 1.8 * level

    waves = {"v(in)": wave(0, 0)}
    for k, tap in enumerate(["ph0"] + line.TAPS):
        waves[f"v({tap})"] = wave(sum(stage_rise[:k + 1]), sum(stage_fall[:k + 1]))
    return time, waves


@pytest.mark.parametrize("scale", [0.8, 1.0, 1.25])
def test_periodic_delays_follow_a_line_longer_or_shorter_than_the_period(scale):
    rise = [0.3e-9] + [0.5e-9 * scale] * 8
    fall = [0.25e-9] + [0.47e-9 * scale] * 8
    delays = line.periodic_delays(*periodic_waves(rise, fall), 0.9)
    assert delays["rise"] == pytest.approx(np.cumsum(rise[1:]), abs=2e-12)
    assert delays["fall"] == pytest.approx(np.cumsum(fall[1:]), abs=2e-12)
    assert delays["duty"]["rise"][0] == pytest.approx(rise[0] + rise[1], abs=2e-12)
    assert delays["duty"]["fall"][-1] == pytest.approx(sum(fall), abs=2e-12)


def test_periodic_delays_need_running_taps():
    time, waves = periodic_waves([0.3e-9] + [0.5e-9] * 8, [0.3e-9] + [0.5e-9] * 8)
    waves["v(ph4)"] = np.zeros_like(time)
    with pytest.raises(ValueError):
        line.periodic_delays(time, waves, 0.9)
    short = time < 9e-9
    with pytest.raises(ValueError):
        line.periodic_delays(time[short], {name: value[short] for name, value in waves.items()}, 0.9)


def test_control_alters_split_vd_about_the_common_mode():
    assert line.control_alters(0.9, 0.1000004) == ["alter vcnt dc = 0.95", "alter vcntb dc = 0.85"]
    assert line.control_alters(0.9, -0.2) == ["alter vcnt dc = 0.8", "alter vcntb dc = 1"]
