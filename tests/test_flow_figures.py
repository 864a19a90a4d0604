# ============================================================================
# test_flow_figures.py  Known answers for the routed sequencer's figures
# ============================================================================

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "orfs" / "flow_figures.py"
CASES = ROOT / "tests" / "cases" / "flow"


def run(slack, drc="route_drc_clean.rpt", log="route_clean.log", corners=None):
    command = [sys.executable, str(SCRIPT), "--slack", *[str(CASES / name) for name in slack],
               "--drc", str(CASES / drc), "--route-log", str(CASES / log)]
    if corners:
        command += ["--corners", *corners]
    result = subprocess.run(command, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


def figures_of(*arguments, **keywords):
    result, figures = run(*arguments, **keywords)
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"setup_slack_ns", "hold_slack_ns", "drc_violations"}
    return figures


def fails(*arguments, says, **keywords):
    result, figures = run(*arguments, **keywords)
    assert result.returncode != 0
    assert figures == {}
    assert says in result.stderr


# ----------------------------------------------------------------------------
# Slack: worst group, then worst corner
# ----------------------------------------------------------------------------

# Setup is worst at fast (3.125 ns, path delay group) and hold at slow
# (0.4161 ns, clk group), so each figure comes from a different corner.
@pytest.mark.parametrize("order", [("slack_slow.rpt", "slack_fast.rpt"),
                                   ("slack_fast.rpt", "slack_slow.rpt")])
def test_worst_of_two_corners_in_both_orders(order):
    figures = figures_of(order)
    assert figures["setup_slack_ns"] == pytest.approx(3.125, abs=1e-4)
    assert figures["hold_slack_ns"] == pytest.approx(0.4161, abs=1e-4)


def test_one_corner_takes_its_worst_group():
    figures = figures_of(["slack_slow.rpt"], corners=["slow"])
    assert figures["setup_slack_ns"] == pytest.approx(4.2934, abs=1e-4)
    assert figures["hold_slack_ns"] == pytest.approx(0.4161, abs=1e-4)


@pytest.mark.parametrize("order", [("slack_slow.rpt", "slack_fast_violated.rpt"),
                                   ("slack_fast_violated.rpt", "slack_slow.rpt")])
def test_negative_hold_slack_keeps_its_sign(order):
    figures = figures_of(order)
    assert figures["hold_slack_ns"] == pytest.approx(-0.052, abs=1e-4)
    assert figures["setup_slack_ns"] == pytest.approx(4.2934, abs=1e-4)


def test_missing_corner_fails():
    fails(["slack_slow.rpt"], says="expected")


def test_corner_given_twice_fails():
    fails(["slack_slow.rpt", "slack_slow.rpt"], says="twice")


def test_missing_report_fails():
    fails(["slack_slow.rpt", "slack_typical.rpt"], says="cannot read")


def test_unreadable_slack_fails():
    fails(["slack_slow.rpt", "slack_unreadable.rpt"], says="unreadable line")


def test_missing_hold_section_fails():
    fails(["slack_slow.rpt", "slack_no_hold.rpt"], says="no 'hold' section")


def test_report_without_paths_fails():
    fails(["slack_slow.rpt", "slack_no_paths.rpt"], says="no group table")


def test_empty_report_fails():
    fails(["slack_slow.rpt", "route_drc_clean.rpt"], says="no corner line")


# ----------------------------------------------------------------------------
# Routing violations
# ----------------------------------------------------------------------------

def test_clean_route_counts_zero():
    figures = figures_of(["slack_slow.rpt", "slack_fast.rpt"])
    assert figures["drc_violations"] == 0


def test_three_violations_are_counted():
    figures = figures_of(["slack_slow.rpt", "slack_fast.rpt"],
                         drc="route_drc_three.rpt", log="route_three.log")
    assert figures["drc_violations"] == 3


def test_report_and_log_that_disagree_fail():
    fails(["slack_slow.rpt", "slack_fast.rpt"], drc="route_drc_three.rpt",
          log="route_clean.log", says="counts 0")


def test_unreadable_violation_report_fails():
    fails(["slack_slow.rpt", "slack_fast.rpt"], drc="route_drc_unreadable.rpt",
          log="route_three.log", says="unreadable line")


def test_unfinished_route_fails():
    fails(["slack_slow.rpt", "slack_fast.rpt"], log="route_unfinished.log",
          says="no final violation count")


def test_missing_violation_report_fails():
    fails(["slack_slow.rpt", "slack_fast.rpt"], drc="route_drc_missing.rpt",
          says="cannot read")
