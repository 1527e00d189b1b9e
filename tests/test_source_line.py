import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "scripts"))
import source_line  # noqa: E402

CASES = Path(__file__).parent / "cases"
PATH = "xdut.xmacro.xcore"


def found(name):
    return [instance for instance, _ in source_line.source_line_devices((CASES / name).read_text(), PATH)]


def test_schematic_footer_and_clamp():
    assert found("source_line_schematic.spice") == [f"{PATH}.xdriver.xfoot", f"{PATH}.xdriver.xclamp"]


def test_extracted_fingers_in_either_direction():
    assert found("source_line_extracted.spice") == [f"{PATH}.x1", f"{PATH}.x2", f"{PATH}.x3"]
    devices = source_line.source_line_devices((CASES / "source_line_extracted.spice").read_text(), PATH)
    assert source_line.save_line(devices) == (f"@n.{PATH}.x1.nsg13_lv_nmos[ids] @n.{PATH}.x2.nsg13_lv_nmos[ids]"
                                              f" @n.{PATH}.x3.nsg13_lv_nmos[ids]")


def test_cell_pull_downs_are_not_counted():
    names = found("source_line_schematic.spice")
    assert not any(".xr" in name for name in names)


def test_command_line():
    command = [sys.executable, "scripts/source_line.py"]
    netlist = str(CASES / "source_line_schematic.spice")
    saved = subprocess.run(command + [PATH, netlist], capture_output=True, text=True, check=True)
    assert saved.stdout.split() == [f"@n.{PATH}.xdriver.xfoot.nsg13_lv_nmos[ids]",
                                    f"@n.{PATH}.xdriver.xclamp.nsg13_lv_nmos[ids]"]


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


def test_supply_devices_of_a_block():
    text = (CASES / "supply_control.spice").read_text()
    found = source_line.supply_devices(text, "control", "xdut.xmacro.xcontrol")
    # the stacked pull-up counts once, at its supply end; a device with both diffusions on VDD carries nothing
    assert found == [("xdut.xmacro.xcontrol.xfirst.xp1", "sg13_lv_pmos"),
                     ("xdut.xmacro.xcontrol.xsecond.xpa", "sg13_lv_pmos"),
                     ("xdut.xmacro.xcontrol.xpass", "sg13_lv_nmos")]
    assert source_line.save_line(found).split()[0] == "@n.xdut.xmacro.xcontrol.xfirst.xp1.nsg13_lv_pmos[ids]"


def test_supply_command_line():
    result = subprocess.run([sys.executable, "scripts/source_line.py", "--supply", "control",
                             "xdut.xcontrol", str(CASES / "supply_control.spice")],
                            capture_output=True, text=True, check=True)
    assert len(result.stdout.split()) == 3


@pytest.mark.parametrize("cell, message", [("sense_amp", "no subcircuit sense_amp"),
                                           ("stack_driver", "no device")])
def test_supply_devices_fail(cell, message):
    text = (CASES / "supply_control.spice").read_text()
    if cell == "stack_driver":
        text = text.replace("xp1 MID A VDD VDD", "xp1 MID A MID VDD").replace("xp2 Y A MID VDD", "xp2 Y A MID MID")
    with pytest.raises(source_line.NetlistError, match=message):
        source_line.supply_devices(text, cell, "xdut.xcontrol")


def test_supply_port_missing():
    with pytest.raises(source_line.NetlistError, match="no port vdd"):
        source_line.supply_devices(".subckt control A VSS\n.ends\n", "control", "xdut.xcontrol")
