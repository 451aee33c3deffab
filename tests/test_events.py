# ============================================================================
# test_events.py -- known-answer tests of the event measurement
# ============================================================================
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import events  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
GAIN = 0.89
SLOPE = 20e3
EVENT = 50e-9
SUPPLY = 1.2
APPROACH = 6e-6
CLOSE = 20e-9
HOLD = 25e-9
OVERSHOOT = 6e-9
FIRING = 12e-9
KICK = 0.02
EDGE = 1e-12


def per_event(value, count):
    return list(value) if isinstance(value, (list, tuple)) else [value] * count


def triangle_record(folder, up_steps, down_steps, window=0.016, swap=False,
                    overshoot=OVERSHOOT, hold=HOLD, kick=KICK):
    """A triangle whose node drops by gain*step at each up event and rises at each down event.

    In each event S1 opens 1 ns and RST rises 2 ns after the strobe, S1
    closes CLOSE after it and RST falls hold after that. The non-firing node
    is above VREF for overshoot after S1 closes, the firing node from 60 ns
    before the strobe to FIRING after S1 closes, and the pins jump by kick
    when S1 closes and decay with 2 ns."""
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
    overshoots = per_event(overshoot, len(schedule))
    holds = per_event(hold, len(schedule))
    kicks = per_event(kick, len(schedule))
    marks = []
    for (_, moment, _), rise, held in zip(schedule, overshoots, holds):
        close = moment + CLOSE
        marks += [moment - 60e-9, moment + 1e-9, moment + 2e-9, close, close + 1e-9, close + rise,
                  close + FIRING, close + held]
    grid = sorted({round(n * 5e-9, 12) for n in range(int(stop / 5e-9) + 1)}
                  | {round(t + d, 12) for _, t, _ in schedule for d in (-1e-10, 1e-10, EVENT - 1e-10, EVENT + 1e-10)}
                  | {round(t + d, 12) for t in marks + [2e-6, 2e-6 + 1e-9] for d in (-EDGE, EDGE) if t < stop})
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
        rst, s1, over = 0.0, SUPPLY, {"up": -0.003, "down": -0.003}
        disturbance = -0.08 if 2e-6 <= time < 2e-6 + 1e-9 else 0.0
        for (kind, moment, step), rise, held, jump in zip(schedule, overshoots, holds, kicks):
            close = moment + CLOSE
            other = "down" if kind == "up" else "up"
            if time >= moment + EVENT / 2:
                node_offset += GAIN * step * (-1 if kind == "up" else 1)
            if moment <= time < moment + EVENT:
                up, down = (SUPPLY, 0.0) if kind == "up" else (0.0, SUPPLY)
            if moment + 2e-9 <= time < close + held:
                rst = SUPPLY
            if moment + 1e-9 <= time < close:
                s1 = 0.0
            if moment - 60e-9 <= time < close + FIRING:
                over[kind] = 0.002
            if close <= time < close + rise:
                over[other] = 0.002
            if close <= time < close + 40e-9:
                disturbance += jump * math.exp(-max(0.0, time - close - 1e-9) / 2e-9)
        rows.append((time, level, GAIN * level + node_offset, up, down,
                     disturbance, over["up"], over["down"], rst, s1))
    if swap:
        rows = [(t, x, n, d, u, *rest) for t, x, n, u, d, *rest in rows]
    wave = folder / "triangle.dat"
    wave.write_text("time xdiff xnode ev_up ev_dn disturbance xp_over xn_over rst s1\n"
                    + "\n".join(" ".join(f"{v:.12g}" for v in row) for row in rows) + "\n")
    meta = folder / "triangle.meta"
    meta.write_text(f"start {start}\npeak {peak}\nend {end}\nwindow {window}\nstep20 0.0107\n"
                    f"approach {APPROACH}\nsupply {SUPPLY}\n")
    return wave, meta


def figures(wave, meta):
    return events.measure("sweep", wave, meta)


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


@pytest.mark.parametrize("up, down", [(0.0104, 0.0110), (0.0110, 0.0104)])
def test_up_and_down_steps_apart(tmp_path, up, down):
    wave, meta = triangle_record(tmp_path, [up] * 24, [down] * 24)
    found = figures(wave, meta)
    assert found["mean_up_step_mv"] == pytest.approx(up * 1e3, abs=0.03)
    assert found["mean_down_step_mv"] == pytest.approx(down * 1e3, abs=0.03)


def test_swapped_strobes_swap_up_and_down_steps(tmp_path):
    wave, meta = triangle_record(tmp_path, [0.0104] * 24, [0.0110] * 24, swap=True)
    found = figures(wave, meta)
    assert found["mean_up_step_mv"] == pytest.approx(11.0, abs=0.03)
    assert found["mean_down_step_mv"] == pytest.approx(10.4, abs=0.03)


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


# ----------------------------------------------------------------------------
# Pin disturbance and RST release margin
# ----------------------------------------------------------------------------

def flat(count=24):
    return [0.0107] * count


def test_disturbance_and_margin(tmp_path):
    found = figures(*triangle_record(tmp_path, flat(), flat()))
    assert found["pin_disturbance_mv"] == pytest.approx(20.0, abs=1e-6)
    assert found["release_margin_ns"] == pytest.approx(19.0, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_disturbance_in_both_orders(tmp_path, order):
    kicks = [0.02] * 48
    kicks[4], kicks[31] = -0.035, 0.028
    found = figures(*triangle_record(tmp_path, flat(), flat(), kick=kicks[::order]))
    assert found["pin_disturbance_mv"] == pytest.approx(35.0, abs=1e-6)


def test_disturbance_doubles(tmp_path):
    found = figures(*triangle_record(tmp_path, flat(), flat(), kick=0.04))
    assert found["pin_disturbance_mv"] == pytest.approx(40.0, abs=1e-6)


def test_startup_disturbance_left_out(tmp_path):
    # the record carries an 80 mV spike at 2 us, before the approach starts
    found = figures(*triangle_record(tmp_path, flat(), flat(), kick=0.001))
    assert found["pin_disturbance_mv"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_margin_in_both_orders(tmp_path, order):
    overshoots = [OVERSHOOT] * 48
    overshoots[3], overshoots[30] = 9e-9, 13e-9
    found = figures(*triangle_record(tmp_path, flat(), flat(), overshoot=overshoots[::order]))
    assert found["release_margin_ns"] == pytest.approx(12.0, abs=1e-3)


def test_margin_follows_hold(tmp_path):
    found = figures(*triangle_record(tmp_path, flat(), flat(), hold=2 * HOLD))
    assert found["release_margin_ns"] == pytest.approx(44.0, abs=1e-3)


def test_margin_from_s1_without_overshoot(tmp_path):
    found = figures(*triangle_record(tmp_path, flat(), flat(), overshoot=0.0))
    assert found["release_margin_ns"] == pytest.approx(25.0, abs=1e-3)


def test_margin_negative_when_node_high_at_release(tmp_path):
    overshoots = [OVERSHOOT] * 48
    overshoots[40] = 30e-9
    found = figures(*triangle_record(tmp_path, flat(), flat(), overshoot=overshoots))
    assert found["release_margin_ns"] == pytest.approx(-5.0, abs=1e-3)


def test_margin_reads_the_non_firing_node(tmp_path):
    # with the strobes swapped the firing node, above VREF 12 ns after S1 closes, is read
    found = figures(*triangle_record(tmp_path, flat(), flat(), swap=True))
    assert found["release_margin_ns"] == pytest.approx(13.0, abs=1e-3)


def rewrite(path, change):
    lines = path.read_text().strip().split("\n")
    path.write_text("\n".join(change(lines)) + "\n")


def test_record_without_release_columns_fails(tmp_path):
    wave, meta = triangle_record(tmp_path, flat(), flat())
    rewrite(wave, lambda lines: [" ".join(line.split()[:5]) for line in lines])
    with pytest.raises(events.BadRecord, match="no column disturbance, xp_over, xn_over, rst, s1"):
        figures(wave, meta)
    assert events.main(["sweep", str(wave), str(meta)]) == 1
    assert len(events.read_waveform(wave)["time"]) > 1000


def test_garbled_release_column_fails(tmp_path):
    wave, meta = triangle_record(tmp_path, flat(), flat())
    rewrite(wave, lambda lines: lines[:100] + [lines[100].rsplit(" ", 2)[0] + " 1.2V 0"] + lines[101:])
    with pytest.raises(events.BadRecord, match="not a number"):
        figures(wave, meta)
    assert events.main(["sweep", str(CASES / "garbled_release.dat"), str(CASES / "good.meta")]) == 1


@pytest.mark.parametrize("event", [10, 47])
def test_rst_held_past_the_next_event_fails(tmp_path, event):
    holds = [HOLD] * 48
    holds[event] = 10e-6
    wave, meta = triangle_record(tmp_path, flat(), flat(), hold=holds)
    with pytest.raises(events.BadRecord, match="RST is not released"):
        figures(wave, meta)


@pytest.mark.parametrize("line", ["supply 1200", "supply 0.6"])
def test_supply_not_in_volts_fails(tmp_path, line):
    wave, meta = triangle_record(tmp_path, flat(), flat())
    rewrite(meta, lambda lines: [line if entry.startswith("supply") else entry for entry in lines])
    with pytest.raises(events.BadRecord, match="is not a supply voltage"):
        figures(wave, meta)


@pytest.mark.parametrize("name", ["approach", "supply"])
def test_sweep_meta_without_release_fields_fails(tmp_path, name):
    wave, meta = triangle_record(tmp_path, flat(), flat())
    rewrite(meta, lambda lines: [entry for entry in lines if not entry.startswith(name)])
    assert events.main(["sweep", str(wave), str(meta)]) == 1
