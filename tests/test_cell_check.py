import re
import subprocess
import sys

SUPPLY = 1.2


def run_check(tmp_path, levels):
    """Run the standby bench's generated cell check in ngspice on cells driven to the given levels.

    levels maps a cell (xr0c0) to (level at the awake mark, level at the end);
    a level of None leaves that cell's node out of the circuit.
    """
    subprocess.run([sys.executable, "scripts/stimulus.py", "--out", str(tmp_path), "standby"], check=True)
    lines = ["* cell check", "vsupply vdd_source 0 {:.2f}".format(SUPPLY)]
    for row in range(16):
        for bit in range(16):
            cell = f"xr{row}c{bit}"
            stored = ((0x5555 if row % 2 == 0 else 0xAAAA) >> bit & 1) ^ 1
            start, end = levels.get(cell, (SUPPLY * stored, SUPPLY * stored))
            if start is None:
                continue
            node = f"xdut.xmacro.xcore.{cell}_q"
            lines.append(f"v{cell} {node} 0 pwl(0 {start} 450n {start} 451n {end} 500n {end})")
    lines += [
        ".control",
        "save all",
        "tran 10n 500n",
        "let supply = v(vdd_source)[0]",
        "let half = 0.5 * supply",
        f".include {tmp_path / 'cells_check_budlow.ctl'}",
        'echo "cells_held = $&cells_held"',
        'echo "cells_in_pattern = $&cells_in_pattern"',
        ".endc",
        ".end",
    ]
    deck = tmp_path / "check.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    held = re.search(r"^cells_held = ([0-9.e+-]+)", result.stdout, re.M)
    pattern = re.search(r"^cells_in_pattern = ([0-9.e+-]+)", result.stdout, re.M)
    assert held and pattern, result.stdout + result.stderr
    return float(held.group(1)), float(pattern.group(1))


def test_every_cell_held(tmp_path):
    assert run_check(tmp_path, {}) == (256, 256)


def test_a_cell_that_flips_is_lost(tmp_path):
    # row 0 bit 0 powers up low; row 1 bit 0 powers up high
    held, pattern = run_check(tmp_path, {"xr0c0": (0.0, SUPPLY), "xr1c0": (SUPPLY, 0.0)})
    assert (held, pattern) == (254, 256)


def test_a_cell_powered_up_the_other_way_is_held(tmp_path):
    held, pattern = run_check(tmp_path, {"xr0c0": (SUPPLY, SUPPLY), "xr0c1": (0.0, 0.0)})
    assert (held, pattern) == (256, 254)


def test_a_cell_near_the_middle_at_the_mark_is_not_held(tmp_path):
    held, _ = run_check(tmp_path, {"xr5c5": (0.5 * SUPPLY, 0.5 * SUPPLY)})
    assert held == 255


def test_a_missing_node_is_not_counted(tmp_path):
    held, _ = run_check(tmp_path, {"xr15c15": (None, None)})
    assert held == 255
