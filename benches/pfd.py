"""Detector bench: start-gate pairing, the reset pulse at lock, the reference buffer, and the transfer into the pump."""

import os
import re
import resource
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
HOLD = 2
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


# supplies, one for each block so that its power reads alone, and the reference buffer
REFERENCE = """
* supplies
Vrefbuf vdd_refbuf 0 {vdd}
Vpfd vdd_pfd 0 {vdd}
Vbench vdd 0 {vdd}

* reference through its source impedance
SOURCE
Rref ref_src ref_in {rsource}
Xrefbuf ref_in line_en ref_pfd ref_line ref_samp ref_div vdd_refbuf 0 refbuf
"""

PULSE = "Vref ref_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {per/2-tedge} {per})"

LOADS = """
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
"""

# The transfer reads only ref_pfd, so the other branches carry their loads' pin capacitance from the kit's Liberty.
PINS = """
* branch loads as pin capacitance
Cline_load ref_line 0 5f $ first line stage, two starved inverter gates
Csamp_pin ref_samp 0 2.2f $ clkbuf_2 input
Cdiv_pin ref_div 0 1.8f $ dfxbp_1 clock
"""


def circuit(header, netlist, period, delay, release, extra=""):
    return f"""* detector bench
{spice.head(header, netlist)}
.include "pfd_kit_cells.spice"
.param per={period:.6g} td={delay:.6g} release={release:.6g} stop=1
.option method=trap
{REFERENCE.replace("SOURCE", PULSE)}
{LOADS}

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
* ph0, the line's replica tap, through the same restoring buffer with no delay
Ereplica replica_in 0 ref_line 0 1
Xrestore0 replica_in 0 0 vdd vdd ph0 sky130_fd_sc_hd__buf_2
Cw_ph0 ph0 0 4f $ wire estimate, tap route to the detector

* pfd_en from the controller through a kit buffer
Ven en_src 0 pwl(0 0 {{release}} 0 {{release+tedge}} {{vdd}} {{stop}} {{vdd}} {{stop+tedge}} 0)
Ren en_src en_in {{rsource}}
Xen en_in 0 0 vdd vdd pfd_en sky130_fd_sc_hd__buf_1

Xpfd ref_pfd ph0 ph8 0 pfd_en 0 0 up dn line_en vdd_pfd 0 pfd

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
Rskew_gate skew_src skew_gate {rsource}
Xskew_en en_in 0 0 vdd vdd skew_en sky130_fd_sc_hd__buf_1
Xskew skew_gate skew_ref skew_ph8 0 skew_en 0 0 skew_up skew_dn skew_line_en vdd 0 pfd
Xskew_up skew_up 0 0 vdd vdd skew_up_b sky130_fd_sc_hd__inv_1
Xskew_dn skew_dn 0 0 vdd vdd skew_dn_b sky130_fd_sc_hd__inv_1
"""


def control(runs, vectors, vdd, edge):
    """One .control block: a tran and a wrdata file for each (name, period, td, release, stop, cycles)."""
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    # Each run sets its sources by alter, because a reset after alterparam reloads the deck, about 1 CPU s a run.
    for name, period, delay, release, stop, cycles in runs:
        step = period / STEPS
        tran = f"tran {step:.4g} {cycles * period:.6g} 0 {step:.4g}"
        period, delay, release, stop = (float(f"{value:.6g}") for value in (period, delay, release, stop))
        lines += [f"alter @vref[pulse] = [ 0 {vdd!r} 0 {edge!r} {edge!r} {period / 2 - edge!r} {period!r} ]",
                  f"alter @tline[td] = {delay!r}",
                  f"alter @ven[pwl] = [ 0 0 {release!r} 0 {release + edge!r} {vdd!r} {stop!r} {vdd!r} {stop + edge!r} 0 ]",
                  tran, f"wrdata {name}.txt {' '.join(vectors)}"]
    return "\n".join(lines + [".endc", ".end"])


def mean_delay(time, values, start_node, end_node, edge, level, after):
    starts = waveform.crossings(time, values[start_node], level, edge)
    starts = starts[starts > after]
    delays = waveform.following(starts, waveform.crossings(time, values[end_node], level, edge))
    delays = delays[np.isfinite(delays)]
    if delays.size < 2:
        raise ValueError(f"{start_node} to {end_node}: fewer than two {edge} edges after {after:g} s")
    return float(np.mean(delays))


def calibrate(header, netlist, folder, period, vdd, edge):
    """Fixed delay of the stand-in beyond td (restoring buffer, branch skew), and the clock-buffer skew."""
    runs = [("pfd_calibrate", period, period / 2, 0.37 * period, 1, 8)]
    vectors = ["v(ph0)", "v(ph8)", "v(skew_ref)", "v(skew_ph8)", "v(xskew.ref_clk)", "v(xskew.ph8_clk)"]
    spice.run(circuit(header, netlist, period, period / 2, 0.37 * period, SKEW) + control(runs, vectors, vdd, edge), folder,
              "pfd_calibrate")
    time, values = waveform.load(Path(folder) / "pfd_calibrate.txt")
    after = 3 * period
    fixed = mean_delay(time, values, "v(ph0)", "v(ph8)", "rise", vdd / 2, after) - period / 2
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
    references = waveform.crossings(time, values["v(ph0)"], level, "rise")
    partner = references[np.argmin(np.abs(references - launched[0]))]
    if abs(partner - launched[0]) > period / 4:
        raise ValueError("no ph0 edge beside the first edge into the line")
    copies = waveform.crossings(time, values["v(ph8)"], level, "rise")
    copies = copies[copies > release[0]]
    if copies.size == 0:
        raise ValueError("no ph8 edge after release")
    copy = copies[np.argmin(np.abs(copies - partner - delay))]
    if abs(copy - partner - delay) > 0.03 * period:
        raise ValueError(f"the copy of the first edge came {(copy - partner) / period:.3f}T late, not {delay / period:.3f}T")
    return release[0], copy - partner, int(np.sum(copies < copy))


def run_cycles(release, factor):
    """Whole cycles of a release run, release and factor (D/T) given in periods: release and then 4T + max(D, T).

    The line gate opens on the first reference fall after release and E0 enters at the rise after it, within 1.5T.
    The third comparison ends 2T + max(D, T) and a reset pulse after E0, which left 0.77T or more at tt.
    """
    return int(np.ceil(release + 4 + max(factor, 1)))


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


# transfer offsets at the detector's ports (ps), the small ones from the centre outwards, then the large ones that give I
SMALL = [0, 1, -1, 2, -2, 3, -3, 5, -5, 7.5, -7.5, 10, -10, 15, -15, 20, -20, 30, -30, 40, -40]
LARGE = [150, -150, 200, -200, 250, -250]
LEAD = 4
SEGMENT = 2
CALIBRATION = 3
# A step limit that divides the spacing of the sources' corners lets the quiet steps land a rounding error short of
# a breakpoint, where ngspice stops with "timestep too small", so the limit is an odd 19.3 ps.
STEP_LIMIT = 19.3e-12
# With the default chgtol of 10 fC the step grows through the pump's switching and the charge per cycle scatters by
# several hundredths of a fC. At 1e-17 it stays within about 0.01 fC of a run with a 4 ps step limit.
CHARGE_TOLERANCE = 1e-17
LANDING = 2e-12


def clock(name, rises, period, edge):
    """A PWL source of half-period pulses that begin to rise at the given times."""
    points = ["0 0"]
    for rise in rises:
        points += [f"{rise:.6e} 0", f"{rise + edge:.6e} {{vdd}}", f"{rise + period / 2:.6e} {{vdd}}",
                   f"{rise + period / 2 + edge:.6e} 0"]
    return f"{name} 0 pwl(" + "\n+ ".join(points) + ")"


def transfer_circuit(header, netlist, values, placed, vd, stop):
    """Reference, detector and pump, with ph8 from a kit buffer chain whose source rises at the times in placed."""
    period, edge = 1 / values["fref"], values["tedge"]
    reference = clock("Vref ref_src", [cycle * period for cycle in range(1, len(placed) + 1)], period, edge)
    return f"""* detector and pump transfer
{spice.head(header, netlist)}
.include "pfd_kit_cells.spice"
.param per={period:.6g} release={1.37 * period:.6g}
.option method=trap chgtol={CHARGE_TOLERANCE:g}
{REFERENCE.replace("SOURCE", reference)}
{PINS}
* ph8 from its own source, placed cycle by cycle and restored by a buf_1 and a buf_2
{clock("Vph8 ph8_src", placed, period, edge)}
Rph8 ph8_src ph8_in {{rsource}}
Xph8_buf ph8_in 0 0 vdd vdd ph8_mid sky130_fd_sc_hd__buf_1
Xrestore ph8_mid 0 0 vdd vdd ph8 sky130_fd_sc_hd__buf_2
Cw_ph8 ph8 0 4f $ wire estimate, tap route to the detector

* pfd_en from the controller through a kit buffer, released once
Ven en_src 0 pwl(0 0 {{release}} 0 {{release+tedge}} {{vdd}})
Ren en_src en_in {{rsource}}
Xen en_in 0 0 vdd vdd pfd_en sky130_fd_sc_hd__buf_1

* The detector's reference port takes ref_pfd itself here, and the offsets are read between the two ports.
Xpfd ref_pfd ref_pfd ph8 0 pfd_en 0 0 up dn line_en vdd_pfd 0 pfd

* pump with vd held by a floating source and its common mode left to the CMFB
Vpump vdd_pump 0 {{vdd}}
Vpreset preset 0 0
Xpump up dn preset vcnt vcntb vd_fast vd_slow vdd_pump 0 pump
Vvd vcnt vcntb {vd:.6g}
Xca vcnt 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.2 pF, the loop filter's grounded part
Xcb vcntb 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ as xca

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {STEP_LIMIT:.4g} {stop:.6g} 0 {STEP_LIMIT:.4g}
wrdata pfd_transfer.txt v(ref_pfd) v(ph8) i(vvd)
.endc
.end
"""


def cycle_edges(time, value, level, period, cycles):
    """The rising crossing of value within the first half of each of the given reference cycles."""
    rises = waveform.crossings(time, value, level, "rise")
    found = []
    for cycle in cycles:
        inside = rises[(rises >= cycle * period) & (rises < (cycle + 0.5) * period)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} rising edges in the first half of cycle {cycle}, not one")
        found.append(inside[0])
    return np.array(found)


def charge_transfer(header, netlist, folder, values, offsets, vd=0.0):
    """Net charge per cycle into the control lines against the offset of ph8 behind ref_pfd, both read at the ports.

    values is the operating point with the corner's supply under "vdd", and vd (V) is held across the lines. Each
    offset (s) holds for two cycles and the second is read. A first short run finds the lag of ph8's buffer chain
    behind the reference buffer, so that the offsets fall where asked. Returns the measured offsets and the charges
    (C, positive for a net up charge), in the order given.
    """
    offsets = np.asarray(offsets, float)
    if offsets.ndim != 1 or offsets.size == 0 or not np.all(np.isfinite(offsets)):
        raise ValueError("offsets must be a non-empty list of finite numbers")
    period, level = 1 / values["fref"], values["vdd"] / 2
    kit_cells(netlist, folder)

    def run(lag, plan):
        # plan[k] is the offset of reference cycle k + 1
        placed = [cycle * period + lag + offset for cycle, offset in enumerate(plan, 1)]
        spice.run(transfer_circuit(header, netlist, values, placed, vd, (len(plan) + 0.7) * period), folder, "pfd_transfer")
        time, vectors = waveform.load(Path(folder) / "pfd_transfer.txt")
        references = cycle_edges(time, vectors["v(ref_pfd)"], level, period, range(1, len(plan) + 1))
        lags = detector.edge_offsets(references, waveform.crossings(time, vectors["v(ph8)"], level, "rise"), period)
        return time, vectors["i(vvd)"], references, lags

    _, _, _, lags = run(0.0, [0.0] * CALIBRATION)
    plan = [offsets[0]] * LEAD + [offset for offset in offsets for _ in range(SEGMENT)]
    time, current, references, lags = run(-lags[-1], plan)

    read = [LEAD + index * SEGMENT + SEGMENT - 1 for index in range(offsets.size)]
    if np.any(np.abs(lags[read] - offsets) > LANDING):
        raise ValueError(f"ph8 landed up to {np.abs(lags[read] - offsets).max() * 1e12:.1f} ps from the offsets asked")
    charges = [waveform.average(time, current, references[k] - period / 2, references[k] + period / 2) * period for k in read]
    return lags[read], np.array(charges)


HELD = "\n".join(f"""alterparam upon = {int(state == 1)}
alterparam downon = {int(state == 2)}
reset
op
let line = i(vla)
let lineb = i(vlb)
echo held {state} $&line $&lineb""" for state in range(3))


def held_current(header, netlist, folder):
    """The pump current with the up or the dn switch held on, both lines held at vcm (A)."""
    deck = f"""* pump current with a switch held
{spice.head(header, netlist)}
.param upon=0 downon=0
Vpump vdd_pump 0 {{vdd}}
Vup up 0 {{vdd*upon}}
Vdn dn 0 {{vdd*downon}}
Vpreset preset 0 0
Xpump up dn preset vcnt vcntb vd_fast vd_slow vdd_pump 0 pump
Vla vcnt 0 {{vcm*vdd/1.8}}
Vlb vcntb 0 {{vcm*vdd/1.8}}
.control
set num_threads=1
{HELD}
.endc
.end
"""
    rows = {}
    for line in spice.run(deck, folder, "pfd_held").splitlines():
        words = line.split()
        if words[:1] == ["held"]:
            if len(words) != 4:
                raise spice.SimulationError(f"garbled row in the held-switch run: {line!r}")
            rows[int(words[1])] = [float(word) for word in words[2:]]
    if sorted(rows) != [0, 1, 2]:
        raise spice.SimulationError(f"the held-switch run gave states {sorted(rows)}, not 0, 1 and 2")
    return detector.switch_current(rows[0], rows[1], rows[2])


def transfer_figures(header, netlist, folder, values):
    """Slopes, pump current, dead zone and offset of the detector and pump transfer, with its table printed."""
    current = held_current(header, netlist, folder)
    offsets, charges = charge_transfer(header, netlist, folder, values, np.array(SMALL + LARGE) * 1e-12)
    small = np.abs(offsets) < 100e-12
    slope = detector.transfer_slope(offsets[small], charges[small])
    print("transfer at vd = 0: offset (ps), net charge per cycle (fC)")
    for offset, charge in sorted(zip(offsets, charges)):
        print(f"  {offset * 1e12:8.2f} {charge * 1e15:9.4f}")
    return {"transfer_slope_ua": slope * 1e6, "pump_current_ua": current * 1e6,
            "transfer_gain_ratio": slope / current, "detector_gain_error_pct": detector.gain_error(slope, current),
            "transfer_large_slope_ua": detector.chord_slope(offsets, charges) * 1e6,
            "transfer_outer_slope_ua": detector.side_current(offsets, charges, 100e-12) * 1e6,
            "detector_dead_zone_ps": detector.dead_zone(offsets[small], charges[small], slope) * 1e12,
            "transfer_offset_ps": detector.zero_crossing(offsets[small], charges[small], slope) * 1e12}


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

    fixed, buffer_skew = calibrate(header, netlist, folder, period, vdd, point["tedge"])
    print(f"stand-in delay beyond td {fixed * 1e12:.1f} ps")

    # release phases, random but fixed
    phases = np.random.default_rng(SEED).uniform(0, 1, len(FACTORS) + 1)
    cases = [(f"pfd_delay{k}", period, factor) for k, factor in enumerate(FACTORS)] + [("pfd_fmax", period_max, FMAX_FACTOR)]
    runs, factor_of = [], {}
    for (name, cycle, factor), phase in zip(cases, phases):
        runs.append((name, cycle, factor * cycle - fixed, (HOLD + phase) * cycle, 1, run_cycles(HOLD + phase, factor)))
        factor_of[name] = factor
    lock = ("pfd_lock", period, period - fixed, 1.37 * period, STOP * period, LOCK_CYCLES)
    vectors = ["v(ref_in)", "v(pfd_en)", "v(line_en)", "v(ref_line)", "v(ph0)", "v(ph8)", "v(up)", "v(dn)",
               "v(ref_pfd)", "v(ref_samp)", "v(ref_div)", "i(vrefbuf)", "i(vpfd)"]
    spice.run(circuit(header, netlist, period, period - fixed, 1.37 * period) + control(runs + [lock], vectors, vdd, point["tedge"]),
              folder, "pfd_sweep", minutes=30)

    errors = sweep(folder, runs, factor_of, vdd)
    figures = {"sign_errors": errors, **lock_figures(folder, period, vdd), "buffer_skew_ps": buffer_skew * 1e12,
               "buffer_skew_abs_ps": abs(buffer_skew) * 1e12}
    figures |= transfer_figures(header, netlist, folder, point | {"vdd": vdd})
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for name, value in figures.items():
        if not np.isfinite(value):
            raise ValueError(f"{name} is not finite")
    order = ["sign_errors", "reset_pulse_ps_min", "reset_pulse_ps_max", "up_dn_skew_ps", "buffer_skew_ps", "buffer_skew_abs_ps",
             "refbuf_edge_ps", "refbuf_skew_ps", "refbuf_power_uw", "pfd_power_uw", "transfer_slope_ua", "pump_current_ua",
             "transfer_gain_ratio", "detector_gain_error_pct", "transfer_large_slope_ua", "transfer_outer_slope_ua",
             "detector_dead_zone_ps", "transfer_offset_ps", "cpu_s"]
    for name in order:
        print(f"{name} = {figures[name]:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError, FileNotFoundError) as error:
        print(f"pfd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
