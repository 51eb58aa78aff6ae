"""Model bench: how many of its block simulations run at once."""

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
