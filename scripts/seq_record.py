#!/usr/bin/env python3
"""Writes the sequencer's bench, reset test and flow figures of `make seq` into doc/records.md."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import flow_report  # noqa: E402
import seq_bench  # noqa: E402
from model.record import commit_name, write_section  # noqa: E402

HEADING = "## Sequencer bench and flow"


class RecordError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None


def benches(folder):
    """Each Icarus bench's printed counts, from the seq bench's run folder."""
    found = {}
    for name, bench in seq_bench.BENCHES.items():
        text = read(Path(folder) / f"{name}.log")
        if "$finish called" not in text:
            raise RecordError(f"{folder}/{name}.log: the bench did not finish")
        found[name] = seq_bench.figures(text, bench["figures"])
    return found


def section(found, corners, route, run):
    model, reset = found["model_bench"], found["reset_bench"]
    lines = [
        HEADING,
        "",
        f"Written by `make seq` (scripts/seq_record.py) from {run}. The sequencer's RTL ran in Icarus inside",
        "the macro's model, and alone in its reset test. The flow is the stock OpenROAD flow on sg13g2_stdcell,",
        "timed by OpenSTA with each corner's Liberty and a 5 % derate.",
        "",
        "| Bench | Checks | Failures | Unknown outputs |",
        "|---|---|---|---|",
        f"| sequencer in the model | {model['checks']} | {model['failures']} | |",
        f"| reset test | {reset['checks']} | {reset['failures']} | {reset['reset_unknowns']} "
        f"of {reset['reset_samples']} samples |",
        "",
        "| Liberty corner | Setup slack (ns) | Setup violations | Hold slack (ns) | Hold violations | Endpoints |",
        "|---|---|---|---|---|---|",
    ]
    for corner, timing in corners.items():
        lines.append(
            f"| {corner} | {timing['setup']['worst_slack_ns']:.3f} | {timing['setup']['violating_endpoints']} "
            f"| {timing['hold']['worst_slack_ns']:.3f} | {timing['hold']['violating_endpoints']} "
            f"| {timing['checks']['endpoints']} |")
    problems = [problem for corner, timing in corners.items()
                for problem in flow_report.timing_problems(timing, corner)]
    lines += ["", f"The routed sequencer has {route} detailed route and antenna violations, and "
              + (f"the timing reports give {', '.join(problems)}." if problems
                 else "no unconstrained endpoint or slew, capacitance or fanout violation."), ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("seq_run", help="the seq bench's run folder")
    parser.add_argument("flow_work", help="the flow's work folder")
    parser.add_argument("document")
    arguments = parser.parse_args(argv)
    try:
        found = benches(arguments.seq_run)
        corners, route = flow_report.reports(arguments.flow_work)
        write_section(arguments.document, section(found, corners, route, f"the run of commit {commit_name()}"),
                      HEADING)
    except (RecordError, seq_bench.BenchError, flow_report.ReportError, OSError) as error:
        print(f"seq_record: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
