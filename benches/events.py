#!/usr/bin/env python3
# ============================================================================
# events.py -- event counts and injected steps of a converter run
# ============================================================================
"""Reads the waveform and meta files that a converter bench writes and prints
its figures as "name = value" lines.

The waveform file holds the columns time, xdiff (sensor input, volts), xnode
(X_P - X_N, volts), ev_up and ev_dn. A sweep also holds disturbance (pin
differential minus sensor differential), xp_over and xn_over (each node
minus VREF), rst and s1. The meta file holds "name value" lines.
"""

import bisect
import math
import sys
from array import array
from pathlib import Path

LSB = 0.010
THRESHOLD = 0.5
GUARD = 5e-9
BASE_COLUMNS = ["time", "xdiff", "xnode", "ev_up", "ev_dn"]
SWEEP_COLUMNS = ["disturbance", "xp_over", "xn_over", "rst", "s1"]


class BadRecord(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_waveform(path, extra=()):
    lines = Path(path).read_text().split("\n")
    names = [name.lower() for name in lines[0].split()]
    if names[:5] != BASE_COLUMNS:
        raise BadRecord(f"{path}: columns {names[:5]}, expected {BASE_COLUMNS}")
    if missing := [name for name in extra if name not in names[5:]]:
        raise BadRecord(f"{path}: no column {', '.join(missing)}")
    wanted = BASE_COLUMNS + list(extra)
    places = [names.index(name) for name in wanted]
    columns = {name: array("d") for name in wanted}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise BadRecord(f"{path}:{number}: {len(words)} fields, expected {len(names)}")
        try:
            values = [float(words[place]) for place in places]
        except ValueError:
            raise BadRecord(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(map(math.isfinite, values)):
            raise BadRecord(f"{path}:{number}: not finite: {line.strip()}")
        for name, value in zip(wanted, values):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise BadRecord(f"{path}: fewer than two samples")
    if any(later <= earlier for earlier, later in zip(columns["time"], columns["time"][1:])):
        raise BadRecord(f"{path}: time does not increase")
    return columns


def read_meta(path, needed):
    meta = {}
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            meta[words[0]] = float(words[1])
        except (IndexError, ValueError):
            raise BadRecord(f"{path}:{number}: expected 'name value': {line.strip()}") from None
    if missing := [name for name in needed if name not in meta]:
        raise BadRecord(f"{path}: missing {', '.join(missing)}")
    return meta


# ----------------------------------------------------------------------------
# Waveform helpers
# ----------------------------------------------------------------------------

def crossings(time, values, level=THRESHOLD):
    """Rising and falling crossing times of a level, linearly interpolated."""
    rising, falling = [], []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if (before < level) == (after < level):
            continue
        moment = time[index - 1] + (level - before) * (time[index] - time[index - 1]) / (after - before)
        (rising if after >= level else falling).append(moment)
    return rising, falling


def sample(time, values, moment):
    """Value at a moment, linearly interpolated, by bisection."""
    if not time[0] <= moment <= time[-1]:
        raise BadRecord(f"sample at {moment:g} s lies outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = 0.0 if span == 0 else (moment - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def pulses(time, values):
    """(start, end) of each pulse above the threshold; one still high at the end is an error."""
    rising, falling = crossings(time, values)
    if values[0] >= THRESHOLD:
        raise BadRecord("a strobe is high at the start of the record")
    if len(falling) != len(rising):
        raise BadRecord("a strobe is still high at the end of the record")
    return list(zip(rising, falling))


def first_after(moments, moment):
    """Earliest of the sorted moments after a moment, or None."""
    place = bisect.bisect_right(moments, moment)
    return moments[place] if place < len(moments) else None


def last_within(moments, first, last):
    """Latest of the sorted moments from first to last, or None."""
    place = bisect.bisect_right(moments, last)
    return moments[place - 1] if place and moments[place - 1] >= first else None


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def node_gain(wave, events):
    """Median of dX/dx over the quiet stretches between events that move the input by 2 mV or more."""
    ratios = []
    for (_, end), (start, _) in zip(events, events[1:]):
        first, last = end + GUARD, start - GUARD
        if last <= first:
            continue
        moved = sample(wave["time"], wave["xdiff"], last) - sample(wave["time"], wave["xdiff"], first)
        if abs(moved) < 2e-3:
            continue
        ratios.append((sample(wave["time"], wave["xnode"], last) - sample(wave["time"], wave["xnode"], first)) / moved)
    if not ratios:
        raise BadRecord("no quiet stretch long enough to measure the node gain")
    ratios.sort()
    gain = ratios[len(ratios) // 2]
    if gain <= 0:
        raise BadRecord(f"node gain {gain:g} is not positive")
    return gain


def injected_steps(wave, events, gain):
    """Input-referred size of each event's step, with the input's own movement taken out."""
    steps = []
    for start, end in events:
        first, last = start - GUARD, end + GUARD
        node = sample(wave["time"], wave["xnode"], last) - sample(wave["time"], wave["xnode"], first)
        moved = sample(wave["time"], wave["xdiff"], last) - sample(wave["time"], wave["xdiff"], first)
        steps.append(abs(node - gain * moved) / gain)
    return steps


def pin_disturbance(wave, meta):
    """Largest |pin differential - sensor differential| after the start-up, volts."""
    found = [abs(value) for moment, value in zip(wave["time"], wave["disturbance"]) if moment >= meta["approach"]]
    if not found:
        raise BadRecord("no sample after the start-up")
    return max(found)


def release_margins(wave, meta):
    """For each event after the start-up, RST release minus the later of S1
    closing and the non-firing node's last return below VREF, seconds.

    The non-firing node is XN for an INC and XP for a DEC. A node still above
    VREF at the release gives a negative margin, counted to its return."""
    supply = meta["supply"]
    if not 1.0 <= supply <= 1.4:
        raise BadRecord(f"supply {supply:g} V is not a supply voltage")
    time = wave["time"]
    _, releases = crossings(time, wave["rst"], supply / 2)
    closes, _ = crossings(time, wave["s1"], supply / 2)
    returns = {name: crossings(time, wave[name], 0.0)[1] for name in ("xp_over", "xn_over")}
    events = sorted([(start, "xn_over") for start, _ in pulses(time, wave["ev_up"]) if start >= meta["approach"]]
                    + [(start, "xp_over") for start, _ in pulses(time, wave["ev_dn"]) if start >= meta["approach"]])
    if not events:
        raise BadRecord("no event after the start-up")
    margins = []
    for number, (start, node) in enumerate(events):
        following = events[number + 1][0] if number + 1 < len(events) else time[-1]
        release = first_after(releases, start)
        if release is None or release > following:
            raise BadRecord(f"RST is not released after the event at {start:g} s")
        close = last_within(closes, start, release)
        if close is None:
            raise BadRecord(f"S1 does not close in the event at {start:g} s")
        if sample(time, wave[node], release) >= 0:
            back = first_after(returns[node], release)
            if back is None:
                raise BadRecord(f"{node} stays above VREF after the event at {start:g} s")
        else:
            back = last_within(returns[node], start, release)
        margins.append(release - max(close, back if back is not None else close))
    return margins


def sweep_figures(wave, meta):
    """Counts, code return, injected steps and the event disturbance of a sweep up from start to peak and back."""
    time = wave["time"]
    if time[-1] < meta["end"]:
        raise BadRecord(f"the record ends at {time[-1]:g} s, before the sweep ends at {meta['end']:g} s")
    up = [pulse for pulse in pulses(time, wave["ev_up"]) if pulse[0] >= meta["start"]]
    down = [pulse for pulse in pulses(time, wave["ev_dn"]) if pulse[0] >= meta["start"]]
    events = sorted(up + down)
    if not events:
        raise BadRecord("no event after the start of the triangle")
    gain = node_gain(wave, events)
    up_steps = injected_steps(wave, up, gain)
    down_steps = injected_steps(wave, down, gain)
    if not up_steps or not down_steps:
        raise BadRecord("the sweep needs events in both directions")
    steps = up_steps + down_steps
    mean_step = sum(steps) / len(steps)
    return {
        "inc_events": sum(start < meta["peak"] for start, _ in up),
        "code_span": sum(start < meta["peak"] for start, _ in up),
        "dec_events": sum(start >= meta["peak"] for start, _ in down),
        "code_return": len(up) - len(down),
        "step_spread_lsb": (max(steps) - min(steps)) / LSB,
        "mean_step_mv": mean_step * 1e3,
        "mean_up_step_mv": sum(up_steps) / len(up_steps) * 1e3,
        "mean_down_step_mv": sum(down_steps) / len(down_steps) * 1e3,
        "window_steps": meta["window"] / mean_step,
        "node_gain": gain,
        "pin_disturbance_mv": pin_disturbance(wave, meta) * 1e3,
        "release_margin_ns": min(release_margins(wave, meta)) * 1e9,
    }


def window_starts(wave, meta, window):
    """Sorted start times of events of either direction between start and end."""
    time = wave["time"]
    if time[-1] < meta["end"]:
        raise BadRecord(f"the record ends at {time[-1]:g} s, before the {window} ends at {meta['end']:g} s")
    return sorted(start for column in ("ev_up", "ev_dn") for start, _ in pulses(time, wave[column])
                  if meta["start"] <= start < meta["end"])


def count_figures(wave, meta):
    """Events of either direction that start between start and end."""
    return {"events": len(window_starts(wave, meta, "counting window"))}


def startup_figures(wave, meta):
    """Events after RESET_N rises: those that bring the nodes into a window, then any later one."""
    time = wave["time"]
    if time[-1] < meta["end"]:
        raise BadRecord(f"the record ends at {time[-1]:g} s, before the quiet window ends at {meta['end']:g} s")
    up = [start for start, _ in pulses(time, wave["ev_up"])]
    down = [start for start, _ in pulses(time, wave["ev_dn"])]
    return {
        "startup_dec_events": sum(meta["release"] <= start < meta["quiet"] for start in down),
        "startup_inc_events": sum(meta["release"] <= start < meta["quiet"] for start in up),
        "late_events": sum(meta["quiet"] <= start < meta["end"] for start in up + down),
    }


def hold_figures(wave, meta):
    """Events of a held input, the time to the first and the rate of those after it."""
    starts = window_starts(wave, meta, "hold")
    figures = {"events": len(starts)}
    if starts:
        figures["first_event_us"] = (starts[0] - meta["start"]) * 1e6
        figures["rate_per_ms"] = (len(starts) - 1) / (meta["end"] - starts[0]) * 1e-3
    return figures


KINDS = {
    "sweep": (sweep_figures, SWEEP_COLUMNS, ["start", "peak", "end", "window", "approach", "supply"]),
    "count": (count_figures, [], ["start", "end"]),
    "startup": (startup_figures, [], ["release", "quiet", "end"]),
    "hold": (hold_figures, [], ["start", "end"]),
}


def measure(kind, waveform, meta):
    """Figures of one kind from a waveform and a meta file."""
    figures, columns, needed = KINDS[kind]
    return figures(read_waveform(waveform, columns), read_meta(meta, needed))


def main(arguments):
    if len(arguments) != 3 or arguments[0] not in KINDS:
        print("usage: events.py sweep|count|startup|hold WAVEFORM META", file=sys.stderr)
        return 2
    try:
        figures = measure(*arguments)
    except (OSError, BadRecord) as error:
        print(f"events.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
