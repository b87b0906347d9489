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
