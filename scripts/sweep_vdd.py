"""Retention sweep of the macro in sleep over supply, process and temperature, for make sweep-vdd."""
import argparse
import csv
import datetime
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import retention, snm  # noqa: E402
from model import bench  # noqa: E402
from model.record import commit_name, write_section  # noqa: E402

CONFIG = "signoff/sweeps/retention.toml"
PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (0, 27, 70)
CORNERS = [f"{process}_{temperature}" for process in PROCESSES for temperature in TEMPERATURES]
TOP = 1.32
STEP = 0.02
BLOCK_FLOOR = 0.6
SAMPLES = 30

# the model bench's periphery sweep steps 0.12 V down from 1.32 V, so a check supply lies on that grid
CHECK_CORNERS = ("tt_27", "ff_70")
CHECK_SUPPLIES = (0.84, 0.48, 0.36)

BRACKET = (0.10, 0.74)
TOLERANCE = 0.01
TABLE_SUPPLIES = (1.32, 1.08, 0.84, 0.6, 0.48, 0.4, 0.32)

HEADING = "## Retention sweep"


class SweepError(Exception):
    pass


def cpu_seconds():
    times = os.times()
    return times.children_user + times.children_system


def signoff(arguments, log):
    command = [os.environ.get("SIGNOFF", "signoff"), "sim", CONFIG] + [str(word) for word in arguments]
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n")
        handle.flush()
        return subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT).returncode


def supply_grid(top=TOP, bottom=BRACKET[0], step=STEP):
    count = int(round((top - bottom) / step))
    return [round(top - index * step, 6) for index in range(count + 1)]


def last_words(path, prefix):
    """The last line of a log that starts with prefix, or a plain reason where there is none."""
    if not path.exists():
        return f"no log {path.relative_to(ROOT) if path.is_absolute() else path}"
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.startswith(prefix)]
    return lines[-1] if lines else f"stopped without a message, see {path}"


class Model:
    """The model's Icarus bench, compiled once, run at any supply from one corner's parameter file."""

    def __init__(self, folder):
        self.folder = folder
        self.image = folder / "model.vvp"
        folder.mkdir(parents=True, exist_ok=True)
        try:
            bench.compile_model(self.image)
        except bench.BenchError as error:
            raise SweepError(str(error)) from None
        self.points = {}

    def point(self, parameters, vdd):
        key = (str(parameters), round(vdd, 6))
        if key not in self.points:
            try:
                found = bench.model_point(self.image, parameters, f"{vdd:.6f}", self.folder)
            except bench.BenchError as error:
                raise SweepError(str(error)) from None
            if found["failures"] != 0:
                raise SweepError(f"the model's bench counted {found['failures']:.0f} failures at {vdd:.3f} V")
            self.points[key] = {"vdd": round(vdd, 6), "standby_na": found["standby_na"],
                                "offset_mv": found["offset_mv"]}
        return self.points[key]


def model_record(folder):
    path = folder / "model_record.json"
    if not path.exists():
        raise SweepError(last_words(folder / "command.log", "model:"))
    try:
        record = json.loads(path.read_text())
        return {"vdd": record["vdd"], "model": {key: record["model"][key] for key in ("standby_na", "offset_mv")},
                "transistors": {key: record["transistors"][key] for key in ("standby_na", "offset_mv")},
                "standby_error_pct": record["standby_error_pct"],
                "cpu_seconds": sum(record["cpu_seconds"].values())}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise SweepError(f"{path}: {error}") from None


class Sweep:
    def __init__(self, out, jobs, resume=False):
        self.out = out
        self.jobs = jobs
        self.resume = resume
        self.state = {"corners": {}, "checks": [], "failures": [], "cpu_seconds": {}, "runs": {}}
        for corner in CORNERS:
            process, temperature = corner.split("_")
            self.state["corners"][corner] = {"process": process, "temperature_c": int(temperature), "model": None,
                                             "fitted": False, "sweep": [], "trials": [], "bracket": None}

    def fail(self, text):
        text = text.replace(f"{ROOT}/", "")
        print(f"sweep_vdd: {text}", file=sys.stderr)
        self.state["failures"].append(text)

    def stage(self, name, work):
        start = cpu_seconds()
        try:
            work()
        finally:
            seconds = self.state["cpu_seconds"]
            seconds[name] = seconds.get(name, 0) + cpu_seconds() - start
            (self.out / "sweep.json").write_text(json.dumps(self.state, indent=1) + "\n")

    def simulate(self, arguments, log):
        """signoff sim, unless a resumed sweep finds the same command already finished in log."""
        if self.resume and finished(log, arguments):
            return
        signoff(arguments, log)

    def parameters(self, corner):
        return self.out / "model" / "spec" / "model" / corner / "model_parameters.txt"

    def fitted(self):
        return [corner for corner in CORNERS if self.state["corners"][corner]["fitted"]]

    # model bench at 1.32 V
    def models(self):
        folder = self.out / "model"
        self.simulate(["model", "--corner", ",".join(CORNERS), "-j", self.jobs, "--out", folder],
                      self.out / "model.log")
        self.state["runs"]["model"] = len(CORNERS)
        for corner in CORNERS:
            entry = self.state["corners"][corner]
            entry["fitted"] = self.parameters(corner).exists()
            try:
                entry["model"] = model_record(folder / "spec" / "model" / corner)
            except SweepError as error:
                self.fail(f"model bench at {corner}, 1.32 V: {error}"
                          + ("; the fitted model is swept" if entry["fitted"] else "; no fitted model"))

    # model from 1.32 V down to the bottom of the bracket
    def supplies(self):
        self.model = Model(self.out / "icarus")
        for corner in self.fitted():
            rows = self.state["corners"][corner]["sweep"]
            for vdd in supply_grid():
                try:
                    rows.append(self.model.point(self.parameters(corner), vdd))
                except SweepError as error:
                    self.fail(f"model at {corner} stops at {vdd:.2f} V: {error}")
                    break
        self.state["runs"]["supplies"] = len(self.model.points)

    # model bench at lower supplies, where it also runs the transistors
    def checks(self):
        corners = [corner for corner in CHECK_CORNERS if corner in self.fitted()]
        if not corners:
            self.fail("no model check ran: no corner of the checks has a fitted model")
            return
        folder = self.out / "check"
        self.simulate(["model", "--corner", ",".join(corners), "--at",
                       "vdd=" + ",".join(f"{v:g}" for v in CHECK_SUPPLIES), "-j", self.jobs, "--out", folder],
                      self.out / "check.log")
        self.state["runs"]["checks"] = len(corners) * len(CHECK_SUPPLIES)
        for corner in corners:
            for vdd in CHECK_SUPPLIES:
                check = {"corner": corner, "vdd": vdd, "sweep": None, "run": None, "failure": None}
                try:
                    check["sweep"] = self.model.point(self.parameters(corner), vdd)
                except SweepError as error:
                    check["failure"] = f"the sweep's model: {error}"
                try:
                    check["run"] = model_record(folder / "spec" / "model" / f"{corner}_vdd_{vdd:g}")
                except SweepError as error:
                    check["failure"] = str(error).replace(f"{ROOT}/", "")
                if check["failure"]:
                    self.fail(f"model check at {corner}, {vdd:g} V: {check['failure']}")
                self.state["checks"].append(check)

    # data-loss supply from the snm bench's samples
    def retention(self):
        self.state["runs"]["retention"] = 0
        for corner in self.fitted():
            entry = self.state["corners"][corner]

            def evaluate(vdd, corner=corner, entry=entry):
                point = self.model.point(self.parameters(corner), vdd)
                offset = point["offset_mv"] / 1000
                folder = self.out / "snm" / f"{corner}_{round(vdd * 1000):d}mv"
                self.simulate(["snm", "--corner", corner, "--samples", SAMPLES, "--at", f"vdd={vdd:g}",
                               "--at", f"largest_offset={offset:.4f}", "-j", self.jobs, "--out", folder],
                              folder.with_suffix(".log"))
                self.state["runs"]["retention"] += SAMPLES
                runs = folder / "spec" / "snm"
                check_offset(runs, offset)
                margin, sample, probe = retention.worst_hold(runs, SAMPLES)
                entry["trials"].append({"vdd": vdd, "offset_mv": point["offset_mv"], "standby_na": point["standby_na"],
                                        "snm_mv": margin * 1000,
                                        "sample": sample, "probe": probe, "folder": str(folder)})
                return margin

            try:
                lost, kept, _ = retention.bisect(evaluate, *BRACKET, TOLERANCE)
                entry["bracket"] = [lost, kept]
            except (retention.RetentionError, SweepError) as error:
                self.fail(f"data-loss supply at {corner}: {error}")

    def run(self):
        self.stage("model", self.models)
        self.stage("supplies", self.supplies)
        self.stage("checks", self.checks)
        self.stage("retention", self.retention)


def finished(log, arguments):
    """True where log holds this very command and signoff's closing line."""
    if not log.exists():
        return False
    lines = log.read_text(errors="replace").splitlines()
    command = " ".join(["sim", CONFIG] + [str(word) for word in arguments])
    return bool(lines) and lines[0].endswith(command) and any(line.startswith("Not a sign-off") for line in lines)


def check_offset(runs, offset):
    """Fail unless the deck held its probes at the offset that was set."""
    logs = sorted(runs.glob("*_sample_1/run.log"))
    if not logs:
        raise SweepError(f"{runs}: no run log of sample 1")
    match = re.search(r"largest_offset_mv\s*=\s*(\S+)", logs[0].read_text(errors="replace"))
    if not match or abs(float(match[1]) - offset * 1000) > 0.05:
        raise SweepError(f"{logs[0]}: the probes were not held at {offset * 1000:.2f} mV")


# outputs

def lowest_held(entry):
    return entry["bracket"][1] if entry["bracket"] else None


def trial_at(entry, vdd):
    for trial in entry["trials"]:
        if abs(trial["vdd"] - vdd) < 1e-9:
            return trial
    return None


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by scripts/sweep_vdd.py from the run in {shown(path.parent)}\n")
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def write_tables(state, out):
    standby, butterflies, loss, trials = [], [], [], []
    for corner, entry in state["corners"].items():
        kept = lowest_held(entry)
        rows = [row for row in entry["sweep"] if kept is None or row["vdd"] >= kept - 1e-9]
        if kept is not None and standby_at(entry, kept) is None:
            rows.append(trial_at(entry, kept))
        for row in rows:
            standby.append([corner, entry["process"], entry["temperature_c"], f"{row['vdd']:.3f}",
                            f"{row['standby_na']:.6g}", f"{row['offset_mv']:.4f}", int(row["vdd"] < BLOCK_FLOOR)])
        for trial in entry["trials"]:
            trials.append([corner, f"{trial['vdd']:.4f}", f"{trial['offset_mv']:.2f}", f"{trial['snm_mv']:.2f}",
                           trial["sample"], trial["probe"], int(trial["snm_mv"] > 0)])
        if not entry["bracket"]:
            continue
        loss.append([corner, entry["process"], entry["temperature_c"], f"{entry['bracket'][0]:.4f}",
                     f"{entry['bracket'][1]:.4f}"])
        for vdd, state_name in zip(entry["bracket"][::-1], ("held", "lost")):
            trial = trial_at(entry, vdd)
            folder = next(Path(trial["folder"]).glob(f"spec/snm/*_sample_{trial['sample']}"))
            sweep, probes = snm.read_curves(folder / retention.CURVES)
            _, true, complement = next(probe for probe in probes if probe[0] == trial["probe"])
            for x, y_true, y_complement in zip(sweep, true, complement):
                butterflies.append([corner, f"{vdd:.4f}", state_name, f"{trial['offset_mv']:.2f}", trial["sample"],
                                    trial["probe"], f"{x:.5f}", f"{y_true:.6f}", f"{y_complement:.6f}"])
    write_csv(out / "standby.csv", ["corner", "process", "temperature_c", "vdd_v", "standby_na", "offset_mv",
                                    "extrapolated"], standby)
    write_csv(out / "butterfly.csv", ["corner", "vdd_v", "state", "offset_mv", "sample", "probe", "input_v",
                                      "true_output_v", "complement_output_v"], butterflies)
    write_csv(out / "data_loss.csv", ["corner", "process", "temperature_c", "lost_vdd_v", "held_vdd_v"], loss)
    write_csv(out / "bisection.csv", ["corner", "vdd_v", "offset_mv", "hold_snm_mv", "sample", "probe", "held"],
              trials)


def standby_at(entry, vdd):
    for row in entry["sweep"]:
        if abs(row["vdd"] - vdd) < 1e-9:
            return row
    return None


def cell(value, form):
    if value is None:
        return ""
    if form == "#.3g":
        return significant(value)
    return format(value, form)


def quantity(value, unit, missing="", form="#.3g"):
    return f"{cell(value, form)} {unit}" if value is not None else missing


def significant(value, digits=3):
    """value to digits significant figures, with no trailing point (116 nA, 0.211 nA)."""
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def starts(runs):
    first = f"the run of commit {runs[0]['commit']} started {runs[0]['date']}"
    later = [f"resumed with --resume at commit {run['commit']} {run['date']}"
             + "".join(f" with its {stage} stage run again" for stage in run.get("rerun", [])) for run in runs[1:]]
    return ", ".join([first] + later) + (", which kept the signoff runs already finished" if later else "")


def section(state):
    corners = state["corners"]
    lines = [
        HEADING,
        "",
        f"Written by `make sweep-vdd` (scripts/sweep_vdd.py) from {starts(state['starts'])} ({state['out']}). The macro is swept in sleep at the nine corners of "
        "signoff/sweeps/retention.toml: tt, ss and ff at 0, 27 and 70 C, passives typical. Standby current and "
        "sleep offset come from the model. The model bench ran at each corner at 1.32 V, and its fitted parameter "
        f"file was fed to the model's Icarus bench every {STEP * 1000:.0f} mV from 1.32 V down. The model's block "
        f"runs reach down to {BLOCK_FLOOR} V, so its figures below that supply are extrapolated.",
        "",
        "The data-loss supply comes from the snm bench on transistors: 32 probe cells in each of "
        f"{SAMPLES} mismatch samples with the seeds of the CI rows, the probes held at the model's sleep offset "
        f"at that supply. A bisection on VDD from {BRACKET[0]:.2f} to {BRACKET[1]:.2f} V stops when the "
        f"bracket is {TOLERANCE * 1000:.0f} mV wide. A supply is lost where the worst cell of any sample has no "
        "square left in its butterfly (measure/retention.py), and the lowest supply found held is given with it.",
        "",
        "| Corner | Highest supply lost | Lowest supply held | Worst hold SNM there | Offset there "
        "| Standby at 1.32 V, model | Standby at 1.32 V, transistors | Offset at 1.32 V, model | "
        "Offset at 1.32 V, transistors | Standby at the lowest held supply, model |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, entry in corners.items():
        model = entry["model"] or {}
        if not model and standby_at(entry, TOP):
            model = {"model": standby_at(entry, TOP), "transistors": {}}
        missing = "stopped" if entry["fitted"] and not entry["model"] else ""
        kept = lowest_held(entry)
        trial = trial_at(entry, kept) if kept else None
        lines.append(
            f"| {corner} | {quantity(entry['bracket'][0] if entry['bracket'] else None, 'V', '', '.3f')} "
            f"| {quantity(kept, 'V', '', '.3f')} | {quantity(trial and trial['snm_mv'], 'mV', '', '.2f')}"
            f"{' (sample %d, probe %d)' % (trial['sample'], trial['probe']) if trial else ''} "
            f"| {quantity(trial and trial['offset_mv'], 'mV', '', '.1f')} "
            f"| {quantity(model.get('model', {}).get('standby_na'), 'nA')} "
            f"| {quantity(model.get('transistors', {}).get('standby_na'), 'nA', missing)} "
            f"| {quantity(model.get('model', {}).get('offset_mv'), 'mV', '', '.1f')} "
            f"| {quantity(model.get('transistors', {}).get('offset_mv'), 'mV', missing, '.1f')} "
            f"| {quantity(trial and trial['standby_na'], 'nA')} |")
    lines += ["", "Standby current of the model against the supply, with its sleep offset in parentheses. The "
              f"columns below {BLOCK_FLOOR:.2f} V are the model's extrapolation, and a supply below the lowest "
              "held one is marked lost.", ""]
    header = "| Corner | " + " | ".join(f"{vdd:.2f} V" for vdd in TABLE_SUPPLIES) + " |"
    lines += [header, "|---|" + "---|" * len(TABLE_SUPPLIES)]
    for corner, entry in corners.items():
        kept = lowest_held(entry)
        words = []
        for vdd in TABLE_SUPPLIES:
            row = standby_at(entry, vdd)
            if row is None:
                words.append("")
            elif kept is not None and vdd < kept - 1e-9:
                words.append("lost")
            else:
                words.append(f"{significant(row['standby_na'])} nA ({row['offset_mv']:.0f} mV)")
        lines.append(f"| {corner} | " + " | ".join(words) + " |")

    lines += ["", "The model against the transistors below 1.32 V, from `signoff sim signoff/sweeps/retention.toml "
              "model --corner NAME --at vdd=A,B`. That run fits its own model, with a block run at its own supply, "
              "and the sweep's model is the one fitted at 1.32 V, so below "
              f"{BLOCK_FLOOR:.2f} V the table checks its extrapolation. Below {min(CHECK_SUPPLIES):.2f} V, the "
              "lowest check, the model's figures are unchecked.", "",
              "| Corner | VDD | Standby, sweep's model | Standby, the run's own model | Standby, transistors "
              "| Sweep's model against transistors | Offset, sweep's model | Offset, own model | Offset, transistors "
              "| CPU |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for check in state["checks"]:
        sweep, run = check["sweep"] or {}, check["run"]
        if run is None:
            lines.append(f"| {check['corner']} | {check['vdd']:.2f} V | {quantity(sweep.get('standby_na'), 'nA')} "
                         f"| stopped: {check['failure']} | | | {quantity(sweep.get('offset_mv'), 'mV', '', '.1f')} "
                         "| | | |")
            continue
        transistors = run["transistors"]["standby_na"]
        error = (sweep["standby_na"] - transistors) / transistors * 100 if sweep else None
        lines.append(
            f"| {check['corner']} | {check['vdd']:.2f} V | {quantity(sweep.get('standby_na'), 'nA')} "
            f"| {significant(run['model']['standby_na'])} nA | {significant(transistors)} nA | {cell(error, '+.1f')} % "
            f"| {quantity(sweep.get('offset_mv'), 'mV', '', '.1f')} | {run['model']['offset_mv']:.1f} mV "
            f"| {run['transistors']['offset_mv']:.1f} mV | {run['cpu_seconds']:.0f} s |")

    lines += ["", f"Supplies tried by the bisection, with the worst hold SNM of the {SAMPLES} samples:", "",
              "| Corner | Supplies tried |", "|---|---|"]
    for corner, entry in corners.items():
        tried = ", ".join(f"{trial['vdd']:.3f} V {trial['snm_mv']:.2f} mV" for trial in entry["trials"])
        lines.append(f"| {corner} | {tried or 'none'} |")

    lines += [""]
    if state["failures"]:
        lines += ["These runs failed or stopped:", ""] + [f"- {text}" for text in state["failures"]]
    else:
        lines += ["Every run ran through."]
    minutes = {name: seconds / 60 for name, seconds in state["cpu_seconds"].items()}
    lines += ["", "| Stage | Runs | CPU minutes |", "|---|---|---|"]
    names = {"model": "model bench at 1.32 V", "supplies": "model in Icarus", "checks": "model bench below 1.32 V",
             "retention": "snm samples of the bisection"}
    for name, value in minutes.items():
        lines.append(f"| {names.get(name, name)} | {state['runs'].get(name, '')} | {value:.1f} |")
    lines.append(f"| all | | {sum(minutes.values()):.1f} |")
    lines.append("")
    lines.append("The CSV files of build/sweep (standby.csv, butterfly.csv, data_loss.csv, bisection.csv) "
                 "hold the figures for plotting.")
    lines.append("")
    return "\n".join(lines)


def record(state, out, document):
    write_tables(state, out)
    write_section(document, section(state), HEADING)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sweep")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--resume", action="store_true",
                        help="keep the signoff runs that an interrupted sweep in --out finished, and run the rest")
    parser.add_argument("--rerun", action="append", default=[], choices=["model", "checks"],
                        help="with --resume, run this stage again in place of keeping its runs")
    parser.add_argument("--record-only", action="store_true", help="rewrite the record and CSV files from sweep.json")
    parser.add_argument("document", type=Path)
    arguments = parser.parse_args(argv)
    out = arguments.out.resolve()
    summary = out / "sweep.json"
    if arguments.record_only:
        state = json.loads(summary.read_text())
    else:
        previous = json.loads(summary.read_text()) if arguments.resume and summary.exists() else None
        if out.exists() and any(out.iterdir()) and not arguments.resume:
            raise SweepError(f"{out} is not empty; remove it first")
        out.mkdir(parents=True, exist_ok=True)
        sweep = Sweep(out, arguments.jobs, arguments.resume)
        start = {"commit": commit_name(), "date": datetime.datetime.now().strftime("%Y-%m-%d %H:%M"),
                 "rerun": arguments.rerun}
        for stage in arguments.rerun:
            name = {"model": "model", "checks": "check"}[stage]
            shutil.rmtree(out / name, ignore_errors=True)
            (out / f"{name}.log").unlink(missing_ok=True)
        sweep.state["starts"] = (previous or {}).get("starts", []) + [start]
        sweep.state["cpu_seconds"] = dict((previous or {}).get("cpu_seconds", {}))
        sweep.state["out"] = str(shown(out))
        try:
            sweep.run()
        finally:
            summary.write_text(json.dumps(sweep.state, indent=1) + "\n")
        state = sweep.state
    record(state, out, arguments.document)
    return 1 if state["failures"] else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SweepError, retention.RetentionError, snm.SnmError, OSError) as error:
        print(f"sweep_vdd: {error}", file=sys.stderr)
        sys.exit(1)
