#!/usr/bin/env python3
# ============================================================================
# model.py -- converter model from block runs, against the transistors
# ============================================================================
"""Runs the block benches and the transistor triangle at the sign-off
corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, writes the model's
parameters from their figures, and runs the SystemVerilog model on the
specification's sine records, the transistor triangle's own input and the
review cases. Prints "name = value" lines. Every run works in $SIGNOFF_DIR.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

# cmservo imports this file as module model. Run as a script, this file must
# be that module too, or cmservo would raise another module's RunFailed.
sys.modules.setdefault("model", sys.modules[__name__])
import cmservo  # noqa: E402
import events  # noqa: E402
import sndr  # noqa: E402

CELLS = ("csarray", "comparator", "bias", "decoder", "cmservo")
BLOCKS = ("comparator", "csarray", "decoder", "leakage", "nodecurrent", "noise")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

FULL_SCALE = 0.74
SINE_START_NS = 5e3
RECORD_START = 2e-3
RECORD_POINTS = 4096
RELEASE_NS = 500.0
INPUT_STEP_NS = 20.0
HOLD_NS = 8e6
THRESHOLD_SPLIT = 0.006
SEEDS = 10
APPROACH_GUARD = 0.3e-6


class RunFailed(Exception):
    pass


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def inline(path, lines):
    """Deck lines with every include expanded, less the cells' own files."""
    for line in path.read_text().splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".include":
            target = (path.parent / words[1].strip("'\"")).resolve()
            if target.parent == ROOT / "ip" and target.stem in CELLS:
                continue
            inline(target, lines)
        elif keyword != ".end":
            lines.append(line)
    return lines


def compose(deck, header, netlist):
    """The deck as signoff composes it: title, corner header, cells, body."""
    body = inline(deck, [])
    return "\n".join([body[0], header.rstrip(), f".include {netlist}", *body[1:], ".end", ""])


def spiceinit():
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                      *(f"osdi {osdi / name}" for name in OSDI), ""])


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def run_deck(name, folder, header, netlist):
    """Runs benches/NAME.sp in its own folder and returns its printed figures."""
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(spiceinit())
    (work / f"{name}.sp").write_text(compose(ROOT / "benches" / f"{name}.sp", header, netlist))
    return run_composed(name, work)


def run_composed(name, work):
    """Runs the composed deck NAME.sp in folder work and returns its figures."""
    with open(work / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RunFailed(f"{name}: ngspice exited with {result.returncode}, see {work / name}.log")
    return printed_figures(work / f"{name}.log")


def print_figures(figures):
    """Prints figures as the "name = value" lines that the sign-off reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def printed_figures(log):
    figures = {}
    for line in log.read_text().splitlines():
        if match := FIGURE.match(line):
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def needed(figures, bench, names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise RunFailed(f"{bench}: no figure {', '.join(missing)}")
    return [figures[name] for name in names]


def mid_level():
    """The bench's mid level of V_H and V_L, from the converter include."""
    text = (ROOT / "benches" / "converter.inc").read_text()
    match = re.search(r"^\.param\s+vm\s*=\s*([0-9.]+)\s*$", text, re.MULTILINE)
    if not match:
        raise RunFailed("converter.inc: no .param vm")
    return float(match.group(1))


def parameters(blocks, vref, vstep):
    """Model parameters in volts, ns, fF and pA from the block figures."""
    comparator, array, decoder, leakage, node, noise, servo = (blocks[name] for name in BLOCKS + ("cmservo",))
    offset, step3, step10, step30, ramp1, ramp3, ramp9, ramp27 = needed(
        comparator, "comparator",
        ["offset_mv", "delay3_ns", "delay_ns", "delay30_ns",
         "ramp1_trip_ns", "ramp3_trip_ns", "ramp_trip_ns", "ramp27_trip_ns"])
    gain_p, gain_n, share_p, share_n, delta_p, delta_n, cnode_p, cnode_n = needed(
        array, "csarray", ["g_p", "g_n", "k2_p", "k2_n", "delta_p_uv", "delta_n_uv", "cx_p_ff", "cx_n_ff"])
    phases = [f"{side}_{phase}" for side in ("up", "dn")
              for phase in ("strobe", "open", "close", "release", "strobe_end")]
    timing = needed(decoder, "decoder", [f"{phase}_ns" for phase in phases])
    leak3_p, leak3_n, leak6_p, leak6_n = needed(
        leakage, "leakage", ["xp_open_pa", "xn_open_pa", "xp6_open_pa", "xn6_open_pa"])
    (servo_diff,) = needed(node, "nodecurrent", ["diff_pa"])
    servo_error, servo_hz = needed(servo, "cmservo", ["sum_error_mv", "crossing_hz"])
    plate, loop = needed(noise, "noise", ["plate_noise_uv", "loop_noise_uv"])

    share = (share_p + share_n) / 2
    vm = mid_level()
    values = {
        "vref": vref, "vhigh": vm + vstep / 2, "vlow": vm - vstep / 2,
        "offset_p": offset * 1e-3, "offset_n": offset * 1e-3,
        "gain_p": gain_p, "gain_n": gain_n, "share_p": share_p, "share_n": share_n,
        "delta_p": delta_p * 1e-6, "delta_n": delta_n * 1e-6,
        "cnode_p": cnode_p, "cnode_n": cnode_n,
        "leak3_p": leak3_p, "leak6_p": leak6_p, "leak3_n": leak3_n, "leak6_n": leak6_n,
        "leak_scale": 1.0,
        "servo_offset": servo_error * 1e-3, "servo_hz": servo_hz, "servo_diff": servo_diff,
        "noise": share * math.hypot(plate, (1 - share) * loop) * 1e-6,
        "seed": 1,
        "ramp1_slope": 1, "ramp3_slope": 3, "ramp9_slope": 9, "ramp27_slope": 27,
        "ramp1_delay": ramp1, "ramp3_delay": ramp3, "ramp9_delay": ramp9, "ramp27_delay": ramp27,
        "step3_delay": step3, "step10_delay": step10, "step30_delay": step30,
    }
    values.update(zip(phases, timing))
    return values


def derived(values):
    """Window and step of X_P - X_N, the node time constant and the slowest input tracked."""
    thresholds = 2 * values["vref"] + values["offset_p"] + values["offset_n"]
    window = 2 * (thresholds - values["vhigh"] - values["vlow"])
    step = (values["share_p"] + values["share_n"]) * (thresholds / 2 - values["vlow"])
    gain = (values["gain_p"] + values["gain_n"]) / 2
    conductance = max((values[f"leak6_{side}"] - values[f"leak3_{side}"]) / 3e-3 for side in "pn")
    tau = min(values[f"cnode_{side}"] for side in "pn") * 1e-15 / (conductance * 1e-12)
    return {
        "window_steps": window / step,
        "step_mv": step / gain * 1e3,
        "node_tau_ms": tau * 1e3,
        "slowest_input_mv_per_ms": window / (2 * gain * tau),
    }


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

class Model:
    def __init__(self, folder, values):
        self.folder = folder / "model"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.values = values
        self.late_trips = 0
        build = subprocess.run(
            ["verilator", "--binary", "--timing", "--build-jobs", "1", "-Wno-ZERODLY",
             "--top-module", "seacross_tb", "-Mdir", str(self.folder / "build"), "-o", "seacross",
             str(ROOT / "model" / "seacross_model.sv"), str(ROOT / "model" / "seacross_tb.sv")],
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        (self.folder / "build.log").write_text(build.stdout)
        if build.returncode != 0:
            raise RunFailed(f"verilator exited with {build.returncode}, see {self.folder / 'build.log'}")

    def run(self, name, stimulus, stop_ns, **changes):
        """Runs one case and returns its event times (s) and directions."""
        values = dict(self.values, **changes)
        params = self.folder / f"{name}.par"
        params.write_text("".join(f"{key} {value:.9e}\n" for key, value in values.items()))
        source = self.folder / f"{name}.stim"
        source.write_text(stimulus)
        record = self.folder / f"{name}.events"
        result = subprocess.run(
            [str(self.folder / "build" / "seacross"), f"+params={params}", f"+stimulus={source}",
             f"+events={record}", f"+step={INPUT_STEP_NS}", f"+stop={stop_ns}", f"+release={RELEASE_NS}"],
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        (self.folder / f"{name}.log").write_text(result.stdout)
        match = re.search(r"^late_trips = (\d+)$", result.stdout, re.MULTILINE)
        if result.returncode != 0 or not match:
            raise RunFailed(f"model case {name} failed, see {self.folder / name}.log")
        self.late_trips += int(match.group(1))
        return sndr.read_events(record)

    def sndr(self, name, frequency, **changes):
        stop = (RECORD_START + RECORD_POINTS / sndr.RATE) * 1e9 + 1e6
        stimulus = f"sine {FULL_SCALE!r} {frequency!r} 0.0 {SINE_START_NS!r}\n"
        self.run(name, stimulus, stop, **changes)
        window = derived(dict(self.values, **changes))["window_steps"]
        sndr_db, _, report = sndr.record_figures(self.folder / f"{name}.events", frequency, window, RECORD_START,
                                                 points=RECORD_POINTS)
        (self.folder / f"{name}.sndr").write_text("".join(f"# {line}\n" for line in report))
        return sndr_db


def pwl(points):
    """Stimulus text from (time in s, volts) breakpoints."""
    return "pwl\n" + "".join(f"{time * 1e9:.6f} {value:.9e}\n" for time, value in points)


def code_between(times, directions, first, last):
    """Sum of directions of the events from first to last (seconds)."""
    return int(directions[(times >= first) & (times < last)].sum())


# ----------------------------------------------------------------------------
# Review cases
# ----------------------------------------------------------------------------

# Every case starts at the centre of a window, where the code is the only one
# whose window holds the input, so that a closed excursion must return to it.

def window_centre(model, origin, name):
    """Input breakpoints from a reset at origin up to the window centre, and
    the step, from a DEC and two INC at 1 mV/us.

    After the DEC at x_dec the next INC comes at x_dec + W - s, and the code
    it enters spans x_dec to x_dec + W, so its centre is (x_dec + x_inc + s)/2."""
    rate, start = 1e3, 10e-6
    low = start + 0.03 / rate
    high = low + 0.06 / rate
    approach = [(0.0, origin), (start, origin), (low, origin - 0.03), (high, origin + 0.03)]

    def level(moment):
        return float(np.interp(moment, [p[0] for p in approach], [p[1] for p in approach]))

    times, directions = model.run(name, pwl(approach), high * 1e9)
    later = times > start
    downs = times[later & (directions < 0)]
    if not len(downs):
        raise RunFailed(f"{name}: no DEC within 30 mV")
    ups = times[(times > downs[0]) & (directions > 0)]
    if len(ups) < 2:
        raise RunFailed(f"{name}: fewer than two INC after the DEC")
    step = level(ups[1]) - level(ups[0])
    centre = (level(downs[0]) + level(ups[0]) + step) / 2
    reached = ups[0] + (centre - level(ups[0])) / rate
    points = [p for p in approach if p[0] < ups[0]] + [(ups[0], level(ups[0])), (reached, centre)]
    return points, step


def code_walk_c1(model, points, cycles=10, frequency=1100.0):
    """Full-scale sine cycles about the centre, thresholds 6 mV apart."""
    start, centre = points[-1]
    moments = np.arange(0.0, cycles / frequency - 0.5e-6, 1e-6)
    end = start + cycles / frequency
    sine = [(start + moment, centre + FULL_SCALE * math.sin(2 * math.pi * frequency * moment)) for moment in moments]
    stop = end + 50e-6
    split = THRESHOLD_SPLIT / 2
    times, directions = model.run("c1", pwl(points + sine[1:] + [(end, centre), (stop, centre)]), stop * 1e9,
                                  offset_p=model.values["offset_p"] + split,
                                  offset_n=model.values["offset_n"] - split)
    return code_between(times, directions, start, stop)


def code_walk_c3(model, points, cycles=5):
    """Full-scale sawtooth about the centre, 1 mV/us up and 20 mV/us down."""
    rise, fall = 1e3, 20e3
    start, centre = points[-1]
    moment = start + FULL_SCALE / fall
    saw = [(moment, centre - FULL_SCALE)]
    for _ in range(cycles):
        moment += 2 * FULL_SCALE / rise
        saw.append((moment, centre + FULL_SCALE))
        moment += 2 * FULL_SCALE / fall
        saw.append((moment, centre - FULL_SCALE))
    moment += FULL_SCALE / fall
    stop = moment + 20e-6
    times, directions = model.run("c3", pwl(points + saw + [(moment, centre), (stop, centre)]), stop * 1e9)
    return code_between(times, directions, start, stop)


def hold_case(model, points):
    start = points[-1][0]
    end = start + HOLD_NS * 1e-9
    times, _ = model.run("hold", pwl(points + [(end, points[-1][1])]), end * 1e9)
    held = times[(times >= start + 1e-6) & (times < end)]
    figures = {"hold_events": len(held)}
    if len(held):
        figures["hold_first_event_us"] = (held[0] - start) * 1e6
        if len(held) > 1:
            figures["hold_rate_per_ms"] = (len(held) - 1) / (end - held[0]) * 1e-3
    return figures


def slow_excursion(model, points, step):
    """10 LSB up at 0.2 LSB/ms, back at 20 mV/us; the code must return."""
    start, centre = points[-1]
    top = centre + 10 * step
    rise_end = start + 10 / 0.2e3
    back = rise_end + 10 * step / 20e3
    end = back + 20e-6
    times, directions = model.run("slow", pwl(points + [(rise_end, top), (back, centre), (end, centre)]),
                                  end * 1e9)
    return {"slow_code_return": code_between(times, directions, start, end),
            "slow_inc_events": int(((times >= start) & (times < rise_end) & (directions > 0)).sum())}


def reset_sweep(model):
    """Reset at -740 mV, then from the window centre there a full sweep up and back at 20 mV/us."""
    points, _ = window_centre(model, -FULL_SCALE, "reset_approach")
    start, centre = points[-1]
    peak = start + 2 * FULL_SCALE / 20e3
    end = peak + 2 * FULL_SCALE / 20e3
    stop = end + 20e-6
    times, directions = model.run("reset", pwl(points + [(peak, centre + 2 * FULL_SCALE), (end, centre),
                                                         (stop, centre)]), stop * 1e9)
    return {"reset_code_span": code_between(times, directions, start, peak),
            "reset_code_return": code_between(times, directions, start, stop)}


# ----------------------------------------------------------------------------
# Agreement with the transistor triangle
# ----------------------------------------------------------------------------

def transistor_triangle(work):
    """Sensor input and strobe edges of a triangle run's records."""
    meta = events.read_meta(work / "triangle.meta", ["start", "end", "release"])
    wave = events.read_waveform(work / "triangle.dat", events.SWEEP_COLUMNS)
    found = {direction: [start for start, _ in events.pulses(wave["time"], wave[column])]
             for direction, column in ((1, "ev_up"), (-1, "ev_dn"))}
    sensor = np.array(wave["xdiff"]) - np.array(wave["disturbance"])
    return meta, found, np.array(wave["time"]), sensor


def event_time_error(times, directions, found, start, end):
    """Largest distance, in ns, from each event between start and end in
    either record to the nearest event of the same direction in the other.

    The other record is searched whole, so an event that one record puts
    just inside a window edge and the other just outside still pairs."""
    worst = 0.0
    for direction in (1, -1):
        ours = times[directions == direction]
        theirs = np.array(found[direction])
        inside = [(record[(record >= start) & (record <= end)], other)
                  for record, other in ((ours, theirs), (theirs, ours))]
        if any(not len(first) or not len(other) for first, other in inside):
            raise RunFailed(f"no {'INC' if direction > 0 else 'DEC'} events to compare")
        for first, other in inside:
            worst = max(worst, float(np.abs(first[:, None] - other[None, :]).min(axis=1).max()))
    return worst * 1e9


def agreement(model, meta, found, time, sensor):
    """The model on the transistor triangle's own sensor input, sampled every 5 ns.

    The triangle's count starts just after the INC that ends its 1 mV/us
    approach, and the model may place that INC a few hundred ns later, where
    the input already rises at 20 mV/us. The comparison therefore starts
    APPROACH_GUARD later, still well before the first INC of the rise."""
    if abs(meta["release"] - RELEASE_NS * 1e-9) > 1e-12:
        raise RunFailed(f"triangle releases RESET_N at {meta['release']:g} s, the model at {RELEASE_NS} ns")
    grid = np.arange(0.0, time[-1], 5e-9)
    times, directions = model.run("triangle", pwl(zip(grid, np.interp(grid, time, sensor))), time[-1] * 1e9)
    return event_time_error(times, directions, found, meta["start"] + APPROACH_GUARD, meta["end"])


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def triangle_figures(model, meta, found, time, sensor):
    """Agreement with the transistor triangle and the specification's sines."""
    figures = dict(derived(model.values))
    figures["event_noise_uv"] = model.values["noise"] * 1e6
    figures["event_time_error_ns"] = agreement(model, meta, found, time, sensor)
    figures["sndr_db"] = model.sndr("sine", 1100.0)
    figures["sndr_10k5_db"] = model.sndr("sine10k5", 10500.0)
    figures["late_trips"] = model.late_trips
    return figures


def case_figures(model):
    """The plan review's long cases."""
    figures = {
        "sndr_slow_db": model.sndr("sine112", 112.5),
        "sndr_leak150_db": model.sndr("leak150", 1100.0, leak_scale=1.5),
        "sndr_quiet_db": model.sndr("quiet", 1100.0, noise=0.0),
    }
    seeded = [model.sndr(f"seed{seed}", 1100.0, seed=seed) for seed in range(1, SEEDS + 1)]
    figures["sndr_seeds_min_db"] = min(seeded)
    figures["sndr_seeds_mean_db"] = sum(seeded) / len(seeded)
    points, step = window_centre(model, 0.0, "approach")
    figures["c1_code_walk"] = code_walk_c1(model, points)
    figures["c3_code_walk"] = code_walk_c3(model, points)
    figures.update(hold_case(model, points))
    figures.update(slow_excursion(model, points, step))
    figures.update(reset_sweep(model))
    figures["late_trips"] = model.late_trips
    return figures


# The transistor triangle takes about 12 minutes a corner and the cases about
# one, so the cases are a bench of their own that a planted fault can rerun
# without the triangle. Each bench runs its own block benches.
def main(arguments):
    if arguments not in (["triangle"], ["cases"]):
        print("usage: model.py triangle|cases", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vref, vstep = float(os.environ["SIGNOFF_VREF"]), float(os.environ["SIGNOFF_VSTEP"])

    blocks = {name: run_deck(name, folder, header, netlist) for name in BLOCKS}
    blocks["cmservo"] = cmservo.run(folder, header, netlist)
    values = parameters(blocks, vref, vstep)
    if arguments == ["triangle"]:
        run_deck("triangle", folder, header, netlist)
        figures = triangle_figures(Model(folder, values), *transistor_triangle(folder / "triangle"))
    else:
        figures = case_figures(Model(folder, values))
    print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (RunFailed, events.BadRecord, sndr.BadRecord, OSError, KeyError, ValueError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        sys.exit(1)
