#!/usr/bin/env python3
"""Writes the figures of the datasheet's runs at every corner into doc/records.md."""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.record import commit_name, write_section  # noqa: E402

HEADING = "## Benches of one CI corner, at every corner"
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
# bench: (figure, heading, digits), in the table's order
FIGURES = {
    "standby": [("i_sleep_na", "standby (nA)", 2), ("offset_mv", "offset (mV)", 1), ("reduction", "array reduction", 2),
                ("macro_reduction", "macro reduction", 2), ("i_control_na", "control in sleep (nA)", 2),
                ("cells_lost", "cells lost", 0)],
    "access": [("t_access_ns", "access (ns)", 3)],
    "power": [("p_active_uw", "power at 20 MHz (uW)", 1), ("bit_errors", "read errors", 0)],
    "wakeup": [("t_wake_ns", "wake-up (ns)", 3)],
    "sleep_clock": [("i_stopped_na", "CLK stopped (nA)", 2), ("i_32khz_na", "CLK at 32 kHz (nA)", 2),
                    ("i_20mhz_na", "CLK at 20 MHz (nA)", 2), ("i_clock_32khz_na", "CLK driver at 32 kHz (nA)", 3),
                    ("i_clock_20mhz_na", "CLK driver at 20 MHz (nA)", 1)],
}


class RecordError(Exception):
    pass


def printed(folder):
    """name = number lines of a run's log and of its measurement's log."""
    found = {}
    for name in ("run.log", "post.log"):
        path = Path(folder) / name
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = re.fullmatch(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*", line)
            if match:
                found[match[1]] = float(match[2])
    return found


def table(runs, bench, corners):
    rows = FIGURES[bench]
    lines = ["| Corner | " + " | ".join(heading for _, heading, _ in rows) + " |",
             "|---|" + "---|" * len(rows)]
    for corner in corners:
        folder = Path(runs) / bench / corner
        if not (folder / "run.log").is_file():
            raise RecordError(f"no run of {bench} at {corner} in {runs}")
        values = printed(folder)
        cells = []
        for name, _, digits in rows:
            cells.append(f"{values[name]:.{digits}f}" if name in values else "stopped, no figure")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines


def section(runs, clock_runs, run):
    lines = [HEADING, "",
             f"Written by `make datasheet` (scripts/datasheet_record.py) from {run}, with the extracted core and",
             "the other blocks as schematics. CI runs these benches at one corner each. A figure that a run did",
             "not print is written as stopped. The standby bench waits 1 ms in sleep, which settles the source",
             "line at the hot corners only, and its measure stops where a window has not settled. Its offset is",
             "the mean from 1.0 to 1.1 ms, which at ss_cold is still rising (the settled offset there is",
             "293.7 mV, from the offset bench).", ""]
    for bench in ("standby", "access", "power", "wakeup"):
        lines += [f"### {bench}", ""] + table(runs, bench, CORNERS) + [""]
    lines += ["### sleep_clock", "",
              "Asleep from power-up, CLK stopped for 40 us, then 10 cycles at 32 kHz and 40 cycles at 20 MHz, each",
              "settled current taken over its own window. The CLK driver's figure is the mean of the current that",
              "flows from the driver into the CLK pin, counted only while it flows that way: the charge of the",
              "rising edges and the pin's leakage while CLK is high, which the driver's own supply provides.", ""]
    lines += table(clock_runs, "sleep_clock", ("ff_hot", "fs_hot")) + [""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="spec folder of the four benches' runs")
    parser.add_argument("clock_runs", help="spec folder of the sleep_clock runs")
    parser.add_argument("document")
    arguments = parser.parse_args(argv)
    try:
        new = section(arguments.runs, arguments.clock_runs, f"the run of commit {commit_name()}")
        write_section(arguments.document, new, HEADING)
    except (RecordError, OSError) as error:
        print(f"datasheet_record: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
