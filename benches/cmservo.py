#!/usr/bin/env python3
# ============================================================================
# cmservo.py -- node-sum servo: settled state, then the loop's .ac run
# ============================================================================
"""Runs benches/cmservo.sp through $SIGNOFF_HEADER and $SIGNOFF_NETLIST,
which settles the servo with no events, then opens the loop at the sinks'
gates around the settled state and prints the phase margin and the unity
crossing. Prints "name = value" lines and works in $SIGNOFF_DIR.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402

DECK = model.ROOT / "benches" / "cmservo.sp"

# The floating nodes are held at their settled levels through inductors, so
# the operating point is the settled one and the holders are open for the
# .ac run from 1 Hz up.
PINNED = ("xp", "xn")
PIN_HENRY = 1e15

AC_CONTROL = """.control
op
ac dec 20 1 1e7
let loop   = -v(gout) / v(gsink)
let gain   = db(loop)
let phase  = 180 / pi * cph(loop)
let low_db = gain[0]
let crossing_hz = -1
meas ac crossing_hz when gain=0 fall=1
if crossing_hz < 0
  echo "cmservo: the loop gain does not cross unity"
  quit 1
end
let crossing_phase = -1e3
meas ac crossing_phase find phase at=$&crossing_hz
if crossing_phase < -360
  echo "cmservo: no phase at the crossing"
  quit 1
end
let pm_deg = 180 + crossing_phase
print low_db crossing_hz pm_deg
.endc
.end
"""


def settled_state(path):
    """Node voltages at the last time point of a wrdata file with names."""
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise model.RunFailed(f"{path}: no data")
    names = lines[0].split()
    values = lines[-1].split()
    if len(names) != len(values):
        raise model.RunFailed(f"{path}: {len(names)} names for {len(values)} values")
    state = {}
    for name, value in zip(names, values):
        if "#" in name or name.startswith("i(") or name == "time":
            continue
        state[name.lower()] = float(value)
    for name in PINNED + ("gout",):
        if name not in state:
            raise model.RunFailed(f"{path}: no node {name}")
    return state


def loop_deck(deck_text, state):
    """The settle deck with the floating nodes pinned and a .ac control."""
    body = deck_text[:deck_text.index(".control")]
    lines = [body.rstrip(), "", "* settled state"]
    for name in PINNED:
        lines.append(f"vpin_{name} pin_{name} 0 {state[name]:.12g}")
        lines.append(f"lpin_{name} pin_{name} {name} {PIN_HENRY:g}")
    for name, value in sorted(state.items()):
        if name not in PINNED and not name.startswith("v("):
            lines.append(f".nodeset v({name})={value:.9g}")
    return "\n".join(lines) + "\n" + AC_CONTROL


def run(folder, header, netlist):
    """Settles the servo, runs its loop and returns the figures."""
    settle = model.run_deck("cmservo", folder, header, netlist)
    state = settled_state(folder / "cmservo" / "cmservo_state.txt")

    work = folder / "cmservo_loop"
    work.mkdir(parents=True, exist_ok=True)
    composed = model.compose(DECK, header, netlist)
    (work / "cmservo_loop.sp").write_text(loop_deck(composed, state))
    (work / ".spiceinit").write_text(model.spiceinit())
    loop = model.run_composed("cmservo_loop", work)

    figures = {}
    for name in ("sum_error_mv", "sum_drift_mv", "diff_mv", "gate_v", "source_v", "servo_na"):
        figures[name] = model.needed(settle, "cmservo", [name])[0]
    for name in ("low_db", "crossing_hz", "pm_deg"):
        figures[name] = model.needed(loop, "cmservo loop", [name])[0]
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    model.print_figures(run(folder, header, netlist))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model.RunFailed, OSError, KeyError, ValueError) as error:
        print(f"cmservo.py: {error}", file=sys.stderr)
        sys.exit(1)
