"""Gap case: its timeline, its reference and the pulse widths it reads."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import gap_case  # noqa: E402
import loop  # noqa: E402

VDD = 1.8


def clock(time, rises, width):
    """A clean clock, high for `width` after each rise, with 20 ps edges."""
    value = np.zeros_like(time)
    for rise in rises:
        value = np.maximum(value, np.clip(np.minimum(time - rise, rise + width + 20e-12 - time) / 20e-12, 0, 1))
    return VDD * value


def outputs(time, period, highs):
    return {f"v(clk_adc{k})": clock(time, np.arange(1, 12) * period + k * period / 8, highs[k - 1]) for k in range(1, 9)}


@pytest.mark.parametrize("frequency", [200e6, 250e6, 300e6])
def test_timeline_leaves_out_pulses_after_the_release(frequency):
    period = 1 / frequency
    for missing in (1, 2, 3, 7):
        indices, start, end = gap_case.timeline(period, missing)
        assert len(indices) == missing and list(indices) == list(range(indices[0], indices[0] + missing))
        assert start == pytest.approx(period / 4 + indices[0] * period)
        # SETTLE whole reference pulses run between the release and the gap, AFTER after it
        released = [n for n in range(indices[0]) if period / 4 + n * period > loop.STEP_RELEASE]
        assert len(released) == gap_case.SETTLE
        assert end == pytest.approx(period / 4 + (indices[-1] + 1 + gap_case.AFTER + 0.75) * period)


def test_reference_leaves_out_exactly_the_missing_pulses():
    period = 4e-9
    text = loop.reference_pwl(period, 20 * period, 1.0, 0.0, 60e-12, missing=(3, 4))
    rises = [float(point.split()[0]) for point in text.split("(", 1)[1].rstrip(")").split("\n+ ")
             if point.split()[1] == "{vdd}"][::2]
    expected = [period / 4 + n * period for n in range(20) if n not in (3, 4)]
    assert np.allclose(np.array(rises) - 60e-12, expected)


def test_shortest_reads_high_and_low_pulses_in_both_orders():
    period, time = 4e-9, np.linspace(0, 50e-9, 50001)
    widths = [2e-9] * 8
    widths[2] = 1.7e-9
    high, low, runts = gap_case.shortest(time, outputs(time, period, widths), VDD, 0.0)
    assert high == pytest.approx(1.7e-9, abs=2e-12)
    assert low == pytest.approx(period - 2e-9, abs=2e-12)
    assert runts == 0

    widths = [2e-9] * 8
    widths[6] = 2.4e-9
    high, low, _ = gap_case.shortest(time, outputs(time, period, widths), VDD, 0.0)
    assert high == pytest.approx(2e-9, abs=2e-12)
    assert low == pytest.approx(period - 2.4e-9, abs=2e-12)


def test_shortest_reads_only_after_its_start_and_counts_runts():
    period, time = 4e-9, np.linspace(0, 50e-9, 50001)
    waves = outputs(time, period, [2e-9] * 8)
    early = (time > 2e-9) & (time < 2.1e-9)
    waves["v(clk_adc5)"][early] = 0.5 * VDD
    assert gap_case.shortest(time, waves, VDD, 0.0)[2] == 1
    assert gap_case.shortest(time, waves, VDD, 3e-9)[2] == 0


def test_shortest_fails_without_an_output():
    period, time = 4e-9, np.linspace(0, 50e-9, 5001)
    waves = outputs(time, period, [2e-9] * 8)
    del waves["v(clk_adc8)"]
    with pytest.raises(ValueError, match="clk_adc8"):
        gap_case.shortest(time, waves, VDD, 0.0)
