#!/usr/bin/env python3
"""Minutes of each bench's runs in a signoff run folder, from the times its files were written.

A run's time is from the writing of its deck (run.sp) to the last write of its
log (run.log), or for a command bench from its command line (command.log.cmd)
to the last write of its output (command.log).  ngspice runs on one thread, so
while no more runs start than there are cores, the run's wall time is its CPU
time.  A planted fault's runs, in a folder faults/NAME/run/spec, are counted
under the bench's name and the fault's.
"""
import argparse
import pathlib
import sys


RUNS = (("run.sp", "run.log"), ("command.log.cmd", "command.log"))


def label(spec, bench):
    parts = pathlib.Path(spec).resolve().parts
    if len(parts) >= 4 and parts[-4] == "faults" and parts[-2:] == ("run", "spec"):
        return f"{bench} (fault {parts[-3]})"
    return bench


def run_minutes(spec):
    """{bench: [minutes of each run]} below SPEC/BENCH/RUN/."""
    benches = {}
    for start_name, end_name in RUNS:
        for start in sorted(pathlib.Path(spec).glob(f"*/*/{start_name}")):
            end = start.with_name(end_name)
            if not end.is_file():
                raise ValueError(f"{start.parent}: {end_name} is missing")
            seconds = end.stat().st_mtime - start.stat().st_mtime
            if seconds < 0:
                raise ValueError(f"{start.parent}: {end_name} is older than {start_name}")
            benches.setdefault(label(spec, start.parent.parent.name), []).append(seconds / 60)
    if not benches:
        raise ValueError(f"{spec}: no run folder with a run.sp or a command.log.cmd")
    return benches


def table(benches):
    lines = ["| Bench | Runs | CPU minutes |", "|---|---|---|"]
    for name, minutes in sorted(benches.items(), key=lambda item: -sum(item[1])):
        lines.append(f"| {name} | {len(minutes)} | {sum(minutes):.1f} |")
    total = sum(sum(minutes) for minutes in benches.values())
    lines.append(f"| all | {sum(len(minutes) for minutes in benches.values())} | {total:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/run_times.py")
    parser.add_argument("spec", nargs="+", help="a spec folder of a signoff run, such as build/signoff/budlow/spec")
    arguments = parser.parse_args(argv)
    merged = {}
    try:
        for spec in arguments.spec:
            for name, minutes in run_minutes(spec).items():
                merged.setdefault(name, []).extend(minutes)
    except ValueError as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    print(table(merged))
    return 0


if __name__ == "__main__":
    sys.exit(main())
