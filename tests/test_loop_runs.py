"""Loop bench: the ten-cycle runs' count and sign, the logic fit's delays and the behavioural line's stage delays."""

import itertools
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import loop  # noqa: E402

PERIOD = 4e-9
VALUES = {"fref": 1 / PERIOD, "vdd": 1.8, "tedge": 60e-12}


def square(time, rises, width=PERIOD / 2, edge=50e-12):
    """A 0 to 1.8 V wave with linear edges of `edge`, rising at `rises` and falling `width` later."""
    wave = np.zeros_like(time)
    for start in rises:
        up = np.clip((time - start) / edge, 0, 1)
        down = np.clip((time - start - width) / edge, 0, 1)
        wave = np.maximum(wave, up - down)
    return 1.8 * wave


def write_check(path, errors, vd_from, vd_to, drop=None, double=None):
    """A ten-cycle run's waveforms: ph0 every period from 6.5 ns, ph8 `errors` later at the compared edges, vd moving
    linearly, 1 mA from the supply, and every ADC clock at its own phase (output `drop` misses its sixth pulse,
    output `double` has a second one in its fourth period)."""
    time = np.arange(0, loop.check_end(PERIOD) + 1e-12, 5e-12)
    reference = 6.5e-9 + PERIOD * np.arange(14)
    shifts = np.zeros(reference.size)
    first = int(np.searchsorted(reference, loop.STEP_RELEASE + PERIOD, side="right"))
    shifts[first:first + len(errors)] = errors
    columns = {"v(xdut.ph0)": square(time, reference), "v(xdut.ph8)": square(time, reference + shifts)}
    vd = np.interp(time, [0, time[-1]], [vd_from, vd_to])
    columns |= {"v(xdut.vcnt)": 0.9 + vd / 2, "v(xdut.vcntb)": 0.9 - vd / 2, "i(vsupply)": np.full(time.size, -1e-3)}
    for k in range(1, 9):
        rises = list(reference + (k + 3) * PERIOD / 8)
        if k == drop:
            del rises[first + 5]
        if k == double:
            rises.append(reference[first + 3] + (k + 3) * PERIOD / 8 + PERIOD / 2)
        columns[f"v(clk_adc{k})"] = square(time, sorted(rises), width=PERIOD / 4)
    names = ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def decaying(start, ratio=0.8):
    return start * ratio ** np.arange(loop.CHECK_CYCLES)


def test_late_start_corrected_upwards_is_right(tmp_path):
    found = loop.check_figures(write_check(tmp_path / "late.txt", decaying(60e-12), -0.11, -0.10), VALUES, "late", late=True)
    assert found["check_late_count_errors"] == 0 and found["check_late_right"] == 1
    assert found["check_late_first_error_ps"] == pytest.approx(60, abs=0.5)
    assert found["check_late_last_error_ps"] == pytest.approx(60 * 0.8 ** 9, abs=0.5)
    assert found["check_late_vd_move_mv"] == pytest.approx(10 * 40 / 60, rel=0.01)
    assert found["check_late_power_mw"] == pytest.approx(1.8, rel=1e-3)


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
    with pytest.raises(loop.BenchError):
        loop.check_figures(path, VALUES, "late", late=True)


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


@pytest.mark.parametrize("delay", [0.1e-9, 0.67e-9, 0.99e-9, 1.01e-9, 2.5e-9])
def test_check_run_stops_after_the_last_edge_read(delay):
    # ph0 follows each reference source edge (T/4 + n T) by the replica stage's delay
    edges = PERIOD / 4 + PERIOD * np.arange(20) + delay
    read = edges[edges > loop.STEP_RELEASE + PERIOD][loop.CHECK_CYCLES]
    stop = loop.check_stop(PERIOD)
    after = edges[edges > stop][0]
    assert after >= read and after < loop.check_end(PERIOD)
    assert stop == pytest.approx(57e-9)
