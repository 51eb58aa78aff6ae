"""Lock-transient plot from the loop bench's typical settling run (make run): phase error, vd and the lock flag against time."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kedrin import events, lock, waveform  # noqa: E402
from kedrin.oppoint import ROOT  # noqa: E402

RUN = ROOT / "build/signoff/kedrin.sim.loop/spec/loop/tt"
PLOT = ROOT / "doc/plots/lock_transient.png"


def flag(changes, node, stop):
    """A one-bit node as (times, levels) for a post step plot, unknown drawn as low."""
    trace = events.trace(changes, node)
    levels = [1 if value == "1" else 0 for _, value in trace]
    return np.array([when for when, _ in trace] + [stop]), np.array(levels + levels[-1:])


def main(run=RUN, plot=PLOT):
    time, vectors = waveform.load(run / "loop.txt")
    changes = events.load(run / "loop.vcd")
    level = float(np.max(vectors["v(ref_in)"])) / 2
    reference = waveform.crossings(time, vectors["v(xdut.ph0)"], level, "rise")
    feedback = waveform.crossings(time, vectors["v(xdut.ph8)"], level, "rise")
    times, errors = lock.phase_errors(reference, feedback)
    release = events.edges(changes, "d_pfd_en", "1")[0]
    running = (times > release) & (times < reference[-1] + waveform.period(reference) / 2)
    times, errors = times[running], errors[running]

    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(7, 4.8), dpi=90,
                                                 gridspec_kw={"height_ratios": [3, 2, 1]})
    top.plot(times * 1e9, errors * 1e12, ".-", markersize=2, linewidth=0.6)
    top.set_ylabel("ph8 - ph0 (ps)")
    top.set_title("Loop bench settling run, tt, 250 MHz, line behavioural (fitted to the extracted line), controller co-simulated",
                  fontsize=8)
    vd = (vectors["v(xdut.vcnt)"] - vectors["v(xdut.vcntb)"]) * 1e3
    middle.plot(time * 1e9, vd, linewidth=0.8)
    # once the reference stops the pumps drive vd to a rail; the scale is set by the run before that
    running_vd = vd[time <= reference[-1]]
    middle.set_ylim(running_vd.min() - 50, running_vd.max() + 50)
    middle.set_ylabel("vd (mV)")
    for node, label, shade in (("d_lock", "lock", "tab:green"), ("d_pfd_en", "pfd_en", "tab:gray")):
        steps, levels = flag(changes, node, time[-1])
        bottom.step(steps * 1e9, levels, where="post", color=shade, label=label, linewidth=1)
    bottom.set_ylim(-0.2, 1.3)
    bottom.set_yticks([0, 1])
    bottom.legend(loc="upper left", fontsize=7, ncol=2, frameon=False)
    bottom.set_xlabel("time (ns)")
    for axis in (top, middle, bottom):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    plot.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(plot)
    print(f"wrote {plot} from {np.size(times)} edges")


if __name__ == "__main__":
    main(*(Path(argument) for argument in sys.argv[1:3]))
