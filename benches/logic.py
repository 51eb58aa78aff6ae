"""Logic bench: the controller's self-checking cases around the loop model, and its reset test, in Icarus."""

import json
import os
import resource
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "logic"
SOURCE = ROOT / "rtl" / "kedrin_ctrl.sv"
TOP = "kedrin_ctrl"
MODULES = ["test_reset", "test_controller"]
SEED = 1


class BenchError(RuntimeError):
    pass


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def test_results(path):
    """{test name: passed} from cocotb's xUnit file."""
    if not path.exists():
        raise BenchError(f"{path} was not written")
    found = {}
    for testcase in ElementTree.parse(path).iter("testcase"):
        found[testcase.get("name")] = testcase.find("failure") is None and testcase.find("error") is None
    if not found:
        raise BenchError(f"{path} lists no test")
    return found


def case_records(path):
    if not path.exists():
        raise BenchError(f"{path} was not written")
    records = [json.loads(line) for line in path.read_text().splitlines() if line.strip()]
    for record in records:
        if not {"case", "checks", "figures", "notes"} <= set(record):
            raise BenchError(f"garbled case record in {path}: {record}")
    return records


def simulate(runner, module, folder):
    """Run one cocotb module; every test must leave a record, and the records must agree with cocotb's verdicts."""
    records_path = folder / f"{module}.jsonl"
    records_path.unlink(missing_ok=True)
    os.environ["KEDRIN_LOGIC_RECORDS"] = str(records_path)
    results = runner.test(test_module=module, hdl_toplevel=TOP, build_dir=folder / "sim_build", test_dir=folder / module,
                          results_xml=str(folder / f"{module}.xml"), seed=SEED, log_file=folder / f"{module}.log")
    tests = test_results(Path(results))
    records = case_records(records_path)
    if len(records) != len(tests):
        raise BenchError(f"{module}: {len(tests)} tests but {len(records)} case records (see {folder / module}.log)")
    failed_tests = sum(not passed for passed in tests.values())
    failed_records = sum(any(check["failed"] for check in record["checks"].values()) for record in records)
    if failed_tests != failed_records:
        raise BenchError(f"{module}: {failed_tests} tests failed but {failed_records} cases hold a failed check")
    return records


def figure(records, prefix, name):
    """Largest value of a figure over the cases whose names begin with prefix, or None."""
    values = [record["figures"][name] for record in records if record["case"].startswith(prefix) and name in record["figures"]]
    return max(values) if values else None


def main():
    from cocotb_tools.runner import get_runner

    folder = work_folder()
    sys.path[:0] = [str(LOGIC), str(ROOT)]
    runner = get_runner("icarus")
    runner.build(sources=[SOURCE], hdl_toplevel=TOP, build_dir=folder / "sim_build", timescale=("1ns", "1ps"),
                 always=True, log_file=folder / "build.log")

    records = []
    for module in MODULES:
        records += simulate(runner, module, folder)

    print(f"cases run: {len(records)}")
    misses = 0
    for record in records:
        failed = {name: check for name, check in record["checks"].items() if check["failed"]}
        misses += len(failed)
        print(f"  {record['case']}: {'missed ' + ', '.join(failed) if failed else 'passed'} ({len(record['checks'])} checks)")
        for name, check in failed.items():
            print(f"    miss {name} ({check['failed']} times), first: {check['detail']}")
        for note in record["notes"]:
            print(f"    note: {note}")

    unknown = figure(records, "reset", "unknown_outputs")
    if unknown is None:
        raise BenchError("the reset test gave no count of unknown outputs")
    print(f"failures = {misses}")
    print(f"unknown_outputs = {unknown}")

    # A case that misses may leave its figure out; the miss is already counted above.
    for name, prefix, key in [("lock_fall_ns", "reference_stop", "lock_fall_ns"),
                              ("lock_time_max_us", "lock_start", "lock_us"),
                              ("retry_us", "below_every_band", "retry_us")]:
        value = figure(records, prefix, key)
        print(f"{name} = {value:.4g}" if value is not None else f"{name}: not measured, its case missed")
    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {sum(part.ru_utime + part.ru_stime for part in usage):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, RuntimeError, OSError, ValueError, KeyError, SystemExit) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
