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
