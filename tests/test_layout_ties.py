import json
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "python3")
LAYERS = {"active": (1, 0), "contact": (6, 0), "psd": (14, 0), "nwell": (31, 0)}
DRAW = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("top")
for number, datatype, box in json.load(open(sys.argv[1])):
    cell.shapes(layout.layer(number, datatype)).insert(db.DBox(*box))
layout.write(sys.argv[2])
"""
LINE = re.compile(r"^(.+): worst ([0-9.]+) um at \(([-0-9.]+), ([-0-9.]+)\)")


def measure(tmp_path, shapes, name="case"):
    listing = tmp_path / f"{name}.json"
    listing.write_text(json.dumps([[*LAYERS[layer], box] for layer, box in shapes]))
    gds = tmp_path / f"{name}.gds"
    subprocess.run([KLAYOUT_PYTHON, "-c", DRAW, str(listing), str(gds)], check=True)
    run = subprocess.run([KLAYOUT_PYTHON, str(ROOT / "layout" / "ties.py"), str(gds)], capture_output=True, text=True)
    figures = {}
    for line in run.stdout.splitlines():
        match = LINE.match(line)
        if match:
            figures[match.group(1)] = tuple(float(value) for value in match.groups()[1:])
    return run.returncode, figures


def substrate_tie(x1, y1, x2, y2):
    x, y = (x1 + x2) / 2, (y1 + y2) / 2
    return [("active", (x1, y1, x2, y2)), ("psd", (x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)),
            ("contact", (x - 0.08, y - 0.08, x + 0.08, y + 0.08))]


def well_tie(x1, y1, x2, y2):
    x, y = (x1 + x2) / 2, (y1 + y2) / 2
    return [("active", (x1, y1, x2, y2)), ("contact", (x - 0.08, y - 0.08, x + 0.08, y + 0.08))]


def pmos_in_well(x1, y1, x2, y2):
    return [("nwell", (x1 - 1.0, y1 - 1.0, x2 + 1.0, y2 + 1.0)), ("active", (x1, y1, x2, y2)),
            ("psd", (x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03))]


WELL = pmos_in_well(10.0, 0.0, 10.3, 1.0) + well_tie(10.0, -0.5, 10.3, -0.2)


def test_strip_far_end_known_answer(tmp_path):
    # the strip's far end lies 10.7 um above the tie, and the PMOS's far end 4.2 um above its tie
    shapes = [("active", (0.0, 0.0, 0.3, 10.0))] + substrate_tie(0.0, -1.0, 2.0, -0.7)
    shapes += pmos_in_well(5.0, 0.0, 5.3, 4.0) + well_tie(5.0, -0.5, 5.3, -0.2)
    status, figures = measure(tmp_path, shapes)
    assert status == 0
    distance, x, y = figures["n+ in pwell to substrate tie"]
    assert distance == pytest.approx(10.7, abs=0.01)
    assert y == pytest.approx(10.0)
    assert figures["p+ in nwell to well tie"][0] == pytest.approx(4.2, abs=0.01)


def test_diagonal_distance_is_euclidean(tmp_path):
    shapes = [("active", (3.0, 4.0, 3.3, 4.3))] + substrate_tie(-1.0, -1.0, 0.0, 0.0) + WELL
    _, figures = measure(tmp_path, shapes)
    assert figures["n+ in pwell to substrate tie"][0] == pytest.approx((3.3 ** 2 + 4.3 ** 2) ** 0.5, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_strip_in_either_order(tmp_path, order):
    near, far = ("active", (0.0, 0.0, 0.3, 2.0)), ("active", (4.0, 0.0, 4.3, 6.0))
    shapes = [near, far][::order] + substrate_tie(0.0, -1.0, 5.0, -0.7) + WELL
    _, figures = measure(tmp_path, shapes)
    distance, x, _ = figures["n+ in pwell to substrate tie"]
    assert distance == pytest.approx(6.7, abs=0.01)
    assert 4.0 <= x <= 4.3


def test_uncontacted_tie_does_not_count(tmp_path):
    shapes = [("active", (0.0, 0.0, 0.3, 1.0)), ("active", (0.0, 2.0, 1.0, 2.3)), ("psd", (-0.1, 1.9, 1.1, 2.4))]
    shapes += substrate_tie(0.0, -5.0, 1.0, -4.7) + WELL
    _, figures = measure(tmp_path, shapes)
    assert figures["n+ in pwell to substrate tie"][0] == pytest.approx(5.7, abs=0.01)


def test_over_limit_fails(tmp_path):
    shapes = [("active", (0.0, 0.0, 0.3, 25.0))] + substrate_tie(0.0, -1.0, 1.0, -0.7) + WELL
    status, figures = measure(tmp_path, shapes)
    assert status == 1
    assert figures["n+ in pwell to substrate tie"][0] == pytest.approx(25.7, abs=0.01)


def test_no_tie_fails(tmp_path):
    status, figures = measure(tmp_path, [("active", (0.0, 0.0, 0.3, 1.0))] + WELL)
    assert status == 1
    assert not figures


def test_missing_layout_fails(tmp_path):
    run = subprocess.run([KLAYOUT_PYTHON, str(ROOT / "layout" / "ties.py"), str(tmp_path / "absent.gds")],
                         capture_output=True, text=True)
    assert run.returncode != 0


def test_drawn_core_within_the_latch_up_distance():
    # stands in for the kit deck's LU.b, which passes a strip that touches a tie anywhere
    gds = ROOT / "build" / "layout" / "core.gds"
    assert gds.is_file(), "build/layout/core.gds is missing; make layout draws it"
    run = subprocess.run([KLAYOUT_PYTHON, str(ROOT / "layout" / "ties.py"), str(gds)], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    worst = [float(match.group(2)) for match in map(LINE.match, run.stdout.splitlines()) if match]
    assert len(worst) == 2 and max(worst) < 20
