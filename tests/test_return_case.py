"""Buffer bench's return case: reference schedule, controller trace, and the pulses after the return."""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import return_case as case  # noqa: E402

PERIOD = 4e-9


# reference schedule
def test_low_first_stops_low_and_comes_back_rising():
    changes = case.reference_edges(PERIOD, 20e-9, 40e-9, 50e-9, high_first=False)
    quiet = [level for when, level in changes if when < 40e-9][-1]
    assert quiet == 0
    assert changes[[when for when, _ in changes].index(40e-9)] == (40e-9, 1)
    assert not [when for when, _ in changes if 21e-9 < when < 40e-9]


def test_high_first_stops_high_and_comes_back_falling():
    changes = case.reference_edges(PERIOD, 20e-9, 40e-9, 50e-9, high_first=True)
    before = [level for when, level in changes if when < 40e-9]
    assert before[-1] == 1
    assert (40e-9, 0) in changes and (42e-9, 1) in changes


def test_divider_toggles_on_every_eighth_rise():
    changes = case.reference_edges(PERIOD, 100e-9, 200e-9, 200e-9, high_first=False)
    toggles = case.divider_toggles(changes)
    assert np.allclose(np.diff(toggles), 8 * PERIOD)
    assert toggles[0] == pytest.approx(PERIOD / 4 + 7 * PERIOD)


# controller trace
CODES = " 11000" * 8
TRACE = f"""VCD info: dumpfile
0 xx 1 0 xxxxxxxx x x{" xxxxx" * 8}
500 01 1 0 00000000 0 0{CODES}
132100 01 0 1 00000000 0 0{CODES}
432100 01 0 1 11111111 1 0{CODES}
772100 01 0 0 00000000 0 1{CODES}
"""


def test_trace_reads_each_output():
    trace = case.parse_trace(TRACE)
    assert trace["band0"] == [(0.5e-9, 1)] and trace["band1"] == [(0.5e-9, 0)]
    assert [when for when, level in trace["pfd_en"] if level == 1] == [pytest.approx(132.1e-9)]
    assert case.first_change(trace["gate8"], 1, 0) == pytest.approx(432.1e-9)
    assert case.level_at(trace["lor"], 800e-9) == 1


def test_trace_with_an_unknown_level_late_fails():
    with pytest.raises(ValueError):
        case.parse_trace(TRACE + "900000 01 x 0 00000000 0 1" + CODES + "\n")


def test_trace_unknown_until_the_reset_settles_is_left_out():
    trace = case.parse_trace(f"1 xx x 0 00000000 0 0{' xxxxx' * 8}\n32120 01 1 0 00000000 0 0{CODES}\n")
    assert trace["preset"] == [(pytest.approx(32.12e-9), 1)]
    assert trace["pfd_en"] == [(pytest.approx(1e-12), 0)]
    assert trace["code3_3"] == [(pytest.approx(32.12e-9), 1)] and case.code_at(trace, 3, 40e-9) == 16


def test_trace_reads_every_code_bit():
    codes = " 11000 11001 11011 11010 11110 11111 11101 11100"
    trace = case.parse_trace(f"500 01 1 0 00000000 0 0{codes}\n")
    assert [case.code_at(trace, k, 1e-9) for k in range(1, 9)] == [16, 17, 18, 19, 20, 21, 22, 23]
    assert trace["code2_0"] == [(pytest.approx(0.5e-9), 1)] and trace["code1_0"] == [(pytest.approx(0.5e-9), 0)]


def test_trace_with_a_code_cut_short_fails():
    with pytest.raises(ValueError):
        case.parse_trace("500 01 1 0 00000000 0 0" + CODES[:-1] + "\n")


def test_trace_without_rows_fails():
    with pytest.raises(ValueError):
        case.parse_trace("nothing here\n")


@pytest.mark.skipif(not shutil.which("iverilog"), reason="Icarus is not installed")
@pytest.mark.parametrize("period", [1 / 200e6, PERIOD, 1 / 300e6])
@pytest.mark.parametrize("high_first", [False, True])
def test_controller_loses_and_restarts(tmp_path, period, high_first):
    changes = case.reference_edges(period, case.STOP, case.BACK, case.BACK + 800e-9, high_first=high_first)
    trace = case.controller_trace(tmp_path, period, 1, case.divider_toggles(changes), case.BACK + 800e-9)
    assert case.level_at(trace["lock"], case.STOP) == 1
    lost = case.first_change(trace["lor"], 1, case.STOP)
    assert case.STOP < lost < case.BACK
    assert case.level_at(trace["gate4"], lost + 1e-9) == 0
    assert case.first_change(trace["preset"], 1, case.STOP) > lost
    assert case.first_change(trace["pfd_en"], 1, case.BACK) > case.first_change(trace["preset"], 0, case.BACK)
    # the analog run's spans hold every controller change and skip whole cycles
    enable = case.first_change(trace["pfd_en"], 1, case.BACK)
    covered = case.spans(trace, changes, period, case.STOP - case.LEAD * period,
                         enable + case.OUTPUT_DELAY + (case.AFTER_ENTRY + 2) * period)
    assert covered.inside(case.STOP) and covered.inside(case.BACK)


# pulses after the return
def pulse_wave(starts, widths, end=100e-9):
    time = np.linspace(0, end, 20001)
    value = np.zeros_like(time)
    for start, width in zip(starts, widths):
        value[(time >= start) & (time < start + width)] = 1.8
    return time, value


def waves(pulses):
    wave = {}
    for k in range(1, 9):
        time, wave[f"v(clk_adc{k})"] = pulse_wave(*pulses.get(k, ((), ())))
    return time, wave


def test_open_gate_pulses_give_the_shortest():
    time, wave = waves({1: ((50e-9, 60e-9), (1.8e-9, 1.6e-9)), 3: ((70e-9,), (1.9e-9,))})
    shortest, closed, runts = case.after_return(time, wave, PERIOD, 1.8, 40e-9, lambda k, when: 1)
    assert shortest == pytest.approx(40, abs=0.2)
    assert (closed, runts) == (0, 0)
    assert case.figure(shortest, closed, runts) == pytest.approx(40, abs=0.2)


def test_pulses_before_the_return_are_left_out():
    time, wave = waves({2: ((10e-9, 60e-9), (0.4e-9, 1.9e-9))})
    shortest, _, _ = case.after_return(time, wave, PERIOD, 1.8, 40e-9, lambda k, when: 1)
    assert shortest == pytest.approx(47.5, abs=0.2)


def test_a_pulse_through_a_closed_gate_sets_zero():
    time, wave = waves({4: ((50e-9,), (2.0e-9,))})
    shortest, closed, runts = case.after_return(time, wave, PERIOD, 1.8, 40e-9, lambda k, when: 0)
    assert closed == 1 and shortest == pytest.approx(50, abs=0.2)
    assert case.figure(shortest, closed, runts) == 0.0


def test_no_pulse_after_the_return_passes():
    time, wave = waves({})
    assert case.figure(*case.after_return(time, wave, PERIOD, 1.8, 40e-9, lambda k, when: 0)) == 100.0


def test_a_missing_output_fails():
    time, wave = waves({})
    del wave["v(clk_adc7)"]
    with pytest.raises(ValueError):
        case.after_return(time, wave, PERIOD, 1.8, 40e-9, lambda k, when: 0)


# skipped stretches
def test_spans_merge_and_map_both_ways():
    covered = case.Spans([(10e-9, 20e-9), (50e-9, 60e-9), (15e-9, 25e-9)])
    assert covered.spans == [(10e-9, 25e-9), (50e-9, 60e-9)]
    assert covered.analog(12e-9) == pytest.approx(2e-9)
    assert covered.analog(55e-9) == pytest.approx(20e-9)
    assert covered.true(20e-9) == pytest.approx(55e-9)
    assert covered.true(covered.analog(24e-9)) == pytest.approx(24e-9)
    assert covered.end == pytest.approx(25e-9)
    assert covered.skips() == [(pytest.approx(15e-9), pytest.approx(25e-9))]
    with pytest.raises(ValueError):
        covered.analog(30e-9)


def trace_of(changes):
    """A controller trace locked from 0, with extra (time, name, level) changes."""
    trace = {name: [(0.0, 1 if name.startswith("gate") or name == "pfd_en" else 0)] for name in case.CONTROLS}
    for when, name, level in sorted(changes):
        trace[name].append((when, level))
    return trace


LOSS = [(772e-9, "pfd_en", 0), (772e-9, "gate1", 0), (792e-9, "preset", 1), (1472e-9, "preset", 0),
        (1492e-9, "pfd_en", 1)]


def test_spans_cover_every_change_and_skip_whole_cycles():
    reference = case.reference_edges(PERIOD, case.STOP, case.BACK, 1600e-9, high_first=False)
    covered = case.spans(trace_of(LOSS), reference, PERIOD, 630e-9, 1532e-9)
    for when, _, _ in LOSS:
        assert covered.inside(when + case.OUTPUT_DELAY)
    assert covered.inside(case.BACK) and covered.inside(case.STOP)
    gaps = [(left, right) for (_, left), (right, _) in zip(covered.spans, covered.spans[1:])]
    assert len(gaps) == 1 and covered.spans[0][0] == 630e-9
    left, right = gaps[0]
    assert right == pytest.approx(1472.3e-9 - case.RESTART_LEAD * PERIOD)
    assert case.BACK + case.RETURN_SPAN * PERIOD <= left < case.BACK + (case.RETURN_SPAN + 1) * PERIOD
    assert (right - left) / PERIOD == pytest.approx(round((right - left) / PERIOD))
    assert covered.end == pytest.approx(1532e-9 - 630e-9 - (right - left))


def test_an_earlier_controller_change_moves_the_restart():
    reference = case.reference_edges(PERIOD, case.STOP, case.BACK, 1600e-9, high_first=False)
    covered = case.spans(trace_of([*LOSS, (1200e-9, "gate3", 1), (1250e-9, "gate3", 0)]), reference, PERIOD, 630e-9, 1532e-9)
    assert covered.spans[-1][0] == pytest.approx(1200.3e-9 - case.RESTART_LEAD * PERIOD)
    assert covered.inside(1250.3e-9)


def test_no_change_after_the_return_fails():
    reference = case.reference_edges(PERIOD, case.STOP, case.BACK, 1600e-9, high_first=False)
    with pytest.raises(ValueError):
        case.spans(trace_of(LOSS[:3]), reference, PERIOD, 630e-9, 1532e-9)


def test_pwl_shifts_changes_past_a_skip():
    covered = case.Spans([(0.0, 10e-9), (40e-9, 50e-9)])
    text = case.pwl([(0.0, 0), (5e-9, 1), (45e-9, 0)], covered, 1.8, 0.1e-9)
    points = [float(word) for word in text.split()]
    assert points[:2] == [0.0, 0.0]
    assert points[2:6] == pytest.approx([5e-9, 0, 5.1e-9, 1.8])
    assert points[6:] == pytest.approx([15e-9, 1.8, 15.1e-9, 0])


def test_pwl_change_running_into_a_skip_fails():
    covered = case.Spans([(0.0, 10e-9), (40e-9, 50e-9)])
    with pytest.raises(ValueError):
        case.pwl([(0.0, 0), (9.95e-9, 1)], covered, 1.8, 0.1e-9)


def test_pwl_level_changed_across_a_skip_fails():
    covered = case.Spans([(0.0, 10e-9), (40e-9, 50e-9)])
    with pytest.raises(ValueError):
        case.pwl([(0.0, 0), (20e-9, 1)], covered, 1.8, 0.1e-9)


def test_pwl_reference_running_in_whole_cycles_through_a_skip():
    covered = case.Spans([(0.0, 10.5e-9), (42.5e-9, 50e-9)])
    changes = [(when * 1e-9, level) for start in range(0, 50, 4) for when, level in ((start + 1, 1), (start + 3, 0))]
    points = [float(word) for word in case.pwl(changes, covered, 1.8, 0.1e-9).split()]
    assert points[-4:] == pytest.approx([17e-9, 0, 17.1e-9, 1.8])


def test_drift_is_carried_across_the_skip():
    time = np.linspace(0, 20e-9, 2001)
    ripple = 0.3 * np.sin(2 * np.pi * time / PERIOD)
    wave = {"v(ref_in)": 1.8 * ripple, "v(q)": 1.8 + ripple, "v(xdut.vcnt)": 0.8 + 1e-3 * time / PERIOD,
            "v(held)": 1e-3 + 5e-3 * time / PERIOD}
    drift = {name: value for name, _, value in case.drifts(time, wave, [(20e-9, 100e-9)], PERIOD)}
    assert set(drift) == {"v(q)", "v(xdut.vcnt)", "v(held)"}
    assert drift["v(q)"] < 1e-3
    assert drift["v(xdut.vcnt)"] == pytest.approx(26e-3, rel=1e-3)
    assert drift["v(held)"] == pytest.approx(130e-3, rel=1e-3)


def test_a_pulse_in_the_last_cycle_alone_is_caught():
    time = np.linspace(0, 20e-9, 2001)
    wave = {"v(clk_adc1)": np.where((time > 17e-9) & (time < 18e-9), 1.8, 0.0)}
    [(_, _, drift)] = case.drifts(time, wave, [(20e-9, 4e-9)], PERIOD)
    assert drift > 1.7


def test_a_drift_over_its_tolerance_fails_the_case():
    quiet = [("v(xdut.vcnt)", 1e-9, 1e-3, case.DRIFT_CONTROL), ("v(q)", 1e-9, 1e-3, case.DRIFT_LOGIC)]
    moved = [("v(xdut.vcnt)", 1e-9, 3e-3, case.DRIFT_CONTROL), ("v(q)", 1e-9, 1e-3, case.DRIFT_LOGIC)]
    assert case.figure(None, 0, 0, quiet) == 100.0
    assert case.figure(47.0, 0, 0, quiet) == 47.0
    assert case.figure(None, 0, 0, moved) == 0.0
    assert case.figure(None, 0, 0, moved[::-1]) == 0.0


def test_worst_drift_takes_the_largest_of_each_group_in_either_order():
    found = [("v(xdut.vcnt)", 1e-9, 1e-3), ("v(xdut.vcntb)", 2e-9, 3e-3), ("v(q)", 1e-9, 9e-3), ("v(held)", 2e-9, 4e-3)]
    for order in (found, found[::-1]):
        worst = case.worst_drift(order)
        assert [(name, drift) for name, _, drift, _ in worst] == [("v(xdut.vcntb)", 3e-3), ("v(q)", 9e-3)]
        assert [tolerance for *_, tolerance in worst] == [case.DRIFT_CONTROL, case.DRIFT_LOGIC]


def test_drift_without_a_cycle_before_the_skip_fails():
    time = np.linspace(0, 20e-9, 201)
    with pytest.raises(ValueError):
        case.drifts(time, {"v(q)": np.zeros(time.size)}, [(6e-9, 100e-9)], PERIOD)
    with pytest.raises(ValueError):
        case.drifts(np.array([0.0, 20e-9]), {"v(q)": np.zeros(2)}, [(20e-9, 100e-9)], PERIOD)
