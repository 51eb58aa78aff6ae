"""Interp bench: the stops of its one run."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import interp  # noqa: E402

PERIOD = 4e-9
VDD = 1.8


class FakeSession:
    """Keeps the commands and answers each stop with a two-point waveform file."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.sent = []

    def send(self, *commands):
        self.sent.append(commands)
        for command in commands:
            if command.startswith("wrdata "):
                names = command.split()[2:]
                rows = ["time " + " ".join(names), "0 " + " ".join("0" for _ in names), "1e-9 " + " ".join("1" for _ in names)]
                (self.folder / command.split()[1]).write_text("\n".join(rows) + "\n")
        return ""


def stops(session):
    return [command for commands in session.sent for command in commands if command.startswith("stop ")]


def test_finish_waits_for_output_one_from_the_reference_fall(tmp_path):
    session = FakeSession(tmp_path)
    run = interp.Run(session, PERIOD, VDD, 0.9)
    run.finish()
    fall = interp.edge_time(interp.FINAL + 1, PERIOD) + PERIOD / 2
    assert fall == pytest.approx(83e-9)
    assert stops(session) == [f"stop when time > {fall:.6e} when v(clk_adc1) > 0.9"]
    assert ["resume"] == [command for command in session.sent[0] if command == "resume"]


def test_finish_stop_lies_on_the_reference_fall():
    # the reference pulse starts its fall at T/4 + nT + T/2, which is a breakpoint of the source
    line = next(text for text in interp.DECK.read_text().splitlines() if text.startswith("Vref "))
    assert line.split("pulse(")[1].split() == ["0", "{vdd}", "{period/4}", "{tedge}", "{tedge}", "{period/2-tedge}", "{period})"]
    when = interp.edge_time(interp.FINAL + 1, PERIOD) + PERIOD / 2
    assert (when - PERIOD / 4) / PERIOD == pytest.approx(interp.FINAL + 1.5, abs=1e-9)


def test_plain_stops_keep_their_time_alone(tmp_path):
    session = FakeSession(tmp_path)
    run = interp.Run(session, PERIOD, VDD, 0.9)
    run.until(2, 0.5, first=True)
    assert stops(session) == [f"stop when time > {interp.edge_time(2, PERIOD) + PERIOD / 2:.6e}"]
    assert any(command.startswith("tran ") for command in session.sent[0])
