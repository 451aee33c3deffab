# ============================================================================
# test_logic.py -- the logic bench's reading of testbench output
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402

OUTPUT = """logic_tb: 1678300.0 ns: interval 1, counted 4 periods
records = 5890
up_events = 7943
failures = 2
- benches/logic_tb.sv:306: Verilog $finish
"""


def test_figures_are_read_by_name():
    found = logic.figures(OUTPUT, ["failures", "records", "up_events"])
    assert found == {"failures": 2, "records": 5890, "up_events": 7943}


def test_a_failure_message_is_not_a_figure():
    assert logic.figures(OUTPUT, ["failures"])["failures"] == 2


def test_missing_figure_fails():
    with pytest.raises(logic.RunFailed, match="down_events"):
        logic.figures(OUTPUT, ["failures", "down_events"])


def test_garbled_figure_fails():
    with pytest.raises(logic.RunFailed, match="failures"):
        logic.figures("records = 12\nfailures = two\n", ["records", "failures"])


def test_figure_printed_twice_fails():
    with pytest.raises(logic.RunFailed, match="twice"):
        logic.figures("failures = 0\nfailures = 3\n", ["failures"])


def test_negative_count_is_kept():
    assert logic.figures("reset_unknowns = -1\n", ["reset_unknowns"])["reset_unknowns"] == -1
