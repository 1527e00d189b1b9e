"""Settled supply currents from an ngspice wrdata record.

A current counts as settled when the time-weighted mean over the last tenth of
its window differs from the mean over the tenth before it by at most 2 % of the
larger.  A window runs from a mark of the stimulus program's operations file to
the next line of that file, and a vector given with --hold must stay on one side
of its middle through the window, or the window has left its state.  A current
that is exactly zero fails, as it is not connected to what it names.
"""
import argparse
import math
import os
import sys

WINDOW = 0.1
TOLERANCE = 0.02
HOLD_SKIP = 0.01


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Return (names, columns) of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = [name.lower() for name in lines[0]]
    if names[0] != "time":
        raise MeasureError(f"{path}: first column is '{lines[0][0]}', expected time")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated vector names")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, expected {len(names)} (truncated?)")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: line {number} holds a non-finite value")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")

    columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    time = columns["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    if time[-1] <= time[0]:
        raise MeasureError(f"{path}: record has no duration")
    return names, columns


def record_path(given, name):
    """The record named on the command line, or NAME in the signoff run folder."""
    if given:
        return given
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no FILE given and SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


def vector(columns, name, path="record"):
    """Look a vector up by its exact name, or by a bare node name for v(node)."""
    key = name.lower()
    for candidate in (key, f"v({key})"):
        if candidate in columns and candidate != "time":
            return columns[candidate]
    raise MeasureError(f"{path}: no vector '{name}' (has {', '.join(n for n in columns if n != 'time')})")


def window_mean(time, values, start, stop):
    """Time-weighted mean of a piecewise-linear signal between start and stop."""
    area = 0.0
    for index in range(len(time) - 1):
        left, right = max(time[index], start), min(time[index + 1], stop)
        if right <= left:
            continue
        span = time[index + 1] - time[index]
        slope = (values[index + 1] - values[index]) / span
        at_left = values[index] + slope * (left - time[index])
        at_right = values[index] + slope * (right - time[index])
        area += 0.5 * (at_left + at_right) * (right - left)
    return area / (stop - start)


def settled_mean(time, values, name="current", window=WINDOW, tolerance=TOLERANCE, span=None):
    """Mean over the last window of the record or of span, after checking that it has settled."""
    first, end = span if span else (time[0], time[-1])
    if span and (first < time[0] or end > time[-1] or end <= first):
        raise MeasureError(f"{name}: window {first:.4g} s to {end:.4g} s is not inside the record")
    length = end - first
    last_start = end - window * length
    before_start = end - 2 * window * length
    for start, stop in ((before_start, last_start), (last_start, end)):
        inside = sum(1 for t in time if start <= t <= stop)
        if inside < 2:
            raise MeasureError(f"{name}: fewer than two samples between {start:.4g} s and {stop:.4g} s")

    last = window_mean(time, values, last_start, end)
    before = window_mean(time, values, before_start, last_start)
    scale = max(abs(last), abs(before))
    if scale == 0:
        raise MeasureError(f"{name}: exactly zero over the last two tenths of its window")
    if abs(last - before) > tolerance * scale:
        raise MeasureError(
            f"{name}: not settled, mean {before:.4g} then {last:.4g} over the last two tenths of the record")
    return last


def read_operations(path, rows=16, bits=16):
    """[(kind, seconds, address, data)] of an operations file of scripts/stimulus.py, in its order."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    operations = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split("#", 1)[0].split()
            if not fields:
                continue
            if len(fields) != 4:
                raise MeasureError(f"{path}: line {number} has {len(fields)} fields, expected KIND TIME_NS ADDRESS DATA")
            kind, nanoseconds, address, data = fields
            try:
                seconds = float(nanoseconds) * 1e-9
                address = int(address)
                data = int(data, 16)
            except ValueError:
                raise MeasureError(f"{path}: line {number} is not KIND TIME_NS ADDRESS DATA: '{line.strip()}'") from None
            if not math.isfinite(seconds):
                raise MeasureError(f"{path}: line {number} holds a non-finite time")
            if not 0 <= address < rows or not 0 <= data < 1 << bits:
                raise MeasureError(f"{path}: line {number} has an address or data out of range")
            if operations and seconds < operations[-1][1]:
                raise MeasureError(f"{path}: line {number} goes back in time")
            operations.append((kind, seconds, address, data))
    if not operations:
        raise MeasureError(f"{path}: holds no mark")
    return operations


def read_marks(path):
    """[(kind, seconds)] of an operations file, in its order."""
    return [(kind, seconds) for kind, seconds, _, _ in read_operations(path)]


def mark_window(marks, mark, path="marks"):
    """(start, stop) in seconds from the mark to the next line."""
    found = [index for index, (kind, _) in enumerate(marks) if kind == mark]
    if not found:
        kinds = ", ".join(sorted({kind for kind, _ in marks}))
        raise MeasureError(f"{path}: no mark '{mark}' (has {kinds})")
    if len(found) > 1:
        raise MeasureError(f"{path}: mark '{mark}' appears {len(found)} times")
    index = found[0]
    if index + 1 == len(marks):
        raise MeasureError(f"{path}: mark '{mark}' is the last line, so its window has no end")
    start, stop = marks[index][1], marks[index + 1][1]
    if stop <= start:
        raise MeasureError(f"{path}: the window of mark '{mark}' has no duration")
    return start, stop


def check_hold(columns, vector_name, mark, span, path="record"):
    """Fail when the vector crosses the middle of its swing inside the window."""
    values = vector(columns, vector_name, path)
    low, high = min(values), max(values)
    # a vector that never swings holds every window
    if high - low < 0.1:
        return
    middle = 0.5 * (low + high)
    start, stop = span
    first = start + HOLD_SKIP * (stop - start)
    sides = {value > middle for t, value in zip(columns["time"], values) if first <= t <= stop}
    if len(sides) > 1:
        raise MeasureError(f"window '{mark}' leaves its state: {vector_name} crosses {middle:.3g} "
                           f"between {start:.6g} s and {stop:.6g} s")


class Windows:
    """Mark windows of one record, read once, with their held vectors checked."""

    def __init__(self, columns, path, marks_path, holds):
        self.columns = columns
        self.path = path
        self.marks_path = marks_path
        self.marks = None
        self.holds = []
        for text in holds:
            vector_name, separator, mark = text.partition("@")
            if not vector_name or separator and not mark:
                raise MeasureError(f"--hold wants VECTOR or VECTOR@MARK, got '{text}'")
            self.holds.append((vector_name, mark or None))
        self.used = set()

    def span(self, mark, name):
        if not mark:
            raise MeasureError(f"{name}: window wants a mark name after @")
        if self.marks is None:
            self.marks = read_marks(self.marks_path)
        span = mark_window(self.marks, mark, self.marks_path)
        held = [vector_name for vector_name, only in self.holds if only in (None, mark)]
        if not held:
            raise MeasureError(f"{name}: no --hold applies to window '{mark}', so its state is unchecked")
        for vector_name in held:
            check_hold(self.columns, vector_name, mark, span, self.path)
        self.used.add(mark)
        return span

    def check_holds_used(self):
        for vector_name, only in self.holds:
            if only is None and not self.used:
                raise MeasureError(f"--hold {vector_name}: no window is measured")
            if only is not None and only not in self.used:
                raise MeasureError(f"--hold {vector_name}@{only}: window '{only}' is not measured")


def settled_current(columns, name, windows, path="record"):
    expression, separator, mark = name.partition("@")
    span = windows.span(mark, name) if separator else None
    # a leading minus turns the current ngspice reports into a supply source into the current drawn
    negate = expression.startswith("-")
    values = vector(columns, expression.lstrip("-"), path)
    mean = settled_mean(columns["time"], values, name, span=span)
    return -mean if negate else mean


def split_assignment(text, option):
    figure, separator, expression = text.partition("=")
    if not separator or not figure or not expression:
        raise MeasureError(f"{option} wants FIGURE=EXPRESSION, got '{text}'")
    return figure, expression


def figures(path, names, ratios, scale=1.0, marks=None, holds=()):
    """Return the figures, in order, as (name, value) pairs."""
    _, columns = read_wrdata(path)
    marks = marks or os.path.join(os.path.dirname(os.path.abspath(path)), "standby.ops")
    windows = Windows(columns, path, marks, holds)
    results = []
    for text in names:
        figure, expression = split_assignment(text, "--name")
        results.append((figure, settled_current(columns, expression, windows, path) * scale))
    for text in ratios:
        figure, expression = split_assignment(text, "--ratio")
        numerator, separator, denominator = expression.partition("/")
        if not separator or not numerator or not denominator:
            raise MeasureError(f"--ratio wants FIGURE=A/B, got '{text}'")
        ratio = settled_current(columns, numerator, windows, path) / settled_current(columns, denominator, windows, path)
        if ratio < 0:
            raise MeasureError(f"{figure}: {numerator} and {denominator} have opposite signs")
        results.append((figure, ratio))
    windows.check_holds_used()
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.standby")
    parser.add_argument("file", nargs="?")
    parser.add_argument("--name", action="append", default=[], metavar="FIGURE=VECTOR")
    parser.add_argument("--ratio", action="append", default=[], metavar="FIGURE=A/B")
    parser.add_argument("--scale", type=float, default=1.0)
    parser.add_argument("--marks")
    parser.add_argument("--hold", action="append", default=[], metavar="VECTOR[@MARK]")
    args = parser.parse_args(argv)

    try:
        path = record_path(args.file, "standby.txt")
    except MeasureError as error:
        print(f"standby: {error}", file=sys.stderr)
        return 2
    if not args.name and not args.ratio:
        print("standby: nothing to measure, give --name or --ratio", file=sys.stderr)
        return 2

    try:
        results = figures(path, args.name, args.ratio, args.scale, args.marks, args.hold)
    except MeasureError as error:
        print(f"standby: {error}", file=sys.stderr)
        return 1
    for figure, value in results:
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
