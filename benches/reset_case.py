"""Reset case of the buffer bench: rst_n asserted while the whole core is locked with its gates open, the
controller's outputs and codes replayed from an Icarus run of the RTL as in the return case."""

from pathlib import Path

import numpy as np

import return_case
from kedrin import pulses, spice, waveform
from kedrin.timeline import HK_PERIOD, OUTPUT_DELAY, STOP

# rst_n falls PHASES of a period after a reference rise at ref_in, in the cycle that puts it nearest to PLACES of the
# way through a housekeeping cycle: late, in the middle and early. At 250 MHz the second rising hk_clk edge after
# it, where preset and band move, then comes 22.7, 29.5 and 36.3 ns after rst_n.
PHASES = (0.1, 0.4, 0.7)
PLACES = (0.9, 0.5, 0.15)
# every code off 16 before the reset, the pairs k and k+4 four and two LSB apart
TARGETS = {1: 18, 2: 14, 3: 17, 4: 15, 5: 14, 6: 18, 7: 15, 8: 17}
# written once the controller has locked, and walked in by EARLIEST
WRITES_FROM = STOP
EARLIEST = 2.4e-6
RESET_LENGTH = 200e-9
# The run starts from an operating point with the gates open, so its first cycles are the core starting up. Pulses
# are read from WARM cycles after the start, LEAD - WARM cycles before rst_n falls, and the run ends AFTER cycles
# after the later of preset and band has moved. Read from two cycles, output 6's first pulse came out at 45.136 %
# against 48.2 % a cycle later (tt, rst_n at 0.1 T); from the third cycle on each output repeats within 0.32 % of T.
LEAD = 5
WARM = 3
AFTER = 3


def reset_times(period, earliest):
    """{phase: time} of the rst_n falls, each at a reference rise plus phase of a period at or after earliest."""
    first = period / 4 + np.ceil((earliest - period / 4) / period) * period
    rises = first + period * np.arange(int(np.ceil(2 * HK_PERIOD / period)) + 1)
    found = {}
    for phase, place in zip(PHASES, PLACES):
        times = rises + phase * period
        where = ((times - return_case.FIRST_RISE) / HK_PERIOD) % 1.0
        distance = np.minimum(np.abs(where - place), 1 - np.abs(where - place))
        found[phase] = float(times[np.argmin(distance)])
    return found


def writes():
    """The skew writes, one a housekeeping cycle, each set up at a falling hk_clk edge."""
    falls = return_case.FIRST_RISE + HK_PERIOD / 2
    start = falls + np.ceil((WRITES_FROM - falls) / HK_PERIOD) * HK_PERIOD
    return [(start + 2 * index * HK_PERIOD, k - 1, code) for index, (k, code) in enumerate(TARGETS.items())]


def after_reset(time, wave, period, vdd, start, names=None):
    """Every output pulse that starts after `start`, each output against its own gate's fall (v(gate{k}) at vdd/2).

    Returns (shortest and longest as % of T or None, late pulses, runts, pulses after the gates fell). The output
    buffer passes the pulse in flight when its gate falls, and at most the next, which starts within a period; a pulse
    that starts more than 1.25 periods after the fall has gone through a shut gate and is late.
    """
    half = vdd / 2
    inside = time >= start
    widths, late, runts, after = [], 0, 0, 0
    for k in names or range(1, 9):
        output, gate = f"v(clk_adc{k})", f"v(gate{k})"
        if output not in wave or gate not in wave:
            raise ValueError(f"the reset run wrote no {output if output not in wave else gate}")
        falls = waveform.crossings(time, wave[gate], half, "fall")
        falls = falls[falls > start]
        if falls.size != 1 or wave[gate][-1] > half:
            raise ValueError(f"gate {k} does not fall once after {start * 1e9:.1f} ns")
        found = pulses.pulses(time[inside], wave[output][inside], half)
        runts += len(pulses.runts(time[inside], wave[output][inside], 0.2 * vdd, 0.8 * vdd))
        for begin, width in found:
            widths.append(width)
            after += begin > falls[0]
            late += begin > falls[0] + 1.25 * period
        if wave[output][inside].size and wave[output][inside][-1] > half:
            late += 1
    if not widths:
        return None, None, late, runts, after
    return pulses.shortest_pct(widths, period), 100 * max(widths) / period, late, runts, after


def level_before(time, value, when):
    """A node's level at the last time point before a time."""
    if not time[0] < when <= time[-1]:
        raise ValueError(f"{when * 1e9:.2f} ns is outside the run")
    return float(value[np.searchsorted(time, when) - 1])


def run(header, netlist, folder, values, vdd, band, vd, phase):
    """One reset case at 1 / fref with rst_n at `phase` of a period after a reference rise. Returns (figure,
    details)."""
    period = 1 / values["fref"]
    name = f"reset_{round(phase * 100):02d}"
    place = Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    spice.kit_cells(netlist, place, return_case.CELLS, return_case.KIT_CELLS)

    # rise at ref_in half an edge after the source's breakpoint
    asserted = reset_times(period, EARLIEST)[phase] + values["tedge"] / 2
    horizon = asserted + RESET_LENGTH + 100e-9
    reference = return_case.reference_edges(period, horizon, horizon, horizon, high_first=False)
    trace = return_case.controller_trace(place, period, band, return_case.divider_toggles(reference), horizon,
                                         resets=[(asserted, RESET_LENGTH)], writes=writes())
    origin = asserted - LEAD * period
    for signal in ["lock", "pfd_en", *(f"gate{k}" for k in range(1, 9))]:
        if return_case.level_at(trace[signal], origin) != 1:
            raise ValueError(f"the controller's {signal} was not high {LEAD} cycles before the reset")
    codes = [return_case.code_at(trace, k, origin) for k in range(1, 9)]
    if codes != list(TARGETS.values()):
        raise ValueError(f"the codes were {codes} before the reset, not {list(TARGETS.values())}")
    preset = return_case.first_change(trace["preset"], 1, origin)
    # band goes back to 1
    moved = [preset] + [return_case.first_change(trace[f"band{bit}"], 1 >> bit & 1, origin)
                        for bit in range(2) if band >> bit & 1 != 1 >> bit & 1]
    covered = return_case.Spans([(origin, max(moved) + OUTPUT_DELAY + AFTER * period)])

    log = spice.run(return_case.deck(header, netlist, values, vdd, band, vd, reference, trace, covered, title="reset case",
                                     output="reset.txt", codes=True), place, name)
    cpu, points = spice.run_cost(log)
    time, wave = waveform.load(place / "reset.txt")

    shortest, longest, late, runts, after = after_reset(time, wave, period, vdd, covered.analog(origin + WARM * period))
    rise = waveform.crossings(time, wave["v(preset)"], vdd / 2, "rise")
    if rise.size != 1:
        raise ValueError("preset does not rise once in the reset run")
    line_en = level_before(time, wave["v(xdut.line_en)"], rise[0])
    details = dict(shortest=shortest, longest=longest, late=late, runts=runts, after=after, line_en=line_en,
                   hold=preset - asserted, simulated=covered.end, cpu=cpu, points=points)
    return return_case.figure(shortest, late, runts), details
