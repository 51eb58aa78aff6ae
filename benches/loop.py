"""Loop bench: the corner's loop at 250 MHz. A settling run with the controller co-simulated and a behavioural line
fitted to the line bench at the corner takes it from reset to lock and through a stopped reference; ten reference
cycles of the whole core on transistors, started on either side of lock, show the count and the correction's sign; a
step run of the core on transistors, at a tight charge tolerance, gives the static error, the ripple and the decay
after a T/16 reference phase step, which the z-domain model is compared with."""

import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import line as line_bench  # noqa: E402
from kedrin import events, line, lock, model, netlist, oppoint, spice, waveform  # noqa: E402
from kedrin.oppoint import ROOT  # noqa: E402
from kedrin.timeline import HK_PERIOD, HK_PHASE, OUTPUT_DELAY, RESET, SETTLED, STOP  # noqa: E402

KIT_CELLS = ["conb_1", "dfxtp_1", "buf_1", "inv_1", "inv_2", "clkbuf_2", "nor4_1", "nand2_1"]
# the loop's decks read their kit cells from a file of their own: the model's measurements, which run beside them,
# rewrite kit_cells.spice with the line bench's cells
LOOP_KIT_CELLS = "loop_kit_cells.spice"
RTL = [ROOT / "rtl" / "kedrin_ctrl_cosim.sv", ROOT / "rtl" / "kedrin_ctrl.sv"]
IMAGE = "kedrin_ctrl.vvp"

# the settling run's tail after the reference stops at STOP (kedrin.timeline)
TAIL = 230e-9
# STOP holds the lock flag and the lock window at 250 MHz. The preset before the release and the window count
# reference cycles, so below 250 MHz the stop moves out with the period, more than they need. Above 250 MHz it stays,
# because the flag's acceptance counts housekeeping cycles.
STOP_PERIOD = 4e-9
WINDOW = 20
CODE = 16

# With the largest step at exactly T/100 the time grid of a quiet stretch landed on a reference breakpoint T/2 later,
# short of it by 5e-23 s, and ngspice stopped on a time step too small at ss_hot. The steps divide none of the
# sources' breakpoint intervals (T/2, the edges, the hk_clk offsets). The ten-cycle runs read only counts, the sign
# and power, so they take about 50 steps a cycle; the step run keeps about 100 for its edge times. The settling run
# takes 19.7 ps for its behavioural line: three stages came out within 4 ps of their delay there, and 72 ps long on
# their falling edge at 79.3 ps, where each time point also took about three times the CPU.
MAX_STEP = 39.1e-12
COARSE_STEP = 79.3e-12
SETTLE_STEP = 19.7e-12

# The settling run's core, its behavioural line, divider and sampler, and the deck that fits the last two
SETTLE_DECK = ROOT / "benches" / "loop_settle.spice"
SETTLE_MODELS = [ROOT / "benches" / name for name in ("line_model.spice", "div16_model.spice", "sampler_model.spice")]
LOGIC_FIT_DECK = ROOT / "benches" / "logic_fit.spice"
# The divider's output toggles on every eighth clock edge, so from any start state its rise and its fall need 16
# edges. The run ends halfway between edges, 18.5 cycles after the clock starts, to leave room for its delay.
LOGIC_FIT_START = 1e-9
LOGIC_FIT_CYCLES = 18.5
STAGES = 9
# The line's delay at 250 MHz differs from its delay to isolated edges: fitted to isolated edges, the settling run
# locked 36 mV from the transistor loop's vd at tt. The fit runs the line at the reference period instead, as the
# line bench's lock runs do, long enough for the slowest point to repeat. Five points 200 mV apart put the
# interpolated delay at the lock point 1.9 % long; nine across W keep it within about half a percent.
LINE_FIT_CYCLES = 10
FIT_POINTS = 9
LINE_FIT_CELLS = "line_fit_cells.spice"

# The ten-cycle runs: the whole core on transistors, gates open, started where the line alone has D = T(1 + x) for
# x = +-1/64, the detector released at STEP_RELEASE
CHECK_CYCLES = 10
CHECK_OFFSET = 1 / 64

# The step run: the core alone, started where the line alone has D = T, the detector released at STEP_RELEASE,
# SETTLE cycles to settle, HELD cycles held, then the T/16 step and AFTER_STEP cycles. HELD spans one whole period of
# the divider, whose load on the reference buffer is the ripple's known source. A pre-run at the default tolerance
# was tried for a closer start and settled 2.8 mV away from the tight tolerance's lock point at tt, further than the
# line's own lock point is (doc/failures.rst). A closer start alone would not shorten SETTLE either: from the start
# to the first comparison after the release vd rises by 1.7 to 2.0 mV at the three corners, and at tt it rose by
# 1.9 mV from the line's lock point and by 1.8 mV from the vd and common mode where the loop had held.
STEP_DECK = ROOT / "benches" / "loop_step.spice"
STEP_RELEASE = 10e-9
SETTLE = 28
HELD = 16
AFTER_STEP = 14
# With ngspice's default chgtol of 10 fC the time step grows through the pumps' switching, and in this core the
# charge per comparison came out up to 0.3 fC off in a way that depends on the error, which steepened the
# detector's slope near lock by about 1.6 times (make core-transfer). The decay needs a tighter tolerance than the
# held-vd transfer: at tt the whole core gave a ratio of 0.9015 a cycle at 3e-16 and 0.8939 at 1e-16, and the core
# below gave 0.8882, 0.8936 and 0.8943 at 3e-16, 1e-16 and 3e-17.
CHARGE_TOLERANCE = 1e-16

CORE = ROOT / "circuits" / "dll_core.spice"
INTERPOLATOR = ROOT / "circuits" / "interpolator.spice"
# The step run holds each interpolator's tap side alone: the tap buffers and the latch clock's input with the stages
# they drive, and the devices on ad, bd, pulse and pulseb as gate loads with their channels on the rails. With every
# gate shut and an ideal supply, the rest of the interpolators and the output buffers reach none of the loop's nodes,
# but they are 64 % of the core's transistors and switch on every tap edge.
TAP_SIDE = ("Xain", "Xain0", "Xadr", "Xadr0", "Cwa", "Xbin", "Xbin0", "Xbdr", "Xbdr0", "Cwb",
            "Xcin", "Xcin0", "Xcdl", "Xcdl0", "Xpls1", "Xpls2", "Xpls3", "Xpls4", "Xpli", "Xpli0", "Cwp", "Cwpb")
GATE_LOADED = ("ad", "bd", "pulse", "pulseb")
STEP_CORE = "dll_core_step.spice"

# The synchroniser's first flip-flop samples the pin itself, so the input bridges add almost no delay.
BRIDGE_DELAY = 10e-12
# controller input pins and their routes
PIN_LOAD = 2e-15


def bits(name, width, first=0):
    return [f"{name}{bit}" for bit in range(first, first + width)]


# The wrapper's ports in their declared order (ivlng takes them so), every vector ascending, so the node lists
# below run in[0] .. in[29] and out[0] .. out[14], code_a[0] .. code_a[19], code_b[0] .. code_b[19].
INPUTS = ["hk_clk", "rst_n", "ref_div16", *bits("samp", 5), "vd_fast", "vd_slow", "skew_we", *bits("skew_phase", 3),
          *bits("skew_code", 5), "band_force_en", *bits("band_force", 2), *bits("out_en", 8, 1)]
CODES = [f"code{k}_{bit}" for k in range(1, 9) for bit in range(5)]
OUTPUTS = [*bits("band", 2), "preset", "pfd_en", *bits("gate", 8, 1), "lock", "lor", "cal_fail", *CODES]
SENSED = ["ref_div16", *bits("samp", 5), "vd_fast", "vd_slow"]
DRIVEN = [*bits("band", 2), "preset", "pfd_en", *bits("gate", 8, 1)]
TRACED = [*bits("band", 2), "preset", "pfd_en", "lock", "lor", "cal_fail", *bits("gate", 8, 1), *CODES]


class BenchError(RuntimeError):
    pass


def gray(value):
    return value ^ (value >> 1)


def timeline(period):
    stop = STOP * max(1.0, period / STOP_PERIOD)
    return {"stop": stop, "end": stop + TAIL}


def step_timeline(period):
    step = STEP_RELEASE + (SETTLE + HELD) * period
    return {"release": STEP_RELEASE, "step": step, "end": step + (AFTER_STEP + 0.5) * period}


def reference_pwl(period, stop, step_time, step, edge, missing=()):
    """The reference's pwl source, rising at T/4 + nT and moved by `step` from step_time on. The pulses whose index n
    is in `missing` are left out, the reference staying low."""
    points, start, index = ["0 0"], period / 4, 0
    while start < stop:
        shifted = start + (step if start >= step_time else 0.0)
        if index not in missing:
            points += [f"{shifted:.6e} 0", f"{shifted + edge:.6e} {{vdd}}", f"{shifted + period / 2:.6e} {{vdd}}",
                       f"{shifted + period / 2 + edge:.6e} 0"]
        start += period
        index += 1
    return "vref ref_source 0 pwl(" + "\n+ ".join(points) + ")"


def controller_inputs(band):
    """The d_cosim input list. Pins that the bench holds come from two constant nodes."""
    fixed = {"skew_we": 0, "band_force_en": 1, "band_force1": band >> 1 & 1, "band_force0": band & 1}
    fixed |= {name: 0 for name in bits("skew_phase", 3) + bits("skew_code", 5)}
    fixed |= {name: 1 for name in bits("out_en", 8, 1)}
    return [("d_high" if fixed[name] else "d_low") if name in fixed else f"d_{name}" for name in INPUTS]


def controller(band, vdd, edge, image):
    half = vdd / 2
    lines = ["* housekeeping clock and reset",
             f"vhk_clk hk_clk 0 pulse(0 {{vdd}} {HK_PHASE:.4e} {{tedge}} {{tedge}} {HK_PERIOD / 2 - edge:.4e} {HK_PERIOD:.4e})",
             f"vrst_n rst_n 0 pwl(0 0 {RESET:.4e} 0 {RESET + edge:.4e} {{vdd}})",
             "* into the controller",
             f".model bridge_in adc_bridge(in_low={half:.4f} in_high={half:.4f} rise_delay={BRIDGE_DELAY:.3e} "
             f"fall_delay={BRIDGE_DELAY:.3e})",
             "ahold [vss vdd] [d_low d_high] bridge_in",
             "aclock [hk_clk rst_n] [d_hk_clk d_rst_n] bridge_in",
             f"asense [{' '.join(SENSED)}] [{' '.join('d_' + name for name in SENSED)}] bridge_in"]
    lines += [f"cpin_{name} {name} vss {PIN_LOAD:.3e}" for name in SENSED]
    lines += ["* the controller, built from the RTL in this run",
              f'.model kedrin_ctrl d_cosim simulation="ivlng" sim_args=["{image}"] delay={OUTPUT_DELAY:.3e}',
              f"actrl [{' '.join(controller_inputs(band))}] [{' '.join('d_' + name for name in OUTPUTS)}] kedrin_ctrl",
              "* lock flag, watched by the run's stop condition",
              "alock [d_lock] [lock_flag] bridge_out", "rlock_flag lock_flag vss 100k",
              "* out to the core through a source impedance and a kit cell each",
              f".model bridge_out dac_bridge(out_low=0 out_high={vdd:.4f} t_rise={edge:.3e} t_fall={edge:.3e})",
              f"adrive [{' '.join('d_' + name for name in DRIVEN if name != 'preset')}] "
              f"[{' '.join(name + '_s' for name in DRIVEN if name != 'preset')}] bridge_out",
              "* From power-up preset is unknown until the controller's second hk_clk edge, and an unknown level",
              "* would leave it at mid-rail. Its bridge drives it high, as the reset then will.",
              f".model bridge_preset dac_bridge(out_low=0 out_high={vdd:.4f} out_undef={vdd:.4f} t_rise={edge:.3e} "
              f"t_fall={edge:.3e})",
              "apreset [d_preset] [preset_s] bridge_preset"]
    for name in DRIVEN:
        lines += [f"r{name} {name}_s {name}_n {{rsource}}", f"x{name} {name}_n vss vss vdd vdd {name} sky130_fd_sc_hd__buf_1"]
    return lines


def line_model_params(vds, table):
    """The behavioural line's .param lines from the line's runs at the fit points: the logarithm of each stage's rising
    and falling delay in ns at every vd point. table[i] holds the delays from ph0 to each tap ("rise", "fall") and from
    the line's input ("duty"), so the replica stage's own delay is the input's delay to ph1 less ph0's."""
    if len(vds) != FIT_POINTS or len(table) != FIT_POINTS or np.any(np.diff(vds) <= 0):
        raise BenchError(f"the behavioural line is fitted at {FIT_POINTS} rising vd points")
    lines = [".param " + " ".join(f"vdfit{index}={vd:.6f}" for index, vd in enumerate(vds))]
    for edge in ("rise", "fall"):
        for index, point in enumerate(table):
            taps = np.asarray(point[edge], float)
            stages = np.concatenate([[point["duty"][edge][0] - taps[0]], np.diff(np.concatenate([[0.0], taps]))])
            if stages.size != STAGES or np.any(stages <= 0):
                raise BenchError(f"the line's {edge} delays at vd = {vds[index]:.3f} V give a stage of no delay")
            lines.append(".param " + " ".join(f"l{edge[0]}{stage}_{index}={np.log(delay * 1e9):.8f}"
                                              for stage, delay in enumerate(stages)))
    return lines


def fit_points(values):
    """vd points of the behavioural line's fit, evenly across W."""
    half = values["vwin"] * values["vdd"] / 1.8
    return np.linspace(-half, half, FIT_POINTS)


def logic_fit_end(period):
    return LOGIC_FIT_START + LOGIC_FIT_CYCLES * period


def logic_fit_deck(header, cells, values):
    period, edge = 1 / values["fref"], values["tedge"]
    return "\n".join([
        f"* loop bench, logic fit, {values['fref'] / 1e6:g} MHz", spice.head(header, cells), f'.include "{LOOP_KIT_CELLS}"',
        f'.include "{LOGIC_FIT_DECK}"', ".option method=trap klu",
        f"vclock clock_source 0 pulse(0 {{vdd}} {LOGIC_FIT_START:g} {{tedge}} {{tedge}} {period / 2 - edge:.6e} {period:.6e})",
        f"vdata data_source 0 pulse(0 {{vdd}} {LOGIC_FIT_START + period / 2:.6e} {{tedge}} {{tedge}} {period - edge:.6e} "
        f"{2 * period:.6e})",
        ".control", "set num_threads=1", "save v(clock) v(div_out) v(s0)",
        f"tran {period / 100:.4e} {logic_fit_end(period):.4e} 0 {MAX_STEP:.4e}", "rusage all",
        "set wr_singlescale", "set wr_vecnames", "wrdata logic_fit.txt v(clock) v(div_out) v(s0)", ".endc"])


def after_clock(clock, edges):
    """Each edge's delay after the clock edge before it, for the edges that have one."""
    clock, edges = np.asarray(clock, float), np.asarray(edges, float)
    edges = edges[edges > clock[0]] if clock.size else edges[:0]
    if edges.size == 0:
        raise BenchError("the logic fit has no output edge after a clock edge")
    return edges - clock[np.searchsorted(clock, edges) - 1]


def logic_fit(header, cells, folder, values):
    """.param lines of the behavioural divider and sampler from the transistor divider and sampler at this corner.
    The divider's output rises once all four stages have risen and falls once three have risen and the last has
    fallen; the bridges cross half the supply half an edge after their event."""
    spice.run(logic_fit_deck(header, cells, values), folder, "logic_fit")
    time, vectors = waveform.load(Path(folder) / "logic_fit.txt")
    level, edge = values["vdd"] / 2, values["tedge"]
    clock = waveform.crossings(time, vectors["v(clock)"], level, "rise")
    delays = {(name, kind): float(np.mean(after_clock(clock, waveform.crossings(time, vectors[f"v({name})"], level, kind))))
              for name in ("div_out", "s0") for kind in ("rise", "fall")}
    stage_rise = (delays["div_out", "rise"] - edge / 2) / 4 - 1e-12
    stage_fall = delays["div_out", "fall"] - edge / 2 - 3 * (stage_rise + 1e-12) - 1e-12
    fitted = {"div_stage_rise": stage_rise, "div_stage_fall": stage_fall,
              "samp_rise": delays["s0", "rise"] - edge / 2 - 1e-12, "samp_fall": delays["s0", "fall"] - edge / 2 - 1e-12}
    if any(value <= 0 for value in fitted.values()):
        raise BenchError(f"the logic fit gives a delay of zero or less: {fitted}")
    return [".param " + " ".join(f"{name}={value:.6e}" for name, value in fitted.items())], fitted


def settle_deck(header, cells, band, values, image, model):
    """The settling run: the controller co-simulated around dll_settle with the behavioural line, divider and sampler
    (model: their .param lines), from reset through lock to the stopped reference."""
    period, edge, vdd = 1 / values["fref"], values["tedge"], values["vdd"]
    times = timeline(period)
    lines = [f"* loop bench, settling run, band {band}, {values['fref'] / 1e6:g} MHz, behavioural line, divider and sampler, "
             "controller co-simulated", spice.head(header, cells), f'.include "{LOOP_KIT_CELLS}"', *model,
             *(f'.include "{path}"' for path in SETTLE_MODELS), f'.include "{SETTLE_DECK}"', ".option method=trap klu",
             "vsupply vdd 0 {vdd}", "vground vss 0 0",
             "* reference through its source impedance, then stopped",
             reference_pwl(period, times["stop"], times["stop"], 0.0, edge), "rsource ref_source ref_in {rsource}"]
    lines += controller(band, vdd, edge, image)
    lines += ["xdut ref_in preset pfd_en samp0 samp1 samp2 samp3 samp4 vd_fast vd_slow ref_div16 vdd vss dll_settle"]

    # what measure() and the lock plot read, and the flag for the stop condition
    probes = "v(ref_in) v(xdut.ph0) v(xdut.ph8) v(xdut.vcnt) v(xdut.vcntb) v(ref_div16) v(lock_flag)"
    lines += [".control", "set num_threads=1",
              "* ngspice cuts trtol from 7 to 1 whenever an XSPICE event-driven instance is in the deck, which more",
              "* than doubled the time points. The controller's outputs reach the core as scheduled events with their",
              "* own breakpoints, so the deck keeps the default trtol of every other bench.",
              "set xtrtol=7",
              "* The circuit is quiet once the reference has stopped, so the run ends as soon as the lock flag falls.",
              f"stop when time > {times['stop']:.4e} when v(lock_flag) < {vdd / 2:.4f}",
              f"save {probes}", f"tran {period / 200:.4e} {times['end']:.4e} 0 {SETTLE_STEP:.4e}", "rusage all",
              "set wr_singlescale", "set wr_vecnames", f"wrdata loop.txt {probes}",
              f"eprvcd {' '.join('d_' + name for name in TRACED)} > loop.vcd", ".endc"]
    return "\n".join(lines)


def settle_run(header, cells, folder, values, band, image):
    """The line's and the logic's fits, then the settling run. Returns the run's (CPU seconds, time points) and the
    fitted delays of the logic."""
    line_params = line_model_params(*line_fit(header, cells, folder, values, band))
    logic_params, fitted = logic_fit(header, cells, folder, values)
    log = spice.run(settle_deck(header, cells, band, values, image, line_params + logic_params), folder, "loop")
    return spice.run_cost(log), fitted


def core_instance(band, gates, core="dll_core"):
    """dll_core on the tie cells of benches/loop_step.spice: band, codes at Gray(CODE) and the preset as the controller
    holds them in lock, every gate at `gates` (tie_hi or tie_lo)."""
    code = gray(CODE)
    tied = " ".join(f"code_{'hi' if code >> bit & 1 else 'lo'}" for bit in range(5))
    bands = " ".join("tie_hi" if band >> bit & 1 else "tie_lo" for bit in range(2))
    clocks = " ".join(f"clk_adc{k}" for k in range(1, 9))
    return (f"xdut ref_in {bands} tie_lo pfd_en {' '.join([tied] * 8)} {' '.join([gates] * 8)} {clocks} "
            f"samp0 samp1 samp2 samp3 samp4 vd_fast vd_slow ref_div16 vdd vss {core}")


def core_deck(header, cells, band, values, vd, title, *, gates, step, end, tolerance, max_step, probes, name,
              core=("dll_core", CORE), stop=None, missing=()):
    """The core on transistors without the controller (benches/loop_step.spice), vd started at `vd` with the lines
    around vcm, the detector released once at STEP_RELEASE, and the reference moved by `step` at step time (or None).
    core is the subcircuit's name and its file, with dll_core's ports. With `stop`, the run ends once ph0 has risen
    after that time, and `end` only bounds it. The reference pulses numbered in `missing` are left out."""
    period, edge = 1 / values["fref"], values["tedge"]
    vcm = values["vcm"] * values["vdd"] / 1.8
    step_time, shift = step if step else (end, 0.0)
    options = "method=trap klu" + (f" chgtol={tolerance:g}" if tolerance else "")
    lines = [f"* loop bench, {title}, band {band}, {values['fref'] / 1e6:g} MHz", spice.head(header, cells),
             f'.include "{LOOP_KIT_CELLS}"', f'.include "{core[1]}"',
             f".param release={STEP_RELEASE:.4e}", f'.include "{STEP_DECK}"', f".option {options}",
             reference_pwl(period, end, step_time, shift, edge, missing), core_instance(band, gates, core[0]),
             f".ic v(xdut.vcnt)={vcm + vd / 2:.6f} v(xdut.vcntb)={vcm - vd / 2:.6f}"]
    lines += [".control", "set num_threads=1", f"save {probes}"]
    if stop:
        lines.append(f"stop when time > {stop:.4e} when v(xdut.ph0) > {0.75 * values['vdd']:.4f}")
    lines += [f"tran {period / 100:.4e} {end:.4e} 0 {max_step:.4e}", "rusage all", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.txt {probes}", ".endc"]
    return "\n".join(lines)


def cards(text, subckt):
    """The device lines of one subcircuit of `text` (kedrin.netlist.subcircuits)."""
    lines = netlist.subcircuits(text).get(subckt.lower())
    if not lines:
        raise BenchError(f"no subcircuit {subckt} with devices")
    return [" ".join(line.split()) for line in lines]


def tap_side(interpolator):
    """.subckt interp_taps: the interpolator's devices named in TAP_SIDE, and every other device whose gate is on a
    node of GATE_LOADED, its drain, source and body on the rail of its type."""
    found, lines = {}, [".subckt interp_taps a b clk vdd vss"]
    for card in cards(interpolator, "interpolator"):
        name, fields = card.split()[0], card.split()
        found[name] = card
        if name not in TAP_SIDE and name[0].upper() == "X" and len(fields) > 5 and fields[2] in GATE_LOADED:
            rail = "vdd" if "pfet" in fields[5] else "vss"
            lines.append(" ".join([f"{name}_load", rail, fields[2], rail, rail, *fields[5:]]))
    missing = [name for name in TAP_SIDE if name not in found]
    if missing:
        raise BenchError(f"the interpolator no longer has {', '.join(missing)}")
    return lines[:1] + [found[name] for name in TAP_SIDE] + lines[1:] + [".ends interp_taps"]


def step_core(folder):
    """dll_core_step, written to the run folder: dll_core with each interpolator's tap side in its place and no output
    buffers. Its ports are dll_core's."""
    core = CORE.read_text()
    ports = netlist.headers(core).get("dll_core")
    devices = cards(core, "dll_core")
    interpolators = [card for card in devices if card.split()[-1] == "interpolator"]
    buffers = [card for card in devices if card.split()[-1] == "outbuf"]
    if not ports or len(interpolators) != 8 or len(buffers) != 8:
        raise BenchError(f"{CORE} no longer has one dll_core with eight interpolators and eight output buffers")
    kept = [card for card in devices if card not in interpolators + buffers]
    taps = [" ".join([*card.split()[:4], "vdd vss interp_taps"]) for card in interpolators]
    # each shut buffer holds its output low
    held = [f"Rhold{index} {card.split()[4]} vss 1k" for index, card in enumerate(buffers, 1)]
    text = [f"* dll_core for the loop bench's step run, written by benches/loop.py from {CORE.name} and {INTERPOLATOR.name}",
            *tap_side(INTERPOLATOR.read_text()), "",
            f".subckt dll_core_step {' '.join(ports)}", *kept, *taps, *held, ".ends dll_core_step"]
    path = Path(folder) / STEP_CORE
    path.write_text("\n".join(text) + "\n")
    return path


def step_deck(header, cells, band, values, vd, core):
    """The step run at CHARGE_TOLERANCE on dll_core_step (core: its file), every gate shut, vd started at `vd`, and the
    T/16 reference step."""
    period = 1 / values["fref"]
    times = step_timeline(period)
    probes = "v(xdut.ph0) v(xdut.ph8) v(xdut.xpfd.ref_clk) v(xdut.xpfd.ph8_clk) v(xdut.vcnt) v(xdut.vcntb)"
    return core_deck(header, cells, band, values, vd, "step run", gates="tie_lo", step=(times["step"], period / 16),
                     end=times["end"], tolerance=CHARGE_TOLERANCE, max_step=MAX_STEP, probes=probes, name="loop_step",
                     core=("dll_core_step", core))


CHECK_PROBES = ("v(xdut.ph0) v(xdut.ph8) v(xdut.vcnt) v(xdut.vcntb) i(vsupply) "
                + " ".join(f"v(clk_adc{k})" for k in range(1, 9)))


def line_start(period):
    """The reference source's rising edge that sends the line's first edge, at the latest."""
    # The start gate retimes pfd_en on the reference's falling edge. The source's first falling edge at or after the
    # release can follow it by less than pfd_en's buffer and the gate's setup (at 275 MHz it falls on the release
    # itself), so the latest case takes the falling edge a period later, and the line's first edge half a period after.
    fall = 3 * period / 4 + math.ceil((STEP_RELEASE - 3 * period / 4) / period - 1e-9) * period
    return fall + 1.5 * period


def check_stop(period):
    """The reference source's rising edge behind the last ph0 edge that check_figures reads, at the latest: the
    CHECK_CYCLES + 1-th after the one that sends the line's first edge."""
    return line_start(period) + (CHECK_CYCLES + 1) * period


def check_end(period):
    return check_stop(period) + period


def check_deck(header, cells, band, values, vd, name):
    """A ten-cycle run: every gate open, vd started at `vd`, at ngspice's default charge tolerance. The run stops once
    ph0 has risen after check_stop, on that reference edge's own breakpoint, so every time point before the stop is
    that of a run to check_end."""
    period = 1 / values["fref"]
    return core_deck(header, cells, band, values, vd, f"ten-cycle run {name}", gates="tie_hi", step=None,
                     end=check_end(period), tolerance=None, max_step=COARSE_STEP, probes=CHECK_PROBES,
                     name=f"loop_{name}", stop=check_stop(period))


def build_controller(folder):
    """Compile the controller's RTL into an Icarus image for d_cosim, from source in every run. Returns the image's
    name, which the deck gives relative to the run folder.

    ngspice lowercases sim_args in the d_cosim model line, so an absolute path with a capital letter in it never
    loads. ngspice runs in the run folder, and the image's own name is lowercase."""
    missing = [str(path) for path in RTL if not path.exists()]
    if missing:
        raise BenchError(f"the controller's RTL is missing: {', '.join(missing)}")
    image = Path(folder).resolve() / IMAGE
    image.unlink(missing_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-s", "kedrin_ctrl_cosim", "-o", str(image), *map(str, RTL)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog failed on the controller:\n{done.stdout}{done.stderr}")
    return IMAGE


def devices(cells, instance):
    text = "\n".join([Path(cells).read_text(), (ROOT / "circuits" / "dll_core.spice").read_text(), kit_cells()])
    return netlist.count(text, [instance])


def kit_cells():
    return (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()


def pick_band(header, cells, folder, values):
    """The band whose inner window holds the period nearest its middle, from a line run at this corner, with the lock
    point's vd and the line's gain there (-d ln D / d vd)."""
    spice.kit_cells(cells, folder, line_bench.CELLS)
    vds, delays = line_bench.edge_delays(header, cells, folder, values)
    band, vd = line.lock_point(vds, delays, 1 / values["fref"], values["vlock"])
    return band, vd, float(-np.interp(vd, vds, np.gradient(np.log(delays[band]), vds)))


def line_fit(header, cells, folder, values, band):
    """The band's stage delays at the behavioural line's fit points, from the line bench's deck running at the
    reference period for LINE_FIT_CYCLES cycles at each point (kedrin.line.periodic_delays)."""
    period, vds = 1 / values["fref"], fit_points(values)
    common = values["vcm"] * values["vdd"] / 1.8
    source = f"pulse(0 {{vdd}} 0.5n {{tedge}} {{tedge}} {period / 2 - values['tedge']:g} {period:g})"
    # Each point alters the control sources themselves, because a reset after alterparam reloads the deck with the
    # kit's models, about half a CPU second a point.
    steps, files = [], []
    vectors = " ".join(f"v({node})" for node in ["in", "ph0", *line.TAPS])
    for index, vd in enumerate(vds):
        files.append(Path(folder) / f"line_fit_v{index}.txt")
        files[-1].unlink(missing_ok=True)
        steps += [*line.control_alters(common, vd), f"save {vectors}",
                  f"tran 2p {LINE_FIT_CYCLES * period + 0.5e-9:g} 0 {period / 80:g}",
                  f"wrdata {files[-1].name} {vectors}", "destroy all"]
    # The model's measurements beside this run rewrite kit_cells.spice, so the fit reads a copy of its own.
    spice.kit_cells(cells, folder, line_bench.CELLS, name=LINE_FIT_CELLS)
    text = line_bench.deck(header, cells, source, dict(bit0=band & 1, bit1=band >> 1, vd=0), "\n".join(steps))
    if '.include "kit_cells.spice"' not in text:
        raise BenchError("the line bench's deck no longer includes kit_cells.spice")
    spice.run(text.replace('.include "kit_cells.spice"', f'.include "{LINE_FIT_CELLS}"'), folder, "line_fit")
    table = []
    for path in files:
        time, waves = waveform.load(path)
        try:
            table.append(line.periodic_delays(time, waves, values["vdd"] / 2))
        except ValueError as error:
            raise BenchError(f"line fit, {path.name}: {error}") from None
    return vds, table


def line_lock(header, cells, folder, values, band, vd, gain):
    """vd where the line alone has D = T, from the line bench's periodic runs: where the step run starts."""
    tries = list(line_bench.locked(header, cells, folder, values, band, vd, gain))
    return tries[-1]["vd"] + np.log(tries[-1]["delay"] * values["fref"]) / gain


def check_codes(changes, start):
    """Every code bit known from `start` on, at Gray(16), and never changed."""
    code = gray(CODE)
    for k in range(1, 9):
        for bit in range(5):
            node, want = f"d_code{k}_{bit}", str(code >> bit & 1)
            if not events.held(changes, node, want, start, np.inf):
                raise BenchError(f"the controller moved {node} off Gray({CODE}), so tying the core's codes at Gray({CODE}) "
                                 "no longer matches the controller")


def controller_figures(changes, band, times, edge_times, divider_times):
    """Lock flag, release and band from the event trace. edge_times are the reference's edges at ref_in and
    divider_times the divider's at ref_div16."""
    for bit in range(2):
        if events.level(changes, f"d_band{bit}", times["stop"]) != str(band >> bit & 1):
            raise BenchError(f"the controller does not drive the forced band {band} when the reference stops")
    release = events.edges(changes, "d_pfd_en", "1")
    rises = [when for when in events.edges(changes, "d_lock", "1") if when < times["stop"]]
    if not release:
        raise BenchError("the controller never released the loop (pfd_en stayed low)")
    if not rises:
        raise BenchError("the lock flag never rose before the reference stopped")
    last = float(edge_times[-1])
    falls = [when for when in events.edges(changes, "d_lock", "0") if when > last]
    if events.level(changes, "d_lock", last) != "1":
        raise BenchError("the lock flag was already low at the last reference edge")
    if not falls:
        raise BenchError(f"the lock flag did not fall within {(times['end'] - last) * 1e9:.0f} ns of the last reference edge")
    divider = float(divider_times[divider_times <= last][-1])
    return {"release_ns": release[0] * 1e9, "lock_rise_ns": rises[-1] * 1e9, "lock_fall_ns": (falls[0] - last) * 1e9,
            "lock_fall_from_divider_ns": (falls[0] - divider) * 1e9,
            "cal_fail": float(events.level(changes, "d_cal_fail", times["end"]) == "1")}


def port_errors(time, vectors, level, buffered=True):
    """Rising-edge phase errors at the detector's ports and, with buffered, after its buffers: {suffix: (edges, errors)}."""
    found = {}
    pairs = [("", "v(xdut.ph0)", "v(xdut.ph8)"), ("_clk", "v(xdut.xpfd.ref_clk)", "v(xdut.xpfd.ph8_clk)")]
    for suffix, reference, feedback in pairs[:2 if buffered else 1]:
        found[suffix] = lock.phase_errors(waveform.crossings(time, vectors[reference], level, "rise"),
                                          waveform.crossings(time, vectors[feedback], level, "rise"))
    return found


def measure(path, trace, values, band):
    """Acquisition, lock and the lock flag from the settling run."""
    period = 1 / values["fref"]
    times = timeline(period)
    time, vectors = waveform.load(path)
    changes = events.load(trace)
    level, half = values["vdd"] / 2, values["vwin"] * values["vdd"] / 1.8
    feedback_times, feedback_errors = port_errors(time, vectors, level, buffered=False)[""]

    reference_edges = waveform.crossings(time, vectors["v(ref_in)"], level, "both")
    if reference_edges.size < 2:
        raise BenchError("the reference never reached ref_in")
    divider_edges = waveform.crossings(time, vectors["v(ref_div16)"], level, "both")
    if divider_edges.size < 2 or divider_edges[0] > reference_edges[-1]:
        raise BenchError("the divider never toggled while the reference ran")
    figures = controller_figures(changes, band, times, reference_edges, divider_edges)
    check_codes(changes, SETTLED)

    # lock over the WINDOW comparisons after the flag rose
    # The behavioural line and ngspice's default charge tolerance make this run's error only a sign that the loop has
    # settled; the error, ripple and decay come from the step run on transistors. The reference stops at a fixed
    # time, so a flag that rises too late for a whole window fails the bench.
    vd = np.interp(feedback_times, time, vectors["v(xdut.vcnt)"] - vectors["v(xdut.vcntb)"])
    rises = events.edges(changes, "d_lock", "1")
    try:
        judged, window = lock.judge(feedback_times, feedback_errors, vd, half, rises,
                                    lambda start, stop: events.held(changes, "d_lock", "1", start, stop),
                                    times["stop"], WINDOW)
    except ValueError as error:
        raise BenchError(f"lock cannot be judged: {error}") from None
    return figures | {f"settle_{name}": value for name, value in judged.items()} | {
        "settle_phase_error_ps": abs(float(np.mean(feedback_errors[window]))) * 1e12,
        "settle_vd_locked_mv": float(np.mean(vd[window])) * 1e3}


def check_start(vd, gain, offset):
    """vd where the line alone has D = T(1 + offset), from the lock point vd and the gain -d ln D / d vd there."""
    return vd - np.log(1 + offset) / gain


def check_figures(path, values, name, late):
    """Count, correction sign and power of a ten-cycle run. The line's first edge after the release only enables the
    detector (circuits/pfd.spice, start gate), so the comparisons start on the ph0 edge after it, wherever the
    reference's period puts it, and each is paired as the detector pairs it, with the ph8 copy of the ph0 edge before.
    Over the CHECK_CYCLES comparisons each reference period must hold one ph8 edge and one pulse at every ADC clock
    (kedrin.lock.period_counts), and vd (read half a period before the first comparison and after the last, where the
    pumps are idle) must move the way that shrinks the error: up from a late start (D > T), down from an early one."""
    period = 1 / values["fref"]
    time, vectors = waveform.load(path)
    level = values["vdd"] / 2
    reference = waveform.crossings(time, vectors["v(xdut.ph0)"], level, "rise")
    reference = reference[reference > STEP_RELEASE][:CHECK_CYCLES + 2]
    if reference.size < CHECK_CYCLES + 2:
        raise BenchError(f"the ten-cycle run {name} has {reference.size} ph0 edges after its release, fewer than "
                         f"{CHECK_CYCLES + 2}")
    feedback = waveform.crossings(time, vectors["v(xdut.ph8)"], level, "rise")
    feedback = feedback[feedback > reference[0]]
    compared = reference[1:CHECK_CYCLES + 1]
    signals = [feedback] + [waveform.crossings(time, vectors[f"v(clk_adc{k})"], level, "rise") for k in range(1, 9)]
    wrong = sum(int(np.count_nonzero(lock.period_counts(compared, signal, period) != 1)) for signal in signals)
    # each compared edge against its nearest ph8 edge, positive when ph8 is late
    try:
        errors = -lock.phase_errors(feedback, compared)[1]
    except ValueError as error:
        raise BenchError(f"the ten-cycle run {name}: {error}") from None
    vd = np.interp([compared[0] - period / 2, compared[-1] + period / 2], time,
                   vectors["v(xdut.vcnt)"] - vectors["v(xdut.vcntb)"])
    move = float(vd[1] - vd[0])
    right = (move > 0) == late and abs(errors[-1]) < abs(errors[0])
    supply = waveform.average(time, -vectors["i(vsupply)"], compared[0], reference[-1])
    return {f"check_{name}_count_errors": wrong, f"check_{name}_first_error_ps": errors[0] * 1e12,
            f"check_{name}_last_error_ps": errors[-1] * 1e12, f"check_{name}_vd_move_mv": move * 1e3,
            f"check_{name}_right": float(right), f"check_{name}_power_mw": supply * values["vdd"] * 1e3}


def step_figures(path, values):
    """Static error, ripple and the decay after the T/16 step, from the step run."""
    period = 1 / values["fref"]
    times = step_timeline(period)
    time, vectors = waveform.load(path)
    level, half = values["vdd"] / 2, values["vwin"] * values["vdd"] / 1.8
    figures, found = {}, port_errors(time, vectors, level)
    for suffix, (edges, errors) in found.items():
        held = errors[edges < times["step"]][-HELD:]
        if held.size < HELD:
            raise BenchError(f"the step run has {held.size} comparisons before the step, fewer than {HELD}")
        figures[f"phase_error{suffix}_ps"] = abs(float(np.mean(held))) * 1e12
        if not suffix:
            feedback_times, feedback_errors, locked_errors = edges, errors, held
    # the detector's own buffers on the line's real edges, over the held comparisons
    try:
        skew = lock.buffer_skew(found[""], found["_clk"], times["step"], HELD, period)
    except ValueError as error:
        raise BenchError(f"detector buffer skew: {error}") from None
    figures |= {"detector_buffer_skew_ps": skew * 1e12, "detector_buffer_skew_abs_ps": abs(skew) * 1e12}

    before = feedback_times < times["step"]
    vd = np.interp(feedback_times, time, vectors["v(xdut.vcnt)"] - vectors["v(xdut.vcntb)"])
    figures |= {"step_run_settled": float(lock.settled(feedback_errors[before], HELD, 1e-12)),
                "step_run_vd_inside": float(np.all(np.abs(vd[before][-HELD:]) < half)),
                "ripple_pp_ps": lock.ripple(locked_errors) * 1e12, "vd_locked_mv": float(np.mean(vd[before][-HELD:])) * 1e3}

    # per-cycle decay after the step, fitted on the increments of vd halfway between comparisons, where the pumps
    # are idle: vd carries far less edge-time noise than the error at the ports, and the increments leave out the
    # lock point and what is left of the settling from the run's start (kedrin.lock.increment_ratio)
    kept = feedback_times + period / 2 < time[-1]
    sampled = np.interp(feedback_times[kept] + period / 2, time, vectors["v(xdut.vcnt)"] - vectors["v(xdut.vcntb)"])
    ratio, first, pairs = lock.increment_ratio(feedback_times[kept], sampled, times["step"], HELD)
    return figures | {"ratio_transistor": ratio, "tau_transistor_ns": -period / np.log(ratio) * 1e9, "pairs_transistor": pairs,
                      "first_increment_vd_mv": first * 1e3,
                      "first_departure_transistor_ps": first_departure(feedback_times, feedback_errors, times["step"]) * 1e12}


def first_departure(times, errors, step_time):
    """The error one comparison after the step's own, against the mean of the HELD comparisons before the step."""
    mean = float(np.mean(errors[times < step_time][-HELD:]))
    after = errors[times > step_time][:4] - mean
    if after.size < 4:
        raise BenchError("too few comparisons after the step")
    return float(after[int(np.argmax(np.abs(after[:3]))) + 1])


def model_parameters(header, cells, folder, values, band):
    """The model's block parameters at this corner, measured in this run for the loop's band, one simulation at a time
    in its own slot of the bench's pool."""
    try:
        import model as model_bench
    except ImportError as error:
        raise BenchError(f"model_error_pct needs the model bench: {error}") from None
    return model_bench.measure(header, cells, folder, values, bands=[band], workers=1)


def step_run(header, cells, folder, values, band, vd):
    """The step run at CHARGE_TOLERANCE from the line's own lock point vd. Returns its (CPU seconds, time points)."""
    return spice.run_cost(spice.run(step_deck(header, cells, band, values, vd, step_core(folder)), folder, "loop_step"))


def model_figures(parameters, values, band, transistor):
    """The model's decay after the same T/16 step, with parameters measured in this run, against the transistors'."""
    period = 1 / values["fref"]
    # The model's vd is read with the same estimator over the transistors' span: the step's own comparison and as
    # many pairs of increments as their fit kept.
    before, after = 40, 2 * int(transistor["pairs_transistor"]) + 2
    vd = model.step_vd(parameters, values["fref"], band, period / 16, before=before, after=after)
    ratio, first, pairs = lock.increment_ratio(np.arange(vd.size) * period, vd, (before - 0.5) * period, HELD)
    tau = -period / np.log(ratio)
    tau_transistor = transistor["tau_transistor_ns"] * 1e-9
    errors = model.step_response(parameters, values["fref"], band, period / 16, before=before, after=4)
    return {"model_lock_vd_mv": model.lock_vd(parameters, values["fref"], band) * 1e3, "ratio_model": ratio,
            "tau_model_ns": tau * 1e9, "pairs_model": pairs, "first_increment_model_vd_mv": first * 1e3,
            "first_departure_model_ps": first_departure(np.arange(errors.size) * period, errors, (before - 0.5) * period) * 1e12,
            "model_error_pct": abs(tau - tau_transistor) / tau_transistor * 100}


def main():
    header, cells, folder = spice.setting()
    values = oppoint.read() | {"vdd": vdd()}
    band, vd, gain = pick_band(header, cells, folder, values)
    vd = line_lock(header, cells, folder, values, band, vd, gain)
    spice.kit_cells(cells, folder, KIT_CELLS, name=LOOP_KIT_CELLS)
    image = build_controller(folder)
    checks = {"late": check_start(vd, gain, CHECK_OFFSET), "early": check_start(vd, gain, -CHECK_OFFSET)}
    for stale in ("loop.txt", "loop.vcd", "loop_step.txt", "logic_fit.txt", *(f"loop_{name}.txt" for name in checks)):
        (folder / stale).unlink(missing_ok=True)

    # The runs and the model's measurements of the blocks are independent, so they run side by side, three simulations
    # at a time, the step run first as the longest.
    started = spice.cpu_seconds()
    with ThreadPoolExecutor(max_workers=3) as pool:
        stepped = pool.submit(step_run, header, cells, folder, values, band, vd)
        settled = pool.submit(settle_run, header, cells, folder, values, band, image)
        checked = {name: pool.submit(spice.run, check_deck(header, cells, band, values, start, name), folder, f"loop_{name}")
                   for name, start in checks.items()}
        measured = pool.submit(model_parameters, header, cells, folder, values, band)
        settle_cost, fitted = settled.result()
        costs = {"step_run": stepped.result(), "settle": settle_cost}
        costs |= {f"check_{name}": spice.run_cost(run.result()) for name, run in checked.items()}
        parameters = measured.result()
    figures = {"band": band, "step_run_start_vd_mv": vd * 1e3, "loop_cpu_s": spice.cpu_seconds() - started}
    figures |= {f"{name}_ps": value * 1e12 for name, value in fitted.items()}
    for name, (cpu, points) in costs.items():
        figures |= {f"{name}_cpu_s": cpu, f"{name}_points": points}
    figures |= measure(folder / "loop.txt", folder / "loop.vcd", values, band)
    for name, start in checks.items():
        figures |= {f"check_{name}_start_vd_mv": start * 1e3}
        figures |= check_figures(folder / f"loop_{name}.txt", values, name, late=name == "late")
    figures |= step_figures(folder / "loop_step.txt", values)

    # Lock stands on all three runs: the settling run locked with its flag high, both ten-cycle runs counted right
    # and corrected the right way, and the step run settled inside W. Power is the larger of the ten-cycle runs'.
    figures["power_mw"] = max(figures[f"check_{name}_power_mw"] for name in checks)
    figures["locked"] = float(bool(figures["settle_locked"] and figures["step_run_settled"] and figures["step_run_vd_inside"]
                                   and all(figures[f"check_{name}_right"] and not figures[f"check_{name}_count_errors"]
                                           for name in checks)))
    count = devices(cells, core_instance(band, "tie_hi"))
    figures |= {"devices": count["mos"] + count["passive"], "transistors": count["mos"]}
    report(figures)
    # The step run's error, ripple and decay stand only for a loop that had settled inside W before its step.
    if not (figures["step_run_settled"] and figures["step_run_vd_inside"]):
        raise SystemExit("loop bench: the step run had not settled inside W before its step")

    # The transistor figures are printed before the model's, so that a model failure still leaves them in the log.
    failure = None
    try:
        report(model_figures(parameters, values, band, figures))
    except Exception as error:
        failure = error
    report({"cpu_s": spice.cpu_seconds()})
    if failure:
        raise SystemExit(f"loop bench: {failure}")


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def vdd():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise SystemExit("SIGNOFF_VDD is unset: run the bench through signoff")
    return float(value)


if __name__ == "__main__":
    main()
