"""Jitter bench: random jitter added at ph8 at 250 MHz, on the extracted line at its lock point. Kicks along the ph8
path give each node's impulse sensitivity, .noise at the cycle's bias points gives each device's noise current, and the
pumps' and the CMFB's noise reaches the line through the loop."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import line as line_bench  # noqa: E402
import model as model_bench  # noqa: E402
from kedrin import jitter, line, netlist, oppoint, spice, waveform  # noqa: E402
from kedrin.oppoint import ROOT  # noqa: E402

CELLS = ["inv_1", "inv_2", "dfxtp_1", "buf_1", "clkbuf_2", "dfrtp_1", "dfrtn_1", "dfstp_1", "conb_1"]
FIXED = ROOT / "benches" / "jitter.spice"
BANDS = range(4)

# the blocks on the ph8 path, flattened into the decks under these prefixes
REFBUF = "xrefbuf ref_in line_en ref_pfd ref_line ref_samp ref_div vdd vss refbuf"
LINE = "xline ref_line vcnt vcntb band0 band1 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 vdd vss delay_line"
PFD = "xpfd ref_pfd ph0 ph8 tie_lo tie_hi tie_lo tie_lo up dn line_en vdd vss pfd"
BUFFER = "xpfd_buf_ph8 ph8 vss vss vdd vdd pfd_ph8_clk sky130_fd_sc_hd__buf_1"
KIT_BUFFER = "sky130_fd_sc_hd__buf_1"
REFBUF_NODES = ["refbuf_sq", "refbuf_ref", "refbuf_nand_line", "ref_line"]
LINE_NODES = [node for stage in range(9) for node in (f"line_m{stage}", f"ph{stage}")]
SOURCES = {"reference buffer": range(0, 4), "line stages": range(4, 22), "detector buffer": range(22, 24)}

# kicks
CHARGE = 0.5e-15
KICK_WIDTH = 10e-12
INSIDE = 16
OUTSIDE = 4
# Every third node of the path is kicked on the same edge. Each kick is read two places down the path, upstream of the
# next kicked node, and the shift there carries on to ph8 unchanged (the single kicks check that).
SPACING = 3
LOOKAHEAD = 2
WARMUP = 3
REFERENCE_EVERY = 8
MAX_STEP = 20e-12
# At 20 ps the reference buffer's 80 ps edges moved by up to 2 ps with the time grid that nearby kicks set. At 10 ps
# the unkicked edges still wandered by 0.34 to 0.54 ps from one deck to the next, and at 5 ps by 0.10 ps.
KICK_STEP = 5e-12
# against shifts of 1 to 8 ps a kick
SPREAD = 0.5e-12

# noise
NOISE_POINTS = "dec 4 1e4 2e8"
BAND = (1e4, 125e6)
HOLD = 1e9
LOCK_TOLERANCE = 1e-12


# the control block's first lines in the path's decks
CONTROL = "set num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=9"


class BenchError(RuntimeError):
    pass


# decks

def blocks(cells_text, kit_text, noise):
    """The ph8 path's blocks, flattened. The noise deck needs the refbuf, the line and the ph8 buffer only; the
    transient holds the whole detector, whose ph8 buffer then carries the same names."""
    text = cells_text + "\n" + kit_text
    lines = netlist.flatten(text, REFBUF, "refbuf") + netlist.flatten(text, LINE, "line")
    lines += (netlist.flatten(text, BUFFER, "pfd_buf_ph8") if noise else
              netlist.flatten(text, PFD, "pfd", inline=[KIT_BUFFER]))
    return lines


def path_nodes(lines):
    """The ph8 path in the order an edge passes it: the refbuf's line branch, the replica and the eight stages, the
    detector's ph8 buffer."""
    inner = sorted({net for words in (line.split() for line in lines) if words[0].lower().startswith("xpfd_buf_ph8_")
                    for net in netlist.terminals(words)[0] if net.startswith("pfd_buf_ph8_")})
    if len(inner) != 1:
        raise BenchError(f"the ph8 buffer has {len(inner)} inner nets, expected one")
    nodes = REFBUF_NODES + LINE_NODES + inner + ["pfd_ph8_clk"]
    nets = {net for words in (line.split() for line in lines) for net in netlist.terminals(words)[0]}
    if missing := [node for node in nodes if node not in nets]:
        raise BenchError(f"the flattened blocks lack {missing}")
    return nodes


def loads():
    """The line bench's tap loads, with the detector's own buffers in place of the stand-ins on ph0 and ph8."""
    text = line_bench.loads().splitlines()
    dropped = {"Xbf0", "Xbf8", "Cyd0", "Cyd8"}
    return "\n".join(entry for entry in text if entry.split()[0] not in dropped)


def head(header, cells, params):
    """Include lines of the path's decks, which run in folders of their own below the bench's."""
    setting = " ".join(f"{name}={value:.6g}" for name, value in params.items())
    kit = spice.setting()[2].resolve() / "kit_cells.spice"
    return "\n".join([spice.head(header, cells), f'.include "{kit}"', f".param {setting}", f'.include "{FIXED}"'])


def transient_deck(header, cells, flat, params, values, stop, kicks="", probes=None, control=None, step=MAX_STEP):
    period = 1 / values["fref"]
    probes = probes or ["v(ph0)", "v(ph8)"]
    control = control or [f"tran {step:g} {stop:.6g} 0 {step:g}", "rusage all", f"wrdata run.txt {' '.join(probes)}"]
    return f"""* jitter bench, transient of the ph8 path
{head(header, cells, params)}

* reference through its source impedance
vsrc src 0 pulse(0 {{vdd}} 0.5n {{tedge}} {{tedge}} {period / 2 - values['tedge']:.6g} {period:.6g})
rin src ref_in {{rsource}}
rclk src refclk {{rsource}}

* pfd_en from a kit tie cell, the pump's inputs, and the refbuf's other branches as in the core
xtie vss vss vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1
cup up vss 3f $ the pump's input inverter and 30 um of route
cdn dn vss 3f $ as cup
xsdummy ref_samp vss vss vdd vdd sdummy sky130_fd_sc_hd__clkbuf_2
* The divider's first flip-flop loads ref_div with its data held, so that every cycle is the same and a kicked
* edge is read against any unkicked one.
xdivff ref_div vss vss vss vdd vdd divq sky130_fd_sc_hd__dfxtp_1

* ph8 path
{chr(10).join(flat)}

* tap loads
{loads()}

{kicks}
.option method=trap klu
.control
{CONTROL}
{chr(10).join(control)}
.endc
.end
"""


def ph8_delay(path, values):
    """ph0 to ph8 delay of the run's last whole cycle (s)."""
    time, waves = waveform.load(path)
    return line.spacing_error(time, waves, values["vdd"] / 2, 1 / values["fref"], "v(ph0)")[1]


def band_sweep(header, cells, flat, folder, values):
    """ph0-to-ph8 delay of every band at -vlock, 0 and +vlock, four cycles each, in one session. Returns the band
    whose inner window holds the period nearest its middle, the vd there and the band's three delays."""
    period = 1 / values["fref"]
    vds = np.array([-values["vlock"], 0.0, values["vlock"]])
    steps, files = [], {}
    for band in BANDS:
        for index, vd in enumerate(vds):
            files[band, index] = Path(folder) / f"band_b{band}_v{index}.txt"
            files[band, index].unlink(missing_ok=True)
            steps += [f"alterparam bit0={band & 1}", f"alterparam bit1={band >> 1}", f"alterparam vd={vd:.6f}", "reset",
                      f"tran {MAX_STEP:g} {4 * period + 0.5e-9:.6g} 0 {MAX_STEP:g}",
                      f"wrdata {files[band, index].name} v(ph0) {' '.join(f'v({tap})' for tap in line.TAPS)}", "destroy all"]
    deck = transient_deck(header, cells, flat, dict(bit0=0, bit1=0, vd=0), values, 0, control=steps)
    spice.run(deck, folder, "jitter_bands")
    delays = {band: np.array([ph8_delay(files[band, index], values) for index in range(vds.size)]) for band in BANDS}
    band, vd = line.lock_point(vds, delays, period, values["vlock"])
    return band, vd, vds, delays[band]


def lock_run(header, cells, flat, folder, values, band, vd, probes, number):
    """Five cycles at (band, vd); returns the ph0-to-ph8 delay of the last and the waveform file."""
    period = 1 / values["fref"]
    run_folder = Path(folder) / f"lock{number}"
    run_folder.mkdir(exist_ok=True)
    deck = transient_deck(header, cells, flat, dict(bit0=band & 1, bit1=band >> 1, vd=vd), values, 5 * period + 0.5e-9,
                          probes=probes)
    spice.run(deck, run_folder, "lock")
    path = run_folder / "run.txt"
    return ph8_delay(path, values), path


def lock_point(header, cells, flat, folder, values, band, vd, sweep, probes):
    """vd where ph0 to ph8 is one period, by secant steps on log D from the band sweep's slope, the line's gain
    -d ln D / d vd from the last two steps, and the last run's waveform."""
    period = 1 / values["fref"]
    vds, delays = sweep
    gain = float(-np.interp(vd, vds, np.gradient(np.log(delays), vds)))
    points = []
    for number in range(5):
        delay, path = lock_run(header, cells, flat, folder, values, band, vd, probes, number)
        points.append((vd, delay))
        if len(points) >= 2:
            (vd_a, delay_a), (vd_b, delay_b) = points[-2:]
            gain = -np.log(delay_b / delay_a) / (vd_b - vd_a)
        if gain <= 0:
            raise BenchError(f"the delay does not fall with vd in band {band}")
        if abs(delay - period) < LOCK_TOLERANCE and len(points) >= 2:
            return vd, gain, path
        vd = vd + np.log(delay / period) / gain
        if abs(delay - period) < LOCK_TOLERANCE:
            vd += 2e-3
    raise BenchError(f"ph0 to ph8 is still {(delay - period) * 1e12:.2f} ps from the period after five runs")


# the lock run's edge along the path

def edge_passage(time, waves, nodes, level, period):
    """Crossing time, direction and 10 to 90 % span of one reference edge at every path node, for the rising edge of
    ref_in nearest the run's middle whose wave has reached the path's end."""
    starts = waveform.crossings(time, waves["v(ref_in)"], level, "rise")
    start = starts[np.argmin(np.abs(starts - (time[-1] - 2 * period)))]
    found, previous = [], start
    for node in nodes:
        wave = waves[f"v({node})"]
        both = waveform.crossings(time, wave, level, "both")
        later = both[both > previous]
        if later.size == 0:
            raise BenchError(f"{node} has no edge after {previous * 1e9:.3f} ns")
        crossing = float(later[0])
        index = np.searchsorted(time, crossing)
        rising = wave[index] > wave[index - 1]
        low, high = float(np.min(wave)), float(np.max(wave))
        marks = [low + share * (high - low) for share in ((0.1, 0.9) if rising else (0.9, 0.1))]
        edge = "rise" if rising else "fall"
        span = []
        for mark in marks:
            near = waveform.crossings(time, wave, mark, edge)
            span.append(float(near[np.argmin(np.abs(near - crossing))]))
        found.append({"node": node, "crossing": crossing, "edge": edge, "start": span[0], "end": span[1]})
        previous = crossing
    return start, found


def offsets_for(passage, period):
    """Kick offsets from the node's crossing: INSIDE across its transition widened by one transition each side, and
    OUTSIDE over the rest of the cycle."""
    width = passage["end"] - passage["start"]
    first, last = passage["start"] - width - passage["crossing"], passage["end"] + width - passage["crossing"]
    if last - first > 0.8 * period:
        raise BenchError(f"{passage['node']} takes {width * 1e12:.0f} ps to switch, too long to kick within a cycle")
    inside = np.linspace(first, last, INSIDE)
    rest = period - (last - first)
    outside = last + rest * (np.arange(OUTSIDE) + 0.5) / OUTSIDE
    outside = (outside + period / 2) % period - period / 2
    return np.sort(np.concatenate([inside, outside]))


# kick plan

def single(nodes, group):
    """The member of a group kicked alone, once, at its crossing: the one nearest the middle of the path, where both
    the propagation to ph8 and the slew check read a line stage."""
    chain = jitter.members(nodes, group, SPACING)
    return min(chain, key=lambda node: abs(nodes.index(node) - len(nodes) // 2))


def plan(nodes, offsets, groups):
    """Slots, one reference edge each, as (kind, group, kick index): WARMUP unkicked edges, then for each group one
    kick on its first member alone and each kick index on every member, with an unkicked edge every REFERENCE_EVERY."""
    slots = [("reference", None, None)] * WARMUP
    count = 0

    def add(entry):
        nonlocal count
        if count % (REFERENCE_EVERY - 1) == 0:
            slots.append(("reference", None, None))
        slots.append(entry)
        count += 1

    for group in groups:
        add(("single", group, int(np.argmin(np.abs(offsets[single(nodes, group)])))))
        for index in range(INSIDE + OUTSIDE):
            add(("group", group, index))
    slots.append(("reference", None, None))
    return slots


def kick_sources(nodes, crossings0, offsets, slots, period):
    """PWL current sources into the kicked nodes, one a node: a triangle of CHARGE, KICK_WIDTH wide at its base."""
    points = {node: [] for node in nodes}
    peak = 2 * CHARGE / KICK_WIDTH
    for slot, (kind, group, index) in enumerate(slots):
        if kind == "reference":
            continue
        kicked = [single(nodes, group)] if kind == "single" else jitter.members(nodes, group, SPACING)
        for node in kicked:
            when = crossings0[node][1] + slot * period + offsets[node][index]
            points[node] += [(when - KICK_WIDTH / 2, 0.0), (when, peak), (when + KICK_WIDTH / 2, 0.0)]
    lines = []
    for node, pairs in points.items():
        if pairs:
            text = " ".join(f"{when:.6e} {value:.6e}" for when, value in pairs)
            lines.append(f"ikick_{node} vss {node} pwl(0 0 {text})")
    return "\n".join(lines)


def shifts(path, nodes, crossings0, slots, period, level):
    """Edge time shift at every path node for every slot from WARMUP on, against the mean of the unkicked slots (s),
    and each node's spread over the unkicked slots. crossings0 holds each node's crossing for reference edge 0."""
    time, waves = waveform.load(path)
    used = np.arange(WARMUP, len(slots))
    table, spread = {}, {}
    unkicked = [slot for slot in used if slots[slot][0] == "reference"]
    if len(unkicked) < 3:
        raise BenchError("the kick run holds fewer than three unkicked edges")
    for node in nodes:
        edge, when = crossings0[node]
        found = waveform.crossings(time, waves[f"v({node})"], level, edge)
        expected = when + used * period
        index = np.clip(np.searchsorted(found, expected), 1, found.size - 1)
        nearest = np.where(np.abs(found[index] - expected) < np.abs(found[index - 1] - expected),
                           found[index], found[index - 1])
        if np.any(np.abs(nearest - expected) > period / 4):
            raise BenchError(f"{node} lost an edge in the kick run")
        row = np.full(len(slots), np.nan)
        row[used] = nearest - expected
        base = row[unkicked]
        spread[node] = float(np.ptp(base))
        table[node] = row - float(np.mean(base))
    return table, spread


# noise at the bias points

def vector(device, model, generator=""):
    return f"onoise.m.{device}.m{model}" + (f".{generator}" if generator else "")


def noise_deck(header, cells, flat, params, nodes, devices, biases, values):
    """One .noise a (node, offset): every path node held at its transient value through an inductor, which holds the
    bias and leaves the node free for the noise, and the input current at the node read."""
    holds = []
    for node in nodes:
        holds += [f"vhold_{node} hold_{node} 0 dc 0", f"lhold_{node} {node} hold_{node} {HOLD:g}",
                  f"iin_{node} 0 {node} dc 0 ac 1"]
    steps = []
    for (node, index), bias in biases.items():
        steps += [f"alter vref_in dc = {bias['ref_in']:.6f}"]
        steps += [f"alter vhold_{held} dc = {bias[held]:.6f}" for held in nodes]
        names = " ".join(vector(device, model) + " " + vector(device, model, "1overf") for device, model in devices[node])
        steps += [f"noise v({node}) iin_{node} {NOISE_POINTS} 1", "setplot noise1",
                  f"wrdata noise_{node}_{index}.txt onoise_spectrum inoise_spectrum {names}", "destroy all"]
    return f"""* jitter bench, .noise of the ph8 path at the cycle's bias points
{head(header, cells, params)}

* the reference and the line gate held; the source's own noise is not the loop's
vref_in ref_in 0 dc 0
vline_en line_en 0 {{vdd}}

* ph8 path
{chr(10).join(flat)}

* bias holds and noise inputs
{chr(10).join(holds)}

.control
{CONTROL}
{chr(10).join(steps)}
.endc
.end
"""


def node_noise(folder, node, count, devices):
    """(frequency, thermal[offset, device, frequency], flicker[...]) currents (A^2/Hz) referred to the node."""
    thermal, flicker, frequency = [], [], None
    for index in range(count):
        frequency, data = waveform.load(Path(folder) / f"noise_{node}_{index}.txt", scale="frequency")
        output, total_input = data["onoise_spectrum"], data["inoise_spectrum"]
        rows_t, rows_f = [], []
        for device, model in devices:
            whole = data[vector(device, model)] ** 2
            slow = data[vector(device, model, "1overf")] ** 2
            rows_f.append(jitter.referred(np.sqrt(slow), output, total_input))
            rows_t.append(jitter.referred(np.sqrt(np.clip(whole - slow, 0, None)), output, total_input))
        thermal.append(rows_t)
        flicker.append(rows_f)
    return frequency, np.array(thermal), np.array(flicker)


# control lines

def control_deck(header, cells, values, vd):
    """The pumps, the capacitor and the idle line on the control lines, vd held through an inductor at the lock
    point, one .noise with the pumps idle and one with up and down both on, as during the detector's reset pulse."""
    vcm = values["vcm"] * values["vdd"] / 1.8
    line_loads = "\n".join(f"Cwt{k} p{k} vss 10f" for k in range(9))
    steps = []
    for state, level in (("idle", 0), ("on", 1)):
        steps += [f"alter vupin dc = {values['vdd'] * (1 - level):.4f}", f"alter vdnin dc = {values['vdd'] * (1 - level):.4f}",
                  f"noise v(vcnt, vcntb) iin {NOISE_POINTS} 1", "setplot noise1", f"write control_{state}.raw", "destroy all"]
    return f"""* jitter bench, noise of the pumps and the CMFB on the control lines
{spice.head(header, cells)}
.include "kit_cells.spice"

Vdd vdd 0 {{vdd}}
Vss vss 0 0

* up, dn, preset and the line's input held by kit inverters
Vupin upin 0 {{vdd}}
Vdnin dnin 0 {{vdd}}
Vprin prin 0 {{vdd}}
Vidle idlein 0 {{vdd}}
Rup upin upr {{rsource}}
Rdn dnin dnr {{rsource}}
Rpr prin prr {{rsource}}
Ridle idlein idler {{rsource}}
Xup upr vss vss vdd vdd up sky130_fd_sc_hd__inv_1
Xdn dnr vss vss vdd vdd dn sky130_fd_sc_hd__inv_1
Xpr prr vss vss vdd vdd preset sky130_fd_sc_hd__inv_1
Xidle idler vss vss vdd vdd idle sky130_fd_sc_hd__inv_1

* vd held at the lock point for the bias only; the common mode is the CMFB's
Vhold vcnt hold dc {vd:.6f}
Lhold hold vcntb {HOLD:g}
Iin vcntb vcnt dc 0 ac 1
.nodeset v(vcnt)={vcm + vd / 2:.6f} v(vcntb)={vcm - vd / 2:.6f}

Xpump up dn preset vcnt vcntb fast slow vdd vss pump
Xcap vcnt vcntb vdd vss bigcap
Xline idle vcnt vcntb idle idle p0 p1 p2 p3 p4 p5 p6 p7 p8 vdd vss delay_line
{line_loads}

.control
set num_threads=1
set filetype=ascii
{chr(10).join(steps)}
.endc
.end
"""


CMFB = re.compile(r"^x(mc\w*|mfc?[ab]|rd\d+)$")


def control_noise(folder):
    """Per state: (frequency, |Z| between the lines, {source: [thermal, flicker]} currents in A^2/Hz). A device's
    thermal noise is its whole density less its flicker generator's; a resistor has one generator."""
    found = {}
    for state in ("idle", "on"):
        scale, data = waveform.load_raw(Path(folder) / f"control_{state}.raw")
        output, total_input = data["onoise_spectrum"], data["inoise_spectrum"]
        devices = [name for name in data if name.startswith("onoise.") and not name.endswith(".1overf")
                   and name.rsplit(".", 1)[0] not in data]
        if not devices:
            raise BenchError(f"the control run's {state} noise holds no device")
        sources = {"pumps": [0.0, 0.0], "CMFB": [0.0, 0.0], "other": [0.0, 0.0]}
        for name in devices:
            path = name.split(".")
            block, device = path[2], path[3] if len(path) > 4 else ""
            source = ("CMFB" if CMFB.match(device) else "pumps") if block == "xpump" else "other"
            whole = data[name] ** 2
            slow = data[f"{name}.1overf"] ** 2 if f"{name}.1overf" in data else np.zeros_like(whole)
            sources[source][0] = sources[source][0] + jitter.referred(np.sqrt(np.clip(whole - slow, 0, None)), output, total_input)
            sources[source][1] = sources[source][1] + jitter.referred(np.sqrt(slow), output, total_input)
        found[state] = (scale, output / total_input, sources)
    return found


# sensitivities from the kick runs

def slew_check(path, node, crossings0, offset, slot, reference, period):
    """The single kick at the node's crossing against q / (C slew): C from the node's step at the kick's end against
    an unkicked edge, the slew of the unkicked edge at its crossing. Returns (measured shift at the node, predicted
    shift, C) in s, s and F."""
    time, waves = waveform.load(path)
    wave = waves[f"v({node})"]
    edge, when = crossings0[node]
    end = when + slot * period + offset + KICK_WIDTH / 2
    quiet = end - (slot - reference) * period
    step = float(np.interp(end, time, wave) - np.interp(quiet, time, wave))
    crossing = when + reference * period
    slope = float(np.interp(crossing + 2e-12, time, wave) - np.interp(crossing - 2e-12, time, wave)) / 4e-12
    kicked = waveform.crossings(time, wave, float(np.interp(crossing, time, wave)), edge)
    moved = kicked[np.argmin(np.abs(kicked - (when + slot * period)))] - (when + slot * period)
    if step == 0 or slope == 0:
        raise BenchError(f"no voltage step or no slope at {node}")
    return abs(moved), abs(step / slope), CHARGE / abs(step)


def pulse_duty(path, slots, period, level):
    """Mean width of the detector's up and dn pulses over the unkicked edges, as a share of the period."""
    time, waves = waveform.load(path)
    widths = []
    for node in ("v(up)", "v(dn)"):
        rises = waveform.crossings(time, waves[node], level, "rise")
        falls = waveform.crossings(time, waves[node], level, "fall")
        width = waveform.following(rises, falls)
        widths += list(width[np.isfinite(width)][len(width) // 4:])
    if not widths:
        raise BenchError("the detector gave no up or dn pulse in the kick run")
    return float(np.mean(widths)) / period


def schedule(lock_path, nodes, values):
    """From the lock run: each node's passage of one edge, its crossing for reference edge 0, its kick offsets, and
    the bias of every path node at each (node, offset)."""
    period, level = 1 / values["fref"], values["vdd"] / 2
    time, waves = waveform.load(lock_path)
    start, passage = edge_passage(time, waves, nodes, level, period)
    first = waveform.crossings(time, waves["v(ref_in)"], level, "rise")
    edge_index = int(np.argmin(np.abs(first - start)))
    crossings0 = {entry["node"]: (entry["edge"], entry["crossing"] - edge_index * period) for entry in passage}
    passage = {entry["node"]: entry for entry in passage}
    offsets = {node: offsets_for(passage[node], period) for node in nodes}
    biases = {}
    for node in nodes:
        for index, offset in enumerate(offsets[node]):
            when = passage[node]["crossing"] + offset
            biases[node, index] = {held: float(np.interp(when, time, waves[f"v({held})"])) for held in nodes + ["ref_in"]}
    plans = [plan(nodes, offsets, [group]) for group in range(SPACING)]
    return {"passage": passage, "crossings0": crossings0, "offsets": offsets, "biases": biases, "plans": plans}


def simulate(header, cells, folder, values, flat, noise_flat, nodes, devices, probes, band, vd, state):
    """The kick runs, the path's .noise, the control lines' .noise and the pump currents, side by side."""
    period = 1 / values["fref"]
    params = dict(bit0=band & 1, bit1=band >> 1, vd=vd)
    crossings0, offsets = state["crossings0"], state["offsets"]
    jobs = []
    with ThreadPoolExecutor(max_workers=4) as pool:
        for number, slots in enumerate(state["plans"]):
            run_folder = Path(folder) / f"kicks{number}"
            run_folder.mkdir(exist_ok=True)
            stop = crossings0[nodes[-1]][1] + len(slots) * period
            deck = transient_deck(header, cells, flat, params, values, stop, probes=probes, step=KICK_STEP,
                                  kicks=kick_sources(nodes, crossings0, offsets, slots, period))
            jobs.append(pool.submit(spice.run, deck, run_folder, "kicks"))
        noise_folder = Path(folder) / "noise"
        noise_folder.mkdir(exist_ok=True)
        jobs.append(pool.submit(spice.run, noise_deck(header, cells, noise_flat, params, nodes, devices, state["biases"],
                                                      values), noise_folder, "noise"))
        jobs.append(pool.submit(spice.run, control_deck(header, cells, values, vd), folder, "control"))
        currents = pool.submit(model_bench.pump_currents, header, cells, folder, values)
        for job in jobs:
            job.result()
        return currents.result()


def evaluate(folder, values, nodes, devices, state, band, vd, gain, currents):
    """Every figure from the runs' files."""
    period, level = 1 / values["fref"], values["vdd"] / 2
    crossings0, offsets, plans, passage = state["crossings0"], state["offsets"], state["plans"], state["passage"]
    count = INSIDE + OUTSIDE
    kick_paths = [Path(folder) / f"kicks{number}" / "run.txt" for number in range(len(plans))]

    # sensitivities
    runs, wander = [], 0.0
    for slots, path in zip(plans, kick_paths):
        table, spread = shifts(path, nodes, crossings0, slots, period, level)
        runs.append((slots, table))
        wander = max(wander, max(spread.values()))
    gamma, ratios = jitter.sensitivities(nodes, runs, count, CHARGE, SPACING, LOOKAHEAD, single)
    check = single(nodes, 1)
    slots = plans[1]
    kicked = next(slot for slot, entry in enumerate(slots) if entry[0] == "single")
    reference = next(slot for slot, entry in enumerate(slots) if entry[0] == "reference" and slot > kicked)
    measured, predicted, node_cap = slew_check(kick_paths[1], check, crossings0, offsets[check][slots[kicked][2]], kicked,
                                               reference, period)
    duty = pulse_duty(kick_paths[0], plans[0], period, level)

    # line, reference buffer and detector buffer: edge-time densities (s^2/Hz), thermal flat up to fref/2
    parts = {}
    for source, positions in SOURCES.items():
        variance, flicker_total = 0.0, 0.0
        for position in positions:
            node = nodes[position]
            frequency, thermal, flicker = node_noise(Path(folder) / "noise", node, count, devices[node])
            top = int(np.searchsorted(frequency, BAND[1]) - 1)
            for device in range(thermal.shape[1]):
                variance += jitter.thermal_variance(offsets[node], gamma[node], thermal[:, device, top], period)
                flicker_total = flicker_total + jitter.flicker_density(offsets[node], gamma[node], flicker[:, device, :], period)
        parts[source] = {"thermal": np.full(frequency.size, 2 * variance * period), "flicker": flicker_total}

    # control lines through the loop
    control = control_noise(folder)
    scale, impedance, idle = control["idle"]
    _, _, on = control["on"]
    if not np.allclose(scale, frequency):
        raise BenchError("the control run and the path's noise runs hold different frequencies")
    near = (scale > 0.3e6) & (scale < 3e6)
    caps = 1 / (2 * np.pi * scale[near] * impedance[near])
    if np.ptp(caps) > 0.05 * np.median(caps):
        raise BenchError(f"the control lines' capacitance moves by over 5 % from 0.3 to 3 MHz: {caps * 1e12} pF")
    capacitance = float(np.median(caps))
    pump_vd, i_up, i_down, _ = currents
    current = float(np.interp(vd, pump_vd, (i_up + i_down) / 2))
    beta = gain * period * current / capacitance
    line_delay = passage["ph8"]["crossing"] - passage["ref_line"]["crossing"]
    # The pumps reach the lines only while up and dn are on, a share `duty` of the period: white noise counts in
    # proportion, slow noise as its mean over the period, so in proportion squared.
    for source in ("pumps", "CMFB"):
        thermal = np.clip(idle[source][0] + duty * (on[source][0] - idle[source][0]), 0, None)
        flicker = np.clip(idle[source][1] + duty ** 2 * (on[source][1] - idle[source][1]), 0, None)
        parts[source] = {kind: jitter.control_density(density, beta, values["fref"], capacitance, gain, line_delay, frequency)
                         for kind, density in (("thermal", thermal), ("flicker", flicker))}
    # The detector's reference-side buffer matches the ph8 buffer, and the line follows its noise inside the loop's
    # bandwidth.
    follow = jitter.closed_loop(beta, values["fref"], frequency)
    parts["detector reference buffer"] = {kind: density * follow for kind, density in parts["detector buffer"].items()}

    # totals
    figures, densities = {}, {"frequency_hz": frequency}
    variances = {}
    for source, kinds in parts.items():
        key = source.replace(" ", "_").lower()
        for kind, density in kinds.items():
            variances[source, kind] = jitter.band_power(frequency, density, *BAND)
            figures[f"{key}_{kind}_ps"] = np.sqrt(variances[source, kind]) * 1e12
            densities[f"{key}_{kind}_s2_per_hz"] = density
    total = sum(variances.values())
    rj = np.sqrt(total)
    for source in parts:
        key = source.replace(" ", "_").lower()
        figures[f"{key}_share_pct"] = (variances[source, "thermal"] + variances[source, "flicker"]) / total * 100
    figures["thermal_ps"] = np.sqrt(sum(value for (_, kind), value in variances.items() if kind == "thermal")) * 1e12
    figures["flicker_ps"] = np.sqrt(sum(value for (_, kind), value in variances.items() if kind == "flicker")) * 1e12
    with open(Path(folder) / "jitter_psd.csv", "w") as handle:
        names = list(densities)
        handle.write(",".join(names) + "\n")
        for row in range(frequency.size):
            handle.write(",".join(f"{densities[name][row]:.6e}" for name in names) + "\n")

    report({"band": band, "vd_lock_mv": vd * 1e3, "line_gain_per_v": gain, "line_delay_ps": line_delay * 1e12,
            "pump_current_ua": current * 1e6, "control_capacitance_pf": capacitance * 1e12, "beta": beta,
            "pulse_duty_pct": duty * 100, "kick_charge_fc": CHARGE * 1e15, "unkicked_spread_ps": wander * 1e12,
            "propagation_ratio_min": min(ratios.values()), "propagation_ratio_max": max(ratios.values()),
            "slew_check_measured_ps": measured * 1e12, "slew_check_predicted_ps": predicted * 1e12,
            "slew_check_ratio": measured / predicted, "slew_check_node_ff": node_cap * 1e15,
            "peak_sensitivity_ps_per_fc": max(np.max(np.abs(row)) for row in gamma.values()) * 1e-3} | figures)
    if wander > SPREAD:
        raise BenchError(f"unkicked edges wander by up to {wander * 1e12:.3f} ps, too much to read kicks")
    if not 0.8 <= measured / predicted <= 1.2:
        raise BenchError(f"the kick at {check} moved its edge {measured / predicted:.2f} times q/(C slew)")
    if not all(0.9 <= ratio <= 1.1 for ratio in ratios.values()):
        raise BenchError(f"a kick's shift did not carry to the path's end: ratios {ratios}")
    return rj


def prepare(cells, folder):
    """The flattened path for the transient and the noise decks, its nodes, the probes and each node's devices."""
    kit = spice.kit_cells(cells, folder, CELLS)
    cells_text, kit_text = Path(cells).read_text(), kit.read_text()
    flat = blocks(cells_text, kit_text, noise=False)
    nodes = path_nodes(flat)
    probes = ["v(ref_in)", "v(up)", "v(dn)"] + [f"v({node})" for node in nodes]
    noise_flat = blocks(cells_text, kit_text, noise=True)
    devices = jitter.owners(noise_flat, nodes, ["vdd", "vss", "0", "vcnt", "vcntb", "band0", "band1", "ref_in", "line_en"])
    if empty := [node for node in nodes if not devices[node]]:
        raise BenchError(f"no transistor drives {empty}")
    return flat, noise_flat, nodes, probes, devices


def main():
    header, cells, folder = spice.setting()
    values = oppoint.read() | {"vdd": float(os.environ.get("SIGNOFF_VDD", "nan"))}
    if not np.isfinite(values["vdd"]):
        raise BenchError("SIGNOFF_VDD is unset: run the bench through signoff")
    flat, noise_flat, nodes, probes, devices = prepare(cells, folder)
    band, vd, *sweep = band_sweep(header, cells, flat, folder, values)
    vd, gain, lock_path = lock_point(header, cells, flat, folder, values, band, vd, sweep, probes)
    state = schedule(lock_path, nodes, values)
    currents = simulate(header, cells, folder, values, flat, noise_flat, nodes, devices, probes, band, vd, state)
    rj = evaluate(folder, values, nodes, devices, state, band, vd, gain, currents)
    report({"rj_ps": rj * 1e12, "cpu_s": spice.cpu_seconds()})


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimulationError, ValueError, FileNotFoundError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
