"""Writes the model's figures beside the transistors' into doc/records.md, from the model bench's run folders."""
import argparse
import json
import subprocess
import sys
from pathlib import Path

from model import fit

ROOT = Path(__file__).resolve().parents[1]

HEADING = "## Model against the transistors"
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
KEYS = ("corner", "vdd", "temperature_c", "model", "transistors", "standby_error_pct", "cpu_seconds")


class RecordError(Exception):
    pass


def load(folder, corners=CORNERS):
    records = {}
    for corner in corners:
        path = Path(folder) / corner / "model_record.json"
        if not path.exists():
            raise RecordError(f"no record of corner {corner} in {folder}")
        try:
            record = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise RecordError(f"{path}: {error}") from None
        missing = [key for key in KEYS if key not in record]
        if missing or record["corner"] != corner:
            raise RecordError(f"{path}: lacks {', '.join(missing) or 'its corner'}")
        records[corner] = record
    return records


def section(records, run):
    errors = {corner: record["standby_error_pct"] for corner, record in records.items()}
    corner, largest = fit.worst(errors)
    lines = [
        HEADING,
        "",
        f"Written by `make model` (model/record.py) from {run}. The model's figures come from the model",
        "bench's block runs and fit at each corner, the transistors' from the whole macro with the extracted",
        "core, started from the core's own solved sleep state and run until the source line drifts less",
        "than 1 mV in 20 us. CPU seconds are those of the bench's own process and its simulators.",
        "",
        "| Corner | VDD (V) | T (C) | Model standby (nA) | Transistor standby (nA) | Error (%) "
        "| Model offset (mV) | Transistor offset (mV) | Model awake (nA) | Model reduction | CPU (s) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name, record in records.items():
        model, transistors = record["model"], record["transistors"]
        cpu = sum(record["cpu_seconds"].values())
        lines.append(
            f"| {name} | {record['vdd']:.2f} | {record['temperature_c']:.0f} | {model['standby_na']:.2f} "
            f"| {transistors['standby_na']:.2f} | {record['standby_error_pct']:.1f} | {model['offset_mv']:.1f} "
            f"| {transistors['offset_mv']:.1f} | {model['awake_na']:.1f} | {model['reduction']:.2f} | {cpu:.0f} |")
    lines += ["", f"The largest error is {largest:.1f} % at {corner}, against the 25 % of the model's agreement row.", ""]
    return "\n".join(lines)


def replace_section(text, new, heading=HEADING):
    """The document with the section under heading replaced, or appended where it has none."""
    if heading not in text:
        return text.rstrip("\n") + "\n\n" + new
    start = text.index(heading)
    following = text.find("\n## ", start + len(heading))
    end = len(text) if following < 0 else following + 1
    return text[:start] + new + ("\n" + text[end:] if following >= 0 else "")


def commit_name():
    """HEAD's short hash, with the tracked files that differ from it other than the records."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT)
    name = commit.stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                             text=True, cwd=ROOT).stdout.split("\n")
    changed = [line[3:] for line in changed if line.strip() and not line.endswith("doc/records.md")]
    return name + (f" with uncommitted changes to {', '.join(changed)}" if changed else "")


def write_section(document, new, heading=HEADING):
    document = Path(document)
    document.write_text(replace_section(document.read_text(), new, heading))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the model bench's folder of corner runs")
    parser.add_argument("document")
    arguments = parser.parse_args(argv)
    try:
        records = load(arguments.runs)
        write_section(arguments.document, section(records, f"the run of commit {commit_name()}"))
    except (RecordError, fit.FitError, OSError) as error:
        print(f"record: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
