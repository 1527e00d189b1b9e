import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "scripts"))
import flow_report  # noqa: E402

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def work_folder(tmp_path, slow="flow_slow.rpt", fast="flow_fast.rpt", route="flow_route_clean"):
    timing = tmp_path / "timing"
    logs = tmp_path / "logs" / flow_report.STAGE
    reports = tmp_path / "reports" / flow_report.STAGE
    for folder in (timing, logs, reports):
        folder.mkdir(parents=True)
    shutil.copy(CASES / slow, timing / "slow.rpt")
    shutil.copy(CASES / fast, timing / "fast.rpt")
    shutil.copy(CASES / f"{route}.log", logs / "5_2_route.log")
    shutil.copy(CASES / f"{route}_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / f"{route}_antennas.log", reports / "drt_antennas.log")
    return tmp_path


def test_routed_run(tmp_path, capsys):
    assert flow_report.main(["--work", str(work_folder(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 13.2476",
        "hold_slack_ns = 0.1061",
        "route_violations = 0",
    ]


def test_timing_sections():
    found = flow_report.parse_timing(case("flow_slow.rpt"), "slow")
    assert found["setup"]["worst_slack_ns"] == pytest.approx(13.2476)
    assert found["hold"]["worst_slack_ns"] == pytest.approx(0.3203)
    assert found["checks"]["endpoints"] == 17


@pytest.mark.parametrize("slow, fast, setup, hold", [
    ("flow_slow_setup_negative.rpt", "flow_fast.rpt", -0.4120, 0.1061),
    ("flow_slow.rpt", "flow_fast_setup_negative.rpt", -0.2050, 0.1061),
    ("flow_slow_hold_negative.rpt", "flow_fast.rpt", 13.2476, -0.0310),
    ("flow_slow.rpt", "flow_fast_hold_negative.rpt", 13.2476, -0.0870),
])
def test_worst_of_both_corners(tmp_path, slow, fast, setup, hold):
    found = flow_report.figures(work_folder(tmp_path, slow, fast))
    assert found["setup_slack_ns"] == pytest.approx(setup)
    assert found["hold_slack_ns"] == pytest.approx(hold)


def test_route_violations(tmp_path):
    found = flow_report.figures(work_folder(tmp_path, route="flow_route_dirty"))
    assert found["route_violations"] == 3


@pytest.mark.parametrize("name, corner, message", [
    ("flow_slow_truncated.rpt", "slow", "truncated"),
    ("flow_slow_no_hold.rpt", "slow", "section hold missing"),
    ("flow_fast_garbled.rpt", "fast", "not a number"),
    ("flow_slow.rpt", "fast", "is not 'corner fast'"),
])
def test_bad_timing_report(name, corner, message):
    with pytest.raises(flow_report.ReportError, match=message):
        flow_report.parse_timing(case(name), corner)


def test_count_against_slack():
    text = case("flow_slow.rpt").replace("violating_endpoints 0", "violating_endpoints 4", 1)
    with pytest.raises(flow_report.ReportError, match="violating endpoints"):
        flow_report.parse_timing(text, "slow")


def test_missing_derate():
    text = case("flow_fast.rpt").replace(flow_report.DERATE + "\n", "")
    with pytest.raises(flow_report.ReportError, match="derate"):
        flow_report.parse_timing(text, "fast")


def test_unconstrained_endpoints_fail(tmp_path, capsys):
    work = work_folder(tmp_path, fast="flow_fast_unconstrained.rpt")
    assert flow_report.main(["--work", str(work)]) == 1
    assert "2 unconstrained endpoints" in capsys.readouterr().err


def test_truncated_report_fails(tmp_path, capsys):
    work = work_folder(tmp_path, slow="flow_slow_truncated.rpt")
    assert flow_report.main(["--work", str(work)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("missing", [
    "timing/fast.rpt",
    "logs/ihp-sg13g2/budlow_seq/base/5_2_route.log",
    "reports/ihp-sg13g2/budlow_seq/base/5_route_drc.rpt",
    "reports/ihp-sg13g2/budlow_seq/base/drt_antennas.log",
])
def test_missing_file_fails(tmp_path, capsys, missing):
    work = work_folder(tmp_path)
    (work / missing).unlink()
    assert flow_report.main(["--work", str(work)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_route_log_without_antenna_check():
    log = "\n".join(line for line in case("flow_route_clean.log").splitlines() if "ANT-0002" not in line)
    with pytest.raises(flow_report.ReportError, match="ANT-0002"):
        flow_report.parse_route(log, "", "")


def test_route_log_truncated():
    log = case("flow_route_clean.log")
    with pytest.raises(flow_report.ReportError, match="truncated"):
        flow_report.parse_route(log[: log.index("Design area")], "", "")


@pytest.mark.parametrize("drc, antennas, message", [
    ("", "flow_route_dirty_antennas.log", "DRC report lists 0"),
    ("flow_route_dirty_drc.rpt", "", "antenna report lists 0"),
])
def test_route_reports_against_log(drc, antennas, message):
    with pytest.raises(flow_report.ReportError, match=message):
        flow_report.parse_route(
            case("flow_route_dirty.log"),
            case(drc) if drc else "",
            case(antennas) if antennas else "",
        )
