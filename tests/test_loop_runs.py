"""Loop bench: the ten-cycle runs' count and sign, the logic fit's delays and the behavioural line's stage delays."""

import itertools
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import loop  # noqa: E402
from kedrin import lock  # noqa: E402

PERIOD = 4e-9
VALUES = {"fref": 1 / PERIOD, "vdd": 1.8, "tedge": 60e-12}


def square(time, rises, period=PERIOD, width=None, edge=50e-12):
    """A 0 to 1.8 V wave with linear edges of `edge`, rising at `rises` and falling `width` (half a period) later."""
    width = period / 2 if width is None else width
    wave = np.zeros_like(time)
    for start in rises:
        up = np.clip((time - start) / edge, 0, 1)
        down = np.clip((time - start - width) / edge, 0, 1)
        wave = np.maximum(wave, up - down)
    return 1.8 * wave


# The reference source's rising edge that sends the line's first edge: the one after the source's first falling
# edge at or after the release at 10 ns, which retimes pfd_en into line_en
FIRST_EDGE = {200e6: 16.25e-9, 250e6: 13e-9, 300e6: 14.1667e-9}


def line_edges(period, first, delay, count=20):
    """ph0's rising edges: the reference source's rising edges (T/4 + n T) from `first` on, each `delay` later."""
    source = period / 4 + period * np.arange(round(first / period) + count + 2)
    return source[source > first - period / 8][:count] + delay


def write_check(path, errors, vd_from, vd_to, frequency=250e6, delay=0.6e-9, drop=None, double=None, missing=None,
                early=None):
    """A ten-cycle run's waveforms from the line's first edge on: ph0 on the reference source's edges, the ph8 copy of
    each ph0 edge n a period plus errors[n] later, vd moving linearly, 1 mA from the supply, and every ADC clock at
    its own phase (output `drop` misses its pulse in the sixth compared period, output `double` has a second one in
    the fourth, ph8 misses its copy of ph0 edge `missing`, and an edge at `early` goes through the line before the
    release). The run ends as ngspice stops it, once ph0 is past three quarters of the supply after check_stop."""
    period = 1 / frequency
    reference = line_edges(period, FIRST_EDGE[frequency], delay)
    shifts = np.zeros(reference.size)
    shifts[:len(errors)] = errors
    copies = np.delete(reference + period + shifts, [] if missing is None else [missing])
    before = [] if early is None else [early]
    time = np.arange(0, loop.check_end(period) + 1e-12, 5e-12)
    columns = {"v(xdut.ph0)": square(time, [*before, *reference], period),
               "v(xdut.ph8)": square(time, [*(when + period for when in before), *copies], period)}
    vd = np.interp(time, [0, time[-1]], [vd_from, vd_to])
    columns |= {"v(xdut.vcnt)": 0.9 + vd / 2, "v(xdut.vcntb)": 0.9 - vd / 2, "i(vsupply)": np.full(time.size, -1e-3)}
    for k in range(1, 9):
        rises = list(reference + (k + 3) * period / 8)
        if k == drop:
            del rises[6]
        if k == double:
            rises.append(reference[4] + (k + 3) * period / 8 + period / 2)
        columns[f"v(clk_adc{k})"] = square(time, sorted(rises), period, width=period / 4)
    stop = np.flatnonzero((time > loop.check_stop(period)) & (columns["v(xdut.ph0)"] > 0.75 * 1.8))
    kept = slice(0, stop[0] + 1 if stop.size else time.size)
    names = ["time", *columns]
    rows = np.column_stack([time[kept], *(column[kept] for column in columns.values())])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def values(frequency):
    return VALUES | {"fref": frequency}


def decaying(start, ratio=0.8):
    return start * ratio ** np.arange(loop.CHECK_CYCLES)


def test_late_start_corrected_upwards_is_right(tmp_path):
    found = loop.check_figures(write_check(tmp_path / "late.txt", decaying(60e-12), -0.11, -0.10), VALUES, "late", late=True)
    assert found["check_late_count_errors"] == 0 and found["check_late_right"] == 1
    assert found["check_late_first_error_ps"] == pytest.approx(60, abs=0.5)
    assert found["check_late_last_error_ps"] == pytest.approx(60 * 0.8 ** 9, abs=0.5)
    # vd read half a period before the first comparison and after the last, ten periods apart, on a ramp to check_end
    assert found["check_late_vd_move_mv"] == pytest.approx(10 * 10 * PERIOD / loop.check_end(PERIOD), rel=0.01)
    assert found["check_late_power_mw"] == pytest.approx(1.8, rel=1e-3)


@pytest.mark.parametrize("frequency", sorted(FIRST_EDGE))
def test_locked_loop_is_judged_from_the_line_own_first_edge(tmp_path, frequency):
    # ph8 late by 30 ps, halving every cycle, and the ADC clocks all there: a loop that locks
    errors = decaying(30e-12, 0.5)
    found = loop.check_figures(write_check(tmp_path / "run.txt", errors, -0.11, -0.10, frequency), values(frequency),
                               "late", late=True)
    assert found["check_late_count_errors"] == 0 and found["check_late_right"] == 1
    assert found["check_late_first_error_ps"] == pytest.approx(30, abs=0.5)
    assert found["check_late_last_error_ps"] == pytest.approx(30 / 2 ** 9, abs=0.5)


def old_span(reference, period):
    """The comparisons as the fixed skip of a period after the release took them."""
    return reference[reference > loop.STEP_RELEASE + period][:loop.CHECK_CYCLES]


@pytest.mark.parametrize("frequency", [200e6, 300e6])
def test_first_line_edge_inside_the_old_span_no_longer_counts(frequency):
    # At 200 and 300 MHz the line's first edge came after the old skip, so it was compared with its own ph8 copy a
    # period later and its period held no ph8 edge.
    period = 1 / frequency
    reference = line_edges(period, FIRST_EDGE[frequency], 0.6e-9)
    copies = reference + period
    assert old_span(reference, period)[0] == reference[0]
    assert lock.period_counts(old_span(reference, period), copies, period)[0] == 0
    assert np.all(lock.period_counts(reference[1:loop.CHECK_CYCLES + 1], copies, period) == 1)


def test_old_span_at_250_mhz_is_unchanged():
    reference = line_edges(PERIOD, FIRST_EDGE[250e6], 0.6e-9)
    assert np.array_equal(old_span(reference, PERIOD), reference[1:loop.CHECK_CYCLES + 1])


@pytest.mark.parametrize("frequency", sorted(FIRST_EDGE))
def test_missing_ph8_edge_is_counted(tmp_path, frequency):
    found = loop.check_figures(write_check(tmp_path / "run.txt", decaying(30e-12, 0.5), -0.11, -0.10, frequency,
                                           missing=4), values(frequency), "late", late=True)
    assert found["check_late_count_errors"] == 1


def test_correction_of_the_wrong_sign_is_caught(tmp_path):
    late = loop.check_figures(write_check(tmp_path / "a.txt", decaying(60e-12), -0.10, -0.11), VALUES, "late", late=True)
    early = loop.check_figures(write_check(tmp_path / "b.txt", decaying(-60e-12), -0.10, -0.11), VALUES, "early", late=False)
    assert late["check_late_right"] == 0 and early["check_early_right"] == 1


def test_growing_error_is_not_right(tmp_path):
    found = loop.check_figures(write_check(tmp_path / "c.txt", decaying(-20e-12, 1.2), -0.10, -0.11), VALUES, "early",
                               late=False)
    assert found["check_early_right"] == 0


def test_missing_and_double_pulses_are_counted(tmp_path):
    missing = loop.check_figures(write_check(tmp_path / "d.txt", decaying(60e-12), -0.11, -0.10, drop=3), VALUES, "late",
                                 late=True)
    double = loop.check_figures(write_check(tmp_path / "e.txt", decaying(60e-12), -0.11, -0.10, double=6), VALUES, "late",
                                late=True)
    assert missing["check_late_count_errors"] == 1 and double["check_late_count_errors"] == 1


def test_missing_or_short_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        loop.check_figures(tmp_path / "none.txt", VALUES, "late", late=True)
    path = write_check(tmp_path / "f.txt", decaying(60e-12), -0.11, -0.10)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(loop.BenchError, match="fewer than"):
        loop.check_figures(path, VALUES, "late", late=True)


def test_an_edge_before_the_release_is_not_the_line_first(tmp_path):
    # The start gate comes out of the operating point open and lets the reference's first edge through the line
    # before its first falling edge closes the gate: ph0 rose at 1.63 to 1.71 ns in the ten-cycle runs at all three
    # corners (CI run of commit 6bda73e).
    path = write_check(tmp_path / "g.txt", decaying(60e-12), -0.11, -0.10, early=1.67e-9)
    found = loop.check_figures(path, VALUES, "late", late=True)
    assert found["check_late_count_errors"] == 0
    assert found["check_late_first_error_ps"] == pytest.approx(60, abs=0.5)


def test_check_starts_straddle_the_lock_point():
    # gain 2 /V: D = T(1 + x) sits at vd - ln(1 + x) / 2
    assert loop.check_start(-0.1, 2.0, 1 / 64) == pytest.approx(-0.1 - np.log(1 + 1 / 64) / 2)
    assert loop.check_start(-0.1, 2.0, 1 / 64) < -0.1 < loop.check_start(-0.1, 2.0, -1 / 64)


def test_after_clock_takes_the_edge_before():
    clock = np.arange(10) * PERIOD
    assert loop.after_clock(clock, clock[2:5] + 300e-12) == pytest.approx([300e-12] * 3)
    assert loop.after_clock(clock, [PERIOD - 1e-12]) == pytest.approx([PERIOD - 1e-12])
    with pytest.raises(loop.BenchError):
        loop.after_clock(clock, [-1e-9])


def test_line_model_stages_add_up_to_the_taps():
    taps = np.array([0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0]) * 1e-9
    table = [{"rise": list(taps * scale), "fall": list(taps * scale * 0.9),
              "duty": {"rise": list(taps * scale + 0.4e-9), "fall": list(taps * scale * 0.9 + 0.3e-9)}}
             for scale in np.linspace(1.2, 0.8, loop.FIT_POINTS)]
    lines = loop.line_model_params(np.linspace(-0.25, 0.25, loop.FIT_POINTS), table)
    params = dict(item.split("=") for line in lines for item in line.split()[1:])
    rise = [np.exp(float(params[f"lr{stage}_4"])) * 1e-9 for stage in range(loop.STAGES)]
    fall = [np.exp(float(params[f"lf{stage}_8"])) * 1e-9 for stage in range(loop.STAGES)]
    assert rise[0] == pytest.approx(0.4e-9) and sum(rise[1:]) == pytest.approx(4.0e-9)
    assert fall[0] == pytest.approx(0.3e-9) and sum(fall[1:]) == pytest.approx(4.0e-9 * 0.8 * 0.9)
    assert float(params["vdfit1"]) == pytest.approx(-0.1875)


def test_line_model_refuses_falling_points_or_a_stage_of_no_delay():
    taps = list(np.arange(1, 9) * 0.5e-9)
    point = {"rise": taps, "fall": taps, "duty": {"rise": [t + 0.4e-9 for t in taps], "fall": [t + 0.4e-9 for t in taps]}}
    points = np.linspace(-0.25, 0.25, loop.FIT_POINTS)
    with pytest.raises(loop.BenchError):
        loop.line_model_params(points[::-1], [point] * loop.FIT_POINTS)
    with pytest.raises(loop.BenchError):
        loop.line_model_params(points[:-1], [point] * (loop.FIT_POINTS - 1))
    flat = dict(point, duty={"rise": taps, "fall": taps})
    with pytest.raises(loop.BenchError):
        loop.line_model_params(points, [flat] * loop.FIT_POINTS)


INTERPOLATOR = """* test interpolator
.subckt interpolator a b clk g0 g1 g2 g3 g4 out vdd vss
Xain an a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ tap
Xain0 an a vss vss sky130_fd_pr__nfet_01v8
+ w=1.3 l=0.15
* a comment
Xmix mix ad sa vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
Xpre prm ad vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xfar out o2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cwa ad vss 3f
.ends interpolator
"""


def test_cards_join_continuations_and_drop_comments():
    found = loop.cards(INTERPOLATOR, "interpolator")
    assert found[1] == "Xain0 an a vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15"
    assert found[0].endswith("l=0.15") and len(found) == 6
    with pytest.raises(loop.BenchError):
        loop.cards(INTERPOLATOR, "outbuf")


def test_tap_side_keeps_the_named_devices_and_loads_the_driven_gates(monkeypatch):
    monkeypatch.setattr(loop, "TAP_SIDE", ("Xain", "Xain0", "Cwa"))
    text = loop.tap_side(INTERPOLATOR)
    assert text[0] == ".subckt interp_taps a b clk vdd vss" and text[-1] == ".ends interp_taps"
    assert "Xain an a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15" in text
    # gates on ad become loads on the rail of their type; a device off those nodes goes
    assert "Xmix_load vss ad vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15" in text
    assert "Xpre_load vdd ad vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15" in text
    assert not any(line.startswith("Xfar") for line in text)


def test_tap_side_fails_when_a_named_device_is_gone(monkeypatch):
    monkeypatch.setattr(loop, "TAP_SIDE", ("Xain", "Xbin"))
    with pytest.raises(loop.BenchError, match="Xbin"):
        loop.tap_side(INTERPOLATOR)


def test_step_core_swaps_interpolators_and_drops_buffers(tmp_path):
    text = loop.step_core(tmp_path).read_text()
    core = text[text.index(".subckt dll_core_step"):]
    assert core.count(" interp_taps\n") == 8 and " outbuf\n" not in core and " interpolator\n" not in core
    assert "Xinterp8 ph8 ph1 ph3 vdd vss interp_taps" in core
    assert "Xline ref_line vcnt vcntb band0 band1 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 vdd vss delay_line" in core
    # the ports are dll_core's
    original = (ROOT / "circuits" / "dll_core.spice").read_text()
    assert ports(core) == ports(original[original.index(".subckt dll_core"):])


def ports(body):
    lines = body.splitlines()
    header = [lines[0]] + [line[1:] for line in itertools.takewhile(lambda line: line.startswith("+"), lines[1:])]
    return " ".join(header).split()[2:]


def test_step_core_fails_on_a_core_without_its_interpolators(tmp_path, monkeypatch):
    broken = tmp_path / "dll_core.spice"
    broken.write_text(".subckt dll_core a b vdd vss\nXline a b vdd vss delay_line\n.ends dll_core\n")
    monkeypatch.setattr(loop, "CORE", broken)
    with pytest.raises(loop.BenchError, match="eight interpolators"):
        loop.step_core(tmp_path)


@pytest.mark.parametrize("lead", [-0.3e-9, 0.0, 0.3e-9, 1.5e-9, 3.2e-9])
def test_check_run_stops_after_the_last_edge_read(lead):
    # line_en rises on the source's first falling edge more than `lead` after the release (pfd_en's buffer and the
    # start gate's setup less the reference buffer's delay), the line's first edge on the rising edge after it, and
    # ph0 follows each source edge by the replica stage's delay. ngspice stops once ph0 is high after check_stop.
    for frequency in np.linspace(200e6, 300e6, 101):
        period = 1 / frequency
        falls = 3 * period / 4 + period * np.arange(40)
        first = falls[falls > loop.STEP_RELEASE + lead][0] + period / 2
        assert first <= loop.line_start(period) + 1e-15
        for delay in (0.05e-9, period / 8 + 0.3e-9, period / 2 - 0.05e-9):
            edges = line_edges(period, first, delay)
            read = edges[loop.CHECK_CYCLES + 1]
            stop = loop.check_stop(period)
            high = np.any((edges <= stop) & (stop < edges + period / 2))
            halted = stop if high else edges[edges > stop][0]
            assert read <= halted < loop.check_end(period)


def test_check_stop_on_the_reference_source_edges():
    assert loop.check_stop(PERIOD) == pytest.approx(61e-9)
    for frequency, first in FIRST_EDGE.items():
        period = 1 / frequency
        assert loop.line_start(period) == pytest.approx(first + period, abs=1e-13)
        assert (loop.check_stop(period) - period / 4) / period == pytest.approx(round((loop.check_stop(period) - period / 4) / period))


@pytest.mark.parametrize("frequency", sorted(FIRST_EDGE))
def test_settling_run_holds_the_lock_window_before_its_stop(frequency):
    # The flag rose at 562.5 ns at the latest at 250 MHz, two comparisons clear of a whole window before the stop.
    # Below 250 MHz every part of that time is taken in reference cycles; above it the time stays.
    period = 1 / frequency
    rise = 562.5e-9 * max(1.0, period / PERIOD)
    comparisons = period / 4 + period * np.arange(400) + 0.6e-9
    window = lock.flag_window(comparisons, [rise], loop.timeline(period)["stop"], loop.WINDOW + 2)
    assert window.size == loop.WINDOW + 2
    assert loop.timeline(PERIOD)["stop"] == loop.STOP and loop.timeline(1 / 300e6)["stop"] == loop.STOP


@pytest.mark.parametrize("frequency", sorted(FIRST_EDGE))
def test_logic_fit_holds_the_divider_rise_and_fall(frequency):
    # From the worst start state the divider's output toggles on the clock's 8th and 16th rising edges, and its four
    # stages and buffer take well under 2 ns.
    period = 1 / frequency
    deck = loop.logic_fit_deck("header.spice", "cells.spice", values(frequency) | {"tedge": 60e-12})
    end = float(next(line for line in deck.splitlines() if line.startswith("tran ")).split()[2])
    assert loop.LOGIC_FIT_START + 15 * period + 2e-9 < end == pytest.approx(loop.logic_fit_end(period), rel=1e-4)
    assert loop.logic_fit_end(PERIOD) == pytest.approx(75e-9)


@pytest.mark.parametrize("frequency", np.arange(200e6, 301e6, 1e6))
def test_housekeeping_edges_stay_off_the_reference_breakpoints(frequency):
    # An hk_clk edge on a reference breakpoint drove the time step to 5e-23 s at ss_hot. Over the settling run every
    # hk_clk edge keeps 10 fs or more from every corner of the reference source (0.07 ps at 289 MHz is the closest).
    period, edge = 1 / frequency, VALUES["tedge"]
    end = loop.timeline(period)["end"]
    clock = loop.HK_PHASE + loop.HK_PERIOD / 2 * np.arange(int(end / (loop.HK_PERIOD / 2)) + 1)
    clock = np.concatenate([clock, clock + edge])
    corners = period / 4 + period / 2 * np.arange(int(end / (period / 2)) + 1)
    corners = np.concatenate([corners, corners + edge])
    assert np.min(np.abs(clock[:, None] - corners[None, :])) > 1e-14
    if frequency == 250e6:
        assert np.min(np.abs(clock[:, None] - corners[None, :])) > 0.8e-9


def test_first_departure_with_an_unstepped_comparison_after_the_step_time():
    # the step's own comparison at 40, a decay of 0.9 a cycle after it, and the step time a comparison early or not
    times = PERIOD * np.arange(60)
    errors = 0.3e-12 * (-1.0) ** np.arange(60)
    errors[40:] += -PERIOD / 16 * 0.9 ** np.arange(20)
    found = loop.first_departure(times, errors, 39.5 * PERIOD)
    assert found == pytest.approx(-PERIOD / 16 * 0.9, rel=0.01)
    assert loop.first_departure(times, errors, 38.5 * PERIOD) == pytest.approx(found, rel=0.01)
