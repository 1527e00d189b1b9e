import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "scripts"))
import source_line  # noqa: E402

CASES = Path(__file__).parent / "cases"
PATH = "xdut.xmacro.xcore"


def found(name):
    return source_line.source_line_devices((CASES / name).read_text(), PATH)


def test_schematic_footer_and_clamp():
    assert found("source_line_schematic.spice") == [f"{PATH}.xdriver.xfoot", f"{PATH}.xdriver.xclamp"]


def test_extracted_fingers_in_either_direction():
    assert found("source_line_extracted.spice") == [f"{PATH}.x1", f"{PATH}.x2", f"{PATH}.x3"]
    expression = source_line.sum_line(found("source_line_extracted.spice"))
    assert expression == (f"@n.{PATH}.x1.nsg13_lv_nmos[ids]+@n.{PATH}.x2.nsg13_lv_nmos[ids]"
                          f"+@n.{PATH}.x3.nsg13_lv_nmos[ids]")


def test_cell_pull_downs_are_not_counted():
    names = found("source_line_schematic.spice")
    assert not any(".xr" in name for name in names)


def test_command_line_both_outputs():
    command = [sys.executable, "scripts/source_line.py"]
    netlist = str(CASES / "source_line_schematic.spice")
    saved = subprocess.run(command + ["--save", PATH, netlist], capture_output=True, text=True, check=True)
    assert saved.stdout.split() == [f"@n.{PATH}.xdriver.xfoot.nsg13_lv_nmos[ids]",
                                    f"@n.{PATH}.xdriver.xclamp.nsg13_lv_nmos[ids]"]
    summed = subprocess.run(command + [PATH, netlist], capture_output=True, text=True, check=True)
    assert " " not in summed.stdout.strip()


@pytest.mark.parametrize("text, message", [
    (".subckt other A VSS\n.ends\n", "no subcircuit core"),
    (".subckt core A VSS\nxa A A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n", "joins the source line"),
    (".subckt core A VSS\nxa A A VSS VSS sg13_lv_nmos\n", "not closed"),
    ("+ continued\n", "continuation"),
    (".subckt core A VSS\nxa A half\n.ends\n.subckt half X Y\n.ends\n", "1 nodes for the 2 ports"),
])
def test_bad_netlists_fail(text, message):
    with pytest.raises(source_line.NetlistError, match=message):
        source_line.source_line_devices(text, PATH)


def test_missing_netlist_fails():
    result = subprocess.run([sys.executable, "scripts/source_line.py", PATH, str(CASES / "absent.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1 and result.stdout == ""
