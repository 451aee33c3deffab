#!/usr/bin/env python3
# ============================================================================
# idle.py -- static power of the whole IP, logic included
# ============================================================================
"""Usage: idle.py NETLIST.v

Runs the converter core (idle.sp) and the synthesised logic (idle_logic.sp)
through $SIGNOFF_HEADER in $SIGNOFF_DIR and prints their supply power and
its sum as "name = value" lines.
"""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import gate_netlist  # noqa: E402
from model import RunFailed, needed, print_figures, run_deck  # noqa: E402

CELLS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell")
PORTS = ["clk", "rst_n", "ev_up", "ev_dn", "code", "interval", "valid", "inc", "dec"]


def kit_cells():
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / CELLS
    return cells / "spice/sg13g2_stdcell.spice", cells / "verilog/sg13g2_stdcell.v"


def logic_include(folder, netlist):
    """Include file with the kit's cells and the converted logic, and its device count."""
    spice, library = kit_cells()
    lines, count = gate_netlist.convert(netlist.read_text(), spice.read_text(), library.read_text(), PORTS)
    folder.mkdir(parents=True, exist_ok=True)
    converted = folder / "seacross_logic.sp"
    converted.write_text("\n".join([f"* {netlist.name} in the kit's cells", *lines, ""]))
    include = folder / "logic.inc"
    include.write_text(f".include {spice}\n.include {converted}\n")
    return include, count


def whole(core, logic):
    """Figures of the whole IP from those of its two parts."""
    core_uw, = needed(core, "idle", ["power_uw"])
    logic_uw, clock_uw = needed(logic, "idle_logic", ["power_uw", "clock_uw"])
    return {"power_uw": core_uw + logic_uw, "core_uw": core_uw, "logic_uw": logic_uw, "clock_uw": clock_uw}


def timed(name, folder, header, netlist):
    start = time.monotonic()
    figures = run_deck(name, folder, header, netlist)
    print(f"idle.py: {name} ran {time.monotonic() - start:.0f} s", file=sys.stderr)
    return figures


def main(arguments):
    if len(arguments) != 1:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    netlist = Path(arguments[0])
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = os.environ["SIGNOFF_NETLIST"]

    # The netlist is converted first, so that a bad one stops the bench
    # before any run; the two transients then run side by side, each in its
    # own folder and its own single-threaded ngspice.
    include, count = logic_include(folder / "logic", netlist)
    with ThreadPoolExecutor(max_workers=2) as pool:
        logic_run = pool.submit(timed, "idle_logic", folder, header, include)
        core_run = pool.submit(timed, "idle", folder, header, cells)
        logic, core = logic_run.result(), core_run.result()

    figures = whole(core, logic)
    figures["logic_devices"] = count
    print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (RunFailed, gate_netlist.NetlistError, OSError, KeyError) as error:
        print(f"idle.py: {error}", file=sys.stderr)
        sys.exit(1)
