"""Output spacing, interpolator DNL and the choice of trim codes."""

import numpy as np

from . import waveform

PHASES = 8
STEPS = 32
CLAMP = 8
CARRIES = (8, 16, 24)


def nearest_offset(time, early, late, level, after, before=np.inf):
    """Time from each rising edge of early between after and before to the nearest rising edge of late, their mean
    and each of them. A positive offset means late trails early.
    """
    starts = waveform.crossings(time, early, level, "rise")
    ends = waveform.crossings(time, late, level, "rise")
    starts = starts[(starts >= after) & (starts < before)]
    if starts.size == 0 or ends.size == 0:
        raise ValueError(f"no rising edges to align between {after:.4e} and {before:.4e} s")
    offsets = np.array([ends[np.argmin(np.abs(ends - start))] - start for start in starts])
    return float(np.mean(offsets)), offsets


def cycle_edges(time, waves, names, level, after):
    """Rising edges of the outputs in turn, then the first output's next edge.

    The first output's edge is its first at or after `after`, and every later edge is the first after the one before,
    because an output's edge can land past the next tap's. Returns len(names) + 1 times.
    """
    edges = []
    for name in list(names) + [names[0]]:
        if name not in waves:
            raise ValueError(f"no waveform {name}")
        found = waveform.crossings(time, waves[name], level, "rise")
        start = edges[-1] if edges else after
        later = found[found > start] if edges else found[found >= start]
        if later.size == 0:
            raise ValueError(f"{name} has no rising edge after {start:.4e} s")
        edges.append(float(later[0]))
    return np.array(edges)


def spacing_errors(edges, period):
    """Signed error of every adjacent spacing against period / 8, from cycle_edges' times (the last pair wraps)."""
    edges = np.asarray(edges, float)
    if edges.size != PHASES + 1 or not np.all(np.isfinite(edges)):
        raise ValueError(f"need {PHASES + 1} finite edge times")
    if not period > 0:
        raise ValueError("period must be positive")
    spacings = np.diff(edges)
    if np.any(spacings <= 0):
        raise ValueError("output edges are out of order")
    return spacings - period / PHASES


def worst(errors):
    """The largest magnitude among signed errors, and its index."""
    errors = np.asarray(errors, float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("errors must be finite and not empty")
    index = int(np.argmax(np.abs(errors)))
    return float(abs(errors[index])), index


def dnl(delays, lsb):
    """DNL in LSB of a delay-against-code table taken at consecutive codes: each step over lsb, less one."""
    delays = np.asarray(delays, float)
    if delays.ndim != 1 or delays.size < 2 or not np.all(np.isfinite(delays)):
        raise ValueError("a DNL needs two finite delays or more")
    if not lsb > 0:
        raise ValueError("LSB must be positive")
    return np.diff(delays) / lsb - 1.0


def carry_offsets(delays, carries=CARRIES):
    """Each carry's step less the step before it and less the step after it, one row per carry.

    delays holds the delay at codes 0, 1, 2 and on, and a carry into code c is the step from c - 1 to c.
    """
    delays = np.asarray(delays, float)
    if delays.ndim != 1 or not np.all(np.isfinite(delays)):
        raise ValueError("delays must be a finite table")
    if min(carries) < 2 or delays.size < max(carries) + 2:
        raise ValueError(f"{delays.size} delays do not reach the steps on both sides of codes {carries}")
    step = np.diff(delays)
    return np.array([[step[code - 1] - step[code - 2], step[code - 1] - step[code]] for code in carries])


def last_delays(time, tap, out, level, count=2):
    """Delay from each of the last count rising edges of tap to the next rising edge of out, oldest first."""
    starts = waveform.crossings(time, tap, level, "rise")
    if starts.size < count:
        raise ValueError(f"the tap has {starts.size} rising edges, not {count}")
    delays = waveform.following(starts[-count:], waveform.crossings(time, out, level, "rise"))
    if not np.all(np.isfinite(delays)):
        raise ValueError("the output has no rising edge after the tap's last one")
    if starts.size > 1 and np.any(delays >= np.min(np.diff(starts))):
        raise ValueError("the output missed a cycle of the tap")
    return delays


def targets(edges, period, step, nominal, reach, clamp=CLAMP):
    """Codes that would place the untrimmed outputs evenly, from cycle_edges' times at the nominal code.

    Each output moves by its distance from an even ring (the ring's common offset is free, so the moves sum to
    zero) at step seconds a code. Pairs k and k + 4 are drawn together to within clamp, and every target keeps
    reach codes of room on both sides.
    """
    edges = np.asarray(edges, float)
    if edges.size != PHASES + 1 or not np.all(np.isfinite(edges)):
        raise ValueError(f"need {PHASES + 1} finite edge times")
    if not step > 0 or not period > 0:
        raise ValueError("step and period must be positive")
    places = edges[:PHASES] - np.arange(PHASES) * period / PHASES
    codes = nominal + np.round((places.mean() - places) / step).astype(int)
    half = PHASES // 2
    for k in range(half):
        excess = abs(codes[k] - codes[k + half]) - clamp
        if excess > 0:
            move = int(np.sign(codes[k] - codes[k + half])) * ((excess + 1) // 2)
            codes[k] -= move
            codes[k + half] += move
    return np.clip(codes, reach, STEPS - 1 - reach)


def pair_errors(times, period):
    """Spacing errors of every adjacent pair for every code pair.

    times[k, j] is output k's edge at its j-th code, all against one reference. Returns errors[k, i, j], the
    error of the spacing from output k at code i to output k + 1 at code j; the last output pairs with the first
    one period later.
    """
    times = np.asarray(times, float)
    if times.ndim != 2 or times.shape[0] != PHASES or times.shape[1] < 1 or not np.all(np.isfinite(times)):
        raise ValueError(f"times must be a finite {PHASES} by n table")
    following = np.roll(times, -1, axis=0)
    following[-1] += period
    return following[:, None, :] - times[:, :, None] - period / PHASES


def choose(times, codes, period, clamp=CLAMP):
    """Codes that minimise the worst adjacent spacing error: (codes, column picked for each output, worst error).

    times[k, j] is output k's edge at codes[k, j], against one reference. The codes of outputs k and k + 4 may
    differ by at most clamp. The search is exact: outputs k and k + 4 form one state, so the ring of eight is a
    chain of four states closed on the first. Ties go to the least sum of squared errors.
    """
    times = np.asarray(times, float)
    codes = np.asarray(codes)
    if codes.shape != times.shape or not np.issubdtype(codes.dtype, np.integer):
        raise ValueError("codes must be integers in a table the shape of times")
    signed = pair_errors(times, period)
    errors = np.abs(signed)
    half, count = PHASES // 2, times.shape[1]
    size = count * count

    # a state is (column of output k, column of output k + 4), flattened
    valid = [(np.abs(codes[k][:, None] - codes[k + half][None, :]) <= clamp).reshape(size) for k in range(half)]
    steps = [np.maximum(errors[k][:, None, :, None], errors[k + half][None, :, None, :]).reshape(size, size)
             for k in range(half - 1)]
    squares = [(errors[k][:, None, :, None] ** 2 + errors[k + half][None, :, None, :] ** 2).reshape(size, size)
               for k in range(half - 1)]
    closing = np.maximum(errors[half - 1][:, None, None, :], errors[-1][None, :, :, None]).reshape(size, size)
    closing_squares = (errors[half - 1][:, None, None, :] ** 2 + errors[-1][None, :, :, None] ** 2).reshape(size, size)

    def solve(limit):
        """Least worst error (limit None), or least sum of squares with every error within limit."""
        best, best_path = np.inf, None
        for start in np.flatnonzero(valid[0]):
            value = np.full(size, np.inf)
            value[start] = 0.0
            back = []
            for k in range(half - 1):
                if limit is None:
                    total = np.maximum(value[:, None], steps[k])
                else:
                    total = value[:, None] + np.where(steps[k] <= limit, squares[k], np.inf)
                total[:, ~valid[k + 1]] = np.inf
                back.append(np.argmin(total, axis=0))
                value = total[back[-1], np.arange(size)]
            if limit is None:
                final = np.maximum(value, closing[:, start])
            else:
                final = value + np.where(closing[:, start] <= limit, closing_squares[:, start], np.inf)
            last = int(np.argmin(final))
            if final[last] < best:
                path = [last]
                for pointer in reversed(back):
                    path.append(int(pointer[path[-1]]))
                best, best_path = float(final[last]), path[::-1]
        if best_path is None:
            raise ValueError("no choice of codes meets the clamp")
        return best, best_path

    least, _ = solve(None)
    _, path = solve(least * (1 + 1e-9))
    picks = np.zeros(PHASES, int)
    for k, state in enumerate(path):
        picks[k], picks[k + half] = divmod(state, count)
    predicted = signed[np.arange(PHASES), picks, np.roll(picks, -1)]
    return codes[np.arange(PHASES), picks], picks, float(np.max(np.abs(predicted)))
