import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
STAGE = Path("ihp-sg13g2") / "budlow_seq" / "base"
SECTIONS = {
    "setup": ("worst_slack_ns", "violating_endpoints"),
    "hold": ("worst_slack_ns", "violating_endpoints"),
    "checks": (
        "endpoints",
        "unconstrained_endpoints",
        "max_slew_violations",
        "max_capacitance_violations",
        "max_fanout_violations",
    ),
}
DERATE = "derate early 0.95 late 1.05"


class ReportError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: '{text}' is not finite")
    return value


def count(text, where):
    if not re.fullmatch(r"\d+", text):
        raise ReportError(f"{where}: '{text}' is not a count")
    return int(text)


def parse_timing(text, corner):
    where = f"{corner} timing report"
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != "end":
        raise ReportError(f"{where}: truncated, no closing 'end'")
    if lines[0] != f"corner {corner}":
        raise ReportError(f"{where}: first line '{lines[0]}' is not 'corner {corner}'")

    found = {}
    section = None
    derated = False
    for line in lines[1:-1]:
        words = line.split()
        if words[0] == "liberty" and section is None and len(words) == 2:
            if corner not in words[1]:
                raise ReportError(f"{where}: Liberty {words[1]} is not the {corner} corner's")
            continue
        if line == DERATE and section is None:
            derated = True
            continue
        if words[0] == "section" and len(words) == 2 and words[1] in SECTIONS:
            section = words[1]
            if section in found:
                raise ReportError(f"{where}: section {section} given twice")
            found[section] = {}
            continue
        if section is None or len(words) != 2 or words[0] not in SECTIONS[section]:
            raise ReportError(f"{where}: cannot parse '{line}'")
        if words[0] in found[section]:
            raise ReportError(f"{where}: {section} {words[0]} given twice")
        label = f"{where}, {section} {words[0]}"
        value = number(words[1], label) if words[0].endswith("_ns") else count(words[1], label)
        found[section][words[0]] = value

    if not derated:
        raise ReportError(f"{where}: no '{DERATE}' line")
    for section, keys in SECTIONS.items():
        if section not in found:
            raise ReportError(f"{where}: section {section} missing")
        for key in keys:
            if key not in found[section]:
                raise ReportError(f"{where}: {section} {key} missing")

    # a count that disagrees with its slack means the report is not what the script wrote
    for section in ("setup", "hold"):
        slack = found[section]["worst_slack_ns"]
        violating = found[section]["violating_endpoints"]
        if (slack < 0) != (violating > 0) and not (slack == 0 and violating > 0):
            raise ReportError(
                f"{where}: {section} slack {slack} ns with {violating} violating endpoints"
            )
    return found


def timing_problems(found, corner):
    checks = found["checks"]
    problems = []
    if checks["endpoints"] == 0:
        problems.append(f"{corner}: no endpoint timed")
    for key in SECTIONS["checks"][1:]:
        if checks[key]:
            problems.append(f"{corner}: {checks[key]} {key.replace('_', ' ')}")
    return problems


def last_count(pattern, text, where):
    matches = list(re.finditer(pattern, text))
    if not matches:
        raise ReportError(f"{where} missing")
    return int(matches[-1].group(1)), matches[-1].end()


def parse_route(log_text, drc_text, antenna_text):
    drc, drc_end = last_count(
        r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text,
        "route log: detailed route violation count (DRT-0199)")
    antenna, antenna_end = last_count(
        r"\[INFO ANT-0002\] Found (\d+) net violations\.", log_text,
        "route log: antenna net violation count (ANT-0002)")
    if antenna_end < drc_end:
        raise ReportError("route log: no antenna check after the last detailed route")
    if "Elapsed time:" not in log_text[antenna_end:]:
        raise ReportError("route log: truncated, no elapsed time after the antenna check")

    listed = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    if listed != drc:
        raise ReportError(f"route DRC report lists {listed} violations, the route log {drc}")
    nets = len(re.findall(r"^Net: \S+", antenna_text, re.MULTILINE))
    if nets != antenna:
        raise ReportError(f"antenna report lists {nets} nets, the route log {antenna}")
    return drc + antenna


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def reports(work):
    """Each corner's parsed timing report, and the route's violation count."""
    work = Path(work)
    corners = {c: parse_timing(read(work / "timing" / f"{c}.rpt"), c) for c in CORNERS}
    route = parse_route(
        read(work / "logs" / STAGE / "5_2_route.log"),
        read(work / "reports" / STAGE / "5_route_drc.rpt"),
        read(work / "reports" / STAGE / "drt_antennas.log"),
    )
    return corners, route


def figures(work):
    corners, route = reports(work)
    problems = [p for c, found in corners.items() for p in timing_problems(found, c)]
    if problems:
        raise ReportError("timing not judged: " + ", ".join(problems))
    return {
        "setup_slack_ns": min(f["setup"]["worst_slack_ns"] for f in corners.values()),
        "hold_slack_ns": min(f["hold"]["worst_slack_ns"] for f in corners.values()),
        "route_violations": route,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flow_report.py")
    parser.add_argument("--work", default="build/flow")
    arguments = parser.parse_args(argv)
    try:
        found = figures(arguments.work)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"route_violations = {found['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
