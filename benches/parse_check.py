"""Build check: every block netlists with the kit and reaches an operating point, ports held by high resistors."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kedrin import spice  # noqa: E402
from kedrin.oppoint import ROOT  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"


def ports(cell):
    text = (ROOT / "circuits" / f"{cell}.spice").read_text()
    match = re.search(rf"(?im)^\.subckt\s+{cell}\s+([^\n]*)", text)
    if not match:
        raise SystemExit(f"circuits/{cell}.spice has no .subckt {cell}")
    return [word for word in match[1].split() if "=" not in word]


def main(cells):
    folder = ROOT / "build" / "parse"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")
    lines = [f"* build check of {len(cells)} blocks",
             f".lib {KIT}/libs.tech/combined/sky130.lib.spice tt",
             f".include {KIT}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
             f'.include "{ROOT / "benches" / "operating_point.spice"}"',
             ".param vdd=1.8", "vsupply vdd 0 {vdd}"]
    for cell in cells:
        lines.append(f'.include "{ROOT / "circuits" / f"{cell}.spice"}"')
        nodes = []
        for port in ports(cell):
            if port.lower() == "vdd":
                nodes.append("vdd")
            elif port.lower() == "vss":
                nodes.append("0")
            else:
                node = f"{cell}_{port}"
                lines.append(f"r{node} {node} 0 1g")
                nodes.append(node)
        lines.append(f"x{cell} {' '.join(nodes)} {cell}")
    lines += [".control", "op", "let supply = -i(vsupply)", "print supply", ".endc", ".end"]
    log = spice.run("\n".join(lines), folder, "parse_check", minutes=10)
    current = spice.measures(log).get("supply")
    if current is None:
        raise SystemExit("build check: no operating point")
    print(f"build check: {len(cells)} blocks reach an operating point, supply current {abs(current) * 1e3:.3f} mA")


if __name__ == "__main__":
    main(sys.argv[1:])
