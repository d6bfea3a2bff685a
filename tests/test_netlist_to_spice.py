import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "netlist_to_spice.py"


def convert(case, tmp_path, *options):
    output = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / case), str(output), *options],
                            capture_output=True, text=True)
    lines = output.read_text().splitlines() if output.exists() else []
    return result, lines


def test_two_cells_in_kit_pin_order(tmp_path):
    result, lines = convert("netlist_two_cells.v", tmp_path)
    assert result.returncode == 0, result.stderr
    assert lines[1:] == [
        ".subckt pair CLK RST_N IN OUT1 OUT0 VDD VSS",
        "X1 IN VSS VSS VDD VDD OUT0 sky130_fd_sc_hd__clkinv_1",
        "Xstage_0 CLK OUT0 RST_N VSS VSS VDD VDD OUT1 sky130_fd_sc_hd__dfrtp_1",
        ".ends pair",
    ]


def test_port_order_given(tmp_path):
    result, lines = convert("netlist_two_cells.v", tmp_path, "--ports", "IN OUT0 OUT1 RST_N CLK")
    assert result.returncode == 0, result.stderr
    assert lines[1] == ".subckt pair IN OUT0 OUT1 RST_N CLK VDD VSS"
    assert lines[3] == "Xstage_0 CLK OUT0 RST_N VSS VSS VDD VDD OUT1 sky130_fd_sc_hd__dfrtp_1"


def test_port_order_must_name_every_port(tmp_path):
    result, lines = convert("netlist_two_cells.v", tmp_path, "--ports", "IN OUT0 OUT1 CLK")
    assert result.returncode != 0
    assert "is not an order of" in result.stderr
    assert lines == []


def test_unconnected_output_gets_its_own_net(tmp_path):
    result, lines = convert("netlist_tie.v", tmp_path)
    assert result.returncode == 0, result.stderr
    assert lines[2] == "X1 VSS VSS VDD VDD nc_1_HI LOW sky130_fd_sc_hd__conb_1"


@pytest.mark.parametrize("case, message", [
    ("netlist_garbled.v", "expected , or )"),
    ("netlist_unknown_cell.v", "unknown cell sky130_fd_sc_hd__inv_7"),
    ("netlist_assign.v", "assign"),
    ("netlist_missing_pin.v", "input RESET_B of _1_"),
    ("no_such_netlist.v", "No such file"),
])
def test_bad_netlist_fails(case, message, tmp_path):
    result, lines = convert(case, tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert lines == []
