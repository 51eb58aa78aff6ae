from pathlib import Path

import numpy as np
import pytest

from kedrin import waveform


def square(period=4e-9, delay=0.0, stop=20e-9, edge=50e-12, step=5e-12):
    time = np.arange(0, stop, step)
    phase = np.mod(time - delay, period)
    ramp = np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1)
    return time, 1.8 * ramp


def test_rising_edges_of_known_clock():
    time, value = square(delay=1e-9)
    rises = waveform.crossings(time, value, 0.9, "rise")
    assert rises[0] == pytest.approx(1e-9 + 25e-12, abs=1e-13)
    assert waveform.period(rises) == pytest.approx(4e-9, rel=1e-6)


def test_falling_edges_are_not_rising():
    time, value = square(delay=1e-9)
    falls = waveform.crossings(time, value, 0.9, "fall")
    assert falls[0] == pytest.approx(3e-9 + 25e-12, abs=1e-13)
    both = waveform.crossings(time, value, 0.9, "both")
    assert both.size == waveform.crossings(time, value, 0.9, "rise").size + falls.size


def test_following_gives_signed_order():
    early, late = np.array([1e-9, 5e-9]), np.array([1.3e-9, 5.3e-9])
    assert waveform.following(early, late) == pytest.approx([0.3e-9, 0.3e-9])
    backwards = waveform.following(late, early)
    assert backwards[0] == pytest.approx(3.7e-9)
    assert np.isnan(backwards[1])


def test_average_of_known_ramp():
    time = np.linspace(0, 1e-6, 1001)
    assert waveform.average(time, 2 * time / 1e-6, 0, 1e-6) == pytest.approx(1.0)
    assert waveform.average(time, 2 * time / 1e-6, 0.5e-6, 1e-6) == pytest.approx(1.5)


def test_average_outside_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        waveform.average(time, time, 0, 2e-6)


def test_bad_inputs_fail(tmp_path):
    with pytest.raises(ValueError):
        waveform.crossings([0, 1], [0, float("nan")], 0.5)
    with pytest.raises(ValueError):
        waveform.crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(ValueError):
        waveform.period([1.0])
    with pytest.raises(FileNotFoundError):
        waveform.load(tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n0 0\n1e-9 abc\n2e-9 1\n")
    with pytest.raises(ValueError):
        waveform.load(garbled)
    headless = tmp_path / "headless.txt"
    headless.write_text("0 0\n1e-9 1\n2e-9 1\n")
    with pytest.raises(ValueError):
        waveform.load(headless)


def test_load_reads_named_vectors(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) v(b)\n 0 0 1.8\n 1e-9 0.9 0.9\n 2e-9 1.8 0\n")
    time, vectors = waveform.load(path)
    assert time.tolist() == [0, 1e-9, 2e-9]
    assert vectors["v(b)"].tolist() == [1.8, 0.9, 0]


# rawfile reader
CASES = Path(__file__).resolve().parent / "cases"


def test_rawfile_of_resistor_divider_noise():
    frequency, vectors = waveform.load_raw(CASES / "divider_noise.raw")
    assert frequency == pytest.approx([1e3, 1e4, 1e5])
    boltzmann, kelvin = 1.380649e-23, 300.15
    assert vectors["onoise_spectrum"] == pytest.approx(np.sqrt(4 * boltzmann * kelvin * 500), rel=1e-4)
    assert vectors["inoise_spectrum"] == pytest.approx(2 * vectors["onoise_spectrum"])
    assert "frequency" not in vectors


def garbled(tmp_path, old, new):
    text = (CASES / "divider_noise.raw").read_text().replace(old, new, 1)
    path = tmp_path / "garbled.raw"
    path.write_text(text)
    return path


@pytest.mark.parametrize("old, new", [("No. Points: 3", "No. Points: 4"), ("No. Variables: 3", "No. Variables: 2"),
                                      ("Flags: real", "Flags: complex"), ("Values:", "Numbers:"),
                                      ("2.878894417230337e-09", "2.87889x417230337e-09"), (" 1\t1.0", " 2\t1.0")])
def test_garbled_rawfile_fails(tmp_path, old, new):
    with pytest.raises(ValueError):
        waveform.load_raw(garbled(tmp_path, old, new))


def test_missing_rawfile_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        waveform.load_raw(tmp_path / "none.raw")
