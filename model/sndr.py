#!/usr/bin/env python3
# ============================================================================
# sndr.py -- SNDR of a converter event record
# ============================================================================
"""Reads an event record of the converter model ("TIME_NS DIRECTION" lines,
DIRECTION 1 for INC and -1 for DEC), reconstructs the input at a uniform
rate by third-order interpolation through the crossed levels and prints the
SNDR and the fundamental's amplitude as "name = value" lines, with the
conditions of the measurement as "#" lines.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

RATE = 51200.0
POINTS = 4096
MINIMUM_EVENTS = 4
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
MAIN_LOBE = 4


class BadRecord(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_events(path):
    """Event times in seconds and directions (+1 or -1) of a record."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BadRecord(f"{path}: {error.strerror or error}") from None
    times, directions = [], []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) != 2:
            raise BadRecord(f"{path}:{number}: expected 'TIME_NS DIRECTION': {line.strip()!r}")
        try:
            time = float(words[0])
            direction = int(words[1])
        except ValueError:
            raise BadRecord(f"{path}:{number}: not a time and a direction: {line.strip()}") from None
        if not math.isfinite(time):
            raise BadRecord(f"{path}:{number}: time not finite: {words[0]}")
        if direction not in (1, -1):
            raise BadRecord(f"{path}:{number}: direction {direction}, expected 1 or -1")
        if times and time <= times[-1]:
            raise BadRecord(f"{path}:{number}: time {words[0]} ns does not increase")
        times.append(time)
        directions.append(direction)
    if len(times) < MINIMUM_EVENTS:
        raise BadRecord(f"{path}: {len(times)} events, at least {MINIMUM_EVENTS} needed")
    return np.array(times) * 1e-9, np.array(directions, dtype=int)


# ----------------------------------------------------------------------------
# Levels and reconstruction
# ----------------------------------------------------------------------------

def crossing_levels(directions, window, code=0):
    """Input level in LSB that each event crossed.

    An INC fires at code + window/2 and a DEC at code - window/2, where code
    is the one before the event."""
    codes = code + np.cumsum(directions)
    return codes - directions * (1.0 - window / 2.0)


def sample_times(start, rate=RATE, points=POINTS):
    if not (rate > 0.0 and math.isfinite(rate) and points > 0):
        raise BadRecord(f"rate {rate:g} S/s and {points} points do not make a record")
    return start + np.arange(points) / rate


def reconstruct(times, levels, at):
    """Four-point Lagrange interpolation at each time in at.

    Every sample takes the two events at or before it and the two after it.
    A sample without both fails rather than extrapolating."""
    at = np.asarray(at, dtype=float)
    places = np.searchsorted(times, at, side="right")
    short = (places < 2) | (places > len(times) - 2)
    if short.any():
        first = at[short][0]
        raise BadRecord(f"sample at {first:.9g} s lacks two events on each side "
                        f"(events span {times[0]:.9g} to {times[-1]:.9g} s)")

    # offsets from the sample time keep the products well scaled
    nodes = np.stack([times[places + shift] - at for shift in (-2, -1, 0, 1)])
    values = np.stack([levels[places + shift] for shift in (-2, -1, 0, 1)])
    result = np.zeros_like(at)
    for index in range(4):
        weight = np.ones_like(at)
        for other in range(4):
            if other != index:
                weight *= -nodes[other] / (nodes[index] - nodes[other])
        result += weight * values[index]
    return result


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def blackman_harris(points):
    phase = 2.0 * np.pi * np.arange(points) / points
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


def spectrum_figures(samples, frequency, rate=RATE):
    """SNDR in dB, fundamental amplitude in LSB and the report lines.

    The fundamental's main lobe is its bin plus and minus MAIN_LOBE bins. DC
    and its own main lobe are left out, and every other bin up to Nyquist
    counts as noise and distortion."""
    samples = np.asarray(samples, dtype=float)
    points = len(samples)
    nyquist = points // 2
    signal_bin = round(frequency * points / rate)
    if signal_bin - MAIN_LOBE <= MAIN_LOBE or signal_bin + MAIN_LOBE >= nyquist:
        raise BadRecord(f"{frequency:g} Hz falls in bin {signal_bin}, whose main lobe "
                        f"touches DC or Nyquist at {points} points")

    window = blackman_harris(points)
    power = np.abs(np.fft.rfft(samples * window)) ** 2
    lobe = slice(signal_bin - MAIN_LOBE, signal_bin + MAIN_LOBE + 1)
    noise = np.ones(len(power), dtype=bool)
    noise[: MAIN_LOBE + 1] = False
    noise[lobe] = False
    signal = power[lobe].sum()
    rest = power[noise].sum()
    if rest <= 0.0:
        raise BadRecord("no power outside the fundamental and DC")

    # lobe power of a sine of amplitude A is A^2 N sum(w^2) / 4
    amplitude = math.sqrt(4.0 * signal / (points * np.sum(window ** 2)))
    report = [
        "window 4-term Blackman-Harris",
        f"excluded bins 0 to {MAIN_LOBE} (DC and its main lobe)",
        f"signal bins {lobe.start} to {lobe.stop - 1} (fundamental bin {signal_bin}, "
        f"{signal_bin * rate / points:g} Hz)",
        f"noise bins {int(noise.sum())} up to Nyquist (bin {nyquist})",
        f"record {points} points, {points / rate:.6g} s",
        f"rate {rate:g} S/s",
    ]
    return 10.0 * math.log10(signal / rest), amplitude, report


def record_figures(path, frequency, window, start, rate=RATE, points=POINTS, code=0):
    """SNDR in dB, amplitude in LSB and report lines of an event record."""
    times, directions = read_events(path)
    levels = crossing_levels(directions, window, code)
    samples = reconstruct(times, levels, sample_times(start, rate, points))
    sndr_db, amplitude, report = spectrum_figures(samples, frequency, rate)
    report += [f"start {start:.9g} s", f"hysteresis window {window:g} steps, start code {code}",
               f"events {len(times)}"]
    return sndr_db, amplitude, report


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments):
    parser = argparse.ArgumentParser(prog="sndr.py", description="SNDR of a converter event record")
    parser.add_argument("events")
    parser.add_argument("--frequency", type=float, required=True, help="fundamental, Hz")
    parser.add_argument("--window", type=float, required=True, help="hysteresis window, steps")
    parser.add_argument("--start", type=float, required=True, help="first sample time, s")
    parser.add_argument("--rate", type=float, default=RATE, help="sample rate, S/s")
    parser.add_argument("--points", type=int, default=POINTS)
    parser.add_argument("--code", type=int, default=0, help="code before the first event")
    options = parser.parse_args(arguments)
    try:
        sndr_db, amplitude, report = record_figures(options.events, options.frequency, options.window,
                                                    options.start, options.rate, options.points,
                                                    options.code)
    except BadRecord as error:
        print(f"sndr.py: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {sndr_db:.6g}")
    print(f"amplitude_lsb = {amplitude:.6g}")
    for line in report:
        print(f"# {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
