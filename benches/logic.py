#!/usr/bin/env python3
# ============================================================================
# logic.py -- counter and timer testbench and reset test
# ============================================================================
"""Builds the self-checking testbench of seacross_logic around the converter
model in Verilator and runs it, then runs the reset test in Icarus on the RTL
and on the synthesised netlist. Prints "name = value" lines and works in
$SIGNOFF_DIR, or in build/logic-bench outside sign-off.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / name for name in ("seacross_gray_code.sv", "seacross_gray.sv", "seacross_sync.sv",
                                        "seacross_logic.sv")]
NETLIST = ROOT / "build" / "logic" / "seacross_logic.v"
PARAMETERS = ROOT / "tests" / "cases" / "model_tt.par"
SEED = 1


class RunFailed(Exception):
    pass


def cell_models():
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    return [folder / "sg13g2_udp.v", folder / "sg13g2_stdcell.v"]


FIGURE = re.compile(r"^([a-z_]+) = (-?\d+)$")


def figures(text, names):
    """The named integer figures that a testbench printed, each exactly once."""
    found = {}
    for line in text.splitlines():
        if match := FIGURE.match(line.strip()):
            if match.group(1) in found:
                raise RunFailed(f"{match.group(1)} printed twice")
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise RunFailed(f"no figure {', '.join(missing)}")
    return {name: found[name] for name in names}


def run(command, log, cwd):
    with open(log, "w") as output:
        result = subprocess.run([str(part) for part in command], cwd=cwd, stdout=output,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RunFailed(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return Path(log).read_text()


# ----------------------------------------------------------------------------
# Self-checking testbench
# ----------------------------------------------------------------------------
# Two-state simulation has no edge from unknown to zero, so the reset at time
# zero needs --x-initial-edge. The kit's cell models carry timing checks that
# Verilator ignores.

def testbench(work):
    build = work / "verilator"
    sources = [ROOT / "model" / "seacross_model.sv", *RTL, *cell_models(), ROOT / "benches" / "logic_tb.sv"]
    run(["verilator", "--binary", "--timing", "--x-initial-edge", "--build-jobs", "1",
         "-Wno-fatal", "-Wno-lint", "-Wno-style", "-Wno-SPECIFYIGN", "-Wno-ZERODLY",
         "--top-module", "logic_tb", "-Mdir", build, "-o", "logic_tb", *sources],
        work / "verilator.log", work)
    text = run([build / "logic_tb", f"+params={PARAMETERS}", f"+verilator+seed+{SEED}"],
               work / "testbench.log", work)
    return figures(text, ["failures", "records", "up_events", "down_events"])


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------

def reset_test(work, name, design):
    image = work / f"reset_{name}.vvp"
    run(["iverilog", "-g2012", "-gno-specify", "-o", image, *design, *cell_models(),
         ROOT / "benches" / "logic_reset_tb.sv"], work / f"reset_{name}_build.log", work)
    text = run(["vvp", "-n", image], work / f"reset_{name}.log", work)
    result = figures(text, ["reset_checks", "reset_unknowns"])
    if result["reset_checks"] < 100:
        raise RunFailed(f"reset test on the {name} checked only {result['reset_checks']} clocks")
    return result


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic-bench"))
    work.mkdir(parents=True, exist_ok=True)
    if not NETLIST.is_file():
        raise RunFailed(f"no synthesised netlist {NETLIST}: run make logic first")

    bench = testbench(work)
    rtl = reset_test(work, "rtl", RTL)
    netlist = reset_test(work, "netlist", [NETLIST])

    print(f"failures = {bench['failures']}")
    print(f"records = {bench['records']}")
    print(f"up_events = {bench['up_events']}")
    print(f"down_events = {bench['down_events']}")
    print(f"reset_unknowns = {rtl['reset_unknowns'] + netlist['reset_unknowns']}")
    print(f"reset_unknowns_rtl = {rtl['reset_unknowns']}")
    print(f"reset_unknowns_netlist = {netlist['reset_unknowns']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunFailed, OSError, KeyError) as error:
        print(f"logic.py: {error}", file=sys.stderr)
        sys.exit(1)
