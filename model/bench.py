"""Command bench of the macro model at one corner.

It runs the block simulations, fits the model's parameters, runs the model in
Icarus and compares its standby current with the settled transistor standby of
the whole macro at the same corner.
"""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

from model import blocks, fit, reference

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["model/budlow_model_tb.sv", "model/budlow_model_system.sv", "model/budlow_model.sv", "rtl/budlow_seq.sv"]
MODEL_FIGURES = ["standby_na", "offset_mv", "vdd_seq_mv", "awake_na", "reduction", "i_array_na", "i_sink_na",
                 "i_switch_na", "i_rest_na", "failures", "checks"]


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def figures(text, names):
    """name = number lines of the model's bench, each name exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise BenchError(f"the model printed {match[1]} twice")
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise BenchError(f"unparsed line: {line.strip()}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the model did not print {', '.join(missing)}")
    return found


def compile_model(image):
    """The model's Icarus bench, compiled into image."""
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / name) for name in SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()}")


def model_point(image, parameters, vdd, folder, log=None):
    """The model bench's figures at one supply from one parameter file, its output kept in log where given."""
    result = subprocess.run(["vvp", "-n", str(image), f"+params={parameters}", f"+vdd={vdd}"],
                            capture_output=True, text=True, cwd=folder)
    output = result.stdout + result.stderr
    if log:
        log.write_text(output)
    if result.returncode != 0 or "FATAL" in output:
        fatal = [line.strip() for line in output.splitlines() if line.startswith("FATAL")]
        raise BenchError(fatal[-1] if fatal else f"the model's bench exited with {result.returncode}")
    return figures(result.stdout, MODEL_FIGURES)


def run_model(folder, parameters, vdd):
    image = folder / "model.vvp"
    compile_model(image)
    return model_point(image, parameters, vdd, folder, folder / "model.log")


def cpu_seconds():
    """CPU time of this process and of the simulators it has waited for."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    vdd, temperature = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    seconds = {}

    start = cpu_seconds()
    core = blocks.core(folder, header, netlist, vdd)
    asleep, awake = blocks.periphery(folder, header, netlist, vdd)
    seconds["blocks"] = cpu_seconds() - start

    fitted = fit.parameters(core, asleep, awake, temperature, env["SIGNOFF_CORNER"])
    parameters = folder / "model_parameters.txt"
    fit.write(parameters, fitted)
    model = run_model(folder, parameters, vdd)
    if model["failures"] != 0:
        raise BenchError(f"the model's bench counted {model['failures']:.0f} failures")

    start = cpu_seconds()
    transistors = reference.run(folder, header, netlist, vdd)
    seconds["transistors"] = cpu_seconds() - start

    error = fit.error_pct(model["standby_na"], transistors["standby_na"])
    record = {"corner": env["SIGNOFF_CORNER"], "vdd": vdd, "temperature_c": temperature, "model": model,
              "transistors": transistors, "standby_error_pct": error, "fit_errors_pct": fitted["errors_pct"],
              "cpu_seconds": seconds}
    (folder / "model_record.json").write_text(json.dumps(record, indent=1, default=float) + "\n")

    print(f"standby_na = {model['standby_na']:.4g}")
    print(f"standby_error_pct = {error:.3g}")
    print(f"offset_mv = {model['offset_mv']:.4g}")
    print(f"awake_na = {model['awake_na']:.4g}")
    print(f"reduction = {model['reduction']:.4g}")
    print(f"transistor_standby_na = {transistors['standby_na']:.4g}")
    print(f"transistor_offset_mv = {transistors['offset_mv']:.4g}")
    print(f"array_fit_error_pct = {fitted['errors_pct']['array']:.3g}")
    print(f"sink_fit_error_pct = {fitted['errors_pct']['sink']:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, blocks.BlockError, fit.FitError, reference.ReferenceRunError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
