"""Read access time, CLK rising edge to Q, from an ngspice wrdata record.

A read lasts from its CLK edge to the last crossing of VDD/2 by the output
before the next rising edge, so an output that bounces is read when it settles.
The reads file lists one read a line as EDGE OUTPUT LEVEL, with EDGE counted
from 1 over the rising crossings of CLK.
"""

import argparse
import os
import statistics
import sys

from measure.standby import MeasureError, read_wrdata, record_path, vector


def crossings(time, values, level, rising):
    """Times where the signal crosses level in one direction, interpolated linearly."""
    found = []
    for index in range(len(time) - 1):
        before, after = values[index], values[index + 1]
        if rising and before < level <= after or not rising and before > level >= after:
            fraction = (level - before) / (after - before)
            found.append(time[index] + fraction * (time[index + 1] - time[index]))
    return found


def clock_high(clock):
    low, high = min(clock), max(clock)
    if high - low < 0.1:
        raise MeasureError(f"CLK swings only {high - low:.3g} V")
    middle = 0.5 * (low + high)
    return statistics.median(value for value in clock if value > middle)


def read_list(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    reads = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split("#", 1)[0].split()
            if not fields:
                continue
            if len(fields) != 3:
                raise MeasureError(f"{path}: line {number} wants EDGE OUTPUT LEVEL")
            edge, output, level = fields
            if not edge.isdigit() or int(edge) < 1:
                raise MeasureError(f"{path}: line {number}: edge '{edge}' is not a count from 1")
            if level not in ("0", "1"):
                raise MeasureError(f"{path}: line {number}: level '{level}' is not 0 or 1")
            reads.append((int(edge), output, int(level)))
    if not reads:
        raise MeasureError(f"{path}: lists no read")
    return reads


def access_times(path, reads_path, vdd=None):
    """Return [(edge, output, level, seconds)] for every listed read."""
    _, columns = read_wrdata(path)
    time = columns["time"]
    clock = vector(columns, "clk", path)
    if vdd is None:
        vdd = clock_high(clock)
    half = 0.5 * vdd

    edges = crossings(time, clock, half, rising=True)
    results = []
    for edge, output, level in read_list(reads_path):
        if edge > len(edges):
            raise MeasureError(f"read at CLK edge {edge}: the record has only {len(edges)} rising edges")
        start = edges[edge - 1]
        stop = edges[edge] if edge < len(edges) else time[-1]
        values = vector(columns, output, path)

        arrivals = [t for t in crossings(time, values, half, rising=bool(level)) if start < t <= stop]
        if not arrivals:
            raise MeasureError(f"{output} never reaches {level} after CLK edge {edge}")
        final = values[max(index for index, t in enumerate(time) if t <= stop)]
        if (final > half) != bool(level):
            raise MeasureError(f"{output} leaves {level} again before the end of the cycle of CLK edge {edge}")
        results.append((edge, output, level, arrivals[-1] - start))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.access")
    parser.add_argument("file", nargs="?")
    parser.add_argument("--reads")
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)

    try:
        path = record_path(args.file, "access.txt")
    except MeasureError as error:
        print(f"access: {error}", file=sys.stderr)
        return 2
    reads_path = args.reads or os.path.join(os.path.dirname(os.path.abspath(path)), "access_reads.txt")

    try:
        results = access_times(path, reads_path, args.vdd)
    except MeasureError as error:
        print(f"access: {error}", file=sys.stderr)
        return 1
    for edge, output, level, seconds in results:
        print(f"read at CLK edge {edge}: {output} to {level} in {seconds * 1e9:.4f} ns")
    worst = max(seconds for *_, seconds in results)
    print(f"t_access_ns = {worst * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
