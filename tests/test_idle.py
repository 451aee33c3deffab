# ============================================================================
# test_idle.py -- whole-IP idle power from its two runs
# ============================================================================
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import idle  # noqa: E402
from model import RunFailed, printed_figures  # noqa: E402

CASES = ROOT / "tests" / "cases" / "idle"

# Stands in for ngspice: copies the log named by FAKE_<DECK> to stdout
FAKE_NGSPICE = """#!/usr/bin/env python3
import os, sys
deck = sys.argv[-1].removesuffix(".sp").upper()
source = os.environ.get(f"FAKE_{deck}")
if source:
    sys.stdout.write(open(source).read())
sys.exit(int(os.environ.get(f"FAKE_{deck}_STATUS", "0")))
"""


def test_sum_of_the_parts():
    figures = idle.whole(printed_figures(CASES / "core.log"), printed_figures(CASES / "logic.log"))
    assert figures["core_uw"] == pytest.approx(7.123)
    assert figures["logic_uw"] == pytest.approx(1.25)
    assert figures["power_uw"] == pytest.approx(8.373)
    assert figures["clock_uw"] == pytest.approx(0.25)


@pytest.mark.parametrize("log", ["logic_failed.log", "logic_garbled.log"])
def test_logic_without_its_figure(log):
    with pytest.raises(RunFailed, match="idle_logic: no figure power_uw"):
        idle.whole(printed_figures(CASES / "core.log"), printed_figures(CASES / log))


def test_core_without_its_figure():
    with pytest.raises(RunFailed, match="idle: no figure power_uw"):
        idle.whole(printed_figures(CASES / "logic_failed.log"), printed_figures(CASES / "logic.log"))


# ----------------------------------------------------------------------------
# Whole script on a stand-in simulator
# ----------------------------------------------------------------------------

def run_script(tmp_path, netlist=CASES / "logic_ports.v", **logs):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text(FAKE_NGSPICE)
    (tools / "ngspice").chmod(0o755)
    kit = tmp_path / "kit" / idle.CELLS
    (kit / "spice").mkdir(parents=True)
    (kit / "verilog").mkdir(parents=True)
    shutil.copy(CASES / "cells.spice", kit / "spice" / "sg13g2_stdcell.spice")
    shutil.copy(CASES / "cells.v", kit / "verilog" / "sg13g2_stdcell.v")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.2\n")
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", PDK_ROOT=str(tmp_path / "kit"),
                       SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), **logs)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "idle.py"), str(netlist)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_script_prints_the_sum(tmp_path):
    result = run_script(tmp_path, FAKE_IDLE=str(CASES / "core.log"), FAKE_IDLE_LOGIC=str(CASES / "logic.log"))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "power_uw = 8.373" in lines
    assert "core_uw = 7.123" in lines
    assert "logic_uw = 1.25" in lines
    assert "logic_devices = 8" in lines
    assert all(" = " in line for line in lines)
    included = (tmp_path / "run" / "logic" / "logic.inc").read_text().split()
    assert included[1].endswith("sg13g2_stdcell.spice")
    deck = (tmp_path / "run" / "idle_logic" / "idle_logic.sp").read_text()
    assert ".include " + str(tmp_path / "run" / "logic" / "logic.inc") in deck


def test_script_fails_without_a_figure(tmp_path):
    result = run_script(tmp_path, FAKE_IDLE=str(CASES / "core.log"), FAKE_IDLE_LOGIC=str(CASES / "logic_failed.log"))
    assert result.returncode == 1
    assert result.stdout == ""
    assert "no figure power_uw" in result.stderr


def test_script_fails_when_a_run_fails(tmp_path):
    result = run_script(tmp_path, FAKE_IDLE=str(CASES / "core.log"), FAKE_IDLE_STATUS="1",
                        FAKE_IDLE_LOGIC=str(CASES / "logic.log"))
    assert result.returncode == 1
    assert result.stdout == ""
    assert "idle: ngspice exited with 1" in result.stderr


def test_script_fails_on_a_bad_netlist(tmp_path):
    # logic_ports.v with its inverter swapped for a cell the kit lacks
    netlist = tmp_path / "logic_unknown_cell.v"
    text = (CASES / "logic_ports.v").read_text()
    line = "  inv record (.A(clk), .Y(valid));"
    assert text.count(line) == 1
    netlist.write_text(text.replace(line, "  buf record (.A(clk), .X(valid));"))
    result = run_script(tmp_path, netlist, FAKE_IDLE=str(CASES / "core.log"),
                        FAKE_IDLE_LOGIC=str(CASES / "logic.log"))
    assert result.returncode == 1
    assert result.stdout == ""
    assert "cell buf" in result.stderr
