"""Detector bench: start-gate pairing over line delays, the reset pulse at lock, and the reference buffer."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kedrin import detector, oppoint, spice, waveform  # noqa: E402

LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CELLS = ["buf_1", "buf_2", "inv_1", "clkbuf_2", "dfxtp_1", "dfxbp_1"]
BRANCHES = ["ref_pfd", "ref_line", "ref_samp", "ref_div"]

# line delays D/T at fref, two of them 20 ps either side of lock, and 1.3T at fref_max,
# where an edge left in the line from before release would be compared first
FACTORS = [0.3, 0.5, 0.7, 0.85, 0.95, 0.995, 1.005, 1.05, 1.15, 1.3, 1.5, 1.7]
FMAX_FACTOR = 1.3
HOLD = 5
CYCLES = 13
LOCK_CYCLES = 18
STOP = 14.4
COUNT = 3
SEED = 8
STEPS = 200


def kit_cells(netlist, folder):
    """The load cells that the cell netlist lacks, read from the PDK's own library into the run folder."""
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}
    wanted = [f"sky130_fd_sc_hd__{cell}" for cell in CELLS if f"sky130_fd_sc_hd__{cell}" not in defined]
    found = {}
    for block in re.findall(r"(?ims)^\.subckt\s+.*?^\.ends", LIBRARY.read_text()):
        if block.split()[1] in wanted:
            found[block.split()[1]] = block
    missing = set(wanted) - set(found)
    if missing:
        raise ValueError(f"{LIBRARY} lacks {sorted(missing)}")
    path = Path(folder) / "pfd_kit_cells.spice"
    path.write_text("* kit cells for the detector bench loads\n" + "\n".join(found[name] for name in wanted) + "\n")
    return path


def circuit(header, netlist, period, delay, release, extra=""):
    return f"""* detector bench
{spice.head(header, netlist)}
.include "pfd_kit_cells.spice"
.param per={period:.6g} td={delay:.6g} release={release:.6g} stop=1
.option method=trap

* supplies, one for each block so that its power reads alone
Vrefbuf vdd_refbuf 0 {{vdd}}
Vpfd vdd_pfd 0 {{vdd}}
Vbench vdd 0 {{vdd}}

* reference through its source impedance
Vref ref_src 0 pulse(0 {{vdd}} 0 {{tedge}} {{tedge}} {{per/2-tedge}} {{per}})
Rref ref_src ref_in {{rsource}}
Xrefbuf ref_in line_en ref_pfd ref_line ref_samp ref_div vdd_refbuf 0 refbuf

* branch loads
Cline_load ref_line 0 5f $ first line stage, two starved inverter gates
* the sampler's clock input, one buffer for its five flip-flops
Xsamp_clk ref_samp 0 0 vdd vdd samp_clk sky130_fd_sc_hd__clkbuf_2
Xsamp0 samp_clk 0 0 0 vdd vdd samp0 sky130_fd_sc_hd__dfxtp_1
Xsamp1 samp_clk 0 0 0 vdd vdd samp1 sky130_fd_sc_hd__dfxtp_1
Xsamp2 samp_clk 0 0 0 vdd vdd samp2 sky130_fd_sc_hd__dfxtp_1
Xsamp3 samp_clk 0 0 0 vdd vdd samp3 sky130_fd_sc_hd__dfxtp_1
Xsamp4 samp_clk 0 0 0 vdd vdd samp4 sky130_fd_sc_hd__dfxtp_1
Cw_samp samp_clk 0 6f $ wire estimate, the sampler's clock spine
Xdiv ref_div div_d 0 0 vdd vdd div_q div_d sky130_fd_sc_hd__dfxbp_1

* delay-line stand-in
* An ideal lossless line (T element) stands in for the delay line between ref_line and ph8, in this bench only.
* The real line is measured by the line bench. The unity E source keeps the 50 ohm line off ref_line, which sees
* only its 5 fF stage load. rel and abs are raised because the default breakpoint control stalls the step
* ("timestep too small") once the line has been quiet for several cycles.
Eline line_in 0 ref_line 0 1
Tline line_in 0 line_out 0 z0=50 td={{td}} rel=10 abs=10
Rterm line_out 0 50
* The restoring buffer is a buf_2, whose edges come within 10 ps of ref_pfd's, so that the lock figures show the
* detector's own asymmetry and not a difference of input slopes.
Xrestore line_out 0 0 vdd vdd ph8 sky130_fd_sc_hd__buf_2
Cw_ph8 ph8 0 4f $ wire estimate, tap route to the detector

* pfd_en from the controller through a kit buffer
Ven en_src 0 pwl(0 0 {{release}} 0 {{release+tedge}} {{vdd}} {{stop}} {{vdd}} {{stop+tedge}} 0)
Ren en_src en_in {{rsource}}
Xen en_in 0 0 vdd vdd pfd_en sky130_fd_sc_hd__buf_1

Xpfd ref_pfd ph8 pfd_en up dn line_en vdd_pfd 0 pfd

* pump inputs
Xup_load up 0 0 vdd vdd up_b sky130_fd_sc_hd__inv_1
Xdn_load dn 0 0 vdd vdd dn_b sky130_fd_sc_hd__inv_1
{extra}"""


# equal edges into both inputs of a second detector, for the clock-buffer skew
SKEW = """
* equal edges into both detector inputs
Vskew skew_src 0 pulse(0 {vdd} {per/4} {tedge} {tedge} {per/2-tedge} {per})
Rskew_ref skew_src skew_ref {rsource}
Rskew_ph8 skew_src skew_ph8 {rsource}
Xskew_en en_in 0 0 vdd vdd skew_en sky130_fd_sc_hd__buf_1
Xskew skew_ref skew_ph8 skew_en skew_up skew_dn skew_line_en vdd 0 pfd
Xskew_up skew_up 0 0 vdd vdd skew_up_b sky130_fd_sc_hd__inv_1
Xskew_dn skew_dn 0 0 vdd vdd skew_dn_b sky130_fd_sc_hd__inv_1
"""


def control(runs, vectors):
    """One .control block: a tran and a wrdata file for each (name, period, td, release, stop, cycles)."""
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for name, period, delay, release, stop, cycles in runs:
        step = period / STEPS
        lines += [f"alterparam per={period:.6g}", f"alterparam td={delay:.6g}", f"alterparam release={release:.6g}",
                  f"alterparam stop={stop:.6g}",
                  "reset", f"tran {step:.4g} {cycles * period:.6g} 0 {step:.4g}",
                  f"wrdata {name}.txt {' '.join(vectors)}"]
    return "\n".join(lines + [".endc", ".end"])


def mean_delay(time, values, start_node, end_node, edge, level, after):
    starts = waveform.crossings(time, values[start_node], level, edge)
    starts = starts[starts > after]
    delays = waveform.following(starts, waveform.crossings(time, values[end_node], level, edge))
    delays = delays[np.isfinite(delays)]
    if delays.size < 2:
        raise ValueError(f"{start_node} to {end_node}: fewer than two {edge} edges after {after:g} s")
    return float(np.mean(delays))


def calibrate(header, netlist, folder, period, vdd):
    """Fixed delay of the stand-in beyond td (restoring buffer, branch skew), and the clock-buffer skew."""
    runs = [("pfd_calibrate", period, period / 2, 0.37 * period, 1, 8)]
    vectors = ["v(ref_pfd)", "v(ph8)", "v(skew_ref)", "v(skew_ph8)", "v(xskew.ref_clk)", "v(xskew.ph8_clk)"]
    spice.run(circuit(header, netlist, period, period / 2, 0.37 * period, SKEW) + control(runs, vectors), folder, "pfd_calibrate")
    time, values = waveform.load(Path(folder) / "pfd_calibrate.txt")
    after = 3 * period
    fixed = mean_delay(time, values, "v(ref_pfd)", "v(ph8)", "rise", vdd / 2, after) - period / 2
    skew = (mean_delay(time, values, "v(skew_ref)", "v(xskew.ref_clk)", "rise", vdd / 2, after)
            - mean_delay(time, values, "v(skew_ph8)", "v(xskew.ph8_clk)", "rise", vdd / 2, after))
    return fixed, skew


def release_pairing(time, values, period, vdd, delay):
    """Release time, the measured delay of the copy of E0 (the first edge into the line) and the ph8 edges before it."""
    level = vdd / 2
    release = waveform.crossings(time, values["v(pfd_en)"], level, "rise")
    if release.size != 1:
        raise ValueError(f"pfd_en rose {release.size} times, not once")
    launched = waveform.crossings(time, values["v(ref_line)"], level, "rise")
    launched = launched[launched > release[0]]
    if launched.size == 0:
        raise ValueError("no reference edge entered the line after release")
    references = waveform.crossings(time, values["v(ref_pfd)"], level, "rise")
    partner = references[np.argmin(np.abs(references - launched[0]))]
    if abs(partner - launched[0]) > period / 4:
        raise ValueError("no ref_pfd edge beside the first edge into the line")
    copies = waveform.crossings(time, values["v(ph8)"], level, "rise")
    copies = copies[copies > release[0]]
    if copies.size == 0:
        raise ValueError("no ph8 edge after release")
    copy = copies[np.argmin(np.abs(copies - partner - delay))]
    if abs(copy - partner - delay) > 0.03 * period:
        raise ValueError(f"the copy of the first edge came {(copy - partner) / period:.3f}T late, not {delay / period:.3f}T")
    return release[0], copy - partner, int(np.sum(copies < copy))


def sweep(folder, runs, factor_of, vdd):
    errors = 0
    for name, period, *_ in runs:
        time, values = waveform.load(Path(folder) / f"{name}.txt")
        release, delay, stale = release_pairing(time, values, period, vdd, factor_of[name] * period)
        found = detector.comparisons(time, values["v(up)"], values["v(dn)"], vdd / 2, start=release)
        wrong = detector.sign_errors(found, delay, period, COUNT)
        errors += wrong
        words = ["raise" if detector.correction(up, dn) > 0 else "lower" if detector.correction(up, dn) < 0 else "none"
                 for _, up, dn in found[:COUNT]]
        print(f"D {delay / period:.3f}T at {1e-6 / period:.0f} MHz, {stale} older edges in the line: "
              f"first comparisons {', '.join(words)}; "
              f"up minus dn {', '.join(f'{(up - dn) * 1e12:.0f}' for _, up, dn in found[:COUNT])} ps; {wrong} wrong")
    return errors


def stopping(time, values, period, vdd):
    """After pfd_en falls, line_en must fall while the reference is low and the detector must stay quiet."""
    level = vdd / 2
    dropped = waveform.crossings(time, values["v(pfd_en)"], level, "fall")
    closed = waveform.crossings(time, values["v(line_en)"], level, "fall")
    closed = closed[closed > dropped[0]] if dropped.size == 1 else closed[:0]
    if closed.size != 1:
        raise ValueError("line_en did not fall once after pfd_en fell")
    falls = waveform.crossings(time, values["v(ref_pfd)"], level, "fall")
    rises = waveform.crossings(time, values["v(ref_pfd)"], level, "rise")
    last_fall = falls[falls < closed[0]].max()
    if np.any((rises > last_fall) & (rises < closed[0])):
        raise ValueError("line_en fell while the reference was high")
    pulses = detector.pulses(time, values["v(ref_line)"], level, 2 * period)[1]
    if pulses.size == 0 or np.any(np.abs(pulses - period / 2) > 0.1 * period):
        raise ValueError(f"ref_line carried a broken pulse: {np.round(pulses * 1e12)} ps")
    late = [waveform.crossings(time, values[node], level, "rise") for node in ("v(ref_line)", "v(up)", "v(dn)")]
    if any(np.any(edges > closed[0]) for edges in late):
        raise ValueError("ref_line, up or dn rose after line_en fell")
    print(f"stop: line_en fell {(closed[0] - last_fall) * 1e12:.0f} ps after a reference fall, "
          f"every ref_line pulse whole, no detector pulse after")


def lock_figures(folder, period, vdd):
    time, values = waveform.load(Path(folder) / "pfd_lock.txt")
    stopping(time, values, period, vdd)
    stop = STOP * period
    after = stop - 6 * period
    up = detector.pulses(time, values["v(up)"], vdd / 2, after)[1]
    dn = detector.pulses(time, values["v(dn)"], vdd / 2, after)[1]
    if up.size < 4 or dn.size < 4:
        raise ValueError(f"at lock only {up.size} up and {dn.size} dn pulses in the last cycles")
    widths = np.concatenate([up, dn])
    figures = {"reset_pulse_ps_min": widths.min() * 1e12, "reset_pulse_ps_max": widths.max() * 1e12,
               "up_dn_skew_ps": abs(up.mean() - dn.mean()) * 1e12}

    edges = {}
    for node in BRANCHES:
        edges[node] = max(detector.transitions(time, values[f"v({node})"], vdd, edge, after).mean() for edge in ("rise", "fall"))
    figures["refbuf_edge_ps"] = max(edges.values()) * 1e12
    skews = []
    for edge in ("rise", "fall"):
        delays = {node: mean_delay(time, values, "v(ref_in)", f"v({node})", edge, vdd / 2, after) for node in BRANCHES}
        skews.append(detector.spread(delays)[0])
        print(f"reference buffer {edge} delays {', '.join(f'{node} {value * 1e12:.1f}' for node, value in delays.items())} ps")
    figures["refbuf_skew_ps"] = max(skews) * 1e12

    starts = waveform.crossings(time, values["v(ref_in)"], vdd / 2, "rise")
    starts = starts[(starts > after) & (starts < stop - period)]
    if starts.size < 3:
        raise ValueError("too few whole cycles for power")
    begin, end = starts[0], starts[-1]
    for name, supply in (("refbuf_power_uw", "i(vrefbuf)"), ("pfd_power_uw", "i(vpfd)")):
        figures[name] = -waveform.average(time, values[supply], begin, end) * vdd * 1e6
    return figures


def main():
    header, netlist, folder = spice.setting()
    point = oppoint.read()
    vdd = float(os.environ["SIGNOFF_VDD"])
    period, period_max = 1 / point["fref"], 1 / point["fref_max"]
    kit_cells(netlist, folder)

    fixed, buffer_skew = calibrate(header, netlist, folder, period, vdd)
    print(f"stand-in delay beyond td {fixed * 1e12:.1f} ps")

    # release phases, random but fixed
    phases = np.random.default_rng(SEED).uniform(0, 1, len(FACTORS) + 1)
    cases = [(f"pfd_delay{k}", period, factor) for k, factor in enumerate(FACTORS)] + [("pfd_fmax", period_max, FMAX_FACTOR)]
    runs, factor_of = [], {}
    for (name, cycle, factor), phase in zip(cases, phases):
        runs.append((name, cycle, factor * cycle - fixed, (HOLD + phase) * cycle, 1, CYCLES))
        factor_of[name] = factor
    lock = ("pfd_lock", period, period - fixed, 1.37 * period, STOP * period, LOCK_CYCLES)
    vectors = ["v(ref_in)", "v(pfd_en)", "v(line_en)", "v(ref_line)", "v(ph8)", "v(up)", "v(dn)",
               "v(ref_pfd)", "v(ref_samp)", "v(ref_div)", "i(vrefbuf)", "i(vpfd)"]
    spice.run(circuit(header, netlist, period, period - fixed, 1.37 * period) + control(runs + [lock], vectors),
              folder, "pfd_sweep", minutes=30)

    errors = sweep(folder, runs, factor_of, vdd)
    figures = {"sign_errors": errors, **lock_figures(folder, period, vdd), "buffer_skew_ps": buffer_skew * 1e12,
               "buffer_skew_abs_ps": abs(buffer_skew) * 1e12}
    for name, value in figures.items():
        if not np.isfinite(value):
            raise ValueError(f"{name} is not finite")
    order = ["sign_errors", "reset_pulse_ps_min", "reset_pulse_ps_max", "up_dn_skew_ps", "buffer_skew_ps", "buffer_skew_abs_ps",
             "refbuf_edge_ps", "refbuf_skew_ps", "refbuf_power_uw", "pfd_power_uw"]
    for name in order:
        print(f"{name} = {figures[name]:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError, FileNotFoundError) as error:
        print(f"pfd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
