import re
import subprocess
import sys

import pytest

EDGE = 100e-12
RAMP = 50e-9


@pytest.mark.parametrize("name", ["function", "standby", "wakeup"])
def test_every_edge_keeps_its_width(tmp_path, name):
    subprocess.run([sys.executable, "scripts/stimulus.py", "--out", str(tmp_path), name], check=True)
    lines = (tmp_path / f"{name}_sources.sp").read_text().splitlines()[1:]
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
