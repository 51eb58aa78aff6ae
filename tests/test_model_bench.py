"""Model bench: how many of its block simulations run at once, the line sweep's runs and the control nodes."""

import re
import sys
import threading
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import model as model_bench  # noqa: E402

VALUES = {"vdd": 1.8, "vwin": 0.25, "vlock": 0.15, "fref": 250e6}


class Stop(RuntimeError):
    pass


def busy_blocks(monkeypatch):
    """Stand-ins for the block simulations that record how many run at once; the detector's raises Stop."""
    lock, state = threading.Lock(), {"now": 0, "most": 0, "calls": []}

    def simulate(name, result):
        with lock:
            state["now"] += 1
            state["most"] = max(state["most"], state["now"])
            state["calls"].append(name)
        time.sleep(0.05)
        with lock:
            state["now"] -= 1
        return result

    vd = np.linspace(-0.25, 0.25, 5)
    monkeypatch.setattr(model_bench.spice, "kit_cells", lambda *args: None)
    monkeypatch.setattr(model_bench, "line_sweep", lambda *args: simulate("line", {band: ([], []) for band in args[5]}))
    monkeypatch.setattr(model_bench, "pump_currents", lambda *args: simulate("pump", (vd, vd + 1, vd + 1, vd)))
    monkeypatch.setattr(model_bench, "comparator_trips", lambda *args: simulate("trips", {}))
    monkeypatch.setattr(model_bench, "control_nodes", lambda *args: simulate("control", ([], [], 0.0, 1e-9)))

    def transfer(*args):
        simulate("transfer", None)
        raise Stop

    monkeypatch.setattr(model_bench, "transfer", transfer)
    return state


@pytest.mark.parametrize("workers", [1, 2])
def test_measure_runs_at_most_its_workers_at_once(monkeypatch, workers):
    state = busy_blocks(monkeypatch)
    with pytest.raises(Stop):
        model_bench.measure(None, None, None, VALUES, bands=[0, 1, 2, 3], workers=workers)
    assert state["most"] == workers
    assert sorted(state["calls"]) == sorted(["line", "line", "pump", "trips", "control", "transfer"])


def test_measure_for_one_band_sweeps_it_once(monkeypatch):
    state = busy_blocks(monkeypatch)
    with pytest.raises(Stop):
        model_bench.measure(None, None, None, VALUES, bands=[2], workers=1)
    assert state["calls"].count("line") == 1 and state["most"] == 1


def test_measure_with_no_workers_fails(monkeypatch):
    state = busy_blocks(monkeypatch)
    with pytest.raises(ValueError):
        model_bench.measure(None, None, None, VALUES, bands=[0], workers=0)
    assert not state["calls"]


# line sweep and control nodes on a stand-in simulator

LINE_VALUES = {"vdd": 1.8, "vcm": 0.9, "tedge": 60e-12, "vwin": 0.25, "vlock": 0.2}


def stage(band, vd):
    return (0.3e-9 + 0.1e-9 * band) * np.exp(-0.8 * vd)


def line_run(runs):
    """Stands in for spice.run on the line sweep: ideal edges for each run's pulse, cut where its stop holds."""

    def run(text, folder, name, minutes=None):
        control = text[text.index(".control"):]
        runs.append(control)
        levels = {}
        for line in control.splitlines():
            words = line.split()
            if line.startswith("alter @vsrc[pulse]"):
                levels["start"], levels["edge"], levels["width"] = float(words[6]), float(words[7]), float(words[9])
            elif line.startswith("alter "):
                levels[words[1]] = float(words[-1])
            elif line.startswith("stop when"):
                levels["stop"] = line
            elif line.startswith("wrdata"):
                band = int(levels["vb0"] < 0.9) + 2 * int(levels["vb1"] < 0.9)
                write_line(Path(folder) / words[1], stage(band, levels["vcnt"] - levels["vcntb"]), levels, levels["stop"])
            elif words[:1] in (["reset"], ["alterparam"]):
                raise AssertionError(f"the sweep reloads the circuit: {line}")
        return ""

    return run


def write_line(path, delay, pulse_source, stop):
    time = np.arange(0, 60e-9, 5e-12)
    start, edge, width = pulse_source["start"], pulse_source["edge"], pulse_source["width"]

    def pulse(shift):
        rise = np.clip((time - start - shift) / edge, 0, 1)
        fall = np.clip((time - start - edge - width - shift) / edge, 0, 1)
        return 1.8 * (rise - fall)

    waves = {"v(in)": pulse(0), "v(ph0)": pulse(0.2e-9)}
    waves |= {f"v(ph{k})": pulse(0.2e-9 + k * delay) for k in range(1, 9)}
    held = time > float(re.search(r"time > (\S+)", stop)[1])
    for node, level in re.findall(r"when (v\(\w+\)) < (\S+)", stop):
        held &= waves[node] < float(level)
    end = np.argmax(held) + 1 if held.any() else time.size
    rows = np.column_stack([time] + list(waves.values()))[:end]
    path.write_text(" ".join(["time", *waves]) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_line_sweep_reads_both_edges_of_every_run(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(model_bench.spice, "run", line_run(runs))
    vds = np.linspace(-0.35, 0.35, 15)
    table = model_bench.line_sweep("header", "netlist", tmp_path, LINE_VALUES, vds, [0, 3], "sweep")
    for band in (0, 3):
        rise, fall = table[band]
        for index, vd in enumerate(vds):
            expected = [k * stage(band, vd) for k in range(1, 9)]
            assert rise[index] == pytest.approx(expected, abs=0.5e-12)
            assert fall[index] == pytest.approx(expected, abs=0.5e-12)
    assert table[3][0][0][-1] > table[3][0][-1][-1] > table[0][0][-1][-1]


def test_line_sweep_stops_each_run_after_ph8_falls(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(model_bench.spice, "run", line_run(runs))
    vds = np.linspace(-0.35, 0.35, 15)
    model_bench.line_sweep("header", "netlist", tmp_path, LINE_VALUES, vds, [3], "sweep")
    slow, inner = (control.splitlines() for control in runs)
    for control, count in ((slow, 1), (inner, 14)):
        widths = [float(line.split()[9]) for line in control if line.startswith("alter @vsrc[pulse]")]
        stops = [line for line in control if line.startswith("stop when")]
        assert len(widths) == len(stops) == control.count("delete all") == count
        for width, stop in zip(widths, stops):
            assert float(re.search(r"time > (\S+) ", stop)[1]) == model_bench.LINE_START + 60e-12 + width
            assert all(f"when v(ph{k}) < 0.45" in stop for k in range(9))
    assert widths[0] == pytest.approx(4 * stage(3, -0.35), rel=1e-5)

    # The inner runs' input falls before ph8 rises, so only a stop on every tap keeps their falling edge.
    paths = sorted(tmp_path.glob("sweep*_b3_v*.txt"))
    assert len(paths) == 15
    for path in paths:
        index = int(path.stem.split("_v")[1])
        end = float(path.read_text().splitlines()[-1].split()[0])
        width = 20e-9 if index == 0 else 4 * stage(3, -0.35)
        assert 0.3e-9 < end - model_bench.LINE_START - width - 8 * stage(3, vds[index]) < 0.32e-9


def test_line_sweep_fails_when_ph8_never_falls(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(model_bench.spice, "run", line_run(runs))
    monkeypatch.setattr(sys.modules[__name__], "stage", lambda band, vd: 7e-9)
    with pytest.raises(ValueError, match="no fall edge"):
        model_bench.line_sweep("header", "netlist", tmp_path, LINE_VALUES, np.linspace(-0.35, 0.35, 15), [0], "sweep")


def control_run(runs, caps, tau=4e-9, level=0.19):
    """Stands in for spice.run on the control decks: a table of C at each vd, and an exponential preset."""

    def run(text, folder, name, minutes=None):
        runs[name] = text
        if name == "model_admittance":
            points = [float(word) for word in re.search(r"foreach point (.*)", text)[1].split()]
            return "\n".join(f"cap {vd:.6f} {frequency:g} {cap:g}" for vd, cap in zip(points, caps)
                             for frequency in (2e5, 5e5, 2e6))
        time = np.arange(0, 40.01e-9, 20e-12)
        vd = np.where(time < 1e-9, -0.25, level - (level + 0.25) * np.exp(-(time - 1e-9) / tau))
        (Path(folder) / "model_preset.txt").write_text("time vd\n" + "\n".join(f"{t:.9e} {v:.9e}" for t, v in zip(time, vd)))
        return ""

    return run


def test_control_nodes_reads_each_capacitance_and_the_preset(monkeypatch, tmp_path):
    runs = {}
    monkeypatch.setattr(model_bench.spice, "run", control_run(runs, [2.2e-12, 2.0e-12, 2.4e-12]))
    vds, caps, level, tau = model_bench.control_nodes("header", "netlist", tmp_path, LINE_VALUES | {"vdd": 1.8})
    assert vds == pytest.approx([-0.25, 0, 0.25])
    assert caps == pytest.approx([2.2e-12, 2.0e-12, 2.4e-12])
    assert level == pytest.approx(0.19, abs=1e-4)
    assert tau == pytest.approx(4e-9, rel=0.01)

    admittance, preset = runs["model_admittance"], runs["model_preset"]
    assert "alter vvd dc = $point" in admittance
    assert not re.search(r"(?m)^\s*(reset|tran|alterparam)\b", admittance)
    assert "Xpumpb" not in admittance and "Xpumpa" not in preset and "Vvd" not in preset
    assert ".ic v(vcntb)=0.775000 v(vcntbb)=1.025000" in preset


def test_control_nodes_fails_without_a_capacitance(monkeypatch, tmp_path):
    monkeypatch.setattr(model_bench.spice, "run", control_run({}, [2.2e-12, 0.0, 2.4e-12]))
    with pytest.raises(model_bench.spice.SimulationError, match="no positive capacitance"):
        model_bench.control_nodes("header", "netlist", tmp_path, LINE_VALUES | {"vdd": 1.8})


def test_control_nodes_fails_when_the_preset_never_moves(monkeypatch, tmp_path):
    monkeypatch.setattr(model_bench.spice, "run", control_run({}, [2.2e-12, 2.0e-12, 2.4e-12], level=-0.25))
    with pytest.raises(model_bench.spice.SimulationError, match="preset run"):
        model_bench.control_nodes("header", "netlist", tmp_path, LINE_VALUES | {"vdd": 1.8})


def pump_log(points, skip=0):
    """A pump run's log: 36 uA up, 30 uA down and a 2 nA leak that lowers vd, at each vd point and switch state."""
    rows = []
    for point in np.linspace(-1, 1, points):
        idle = (-2e-9, 2e-9)
        for state, (line, lineb) in enumerate((idle, (idle[0] + 36e-6, idle[1] - 36e-6), (idle[0] - 30e-6, idle[1] + 30e-6))):
            rows.append(f"row {point:.6f} {state} {line:.6e} {lineb:.6e} {0.25 * point:.6e}")
    return "\n".join(rows[skip:])


def test_pump_currents_reads_up_down_and_leak(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(model_bench.spice, "run", lambda text, *args: decks.append(text) or pump_log(model_bench.pump_bench.POINTS))
    vd, up, down, leak = model_bench.pump_currents("header", "netlist", tmp_path, LINE_VALUES)
    assert vd == pytest.approx(np.linspace(-0.25, 0.25, model_bench.pump_bench.POINTS))
    assert up == pytest.approx(36e-6) and down == pytest.approx(30e-6) and leak == pytest.approx(2e-9)
    assert decks[0].count("\nop\n") == 3 * model_bench.pump_bench.POINTS
    assert "Xa up dn pr vcnta vcntba" in decks[0] and "Xb " not in decks[0]


@pytest.mark.parametrize("log", [pump_log(9, skip=1), pump_log(9).replace(" 0 ", " 0 1 ", 1)])
def test_pump_currents_fails_on_a_short_or_garbled_table(monkeypatch, tmp_path, log):
    monkeypatch.setattr(model_bench.pump_bench, "POINTS", 9)
    monkeypatch.setattr(model_bench.spice, "run", lambda *args: log)
    with pytest.raises(model_bench.spice.SimulationError):
        model_bench.pump_currents("header", "netlist", tmp_path, LINE_VALUES)
