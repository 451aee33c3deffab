# ============================================================================
# test_cmservo.py -- settled-state reading and loop deck of the servo bench
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import cmservo  # noqa: E402
import model  # noqa: E402

CASES = ROOT / "tests" / "cases" / "cmservo"


def test_last_row_and_node_names():
    state = cmservo.settled_state(CASES / "state.txt")
    assert state["xp"] == pytest.approx(0.3468)
    assert state["xn"] == pytest.approx(0.3466)
    assert state["xservo.src"] == pytest.approx(0.149)
    assert "vdd_src#branch" not in state
    assert "time" not in state


def test_loop_deck_pins_the_nodes_and_sets_the_rest(tmp_path):
    state = {"xp": 0.3468, "xn": 0.3466, "gout": 0.161, "xservo.src": 0.149}
    deck = cmservo.loop_deck("title\nr1 a b 1\n.control\nop\n.endc\n.end\n", state)
    assert "vpin_xp pin_xp 0 0.3468" in deck
    assert "lpin_xn pin_xn xn 1e+15" in deck
    assert ".nodeset v(gout)=0.161" in deck
    assert ".nodeset v(xp)" not in deck
    assert deck.count(".control") == 1
    assert "ac dec" in deck


def test_garbled_state_fails(tmp_path):
    path = tmp_path / "state.txt"
    path.write_text(" time xp xn gout\n 1e-3 0.3 0.3\n")
    with pytest.raises(model.RunFailed):
        cmservo.settled_state(path)


def test_missing_node_fails(tmp_path):
    path = tmp_path / "state.txt"
    path.write_text(" time xp gout\n 1e-3 0.3 0.2\n")
    with pytest.raises(model.RunFailed):
        cmservo.settled_state(path)


def test_empty_state_fails(tmp_path):
    path = tmp_path / "state.txt"
    path.write_text("")
    with pytest.raises(model.RunFailed):
        cmservo.settled_state(path)
