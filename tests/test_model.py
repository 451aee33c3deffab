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
