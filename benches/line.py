"""Line bench: delay against vd for the four bands, the band table, and the taps at a 250 MHz lock."""

import argparse
import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kedrin import line, oppoint, spice, waveform  # noqa: E402

CELLS = ["inv_1", "inv_2", "dfxtp_1", "buf_1", "clkbuf_2"]
REFERENCE = "v(ph0)"
BANDS = range(4)
STEPS = 11
TAPS = line.TAPS
LINE_DECK = Path(__file__).resolve().parent / "line.spice"


def loads():
    """Stand-in loads of every tap: two interpolator inputs, a code-latch clock, a sampler D and the ph8 buffer.

    ph0 carries the same, with the sampler's clock buffer in place of a sampler D.
    """
    text = []
    for k, tap in enumerate(["ph0"] + TAPS):
        sampler = (f"Xff{k} {tap} 0 0 vdd vdd q{k} sky130_fd_sc_hd__clkbuf_2" if k == 0 else
                   f"Xff{k} refclk {tap} 0 0 vdd vdd q{k} sky130_fd_sc_hd__dfxtp_1")
        text += [f"Xia{k} {tap} 0 0 vdd vdd ya{k} sky130_fd_sc_hd__inv_2",
                 f"Xib{k} {tap} 0 0 vdd vdd yb{k} sky130_fd_sc_hd__inv_2",
                 f"Xic{k} {tap} 0 0 vdd vdd yc{k} sky130_fd_sc_hd__inv_1",
                 sampler,
                 f"Xbf{k} {tap} 0 0 vdd vdd yd{k} sky130_fd_sc_hd__buf_1",
                 f"Cya{k} ya{k} 0 5f", f"Cyb{k} yb{k} 0 5f", f"Cyc{k} yc{k} 0 3f", f"Cq{k} q{k} 0 3f", f"Cyd{k} yd{k} 0 5f",
                 f"Cwt{k} {tap} 0 10f $ wire estimate, 100 um of tap route to the interpolators"]
    return "\n".join(text)


def deck(header, netlist, source, params, control):
    """A bench deck around the line. The line has its own supply so that its power can be read alone."""
    setting = " ".join(f"{name}={value:g}" for name, value in params.items())
    return f"""* line bench
{spice.head(header, netlist)}
.include "kit_cells.spice"
.param {setting}
.include "{LINE_DECK}"

* reference into the line and the sampler clock
vsrc src 0 {source}
rin src in {{rsource}}
rclk src refclk {{rsource}}

{loads()}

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


def sweep(header, netlist, folder, values, vds=None, falls=True):
    """One run over every band and vd point with an isolated rising and falling edge each, or the rising edge alone."""
    width = 20e-9
    source = f"pulse(0 {{vdd}} 1n {{tedge}} {{tedge}} {width:g} {4 * width:g})"
    vds = np.linspace(-values["vwin"], values["vwin"], STEPS) if vds is None else np.asarray(vds, float)
    vdd, common = values["vdd"], values["vcm"] * values["vdd"] / 1.8
    # Each point is set by altering the sources, because a reset after alterparam reloads the deck with the kit's
    # models, about 3.5 CPU s a point. The run stops once ph8 has fallen (or risen, without falls), and the time
    # condition sits on the input's own fall breakpoint, so every time point before the stop is the one a run to the
    # end takes. ngspice warns that this time lies in the past of the stopped run before; the condition still holds.
    fall = 1e-9 + values["tedge"] + width
    stop = (f"stop when time > {fall!r} when v(ph8) < {0.25 * vdd:.6g}" if falls else
            f"stop when v(ph8) > {0.75 * vdd:.6g}")
    # The 30 ps step cap leaves the fastest band's delay 4 ps slower than a 20 ps cap at tt, and 50 ps made it 14 ps.
    steps, names = [], {}
    for band in BANDS:
        for index, vd in enumerate(vds):
            name = f"sweep_b{band}_v{index}.txt"
            names[band, index] = Path(folder) / name
            steps += [f"alter vb0 dc = {vdd * (1 - (band & 1)):.9g}", f"alter vb1 dc = {vdd * (1 - (band >> 1)):.9g}",
                      *line.control_alters(common, vd), stop,
                      f"tran 2p {2 * width + 1e-9:g} 0 30p", f"wrdata {name} v(in) v(ph0) {' '.join(f'v({tap})' for tap in TAPS)}",
                      "destroy all", "delete all"]
    for path in names.values():
        path.unlink(missing_ok=True)
    spice.run(deck(header, netlist, source, dict(bit0=0, bit1=0, vd=0), "\n".join(steps)), folder, "sweep")
    table = {}
    for band in BANDS:
        for index in range(vds.size):
            time, waves = waveform.load(names[band, index])
            if not falls:
                table[band, index] = line.rise_delays(time, waves, values["vdd"] / 2, REFERENCE)
                continue
            table[band, index] = line.edge_delays(time, waves, values["vdd"] / 2, REFERENCE)
            table[band, index]["duty"] = line.edge_delays(time, waves, values["vdd"] / 2)
    return vds, table


def locked(header, netlist, folder, values, band, vd, gain, tries=3):
    """Periodic run at fref with the line near D = T, vd corrected by the local gain. Returns the last try's figures."""
    period = 1 / values["fref"]
    source = f"pulse(0 {{vdd}} 0.5n {{tedge}} {{tedge}} {period / 2 - values['tedge']:g} {period:g})"
    cycles = 10
    for attempt in range(tries):
        name = f"lock{attempt}.txt"
        (Path(folder) / name).unlink(missing_ok=True)
        control = "\n".join([f"tran 2p {cycles * period + 0.5e-9:g} 0 {period / 80:g}",
                             f"wrdata {name} v(in) v(ph0) {' '.join(f'v({tap})' for tap in TAPS)} i(vline)"])
        spice.run(deck(header, netlist, source, dict(bit0=band & 1, bit1=band >> 1, vd=vd), control), folder, f"lock{attempt}")
        time, waves = waveform.load(Path(folder) / name)
        error, delay, spacings = line.spacing_error(time, waves, values["vdd"] / 2, period, REFERENCE)
        stop = time[-1]
        power = -values["vdd"] * waveform.average(time, waves["i(vline)"], stop - 4 * period, stop)
        yield dict(vd=vd, delay=delay, error=error, power=power, spacings=spacings)
        if abs(delay - period) < 3e-12:
            return
        vd = vd + np.log(delay / period) / gain


def edge_delays(header, netlist, folder, values):
    """Each band's rising delay at -vlock, 0 and +vlock, the inner window's edges and middle: (vds, {band: delays})."""
    vds, table = sweep(header, netlist, folder, values, np.linspace(-values["vlock"], values["vlock"], 3), falls=False)
    return vds, {band: np.array([table[band, i]["rise"][-1] for i in range(vds.size)]) for band in BANDS}


def band_edges(header, netlist, folder, values):
    """The four range figures from each band's rising delay at W's edges and the inner window's, and no lock run."""
    vds = np.array([-values["vwin"], -values["vlock"], values["vlock"], values["vwin"]])
    vds, table = sweep(header, netlist, folder, values, vds, falls=False)
    rise = {band: np.array([table[band, i]["rise"][-1] for i in range(vds.size)]) for band in BANDS}
    figures = line.range_figures(vds, rise, values["vlock"], values["vwin"])
    for band in BANDS:
        low, high = figures["ranges"][band]
        print(f"band {band}: {low / 1e6:.1f} to {high / 1e6:.1f} MHz over +-vlock, ratio over W {figures['ratios'][band]:.3f}")
    print_ranges(figures)
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


def print_ranges(figures):
    print(f"fmin_mhz = {figures['fmin'] / 1e6:.2f}")
    print(f"fmax_mhz = {figures['fmax'] / 1e6:.2f}")
    print(f"overlap_min_pct = {figures['overlap_min']:.2f}")
    print(f"band_ratio_max = {figures['ratio_max']:.4f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band-edges", action="store_true",
                        help="the four range figures alone, from four vd points a band (the delay_line configuration)")
    arguments = parser.parse_args()
    header, netlist, folder = spice.setting()
    values = oppoint.read()
    values["vdd"] = float(os.environ.get("SIGNOFF_VDD", 1.8))
    spice.kit_cells(netlist, folder, CELLS)
    if arguments.band_edges:
        band_edges(header, netlist, folder, values)
        return
    vds, table = sweep(header, netlist, folder, values)

    rise = {band: np.array([table[band, i]["rise"][-1] for i in range(STEPS)]) for band in BANDS}
    fall = {band: np.array([table[band, i]["fall"][-1] for i in range(STEPS)]) for band in BANDS}
    figures = line.range_figures(vds, rise, values["vlock"], values["vwin"])
    ranges, ratios = figures["ranges"], figures["ratios"]
    gains = {band: line.delay_gain(vds, rise[band], values["vwin"]) for band in BANDS}
    # ph8's duty from the 50 % input, over the replica stage and the eight
    duties = [line.duty_pct(table[band, i]["duty"]["rise"][-1], table[band, i]["duty"]["fall"][-1], rise[band][i])
              for band in BANDS for i in (0, STEPS - 1)]
    stages = [d / 8 for band in BANDS for d in rise[band]]

    with open(Path(folder) / "line_table.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vd", "delay_rise_s", "delay_fall_s"])
        for band in BANDS:
            for i, vd in enumerate(vds):
                writer.writerow([band, f"{vd:.4f}", f"{rise[band][i]:.6e}", f"{fall[band][i]:.6e}"])

    # 250 MHz lock point: the band whose inner window holds T nearest its middle
    period = 1 / values["fref"]
    lock_band, vd = line.lock_point(vds, rise, period, values["vlock"])
    gain = float(np.interp(vd, vds, gains[lock_band]))
    lock = list(locked(header, netlist, folder, values, lock_band, vd, gain))[-1]

    for band in BANDS:
        print(f"band {band}: {ranges[band][0] / 1e6:.1f} to {ranges[band][1] / 1e6:.1f} MHz, ratio over W {ratios[band]:.3f}, "
              f"k {gains[band].min():.2f} to {gains[band].max():.2f} /V, D {rise[band].min() * 1e9:.3f} to {rise[band].max() * 1e9:.3f} ns")
    print(f"lock point: band {lock_band}, vd {lock['vd']:.4f} V, D {lock['delay'] * 1e9:.4f} ns, "
          f"spacings {' '.join(f'{s * 1e12:.1f}' for s in lock['spacings'])} ps")
    print_ranges(figures)
    print(f"k_min = {min(g.min() for g in gains.values()):.3f}")
    print(f"k_max = {max(g.max() for g in gains.values()):.3f}")
    for band in BANDS:
        print(f"k_band{band}_min = {gains[band].min():.3f}")
        print(f"k_band{band}_max = {gains[band].max():.3f}")
        print(f"band{band}_fmin_mhz = {ranges[band][0] / 1e6:.2f}")
        print(f"band{band}_fmax_mhz = {ranges[band][1] / 1e6:.2f}")
    print(f"ph8_duty_min_pct = {min(duties):.2f}")
    print(f"ph8_duty_max_pct = {max(duties):.2f}")
    print(f"stage_delay_min_ps = {min(stages) * 1e12:.1f}")
    print(f"stage_delay_max_ps = {max(stages) * 1e12:.1f}")
    print(f"untrimmed_spacing_ps = {lock['error'] * 1e12:.2f}")
    print(f"line_power_mw = {lock['power'] * 1e3:.4f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, FileNotFoundError) as error:
        print(f"line bench failed: {error}", file=sys.stderr)
        sys.exit(1)
