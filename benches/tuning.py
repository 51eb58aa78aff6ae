"""Tuning curves of the delay line, schematic and extracted layout: delay against vd for each band at tt, ss_hot and ff_cold."""

import argparse
import csv
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ff_cold"]


def line_tables(config, schematic, reuse):
    """Run the line bench at the three corners at once through signoff and read the tables it leaves in its run folders.

    With reuse, the tables of an earlier run in the same folders are read instead, where all three are there.
    """
    out = ROOT / "build" / "tuning" / ("schematic" if schematic else "extracted")
    if not (reuse and all(next(out.glob(f"**/line/{corner}/line_table.csv"), None) for corner in CORNERS)):
        command = ["signoff", "sim", config, "line", "--corner", ",".join(CORNERS), "-j", "3", "--out", str(out)]
        done = subprocess.run(command + (["--schematic"] if schematic else []), cwd=ROOT, capture_output=True, text=True)
        output = done.stdout + done.stderr
        if done.returncode != 0 or "runs in" not in output:
            raise SystemExit(f"line bench failed:\n{output}")
        print(output.strip())
    found = {}
    for corner in CORNERS:
        path = next(out.glob(f"**/line/{corner}/line_table.csv"), None)
        if path is None:
            raise SystemExit(f"no line table for {corner} under {out}")
        rows = {}
        with open(path) as handle:
            for row in csv.DictReader(handle):
                rows.setdefault(int(row["band"]), []).append((float(row["vd"]), float(row["delay_rise_s"])))
        if sorted(rows) != [0, 1, 2, 3]:
            raise SystemExit(f"{path} lacks a band")
        found[corner] = rows
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/kedrin.toml")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "tuning.png"))
    parser.add_argument("--reuse", action="store_true", help="read the tables of the last runs under build/tuning")
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    views = {"extracted": False, "schematic": True}
    tables = {(view, corner): rows for view, schematic in views.items()
              for corner, rows in line_tables(arguments.config, schematic, arguments.reuse).items()}

    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    figure, axes = plt.subplots(1, 3, figsize=(8, 5), dpi=100, sharey=True)
    for axis, corner in zip(axes, CORNERS):
        for view, style in (("extracted", "-"), ("schematic", "--")):
            for band, points in sorted(tables[view, corner].items()):
                vd, delay = zip(*points)
                axis.plot(vd, [d * 1e9 for d in delay], style, color=colours[band], marker="o" if style == "-" else None,
                          markersize=3, linewidth=1, label=f"band {band}" if view == "extracted" else None)
        axis.axhspan(1e3 / 300, 1e3 / 200, color="0.9", zorder=0)
        for edge in (-0.2, 0.2):
            axis.axvline(edge, color="0.6", linestyle=":", linewidth=1)
        axis.set_title(corner)
        axis.set_xlabel("vd (V)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("line delay D (ns)")
    axes[0].legend(fontsize=8)
    figure.suptitle("Delay line tuning, extracted layout (solid) and schematic (dashed)\n"
                    "shaded: 200 to 300 MHz, dotted: inner window", fontsize=10)
    figure.tight_layout()
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out)
    print(f"wrote {arguments.out}", file=sys.stderr)


if __name__ == "__main__":
    main()
