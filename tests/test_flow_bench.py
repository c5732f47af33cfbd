# ============================================================================
# test_flow_bench.py -- timing and routing figures of the logic's flow
# ============================================================================

import pytest

from ribit import flow_bench
from ribit.flow_bench import (FlowError, parse_constraint_warnings, parse_route_violations,
                              parse_worst_slack, worst_over_corners)

CORNER_REPORT = """\
corner slow
worst slack max 4.4016
worst slack min 0.2885
check_setup begin
check_setup end
Startpoint: counter_a.stage[0].bit_q$_DFF_PN0_
"""

HOLES = """\
check_setup begin
Warning: There is 1 unclocked register/latch pin.
  counter_a.stage[14].bit_q$_DFF_PN0_/CLK
check_setup end
"""

ROUTE_LOG = """\
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 216 violations.
[INFO DRT-0199]   Number of violations = 216.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 97.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""


# ============================================================================
# Corner reports
# ============================================================================

def test_slack_known_answer():
    assert parse_worst_slack(CORNER_REPORT) == (4.4016, 0.2885)


def test_negative_slack_keeps_its_sign():
    text = CORNER_REPORT.replace("max 4.4016", "max -0.0312").replace("min 0.2885", "min -1.5")
    assert parse_worst_slack(text) == (-0.0312, -1.5)


@pytest.mark.parametrize("old, new", [
    ("worst slack min 0.2885\n", ""),
    ("worst slack max 4.4016\n", ""),
    ("4.4016", "4.4016ns"),
    ("4.4016", "x"),
    ("0.2885", "inf"),
    ("0.2885", "nan"),
    ("worst slack min", "worst slack hold"),
    ("worst slack min 0.2885\n", "worst slack min 0.2885\nworst slack min 0.3\n"),
])
def test_garbled_report_fails(old, new):
    assert old in CORNER_REPORT
    with pytest.raises(FlowError):
        parse_worst_slack(CORNER_REPORT.replace(old, new))


def test_empty_report_fails():
    with pytest.raises(FlowError):
        parse_worst_slack("")


def test_clean_constraints_have_no_warnings():
    assert parse_constraint_warnings(CORNER_REPORT) == []


def test_unclocked_pin_is_reported():
    assert parse_constraint_warnings(HOLES) == [
        "Warning: There is 1 unclocked register/latch pin.",
        "counter_a.stage[14].bit_q$_DFF_PN0_/CLK",
    ]


@pytest.mark.parametrize("text", [
    CORNER_REPORT.replace("check_setup end\n", ""),
    CORNER_REPORT.replace("check_setup begin\n", ""),
    "check_setup end\ncheck_setup begin\n",
    CORNER_REPORT + "check_setup begin\ncheck_setup end\n",
])
def test_garbled_check_section_fails(text):
    with pytest.raises(FlowError):
        parse_constraint_warnings(text)


@pytest.mark.parametrize("slow, fast", [
    ((4.40, 0.29), (5.09, 0.12)),
    ((5.09, 0.12), (4.40, 0.29)),
])
def test_worst_over_corners_in_both_orders(slow, fast):
    assert worst_over_corners({"slow": slow, "fast": fast}) == (4.40, 0.12)


def test_missing_corner_fails():
    with pytest.raises(FlowError):
        worst_over_corners({"slow": (4.40, 0.29)})


# ============================================================================
# Route log
# ============================================================================

def test_violations_known_answer():
    assert parse_route_violations(ROUTE_LOG) == 0


def test_last_count_is_taken():
    text = ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = 3.")
    assert parse_route_violations(text) == 3


@pytest.mark.parametrize("old, new", [
    ("[INFO DRT-0198] Complete detail routing.\n", ""),
    ("Number of violations = 0.", "Number of violations = x."),
    ("Number of violations = 0.", "Number of violations = -1."),
    ("Number of violations = 0.", "Number of violations: 0"),
])
def test_garbled_route_log_fails(old, new):
    assert old in ROUTE_LOG
    with pytest.raises(FlowError):
        parse_route_violations(ROUTE_LOG.replace(old, new))


def test_route_log_without_counts_fails():
    with pytest.raises(FlowError):
        parse_route_violations("[INFO DRT-0198] Complete detail routing.\n")


# ============================================================================
# Flow
# ============================================================================

def test_missing_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flow_bench, "FLOW_HOME", tmp_path / "noflow")
    with pytest.raises(FlowError, match="OpenROAD-flow-scripts"):
        flow_bench.run_flow(tmp_path / "work")
