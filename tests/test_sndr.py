# ============================================================================
# test_sndr.py -- known-answer tests of the SNDR measurement
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import sndr  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
RATE = 51200.0
POINTS = 4096
FREQUENCY = 1100.0
HARMONIC = 3300.0
AMPLITUDE = 60.3
OFFSET = 0.13
PHASE = 0.3
SPAN = 0.1
START = 0.01
SAMPLE_BOUND = 0.02
AMPLITUDE_BOUND = 0.01


# ----------------------------------------------------------------------------
# Signals with a known answer
# ----------------------------------------------------------------------------

def tone(frequency, amplitude, phase=0.0):
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(POINTS) / RATE + phase)


def predicted_sndr(signal_amplitude, spur_amplitude, sigma):
    """SNDR from the powers, with white noise shared out over the bins."""
    noise_bin = 2 * sigma**2 / POINTS
    lobe_bins = 2 * sndr.MAIN_LOBE + 1
    noise_bins = POINTS // 2 + 1 - lobe_bins - (sndr.MAIN_LOBE + 1)
    signal = signal_amplitude**2 / 2 + lobe_bins * noise_bin
    rest = spur_amplitude**2 / 2 + noise_bins * noise_bin
    return 10 * math.log10(signal / rest)


def sine_level(times):
    return OFFSET + AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * times + PHASE)


def crossing_record(folder, negate=False):
    """Events of an ideal level-crossing converter with a 1-step window.

    Every half-integer level is crossed by the sine at the analytic times,
    rising as an INC and falling as a DEC."""
    omega = 2 * np.pi * FREQUENCY
    cycles = np.arange(-1, int(SPAN * FREQUENCY) + 2)
    times, directions = [], []
    for level in np.arange(math.floor(OFFSET - AMPLITUDE + 0.5) + 0.5, OFFSET + AMPLITUDE, 1.0):
        rise = math.asin((level - OFFSET) / AMPLITUDE)
        for angle, direction in ((rise, 1), (math.pi - rise, -1)):
            moments = (angle - PHASE + 2 * np.pi * cycles) / omega
            moments = moments[(moments > 0) & (moments < SPAN)]
            times += list(moments)
            directions += [direction] * len(moments)
    order = np.argsort(times)
    sign = -1 if negate else 1
    path = folder / "events.dat"
    path.write_text("".join(f"{times[index] * 1e9:.6f} {sign * directions[index]}\n" for index in order))
    return path, round(sine_level(0.0))


def reconstruction_errors(path, code):
    """Largest sample error and amplitude error, in LSB, against the known sine."""
    times, directions = sndr.read_events(path)
    levels = sndr.crossing_levels(directions, 1.0, code)
    moments = sndr.sample_times(START)
    samples = sndr.reconstruct(times, levels, moments)
    _, amplitude, _ = sndr.spectrum_figures(samples, FREQUENCY)
    return np.max(np.abs(samples - sine_level(moments))), abs(amplitude - AMPLITUDE)


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("spur", [0.3, 0.6])
def test_sndr_of_sine_with_harmonic_and_noise(spur):
    noise = np.random.default_rng(7).normal(0.0, 0.2, POINTS)
    samples = 7.5 + tone(FREQUENCY, 100.0, 0.4) + tone(HARMONIC, spur, 1.1) + noise
    sndr_db, amplitude, _ = sndr.spectrum_figures(samples, FREQUENCY, RATE)
    assert sndr_db == pytest.approx(predicted_sndr(100.0, spur, 0.2), abs=0.2)
    assert amplitude == pytest.approx(100.0, abs=0.01)


def test_doubled_harmonic_moves_sndr_beyond_bound():
    noise = np.random.default_rng(7).normal(0.0, 0.2, POINTS)
    samples = tone(FREQUENCY, 100.0, 0.4) + tone(HARMONIC, 0.6, 1.1) + noise
    sndr_db, _, _ = sndr.spectrum_figures(samples, FREQUENCY, RATE)
    assert abs(sndr_db - predicted_sndr(100.0, 0.3, 0.2)) > 2.0


@pytest.mark.parametrize("fundamental, other", [(100.0, 0.3), (0.3, 100.0)])
def test_fundamental_follows_frequency_not_largest_bin(fundamental, other):
    samples = tone(FREQUENCY, fundamental) + tone(HARMONIC, other)
    sndr_db, amplitude, _ = sndr.spectrum_figures(samples, FREQUENCY, RATE)
    assert sndr_db == pytest.approx(20 * math.log10(fundamental / other), abs=0.01)
    assert amplitude == pytest.approx(fundamental, rel=1e-4)


def test_report_names_window_and_excluded_bins():
    _, _, report = sndr.spectrum_figures(tone(FREQUENCY, 1.0) + tone(HARMONIC, 0.01), FREQUENCY, RATE)
    assert "window 4-term Blackman-Harris" in report
    assert "excluded bins 0 to 4 (DC and its main lobe)" in report
    assert any(line.startswith("signal bins 84 to 92 (fundamental bin 88") for line in report)
    assert "record 4096 points, 0.08 s" in report


def test_stretch_frequency_falls_on_bin_840():
    _, _, report = sndr.spectrum_figures(tone(10500.0, 1.0) + tone(HARMONIC, 0.01), 10500.0, RATE)
    assert any("fundamental bin 840" in line for line in report)


# ----------------------------------------------------------------------------
# Levels and reconstruction
# ----------------------------------------------------------------------------

def test_levels_of_a_wide_window():
    levels = sndr.crossing_levels(np.array([1, -1]), 1.5, code=3)
    assert levels == pytest.approx([3.75, 3.25])
    levels = sndr.crossing_levels(np.array([1, 1, -1, -1]), 1.5)
    assert levels == pytest.approx([0.75, 1.75, 1.25, 0.25])


def test_levels_of_a_one_step_window():
    assert sndr.crossing_levels(np.array([1, -1, -1]), 1.0, code=-2) == pytest.approx([-1.5, -1.5, -2.5])


def test_cubic_through_unequal_spacing_is_exact():
    times = np.array([0.0, 0.7, 1.1, 2.6, 3.0, 4.9])
    cubic = lambda x: 0.5 - 2.0 * x + 0.75 * x**2 - 0.125 * x**3
    at = np.array([0.7, 0.9, 1.8, 2.6, 2.8])
    assert sndr.reconstruct(times, cubic(times), at) == pytest.approx(cubic(at), abs=1e-12)


def test_stencil_takes_two_events_on_each_side():
    times = np.arange(6.0)
    levels = np.array([0.0, 0.0, 0.0, 1.0, 0.0, 0.0])
    # nodes 1 to 4 give 0.5625 at 2.5, whereas 0 to 3 give 0.3125 and 2 to 5 give 0.9375
    assert sndr.reconstruct(times, levels, [2.5]) == pytest.approx([0.5625])


def test_ideal_crossings_reconstruct_the_sine(tmp_path):
    path, code = crossing_record(tmp_path)
    sample_error, amplitude_error = reconstruction_errors(path, code)
    assert sample_error < SAMPLE_BOUND
    assert amplitude_error < AMPLITUDE_BOUND


def test_swapped_direction_sign_is_caught(tmp_path):
    path, code = crossing_record(tmp_path, negate=True)
    sample_error, _ = reconstruction_errors(path, -code)
    assert sample_error > 100 * SAMPLE_BOUND


def test_doubled_levels_are_caught(tmp_path, monkeypatch):
    path, code = crossing_record(tmp_path)
    levels = sndr.crossing_levels
    monkeypatch.setattr(sndr, "crossing_levels", lambda *arguments: 2 * levels(*arguments))
    sample_error, amplitude_error = reconstruction_errors(path, code)
    assert sample_error > 100 * SAMPLE_BOUND
    assert amplitude_error > 100 * AMPLITUDE_BOUND


def test_command_line_figures(tmp_path, capsys):
    path, code = crossing_record(tmp_path)
    assert sndr.main([str(path), "--frequency", "1100", "--window", "1", "--start", str(START),
                      "--code", str(code)]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    assert set(figures) == {"sndr_db", "amplitude_lsb"}
    assert float(figures["amplitude_lsb"]) == pytest.approx(AMPLITUDE, abs=AMPLITUDE_BOUND)
    assert float(figures["sndr_db"]) > 70.0
    assert "# window 4-term Blackman-Harris" in lines
    assert f"# start {START:.9g} s" in lines


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("sndr_garbled.dat", "not a time and a direction"),
    ("sndr_direction.dat", "direction 2"),
    ("sndr_order.dat", "does not increase"),
    ("sndr_repeat.dat", "does not increase"),
    ("sndr_short.dat", "3 events"),
    ("sndr_absent.dat", "No such file"),
])
def test_bad_record_fails(name, message, capsys):
    with pytest.raises(sndr.BadRecord, match=message):
        sndr.read_events(CASES / name)
    assert sndr.main([str(CASES / name), "--frequency", "1100", "--window", "1.5", "--start", "0"]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and message in error


@pytest.mark.parametrize("at, fails", [(0.5, True), (1.5, False), (3.5, False), (4.5, True)])
def test_sample_needs_two_events_on_each_side(at, fails):
    times = np.arange(6.0)
    if fails:
        with pytest.raises(sndr.BadRecord, match="lacks two events on each side"):
            sndr.reconstruct(times, times, [at])
    else:
        assert sndr.reconstruct(times, times, [at]) == pytest.approx([at])


@pytest.mark.parametrize("start", [0.0, SPAN - 0.05])
def test_sample_outside_record_fails(tmp_path, start, capsys):
    path, code = crossing_record(tmp_path)
    with pytest.raises(sndr.BadRecord, match="lacks two events on each side"):
        sndr.record_figures(path, FREQUENCY, 1.0, start, code=code)
    assert sndr.main([str(path), "--frequency", "1100", "--window", "1", "--start", str(start)]) == 1
    assert capsys.readouterr().err.count("\n") == 1
