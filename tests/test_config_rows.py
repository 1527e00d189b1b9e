import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent


def spec_row(name):
    rows = tomllib.loads((ROOT / "signoff" / "budlow.toml").read_text())["spec"]
    found = [row for row in rows if row["name"] == name]
    assert len(found) == 1
    return found[0]


# each row's limit is the level at which the snm bench holds its probes
@pytest.mark.parametrize("parameter, name, figure", [
    ("largest_offset", "offset_below_largest", "offset.offset_mv"),
    ("read_droop", "read_droop_held", "split.droop_mv"),
    ("read_overshoot", "read_overshoot_held", "split.overshoot_mv"),
])
def test_row_holds_the_probes_level(parameter, name, figure):
    deck = (ROOT / "benches" / "snm.sp").read_text()
    held = re.findall(rf"^\.param {parameter}=(\S+)", deck, re.MULTILINE)
    assert len(held) == 1
    row = spec_row(name)
    assert row["figure"] == figure
    assert row["max"] == float(held[0]) * 1000


def test_offset_row_stands_at_every_corner():
    assert "corners" not in spec_row("offset_below_largest")


def test_disturb_row_reads_the_drooped_sweep():
    assert spec_row("read_disturb_snm")["figure"] == "snm.disturb_snm_mv"


def test_power_coverage_row_counts_every_read_of_the_program():
    sys.path.insert(0, str(ROOT / "scripts"))
    import stimulus

    reads = [op for op in stimulus.power().ops if op[0] == "read"]
    assert spec_row("power_function_coverage")["min"] == len(reads) * stimulus.BITS
