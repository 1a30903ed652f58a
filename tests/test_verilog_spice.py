import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"

spec = importlib.util.spec_from_file_location("verilog_spice", ROOT / "tools" / "verilog_spice.py")
verilog_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(verilog_spice)

PORTS = ["VDD", "VSS", "CLK", "RESET_B", "Q"]
EXPECTED = """.subckt divider VDD VSS CLK RESET_B Q
xstate_0___DFF_PP0_ state_0_ CLK next RESET_B VDD VSS sg13g2_dfrbpq_1
x_1_ next state_0_ VDD VSS sg13g2_inv_1
xoutput1 Q state_0_ VDD VSS sg13g2_buf_1
xclkload0 clkload0_X_open CLK VDD VSS sg13g2_buf_1
xFILLER_0_0 VDD VSS sg13g2_fill_2
.ends divider
"""


@pytest.fixture(scope="module")
def kit():
    return (STDCELL / "spice/sg13g2_stdcell.spice").read_text(), (STDCELL / "lef/sg13g2_stdcell.lef").read_text()


def netlist():
    return (ROOT / "tests" / "cases" / "cells_netlist.v").read_text()


def convert(text, kit, ports=PORTS):
    return verilog_spice.convert(text, kit[0], kit[1], ports)


def test_pins_follow_the_kit_subcircuits(kit):
    assert convert(netlist(), kit) == (EXPECTED, 5)


def test_open_input_fails(kit):
    text = netlist().replace(" sg13g2_inv_1 _1_ (.A(\\state[0] ),\n", " sg13g2_inv_1 _1_ (\n")
    with pytest.raises(verilog_spice.NetlistError, match="input A open"):
        convert(text, kit)


def test_unknown_cell_fails(kit):
    with pytest.raises(verilog_spice.NetlistError, match="not in the cell library"):
        convert(netlist().replace("sg13g2_inv_1", "nokit_inv_1"), kit)


def test_wrong_pin_fails(kit):
    with pytest.raises(verilog_spice.NetlistError, match="has no pin"):
        convert(netlist().replace(".Y(next)", ".Z(next)"), kit)


def test_port_list_must_match(kit):
    with pytest.raises(verilog_spice.NetlistError, match="do not match"):
        convert(netlist(), kit, ports=PORTS[:-1])


def test_names_that_collide_fail(kit):
    text = netlist().replace(".Y(next)", ".Y(state_0_)").replace(".D(next)", ".D(state_0_)")
    with pytest.raises(verilog_spice.NetlistError, match="map to one name"):
        convert(text, kit)


def test_unread_statement_fails(kit):
    text = netlist().replace("endmodule", " assign Q = next;\nendmodule")
    with pytest.raises(verilog_spice.NetlistError, match="assign"):
        convert(text, kit)


def test_truncated_netlist_fails(kit):
    with pytest.raises(verilog_spice.NetlistError, match="one module"):
        convert(netlist()[:400], kit)
