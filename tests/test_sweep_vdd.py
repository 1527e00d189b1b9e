import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from measure import retention  # noqa: E402
import sweep_vdd  # noqa: E402

CASES = ROOT / "tests" / "cases"
RUN = "tt_27_largest_offset_0.05_vdd_0.2_sample_{}"


def samples(folder, *cases):
    """Run folders named as signoff names the snm bench's samples, each holding one case as its hold curves."""
    for number, case in enumerate(cases, 1):
        run = folder / RUN.format(number)
        run.mkdir(parents=True)
        shutil.copy(CASES / case, run / retention.CURVES)
    return folder


# snm_pwl_pair: worst probe 1 at 2/15 V; snm_step_symmetric: 0.5 V; snm_vssc: worst probe 1 at 0.7 * 2/15 V
def test_worst_hold_known_answer(tmp_path):
    margin, sample, probe = retention.worst_hold(samples(tmp_path, "snm_step_symmetric.txt", "snm_vssc.txt"), 2)
    assert margin == pytest.approx(0.7 * 2 / 15, abs=2e-3)
    assert (sample, probe) == (2, 1)


@pytest.mark.parametrize("cases, worst", [(("snm_pwl_pair.txt", "snm_step_symmetric.txt"), 1),
                                          (("snm_step_symmetric.txt", "snm_pwl_pair.txt"), 2)])
def test_worst_sample_in_either_order(tmp_path, cases, worst):
    margin, sample, probe = retention.worst_hold(samples(tmp_path, *cases), 2)
    assert margin == pytest.approx(2 / 15, abs=1e-6)
    assert (sample, probe) == (worst, 1)


def test_collapsed_cell_is_lost(tmp_path):
    margin, sample, _ = retention.worst_hold(samples(tmp_path, "snm_pwl_pair.txt", "snm_monostable.txt"), 2)
    assert (margin, sample) == (0.0, 2)
    assert not retention.held(margin)
    assert retention.held(2 / 15)


def test_missing_sample_fails(tmp_path):
    samples(tmp_path, "snm_pwl_pair.txt", "snm_pwl_pair.txt")
    with pytest.raises(retention.RetentionError, match="sample 3"):
        retention.worst_hold(tmp_path, 3)
    with pytest.raises(retention.RetentionError, match="beyond"):
        retention.worst_hold(tmp_path, 1)


def test_missing_curves_fail(tmp_path):
    samples(tmp_path, "snm_pwl_pair.txt", "snm_pwl_pair.txt")
    (tmp_path / RUN.format(2) / retention.CURVES).unlink()
    with pytest.raises(retention.RetentionError, match="sample 2"):
        retention.worst_hold(tmp_path, 2)


def test_garbled_curves_fail(tmp_path):
    samples(tmp_path, "snm_pwl_pair.txt", "snm_pwl_pair.txt")
    path = tmp_path / RUN.format(1) / retention.CURVES
    path.write_text(path.read_text().replace("e-01", "e-0x", 1))
    with pytest.raises(retention.RetentionError, match="sample 1"):
        retention.worst_hold(tmp_path, 2)


def test_no_folder_fails(tmp_path):
    with pytest.raises(retention.RetentionError):
        retention.worst_hold(tmp_path / "absent", 1)


# worst SNM rising through zero at 0.237 V: from 0.10 and 0.42 V the bisection tries
# 0.26 (held), 0.18 (lost), 0.22 (lost), 0.24 (held) and 0.23 (lost)
def test_bisection_known_answer():
    lost, kept, tried = retention.bisect(lambda vdd: vdd - 0.237, 0.10, 0.42, 0.01)
    assert (lost, kept) == pytest.approx((0.23, 0.24))
    assert [vdd for vdd, _ in tried] == pytest.approx([0.42, 0.10, 0.26, 0.18, 0.22, 0.24, 0.23])


def test_zero_margin_is_lost():
    lost, kept, _ = retention.bisect(lambda vdd: max(0.0, vdd - 0.2), 0.10, 0.42, 0.01)
    assert lost == pytest.approx(0.2) and kept == pytest.approx(0.21)


def test_bisection_rejects_a_falling_margin():
    with pytest.raises(retention.RetentionError, match="lost at 0.420"):
        retention.bisect(lambda vdd: 0.237 - vdd, 0.10, 0.42, 0.01)


def test_bisection_rejects_a_bracket_held_at_both_ends():
    with pytest.raises(retention.RetentionError, match="held at 0.100"):
        retention.bisect(lambda vdd: vdd, 0.10, 0.42, 0.01)


@pytest.mark.parametrize("bad", [math.nan, None])
def test_bisection_rejects_a_margin_that_is_no_number(bad):
    with pytest.raises(retention.RetentionError):
        retention.bisect(lambda vdd: bad, 0.10, 0.42, 0.01)


def test_bisection_rejects_a_reversed_bracket():
    with pytest.raises(retention.RetentionError):
        retention.bisect(lambda vdd: vdd - 0.2, 0.42, 0.10, 0.01)


def test_supply_grid_steps_down_from_the_top():
    grid = sweep_vdd.supply_grid(1.32, 0.10, 0.02)
    assert grid[0] == 1.32 and grid[-1] == pytest.approx(0.10) and len(grid) == 62
    assert all(a > b for a, b in zip(grid, grid[1:]))


def test_record_section_replaced_in_place(tmp_path):
    document = tmp_path / "records.md"
    document.write_text("# Records\n\n## A\n\none\n\n" + sweep_vdd.HEADING + "\n\nold\n\n## B\n\ntwo\n")
    sweep_vdd.write_section(document, sweep_vdd.HEADING + "\n\nnew\n", sweep_vdd.HEADING)
    out = document.read_text()
    assert "old" not in out and "new" in out
    assert out.index("## A") < out.index(sweep_vdd.HEADING) < out.index("## B")


def test_resume_keeps_only_the_same_finished_command(tmp_path):
    log = tmp_path / "run.log"
    arguments = ["snm", "--corner", "tt_27", "--samples", 30, "--at", "vdd=0.26"]
    assert not sweep_vdd.finished(log, arguments)
    log.write_text("signoff sim " + sweep_vdd.CONFIG + " snm --corner tt_27 --samples 30 --at vdd=0.26\nrow x\n")
    assert not sweep_vdd.finished(log, arguments)
    log.write_text(log.read_text() + "Not a sign-off. Configured netlists\n")
    assert sweep_vdd.finished(log, arguments)
    assert not sweep_vdd.finished(log, arguments[:-1] + ["vdd=0.27"])


@pytest.mark.parametrize("value, text", [(116.02, "116"), (0.2114, "0.211"), (5.71, "5.71"), (22.75, "22.8"),
                                         (1234.5, "1234")])
def test_three_significant_figures(value, text):
    assert sweep_vdd.significant(value) == text
