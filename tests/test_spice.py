import pytest

from kedrin import spice


def test_line_view(tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text("* The cells of bench loop\n* delay_line, extracted by Magic\n.subckt delay_line in out\n.ends\n")
    assert spice.line_view(extracted) == "extracted line"
    schematic = tmp_path / "schematic.spice"
    schematic.write_text("* The cells\n.subckt delay_line in out\n* delay_inner, the extracted one is elsewhere\n.ends\n")
    assert spice.line_view(schematic) == "schematic"


def test_line_view_needs_the_line(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text("* delay_line, extracted by Magic\n.subckt pfd a b\n.ends\n")
    with pytest.raises(spice.SimulationError):
        spice.line_view(other)
    with pytest.raises(FileNotFoundError):
        spice.line_view(tmp_path / "missing.spice")
