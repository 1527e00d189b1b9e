import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "scripts"))
import datasheet_record  # noqa: E402


def run(folder, run_log, post_log=None):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run_log)
    if post_log is not None:
        (folder / "post.log").write_text(post_log)


def test_figures_of_both_logs(tmp_path):
    run(tmp_path / "standby" / "tt", "offset              =  2.4e-01 from=1e-3\noffset_mv = 242.7\n",
        "i_sleep_na = 5.51\nreduction = 4.97\n")
    assert datasheet_record.printed(tmp_path / "standby" / "tt") == {"offset_mv": 242.7, "i_sleep_na": 5.51,
                                                                     "reduction": 4.97}


def test_table_marks_a_missing_figure(tmp_path):
    for corner, value in (("tt", "4.336"), ("ss_cold", "4.912")):
        run(tmp_path / "access" / corner, "", f"t_access_ns = {value}\n")
    lines = datasheet_record.table(tmp_path, "access", ("ss_cold", "tt"))
    assert lines[2] == "| ss_cold | 4.912 |" and lines[3] == "| tt | 4.336 |"
    run(tmp_path / "access" / "ff_hot", "error: timestep too small\n")
    assert datasheet_record.table(tmp_path, "access", ("ff_hot",))[2] == "| ff_hot | stopped, no figure |"


def test_missing_run_fails(tmp_path):
    with pytest.raises(datasheet_record.RecordError):
        datasheet_record.table(tmp_path, "wakeup", ("tt",))


def test_run_folder_without_log_fails(tmp_path):
    (tmp_path / "wakeup" / "tt").mkdir(parents=True)
    with pytest.raises(datasheet_record.RecordError):
        datasheet_record.table(tmp_path, "wakeup", ("tt",))
