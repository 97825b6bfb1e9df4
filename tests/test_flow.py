# -----------------------------------------------------------------------------
# test_flow.py    Figures of the sequencer's flow script
# -----------------------------------------------------------------------------
import os
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, os.path.join(ROOT, "flow"))
import run as flow  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


# ---- One corner's session ------------------------------------------------------

def test_sta_known():
    slow = flow.parse_sta(case("flow_sta_slow.txt"), antenna=True)
    assert slow == {"setup_ns": 9.3729, "hold_ns": 0.3679, "slew_violations": 0,
                    "cap_violations": 1, "fanout_violations": 0, "antenna_nets": 2}
    fast = flow.parse_sta(case("flow_sta_fast.txt"))
    assert fast["hold_ns"] == -0.0952
    assert fast["fanout_violations"] == 4


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("worst slack min -0.0952\n", ""),
    lambda t: t + "figure fanout_violations 0\n",
    lambda t: t.replace("-0.0952", "INF"),
    lambda t: t.replace("-0.0952", "0.09x"),
    lambda t: t.replace("fanout_violations 4", "fanout_violations -1"),
    lambda t: t.replace("fanout_violations 4", "fanout_violations 1.5"),
    lambda t: t + "Error: sta.tcl, 12 invalid command name\n",
    lambda t: "Signal 11 received\n" + t,
    lambda t: "",
])
def test_sta_garbled(edit):
    with pytest.raises(flow.FlowError):
        flow.parse_sta(edit(case("flow_sta_fast.txt")))


def test_sta_antenna_required():
    with pytest.raises(flow.FlowError):
        flow.parse_sta(case("flow_sta_fast.txt"), antenna=True)


# ---- Routing DRC ---------------------------------------------------------------

def test_drc_known():
    report = case("flow_route_drc.rpt")
    assert flow.drc_count(report, {"detailedroute__route__drc_errors": 0}) == 2
    assert flow.drc_count("", {"detailedroute__route__drc_errors": 3}) == 3
    assert flow.drc_count("", {"detailedroute__route__drc_errors": 0}) == 0


def test_drc_missing_metric():
    with pytest.raises(flow.FlowError):
        flow.drc_count("", {"detailedroute__route__drc_errors__iter:0": 5})
    with pytest.raises(flow.FlowError):
        flow.drc_count("", {"detailedroute__route__drc_errors": -1})


# ---- Worst over the corners ----------------------------------------------------

def corner(setup, hold, slew=0, cap=0, fanout=0, **extra):
    return dict(setup_ns=setup, hold_ns=hold, slew_violations=slew, cap_violations=cap,
                fanout_violations=fanout, **extra)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_combine_worst(order):
    first, second = order
    corners = {first: corner(1.5, 0.40), second: corner(4.0, 0.05)}
    assert flow.combine(corners, 0) == (1.5, 0.05, 0)


def test_combine_counts_every_violation():
    corners = {"slow": corner(1.0, 0.2, slew=1, antenna_nets=2),
               "fast": corner(2.0, -0.1, cap=3, fanout=4)}
    assert flow.combine(corners, 5) == (1.0, -0.1, 15)


def test_combine_needs_both_corners():
    with pytest.raises(flow.FlowError):
        flow.combine({"slow": corner(1.0, 0.2)}, 0)
