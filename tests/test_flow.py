import json

import pytest

from kedrin import flow

SLACKS = """slow setup 1.8139
slow hold 0.2660
fast setup 3.1615
fast hold 0.0868
"""


# corner slacks

def test_corner_slacks_known_answer():
    slacks = flow.corner_slacks(SLACKS)
    assert slacks[("slow", "setup")] == pytest.approx(1.8139)
    assert slacks[("fast", "hold")] == pytest.approx(0.0868)
    assert len(slacks) == 4
    assert flow.worst_slack(slacks) == pytest.approx(0.0868)


def test_worst_in_either_order():
    lines = ["slow setup -0.3000", "fast setup 0.4000", "slow hold 0.5000", "fast hold 0.6000"]
    forward = flow.corner_slacks("\n".join(lines))
    backward = flow.corner_slacks("\n".join(reversed(lines)))
    assert flow.worst_slack(forward) == flow.worst_slack(backward) == pytest.approx(-0.3)


def test_setup_and_hold_both_count():
    setup_worst = "slow setup -0.2\nslow hold 0.1\nfast setup 1.0\nfast hold 0.3\n"
    hold_worst = "slow setup 2.0\nslow hold 0.1\nfast setup 1.0\nfast hold -0.05\n"
    assert flow.worst_slack(flow.corner_slacks(setup_worst)) == pytest.approx(-0.2)
    assert flow.worst_slack(flow.corner_slacks(hold_worst)) == pytest.approx(-0.05)


@pytest.mark.parametrize("report", [
    "",
    SLACKS.replace("fast hold 0.0868\n", ""),
    SLACKS.replace("0.2660", "fast"),
    SLACKS.replace("slow hold", "slow removal"),
    SLACKS + "slow setup 1.0\n",
    SLACKS.replace("3.1615", "1000000000000000019884624838656.0000"),
    SLACKS.replace("3.1615", "nan"),
])
def test_missing_or_garbled_slack_fails(report):
    with pytest.raises(flow.ReportError):
        flow.corner_slacks(report)


# routing and antennas

def test_drc_markers_counted():
    report = ("violation type: Metal Spacing\n\tsrcs: net:_0365_\n"
              "\tbbox = (20.1200, 129.1600) - (20.1700, 129.2550) on Layer met1\n"
              "violation type: Short\n\tsrcs: net:a net:b\n\tbbox = (1.0, 2.0) - (1.1, 2.2) on Layer met2\n")
    assert flow.drc_violations(report) == 2
    assert flow.drc_violations("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(flow.ReportError):
        flow.drc_violations("bbox = (1.0, 2.0) - (1.1, 2.2) on Layer met2\n")


def test_antenna_counts_from_last_check():
    log = ("[INFO ANT-0002] Found 4 net violations.\n[INFO ANT-0001] Found 6 pin violations.\n"
           "[INFO DRT-0199]   Number of violations = 0.\n"
           "[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0001] Found 3 pin violations.\n")
    assert flow.antenna_violations(log) == {"net": 2, "pin": 3}


def test_log_without_antenna_summary_fails():
    with pytest.raises(flow.ReportError):
        flow.antenna_violations("[INFO ANT-0002] Found 0 net violations.\n")


# files and metrics

def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.text(tmp_path / "6_corner_slack.rpt")


def test_metric_read(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text(json.dumps({"finish__design__core__area": 30909.6, "finish__timing__setup__ws": "n/a"}))
    data = flow.metrics(path)
    assert flow.metric(data, "finish__design__core__area") == pytest.approx(30909.6)
    with pytest.raises(flow.ReportError):
        flow.metric(data, "finish__timing__setup__ws")
    with pytest.raises(flow.ReportError):
        flow.metric(data, "finish__design__die__area")


def test_garbled_metrics_fail(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text('{"finish__design__core__area": 30909.6,')
    with pytest.raises(flow.ReportError):
        flow.metrics(path)
