"""Buffer bench's reset case: rst_n times, skew writes, and the pulses read around the gates' fall."""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import reset_case as case  # noqa: E402
import return_case  # noqa: E402

PERIOD = 4e-9
HK = 20e-9


# rst_n times
def place(when):
    return ((when - return_case.FIRST_RISE) / HK) % 1.0


def test_resets_fall_at_their_phase_after_a_reference_rise():
    times = case.reset_times(PERIOD, 2.4e-6)
    assert list(times) == list(case.PHASES)
    for phase, when in times.items():
        assert when >= 2.4e-6
        assert ((when - PERIOD / 4) / PERIOD) % 1.0 == pytest.approx(phase)


def test_resets_spread_over_the_housekeeping_cycle():
    # at 250 MHz every hk_clk rise sits 0.78 of a period after a reference rise
    times = case.reset_times(PERIOD, 2.4e-6)
    assert [place(when) for when in times.values()] == pytest.approx([0.864, 0.524, 0.184], abs=1e-6)


def test_resets_at_another_period_pick_the_nearest_place():
    period = 1 / 200e6
    for (phase, when), wanted in zip(case.reset_times(period, 1e-6).items(), case.PLACES):
        candidates = [place(start + phase * period) for start in period / 4 + period * np.arange(200, 210)]
        distance = min(min(abs(value - wanted), 1 - abs(value - wanted)) for value in candidates)
        assert min(abs(place(when) - wanted), 1 - abs(place(when) - wanted)) == pytest.approx(distance)


def test_writes_set_every_target_on_falling_edges():
    found = case.writes()
    assert [(phase, code) for _, phase, code in found] == [(k - 1, code) for k, code in case.TARGETS.items()]
    for when, _, _ in found:
        assert when >= case.WRITES_FROM
        assert ((when - return_case.FIRST_RISE) / HK) % 1.0 == pytest.approx(0.5)
    assert np.diff([when for when, _, _ in found]) == pytest.approx(2 * HK)


@pytest.mark.skipif(not shutil.which("iverilog"), reason="Icarus is not installed")
def test_controller_holds_the_codes_and_moves_them_late(tmp_path):
    asserted = case.reset_times(PERIOD, case.EARLIEST)[0.1]
    end = asserted + 300e-9
    reference = return_case.reference_edges(PERIOD, end, end, end, high_first=False)
    trace = return_case.controller_trace(tmp_path, PERIOD, 2, return_case.divider_toggles(reference), end,
                                         resets=[(asserted, case.RESET_LENGTH)], writes=case.writes())
    assert [return_case.code_at(trace, k, asserted - 1e-9) for k in range(1, 9)] == list(case.TARGETS.values())
    assert return_case.first_change(trace["gate3"], 0, asserted - 1e-9) == pytest.approx(asserted, abs=1e-12)
    assert return_case.first_change(trace["pfd_en"], 0, asserted - 1e-9) == pytest.approx(asserted, abs=1e-12)
    preset = return_case.first_change(trace["preset"], 1, asserted)
    assert preset - asserted > HK
    assert return_case.first_change(trace["band1"], 0, asserted) == pytest.approx(preset)
    assert [return_case.code_at(trace, k, preset - 1e-12) for k in range(1, 9)] == list(case.TARGETS.values())
    assert [return_case.code_at(trace, k, preset) for k in range(1, 9)] == [16] * 8


# pulses around the gates' fall
def waves(pulses, gate_fall=60e-9, end=100e-9, gate_end=0.0):
    time = np.linspace(0, end, 20001)
    wave = {}
    for k in range(1, 9):
        value = np.zeros_like(time)
        for start, width in pulses.get(k, ()):
            value[(time >= start) & (time < start + width)] = 1.8
        wave[f"v(clk_adc{k})"] = value
        wave[f"v(gate{k})"] = np.where(time < gate_fall, 1.8, gate_end)
    return time, wave


def test_pulses_around_the_fall_give_the_shortest():
    time, wave = waves({1: [(50e-9, 1.9e-9), (58e-9, 1.8e-9), (62e-9, 2.0e-9)], 5: [(54e-9, 2.1e-9)]})
    shortest, longest, late, runts, after = case.after_reset(time, wave, PERIOD, 1.8, 45e-9)
    assert shortest == pytest.approx(45, abs=0.2) and longest == pytest.approx(52.5, abs=0.2)
    assert (late, runts, after) == (0, 0, 1)
    assert return_case.figure(shortest, late, runts) == pytest.approx(45, abs=0.2)


def test_a_stretched_last_pulse_is_the_longest_in_either_order():
    for first, second in ((1.9e-9, 2.8e-9), (2.8e-9, 1.9e-9)):
        time, wave = waves({4: [(56e-9, first)], 8: [(58e-9, second)]})
        assert case.after_reset(time, wave, PERIOD, 1.8, 45e-9)[:2] == (pytest.approx(47.5, abs=0.2), pytest.approx(70, abs=0.2))


def test_pulses_before_the_start_are_left_out():
    time, wave = waves({2: [(10e-9, 0.4e-9), (50e-9, 1.9e-9)]})
    assert case.after_reset(time, wave, PERIOD, 1.8, 45e-9)[0] == pytest.approx(47.5, abs=0.2)


def test_a_pulse_a_period_and_more_after_the_fall_is_late():
    time, wave = waves({3: [(62e-9, 2.0e-9), (66e-9, 2.0e-9)], 7: [(70e-9, 2.0e-9)]})
    shortest, _, late, runts, after = case.after_reset(time, wave, PERIOD, 1.8, 45e-9)
    assert (late, after) == (2, 3)
    assert return_case.figure(shortest, late, runts) == 0.0


def test_an_output_left_high_is_late():
    time, wave = waves({4: [(63e-9, 50e-9)]})
    assert case.after_reset(time, wave, PERIOD, 1.8, 45e-9)[2] == 1


def test_a_runt_sets_zero():
    time, wave = waves({})
    wave["v(clk_adc6)"] = np.where((time > 52e-9) & (time < 52.5e-9), 0.6, 0.0)
    shortest, longest, late, runts, _ = case.after_reset(time, wave, PERIOD, 1.8, 45e-9)
    assert (shortest, longest, runts) == (None, None, 1)
    assert return_case.figure(shortest, late, runts) == 0.0


def test_no_pulse_passes():
    time, wave = waves({})
    shortest, _, late, runts, _ = case.after_reset(time, wave, PERIOD, 1.8, 45e-9)
    assert return_case.figure(shortest, late, runts) == 100.0


def test_a_missing_output_or_gate_fails():
    for name in ("v(clk_adc8)", "v(gate2)"):
        time, wave = waves({})
        del wave[name]
        with pytest.raises(ValueError):
            case.after_reset(time, wave, PERIOD, 1.8, 45e-9)


def test_a_gate_that_never_falls_or_opens_again_fails():
    time, wave = waves({}, gate_fall=200e-9)
    with pytest.raises(ValueError):
        case.after_reset(time, wave, PERIOD, 1.8, 45e-9)
    time, wave = waves({}, gate_end=1.8)
    with pytest.raises(ValueError):
        case.after_reset(time, wave, PERIOD, 1.8, 45e-9)


def test_level_before_reads_just_ahead_of_the_time():
    time = np.linspace(0, 10e-9, 1001)
    value = np.where(time < 4e-9, 1.8, 0.0)
    assert case.level_before(time, value, 4e-9) == pytest.approx(1.8)
    assert case.level_before(time, value, 4.015e-9) == pytest.approx(0.0)
    assert case.level_before(time, value, 6e-9) == pytest.approx(0.0)
    with pytest.raises(ValueError):
        case.level_before(time, value, 11e-9)
