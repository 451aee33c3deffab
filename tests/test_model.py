# ============================================================================
# test_model.py -- known-answer tests of the model bench's measurements
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402

def record(pairs):
    times = np.array([time for time, _ in pairs])
    directions = np.array([direction for _, direction in pairs], dtype=int)
    return times, directions


# ----------------------------------------------------------------------------
# Event-time agreement
# ----------------------------------------------------------------------------

TRANSISTOR = {1: [1.0e-6, 2.0e-6, 3.0e-6], -1: [5.0e-6, 6.0e-6]}


def test_equal_records_agree_exactly():
    times, directions = record([(1.0e-6, 1), (2.0e-6, 1), (3.0e-6, 1), (5.0e-6, -1), (6.0e-6, -1)])
    assert model.event_time_error(times, directions, TRANSISTOR, 0.5e-6, 7e-6) == pytest.approx(0.0)


def test_worst_shift_is_found_in_either_position():
    shifts = [10e-9, 40e-9, 25e-9, -5e-9, 15e-9]
    for order in (shifts, shifts[::-1]):
        moments = [1.0e-6, 2.0e-6, 3.0e-6, 5.0e-6, 6.0e-6]
        pairs = [(moment + shift, 1 if index < 3 else -1)
                 for index, (moment, shift) in enumerate(zip(moments, order))]
        times, directions = record(pairs)
        assert model.event_time_error(times, directions, TRANSISTOR, 0.5e-6, 7e-6) == pytest.approx(40.0)


def test_extra_model_event_counts():
    times, directions = record([(1.0e-6, 1), (2.0e-6, 1), (3.0e-6, 1), (3.5e-6, 1), (5.0e-6, -1), (6.0e-6, -1)])
    assert model.event_time_error(times, directions, TRANSISTOR, 0.5e-6, 7e-6) == pytest.approx(500.0)


def test_swapped_direction_is_caught():
    times, directions = record([(1.0e-6, -1), (2.0e-6, 1), (3.0e-6, 1), (5.0e-6, -1), (6.0e-6, -1)])
    assert model.event_time_error(times, directions, TRANSISTOR, 0.5e-6, 7e-6) > 900.0


def test_missing_direction_fails():
    times, directions = record([(1.0e-6, 1), (2.0e-6, 1)])
    with pytest.raises(model.RunFailed):
        model.event_time_error(times, directions, TRANSISTOR, 0.5e-6, 7e-6)


# ----------------------------------------------------------------------------
# Codes and records
# ----------------------------------------------------------------------------

def test_code_between_counts_only_the_span():
    times, directions = record([(1e-6, 1), (2e-6, 1), (3e-6, -1), (4e-6, 1), (5e-6, -1)])
    assert model.code_between(times, directions, 1.5e-6, 4.5e-6) == 1
    assert model.code_between(times, directions, 0.0, 10e-6) == 1
    assert model.code_between(times, directions, 2.5e-6, 10e-6) == -1


# ----------------------------------------------------------------------------
# Deck composition and derived figures
# ----------------------------------------------------------------------------

def test_compose_drops_cell_files_and_keeps_title(tmp_path):
    deck = model.compose(model.ROOT / "benches" / "nodecurrent.sp", "* corner header\n.temp 27\n", "/cells.spice")
    lines = deck.splitlines()
    assert lines[0].startswith("nodecurrent")
    assert lines[1:4] == ["* corner header", ".temp 27", ".include /cells.spice"]
    assert ".subckt seacross" in deck.lower()
    assert not any(line.lower().startswith(".include") and "csarray" in line for line in lines)
    assert deck.lower().count(".end\n") == 1 and lines[-1].lower() == ".end"


VALUES = {"vref": 0.35, "offset_p": 0.0, "offset_n": 0.0, "vhigh": 0.3917, "vlow": 0.3017,
          "share_p": 0.1, "share_n": 0.1, "gain_p": 0.9, "gain_n": 0.9,
          "leak3_p": 20.0, "leak6_p": 21.5, "leak3_n": 20.0, "leak6_n": 21.0, "cnode_p": 1000.0, "cnode_n": 1200.0}


def test_derived_window_and_time_constant():
    figures = model.derived(VALUES)
    window = 2 * (0.7 - 0.3917 - 0.3017)
    step = 0.2 * (0.35 - 0.3017)
    assert figures["window_steps"] == pytest.approx(window / step)
    assert figures["step_mv"] == pytest.approx(step / 0.9 * 1e3)
    # the larger conductance (0.5 nS on XP) and the smaller node set the time constant
    assert figures["node_tau_ms"] == pytest.approx(1000e-15 / 0.5e-9 * 1e3)
    assert figures["slowest_input_mv_per_ms"] == pytest.approx(window / (2 * 0.9 * 2e-3))
    swapped = dict(VALUES, leak6_p=21.0, leak6_n=21.5, cnode_p=1200.0, cnode_n=1000.0)
    assert model.derived(swapped)["node_tau_ms"] == pytest.approx(figures["node_tau_ms"])


def test_event_at_window_edge_pairs_with_the_other_record_whole():
    # the model puts the first INC 20 ns inside the window, the transistors 10 ns before it
    found = {1: [0.99e-6, 2.0e-6], -1: [5.0e-6]}
    times, directions = record([(1.02e-6, 1), (2.0e-6, 1), (5.0e-6, -1)])
    assert model.event_time_error(times, directions, found, 1.0e-6, 7e-6) == pytest.approx(30.0)


# ----------------------------------------------------------------------------
# Parameters from the block figures
# ----------------------------------------------------------------------------

BLOCK_FIGURES = {
    "comparator": {"offset_mv": 0.05, "delay3_ns": 60.0, "delay_ns": 45.0, "delay30_ns": 37.0,
                   "ramp1_trip_ns": 250.0, "ramp3_trip_ns": 165.0, "ramp_trip_ns": 109.0, "ramp27_trip_ns": 79.0},
    "csarray": {"g_p": 0.826, "g_n": 0.823, "k2_p": 0.0918, "k2_n": 0.0921, "delta_p_uv": -1.2, "delta_n_uv": -0.7,
                "cx_p_ff": 1091.0, "cx_n_ff": 1098.0},
    "decoder": {f"{side}_{phase}_ns": 1.0 for side in ("up", "dn")
                for phase in ("strobe", "open", "close", "release", "strobe_end")},
    "leakage": {"xp_open_pa": 20.7, "xn_open_pa": 20.6, "xp6_open_pa": 21.2, "xn6_open_pa": 21.1},
    "nodecurrent": {"diff_pa": -0.3, "conductance_ps": 150.0, "offset_mv": -2.0, "sum_error_mv": 0.2},
    "noise": {"plate_noise_uv": 100.0, "loop_noise_uv": 200.0},
    "cmservo": {"sum_error_mv": 0.18, "crossing_hz": 10960.0, "pm_deg": 70.0},
}


def test_leak_comes_from_the_open_sinks_and_the_servo_from_its_benches():
    values = model.parameters(BLOCK_FIGURES, 0.35, 0.09)
    assert (values["leak3_p"], values["leak3_n"], values["leak6_p"], values["leak6_n"]) == (20.7, 20.6, 21.2, 21.1)
    assert values["servo_offset"] == pytest.approx(0.18e-3)
    assert values["servo_hz"] == 10960.0
    assert values["servo_diff"] == -0.3


def test_missing_servo_figure_fails():
    figures = dict(BLOCK_FIGURES, cmservo={"sum_error_mv": 0.18, "pm_deg": 70.0})
    with pytest.raises(model.RunFailed, match="crossing_hz"):
        model.parameters(figures, 0.35, 0.09)


# ----------------------------------------------------------------------------
# Node-sum servo in the model
# ----------------------------------------------------------------------------

PARAMETERS = model.ROOT / "tests" / "cases" / "model_tt.par"
HOLD_S = 3e-3


def typical_values():
    values = {}
    for line in PARAMETERS.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, value = line.split()
            values[name] = float(value)
    return values


@pytest.fixture(scope="module")
def core(tmp_path_factory):
    """The model with a 20 pA inflow into each node, about that at fast."""
    values = dict(typical_values(), leak3_p=20.0, leak6_p=20.5, leak3_n=20.0, leak6_n=20.5)
    return model.Model(tmp_path_factory.mktemp("servo"), values)


def held_events(core, **changes):
    """Event times (s) while the input is held HOLD_S at the centre of its window."""
    saved = core.values
    core.values = dict(saved, **changes)
    try:
        points, _ = model.window_centre(core, 0.0, "approach")
        start, centre = points[-1]
        times, _ = core.run("hold", model.pwl(points + [(start + HOLD_S, centre)]), (start + HOLD_S) * 1e9)
    finally:
        core.values = saved
    return times[(times >= start + 1e-6) & (times < start + HOLD_S)]


def test_servo_holds_a_leaking_input_without_events(core):
    assert len(held_events(core)) == 0


def test_leak_fires_a_held_input_without_the_servo(core):
    assert len(held_events(core, servo_hz=0.0)) > 0


def test_sinks_only_sink(core):
    # the sum's target 0.1 V up leaves the sinks at zero, as with no servo
    fired = held_events(core, servo_offset=0.1)
    assert len(fired) > 0
    assert fired[0] == pytest.approx(held_events(core, servo_hz=0.0)[0])


def test_missing_servo_parameter_fails(core):
    saved = core.values
    core.values = {name: value for name, value in saved.items() if name != "servo_hz"}
    try:
        with pytest.raises(model.RunFailed):
            core.run("missing", "pwl\n0 0\n", 1e3)
    finally:
        core.values = saved
    assert "holds 43 of 44 parameters" in (core.folder / "missing.log").read_text()
