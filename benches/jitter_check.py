"""Jitter bench check, run outside CI (make jitter-check): one node's kicks read at ph8 directly against the group
kicks, and a seeded transient with a trrandom current at that node, sized from its .noise, against the sensitivity's
prediction."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import jitter as bench  # noqa: E402
from kedrin import jitter, oppoint, spice, waveform  # noqa: E402

NODE = "ph4"
CYCLES = 200
# The node's own noise moves ph8 by about 0.2 ps, near the run's numerical floor, so the check current is this many
# times the .noise figure, and the prediction is scaled alike.
SCALE = 10
SAMPLE = 10e-12


def direct_plan(offsets):
    """Each kick index on NODE alone, read where the path ends."""
    slots = [("reference", None, None)] * bench.WARMUP
    for index in range(offsets.size):
        if index % (bench.REFERENCE_EVERY - 1) == 0:
            slots.append(("reference", None, None))
        slots.append(("alone", None, index))
    return slots + [("reference", None, None)]


def direct_sources(crossings0, offsets, slots, period):
    peak = 2 * bench.CHARGE / bench.KICK_WIDTH
    pairs = []
    for slot, (kind, _, index) in enumerate(slots):
        if kind == "alone":
            when = crossings0[NODE][1] + slot * period + offsets[index]
            pairs += [(when - bench.KICK_WIDTH / 2, 0.0), (when, peak), (when + bench.KICK_WIDTH / 2, 0.0)]
    return f"ikick_{NODE} vss {NODE} pwl(0 0 {' '.join(f'{t:.6e} {v:.6e}' for t, v in pairs)})"


def main():
    header, cells, folder = spice.setting()
    values = oppoint.read() | {"vdd": float(os.environ["SIGNOFF_VDD"])}
    period, level = 1 / values["fref"], values["vdd"] / 2
    flat, noise_flat, nodes, probes, devices = bench.prepare(cells, folder)
    band, vd, *sweep = bench.band_sweep(header, cells, flat, folder, values)
    vd, gain, lock_path = bench.lock_point(header, cells, flat, folder, values, band, vd, sweep, probes)
    state = bench.schedule(lock_path, nodes, values)
    crossings0, offsets = state["crossings0"], state["offsets"]
    params = dict(bit0=band & 1, bit1=band >> 1, vd=vd)
    group = nodes.index(NODE) % bench.SPACING
    alone = direct_plan(offsets[NODE])
    crossing_index = int(np.argmin(np.abs(offsets[NODE])))
    biases = {(NODE, crossing_index): state["biases"][NODE, crossing_index]}

    runs = {}
    with ThreadPoolExecutor(max_workers=4) as pool:
        for name, slots, kicks in (("group", state["plans"][group],
                                    bench.kick_sources(nodes, crossings0, offsets, state["plans"][group], period)),
                                   ("alone", alone, direct_sources(crossings0, offsets[NODE], alone, period))):
            run_folder = Path(folder) / name
            run_folder.mkdir(exist_ok=True)
            stop = crossings0[nodes[-1]][1] + len(slots) * period
            deck = bench.transient_deck(header, cells, flat, params, values, stop, probes=probes, step=bench.KICK_STEP,
                                        kicks=kicks)
            runs[name] = pool.submit(spice.run, deck, run_folder, "kicks")
        noise_folder = Path(folder) / "noise"
        noise_folder.mkdir(exist_ok=True)
        noise = pool.submit(spice.run, bench.noise_deck(header, cells, noise_flat, params, nodes, devices, biases, values),
                            noise_folder, "noise")
        for job in list(runs.values()) + [noise]:
            job.result()

    # sensitivity read directly and through the group kicks
    table, _ = bench.shifts(Path(folder) / "alone" / "run.txt", nodes, crossings0, alone, period, level)
    direct = np.array([table[nodes[-1]][slot] for slot, entry in enumerate(alone) if entry[0] == "alone"]) / bench.CHARGE
    group_table, _ = bench.shifts(Path(folder) / "group" / "run.txt", nodes, crossings0, state["plans"][group], period, level)
    chain = jitter.members(nodes, group, bench.SPACING)
    before = chain[chain.index(NODE) - 1] if chain.index(NODE) else None
    through_group = np.full(offsets[NODE].size, np.nan)
    for slot, (kind, _, index) in enumerate(state["plans"][group]):
        if kind == "group":
            read = group_table[jitter.observer(nodes, NODE, bench.SPACING, bench.LOOKAHEAD)][slot]
            earlier = group_table[jitter.observer(nodes, before, bench.SPACING, bench.LOOKAHEAD)][slot] if before else 0.0
            through_group[index] = (read - earlier) / bench.CHARGE

    # the node's thermal current at its crossing, from .noise
    frequency, data = waveform.load(noise_folder / f"noise_{NODE}_{crossing_index}.txt", scale="frequency")
    top = int(np.searchsorted(frequency, bench.BAND[1]) - 1)
    density = 0.0
    for device, model in devices[NODE]:
        whole = data[bench.vector(device, model)] ** 2 - data[bench.vector(device, model, "1overf")] ** 2
        density += jitter.referred(np.sqrt(max(whole[top], 0.0)), data["onoise_spectrum"][top], data["inoise_spectrum"][top])
    current = SCALE ** 2 * float(density)
    predicted = np.sqrt(jitter.thermal_variance(offsets[NODE], direct, np.full(direct.size, current), period))

    # seeded transient with the scaled current
    sigma = np.sqrt(current / (2 * SAMPLE))
    run_folder = Path(folder) / "random"
    run_folder.mkdir(exist_ok=True)
    stop = crossings0[nodes[-1]][1] + (CYCLES + bench.WARMUP) * period
    # Only the output is saved: with every node kept, the run's 200 cycles at a 10 ps sample filled 7.5 GB.
    control = [f"save v({nodes[-1]})", f"tran {bench.KICK_STEP:g} {stop:.6g} 0 {bench.KICK_STEP:g}", "rusage all",
               f"wrdata run.txt v({nodes[-1]})"]
    deck = bench.transient_deck(header, cells, flat, params, values, stop, control=control,
                                kicks=f"inoise vss {NODE} dc 0 trrandom(2 {SAMPLE:g} 0 {sigma:.6e} 0)")
    spice.run(deck, run_folder, "random")
    time, waves = waveform.load(run_folder / "run.txt")
    edge, when = crossings0[nodes[-1]]
    found = waveform.crossings(time, waves[f"v({nodes[-1]})"], level, edge)
    expected = when + np.arange(bench.WARMUP, bench.WARMUP + CYCLES) * period
    nearest = np.array([found[np.argmin(np.abs(found - target))] for target in expected]) - expected
    measured = float(np.std(nearest, ddof=1))

    bench.report({"node_thermal_pa_per_rthz": np.sqrt(density) * 1e12, "scale": SCALE,
                  "sensitivity_peak_direct_ps_per_fc": np.max(np.abs(direct)) * 1e-3,
                  "sensitivity_group_against_direct_max_pct": np.max(np.abs(through_group - direct)) / np.max(np.abs(direct)) * 100,
                  "sensitivity_area_ratio": np.sum(through_group ** 2) / np.sum(direct ** 2),
                  "cycles": CYCLES, "sigma_measured_ps": measured * 1e12, "sigma_predicted_ps": predicted * 1e12,
                  "sigma_ratio": measured / predicted, "sigma_ratio_uncertainty": 1 / np.sqrt(2 * (CYCLES - 1)),
                  "cpu_s": spice.cpu_seconds()})


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, spice.SimulationError, ValueError, FileNotFoundError) as error:
        print(f"jitter check failed: {error}", file=sys.stderr)
        sys.exit(1)
