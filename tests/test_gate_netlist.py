# ============================================================================
# test_gate_netlist.py -- Verilog netlist to SPICE conversion
# ============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import gate_netlist  # noqa: E402

CASES = ROOT / "tests" / "cases" / "idle"
SCRIPT = ROOT / "benches" / "gate_netlist.py"


def convert(name):
    return gate_netlist.convert((CASES / name).read_text(), (CASES / "cells.spice").read_text(),
                                (CASES / "cells.v").read_text())


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

def test_small_netlist():
    lines, count = convert("small.v")
    assert "\n".join(lines) + "\n" == (CASES / "small.sp").read_text()
    assert count == 2 + 4 + 3 + 3


def test_pins_follow_the_cell_netlist():
    lines, _ = convert("small.v")
    nand = next(line for line in lines if line.startswith("x_001_"))
    assert nand.split() == ["x_001_", "_000_", "d_1", "q_0", "VDD", "VSS", "nand2"]


def test_ports_follow_the_header():
    lines, _ = convert("small.v")
    assert lines[0].split() == [".subckt", "small", "clk", "rst_n", "d_1", "d_0", "q_1", "q_0", "spare", "VDD", "VSS"]


def test_ports_follow_a_given_order():
    lines, _ = gate_netlist.convert((CASES / "small.v").read_text(), (CASES / "cells.spice").read_text(),
                                    (CASES / "cells.v").read_text(), ["q", "spare", "d", "rst_n", "clk"])
    assert lines[0].split() == [".subckt", "small", "q_1", "q_0", "spare", "d_1", "d_0", "rst_n", "clk", "VDD", "VSS"]


def test_order_with_another_port_fails():
    with pytest.raises(gate_netlist.NetlistError, match="differ"):
        gate_netlist.convert((CASES / "small.v").read_text(), (CASES / "cells.spice").read_text(),
                             (CASES / "cells.v").read_text(), ["q", "spare", "d", "rst_n", "clock"])


def test_ascending_bus_and_tie_cell():
    verilog = """module top(a, y);
  input [0:1] a;
  output y;
  wire [0:1] a;
  wire y;
  nand2 gate (.A(a[0]), .B(a[1]), .Y(y));
endmodule
"""
    lines, _ = gate_netlist.convert(verilog, (CASES / "cells.spice").read_text(), (CASES / "cells.v").read_text())
    assert lines[0].split() == [".subckt", "top", "a_0", "a_1", "y", "VDD", "VSS"]
    assert lines[1].split() == ["xgate", "y", "a_0", "a_1", "VDD", "VSS", "nand2"]


def test_command_line(tmp_path):
    output = tmp_path / "small.sp"
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "small.v"), str(CASES / "cells.spice"),
                             str(CASES / "cells.v"), str(output)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    body = output.read_text().split("\n", 1)[1]
    assert body == (CASES / "small.sp").read_text()


# ----------------------------------------------------------------------------
# Netlists that must fail
# ----------------------------------------------------------------------------

# Each case is small.v with one line changed.
BAD = {
    "unknown_cell": ("  inv _002_ (.A(d[0]), .Y(\\stage.q [1]));", "  buf _002_ (.A(d[0]), .Y(\\stage.q [1]));",
                     "cell buf"),
    "unreadable": ("  assign spare = 1'h0;", "  always @(posedge clk) spare <= 1;", "cannot read"),
    "open_input": ("    .B(\\stage.q [0]),", "", "leaves input B open"),
    "undriven": ("  inv _002_ (.A(d[0]), .Y(\\stage.q [1]));", "", "never driven"),
    "unknown_constant": ("  flop first (.CLK(clk), .D(1'b1), .Q(), .RESET_B(rst_n));",
                         "  flop first (.CLK(clk), .D(1'bx), .Q(), .RESET_B(rst_n));", "1'bx"),
    "positional": ("  flop first (.CLK(clk), .D(1'b1), .Q(), .RESET_B(rst_n));",
                   "  flop first (clk, .D(1'b1), .Q(), .RESET_B(rst_n));", "by position"),
    "width": ("  assign \\stage.clk  = clk;", "  assign \\stage.clk  = d;", "2 bits to 1"),
}


def bad_netlist(name):
    line, replacement, _ = BAD[name]
    lines = (CASES / "small.v").read_text().split("\n")
    assert lines.count(line) == 1, f"small.v does not hold the line that {name} changes"
    return "\n".join(replacement if each == line else each for each in lines)


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_netlist(name):
    with pytest.raises(gate_netlist.NetlistError, match=BAD[name][2]):
        gate_netlist.convert(bad_netlist(name), (CASES / "cells.spice").read_text(), (CASES / "cells.v").read_text())


def test_bad_netlist_exits_non_zero(tmp_path):
    output = tmp_path / "out.sp"
    netlist = tmp_path / "unknown_cell.v"
    netlist.write_text(bad_netlist("unknown_cell"))
    result = subprocess.run([sys.executable, str(SCRIPT), str(netlist), str(CASES / "cells.spice"),
                             str(CASES / "cells.v"), str(output)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "cell buf" in result.stderr
    assert not output.exists()


def test_missing_input_exits_non_zero(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.v"), str(CASES / "cells.spice"),
                             str(CASES / "cells.v"), str(tmp_path / "out.sp")], capture_output=True, text=True)
    assert result.returncode == 1


def test_two_modules():
    text = (CASES / "small.v").read_text()
    with pytest.raises(gate_netlist.NetlistError, match="one flat module"):
        gate_netlist.convert(text + text, (CASES / "cells.spice").read_text(), (CASES / "cells.v").read_text())


def test_names_that_collide():
    verilog = """module top(a, y);
  input a;
  output y;
  wire a;
  wire y;
  wire \\n.1 ;
  wire n_1;
  inv first (.A(a), .Y(\\n.1 ));
  inv second (.A(\\n.1 ), .Y(n_1));
  inv third (.A(n_1), .Y(y));
endmodule
"""
    with pytest.raises(gate_netlist.NetlistError, match="n_1"):
        gate_netlist.convert(verilog, (CASES / "cells.spice").read_text(), (CASES / "cells.v").read_text())


def test_cell_without_directions():
    library = (CASES / "cells.v").read_text().replace("module inv", "module other")
    with pytest.raises(gate_netlist.NetlistError, match="Verilog cells lack"):
        gate_netlist.convert((CASES / "small.v").read_text(), (CASES / "cells.spice").read_text(), library)


def test_tied_to_both_levels():
    text = (CASES / "small.v").read_text().replace("assign spare = 1'h0;", "assign spare = 1'h0;\n  assign spare = 1'h1;")
    with pytest.raises(gate_netlist.NetlistError, match="both 0 and 1"):
        gate_netlist.convert(text, (CASES / "cells.spice").read_text(), (CASES / "cells.v").read_text())
