"""Buffer bench: what the gated run keeps."""

import sys
from pathlib import Path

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

