"""Buffer bench: interpolators k and k+4 with output buffers k and k+4, under code steps, gating and a stopped reference."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kedrin import oppoint, pulses, spice, waveform  # noqa: E402

FREQUENCIES = (250e6, 300e6)
HOLD = 2
PAIRS = ((7, 8), (15, 16), (23, 24))
CLAMP = 6
UNIFORM = 8
FINE = 6
GATE_OFFSETS = 20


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


def phase_pwl(index, period, cycles, stop, vdd, edge):
    """Tap index (1 to 8) from the second cycle to stop, 50 % duty, held at its level after stop."""
    points = [(0.0, 0.0)]
    for cycle in range(1, cycles + 1):
        rise = cycle * period + (index - 1) * period / 8
        for start, level in ((rise, vdd), (rise + period / 2, 0.0)):
            if start + edge > stop:
                break
            points += [(start, points[-1][1]), (start + edge, level)]
    return " ".join(f"{when:.6e} {level:g}" for when, level in points)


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
    cycle += 2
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
    windows["end"] = stop + 30e-9
    return schedule, windows, cycle + 1


def deck(header, netlist, period, vdd, edge, schedule, cycles, stop, end):
    lines = [f"* buffer bench at {1e-6 / period:.0f} MHz", spice.head(header, netlist), '.include "../kit_cells.spice"', ""]
    lines += ["* supplies, one for each block under test", "Vdd vdd 0 {vdd}", "Vsi1 vdd_i1 0 {vdd}", "Vsi5 vdd_i5 0 {vdd}",
              "Vso1 vdd_o1 0 {vdd}", "Vso5 vdd_o5 0 {vdd}", ""]
    lines.append("* the six taps that the two interpolators use, through the source impedance")
    for index in (1, 2, 4, 5, 6, 8):
        lines.append(f"Vph{index} src{index} 0 pwl({phase_pwl(index, period, cycles, stop, vdd, edge)})")
        lines.append(f"Rph{index} src{index} ph{index} {{rsource}}")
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
    lines += [".nodeset v(xo1.q)=0 v(xo1.qb)={vdd} v(xo1.held)=0 v(xo5.q)=0 v(xo5.qb)={vdd} v(xo5.held)=0", ""]
    step = period / 128
    # A code bit caught at the latch edge stopped plain trap with a time step too small at ss_hot;
    # xmu under 0.5 damps trap's ringing on the latches' regenerative nodes.
    lines += [".option method=trap xmu=0.4", ".control", "set num_threads=1", f"tran {step:.4e} {end:.6e} 0 {step:.4e}",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata wave.txt v(ph1) v(ph4) v(ph5) v(int1) v(int5) v(out1) v(out5) v(gate) "
              "i(vsi1) i(vsi5) i(vso1) i(vso5)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(time, wave, period, vdd, windows):
    half = vdd / 2
    figures = {}

    # interpolator k: delay from its tap a against code
    taps = waveform.crossings(time, wave["v(ph1)"], half, "rise")
    edges = waveform.crossings(time, wave["v(int1)"], half, "rise")
    delays = []
    for cycle in windows["sweep"]:
        tap = taps[np.argmin(np.abs(taps - cycle * period))]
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


def main():
    header, netlist, folder = spice.setting()
    spice.kit_cells(netlist, folder, ["buf_1"])
    vdd = supply(header)
    edge = oppoint.read()["tedge"]
    results = {}
    for frequency in FREQUENCIES:
        period = 1 / frequency
        schedule, windows, cycles = plan(period, vdd, 100e-12)
        name = f"buffer_{frequency / 1e6:.0f}"
        run = Path(folder) / name
        run.mkdir(parents=True, exist_ok=True)
        text = deck(header, netlist, period, vdd, edge, schedule, cycles, windows["stop"], windows["end"])
        spice.run(text, run, name)
        time, wave = waveform.load(run / "wave.txt")
        results[frequency] = measure(time, wave, period, vdd, windows)

    typical = results[250e6]
    print(f"min_pulse_pct = {min(result['min_pulse'] for result in results.values()):.3f}")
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
