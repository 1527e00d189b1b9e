import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).parent.parent


def test_offset_row_holds_the_probes_largest_offset():
    deck = (ROOT / "benches" / "snm.sp").read_text()
    held = re.findall(r"^\.param largest_offset=(\S+)", deck, re.MULTILINE)
    assert len(held) == 1
    rows = tomllib.loads((ROOT / "signoff" / "budlow.toml").read_text())["spec"]
    row = [row for row in rows if row["name"] == "offset_below_largest"]
    assert len(row) == 1
    assert row[0]["figure"] == "offset.offset_mv"
    assert row[0]["max"] == float(held[0]) * 1000
    assert "corners" not in row[0]


def test_droop_row_holds_the_disturb_probes_droop():
    deck = (ROOT / "benches" / "snm.sp").read_text()
    held = re.findall(r"^\.param read_droop=(\S+)", deck, re.MULTILINE)
    assert len(held) == 1
    rows = tomllib.loads((ROOT / "signoff" / "budlow.toml").read_text())["spec"]
    row = [row for row in rows if row["name"] == "read_droop_held"]
    assert len(row) == 1
    assert row[0]["figure"] == "split.droop_mv"
    assert row[0]["max"] == float(held[0]) * 1000
    disturb = [row for row in rows if row["name"] == "read_disturb_snm"]
    assert len(disturb) == 1
    assert disturb[0]["figure"] == "snm.disturb_snm_mv"


def test_overshoot_row_holds_the_read_probes_overshoot():
    deck = (ROOT / "benches" / "snm.sp").read_text()
    held = re.findall(r"^\.param read_overshoot=(\S+)", deck, re.MULTILINE)
    assert len(held) == 1
    rows = tomllib.loads((ROOT / "signoff" / "budlow.toml").read_text())["spec"]
    row = [row for row in rows if row["name"] == "read_overshoot_held"]
    assert len(row) == 1
    assert row[0]["figure"] == "split.overshoot_mv"
    assert row[0]["max"] == float(held[0]) * 1000


def test_power_coverage_row_counts_every_read_of_the_program():
    sys.path.insert(0, str(ROOT / "scripts"))
    import stimulus

    reads = [op for op in stimulus.power().ops if op[0] == "read"]
    rows = tomllib.loads((ROOT / "signoff" / "budlow.toml").read_text())["spec"]
    row = [row for row in rows if row["name"] == "power_function_coverage"]
    assert len(row) == 1
    assert row[0]["min"] == len(reads) * stimulus.BITS
