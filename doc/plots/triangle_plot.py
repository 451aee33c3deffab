#!/usr/bin/env python3
# ============================================================================
# triangle_plot.py -- datasheet plot of a triangle run
# ============================================================================
"""Draws the sensor input, X_P - X_N and the running code of one triangle run.

Usage: triangle_plot.py TRIANGLE.DAT OUTPUT.PNG TITLE
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import events  # noqa: E402


def main(arguments):
    if len(arguments) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    wave = events.read_waveform(arguments[0])
    time = [moment * 1e6 for moment in wave["time"]]
    up = [start * 1e6 for start, _ in events.pulses(wave["time"], wave["ev_up"])]
    down = [start * 1e6 for start, _ in events.pulses(wave["time"], wave["ev_dn"])]

    moments = sorted([(moment, 1) for moment in up] + [(moment, -1) for moment in down])
    code_time, code = [time[0]], [0]
    for moment, change in moments:
        code_time += [moment, moment]
        code += [code[-1], code[-1] + change]
    code_time.append(time[-1])
    code.append(code[-1])

    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(7, 6), dpi=90)
    top.plot(time, [value * 1e3 for value in wave["xdiff"]], color="tab:blue")
    top.set_ylabel("input (mV)")
    middle.plot(time, [value * 1e3 for value in wave["xnode"]], color="tab:orange")
    middle.set_ylabel("X_P - X_N (mV)")
    bottom.plot(code_time, code, color="tab:green")
    bottom.set_ylabel("code")
    bottom.set_xlabel("time (us)")
    top.set_title(arguments[2])
    for axis in (top, middle, bottom):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
