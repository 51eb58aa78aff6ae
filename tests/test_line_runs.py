"""Line bench: the sweep's points, set by alter, and the stop of each run once ph8 has crossed."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import line as line_bench  # noqa: E402

VALUES = {"vdd": 1.8, "vcm": 0.9, "tedge": 60e-12, "vwin": 0.25, "vlock": 0.2}


def stage(band, vd):
    return (0.3e-9 + 0.1e-9 * band) * np.exp(-0.8 * vd)


def fake_run(folder, runs):
    """Stands in for spice.run: writes each point's taps as ideal edges, cut where its stop condition holds."""

    def run(text, where, name, minutes=None):
        control = text[text.index(".control"):]
        runs.append(control)
        levels, point = {}, {}
        for line in control.splitlines():
            words = line.split()
            if line.startswith("alter "):
                levels[words[1]] = float(words[-1])
            elif line.startswith("stop when"):
                point["stop"] = line
            elif line.startswith("wrdata"):
                band = int(levels["vb0"] < 0.9) + 2 * int(levels["vb1"] < 0.9)
                write(Path(where) / words[1], stage(band, levels["vcnt"] - levels["vcntb"]), point["stop"])
            elif words[:1] in (["reset"], ["alterparam"]):
                raise AssertionError(f"the sweep reloads the circuit: {line}")
        return ""

    return run


def write(path, delay, stop):
    time = np.arange(0, 41e-9, 5e-12)

    def pulse(shift):
        rise = np.clip((time - 1e-9 - shift) / 60e-12, 0, 1)
        fall = np.clip((time - 21.06e-9 - shift) / 60e-12, 0, 1)
        return 1.8 * (rise - fall)

    waves = {"v(in)": pulse(0), "v(ph0)": pulse(0.2e-9)}
    waves |= {f"v(ph{k})": pulse(0.2e-9 + k * delay) for k in range(1, 9)}
    after = re.search(r"time > (\S+)", stop)
    above = re.search(r"v\(ph8\) > (\S+)", stop)
    below = re.search(r"v\(ph8\) < (\S+)", stop)
    if above:
        held = waves["v(ph8)"] > float(above[1])
    else:
        held = (time > float(after[1])) & (waves["v(ph8)"] < float(below[1]))
    end = np.argmax(held) + 1 if held.any() else time.size
    names = ["time"] + list(waves)
    rows = np.column_stack([time] + list(waves.values()))[:end]
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


@pytest.fixture
def runs(monkeypatch, tmp_path):
    found = []
    monkeypatch.setattr(line_bench.spice, "run", fake_run(tmp_path, found))
    return found


def test_sweep_sets_points_by_alter_and_reads_both_edges(runs, tmp_path):
    vds, table = line_bench.sweep("header", "netlist", tmp_path, VALUES)
    assert vds == pytest.approx(np.linspace(-0.25, 0.25, 11))
    for band in line_bench.BANDS:
        for index, vd in enumerate(vds):
            expected = [k * stage(band, vd) for k in range(1, 9)]
            assert table[band, index]["rise"] == pytest.approx(expected, abs=0.5e-12)
            assert table[band, index]["fall"] == pytest.approx(expected, abs=0.5e-12)
            assert table[band, index]["duty"]["rise"][-1] == pytest.approx(0.2e-9 + expected[-1], abs=0.5e-12)
    control = runs[0].splitlines()
    assert control.count("stop when time > 2.106e-08 when v(ph8) < 0.45") == 44
    assert control.count("delete all") == 44
    assert "alter vcnt dc = 0.775" in control and "alter vcntb dc = 1.025" in control
    assert "alter vb0 dc = 0" in control and "alter vb1 dc = 1.8" in control


def test_rise_only_sweep_stops_after_the_rising_edge(runs, tmp_path):
    vds, delays = line_bench.edge_delays("header", "netlist", tmp_path, VALUES)
    assert vds == pytest.approx([-0.2, 0, 0.2])
    for band in line_bench.BANDS:
        assert delays[band] == pytest.approx([8 * stage(band, vd) for vd in vds], abs=0.5e-12)
    assert delays[3][0] > delays[3][2] > delays[0][2]
    control = runs[0].splitlines()
    assert control.count("stop when v(ph8) > 1.35") == 12
    for path in tmp_path.glob("sweep_b*_v*.txt"):
        assert float(path.read_text().splitlines()[-1].split()[0]) < 10e-9


def test_sweep_fails_when_ph8_never_rises(runs, tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "stage", lambda band, vd: 5e-9)
    with pytest.raises(ValueError, match="ph8 has no rise"):
        line_bench.edge_delays("header", "netlist", tmp_path, VALUES)
