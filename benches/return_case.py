"""Return case of the buffer bench: the whole core with a real line, the reference stopped and brought back, the
controller's outputs replayed from an Icarus run of the RTL."""

import subprocess
from pathlib import Path

import numpy as np

from kedrin import events, pulses, spice, waveform
from kedrin.oppoint import ROOT
from kedrin.timeline import HK_PERIOD, HK_PHASE, OUTPUT_DELAY, RESET, STOP

RTL = ROOT / "rtl" / "kedrin_ctrl.sv"
CELLS = ["conb_1", "buf_1", "clkbuf_2", "dfrtn_1", "dfrtp_1", "dfstp_1", "dfxbp_1", "dfxtp_1", "inv_1", "inv_2", "nor4_1", "nand2_1"]
KIT_CELLS = "return_kit_cells.spice"
CODE = 16
LOCKED_PATTERN = 0b01100

# the loop bench's timeline (kedrin.timeline): locked by 542 ns, stopped at STOP, back at BACK
BACK = 1000e-9
LEAD = 5
AFTER_ENTRY = 8
CONTROLS = ["band0", "band1", "preset", "pfd_en", *[f"gate{k}" for k in range(1, 9)]]
# The testbench's clock waits before each toggle, so it first rises half a period after HK_PHASE, and band, preset
# and the codes are known from its second rise.
FIRST_RISE = HK_PHASE + HK_PERIOD / 2
KNOWN = FIRST_RISE + HK_PERIOD
CODE_BITS = [f"code{k}_{bit}" for k in range(1, 9) for bit in range(5)]

# The analog run follows the core from the last locked cycles through the drain, the controller's reaction, the
# preset and the return, then skips ahead to a few cycles before preset falls. In the skipped time the line is off,
# preset holds vd, and the rest of the core repeats each reference cycle, so the skip is a whole number of cycles.
# The divider may come out of it at another count, which changes nothing, because ref_div16 drives nothing in this
# deck (the controller is replayed). The skip is checked on the probed nodes (drifts), and a node over its tolerance
# fails the case. Skipping the quiet stretch before the return as well was dropped, because the preset's bias nodes
# were still settling there.
RETURN_SPAN = 8
RESTART_LEAD = 4
CONTROL_NODES = ("v(xdut.vcnt)", "v(xdut.vcntb)", "v(xdut.xpump.vcm)", "v(xdut.xpump.dump)")
# At the preset level 2 mV of vd moves the line's delay by at most about 8 ps (band 3, tt). The slowest logic node is
# an output buffer's slave holding a degraded high near 1.25 V while its gate is shut, read by an inverter that
# trips below mid-supply, so 100 mV leaves its level alone.
DRIFT_CONTROL = 2e-3
DRIFT_LOGIC = 100e-3

# A largest step of T/16 gave the unrepaired circuit's runts within 0.34 % of T of a run at 39.1 ps (tt, low-first)
# for less than half its time points, and the repaired circuit no pulse in either. T/4 saved 13 % of the points at tt
# but ran past the buffer bench's hour at ff_cold (doc/failures.rst).
STEPS_PER_CYCLE = 16


def reference_edges(period, stop, back, end, high_first):
    """(time, level) of every reference change. Low-first stops low and comes back rising; high-first stops high,
    in the middle of a high half, and comes back falling."""
    changes, start = [], period / 4
    while start < stop:
        changes += [(start, 1), (start + period / 2, 0)]
        start += period
    if high_first:
        changes += [(start, 1), (back, 0)]
        start = back + period / 2
    else:
        start = back
    while start < end:
        changes += [(start, 1), (start + period / 2, 0)]
        start += period
    return sorted(changes)


def divider_toggles(changes):
    """Toggle times of ref_div16, which changes on every eighth rising edge of the reference."""
    rises = [when for when, level in changes if level == 1]
    return rises[7::8]


def testbench(period, band, toggles, end, resets=(), writes=()):
    """The controller's Icarus testbench: rst_n pulsed at power-up and at each (time, length) of resets, each
    (time, phase, code) of writes set up on the skew inputs for one hk_clk cycle."""
    lines = ["`timescale 1ps / 1ps", "module return_tb;",
             "  logic hk_clk = 0, rst_n = 1, ref_div16 = 0, skew_we = 0;", "  logic [2:0] skew_phase = 0;",
             "  logic [4:0] skew_code = 0;", "  wire [1:0] band;", "  wire preset, pfd_en, lock, lor, cal_fail;",
             "  wire [8:1] gate;", "  wire [4:0] code1, code2, code3, code4, code5, code6, code7, code8;",
             "  kedrin_ctrl control (.hk_clk(hk_clk), .rst_n(rst_n), .ref_div16(ref_div16),",
             f"      .samp(5'd{LOCKED_PATTERN}), .vd_fast(1'b0), .vd_slow(1'b0), .skew_we(skew_we), .skew_phase(skew_phase),",
             f"      .skew_code(skew_code), .band_force_en(1'b1), .band_force(2'd{band}), .out_en(8'hff), .band(band),",
             "      .preset(preset), .pfd_en(pfd_en), .code1(code1), .code2(code2), .code3(code3), .code4(code4),",
             "      .code5(code5), .code6(code6), .code7(code7), .code8(code8), .gate(gate), .lock(lock), .lor(lor),",
             "      .cal_fail(cal_fail));",
             f"  initial begin #{round(HK_PHASE * 1e12)}; forever #{round(HK_PERIOD / 2 * 1e12)} hk_clk = ~hk_clk; end"]
    pulses = [(1e-12, RESET - 1e-12), *resets]
    lines += ["  initial begin", *delays([(when, "rst_n = 0;") for when, _ in pulses] +
                                         [(when + length, "rst_n = 1;") for when, length in pulses]), "  end"]
    if writes:
        steps = [(when, f"skew_phase = {phase}; skew_code = {code}; skew_we = 1;") for when, phase, code in writes]
        steps += [(when + HK_PERIOD, "skew_we = 0;") for when, _, _ in writes]
        lines += ["  initial begin", *delays(steps), "  end"]
    lines += ["  initial begin", *delays([(when, "ref_div16 = ~ref_div16;") for when in toggles]), "  end",
              "  always @(band, preset, pfd_en, gate, lock, lor, code1, code2, code3, code4, code5, code6, code7, code8)",
              '    $display("%0d %b %b %b %b %b %b %b %b %b %b %b %b %b %b", $time, band, preset, pfd_en, gate, lock, lor,',
              "             code1, code2, code3, code4, code5, code6, code7, code8);",
              f"  initial begin #{round(end * 1e12)}; $finish; end", "endmodule"]
    return "\n".join(lines) + "\n"


def delays(steps):
    """Verilog delay statements for (time, statement) steps, in time order."""
    lines, now = [], 0
    for when, statement in sorted(steps, key=lambda step: step[0]):
        step = round(when * 1e12) - now
        if step < 0:
            raise ValueError(f"two steps at {when * 1e9:.3f} ns fall in the same picosecond")
        lines.append(f"    #{step} {statement}")
        now += step
    return lines


def controller_trace(folder, period, band, toggles, end, resets=(), writes=()):
    """{signal: [(time, level), ...]} of the controller's outputs, from Icarus."""
    folder = Path(folder)
    (folder / "return_tb.sv").write_text(testbench(period, band, toggles, end, resets, writes))
    image = folder / "return_tb.vvp"
    for command in (["iverilog", "-g2012", "-o", str(image), str(folder / "return_tb.sv"), str(RTL)], ["vvp", "-n", str(image)]):
        done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
        if done.returncode != 0:
            raise spice.SimulationError(f"{command[0]} failed: {(done.stdout + done.stderr).strip()[:400]}")
    return parse_trace(done.stdout)


def parse_trace(text):
    """Every output's changes from the testbench's rows, the codes as their Gray bits code{k}_{bit}. From power-up,
    band, preset and the codes are unknown until KNOWN, and any unknown level after it fails."""
    trace = {name: [] for name in [*CONTROLS, "lock", "lor", *CODE_BITS]}
    for row in text.splitlines():
        words = row.split()
        if len(words) != 15 or not words[0].isdigit():
            continue
        when = int(words[0]) * 1e-12
        band, preset, pfd_en, gate, lock, lor = words[1:7]
        levels = {"band0": band[1], "band1": band[0], "preset": preset, "pfd_en": pfd_en, "lock": lock, "lor": lor}
        levels |= {f"gate{k}": gate[8 - k] for k in range(1, 9)}
        for k, code in enumerate(words[7:], 1):
            if len(code) != 5:
                raise ValueError(f"code{k} is {code!r} at {when * 1e9:.1f} ns")
            levels |= {f"code{k}_{bit}": code[4 - bit] for bit in range(5)}
        for name, value in levels.items():
            if value not in "01":
                if when > KNOWN:
                    raise ValueError(f"controller output {name} is {value} at {when * 1e9:.1f} ns")
                continue
            if not trace[name] or trace[name][-1][1] != int(value):
                trace[name].append((when, int(value)))
    if any(not changes for changes in trace.values()):
        raise ValueError("the controller's trace misses an output")
    return trace


def code_at(trace, k, when):
    """Controller code k in binary at a time."""
    gray = sum(level_at(trace[f"code{k}_{bit}"], when) << bit for bit in range(5))
    value = 0
    while gray:
        value ^= gray
        gray >>= 1
    return value


def level_at(changes, when):
    return events.value_at(changes, when, "controller level")


def first_change(changes, value, after):
    found = [time for time, level in changes if level == value and time > after]
    if not found:
        raise ValueError(f"no change to {value} after {after * 1e9:.1f} ns")
    return found[0]


class Spans:
    """The stretches of the true timeline that the analog run covers, laid end to end from the first one's start."""

    def __init__(self, spans):
        merged = []
        for start, end in sorted(spans):
            if not start < end:
                raise ValueError(f"empty span at {start * 1e9:.1f} ns")
            if merged and start <= merged[-1][1]:
                merged[-1] = (merged[-1][0], max(merged[-1][1], end))
            else:
                merged.append((start, end))
        self.spans = merged
        self.offsets, skipped = [], merged[0][0]
        for index, (start, end) in enumerate(merged):
            if index:
                skipped += start - merged[index - 1][1]
            self.offsets.append(skipped)

    def inside(self, when):
        return any(start <= when <= end for start, end in self.spans)

    def analog(self, when):
        for (start, end), offset in zip(self.spans, self.offsets):
            if start <= when <= end:
                return when - offset
        raise ValueError(f"{when * 1e9:.3f} ns falls in a skipped stretch")

    def true(self, when):
        for (start, end), offset in zip(self.spans, self.offsets):
            if when <= end - offset + 1e-15:
                return when + offset
        raise ValueError(f"{when * 1e9:.3f} ns is past the run")

    @property
    def end(self):
        return self.analog(self.spans[-1][1])

    def skips(self):
        """(analog time of the skip, skipped length) of every gap."""
        return [(self.analog(self.spans[index][1]), self.spans[index + 1][0] - self.spans[index][1])
                for index in range(len(self.spans) - 1)]


def spans(trace, reference, period, origin, end):
    """From origin through RETURN_SPAN cycles after the return, and from RESTART_LEAD cycles before the controller's
    first change after the return to end, with the skip between them a whole number of reference cycles."""
    back = BACK
    changes = sorted({when + OUTPUT_DELAY for name in CONTROLS for when, _ in trace[name] if origin < when + OUTPUT_DELAY < end})
    before = [when for when in changes if when < back]
    after = [when for when in changes if when > back]
    if not before or not after:
        raise ValueError("the controller changed no output between the stop and the return, or none after it")
    restart = after[0] - RESTART_LEAD * period
    returned = restart - period * max(0, int((restart - back - RETURN_SPAN * period) // period))
    covered = [(origin, returned), (restart, end)]
    result = Spans(covered)

    # the drift check compares the last two cycles of a span
    if any(right - left < 2 * period for left, right in result.spans):
        raise ValueError("a span is shorter than two reference cycles")
    for when in changes:
        if not result.inside(when):
            raise ValueError(f"a controller change at {when * 1e9:.1f} ns falls in a skipped stretch")
    running = [when for when, _ in reference]
    for (_, left), (right, _) in zip(result.spans, result.spans[1:]):
        inner = [when for when in running if left <= when <= right]
        if inner and (left < back or abs((right - left) / period - round((right - left) / period)) > 1e-6):
            raise ValueError(f"the reference moves in the skip from {left * 1e9:.1f} to {right * 1e9:.1f} ns")
    return result


def pwl(changes, spans, vdd, edge, delay=0.0):
    """A pwl source of a trace on the analog run's time. Changes in skipped stretches are left out, and the level
    must then be the same on both sides of the skip."""
    points = [(0.0, events.value_at([(0.0, 0), *changes], spans.spans[0][0] - delay, "level"))]
    for (_, left), (right, _) in zip(spans.spans, spans.spans[1:]):
        before = events.value_at([(0.0, 0), *changes], left - delay, "level")
        if events.value_at([(0.0, 0), *changes], right - delay, "level") != before:
            raise ValueError(f"a level changes across the skip from {left * 1e9:.1f} to {right * 1e9:.1f} ns")
    for when, level in changes:
        when += delay
        if not spans.spans[0][0] < when < spans.spans[-1][1] or not spans.inside(when):
            continue
        if not spans.inside(when + edge):
            raise ValueError(f"a change at {when * 1e9:.3f} ns runs into a skipped stretch")
        shifted = spans.analog(when)
        if level != points[-1][1]:
            points += [(shifted, points[-1][1]), (shifted + edge, level)]
    return " ".join(f"{when:.6e} {level * vdd:g}" for when, level in points)


def probes():
    taps = [f"v(xdut.ph{k})" for k in range(9)]
    outputs = [f"v(clk_adc{k})" for k in range(1, 9)] + [f"v(xdut.mix{k})" for k in range(1, 9)]
    latches = [f"v(xdut.xout{k}.{node})" for k in range(1, 9) for node in ("q", "master", "slave", "held", "lowheld")]
    biases = [f"v(xdut.xinterp{k}.vref)" for k in range(1, 9)]
    return ["v(ref_in)", "v(xdut.line_en)", *CONTROL_NODES, "v(preset)", "v(pfd_en)",
            *[f"v(gate{k})" for k in range(1, 9)], *taps, *outputs, *latches, *biases]


def deck(header, netlist, values, vdd, band, vd, reference, trace, spans, title="return case", output="return.txt",
         codes=False):
    """The whole core with the reference and the controller's outputs replayed, the codes tied at Gray(CODE) or, with
    codes, replayed from the trace as well."""
    edge = values["tedge"]
    vcm = values["vcm"] * vdd / 1.8
    code = CODE ^ (CODE >> 1)
    tied = " ".join(f"code_{'hi' if code >> bit & 1 else 'lo'}" for bit in range(5))
    source = pwl(reference, spans, vdd, edge).split(" ")
    source = "\n+ ".join(" ".join(source[index:index + 2]) for index in range(0, len(source), 2))
    lines = [f"* buffer bench, {title}, band {band}", spice.head(header, netlist), f'.include "{KIT_CELLS}"']
    lines += [f'.include "{ROOT / "circuits" / "dll_core.spice"}"', "", "vsupply vdd 0 {vdd}", "vground vss 0 0", "",
              "* reference", f"vref ref_source 0 pwl({source})",
              "rsource ref_source ref_in {rsource}", "", "* controller outputs from the RTL's trace, through a kit buffer each"]
    for name in CONTROLS + (CODE_BITS if codes else []):
        lines += [f"v{name} {name}_v vss pwl({pwl(trace[name], spans, vdd, edge, OUTPUT_DELAY)})",
                  f"r{name} {name}_v {name}_n {{rsource}}", f"x{name} {name}_n vss vss vdd vdd {name} sky130_fd_sc_hd__buf_1"]
    if codes:
        inputs = " ".join(CODE_BITS)
    else:
        inputs = " ".join([tied] * 8)
        lines += ["", "* codes held at Gray(16), as the controller holds them",
                  "xtie vss vss vdd vdd code_hi code_lo sky130_fd_sc_hd__conb_1"]
    lines += [f"xdut ref_in band0 band1 preset pfd_en {inputs} {' '.join(f'gate{k}' for k in range(1, 9))} "
              f"{' '.join(f'clk_adc{k}' for k in range(1, 9))} samp0 samp1 samp2 samp3 samp4 vd_fast vd_slow ref_div16 vdd vss dll_core"]
    lines += [f"cadc{k} clk_adc{k} vss {{cadc}}" for k in range(1, 9)]
    lines += [f".ic v(xdut.vcnt)={vcm + vd / 2:.6f} v(xdut.vcntb)={vcm - vd / 2:.6f}"]
    names = " ".join(probes())
    step = 1 / values["fref"] / STEPS_PER_CYCLE
    lines += [".option method=trap klu", ".control", "set num_threads=1", f"save {names}",
              f"tran {step:.4e} {spans.end:.6e} 0 {step:.4e}", "rusage all", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {output} {names}", ".endc"]
    return "\n".join(lines) + "\n"


def drifts(time, wave, skips, period):
    """(node, analog time, drift in V) of every probed node at every skip. The drift is the change of the node's mean
    over the last cycle against the cycle before, carried on across the skipped time, plus its largest change
    between the two cycles at the same phase. A settled node gives 0, and so does one that repeats with the
    reference, which the mean leaves out where the second part sees only the time points' scatter on its edges."""
    found = []
    for when, length in skips:
        window = (time >= when - period) & (time <= when)
        if np.count_nonzero(window) < 2 or time[0] > when - 2 * period:
            raise ValueError(f"too few time points before the skip at {when * 1e9:.1f} ns")
        for name, values in wave.items():
            if name == "v(ref_in)":
                continue
            mean = waveform.average(time, values, when - period, when) - waveform.average(time, values, when - 2 * period, when - period)
            change = np.max(np.abs(values[window] - np.interp(time[window] - period, time, values)))
            found.append((name, when, abs(mean) * length / period + float(change)))
    return found


def worst_drift(found):
    """The largest drift of each group of nodes, (node, analog time, drift, tolerance)."""
    worst = {}
    for name, when, drift in found:
        tolerance = DRIFT_CONTROL if name in CONTROL_NODES else DRIFT_LOGIC
        if tolerance not in worst or drift > worst[tolerance][2]:
            worst[tolerance] = (name, when, drift, tolerance)
    return sorted(worst.values(), key=lambda item: item[3])


def after_return(time, wave, period, vdd, back, gates):
    """Every output pulse that starts after the return: (shortest as % of T or None, pulses through a closed gate,
    runts). gates[k] gives gate k's level at a time."""
    half = vdd / 2
    inside = time >= back
    widths, closed, runts = [], 0, 0
    for k in range(1, 9):
        name = f"v(clk_adc{k})"
        if name not in wave:
            raise ValueError(f"the return run wrote no {name}")
        found = pulses.pulses(time[inside], wave[name][inside], half)
        runts += len(pulses.runts(time[inside], wave[name][inside], 0.2 * vdd, 0.8 * vdd))
        for start, width in found:
            widths.append(width)
            if not gates(k, start):
                closed += 1
        if wave[name][inside].size and wave[name][inside][-1] > half:
            closed += 0 if gates(k, time[-1]) else 1
    shortest = pulses.shortest_pct(widths, period) if widths else None
    return shortest, closed, runts


def figure(shortest, closed, runts, worst=()):
    """The case's part of min_pulse_pct: 0 for any runt, pulse through a closed gate or drift over its tolerance
    across a skip (worst_drift), else its shortest pulse."""
    if closed or runts or any(drift > tolerance for _, _, drift, tolerance in worst):
        return 0.0
    return 100.0 if shortest is None else shortest


def run(header, netlist, folder, values, vdd, band, vd, high_first):
    """One return case at 1 / fref. Returns (figure, details)."""
    period = 1 / values["fref"]
    name = f"return_{'high' if high_first else 'low'}"
    place = Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    spice.kit_cells(netlist, place, CELLS, KIT_CELLS)

    horizon = BACK + 800e-9
    reference = reference_edges(period, STOP, BACK, horizon, high_first)
    trace = controller_trace(place, period, band, divider_toggles(reference), horizon)
    if level_at(trace["lock"], STOP) != 1:
        raise ValueError("the controller was not locked when the reference stopped")
    lost = first_change(trace["lor"], 1, STOP)
    if lost > BACK:
        raise ValueError("the controller saw no loss of reference before the return")
    enable = first_change(trace["pfd_en"], 1, BACK)
    covered = spans(trace, reference, period, STOP - LEAD * period, enable + OUTPUT_DELAY + (AFTER_ENTRY + 2) * period)

    log = spice.run(deck(header, netlist, values, vdd, band, vd, reference, trace, covered), place, name)
    cpu, points = spice.run_cost(log)
    time, wave = waveform.load(place / "return.txt")

    def gates(k, when):
        return level_at(trace[f"gate{k}"], covered.true(when) - OUTPUT_DELAY)

    back = covered.analog(BACK)
    shortest, closed, runts = after_return(time, wave, period, vdd, back, gates)
    worst = worst_drift(drifts(time, wave, covered.skips(), period))
    line_en = float(np.interp(back - period / 8, time, wave["v(xdut.line_en)"]))
    details = dict(shortest=shortest, closed=closed, runts=runts, line_en=line_en, lost=lost, enable=enable,
                   drift=worst, simulated=covered.end, cpu=cpu, points=points)
    return figure(shortest, closed, runts, worst), details
