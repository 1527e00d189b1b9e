import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "scripts"))
import run_times  # noqa: E402


def run_folder(spec, bench, corner, minutes, log=True):
    folder = spec / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("deck\n")
    os.utime(folder / "run.sp", (1000.0, 1000.0))
    if log:
        (folder / "run.log").write_text("log\n")
        os.utime(folder / "run.log", (1000.0 + 60 * minutes, 1000.0 + 60 * minutes))


def test_minutes_by_bench(tmp_path):
    run_folder(tmp_path, "macro", "tt", 18.0)
    run_folder(tmp_path, "macro", "ss_cold", 19.5)
    run_folder(tmp_path, "snm", "tt_sample_1", 0.05)
    benches = run_times.run_minutes(tmp_path)
    assert sorted(benches["macro"]) == pytest.approx([18.0, 19.5])
    assert benches["snm"] == pytest.approx([0.05])


@pytest.mark.parametrize("first, second", [(3.0, 9.0), (9.0, 3.0)])
def test_table_sorts_by_minutes(tmp_path, first, second):
    run_folder(tmp_path, "access", "ss_cold", first)
    run_folder(tmp_path, "power", "tt", second)
    lines = run_times.table(run_times.run_minutes(tmp_path)).splitlines()
    longest = "power" if second > first else "access"
    assert lines[2].startswith(f"| {longest} | 1 | 9.0 |")
    assert lines[-1] == "| all | 2 | 12.0 |"


def command_folder(spec, bench, corner, minutes):
    folder = spec / bench / corner
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("python3 -m model.bench\n")
    os.utime(folder / "command.log.cmd", (1000.0, 1000.0))
    (folder / "command.log").write_text("standby_na = 116\n")
    os.utime(folder / "command.log", (1000.0 + 60 * minutes, 1000.0 + 60 * minutes))


def test_command_benches_count(tmp_path):
    command_folder(tmp_path, "model", "tt", 2.5)
    command_folder(tmp_path, "model", "ff_hot", 1.5)
    run_folder(tmp_path, "bounce", "tt", 1.0)
    benches = run_times.run_minutes(tmp_path)
    assert sorted(benches["model"]) == pytest.approx([1.5, 2.5])
    assert benches["bounce"] == pytest.approx([1.0])


def test_fault_runs_carry_the_fault(tmp_path):
    spec = tmp_path / "faults" / "decoder_select_stack" / "run" / "spec"
    run_folder(spec, "bounce", "ff_hot", 1.2)
    assert run_times.run_minutes(spec) == {"bounce (fault decoder_select_stack)": pytest.approx([1.2])}


def test_missing_log_fails(tmp_path):
    run_folder(tmp_path, "macro", "tt", 18.0, log=False)
    with pytest.raises(ValueError, match="run.log is missing"):
        run_times.run_minutes(tmp_path)
    command = tmp_path / "other"
    command_folder(command, "model", "tt", 1.0)
    (command / "model" / "tt" / "command.log").unlink()
    with pytest.raises(ValueError, match="command.log is missing"):
        run_times.run_minutes(command)


def test_log_older_than_deck_fails(tmp_path):
    run_folder(tmp_path, "macro", "tt", -1.0)
    with pytest.raises(ValueError, match="older"):
        run_times.run_minutes(tmp_path)


def test_empty_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, "scripts/run_times.py", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 1 and "no run folder" in result.stderr
