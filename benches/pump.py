"""Pump bench: currents, match and leak over the control window, comparators, preset, locked charge, CMFB."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kedrin import oppoint, pump, spice, waveform  # noqa: E402

POINTS = 9
PERIOD = 1 / oppoint.read()["fref"]
EDGE = oppoint.read()["tedge"]
WIDTH = 200e-12
# the kit inverter in front of each pump input narrows a high pulse by about 20 ps
SKEW = 20e-12
# comparator ramps, 10 mV/us, reaching 80 mV past each threshold
SPAN = 0.08
RAMP = 2 * SPAN / 10e3
OPEN = 1e12
# Power-up: a 2 ns supply ramp, because slower ramps left the comparators wrong for less time after the ramp's end
# at tt, and a run of more than twice the slowest corner's settling.
RISE = 2e-9
POWER_UP = 1.5e-6

# The leak and the mismatch currents scale with the bias unit as the pump current does, so their ratios to the pump
# current in a tt sample hold at ss_hot, the corner with the least current, to first order. The static error is taken
# there, at the slowest reference and over the detector's widest reset pulse (360 ps at ss_hot, detector bench).
SLOW_PERIOD = 1 / oppoint.read()["fref_min"]
RESET_PULSE = 360e-12

DRIVER = """
R{name} {name}_src {name}_r {{rsource}}
X{name} {name}_r vss vss vdrv vdrv {name} sky130_fd_sc_hd__inv_1
"""

# loop filter as kit MIM (1.1 pF floating, 0.2 pF a line to vss) and the delay line's starving gates, eight a line
LOADS = """
Xcf{tag} {vcnt} {vcntb} sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
Xca{tag} {vcnt} vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Xcb{tag} {vcntb} vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
""" + "".join(f"Xn{{tag}}{k} vss {{vcnt}} vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
              f"Xp{{tag}}{k} vdd{{tag}} {{vcntb}} vdd{{tag}} vdd{{tag}} sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
              for k in range(8))


def driver(name):
    return DRIVER.format(name=name)


def ramp(window, scale=1.0):
    """PWL points of vd (times scale) across each threshold and back."""
    corners = [(0, 0), (1e-6, window - SPAN), (1e-6 + RAMP, window + SPAN), (1e-6 + 2 * RAMP, window - SPAN),
               (2e-6 + 2 * RAMP, -window + SPAN), (2e-6 + 3 * RAMP, -window - SPAN), (2e-6 + 4 * RAMP, -window + SPAN)]
    return " ".join(f"{time * 1e6:.3f}u {scale * value:.5f}" for time, value in corners)


def static_deck(header, netlist, window):
    """One pump for every figure that mismatch moves, so that a sample's figures all come from one circuit.

    Vla holds vcnt through Rfa half of vd above the node mid, and Elb mirrors it through Vlb and Rfb onto vcntb. Rcm
    ties mid to vcm, or is opened so that the CMFB sets the common mode. Rfa and Rfb are opened for the preset run.

    Each state is a dc sweep of Vla across W, because every point of a sweep starts from the one before, where a
    separate op for each point went through gmin stepping from scratch and took twice as long."""
    steps = []
    for free, resistance in ((0, 1), (1, OPEN)):
        steps.append(f"alter rcm = {resistance:g}")
        for state, source in ((0, None), (1, "vup"), (2, "vdn")):
            if source:
                steps.append(f"alter {source} dc = 0")
            steps += [f"dc vla {-window / 2:.6f} {window / 2:.6f} {window / (POINTS - 1):.6f}",
                      "let line = i(vla)", "let lineb = i(vlb)", "let common = (v(vcnt) + v(vcntb))/2 - v(vddp)/2",
                      "let point = 2 * (v(hold) - v(mid))", "let k = 0", "while k < length(line)",
                      "let pk = point[k]", "let lk = line[k]", "let lbk = lineb[k]", "let ck = common[k]",
                      f"echo row $&pk {free} {state} $&lk $&lbk $&ck", "let k = k + 1", "end"]
            if source:
                steps.append(f"alter {source} dc = $supply")
    steps = "\n".join(steps)
    return f"""* Pump bench, one pump: currents, leak and common mode over the window, preset, comparator trips
{spice.head(header, netlist)}
.option method=trap

* supplies
Vdrv vdrv 0 {{vdd}}
Vddp vddp 0 {{vdd}}
Vss vss 0 0

* switch drives through kit inverters, dc values for the held states and waveforms for the preset run
Vup up_src 0 dc {{vdd}}
Vdn dn_src 0 dc {{vdd}} pwl(0 {{vdd}} 5n {{vdd}} 5.06n 0 45n 0 45.06n {{vdd}})
Vpr pr_src 0 dc {{vdd}} pwl(0 {{vdd}} 50n {{vdd}} 50.06n 0 150n 0 150.06n {{vdd}})
{driver("up")}{driver("dn")}{driver("pr")}
* line holders
Vcm cm_src 0 {{vcm*vdd/1.8}}
Rcm cm_src mid 1
Vla hold mid dc 0 pwl({ramp(window, 0.5)})
Elb mirror mid hold mid -1
Vlb holdb mirror dc 0
Rfa hold vcnt 1
Rfb holdb vcntb 1
X1 up dn pr vcnt vcntb fast slow vddp vss pump
{LOADS.format(tag="p", vcnt="vcnt", vcntb="vcntb")}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vddp)
set supply = "$&supply"

* held states at each vd point, common mode held, then free
{steps}

* dn held to push vd low, then preset and release, lines free
alter rcm = {OPEN:g}
alter rfa = {OPEN:g}
alter rfb = {OPEN:g}
tran 50p 200n
let vd = v(vcnt) - v(vcntb)
wrdata preset.txt vd

* slow ramps across each threshold, common mode free
alter rfa = 1
alter rfb = 1
tran 20n {(2e-6 + 4 * RAMP) * 1e6:.3f}u
let vd = v(vcnt) - v(vcntb)
wrdata trips.txt vd v(fast) v(slow) v(vddp)
.endc
"""


def static_rows(log):
    rows = []
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["row"]:
            if len(words) != 7:
                raise spice.SimulationError(f"garbled row in the one-pump run: {line!r}")
            rows.append([float(word) for word in words[1:]])
    if len(rows) != 6 * POINTS:
        raise spice.SimulationError(f"the one-pump run gave {len(rows)} rows, not {6 * POINTS}")
    return np.array(rows)


# the model bench measures the pump at the corner with dc_deck(free=False) and trip_deck

ROW = ("let line = i(vla)\nlet lineb = i(vlb)\nlet vd = v(bvcnt) - v(bvcntb)\n"
       "let common = (v(bvcnt) + v(bvcntb))/2 - v(vddb)/2\n"
       "echo row {point} {state} $&line $&lineb $&vd $&common")
HELD_ROW = ("let line = i(vla)\nlet lineb = i(vlb)\nlet vd = v(vcnta) - v(vcntba)\n"
            "echo row {point} {state} $&line $&lineb $&vd")
FREE = """
* B: vd held, common mode free
Evd bvcnt bvcntb point 0 {vwin}
Xb up dn pr bvcnt bvcntb fastb slowb vddb vss pump
Xcab bvcnt vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Xcbb bvcntb vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
"""


def dc_deck(header, netlist, free=True):
    """Deck A holds both lines, deck B holds only vd and lets the CMFB set the common mode. Without `free` the deck
    holds A alone, whose vd is B's, for the currents alone: B's operating points are about two thirds of the deck."""
    steps = []
    row = ROW if free else HELD_ROW
    for point in np.linspace(-1, 1, POINTS):
        steps.append(f"alter vpoint dc = {point:.6f}")
        for state, (up, down) in enumerate(((0, 0), (1, 0), (0, 1))):
            steps += [f"alter vupon dc = {up}", f"alter vdownon dc = {down}", "op",
                      row.format(point=f"{point:.6f}", state=state)]
    steps = "\n".join(steps)
    return f"""* Pump bench, currents{" and common mode" if free else ""} over the control window
{spice.head(header, netlist)}

* supplies
Vdrv vdrv 0 {{vdd}}
Vdda vdda 0 {{vdd}}
{"Vddb vddb 0 {vdd}" if free else ""}
Vss vss 0 0

* The bias point and the switch states are plain sources that the control block alters. With .param values each
* point needs a reset, which rebuilds the PDK's models and costs more than the operating point itself.
Vpoint point 0 dc 0
Vupon upon 0 dc 0
Vdownon downon 0 dc 0

* switch drives through kit inverters
Eup up_src vdrv upon 0 {{-vdd}}
Edn dn_src vdrv downon 0 {{-vdd}}
Vpr pr_src 0 {{vdd}}
{driver("up")}{driver("dn")}{driver("pr")}
* A: both lines held
Vla vcnta hold_a dc 0
Ela hold_a mid_a point 0 {{vwin/2}}
Vlb vcntba hold_b dc 0
Elb hold_b mid_a point 0 {{-vwin/2}}
Vcm mid_a vss {{vcm*vdd/1.8}}
Xa up dn pr vcnta vcntba fasta slowa vdda vss pump
{FREE if free else ""}
.control
set num_threads=1
{steps}
.endc
"""


def tran_deck(header, netlist):
    """X1 and X4 locked pulses at vd = 0 and +vwin. The run ends a quarter period after the tenth pulse starts, where
    the charge and power windows of main() end."""
    start = 10e-9
    pulses = []
    for cycle in range(12):
        edge = start + cycle * PERIOD
        pulses += [(edge, 1), (edge + EDGE, 0), (edge + WIDTH + SKEW, 0), (edge + WIDTH + SKEW + EDGE, 1)]
    locked = " ".join(f"{time * 1e9:.4f}n {{vdd*{level}}}" for time, level in pulses)
    return f"""* Pump bench, locked charge
{spice.head(header, netlist)}
.option method=trap

* supplies
Vdrv vdrv 0 {{vdd}}
Vdd1 vdd1 0 {{vdd}}
Vdd4 vdd4 0 {{vdd}}
Vss vss 0 0

* X1: up and down pulsed together, vd held at 0
Vup1 up1_src 0 pwl(0 {{vdd}} {locked})
Vdn1 dn1_src 0 pwl(0 {{vdd}} {locked})
Vpr1 pr1_src 0 {{vdd}}
{driver("up1")}{driver("dn1")}{driver("pr1")}
Vvd1 vcnt1 vcntb1 0
X1 up1 dn1 pr1 vcnt1 vcntb1 fast1 slow1 vdd1 vss pump
{LOADS.format(tag="1", vcnt="vcnt1", vcntb="vcntb1")}

* X4: the same pulses at the window's fast edge
Vup4 up4_src 0 pwl(0 {{vdd}} {locked})
Vdn4 dn4_src 0 pwl(0 {{vdd}} {locked})
{driver("up4")}{driver("dn4")}
Vvd4 vcnt4 vcntb4 {{vwin}}
X4 up4 dn4 pr1 vcnt4 vcntb4 fast4 slow4 vdd4 vss pump
{LOADS.format(tag="4", vcnt="vcnt4", vcntb="vcntb4")}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p {start + 10.25 * PERIOD:.4g}
let p1 = -i(vdd1)*v(vdd1)
wrdata fast.txt i(vvd1) i(vvd4) v(up1) v(dn1) v(vdd1) p1
.endc
"""


def step_deck(header, netlist):
    """Common-mode current step into both lines at vd = 0. Nothing switches, so it runs on its own with a coarser step."""
    return f"""* Pump bench, CMFB step
{spice.head(header, netlist)}
.option method=trap

* supplies
Vdrv vdrv 0 {{vdd}}
Vdd2 vdd2 0 {{vdd}}
Vss vss 0 0

* X2: 2 uA into each line, common mode free
Vidle idle_src 0 {{vdd}}
{driver("idle")}
Vvd2 vcnt2 vcntb2 0
X2 idle idle idle vcnt2 vcntb2 fast2 slow2 vdd2 vss pump
{LOADS.format(tag="2", vcnt="vcnt2", vcntb="vcntb2")}
Ikicka vss vcnt2 pwl(0 0 60n 0 60.1n 2u 160n 2u 160.1n 0)
Ikickb vss vcntb2 pwl(0 0 60n 0 60.1n 2u 160n 2u 160.1n 0)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50p 170n
let cm2 = (v(vcnt2) + v(vcntb2))/2 - v(vdd2)/2
wrdata step.txt cm2
.endc
"""


def trip_deck(header, netlist, window):
    """vd ramped slowly across each threshold and back, 10 mV/us, so the comparators' delay moves the trips little."""
    return f"""* Pump bench, comparator trips on slow ramps
{spice.head(header, netlist)}
.option method=trap

* supplies
Vdrv vdrv 0 {{vdd}}
Vddc vddc 0 {{vdd}}
Vss vss 0 0

* pumps and preset idle
Vidle idle_src 0 {{vdd}}
{driver("idle")}
* vd forced, common mode from the CMFB
Vvd vcnt vcntb pwl({ramp(window)})
X1 idle idle idle vcnt vcntb fast slow vddc vss pump
{LOADS.format(tag="c", vcnt="vcnt", vcntb="vcntb")}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n {(2e-6 + 4 * RAMP) * 1e6:.3f}u
let vd = v(vcnt) - v(vcntb)
wrdata trips.txt vd v(fast) v(slow) v(vddc)
.endc
"""


def power_up_deck(header, netlist):
    """The supply ramped from zero with preset held and the pumps idle, as the core sits in reset at power-up."""
    return f"""* Pump bench, power-up with preset held
{spice.head(header, netlist)}
.option method=trap

* supplies ramped together
Vddu vddu 0 pwl(0 0 {RISE * 1e9:g}n {{vdd}})
Vdrv vdrv vddu 0
Vss vss 0 0

* pumps idle, preset held
Vidle idle_src vddu 0
{driver("idle")}
Vpr pr_src 0 0
{driver("pr")}
X1 idle idle pr vcnt vcntb fast slow vddu vss pump
{LOADS.format(tag="u", vcnt="vcnt", vcntb="vcntb")}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n {POWER_UP * 1e9:g}n
let vd = v(vcnt) - v(vcntb)
wrdata power_up.txt vd v(fast) v(slow) v(vddu)
.endc
"""


def dc_rows(log, free=True):
    rows = []
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["row"]:
            if len(words) != (7 if free else 6):
                raise spice.SimulationError(f"garbled row in the DC run: {line!r}")
            rows.append([float(word) for word in words[1:]])
    if len(rows) != 3 * POINTS:
        raise spice.SimulationError(f"the DC run gave {len(rows)} rows, not {3 * POINTS}")
    return np.array(rows)


def trip_points(time, ramp_run):
    """Rising and falling trips of both comparators on the ramp run (V)."""
    half = ramp_run["v(vddp)"].mean() / 2
    fast_rise, fast_fall = pump.trips(time, ramp_run["vd"], ramp_run["v(fast)"], half)
    slow_rise, slow_fall = pump.trips(time, ramp_run["vd"], ramp_run["v(slow)"], half)
    if not fast_rise.size == fast_fall.size == slow_rise.size == slow_fall.size == 1:
        raise spice.SimulationError("a comparator chattered on the slow ramp")
    return (float(edge[0]) for edge in (fast_rise, fast_fall, slow_rise, slow_fall))


def main():
    header, netlist, folder = spice.setting()
    window = oppoint.read()["vwin"]

    # currents over W with the lines held, leak and common mode with the CMFB free
    rows = static_rows(spice.run(static_deck(header, netlist, window), folder, "pump_static"))
    held = {state: rows[(rows[:, 1] == 0) & (rows[:, 2] == state)] for state in (0, 1, 2)}
    free = {state: rows[(rows[:, 1] == 1) & (rows[:, 2] == state)] for state in (0, 1, 2)}
    vd = held[0][:, 0]
    _, i_up, i_down, mismatch = pump.line_currents(vd, *(held[state][:, 3:5] for state in (0, 1, 2)), window)
    leak = pump.leak(free[0][:, 0], free[0][:, 3:5], window)
    error = pump.mismatch_error(leak, i_up, i_down, SLOW_PERIOD, RESET_PULSE)

    # comparator trips, then the preset held and released, all on the same pump
    time, ramp_run = waveform.load(Path(folder) / "trips.txt")
    fast_rise, fast_fall, slow_rise, slow_fall = trip_points(time, ramp_run)
    fast_trip = pump.inner([fast_rise, fast_fall], "fast")
    time, preset = waveform.load(Path(folder) / "preset.txt")
    preset_vd = waveform.average(time, preset["vd"], 140e-9, 150e-9)
    released_vd = waveform.average(time, preset["vd"], 190e-9, 200e-9)
    settle = pump.settling(time, preset["vd"], 50e-9, 150e-9, preset_vd, 0.01)

    # locked charge
    spice.run(tran_deck(header, netlist), folder, "pump_tran")
    time, fast = waveform.load(Path(folder) / "fast.txt")
    start = 10e-9 + 4 * PERIOD
    stop = start + 6 * PERIOD
    half = fast["v(vdd1)"].mean() / 2
    up_width = waveform.crossings(time, fast["v(up1)"], half, "fall")[5] - waveform.crossings(time, fast["v(up1)"], half, "rise")[5]

    # CMFB step
    spice.run(step_deck(header, netlist), folder, "pump_step")
    step_time, step = waveform.load(Path(folder) / "step.txt")
    kick = step["cm2"]
    base = waveform.average(step_time, kick, 50e-9, 60e-9)
    moved = waveform.average(step_time, kick, 150e-9, 160e-9) - base
    tau = waveform.crossings(step_time, kick - base, 0.632 * moved, "rise")[0] - 60e-9
    overshoot = 100 * ((kick[(step_time > 60e-9) & (step_time < 160e-9)] - base).max() / moved - 1)

    # power-up with preset held
    spice.run(power_up_deck(header, netlist), folder, "pump_power_up")
    up_time, up_run = waveform.load(Path(folder) / "power_up.txt")
    powered_vd = waveform.average(up_time, up_run["vd"], POWER_UP - 50e-9, POWER_UP)
    if not pump.inner([slow_rise, slow_fall], "slow") < powered_vd < fast_trip:
        raise spice.SimulationError(f"preset held vd at {powered_vd * 1e3:.1f} mV after power-up, outside the comparators' trips")
    powered = pump.power_up_settling(up_time, up_run["v(fast)"], up_run["v(slow)"], up_run["v(vddu)"], RISE)
    powered_settle = pump.settling(up_time, up_run["vd"], RISE, POWER_UP, powered_vd, 0.01) - RISE

    figures = {
        "i_up_min_ua": i_up.min() * 1e6,
        "i_up_max_ua": i_up.max() * 1e6,
        "i_dn_min_ua": i_down.min() * 1e6,
        "i_dn_max_ua": i_down.max() * 1e6,
        "mismatch_max_pct": mismatch.max(),
        "leak_na": np.abs(leak).max() * 1e9,
        "mismatch_error_ps": error.max() * 1e12,
        "net_charge_fc": pump.charge_per_cycle(time, fast["i(vvd1)"], start, stop, PERIOD) * 1e15,
        "net_charge_edge_fc": pump.charge_per_cycle(time, fast["i(vvd4)"], start, stop, PERIOD) * 1e15,
        "vd_fast_mv": fast_trip * 1e3,
        "vd_slow_mv": pump.inner([slow_rise, slow_fall], "slow") * 1e3,
        "vd_fast_rise_mv": fast_rise * 1e3,
        "vd_fast_fall_mv": fast_fall * 1e3,
        "vd_slow_rise_mv": slow_rise * 1e3,
        "vd_slow_fall_mv": slow_fall * 1e3,
        "preset_vd_mv": preset_vd * 1e3,
        "preset_margin_mv": (fast_trip - preset_vd) * 1e3,
        "preset_settle_ns": (settle - 50e-9) * 1e9,
        "preset_released_vd_mv": released_vd * 1e3,
        "preset_release_margin_mv": (fast_trip - released_vd) * 1e3,
        "vcm_error_mv": np.abs(np.concatenate([free[state][:, 5] for state in (0, 1, 2)])).max() * 1e3,
        "vcm_error_idle_mv": np.abs(free[0][:, 5]).max() * 1e3,
        "cmfb_bandwidth_mhz": 1 / (2 * np.pi * tau) / 1e6,
        "cmfb_overshoot_pct": overshoot,
        "pump_power_uw": waveform.average(time, fast["p1"], start, stop) * 1e6,
        "up_width_ps": up_width * 1e12,
        "power_up_settle_ns": powered * 1e9,
        "power_up_vd_mv": powered_vd * 1e3,
        "power_up_vd_settle_ns": powered_settle * 1e9,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise spice.SimulationError(f"{name} could not be measured")
        print(f"{name} = {value:.4g}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, FileNotFoundError, KeyError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
