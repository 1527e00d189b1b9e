import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "budlow_seq.sv"
sys.path.insert(0, str(ROOT / "scripts"))

import seq_bench  # noqa: E402

BENCHES = {
    "reset": ROOT / "rtl" / "bench" / "budlow_seq_reset_bench.sv",
    "sequence": ROOT / "tests" / "seq" / "tb_budlow_seq.sv",
}
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"


def run_bench(name, sources, work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found")
    image = work / (name + ".vvp")
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), str(BENCHES[name])] + [str(s) for s in sources],
        capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return result.stdout


def verdict(output, name):
    """(passed, lines that tell why not) of the reset bench's counts or the sequence bench's PASS line"""
    if name == "reset":
        counts = seq_bench.figures(output, seq_bench.BENCHES["reset_bench"]["figures"])
        failed = [line for line in output.splitlines() if line.startswith("miss")]
        sampled = counts["checks"] > 0 and counts["reset_samples"] > 0
        passed = sampled and counts["failures"] == counts["reset_unknowns"] == 0
        return passed, failed or [f"counts {counts}"]
    failed = [line for line in output.splitlines() if line.startswith("FAIL")]
    passed = f"PASS {name}" in output
    return passed and not failed, failed


@pytest.mark.parametrize("name", ["reset", "sequence"])
def test_rtl(name, tmp_path):
    ok, failed = verdict(run_bench(name, [RTL], tmp_path), name)
    assert ok, failed


@pytest.mark.parametrize("change", [
    ("(count >= WAKE)", "(count > WAKE)"),
    ("acknowledge <= sleep_seen;", "acknowledge <= SLEEP;"),
    ("ready       <= 1'b0;", "ready       <= 1'bx;"),
])
def test_bench_catches_broken_design(change, tmp_path):
    text = RTL.read_text()
    assert change[0] in text
    broken = tmp_path / "budlow_seq.sv"
    broken.write_text(text.replace(change[0], change[1]))
    reset, sequence = (run_bench(name, [broken], tmp_path) for name in ("reset", "sequence"))
    assert not (verdict(reset, "reset")[0] and verdict(sequence, "sequence")[0])


@pytest.fixture(scope="module")
def gate_netlist():
    built = subprocess.run(["make", "-f", "rtl/seq.mk", "seq-build"], cwd=ROOT, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    netlist = ROOT / "build" / "seq" / "budlow_seq.v"
    assert netlist.exists()
    models = [KIT_VERILOG / "sg13g2_stdcell.v", KIT_VERILOG / "sg13g2_udp.v"]
    for model in models:
        if not model.exists():
            pytest.fail(f"missing kit model {model}")
    return [netlist] + models


@pytest.mark.parametrize("name", ["reset", "sequence"])
def test_gate_level(name, gate_netlist, tmp_path):
    ok, failed = verdict(run_bench(name, gate_netlist, tmp_path), name)
    assert ok, failed


def test_spice_netlist_ports(gate_netlist):
    spice = (ROOT / "build" / "seq" / "budlow_seq.spice").read_text().splitlines()
    assert spice[0].startswith("* ") and "scripts/seq_netlist.py" in spice[0]
    subckt = next(line for line in spice if line.lower().startswith(".subckt"))
    assert subckt.split()[1:] == [
        "budlow_seq", "CLK", "SEQ_RST_N", "SLEEP", "WAKE0", "WAKE1", "WAKE2", "WAKE3",
        "ACC_EN_SEQ", "READY_SEQ", "SLEEP_ACK", "VDD", "VSS"]
    instances = [line.split() for line in spice if line.startswith("x")]
    assert instances
    for fields in instances:
        assert fields[-1].startswith("sg13g2_")
        assert fields[-3:-1] == ["VDD", "VSS"]
