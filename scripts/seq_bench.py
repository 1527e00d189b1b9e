"""Sleep sequencer benches in Icarus: the RTL inside the macro model, and its reset test."""
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "budlow_seq.sv"
PARAMETERS = ROOT / "tests" / "cases" / "model_params_example.txt"
BENCHES = {
    "model_bench": {
        "top": "budlow_seq_model_bench",
        "sources": [ROOT / "rtl" / "bench" / "budlow_seq_model_bench.sv", ROOT / "model" / "budlow_model_system.sv",
                    ROOT / "model" / "budlow_model.sv", RTL],
        # plausible currents suffice for the logic checks
        "plusargs": [f"+params={PARAMETERS}"],
        "figures": ["failures", "checks"],
    },
    "reset_bench": {
        "top": "budlow_seq_reset_bench",
        "sources": [ROOT / "rtl" / "bench" / "budlow_seq_reset_bench.sv", RTL],
        "plusargs": [],
        "figures": ["reset_unknowns", "reset_samples", "failures", "checks"],
    },
}
TIMEOUT_S = 300


class BenchError(Exception):
    pass


def figures(text, names):
    """Non-negative integers printed as 'name = N', each named figure exactly once."""
    found = {}
    for line in text.splitlines():
        words = line.split(None, 1)
        if not words or words[0] not in names:
            continue
        match = re.fullmatch(r"(\w+) = (\d+)", line.strip())
        if not match:
            raise BenchError(f"garbled line: {line.strip()}")
        if match[1] in found:
            raise BenchError(f"{match[1]} printed twice")
        found[match[1]] = int(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"not printed: {', '.join(missing)}")
    return found


def run_bench(name, bench, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    for source in bench["sources"] + [PARAMETERS]:
        if not source.is_file():
            raise BenchError(f"missing {source}")

    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", bench["top"], "-o", str(image)]
                              + [str(source) for source in bench["sources"]], capture_output=True, text=True)
    if compiled.returncode != 0:
        log.write_text(compiled.stdout + compiled.stderr)
        raise BenchError(f"iverilog failed on {name}: {compiled.stderr.strip()}")

    try:
        result = subprocess.run(["vvp", "-n", str(image)] + bench["plusargs"], capture_output=True, text=True,
                                cwd=folder, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} ran past {TIMEOUT_S} s") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0 or "FATAL" in output or "$finish called" not in output:
        raise BenchError(f"{name} failed, see {log}")
    return figures(result.stdout, bench["figures"])


def run_all(folder):
    """failures and checks summed over both benches, reset_unknowns from the reset bench"""
    results = {name: run_bench(name, bench, folder) for name, bench in BENCHES.items()}
    if results["reset_bench"]["reset_samples"] == 0:
        raise BenchError("the reset bench sampled no output")
    return {
        "failures": sum(result["failures"] for result in results.values()),
        "checks": sum(result["checks"] for result in results.values()),
        "reset_unknowns": results["reset_bench"]["reset_unknowns"],
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if folder:
            summary = run_all(Path(folder))
        else:
            with tempfile.TemporaryDirectory(prefix="seq_bench_") as scratch:
                summary = run_all(Path(scratch))
    except (BenchError, OSError) as error:
        print(f"seq_bench: {error}", file=sys.stderr)
        return 1
    for name, value in summary.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
