import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent.parent))
from model import blocks, fit, record  # noqa: E402

CASES = Path(__file__).parent / "cases"
TEMPERATURE = 70.0
KNOWN = {
    "temperature_c": TEMPERATURE, "cells": 256, "reference_v": 1.2,
    "access_i0": 1.4e-9, "pulldown_i0": 2.4e-10, "pullup_i0": 1.1e-10,
    "slope_factor": 1.25, "body_effect": 0.17, "access_dibl": 0.015, "dibl": 0.03, "pullup_dibl": 0.052,
    "gate_i0": 3e-11, "gate_slope": 2.4, "gate_curvature": -0.5,
    "clamp_i0": 1.6e-6, "clamp_threshold_v": 0.38, "clamp_slope_factor": 1.3,
    "footer_reference_v": 0.3, "footer_i0": 1.3e-8, "footer_dibl": 0.055,
}
JUNCTION = 0.5e-9
OTHER = 0.6e-9


def synthetic_rows(scalars=KNOWN, supplies=(1.32, 1.08, 0.84, 0.6)):
    """Block rows of a core that follows the model's own equations, held at source levels around a known offset."""
    vt = fit.thermal_voltage(scalars["temperature_c"])
    rows = []
    for supply in supplies:
        offset = fit.solve_offset(scalars, supply)
        for source in blocks.source_levels(supply):
            array = fit.array_model(scalars, supply, source)
            access = scalars["cells"] * scalars["access_i0"] * math.exp(
                (-(1 + scalars["body_effect"] + scalars["access_dibl"]) * source
                 + scalars["access_dibl"] * (supply - scalars["reference_v"])) / (scalars["slope_factor"] * vt)) \
                * (1 - math.exp(-(supply - source) / vt))
            sink = fit.sink_model(scalars, source)
            clamp = float(fit.clamp_current(source, scalars["clamp_i0"], scalars["clamp_threshold_v"],
                                            scalars["clamp_slope_factor"], vt))
            pullup = scalars["cells"] * scalars["pullup_i0"] * math.exp(
                scalars["pullup_dibl"] * (supply - source - scalars["reference_v"]) / vt) \
                * (1 - math.exp(-(supply - source) / vt))
            junction = JUNCTION * math.exp((supply - 1.2) / 0.3)
            other = OTHER * math.exp((supply - 1.2) / 0.5)
            rows.append({"supply": supply, "source": source, "bitline": access + junction,
                         "vdd": array - access + other - junction, "held_source": array - sink,
                         "clamp": clamp, "footer": float(sink - clamp), "pullup": pullup, "offset": offset})
    return rows


PERIPHERY = ([{"supply": s, "state": "asleep", "total": 5e-8 * s, "sequencer_supply": 0.003, "switch": 1e-9}
              for s in (1.32, 0.6)],
             [{"supply": s, "state": "awake", "total": 2e-7 * s} for s in (1.32, 0.6)])


def test_fit_recovers_known_parameters_and_offset():
    rows = synthetic_rows()
    fitted = fit.parameters(rows, *PERIPHERY, TEMPERATURE, "ff_hot")
    scalars = fitted["scalars"]
    for name in ("access_i0", "pulldown_i0", "pullup_i0", "gate_i0", "clamp_i0", "footer_i0"):
        assert scalars[name] == pytest.approx(KNOWN[name], rel=0.05), name
    for name in ("slope_factor", "body_effect", "access_dibl", "dibl", "pullup_dibl", "clamp_threshold_v",
                 "clamp_slope_factor", "footer_dibl"):
        assert scalars[name] == pytest.approx(KNOWN[name], rel=0.05, abs=0.003), name
    # the tunnelling is a small share at 70 C, so its shape is found more loosely
    for name in ("gate_slope", "gate_curvature"):
        assert scalars[name] == pytest.approx(KNOWN[name], abs=0.1), name
    assert scalars["other_v"] == pytest.approx(0.5, rel=0.05)
    for supply in (1.32, 0.6):
        known = fit.solve_offset(KNOWN, supply)
        assert 0.15 < known < 0.35
        assert fit.solve_offset(scalars, supply) == pytest.approx(known, abs=1e-3)
    # the junctions are read at the top level, where a trace of access current remains
    assert max(fitted["errors_pct"].values()) < 5.0


def test_offset_moves_with_the_clamp():
    # a clamp twice as strong must lower the offset, and by the right amount for its slope
    stronger = dict(KNOWN, clamp_i0=2 * KNOWN["clamp_i0"])
    low, high = fit.solve_offset(stronger, 1.32), fit.solve_offset(KNOWN, 1.32)
    assert 0.005 < high - low < 0.05


def test_body_effect_sign():
    # the array's current falls as the source line rises; a swapped sign would make it rise
    assert fit.array_model(KNOWN, 1.32, 0.3) < fit.array_model(KNOWN, 1.32, 0.1) / 2


def test_fit_rejects_a_rising_access_current():
    rows = synthetic_rows()
    for row in rows:
        row["bitline"] = 1e-9 * (1 + 10 * row["source"]) + 1e-7 * row["source"]
    with pytest.raises(fit.FitError):
        fit.parameters(rows, *PERIPHERY, TEMPERATURE, "ff_hot")


def test_fit_rejects_a_negative_current():
    rows = synthetic_rows()
    rows[3]["clamp"] = -1e-12
    with pytest.raises(fit.FitError):
        fit.parameters(rows, *PERIPHERY, TEMPERATURE, "ff_hot")


def test_error_known_answer_and_sign():
    assert fit.error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert fit.error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert fit.error_pct(50.0, 100.0) == pytest.approx(50.0)
    for model, reference in ((100.0, 0.0), (-1.0, 100.0), (float("nan"), 100.0)):
        with pytest.raises(fit.FitError):
            fit.error_pct(model, reference)


def test_worst_corner_in_both_orders():
    assert fit.worst({"tt": 4.0, "ss_cold": 12.5}) == ("ss_cold", 12.5)
    assert fit.worst({"ss_cold": 12.5, "tt": 4.0}) == ("ss_cold", 12.5)
    with pytest.raises(fit.FitError):
        fit.worst({})


def test_table_reads_and_fails_on_garbled_output(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" v-sweep  i(vcore)  held\n 0.0  -1e-9  256\n 0.05  -2e-9  256\n")
    assert blocks.read_table(good, ["v-sweep", "held"]) == [{"v-sweep": 0.0, "held": 256.0},
                                                             {"v-sweep": 0.05, "held": 256.0}]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" v-sweep  held\n 0.0  2x6\n")
    short = tmp_path / "short.txt"
    short.write_text(" v-sweep  held\n 0.0\n")
    for path, columns in ((garbled, ["held"]), (short, ["held"]), (good, ["clamp"]), (tmp_path / "none.txt", ["held"])):
        with pytest.raises(blocks.BlockError):
            blocks.read_table(path, columns)


def test_lost_cells_fail(tmp_path):
    levels = [(1.32, [0.0, 0.05])]
    names = "v-sweep i(vcore) i(vbitline) i(vforce) clamp footer pullup held"
    (tmp_path / "core_1.320.txt").write_text(f"{names}\n0 -1e-7 -3e-7 4e-7 0 0 3e-8 256\n"
                                             "0.05 -9e-8 -8e-8 1e-7 1e-10 7e-9 3e-8 255\n")
    with pytest.raises(blocks.BlockError, match="lost"):
        blocks.core_rows(tmp_path, levels)
    (tmp_path / "core_1.320.txt").write_text(f"{names}\n0 -1e-7 -3e-7 4e-7 0 0 3e-8 256\n")
    with pytest.raises(blocks.BlockError):
        blocks.core_rows(tmp_path, levels)


def test_raw_last_point(tmp_path):
    raw = tmp_path / "run.raw"
    raw.write_text("Title: t\nFlags: real\nNo. Variables: 3\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n"
                   "\t2\tv(x.b)\tvoltage\nValues:\n 0\t0\n\t0.1\n\t0.2\n 1\t1e-9\n\t1.2\n\t0.3\n")
    assert blocks.raw_last_point(raw) == {"time": 1e-9, "v(a)": 1.2, "v(x.b)": 0.3}
    raw.write_text(raw.read_text().replace("\t0.3\n", ""))
    with pytest.raises(blocks.BlockError):
        blocks.raw_last_point(raw)


def test_periphery_stub_keeps_the_ports():
    text = ".subckt top a b\nx1 a b core\n.ends\n.subckt core WL0 BL0\n+ VDD VSS\nm1 a b c d n\n.ends\n"
    out = blocks.periphery_cells(text)
    assert ".subckt core WL0 BL0\n+ VDD VSS\n.ends" in out
    assert "m1 a b c d n" not in out and "x1 a b core" in out
    with pytest.raises(blocks.BlockError):
        blocks.periphery_cells(".subckt top a\n.ends\n")


def test_core_nodeset_at_the_highest_block_supply():
    lines = blocks.core_nodeset(".subckt core a\n.ends\n", 1.32)
    assert len(lines) == 257
    assert all("={vdd}" not in line for line in lines)
    assert all(line.count("=1.32") == 1 and line.count("=0") == 1 for line in lines[1:])


def test_record_needs_every_corner(tmp_path):
    with pytest.raises(record.RecordError):
        record.load(tmp_path, corners=("tt",))


def test_record_section_replaced_in_place():
    text = "# Records\n\n## A\nold\n\n" + record.HEADING + "\nstale\n\n## B\nkept\n"
    out = record.replace_section(text, record.HEADING + "\nnew\n")
    assert "stale" not in out and "new" in out and out.index("## A") < out.index("new") < out.index("## B")
    assert record.replace_section("# Records\n", record.HEADING + "\nnew\n").endswith("new\n")
