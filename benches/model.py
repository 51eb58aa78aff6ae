"""Model bench: the blocks measured at the corner, the sampled loop's bandwidth and step, and the controller's preset starts."""

import json
import os
import sys
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import line as line_bench  # noqa: E402
import pfd as pfd_bench  # noqa: E402
import pump as pump_bench  # noqa: E402
from kedrin import detector, line, model, oppoint, pump, spice, waveform  # noqa: E402
from kedrin.oppoint import ROOT  # noqa: E402

FREQUENCIES = (200e6, 250e6, 300e6)
# line sweep from 1.4 vwin below W to 1.4 vwin above it, 0.2 vwin apart, so W's edges are sweep points
REACH = 1.4
POINTS = 15
OFFSETS = [-40e-12, -20e-12, -10e-12, -5e-12, -2e-12, 0.0, 2e-12, 5e-12, 10e-12, 20e-12, 40e-12]
# At W's edges the admittance has a narrow feature from the CMFB's tap filter, near 10 MHz with the capacitor as built and
# lower with a smaller one, so C is read below it.
AC_POINTS = "dec 5 200k 2meg"
PRESET_START = 1e-9
# The line runs' pulse starts 0.2 ns in, where the quiet lead-in's last step is as long as at 1 ns, so every time point
# after it is that of a 1 ns start moved 0.8 ns earlier.
LINE_START = 0.2e-9
PRESET_STOP = 40e-9


def scaled(values):
    """W and the inner window at the corner's supply, as the pump's divider taps give them."""
    return values["vwin"] * values["vdd"] / 1.8, values["vlock"] * values["vdd"] / 1.8


# line

def line_sweep(header, netlist, folder, values, vds, bands, name):
    """Rising and falling delays to every tap at each band and vd, from one edge pair per run.

    Each band's slowest point runs first with isolated edges (20 ns apart, as in the line bench). The band's other
    runs space the pair by half that point's delay, and at least 2.5 ns, so the edges meet the line about as they do
    in a loop locked in that band. Every run stops once ph8 has fallen, because the quiet tail at the 20 ps step
    limit would otherwise be most of its time."""

    # The runs alter the line's sources rather than its .param values, because a reset after alterparam rebuilds the
    # PDK's models and costs about a second a run.
    vdd, edge = values["vdd"], values["tedge"]
    common = values["vcm"] * vdd / 1.8

    # A run stops once every tap is low after the input has begun to fall. ph8 alone would stop the inner runs
    # before ph8 has risen, but until ph8 falls the pulse in flight keeps some tap high, because it is at least half
    # the line's delay long, four taps' worth. The time condition sits on the input's own fall breakpoint, so every
    # time point before the stop is the one that a run to its end takes. ngspice warns that this time lies in the
    # past of the run before; the condition still holds. The runs' end times remain as a bound.
    low = " ".join(f"when v({tap}) < {0.25 * vdd:.6g}" for tap in ["ph0", *line.TAPS])
    vectors = " ".join(f"v({node})" for node in ["ph0", *line.TAPS])

    def run(points, label):
        steps, files = [], {}
        for band, index, width, stop in points:
            files[band, index] = Path(folder) / f"{label}_b{band}_v{index}.txt"
            files[band, index].unlink(missing_ok=True)
            rise, width = float(f"{edge:.6g}"), float(f"{width:.6g}")
            steps += [f"alter vb0 dc = {vdd * (1 - (band & 1)):.6g}", f"alter vb1 dc = {vdd * (1 - (band >> 1)):.6g}",
                      *line.control_alters(common, vds[index]),
                      f"alter @vsrc[pulse] = [ 0 {vdd:.6g} {LINE_START!r} {rise!r} {rise!r} {width!r} 1 ]",
                      f"save {vectors}", f"stop when time > {LINE_START + rise + width!r} {low}",
                      f"tran 2p {stop:.4g} 0 20p",
                      f"wrdata {files[band, index].name} {vectors}",
                      "destroy all", "delete all"]
        source = f"pulse(0 {{vdd}} {LINE_START!r} {{tedge}} {{tedge}} {{width}} 1)"
        spice.run(line_bench.deck(header, netlist, source, dict(bit0=0, bit1=0, vd=0, width=1e-9), "\n".join(steps)),
                  folder, label)
        found = {}
        for key, path in files.items():
            time, waves = waveform.load(path)
            delays = line.edge_delays(time, waves, values["vdd"] / 2, line_bench.REFERENCE)
            found[key] = (delays["rise"], delays["fall"])
        return found

    delays = run([(band, 0, 20e-9, LINE_START + 51e-9) for band in bands], f"{name}_slow")
    points = []
    for band in bands:
        rise, fall = delays[band, 0][0][-1], delays[band, 0][1][-1]
        width = max(2.5e-9, rise / 2)
        points += [(band, index, width, LINE_START + width + 1.4 * max(rise, fall)) for index in range(1, len(vds))]
    delays |= run(points, name)
    return {band: ([delays[band, index][0] for index in range(len(vds))], [delays[band, index][1] for index in range(len(vds))])
            for band in bands}


# pump currents, leak and comparator trips

def pump_currents(header, netlist, folder, values):
    """Differential up and down currents and the leak (positive where it lowers vd) over W, lines held at VCM."""
    rows = pump_bench.dc_rows(spice.run(pump_bench.dc_deck(header, netlist, free=False), folder, "pump_dc"), free=False)
    table = {state: rows[rows[:, 1] == state] for state in (0, 1, 2)}
    vd = table[0][:, 4]
    idle, up, down = (table[state][:, 2:4] for state in (0, 1, 2))
    vd, i_up, i_down, _ = pump.line_currents(vd, idle, up, down, values["vwin"])
    leak = (idle[:, 1] - idle[:, 0]) / 2
    return vd, i_up.mean(axis=1), i_down.mean(axis=1), leak


def comparator_trips(header, netlist, folder, values):
    spice.run(pump_bench.trip_deck(header, netlist, values["vwin"]), folder, "pump_trips")
    time, ramp = waveform.load(Path(folder) / "trips.txt")
    half = ramp["v(vddc)"].mean() / 2
    trips = {}
    for side in ("fast", "slow"):
        rise, fall = pump.trips(time, ramp["vd"], ramp[f"v({side})"], half)
        if rise.size != 1 or fall.size != 1:
            raise spice.SimulationError(f"the {side} comparator chattered on the slow ramp")
        trips[side] = float(rise[0]), float(fall[0])
    return trips


# capacitance at the control nodes and the preset

def control_deck(header, netlist, values, vds):
    """Two decks: the admittance at the control nodes at each vd in vds, and the preset from W's slow edge.

    The circuits share nothing, so each has its own run, and the admittance alters its vd source at each point
    rather than reloading the deck, which rebuilds the kit's models."""
    vwin, _ = scaled(values)
    vcm = values["vcm"] * values["vdd"] / 1.8
    points = " ".join(f"{vd:.6f}" for vd in vds)
    supplies = f"""{spice.head(header, netlist)}
.include "kit_cells.spice"
.option method=trap

* supplies
Vdd vdd 0 {{vdd}}
Vss vss 0 0

* controls held low by kit inverters: up, dn, band bits and the line input
Vidle idle_src 0 {{vdd}}
Ridle idle_src idle_r {{rsource}}
Xidle idle_r vss vss vdd vdd idle sky130_fd_sc_hd__inv_1
"""

    def loads(side):
        return "\n".join(f"Cw{side}{k} p{side}{k} vss 10f" for k in range(9))

    admittance = f"""* model bench, capacitance at the loop's control nodes
{supplies}
* vd forced by a floating source, common mode from the CMFB
Vvd vcnta vcntba dc 0 ac 1
Xpumpa idle idle idle vcnta vcntba fasta slowa vdd vss pump
Xcapa vcnta vcntba vdd vss bigcap
Xlinea idle vcnta vcntba idle idle pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 vdd vss delay_line

* tap routes, wire estimates as in the core
{loads("a")}

.control
set num_threads=1
foreach point {points}
  alter vvd dc = $point
  ac {AC_POINTS}
  let cdiff = imag(-i(vvd)) / (2 * pi * real(frequency))
  let index = 0
  while index < length(cdiff)
    let f = real(frequency[index])
    let c = cdiff[index]
    echo cap $point $&f $&c
    let index = index + 1
  end
  destroy all
end
.endc
.end
"""
    preset = f"""* model bench, the preset from W's slow edge
{supplies}Vpr pr_src 0 pwl(0 {{vdd}} {PRESET_START:g} {{vdd}} {PRESET_START + 60e-12:g} 0)
Rpr pr_src pr_r {{rsource}}
Xpr pr_r vss vss vdd vdd preset sky130_fd_sc_hd__inv_1

* free lines, preset from W's slow edge
Xpumpb idle idle preset vcntb vcntbb fastb slowb vdd vss pump
Xcapb vcntb vcntbb vdd vss bigcap
Xlineb idle vcntb vcntbb idle idle pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 vdd vss delay_line
.ic v(vcntb)={vcm - vwin / 2:.6f} v(vcntbb)={vcm + vwin / 2:.6f}

* tap routes, wire estimates as in the core
{loads("b")}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vcntb vcntbb
tran 20p {PRESET_STOP:g}
let vd = v(vcntb) - v(vcntbb)
wrdata model_preset.txt vd
.endc
.end
"""
    return admittance, preset


def control_nodes(header, netlist, folder, values):
    """C (F) at vd = -vwin, 0, +vwin from the admittance, and the preset's level (V) and time constant (s)."""
    vwin, _ = scaled(values)
    vds = [-vwin, 0.0, vwin]
    admittance, preset = control_deck(header, netlist, values, vds)
    (Path(folder) / "model_preset.txt").unlink(missing_ok=True)
    log = spice.run(admittance, folder, "model_admittance")
    spice.run(preset, folder, "model_preset")
    rows = np.array([[float(word) for word in line.split()[1:]] for line in log.splitlines() if line.startswith("cap ")])
    if rows.ndim != 2 or rows.shape[1] != 3 or rows.shape[0] % len(vds):
        raise spice.SimulationError("the admittance run gave a garbled table")
    caps = []
    for vd in vds:
        chosen = rows[np.isclose(rows[:, 0], vd, atol=1e-6)]
        if chosen.shape[0] < 3 or np.any(chosen[:, 2] <= 0):
            raise spice.SimulationError(f"no positive capacitance at vd = {vd:g} V")
        if np.ptp(chosen[:, 2]) > 0.05 * np.median(chosen[:, 2]):
            raise spice.SimulationError(f"the capacitance moves by over 5 % from 0.2 to 2 MHz at vd = {vd:g} V: {chosen[:, 2]}")
        caps.append(float(np.median(chosen[:, 2])))

    time, vectors = waveform.load(Path(folder) / "model_preset.txt")
    vd = vectors["vd"]
    level = waveform.average(time, vd, PRESET_STOP - 5e-9, PRESET_STOP)
    start = float(np.interp(PRESET_START, time, vd))
    if abs(start + vwin) > 0.02 or abs(level - start) < 0.1:
        raise spice.SimulationError(f"the preset run started at {start:g} V and ended at {level:g} V")
    crossing = waveform.crossings(time, vd - start, (level - start) * (1 - np.exp(-1)), "rise")
    crossing = crossing[crossing > PRESET_START]
    if crossing.size == 0:
        raise spice.SimulationError("vd never came within 1/e of the preset level")
    return vds, caps, level, float(crossing[0] - PRESET_START)


# detector transfer

def transfer(header, netlist, folder, values, leak):
    """Net charge per comparison against ph8's offset at the detector's ports. The held source also carries the pump's
    leak for one period, which the model adds on its own, so it is put back here."""
    measured, charges = pfd_bench.charge_transfer(header, netlist, folder, values, OFFSETS)[:2]
    order = np.argsort(measured)
    measured, charges = np.asarray(measured)[order], np.asarray(charges)[order]
    if np.any(np.diff(measured) <= 0):
        raise spice.SimulationError(f"two transfer offsets landed on the same time: {measured * 1e12} ps")
    return measured, charges + leak / values["fref"]


def measure(header, netlist, folder, values, bands=None, workers=2):
    """Every block parameter of the model at this corner, simulated here. bands limits the line sweep, and workers the
    simulations run at once."""
    bands = list(range(model.BANDS)) if bands is None else sorted(set(bands))
    vwin, vlock = scaled(values)
    vds = vwin * np.linspace(-REACH, REACH, POINTS)
    spice.kit_cells(netlist, folder, line_bench.CELLS)

    halves = [bands[:(len(bands) + 1) // 2], bands[(len(bands) + 1) // 2:]]
    with ThreadPoolExecutor(workers) as pool:
        sweeps = [pool.submit(line_sweep, header, netlist, folder, values, vds, half, f"model_line{index}")
                  for index, half in enumerate(halves) if half]
        currents = pool.submit(pump_currents, header, netlist, folder, values)
        trips = pool.submit(comparator_trips, header, netlist, folder, values)
        control = pool.submit(control_nodes, header, netlist, folder, values)
        pump_vd, i_up, i_down, leak = currents.result()
        detector = pool.submit(transfer, header, netlist, folder, values, float(np.interp(0.0, pump_vd, leak)))
        table = {}
        for sweep in sweeps:
            table |= sweep.result()
        trip = trips.result()
        cap_vd, caps, preset, preset_tau = control.result()
        offsets, charges = detector.result()

    rise = [table[band][0] if band in table else None for band in range(model.BANDS)]
    fall = [table[band][1] if band in table else None for band in range(model.BANDS)]
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    return model.Parameters(
        source=f"model bench, {corner}, {spice.line_view(netlist)}", vdd=values["vdd"], vwin=vwin, vlock=vlock, vd=vds.tolist(), rise=rise,
        fall=fall, pump_vd=pump_vd.tolist(), i_up=i_up.tolist(), i_down=i_down.tolist(), leak=leak.tolist(),
        offsets=offsets.tolist(), charge=charges.tolist(), cap_vd=cap_vd, cap=caps, fast_on=trip["fast"][0],
        fast_off=trip["fast"][1], slow_on=trip["slow"][0], slow_off=trip["slow"][1], preset=preset, preset_tau=preset_tau)


# figures

def loop_figures(parameters):
    """beta and the exact bandwidth wherever a band can settle: at 200, 250 and 300 MHz inside +-vlock, as the band table
    plans, and on a 10 MHz grid from 200 to 300 MHz anywhere inside W, where the comparators still let a trial pass."""
    rows = []
    for fref in np.linspace(FREQUENCIES[0], FREQUENCIES[-1], 11):
        for band in parameters.bands:
            vd = model.lock_vd(parameters, fref, band, parameters.vwin)
            if vd is None:
                continue
            beta = model.beta(parameters, fref, band, vd)
            gain = parameters.gain_at(parameters.settling_error(vd, 1 / fref))
            rows.append(dict(fref=fref, band=band, vd=vd, k=parameters.gain(band, vd), beta=beta, cap=parameters.capacitance(vd),
                             gain=gain, bandwidth=model.bandwidth(beta, fref),
                             planned=bool(np.isclose(fref, FREQUENCIES).any()) and abs(vd) <= parameters.vlock))
    for fref in FREQUENCIES:
        if not any(np.isclose(row["fref"], fref) and row["planned"] for row in rows):
            raise ValueError(f"no band locks {fref / 1e6:g} MHz inside +-vlock")
    return rows


def step_figures(parameters, values):
    fref = values["fref"]
    period = 1 / fref
    vds = np.array(parameters.vd)
    delays = {band: np.array([parameters.delay(band, vd) for vd in vds]) for band in parameters.bands}
    band, _ = line.lock_point(vds, delays, period, parameters.vlock)
    ratio, first, pairs = model.step_decay(parameters, fref, band, period / 16)
    return dict(band=band, ratio=ratio, first=first, pairs=pairs)


# preset starts of the controller around the model

def preset_starts(folder, parameters_path):
    """Runs logic/test_model_starts.py in Icarus under cocotb and returns one record per start."""
    from cocotb_tools.runner import get_runner

    source = ROOT / "rtl" / "kedrin_ctrl.sv"
    if not source.exists():
        raise FileNotFoundError(f"{source} is missing, so the preset starts can't run")
    folder = Path(folder)
    starts = folder / "starts.jsonl"
    starts.unlink(missing_ok=True)
    sys.path[:0] = [str(ROOT / "logic"), str(ROOT)]
    runner = get_runner("icarus")
    runner.build(sources=[source], hdl_toplevel="kedrin_ctrl", build_dir=folder / "starts_build", timescale=("1ns", "1ps"),
                 always=True, log_file=folder / "starts_build.log")
    results = runner.test(test_module="test_model_starts", hdl_toplevel="kedrin_ctrl", build_dir=folder / "starts_build",
                          test_dir=folder / "starts", results_xml=str(folder / "starts.xml"), seed=1,
                          log_file=folder / "starts.log",
                          extra_env={"KEDRIN_MODEL_PARAMETERS": str(parameters_path), "KEDRIN_MODEL_STARTS": str(starts)})
    tree = ElementTree.parse(results)
    cases = list(tree.iter("testcase"))
    if not cases or any(case.find("failure") is not None or case.find("error") is not None for case in cases):
        raise RuntimeError(f"the preset starts did not run through (see {folder / 'starts.log'})")
    if not starts.exists():
        raise FileNotFoundError(f"{starts} was not written")
    records = [json.loads(line) for line in starts.read_text().splitlines() if line.strip()]
    expected = len(list(starts_of(model.Parameters.load(parameters_path))))
    if len(records) != expected:
        raise RuntimeError(f"{len(records)} starts recorded, not {expected}")
    return records


def starts_of(parameters):
    import test_model_starts
    return test_model_starts.starts(parameters)


def judge(record):
    """Why a start counts as a false lock, or None when it settled on one period inside W with the lock flag high."""
    if record["settle_us"] is None:
        return "never settled with the lock flag high" if record["lock"] else "never locked"
    if record["verdict"] != "one period":
        return record["verdict"]
    return None


def start_figures(records):
    span = starts_span()
    misses = [(record, judge(record)) for record in records if judge(record)]
    times = [record["settle_us"] if record["settle_us"] is not None else span for record in records]
    worst = max(range(len(records)), key=lambda index: times[index])
    for fref in sorted({record["fref"] for record in records}):
        chosen = [time for time, record in zip(times, records) if record["fref"] == fref]
        print(f"{fref / 1e6:.1f} MHz: {len(chosen)} starts, lock time {min(chosen):.2f} to {max(chosen):.2f} us")
    print(f"slowest start: {records[worst]['start']}, {times[worst]:.2f} us, trials "
          + ", ".join(f"band {trial['band']} {trial['outcome']}" for trial in records[worst]["trials"]))
    for record, reason in misses:
        print(f"false lock: {record['start']}: {reason}; delay/T {record['end_delay_ratio']:.3f}, "
              f"vd {record['end_vd'] * 1e3:.0f} mV")
    for record in records:
        if record["checks_failed"]:
            print(f"controller check failed: {record['start']}: {', '.join(record['checks_failed'])}")
    if any(record["settle_us"] is None for record in records):
        print(f"starts that never settled count as the whole run, {span:g} us")
    return {"lock_time_us": times[worst], "false_locks": len(misses), "starts": len(records),
            "cal_fail_starts": sum(record["cal_fail"] for record in records),
            "check_failures": sum(bool(record["checks_failed"]) for record in records)}


def starts_span():
    import test_model_starts
    return test_model_starts.RUN_US + test_model_starts.HOLD_US


def report(parameters, values):
    """Print the block parameters, beta and bandwidth at every lock point, and the step figures; returns the figures."""
    print(f"parameters: {parameters.source}")
    print(f"W +-{parameters.vwin * 1e3:.1f} mV, vlock +-{parameters.vlock * 1e3:.1f} mV, "
          f"preset {parameters.preset * 1e3:.1f} mV (tau {parameters.preset_tau * 1e9:.2f} ns)")
    print(f"comparators: vd_fast on {parameters.fast_on * 1e3:.1f} off {parameters.fast_off * 1e3:.1f} mV, "
          f"vd_slow on {parameters.slow_on * 1e3:.1f} off {parameters.slow_off * 1e3:.1f} mV")
    print("C at vd " + ", ".join(f"{vd * 1e3:.0f} mV {c * 1e12:.3f} pF" for vd, c in zip(parameters.cap_vd, parameters.cap)))
    up, down = parameters.currents(0.0)
    print(f"pump at vd = 0: up {up * 1e6:.2f} uA, down {down * 1e6:.2f} uA, leak {parameters.leakage(0.0) * 1e9:.1f} nA")
    gain = parameters.detector_gain()
    print(f"detector gain, line fitted over +-40 ps: {gain * 1e6:.2f} uA ({gain / ((up + down) / 2):.2f} of the pump current); "
          f"cubic's slope at 0 {parameters.gain_at(0.0) * 1e6:.2f} uA")
    print("transfer: " + ", ".join(f"{e * 1e12:.1f} ps {q * 1e15:.3f} fC" for e, q in zip(parameters.offsets, parameters.charge)))
    edge = parameters.vlock
    for band in parameters.bands:
        print(f"band {band}: D {parameters.delay(band, edge) * 1e9:.3f} to {parameters.delay(band, -edge) * 1e9:.3f} ns "
              f"over +-vlock, k {parameters.gain(band, edge):.3f} to {parameters.gain(band, -edge):.3f} /V")

    rows = loop_figures(parameters)
    for row in rows:
        if np.isclose(row["fref"], FREQUENCIES).any():
            print(f"{row['fref'] / 1e6:.0f} MHz band {row['band']}: lock vd {row['vd'] * 1e3:.0f} mV"
                  f"{'' if row['planned'] else ' (outside vlock)'}, k {row['k']:.3f} /V, G {row['gain'] * 1e6:.1f} uA, "
                  f"C {row['cap'] * 1e12:.3f} pF, beta {row['beta']:.4f}, bandwidth {row['bandwidth'] / 1e6:.2f} MHz")
    planned = max((row for row in rows if row["planned"]), key=lambda row: row["bandwidth"])
    worst = max(rows, key=lambda row: row["bandwidth"])
    for label, row in (("inside vlock at 200, 250 and 300 MHz", planned), ("anywhere inside W, 200 to 300 MHz", worst)):
        print(f"widest {label}: {row['bandwidth'] / 1e6:.2f} MHz, band {row['band']} at {row['fref'] / 1e6:.0f} MHz, "
              f"vd {row['vd'] * 1e3:.0f} mV")

    step = step_figures(parameters, values)
    print(f"T/16 step at {values['fref'] / 1e6:.0f} MHz in band {step['band']}: first departure "
          f"{step['first'] * 1e12:.2f} ps, decay {step['ratio']:.4f} a cycle over {step['pairs']} pairs")

    return {"bandwidth_mhz": worst["bandwidth"] / 1e6, "bandwidth_vlock_mhz": planned["bandwidth"] / 1e6,
            "beta_max": max(row["beta"] for row in rows),
            "step_band": step["band"], "step_ratio": step["ratio"], "step_beta": 1 - step["ratio"],
            "step_first_ps": step["first"] * 1e12, "step_first_beta": step["first"] / (1 / values["fref"] / 16),
            "cap_pf": float(np.median(parameters.cap)) * 1e12, "detector_gain_ua": gain * 1e6,
            "dead_zone_ps": detector.dead_zone(parameters.offsets, parameters.charge, gain) * 1e12,
            "leak_na": parameters.leakage(0.0) * 1e9}


def main():
    header, netlist, folder = spice.setting()
    values = oppoint.read() | {"vdd": float(os.environ["SIGNOFF_VDD"])}
    parameters = measure(header, netlist, folder, values)
    parameters.save(Path(folder) / "parameters.json")
    figures = report(parameters, values)
    figures |= start_figures(preset_starts(folder, Path(folder) / "parameters.json"))
    for name, value in figures.items():
        if not np.isfinite(value):
            raise ValueError(f"{name} could not be measured")
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
