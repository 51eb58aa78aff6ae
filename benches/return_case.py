"""Return case of the buffer bench: the whole core with a real line, the reference stopped and brought back, the
controller's outputs replayed from an Icarus run of the RTL."""

import subprocess
from pathlib import Path

import numpy as np

from kedrin import events, pulses, spice, waveform
from kedrin.oppoint import ROOT
from kedrin.timeline import HK_PERIOD, HK_PHASE, OUTPUT_DELAY, RESET, STOP

RTL = ROOT / "rtl" / "kedrin_ctrl.sv"
CELLS = ["conb_1", "buf_1", "clkbuf_2", "dfrtn_1", "dfrtp_1", "dfxbp_1", "dfxtp_1", "inv_1", "inv_2"]
KIT_CELLS = "return_kit_cells.spice"
CODE = 16
LOCKED_PATTERN = 0b01100

# the loop bench's timeline (kedrin.timeline): locked by 542 ns, stopped at STOP, back at BACK
BACK = 1000e-9
LEAD = 5
AFTER_ENTRY = 8
CONTROLS = ["band0", "band1", "preset", "pfd_en", *[f"gate{k}" for k in range(1, 9)]]

# Most of the run is quiet: the reference from the stop to the return and the line from its drain to TRIAL. A largest
# step of T/16 gave the unrepaired circuit's runts within 0.34 % of T of a run at 39.1 ps (tt, low-first) for less
# than half its time points, and the repaired circuit no pulse in either. T/4 saved 13 % of the points at tt but ran
# past the buffer bench's hour at ff_cold (doc/failures.rst).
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


def testbench(period, band, toggles, end):
    lines = ["`timescale 1ps / 1ps", "module return_tb;",
             "  logic hk_clk = 0, rst_n = 1, ref_div16 = 0;", "  wire [1:0] band;", "  wire preset, pfd_en, lock, lor, cal_fail;",
             "  wire [8:1] gate;", "  wire [4:0] code1, code2, code3, code4, code5, code6, code7, code8;",
             "  kedrin_ctrl control (.hk_clk(hk_clk), .rst_n(rst_n), .ref_div16(ref_div16),",
             f"      .samp(5'd{LOCKED_PATTERN}), .vd_fast(1'b0), .vd_slow(1'b0), .skew_we(1'b0), .skew_phase(3'd0),",
             f"      .skew_code(5'd0), .band_force_en(1'b1), .band_force(2'd{band}), .out_en(8'hff), .band(band),",
             "      .preset(preset), .pfd_en(pfd_en), .code1(code1), .code2(code2), .code3(code3), .code4(code4),",
             "      .code5(code5), .code6(code6), .code7(code7), .code8(code8), .gate(gate), .lock(lock), .lor(lor),",
             "      .cal_fail(cal_fail));",
             f"  initial begin #{round(HK_PHASE * 1e12)}; forever #{round(HK_PERIOD / 2 * 1e12)} hk_clk = ~hk_clk; end",
             f"  initial begin #1 rst_n = 0; #{round(RESET * 1e12) - 1} rst_n = 1; end",
             "  initial begin"]
    now = 0
    for when in toggles:
        step = round(when * 1e12) - now
        lines.append(f"    #{step} ref_div16 = ~ref_div16;")
        now += step
    lines += ["  end",
              "  always @(band, preset, pfd_en, gate, lock, lor)",
              '    $display("%0d %b %b %b %b %b %b", $time, band, preset, pfd_en, gate, lock, lor);',
              f"  initial begin #{round(end * 1e12)}; $finish; end", "endmodule"]
    return "\n".join(lines) + "\n"


def controller_trace(folder, period, band, toggles, end):
    """{signal: [(time, level), ...]} of the controller's outputs, from Icarus."""
    folder = Path(folder)
    (folder / "return_tb.sv").write_text(testbench(period, band, toggles, end))
    image = folder / "return_tb.vvp"
    for command in (["iverilog", "-g2012", "-o", str(image), str(folder / "return_tb.sv"), str(RTL)], ["vvp", "-n", str(image)]):
        done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
        if done.returncode != 0:
            raise spice.SimulationError(f"{command[0]} failed: {(done.stdout + done.stderr).strip()[:400]}")
    return parse_trace(done.stdout)


def parse_trace(text):
    trace = {name: [] for name in [*CONTROLS, "lock", "lor"]}
    for row in text.splitlines():
        words = row.split()
        if len(words) != 7 or not words[0].isdigit():
            continue
        when = int(words[0]) * 1e-12
        band, preset, pfd_en, gate, lock, lor = words[1:]
        levels = {"band0": band[1], "band1": band[0], "preset": preset, "pfd_en": pfd_en, "lock": lock, "lor": lor}
        levels |= {f"gate{k}": gate[8 - k] for k in range(1, 9)}
        for name, value in levels.items():
            if value not in "01":
                if when > 0:
                    raise ValueError(f"controller output {name} is {value} at {when * 1e9:.1f} ns")
                continue
            if not trace[name] or trace[name][-1][1] != int(value):
                trace[name].append((when, int(value)))
    if any(not changes for changes in trace.values()):
        raise ValueError("the controller's trace misses an output")
    return trace


def level_at(changes, when):
    return events.value_at(changes, when, "controller level")


def first_change(changes, value, after):
    found = [time for time, level in changes if level == value and time > after]
    if not found:
        raise ValueError(f"no change to {value} after {after * 1e9:.1f} ns")
    return found[0]


def pwl(changes, origin, end, vdd, edge):
    points = [(0.0, level_at(changes, origin))]
    for when, level in changes:
        shifted = when + OUTPUT_DELAY - origin
        if 0 < shifted < end and level != points[-1][1]:
            points += [(shifted, points[-1][1]), (shifted + edge, level)]
    return " ".join(f"{when:.6e} {level * vdd:g}" for when, level in points)


def deck(header, netlist, values, vdd, band, vd, reference, trace, origin, end):
    edge = values["tedge"]
    vcm = values["vcm"] * vdd / 1.8
    code = CODE ^ (CODE >> 1)
    tied = " ".join(f"code_{'hi' if code >> bit & 1 else 'lo'}" for bit in range(5))
    points = [(0.0, level_at([(0.0, 0), *reference], origin))]
    for when, level in reference:
        if 0 < when - origin < end:
            points += [(when - origin, points[-1][1]), (when - origin + edge, level)]
    lines = [f"* buffer bench, return case, band {band}", spice.head(header, netlist), f'.include "{KIT_CELLS}"']
    lines += [f'.include "{ROOT / "circuits" / "dll_core.spice"}"', "", "vsupply vdd 0 {vdd}", "vground vss 0 0", "",
              "* reference, stopped and brought back", "vref ref_source 0 pwl(" + "\n+ ".join(f"{when:.6e} {level * vdd:g}" for when, level in points) + ")",
              "rsource ref_source ref_in {rsource}", "", "* controller outputs from the RTL's trace, through a kit buffer each"]
    for name in CONTROLS:
        lines += [f"v{name} {name}_v vss pwl({pwl(trace[name], origin, end, vdd, edge)})",
                  f"r{name} {name}_v {name}_n {{rsource}}", f"x{name} {name}_n vss vss vdd vdd {name} sky130_fd_sc_hd__buf_1"]
    lines += ["", "* codes held at Gray(16), as the controller holds them", "xtie vss vss vdd vdd code_hi code_lo sky130_fd_sc_hd__conb_1",
              f"xdut ref_in band0 band1 preset pfd_en {' '.join([tied] * 8)} {' '.join(f'gate{k}' for k in range(1, 9))} "
              f"{' '.join(f'clk_adc{k}' for k in range(1, 9))} samp0 samp1 samp2 samp3 samp4 vd_fast vd_slow ref_div16 vdd vss dll_core"]
    lines += [f"cadc{k} clk_adc{k} vss {{cadc}}" for k in range(1, 9)]
    lines += [f".ic v(xdut.vcnt)={vcm + vd / 2:.6f} v(xdut.vcntb)={vcm - vd / 2:.6f}"]
    probes = " ".join(["v(ref_in)", "v(xdut.ph0)", "v(xdut.ph8)", "v(xdut.line_en)", "v(preset)", "v(pfd_en)",
                       *[f"v(gate{k})" for k in range(1, 9)], *[f"v(clk_adc{k})" for k in range(1, 9)]])
    step = 1 / values["fref"] / STEPS_PER_CYCLE
    lines += [".option method=trap klu", ".control", "set num_threads=1", f"save {probes}",
              f"tran {step:.4e} {end:.6e} 0 {step:.4e}", "rusage all", "set wr_singlescale", "set wr_vecnames",
              f"wrdata return.txt {probes}", ".endc"]
    return "\n".join(lines) + "\n"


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


def figure(shortest, closed, runts):
    """The case's part of min_pulse_pct: 0 for any runt or pulse through a closed gate, else its shortest pulse."""
    if closed or runts:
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
    origin = STOP - LEAD * period
    end = enable + (AFTER_ENTRY + 2) * period - origin

    spice.run(deck(header, netlist, values, vdd, band, vd, reference, trace, origin, end), place, name)
    time, wave = waveform.load(place / "return.txt")

    def gates(k, when):
        return level_at(trace[f"gate{k}"], when + origin - OUTPUT_DELAY)

    shortest, closed, runts = after_return(time, wave, period, vdd, BACK - origin, gates)
    line_en = float(np.interp(BACK - origin - period / 8, time, wave["v(xdut.line_en)"]))
    details = dict(shortest=shortest, closed=closed, runts=runts, line_en=line_en, lost=lost, enable=enable)
    return figure(shortest, closed, runts), details
