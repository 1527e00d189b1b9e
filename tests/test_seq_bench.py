import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import seq_bench  # noqa: E402

FIGURES = ["failures", "checks"]


def test_known_answer():
    found = seq_bench.figures((CASES / "seq_bench_known.log").read_text(), FIGURES)
    assert found == {"failures": 3, "checks": 736}


@pytest.mark.parametrize("case", ["missing", "garbled", "twice"])
def test_bad_output_fails(case):
    with pytest.raises(seq_bench.BenchError):
        seq_bench.figures((CASES / f"seq_bench_{case}.log").read_text(), FIGURES)


@pytest.mark.parametrize("line", ["failures = -1", "failures = 2.5", "failures =", "failures = 0 0"])
def test_garbled_value_fails(line):
    with pytest.raises(seq_bench.BenchError):
        seq_bench.figures(f"{line}\nchecks = 20\n", FIGURES)


def test_sums_both_benches(monkeypatch, tmp_path):
    results = {
        "model_bench": {"failures": 2, "checks": 736},
        "reset_bench": {"reset_unknowns": 5, "reset_samples": 29, "failures": 1, "checks": 10},
    }
    monkeypatch.setattr(seq_bench, "run_bench", lambda name, bench, folder: results[name])
    assert seq_bench.run_all(tmp_path) == {"failures": 3, "checks": 746, "reset_unknowns": 5}


def test_reset_bench_without_samples_fails(monkeypatch, tmp_path):
    results = {
        "model_bench": {"failures": 0, "checks": 736},
        "reset_bench": {"reset_unknowns": 0, "reset_samples": 0, "failures": 0, "checks": 10},
    }
    monkeypatch.setattr(seq_bench, "run_bench", lambda name, bench, folder: results[name])
    with pytest.raises(seq_bench.BenchError):
        seq_bench.run_all(tmp_path)


@pytest.mark.parametrize("case", ["seq_bench_fatal", "seq_bench_silent", "seq_bench_syntax"])
def test_broken_bench_fails(case, tmp_path):
    bench = {"top": case, "sources": [CASES / f"{case}.sv"], "plusargs": [], "figures": FIGURES}
    with pytest.raises(seq_bench.BenchError):
        seq_bench.run_bench(case, bench, tmp_path)


def test_missing_source_prints_no_figure(monkeypatch, capsys):
    broken = dict(seq_bench.BENCHES["reset_bench"], sources=[CASES / "seq_bench_absent.sv"])
    monkeypatch.setattr(seq_bench, "BENCHES", dict(seq_bench.BENCHES, reset_bench=broken))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert seq_bench.main() == 1
    assert " = " not in capsys.readouterr().out


def test_design_passes(tmp_path):
    result = subprocess.run([sys.executable, "scripts/seq_bench.py"], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), timeout=300)
    assert result.returncode == 0, result.stderr
    found = seq_bench.figures(result.stdout, ["failures", "checks", "reset_unknowns"])
    assert found["failures"] == 0
    assert found["checks"] >= 16
    assert found["reset_unknowns"] == 0


def test_planted_fault_is_caught(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch not found")
    (tmp_path / "rtl").mkdir()
    shutil.copy(seq_bench.RTL, tmp_path / "rtl" / "budlow_seq.sv")
    with open(ROOT / "tests" / "faults" / "wake_count_early.patch") as patch:
        applied = subprocess.run(["patch", "-p1"], stdin=patch, cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    bench = seq_bench.BENCHES["model_bench"]
    sources = [tmp_path / "rtl" / "budlow_seq.sv" if source == seq_bench.RTL else source
               for source in bench["sources"]]
    found = seq_bench.run_bench("model_bench", dict(bench, sources=sources), tmp_path)
    assert found["failures"] > 0
