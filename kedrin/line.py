"""Delay-line figures: edge delays, the band table, overlap, delay gain and tap spacing."""

import numpy as np

from . import waveform

TAPS = [f"ph{k}" for k in range(1, 9)]


def control_alters(common, vd):
    """ngspice alter commands that set the control lines to vd (rounded to a microvolt) around common (V)."""
    vd = float(f"{vd:.6f}")
    return [f"alter vcnt dc = {common + vd / 2:.9g}", f"alter vcntb dc = {common - vd / 2:.9g}"]


def edge_delays(time, waves, level, reference="v(in)"):
    """Delay from the first rising and the first falling edge of the reference to the same edge of every tap.

    Returns {"rise": [8 delays], "fall": [8 delays]} in seconds. A tap that never follows raises.
    """
    return {edge: tap_delays(time, waves, level, reference, edge) for edge in ("rise", "fall")}


def rise_delays(time, waves, level, reference="v(in)"):
    """edge_delays for the rising edge alone, {"rise": [8 delays]}, from a run that may end before the input falls."""
    return {"rise": tap_delays(time, waves, level, reference, "rise")}


def tap_delays(time, waves, level, reference, edge):
    """Delay from the first edge of the reference to the first like edge of every tap after it, in seconds."""
    starts = waveform.crossings(time, waves[reference], level, edge)
    if starts.size < 1:
        raise ValueError(f"{reference} has no {edge} edge")
    row = []
    for tap in TAPS:
        ends = waveform.crossings(time, waves[f"v({tap})"], level, edge)
        delay = waveform.following(starts[:1], ends)[0]
        if not np.isfinite(delay):
            raise ValueError(f"{tap} has no {edge} edge after the input's")
        row.append(delay)
    if np.any(np.diff(row) <= 0):
        raise ValueError(f"tap {edge} edges are out of order: {np.array(row) * 1e12} ps")
    return row


def window_values(vd, values, low, high):
    """Values at low and high and at every sample between them, linearly interpolated at the ends."""
    vd, values = np.asarray(vd, float), np.asarray(values, float)
    if vd.size < 2 or vd.shape != values.shape or np.any(np.diff(vd) <= 0):
        raise ValueError("vd must rise and match the values")
    if low < vd[0] - 1e-9 or high > vd[-1] + 1e-9:
        raise ValueError(f"window {low} to {high} V lies outside the sweep {vd[0]} to {vd[-1]} V")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("delays must be positive numbers")
    inside = values[(vd > low) & (vd < high)]
    return np.concatenate([[np.interp(low, vd, values)], inside, [np.interp(high, vd, values)]])


def band_range(vd, delay, vlock):
    """(fmin, fmax) of one band in Hz over vd from -vlock to +vlock."""
    span = window_values(vd, delay, -vlock, vlock)
    return 1.0 / span.max(), 1.0 / span.min()


def overlap_pct(faster, slower):
    """Shared frequency range of two bands over the narrower band's range, in percent.

    Each band is (fmin, fmax). No shared range gives a negative figure: the gap over the narrower range.
    """
    (low_a, high_a), (low_b, high_b) = faster, slower
    if high_a <= low_a or high_b <= low_b:
        raise ValueError("a band's fmax must exceed its fmin")
    shared = min(high_a, high_b) - max(low_a, low_b)
    return 100.0 * shared / min(high_a - low_a, high_b - low_b)


def band_ratio(vd, delay, vwin):
    """Slowest over fastest line delay of one band over vd from -vwin to +vwin."""
    span = window_values(vd, delay, -vwin, vwin)
    return span.max() / span.min()


def range_figures(vd, delays, vlock, vwin):
    """The four bands' range figures from each band's rising line delay against vd. delays is {band: D(vd)}.

    Returns ranges {band: (fmin, fmax)} over +-vlock, the overlap of each band with the next in percent, each band's
    ratio over +-vwin, and the worst of them as fmin, fmax, overlap_min and ratio_max.
    """
    bands = list(range(len(delays)))
    if set(delays) != set(bands) or len(bands) < 2:
        raise ValueError(f"need bands 0, 1, ... with none missing, got {list(delays)}")
    ranges = {band: band_range(vd, delays[band], vlock) for band in bands}
    overlaps = [overlap_pct(ranges[band], ranges[band + 1]) for band in bands[:-1]]
    ratios = [band_ratio(vd, delays[band], vwin) for band in bands]
    return dict(ranges=ranges, overlaps=overlaps, ratios=ratios,
                fmin=min(low for low, _ in ranges.values()), fmax=max(high for _, high in ranges.values()),
                overlap_min=min(overlaps), ratio_max=max(ratios))


def delay_gain(vd, delay, vwin):
    """Relative delay gain -(1/D) dD/dvd in 1/V at each sample inside the window, by centred differences.

    The sign is turned so that a delay falling with vd gives a positive gain.
    """
    vd, delay = np.asarray(vd, float), np.asarray(delay, float)
    window_values(vd, delay, -vwin, vwin)
    slope = np.gradient(np.log(delay), vd)
    inside = (vd >= -vwin - 1e-9) & (vd <= vwin + 1e-9)
    return -slope[inside]


def duty_pct(rise, fall, period):
    """Duty cycle of a tap for a 50 % input of the given period, from its rise and fall delays."""
    if period <= 0:
        raise ValueError("period must be positive")
    return 50.0 + 100.0 * (fall - rise) / period


def spacing_error(time, waves, level, period, reference="v(in)"):
    """Worst |spacing - T/8| over the eight tap spacings of the last whole cycle, the line delay and the spacings, in seconds.

    Each tap's edge is the first after the previous tap's, because at lock ph8 lands on the next reference edge.
    The eighth spacing runs from ph8 to the next ph1 edge, and the line delay runs from the reference to ph8.
    """
    starts = waveform.crossings(time, waves[reference], level, "rise")
    if starts.size < 3:
        raise ValueError("the periodic run needs three input edges or more")
    start = starts[-3]
    edges = []
    for tap in TAPS:
        found = waveform.following([edges[-1] if edges else start], waveform.crossings(time, waves[f"v({tap})"], level, "rise"))[0]
        if not np.isfinite(found):
            raise ValueError(f"{tap} has no rising edge in the last cycles")
        edges.append(found + (edges[-1] if edges else start))
    ph1 = waveform.crossings(time, waves["v(ph1)"], level, "rise")
    later = ph1[ph1 > edges[-1]]
    if later.size == 0:
        raise ValueError("no ph1 edge follows ph8")
    spacings = np.diff(edges + [later[0]])
    if np.any(spacings <= 0):
        raise ValueError("taps are out of order")
    return float(np.max(np.abs(spacings - period / 8))), edges[-1] - start, spacings


def periodic_delays(time, waves, level):
    """Rising and falling stage delays of a line running at its input's period, from the third input edge before the
    run's end: {"rise": [ph0 to ph1 .. ph8], "fall": [...], "duty": {"rise": [input to ph1], "fall": [...]}}, as
    edge_delays gives them for isolated edges. Each tap's edge is the first after the previous tap's, so a delay of
    more than a period is followed through the next input edge."""
    delays, duty = {}, {}
    for edge in ("rise", "fall"):
        starts = waveform.crossings(time, waves["v(in)"], level, edge)
        if starts.size < 3:
            raise ValueError(f"the periodic run needs three {edge} input edges or more")
        chain = [starts[-3]]
        for tap in ["ph0"] + TAPS:
            found = waveform.following(chain[-1:], waveform.crossings(time, waves[f"v({tap})"], level, edge))[0]
            if not np.isfinite(found):
                raise ValueError(f"{tap} has no {edge} edge in the last cycles")
            chain.append(chain[-1] + found)
        delays[edge] = [when - chain[1] for when in chain[2:]]
        duty[edge] = [when - chain[0] for when in chain[2:]]
    return delays | {"duty": duty}


def lock_point(vd, delays, period, vlock):
    """(band, vd) of the band whose inner window holds the period nearest its middle. delays is {band: D(vd)}."""
    inner = np.linspace(-vlock, vlock, 41)
    best = None
    for band, delay in sorted(delays.items()):
        curve = np.interp(inner, vd, delay)
        if curve.min() <= period <= curve.max():
            where = float(np.interp(period, curve[::-1], inner[::-1]))
            if best is None or abs(where) < abs(best[1]):
                best = (band, where)
    if best is None:
        raise ValueError(f"no band holds a {period * 1e9:.3f} ns delay inside vd = +-{vlock} V")
    return best
