"""Tests of the flow report reader."""

import os
import shutil
import sys

import pytest

from measure import flow, wrdata
from measure.wrdata import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def make_run(tmp_path, slow="flow_sta_known.rpt", fast="flow_sta_reordered.rpt"):
    """Return a run folder laid out as the flow leaves it."""
    logs = tmp_path / "logs" / flow.STAGE
    reports = tmp_path / "reports" / flow.STAGE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(case("flow_route_known.json"), logs / "5_2_route.json")
    for corner, name in (("slow", slow), ("fast", fast)):
        if name:
            shutil.copy(case(name), reports / f"sta_{corner}.rpt")
    return str(tmp_path)


def test_route_count_is_the_last_pass():
    assert flow.route_violations(case("flow_route_known.json")) == 2


@pytest.mark.parametrize("name", ["flow_route_no_count.json", "flow_route_garbled.json",
                                  "flow_route_absent.json"])
def test_bad_route_metrics_fail(name):
    with pytest.raises(MeasureError):
        flow.route_violations(case(name))


@pytest.mark.parametrize("value", ["-1", "0.5", "true", "\"0\"", "null"])
def test_route_count_that_is_no_count_fails(value, tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(f'{{"detailedroute__route__drc_errors": {value}}}\n')
    with pytest.raises(MeasureError):
        flow.route_violations(str(path))


def test_known_slacks():
    assert flow.worst_slacks(case("flow_sta_known.rpt")) == pytest.approx((1.6162, 0.7599))


def test_slacks_in_either_order_keep_their_side_and_sign():
    assert flow.worst_slacks(case("flow_sta_reordered.rpt")) == pytest.approx((3.185, -0.0312))


@pytest.mark.parametrize("name", ["flow_sta_warning.rpt", "flow_sta_unconstrained.rpt",
                                  "flow_sta_no_hold.rpt", "flow_sta_garbled.rpt",
                                  "flow_sta_absent.rpt"])
def test_bad_timing_report_fails(name):
    with pytest.raises(MeasureError):
        flow.worst_slacks(case(name))


def test_repeated_slack_fails(tmp_path):
    path = tmp_path / "sta_slow.rpt"
    path.write_text("worst slack max 1.0\nworst slack min 0.5\nworst slack max -2.0\n")
    with pytest.raises(MeasureError):
        flow.worst_slacks(str(path))


def test_figures_by_corner(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["flow", make_run(tmp_path)])
    flow.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line)
    assert printed == {"route_violations": "2",
                       "setup_slack_slow_ns": "1.6162", "hold_slack_slow_ns": "0.7599",
                       "setup_slack_fast_ns": "3.185", "hold_slack_fast_ns": "-0.0312"}


def test_missing_corner_fails_before_any_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["flow", make_run(tmp_path, fast=None)])
    with pytest.raises(SystemExit) as stop:
        wrdata.main(flow.main)
    assert stop.value.code == 1
    assert " = " not in capsys.readouterr().out
