"""Logic bench: its record handling, the harness's helpers, and the d_cosim wrapper's node order."""

import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "logic"), str(ROOT / "benches")]

import harness  # noqa: E402
import logic as bench  # noqa: E402
from kedrin import spice  # noqa: E402


# Gray codes

def test_gray_known_values():
    assert harness.gray(16) == 0b11000
    assert harness.binary(0b11000) == 16
    assert harness.gray(15) == 0b01000
    assert [harness.binary(harness.gray(code)) for code in range(32)] == list(range(32))


def test_gray_steps_flip_one_bit():
    for code in range(31):
        assert bin(harness.gray(code) ^ harness.gray(code + 1)).count("1") == 1


# cases and their records

def test_check_counts_once_with_first_detail():
    case = harness.Case("example")
    case.check("a", False, "first")
    case.check("a", False, "second")
    case.check("b", True)
    assert case.failures == ["a"]
    assert case.checks["a"] == {"failed": 2, "detail": "first"}


def test_case_writes_record_and_fails_on_miss(tmp_path, monkeypatch):
    path = tmp_path / "records.jsonl"
    monkeypatch.setenv("KEDRIN_LOGIC_RECORDS", str(path))
    with harness.Case("good") as case:
        case.check("fine", True)
    with pytest.raises(AssertionError):
        with harness.Case("bad") as case:
            case.check("broken", False, "why")
    with pytest.raises(ZeroDivisionError):
        with harness.Case("crash"):
            1 / 0
    records = bench.case_records(path)
    assert [record["case"] for record in records] == ["good", "bad", "crash"]
    assert records[1]["checks"]["broken"]["failed"] == 1
    assert records[2]["checks"]["runs"]["failed"] == 1


def test_garbled_records_raise(tmp_path):
    path = tmp_path / "records.jsonl"
    with pytest.raises(bench.BenchError):
        bench.case_records(path)
    path.write_text(json.dumps({"case": "x", "checks": {}}) + "\n")
    with pytest.raises(bench.BenchError):
        bench.case_records(path)
    path.write_text("{not json\n")
    with pytest.raises(ValueError):
        bench.case_records(path)


def test_figure_takes_largest_in_either_order():
    records = [{"case": "reference_stop/tt", "figures": {"lock_fall_ns": 120.0}},
               {"case": "reference_stop/ss_hot", "figures": {"lock_fall_ns": 140.0}},
               {"case": "lock_start/tt", "figures": {"lock_us": 9.0}}]
    assert bench.figure(records, "reference_stop", "lock_fall_ns") == 140.0
    assert bench.figure(records[::-1], "reference_stop", "lock_fall_ns") == 140.0
    assert bench.figure(records, "reference_stop", "lock_us") is None


def test_xunit_results(tmp_path):
    path = tmp_path / "results.xml"
    with pytest.raises(bench.BenchError):
        bench.test_results(path)
    path.write_text('<testsuites><testsuite name="t"></testsuite></testsuites>')
    with pytest.raises(bench.BenchError):
        bench.test_results(path)
    path.write_text('<testsuites><testsuite name="t"><testcase name="a"/>'
                    '<testcase name="b"><failure message="m"/></testcase>'
                    '<testcase name="c"><error message="e"/></testcase></testsuite></testsuites>')
    assert bench.test_results(path) == {"a": True, "b": False, "c": False}


# settling after lock

class _Loop:
    period = 4e-9


def _bench(errors, lock_rise, lock_fall=None):
    """A Bench with a recorded run only: one error per period from t = 0."""
    run = object.__new__(harness.Bench)
    run.loop = _Loop()
    run.trace = [((n + 1) * 4e-9, error, 0.0, 4e-9) for n, error in enumerate(errors)]
    run.events = [(lock_rise, "lock", 1)] + ([(lock_fall, "lock", 0)] if lock_fall is not None else [])
    run.outputs = {"lock": 0 if lock_fall is not None else 1}
    return run


def test_settled_since_known_decay():
    # 200 ps decaying by 0.8 a cycle crosses 40 ps (1 % of 4 ns) after 8 cycles
    errors = [200e-12 * 0.8 ** n for n in range(300)]
    run = _bench(errors, lock_rise=1e-9)
    first_inside = next(n for n, error in enumerate(errors) if error <= 40e-12)
    assert run.settled_since(1e-9) == pytest.approx(first_inside * 4e-9)


def test_settled_since_needs_lock_held_and_a_long_stretch():
    errors = [0.0] * 300
    assert _bench(errors, lock_rise=1e-9, lock_fall=2e-7).settled_since(1e-9) is None
    assert _bench([0.0] * 50, lock_rise=1e-9).settled_since(1e-9) is None
    assert _bench([math.nan] * 300, lock_rise=1e-9).settled_since(1e-9) is None


# d_cosim wrapper

def _levels(pattern):
    return ["hi" if bit else "lo" for bit in pattern]


@pytest.mark.skipif(not (shutil.which("iverilog") and shutil.which("ngspice")), reason="needs iverilog and ngspice")
def test_cosim_wrapper_node_order(tmp_path):
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "control"), str(ROOT / "rtl" / "kedrin_ctrl_cosim.sv"),
                    str(ROOT / "rtl" / "kedrin_ctrl.sv")], check=True)

    # reference divider at 250 MHz until 1.5 us; samp reads 0, 0, 1, 1; code6 written to 17; band 2 forced
    edges = ["0 0"]
    for n in range(1, int(1.5e-6 / 32e-9)):
        level = "1.8" if n % 2 else "0"
        edges.append(f"{n * 32e-9:.4e} {'0' if n % 2 else '1.8'} {n * 32e-9 + 0.1e-9:.4e} {level}")
    samp = [0, 0, 1, 1, 0]
    phase, code, force, out_en = [1, 0, 1], [1, 0, 0, 0, 1], [1, 0, 1], [1, 0, 1, 0, 0, 1, 0, 1]
    nodes = ["clock", "reset", "divider"] + _levels(samp) + ["lo", "lo", "write"] + _levels(phase) + _levels(code)
    nodes += _levels(force) + _levels(out_en)
    outputs = [f"q{i}" for i in range(55)]
    times = {"reset": 60e-9, "locked": 1.4e-6, "stopped": 1.9e-6}
    measures = [f"meas tran {name}_{i} find v(o{i}) at={when:.4e}" for name, when in times.items() for i in range(55)]
    deck = "\n".join([
        "* kedrin_ctrl_cosim through d_cosim: node order",
        ".model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)",
        ".model dac dac_bridge(out_low=0 out_high=1.8 t_rise=10p t_fall=10p)",
        f'.model control d_cosim simulation="ivlng" sim_args=["{tmp_path / "control"}"]',
        "vclock clock 0 pulse(0 1.8 10n 0.1n 0.1n 9.9n 20n)",
        "vreset reset 0 pwl(0 0 100n 0 100.1n 1.8)",
        "vdivider divider 0 pwl(" + " ".join(edges) + ")",
        "vwrite write 0 pwl(0 0 300n 0 300.1n 1.8 320n 1.8 320.1n 0)",
        "vlo lo 0 0", "vhi hi 0 1.8",
        "abridge [" + " ".join(nodes) + "] [" + " ".join(f"d{i}" for i in range(30)) + "] adc",
        "acontrol [" + " ".join(f"d{i}" for i in range(30)) + "] [" + " ".join(outputs) + "] control",
        "aout [" + " ".join(outputs) + "] [" + " ".join(f"o{i}" for i in range(55)) + "] dac",
        ".control", "set num_threads=1", "tran 1n 2u", *measures, ".endc", ".end"])
    found = spice.measures(spice.run(deck, tmp_path, "cosim", minutes=2))

    def bits(when):
        return [int(found[f"{when}_{i}"] > 0.9) for i in range(55)]

    gray16 = [0, 0, 0, 1, 1]
    gray17 = [1, 0, 0, 1, 1]
    # band 1, preset, no gates, flags low, every code Gray(16)
    assert bits("reset") == [1, 0, 1, 0] + [0] * 8 + [0, 0, 0] + gray16 * 8
    # band 2 forced and locked, gates as out_en asks, code6 at Gray(17)
    assert bits("locked") == [0, 1, 0, 1] + out_en + [1, 0, 0] + gray16 * 5 + gray17 + gray16 * 2
    # reference gone: lock low, lor high, gates closed, preset on
    assert bits("stopped")[:15] == [0, 1, 1, 0] + [0] * 8 + [0, 1, 0]
