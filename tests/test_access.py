import pytest

from measure import access
from measure.standby import MeasureError

from pathlib import Path

CASES = Path(__file__).parent / "cases"


def run(name, reads=None, **options):
    reads = reads or f"access_{name}_reads.txt"
    return access.access_times(str(CASES / f"access_{name}.txt"), str(CASES / reads), **options)


def main(name, reads=None):
    reads = reads or f"access_{name}_reads.txt"
    return access.main([str(CASES / f"access_{name}.txt"), "--reads", str(CASES / reads)])


def test_known_delays():
    results = run("two_reads")
    assert [(edge, level) for edge, _, level, _ in results] == [(2, 1), (3, 0)]
    assert results[0][3] == pytest.approx(3.2e-9, abs=1e-12)
    assert results[1][3] == pytest.approx(2.1e-9, abs=1e-12)


@pytest.mark.parametrize("name", ["two_reads", "two_reads_swapped"])
def test_worst_in_either_order(name, capsys):
    assert main(name) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "t_access_ns = 3.2"


def test_bouncing_output_is_read_when_it_settles():
    # both outputs cross at 1.0 ns, fall back and settle at 3.0 ns; rising on edge 2, falling on edge 3
    results = run("bounce")
    assert [(edge, output, level) for edge, output, level, _ in results] == [(2, "v(q0)", 1), (3, "v(q1)", 0)]
    assert results[0][3] == pytest.approx(3.0e-9, abs=1e-12)
    assert results[1][3] == pytest.approx(3.0e-9, abs=1e-12)


def test_vdd_from_clock_or_given():
    assert access.clock_high([0.0, 0.0, 1.08, 1.08, 1.1, 0.0]) == pytest.approx(1.08, abs=0.02)
    low_threshold = run("two_reads", reads="access_two_reads_reads.txt", vdd=0.5)
    assert low_threshold[0][3] < 3.2e-9


def test_falling_clock_edge_is_not_a_start():
    # taking the falling edge 20 ns later would leave no crossing in the cycle
    edges = access.crossings([0, 1, 2, 3], [0, 1, 1, 0], 0.5, rising=True)
    assert edges == [0.5]
    assert access.crossings([0, 1, 2, 3], [0, 1, 1, 0], 0.5, rising=False) == [2.5]


@pytest.mark.parametrize("name, message", [
    ("never_reaches", "never reaches 1 after CLK edge 2"),
    ("glitch", "leaves 1 again"),
    ("late", "never reaches 1 after CLK edge 1"),
])
def test_output_that_misses_its_cycle(name, message):
    with pytest.raises(MeasureError, match=message):
        run(name)


@pytest.mark.parametrize("name, reads, message", [
    ("truncated", "access_two_reads_reads.txt", "fields"),
    ("garbled", "access_two_reads_reads.txt", "not numeric"),
    ("missing", "access_two_reads_reads.txt", "no such file"),
    ("two_reads", "access_missing_reads.txt", "no such file"),
    ("two_reads", "access_bad_level_reads.txt", "not 0 or 1"),
    ("two_reads", "access_missing_output_reads.txt", "no vector 'v\\(q7\\)'"),
    ("two_reads", "access_edge_out_of_range_reads.txt", "only 3 rising edges"),
])
def test_bad_inputs_raise(name, reads, message):
    with pytest.raises(MeasureError, match=message):
        run(name, reads=reads)


def test_cli_fails_on_bad_input(capsys):
    assert main("truncated", reads="access_two_reads_reads.txt") == 1
    assert "access:" in capsys.readouterr().err


def test_cli_default_file_needs_signoff_dir(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert access.main([]) == 2
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert access.main([]) == 1
