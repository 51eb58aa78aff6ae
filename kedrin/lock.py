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
    """True when, over the last `cycles` errors, the error drifts by less than `tolerance` per cycle.

    The drift is the slope of a straight line fitted to those errors, so a steady ripple from cycle
    to cycle (reported on its own as ripple) does not count as movement, while a loop still settling does."""
    errors = np.asarray(errors, float)
    if errors.size < cycles:
        raise ValueError(f"settling needs {cycles} cycles or more, got {errors.size}")
    if not np.all(np.isfinite(errors[-cycles:])):
        raise ValueError("phase errors hold nan or inf")
    slope = np.polyfit(np.arange(cycles), errors[-cycles:], 1)[0]
    return bool(abs(slope) < tolerance)


def ripple(errors):
    """Peak-to-peak of the error, seconds."""
    errors = np.asarray(errors, float)
    if errors.size < 2:
        raise ValueError("ripple needs two errors or more")
    return float(np.max(errors) - np.min(errors))


def time_constant(times, errors, start, final):
    """Settling time constant after a step at `start`, fitted as ln|e - final| against time.

    A delay-locked loop sees a reference phase step as one large error, after which the loop's own
    correction decays. The fit starts on the cycle after the largest error and uses the span where
    |e - final| falls from 80 % to 10 % of its value there."""
    times, errors = np.asarray(times, float), np.asarray(errors, float)
    after = times > start
    times, distance = times[after], np.abs(errors[after] - final)
    if distance.size < 4:
        raise ValueError("no step to fit")
    peak = int(np.argmax(distance))
    times, distance = times[peak + 1:], distance[peak + 1:]
    if distance.size < 3 or distance[0] <= 0:
        raise ValueError("nothing follows the step's largest error")
    top = distance[0]
    keep = (distance <= 0.8 * top) & (distance >= 0.1 * top)
    first = int(np.argmax(keep))
    stop = first + int(np.argmin(keep[first:])) if not keep[first:].all() else keep.size
    if not keep[first] or stop - first < 3:
        raise ValueError("too few cycles between 80 % and 10 % of the step to fit")
    slope = np.polyfit(times[first:stop], np.log(distance[first:stop]), 1)[0]
    if slope >= 0:
        raise ValueError("the error does not decay after the step")
    return float(-1 / slope)


def decay_ratio(times, errors, step_time, cycles=20):
    """Per-cycle ratio of the error after a reference phase step, taken against the pre-step mean.

    The step's own cycle, the largest departure, is skipped: the loop's correction of it is what
    decays. Pairs of cycles are averaged so that a two-cycle ripple cancels, and only pairs whose
    departure is above three times the pre-step ripple enter the fit of ln|departure| against the
    pair index. Returns (ratio, first departure after the step in seconds, pairs fitted).
    beta = 1 - ratio is the loop's per-cycle correction."""
    times, errors = np.asarray(times, float), np.asarray(errors, float)
    if times.shape != errors.shape or not np.all(np.isfinite(errors)):
        raise ValueError("times and errors must be equal, finite arrays")
    before = errors[times < step_time]
    if before.size < cycles:
        raise ValueError(f"the step needs {cycles} settled cycles before it, got {before.size}")
    before = before[-cycles:]
    mean, floor = float(np.mean(before)), 3 * ripple(before)
    departure = errors[times > step_time] - mean
    if departure.size < 6:
        raise ValueError("too few cycles after the step")
    departure = departure[int(np.argmax(np.abs(departure[:4]))) + 1:]
    ratio, keep = pair_fit(departure, floor, f"cycles above three times the ripple ({floor * 1e12:.2f} ps)", "error")
    return ratio, float(departure[0]), keep


def pair_fit(series, floor, above, what):
    """Per-cycle ratio of a decaying series: pairs of cycles averaged (a two-cycle ripple cancels), the leading pairs
    above `floor` and of one sign kept, ln|pair| fitted against the pair index. Returns (ratio, pairs kept)."""
    pairs = series[:series.size // 2 * 2].reshape(-1, 2).mean(axis=1)
    keep = 0
    while keep < pairs.size and abs(pairs[keep]) > floor and np.sign(pairs[keep]) == np.sign(pairs[0]):
        keep += 1
    if keep < 2:
        raise ValueError(f"fewer than two pairs of {above}")
    slope = np.polyfit(np.arange(keep), np.log(np.abs(pairs[:keep])), 1)[0]
    ratio = float(np.exp(slope / 2))
    if not 0 < ratio < 1:
        raise ValueError(f"the {what} does not decay after the step (ratio {ratio:.3f} a cycle)")
    return ratio, keep


def increment_ratio(times, values, step_time, cycles=20):
    """Per-cycle ratio after a reference phase step, from the decay of the increments from one cycle to the next.

    In a first-order loop every departure from the lock point decays by the same ratio a cycle, so
    v[n] = v_lock + A r^n after the step and the increment v[n+1] - v[n] = A (r - 1) r^n decays by r as well:
    neither the lock point nor what is left of the settling before the step enters the fit. The step's own cycle,
    the largest increment among the first four, is skipped. Pairs of increments are averaged so that a two-cycle
    ripple cancels, and only pairs above three times the peak-to-peak of the `cycles` increments before the step,
    all of one sign, enter the fit of ln|pair| against the pair index.
    Returns (ratio, first increment after the step's own, pairs fitted)."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    if times.shape != values.shape or times.ndim != 1 or not np.all(np.isfinite(values)) or not np.all(np.isfinite(times)):
        raise ValueError("times and values must be equal, finite one-dimensional arrays")
    before = values[times < step_time]
    if before.size < cycles + 1:
        raise ValueError(f"the step needs {cycles + 1} cycles before it, got {before.size}")
    floor = 3 * ripple(np.diff(before[-cycles - 1:]))
    increments = np.diff(np.concatenate([before[-1:], values[times > step_time]]))
    if increments.size < 6:
        raise ValueError("too few cycles after the step")
    increments = increments[int(np.argmax(np.abs(increments[:4]))) + 1:]
    ratio, keep = pair_fit(increments, floor, f"increments above three times their ripple before the step ({floor:.3g})",
                           "increment")
    return ratio, float(increments[0]), keep


def flag_window(times, rises, stop, count):
    """Indices of the first `count` comparisons after the lock flag's last rise before `stop`.

    A flag that never rose, or rose too late for `count` comparisons before `stop`, raises: lock cannot be judged
    then, and the caller must fail."""
    times = np.asarray(times, float)
    rises = [when for when in rises if when < stop]
    if not rises:
        raise ValueError(f"the lock flag never rose before {stop * 1e9:.1f} ns")
    inside = np.flatnonzero((times > rises[-1]) & (times < stop))
    if inside.size < count:
        raise ValueError(f"the lock flag rose at {rises[-1] * 1e9:.1f} ns, {inside.size} comparisons before "
                         f"{stop * 1e9:.1f} ns, and lock needs {count}")
    return inside[:count]


def judge(times, errors, vd, half, rises, held, stop, count, tolerance=1e-12):
    """Lock over the first `count` comparisons after the flag rose: the error settled, vd inside +-half, and the flag
    high throughout (held(start, stop) gives that from the event trace). Returns (figures, window indices)."""
    times, errors, vd = (np.asarray(value, float) for value in (times, errors, vd))
    if not times.size == errors.size == vd.size:
        raise ValueError("times, errors and vd must be equal arrays")
    window = flag_window(times, rises, stop, count)
    still = settled(errors[window], count, tolerance)
    inside = bool(np.all(np.abs(vd[window]) < half))
    flag = bool(held(times[window[0]], times[window[-1]]))
    return {"locked": float(still and inside and flag), "settled": float(still), "vd_inside": float(inside),
            "lock_held": float(flag), "window_start_ns": float(times[window[0]]) * 1e9}, window


def buffer_skew(port, buffered, before, count, period):
    """Signed skew of the detector's two buffers over the last `count` comparisons before `before`: the error after
    the buffers minus the error at the ports, comparison by comparison. port and buffered are (edges, errors) of the
    feedback edges; each buffered edge must follow its port edge by less than half a period."""
    (port_edges, port_errors), (buffered_edges, buffered_errors) = [(np.asarray(edges, float), np.asarray(errors, float))
                                                                    for edges, errors in (port, buffered)]
    kept = port_edges < before
    port_edges, port_errors = port_edges[kept][-count:], port_errors[kept][-count:]
    if port_edges.size < count:
        raise ValueError(f"{port_edges.size} comparisons at the ports before the step, fewer than {count}")
    index = np.searchsorted(buffered_edges, port_edges)
    if np.any(index >= buffered_edges.size):
        raise ValueError("a comparison at the ports has no buffered edge after it")
    lag = buffered_edges[index] - port_edges
    if np.any(lag >= period / 2):
        raise ValueError("a buffered edge lags its port edge by half a period or more")
    differences = buffered_errors[index] - port_errors
    if not np.all(np.isfinite(differences)):
        raise ValueError("phase errors hold nan or inf")
    return float(np.mean(differences))


def period_counts(reference, edges, period):
    """Edges in each reference period, counted in windows of one period centred on the edges' own mean phase against
    the reference, so that an output whose edges sit next to a reference edge is not counted twice in one period and
    none in the next. Returns one count for each reference edge."""
    reference, edges = np.asarray(reference, float), np.sort(np.asarray(edges, float))
    if reference.size < 1 or period <= 0 or not (np.all(np.isfinite(reference)) and np.all(np.isfinite(edges))):
        raise ValueError("counting needs reference edges, finite edge times and a period")
    near = edges[(edges > reference[0] - period / 2) & (edges < reference[-1] + period / 2)]
    if near.size == 0:
        return np.zeros(reference.size, int)
    angle = 2 * np.pi * (near - reference[0]) / period
    centre = np.arctan2(np.mean(np.sin(angle)), np.mean(np.cos(angle))) * period / (2 * np.pi)
    bounds = np.concatenate([reference + centre - period / 2, reference[-1:] + centre + period / 2])
    return np.diff(np.searchsorted(edges, bounds))
