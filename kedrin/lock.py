"""Phase error, lock and settling of the closed loop, from detector-input edge times."""

import numpy as np


def phase_errors(reference, feedback):
    """Each feedback edge against the nearest reference edge: positive when the feedback edge is late.

    Returns (times of the feedback edges, errors), both in seconds."""
    reference, feedback = np.sort(np.asarray(reference, float)), np.asarray(feedback, float)
    if reference.size < 2 or feedback.size < 1:
        raise ValueError("phase error needs two reference edges and one feedback edge or more")
    index = np.clip(np.searchsorted(reference, feedback), 1, reference.size - 1)
    before, after = reference[index - 1], reference[index]
    nearest = np.where(feedback - before < after - feedback, before, after)
    return feedback, feedback - nearest


def window(times, values, start, stop):
    """The values whose times lie in [start, stop)."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    keep = (times >= start) & (times < stop)
    return values[keep]


def settled(errors, cycles=20, tolerance=1e-12):
    """True when, over the last `cycles` errors, the error moves less than `tolerance` per cycle."""
    errors = np.asarray(errors, float)
    if errors.size < cycles + 1:
        raise ValueError(f"settling needs {cycles + 1} cycles or more, got {errors.size}")
    return bool(np.max(np.abs(np.diff(errors[-cycles - 1:]))) < tolerance)


def ripple(errors):
    """Peak-to-peak of the error, seconds."""
    errors = np.asarray(errors, float)
    if errors.size < 2:
        raise ValueError("ripple needs two errors or more")
    return float(np.max(errors) - np.min(errors))


def time_constant(times, errors, start, final):
    """Settling time constant after a step at `start`, fitted as ln|e - final| against time.

    Uses the span where |e - final| falls from 80 % to 10 % of its first value after the step."""
    times, errors = np.asarray(times, float), np.asarray(errors, float)
    after = times > start
    distance = np.abs(errors[after] - final)
    if distance.size < 4 or distance[0] <= 0:
        raise ValueError("no step to fit")
    top = distance[0]
    keep = (distance <= 0.8 * top) & (distance >= 0.1 * top)
    first = np.argmax(keep)
    stop = first + np.argmin(keep[first:]) if not keep[first:].all() else keep.size
    span = slice(first, stop)
    if stop - first < 3:
        raise ValueError("too few cycles between 80 % and 10 % of the step to fit")
    slope = np.polyfit(times[after][span], np.log(distance[span]), 1)[0]
    if slope >= 0:
        raise ValueError("the error does not decay after the step")
    return float(-1 / slope)
