import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from model import reference
from model.reference import ReferenceRunError

CASES = Path(__file__).parent / "cases"
PREFIX = "xdut.xmacro."

sys.path.insert(0, str(CASES))
import reference_generate  # noqa: E402


@pytest.fixture(scope="module")
def raw_cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    reference_generate.write_raw_cases(folder)
    return folder


def case(name, raw_cases=None):
    return (raw_cases if name.endswith(".raw") else CASES) / f"reference_{name}"


def test_cells_held_at_the_last_point(raw_cases):
    columns = reference.read_raw(case("held.raw", raw_cases))
    assert len(columns) == 514
    assert reference.cells_held(columns, PREFIX, 1.2, 0.25) == 256


def test_flipped_and_marginal_cells_are_lost(raw_cases):
    columns = reference.read_raw(case("lost.raw", raw_cases))
    assert reference.cells_held(columns, PREFIX, 1.2, 0.25) == 254


def test_margin_follows_the_source_line(raw_cases):
    # with VSSC taken at 1.0 V the margin is 0.1 V, which the marginal cell's 0.465 V split clears
    columns = reference.read_raw(case("lost.raw", raw_cases))
    assert reference.cells_held(columns, PREFIX, 1.2, 1.0) == 255
    assert reference.cells_held(columns, PREFIX, 1.2, 0.0) == 254


def test_source_line_at_the_supply_fails(raw_cases):
    columns = reference.read_raw(case("held.raw", raw_cases))
    with pytest.raises(ReferenceRunError, match="not below the supply"):
        reference.cells_held(columns, PREFIX, 1.2, 1.2)


@pytest.mark.parametrize("name, message", [("truncated", "truncated"), ("garbled", "not numeric")])
def test_broken_raw_fails(name, message, raw_cases):
    with pytest.raises(ReferenceRunError, match=message):
        reference.read_raw(case(f"{name}.raw", raw_cases))


def test_missing_raw_fails(tmp_path):
    with pytest.raises(ReferenceRunError, match="no such file"):
        reference.read_raw(tmp_path / "cells.raw")


def test_missing_cell_node_fails(raw_cases):
    columns = reference.read_raw(case("held.raw", raw_cases))
    del columns[f"v({PREFIX}xcore.xr3c4_q)"]
    with pytest.raises(ReferenceRunError, match="xr3c4_q"):
        reference.cells_held(columns, PREFIX, 1.2, 0.25)


def test_settled_record():
    current, source_line, spread, sequencer = reference.settled(case("settled.txt"))
    assert current == pytest.approx(120e-9, rel=1e-3)
    assert source_line == pytest.approx(0.25, abs=1e-6)
    # 0.2 V * (exp(-16) - exp(-20)) over the last 20 us of a 5 us decay
    assert spread == pytest.approx(0.2 * (math.exp(-16) - math.exp(-20)), rel=2e-2)
    assert sequencer == pytest.approx(0.02)


@pytest.mark.parametrize("name", ["falling", "rising"])
def test_drift_in_both_directions(name):
    current, _, spread, _ = reference.settled(case(f"{name}.txt"))
    assert spread == pytest.approx(3e-3, rel=1e-3)
    assert current == pytest.approx(40e-9, rel=1e-3)


def test_drift_window_between_samples():
    time = [0.0, 15e-6, 25e-6, 30e-6, 35e-6]
    values = [0.0, 0.015, 0.025, 0.030, 0.035]
    assert reference.drift(time, values) == pytest.approx(0.020)


@pytest.mark.parametrize("name, message", [("short", "shorter than"), ("missing", "vdd_seq")])
def test_broken_record_fails(name, message):
    with pytest.raises(ReferenceRunError, match=message):
        reference.settled(case(f"{name}.txt"))


def test_missing_record_fails(tmp_path):
    with pytest.raises(ReferenceRunError, match="no such file"):
        reference.settled(tmp_path / "standby.txt")


def test_stopped_log_fails():
    with pytest.raises(ReferenceRunError, match="Timestep too small"):
        reference.check_log(case("stopped.log"))
    reference.check_log(case("clean.log"))


def test_missing_log_fails(tmp_path):
    with pytest.raises(ReferenceRunError, match="no log"):
        reference.check_log(tmp_path / "standby.log")


def test_schematic_core_is_refused():
    with pytest.raises(ReferenceRunError, match="extraction"):
        reference.check_netlist("xr0c0 bl0 blb0 wl0 vssc vdd vss bitcell\n.subckt bitcell bl blb wl vssc vdd vss\n")


def test_cell_pattern_is_the_power_up_pattern():
    pairs = list(reference.high_and_low("xdut.xmacro."))
    assert len(pairs) == 256
    # row 0 holds the inverse of 0x5555, so bit 0 stores a zero and bit 1 a one
    assert pairs[0] == ("xdut.xmacro.xcore.xr0c0_qb", "xdut.xmacro.xcore.xr0c0_q")
    assert pairs[1] == ("xdut.xmacro.xcore.xr0c1_q", "xdut.xmacro.xcore.xr0c1_qb")


def test_missing_header_fails_before_simulating(tmp_path):
    with pytest.raises(ReferenceRunError, match="no such file"):
        reference.run(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.2)
    assert not list(tmp_path.iterdir())
