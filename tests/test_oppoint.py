import pytest

from kedrin import oppoint


def test_numbers_with_suffixes():
    assert oppoint.number("60p") == pytest.approx(60e-12)
    assert oppoint.number("250e6") == pytest.approx(250e6)
    assert oppoint.number("2meg") == pytest.approx(2e6)
    assert oppoint.number("100f") == pytest.approx(100e-15)


def test_garbled_number_fails():
    with pytest.raises(ValueError):
        oppoint.number("fast")


def test_operating_point_is_read():
    values = oppoint.read()
    assert values["vcm"] == pytest.approx(0.9)
    assert 0 < values["vlock"] < values["vwin"]
    assert values["fref_min"] < values["fref"] < values["fref_max"]


def test_file_without_params_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing here\n")
    with pytest.raises(ValueError):
        oppoint.read(empty)
