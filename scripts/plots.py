#!/usr/bin/env python3
"""Plots of the datasheet, each drawn from the outputs of a recorded run."""
import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import snm  # noqa: E402
from measure.standby import read_wrdata  # noqa: E402

SIZE = (6.0, 3.6)
DPI = 110


class PlotError(Exception):
    pass


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


def access(folder, operations_file, target, bit=15):
    """CLK and the far column's Q around the access bench's first read of the far row."""
    _, columns = read_wrdata(Path(folder) / "access.txt")
    operations = [line.split() for line in Path(operations_file).read_text().splitlines()
                  if line and not line.startswith("#")]
    reads = [float(words[1]) for words in operations if words[0] == "read" and words[2] == "15"]
    if not reads:
        raise PlotError("the access program has no read of row 15")
    start, stop = reads[0] - 5.0, reads[0] + 15.0
    time = [value * 1e9 for value in columns["time"]]
    keep = [index for index, value in enumerate(time) if start <= value <= stop]
    if len(keep) < 10:
        raise PlotError("the access record holds too few points around the read")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot([time[i] - reads[0] for i in keep], [columns["v(clk)"][i] for i in keep], label="CLK")
    axis.plot([time[i] - reads[0] for i in keep], [columns[f"v(q{bit})"][i] for i in keep], label=f"Q{bit}")
    axis.set_xlabel("time from the CLK edge (ns)")
    axis.set_ylabel("voltage (V)")
    axis.legend(loc="center right")
    axis.grid(alpha=0.3)
    save(figure, target)


def butterfly(folders, target):
    """Hold butterfly of the worst probe of the worst sample among the snm run folders."""
    worst = None
    for folder in folders:
        path = Path(folder) / snm.NAMES["hold"]
        value, probe = snm.worst_snm(path)
        if worst is None or value < worst[0]:
            worst = (value, probe, path)
    if worst is None:
        raise PlotError("no snm run folder given")
    value, probe, path = worst
    sweep, probes = snm.read_curves(path)
    true, complement = next((true, complement) for number, true, complement in probes if number == probe)
    figure, axis = plt.subplots(figsize=(4.2, 4.0))
    axis.plot(sweep, true, label="true half")
    axis.plot(complement, sweep, label="complement half, mirrored")
    axis.set_xlabel("input (V)")
    axis.set_ylabel("output (V)")
    axis.set_title(f"{path.parent.name}, probe {probe}: hold SNM {value * 1000:.0f} mV", fontsize=9)
    axis.set_aspect("equal")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, target)


def temperature(table, target, supply=1.32):
    """Standby current and sleep offset against temperature at one supply, a line a process, from the sweep's CSV."""
    with open(table) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    needed = {"process", "temperature_c", "vdd_v", "standby_na", "offset_mv"}
    if not rows or not needed <= set(rows[0]):
        raise PlotError(f"{table} lacks the columns {', '.join(sorted(needed))}")
    rows = [row for row in rows if abs(float(row["vdd_v"]) - supply) < 1e-6]
    if not rows:
        raise PlotError(f"{table} has no row at {supply} V")
    figure, (current, offset) = plt.subplots(1, 2, figsize=(7.5, 3.4))
    for process in sorted({row["process"] for row in rows}):
        points = sorted((float(row["temperature_c"]), float(row["standby_na"]), float(row["offset_mv"]))
                        for row in rows if row["process"] == process)
        current.semilogy([p[0] for p in points], [p[1] for p in points], marker="o", label=process)
        offset.plot([p[0] for p in points], [p[2] for p in points], marker="o", label=process)
    current.set_xlabel("temperature (C)")
    current.set_ylabel(f"standby current at {supply} V (nA)")
    offset.set_xlabel("temperature (C)")
    offset.set_ylabel(f"sleep offset at {supply} V (mV)")
    for axis in (current, offset):
        axis.grid(alpha=0.3, which="both")
        axis.legend(fontsize=8)
    save(figure, target)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="plot", required=True)
    one = commands.add_parser("access")
    one.add_argument("folder")
    one.add_argument("operations", help="the access program's operations file, build/stim/access.ops")
    one.add_argument("target")
    two = commands.add_parser("butterfly")
    two.add_argument("target")
    two.add_argument("folders", nargs="+")
    three = commands.add_parser("temperature")
    three.add_argument("table")
    three.add_argument("target")
    arguments = parser.parse_args(argv)
    try:
        if arguments.plot == "access":
            access(arguments.folder, arguments.operations, arguments.target)
        elif arguments.plot == "butterfly":
            butterfly(arguments.folders, arguments.target)
        else:
            temperature(arguments.table, arguments.target)
    except (PlotError, snm.SnmError, OSError, KeyError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
