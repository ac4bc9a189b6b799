# Counter flow report reading

import pytest

from hoisense.counter_flow import (
    FlowReportError, read_route_violations, read_slacks, worst_slacks)

TIMING = """\
OpenROAD 26Q2
slack slow setup 394.7147 ns
slack slow hold 0.3314 ns
slack fast setup 397.8048 ns
slack fast hold 0.1703 ns
Startpoint: RST_N (input port clocked by clk)
---------------------------------------------------------
         396.74   slack (MET)
           0.17   slack (MET)
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""

ROUTER = """\
[INFO DRT-0195] Start 2nd stubborn tiles iteration.
    Completing 100% with 12 violations.
[INFO DRT-0199]   Number of violations = 12.
[INFO DRT-0195] Start 3rd guides tiles iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 0 net violations.
"""


def timing(slow_setup, slow_hold, fast_setup, fast_hold):
    return (f"slack fast hold {fast_hold} ns\nslack slow setup {slow_setup} ns\n"
            f"slack fast setup {fast_setup} ns\nslack slow hold {slow_hold} ns\n")


def test_known_report():
    slacks = read_slacks(TIMING)
    assert slacks == {("slow", "setup"): 394.7147, ("slow", "hold"): 0.3314,
                      ("fast", "setup"): 397.8048, ("fast", "hold"): 0.1703}
    assert worst_slacks(slacks) == {"setup": 394.7147, "hold": 0.1703}
    assert read_route_violations(ROUTER, TIMING) == 0
    print("  known excerpt: setup 394.7147 ns, hold 0.1703 ns, no violations")


def test_violations_add_up():
    router = ROUTER.replace("Number of violations = 0.", "Number of violations = 3.")
    antenna = TIMING.replace("Found 0 net violations", "Found 2 net violations")
    assert read_route_violations(router, antenna) == 5


@pytest.mark.parametrize("slow, fast", [((5.0, -0.2), (7.5, 0.4)), ((7.5, 0.4), (5.0, -0.2))])
def test_worst_of_both_corners(slow, fast):
    slacks = read_slacks(timing(slow[0], slow[1], fast[0], fast[1]))
    assert worst_slacks(slacks) == {"setup": 5.0, "hold": -0.2}


def test_negative_slack_is_read():
    worst = worst_slacks(read_slacks(timing(-1.25, 0.3, 2.0, -0.05)))
    assert worst == {"setup": -1.25, "hold": -0.05}


@pytest.mark.parametrize("report", [
    "",
    timing(1, 1, 1, 1).replace("slack slow hold 1 ns\n", ""),
    timing(1, 1, 1, 1) + "slack fast hold 0.5 ns\n",
    timing(1, "nan", 1, 1),
    timing(1, 1, "inf", 1),
    timing(1, 1, 1, "-"),
    timing(1, 1, 1, "1e30"),
    timing(1, 1, 1, 1).replace("slack fast", "slack typical"),
    TIMING[:TIMING.index("slack fast")],
])
def test_missing_or_garbled_slack_raises(report):
    with pytest.raises(FlowReportError):
        worst_slacks(read_slacks(report))


@pytest.mark.parametrize("router, antenna", [
    ("", TIMING),
    (ROUTER.replace("[INFO DRT-0199]", "[INFO DRT-0000]"), TIMING),
    (ROUTER.replace("violations = 0.", "violations = some."), TIMING),
    (ROUTER, ""),
    (ROUTER, TIMING + "[INFO ANT-0002] Found 0 net violations.\n"),
    (ROUTER, TIMING.replace("Found 0 net", "Found -1 net")),
])
def test_missing_or_garbled_route_report_raises(router, antenna):
    with pytest.raises(FlowReportError):
        read_route_violations(router, antenna)
