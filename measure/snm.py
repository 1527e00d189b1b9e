import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

NAMES = {"hold": "hold_curves.txt", "read": "read_curves.txt", "disturb": "disturb_curves.txt"}


class SnmError(Exception):
    pass


def read_curves(path):
    """Sweep and [(probe, true half output, complement half output)] from a wrdata file with vector names."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SnmError(f"cannot read {path}: {error.strerror}") from None
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise SnmError(f"{path} is empty")

    header, rows = rows[0], rows[1:]
    if any(re.fullmatch(r"[-+]?[0-9.]+([eE][-+]?\d+)?", name) for name in header):
        raise SnmError(f"{path} starts with numbers, not a column name line")
    for number, row in enumerate(rows, 2):
        if len(row) != len(header):
            raise SnmError(f"{path} line {number} has {len(row)} fields, the header {len(header)}")
    try:
        table = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise SnmError(f"{path} holds a non-numeric value ({error})") from None
    if len(table) < 3:
        raise SnmError(f"{path} has fewer than three sweep points")

    columns = {name.lower(): table[:, index] for index, name in enumerate(header)}
    sweep = table[:, 0]
    probes = []
    for name in header[1:]:
        match = re.fullmatch(r"t(\d+)", name.lower())
        if match:
            complement = columns.get(f"c{match[1]}")
            if complement is None:
                raise SnmError(f"{path}: probe {match[1]} lacks its complement half c{match[1]}")
            probes.append((int(match[1]), columns[name.lower()], complement))
    unpaired = [name for name in header[1:] if re.fullmatch(r"c(\d+)", name.lower()) and f"t{name[1:]}" not in columns]
    if unpaired or not probes:
        raise SnmError(f"{path}: {unpaired[0] if unpaired else 'the file'} lacks its true half")

    outputs = np.concatenate([np.concatenate([true, complement]) for _, true, complement in probes])
    if np.any(np.diff(sweep) <= 0) or sweep[0] > outputs.min() + 0.01 or sweep[-1] < outputs.max() - 0.01:
        raise SnmError(f"{path}: the sweep ({sweep[0]:.3f} to {sweep[-1]:.3f} V) does not span the outputs")
    return sweep, probes


def _rotated(x, y):
    u, v = (x - y) / math.sqrt(2), (x + y) / math.sqrt(2)
    order = np.argsort(u, kind="stable")
    return u[order], v[order]


def lobes(sweep, true, complement):
    """Sides in volts of the largest squares in the upper-left and lower-right lobes of the butterfly.

    The true half gives y = true(x) and the complement half x = complement(y). Turned by 45 degrees,
    a square's diagonal lies along v, so its side is the gap between the curves over the square root of 2.
    """
    sweep, true, complement = (np.asarray(values, float) for values in (sweep, true, complement))
    for curve in (true, complement):
        if curve[-1] >= curve[0] or np.diff(curve).max() > 0.005:
            raise SnmError("a half-cell curve rises, so it is not an inverter")
    u_true, v_true = _rotated(sweep, true)
    u_complement, v_complement = _rotated(complement, sweep)
    low, high = max(u_true[0], u_complement[0]), min(u_true[-1], u_complement[-1])
    u = np.unique(np.concatenate([u_true, u_complement]))
    u = u[(u >= low) & (u <= high)]
    gap = (np.interp(u, u_true, v_true) - np.interp(u, u_complement, v_complement)) / math.sqrt(2)

    # runs of one sign; a negative run first and a positive run last lie outside the stable points
    gap = gap[gap != 0]
    edges = np.flatnonzero(np.diff(np.sign(gap))) + 1
    runs = [run for run in np.split(gap, edges) if len(run)]
    if runs and runs[0][0] < 0:
        runs = runs[1:]
    if runs and runs[-1][0] > 0:
        runs = runs[:-1]
    upper_left = float(runs[0].max()) if runs and runs[0][0] > 0 else 0.0
    lower_right = float(-runs[-1].min()) if runs and runs[-1][0] < 0 else 0.0
    return upper_left, lower_right


def cell_snm(sweep, true, complement):
    """The smaller lobe sets the SNM; a collapsed lobe (monostable cell) gives 0."""
    return min(lobes(sweep, true, complement))


def worst_snm(path):
    """(worst SNM in volts, its probe) over the probes of one curve file."""
    sweep, probes = read_curves(path)
    margins = {probe: cell_snm(sweep, true, complement) for probe, true, complement in probes}
    worst = min(margins, key=margins.get)
    return margins[worst], worst


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.snm")
    for kind in NAMES:
        parser.add_argument(f"--{kind}", type=Path, help=f"{kind} curves (default: $SIGNOFF_DIR/{NAMES[kind]})")
    options = parser.parse_args(arguments)
    given = {kind: getattr(options, kind) for kind in NAMES if getattr(options, kind)}
    if not given:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SnmError("cannot read the curves: give --hold or --read, or set SIGNOFF_DIR")
        given = {kind: Path(folder) / name for kind, name in NAMES.items()}
    figures = {kind: worst_snm(path) for kind, path in given.items()}
    for kind, (value, probe) in figures.items():
        print(f"{kind}_snm_mv = {value * 1000:.2f}")
        print(f"{kind}_worst_probe = {probe}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SnmError as error:
        print(f"measure.snm: {error}", file=sys.stderr)
        sys.exit(1)
