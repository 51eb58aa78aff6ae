"""Gap sweep, outside CI: the buffer bench's gap case with 1, 2, 3 and 7 missing reference pulses at 200, 250 and
300 MHz, at the corner that signoff gives."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import buffer  # noqa: E402
import gap_case  # noqa: E402
from kedrin import line, oppoint, spice  # noqa: E402

FREQUENCIES = (200e6, 250e6, 300e6)
GAPS = (1, 2, 3, 7)


def main():
    header, netlist, folder = spice.setting()
    spice.kit_cells(netlist, folder, buffer.CELLS)
    vdd = buffer.supply(header)
    values = oppoint.read()
    vds, delays = buffer.sweep(header, netlist, folder, vdd, values)
    # each case starts at the sweep's lock point and settles there with the loop closed
    locks = {frequency: line.lock_point(vds, delays, 1 / frequency, values["vlock"]) for frequency in FREQUENCIES}

    workers = int(os.environ.get("GAP_WORKERS", "4"))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        cases = {(frequency, missing): pool.submit(gap_case.run, header, netlist, folder, values, vdd, *locks[frequency],
                                                   frequency, missing)
                 for frequency in FREQUENCIES for missing in GAPS}
        results = {key: case.result() for key, case in cases.items()}
    for (frequency, missing), (figure, details) in results.items():
        band, vd = locks[frequency]
        print(f"gap case {frequency / 1e6:.0f} MHz, band {band}, vd {vd * 1e3:.1f} mV, {missing} missing: "
              f"shortest high {details['high']:.2f} %, low {details['low']:.2f} %, {details['runts']} runts, "
              f"vd moved {details['vd_moved'] * 1e3:.1f} mV, {details['points']} time points, {details['cpu']:.1f} CPU s")
    print(f"gap_min_pulse_pct = {min(figure for figure, _ in results.values()):.3f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, FileNotFoundError) as error:
        print(f"gap sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
