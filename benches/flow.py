"""Flow bench: the controller through the stock OpenROAD flow (flow/run.sh), judged on the flow's own reports."""

import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kedrin import flow  # noqa: E402

RUN = "bench"
STAGE = Path("sky130hd") / "kedrin_ctrl" / "base"
TOLERANCE_NS = 1e-3


def run_flow(work):
    start = time.monotonic()
    result = subprocess.run([str(ROOT / "flow" / "run.sh"), RUN], cwd=ROOT, stdout=subprocess.DEVNULL,
                            stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    if result.returncode:
        log = work / "flow.log"
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-30:]) if log.exists() else "(no log)"
        raise flow.ReportError(f"flow/run.sh exited with {result.returncode}; the end of {log}:\n{tail}")
    return wall


def main():
    work = ROOT / "build" / "flow" / RUN
    wall = run_flow(work)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE

    # timing at both corners, against the flow's own worst slacks
    slacks = flow.corner_slacks(flow.text(reports / "6_corner_slack.rpt"))
    final = flow.metrics(logs / "6_report.json")
    for check in flow.CHECKS:
        own = min(value for (corner, kind), value in slacks.items() if kind == check)
        stock = flow.metric(final, f"finish__timing__{check}__ws")
        if abs(own - stock) > TOLERANCE_NS:
            raise flow.ReportError(f"worst {check} slack is {own} ns by corner but {stock} ns in the flow's metrics")

    # routing and antennas, each against the router's metrics
    router = flow.metrics(logs / "5_2_route.json")
    drc = flow.drc_violations(flow.text(reports / "5_route_drc.rpt"))
    if flow.metric(router, "detailedroute__route__drc_errors") != drc:
        raise flow.ReportError(f"the DRC report lists {drc} violations but the router's metrics do not")
    antenna = flow.antenna_violations(flow.text(logs / "5_2_route.log"))
    for kind, count in antenna.items():
        if flow.metric(router, f"detailedroute__antenna__violating__{kind}s") != count:
            raise flow.ReportError(f"the router's log gives {count} antenna {kind} violations but its metrics do not")

    # logic cells, without tap and fill cells
    count, area = "finish__design__instance__count", "finish__design__instance__area"
    cells = flow.metric(final, count) - flow.metric(final, count + "__class:tap_cell")
    cell_area = flow.metric(final, area) - flow.metric(final, area + "__class:tap_cell")

    print(f"run folder: {work.relative_to(ROOT)}")
    print(f"worst_slack_ns = {flow.worst_slack(slacks):.4f}")
    print(f"violations = {drc + antenna['net']}")
    print(f"drc_violations = {drc}")
    print(f"antenna_nets = {antenna['net']}")
    print(f"antenna_pins = {antenna['pin']}")
    for corner in flow.CORNERS:
        for check in flow.CHECKS:
            print(f"{check}_slack_{corner}_ns = {slacks[(corner, check)]:.4f}")
    print(f"cells = {cells}")
    print(f"cell_area_um2 = {cell_area:.1f}")
    print(f"core_area_um2 = {flow.metric(final, 'finish__design__core__area'):.1f}")
    print(f"die_area_um2 = {flow.metric(final, 'finish__design__die__area'):.1f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {wall:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (flow.ReportError, OSError, ValueError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
