"""Pulse widths, correction signs and clock edges of the detector and reference buffer benches."""

import numpy as np

from . import waveform

RAISE, LOWER = 1, -1


def pulses(time, value, level, start=0.0):
    """(rise time, width) of every whole high pulse that rises at or after start."""
    rises = waveform.crossings(time, value, level, "rise")
    falls = waveform.crossings(time, value, level, "fall")
    rises = rises[rises >= start]
    widths = waveform.following(rises, falls)
    whole = np.isfinite(widths)
    return rises[whole], widths[whole]


def comparisons(time, up, dn, level, start=0.0, tolerance=50e-12):
    """Each comparison as (first rise, up width, dn width), in time order.

    The up and dn pulses of one comparison end together on the shared reset, so pulses are
    grouped by their falling edges. A pulse with no partner is a comparison whose other width is 0.
    """
    events = []
    for name, value in (("up", up), ("dn", dn)):
        rises, widths = pulses(time, value, level, start)
        events += [(rise + width, rise, width, name) for rise, width in zip(rises, widths)]
    events.sort()
    found = []
    for end, rise, width, name in events:
        if found and end - found[-1]["end"] <= tolerance and found[-1][name] is None:
            group = found[-1]
        else:
            group = {"end": end, "rise": rise, "up": None, "dn": None}
            found.append(group)
        group[name] = width
        group["rise"] = min(group["rise"], rise)
    return [(group["rise"], group["up"] or 0.0, group["dn"] or 0.0) for group in found]


def correction(up_width, dn_width):
    """RAISE (raise vd, the line is slow) when up is the wider pulse, LOWER when dn is, 0 for a tie."""
    return int(np.sign(up_width - dn_width))


def expected(delay, period):
    """The correction a line of this delay needs: RAISE when it is longer than one period."""
    if np.isclose(delay, period, rtol=1e-6, atol=0):
        raise ValueError("a line of exactly one period needs no correction")
    return RAISE if delay > period else LOWER


def sign_errors(found, delay, period, count=3):
    """Wrong or missing signs among the first count comparisons after release."""
    if count < 1:
        raise ValueError("count must be 1 or more")
    want = expected(delay, period)
    signs = [correction(up, dn) for _, up, dn in found[:count]]
    return sum(sign != want for sign in signs) + (count - len(signs))


def transitions(time, value, vdd, edge="rise", start=0.0):
    """20 to 80 % times of the rising or falling edges that begin at or after start."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    first, last = (0.2 * vdd, 0.8 * vdd) if edge == "rise" else (0.8 * vdd, 0.2 * vdd)
    begins = waveform.crossings(time, value, first, edge)
    begins = begins[begins >= start]
    times = waveform.following(begins, waveform.crossings(time, value, last, edge))
    times = times[np.isfinite(times)]
    if times.size == 0:
        raise ValueError(f"no whole {edge} edge after {start:g} s")
    return times


def spread(values):
    """Largest minus smallest of a {name: value} table, with the names of the two ends."""
    if len(values) < 2:
        raise ValueError("a spread needs two values or more")
    if not all(np.isfinite(list(values.values()))):
        raise ValueError(f"non-finite value in {values}")
    slowest = max(values, key=values.get)
    fastest = min(values, key=values.get)
    return values[slowest] - values[fastest], slowest, fastest
