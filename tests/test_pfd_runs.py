"""Detector bench: the release runs' length and the sources that each run sets."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import pfd  # noqa: E402


def third_comparison_end(release, factor, pulse=0.1):
    """Periods from 0 to the end of the third comparison: E0 at the rise after the first fall after release."""
    fall = int(release - 0.5) + 1.5
    first = fall + 0.5
    return first + 2 + max(factor, 1) + pulse


@pytest.mark.parametrize("factor", [0.3, 0.995, 1.005, 1.7])
@pytest.mark.parametrize("phase", [0.0, 0.38, 0.52, 0.99])
def test_run_cycles_cover_the_third_comparison(phase, factor):
    release = pfd.HOLD + phase
    cycles = pfd.run_cycles(release, factor)
    assert cycles >= third_comparison_end(release, factor) + 0.5
    assert cycles <= third_comparison_end(release, factor) + 3


def test_run_cycles_known():
    assert pfd.run_cycles(2.35, 0.3) == 8
    assert pfd.run_cycles(2.28, 1.7) == 8
    assert pfd.run_cycles(2.31, 1.7) == 9
    assert pfd.run_cycles(5.0, 2.0) == 11


def vector(lines, name, count):
    """The numbers of the count-th alter of name, in order."""
    found = [line for line in lines if line.startswith(f"alter {name} = ")]
    return [float(word) for word in found[count].split("[")[-1].rstrip(" ]").split()]


def test_control_sets_every_source_by_alter():
    runs = [("first", 4e-9, 1.2e-9, 9.4e-9, 1, 8), ("second", 1 / 300e6, 4.3e-9, 7.3e-9, 5.76e-8, 9)]
    lines = pfd.control(runs, ["v(up)", "v(dn)"], 1.8, 60e-12).splitlines()
    assert "reset" not in lines and not any(line.startswith("alterparam") for line in lines)
    assert vector(lines, "@vref[pulse]", 0) == pytest.approx([0, 1.8, 0, 60e-12, 60e-12, 1.94e-9, 4e-9], rel=1e-12, abs=0)
    assert vector(lines, "@vref[pulse]", 1) == pytest.approx([0, 1.8, 0, 60e-12, 60e-12, 1.606665e-9, 3.33333e-9], rel=1e-12, abs=0)
    assert vector(lines, "@ven[pwl]", 0) == pytest.approx([0, 0, 9.4e-9, 0, 9.46e-9, 1.8, 1, 1.8, 1 + 60e-12, 0], rel=1e-12, abs=0)
    assert vector(lines, "@ven[pwl]", 1) == pytest.approx([0, 0, 7.3e-9, 0, 7.36e-9, 1.8, 5.76e-8, 1.8, 5.766e-8, 0], rel=1e-12, abs=0)
    tds = [float(line.split("=")[1]) for line in lines if line.startswith("alter @tline[td] = ")]
    assert tds == [1.2e-9, 4.3e-9]
    first, second = lines.index("wrdata first.txt v(up) v(dn)"), lines.index("wrdata second.txt v(up) v(dn)")
    assert lines[first - 1] == "tran 2e-11 3.2e-08 0 2e-11"
    assert lines[second - 1] == "tran 1.667e-11 3e-08 0 1.667e-11"
    assert first < lines.index("alter @tline[td] = 4.3e-09") < second
    assert lines[-2:] == [".endc", ".end"]
