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


RUSAGE = """Total analysis time (seconds) = 1234.5
Total elapsed time (seconds) = 1301.2
Transient timepoints = 26541
Accepted timepoints = 26000
Total analysis time (seconds) = 1234.5
"""


def test_run_cost_reads_cpu_and_points():
    cpu, points = spice.run_cost("Note: Simulation executed\n" + RUSAGE)
    assert cpu == pytest.approx(1234.5)
    assert points == 26541
    assert spice.run_cost(RUSAGE.replace("1234.5", "9.18679E-03"))[0] == pytest.approx(9.18679e-3)


def test_run_cost_needs_both_lines():
    with pytest.raises(spice.SimulationError):
        spice.run_cost(RUSAGE.replace("Transient timepoints", "Transient points"))
    with pytest.raises(spice.SimulationError):
        spice.run_cost("Total elapsed time (seconds) = 1301.2\nTransient timepoints = 26541\n")
    with pytest.raises(spice.SimulationError):
        spice.run_cost("Total analysis time (seconds) = many\nTransient timepoints = 26541\n")


def test_environment_keeps_other_tunables(monkeypatch):
    monkeypatch.delenv("GLIBC_TUNABLES", raising=False)
    assert spice.environment()["GLIBC_TUNABLES"] == "glibc.malloc.hugetlb=1"
    assert spice.environment()["OMP_NUM_THREADS"] == "1"
    monkeypatch.setenv("GLIBC_TUNABLES", "glibc.malloc.arena_max=2")
    assert spice.environment()["GLIBC_TUNABLES"] == "glibc.malloc.arena_max=2:glibc.malloc.hugetlb=1"


def test_run_fails_on_an_error(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(f'* broken\n.include "{tmp_path / "missing.spice"}"\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n.endc\n.end\n',
                  tmp_path, "broken")
