# ============================================================================
# test_events.py -- known-answer tests of the event measurement
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import events  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
GAIN = 0.89
SLOPE = 20e3
EVENT = 50e-9


def triangle_record(folder, up_steps, down_steps, window=0.016, swap=False):
    """A triangle whose node drops by gain*step at each up event and rises at each down event."""
    start, level = 8e-6, 0.0
    rows, node_offset, time = [], 0.0, 0.0
    # event times, from thresholds 0.75 step away and one step apart
    schedule, position = [], 0.0
    for step in up_steps:
        position += step
        schedule.append(("up", start + position / SLOPE, step))
    peak_level = position + 0.25 * up_steps[-1]
    peak = start + peak_level / SLOPE
    position = peak_level
    for step in down_steps:
        position -= step
        schedule.append(("down", peak + (peak_level - position) / SLOPE, step))
    end = peak + peak_level / SLOPE
    stop = end + 2e-6
    grid = sorted({round(n * 5e-9, 12) for n in range(int(stop / 5e-9) + 1)}
                  | {round(t + d, 12) for _, t, _ in schedule for d in (-1e-10, 1e-10, EVENT - 1e-10, EVENT + 1e-10)})
    for time in grid:
        if time < start:
            level = 0.0
        elif time < peak:
            level = (time - start) * SLOPE
        elif time < end:
            level = peak_level - (time - peak) * SLOPE
        else:
            level = 0.0
        node_offset = 0.0
        up = down = 0.0
        for kind, moment, step in schedule:
            if time >= moment + EVENT / 2:
                node_offset += GAIN * step * (-1 if kind == "up" else 1)
            if moment <= time < moment + EVENT:
                up, down = (1.2, 0.0) if kind == "up" else (0.0, 1.2)
        rows.append((time, level, GAIN * level + node_offset, up, down))
    if swap:
        rows = [(t, x, n, d, u) for t, x, n, u, d in rows]
    wave = folder / "triangle.dat"
    wave.write_text("time xdiff xnode ev_up ev_dn\n" + "\n".join(" ".join(f"{v:.12g}" for v in row) for row in rows) + "\n")
    meta = folder / "triangle.meta"
    meta.write_text(f"start {start}\npeak {peak}\nend {end}\nwindow {window}\nstep20 0.0107\n")
    return wave, meta


def figures(wave, meta):
    return events.sweep_figures(events.read_waveform(wave), events.read_meta(meta, ["start", "peak", "end", "window"]))


def test_counts_and_return(tmp_path):
    wave, meta = triangle_record(tmp_path, [0.0107] * 24, [0.0107] * 24)
    found = figures(wave, meta)
    assert found["inc_events"] == 24
    assert found["code_span"] == 24
    assert found["dec_events"] == 24
    assert found["code_return"] == 0
    assert found["mean_step_mv"] == pytest.approx(10.7, abs=0.05)
    assert found["node_gain"] == pytest.approx(GAIN, rel=1e-3)
    assert found["window_steps"] == pytest.approx(0.016 / 0.0107, rel=1e-2)
    assert found["step_spread_lsb"] == pytest.approx(0.0, abs=0.01)


def test_missing_event_moves_code(tmp_path):
    wave, meta = triangle_record(tmp_path, [0.0107] * 24, [0.0107] * 23)
    found = figures(wave, meta)
    assert found["dec_events"] == 23
    assert found["code_return"] == 1


def test_swapped_strobes_give_negative_return(tmp_path):
    wave, meta = triangle_record(tmp_path, [0.0107] * 24, [0.0107] * 22, swap=True)
    found = figures(wave, meta)
    assert found["inc_events"] == 0
    assert found["code_return"] == -2


@pytest.mark.parametrize("order", [1, -1])
def test_spread_in_both_orders(tmp_path, order):
    steps = [0.0107] * 24
    steps[3], steps[17] = 0.0100, 0.0112
    wave, meta = triangle_record(tmp_path, steps[::order], [0.0107] * 24)
    found = figures(wave, meta)
    assert found["step_spread_lsb"] == pytest.approx(0.12, abs=0.01)


def test_spread_doubles_with_error(tmp_path):
    steps = [0.0107] * 24
    steps[5] = 0.0107 + 0.0024
    wave, meta = triangle_record(tmp_path, steps, [0.0107] * 24)
    assert figures(wave, meta)["step_spread_lsb"] == pytest.approx(0.24, abs=0.01)


def test_garbled_record_fails():
    assert events.main(["sweep", str(CASES / "garbled_triangle.dat"), str(CASES / "good.meta")]) == 1


def test_missing_meta_field_fails(tmp_path):
    wave, _ = triangle_record(tmp_path, [0.0107] * 24, [0.0107] * 24)
    assert events.main(["sweep", str(wave), str(CASES / "short.meta")]) == 1


def test_missing_file_fails(tmp_path):
    assert events.main(["sweep", str(tmp_path / "absent.dat"), str(CASES / "good.meta")]) == 1


def test_strobe_high_at_end_fails(tmp_path):
    wave, meta = triangle_record(tmp_path, [0.0107] * 24, [0.0107] * 24)
    lines = wave.read_text().strip().split("\n")
    last = lines[-1].split()
    last[3] = "1.2"
    lines[-1] = " ".join(last)
    wave.write_text("\n".join(lines) + "\n")
    assert events.main(["sweep", str(wave), str(meta)]) == 1


def test_sweep_cut_short_fails(tmp_path):
    wave, meta = triangle_record(tmp_path, [0.0107] * 24, [0.0107] * 24)
    lines = wave.read_text().strip().split("\n")
    end = float(meta.read_text().split("end ")[1].split()[0])
    kept = [line for line in lines[1:] if float(line.split()[0]) < end - 1e-6]
    wave.write_text("\n".join([lines[0]] + kept) + "\n")
    with pytest.raises(events.BadRecord, match="before the sweep ends"):
        figures(wave, meta)
    assert events.main(["sweep", str(wave), str(meta)]) == 1


def test_sweep_meta_without_end_fails(tmp_path):
    wave, meta = triangle_record(tmp_path, [0.0107] * 24, [0.0107] * 24)
    meta.write_text("\n".join(line for line in meta.read_text().split("\n") if not line.startswith("end")))
    assert events.main(["sweep", str(wave), str(meta)]) == 1


def test_count_window(tmp_path):
    wave, _ = triangle_record(tmp_path, [0.0107] * 24, [0.0107] * 24)
    meta = tmp_path / "count.meta"
    record = events.read_waveform(wave)
    all_events = events.count_figures(record, {"start": 0.0, "end": record["time"][-1]})
    assert all_events["events"] == 48
    meta.write_text("start 8e-6\nend 9e-6\n")
    found = events.count_figures(events.read_waveform(wave), events.read_meta(meta, ["start", "end"]))
    assert found["events"] == 1


def test_count_window_past_record_fails(tmp_path):
    wave, _ = triangle_record(tmp_path, [0.0107] * 24, [0.0107] * 24)
    meta = tmp_path / "count.meta"
    meta.write_text("start 8e-6\nend 1e-3\n")
    assert events.main(["count", str(wave), str(meta)]) == 1


def test_unknown_kind_fails(tmp_path):
    assert events.main(["nokind", "a", "b"]) == 2


def test_startup_split(tmp_path):
    wave, _ = triangle_record(tmp_path, [0.0107] * 24, [0.0107] * 24)
    record = events.read_waveform(wave)
    meta = {"release": 0.0, "quiet": 20e-6, "end": record["time"][-1]}
    found = events.startup_figures(record, meta)
    up_before = sum(1 for s, _ in events.pulses(record["time"], record["ev_up"]) if s < 20e-6)
    assert found["startup_inc_events"] == up_before
    assert found["startup_dec_events"] == 0
    assert found["late_events"] == 48 - up_before
    assert 0 < up_before < 24



def hold_record(folder, moments, length=100e-6):
    """A held input whose strobes rise at the given moments, 50 ns each, up then down in turn."""
    grid = sorted({round(n * 1e-7, 12) for n in range(int(length / 1e-7) + 1)}
                  | {round(t + d, 12) for t in moments for d in (-1e-10, 1e-10, EVENT - 1e-10, EVENT + 1e-10)})
    rows = []
    for time in grid:
        up = down = 0.0
        for number, moment in enumerate(moments):
            if moment <= time < moment + EVENT:
                up, down = (1.2, 0.0) if number % 2 == 0 else (0.0, 1.2)
        rows.append((time, 0.004, 0.0, up, down))
    wave = folder / "hold.dat"
    wave.write_text("time xdiff xnode ev_up ev_dn\n" + "\n".join(" ".join(f"{v:.12g}" for v in row) for row in rows) + "\n")
    return wave


def test_hold_first_event_and_rate(tmp_path):
    wave = hold_record(tmp_path, [40e-6, 60e-6, 80e-6])
    found = events.hold_figures(events.read_waveform(wave), {"start": 10e-6, "end": 100e-6})
    assert found["events"] == 3
    assert found["first_event_us"] == pytest.approx(30.0, abs=1e-3)
    assert found["rate_per_ms"] == pytest.approx(2 / 60e-3, rel=1e-6)


def test_hold_rate_doubles_with_events(tmp_path):
    wave = hold_record(tmp_path, [40e-6, 50e-6, 60e-6, 70e-6, 80e-6])
    found = events.hold_figures(events.read_waveform(wave), {"start": 10e-6, "end": 100e-6})
    assert found["rate_per_ms"] == pytest.approx(4 / 60e-3, rel=1e-6)


def test_hold_without_events(tmp_path):
    wave = hold_record(tmp_path, [])
    found = events.hold_figures(events.read_waveform(wave), {"start": 10e-6, "end": 100e-6})
    assert found == {"events": 0}


def test_hold_cut_short_fails(tmp_path):
    wave = hold_record(tmp_path, [40e-6], length=50e-6)
    meta = tmp_path / "hold.meta"
    meta.write_text("start 10e-6\nend 100e-6\n")
    assert events.main(["hold", str(wave), str(meta)]) == 1
