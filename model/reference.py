"""Settled transistor standby of the whole macro in sleep, the reference of the model bench.

The core is solved alone as an operating point, because VSSC needs
milliseconds to settle at the cold corners and the control block's operating
point fails there.  The whole macro then starts from that solution.
"""
import math
import os
import pathlib
import resource
import subprocess
import sys

from measure.standby import MeasureError, read_wrdata, window_mean

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from stimulus import power_up_pattern  # noqa: E402

CORE = ""
MACRO = "xdut.xmacro."
SOURCE_LINE = "vssc"
FOOTER_GATE = "xdriver_gate"
FOOTER_GATE_N = "xdriver_gate_n"

OFFSET_RANGE = (0.1, 0.5)
WINDOW = 20e-6
DRIFT_LIMIT = 1e-3
# the supply ramp drags VSSC up to about 0.7 V whatever its start (note Source line dragged up by the
# supply ramp), and at ss_cold it comes back down with a time constant near 0.2 ms
RUN_LENGTH = 600e-6
# the cells relax for some 20 ns after the ramp ends at 50 ns; at ss and 1.32 V a step grown
# unchecked over that stretch stopped the run with a time step too small near 67 ns
BREAKPOINTS = (55e-9, 60e-9, 65e-9, 70e-9, 75e-9, 100e-9, 150e-9, 200e-9, 300e-9, 500e-9, 1e-6, 2e-6, 5e-6, 10e-6, 20e-6)
EXTENSIONS = 3
OUTPUT_STEP = 10e-6
MAXIMUM_STEP = 5e-6

# the high node starts this far above the low one, which sets the side that each cell powers up to
START_LEAD = 0.1

REQUIRED = ["spice/column.spice", "spice/macro.spice", "spice/budlow.spice", "benches/ramp_fine.inc",
            "benches/harness.inc", "build/stim/core_connection.sp", "build/stim/asleep_sources.sp"]

FAILURES = ("error", "timestep too small", "simulation(s) aborted", "no convergence")


class ReferenceRunError(Exception):
    pass


def cells(prefix):
    """(true node, complement node, stored) of every cell, in the power-up pattern of the stimulus."""
    for cell, stored in power_up_pattern(prefix):
        yield f"{cell}_q", f"{cell}_qb", stored


def high_and_low(prefix):
    for true, complement, stored in cells(prefix):
        yield (true, complement) if stored else (complement, true)


def check_netlist(text):
    """Fail unless the netlist names the extracted core's cell nodes, source line and footer gate."""
    nodes = set(text.lower().split())
    wanted = [SOURCE_LINE, FOOTER_GATE, FOOTER_GATE_N]
    for true, complement, _ in cells(""):
        wanted += [true.split(".")[-1], complement.split(".")[-1]]
    missing = [node for node in wanted if node not in nodes]
    if missing:
        raise ReferenceRunError(f"the netlist has no node {', '.join(missing[:4])}"
                                f"{' and more' if len(missing) > 4 else ''}; the core must be its extraction")


def read_raw(path):
    """{name: [values]} of an ngspice ascii raw file with one real plot."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReferenceRunError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    header = {}
    index = 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip().lower()] = value.strip()
        index += 1
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise ReferenceRunError(f"{path}: no variable or point count in its header") from None
    if header.get("flags", "").lower() != "real" or index == len(lines):
        raise ReferenceRunError(f"{path}: not an ascii raw file of real values")
    if count < 1 or points < 1:
        raise ReferenceRunError(f"{path}: holds no values")

    names = []
    for number in range(count):
        fields = lines[index + 1 + number].split() if index + 1 + number < len(lines) else []
        if len(fields) < 2 or fields[0] != str(number):
            raise ReferenceRunError(f"{path}: variable {number} is garbled")
        names.append(fields[1].lower())
    if len(set(names)) != count:
        raise ReferenceRunError(f"{path}: repeated variable names")
    index += 1 + count
    if index >= len(lines) or lines[index].strip() != "Values:":
        raise ReferenceRunError(f"{path}: no values section")

    fields = " ".join(lines[index + 1:]).split()
    if len(fields) != points * (count + 1):
        raise ReferenceRunError(f"{path}: {len(fields)} fields for {points} points of {count} variables"
                                " (truncated?)")
    columns = {name: [] for name in names}
    for point in range(points):
        row = fields[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise ReferenceRunError(f"{path}: point {point} is out of order")
        try:
            values = [float(field) for field in row[1:]]
        except ValueError:
            raise ReferenceRunError(f"{path}: point {point} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise ReferenceRunError(f"{path}: point {point} holds a non-finite value")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def final(columns, node, path="record"):
    for name in (node.lower(), f"v({node.lower()})"):
        if name in columns:
            return columns[name][-1]
    raise ReferenceRunError(f"{path}: no vector {node}")


def cells_held(columns, prefix, supply, source_line, path="record"):
    """Cells whose high node stands above the low node by more than half of the supply less the source line."""
    margin = 0.5 * (supply - source_line)
    if margin <= 0:
        raise ReferenceRunError(f"{path}: source line at {source_line:.3f} V is not below the supply {supply:.3f} V")
    return sum(final(columns, high, path) - final(columns, low, path) > margin
               for high, low in high_and_low(prefix))


def drift(time, values, window=WINDOW):
    """Largest less smallest value over the last window of the record, with the value at its start."""
    start = time[-1] - window
    if start < time[0]:
        raise ReferenceRunError(f"record of {time[-1] - time[0]:.3g} s is shorter than the {window:.3g} s window")
    inside = [value for t, value in zip(time, values) if t >= start]
    before = [index for index, t in enumerate(time) if t < start]
    if before:
        index = before[-1]
        span = time[index + 1] - time[index]
        inside.append(values[index] + (values[index + 1] - values[index]) * (start - time[index]) / span)
    if len(inside) < 3:
        raise ReferenceRunError(f"fewer than three samples in the last {window:.3g} s")
    return max(inside) - min(inside)


def settled(path, window=WINDOW):
    """(standby current in A, source line, drift and sequencer supply in V) from the wrdata record."""
    try:
        _, columns = read_wrdata(str(path))
    except MeasureError as error:
        raise ReferenceRunError(str(error)) from None
    for name in ("i(vsupply)", "vssc", "vdd_seq"):
        if name not in columns:
            raise ReferenceRunError(f"{path}: no vector {name}")
    time = columns["time"]
    spread = drift(time, columns["vssc"], window)
    current = -window_mean(time, columns["i(vsupply)"], time[-1] - window, time[-1])
    return current, columns["vssc"][-1], spread, columns["vdd_seq"][-1]


def check_log(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReferenceRunError(f"{path}: no log")
    for line in path.read_text(errors="replace").splitlines():
        lowered = line.lower()
        if any(failure in lowered for failure in FAILURES):
            raise ReferenceRunError(f"{path}: {line.strip()}")


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ReferenceRunError(f"ngspice stopped with exit code {result.returncode} on {deck} (see {log})")
    check_log(log)


def includes(header, netlist, *files):
    lines = [f'.include "{header}"', f'.include "{netlist}"']
    return lines + [f'.include "{ROOT / name}"' for name in files]


def core_deck(header, netlist, guess):
    lines = ["core in sleep, operating point of the standby reference, generated by model/reference.py"]
    lines += includes(header, netlist, "build/stim/core_connection.sp")
    lines += [
        "",
        "vdd vdd_s 0 {vdd}",
        "rvdd vdd_s vdd 1",
        "vss vss 0 0",
        "",
        "* sleep state through bench source impedances",
        "vslp slp_s 0 0",
        "rslp slp_s slp_n 1k",
        "vbl bl_s 0 {vdd}",
        "",
        "xcore " + " ".join([f"wl{row}" for row in range(16)] + [f"bl{bit}" for bit in range(16)]
                            + [f"blb{bit}" for bit in range(16)]) + " slp_n vdd vss core",
        "",
        "* checkerboard, source line and footer off",
        f".nodeset v({CORE}xcore.{SOURCE_LINE})={guess} v({CORE}xcore.{FOOTER_GATE})=0"
        f" v({CORE}xcore.{FOOTER_GATE_N})={{vdd}}",
    ]
    lines += [f".nodeset v({high})={{vdd}} v({low})={guess}" for high, low in high_and_low(CORE)]
    lines += [
        "",
        ".option klu",
        ".control",
        "set filetype=ascii",
        "op",
        "write core_op.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def solve_core(folder, header, netlist, vdd, guess=0.3):
    """Source line and cell nodes of the core alone in sleep."""
    run_deck(folder, "core_op", core_deck(header, netlist, guess))
    columns = read_raw(folder / "core_op.raw")
    source_line = final(columns, f"{CORE}xcore.{SOURCE_LINE}", "core_op.raw")
    if not OFFSET_RANGE[0] < source_line < OFFSET_RANGE[1]:
        raise ReferenceRunError(f"the core's operating point puts VSSC at {source_line * 1e3:.1f} mV, "
                                f"outside {OFFSET_RANGE[0] * 1e3:.0f} to {OFFSET_RANGE[1] * 1e3:.0f} mV")
    held = cells_held(columns, CORE, vdd, source_line, "core_op.raw")
    if held != 256:
        raise ReferenceRunError(f"the core's operating point holds {held} of 256 cells")
    return source_line


def macro_deck(header, netlist, source_line, length):
    lines = ["budlow asleep from power-up, standby reference, generated by model/reference.py"]
    lines += includes(header, netlist, "spice/column.spice", "spice/macro.spice", "spice/budlow.spice",
                      "benches/ramp_fine.inc", "benches/harness.inc", "build/stim/asleep_sources.sp")
    lines += [
        "",
        "xdut CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5"
        " Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 SLEEP RST_N READY WAKE0 WAKE1 WAKE2 WAKE3 VDD_M 0 budlow",
        "",
        "* asleep from power-up: latch set, sequencer supply at 0 V",
        ".ic v(xdut.xmacro.xsleep.latch)=0.1 v(xdut.xmacro.xsleep.latch_n)=0 v(xdut.vdd_seq)=0",
        "",
        "* breakpoints that let the time step grow gradually after the supply ramp",
        "vsteps steps 0 pwl(0 0 " + " ".join(f"{time:g} 0" for time in BREAKPOINTS) + ")",
        "",
        "* source line and cells from the core's operating point",
        f".ic v({MACRO}xcore.{SOURCE_LINE})={source_line:.6f}",
    ]
    lines += [f".ic v({high})={source_line + START_LEAD:.6f} v({low})={source_line:.6f}"
              for high, low in high_and_low(MACRO)]
    nodes = " ".join(f"v({node})" for pair in high_and_low(MACRO) for node in pair)
    lines += [
        "",
        ".control",
        f"save i(vsupply) v({MACRO}xcore.{SOURCE_LINE}) v(xdut.vdd_seq)",
        f"save {nodes}",
        f"tran {OUTPUT_STEP:g} {length:g} 0 {MAXIMUM_STEP:g}",
        f"let vssc = v({MACRO}xcore.{SOURCE_LINE})",
        "let vdd_seq = v(xdut.vdd_seq)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata standby.txt i(vsupply) vssc vdd_seq",
        "linearize",
        "set filetype=ascii",
        "write cells.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(folder, header, netlist, vdd):
    """Settled standby of the whole macro: dict of standby_na, offset_mv, drift_mv, cells_held, vdd_seq_mv, seconds."""
    start = child_seconds()
    folder = pathlib.Path(folder)
    vdd = float(vdd)
    for path in (header, netlist):
        if not pathlib.Path(path).is_file():
            raise ReferenceRunError(f"{path}: no such file")
    missing = [name for name in REQUIRED if not (ROOT / name).is_file()]
    if missing:
        raise ReferenceRunError(f"missing {', '.join(missing)} (run make build)")
    check_netlist(pathlib.Path(netlist).read_text())
    folder.mkdir(parents=True, exist_ok=True)

    solved = solve_core(folder, header, netlist, vdd)

    length = RUN_LENGTH
    for _ in range(EXTENSIONS + 1):
        run_deck(folder, "standby", macro_deck(header, netlist, solved, length))
        current, source_line, spread, sequencer_supply = settled(folder / "standby.txt")
        if spread < DRIFT_LIMIT:
            break
        length *= 2
    else:
        raise ReferenceRunError(f"VSSC still drifts {spread * 1e3:.2f} mV over the last {WINDOW * 1e6:.0f} us "
                                f"after {EXTENSIONS} extensions to {length / 2 * 1e6:.0f} us")

    held = cells_held(read_raw(folder / "cells.raw"), MACRO, vdd, source_line, "cells.raw")
    if held != 256:
        raise ReferenceRunError(f"the macro holds {held} of 256 cells at the end of its run")
    if current <= 0:
        raise ReferenceRunError(f"supply current of {current * 1e9:.3g} nA is not drawn from the supply")
    return dict(standby_na=current * 1e9, offset_mv=source_line * 1e3, drift_mv=spread * 1e3,
                cells_held=held, vdd_seq_mv=sequencer_supply * 1e3, solved_offset_mv=solved * 1e3,
                seconds=child_seconds() - start)

