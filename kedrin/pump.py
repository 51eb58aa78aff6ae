"""Charge-pump measurements: line currents and their match, leak, charge per cycle, comparator trips."""

import numpy as np

from . import waveform


def _table(values, points, name):
    array = np.asarray(values, float)
    if array.shape != (points, 2):
        raise ValueError(f"{name} must hold one (vcnt, vcntb) pair for each of the {points} vd points")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds nan or inf")
    return array


def _window(vd, window):
    vd = np.asarray(vd, float)
    if vd.ndim != 1 or vd.size < 5:
        raise ValueError("the window needs five vd points or more")
    if np.any(np.diff(vd) <= 0):
        raise ValueError("vd points must rise")
    if vd[0] > -window + 1e-9 or vd[-1] < window - 1e-9:
        raise ValueError(f"vd points {vd[0]:g} to {vd[-1]:g} V do not span the window of +-{window:g} V")
    return vd


def line_currents(vd, idle, up, down, window):
    """Pump currents on each line from the holding sources' currents (A, positive into the line).

    idle, up and down are (points, 2) arrays of the currents that the pump drives into vcnt and vcntb
    with no switch, the up switch and the down switch held on. Returns (vd, i_up, i_down, mismatch_pct),
    each current as a positive magnitude and the mismatch as |I_up - I_down| / mean, column 0 vcnt, 1 vcntb.
    """
    vd = _window(vd, window)
    idle, up, down = (_table(values, vd.size, name) for values, name in ((idle, "idle"), (up, "up"), (down, "down")))

    # up sources into vcnt and sinks from vcntb, down the opposite
    i_up = (up - idle) * np.array([1.0, -1.0])
    i_down = (down - idle) * np.array([-1.0, 1.0])
    if np.any(i_up <= 0) or np.any(i_down <= 0):
        raise ValueError("a switch held on moved a line the wrong way or not at all")
    mismatch = 100 * np.abs(i_up - i_down) / ((i_up + i_down) / 2)
    return vd, i_up, i_down, mismatch


def leak(vd, held, window):
    """Differential leak at each vd point, (I_vcnt - I_vcntb) / 2 (A, positive where it pushes vd up).

    held is a (points, 2) array of the currents that the pump drives into vcnt and vcntb while only vd is held and
    the CMFB sets the common mode. The two must cancel: with the common mode held, the CMFB's offset current would
    reach the lines through the copies' mismatch and read as leak."""
    vd = _window(vd, window)
    held = _table(held, vd.size, "held")
    stray = np.abs(held.sum(axis=1))
    if np.any(stray > 1e-9 + 1e-3 * np.abs(held).max()):
        raise ValueError(f"the line currents do not cancel (up to {stray.max():.3g} A), so the common mode was held")
    return (held[:, 0] - held[:, 1]) / 2


def mismatch_error(leak_current, i_up, i_down, period, reset):
    """Standing phase error (s) at each vd point that the leak and the up/down mismatch need,
    (|L| T + |I_up - I_down| t_reset) / I, with the worse line's mismatch and I the mean pump current there."""
    leak_current = np.asarray(leak_current, float)
    i_up, i_down = np.asarray(i_up, float), np.asarray(i_down, float)
    if leak_current.ndim != 1 or i_up.shape != (leak_current.size, 2) or i_down.shape != i_up.shape:
        raise ValueError("leak needs one value and each current one (vcnt, vcntb) pair for every vd point")
    if not all(np.all(np.isfinite(values)) for values in (leak_current, i_up, i_down)):
        raise ValueError("leak or currents hold nan or inf")
    if np.any(i_up <= 0) or np.any(i_down <= 0) or period <= 0 or reset <= 0:
        raise ValueError("currents, period and reset pulse must be positive")
    current = (i_up + i_down).mean(axis=1) / 2
    return (np.abs(leak_current) * period + np.abs(i_up - i_down).max(axis=1) * reset) / current


def charge_per_cycle(time, current, start, stop, period):
    """Mean charge per cycle of current between start and stop, which must span whole cycles."""
    cycles = (stop - start) / period
    if cycles < 1 or abs(cycles - round(cycles)) > 1e-3:
        raise ValueError(f"{start:g} to {stop:g} s is not a whole number of {period:g} s cycles")
    return waveform.average(time, current, start, stop) * (stop - start) / round(cycles)


def settling(time, value, start, stop, target, tolerance):
    """Time of the last sample in start..stop outside target +- tolerance, or start if none is; fails if that is the window's end."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or not np.all(np.isfinite(value)):
        raise ValueError("time and value must be equal, finite arrays")
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise ValueError(f"no samples between {start:g} and {stop:g} s")
    outside = np.nonzero(inside & (np.abs(value - target) > tolerance))[0]
    if outside.size == 0:
        return float(start)
    if outside[-1] == np.nonzero(inside)[0][-1]:
        raise ValueError(f"the waveform is still outside {target:g} +- {tolerance:g} at {stop:g} s")
    return float(time[outside[-1]])


def trips(time, vd, output, level):
    """vd at the comparator's rising and falling output edges, each as an array."""
    time, vd, output = (np.asarray(values, float) for values in (time, vd, output))
    if not time.shape == vd.shape == output.shape:
        raise ValueError("time, vd and output must be equal arrays")
    found = {}
    for edge in ("rise", "fall"):
        when = waveform.crossings(time, output, level, edge)
        if when.size == 0:
            raise ValueError(f"the comparator output never crosses {level:g} V on a {edge}")
        found[edge] = np.interp(when, time, vd)
    return found["rise"], found["fall"]


def inner(trip_points, side):
    """The trip point nearest vd = 0, which narrows the window most: the lowest on the fast side, the highest on the slow side."""
    points = np.asarray(trip_points, float).ravel()
    if points.size == 0 or not np.all(np.isfinite(points)):
        raise ValueError("no trip points")
    if side == "fast":
        return float(points.min())
    if side == "slow":
        return float(points.max())
    raise ValueError(f"side must be fast or slow, not {side!r}")


def power_up_settling(time, fast, slow, supply, ready):
    """Time after ready (the supply at its level) at which vd_fast and vd_slow last fell from high, 0 if neither was
    high after it. With preset holding vd inside W both must read low. Each output is read against half the supply.
    Fails if either is high at the run's end, or fell so late that the run does not show it low for as long again."""
    time, fast, slow, supply = (np.asarray(values, float) for values in (time, fast, slow, supply))
    if not time.shape == fast.shape == slow.shape == supply.shape or time.ndim != 1 or time.size < 2:
        raise ValueError("time, vd_fast, vd_slow and the supply must be equal arrays")
    if not all(np.all(np.isfinite(values)) for values in (time, fast, slow, supply)):
        raise ValueError("a waveform holds nan or inf")
    if not time[0] <= ready < time[-1]:
        raise ValueError(f"the supply's ready time {ready:g} s lies outside the run")
    after = time >= ready
    last = ready
    for output in (fast, slow):
        high = output > supply / 2
        if high[-1]:
            raise ValueError("a comparator still reads high at the run's end")
        if np.any(high & after):
            index = np.nonzero(high & after)[0][-1]
            t0, t1 = time[index], time[index + 1]
            v0, v1 = output[index] - supply[index] / 2, output[index + 1] - supply[index + 1] / 2
            last = max(last, t0 + v0 * (t1 - t0) / (v0 - v1))
    if last - ready > (time[-1] - ready) / 2:
        raise ValueError(f"the comparators last fell {(last - ready) * 1e9:.1f} ns after the supply, too late in a "
                         f"{(time[-1] - ready) * 1e9:.1f} ns run to show that they stay low")
    return float(last - ready)
