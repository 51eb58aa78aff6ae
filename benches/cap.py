#!/usr/bin/env python3
"""Capacitor bench: BIGCAP C-V over the control window, linearity and area against twin grounded MIMs."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kedrin import capacitance, oppoint, spice  # noqa: E402

FREQUENCY = 1e6
POINTS = 21
MIM_SIDE = 30.0


def deck(header, netlist, vcm, vwin):
    step = 2 * vwin / (POINTS - 1)
    return f"""* BIGCAP C-V over the control window
{spice.head(header, netlist)}
Vdd vdd 0 {{vdd}}
Vcnt am 0 {vcm}
Vcntb bm 0 {vcm}

* copy A has vcnt driven, copy B vcntb, each line through its own ammeter
Vga ga am dc 0 ac 1
Vsa bm sa dc 0
Xa ga sa vdd 0 bigcap
Vgb am gb dc 0
Vsb sb bm dc 0 ac 1
Xb gb sb vdd 0 bigcap

* MIM of known size for the area comparison
Vmim mm am dc 0 ac 1
Xmim 0 mm sky130_fd_pr__cap_mim_m3_1 w={MIM_SIDE:g} l={MIM_SIDE:g}

.control
set num_threads=1
set width=2000
let points={POINTS}
let vd=vector(points)*{step:.6g}-{vwin:.6g}
let aa=vector(points)
let ab=vector(points)
let ba=vector(points)
let bb=vector(points)
let mim=vector(points)
let k=0
while k < points
  let va={vcm}+vd[k]/2
  let vb={vcm}-vd[k]/2
  alter vcnt dc=$&va
  alter vcntb dc=$&vb
  ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
  let aa[k]=imag(i(Vga))
  let ab[k]=imag(i(Vsa))
  let ba[k]=imag(i(Vgb))
  let bb[k]=imag(i(Vsb))
  let mim[k]=imag(i(Vmim))
  destroy all
  let k=k+1
end
print vd aa ab ba bb mim > cap_cv.txt
.endc
"""


def measure(header, netlist, folder, vcm, vwin, vlock):
    """The bench's figures at one corner, {name: value}."""
    spice.run(deck(header, netlist, vcm, vwin), folder, "cap", minutes=5)
    listing = capacitance.read_print(Path(folder) / "cap_cv.txt")
    vd = listing["vd"]
    if vd.size != POINTS:
        raise ValueError(f"expected {POINTS} bias points, got {vd.size}")

    # the ammeters on copy A's vcnt and copy B's vcntb see the current leaving the capacitor
    floating = capacitance.from_current(-listing["ab"], FREQUENCY)
    floating_reverse = capacitance.from_current(-listing["ba"], FREQUENCY)
    line_a = capacitance.from_current(-listing["aa"], FREQUENCY) - floating
    line_b = capacitance.from_current(-listing["bb"], FREQUENCY) - floating_reverse
    differential = floating + (line_a + line_b) / 4
    for name, values in [("floating", floating), ("grounded on vcnt", line_a), ("grounded on vcntb", line_b)]:
        if np.any(values <= 0):
            raise ValueError(f"{name} capacitance is not positive over W")

    window = capacitance.inside(vd, floating, -vwin, vwin)
    locked = capacitance.inside(vd, floating, -vlock, vlock)
    centre = int(np.argmin(np.abs(vd)))
    if abs(vd[centre]) > 1e-9:
        raise ValueError("the sweep has no point at vd = 0")

    # each grounded MIM must be twice the floating value for the same differential capacitance
    mim_density = capacitance.from_current(-listing["mim"], FREQUENCY) / MIM_SIDE ** 2
    if np.any(mim_density <= 0):
        raise ValueError("MIM capacitance is not positive")
    mim_area = 2 * (2 * np.mean(window) / np.mean(mim_density))
    gates = capacitance.gate_area(netlist, "bigcap")

    return {"linearity_pct": capacitance.linearity(window),
            "linearity_lock_pct": capacitance.linearity(locked),
            "area_ratio_pct": 100 * gates / mim_area,
            "c_diff_pf": differential[centre] * 1e12,
            "c_min_pf": differential.min() * 1e12,
            "c_max_pf": differential.max() * 1e12,
            "c_float_pf": floating[centre] * 1e12,
            "c_line_pf": (line_a[centre] + line_b[centre]) / 2 * 1e12,
            "gate_area_um2": gates,
            "mim_area_um2": mim_area}


def main():
    header, netlist, folder = spice.setting()
    point = oppoint.read()
    for name, value in measure(header, netlist, folder, point["vcm"], point["vwin"], point["vlock"]).items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, FileNotFoundError) as error:
        print(f"cap bench failed: {error}", file=sys.stderr)
        sys.exit(1)
