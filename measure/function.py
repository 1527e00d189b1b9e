"""Read-back errors and wordline disturb of the macro benches.

A read is checked 1 ns before the next rising CLK edge, and a bit counts as
correct only past 70 % of VDD for a one or below 30 % for a zero, so an output
left near the middle is an error.  A blocked write addresses no row.
"""

import argparse
import os
import sys

from measure.access import crossings
from measure.standby import MeasureError, read_operations, read_wrdata, record_path, vector

BITS = 16
ROWS = 16
HIGH = 0.7
LOW = 0.3


def read_ops(path):
    ops = read_operations(path, ROWS, BITS)
    if not any(kind == "read" for kind, *_ in ops):
        raise MeasureError(f"{path}: no read to check")
    return ops


def value_at(time, values, at):
    """Linear interpolation of a record at one time."""
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"time {at:.4g} s is outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span == 0:
        return values[low]
    return values[low] + (values[high] - values[low]) * (at - time[low]) / span


def peak(time, values, start, stop):
    inside = [value for t, value in zip(time, values) if start <= t <= stop]
    edges = [value_at(time, values, start), value_at(time, values, min(stop, time[-1]))]
    return max(inside + edges)


def evaluate(path, ops_path, macro="xdut."):
    _, columns = read_wrdata(path)
    ops = read_ops(ops_path)
    time = columns["time"]
    clock = vector(columns, "v(clk)", path)
    supply = vector(columns, "v(vdd_m)", path)
    outputs = [vector(columns, f"v(q{bit})", path) for bit in range(BITS)]
    wordlines = [vector(columns, f"v({macro}wl{row})", path) for row in range(ROWS)]

    middle = 0.5 * max(supply)
    edges = crossings(time, clock, middle, rising=True)
    if not edges:
        raise MeasureError(f"{path}: CLK never rises")

    def window(start):
        later = [edge for edge in edges if edge > start + 1e-9]
        return later[0] if later else time[-1]

    errors = checked = 0
    worst = (0.0, None)
    for kind, start, address, data in ops:
        if kind not in ("read", "write", "blocked"):
            continue
        near = [edge for edge in edges if abs(edge - start) < 5e-9]
        if not near:
            raise MeasureError(f"{path}: no CLK edge near the {kind} at {start * 1e9:.3f} ns")
        edge = near[0]
        stop = window(edge)

        if kind == "read":
            at = stop - 1e-9 if stop < time[-1] else time[-1]
            level = value_at(time, supply, at)
            for bit in range(BITS):
                value = value_at(time, outputs[bit], at)
                expected = data >> bit & 1
                good = value > HIGH * level if expected else value < LOW * level
                errors += not good
                checked += 1

        addressed = address if kind in ("read", "write") else None
        for row in range(ROWS):
            if row == addressed:
                continue
            height = peak(time, wordlines[row], edge, stop)
            if height > worst[0]:
                worst = (height, row)

    return {"bit_errors": errors, "bits_checked": checked,
            "wl_unaddressed_peak_mv": worst[0] * 1e3}


def run(name, evaluate_record, argv=None):
    """Command line of a measure that reads NAME.txt and NAME.ops from the run folder."""
    parser = argparse.ArgumentParser(prog=f"python3 -m measure.{name}")
    parser.add_argument("file", nargs="?")
    parser.add_argument("--ops")
    args = parser.parse_args(argv)

    try:
        path = record_path(args.file, f"{name}.txt")
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 2
    ops_path = args.ops or os.path.join(os.path.dirname(path), f"{name}.ops")

    try:
        results = evaluate_record(path, ops_path)
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in results.items():
        print(f"{figure} = {value:.6g}")
    return 0


def main(argv=None):
    return run("function", evaluate, argv)


if __name__ == "__main__":
    sys.exit(main())
