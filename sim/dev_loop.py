"""Development loop at typical: each block behavioural or transistors, chosen on the command line.

Never a signoff bench. Used to close the loop on behavioural blocks first and swap in the transistors one at a time.
    python3 sim/dev_loop.py --transistor refbuf,pfd --stop 600n
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kedrin import lock, oppoint, spice, waveform  # noqa: E402
from kedrin.oppoint import ROOT  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
BLOCKS = ["refbuf", "pfd", "pump", "bigcap", "delay_line"]
LOADS = ["sampler", "div16", "interpolator", "outbuf"]


def reference_pwl(frequency, stop, step_time, step, edge):
    period, points, time, shift = 1 / frequency, ["0 0"], 0.0, 0.0
    while time < stop:
        if time >= step_time and shift == 0.0:
            shift = step
        start = time + shift + period / 4
        points += [f"{start:.6e} 0", f"{start + edge:.6e} {{vdd}}", f"{start + period / 2:.6e} {{vdd}}", f"{start + period / 2 + edge:.6e} 0"]
        time += period
    return "vref ref_source 0 pwl(" + "\n+ ".join(points) + ")"


def deck(transistors, frequency, stop, band, step_time):
    values = oppoint.read()
    period = 1 / frequency
    name = {block: block if block in transistors else block + "_b" for block in BLOCKS}
    lines = [f"* development loop at {frequency / 1e6:g} MHz, transistors: {', '.join(sorted(transistors)) or 'none'}",
             f".lib {KIT}/libs.tech/combined/sky130.lib.spice tt",
             f".include {KIT}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
             f'.include "{ROOT / "benches" / "operating_point.spice"}"',
             f'.include "{ROOT / "sim" / "behavioural.spice"}"']
    lines += [f'.include "{ROOT / "circuits" / (block + ".spice")}"' for block in sorted(transistors)]
    lines += [".param vdd=1.8", ".option method=trap", "vdd vdd 0 {vdd}",
              reference_pwl(frequency, stop, step_time, period / 16, values["tedge"]),
              "rref ref_source ref_in {rsource}",
              "* controls through kit cells",
              f"vpreset preset_n 0 pwl(0 0 20n 0 {20e-9 + values['tedge']:.3e} {{vdd}})",
              "xpreset preset_n 0 0 vdd vdd preset sky130_fd_sc_hd__inv_1",
              f"venable enable_n 0 pwl(0 {{vdd}} 30n {{vdd}} {30e-9 + values['tedge']:.3e} 0)",
              "xenable enable_n 0 0 vdd vdd pfd_en sky130_fd_sc_hd__inv_1",
              f"vband0 band0_s 0 {{vdd*{1 - (band & 1)}}}", "rband0 band0_s band0_n 1k",
              "xband0 band0_n 0 0 vdd vdd band0 sky130_fd_sc_hd__inv_1",
              f"vband1 band1_s 0 {{vdd*{1 - (band >> 1 & 1)}}}", "rband1 band1_s band1_n 1k",
              "xband1 band1_n 0 0 vdd vdd band1 sky130_fd_sc_hd__inv_1",
              f"xref ref_in line_en ref_pfd ref_line ref_samp ref_div vdd 0 {name['refbuf']}",
              f"xpfd ref_pfd ph8 pfd_en up dn line_en vdd 0 {name['pfd']}",
              f"xpump up dn preset vcnt vcntb vd_fast vd_slow vdd 0 {name['pump']}",
              f"xcap vcnt vcntb vdd 0 {name['bigcap']}",
              f"xline ref_line vcnt vcntb band0 band1 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 vdd 0 {name['delay_line']}"]
    if "delay_line" not in transistors:
        lines += [f"cload{k} ph{k} 0 15f" for k in range(1, 9)]
    lines += [".control", "set num_threads=1", f"tran 20p {stop:.4e}", "set wr_singlescale", "set wr_vecnames",
              "wrdata loop.txt v(ref_pfd) v(ph8) v(vcnt) v(vcntb) i(vdd)", ".endc", ".end"]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--transistor", default="", help="blocks simulated as transistors, with commas")
    parser.add_argument("--frequency", type=oppoint.number, default=250e6)
    parser.add_argument("--stop", type=oppoint.number, default=600e-9)
    parser.add_argument("--step", type=oppoint.number, default=350e-9, help="time of the T/16 reference phase step")
    parser.add_argument("--band", type=int, default=1)
    parser.add_argument("--out", default=str(ROOT / "build" / "dev_loop"))
    options = parser.parse_args()
    transistors = {block for block in options.transistor.split(",") if block}
    if unknown := transistors - set(BLOCKS):
        raise SystemExit(f"unknown blocks: {unknown}")
    folder = Path(options.out)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")
    spice.run(deck(transistors, options.frequency, options.stop, options.band, options.step), folder, "loop", minutes=60)
    time, vectors = waveform.load(folder / "loop.txt")
    reference = waveform.crossings(time, vectors["v(ref_pfd)"], 0.9, "rise")
    feedback = waveform.crossings(time, vectors["v(ph8)"], 0.9, "rise")
    times, errors = lock.phase_errors(reference, feedback)
    vd = np.interp(times, time, vectors["v(vcnt)"] - vectors["v(vcntb)"])
    before = times < options.step
    print(f"transistors: {', '.join(sorted(transistors)) or 'none'}")
    for when, error, control in zip(times[::10], errors[::10], vd[::10]):
        print(f"  t {when * 1e9:7.1f} ns  error {error * 1e12:8.1f} ps  vd {control * 1e3:7.1f} mV")
    print(f"settled before step: {lock.settled(errors[before])}, error {errors[before][-1] * 1e12:.1f} ps")
    print(f"settled at end: {lock.settled(errors)}, error {errors[-1] * 1e12:.1f} ps")


if __name__ == "__main__":
    main()
