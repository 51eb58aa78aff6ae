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
TRACE = """VCD info: dumpfile
0 xx 1 0 xxxxxxxx x x
500 01 1 0 00000000 0 0
132100 01 0 1 00000000 0 0
432100 01 0 1 11111111 1 0
772100 01 0 0 00000000 0 1
"""


def test_trace_reads_each_output():
    trace = case.parse_trace(TRACE)
    assert trace["band0"] == [(0.5e-9, 1)] and trace["band1"] == [(0.5e-9, 0)]
    assert [when for when, level in trace["pfd_en"] if level == 1] == [pytest.approx(132.1e-9)]
    assert case.first_change(trace["gate8"], 1, 0) == pytest.approx(432.1e-9)
    assert case.level_at(trace["lor"], 800e-9) == 1


def test_trace_with_an_unknown_level_late_fails():
    with pytest.raises(ValueError):
        case.parse_trace(TRACE + "900000 01 x 0 00000000 0 1\n")


def test_trace_without_rows_fails():
    with pytest.raises(ValueError):
        case.parse_trace("nothing here\n")


@pytest.mark.skipif(not shutil.which("iverilog"), reason="Icarus is not installed")
def test_controller_loses_and_restarts(tmp_path):
    changes = case.reference_edges(PERIOD, case.STOP, case.BACK, case.BACK + 800e-9, high_first=False)
    trace = case.controller_trace(tmp_path, PERIOD, 1, case.divider_toggles(changes), case.BACK + 800e-9)
    assert case.level_at(trace["lock"], case.STOP) == 1
    lost = case.first_change(trace["lor"], 1, case.STOP)
    assert case.STOP < lost < case.BACK
    assert case.level_at(trace["gate4"], lost + 1e-9) == 0
    assert case.first_change(trace["preset"], 1, case.STOP) > lost
    assert case.first_change(trace["pfd_en"], 1, case.BACK) > case.first_change(trace["preset"], 0, case.BACK)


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
