import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import seq_record  # noqa: E402
from test_flow_report import work_folder  # noqa: E402


def run_folder(tmp_path, model="seq_bench_known.log", reset="seq_reset_known.log"):
    folder = tmp_path / "seq"
    folder.mkdir()
    shutil.copy(CASES / model, folder / "model_bench.log")
    shutil.copy(CASES / reset, folder / "reset_bench.log")
    return folder


def flow_folder(tmp_path, slow="flow_slow.rpt", fast="flow_fast.rpt"):
    return work_folder(tmp_path / "flow", slow=slow, fast=fast)


def record(tmp_path, **flow_cases):
    document = tmp_path / "records.md"
    document.write_text("# Records\n\n## Other\n\nkept\n")
    arguments = [str(run_folder(tmp_path)), str(flow_folder(tmp_path, **flow_cases)), str(document)]
    assert seq_record.main(arguments) == 0
    return document.read_text()


def test_known_answer(tmp_path):
    text = record(tmp_path)
    assert "## Other\n\nkept" in text
    assert "| sequencer in the model | 736 | 3 | |" in text
    assert "| reset test | 10 | 1 | 1 of 29 samples |" in text
    assert "| slow | 13.248 | 0 | 0.320 | 0 |" in text
    assert "| fast | 14.162 | 0 | 0.106 | 0 |" in text
    assert "0 detailed route and antenna violations, and no unconstrained endpoint" in text


def test_timing_problem_is_recorded(tmp_path):
    text = record(tmp_path, fast="flow_fast_unconstrained.rpt")
    assert "the timing reports give fast:" in text and "unconstrained endpoints" in text


@pytest.mark.parametrize("slow, fast, row", [
    ("flow_slow_setup_negative.rpt", "flow_fast.rpt", "| slow | -0.412 | 2 |"),
    ("flow_slow.rpt", "flow_fast_setup_negative.rpt", "| fast | -0.205 | 1 |"),
])
def test_each_corner_keeps_its_own_report(tmp_path, slow, fast, row):
    assert row in record(tmp_path, slow=slow, fast=fast)


def test_section_replaced_in_place(tmp_path):
    document = tmp_path / "records.md"
    document.write_text("# Records\n\n## Sequencer bench and flow\n\nstale figures\n\n## Other\n\nkept\n")
    arguments = [str(run_folder(tmp_path)), str(flow_folder(tmp_path)), str(document)]
    assert seq_record.main(arguments) == 0
    text = document.read_text()
    assert "stale figures" not in text and text.count("## Sequencer bench and flow") == 1
    assert text.index("## Sequencer bench and flow") < text.index("## Other")


@pytest.mark.parametrize("model, reset", [
    ("seq_bench_missing.log", "seq_reset_known.log"),
    ("seq_bench_garbled.log", "seq_reset_known.log"),
    ("seq_bench_known.log", "seq_bench_known.log"),
])
def test_bad_bench_log_fails(tmp_path, model, reset):
    document = tmp_path / "records.md"
    document.write_text("# Records\n")
    arguments = [str(run_folder(tmp_path, model, reset)), str(flow_folder(tmp_path)), str(document)]
    assert seq_record.main(arguments) == 1
    assert document.read_text() == "# Records\n"


def test_unfinished_bench_fails(tmp_path):
    folder = run_folder(tmp_path)
    log = folder / "model_bench.log"
    log.write_text("failures = 0\nchecks = 736\n")
    with pytest.raises(seq_record.RecordError):
        seq_record.benches(folder)


@pytest.mark.parametrize("fast", ["flow_slow_truncated.rpt", "flow_fast_garbled.rpt"])
def test_bad_flow_report_fails(tmp_path, fast):
    document = tmp_path / "records.md"
    document.write_text("# Records\n")
    arguments = [str(run_folder(tmp_path)), str(flow_folder(tmp_path, fast=fast)), str(document)]
    assert seq_record.main(arguments) == 1


def test_missing_flow_fails(tmp_path):
    document = tmp_path / "records.md"
    document.write_text("# Records\n")
    arguments = [str(run_folder(tmp_path)), str(tmp_path / "nowhere"), str(document)]
    assert seq_record.main(arguments) == 1
