"""Buffer bench: what the gated run keeps."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import buffer  # noqa: E402


def control_lines(period=4e-9):
    schedule, windows = buffer.plan(period, 1.8, 100e-12)
    text = buffer.deck("header.spice", "cells.spice", period, schedule, ["Bph1 ph1 0 V=0"], windows["end"])
    return text.split(".control", 1)[1].splitlines()


def test_gated_run_saves_exactly_what_it_writes():
    lines = control_lines()
    save = next(index for index, line in enumerate(lines) if line.startswith("save "))
    tran = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    written = next(line for line in lines if line.startswith("wrdata ")).split()[2:]
    assert save < tran
    assert lines[save].split()[1:] == written == list(buffer.WAVES)


def level(track, when):
    return [value for time, value in track if time <= when][-1]


def changes(track):
    return [time for time, _ in track[1::2]]


def code(schedule, prefix, when):
    word = sum(level(schedule.points[f"{prefix}{bit}"], when) << bit for bit in range(5))
    for shift in (1, 2, 4):
        word ^= word >> shift
    return word


def test_every_clamp_step_and_gate_offset_is_scheduled_with_the_gate_open():
    for period in (1 / 200e6, 4e-9, 1 / 300e6):
        schedule, windows = buffer.plan(period, 1.8, 100e-12)
        gate = schedule.points["gate"]
        moves = sorted({time for prefix in ("ga", "gb") for bit in range(5)
                        for time in changes(schedule.points[f"{prefix}{bit}"]) if time > windows["gated_from"]})
        steps = 0
        for when in moves:
            settled = when + 200e-12
            if level(gate, settled):
                assert abs(code(schedule, "ga", settled) - code(schedule, "gb", settled)) <= buffer.CLAMP
                steps += 1
        assert steps == 2 * len(buffer.PAIRS) * (buffer.UNIFORM + buffer.FINE)

        first = windows["power"][0] - (2 * buffer.GATE_OFFSETS + 0.5) * period
        toggles = [time for time in changes(gate) if first < time < windows["power"][0]]
        phases = sorted(round(time / period % 1 * buffer.GATE_OFFSETS) % buffer.GATE_OFFSETS for time in toggles)
        assert phases == list(range(buffer.GATE_OFFSETS))


@pytest.mark.parametrize("period", [1 / 200e6, 4e-9, 1 / 300e6])
def test_run_ends_after_the_stop_with_the_gate_shut(period):
    schedule, windows = buffer.plan(period, 1.8, 100e-12)
    assert windows["power"][1] < windows["stop"] < windows["end"]
    assert level(schedule.points["gate"], windows["stop"]) == 1
    assert level(schedule.points["gate"], windows["end"]) == 0
    # after the stop only the gate's fall, 1 ns later
    late = [time for track in schedule.points.values() for time in changes(track) if time >= windows["stop"]]
    assert late == [pytest.approx(windows["stop"] + 1e-9)]


def test_return_case_has_a_lock_point_at_any_reference():
    assert buffer.lock_frequencies(250e6) == list(buffer.FREQUENCIES)
    assert buffer.lock_frequencies(200e6) == [200e6, *buffer.FREQUENCIES]
