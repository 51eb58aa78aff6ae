"""Loop bench: the corner's whole transistor loop at 250 MHz, from the preset through a T/16 reference phase step."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import line as line_bench  # noqa: E402
from kedrin import line, lock, netlist, oppoint, spice, waveform  # noqa: E402
from kedrin.oppoint import ROOT  # noqa: E402

RELEASE = 15e-9
GATES_OPEN = 100e-9
STEP = 290e-9
STOP = 430e-9
WINDOW = 20
CODE = 16
KIT_CELLS = ["inv_1", "conb_1", "dfxtp_1", "buf_1"]


def gray(value):
    return value ^ (value >> 1)


def reference_pwl(period, stop, step_time, step, edge):
    points, start = ["0 0"], period / 4
    while start < stop:
        shifted = start + (step if start >= step_time else 0.0)
        points += [f"{shifted:.6e} 0", f"{shifted + edge:.6e} {{vdd}}", f"{shifted + period / 2:.6e} {{vdd}}",
                   f"{shifted + period / 2 + edge:.6e} 0"]
        start += period
    return "vref ref_source 0 pwl(" + "\n+ ".join(points) + ")"


def control(name, times_levels):
    """A control line from a source through its source impedance and a kit inverter, so the block sees a kit cell's edge."""
    points = " ".join(f"{when:.4e} {{vdd*{1 - level}}}" for when, level in times_levels)
    return [f"v{name} {name}_s 0 pwl({points})", f"r{name} {name}_s {name}_n {{rsource}}",
            f"x{name} {name}_n vss vss vdd vdd {name} sky130_fd_sc_hd__inv_1"]


def deck(header, cells, band, values):
    period, edge = 1 / values["fref"], values["tedge"]
    code = gray(CODE)
    lines = [f"* loop bench, band {band}, {values['fref'] / 1e6:g} MHz", spice.head(header, cells),
             '.include "kit_cells.spice"', f'.include "{ROOT / "circuits" / "dll_core.spice"}"', ".option method=trap klu", "vsupply vdd 0 {vdd}", "vground vss 0 0",
             "* reference through its source impedance, with a T/16 phase step",
             reference_pwl(period, STOP, STEP, period / 16, edge), "rsource ref_source ref_in {rsource}",
             "* controls from the bench through kit cells"]
    lines += control("preset", [(0, 1), (RELEASE - 5e-9, 1), (RELEASE - 5e-9 + edge, 0)])
    lines += control("pfd_en", [(0, 0), (RELEASE, 0), (RELEASE + edge, 1)])
    lines += control("band0", [(0, band & 1)]) + control("band1", [(0, band >> 1 & 1)])
    lines += control("gate", [(0, 0), (GATES_OPEN, 0), (GATES_OPEN + edge, 1)])
    lines += ["xtie vss vss vdd vdd code_hi code_lo sky130_fd_sc_hd__conb_1"]
    bits = [f"code_{'hi' if code >> bit & 1 else 'lo'}" for bit in range(5)]
    codes = " ".join(" ".join(bits) for _ in range(8))
    clocks = " ".join(f"clk_adc{k}" for k in range(1, 9))
    instance = (f"xdut ref_in band0 band1 preset pfd_en {codes} {' '.join(['gate'] * 8)} {clocks} "
                "samp0 samp1 samp2 samp3 samp4 vd_fast vd_slow ref_div16 vdd vss dll_core")
    lines += [instance] + [f"cadc{k} clk_adc{k} vss {{cadc}}" for k in range(1, 9)]
    probes = ("v(xdut.ref_pfd) v(xdut.ph8) v(xdut.xpfd.ref_clk) v(xdut.xpfd.ph8_clk) v(xdut.vcnt) v(xdut.vcntb)"
              " i(vsupply) v(clk_adc1) v(clk_adc5) v(vd_fast) v(vd_slow)")
    lines += [".control", "set num_threads=1", f"save {probes}", f"tran {period / 100:.4e} {STOP:.4e}", "set wr_singlescale",
              "set wr_vecnames", f"wrdata loop.txt {probes}", ".endc"]
    return "\n".join(lines), instance


def devices(cells, instance):
    text = "\n".join([Path(cells).read_text(), (ROOT / "circuits" / "dll_core.spice").read_text(), kit_cells()])
    return netlist.count(text, [instance])


def kit_cells():
    return (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()


def main():
    header, cells, folder = spice.setting()
    values = oppoint.read() | {"vdd": vdd()}
    band = pick_band(header, cells, folder, values)
    spice.kit_cells(cells, folder, KIT_CELLS)
    text, instance = deck(header, cells, band, values)
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(text, folder, "loop", minutes=55)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    figures = measure(folder / "loop.txt", values)
    count = devices(cells, instance)
    figures |= {"band": band, "devices": count["mos"] + count["passive"], "transistors": count["mos"], "cpu_s": cpu}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def pick_band(header, cells, folder, values):
    """The band whose inner window holds the period nearest its middle, from a line run at this corner."""
    vds = np.linspace(-values["vlock"], values["vlock"], 3)
    spice.kit_cells(cells, folder, line_bench.CELLS)
    _, table = line_bench.sweep(header, cells, folder, values, vds)
    delays = {band: np.array([table[band, index]["rise"][-1] for index in range(vds.size)]) for band in line_bench.BANDS}
    band, _ = line.lock_point(vds, delays, 1 / values["fref"], values["vlock"])
    return band


def measure(path, values):
    time, vectors = waveform.load(path)
    level, half = values["vdd"] / 2, values["vwin"] * values["vdd"] / 1.8
    figures = {}
    for suffix, reference, feedback in (("", "v(xdut.ref_pfd)", "v(xdut.ph8)"), ("_clk", "v(xdut.xpfd.ref_clk)", "v(xdut.xpfd.ph8_clk)")):
        times, errors = lock.phase_errors(waveform.crossings(time, vectors[reference], level, "rise"),
                                          waveform.crossings(time, vectors[feedback], level, "rise"))
        held = errors[times < STEP][-WINDOW:]
        figures[f"phase_error{suffix}_ps"] = abs(float(np.mean(held))) * 1e12
        if not suffix:
            ports = times, errors, held
    times, errors, held = ports
    vd = np.interp(times, time, vectors["v(xdut.vcnt)"] - vectors["v(xdut.vcntb)"])
    before = times < STEP
    inside = bool(np.all(np.abs(vd[before][-WINDOW:]) < half)) and bool(np.all(np.abs(vd[-WINDOW:]) < half))
    locked = lock.settled(errors[before], WINDOW, 1e-12) and lock.settled(errors, WINDOW, 1e-12) and inside
    start, stop = times[before][-WINDOW], times[before][-1]
    supply = waveform.average(time, -vectors["i(vsupply)"], start, stop)
    return figures | {"locked": float(locked), "ripple_pp_ps": lock.ripple(held) * 1e12, "power_mw": supply * values["vdd"] * 1e3,
                      "vd_locked_mv": float(np.mean(vd[before][-WINDOW:])) * 1e3, "settle_tau_ns": settle_tau(times, errors) * 1e9}


def settle_tau(times, errors):
    final = float(np.mean(errors[-WINDOW:]))
    return lock.time_constant(times, errors, STEP, final)


def vdd():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise SystemExit("SIGNOFF_VDD is unset: run the bench through signoff")
    return float(value)


if __name__ == "__main__":
    main()
