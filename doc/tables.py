#!/usr/bin/env python3
"""Rewrite the README's tables of figures from one CI run's sign-off reports.

    python3 doc/tables.py CLONE    # CLONE: the clean clone that ran .ci/run, with its build/signoff

Each table sits between '<!-- table:NAME -->' and '<!-- end:NAME -->' in README.md and is replaced whole.
"""

import csv
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
README = ROOT / "README.md"
CORNERS = ("tt", "ss_hot", "ff_cold")
LINE_CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold")

# short labels of the rows, in the README's words
LABELS = {
    "band_low_edge": "lowest frequency in some band (MHz)",
    "band_high_edge": "highest frequency in some band (MHz)",
    "band_overlap": "least overlap of adjacent bands (%)",
    "band_one_period": "slowest to fastest delay within a band",
    "cap_linearity_typical": "capacitor (Cmax − Cmin)/(2 Cavg) over W (%)",
    "cap_linearity": "the same at every corner (%)",
    "cap_area_against_mim": "gate area against twin grounded MIM (%)",
    "lock_typical": "transistor loop locked at 250 MHz, lock flag high",
    "lock_every_corner": "the same at every corner",
    "static_phase_error": "ph0 against ph8 at the detector ports (ps)",
    "lock_flag_fall": "lock flag after the reference stops (ns)",
    "power": "supply power, locked, gates open (mW)",
    "model_agreement": "model's step decay against the transistors' (%)",
    "ripple_jitter": "ph8 error peak to peak over the held cycles (ps)",
    "lock_time": "reset to lock, band search included (µs)",
    "no_false_lock": "preset starts settling wrongly",
    "loop_bandwidth": "widest loop bandwidth over bands, W and 200 to 300 MHz (MHz)",
    "min_output_pulse": "shortest output pulse (% of T)",
    "spacing_after_trim": "adjacent-phase spacing error after trim (ps)",
    "spacing_before_trim": "the same before trim (ps)",
    "logic_bench": "failed checks of the logic bench around the model",
    "logic_reset": "outputs unknown after reset in Icarus",
    "random_jitter": "added random jitter at ph8, 10 kHz to 125 MHz (ps rms, estimate)",
    "logic_slack": "worst slack of the routed controller, slow and fast corners, 5 % derate (ns)",
    "logic_routing": "routing DRC and antenna violations of the routed controller",
    "detector_start_sign": "wrong-sign comparisons after release, D from 0.3T to 1.7T",
    "detector_buffer_skew": "ph8 buffer against the reference's buffer on the line's own edges (ps)",
    "detector_dead_zone": "offsets around the transfer's zero with under half the fitted charge (ps)",
    "detector_gain": "slope of net charge over ±40 ps against the pump current (%)",
    "pump_match": "up/down mismatch over W (%)",
    "pump_preset_margin": "preset inside the vd_fast trip (mV)",
    "pump_leak": "leak between the lines (nA)",
    "pump_match_mismatch": "up/down mismatch under mismatch (%)",
    "pump_release_margin": "preset margin after release (mV)",
    "pump_mismatch_error": "standing error from leak and mismatch at 200 MHz (ps)",
    "pump_power_up": "comparators reading the preset after a 2 ns supply ramp (ns)",
    "line_ph8_duty_low": "ph8 duty, lowest over bands and W edges (%)",
    "line_ph8_duty_high": "ph8 duty, highest over bands and W edges (%)",
    "cap_design_value": "floating capacitor's differential capacitance at vd = 0 (pF)",
    "drawn_band_high_edge": "highest frequency in some band (MHz)",
    "drawn_band_low_edge": "lowest frequency in some band (MHz)",
    "drawn_band_overlap": "least overlap of adjacent bands (%)",
    "drawn_band_one_period": "slowest to fastest delay within a band",
}

# the loop bench's run figures: label, figures joined by ', '
LOOP = [
    ("band forced", ["band"]),
    ("settling run, behavioural line: release, lock flag rise (ns)", ["release_ns", "lock_rise_ns"]),
    ("settling run: lock flag fall from the last divider edge (ns)", ["lock_fall_from_divider_ns"]),
    ("settling run: phase error at the ports (ps), vd in lock (mV)", ["settle_phase_error_ps", "settle_vd_locked_mv"]),
    ("ten-cycle runs, late and early start: count errors", ["check_late_count_errors", "check_early_count_errors"]),
    ("ten-cycle runs: first and last error, late start (ps)", ["check_late_first_error_ps", "check_late_last_error_ps"]),
    ("ten-cycle runs: first and last error, early start (ps)", ["check_early_first_error_ps", "check_early_last_error_ps"]),
    ("ten-cycle runs: vd moved, late and early start (mV)", ["check_late_vd_move_mv", "check_early_vd_move_mv"]),
    ("ten-cycle runs: power, gates open, late and early start (mW)", ["check_late_power_mw", "check_early_power_mw"]),
    ("step run: phase error at the ports and after the detector's buffers (ps)", ["phase_error_ps", "phase_error_clk_ps"]),
    ("step run: vd at its start and in lock (mV)", ["step_run_start_vd_mv", "vd_locked_mv"]),
    ("per-cycle decay after the step, transistors and model", ["ratio_transistor", "ratio_model"]),
    ("pairs of increments fitted, transistors and model", ["pairs_transistor", "pairs_model"]),
    ("first increment of vd after the step, transistors and model (mV)", ["first_increment_vd_mv", "first_increment_model_vd_mv"]),
    ("first departure after the step, transistors and model (ps)", ["first_departure_transistor_ps", "first_departure_model_ps"]),
    ("the model's own lock point (mV)", ["model_lock_vd_mv"]),
    ("settling, ten-cycle (late) and step runs: time points", ["settle_points", "check_late_points", "step_run_points"]),
    ("devices in the core (MOS and kit passives)", ["devices"]),
]

MODEL = [
    ("capacitance at the control nodes (pF)", ["cap_pf"]),
    ("small-signal detector and pump gain (µA)", ["detector_gain_ua"]),
    ("widest beta, and the bandwidth inside ±vlock only (MHz)", ["beta_max", "bandwidth_vlock_mhz"]),
    ("per-cycle decay after a T/16 step at 250 MHz (band)", ["step_ratio", "step_band"]),
    ("first departure after the step (ps)", ["step_first_ps"]),
    ("preset starts, and starts with a failed controller check", ["starts", "cal_fail_starts"]),
]


class TableError(RuntimeError):
    pass


def figures(log):
    """{name: text} of a bench's 'name = value' lines, the last of each name."""
    if not log.exists():
        raise TableError(f"no bench log {log}")
    return dict(re.findall(r"(?m)^([a-z][a-z0-9_]*) = (\S+)\s*$", log.read_text()))


def values(report):
    """{row: {where: value}} from a configuration's spec/values.csv."""
    path = report / "spec" / "values.csv"
    if not path.exists():
        raise TableError(f"no {path}")
    found = {}
    with path.open() as handle:
        for entry in csv.DictReader(handle):
            found.setdefault(entry["row"], {})[entry["where"]] = entry["value"]
    return found


def items(report):
    """{row: spec item} from a configuration's report.json."""
    path = report / "report.json"
    if not path.exists():
        raise TableError(f"no {path}")
    checks = json.loads(path.read_text())["checks"]
    if "spec" not in checks:
        raise TableError(f"{path} has no spec check")
    return {item["name"]: item for item in checks["spec"]["items"]}


def rows(config):
    """The configuration's spec rows in file order: (row, locked), locked rows first."""
    text = tomllib.loads((ROOT / config).read_text())
    locked = tomllib.loads((ROOT / text["include"]).read_text())
    return [(row, True) for row in locked.get("spec", [])] + [(row, False) for row in text.get("spec", [])]


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    text = " and ".join(parts) or "printed"
    if row.get("stretch"):
        text = f"stretch {text}" if parts else "stretch"
    if row.get("corners"):
        text += " at " + ", ".join(row["corners"])
    return text


def status(row, item):
    if item is None and (row.get("stretch") or ("min" not in row and "max" not in row)):
        return "printed"
    if item is None:
        raise TableError(f"row {row['name']} has no item in the report")
    if item["status"] == "pass":
        return "printed" if "min" not in row and "max" not in row else "met"
    where = re.search(r"\bat ([a-z_0-9 ]+?);", item["text"] + ";")
    worst = f" ({where[1]})" if where else ""
    return f"missed{worst}, pending" if item.get("pending") else f"missed{worst}"


def show(text):
    """A printed figure at four significant digits, whole numbers without a point."""
    value = float(text)
    return f"{value:.0f}" if value.is_integer() else f"{value:.4g}"


def sample(where):
    return where.replace("_", " ").startswith("tt sample")


def worst(row, samples):
    """The sample nearest the row's limit: the least against a minimum, else the largest."""
    return min(samples, key=float) if "min" in row else max(samples, key=float)


def cell(found, where):
    return show(found[where]) if where in found else ""


def spec_table(report, config, corners, locked_only):
    found, judged = values(report), items(report)
    sampled = any(sample(key) for entry in found.values() for key in entry)
    head = ["Row", "Figure", "Limit", *corners] + (["ten samples at tt, worst (range)"] if sampled else []) + ["Bench", "Status"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for row, locked in rows(config):
        if locked != locked_only:
            continue
        name = row["name"]
        entry = found.get(name)
        if entry is None:
            raise TableError(f"row {name} has no value in {report / 'spec' / 'values.csv'}")
        columns = [cell(entry, where) for where in corners]
        if sampled:
            samples = [value for where, value in entry.items() if sample(where)]
            if samples:
                ordered = sorted(samples, key=float)
                columns.append(f"{show(worst(row, samples))} ({show(ordered[0])} to {show(ordered[-1])})")
            else:
                columns.append("")
        label = LABELS.get(name)
        if label is None:
            raise TableError(f"row {name} has no label in doc/tables.py")
        bench = row["figure"].split(".")[0]
        lines.append("| " + " | ".join([name, label, limit(row), *columns, bench, status(row, judged.get(name))]) + " |")
    return lines


def bench_table(report, bench, layout, title):
    logs = {corner: figures(report / "spec" / bench / corner / "command.log") for corner in CORNERS}
    lines = [f"| {title} | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for label, names in layout:
        columns = []
        for corner in CORNERS:
            missing = [name for name in names if name not in logs[corner]]
            if missing:
                raise TableError(f"the {bench} bench at {corner} printed no {', '.join(missing)}")
            columns.append(", ".join(show(logs[corner][name]) for name in names))
        lines.append(f"| {label} | " + " | ".join(columns) + " |")
    return lines


def cpu(log):
    found = figures(log)
    if "cpu_s" not in found:
        raise TableError(f"{log} has no cpu_s line")
    return float(found["cpu_s"])


def command_cpu(log):
    """CPU seconds of a fault's command, from the 'cpu_s=' figure that `signoff sim` prints for each bench it ran."""
    found = re.findall(r"\bcpu_s=([0-9.]+)", log.read_text()) if log.exists() else []
    if not found:
        raise TableError(f"{log} has no cpu_s figure")
    return sum(float(value) for value in found)


def fault_cost(folder):
    """(bench, CPU seconds) of one planted fault: its benches' logs where signoff reran them, or its command's log.
    A fault that only signoff's own checks catch (LVS, say) runs no bench and gives (None, None)."""
    logs = list((folder / "run" / "spec").glob("*/*/command.log"))
    if logs:
        return logs[0].parent.parent.name, sum(cpu(log) for log in logs)
    command = folder / "command.log"
    if not command.exists() and (folder / "run" / "report.json").exists():
        return None, None
    if not command.exists():
        raise TableError(f"fault {folder.name} has neither bench logs nor a command log")
    bench = re.search(r"(?m)^([a-z][a-z0-9_]*) [a-z_0-9]+: .*\bcpu_s=", command.read_text())
    if bench is None:
        raise TableError(f"{command} names no bench with a cpu_s figure")
    return bench[1], command_cpu(command)


def cpu_table(clone):
    """CPU seconds of every bench at every corner or sample it ran at, and minutes in all, faults included."""
    lines = ["| Configuration and bench | tt | ss_hot | ff_cold | ss_cold | ten samples at tt | CPU minutes in all |",
             "|---|---|---|---|---|---|---|"]
    total = 0.0
    for config in ("kedrin", "delay_line"):
        spec = clone / "build" / "signoff" / config / "spec"
        benches = sorted(path.name for path in spec.iterdir() if path.is_dir())
        for bench in benches:
            costs = {where.name: cpu(where / "command.log") for where in (spec / bench).iterdir() if where.is_dir()}
            samples = [value for where, value in costs.items() if sample(where)]
            columns = [f"{costs[corner]:,.1f}" if corner in costs else "" for corner in LINE_CORNERS]
            columns.append(f"{min(samples):,.0f} to {max(samples):,.0f} each" if samples else "")
            minutes = sum(costs.values()) / 60
            total += minutes
            lines.append(f"| {config}: {bench} | " + " | ".join(columns) + f" | {minutes:.1f} |")
        faults = clone / "build" / "signoff" / config / "faults"
        for fault in sorted(path.name for path in faults.iterdir() if path.is_dir()) if faults.exists() else []:
            bench, seconds = fault_cost(faults / fault)
            if bench is None:
                lines.append(f"| {config}: fault {fault} (signoff's own checks, no bench, not counted) | | | | | | |")
                continue
            total += seconds / 60
            lines.append(f"| {config}: fault {fault} ({bench} bench) | | | | | | {seconds / 60:.1f} |")
        clean = sorted(faults.glob("clean-*.log")) if faults.exists() else []
        if clean:
            seconds = sum(command_cpu(log) for log in clean)
            total += seconds / 60
            lines.append(f"| {config}: faults' commands run without their patch | | | | | | {seconds / 60:.1f} |")
    lines.append(f"| benches and faults in all | | | | | | {total:.1f} |")
    return lines


# the buffer bench's disturbed-reference cases, as the bench prints them
CASES = re.compile(r"^(?P<case>return case, (?:high|low)-first|reset case at [0-9.]+ T|gap case, \d+ missing at \d+ MHz): "
                   r"(?P<rest>.*), (?P<points>\d+) time points, (?P<cpu>[0-9.]+) CPU s$", re.M)
PULSE = re.compile(r"shortest (?:pulse (?P<pulse>[0-9.]+|none)|high (?P<high>[0-9.]+) %, low (?P<low>[0-9.]+) %)")


def case_table(report):
    """Shortest pulse, time points and CPU of every return, reset and gap case that the buffer bench ran."""
    lines = ["| Corner | Case | Shortest pulse (% of T) | Time points | CPU s |", "|---|---|---|---|---|"]
    added = 0.0
    for corner in CORNERS:
        log = report / "spec" / "buffer" / corner / "command.log"
        if not log.exists():
            raise TableError(f"{log} is missing")
        text = log.read_text()
        told = [line for line in text.splitlines() if re.match(r"(return|reset|gap) case", line)
                and not line.startswith(("return case, high-first: largest", "return case, low-first: largest"))]
        found = list(CASES.finditer(text))
        if len(found) != len(told):
            raise TableError(f"{log} has a case line that doesn't parse")
        for match in found:
            pulse = PULSE.search(match["rest"])
            if pulse is None:
                raise TableError(f"{log}: no shortest pulse in '{match[0]}'")
            shortest = pulse["pulse"] if pulse["pulse"] else f"{min(float(pulse['high']), float(pulse['low'])):.3f}"
            lines.append(f"| {corner} | {match['case']} | {shortest} | {int(match['points']):,} | {float(match['cpu']):,.1f} |")
            if not match["case"].startswith("return"):
                added += float(match["cpu"])
    lines.append(f"| all | reset and gap cases | | | {added:,.1f} ({added / 60:.1f} CPU minutes) |")
    return lines


def run_line(clone):
    commit = subprocess.run(["git", "-C", str(clone), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if commit.returncode != 0:
        raise TableError(f"{clone} is not a git checkout")
    verdicts = []
    for config in ("kedrin", "delay_line"):
        report = json.loads((clone / "build" / "signoff" / config / "report.json").read_text())
        verdicts.append(f"{config} SIGNOFF {report['verdict']}")
    return [f"Generated by doc/tables.py from the CI run of commit {commit.stdout.strip()} ({', '.join(verdicts)})."]


def replace(text, name, lines):
    pattern = re.compile(rf"(<!-- table:{name} -->\n).*?(<!-- end:{name} -->)", re.S)
    if not pattern.search(text):
        raise TableError(f"README.md has no table:{name} markers")
    return pattern.sub(lambda match: match[1] + "\n".join(lines) + "\n" + match[2], text)


def main(clone):
    clone = Path(clone).resolve()
    kedrin, line = clone / "build" / "signoff" / "kedrin", clone / "build" / "signoff" / "delay_line"
    tables = {"run": run_line(clone),
              "spec": spec_table(kedrin, "signoff/kedrin.toml", CORNERS, True),
              "project": spec_table(kedrin, "signoff/kedrin.toml", CORNERS, False),
              "delay_line": spec_table(line, "signoff/delay_line.toml", LINE_CORNERS, True),
              "loop": bench_table(kedrin, "loop", LOOP, "Loop run (extracted line)"),
              "model": bench_table(kedrin, "model", MODEL, "Model bench (extracted line)"),
              "cpu": cpu_table(clone),
              "cases": case_table(kedrin)}
    text = README.read_text()
    for name, lines in tables.items():
        text = replace(text, name, lines)
    README.write_text(text)
    print(f"rewrote {len(tables)} tables in {README}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: doc/tables.py CLONE")
    try:
        main(sys.argv[1])
    except (TableError, OSError, KeyError, ValueError) as error:
        raise SystemExit(f"doc/tables.py: {error}")
