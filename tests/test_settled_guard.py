import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

GUARD = Path(__file__).parent.parent / "benches" / "settled.ctl"


def run(tmp_path, shape, vector="source"):
    """Run the guard in ngspice on a source line drawn by shape(t) in volts, released at 5 ms."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    points = " ".join(f"{t * 1e-4:.6e} {shape(t * 1e-4):.9f}" for t in range(0, 51))
    deck = tmp_path / "guard.sp"
    deck.write_text(f"""settled guard
vline line 0 pwl({points})
rline line 0 1k
.control
tran 10u 5m
let released = 5e-3
let {vector} = v(line)
.include {GUARD}
echo "guard passed"
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    output = result.stdout + result.stderr
    figure = re.search(r"vssc_settled_mv = (\S+)", output)
    return result.returncode, ("guard passed" in output), float(figure.group(1)) if figure else None, output


def test_settled_exponential_passes_with_its_final_value(tmp_path):
    code, passed, settled, _ = run(tmp_path, lambda t: 0.3 * (1 - math.exp(-t / 1e-3)))
    assert code == 0 and passed
    assert settled == pytest.approx(300, abs=1)


def test_slow_exponential_below_95_percent_fails(tmp_path):
    code, passed, settled, output = run(tmp_path, lambda t: 0.3 * (1 - math.exp(-t / 2e-3)))
    assert not passed and code != 0
    assert settled == pytest.approx(300, abs=2)
    assert "below 95 %" in output


def test_steady_ramp_fails(tmp_path):
    code, passed, _, output = run(tmp_path, lambda t: 60.0 * t)
    assert not passed and code != 0
    assert "still rising" in output


def test_falling_line_counts_as_settled_at_its_release_value(tmp_path):
    code, passed, settled, _ = run(tmp_path, lambda t: 0.25 + 0.05 * math.exp(-t / 1e-3))
    assert code == 0 and passed
    assert settled == pytest.approx(250.3, abs=0.5)


def test_missing_vector_gives_no_figure(tmp_path):
    # ngspice goes on after an error in a control script; the error itself voids a signoff run
    _, _, settled, output = run(tmp_path, lambda t: 0.3, vector="other")
    assert settled is None
    assert "Error: no such vector as source" in output
