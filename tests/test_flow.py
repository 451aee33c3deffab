# ============================================================================
# test_flow.py -- report readers of the flow bench
# ============================================================================
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Slack at each corner
# ----------------------------------------------------------------------------

def test_setup_worst_at_slow():
    slacks = flow.corner_slacks(case("slow_setup.rpt"), "setup")
    assert slacks == {"slow": 18.8, "fast": 19.53}


def test_hold_worst_at_fast():
    slacks = flow.corner_slacks(case("slow_setup.rpt"), "hold")
    assert slacks == {"slow": 0.27, "fast": 0.12}


def test_negative_setup_worst_at_fast():
    slacks = flow.corner_slacks(case("fast_setup.rpt"), "setup")
    assert slacks == {"slow": -0.35, "fast": -0.75}


def test_negative_hold_worst_at_slow():
    slacks = flow.corner_slacks(case("fast_setup.rpt"), "hold")
    assert slacks == {"slow": -0.04, "fast": 0.025}


def test_typical_corner_is_not_timed():
    slacks = flow.corner_slacks(case("slow_setup.rpt"), "setup")
    assert "typ" not in slacks
    assert min(slacks.values()) == 18.8


def test_unreadable_slack_fails():
    with pytest.raises(flow.BadReport, match="unreadable slack row"):
        flow.corner_slacks(case("garbled_slack.rpt"), "setup")


def test_missing_corner_fails():
    with pytest.raises(flow.BadReport, match="no section 'hold fast'"):
        flow.corner_slacks(case("missing_corner.rpt"), "hold")


def test_empty_slack_table_fails():
    with pytest.raises(flow.BadReport, match="no slack table"):
        flow.corner_slacks(case("empty_table.rpt"), "setup")


def test_repeated_section_fails():
    text = case("slow_setup.rpt") + "== setup slow\n"
    with pytest.raises(flow.BadReport, match="twice"):
        flow.corner_slacks(text, "setup")


# ----------------------------------------------------------------------------
# Power and size
# ----------------------------------------------------------------------------

def test_power_is_total_column_at_typical():
    assert flow.total_power(case("slow_setup.rpt")) == pytest.approx(5.94e-05, rel=1e-9)


def test_power_skips_other_corners():
    assert flow.total_power(case("fast_setup.rpt")) == pytest.approx(3.0e-06, rel=1e-9)


def test_unreadable_power_fails():
    with pytest.raises(flow.BadReport, match="unreadable total row"):
        flow.total_power(case("garbled_power.rpt"))


def test_missing_power_fails():
    with pytest.raises(flow.BadReport, match="no section 'power typ'"):
        flow.total_power(case("missing_corner.rpt"))


def test_size_figures():
    assert flow.size_figures(case("slow_setup.rpt")) == {
        "core_area_um2": 17844.624, "cell_area_um2": 7087.046, "cells": 407, "flops": 73}
    assert flow.size_figures(case("fast_setup.rpt")) == {
        "core_area_um2": 900.0, "cell_area_um2": 350.5, "cells": 48, "flops": 12}


def test_fractional_count_fails():
    with pytest.raises(flow.BadReport, match="cells is not a count"):
        flow.size_figures(case("garbled_power.rpt"))


def test_missing_size_fails():
    with pytest.raises(flow.BadReport, match="no section 'size'"):
        flow.size_figures(case("missing_corner.rpt"))


# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

def test_global_derate():
    assert flow.derate_percent(case("global.sdc")) == pytest.approx(5.0)


def test_early_net_derate_binds():
    assert flow.derate_percent(case("split.sdc")) == pytest.approx(3.0)


def test_late_clock_net_derate_binds():
    assert flow.derate_percent(case("late_short.sdc")) == pytest.approx(2.0)


def test_cells_alone_leave_nets_underated():
    assert flow.derate_percent(case("cell_only.sdc")) == pytest.approx(0.0)


def test_unreadable_derate_fails():
    with pytest.raises(flow.BadReport, match="unreadable derate"):
        flow.derate_percent(case("garbled.sdc"))


def test_missing_derate_fails():
    with pytest.raises(flow.BadReport, match="no global set_timing_derate"):
        flow.derate_percent(case("no_derate.sdc"))


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def test_route_clean():
    assert flow.route_violations(case("route_clean.log")) == 0


def test_route_takes_last_iteration():
    assert flow.route_violations(case("route_left.log")) == 3


def test_route_without_count_fails():
    with pytest.raises(flow.BadReport, match="no violation count"):
        flow.route_violations(case("route_none.log"))


# ----------------------------------------------------------------------------
# Whole measurement
# ----------------------------------------------------------------------------

def work_folder(root, report, sdc, route_log):
    reports = root / "reports" / flow.PLATFORM / flow.DESIGN / flow.VARIANT
    logs = root / "logs" / flow.PLATFORM / flow.DESIGN / flow.VARIANT
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for name, target in ((report, reports / "6_seacross.rpt"), (sdc, reports / "6_seacross.sdc"),
                         (route_log, logs / "5_2_route.log")):
        if name:
            shutil.copy(CASES / name, target)
    return root


def test_measure(tmp_path):
    figures = flow.measure(work_folder(tmp_path, "fast_setup.rpt", "split.sdc", "route_left.log"))
    assert figures["setup_slack_ns"] == -0.75
    assert figures["hold_slack_ns"] == -0.04
    assert figures["setup_slack_slow_ns"] == -0.35
    assert figures["hold_slack_fast_ns"] == 0.025
    assert figures["derate_pct"] == pytest.approx(3.0)
    assert figures["route_violations"] == 3
    assert figures["power_uw"] == pytest.approx(3.0)
    assert (figures["cells"], figures["flops"]) == (48, 12)


def test_measure_without_route_log_fails(tmp_path):
    with pytest.raises(flow.BadReport, match="5_2_route.log: missing"):
        flow.measure(work_folder(tmp_path, "slow_setup.rpt", "global.sdc", None))


def test_broken_flow_exits_nonzero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    assert flow.main() != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert "FLOW_HOME" in output.err
