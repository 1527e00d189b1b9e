import re
import subprocess
import sys
from pathlib import Path

import pytest

from measure import standby
from measure.standby import MeasureError

CASES = Path(__file__).parent / "cases"


def path(name):
    return str(CASES / f"standby_{name}.txt")


def test_settled_values():
    results = dict(standby.figures(path("settled"), ["i_sleep_na=-i(vdd)"], ["reduction=i(vssc_on)/i(vssc_sleep)"], 1e9))
    assert results["i_sleep_na"] == pytest.approx(85.0, rel=1e-3)
    assert results["reduction"] == pytest.approx(3.0, rel=1e-3)


def test_sign_follows_the_name():
    results = dict(standby.figures(path("settled"), ["raw=i(vdd)"], []))
    assert results["raw"] == pytest.approx(-85e-9, rel=1e-3)


def test_ratio_in_both_orders():
    results = dict(standby.figures(path("settled"), [], ["up=i(vssc_on)/i(vssc_sleep)", "down=i(vssc_sleep)/i(vssc_on)"]))
    assert results["up"] == pytest.approx(3.0, rel=1e-3)
    assert results["down"] == pytest.approx(1 / 3, rel=1e-3)


def test_window_mean_is_time_weighted():
    time = [0.0, 1.0, 9.0, 10.0]
    values = [0.0, 10.0, 10.0, 0.0]
    assert standby.window_mean(time, values, 0.0, 10.0) == pytest.approx(9.0)
    assert standby.window_mean(time, values, 9.0, 10.0) == pytest.approx(5.0)


def test_settle_rule_edges():
    time = [0.1 * index for index in range(101)]
    flat = [1.0] * 101
    assert standby.settled_mean(time, flat) == pytest.approx(1.0)
    step = [1.0] * 90 + [1.019] * 11
    assert standby.settled_mean(time, step) == pytest.approx(1.019, rel=1e-3)
    with pytest.raises(MeasureError, match="not settled"):
        standby.settled_mean(time, [1.0] * 90 + [1.03] * 11)
    with pytest.raises(MeasureError, match="not settled"):
        standby.settled_mean(time, [1.03] * 90 + [1.0] * 11)


def test_drifting_current_fails():
    with pytest.raises(MeasureError, match="not settled"):
        standby.figures(path("drifting"), ["i_sleep_na=-i(vdd)"], [], 1e9)


@pytest.mark.parametrize("ratio, message", [
    ("r=i(vssc_on)/i(vssc_sleep)", "opposite signs"),
    ("r=i(vssc_on)/i(vzero)", "i\\(vzero\\): exactly zero"),
    ("r=i(vssc_on)", "FIGURE=A/B"),
])
def test_bad_ratios(ratio, message):
    with pytest.raises(MeasureError, match=message):
        standby.figures(path("opposite"), [], [ratio])


@pytest.mark.parametrize("name, message", [
    ("truncated", "fields"),
    ("garbled", "non-finite"),
    ("backwards", "time runs backwards"),
    ("missing", "no such file"),
])
def test_bad_files_raise(name, message):
    with pytest.raises(MeasureError, match=message):
        standby.figures(path(name), ["i=-i(vdd)"], [])


def test_missing_vector_raises():
    with pytest.raises(MeasureError, match="no vector 'i\\(vss\\)'"):
        standby.figures(path("settled"), ["i=i(vss)"], [])


def test_cli(capsys):
    code = standby.main([path("settled"), "--name", "i_sleep_na=-i(vdd)", "--scale", "1e9",
                         "--ratio", "reduction=i(vssc_on)/i(vssc_sleep)"])
    assert code == 0
    assert capsys.readouterr().out.splitlines() == ["i_sleep_na = 85", "reduction = 3"]


def test_cli_failures(capsys, monkeypatch):
    assert standby.main([path("drifting"), "--name", "i=-i(vdd)"]) == 1
    assert "not settled" in capsys.readouterr().err
    assert standby.main([path("settled")]) == 2
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert standby.main(["--name", "i=-i(vdd)"]) == 2


# awake at 300 nA until 1 ms, then asleep settling to 100 nA; marks awake at 10 us, sleep at 1 ms, end at 2 ms
def windows(names, ratios=(), marks="states", holds=("v(sleep)",)):
    return dict(standby.figures(path("states"), names, list(ratios), 1e9, str(CASES / f"standby_{marks}.ops"), holds))


def test_window_picks_each_state():
    results = windows(["awake=-i(vsupply)@awake", "asleep=-i(vsupply)@sleep"])
    assert results["awake"] == pytest.approx(300, rel=1e-3)
    assert results["asleep"] == pytest.approx(100, rel=1e-3)


def test_window_ratio_in_both_orders():
    results = windows([], ["up=i(vsupply)@awake/i(vsupply)@sleep", "down=i(vsupply)@sleep/i(vsupply)@awake"])
    assert results["up"] == pytest.approx(3.0, rel=1e-3)
    assert results["down"] == pytest.approx(1 / 3, rel=1e-3)


def test_window_ends_at_the_next_line():
    marks = standby.read_marks(str(CASES / "standby_states.ops"))
    assert standby.mark_window(marks, "awake") == pytest.approx((10e-6, 1e-3))
    assert standby.mark_window(marks, "sleep") == pytest.approx((1e-3, 2e-3))


def test_window_that_leaves_its_state_fails():
    # the stale awake window runs on 0.5 ms into sleep, where the current has settled again
    with pytest.raises(MeasureError, match="window 'awake' leaves its state: v\\(sleep\\) crosses"):
        windows(["awake=-i(vsupply)@awake"], marks="stale")


def test_window_state_is_checked_only_where_held():
    with pytest.raises(MeasureError, match="state is unchecked"):
        windows(["awake=-i(vsupply)@awake"], holds=())
    with pytest.raises(MeasureError, match="state is unchecked"):
        windows(["awake=-i(vsupply)@awake"], holds=("v(sleep)@sleep",))
    results = windows(["asleep=-i(vsupply)@sleep"], marks="stale", holds=("v(sleep)@sleep",))
    assert results["asleep"] == pytest.approx(100, rel=1e-3)


@pytest.mark.parametrize("holds, message", [
    (("v(sleep)@clocked",), "window 'clocked' is not measured"),
    (("v(sleep)@",), "VECTOR or VECTOR@MARK"),
    (("v(clk)",), "no vector 'v\\(clk\\)'"),
])
def test_bad_holds(holds, message):
    with pytest.raises(MeasureError, match=message):
        windows(["asleep=-i(vsupply)@sleep"], holds=("v(sleep)",) + holds)


def test_hold_without_window():
    with pytest.raises(MeasureError, match="no window is measured"):
        standby.figures(path("states"), ["i=-i(vsupply)"], [], holds=["v(sleep)"])


@pytest.mark.parametrize("marks, message", [
    ("missing", "standby_missing.ops: no such file"),
    ("garbled", "line 4 is not KIND TIME_NS ADDRESS DATA"),
    ("truncated", "line 5 has 2 fields"),
    ("backwards", "line 5 goes back in time"),
    ("repeated", "mark 'sleep' appears 2 times"),
])
def test_bad_marks_raise(marks, message):
    with pytest.raises(MeasureError, match=message):
        windows(["asleep=-i(vsupply)@sleep"], marks=marks)


@pytest.mark.parametrize("name, message", [
    ("x=-i(vsupply)@wake", "no mark 'wake' \\(has awake, end, sleep, write\\)"),
    ("x=-i(vsupply)@end", "'end' is the last line"),
    ("x=-i(vsupply)@", "wants a mark name"),
])
def test_bad_window_names(name, message):
    with pytest.raises(MeasureError, match=message):
        windows([name])


def test_marks_default_beside_the_record(tmp_path, capsys):
    (tmp_path / "standby.txt").write_text((CASES / "standby_states.txt").read_text())
    (tmp_path / "standby.ops").write_text((CASES / "standby_states.ops").read_text())
    code = standby.main([str(tmp_path / "standby.txt"), "--scale", "1e9", "--hold", "v(sleep)",
                         "--name", "i_sleep_na=-i(vsupply)@sleep"])
    assert code == 0
    assert capsys.readouterr().out.splitlines() == ["i_sleep_na = 100"]
    (tmp_path / "standby.ops").unlink()
    assert standby.main([str(tmp_path / "standby.txt"), "--hold", "v(sleep)", "--name", "i=-i(vsupply)@sleep"]) == 1
    assert "standby.ops: no such file" in capsys.readouterr().err


def test_window_with_one_sample_in_a_tenth_fails():
    # 11 samples over 1 s: the tenth before the last of the 0.5 s window holds only the sample at 0.9 s
    time = [0.1 * index for index in range(11)]
    with pytest.raises(MeasureError, match="fewer than two samples between 0.9 s and 0.95 s"):
        standby.settled_mean(time, [1.0] * 11, span=(0.5, 1.0))
    assert standby.settled_mean(time, [1.0] * 11, span=(0.0, 1.0)) == pytest.approx(1.0)


def test_zero_current_is_not_settled():
    # at zero the 2 % threshold is zero too, so a disconnected vector would pass as settled
    time = [0.1 * index for index in range(101)]
    with pytest.raises(MeasureError, match="exactly zero"):
        standby.settled_mean(time, [0.0] * 101)
    assert standby.settled_mean(time, [-1e-15] * 101) == pytest.approx(-1e-15, rel=1e-9)


def test_stimulus_marks_bound_the_states(tmp_path):
    # no SLEEP edge inside any window, and no CLK edge inside the awake and sleep windows,
    # other than the 100 ps edge that opens a window at its mark
    root = Path(__file__).resolve().parent.parent
    subprocess.run([sys.executable, str(root / "scripts" / "stimulus.py"), "--out", str(tmp_path), "standby"], check=True)
    marks = standby.read_marks(str(tmp_path / "standby.ops"))
    sources = (tmp_path / "standby_sources.sp").read_text().splitlines()

    def edges(pin):
        line = next(line for line in sources if line.startswith(f"vsource_{pin} "))
        return [float(time) for time in re.findall(r"([0-9.]+e[-+][0-9]+) \{", line)]

    for mark, pins in (("awake", ["sleep", "clk"]), ("sleep", ["sleep", "clk"]), ("clocked", ["sleep"])):
        start, stop = standby.mark_window(marks, mark)
        for pin in pins:
            inside = [time for time in edges(pin) if start + 101e-12 < time < stop - 1e-12]
            assert not inside, f"{pin} changes inside the {mark} window at {inside[0]:.6g} s"
    assert len(edges("clk")) > 0 and len(edges("sleep")) == 2
