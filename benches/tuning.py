"""Tuning curves of the delay line: delay against vd for each band at tt, ss_hot and ff_cold."""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ff_cold"]


def table(config, corner):
    """Run the line bench at one corner through signoff and read the table it leaves in its run folder."""
    done = subprocess.run(["signoff", "sim", config, "line", "--corner", corner], cwd=ROOT, capture_output=True, text=True)
    output = done.stdout + done.stderr
    found = re.search(r"runs in (\S+)", output)
    if done.returncode != 0 or not found:
        raise SystemExit(f"line bench at {corner} failed:\n{output}")
    print(output.strip())
    log = ROOT / found[1] / "line" / corner / "command.log"
    if log.exists():
        print("\n".join(row for row in log.read_text().splitlines() if " = " not in row))
    path = ROOT / found[1] / "line" / corner / "line_table.csv"
    if not path.exists():
        raise SystemExit(f"no table at {path}")
    rows = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            rows.setdefault(int(row["band"]), []).append((float(row["vd"]), float(row["delay_rise_s"])))
    if sorted(rows) != [0, 1, 2, 3]:
        raise SystemExit(f"{path} lacks a band")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/kedrin.toml")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "tuning.png"))
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    tables = {corner: table(arguments.config, corner) for corner in CORNERS}

    figure, axes = plt.subplots(1, 3, figsize=(8, 5), dpi=100, sharey=True)
    for axis, corner in zip(axes, CORNERS):
        for band, points in sorted(tables[corner].items()):
            vd, delay = zip(*points)
            axis.plot(vd, [d * 1e9 for d in delay], marker="o", markersize=3, label=f"band {band}")
        axis.axhspan(1e3 / 300, 1e3 / 200, color="0.9", zorder=0)
        for edge in (-0.2, 0.2):
            axis.axvline(edge, color="0.6", linestyle=":", linewidth=1)
        axis.set_title(corner)
        axis.set_xlabel("vd (V)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("line delay D (ns)")
    axes[0].legend(fontsize=8)
    figure.suptitle("Delay line tuning, schematic (shaded: 200 to 300 MHz, dotted: inner window)", fontsize=10)
    figure.tight_layout()
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out)
    print(f"wrote {arguments.out}", file=sys.stderr)


if __name__ == "__main__":
    main()
