import pytest

from kedrin import events

DUMP = """$date today $end
$version ngspice 45 $end
$timescale 1 fs $end
$var wire 1 ! d_lock $end
$var wire 1 " d_preset $end
$var wire 1 $ d_code1_0 $end
$enddefinitions $end
$dumpvars
x!
1"
0$
$end
#20300000
0!
#150300000
0"
#480300000
1!
#900300000
0!
"""


def write(tmp_path, text=DUMP):
    path = tmp_path / "loop.vcd"
    path.write_text(text)
    return path


def test_changes_in_seconds(tmp_path):
    changes = events.load(write(tmp_path))
    assert changes["d_lock"] == [(0.0, "x"), (pytest.approx(20.3e-9), "0"), (pytest.approx(480.3e-9), "1"),
                                 (pytest.approx(900.3e-9), "0")]
    assert changes["d_code1_0"] == [(0.0, "0")]


def test_rise_and_fall_are_not_swapped(tmp_path):
    changes = events.load(write(tmp_path))
    assert events.edges(changes, "d_lock", "1") == [pytest.approx(480.3e-9)]
    assert events.edges(changes, "d_lock", "0") == [pytest.approx(20.3e-9), pytest.approx(900.3e-9)]
    assert events.edges(changes, "d_preset", "0") == [pytest.approx(150.3e-9)]


def test_timescale_is_applied(tmp_path):
    changes = events.load(write(tmp_path, DUMP.replace("1 fs", "1 ps")))
    assert events.edges(changes, "d_lock", "1") == [pytest.approx(480.3e-6)]


def test_level_and_held(tmp_path):
    changes = events.load(write(tmp_path))
    assert events.level(changes, "d_lock", 100e-9) == "0"
    assert events.level(changes, "D_LOCK", 500e-9) == "1"
    assert events.held(changes, "d_lock", "1", 490e-9, 890e-9)
    assert not events.held(changes, "d_lock", "1", 470e-9, 890e-9)
    assert not events.held(changes, "d_lock", "1", 490e-9, 910e-9)
    assert events.held(changes, "d_code1_0", "0", 0.0, 1e-6)
    with pytest.raises(ValueError):
        events.level(changes, "d_lock", -1e-9)


def test_missing_node_raises(tmp_path):
    with pytest.raises(KeyError):
        events.level(events.load(write(tmp_path)), "d_lor", 0.0)


def test_garbled_dumps_raise(tmp_path):
    with pytest.raises(FileNotFoundError):
        events.load(tmp_path / "none.vcd")
    with pytest.raises(ValueError):
        events.load(write(tmp_path, DUMP.replace("$timescale 1 fs $end", "")))
    with pytest.raises(ValueError):
        events.load(write(tmp_path, DUMP.replace("#150300000", "#15x")))
    with pytest.raises(ValueError):
        events.load(write(tmp_path, DUMP.replace("1!", "1?")))
    with pytest.raises(ValueError):
        events.load(write(tmp_path, DUMP.replace("$var wire 1 \"", "$var wire 2 \"")))


def test_value_at_takes_the_last_change_at_or_before():
    pairs = [(0.0, 0), (2e-9, 1), (5e-9, 0)]
    assert events.value_at(pairs, 1.9e-9, "gate") == 0
    assert events.value_at(pairs, 2e-9, "gate") == 1
    assert events.value_at(pairs, 9e-9, "gate") == 0
    with pytest.raises(ValueError):
        events.value_at([(1e-9, 1)], 0.5e-9, "gate")
    with pytest.raises(ValueError):
        events.value_at([], 1e-9, "gate")
