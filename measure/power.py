"""Active power over the marked window of the power bench, with its read-back check."""

import sys

from measure import function
from measure.standby import MeasureError, read_operations, read_wrdata, vector

MARK = "window"


def window(ops_path):
    marks = [seconds for kind, seconds, _, _ in read_operations(ops_path) if kind == MARK]
    if len(marks) != 2:
        raise MeasureError(f"{ops_path}: {len(marks)} marks '{MARK}', expected a start and an end")
    start, stop = marks
    if stop <= start:
        raise MeasureError(f"{ops_path}: the window has no duration")
    return start, stop


def average_power(time, current, supply, start, stop):
    """Mean of -i*v over [start, stop], trapezoidal, with the ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    power = [-i * v for i, v in zip(current, supply)]
    points = [(start, function.value_at(time, power, start))]
    points += [(t, p) for t, p in zip(time, power) if start < t < stop]
    points.append((stop, function.value_at(time, power, stop)))
    energy = sum(0.5 * (p0 + p1) * (t1 - t0) for (t0, p0), (t1, p1) in zip(points, points[1:]))
    return energy / (stop - start)


def evaluate(path, ops_path, macro="xdut.xmacro."):
    _, columns = read_wrdata(path)
    start, stop = window(ops_path)
    time = columns["time"]
    current = vector(columns, "i(vsupply)", path)
    supply = vector(columns, "v(vdd_source)", path)
    results = {"p_active_uw": average_power(time, current, supply, start, stop) * 1e6}
    results.update(function.evaluate(path, ops_path, macro))
    return results


def main(argv=None):
    return function.run("power", evaluate, argv)


if __name__ == "__main__":
    sys.exit(main())
