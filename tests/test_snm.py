import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import snm

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def one_probe(name):
    sweep, probes = snm.read_curves(CASES / name)
    _, true_out, complement_out = probes[0]
    return sweep, true_out, complement_out


# ideal steps on a 1 mV grid, so the square is known to one step
def test_step_symmetric_is_half_the_supply():
    upper_left, lower_right = snm.lobes(*one_probe("snm_step_symmetric.txt"))
    assert upper_left == pytest.approx(0.5, abs=0.0015)
    assert lower_right == pytest.approx(0.5, abs=0.0015)


def test_step_unequal_trips():
    # true half trips at 0.3 V, complement at 0.5 V: lobes of 0.3 and 0.5 V
    upper_left, lower_right = snm.lobes(*one_probe("snm_step_unequal.txt"))
    assert upper_left == pytest.approx(0.3, abs=0.0015)
    assert lower_right == pytest.approx(0.5, abs=0.0015)
    assert snm.cell_snm(*one_probe("snm_step_unequal.txt")) == pytest.approx(0.3, abs=0.0015)


# true half falls linearly from 0.2 to 0.7 V, complement from 0.4 to 0.9 V;
# by hand the upper-left square is 2/15 V (corners 0.0667, 0.8667 and 0.2, 1.0)
# and the lower-right one 1/3 V (corners 0.6667, 0.0667 and 1.0, 0.4)
def test_piecewise_linear_by_hand():
    upper_left, lower_right = snm.lobes(*one_probe("snm_pwl.txt"))
    assert upper_left == pytest.approx(2 / 15, abs=1e-6)
    assert lower_right == pytest.approx(1 / 3, abs=1e-6)


def test_swapped_axes_swap_the_lobes():
    upper_left, lower_right = snm.lobes(*one_probe("snm_pwl_swapped.txt"))
    assert upper_left == pytest.approx(1 / 3, abs=1e-6)
    assert lower_right == pytest.approx(2 / 15, abs=1e-6)
    assert snm.cell_snm(*one_probe("snm_pwl_swapped.txt")) == pytest.approx(2 / 15, abs=1e-6)


def test_symmetric_piecewise_linear():
    sweep, probes = snm.read_curves(CASES / "snm_pwl_pair.txt")
    _, true_out, complement_out = probes[0]
    assert snm.cell_snm(sweep, true_out, complement_out) == pytest.approx(0.25, abs=1e-6)


@pytest.mark.parametrize("name, probe", [("snm_pwl_pair.txt", 1), ("snm_pwl_pair_reversed.txt", 0)])
def test_worst_probe_in_either_order(name, probe):
    value, worst = snm.worst_snm(CASES / name)
    assert value == pytest.approx(2 / 15, abs=1e-6)
    assert worst == probe


# hold curves in sleep: the sweep and the low level start at a 0.3 V source line, so the squares
# of snm_pwl_pair shrink by the 0.7 V box to 0.175 V, and 2/15 and 1/3 of 0.7 V
def test_sweep_from_the_source_line():
    sweep, probes = snm.read_curves(CASES / "snm_vssc.txt")
    assert sweep[0] == pytest.approx(0.3)
    (_, true0, complement0), (_, true1, complement1) = probes
    assert snm.lobes(sweep, true0, complement0) == pytest.approx((0.175, 0.175), abs=1e-6)
    assert snm.lobes(sweep, true1, complement1) == pytest.approx((0.7 * 2 / 15, 0.7 / 3), abs=1e-6)
    assert snm.lobes(sweep, complement1, true1) == pytest.approx((0.7 / 3, 0.7 * 2 / 15), abs=1e-6)
    assert snm.worst_snm(CASES / "snm_vssc.txt") == pytest.approx((0.7 * 2 / 15, 1), abs=1e-6)


def test_sweep_from_the_source_line_must_reach_the_low_level(tmp_path):
    # outputs down to 0 V, sweep from 0.3 V: the lower part of the butterfly is missing
    lines = (CASES / "snm_pwl.txt").read_text().splitlines()
    with pytest.raises(snm.SnmError, match="sweep \\(0.300 to 1.000 V\\) does not span"):
        snm.read_curves(broken(tmp_path, "\n".join(lines[:1] + lines[61:]) + "\n"))


# read with both bitlines below the supply: the high level stops short of the sweep's top
def test_drooped_high_level():
    upper_left, lower_right = snm.lobes(*one_probe("snm_droop.txt"))
    assert upper_left == pytest.approx(0.2, abs=1e-6)
    assert lower_right == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("name, probe", [("snm_droop_pair.txt", 1), ("snm_droop_pair_reversed.txt", 0)])
def test_deeper_droop_is_worst_in_either_order(name, probe):
    value, worst = snm.worst_snm(CASES / name)
    assert value == pytest.approx(2 / 15, abs=1e-6)
    assert worst == probe


def test_collapsed_lobe_gives_zero():
    assert snm.cell_snm(*one_probe("snm_monostable.txt")) == 0.0


def test_command_line_prints_the_figure():
    result = subprocess.run([sys.executable, "-m", "measure.snm", "--hold", str(CASES / "snm_pwl.txt")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    assert "hold_snm_mv = 133.33" in result.stdout


def run_folder(tmp_path):
    (tmp_path / "hold_curves.txt").write_text((CASES / "snm_step_symmetric.txt").read_text())
    (tmp_path / "read_curves.txt").write_text((CASES / "snm_pwl.txt").read_text())
    (tmp_path / "disturb_curves.txt").write_text((CASES / "snm_droop_pair.txt").read_text())
    return dict(os.environ, SIGNOFF_DIR=str(tmp_path))


def test_command_line_reads_the_run_folder(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.snm"], cwd=ROOT, env=run_folder(tmp_path),
                            capture_output=True, text=True)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    hold = float(next(line for line in lines if line.startswith("hold_snm_mv")).split("=")[1])
    read = float(next(line for line in lines if line.startswith("read_snm_mv")).split("=")[1])
    disturb = float(next(line for line in lines if line.startswith("disturb_snm_mv")).split("=")[1])
    assert hold == pytest.approx(500, abs=1.5)
    assert read == pytest.approx(133.33, abs=0.01)
    assert disturb == pytest.approx(133.33, abs=0.01)
    assert "disturb_worst_probe = 1" in lines


def test_command_line_fails_without_the_disturb_curves(tmp_path):
    environment = run_folder(tmp_path)
    (tmp_path / "disturb_curves.txt").unlink()
    result = subprocess.run([sys.executable, "-m", "measure.snm"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "disturb_curves.txt" in result.stderr
    assert "snm_mv" not in result.stdout


def test_command_line_fails_on_garbled_disturb_curves(tmp_path):
    environment = run_folder(tmp_path)
    path = tmp_path / "disturb_curves.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-01", "e-0x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run([sys.executable, "-m", "measure.snm"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "non-numeric" in result.stderr


def test_command_line_fails_without_input(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "measure.snm"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout

    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, "-m", "measure.snm"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


# broken inputs
def broken(tmp_path, text):
    path = tmp_path / "curves.txt"
    path.write_text(text)
    return path


def test_missing_file(tmp_path):
    with pytest.raises(snm.SnmError, match="cannot read"):
        snm.read_curves(tmp_path / "absent.txt")


def test_empty_file(tmp_path):
    with pytest.raises(snm.SnmError, match="empty"):
        snm.read_curves(broken(tmp_path, "\n"))


def test_truncated_line(tmp_path):
    text = (CASES / "snm_pwl.txt").read_text()
    with pytest.raises(snm.SnmError, match="fields"):
        snm.read_curves(broken(tmp_path, text[: len(text) // 2 + 7]))


def test_sweep_stopped_early(tmp_path):
    lines = (CASES / "snm_pwl.txt").read_text().splitlines()
    with pytest.raises(snm.SnmError, match="does not span"):
        snm.read_curves(broken(tmp_path, "\n".join(lines[:120]) + "\n"))


def test_garbled_number(tmp_path):
    lines = (CASES / "snm_pwl.txt").read_text().splitlines()
    lines[50] = lines[50].replace("e-01", "e-0x", 1)
    with pytest.raises(snm.SnmError, match="non-numeric"):
        snm.read_curves(broken(tmp_path, "\n".join(lines) + "\n"))


def test_missing_header(tmp_path):
    lines = (CASES / "snm_pwl.txt").read_text().splitlines()
    with pytest.raises(snm.SnmError, match="column name"):
        snm.read_curves(broken(tmp_path, "\n".join(lines[1:]) + "\n"))


@pytest.mark.parametrize("header, message", [
    ("v-sweep t0 x0 t1 c1", "probe 0 lacks its complement half c0"),
    ("v-sweep t0 c0 c1 x1", "c1 lacks its true half"),
    ("v-sweep c0 c1 c2 c3", "c0 lacks its true half"),
    ("v-sweep x0 y0 x1 y1", "the file lacks its true half"),
])
def test_unpaired_probe(tmp_path, header, message):
    lines = (CASES / "snm_pwl_pair.txt").read_text().splitlines()
    lines[0] = header
    with pytest.raises(snm.SnmError, match=message):
        snm.read_curves(broken(tmp_path, "\n".join(lines) + "\n"))


def test_non_inverting_curve():
    sweep = np.linspace(0, 1, 101)
    with pytest.raises(snm.SnmError, match="not an inverter"):
        snm.lobes(sweep, 2 * sweep, 1 - sweep)
