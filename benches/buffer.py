"""Buffer bench: interpolators k and k+4 with output buffers k and k+4, fed with the taps of the locked line."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import gap_case  # noqa: E402
import reset_case  # noqa: E402
import return_case  # noqa: E402
from kedrin import line, oppoint, pulses, spice, taps, trim, waveform  # noqa: E402

FREQUENCIES = (250e6, 300e6)
HOLD = 2
PAIRS = ((7, 8), (15, 16), (23, 24))
# the controller's pair clamp, held equal to the RTL's by tests/test_trim.py
CLAMP = trim.CLAMP
UNIFORM = 8
FINE = 6
GATE_OFFSETS = 20
CELLS = ["buf_1", "inv_1", "inv_2", "clkbuf_2", "dfxtp_1"]
USED = (1, 2, 4, 5, 6, 8)
SWEEP_STEPS = 5
LOCK_CYCLES = 6
LOCK_TRIES = 5
LOCK_TOLERANCE = 2e-12
TABLE_TOLERANCE = 2e-3
LINE_DECK = Path(__file__).resolve().parent / "line.spice"
# the gated run's vectors, the only ones it keeps
WAVES = ("v(ph1)", "v(ph4)", "v(ph5)", "v(int1)", "v(int5)", "v(out1)", "v(out5)", "v(gate)",
         "i(vsi1)", "i(vsi5)", "i(vso1)", "i(vso5)")
# the return and reset cases run at tt and at ff_cold, where the line is fastest at the preset level
RETURN_CORNERS = ("tt", "ff_cold")
# The reset cases run at tt alone, for run time. The gap case runs where make gaps found the shortest pulse, at
# ss_hot and 300 MHz with two missing pulses, in the first cycle after the gap.
RESET_CORNERS = ("tt",)
GAP_CORNERS = ("ss_hot",)
GAP_FREQUENCY = 300e6
GAP_MISSING = 2


class Schedule:
    """Piecewise-linear levels for the deck's digital sources."""

    def __init__(self, vdd, edge):
        self.vdd, self.edge, self.points = vdd, edge, {}

    def set(self, name, when, level):
        track = self.points.setdefault(name, [(0.0, 0)])
        if when <= track[-1][0] + self.edge:
            raise ValueError(f"{name}: change at {when:g} s overlaps the previous one")
        if level != track[-1][1]:
            track += [(when, track[-1][1]), (when + self.edge, level)]

    def code(self, prefix, when, code):
        word = pulses.gray(code)
        for bit in range(5):
            self.set(f"{prefix}{bit}", when, (word >> bit) & 1)

    def pwl(self, name):
        return " ".join(f"{when:.6e} {level * self.vdd:g}" for when, level in self.points[name])


def supply(header):
    found = re.search(r"(?im)^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text())
    if not found:
        raise spice.SimulationError(f"{header} sets no vdd")
    return float(found[1])


def tap_loads():
    """The loop core's loads on ph0 to ph8, with kit cells standing in for the interpolator inputs."""
    text = ["* ph0: the detector's buffer, the sampler's clock buffer and the dummy interpolator inputs",
            "Xbf0 ph0 0 0 vdd vdd yd0 sky130_fd_sc_hd__buf_1",
            "Cyd0 yd0 0 8f $ three flip-flop clock pins and 2 fF of wire",
            "Xclk0 ph0 0 0 vdd vdd clk0 sky130_fd_sc_hd__clkbuf_2",
            "Cclk0 clk0 0 6f $ wire estimate, the sampler's 60 um clock spine",
            "Xia0 ph0 0 0 vdd vdd ya0 sky130_fd_sc_hd__inv_2",
            "Xib0 ph0 0 0 vdd vdd yb0 sky130_fd_sc_hd__inv_2",
            "Xic0 ph0 0 0 vdd vdd yc0 sky130_fd_sc_hd__inv_1",
            "Cya0 ya0 0 5f", "Cyb0 yb0 0 5f", "Cyc0 yc0 0 3f",
            "Cwt0 ph0 0 10f $ wire estimate, 100 um of tap route to the detector and sampler",
            "", "* ph1 to ph8: two interpolator inputs, a code-latch clock, a sampler or dummy flip-flop and a buffer"]
    for k in range(1, 9):
        clock = "clk0" if k in (1, 3, 5, 7, 8) else "0"
        buffered = {8: "8f $ three flip-flop clock pins and 2 fF of wire", 1: "4f $ the gap guard's window input"}.get(k, "3f")
        text += [f"Xia{k} ph{k} 0 0 vdd vdd ya{k} sky130_fd_sc_hd__inv_2",
                 f"Xib{k} ph{k} 0 0 vdd vdd yb{k} sky130_fd_sc_hd__inv_2",
                 f"Xic{k} ph{k} 0 0 vdd vdd yc{k} sky130_fd_sc_hd__inv_1",
                 f"Xff{k} {clock} ph{k} 0 0 vdd vdd q{k} sky130_fd_sc_hd__dfxtp_1",
                 f"Xbf{k} ph{k} 0 0 vdd vdd yd{k} sky130_fd_sc_hd__buf_1",
                 f"Cya{k} ya{k} 0 5f", f"Cyb{k} yb{k} 0 5f", f"Cyc{k} yc{k} 0 3f", f"Cq{k} q{k} 0 3f", f"Cyd{k} yd{k} 0 {buffered}",
                 f"Cwt{k} ph{k} 0 10f $ wire estimate, 100 um of tap route to the interpolators"]
    return "\n".join(text)


def line_deck(header, netlist, params, control):
    setting = " ".join(f"{name}={value:.9g}" for name, value in params.items())
    return f"""* buffer bench, line at a lock point
{spice.head(header, netlist)}
.include "../kit_cells.spice"
.param {setting}
.include "{LINE_DECK}"

* reference through its source impedance
Vsrc src 0 pulse(0 {{vdd}} 0.5n {{tedge}} {{tedge}} {{period/2-tedge}} {{period}})
Rin src in {{rsource}}

{tap_loads()}

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
{control}
.endc
.end
"""


def sweep(header, netlist, folder, vdd, values):
    """ph0 to ph8 delay of every band at a few vd points across the window, from one isolated rising edge each."""
    vds = np.linspace(-values["vwin"], values["vwin"], SWEEP_STEPS)
    middle = values["vcm"] * vdd / 1.8
    run = Path(folder) / "line_sweep"
    run.mkdir(parents=True, exist_ok=True)

    # Sources are altered in place because alterparam and reset parse the whole deck again, which took
    # longer than the transients. Each run stops once ph8 is past mid-rail. Band 3 at -vwin took 13 ns at ss_hot
    # on the extracted line, and a run that reaches 24 ns without ph8 fails the bench.
    steps, names = [], {}
    for band in range(4):
        for index, vd in enumerate(vds):
            names[band, index] = run / f"sweep_b{band}_v{index}.txt"
            names[band, index].unlink(missing_ok=True)
            steps += [f"alter vb0 dc = {vdd * (1 - (band & 1)):.6g}", f"alter vb1 dc = {vdd * (1 - (band >> 1)):.6g}",
                      f"alter vcnt dc = {middle + vd / 2:.6f}", f"alter vcntb dc = {middle - vd / 2:.6f}",
                      "save v(ph0) v(ph8)", f"stop when v(ph8) > {0.7 * vdd:.4f}", "tran 2p 24n 0 40p",
                      f"wrdata {names[band, index].name} v(ph0) v(ph8)", "destroy all", "delete all"]

    # A one-second period leaves a single rising edge in the run.
    params = dict(bit0=0, bit1=0, vd=0, period=1)
    spice.run(line_deck(header, netlist, params, "\n".join(steps)), run, "line_sweep")
    delays = {}
    for band in range(4):
        row = []
        for index in range(vds.size):
            time, waves = waveform.load(names[band, index])
            row.append(taps.rise_delay(time, waves, vdd / 2))
        delays[band] = np.array(row)
    return vds, delays


def locked(header, netlist, folder, vdd, period, band, vd, gain):
    """Periodic runs of the line at the reference period, vd corrected until ph0 to ph8 is within LOCK_TOLERANCE of it.

    Returns the last run's vd, its waveforms and the rising edges of ph0 to ph8 in its last whole cycle.
    """
    run = Path(folder) / f"line_{1e-6 / period:.0f}"
    run.mkdir(parents=True, exist_ok=True)
    level = vdd / 2
    history = []
    for attempt in range(LOCK_TRIES):
        name = f"lock{attempt}"
        (run / f"{name}.txt").unlink(missing_ok=True)
        vectors = " ".join(f"v({tap})" for tap in taps.LINE)
        control = "\n".join([f"save {vectors}", f"tran 2p {LOCK_CYCLES * period + 0.5e-9:.6e} 0 {period / 100:.4e}",
                             f"wrdata {name}.txt {vectors}"])
        params = dict(bit0=band & 1, bit1=band >> 1, vd=vd, period=period)
        spice.run(line_deck(header, netlist, params, control), run, name)
        time, waves = waveform.load(run / f"{name}.txt")
        edges = taps.lock_edges(time, waves, level, period)
        delay = edges[-1] - edges[0]
        if abs(delay - period) <= LOCK_TOLERANCE:
            return vd, time, waves, edges
        history.append((vd, delay))
        vd = taps.next_vd(history, period, gain)
    raise ValueError(f"the line missed ph0 to ph8 = T by {(delay - period) * 1e12:.2f} ps after {LOCK_TRIES} tries "
                     f"at {1e-6 / period:.0f} MHz")


def tap_sources(time, waves, edges, period, vdd, stop):
    """B sources that replay one settled period of the used taps, ph1 rising at every whole period of the bench.

    The period is cut where the used taps stand farthest from mid-rail, and each tap holds its level there until the
    first whole replay. From the stop on, each tap holds the rail on its side of mid-rail, so no tap crosses mid-rail
    after the stop: an edge that has passed mid-rail finishes, and one that has not is taken back to where it began.
    """
    names = [f"v(ph{k})" for k in USED]
    start = taps.quiet_time(time, waves, names, edges[0] - period, period, vdd / 2, 0.01 * vdd)
    origin = edges[1]
    lines = []
    for k, name in zip(USED, names):
        x, y = taps.one_period(time, waves[name], start, period)
        keep = taps.simplify(x, y, TABLE_TOLERANCE)
        x, y = x[keep] - origin, y[keep]
        first = x[0] + period * np.ceil((period - x[0]) / period)
        hold = taps.settled_near(x, y, stop, vdd, 0.05 * vdd)
        clamped = f"min(max(time,{first:.12e}),{hold:.12e})"
        table = ", ".join(f"{when:.9e},{level:.5f}" for when, level in zip(x, y))
        # A pwl voltage source sets a breakpoint at every point and nearly tripled the run time. The B source's pwl
        # of time sets none, and against a run at an eighth of the time step both gave the steps within 0.7 ps.
        lines.append(f"Bph{k} ph{k} 0 V=pwl({clamped}-{period:.12e}*floor(({clamped}{-x[0]:+.12e})/{period:.12e}),\n+ {table})")
    return lines


def lock_frequencies(fref):
    """The gated runs' frequencies and the return case's reference, each once."""
    return sorted({*FREQUENCIES, fref})


def plan(period, vdd, edge):
    """Sources and measurement windows of one run. Times are in seconds."""
    schedule = Schedule(vdd, edge)
    offsets = [step / UNIFORM for step in range(UNIFORM)]
    latch = 3 / 8 - 150e-12 / period
    offsets += [latch + step * 50e-12 / period for step in range(FINE)]
    windows = {}
    cycle = 3

    # code sweep of interpolator k, gate shut
    schedule.code("ga", cycle * period + 0.8 * period, 0)
    schedule.code("gb", cycle * period + 0.3 * period, 0)
    sweep = []
    for code in range(32):
        cycle += 1
        schedule.code("ga", cycle * period + 0.1 * period, code)
        sweep.append(cycle + HOLD - 1)
        cycle += HOLD - 1
    windows["sweep"] = sweep
    windows["gated_from"] = cycle * period

    # steps at the clamp in both interpolators, both directions, offsets swept across the latch edge
    for low, high in PAIRS:
        for moving, held, start in (("ga", high - CLAMP, 0.0), ("gb", low + CLAMP, 0.5)):
            schedule.set("gate", cycle * period + 0.1 * period, 0)
            cycle += 1
            if moving == "ga":
                schedule.code("ga", cycle * period + 0.6 * period, low)
                schedule.code("gb", cycle * period + 0.2 * period, held)
            else:
                schedule.code("gb", cycle * period + 0.2 * period, low)
                schedule.code("ga", cycle * period + 0.6 * period, held)
            cycle += 2
            schedule.set("gate", cycle * period + 0.7 * period, 1)
            cycle += 2
            level = low
            for offset in offsets:
                level = high if level == low else low
                schedule.code(moving, (cycle + start + offset) * period, level)
                cycle += 2
            cycle += 1

    # gate opened and closed at offsets swept over the cycle, codes at the clamp
    schedule.set("gate", cycle * period + 0.1 * period, 0)
    cycle += 1
    schedule.code("ga", cycle * period + 0.6 * period, 8)
    schedule.code("gb", cycle * period + 0.2 * period, 8 - CLAMP)
    cycle += 3
    level = 0
    for step in range(GATE_OFFSETS):
        level = 1 - level
        schedule.set("gate", (cycle + step / GATE_OFFSETS) * period, level)
        cycle += 2
    if level == 0:
        schedule.set("gate", cycle * period + 0.3 * period, 1)
    cycle += 4
    windows["power"] = ((cycle - 4) * period, cycle * period)

    # reference lost while the output is high, then the gate falls
    stop = cycle * period + 0.45 * period
    windows["stop"] = stop
    schedule.set("gate", stop + 1e-9, 0)
    # about twice the latest close after the stop (6.2 ns at ss_hot)
    windows["end"] = stop + 15e-9
    return schedule, windows


def deck(header, netlist, period, schedule, sources, end):
    lines = [f"* buffer bench at {1e-6 / period:.0f} MHz", spice.head(header, netlist), '.include "../kit_cells.spice"', ""]
    lines += ["* supplies, one for each block under test", "Vdd vdd 0 {vdd}", "Vsi1 vdd_i1 0 {vdd}", "Vsi5 vdd_i5 0 {vdd}",
              "Vso1 vdd_o1 0 {vdd}", "Vso5 vdd_o5 0 {vdd}", ""]
    lines.append("* the six taps that the two interpolators use, replayed from the line's lock run")
    lines += sources
    lines += ["", "* codes and gate through kit buffers"]
    for prefix in ("ga", "gb"):
        for bit in range(5):
            lines.append(f"V{prefix}{bit} r{prefix}{bit} 0 pwl({schedule.pwl(f'{prefix}{bit}')})")
            lines.append(f"R{prefix}{bit} r{prefix}{bit} s{prefix}{bit} {{rsource}}")
            lines.append(f"Xb{prefix}{bit} s{prefix}{bit} 0 0 vdd vdd {prefix}{bit} sky130_fd_sc_hd__buf_1")
    lines.append(f"Vgate rgate 0 pwl({schedule.pwl('gate')})")
    lines.append("Rgate rgate sgate {rsource}")
    lines.append("Xbgate sgate 0 0 vdd vdd gate sky130_fd_sc_hd__buf_1")
    lines += ["", "* interpolators k = 1 and k + 4 = 5, and their output buffers",
              "Xi1 ph1 ph2 ph4 ga0 ga1 ga2 ga3 ga4 int1 vdd_i1 0 interpolator",
              "Xi5 ph5 ph6 ph8 gb0 gb1 gb2 gb3 gb4 int5 vdd_i5 0 interpolator",
              "Xo1 int1 int5 gate out1 vdd_o1 0 outbuf",
              "Xo5 int5 int1 gate out5 vdd_o5 0 outbuf",
              "Cadc1 out1 0 {cadc}", "Cadc5 out5 0 {cadc}", ""]
    # At ss_hot the operating point otherwise settled with the close timer near 7 kV and q at -0.9 V,
    # a solution of no physical meaning from which the latch never recovered.
    lines += [".nodeset v(xo1.q)=0 v(xo1.qb)={vdd} v(xo1.held)=0 v(xo5.q)=0 v(xo5.qb)={vdd} v(xo5.held)=0",
              ".nodeset v(xo1.lowheld)={vdd} v(xo5.lowheld)={vdd}", ""]
    step = period / 128
    # A code bit caught at the latch edge stopped plain trap with a time step too small at ss_hot;
    # xmu under 0.5 damps trap's ringing on the latches' regenerative nodes.
    lines += [".option method=trap xmu=0.4", ".control", "set num_threads=1", f"save {' '.join(WAVES)}",
              f"tran {step:.4e} {end:.6e} 0 {step:.4e}", "rusage all", "set wr_singlescale", "set wr_vecnames",
              f"wrdata wave.txt {' '.join(WAVES)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(time, wave, period, vdd, windows):
    half = vdd / 2
    figures = {}

    # interpolator k: delay from its tap a against code
    starts = waveform.crossings(time, wave["v(ph1)"], half, "rise")
    edges = waveform.crossings(time, wave["v(int1)"], half, "rise")
    delays = []
    for cycle in windows["sweep"]:
        tap = starts[np.argmin(np.abs(starts - cycle * period))]
        if abs(tap - cycle * period) > period / 4:
            raise ValueError(f"no tap edge near cycle {cycle}")
        delays.append(waveform.following([tap], edges)[0])
    delays = np.array(delays)
    if np.any(~np.isfinite(delays)) or np.any(delays > period / 2):
        raise ValueError("interpolator k lost an edge in the code sweep")
    step, bad = pulses.steps(delays)
    figures["step"] = step
    figures["nonmonotonic"] = bad
    latch = waveform.crossings(time, wave["v(ph4)"], half, "rise")
    last = windows["sweep"][-1] * period
    figures["latch_margin"] = waveform.following([last], latch)[0] - delays[-1]

    # every output pulse from the first gate opening to the stop, and any runt
    shortest = 100.0
    counted = 0
    for name in ("v(out1)", "v(out5)"):
        inside = (time >= windows["gated_from"]) & (time <= windows["stop"])
        found = pulses.pulses(time[inside], wave[name][inside], half)
        if pulses.runts(time[inside], wave[name][inside], 0.2 * vdd, 0.8 * vdd):
            shortest = 0.0
        if found:
            shortest = min(shortest, pulses.shortest_pct([width for _, width in found], period))
            counted += len(found)
        before = (time >= windows["sweep"][0] * period) & (time < windows["gated_from"])
        if pulses.pulses(time[before], wave[name][before], half):
            shortest = 0.0
    if counted < 100:
        raise ValueError(f"only {counted} output pulses in the gated run")
    figures["min_pulse"] = shortest

    # edges of output k into the ADC load
    rises = waveform.crossings(time, wave["v(out1)"], 0.1 * vdd, "rise")
    tops = waveform.crossings(time, wave["v(out1)"], 0.9 * vdd, "rise")
    figures["rise"] = float(np.median(waveform.following(rises, tops)[:-1]))

    # stopped reference: output k holds high, then the gate's fall closes it
    stop = windows["stop"]
    gate_fall = waveform.crossings(time, wave["v(gate)"], half, "fall")
    gate_fall = gate_fall[gate_fall > stop]
    if gate_fall.size != 1:
        raise ValueError("no single gate fall after the stop")
    held = np.interp(stop + 0.5e-9, time, wave["v(out1)"])
    if held < 0.9 * vdd:
        raise ValueError("output k was not high when the reference stopped")
    closed = waveform.crossings(time, wave["v(out1)"], half, "fall")
    closed = closed[closed > gate_fall[0]]
    if closed.size == 0:
        raise ValueError("output k never closed after the reference stopped")
    figures["close"] = closed[0] - gate_fall[0]
    tail = time > closed[0] + 0.5e-9
    if np.any(wave["v(out1)"][tail] > 0.2 * vdd) or np.any(wave["v(out5)"][tail] > 0.2 * vdd):
        raise ValueError("an output rose again after the close")

    # power of each block over the last open cycles
    start, stop = windows["power"]
    figures["interp_power"] = -vdd * np.mean([waveform.average(time, wave[name], start, stop) for name in ("i(vsi1)", "i(vsi5)")])
    figures["outbuf_power"] = -vdd * np.mean([waveform.average(time, wave[name], start, stop) for name in ("i(vso1)", "i(vso5)")])
    return figures


def gated(folder, frequency, text):
    """One gated run: (time, waves, (CPU s, time points))."""
    name = f"buffer_{frequency / 1e6:.0f}"
    run = Path(folder) / name
    run.mkdir(parents=True, exist_ok=True)
    log = spice.run(text, run, name)
    time, wave = waveform.load(run / "wave.txt")
    return time, wave, spice.run_cost(log)


def main():
    header, netlist, folder = spice.setting()
    spice.kit_cells(netlist, folder, CELLS)
    vdd = supply(header)
    values = oppoint.read()
    view = spice.line_view(netlist)

    # lock point of each frequency, found as the line bench finds it
    vds, delays = sweep(header, netlist, folder, vdd, values)
    locks, decks = {}, {}
    for frequency in lock_frequencies(values["fref"]):
        period = 1 / frequency
        band, vd = line.lock_point(vds, delays, period, values["vlock"])
        gain = float(np.interp(vd, vds, line.delay_gain(vds, delays[band], values["vwin"])))
        vd, time, waves, edges = locked(header, netlist, folder, vdd, period, band, vd, gain)
        locks[frequency] = dict(band=band, vd=vd, edges=edges)
        if frequency not in FREQUENCIES:
            continue
        schedule, windows = plan(period, vdd, 100e-12)
        sources = tap_sources(time, waves, edges, period, vdd, windows["stop"])
        decks[frequency] = (deck(header, netlist, period, schedule, sources, windows["end"]), windows)

    # the gated runs, then the reference stopped with a real line draining and back low-first and high-first, and
    # rst_n asserted in lock at three phases of the reference
    corner = os.environ.get("SIGNOFF_CORNER", "").split("_sample")[0]
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {frequency: pool.submit(gated, folder, frequency, text) for frequency, (text, _) in decks.items()}
        cases, resets, gaps = {}, {}, {}
        if corner in RETURN_CORNERS:
            lock = locks[values["fref"]]
            cases = {high_first: pool.submit(return_case.run, header, netlist, folder, values, vdd, lock["band"], lock["vd"],
                                             high_first) for high_first in (False, True)}
        if corner in RESET_CORNERS:
            lock = locks[values["fref"]]
            resets = {phase: pool.submit(reset_case.run, header, netlist, folder, values, vdd, lock["band"], lock["vd"], phase)
                      for phase in reset_case.PHASES}
        if corner in GAP_CORNERS:
            band, vd = line.lock_point(vds, delays, 1 / GAP_FREQUENCY, values["vlock"])
            gaps = {GAP_MISSING: pool.submit(gap_case.run, header, netlist, folder, values, vdd, band, vd, GAP_FREQUENCY,
                                             GAP_MISSING)}
        results, costs = {}, {}
        for frequency, run in runs.items():
            time, wave, costs[frequency] = run.result()
            results[frequency] = measure(time, wave, 1 / frequency, vdd, decks[frequency][1])
        returns = {high_first: case.result() for high_first, case in cases.items()}
        resets = {phase: case.result() for phase, case in resets.items()}
        gaps = {missing: case.result() for missing, case in gaps.items()}

    delay_errors, spacing_errors = [], []
    for frequency, lock in locks.items():
        edges = lock["edges"]
        spacings = np.diff(edges)
        delay_errors.append(abs(edges[-1] - edges[0] - 1 / frequency))
        spacing_errors.append(np.max(np.abs(spacings - 1 / frequency / 8)))
        print(f"{view} at {frequency / 1e6:.0f} MHz: band {lock['band']}, vd {lock['vd']:.4f} V, "
              f"ph0 to ph8 {(edges[-1] - edges[0]) * 1e12:.1f} ps, spacings {' '.join(f'{s * 1e12:.1f}' for s in spacings)} ps")
    for frequency, (cpu, points) in costs.items():
        print(f"gated run at {frequency / 1e6:.0f} MHz: {points} time points, {cpu:.1f} CPU s")
    print(f"tap_delay_error_ps = {max(delay_errors) * 1e12:.2f}")
    print(f"tap_spacing_error_ps = {max(spacing_errors) * 1e12:.2f}")
    typical = results[250e6]
    for high_first, (case, details) in returns.items():
        shortest = "none" if details["shortest"] is None else f"{details['shortest']:.3f} %"
        print(f"return case, {'high' if high_first else 'low'}-first: shortest pulse {shortest}, "
              f"{details['closed']} through a closed gate, {details['runts']} runts, "
              f"line_en {details['line_en']:.3f} V before the return, {details['simulated'] * 1e9:.1f} ns simulated, "
              f"{details['points']} time points, {details['cpu']:.1f} CPU s")
        for node, when, drift, tolerance in details["drift"]:
            print(f"return case, {'high' if high_first else 'low'}-first: largest drift across a skip {drift * 1e3:.3f} mV "
                  f"({node}, {tolerance * 1e3:g} mV allowed)")
    for phase, (case, details) in resets.items():
        shortest = "none" if details["shortest"] is None else f"{details['shortest']:.3f} %"
        longest = "none" if details["longest"] is None else f"{details['longest']:.3f} %"
        print(f"reset case at {phase:g} T: shortest pulse {shortest}, longest {longest}, {details['after']} after the gates fell, "
              f"{details['late']} late, {details['runts']} runts, preset {details['hold'] * 1e9:.1f} ns after rst_n with "
              f"line_en at {details['line_en']:.3f} V, {details['simulated'] * 1e9:.1f} ns simulated, "
              f"{details['points']} time points, {details['cpu']:.1f} CPU s")
    for missing, (_, details) in gaps.items():
        print(f"gap case, {missing} missing at {GAP_FREQUENCY / 1e6:.0f} MHz: shortest high {details['high']:.3f} %, "
              f"low {details['low']:.3f} %, {details['runts']} runts, vd moved {details['vd_moved'] * 1e3:.2f} mV, "
              f"{details['points']} time points, {details['cpu']:.1f} CPU s")
    cases = [case for case, _ in [*returns.values(), *resets.values(), *gaps.values()]]
    shortest = min([result["min_pulse"] for result in results.values()] + cases)
    print(f"min_pulse_pct = {shortest:.3f}")
    print(f"step_ps_min = {typical['step'].min() * 1e12:.2f}")
    print(f"step_ps_max = {typical['step'].max() * 1e12:.2f}")
    print(f"step_lsb_min = {min(result['step'].min() * 256 * frequency for frequency, result in results.items()):.3f}")
    print(f"step_lsb_max = {max(result['step'].max() * 256 * frequency for frequency, result in results.items()):.3f}")
    print(f"nonmonotonic_steps = {sum(result['nonmonotonic'] for result in results.values())}")
    print(f"latch_margin_ps = {min(result['latch_margin'] for result in results.values()) * 1e12:.1f}")
    print(f"close_ns = {max(result['close'] for result in results.values()) * 1e9:.3f}")
    print(f"rise_ps = {max(result['rise'] for result in results.values()) * 1e12:.1f}")
    print(f"interp_power_uw = {typical['interp_power'] * 1e6:.1f}")
    print(f"outbuf_power_uw = {typical['outbuf_power'] * 1e6:.1f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, FileNotFoundError) as error:
        print(f"buffer bench failed: {error}", file=sys.stderr)
        sys.exit(1)
