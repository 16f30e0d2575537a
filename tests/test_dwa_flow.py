# ------------------------------------------------------------------------------------------
# test_dwa_flow.py  the flow script's reading of the timing and routing reports
# ------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from dwa_flow import FlowError, flow, read_drc_errors, read_timing, worst  # noqa: E402

TIMING = """OpenROAD 26Q2
dwa_timing setup 1.8023911762136042
dwa_timing hold 0.8435430925862746
dwa_timing pq_to_sel 27.768394
Startpoint: register.held[0]
dwa_timing antenna_nets 0
"""


def test_timing_is_read():
    assert read_timing(TIMING) == {"setup": 1.8023911762136042, "hold": 0.8435430925862746,
                                   "pq_to_sel": 27.768394, "antenna_nets": 0.0}


@pytest.mark.parametrize("text", [TIMING.replace("dwa_timing hold 0.8435430925862746\n", ""),
                                  TIMING + "dwa_timing setup -3.0\n",
                                  TIMING.replace("1.8023911762136042", "INF"),
                                  TIMING.replace("0.8435430925862746", "1e+30"),
                                  ""])
def test_missing_twice_or_garbled_timing_fails(text):
    with pytest.raises(FlowError):
        read_timing(text)


def test_router_violations_are_read():
    assert read_drc_errors('{"detailedroute__route__drc_errors__iter:0": 119, '
                           '"detailedroute__route__drc_errors": 3}') == 3


@pytest.mark.parametrize("text", ['{"detailedroute__route__drc_errors__iter:3": 0}', "{", "",
                                  '{"detailedroute__route__drc_errors": "N/A"}', "[1]"])
def test_missing_or_garbled_router_metrics_fail(text):
    with pytest.raises(FlowError):
        read_drc_errors(text)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_both_corners_in_either_order(order):
    corners = {"slow": {"setup": 1.8, "hold": 0.84, "pq_to_sel": 27.8, "antenna_nets": 0.0},
               "fast": {"setup": 1.9, "hold": 0.27, "pq_to_sel": 36.4, "antenna_nets": 2.0}}
    found = worst({name: corners[name] for name in order})
    assert found == {"setup_slack_ns": 1.8, "hold_slack_ns": 0.27, "pq_to_sel_ns": 27.8, "antenna_nets": 2}


def test_negative_slack_is_kept():
    corners = {"slow": {"setup": -0.5, "hold": 0.1, "pq_to_sel": -0.5, "antenna_nets": 0.0},
               "fast": {"setup": 2.0, "hold": -0.05, "pq_to_sel": 30.0, "antenna_nets": 0.0}}
    assert worst(corners)["setup_slack_ns"] == -0.5 and worst(corners)["hold_slack_ns"] == -0.05


def test_a_missing_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(FlowError):
        flow(tmp_path)
