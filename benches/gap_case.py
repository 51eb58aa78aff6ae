"""Gap case of the buffer bench: the whole core locked with its gates open while reference edges go missing."""

import math
from pathlib import Path

import numpy as np

import loop
from kedrin import pulses, spice, waveform

# reference pulses after the detector's release before the gap, and after the gap to the run's end
SETTLE = 8
AFTER = 10
# pulses read from this many reference periods before the gap
LEAD = 2
PROBES = ("v(xdut.ph0) v(xdut.ph8) v(xdut.vcnt) v(xdut.vcntb) v(xdut.xpfd.present) v(xdut.up) v(xdut.dn) "
          + " ".join(f"v(clk_adc{k})" for k in range(1, 9)))


def timeline(period, missing):
    """The indices of the missing reference pulses, the first missing edge's time, and the run's end (s)."""
    first = math.ceil((loop.STEP_RELEASE - period / 4) / period)
    gap = first + SETTLE
    start = period / 4 + gap * period
    end = period / 4 + (gap + missing + AFTER) * period + 0.75 * period
    return tuple(range(gap, gap + missing)), start, end


def deck(header, cells, values, band, vd, missing):
    period = 1 / values["fref"]
    indices, _, end = timeline(period, missing)
    return loop.core_deck(header, cells, band, values, vd, f"gap case, {missing} missing", gates="tie_hi", step=None,
                          end=end, tolerance=None, max_step=loop.MAX_STEP, probes=PROBES, name="gap", missing=indices)


def shortest(time, wave, vdd, start):
    """The shortest whole high and low pulse of every ADC clock from `start` on, and the runts: (high, low, runts) with
    widths in s, None where an output has no whole pulse of that kind."""
    half, inside = vdd / 2, time >= start
    highs, lows, runts = [], [], 0
    for k in range(1, 9):
        name = f"v(clk_adc{k})"
        if name not in wave:
            raise ValueError(f"the gap run wrote no {name}")
        value = wave[name][inside]
        highs += [width for _, width in pulses.pulses(time[inside], value, half)]
        lows += [width for _, width in pulses.pulses(time[inside], vdd - value, half)]
        runts += len(pulses.runts(time[inside], value, 0.2 * vdd, 0.8 * vdd))
        runts += len(pulses.runts(time[inside], vdd - value, 0.2 * vdd, 0.8 * vdd))
    return (min(highs) if highs else None), (min(lows) if lows else None), runts


def run(header, netlist, folder, values, vdd, band, vd, frequency, missing):
    """One gap case at `frequency` with `missing` reference pulses left out. Returns (figure, details): the figure is
    the shortest high or low pulse in % of T, or 0 with a runt."""
    values = dict(values, fref=frequency, vdd=vdd)
    period = 1 / frequency
    name = f"gap_{frequency / 1e6:.0f}_{missing}"
    place = Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    spice.kit_cells(netlist, place, loop.KIT_CELLS, name=loop.LOOP_KIT_CELLS)
    _, start, _ = timeline(period, missing)

    log = spice.run(deck(header, netlist, values, band, vd, missing), place, "gap")
    cpu, points = spice.run_cost(log)
    time, wave = waveform.load(place / "gap.txt")
    high, low, runts = shortest(time, wave, vdd, start - LEAD * period)
    if high is None or low is None:
        raise ValueError(f"{name} read no whole output pulse")
    vd_wave = wave["v(xdut.vcnt)"] - wave["v(xdut.vcntb)"]
    before = float(np.interp(start - period / 2, time, vd_wave))
    moved = float(np.max(np.abs(vd_wave[time > start] - before)))
    details = dict(high=100 * high / period, low=100 * low / period, runts=runts, vd_before=before, vd_moved=moved,
                   cpu=cpu, points=points)
    return (0.0 if runts else min(details["high"], details["low"])), details
