import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import tables  # noqa: E402


def test_figures_keep_four_digits():
    assert tables.show("8.82054") == "8.821"
    assert tables.show("2588") == "2588"
    assert tables.show("1.0") == "1"
    assert tables.show("-105.023") == "-105"


def test_limits_read_as_written():
    assert tables.limit({"max": 150}) == "≤ 150"
    assert tables.limit({"min": 300}) == "≥ 300"
    assert tables.limit({"max": 5, "corners": ["tt"]}) == "≤ 5 at tt"
    assert tables.limit({"max": 4, "stretch": True}) == "stretch ≤ 4"


def test_status_names_the_missed_corner_and_pending():
    row = {"name": "model_agreement", "max": 20}
    missed = {"status": "fail", "text": "23.7851 % (at most 20) at ss_hot; 3 values", "pending": "reason"}
    assert tables.status(row, missed) == "missed (ss_hot), pending"
    assert tables.status(row, {"status": "fail", "text": "30 % (at most 20) at tt"}) == "missed (tt)"
    assert tables.status(row, {"status": "pass", "text": ""}) == "met"
    with pytest.raises(tables.TableError):
        tables.status(row, None)


def test_worst_sample_follows_the_limit(tmp_path):
    report = tmp_path / "kedrin"
    (report / "spec").mkdir(parents=True)
    (report / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                                "pump_leak,tt sample 1,51.7,nA,schematic\n"
                                                "pump_leak,tt sample 2,105.9,nA,schematic\n"
                                                "pump_release_margin,tt sample 1,58.1,mV,schematic\n"
                                                "pump_release_margin,tt sample 2,44.9,mV,schematic\n")
    found = tables.values(report)
    assert found["pump_leak"] == {"tt sample 1": "51.7", "tt sample 2": "105.9"}
    assert tables.worst({"max": 350}, list(found["pump_leak"].values())) == "105.9"
    assert tables.worst({"max": 350}, ["105.9", "51.7"]) == "105.9"
    assert tables.worst({"min": 30}, list(found["pump_release_margin"].values())) == "44.9"
    assert tables.worst({"min": 30}, ["44.9", "58.1"]) == "44.9"
    assert tables.sample("tt_sample_3") and tables.sample("tt sample 3") and not tables.sample("tt")


def test_missing_report_or_marker_fails(tmp_path):
    with pytest.raises(tables.TableError):
        tables.values(tmp_path)
    with pytest.raises(tables.TableError):
        tables.items(tmp_path)
    with pytest.raises(tables.TableError):
        tables.replace("no markers here", "spec", ["| a |"])
    with pytest.raises(tables.TableError):
        tables.figures(tmp_path / "command.log")


def test_table_replaced_between_its_markers():
    text = "head\n<!-- table:cpu -->\nold\n<!-- end:cpu -->\ntail"
    assert tables.replace(text, "cpu", ["new"]) == "head\n<!-- table:cpu -->\nnew\n<!-- end:cpu -->\ntail"


def test_fault_cost_from_its_command_log(tmp_path):
    fault = tmp_path / "pfd_fault"
    fault.mkdir()
    (fault / "command.log").write_text("pfd tt: sign_errors=0, detector_gain_error_pct=51.01, cpu_s=210.5\n"
                                       "row detector_gain, missed on the schematic: 51.01 % (at most 20) at tt\n")
    assert tables.fault_cost(fault) == ("pfd", 210.5)


def test_fault_cost_from_rerun_benches(tmp_path):
    for corner, seconds in (("tt", 0.6), ("ff_cold", 1.4)):
        log = tmp_path / "cap_fault" / "run" / "spec" / "cap" / corner / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"cap_pf = 0.35\ncpu_s = {seconds}\n")
    bench, seconds = tables.fault_cost(tmp_path / "cap_fault")
    assert bench == "cap" and seconds == pytest.approx(2.0)


def test_fault_without_a_cpu_figure_fails(tmp_path):
    fault = tmp_path / "pfd_fault"
    fault.mkdir()
    with pytest.raises(tables.TableError):
        tables.fault_cost(fault)
    (fault / "command.log").write_text("pfd tt: sign_errors=0, detector_gain_error_pct=51.01\n")
    with pytest.raises(tables.TableError):
        tables.fault_cost(fault)
    with pytest.raises(tables.TableError):
        tables.command_cpu(tmp_path / "clean-0.log")


def test_fault_of_signoffs_own_checks_runs_no_bench(tmp_path):
    report = tmp_path / "lvs_fault" / "run" / "report.json"
    report.parent.mkdir(parents=True)
    report.write_text("{}")
    assert tables.fault_cost(tmp_path / "lvs_fault") == (None, None)


BUFFER_LOG = """gated run at 250 MHz: 43595 time points, 210.4 CPU s
return case, high-first: shortest pulse 47.512 %, 0 through a closed gate, 0 runts, line_en 0.000 V before the return, 700.0 ns simulated, 10267 time points, 489.0 CPU s
return case, high-first: largest drift across a skip 0.120 mV (vcnt, 1 mV allowed)
reset case at 0.4 T: shortest pulse 47.836 %, longest 70.706 %, 3 after the gates fell, 0 late, 0 runts, preset 31.0 ns after rst_n with line_en at 0.000 V, 120.0 ns simulated, 3000 time points, 100.5 CPU s
gap case, 2 missing at 300 MHz: shortest high 48.200 %, low 46.138 %, 0 runts, vd moved 1.20 mV, 2777 time points, 186.1 CPU s
min_pulse_pct = 46.138
"""


def buffer_logs(tmp_path, text):
    for corner in tables.CORNERS:
        log = tmp_path / "spec" / "buffer" / corner / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(text)


def test_cases_read_from_the_buffer_logs(tmp_path):
    buffer_logs(tmp_path, BUFFER_LOG)
    lines = tables.case_table(tmp_path)
    assert "| tt | return case, high-first | 47.512 | 10,267 | 489.0 |" in lines
    assert "| tt | reset case at 0.4 T | 47.836 | 3,000 | 100.5 |" in lines
    assert "| ss_hot | gap case, 2 missing at 300 MHz | 46.138 | 2,777 | 186.1 |" in lines
    assert lines[-1] == "| all | reset and gap cases | | | 859.8 (14.3 CPU minutes) |"


def test_gap_case_takes_the_shorter_of_high_and_low(tmp_path):
    swapped = BUFFER_LOG.replace("high 48.200 %, low 46.138 %", "high 46.138 %, low 48.200 %")
    buffer_logs(tmp_path, swapped)
    assert "| tt | gap case, 2 missing at 300 MHz | 46.138 | 2,777 | 186.1 |" in tables.case_table(tmp_path)


def test_garbled_or_missing_case_lines_fail(tmp_path):
    buffer_logs(tmp_path / "garbled", BUFFER_LOG.replace(", 186.1 CPU s", ""))
    with pytest.raises(tables.TableError):
        tables.case_table(tmp_path / "garbled")
    with pytest.raises(tables.TableError):
        tables.case_table(tmp_path / "none")
