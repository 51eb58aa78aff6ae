"""Lock-transient plot from the loop bench's typical run (make run): phase error and vd against time."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kedrin import lock, waveform  # noqa: E402
from kedrin.oppoint import ROOT  # noqa: E402

RUN = ROOT / "build/signoff/kedrin.sim.loop/spec/loop/tt/loop.txt"
PLOT = ROOT / "doc/plots/lock_transient.png"


def main(path=RUN, plot=PLOT):
    time, vectors = waveform.load(path)
    reference = waveform.crossings(time, vectors["v(xdut.ref_pfd)"], 0.9, "rise")
    feedback = waveform.crossings(time, vectors["v(xdut.ph8)"], 0.9, "rise")
    times, errors = lock.phase_errors(reference, feedback)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100)
    top.plot(times * 1e9, errors * 1e12, ".-", markersize=3)
    top.set_ylabel("ph8 - reference (ps)")
    top.grid(True, alpha=0.3)
    top.set_title("Loop bench, tt, 250 MHz, schematic: lock from preset and T/16 step")
    bottom.plot(time * 1e9, (vectors["v(xdut.vcnt)"] - vectors["v(xdut.vcntb)"]) * 1e3)
    bottom.set_ylabel("vd (mV)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    plot.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(plot)
    print(f"wrote {plot} from {np.size(times)} edges")


if __name__ == "__main__":
    main(*(Path(argument) for argument in sys.argv[1:3]))
