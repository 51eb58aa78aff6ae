"""Pulse widths, runts and code steps from ngspice waveforms."""

import numpy as np

from .waveform import crossings


def pulses(time, value, level):
    """(start, width) of every whole high pulse: a rising crossing of level and the falling one after it."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            found.append((float(rise), float(later[0] - rise)))
    return found


def runts(time, value, low, high):
    """Start times of excursions that rise through low but fall back below it without reaching high."""
    if not low < high:
        raise ValueError(f"runt levels must rise: low {low:g}, high {high:g}")
    time, value = np.asarray(time, float), np.asarray(value, float)
    starts = crossings(time, value, low, "rise")
    ends = crossings(time, value, low, "fall")
    found = []
    for start in starts:
        later = ends[ends > start]
        stop = later[0] if later.size else time[-1]
        inside = (time >= start) & (time <= stop)
        if later.size and not np.any(value[inside] >= high):
            found.append(float(start))
    return found


def shortest_pct(widths, period):
    """The shortest width as a percentage of period."""
    widths = np.asarray(widths, float)
    if widths.size == 0:
        raise ValueError("no pulse to measure")
    if not period > 0 or not np.all(np.isfinite(widths)):
        raise ValueError("widths and period must be finite and the period positive")
    return float(100 * widths.min() / period)


def steps(delays):
    """Step sizes of a delay-against-code table, and how many of them are not positive."""
    delays = np.asarray(delays, float)
    if delays.size < 2:
        raise ValueError("a step needs two codes or more")
    if not np.all(np.isfinite(delays)):
        raise ValueError("delay table holds nan or inf")
    step = np.diff(delays)
    return step, int(np.count_nonzero(step <= 0))


def gray(code):
    """Gray code of a binary code."""
    if code < 0:
        raise ValueError("codes are not negative")
    return code ^ (code >> 1)
