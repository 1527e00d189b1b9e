import re
import subprocess
import sys

import pytest

EDGE = 100e-12
RAMP = 50e-9


@pytest.mark.parametrize("name", ["function", "standby", "wakeup"])
def test_every_edge_keeps_its_width(tmp_path, name):
    subprocess.run([sys.executable, "scripts/stimulus.py", "--out", str(tmp_path), name], check=True)
    lines = [line for line in (tmp_path / f"{name}_sources.sp").read_text().splitlines()[1:]
             if line.startswith("vsource_")]
    assert len(lines) == 29
    for line in lines:
        times = [float(value) for value in re.findall(r"([0-9.]+e[-+][0-9]+) \{", line)]
        if "pwl(0 0 " in line:
            assert times[0] == pytest.approx(RAMP)
            times = times[1:]
        steps = [later - earlier for earlier, later in zip(times, times[1:])]
        assert all(step > 0 for step in steps), line[:40]
        edges = steps[0::2]
        assert all(abs(edge - EDGE) < 1e-12 for edge in edges), line[:40]


def test_pins_that_start_high_follow_the_supply_ramp(tmp_path):
    subprocess.run([sys.executable, "scripts/stimulus.py", "--out", str(tmp_path), "wakeup"], check=True)
    lines = (tmp_path / "wakeup_sources.sp").read_text().splitlines()[1:]
    wake = {line.split()[0]: line for line in lines if line.startswith("vsource_wake")}
    assert "pwl(0 0 5.000000000000e-08 {vdd*1})" in wake["vsource_wake0"]
    assert "pwl(0 0 5.000000000000e-08 {vdd*1})" in wake["vsource_wake1"]
    assert "pwl(0 {vdd*0})" in wake["vsource_wake2"]


def test_cell_check_compares_each_cell_with_itself(tmp_path):
    subprocess.run([sys.executable, "scripts/stimulus.py", "--out", str(tmp_path), "standby"], check=True)
    checks = (tmp_path / "cells_check_budlow.ctl").read_text().splitlines()

    # the first window opens at the awake mark, 425 ns, after reset and wake
    assert "let first = floor(length(time) * mean(time lt 4.250000e-07) + 0.5)" in checks
    held = [line for line in checks if line.startswith("let cells_held = cells_held + ")]
    assert len(held) == 256
    node = "v(xdut.xmacro.xcore.xr3c7_q)"
    assert held[3 * 16 + 7] == (f"let cells_held = cells_held + ({node}[first] gt high) * ({node}[last] gt half)"
                                f" + ({node}[first] lt low) * ({node}[last] lt half)")

    # row 0 holds 0x5555 written, so its power-up inverse has bit 0 low and bit 1 high
    pattern = [line for line in checks if line.startswith("let cells_in_pattern = cells_in_pattern + ")]
    assert len(pattern) == 256
    assert pattern[0].endswith("(v(xdut.xmacro.xcore.xr0c0_q)[first] lt half)")
    assert pattern[1].endswith("(v(xdut.xmacro.xcore.xr0c1_q)[first] gt half)")
    assert pattern[16].endswith("(v(xdut.xmacro.xcore.xr1c0_q)[first] gt half)")

    saved = (tmp_path / "cells_save_budlow.ctl").read_text().splitlines()[1].split()
    assert saved[0] == "save" and len(saved) == 257
    start = (tmp_path / "start_budlow.sp").read_text()
    assert ".ic v(xdut.xmacro.xcore.xr0c0_q)=0.0 v(xdut.xmacro.xcore.xr0c0_qb)=0.1" in start


def test_cell_check_needs_exactly_one_mark(tmp_path):
    sys.path.insert(0, "scripts")
    import stimulus
    program = stimulus.standby()
    with pytest.raises(ValueError):
        stimulus.write_cell_check(tmp_path, program, "missing")
    program.mark("awake")
    with pytest.raises(ValueError):
        stimulus.write_cell_check(tmp_path, program, "awake")


def test_standby_program_has_no_access(tmp_path):
    subprocess.run([sys.executable, "scripts/stimulus.py", "--out", str(tmp_path), "standby"], check=True)
    kinds = [line.split()[0] for line in (tmp_path / "standby.ops").read_text().splitlines()[1:]]
    assert kinds == ["awake", "request", "sleep", "clocked", "end", "end"]


@pytest.mark.parametrize("name", ["function", "access", "sequence"])
def test_breakpoints_lead_every_rising_clock_edge(tmp_path, name):
    subprocess.run([sys.executable, "scripts/stimulus.py", "--out", str(tmp_path), name], check=True)
    lines = (tmp_path / f"{name}_sources.sp").read_text().splitlines()
    clock = next(line for line in lines if line.startswith("vsource_clk "))
    corners = re.findall(r"([0-9.]+e[-+][0-9]+) \{vdd\*([01])\}", clock)
    # a rising edge leaves 0 at its first corner
    rises = [float(time) for (time, level), (_, following) in zip(corners, corners[1:]) if level == "0" and following == "1"]
    edges = next(line for line in lines if line.startswith("vedges "))
    points = [float(time) for time in re.findall(r"([0-9.]+e[-+][0-9]+) 0", edges)]
    assert len(rises) > 10
    assert len(points) == 4 * len(rises)
    for index, rise in enumerate(rises):
        leads = [rise - point for point in points[4 * index:4 * index + 4]]
        assert leads == pytest.approx([2e-9, 1e-9, 0.5e-9, 0.25e-9], abs=1e-13)
    assert all(later > earlier for earlier, later in zip(points, points[1:]))
