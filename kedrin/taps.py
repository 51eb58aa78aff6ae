"""Taps of a locked line, recorded over one period and replayed as periodic sources."""

import numpy as np

from .waveform import crossings, following

LINE = [f"ph{k}" for k in range(9)]


def rise_delay(time, waves, level, start="v(ph0)", end="v(ph8)"):
    """Delay from the first rising edge of start to the first rising edge of end after it."""
    first = crossings(time, waves[start], level, "rise")
    if first.size == 0:
        raise ValueError(f"{start} never rises")
    delay = following(first[:1], crossings(time, waves[end], level, "rise"))[0]
    if not np.isfinite(delay):
        raise ValueError(f"{end} does not rise after {start}")
    return float(delay)


def lock_edges(time, waves, level, period, settle=1e-12):
    """Rising edges of ph0 to ph8 in the last whole cycle, each the first after the previous tap's.

    The same edges one cycle earlier must lie one period before, within settle, or the run has not settled.
    """
    starts = crossings(time, waves["v(ph0)"], level, "rise")
    cycles = []
    for start in starts[::-1]:
        edges = [start]
        for tap in LINE[1:]:
            later = following([edges[-1]], crossings(time, waves[f"v({tap})"], level, "rise"))[0]
            if not np.isfinite(later):
                break
            edges.append(edges[-1] + later)
        if len(edges) == len(LINE):
            cycles.append(np.array(edges))
        if len(cycles) == 2:
            break
    if len(cycles) < 2:
        raise ValueError("the run holds fewer than two whole cycles of ph0 to ph8")
    last, before = cycles
    drift = np.max(np.abs(last - before - period))
    if drift > settle:
        raise ValueError(f"the taps moved by {drift * 1e12:.2f} ps from one cycle to the next")
    return last


def quiet_time(time, waves, names, start, period, middle, tolerance, points=4000):
    """The time in [start, start + period) at which the named waves stand farthest from middle.

    Every wave's distance from middle is taken and the smallest of them scored. The answer is the centre of the
    longest stretch (around the cycle) that scores within tolerance of the best.
    """
    grid = start + period * np.arange(points) / points
    score = np.full(points, np.inf)
    for name in names:
        score = np.minimum(score, np.abs(np.interp(grid, time, waves[name]) - middle))
    if not np.all(np.isfinite(score)):
        raise ValueError("no wave to score")
    good = score >= score.max() - tolerance
    if good.all():
        return float(start)
    shift = int(np.argmin(good))
    turned = np.roll(good, -shift)
    best, length, run_start = (0, 0), 0, 0
    for index, flag in enumerate(np.append(turned, False)):
        if flag:
            if length == 0:
                run_start = index
            length += 1
        else:
            if length > best[1]:
                best = (run_start, length)
            length = 0
    centre = (best[0] + best[1] / 2 + shift) % points
    return float(start + period * centre / points)


def one_period(time, value, start, period):
    """Samples of one wave from start to start + period, with both ends interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if start < time[0] or start + period > time[-1]:
        raise ValueError(f"the window {start:g} s plus one period lies outside the run")
    inside = (time > start) & (time < start + period)
    x = np.concatenate([[start], time[inside], [start + period]])
    return x, np.interp(x, time, value)


def simplify(x, y, tolerance):
    """Indices of the points that keep a polyline within tolerance of every dropped point (Douglas-Peucker)."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.size < 2 or x.shape != y.shape or np.any(np.diff(x) <= 0):
        raise ValueError("x must rise and match y")
    keep = np.zeros(x.size, bool)
    keep[[0, -1]] = True
    stack = [(0, x.size - 1)]
    while stack:
        first, last = stack.pop()
        if last - first < 2:
            continue
        span = slice(first + 1, last)
        line = y[first] + (y[last] - y[first]) * (x[span] - x[first]) / (x[last] - x[first])
        error = np.abs(y[span] - line)
        worst = int(np.argmax(error))
        if error[worst] > tolerance:
            middle = first + 1 + worst
            keep[middle] = True
            stack += [(first, middle), (middle, last)]
    return np.nonzero(keep)[0]


def periodic(x, y, when):
    """Value at time when of the wave whose one period is the table x, y, repeated both ways."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    period = x[-1] - x[0]
    if x.size < 2 or not period > 0:
        raise ValueError("the table must span a positive period")
    return np.interp(x[0] + np.mod(np.asarray(when, float) - x[0], period), x, y)


def settled_near(x, y, when, vdd, margin, points=4000):
    """The time nearest to when, before or after, at which the periodic wave sits within margin of the rail on its side.

    Holding the wave from there leaves every mid-rail crossing before when in place and adds none after it.
    """
    period = x[-1] - x[0]
    offsets = period * np.arange(-points, points + 1) / points
    value = periodic(x, y, when + offsets)
    now = float(periodic(x, y, when))
    rail = value < margin if now < vdd / 2 else value > vdd - margin
    if not rail.any():
        raise ValueError("the wave never settles at a rail")
    nearest = np.argmin(np.where(rail, np.abs(offsets), np.inf))
    return float(when + offsets[nearest])


def next_vd(history, period, gain):
    """Control voltage for the next lock try from the (vd, delay) pairs so far.

    Newton on log delay with the sweep's gain for the first step, then the secant through the last two tries.
    """
    if not history or not gain > 0:
        raise ValueError("the search needs a try and a positive gain")
    vd, delay = history[-1]
    if not delay > 0:
        raise ValueError("delays must be positive")
    slope = -gain
    if len(history) > 1:
        vd_before, delay_before = history[-2]
        if vd != vd_before:
            measured = (np.log(delay) - np.log(delay_before)) / (vd - vd_before)
            if measured < 0:
                slope = measured
    return float(vd - np.log(delay / period) / slope)
