import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import run  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return run.read(os.path.join(CASES, name))


# timing logs of the routed layout, slow corner (five setup and three hold paths kept)

def test_corner_slacks_known_answer():
    setup, hold = run.corner_slacks(case("flow_timing.log"))
    assert setup == pytest.approx(38.9641)
    assert hold == pytest.approx(0.4127)


def test_borrowing_latch_counts_its_remaining_borrow():
    setup = run.section(case("flow_timing.log"), "setup")
    borrowing = [path for path in setup.split("Startpoint: ") if "actual time borrow" in path]
    assert len(borrowing) == 1
    assert run.worst_slack("Startpoint: " + borrowing[0]) == pytest.approx(4999.8247 - 0.8959)


def test_layout_figures():
    cells, area, antennas = run.layout_figures(case("flow_timing.log"))
    assert cells == 142
    assert area == pytest.approx(95.05 * 95.05)
    assert antennas == 0


@pytest.mark.parametrize("name", ["flow_timing_garbled.log", "flow_timing_truncated.log",
                                  "flow_timing_unconstrained.log"])
def test_bad_timing_log_fails(name):
    with pytest.raises(run.FlowError):
        run.corner_slacks(case(name))


def test_missing_report_fails():
    with pytest.raises(run.FlowError):
        case("flow_timing_none.log")


# detailed router's log and DRC report, clean and stopped after its first iteration

def test_clean_route():
    assert run.route_violations(case("flow_route.log"), case("flow_route_drc.rpt")) == 0


def test_route_stopped_early_counts_its_report():
    assert run.route_violations(case("flow_route_early.log"), case("flow_route_early_drc.rpt")) == 56


def test_route_log_and_report_that_disagree_fail():
    with pytest.raises(run.FlowError):
        run.route_violations(case("flow_route.log"), case("flow_route_early_drc.rpt"))


def test_route_log_without_a_count_fails():
    with pytest.raises(run.FlowError):
        run.route_violations(case("flow_timing.log"), case("flow_route_drc.rpt"))


# parasitics

def parasitics(unit):
    """The header lines and one net that scaled_spef looks at, in the given unit."""
    return (f"*SPEF \"ieee 1481-1999\"\n*T_UNIT 1 NS\n*C_UNIT {unit}\n*R_UNIT 1 OHM\n\n"
            "*D_NET *1 0.0005\n*CAP\n1 *10:D 0.00025\n2 *11:X 0.00025\n*END\n")


def test_spef_capacitance_scaled():
    text = run.scaled_spef(parasitics("1 PF"), 1.12)
    assert "*C_UNIT 1.12 PF\n" in text
    assert "*C_UNIT 1 PF" not in text


def test_spef_without_unit_fails():
    with pytest.raises(run.FlowError):
        run.scaled_spef(parasitics("1 FF"), 1.12)


# figures over the blocks

def block_figures(setup, hold, routing, antennas, cells, area):
    return {"routing": routing, "setup_slack_slow_ns": setup, "hold_slack_slow_ns": hold,
            "setup_slack_fast_ns": setup + 10.0, "hold_slack_fast_ns": hold + 0.1,
            "cells": cells, "area_um2": area, "antennas": antennas}


def test_blocks_combine_into_worst_slack_and_summed_violations():
    total = run.combined({"ramp_ctrl": block_figures(38.9, 0.16, 0, 0, 139, 9028.0),
                          "stim_ctrl": block_figures(40.0, 0.12, 1, 2, 200, 12000.0)})
    assert total["slack_ns"] == pytest.approx(0.12)
    assert total["violations"] == 3
    assert total["setup_slack_slow_ns"] == pytest.approx(38.9)
    assert total["hold_slack_fast_ns"] == pytest.approx(0.22)
    assert (total["cells"], total["area_um2"]) == (339, pytest.approx(21028.0))
    assert total["ramp_ctrl_slack_ns"] == pytest.approx(0.16)
    assert total["stim_ctrl_violations"] == 3
    assert total["ramp_ctrl_violations"] == 0


def test_a_negative_slack_in_one_block_is_the_figure():
    total = run.combined({"ramp_ctrl": block_figures(38.9, 0.16, 0, 0, 139, 9028.0),
                          "stim_ctrl": block_figures(-0.5, 0.12, 0, 0, 200, 12000.0)})
    assert total["slack_ns"] == pytest.approx(-0.5)


def test_an_unknown_block_runs_nothing(capsys):
    assert run.main(["run.py", "ramp_core"]) != 0
    assert "slack_ns" not in capsys.readouterr().out
