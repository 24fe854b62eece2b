# ============================================================================
# test_netlist_calib.py   Gate-level Verilog to SPICE conversion
# ============================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import netlist_calib  # noqa: E402

CELLS = ROOT / "tests" / "cases" / "cells_small.spice"

GOOD = """
module calib(clk, pd, q);
  input clk;
  input pd;
  output q;
  wire n1;
  sky130_fd_sc_hd__nand2_1 _1_ (.Y(n1), .B(pd), .A(\\wait_clocks[3] ));
  sky130_fd_sc_hd__dfrtp_1 _2_ (.CLK(clk), .D(n1), .RESET_B(pd), .Q(q));
  sky130_fd_sc_hd__conb_1 _3_ (.LO(n2));
endmodule
"""


@pytest.fixture
def orders():
    return netlist_calib.read_pin_orders(CELLS)


def cell_lines(spice):
    return [line for line in spice.splitlines() if line.startswith("x")]


def test_pin_order_and_supplies(orders):
    lines = cell_lines(netlist_calib.convert(GOOD, orders))
    assert lines[0] == "x_1_ wait[3] pd vss vss vdd vdd n1 sky130_fd_sc_hd__nand2_1"
    assert lines[1] == "x_2_ clk n1 pd vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1"


def test_unused_tie_output_gets_its_own_net(orders):
    lines = cell_lines(netlist_calib.convert(GOOD, orders))
    assert lines[2] == "x_3_ vss vss vdd vdd open_3_HI n2 sky130_fd_sc_hd__conb_1"


def test_port_list_matches_channel_pins(orders):
    header = [line for line in netlist_calib.convert(GOOD, orders).splitlines()
              if line.startswith(".subckt")][0].split()
    assert header[2:6] == ["vdd", "vss", "clk", "pd"]
    assert header[6:11] == [f"wait[{bit}]" for bit in (4, 3, 2, 1, 0)]
    assert header[-2:] == ["done", "err"]
    assert len(header) - 2 == 4 + 5 + 2 + 1 + 7 + 8 + 1 + 2 + 2


@pytest.mark.parametrize("bad, message", [
    (GOOD.replace("wire n1;", "wire n1;\n  assign q = n1;"), "assign"),
    (GOOD.replace(".B(pd)", ".B(1'b0)"), "constant"),
    (GOOD.replace("nand2_1 _1_", "nand3_1 _1_"), "not in the kit"),
    (GOOD.replace(".B(pd), ", ""), "unconnected"),
    (GOOD.replace(".B(pd)", ".B(pd), .C(clk)"), "not on"),
    (GOOD.replace("module calib", "module other"), "expected one module"),
    ("module calib(a);\nendmodule\n", "no kit cells"),
    (GOOD.replace("endmodule", "  \\$_DFF_P_  _4_ (.C(clk), .D(n1), .Q(q));\nendmodule"), "not a kit cell"),
    (GOOD.replace("endmodule", "  other_cell _5_ (.A(n1), .Y(q));\nendmodule"), "not a kit cell"),
    ("", "expected one module"),
])
def test_garbled_netlists_fail(orders, bad, message):
    with pytest.raises(netlist_calib.NetlistError, match=message):
        netlist_calib.convert(bad, orders)


def test_empty_kit_netlist_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(netlist_calib.NetlistError):
        netlist_calib.read_pin_orders(empty)


def test_command_reports_missing_file(tmp_path):
    status = netlist_calib.main([str(tmp_path / "none.v"), str(CELLS),
                                 str(tmp_path / "out.spice")])
    assert status == 1
    assert not (tmp_path / "out.spice").exists()
